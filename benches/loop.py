# Closed-loop testbench

import math
import sys
import threading
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

import grevo_bench as bench
import measure
import ring

RATIO = 32
REF_PERIOD = 10e-9
REF_RISE = 2.5e-9
TARGET_HZ = RATIO / REF_PERIOD
BANDS = 8
GEAR_FINAL = 6
STEP = 5e-12
RETRY_STEP = 4e-12
WORKERS = 2

# Fit of the transistor ring: every band at mid code, then the chosen band on both sides of
# its lock code, each from the bias's operating point with the ring released by SEL.
MID_CODE = 512
# IDAC is proportional to DAC_OFFSET + code.
DAC_OFFSET = 4092
REFINE_SPAN = 24
FIT_RUN = 7e-9
FIT_RELEASE = 1e-9
FIT_SKIP = 2.5e-9
FIT_PERIODS = 5

# Sequence of every loop run from the analog top at rest: reset ends before the first REF edge,
# which loads the preset with EN low; the DAC takes it while REF is low; EN rises before the
# second edge, which holds the ring for one period; tracking starts on the fifth edge.
RESET_END = 1e-9
ENABLE = 10e-9
FIRST_TRACKED = 4

# The settling run starts this far from lock
START_OFFSET_LSB = 16

# Held runs find the dither pair: the code is held in the final gear from the middle of its
# fraction, so that 32 decisions are needed to leave it, and EARLY's majority over the last
# HELD_MEASURED of HELD_PERIODS tracked edges tells on which side of lock the code lies. The
# replaced edge rings after the release, halving each period from about 27 ps, so the first
# three tracked edges are not judged.
HELD_PERIODS = 8
HELD_MEASURED = 5
HELD_FRACTION = 32
HELD_ROUNDS = 3
# The replaced edge moves by about -2.4 ps for one LSB once a change reaches the ring.
LSB_SHIFT = -2.4e-12

# The transistor run starts at the lower code of the pair with its fraction one step short of
# the upper code, so that the code dithers from the first decisions, and is judged on its last
# MEASURED periods, after four more in which the ringing of the release dies away.
TRANSISTOR_PERIODS = 20
MEASURED = 16
FRACTION_TOP = 63
LEAST_CHANGES = 2
# EARLY and each code change are judged against the error less the loop's offset outside half
# an LSB's edge shift.
DEAD_BAND = 1.2e-12
# The slope of the error against the code in force must lie within a factor of two of LSB_SHIFT.
SLOPE_FACTOR = 2.0

SAVED = {
    "s4p": "v(xana.xring.s4p)", "s4n": "v(xana.xring.s4n)", "rp": "v(xana.rp)", "rn": "v(xana.rn)",
    "selp": "v(xana.selp)", "seln": "v(xana.seln)",
    "ckip": "v(ckip)", "ckin": "v(ckin)", "ckqp": "v(ckqp)", "ckqn": "v(ckqn)", "early": "v(early)",
    "hold": "v(hold)", "inj_en": "v(inj_en)", "gear0": "v(gear0)", "gear1": "v(gear1)", "gear2": "v(gear2)",
    **{f"c{index}": f"v(c{index})" for index in range(10)},
    **{f"f{index}": f"v(f{index})" for index in range(6)},
    "ivdda": "i(vdda)", "ivddd": "i(vddd)",
}


def bits(value, width):
    return [(int(value) >> index) & 1 for index in range(width)]


# Bias state

BIAS_RUN = 800e-9
BIAS_SETTLED = 100e-9
BIAS_DRIFT = 2e-4
# Top-level bias nodes of the bias deck and their names inside the ring's parent
BIAS_PORTS = {"idac": "idac", "iref": "iref", "vbn": "vbn", "bh0": "bh0", "bh1": "bh1", "bh2": "bh2",
              "vtail": "xring.vtail", "vp": "xring.vp", "vlow": "xring.vlow"}


def bias_deck(corner, code, band, raw="bias.raw"):
    """The tail DAC and the replica bias with the stages' loads, from a supply ramp.

    The ring parts have no operating point that ngspice finds, so the loop's runs start from
    the state that this power-up reaches, given as initial conditions.
    """
    pins = [f"vc{bit} c{bit} 0 {value * corner['vddd']}" for bit, value in enumerate(bits(code, 10))]
    pins += [f"vb{bit} b{bit} 0 {value * corner['vddd']}" for bit, value in enumerate(bits(band, 3))]
    codes = " ".join(f"c{bit}" for bit in range(10))
    return f"""
.include "{bench.ROOT / 'benches' / 'ring_sense.sp'}"

vdda vdda 0 pwl(0 0 10n {{vdd}})
vddd vddd 0 pwl(0 0 10n {{vddd}})

* REF low, so the DAC's latches pass the code
vref ref 0 0
{chr(10).join(pins)}

xdac ref {codes} b0 b1 b2 idac iref vbn bh0 bh1 bh2 vdda vddd 0 tail_dac
xbias idac iref vtail vp vlow vdda 0 replica_bias
xsense vtail vp isense vdda 0 ring_sense

* Gear, because trap stopped this ramp at fast on a vanishing time step
.option method=gear

.control
set filetype=ascii
tran 1n {BIAS_RUN:.4e} 0 1n uic
meas tran bias_early avg v(isense) from={BIAS_RUN - 2 * BIAS_SETTLED:.4e} to={BIAS_RUN - BIAS_SETTLED:.4e}
meas tran bias_late avg v(isense) from={BIAS_RUN - BIAS_SETTLED:.4e} to={BIAS_RUN:.4e}
write {raw}
.endc
"""


def read_last_point(path):
    """Node voltages at the last point of an ASCII raw file, keyed by lower-case node name."""
    if not Path(path).is_file():
        raise bench.BenchError(f"{path}: no such file")
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split()[-1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split()[-1])
        names = [lines[lines.index("Variables:") + 1 + index].split()[1] for index in range(count)]
        tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise bench.BenchError(f"{path}: not an ASCII raw file") from error
    # Each point is its index followed by one value a variable
    if points < 1 or len(tokens) != points * (count + 1):
        raise bench.BenchError(f"{path}: {len(tokens)} values where its header gives {points * (count + 1)}")
    try:
        numbers = [float(token) for token in tokens[-count:]]
    except ValueError as error:
        raise bench.BenchError(f"{path}: a value is not a number") from error
    state = {}
    for name, value in zip(names, numbers):
        if not np.isfinite(value):
            raise bench.BenchError(f"{path}: {name} is not finite")
        if name.startswith("v(") and "#" not in name and not name.startswith("v(n."):
            state[name[2:-1].lower()] = value
    return state


def bias_state(corner, code, band):
    """Settled node voltages of the DAC and the replica at a code and band, after a check
    that the tail current has stopped drifting."""
    name = f"bias_{band}_{code}"
    log = bench.run(name, bias_deck(corner, code, band, f"{name}.raw"), minutes=15)
    found = bench.measures(log, ["bias_early", "bias_late"])
    drift = abs(found["bias_late"] / found["bias_early"] - 1)
    if drift > BIAS_DRIFT:
        raise bench.BenchError(f"the bias drifted by {drift * 100:.3f} % over its last {BIAS_SETTLED * 1e9:g} ns")
    return read_last_point(bench.folder() / f"{name}.raw"), found["bias_late"]


