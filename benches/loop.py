# Closed-loop testbench on transistors

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

import grevo_bench as bench
import measure

RATIO = 32
REF_PERIOD = 10e-9
REF_RISE = 2.5e-9
TARGET_HZ = RATIO / REF_PERIOD
BANDS = 8
START_OFFSET_LSB = 16
# The DAC's reference drifts for about 250 ns after the supply ramp, so the controller is
# released only after it has settled.
RELEASE = 300e-9
TRACK_PERIODS = 62
MEASURED = 16
STEP = 5e-12
# EARLY is checked against the sign of the measured error only where the error is larger
# than the detector's offset limit.
SIGN_DEAD_ZONE = 3e-12

# Free-running ring on the tail DAC, for the lock point
FREE_SETTLE = 250e-9
RING_LEAD = 10e-9
BAND_SLOT = 10e-9
CODE_SLOT = 40e-9
FREE_WINDOW = 5e-9
MID_CODE = 512
PROBE_BAND = 4
PROBE_CODES = (768, 256)
CODE_LEAD = 1e-9
LATCH_DELAY = REF_RISE + REF_PERIOD / 2

SAVED = {
    "s4p": "v(xana.xring.s4p)", "s4n": "v(xana.xring.s4n)", "rp": "v(xana.rp)", "rn": "v(xana.rn)",
    "selp": "v(xana.selp)", "seln": "v(xana.seln)",
    "ckip": "v(ckip)", "ckin": "v(ckin)", "ckqp": "v(ckqp)", "ckqn": "v(ckqn)", "early": "v(early)",
    "hold": "v(hold)", "inj_en": "v(inj_en)", "gear0": "v(gear0)", "gear1": "v(gear1)", "gear2": "v(gear2)",
    **{f"c{index}": f"v(c{index})" for index in range(10)},
    "ivdda": "i(vdda)", "ivddd": "i(vddd)",
}
FREE_SAVED = ["v(t2p)", "v(t2n)"]


def pwl(points):
    return " ".join(f"{time * 1e9:.4f}n {{{value}}}" for time, value in points)


def free_slots():
    """(band, code, start, length) of each measured slot of the free-running run."""
    slots, start = [], FREE_SETTLE
    for band in range(BANDS):
        slots.append((band, MID_CODE, start, BAND_SLOT))
        start += BAND_SLOT
    for code in PROBE_CODES:
        slots.append((PROBE_BAND, code, start, CODE_SLOT))
        start += CODE_SLOT
    return slots


def free_deck(slots):
    """The ring on the tail DAC and the replica bias from a supply ramp, injection off.

    Band and code are set 1 ns after a REF rising edge, as the controller sets them, so the
    DAC latches them on the falling edge that follows.
    """
    stop = slots[-1][2] + slots[-1][3] + LATCH_DELAY
    lines = []
    for name, width, pick in (("c", 10, lambda slot: slot[1]), ("b", 3, lambda slot: slot[0])):
        for bit in range(width):
            points = [(0, f"vddd*{(pick(slots[0]) >> bit) & 1}")]
            for slot in slots[1:]:
                change = slot[2] + REF_RISE + CODE_LEAD
                points += [(change - 50e-12, points[-1][1]), (change, f"vddd*{(pick(slot) >> bit) & 1}")]
            lines += [f"v{name}{bit} a{name}{bit} 0 pwl({pwl(points)})", f"r{name}{bit} a{name}{bit} {name}{bit} 500"]
    sources = "\n".join(lines)
    codes = " ".join(f"c{bit}" for bit in range(10))
    taps = "\n".join(f"xload{tap} t{tap}p t{tap}n l{tap}p l{tap}n vbn vdda 0 tap_buffer" for tap in range(1, 5))
    release = (FREE_SETTLE - RING_LEAD) * 1e9
    return f"""
.include "{bench.ROOT / 'cells' / 'ring.sp'}"

* supplies ramped from zero
vdda vdda 0 pwl(0 0 10n {{vdd}})
vddd vddd 0 pwl(0 0 10n {{vddd}})

* reference for the DAC's latch, behind its driver's resistance
vrefsrc refsrc 0 pulse(0 {{vddd}} {REF_RISE * 1e9:g}n 50p 50p 4.95n 10n)
rref refsrc ref 100

* code and band behind the controller's cell resistance
{sources}
xdac ref {codes} b0 b1 b2 idac iref vbn bh0 bh1 bh2 vdda vddd 0 tail_dac

* select held high while the bias settles, which stops the ring and starts it from a known state
vselp aselp vdda pwl(0 0 {release:g}n 0 {release + 0.05:g}n -0.3)
vseln aseln vdda pwl(0 -0.3 {release:g}n -0.3 {release + 0.05:g}n 0)
rselp aselp selp 100
rseln aseln seln 100
vrp arp vdda 0
vrn arn vdda -0.3
rrp arp rp 100
rrn arn rn 100

* ring, each tap loaded with a CML input like its consumer's
xring selp seln rp rn t1p t1n t2p t2n t3p t3n t4p t4n idac iref bh0 bh1 bh2 vbn vdda 0 ring
{taps}

.control
save {' '.join(FREE_SAVED)}
tran {STEP} {stop:.4e} {FREE_SETTLE - 10e-9:.4e} {STEP} uic
set wr_singlescale
set wr_vecnames
wrdata free.txt {' '.join(FREE_SAVED)}
.endc
"""


