# Quadrature testbench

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

# Power-up with the ring held on its reference input. The bias counts as settled when VTAIL
# and VP move less than DRIFT_V between the last two windows of SETTLED. In some mismatch
# samples VP still settles with a time constant of about 35 ns at 400 ns.
POWER_UP = 500e-9
SETTLED = 50e-9
DRIFT_V = 50e-6
BIAS_NODES = ("xring.vtail", "xring.vp")

# Frequency runs: the ring released at RELEASE and timed over FREQUENCY_WINDOW from
# FREQUENCY_SKIP after the release, two periods of the slowest band. The code is moved until
# a frequency run lies within half the tolerance of the target, because the warmed-up ring
# runs about 0.1% faster than the one just released.
RELEASE = 0.2e-9
FREQUENCY_SKIP = 0.8e-9
FREQUENCY_WINDOW = 1.5e-9
FREQUENCY_STEP = 5e-12
FREQUENCY_TOLERANCE = 0.01
TRIES = 3

# A held ring leaves one device of every pair hot and the other cold. Once the ring runs, the
# pairs' temperatures settle with a time constant of about 11 ns and move the spacings by up
# to 2 ps at typical, so the ring first runs WARM_UP at a coarse step, and the measured run
# starts from the end of it.
WARM_UP = 35e-9
WARM_UP_STEP = 10e-12

# Measured run: CYCLES whole cycles from SKIP, at a step that gave the spacings of a 1 ps
# step within 0.002 ps at typical
SKIP = 0.5e-9
CYCLES = 8
STEP = 2e-12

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

def deck(corner, band, code, release, analysis, ramp=False):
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

* ring held on its reference input until the release
{select(release)}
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


def power_up_analysis(name):
    """A power-up from zero with the ring held, which writes its last point."""
    start = POWER_UP - 2 * SETTLED
    checks = []
    for node in BIAS_NODES:
        label = node.split(".")[-1]
        checks += [f"meas tran {label}_early avg v({node}) from={start:.4e} to={POWER_UP - SETTLED:.4e}",
                   f"meas tran {label}_late avg v({node}) from={POWER_UP - SETTLED:.4e} to={POWER_UP:.4e}"]
    return f"""
* Gear, as the DAC's start-up stops trap on a vanishing time step at some mismatch seeds
.option method=gear interp

.control
set filetype=ascii
tran 1n {POWER_UP:.4e} {start:.4e} 0.5n uic
{chr(10).join(checks)}
write {name}.raw
.endc
"""


def running_analysis(ic, stop, step, data, vectors):
    """A run from a saved state that writes the given vectors."""
    return f"""
* every node from the saved state
{ic}

.control
save {' '.join(vectors)}
tran {step:.3g} {stop:.4e} 0 {step:.3g}
set wr_singlescale
set wr_vecnames
wrdata {data} {' '.join(vectors)}
.endc
"""


def warm_up_analysis(ic, name):
    """A run from a saved state that writes its last points."""
    return f"""
* every node from the saved state
{ic}

.control
set filetype=ascii
tran {WARM_UP_STEP:.3g} {WARM_UP:.4e} {WARM_UP - 10 * WARM_UP_STEP:.4e} {WARM_UP_STEP:.3g}
write {name}.raw
.endc
"""


def conditions(state):
    """.ic lines for every node of a saved state but the bench sources' own."""
    driven = {"vdda", "vddd", "ref"}
    lines = [f".ic v({node})={value:.8g}" for node, value in sorted(state.items())
             if node not in driven and not node.startswith(("ac", "ab", "asel", "arp", "arn"))]
    if not any(line.startswith(".ic v(xring.vtail)") for line in lines):
        raise bench.BenchError("the saved state holds no VTAIL")
    return "\n".join(lines)


def select(release):
    """SEL held until release, or released from the start where release is None."""
    if release is not None:
        return ring.held_select(release)
    return """vselp aselp vdda -0.3
vseln aseln vdda 0
rselp aselp selp 100
rseln aseln seln 100
vrp arp vdda 0
vrn arn vdda -0.3
rrp arp rp 100
rrn arn rn 100"""


# Runs

def power_up(corner, band, code):
    """Node voltages at the end of the power-up at a band and code, once the bias has settled."""
    name = f"power_up_{band}_{code}"
    log = bench.run(name, deck(corner, band, code, 2 * POWER_UP, power_up_analysis(name), ramp=True), minutes=10)
    labels = [node.split(".")[-1] for node in BIAS_NODES]
    found = bench.measures(log, [f"{label}_{window}" for label in labels for window in ("early", "late")])
    for label in labels:
        drift = abs(found[f"{label}_late"] - found[f"{label}_early"])
        if drift > DRIFT_V:
            raise bench.BenchError(f"{label.upper()} still moved {drift * 1e6:.0f} uV over the last "
                                   f"{SETTLED * 1e9:g} ns of the power-up")
    return last_point(name)


def last_point(name):
    """The last point of a run's raw file, which is then removed for its size."""
    path = bench.folder() / f"{name}.raw"
    state = loop.read_last_point(path)
    path.unlink()
    return state