def initial_conditions(state, prefix):
    """.ic lines that start the DAC and the replica inside the ring's parent named by prefix."""
    values = []
    for node, value in sorted(state.items()):
        if node.startswith("xdac."):
            values.append((f"{prefix}{node}", value))
        elif node.startswith("xbias."):
            values.append((f"{prefix}xring.{node}", value))
        elif node in BIAS_PORTS:
            values.append((f"{prefix}{BIAS_PORTS[node]}", value))
    if not any(node.endswith("vtail") for node, _ in values):
        raise bench.BenchError("the bias state holds no VTAIL")
    return "\n".join(f".ic v({node})={value:.6g}" for node, value in values)


# Fit of the transistor ring

def fit_deck(bands, code, corner, ic):
    """The DAC-biased transistor ring at one code, run from the bias state once for each band."""
    runs = []
    for bit, value in enumerate(bits(code, 10)):
        runs.append(f"alter vc{bit} dc = {value * corner['vddd']}")
    for index, band in enumerate(bands):
        for bit, value in enumerate(bits(band, 3)):
            runs.append(f"alter vb{bit} dc = {value * corner['vddd']}")
        window = f"td={FIT_SKIP:.4e}"
        runs += [f"tran 4p {FIT_RUN:.4e} 0 4p",
                 "let ring = v(xring.s4n)-v(xring.s4p)",
                 f"meas tran first{index} when ring=0 rise=1 {window}",
                 f"meas tran last{index} when ring=0 rise={FIT_PERIODS + 1} {window}",
                 f"meas tran isense{index} avg v(isense) from={FIT_SKIP:.4e} to={FIT_RUN:.4e}",
                 f"let fit_hz{index} = {FIT_PERIODS}/(last{index}-first{index})",
                 f"print fit_hz{index}",
                 f"shell echo progress code {code} band {band}"]
    sources = []
    for bit in range(10):
        sources += [f"vc{bit} ac{bit} 0 dc 0", f"rc{bit} ac{bit} c{bit} 1k"]
    for bit in range(3):
        sources += [f"vb{bit} ab{bit} 0 dc 0", f"rb{bit} ab{bit} b{bit} 1k"]
    codes = " ".join(f"c{bit}" for bit in range(10))
    taps = "\n".join(f"xload{tap} t{tap}p t{tap}n l{tap}p l{tap}n vbn vdda 0 tap_buffer" for tap in range(1, 5))
    return f"""
.include "{bench.ROOT / 'cells' / 'ring.sp'}"
.include "{bench.ROOT / 'benches' / 'ring_sense.sp'}"

vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}

* REF low, so the DAC's latches pass the code
vref ref 0 0

* code and band
{chr(10).join(sources)}

* tail DAC and replica from the settled bias state
xdac ref {codes} b0 b1 b2 idac iref vbn bh0 bh1 bh2 vdda vddd 0 tail_dac
{ic}

* ring held on its reference input, then released
{ring.held_select(FIT_RELEASE)}

* ring, its tail current sensed as the behavioural ring senses it, taps loaded
xring selp seln rp rn t1p t1n t2p t2n t3p t3n t4p t4n idac iref bh0 bh1 bh2 vbn vdda 0 ring
xsense xring.vtail xring.vp isense vdda 0 ring_sense
{taps}

.control
{chr(10).join(runs)}
.endc
"""


def fit_results(log, count):
    """(frequency, sensed current) of each fit run."""
    names = [f"fit_hz{index}" for index in range(count)] + [f"isense{index}" for index in range(count)]
    found = bench.measures(log, names)
    return [(found[f"fit_hz{index}"], found[f"isense{index}"]) for index in range(count)]


def lock_estimate(band_hz):
    """Band and real code at which the ring reaches the target, from each band at MID_CODE.

    The frequency is taken as proportional to the DAC's current, DAC_OFFSET + code. The band
    whose code comes nearest MID_CODE is kept.
    """
    band_hz = [float(value) for value in band_hz]
    if len(band_hz) != BANDS or not all(np.isfinite(band_hz)) or min(band_hz) <= 0:
        raise bench.BenchError("the band frequencies are incomplete")
    codes = [(DAC_OFFSET + MID_CODE) * TARGET_HZ / value - DAC_OFFSET for value in band_hz]
    reachable = [band for band in range(BANDS) if 0 <= codes[band] <= 1023]
    if not reachable:
        raise bench.BenchError(f"no band reaches {TARGET_HZ / 1e9:g} GHz within its codes")
    band = min(reachable, key=lambda index: abs(codes[index] - MID_CODE))
    return band, codes[band]


def refine(points):
    """Code at which the ring reaches the target, from (code, frequency) points.

    Linear through the two points nearest the target; a target outside the points is taken
    no further than one point spacing beyond them.
    """
    points = sorted((float(code), float(hz)) for code, hz in points)
    if len(points) < 2 or not all(np.isfinite(points).ravel()):
        raise bench.BenchError("the refined points are incomplete")
    codes, frequencies = (np.asarray(values) for values in zip(*points))
    if not np.all(np.diff(frequencies) > 0):
        raise bench.BenchError("the refined frequencies do not rise with the code")
    index = int(np.clip(np.searchsorted(frequencies, TARGET_HZ), 1, len(points) - 1))
    slope = (codes[index] - codes[index - 1]) / (frequencies[index] - frequencies[index - 1])
    code = codes[index - 1] + (TARGET_HZ - frequencies[index - 1]) * slope
    spacing = np.min(np.diff(codes))
    if not codes[0] - spacing <= code <= codes[-1] + spacing:
        raise bench.BenchError(f"the target lies at code {code:.1f}, too far outside the refined codes")
    return float(code)


def tuning(table, unit_hz):
    """ring_tuning subcircuit: v(RATE) from the sensed current through each band's fit points.

    Each band's rate is weighted by a smooth decode of the band bits, so that the rate has no
    step for the solver while a bit switches.
    """
    lines = ["* Generated by benches/loop.py from the fit of the transistor ring",
             ".subckt ring_tuning ISENSE BH0 BH1 BH2 VDDA RATE VSS"]
    for bit in range(3):
        lines.append(f"BBIT{bit} bit{bit} VSS v=0.5*(1+tanh((v(BH{bit})-v(VDDA)/2)/0.05))")
    terms = []
    for band in range(BANDS):
        points = sorted((current, hz / unit_hz) for (fit_band, _), (hz, current) in table.items() if fit_band == band)
        if not points:
            raise bench.BenchError(f"band {band} has no fit point")
        if len(points) == 1:
            # A band fitted at one code runs in proportion to its tail current
            current, rate = points[0]
            rate_text = f"v(ISENSE)*{rate / current:.6e}"
        else:
            rate_text = "pwl(v(ISENSE), " + ", ".join(f"{current:.6e},{rate:.6f}" for current, rate in points) + ")"
        weight = "*".join(f"v(bit{bit})" if (band >> bit) & 1 else f"(1-v(bit{bit}))" for bit in range(3))
        lines.append(f"BBAND{band} band{band} VSS v={weight}*{rate_text}")
        terms.append(f"v(band{band})")
    lines += [f"BRATE RATE VSS v={'+'.join(terms)}", ".ends ring_tuning"]
    return "\n".join(lines)


# Closed-loop runs

def reference_source(edges_shift, stop):
    """REF, 1.2 V CMOS with 50 ps edges behind its driver's resistance, each rising edge k at
    REF_RISE + k periods plus edges_shift(k)."""
    points = [(0.0, "0")]
    for edge in range(int(stop / REF_PERIOD) + 1):
        rise = REF_RISE + edge * REF_PERIOD + edges_shift(edge)
        fall = rise + REF_PERIOD / 2
        points += [(rise, "0"), (rise + 50e-12, "vddd"), (fall, "vddd"), (fall + 50e-12, "0")]
    points = [point for point in points if point[0] <= stop]
    text = " ".join(f"{time * 1e9:.5f}n {{{value}}}" for time, value in points)
    return f"vrefsrc refsrc 0 pwl({text})\nrref refsrc ref 100"


