"""Tail DAC bench: linearity, span, the 511 to 512 carry, IREF, supply, temperature and start-up"""

import numpy as np

from grevo_bench import ROOT, BenchError, corner, folder, main, measures, report, run
from loop import read_last_point

PERIOD = 10e-9
WARM = 3
CODES = 1024
HEADROOM = 0.425
START_CODE = 511
SUPPLY_STEP = 0.1

# Replica points: code and REF periods held, from START_CODE, each measured over its last two
# periods
POINTS = [(START_CODE, 3), (START_CODE + 1, 5), (0, 6), (CODES - 1, 6)]

# Power-up: supplies ramp in RAMP, REF runs from FIRST_RISE, and the run stops on a rising
# REF edge POWER_PERIODS later, so that the carry deck can start a period before its own
# first rising edge.
RAMP = 20e-9
FIRST_RISE = 25e-9
POWER_PERIODS = 60
POWER_STOP = FIRST_RISE + POWER_PERIODS * PERIOD
SETTLED = 100e-9
DRIFT = 2e-4

# Bias ranges of a started reference and DAC
IREF_RANGE = (40e-6, 60e-6)
IDAC_RANGE = (100e-6, 300e-6)
TAIL_RANGE = (40e-6, 60e-6)
# Every point of a sweep holds IREF within this fraction of the power-up's
IREF_HOLD = 0.02

# Nodes outside the cells that the operating point gives, besides the DAC's and the replica's
PORTS = ("idac", "iref", "vbn", "bh0", "bh1", "bh2", "idac_load", "iref_load", "vtail", "vp", "vlow",
         "replica_supply")

DAC = "XDAC REF C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 B0 B1 B2 IDAC IREF VBN BH0 BH1 BH2 VDDA VDDD 0 tail_dac"

# The replica is the real load of IDAC and IREF, and a copy of the four stages' tails and
# loads is its own. Without that load's capacitance VTAIL follows IDAC to VDDA during the
# supply ramp and the replica stays off. VRS carries the supply current of both, which the
# power figure leaves out.
REPLICA = f"""
.include "{ROOT / 'benches' / 'ring_sense.sp'}"
VMD IDAC idac_load 0
VMR IREF iref_load 0
VRS VDDA replica_supply 0
XREP idac_load iref_load vtail vp vlow replica_supply 0 replica_bias
XSENSE vtail vp isense replica_supply 0 ring_sense
"""

# A node held at VDDA - 0.425 V stands in for the replica's highest IDAC voltage
HIGH_LOAD = f"""
VMD IDAC VDDA -{HEADROOM}
VMR IREF iref_load 0
XRSW VDDA iref_load 0 rppd w=0.5u l=11.5u
"""

# VBN drives the gate of one contract tail, drain at 0.8 V
VBN_LOAD = """
VTAIL tail_drain 0 0.8
XTAIL tail_drain VBN 0 0 sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
"""

BAND_INPUTS = """
VB low 0 0
RINB0 low B0 100
RINB1 low B1 100
RINB2 low B2 100
"""


def bit(code, index):
    return (code >> index) & 1


def code_inputs():
    """CODE bits decoded from the swept voltage of node code, each behind 100 ohm."""
    lines = ["VCODE code 0 0"]
    for index in range(10):
        lines.append(f"BC{index} drive{index} 0 V = {{vddd}} * (floor((v(code) + 0.5) / {2 ** index})"
                     f" - 2 * floor((v(code) + 0.5) / {2 ** (index + 1)}))")
        lines.append(f"RIN{index} drive{index} C{index} 100")
    return "\n".join(lines)


def start_lines(state, kind, prefixes=("xdac.", "xrep."), ports=PORTS):
    """.ic or .nodeset lines for the DAC, the replica and the bench's bias nodes."""
    lines = [f".{kind} v({node})={value:.9g}" for node, value in sorted(state.items())
             if node.startswith(prefixes) or node in ports]
    if not any(line.startswith(f".{kind} v(xdac.pbias)") for line in lines):
        raise BenchError("the operating point holds no DAC gate (xdac.pbias)")
    return "\n".join(lines)


