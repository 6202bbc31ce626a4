# Quadrature testbench

import re
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

import grevo_bench as bench
import loop
import measure
import ring

TARGET_HZ = loop.TARGET_HZ
BANDS = loop.BANDS
MID_CODE = loop.MID_CODE
LOAD = "50f"

# Power-up from zero with the ring held on its reference input, at mid code. The supply ramp
# and the DAC's start-up run to RAMP_END at a step bound of RAMP_STEP, because some mismatch
# samples stop on a vanishing time step in the ramp at a wider bound, and the rest of
# POWER_UP runs from the last point at SETTLE_STEP. An operating point taken earlier in the
# start-up needed 20 s of gmin stepping at one sample. In some mismatch samples VP still
# settles with a time constant of about 35 ns at 400 ns. The bias counts as settled when
# VTAIL and VP move less than DRIFT_V between the last two windows of SETTLED.
POWER_UP = 500e-9
RAMP_END = 150e-9
RAMP_STEP = 0.5e-9
SETTLE_STEP = 4e-9
SETTLED = 50e-9
DRIFT_V = 50e-6
BIAS_NODES = ("xring.vtail", "xring.vp")

# The bias at another code settles from the power-up's state over SETTLE, the ring still held,
# and settles again from the last point while VTAIL or VP still moves, up to SETTLE_RUNS runs.
# The power-up's own last part is settled the same way. A run from a held state has every node but the sources'
# given as initial conditions, the code's latches too, which then switch in the transient. An
# operating point with the new code's latches left free takes about 20 s of gmin stepping,
# and uic fails on the npn's inner nodes, which the saved state does not hold.
SETTLE = 200e-9
SETTLE_RUNS = 3

# Band scan: the held ring released at RELEASE from the power-up at band 0, with the band's
# latches and the capacitor nodes that its switches ground left to the operating point. A
# switched node given its floating level instead reads the band about 0.3% slow for
# nanoseconds. Each band is timed over FREQUENCY_WINDOW from FREQUENCY_SKIP
# after the release, at 50 steps a cycle at the target. The first cycle after the release runs
# about 0.3% slow, and the window holds two whole cycles of a band at 2.7 GHz.
RELEASE = 0.1e-9
FREQUENCY_SKIP = 0.5e-9
FREQUENCY_WINDOW = 1.1e-9
FREQUENCY_STEP = 6.25e-12
FREQUENCY_TOLERANCE = 0.01
TRIES = 3

# The band scan starts at the band that the typical corner takes
FIRST_BAND = 1

# A held ring leaves one device of every pair hot and the other cold, and a running ring
# heats each device about 30% more than the mean of its held pair, and unequally where the
# pair's duty is off. Each npn13G2 of Nx=1 has one thermal pole, rth times cth from the kit's
# model card. So the ring first runs WARM_UP from its held state at WARM_UP_STEP, and each
# device's temperature is taken where the cycle averages of its first and last whole cycles
# lead. A second such run from those temperatures takes in the change of the pairs' duty
# with their heat, and the measured run starts from the held state with its temperatures.
THERMAL_TAU = 3.26e3 * 4 ** 0.9 * 1.60e-12 * 0.25 ** 0.95
WARM_UP = 2.5e-9
WARM_UP_STEP = 5e-12
WARM_UP_SKIP = 0.4e-9
WARM_UPS = 2

# Measured run: the held ring released at RELEASE, and CYCLES whole cycles measured from SKIP
SKIP = 1.0e-9
CYCLES = 2
STEP = 2e-12

# Nodes driven by the bench's sources, and the band's latches and outputs
SOURCED = re.compile(r"^(a[bcrs]|sel|rp$|rn$|ref$|vdd)")
BAND = re.compile(r"^(b\d|bh\d|xdac\.band|xdac\.xlb\d\.)")

OUTPUTS = ["v(ckip)", "v(ckin)", "v(ckqp)", "v(ckqn)"]


# Quadrature measurement