TOP = """
* analog top with its output loads
xana ref c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 b0 b1 b2 ratio0 ratio1 hold inj_en div_rst early win0 win1 tc
+ ckip ckin ckqp ckqn vdda vddd 0 grevo
cip ckip 0 50f
cin ckin 0 50f
cqp ckqp 0 50f
cqn ckqn 0 50f
"""
# Controller outputs as they stand in reset, ratio 32
RESET_PINS = {"ratio0": 0, "ratio1": 1, "hold": 0, "inj_en": 0, "div_rst": 0}
STATIC_RUN = 800e-9
# Nodes of the behavioural ring that the transistor ring lacks
BEHAVIOURAL_ONLY = ("xana.xring.xcore.", "xana.xring.xsense.", "xana.xring.xtune.", "xana.xring.isense",
                    "xana.xring.rate")


def static_deck(corner, preset, name="static"):
    """The analog top powered up with the behavioural ring stopped, REF low and the controller's
    pins held at the preset, so that every node settles without a fast edge."""
    pins = {f"c{bit}": value for bit, value in enumerate(bits(preset["code"], 10))}
    pins.update({f"b{bit}": value for bit, value in enumerate(bits(preset["band"], 3))})
    pins.update(RESET_PINS)
    sources = "\n".join(f"v_{pin} d_{pin} 0 pwl(0 0 10n {{{value}*vddd}})\nrdrive_{pin} d_{pin} {pin} 500"
                        for pin, value in pins.items())
    return f"""
.include "{bench.ROOT / 'benches' / 'ring_sense.sp'}"
.include "{bench.ROOT / 'benches' / 'ring_behavioural.sp'}"
.include "{bench.ROOT / 'cells' / 'grevo.sp'}"
.subckt ring_tuning ISENSE BH0 BH1 BH2 VDDA RATE VSS
BRATE RATE VSS v=0
.ends ring_tuning

vdda vdda 0 pwl(0 0 10n {{vdd}})
vddd vddd 0 pwl(0 0 10n {{vddd}})
vref ref 0 0

* controller pins at the preset
{sources}
{TOP}
* Stop the stages away from their balance, because a balanced tap leaves the line drivers
* at their high-gain point, where the long time steps of this run cannot follow them.
.ic v(xana.xring.xcore.d1)=0.25 v(xana.xring.xcore.d2)=0.25 v(xana.xring.xcore.d3)=0.25 v(xana.xring.xcore.d4)=0.25

* Gear damps the latches' fast modes, on which trap rings at long steps, and the steps stay
* under 0.1 ns, because under 1 ns steps a run at one code of four stopped on NaN in the Q
* line driver's self-heating at 74 ns.
.option method=gear

.control
set filetype=ascii
tran 10n {STATIC_RUN:.4e} 0 0.1n uic
meas tran bias_early avg v(xana.xring.isense) from={STATIC_RUN - 2 * BIAS_SETTLED:.4e} to={STATIC_RUN - BIAS_SETTLED:.4e}
meas tran bias_late avg v(xana.xring.isense) from={STATIC_RUN - BIAS_SETTLED:.4e} to={STATIC_RUN:.4e}
linearize
write {name}.raw
.endc
"""


def static_state(corner, preset, name="static"):
    """Node voltages of the analog top at rest at the preset, after a check that the tail
    current has stopped drifting."""
    log = bench.run(name, static_deck(corner, preset, name), minutes=30)
    found = bench.measures(log, ["bias_early", "bias_late"])
    drift = abs(found["bias_late"] / found["bias_early"] - 1)
    if drift > BIAS_DRIFT:
        raise bench.BenchError(f"the bias drifted by {drift * 100:.3f} % over its last {BIAS_SETTLED * 1e9:g} ns")
    return read_last_point(bench.folder() / f"{name}.raw")


def top_conditions(state, transistor_ring):
    """.ic lines for every node of the analog top at rest; the transistor ring takes those
    that it shares with the behavioural one."""
    lines = []
    for node, value in sorted(state.items()):
        if not node.startswith("xana."):
            continue
        if transistor_ring and node.startswith(BEHAVIOURAL_ONLY):
            continue
        lines.append(f".ic v({node})={value:.6g}")
    if not any(line.startswith(".ic v(xana.xring.vtail)") for line in lines):
        raise bench.BenchError("the state of the analog top holds no VTAIL")
    return "\n".join(lines)


def controller_file():
    """The compiled controller, linked into the run folder.

    ngspice lowers the case of the deck's text, quoted paths too, so the deck names the
    controller relative to the run folder, where ngspice runs.
    """
    vvp = bench.ROOT / "build" / "rtl" / "grevo_cosim.vvp"
    if not vvp.exists():
        raise bench.BenchError(f"{vvp} is missing; run make rtl")
    link = bench.folder() / vvp.name
    try:
        link.symlink_to(vvp)
    except FileExistsError:
        if link.resolve() != vvp.resolve():
            raise bench.BenchError(f"{link} names another controller") from None
    return vvp.name


def controller_block(corner, preset, window_from):
    """The controller in d_cosim with its reset, enable and preset pins, reading EARLY and the
    window flags from the nodes named by window_from, and driving the analog pins through
    500 ohm."""
    vddd = corner["vddd"]
    vvp = controller_file()
    pins = {"pc": bits(preset["code"], 10), "pb": bits(preset["band"], 3),
            "pf": bits(preset["fraction"], 6), "pg": bits(preset["gear"], 3)}
    sources = "\n".join(f"v{name}{bit} a{name}{bit} 0 {value * vddd}"
                        for name, values in pins.items() for bit, value in enumerate(values))
    inputs = ["ref", "arst", "aen", "early", *window_from] + [f"a{name}{bit}" for name, values in pins.items()
                                                             for bit in range(len(values))]
    digital = ["d" + name for name in inputs]
    outputs = [f"c{bit}" for bit in range(10)] + [f"b{bit}" for bit in range(3)] + ["ratio0", "ratio1", "hold",
                                                                                    "inj_en", "div_rst"]
    driven = [f"d_{pin}" for pin in outputs] + ["gear0", "gear1", "gear2"] + [f"f{bit}" for bit in range(6)] + ["lock"]
    queue = [f"q{index}" for index in range(len(driven))]
    drivers = "\n".join(f"rdrive_{pin} d_{pin} {pin} 500" for pin in outputs)
    return f"""
* controller reset, then enable after the preset has reached the DAC
vrst arst 0 pwl(0 0 {RESET_END * 1e9:.3f}n 0 {RESET_END * 1e9 + 0.05:.3f}n {{vddd}})
ven aen 0 pwl(0 0 {ENABLE * 1e9:.3f}n 0 {ENABLE * 1e9 + 0.05:.3f}n {{vddd}})

* preset pins of the register block
{sources}

* controller in d_cosim with 50 ps bridges
.model to_digital adc_bridge(in_low={{0.3*vddd}} in_high={{0.7*vddd}} rise_delay=50p fall_delay=50p)
.model to_analog dac_bridge(out_low=0 out_high={{vddd}} out_undef={{vddd/2}} input_load=1f t_rise=50p t_fall=50p)
.model controller d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=50p
ain [{' '.join(inputs)}]
+ [{' '.join(digital)}] to_digital
actl [{' '.join(digital)}]
+ [{' '.join(queue)}] controller
aout [{' '.join(queue)}]
+ [{' '.join(driven)}] to_analog

* output resistance of the controller's cells
{drivers}
"""