def power_deck():
    """VDDA and VDDD ramp from 0, REF runs, and CODE holds START_CODE into the replica."""
    inputs = "\n".join(f"RIN{index} {'high' if bit(START_CODE, index) else 'low'} C{index} 100"
                       for index in range(10))

    def window(first, last):
        return f"from={first:.5e} to={last:.5e}"

    early = window(POWER_STOP - 2 * SETTLED, POWER_STOP - SETTLED)
    late = window(POWER_STOP - SETTLED, POWER_STOP)
    return f"""
.option method=gear maxord=2 reltol=1e-4
VA VDDA 0 pwl(0 0 {RAMP:.4e} {{vdd}})
VD VDDD 0 pwl(0 0 {RAMP:.4e} {{vddd}})
VSR ref_drive 0 pulse(0 {{vddd}} {FIRST_RISE:.4e} 40p 40p {PERIOD / 2 - 40e-12:.4e} {PERIOD:.4e})
RREF ref_drive REF 100
VHI high 0 pwl(0 0 {RAMP:.4e} {{vddd}})
{inputs}
{BAND_INPUTS}
{DAC}
{REPLICA}
{VBN_LOAD}
.control
set filetype=ascii
tran 0.1n {POWER_STOP:.5e} 0 0.2n uic
meas tran iref_early avg i(VMR) {early}
meas tran iref_late avg i(VMR) {late}
meas tran idac_early avg i(VMD) {early}
meas tran idac_late avg i(VMD) {late}
meas tran tail avg i(VTAIL) {late}
wrdata power.txt i(VMR) i(VMD)
write power.raw
.endc
"""


def static_deck(load, state, sweeps):
    """Codes with REF low, so the latches are transparent and CODE alone sets the switches.

    Each sweep starts at START_CODE from the power-up's node voltages.
    """
    runs = "\n".join(f"dc VCODE {first} {last} {step}\nwrdata codes{index}.txt i(VMD) i(VMR)"
                      for index, (first, last, step) in enumerate(sweeps))
    return f"""
VA VDDA 0 {{vdd}}
VD VDDD 0 {{vddd}}
VREF REF 0 0
{code_inputs()}
{BAND_INPUTS}
{DAC}
{state}
{load}
{VBN_LOAD}
.control
{runs}
.endc
"""


def drift_deck(vdd, temp, state):
    """IREF from the corner's temperature up to 105 C and down to -40 C, then IDAC at codes 1023
    and 0 with VDDA 0.1 V up and down, into the load at VDDA - 0.425 V.

    A supply step of 0.1 V in one point of a sweep lost the operating point, so each is taken
    in five.
    """
    return f"""
VA VDDA 0 {{vdd}}
VD VDDD 0 {{vddd}}
VREF REF 0 0
{code_inputs()}
{BAND_INPUTS}
{DAC}
{state}
{HIGH_LOAD}
{VBN_LOAD}
.control
alter VCODE dc={START_CODE}
dc TEMP {temp} 105 5
wrdata temperature_up.txt i(VMR)
dc TEMP {temp} -40 -5
wrdata temperature_down.txt i(VMR)
alter VCODE dc={CODES - 1}
dc VA {vdd} {vdd + SUPPLY_STEP} {SUPPLY_STEP / 5}
wrdata supply_top_up.txt i(VMD) i(VMR)
dc VA {vdd} {vdd - SUPPLY_STEP} {-SUPPLY_STEP / 5}
wrdata supply_top_down.txt i(VMD) i(VMR)
alter VCODE dc=0
dc VA {vdd} {vdd + SUPPLY_STEP} {SUPPLY_STEP / 5}
wrdata supply_bottom_up.txt i(VMD) i(VMR)
dc VA {vdd} {vdd - SUPPLY_STEP} {-SUPPLY_STEP / 5}
wrdata supply_bottom_down.txt i(VMD) i(VMR)
.endc
"""


def point_starts():
    """The rising REF edge that starts each entry of POINTS, and the end of the last."""
    starts = [PERIOD]
    for _, periods in POINTS:
        starts.append(starts[-1] + periods * PERIOD)
    return starts