def phase_spacings(i_rise, q_rise, i_fall, q_fall):
    """Deviation from a quarter period of the four consecutive phase spacings of each whole cycle.

    A cycle runs from one I rising crossing to the next and must hold exactly one Q rising,
    one I falling and one Q falling crossing, in that order. The columns are CKI_P to CKQ_P,
    CKQ_P to CKI_N, CKI_N to CKQ_N and CKQ_N to the next CKI_P, each less a quarter of that
    cycle's own period, so a late Q edge reads positive in the first column.
    """
    i_rise, q_rise, i_fall, q_fall = [np.asarray(times, dtype=float) for times in (i_rise, q_rise, i_fall, q_fall)]
    for times in (i_rise, q_rise, i_fall, q_fall):
        if times.ndim != 1 or not np.all(np.isfinite(times)):
            raise bench.BenchError("edge times must be a finite vector")
    if i_rise.size < 2 or not np.all(np.diff(i_rise) > 0):
        raise bench.BenchError("fewer than two increasing I rising crossings, so no whole cycle")

    # Find the three inner edges of each cycle
    rows = []
    for start, end in zip(i_rise[:-1], i_rise[1:]):
        inner = []
        for name, found in (("Q rising", q_rise), ("I falling", i_fall), ("Q falling", q_fall)):
            inside = found[(found > start) & (found < end)]
            if inside.size != 1:
                raise bench.BenchError(f"{inside.size} {name} crossings in the cycle from {start * 1e9:.4f} ns")
            inner.append(inside[0])
        marks = np.array([start, *inner, end])
        if not np.all(np.diff(marks) > 0):
            raise bench.BenchError(f"the phases are out of order in the cycle from {start * 1e9:.4f} ns")
        rows.append(np.diff(marks) - (end - start) / 4)
    return np.array(rows)


def quadrature_error(deviations):
    """Largest magnitude of the phase spacing deviations."""
    deviations = np.asarray(deviations, dtype=float)
    if deviations.ndim != 2 or deviations.shape[1] != 4 or deviations.shape[0] == 0:
        raise bench.BenchError("expected one row of four spacings a cycle")
    if not np.all(np.isfinite(deviations)):
        raise bench.BenchError("a spacing is NaN or infinite")
    return float(np.max(np.abs(deviations)))


def output_edges(waves, start):
    """Rising and falling differential crossings of the I and Q outputs after start."""
    time = waves["time"]
    found = {}
    for name, positive, negative in (("i", "v(ckip)", "v(ckin)"), ("q", "v(ckqp)", "v(ckqn)")):
        for direction in ("rise", "fall"):
            try:
                edges = measure.crossings(time, waves[positive], waves[negative], direction)
            except bench.BenchError as error:
                raise bench.BenchError(f"{name.upper()} output: {error}") from error
            found[f"{name}_{direction}"] = edges[edges >= start]
    return found


def quadrature_figures(waves, start, cycles):
    """iq_error_ps and the frequency over the first `cycles` whole I cycles after start."""
    edges = output_edges(waves, start)
    i_rise = edges["i_rise"][:cycles + 1]
    if i_rise.size < cycles + 1:
        raise bench.BenchError(f"{max(i_rise.size - 1, 0)} whole output cycles after {start * 1e9:.3f} ns, "
                               f"where {cycles} are needed")
    deviations = phase_spacings(i_rise, edges["q_rise"], edges["i_fall"], edges["q_fall"])
    time = waves["time"]
    inside = (time >= i_rise[0]) & (time <= i_rise[-1])
    swing = min(np.ptp(waves[name][inside]) for name in OUTPUTS)
    return {
        "iq_error_ps": quadrature_error(deviations) * 1e12,
        "freq_ghz": measure.frequency(i_rise) / 1e9,
        "swing_mv": swing * 1e3,
    }, deviations


# Decks