def ring_frequency(corner, band, code, state):
    """Frequency of the ring released from its settled bias."""
    name = f"frequency_{band}_{code}"
    stop = RELEASE + FREQUENCY_SKIP + FREQUENCY_WINDOW
    vectors = ["v(t1p)", "v(t1n)"]
    bench.run(name, deck(corner, band, code, RELEASE,
                         running_analysis(conditions(state), stop, FREQUENCY_STEP, f"{name}.txt", vectors)),
              minutes=10)
    waves = measure.read_wrdata(bench.folder() / f"{name}.txt", vectors)
    try:
        rising = measure.crossings(waves["time"], waves["v(t1p)"], waves["v(t1n)"], "rise")
        hertz = measure.frequency(rising[rising >= RELEASE + FREQUENCY_SKIP])
    except bench.BenchError as error:
        raise bench.BenchError(f"band {band}, code {code}: the ring did not run ({error})") from error
    print(f"band {band}, code {code}: {hertz / 1e9:.4f} GHz", flush=True)
    return hertz


def setting(corner, band_hz):
    """Band and code for the target from the bands scanned at mid code, fastest first.

    Of the bands that reach the target within their codes, the one whose code lies nearest
    mid code is taken. The scan may stop at the first band below the target, because every
    slower band needs a code further above mid code.
    """
    band_hz = [float(value) for value in band_hz]
    if not band_hz or not all(np.isfinite(band_hz)) or min(band_hz) <= 0:
        raise bench.BenchError("the band frequencies are incomplete")
    codes = [(loop.DAC_OFFSET + MID_CODE) * TARGET_HZ / value - loop.DAC_OFFSET for value in band_hz]
    reachable = [band for band, code in enumerate(codes) if 0 <= code <= 1023]
    if not reachable:
        top = max(band_hz) * (loop.DAC_OFFSET + 1023) / (loop.DAC_OFFSET + MID_CODE)
        raise bench.BenchError(f"no band reaches {TARGET_HZ / 1e9:g} GHz at the {corner['name']} corner: the fastest "
                               f"band runs at {max(band_hz) / 1e9:.3f} GHz at code {MID_CODE}, about "
                               f"{top / 1e9:.3f} GHz at code 1023, so no quadrature figure is taken")
    band = min(reachable, key=lambda index: abs(codes[index] - MID_CODE))
    return band, int(round(codes[band]))


def scan(corner):
    """Band frequencies at mid code from the fastest band to the first below the target."""
    band_hz = []
    for band in range(BANDS):
        band_hz.append(ring_frequency(corner, band, MID_CODE, power_up(corner, band, MID_CODE)))
        if band_hz[-1] < TARGET_HZ:
            break
    return band_hz


def warm_up(corner, band, code, state):
    """The state of the ring after WARM_UP of running from its settled bias."""
    name = f"warm_up_{band}_{code}"
    bench.run(name, deck(corner, band, code, RELEASE, warm_up_analysis(conditions(state), name)), minutes=10)
    return last_point(name)


def quadrature_run(corner, band, code, state):
    """The outputs of the running ring from a saved state, measured."""
    stop = SKIP + (CYCLES + 1.5) / TARGET_HZ
    bench.run("quad", deck(corner, band, code, None,
                           running_analysis(conditions(state), stop, STEP, "quad.txt", OUTPUTS)), minutes=10)
    waves = measure.read_wrdata(bench.folder() / "quad.txt", OUTPUTS)
    return quadrature_figures(waves, SKIP, CYCLES)


def bench_main():
    corner = bench.corner()
    started = clock.time()
    print(f"quadrature bench at {corner['name']}: bands at code {MID_CODE}, then the ring at "
          f"{TARGET_HZ / 1e9:g} GHz from its settled bias", flush=True)

    # Find the band, then move the code until the ring runs near the target
    band_hz = scan(corner)
    band, code = setting(corner, band_hz)
    points = [(MID_CODE, band_hz[band])]
    for _ in range(TRIES):
        state = power_up(corner, band, code)
        hertz = ring_frequency(corner, band, code, state)
        if abs(hertz / TARGET_HZ - 1) <= FREQUENCY_TOLERANCE / 2:
            break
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

    # Warm the ring up, then measure the four spacings
    print(f"warm-up and quadrature run at band {band}, code {code}", flush=True)
    figures, deviations = quadrature_run(corner, band, code, warm_up(corner, band, code, state))
    for cycle, row in enumerate(deviations):
        print(f"cycle {cycle}: spacing errors " + " ".join(f"{value * 1e12:+.3f}" for value in row) + " ps",
              flush=True)
    if abs(figures["freq_ghz"] * 1e9 / TARGET_HZ - 1) > FREQUENCY_TOLERANCE:
        raise bench.BenchError(f"the measured run ran at {figures['freq_ghz']:.4f} GHz, not within "
                               f"{FREQUENCY_TOLERANCE:.1%} of {TARGET_HZ / 1e9:g} GHz")
    figures.update({"band": band, "code": code, "quad_minutes": (clock.time() - started) / 60})
    bench.report(figures)


if __name__ == "__main__":
    bench.main(bench_main)