def points_deck(state):
    """Codes of POINTS into the replica, from the power-up's state.

    DC sweeps into the replica fell into its dead state (VTAIL at VDDA) at a code step, so
    these points are taken in a transient. Each code changes 1 ns after a rising REF edge.
    """
    starts = point_starts()
    levels = [f"{{vddd*{bit(START_CODE, index)}}}" for index in range(10)]
    drives = [[f"0 {level}"] for level in levels]
    for (code, _), start in zip(POINTS, starts):
        at = start + 1e-9
        for index in range(10):
            level = f"{{vddd*{bit(code, index)}}}"
            if level != levels[index]:
                drives[index] += [f"{at:.5e} {levels[index]}", f"{at + 40e-12:.5e} {level}"]
                levels[index] = level
    sources = []
    for index in range(10):
        sources += [f"VS{index} drive{index} 0 pwl({' '.join(drives[index])})", f"RIN{index} drive{index} C{index} 100"]
    windows = []
    for entry, stop in enumerate(starts[1:]):
        window = f"from={stop - 2 * PERIOD:.5e} to={stop:.5e}"
        windows += [f"meas tran point{entry} avg i(VMD) {window}", f"meas tran iref{entry} avg i(VMR) {window}"]
    windows = "\n".join(windows)
    return f"""
.option method=gear maxord=2 reltol=1e-4
VA VDDA 0 {{vdd}}
VD VDDD 0 {{vddd}}
VSR ref_drive 0 pulse(0 {{vddd}} {PERIOD:.4e} 40p 40p {PERIOD / 2 - 40e-12:.4e} {PERIOD:.4e})
RREF ref_drive REF 100
{BAND_INPUTS}
{chr(10).join(sources)}
{DAC}
{REPLICA}
{state}
{VBN_LOAD}
.control
tran 0.1n {starts[-1]:.5e} 0 0.2n
{windows}
.endc
"""


def carry_deck(state):
    """REF at 100 MHz from the power-up's state at code 511; CODE goes to 512 and back.

    Each bit changes 1 ns after a rising edge of REF, late by its own 0 to 100 ps, and the
    latches pass it on the next falling edge.
    """
    skews = [0.0, 60e-12, -50e-12, 80e-12, 20e-12, -80e-12, 50e-12, 10e-12, -30e-12, 100e-12]
    sources = []
    for index in range(10):
        start = bit(511, index)
        level = [start, 1 - start, start] if start != bit(512, index) else [start, start, start]
        points = [f"0 {{vddd*{level[0]}}}"]
        for step, cycle in enumerate((WARM + 1, WARM + 3)):
            at = cycle * PERIOD + 1e-9 + skews[index]
            points.append(f"{at:.4e} {{vddd*{level[step]}}}")
            points.append(f"{at + 40e-12:.4e} {{vddd*{level[step + 1]}}}")
        sources.append(f"VS{index} drive{index} 0 pwl({' '.join(points)})")
        sources.append(f"RIN{index} drive{index} C{index} 100")
    drives = "\n".join(sources)
    stop = (WARM + 5) * PERIOD

    def window(first, last):
        return f"from={first * PERIOD:.4e} to={last * PERIOD:.4e}"

    # REF rises at whole periods and falls half a period later
    return f"""
.option method=gear maxord=2
VA VDDA 0 {{vdd}}
VD VDDD 0 {{vddd}}
VSR ref_drive 0 pulse(0 {{vddd}} {PERIOD:.4e} 40p 40p {PERIOD / 2 - 40e-12:.4e} {PERIOD:.4e})
RREF ref_drive REF 100
{BAND_INPUTS}
{drives}
{DAC}
{REPLICA}
{state}
{VBN_LOAD}
.control
tran 5p {stop:.4e} 0 20p
meas tran before integ i(VMD) {window(WARM + 0.5, WARM + 1.5)}
meas tran after integ i(VMD) {window(WARM + 1.5, WARM + 2.5)}
meas tran high integ i(VMD) {window(WARM + 2.5, WARM + 3.5)}
meas tran back integ i(VMD) {window(WARM + 3.5, WARM + 4.5)}
meas tran supply_a avg i(VA) {window(WARM, WARM + 1)}
meas tran supply_d avg i(VD) {window(WARM, WARM + 1)}
meas tran supply_r avg i(VRS) {window(WARM, WARM + 1)}
meas tran idac_avg avg i(VMD) {window(WARM, WARM + 1)}
meas tran iref_avg avg i(VMR) {window(WARM, WARM + 1)}
meas tran v_idac avg v(IDAC) {window(WARM, WARM + 1)}
meas tran v_iref avg v(IREF) {window(WARM, WARM + 1)}
meas tran v_vbn avg v(VBN) {window(WARM, WARM + 1)}
meas tran tail avg i(VTAIL) {window(WARM, WARM + 1)}
.endc
"""