def deck(corner, band, code, selection, analysis, ramp=False):
    """The DAC-biased ring with its taps and the I and Q line drivers, the supplies ramped
    from zero or not.

    Every deck has the same devices in the same order, so that the kit draws the same
    mismatch in each run of one sample.
    """
    vddd = corner["vddd"]
    supplies = ("pwl(0 0 10n {vdd})", "pwl(0 0 10n {vddd})") if ramp else ("{vdd}", "{vddd}")
    lines = []
    for bit, value in enumerate(loop.bits(code, 10)):
        lines += [f"vc{bit} ac{bit} 0 {value * vddd}", f"rc{bit} ac{bit} c{bit} 1k"]
    for bit, value in enumerate(loop.bits(band, 3)):
        lines += [f"vb{bit} ab{bit} 0 {value * vddd}", f"rb{bit} ab{bit} b{bit} 1k"]
    codes = " ".join(f"c{bit}" for bit in range(10))
    return f"""
.include "{bench.ROOT / 'cells' / 'ring.sp'}"

vdda vdda 0 {supplies[0]}
vddd vddd 0 {supplies[1]}

* REF low, so the DAC's latches pass the code and band
vref ref 0 0
{chr(10).join(lines)}
xdac ref {codes} b0 b1 b2 idac iref vbn bh0 bh1 bh2 vdda vddd 0 tail_dac

* ring select
{selection}
xring selp seln rp rn t1p t1n t2p t2n t3p t3n t4p t4n idac iref bh0 bh1 bh2 vbn vdda 0 ring

* I and Q drivers on stages 1 and 3, and a driver's load on stages 2 and 4
xdrvi t1p t1n ckip ckin vbn vdda 0 line_driver
xdrvq t3p t3n ckqp ckqn vbn vdda 0 line_driver
xload2 t2p t2n l2p l2n vbn vdda 0 line_driver
xload4 t4p t4n l4p l4n vbn vdda 0 line_driver

* retimer's gate-phase input on stage 1 and its dummy on stage 3, as in the analog top
xgate1 t1p t1n vdda 0 retimer_dummy
xgate3 t3p t3n vdda 0 retimer_dummy
cip ckip 0 {LOAD}
cin ckin 0 {LOAD}
cqp ckqp 0 {LOAD}
cqn ckqn 0 {LOAD}
cl2p l2p 0 {LOAD}
cl2n l2n 0 {LOAD}
cl4p l4p 0 {LOAD}
cl4n l4n 0 {LOAD}

* top-level wire load, as in the analog top
xcw1 idac 0 cparasitic c=10f
xcw2 iref 0 cparasitic c=10f
xcw3 vbn 0 cparasitic c=20f
xcw4 bh0 0 cparasitic c=8f
xcw5 bh1 0 cparasitic c=8f
xcw6 bh2 0 cparasitic c=8f
xcw7 t4p 0 cparasitic c=4f
xcw8 t4n 0 cparasitic c=4f
{analysis}
"""


def held_analysis(name, stop, step, ic="", check=True):
    """A run with the ring held, from zero or from the given node voltages, which checks the
    bias drift and writes its last point."""
    start = stop - 2 * SETTLED
    checks = []
    for node in BIAS_NODES if check else ():
        label = node.split(".")[-1]
        checks += [f"meas tran {label}_early avg v({node}) from={start:.4e} to={stop - SETTLED:.4e}",
                   f"meas tran {label}_late avg v({node}) from={stop - SETTLED:.4e} to={stop:.4e}"]
    return f"""
* Gear, as the DAC's start-up stops trap on a vanishing time step at some mismatch seeds
.option method=gear
{ic}

.control
set filetype=ascii
tran 1n {stop:.4e} {max(start, 0):.4e} {step:.3g} {"" if ic else "uic"}
{chr(10).join(checks)}
write {name}.raw
.endc
"""


def running_analysis(ic, stop, step, data, vectors):
    """A run from the given node voltages that writes the given vectors."""
    return f"""
* starting point
{ic}

.control
save {' '.join(vectors)}
tran {step:.3g} {stop:.4e} 0 {step:.3g}
set wr_singlescale
set wr_vecnames
wrdata {data} {' '.join(vectors)}
.endc
"""


def conditions(state, keep):
    """.ic lines for the nodes of a saved state that keep() picks."""
    return "\n".join(f".ic v({node})={value:.8g}" for node, value in sorted(state.items()) if keep(node))


def running_heat(state):
    """Temperature rises of the held ring's npn moved to the means that the running ring's
    pairs share.

    Stage 1 holds the tail on its reference pair and its select device XQ6, and the running
    ring on its ring pair and XQ5. Every other pair switches its tail from side to side. The
    line drivers have two devices a side.
    """
    heat = {}

    def node(prefix, device):
        name = f"{prefix}.{device}.t"
        if name not in state:
            raise bench.BenchError(f"the saved state holds no temperature for {prefix}.{device}")
        return name

    def share(prefix, devices, total):
        for device in devices:
            heat[node(prefix, device)] = total / len(devices)

    # Move stage 1 from its reference pair to its ring pair
    stage = "xring.xs1"
    share(stage, ("xq1", "xq2"), state[node(stage, "xq3")] + state[node(stage, "xq4")])
    share(stage, ("xq3", "xq4"), state[node(stage, "xq1")] + state[node(stage, "xq2")])
    heat[node(stage, "xq5")], heat[node(stage, "xq6")] = state[node(stage, "xq6")], state[node(stage, "xq5")]

    # Average every switching pair
    for prefix, devices in SWITCHING:
        share(prefix, devices, sum(state[node(prefix, device)] for device in devices))
    return heat