def transient(stop, step, vectors, data, longest=None):
    """A transient that prints its progress every 50 ns and writes the vectors to data."""
    longest = step if longest is None else longest
    marks = sorted(set(np.arange(50e-9, stop, 50e-9).round(12)))
    control = [f"tran {step} {stop:.4e} 0 {longest}"] if not marks else \
        [f"stop when time > {marks[0]:.4e}", f"tran {step} {stop:.4e} 0 {longest}"]
    for index, mark in enumerate(marks):
        # A shell echo reaches the pipe at once, where ngspice's own output waits in its buffer
        control += [f"shell echo progress {mark * 1e9:.0f} ns of {stop * 1e9:.0f} ns", "delete all"]
        if index + 1 < len(marks):
            control.append(f"stop when time > {marks[index + 1]:.4e}")
        control.append("resume")
    return "\n".join([f"save {vectors}", *control, "set wr_singlescale", "set wr_vecnames",
                      f"wrdata {data} {vectors}"])


# Under trap the detector's and dividers' latches, regenerating in a few ps, stop the run on a
# vanishing time step within three periods of the release, and Gear alone still stopped at a
# REF falling edge at one code of four. A 1 nS shunt on every node, under 1e-5 of any bias
# current, gives the nodes that float between switched devices a path, and the run passes.
SOLVER = ".option method=gear rshunt=1e9"


def loop_deck(corner, ring_files, preset, stop, edges_shift, ic, data="loop.txt", step=None):
    """The analog top around the controller in d_cosim, with the bias started from its settled
    state at the preset and the controller in reset.

    preset holds band, code, fraction and gear for the controller's preset pins.
    """
    includes = "\n".join(f'.include "{path}"' for path in ring_files)
    step = STEP if step is None else step
    return f"""
{includes}
.include "{bench.ROOT / 'cells' / 'grevo.sp'}"

vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}

* reference
{reference_source(edges_shift, stop)}
{controller_block(corner, preset, ["win0", "win1"])}
{TOP}
* every node from the analog top at rest at the preset
{ic}

{SOLVER}

.control
{transient(stop, step, " ".join(SAVED.values()), data)}
.endc
"""


# Step 2: the settling run on the behavioural ring and dividers

# From 16 LSB off the final gear comes about 57 periods after the release and LOCK 32 or more
# later, and the run ends 8 periods or more after LOCK.
SETTLE_PERIODS = 110
# LOCK must rise this many periods before the settling run ends
AFTER_LOCK = 8
# The reference steps by a quarter ring period on this edge
PHASE_STEP_EDGE = 4
# The behavioural tap is shown this long either side of each REF edge
MASK_HALF = 0.6e-9
MASK_EDGE = 100e-12
# Each injection pulls the behavioural ring's phase over this span after the REF edge
PULSE_START = 100e-12
PULSE_LENGTH = 150e-12
SETTLE_LONGEST_STEP = 200e-12
# The step is held at STEP from before each clock edge until the detector has decided
GRID_BEFORE = 0.2e-9
GRID_AFTER = 0.3e-9
SETTLE_SAVED = {
    "t4p": "v(t4p)", "t4n": "v(t4n)", "cp": "v(cp)", "cn": "v(cn)", "early": "v(early)", "hold": "v(hold)",
    "inj_en": "v(inj_en)", "lock": "v(lock)", "win0": "v(win0)", "win1": "v(win1)",
    "gear0": "v(gear0)", "gear1": "v(gear1)", "gear2": "v(gear2)",
    **{f"c{index}": f"v(c{index})" for index in range(10)},
    **{f"f{index}": f"v(f{index})" for index in range(6)},
    "err": "v(xosc.err)", "target": "v(target)",
}

SETTLE_TOP = """
* tail DAC and the reference path as cells
xdac ref c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 b0 b1 b2 idac iref vbn bh0 bh1 bh2 vdda vddd 0 tail_dac
xref ref rp rn vbn vdda vddd 0 ref_buffer
xclk rp rn cp cn vbn vdda 0 tap_buffer

* behavioural ring and dividers on the replica bias
xosc rp rn t4p t4n idac iref bh0 bh1 bh2 vbn hold inj_en win0 win1 ramp mask target pulse ref vdda vddd 0
+ ring_phase

* detector on the stage 4 tap
xpd t4p t4n cp cn early vbn vdda vddd 0 bbpd

* wire load, as in the analog top
xcw1 rp 0 cparasitic c=8f
xcw2 rn 0 cparasitic c=8f
xcw3 cp 0 cparasitic c=4f
xcw4 cn 0 cparasitic c=4f
xcw16 t4p 0 cparasitic c=4f
xcw17 t4n 0 cparasitic c=4f
"""
# Nodes of the settling top that a static power-up gives the run as initial conditions
SETTLE_STATE = ("xdac.", "xref.", "xclk.", "xosc.", "xpd.", "rp", "rn", "cp", "cn", "t4p", "t4n", "idac", "iref",
                "vbn", "bh0", "bh1", "bh2", "early")


def clock_delay_deck(ic, code, band):
    """The reference path alone from the bias state: REF through ref_buffer and the detector's
    clock buffer, loaded as in the analog top."""
    codes = " ".join(f"c{bit}" for bit in range(10))
    pins = [f"vc{bit} c{bit} 0 {{{value}*vddd}}" for bit, value in enumerate(bits(code, 10))]
    pins += [f"vb{bit} b{bit} 0 {{{value}*vddd}}" for bit, value in enumerate(bits(band, 3))]
    return f"""
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vrefsrc refsrc 0 pwl(0 0 2n 0 2.05n {{vddd}})
rref refsrc ref 100
{chr(10).join(pins)}
xdac ref {codes} b0 b1 b2 idac iref vbn bh0 bh1 bh2 vdda vddd 0 tail_dac
xbias idac iref vtail vp vlow vdda 0 replica_bias
xsense vtail vp isense vdda 0 ring_sense
xref ref rp rn vbn vdda vddd 0 ref_buffer
xclk rp rn cp cn vbn vdda 0 tap_buffer
xpd cp cn cp cn early vbn vdda vddd 0 bbpd
xqr1 vdda rp er 0 npn13G2 Nx=1
xqr2 vdda rn er 0 npn13G2 Nx=1
xrt er 0 0 rppd w=1u l=25.3u
xcw1 rp 0 cparasitic c=8f
xcw2 rn 0 cparasitic c=8f
xcw3 cp 0 cparasitic c=4f
xcw4 cn 0 cparasitic c=4f
{ic}
{SOLVER}

.control
tran 2p 3n 0 5p
let clock = v(cp)-v(cn)
meas tran ref_at when v(refsrc)={{vddd/2}} rise=1
meas tran clock_at when clock=0 rise=1
let clock_delay = clock_at-ref_at
print clock_delay
.endc
"""


def clock_delay(corner, state, code, band):
    """Delay from the REF pin's rising edge to the detector's clock crossing at this corner."""
    ic = initial_conditions(state, "").replace("xring.", "")
    text = f'.include "{bench.ROOT / "benches" / "ring_sense.sp"}"\n' + clock_delay_deck(ic, code, band)
    log = bench.run("clock_delay", text, minutes=30)
    delay = bench.measures(log, ["clock_delay"])["clock_delay"]
    if not 0 < delay < 2e-9:
        raise bench.BenchError(f"the detector's clock follows REF by {delay * 1e12:.0f} ps")
    return delay