def table(name, columns):
    """Columns of a wrdata file (each vector is written as a time/sweep and value pair)."""
    path = folder() / name
    if not path.exists():
        raise BenchError(f"{name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{name} is not a numeric table") from error
    if data.shape[0] < 1 or data.shape[1] != 2 * columns or not np.all(np.isfinite(data)):
        raise BenchError(f"{name} does not hold {columns} finite columns")
    return [data[:, 2 * index + 1] for index in range(columns)], data[:, 0]


def period_means(times, values, first, period):
    """Mean of values over each whole period from first, on a non-uniform time grid."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2 or not np.all(np.diff(times) > 0):
        raise BenchError("a waveform needs increasing times and one value a time")
    count = int(np.floor((times[-1] - first) / period + 1e-6))
    if first < times[0] or count < 2:
        raise BenchError("a waveform holds fewer than two whole periods")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(times) * (values[1:] + values[:-1]) / 2)])
    bounds = first + period * np.arange(count + 1)
    return np.diff(np.interp(bounds, times, charge)) / period, bounds[:-1]


def settling(times, columns, first, period, after):
    """Time after `after` from which the mean of every column over each REF period stays within
    1% of its last period's. REF edges kick IDAC for a moment in every period, so single
    samples would not settle."""
    latest = 0.0
    for values in columns:
        means, starts = period_means(times, values, first, period)
        final = means[-1]
        outside = np.nonzero(np.abs(means - final) > 0.01 * abs(final))[0]
        if len(outside) == 0:
            continue
        if outside[-1] + 1 >= len(means) - 1:
            raise BenchError("the power-up does not settle within 1% before its last periods")
        latest = max(latest, float(starts[outside[-1] + 1]) - after)
    return latest


def within(name, value, bounds):
    """A bias magnitude inside its range, or a BenchError that names it."""
    value = abs(value)
    if not np.isfinite(value) or not bounds[0] <= value <= bounds[1]:
        raise BenchError(f"{name} is {value * 1e6:.4g} uA, outside {bounds[0] * 1e6:g} to {bounds[1] * 1e6:g} uA")
    return value


def settled_bias(found):
    """IREF, IDAC and the VBN tail after power-up, checked for range and for drift."""
    for name in ("iref", "idac"):
        early, late = found[f"{name}_early"], found[f"{name}_late"]
        if early == 0 or abs(late / early - 1) > DRIFT:
            raise BenchError(f"{name} still drifts at the end of the power-up ({early:.6g} then {late:.6g} A)")
    return {
        "iref": within("IREF", found["iref_late"], IREF_RANGE),
        "idac": within("IDAC", found["idac_late"], IDAC_RANGE),
        "tail": within("the VBN tail", found["tail"], TAIL_RANGE),
    }


def holds_reference(iref, nominal, fraction=IREF_HOLD):
    """Fail if any point of a static sweep left the started reference, as a dead bias does."""
    iref = np.abs(np.asarray(iref, dtype=float))
    if iref.size == 0 or not np.all(np.isfinite(iref)):
        raise BenchError("a sweep holds no IREF")
    worst = float(np.max(np.abs(iref / abs(nominal) - 1)))
    if worst > fraction:
        raise BenchError(f"IREF left the power-up's {abs(nominal) * 1e6:.3f} uA by {worst * 100:.2f}% in a sweep")


def linearity_figures(current):
    """Span, DNL and INL of a full code sweep, in LSB of its end-point line."""
    current = np.abs(np.asarray(current, dtype=float))
    if current.shape != (CODES,) or not np.all(np.isfinite(current)):
        raise BenchError(f"a code sweep needs {CODES} finite points")
    lsb = (current[-1] - current[0]) / (CODES - 1)
    if not lsb > 0:
        raise BenchError("the code sweep does not rise from code 0 to 1023")
    steps = np.diff(current) / lsb
    return {
        "span": float(current[-1] / current[0]),
        "dnl": float(np.max(np.abs(steps - 1))),
        "inl": float(np.max(np.abs((current - current[0]) / lsb - np.arange(CODES)))),
        "lsb": float(lsb),
    }


def carry_figures(before, after, high, back, lsb):
    """The charge steps up and down across the carry, in LSB periods (an ideal step gives 1),
    and the worse of the two."""
    if not lsb > 0:
        raise BenchError("the LSB must be positive")
    up = (after - before) / (lsb * PERIOD)
    down = (back - high) / (lsb * PERIOD)
    if not np.isfinite(up) or not np.isfinite(down):
        raise BenchError("a carry charge is not finite")
    return {"up": abs(up), "down": abs(down), "worst": max(abs(up), abs(down))}


def joined(first, second):
    """A sweep down from START_CODE and one up from it, as one ascending array."""
    first, second = np.asarray(first), np.asarray(second)
    if first.size < 1 or second.size < 1:
        raise BenchError("a sweep is empty")
    return np.concatenate([first[::-1], second[1:]])


def power_up():
    """The power-up's operating point and its checked bias."""
    text = run("dac_power", power_deck(), minutes=10)
    found = measures(text, ["iref_early", "iref_late", "idac_early", "idac_late", "tail"])
    bias = settled_bias(found)
    state = read_last_point(folder() / "power.raw")
    columns, times = table("power.txt", 2)
    bias["startup"] = settling(times, columns, FIRST_RISE, PERIOD, RAMP)
    return state, bias