SWITCHING = ([(f"xring.xs{index}", ("xq1", "xq2")) for index in (2, 3, 4)]
             + [(f"xring.xt{index}", ("xq1", "xq2")) for index in (1, 2, 3, 4)]
             + [(driver, ("xq1", "xq2", "xq3", "xq4")) for driver in ("xdrvi", "xdrvq", "xload2", "xload4")]
             + [(gate, devices) for gate in ("xgate1", "xgate3") for devices in (("xqp", "xqn"), ("xfp", "xfn"))])


def settled_heat(waves, nodes, start):
    """Each node's settled temperature from the cycle averages of its first and last whole
    cycles of v(t1p) - v(t1n) after start, on one thermal pole of THERMAL_TAU."""
    time = waves["time"]
    rising = measure.crossings(time, waves["v(t1p)"], waves["v(t1n)"], "rise")
    rising = rising[rising >= start]
    if rising.size < 4:
        raise bench.BenchError(f"{max(rising.size - 1, 0)} whole cycles in the warm-up, where 3 are needed")
    first, last = (rising[0], rising[1]), (rising[-2], rising[-1])
    decay = np.exp(-((last[0] + last[1]) - (first[0] + first[1])) / 2 / THERMAL_TAU)
    heat = {}
    for node in nodes:
        if f"v({node})" not in waves:
            raise bench.BenchError(f"the warm-up wrote no temperature for {node}")
        averages = []
        for begin, end in (first, last):
            inside = (time > begin) & (time < end)
            points = np.concatenate(([begin], time[inside], [end]))
            values = np.interp(points, time, waves[f"v({node})"])
            averages.append(np.trapezoid(values, points) / (end - begin))
        heat[node] = (averages[1] - decay * averages[0]) / (1 - decay)
    return heat


def held(release=2 * POWER_UP):
    """SEL on the reference input until release, the reference input held high."""
    return ring.held_select(release)


# Runs

def power_up(corner, band, code):
    """Node voltages at the end of the power-up at a band and code, once the bias has settled."""
    name = f"ramp_{band}_{code}"
    bench.run(name, deck(corner, band, code, held(), held_analysis(name, RAMP_END, RAMP_STEP, check=False),
                         ramp=True), minutes=10)
    return settle(corner, band, code, last_point(name), POWER_UP - RAMP_END, "power_up")


def grounded(band, node):
    """Whether a node is a band capacitor's inner node, or its switch's, that the band grounds."""
    bits = "".join(str(bit) for bit in range(3) if band >> bit & 1)
    return bool(bits) and re.match(rf"^xring\.xb\d\.(p|n|xm)[{bits}]", node) is not None


def band_levels(corner, band, state):
    """The band's inputs, latch outputs and switch gates at their rails, and the capacitor
    nodes that it grounds at 0 V.

    Left free, they cost the operating point about 15 s of gmin stepping at some samples.
    """
    levels = {}
    for bit in range(3):
        on = band >> bit & 1
        levels.update({f"b{bit}": on * corner["vddd"], f"bh{bit}": on * corner["vdd"],
                       f"xdac.band{bit}": on * corner["vdd"], f"xdac.bandn{bit}": (1 - on) * corner["vdd"]})
    levels.update({node: 0.0 for node in state if grounded(band, node) and re.match(r"^xring\.xb\d\.[pn]\d$", node)})
    return levels


def settle(corner, band, code, state, duration=SETTLE, label="settle"):
    """Node voltages of the held ring at a band and code, settled from a saved state at band 0.

    A large step of the code can need more than one run, each from the last point of the one
    before, up to SETTLE_RUNS.
    """
    for index in range(SETTLE_RUNS):
        name = f"{label}_{band}_{code}" + (f"_{index + 1}" if index else "")
        free = (lambda node: grounded(band, node)) if index == 0 else (lambda node: False)
        ic = conditions(state, lambda node: not SOURCED.match(node) and not free(node))
        log = bench.run(name, deck(corner, band, code, held(), held_analysis(name, duration, SETTLE_STEP, ic)),
                        minutes=10)
        state = last_point(name)
        drift = bias_drift(log)
        if drift is None:
            return state
        print(f"{name}: {drift}, so the bias settles further", flush=True)
    raise bench.BenchError(f"{drift} in the last of {SETTLE_RUNS} settling runs at band {band}, code {code}")