def phase_sources(edges_shift, stop, delay):
    """RAMP, MASK, TARGET and PULSE of the behavioural ring, each REF edge k at REF_RISE + k
    periods plus edges_shift(k), seen by the detector's clock `delay` later."""
    cycles = RATIO / REF_PERIOD
    ramp, mask, target, pulse, grid = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    for edge in range(int(stop / REF_PERIOD) + 2):
        nominal = REF_RISE + 25e-12 + delay + edge * REF_PERIOD
        actual = nominal + edges_shift(edge)
        start, end = nominal - REF_PERIOD / 2, nominal + REF_PERIOD / 2
        ramp += [(max(start, 1e-15), -cycles * (nominal - max(start, 1e-15))), (end - 1e-15, cycles * (end - 1e-15 - nominal))]
        mask += [(actual - MASK_HALF - MASK_EDGE, 0), (actual - MASK_HALF, 1), (actual + MASK_HALF, 1),
                 (actual + MASK_HALF + MASK_EDGE, 0)]
        offset = -cycles * edges_shift(edge)
        if start > 0:
            target += [(start + 1e-12, target[-1][1]), (start + 2e-12, offset)]
        pulse += [(actual + PULSE_START, 0), (actual + PULSE_START + 10e-12, 1),
                  (actual + PULSE_START + PULSE_LENGTH, 1), (actual + PULSE_START + PULSE_LENGTH + 10e-12, 0)]
        grid += [(time, 0) for time in np.arange(actual - GRID_BEFORE, actual + GRID_AFTER, STEP)]
    lines = []
    for name, points in (("ramp", ramp), ("mask", mask), ("target", target), ("pulse", pulse), ("grid", grid)):
        kept = [(time, value) for time, value in points if time <= stop + REF_PERIOD]
        text = " ".join(f"{time * 1e9:.6f}n {value:.6g}" for time, value in kept)
        lines.append(f"v{name} {name} 0 pwl({text})")
    # The grid's corners are breakpoints, which hold the time step at STEP only around each edge.
    lines.append("rgrid grid 0 1k")
    return "\n".join(lines)


def settle_includes(tuning_file):
    return "\n".join(f'.include "{path}"' for path in (bench.ROOT / "benches" / "ring_sense.sp",
                                                       bench.ROOT / "benches" / "ring_phase.sp", tuning_file))


def settle_static_deck(corner, preset, tuning_file):
    """The settling top powered up with REF low, the controller's pins at the preset and the
    behavioural ring held at its target."""
    pins = {f"c{bit}": value for bit, value in enumerate(bits(preset["code"], 10))}
    pins.update({f"b{bit}": value for bit, value in enumerate(bits(preset["band"], 3))})
    pins.update({"hold": 1, "inj_en": 0})
    sources = "\n".join(f"v_{pin} d_{pin} 0 pwl(0 0 10n {{{value}*vddd}})\nrdrive_{pin} d_{pin} {pin} 500"
                        for pin, value in pins.items())
    return f"""
{settle_includes(tuning_file)}

vdda vdda 0 pwl(0 0 10n {{vdd}})
vddd vddd 0 pwl(0 0 10n {{vddd}})
vref ref 0 0
vramp ramp 0 0
vmask mask 0 0
vtarget target 0 0
vpulse pulse 0 0

* controller pins at the preset
{sources}
{SETTLE_TOP}
.option method=gear

.control
set filetype=ascii
tran 10n {STATIC_RUN:.4e} 0 1n uic
meas tran bias_early avg v(xosc.isense) from={STATIC_RUN - 2 * BIAS_SETTLED:.4e} to={STATIC_RUN - BIAS_SETTLED:.4e}
meas tran bias_late avg v(xosc.isense) from={STATIC_RUN - BIAS_SETTLED:.4e} to={STATIC_RUN:.4e}
write settle_static.raw
.endc
"""


def settle_state(corner, preset, tuning_file):
    """.ic lines of the settling top at rest at the preset, after a check that the tail
    current has stopped drifting."""
    log = bench.run("settle_static", settle_static_deck(corner, preset, tuning_file), minutes=30)
    found = bench.measures(log, ["bias_early", "bias_late"])
    drift = abs(found["bias_late"] / found["bias_early"] - 1)
    if drift > BIAS_DRIFT:
        raise bench.BenchError(f"the bias drifted by {drift * 100:.3f} % over its last {BIAS_SETTLED * 1e9:g} ns")
    state = read_last_point(bench.folder() / "settle_static.raw")
    lines = [f".ic v({node})={value:.6g}" for node, value in sorted(state.items()) if node.startswith(SETTLE_STATE)
             and (node in SETTLE_STATE or "." in node)]
    if not any(line.startswith(".ic v(xosc.vtail)") for line in lines):
        raise bench.BenchError("the settling top's state holds no VTAIL")
    return "\n".join(lines)


def settle_deck(corner, tuning_file, preset, stop, edges_shift, ic, delay):
    """The settling top around the controller in d_cosim."""
    return f"""
{settle_includes(tuning_file)}

vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}

* reference, and the behavioural ring's phase, mask, target and injection pulses on its edges
{reference_source(edges_shift, stop)}
{phase_sources(edges_shift, stop, delay)}
{controller_block(corner, preset, ["win0", "win1"])}
{SETTLE_TOP}
* every node from the settling top at rest at the preset
{ic}

{SOLVER}

.control
{transient(stop, STEP, " ".join(SETTLE_SAVED.values()), "settle.txt", SETTLE_LONGEST_STEP)}
.endc
"""


def tap_errors(clock_edges, tap_edges, ring_period):
    """Replaced tap edge minus the detector's clock edge at each clock edge, from the tap's
    falling crossings within half a ring period of it; a clock edge without one fails."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    tap_edges = np.asarray(tap_edges, dtype=float)
    if clock_edges.size == 0 or not np.all(np.isfinite(clock_edges)) or not np.all(np.isfinite(tap_edges)):
        raise bench.BenchError("no finite clock edges or tap edges")
    errors = []
    for edge in clock_edges:
        near = tap_edges[np.abs(tap_edges - edge) < ring_period / 2]
        if near.size != 1:
            raise bench.BenchError(f"{near.size} tap edges within half a ring period of the clock edge at "
                                   f"{edge * 1e9:.3f} ns")
        errors.append(near[0] - edge)
    return np.array(errors)


def settle_figures(path, corner):
    """Periods to LOCK, the edge error over the periods after it, and the lock code, after the
    checks that LOCK rose early enough and that EARLY reached both levels after it."""
    data = measure.read_wrdata(path, list(SETTLE_SAVED.values()), repeated_times="last")
    columns = {short: data[name] for short, name in SETTLE_SAVED.items()}
    time = data["time"]
    vddd = corner["vddd"]
    clock = measure.crossings(time, columns["cp"], columns["cn"], "rise")
    release = measure.crossings(time, columns["hold"], 0.5 * vddd, "fall")
    if release.size == 0:
        raise bench.BenchError("the settling run never released the ring")
    clock = clock[clock > release[0] + REF_PERIOD / 2]
    locked = measure.crossings(time, columns["lock"], 0.5 * vddd, "rise")
    if locked.size == 0:
        raise bench.BenchError("LOCK did not rise in the settling run")
    after = clock[clock > locked[0]]
    if after.size < AFTER_LOCK:
        raise bench.BenchError(f"the settling run ended {after.size} periods after LOCK, not {AFTER_LOCK}")
    tap = measure.crossings(time, columns["t4p"], columns["t4n"], "fall")
    errors = tap_errors(after, tap, REF_PERIOD / RATIO)
    early, codes = decisions(data, columns, after, vddd)
    if np.any(early < 0) or not (np.any(early == 1) and np.any(early == 0)):
        raise bench.BenchError("EARLY did not reach both logic levels after LOCK")
    codes = codes + bus_at(time, columns, "f", 6, after, vddd) / 64
    return {"settle_lock_error_ps": float(np.max(np.abs(errors))) * 1e12,
            "settle_periods": int(np.sum(clock < locked[0])),
            "settle_lock_us": float(locked[0] - release[0]) * 1e6,
            "behavioural_lock_code": float(np.mean(codes))}


def settle_run(corner, table, band, estimate, state):
    """Step 2: the loop on the behavioural ring and dividers from 16 LSB below lock with a
    quarter-period step of the reference."""
    tuning_file = bench.folder() / "tuning.sp"
    tuning_file.write_text(tuning(table, 1e9) + "\n")
    delay = clock_delay(corner, state, int(round(estimate)), band)
    code = int(np.clip(round(estimate) - START_OFFSET_LSB, 0, 1023))
    preset = {"band": band, "code": code, "fraction": 0, "gear": 0}
    print(f"settling run from band {band}, code {code}; the detector's clock follows REF by "
          f"{delay * 1e12:.1f} ps", flush=True)
    quarter = REF_PERIOD / RATIO / 4
    stop = REF_RISE + (FIRST_TRACKED + SETTLE_PERIODS) * REF_PERIOD + REF_PERIOD / 4
    ic = settle_state(corner, preset, tuning_file)
    bench.run("settle", settle_deck(corner, tuning_file, preset, stop,
                                    lambda edge: quarter if edge >= PHASE_STEP_EDGE else 0.0, ic, delay),
              minutes=150)
    return settle_figures(bench.folder() / "settle.txt", corner)


# Checks and figures

def level(values, vddd):
    """Logic level of samples read as the controller's bridge reads them: 1, 0, or -1 between."""
    values = np.asarray(values, dtype=float)
    return np.where(values >= 0.7 * vddd, 1, np.where(values <= 0.3 * vddd, 0, -1))