def linearity(state, iref):
    """Span, DNL and INL of every code into the highest IDAC voltage."""
    sweeps = [(START_CODE, 0, -1), (START_CODE, CODES - 1, 1)]
    # The fast corner's sweep falls back to gmin stepping at many codes, and ran past 20 minutes
    # on a loaded machine, so it gets a wide time-out.
    run("dac_codes", static_deck(HIGH_LOAD, start_lines(state, "nodeset", ("xdac.",), ("vbn",)), sweeps),
        minutes=60)
    (down, iref_down), _ = table("codes0.txt", 2)
    (up, iref_up), _ = table("codes1.txt", 2)
    holds_reference(np.concatenate([iref_down, iref_up]), iref)
    return linearity_figures(joined(down, up))


def point_figures(currents):
    """Span, LSB and the static 511 to 512 step from the replica points."""
    current = [abs(value) for value in currents]
    if len(current) != len(POINTS) or not all(np.isfinite(current)):
        raise BenchError(f"the replica needs {len(POINTS)} finite points")
    for value, (code, _) in zip(current, POINTS):
        within(f"IDAC at code {code}", value, IDAC_RANGE)
    middle, step, low, high = current
    lsb = (high - low) / (CODES - 1)
    if not lsb > 0:
        raise BenchError("the replica's IDAC does not rise from code 0 to 1023")
    return {"span": high / low, "lsb": lsb, "low": low, "high": high, "step": (step - middle) / lsb}


def replica_points(state, iref):
    """IDAC into the replica at codes 511, 512, 0 and 1023."""
    text = run("dac_points", points_deck(start_lines(state, "ic")), minutes=10)
    names = [f"point{entry}" for entry in range(len(POINTS))]
    references = [f"iref{entry}" for entry in range(len(POINTS))]
    found = measures(text, names + references)
    holds_reference([found[name] for name in references], iref)
    return point_figures([found[name] for name in names])