def bias_drift(log):
    """None once VTAIL and VP have settled, or how far one of them still moved."""
    labels = [node.split(".")[-1] for node in BIAS_NODES]
    found = bench.measures(log, [f"{label}_{window}" for label in labels for window in ("early", "late")])
    for label in labels:
        drift = abs(found[f"{label}_late"] - found[f"{label}_early"])
        if drift > DRIFT_V:
            return f"{label.upper()} still moved {drift * 1e6:.0f} uV over the last {SETTLED * 1e9:g} ns"
    return None


def last_point(name):
    """The last point of a run's raw file, which is then removed for its size."""
    path = bench.folder() / f"{name}.raw"
    state = loop.read_last_point(path)
    path.unlink()
    if "xring.vtail" not in state:
        raise bench.BenchError(f"{name}: the saved state holds no VTAIL")
    return state


def ring_frequency(corner, band, code, state):
    """Frequency of the ring released from the held state of a power-up at the same code."""
    name = f"frequency_{band}_{code}"
    stop = RELEASE + FREQUENCY_SKIP + FREQUENCY_WINDOW
    vectors = ["v(t1p)", "v(t1n)"]
    ic = conditions({**state, **band_levels(corner, band, state)},
                    lambda node: not SOURCED.match(node) and not BAND.match(node) and not grounded(band, node)
                    or node in band_levels(corner, band, state))
    bench.run(name, deck(corner, band, code, held(RELEASE),
                         running_analysis(ic, stop, FREQUENCY_STEP, f"{name}.txt", vectors)), minutes=10)
    waves = measure.read_wrdata(bench.folder() / f"{name}.txt", vectors)
    try:
        rising = measure.crossings(waves["time"], waves["v(t1p)"], waves["v(t1n)"], "rise")
        hertz = measure.frequency(rising[rising >= RELEASE + FREQUENCY_SKIP])
    except bench.BenchError as error:
        raise bench.BenchError(f"band {band}, code {code}: the ring did not run ({error})") from error
    print(f"band {band}, code {code}: {hertz / 1e9:.4f} GHz", flush=True)
    return hertz


def setting(corner, band_hz):
    """Band and code for the target from bands scanned at mid code.

    band_hz maps each scanned band to its frequency, or lists them from band 0. Of the bands
    that reach the target within their codes, the one whose code lies nearest mid code is
    taken.
    """
    if not isinstance(band_hz, dict):
        band_hz = dict(enumerate(band_hz))
    band_hz = {band: float(value) for band, value in band_hz.items()}
    if not band_hz or not all(np.isfinite(list(band_hz.values()))) or min(band_hz.values()) <= 0:
        raise bench.BenchError("the band frequencies are incomplete")
    codes = {band: (loop.DAC_OFFSET + MID_CODE) * TARGET_HZ / value - loop.DAC_OFFSET for band, value in band_hz.items()}
    reachable = [band for band, code in codes.items() if 0 <= code <= 1023]
    if not reachable:
        fastest = max(band_hz.values())
        top = fastest * (loop.DAC_OFFSET + 1023) / (loop.DAC_OFFSET + MID_CODE)
        raise bench.BenchError(f"no band reaches {TARGET_HZ / 1e9:g} GHz at the {corner['name']} corner: the fastest "
                               f"band scanned runs at {fastest / 1e9:.3f} GHz at code {MID_CODE}, about "
                               f"{top / 1e9:.3f} GHz at code 1023, so no quadrature figure is taken")
    band = min(reachable, key=lambda index: abs(codes[index] - MID_CODE))
    return band, int(round(codes[band]))