def free_frequencies(path, slots):
    """Free-running frequency over the last FREE_WINDOW of each slot.

    A slot's band and code take effect at the DAC's latching edge, REF's falling edge after
    the change, so each window ends a latch delay after the slot does.
    """
    data = measure.read_wrdata(path, FREE_SAVED)
    rising = measure.crossings(data["time"], data["v(t2p)"], data["v(t2n)"], "rise")
    found = []
    for _, _, start, length in slots:
        end = start + length + LATCH_DELAY
        found.append(measure.frequency(rising[(rising > end - FREE_WINDOW) & (rising <= end)]))
    return found


def lock_code(slots, found):
    """Band and code whose free-running frequency is nearest the target.

    The frequency is taken as proportional to (offset + code) within a band, with the offset
    fitted to the two probe codes of PROBE_BAND; each band is scaled from its mid-code slot.
    """
    probes = {code: frequency for (band, code, _, length), frequency in zip(slots, found) if length == CODE_SLOT}
    high, low = (probes[code] for code in PROBE_CODES)
    slope = (high - low) / (PROBE_CODES[0] - PROBE_CODES[1])
    if not slope > 0:
        raise bench.BenchError("the free-running frequency does not rise with the code")
    offset = low / slope - PROBE_CODES[1]
    middles = [frequency for (_, _, _, length), frequency in zip(slots, found) if length == BAND_SLOT]
    codes = [(offset + MID_CODE) * TARGET_HZ / middle - offset for middle in middles]
    reachable = [band for band in range(BANDS) if 0 <= codes[band] <= 1023]
    if not reachable:
        raise bench.BenchError(f"no band reaches {TARGET_HZ / 1e9:g} GHz within its codes")
    band = min(reachable, key=lambda index: abs(codes[index] - MID_CODE))
    return band, round(codes[band]), middles


def lock_point():
    """Band and code of the lock point on the ring biased by the tail DAC."""
    slots = free_slots()
    bench.run("free", free_deck(slots), minutes=30)
    found = free_frequencies(bench.folder() / "free.txt", slots)
    band, code, middles = lock_code(slots, found)
    print("free-running at code 512: " + ", ".join(f"{value / 1e9:.4f}" for value in middles) + " GHz", flush=True)
    print("band 4 at codes " + ", ".join(f"{code}: {value / 1e9:.4f}" for code, value in
                                         zip(PROBE_CODES, found[BANDS:])) + " GHz", flush=True)
    print(f"estimated lock point: band {band}, code {code}", flush=True)
    return band, code