def check_injection(time, select, inj_en, ref_edges, ring_period, vddd):
    """SEL opens once in each reference period, around that period's reference edge, with INJ_EN high.

    ref_edges are the measured reference edges; SEL's rising crossings must number exactly
    one in each interval from half a reference period before an edge to half after it, and
    its centre must lie within half a ring period of the edge.
    """
    rise = measure.crossings(time, select, 0.0, "rise")
    fall = measure.crossings(time, select, 0.0, "fall")
    half = np.median(np.diff(ref_edges)) / 2
    for edge in ref_edges:
        opened = rise[(rise > edge - half) & (rise <= edge + half)]
        if opened.size != 1:
            raise bench.BenchError(f"SEL opened {opened.size} times around the reference edge at {edge * 1e9:.3f} ns")
        closed = fall[fall > opened[0]]
        if closed.size == 0:
            raise bench.BenchError(f"SEL did not close after {opened[0] * 1e9:.3f} ns")
        centre = (opened[0] + closed[0]) / 2
        if abs(centre - edge) > ring_period / 2:
            raise bench.BenchError(f"SEL centred {(centre - edge) * 1e12:.0f} ps from the reference edge "
                                   f"at {edge * 1e9:.3f} ns, not on the replaced cycle")
        if level(np.interp(edge, time, inj_en), vddd) != 1:
            raise bench.BenchError(f"INJ_EN not high at the reference edge at {edge * 1e9:.3f} ns")


def check_count(edges, ref_edges, ratio):
    """Exactly ratio output edges in each reference period."""
    counts = np.histogram(edges, bins=ref_edges)[0]
    if not np.all(counts == ratio):
        raise bench.BenchError(f"output edges a reference period {sorted(set(counts.tolist()))}, not {ratio}")


def check_early(early_levels, errors, offset, dead_band):
    """EARLY at both logic levels, each decision of the sign of the measured error less the
    loop's offset.

    early_levels holds 1, 0 or -1 (between the thresholds) for each measured reference edge,
    and errors the ring edge minus the reference edge. A ring edge ahead of the offset must
    read EARLY high where it lies more than dead_band from it.
    """
    early_levels = np.asarray(early_levels)
    errors = np.asarray(errors, dtype=float) - offset
    if early_levels.shape != errors.shape or early_levels.size == 0:
        raise bench.BenchError("EARLY and the errors do not cover the same edges")
    if np.any(early_levels < 0):
        raise bench.BenchError("EARLY sat between the logic thresholds at a decision")
    if not (np.any(early_levels == 1) and np.any(early_levels == 0)):
        raise bench.BenchError("EARLY did not reach both logic levels in the measured periods")
    wrong = (np.abs(errors) > dead_band) & ((errors < 0) != (early_levels == 1))
    if np.any(wrong):
        index = int(np.flatnonzero(wrong)[0])
        raise bench.BenchError(f"EARLY read {early_levels[index]} for an error of {errors[index] * 1e12:+.1f} ps "
                               f"from the loop's offset")


def check_corrections(codes, errors, offset, dead_band, least=LEAST_CHANGES):
    """At least `least` code changes, each opposing the error less the offset of the edge that
    decided it.

    codes[k] is the code read after reference edge k and errors[k] the error of that edge.
    The controller takes the decision of edge k on edge k + 1, so the change from codes[k] to
    codes[k + 1] answers errors[k]: a late ring edge (positive error) must raise the code.
    """
    codes = np.asarray(codes, dtype=int)
    errors = np.asarray(errors, dtype=float) - offset
    if codes.shape != errors.shape or codes.size < 2:
        raise bench.BenchError("the codes and the errors do not cover the same edges")
    changes = np.diff(codes)
    count = int(np.count_nonzero(changes))
    if count < least:
        raise bench.BenchError(f"the code changed {count} times in the measured periods, fewer than {least}")
    decided = errors[:-1]
    wrong = (changes != 0) & (np.abs(decided) > dead_band) & ((changes > 0) != (decided > 0))
    if np.any(wrong):
        index = int(np.flatnonzero(wrong)[0])
        raise bench.BenchError(f"the code moved by {changes[index]} after an error of {decided[index] * 1e12:+.1f} ps "
                               f"from the loop's offset")
    return count


def ring_slope(codes, errors):
    """Shift of the replaced edge for one LSB, from the edges whose previous period ran at one code.

    codes[k] is the code read after reference edge k, which the DAC takes while REF is low in
    the period that edge k opens, so edge k + 1 has seen only codes[k] when codes[k - 1] is
    the same. The slope is the difference of the mean errors at the codes so seen, over their
    difference in LSB.
    """
    codes = np.asarray(codes, dtype=int)
    errors = np.asarray(errors, dtype=float)
    if codes.shape != errors.shape or codes.size < 3 or not np.all(np.isfinite(errors)):
        raise bench.BenchError("the codes and the errors do not cover the same edges")
    steady = np.flatnonzero(codes[1:-1] == codes[:-2]) + 1
    seen = {}
    for index in steady:
        seen.setdefault(int(codes[index]), []).append(errors[index + 1])
    if len(seen) < 2:
        raise bench.BenchError("fewer than two codes held through a whole period, so no slope shows")
    low, high = min(seen), max(seen)
    return float((np.mean(seen[high]) - np.mean(seen[low])) / (high - low))


def check_slope(slope, expected=LSB_SHIFT, factor=SLOPE_FACTOR):
    """The edge moves with the code in the expected direction, within a factor of its size."""
    if not np.isfinite(slope) or not expected / factor >= slope >= expected * factor:
        raise bench.BenchError(f"the replaced edge moved {slope * 1e12:+.2f} ps an LSB, where about "
                               f"{expected * 1e12:+.1f} ps is expected")