def drift(where, state, iref):
    """Spread of IREF from -40 to 105 C, in percent of its value at the corner's temperature,
    and the supply sensitivity of IDAC at codes 1023 and 0 in %/V."""
    vdd = where["vdd"]
    run("dac_drift", drift_deck(vdd, where["temp"], start_lines(state, "nodeset", ("xdac.",), ("vbn",))),
        minutes=10)
    (iref_up,), temps_up = table("temperature_up.txt", 1)
    (iref_down,), temps_down = table("temperature_down.txt", 1)
    holds_reference(np.concatenate([iref_up[:1], iref_down[:1]]), iref)
    iref_temp = np.abs(joined(iref_down, iref_up))
    temps = joined(temps_down, temps_up)
    if len(iref_temp) < 20:
        raise BenchError("temperature sweep is short")
    # Fail a sweep that fell to the dead state, which the spread alone would only inflate
    nominal = float(np.interp(where["temp"], temps, iref_temp))
    if np.min(iref_temp) < 0.5 * nominal:
        raise BenchError("IREF fell below half its value in the temperature sweep")

    sensitivities = []
    for name in ("supply_top", "supply_bottom"):
        (rise, reference_up), supply_up = table(f"{name}_up.txt", 2)
        (fall, reference_down), supply_down = table(f"{name}_down.txt", 2)
        if len(rise) != 6 or len(fall) != 6:
            raise BenchError(f"{name} sweeps are short")
        holds_reference(np.concatenate([reference_up, reference_down]), iref)
        slope = (rise[-1] - fall[-1]) / (supply_up[-1] - supply_down[-1])
        sensitivities.append(abs(slope / rise[0]) * 100)
    return {"temperature": float((iref_temp.max() - iref_temp.min()) / nominal * 100),
            "supply": max(sensitivities)}


def bench():
    where = corner()
    vdd = where["vdd"]

    print(f"power-up: supplies ramp in {RAMP * 1e9:g} ns, code {START_CODE}, into the replica", flush=True)
    state, started = power_up()
    print(f"  IREF {started['iref'] * 1e6:.3f} uA, IDAC {started['idac'] * 1e6:.3f} uA, "
          f"settled {started['startup'] * 1e9:.1f} ns after the ramp", flush=True)

    print(f"static: every code into VDDA - {HEADROOM} V", flush=True)
    high = linearity(state, started["iref"])
    print(f"  DNL {high['dnl']:.4f} LSB", flush=True)
    print("replica: codes 511, 512, 0 and 1023 and supply steps, from the power-up", flush=True)
    replica = replica_points(state, started["iref"])
    print(f"  LSB {replica['lsb'] * 1e9:.3f} nA, span {replica['span']:.4f}", flush=True)

    print("drift: temperature and supply", flush=True)
    drifted = drift(where, state, started["iref"])

    print("carry: 511 to 512 and back through the latches", flush=True)
    text = run("dac_carry", carry_deck(start_lines(state, "ic")), minutes=10)
    found = measures(text, ["before", "after", "high", "back", "supply_a", "supply_d", "supply_r", "idac_avg", "iref_avg",
                            "v_idac", "v_iref", "v_vbn", "tail"])
    carry = carry_figures(found["before"], found["after"], found["high"], found["back"], replica["lsb"])
    print(f"  carry {carry['up']:.2f} up and {carry['down']:.2f} down, in LSB periods", flush=True)
    power = (abs(found["supply_a"]) - abs(found["supply_r"]) - abs(found["idac_avg"])) * vdd \
        + abs(found["supply_d"]) * where["vddd"]

    report({
        "dnl_lsb": high["dnl"],
        "inl_lsb": high["inl"],
        "span_headroom": high["span"],
        "span_ratio": replica["span"],
        "lsb_na": replica["lsb"] * 1e9,
        "idac_code0_ua": replica["low"] * 1e6,
        "idac_code1023_ua": replica["high"] * 1e6,
        "step_511_512_lsb": replica["step"],
        "carry_shift_lsb": carry["worst"],
        "carry_up_lsb": carry["up"],
        "carry_down_lsb": carry["down"],
        "iref_ua": abs(found["iref_avg"]) * 1e6,
        "vbn_tail_ua": abs(found["tail"]) * 1e6,
        "idac_supply_pct_v": drifted["supply"],
        "ref_temp_pct": drifted["temperature"],
        "v_idac": found["v_idac"],
        "v_iref": found["v_iref"],
        "v_vbn": found["v_vbn"],
        "power_mw": power * 1e3,
        "startup_ns": started["startup"] * 1e9,
        "idac_after_startup_ua": started["idac"] * 1e6,
    })


if __name__ == "__main__":
    main(bench)