def deck(band, code, corner):
    """The whole transistor loop around the controller in d_cosim."""
    root = bench.ROOT
    vvp = root / "build" / "rtl" / "grevo_cosim.vvp"
    if not vvp.exists():
        raise bench.BenchError(f"{vvp} is missing; run make rtl")
    preset_code = " ".join(f"pc{index}" for index in range(10))
    preset_band = " ".join(f"pb{index}" for index in range(3))
    code_nodes = " ".join(f"c{index}" for index in range(10))
    band_nodes = " ".join(f"b{index}" for index in range(3))
    sources = "\n".join(
        [f"vpc{index} apc{index} 0 {{vddd*{(code >> index) & 1}}}" for index in range(10)]
        + [f"vpb{index} apb{index} 0 {{vddd*{(band >> index) & 1}}}" for index in range(3)])
    stop = RELEASE + TRACK_PERIODS * REF_PERIOD
    vectors = " ".join(SAVED.values())
    pins = [f"c{index}" for index in range(10)] + [f"b{index}" for index in range(3)] + ["ratio0", "ratio1", "hold", "inj_en", "div_rst"]
    driven = " ".join(f"d_{pin}" for pin in pins)
    drivers = "\n".join(f"rdrive_{pin} d_{pin} {pin} 500" for pin in pins)
    # Stop every 50 ns to print the time reached
    marks = np.arange(50e-9, stop, 50e-9)
    breaks = "\n".join(f"stop when time = {mark:.4e}" for mark in marks)
    resumes = "\n".join(f"echo progress {mark * 1e9:.0f} ns of {stop * 1e9:.0f} ns\nresume" for mark in marks)
    return f"""
.include "{root / 'cells' / 'ring.sp'}"
.include "{root / 'cells' / 'grevo.sp'}"

* supplies ramped from zero, as the whole IP has no operating point of its own
vdda vdda 0 pwl(0 0 10n {{vdd}})
vddd vddd 0 pwl(0 0 10n {{vddd}})

* reference, 1.2 V CMOS behind its driver's resistance
vrefsrc refsrc 0 pulse(0 {{vddd}} {REF_RISE * 1e9:g}n 50p 50p 4.95n 10n)
rref refsrc ref 100

* controller reset, enable and preset
vrst arst 0 pwl(0 0 {RELEASE * 1e9:.3f}n 0 {RELEASE * 1e9 + 0.05:.3f}n {{vddd}})
ven aen 0 {{vddd}}
{sources}

* analog top with its output loads
xana ref {code_nodes} {band_nodes} ratio0 ratio1 hold inj_en div_rst early win0 win1 tc
+ ckip ckin ckqp ckqn vdda vddd 0 grevo
cip ckip 0 50f
cin ckin 0 50f
cqp ckqp 0 50f
cqn ckqn 0 50f

* controller in d_cosim with 50 ps bridges
.model to_digital adc_bridge(in_low={{0.3*vddd}} in_high={{0.7*vddd}} rise_delay=50p fall_delay=50p)
.model to_analog dac_bridge(out_low=0 out_high={{vddd}} out_undef={{vddd/2}} input_load=1f t_rise=50p t_fall=50p)
.model controller d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=50p
aclk [ref arst aen early win0 win1 {' '.join(f'apc{i}' for i in range(10))} {' '.join(f'apb{i}' for i in range(3))}]
+ [dclk drst den dearly dwin0 dwin1 {preset_code} {preset_band}] to_digital
actl [dclk drst den dearly dwin0 dwin1 {preset_code} {preset_band}]
+ [qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qb0 qb1 qb2 qr0 qr1 qhold qinj qrst qg0 qg1 qg2] controller
aout [qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qb0 qb1 qb2 qr0 qr1 qhold qinj qrst qg0 qg1 qg2]
+ [{driven} gear0 gear1 gear2] to_analog

* output resistance of the controller's cells
{drivers}

.control
save {vectors}
{breaks}
tran {STEP} {stop:.4e} 0 {STEP} uic
{resumes}
set wr_singlescale
set wr_vecnames
wrdata loop.txt {vectors}
.endc
"""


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