# Dither pair

def majority(early_levels):
    """EARLY's level in most of the given decisions, which must be an odd count of known levels."""
    early_levels = np.asarray(early_levels)
    if early_levels.size % 2 == 0 or np.any((early_levels != 0) & (early_levels != 1)):
        raise bench.BenchError("EARLY's majority needs an odd count of decisions at known levels")
    return int(np.sum(early_levels) * 2 > early_levels.size)


def dither_pair(held):
    """Two adjacent codes with opposite EARLY majorities, the lower reading the ring slow.

    held maps each code run to (majority of EARLY, mean error). Returns (low, high) or None.
    """
    for code in sorted(held):
        if code + 1 in held and held[code][0] == 0 and held[code + 1][0] == 1:
            return code, code + 1
    return None


def next_codes(held, estimate, slope=LSB_SHIFT):
    """The two adjacent codes to hold next, around the code where the error is expected to cross
    the detector's threshold.

    Before any run that is the ring's own lock estimate. After runs, the crossing lies between
    the highest code read slow and the lowest read fast; with only one side known it is
    extrapolated from the nearest run's mean error at the expected slope.
    """
    if not held:
        low = int(math.floor(estimate))
    else:
        slow = [code for code, (level_read, _) in held.items() if level_read == 0]
        fast = [code for code, (level_read, _) in held.items() if level_read == 1]
        if slow and fast and max(slow) < min(fast):
            low = (max(slow) + min(fast)) // 2
            if low + 1 > min(fast):
                low = max(slow)
        else:
            nearest = max(slow) if slow and not fast else min(fast) if fast and not slow else \
                min(held, key=lambda code: abs(held[code][1]))
            low = int(math.floor(nearest - held[nearest][1] / slope))
            if low in held and low + 1 in held:
                low = low + 1 if held[low][0] == 0 else low - 1
    return [code for code in (low, low + 1) if code not in held and 0 <= code <= 1023]


def edge_errors(data, vddd):
    """Reference edges after the release and the replaced ring edge's error at each, counted
    from the first injection."""
    time = data["time"]
    ref_edges = measure.crossings(time, data["v(xana.rp)"], data["v(xana.rn)"], "rise")
    ring_edges = measure.crossings(time, data["v(xana.xring.s4n)"], data["v(xana.xring.s4p)"], "rise")
    release = measure.crossings(time, data["v(hold)"], 0.5 * vddd, "fall")[0]
    after = ref_edges[ref_edges > release]
    if len(after) < 3:
        raise bench.BenchError("too few reference edges after the release")
    return after, measure.lock_errors(after[1:], ring_edges, RATIO, after[1])


def bus_at(time, columns, prefix, width, edges, vddd):
    """Value of the bus prefix0.. read 2 ns after each given reference edge."""
    bits = [level(np.interp(edges + 2e-9, time, columns[f"{prefix}{index}"]), vddd) for index in range(width)]
    if any(np.any(bit < 0) for bit in bits):
        raise bench.BenchError(f"a bit of {prefix} sat between the logic thresholds")
    return sum(bit * 2 ** index for index, bit in enumerate(bits))


def decisions(data, columns, edges, vddd):
    """EARLY and the code read 2 ns after each given reference edge."""
    time = data["time"]
    early = level(np.interp(edges + 2e-9, time, columns["early"]), vddd)
    return early, bus_at(time, columns, "c", 10, edges, vddd)


def read_run(path):
    data = measure.read_wrdata(path, [name for name in SAVED.values() if not name.startswith("v(f")],
                               repeated_times="last")
    return data, {short: data[name] for short, name in SAVED.items() if name in data}


def held_figures(path, corner, measured=HELD_MEASURED):
    """EARLY's majority and the mean replaced-edge error over the last `measured` edges of a held run."""
    data, columns = read_run(path)
    after, errors = edge_errors(data, corner["vddd"])
    if len(errors) < measured + 1:
        raise bench.BenchError("too few reference periods after the release")
    early, codes = decisions(data, columns, after[1:][-measured:], corner["vddd"])
    if len(set(codes.tolist())) != 1:
        raise bench.BenchError(f"the held code moved: {sorted(set(codes.tolist()))}")
    return {"early": majority(early), "error": float(np.mean(errors[-measured:])), "errors": errors,
            "code": int(codes[0])}


def figures(path, corner, offset, measured=MEASURED):
    """Lock error, jitter, duty and power over the last `measured` reference periods, after the
    checks that injection happened on the right cycle, that EARLY and each code change follow
    the error less the loop's offset, and that the edge follows the code on the ring itself."""
    data, columns = read_run(path)
    time = data["time"]
    vddd = corner["vddd"]

    after, errors = edge_errors(data, vddd)
    if len(after) < measured + 2:
        raise bench.BenchError("too few reference edges after the release")
    window = after[-measured - 1:]
    window_start, stop = window[0], window[-1]
    last = errors[-measured:]

    # Final gear through the window
    gear = 4 * level(columns["gear2"], vddd) + 2 * level(columns["gear1"], vddd) + level(columns["gear0"], vddd)
    inside = (time >= window_start) & (time <= stop)
    coarsest = int(gear[inside].min())

    # Injection once a period on the replaced cycle, outputs at N times the reference
    ring_period = REF_PERIOD / RATIO
    check_injection(time, columns["selp"] - columns["seln"], columns["inj_en"], window[1:], ring_period, vddd)
    outputs = {}
    for name, positive, negative in (("i", "ckip", "ckin"), ("q", "ckqp", "ckqn")):
        rise = measure.crossings(time, columns[positive], columns[negative], "rise")
        fall = measure.crossings(time, columns[positive], columns[negative], "fall")
        check_count(rise, window, RATIO)
        keep = lambda edges: edges[(edges >= window_start) & (edges <= stop)]
        outputs[name] = (keep(rise), keep(fall))

    # Decisions and corrections against the error less the loop's offset
    early, codes = decisions(data, columns, window[1:], vddd)
    check_early(early, last, offset, DEAD_BAND)
    changes = check_corrections(codes, last, offset, DEAD_BAND)
    slope = ring_slope(codes, last)
    check_slope(slope)

    jitter = max(measure.deterministic_jitter_pp(edges, ring_period) for pair in outputs.values() for edges in pair)
    duties = []
    for rise, fall in outputs.values():
        duty = measure.duty_cycles(rise, fall)
        duties += [duty, [100 - value for value in duty]]
    duty_min, duty_max = measure.duty_range(duties)
    power = measure.power_mw(time, {"vdda": columns["ivdda"], "vddd": columns["ivddd"]},
                             {"vdda": corner["vdd"], "vddd": vddd}, window_start, stop)
    return {
        "lock_error_ps": max(abs(value) for value in last) * 1e12,
        "dj_pp_ps": jitter * 1e12,
        "power_mw": power,
        "duty_min_pct": duty_min,
        "duty_max_pct": duty_max,
        "code_changes": changes,
        "edge_slope_ps": slope * 1e12,
        "early_high": int(np.sum(early)),
        "coarsest_gear": coarsest,
        "code_min": int(codes.min()),
        "code_max": int(codes.max()),
    }


# Step 1: the transistor ring on the tail DAC at this corner

def fit_code(corner, bands, code, name=None):
    """{(band, code): (frequency, sensed current)} of the transistor ring at one code, each band
    of `bands` in turn from the bias's state at the first."""
    state, settled = bias_state(corner, code, bands[0])
    name = name or f"fit_{code}"
    log = bench.run(name, fit_deck(bands, code, corner, initial_conditions(state, "")), minutes=40)
    results = fit_results(log, len(bands))
    for band, (_, current) in zip(bands, results):
        if abs(current / settled - 1) > BIAS_DRIFT:
            raise bench.BenchError(f"band {band}, code {code}: the tail current moved {current / settled - 1:+.4%} "
                                   "from the settled bias during the fit")
    return {(band, code): result for band, result in zip(bands, results)}