def scan(corner, state):
    """Frequencies at mid code of the two bands on either side of the target.

    The walk starts at FIRST_BAND and steps toward the target until one band runs above it
    and the next one below, or it passes band 0 or the slowest band. The frequency falls with
    the band, so no other band has a code nearer mid code.
    """
    band_hz = {}
    band = FIRST_BAND
    while 0 <= band < BANDS:
        band_hz[band] = ring_frequency(corner, band, MID_CODE, state)
        above = band_hz[band] >= TARGET_HZ
        if (band + 1 if above else band - 1) in band_hz:
            break
        band += 1 if above else -1
    return band_hz


def warm_up(corner, band, code, state):
    """Settled temperatures of the signal path's npn, from short runs released from a held
    state, each from the temperatures that the one before led to."""
    heat = running_heat(state)
    nodes = sorted(node for node in state
                   if node.endswith(".t") and node.startswith(tuple(prefix for prefix, _ in SWITCHING) + ("xring.xs1.",)))
    vectors = ["v(t1p)", "v(t1n)"] + [f"v({node})" for node in nodes]
    for index in range(WARM_UPS):
        name = f"warm_up_{index + 1}"
        ic = conditions({**state, **heat}, lambda node: not SOURCED.match(node))
        bench.run(name, deck(corner, band, code, held(RELEASE),
                             running_analysis(ic, WARM_UP, WARM_UP_STEP, f"{name}.txt", vectors)), minutes=10)
        waves = measure.read_wrdata(bench.folder() / f"{name}.txt", vectors)
        heat = settled_heat(waves, nodes, RELEASE + WARM_UP_SKIP)
    return heat


def quadrature_run(corner, band, code, state, heat):
    """The outputs of the ring released from a held state at its code, measured."""
    stop = RELEASE + SKIP + (CYCLES + 1.5) / TARGET_HZ
    ic = conditions({**state, **heat}, lambda node: not SOURCED.match(node))
    bench.run("quad", deck(corner, band, code, held(RELEASE), running_analysis(ic, stop, STEP, "quad.txt", OUTPUTS)),
              minutes=10)
    waves = measure.read_wrdata(bench.folder() / "quad.txt", OUTPUTS)
    return quadrature_figures(waves, RELEASE + SKIP, CYCLES)


def bench_main():
    corner = bench.corner()
    started = clock.time()
    print(f"quadrature bench at {corner['name']}: bands at code {MID_CODE}, then the ring at "
          f"{TARGET_HZ / 1e9:g} GHz from its settled bias", flush=True)

    # Find the band from one power-up at mid code
    start = power_up(corner, 0, MID_CODE)
    band_hz = scan(corner, start)
    band, code = setting(corner, band_hz)
    points = [(MID_CODE, band_hz[band])]

    # Measure at the estimated code, and move the code until the ring runs near the target
    for _ in range(TRIES):
        state = start if code == MID_CODE else settle(corner, band, code, start)
        print(f"quadrature run at band {band}, code {code}", flush=True)
        figures, deviations = quadrature_run(corner, band, code, state, warm_up(corner, band, code, state))
        hertz = figures["freq_ghz"] * 1e9
        if abs(hertz / TARGET_HZ - 1) <= FREQUENCY_TOLERANCE / 2:
            break
        print(f"band {band}, code {code}: {hertz / 1e9:.4f} GHz", flush=True)
        points = [point for point in points if point[0] != code] + [(code, hertz)]
        tried, code = code, int(round(loop.refine(points[-2:])))
        if not 0 <= code <= 1023:
            fastest = " (the fastest band)" if band == 0 and code > 1023 else ""
            raise bench.BenchError(f"no code reaches {TARGET_HZ / 1e9:g} GHz at the {corner['name']} corner: "
                                   f"band {band}{fastest} runs at {hertz / 1e9:.4f} GHz at code {tried} and needs "
                                   f"code {code}, outside 0 to 1023, so no quadrature figure is taken")
    else:
        raise bench.BenchError(f"the ring ran at {hertz / 1e9:.4f} GHz after {TRIES} codes, not within "
                               f"{FREQUENCY_TOLERANCE / 2:.2%} of {TARGET_HZ / 1e9:g} GHz")

    # Report the four spacings
    for cycle, row in enumerate(deviations):
        print(f"cycle {cycle}: spacing errors " + " ".join(f"{value * 1e12:+.3f}" for value in row) + " ps",
              flush=True)
    figures.update({"band": band, "code": code, "quad_minutes": (clock.time() - started) / 60})
    bench.report(figures)


if __name__ == "__main__":
    bench.main(bench_main)