def check_early(early_levels, errors, dead_zone):
    """EARLY at both logic levels, each decision of the sign of the measured error.

    early_levels holds 1, 0 or -1 (between the thresholds) for each measured reference edge,
    and errors the ring edge minus the reference edge. A ring edge ahead of the reference
    (negative error) must read EARLY high where the error exceeds the dead zone.
    """
    early_levels = np.asarray(early_levels)
    errors = np.asarray(errors, dtype=float)
    if early_levels.shape != errors.shape or early_levels.size == 0:
        raise bench.BenchError("EARLY and the errors do not cover the same edges")
    if np.any(early_levels < 0):
        raise bench.BenchError("EARLY sat between the logic thresholds at a decision")
    if not (np.any(early_levels == 1) and np.any(early_levels == 0)):
        raise bench.BenchError("EARLY did not reach both logic levels in the measured periods")
    wrong = (np.abs(errors) > dead_zone) & ((errors < 0) != (early_levels == 1))
    if np.any(wrong):
        index = int(np.flatnonzero(wrong)[0])
        raise bench.BenchError(f"EARLY read {early_levels[index]} for an error of {errors[index] * 1e12:.1f} ps")


def figures(path, corner):
    """Lock error, jitter, duty and power over the last reference periods, after the checks
    that injection happened on the right cycle and that EARLY follows the error."""
    data = measure.read_wrdata(path, list(SAVED.values()))
    columns = {short: data[name] for short, name in SAVED.items()}
    time = data["time"]
    vddd = corner["vddd"]

    ref_edges = measure.crossings(time, columns["rp"], columns["rn"], "rise")
    ring_edges = measure.crossings(time, columns["s4n"], columns["s4p"], "rise")
    release = measure.crossings(time, columns["hold"], 0.5 * vddd, "fall")[0]
    after = ref_edges[ref_edges > release]
    if len(after) < MEASURED + 4:
        raise bench.BenchError("too few reference edges after the release")
    first_injection = after[1]
    errors = measure.lock_errors(after[1:], ring_edges, RATIO, first_injection)
    window = after[-MEASURED - 1:]
    window_start, stop = window[0], window[-1]
    last = errors[-MEASURED:]

    # Final gear reached before the window
    gear = 4 * level(columns["gear2"], vddd) + 2 * level(columns["gear1"], vddd) + level(columns["gear0"], vddd)
    final = time[gear == 6]
    if not len(final) or final[0] > window_start:
        raise bench.BenchError("the final gear was not reached before the measured periods")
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

    # EARLY of each measured edge, read 2 ns after it
    decided = level(np.interp(window[1:] + 2e-9, time, columns["early"]), vddd)
    check_early(decided, last, SIGN_DEAD_ZONE)

    jitter = max(measure.deterministic_jitter_pp(edges, ring_period) for pair in outputs.values() for edges in pair)
    duties = []
    for rise, fall in outputs.values():
        duty = measure.duty_cycles(rise, fall)
        duties += [duty, [100 - value for value in duty]]
    duty_min, duty_max = measure.duty_range(duties)
    power = measure.power_mw(time, {"vdda": columns["ivdda"], "vddd": columns["ivddd"]},
                             {"vdda": corner["vdd"], "vddd": vddd}, window_start, stop)

    # Code held in the window, read from the DAC's inputs
    bits = [level(np.interp(window[1:] + 2e-9, time, columns[f"c{index}"]), vddd) for index in range(10)]
    if any(np.any(bit < 0) for bit in bits):
        raise bench.BenchError("a CODE bit sat between the logic thresholds")
    codes = sum(bit * 2 ** index for index, bit in enumerate(bits))
    return {
        "lock_error_ps": max(abs(value) for value in last) * 1e12,
        "dj_pp_ps": jitter * 1e12,
        "power_mw": power,
        "duty_min_pct": duty_min,
        "duty_max_pct": duty_max,
        "early_changes": int(np.sum(np.diff(decided) != 0)),
        "coarsest_gear": coarsest,
        "code_min": int(codes.min()),
        "code_max": int(codes.max()),
    }


def run():
    corner = bench.corner()
    band, lock_code_estimate = lock_point()
    code = lock_code_estimate + START_OFFSET_LSB
    if not 0 <= code <= 1023:
        raise bench.BenchError(f"preset code {code} is outside the DAC's range")
    print(f"preset band {band}, code {code} ({START_OFFSET_LSB} LSB above the estimated lock code)", flush=True)
    bench.run("loop", deck(band, code, corner), minutes=100)
    found = figures(bench.folder() / "loop.txt", corner)
    found["start_offset_lsb"] = code - (found["code_min"] + found["code_max"]) / 2
    bench.report(found)


if __name__ == "__main__":
    bench.main(run)