def run_fit(corner):
    """Band and code at which the transistor ring alone reaches the target at this corner, from
    every band at mid code and two codes either side of the estimate, each pair of runs side
    by side."""
    halves = {half: (lambda half=half: fit_code(corner, list(range(half * BANDS // 2, (half + 1) * BANDS // 2)),
                                               MID_CODE, f"fit_{MID_CODE}_{half}")) for half in range(2)}
    table = {}
    for found in side_by_side(halves).values():
        table.update(found)
    for band in range(BANDS):
        print(f"band {band} at code {MID_CODE}: {table[band, MID_CODE][0] / 1e9:.4f} GHz, "
              f"tail current {table[band, MID_CODE][1] * 1e3:.3f} mA", flush=True)
    band, estimate = lock_estimate([table[band, MID_CODE][0] for band in range(BANDS)])
    codes = [int(np.clip(round(estimate) + side * REFINE_SPAN, 0, 1023)) for side in (-1, 1)]
    refined = {}
    for found in side_by_side({code: (lambda code=code: fit_code(corner, [band], code)) for code in codes}).values():
        refined.update(found)
    table.update(refined)
    lock = refine([(code, hz) for (_, code), (hz, _) in refined.items()])
    print(f"lock estimate band {band}, code {estimate:.1f} from mid code, {lock:.2f} refined "
          f"({', '.join(f'code {code} {refined[band, code][0] / 1e9:.4f} GHz' for code in codes)})", flush=True)
    return table, band, lock


# Loop runs on transistors

def transistor_run(corner, preset, tracked, name, step=STEP):
    """The whole transistor loop from the analog top at rest at a preset, through `tracked`
    tracked periods; the run's wave file is returned."""
    stop = REF_RISE + (FIRST_TRACKED + tracked) * REF_PERIOD + REF_PERIOD / 4
    rest = static_state(corner, preset, f"static_{name}")
    deck = loop_deck(corner, [bench.ROOT / "cells" / "ring.sp"], preset, stop, lambda edge: 0.0,
                     top_conditions(rest, True), data=f"{name}.txt", step=step)
    bench.run(name, deck, minutes=400)
    return bench.folder() / f"{name}.txt"


def held_run(corner, band, code):
    """EARLY's majority and the mean edge error of the transistor loop held at a code.

    A held run can stop on a vanishing time step at a REF edge, so it is run once more at a
    smaller step before the bench gives up.
    """
    preset = {"band": band, "code": code, "fraction": HELD_FRACTION, "gear": GEAR_FINAL}
    name = f"held_{code}"
    try:
        path = transistor_run(corner, preset, HELD_PERIODS, name)
    except bench.BenchError as error:
        if "Timestep too small" not in str(error):
            raise
        print(f"{name} stopped on a vanishing time step; running it again at a {RETRY_STEP * 1e12:g} ps step",
              flush=True)
        path = transistor_run(corner, preset, HELD_PERIODS, name, step=RETRY_STEP)
    found = held_figures(path, corner)
    if found["code"] != code:
        raise bench.BenchError(f"{name}: the DAC held code {found['code']}, not {code}")
    print(f"{name}: EARLY majority {found['early']}, replaced-edge errors "
          + ", ".join(f"{value * 1e12:.1f}" for value in found["errors"]) + " ps", flush=True)
    return found["early"], found["error"]


def side_by_side(jobs):
    """Run the jobs in up to WORKERS threads; the first failure is printed at once and raised."""
    results = {}
    failures = []

    def one(key, job):
        try:
            results[key] = job()
        except bench.BenchError as error:
            print(f"{key}: {error}", flush=True)
            failures.append(error)

    threads = [threading.Thread(target=one, args=item) for item in jobs.items()]
    for start in range(0, len(threads), WORKERS):
        for thread in threads[start:start + WORKERS]:
            thread.start()
        for thread in threads[start:start + WORKERS]:
            thread.join()
    if failures:
        raise failures[0]
    return results


def find_pair(corner, band, estimate):
    """Step 3: the dither pair of the transistor loop and its offset, from held runs two at a time."""
    held = {}
    for round_index in range(HELD_ROUNDS):
        codes = next_codes(held, estimate)
        if not codes:
            break
        print(f"held runs at codes {', '.join(str(code) for code in codes)}", flush=True)
        held.update(side_by_side({code: (lambda code=code: held_run(corner, band, code)) for code in codes}))
        pair = dither_pair(held)
        if pair:
            low, high = pair
            offset = (held[low][1] + held[high][1]) / 2
            print(f"dither pair {low} and {high}, offset in the loop {offset * 1e12:+.2f} ps", flush=True)
            return pair, offset, held
    raise bench.BenchError("no two adjacent codes with opposite EARLY majorities in "
                           + ", ".join(f"{code} ({level_read}, {error * 1e12:+.1f} ps)"
                                       for code, (level_read, error) in sorted(held.items())))


def run():
    corner = bench.corner()
    started = clock.time()

    # Step 1: the ring on the tail DAC at this corner
    table, band, estimate = run_fit(corner)
    state, _ = bias_state(corner, int(round(estimate)), band)
    print(f"step 1 took {(clock.time() - started) / 60:.1f} minutes", flush=True)

    # Step 2 beside step 3: the settling run, and the transistor loop's dither pair
    settled = {}

    def settle():
        try:
            settled.update(settle_run(corner, table, band, estimate, state))
            print("settling run: " + ", ".join(f"{name} {value:.3f}" for name, value in settled.items()), flush=True)
        except bench.BenchError as error:
            print(f"settling run failed: {error}", flush=True)

    settler = threading.Thread(target=settle)
    settler.start()
    (low, high), offset, held = find_pair(corner, band, estimate)
    print(f"step 3 took {(clock.time() - started) / 60:.1f} minutes in all", flush=True)

    # Step 4: the transistor loop from the lower code of the pair
    preset = {"band": band, "code": low, "fraction": FRACTION_TOP, "gear": GEAR_FINAL}
    print(f"transistor run from band {band}, code {low} and {FRACTION_TOP}/64 in the final gear", flush=True)
    path = transistor_run(corner, preset, TRANSISTOR_PERIODS, "transistor")
    found = figures(path, corner, offset)
    settler.join()
    minutes = (clock.time() - started) / 60
    print(f"loop bench took {minutes:.1f} minutes", flush=True)
    # A failed settling run leaves its figures out, so that its row fails as not measured
    bench.report({**found, **settled, "transistor_lock_code": low + 0.5, "ring_lock_code": estimate,
                  "loop_offset_ps": abs(offset) * 1e12, "held_runs": len(held), "loop_minutes": minutes})


def run_settle():
    """Steps 1 and 2 alone: the ring's fit at this corner and the settling run."""
    corner = bench.corner()
    started = clock.time()
    table, band, estimate = run_fit(corner)
    state, _ = bias_state(corner, int(round(estimate)), band)
    settled = settle_run(corner, table, band, estimate, state)
    minutes = (clock.time() - started) / 60
    print(f"settling bench took {minutes:.1f} minutes", flush=True)
    bench.report({**settled, "ring_lock_code": estimate, "settle_minutes": minutes})


if __name__ == "__main__":
    bench.main(run_settle if sys.argv[1:] == ["settle"] else run)
