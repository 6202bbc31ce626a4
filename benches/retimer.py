# Retimer testbench: select pulses, centring, landing cycle and a stopped reference

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

import grevo_bench as bench
from grevo_bench import BenchError
from measure import read_wrdata

# The ring runs free from KICK while the bias settles, stands from LATCH and restarts at RELEASE.
KICK = 1.5e-9
LATCH = 20e-9
RELEASE = 25e-9
CONTROL_DELAY = 0.2e-9
EDGE = 50e-12
STEP = 6e-12
MID_CODE = 512
BANDS = 8
SWEEP_SLOT = 6e-9
SWEEP_START = 20e-9
SWEEP_SETTLE = 2.5e-9
SWEEP_DRIFT = 0.01
INJECTED_PERIODS = 3
STOP_LENGTH = 15e-9
HELD_LENGTH = 50e-9
BURST_PERIOD = 1.0e-9
BURST_EDGES = 3
WINDOW_MARGIN = 0.75
PULSE_LEAST = 0.1
WIN_READ = 0.8e-9
TARGETS = {32: 3.2e9, 24: 2.4e9}
RATIO_BITS = {24: (0, 0), 28: (1, 0), 32: (0, 1)}
VECTORS = ["v(selp)", "v(seln)", "v(xring.s4p)", "v(xring.s4n)", "v(t1p)", "v(t1n)", "v(div_rst)", "v(win1)",
           "v(win0)", "v(d4p)", "v(d4n)", "v(xsel.tcp)", "v(xsel.tcn)", "v(xsel.ap)", "v(xsel.an)", "v(tc)",
           "v(ref)", "v(rp)", "v(rn)", "v(xsel.op)", "v(xsel.vo)", "v(xsel.refd)", "v(xdiv.ck)", "v(xdiv.clr)",
           "v(drst)"]


# Waveforms

def read_waves(path):
    """Every vector of a wrdata file, keyed by name without v(). NaN and garbled rows fail."""
    vectors = read_wrdata(path, None, repeated_times="last")
    return {name[2:-1] if name.startswith("v(") else name: values for name, values in vectors.items()}


def edges(time, signal, rising=True, level=0.0):
    """Interpolated times where signal crosses level, an empty array if it never does."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if time.shape != signal.shape or not np.all(np.isfinite(signal)):
        raise BenchError("a waveform holds NaN or does not match its time vector")
    above = signal > 0
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    share = signal[index] / (signal[index] - signal[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, signal, at):
    """Signal at one instant inside the run."""
    if not time[0] <= at <= time[-1]:
        raise BenchError(f"{at * 1e9:.3f} ns is outside the run")
    return float(np.interp(at, time, signal))


# Measurements

def slot_frequency(tap_edges, start, stop, drift_limit=SWEEP_DRIFT):
    """Mean frequency of the edges between start and stop, whose halves must agree within drift_limit."""
    inside = tap_edges[(tap_edges > start) & (tap_edges < stop)]
    if len(inside) < 5:
        raise BenchError(f"ring too slow or stopped between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    half = len(inside) // 2
    first = half / (inside[half] - inside[0])
    second = (len(inside) - 1 - half) / (inside[-1] - inside[half])
    drift = abs(second - first) / first
    if drift > drift_limit:
        raise BenchError(f"ring frequency still moves {drift * 100:.2f}% between {start * 1e9:.1f} and "
                         f"{stop * 1e9:.1f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0]), drift


def setting(frequencies, target):
    """Band and code for a target from the mid-code sweep, with the tail scaling as 4092 + CODE."""
    best = None
    for band, frequency in enumerate(frequencies):
        if not frequency > 0:
            raise BenchError(f"band {band} has no frequency")
        code = (4092 + MID_CODE) * target / frequency - 4092
        if 0 <= code <= 1023 and (best is None or abs(code - MID_CODE) < abs(best[1] - MID_CODE)):
            best = (band, int(round(code)))
    if best is None:
        band = int(np.argmin([abs(frequency - target) for frequency in frequencies]))
        best = (band, 1023 if frequencies[band] < target else 0)
        print(f"no band reaches {target / 1e9:.1f} GHz, nearest is band {best[0]} at code {best[1]}", flush=True)
    return best


def expected_frequency(frequencies, band, code):
    return frequencies[band] * (4092 + code) / (4092 + MID_CODE)


def reference_delays(sources, arrivals, window=1e-9):
    """Delay from each REF source edge to its arrival at stage 1, the first arrival within window."""
    delays = []
    for source in sources:
        later = arrivals[(arrivals > source) & (arrivals < source + window)]
        if not len(later):
            raise BenchError(f"REF edge at {source * 1e9:.3f} ns never reached stage 1")
        delays.append(later[0] - source)
    return np.array(delays)


def steady_delay(delays, spread_limit=5e-12):
    """Median delay of repeated REF edges, which must agree within spread_limit."""
    delays = np.asarray(delays, dtype=float)
    if delays.size < 3 or not np.all(np.isfinite(delays)):
        raise BenchError("fewer than three REF edges to take the steady delay from")
    if np.ptp(delays) > spread_limit:
        raise BenchError(f"REF delays spread over {np.ptp(delays) * 1e12:.1f} ps, so the buffer has not settled")
    return float(np.median(delays))


def place_edges(cycles, ratio, periods, delay):
    """REF source times that put REF at stage 1 on ring cycles N, 2N, ... of a free run."""
    needed = periods * ratio
    if len(cycles) < needed:
        raise BenchError(f"N = {ratio}: the ring ran {len(cycles)} cycles after the restart, {needed} needed")
    return [cycles[index * ratio - 1] - delay for index in range(1, periods + 1)]


def pulses(time, sel, least=PULSE_LEAST):
    """(rise, fall) of every SEL pulse that ends inside the run, timed at zero.

    A crossing that peaks under `least` is a glitch from the gate's inputs, which moves no
    current in the select pair, so it is reported and not counted."""
    rises = edges(time, sel)
    falls = edges(time, sel, rising=False)
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            inside = (time >= rise) & (time <= later[0])
            peak = float(np.max(sel[inside])) if np.any(inside) else 0.0
            if peak < least:
                print(f"  SEL glitch at {rise * 1e9:.3f} ns peaks at {peak * 1e3:.0f} mV, not counted", flush=True)
                continue
            pairs.append((rise, later[0]))
    return pairs


def pulse_counts(rises, reference, start, stop):
    """SEL rises in each reference period, the periods split halfway between REF edges."""
    rises = np.asarray(rises, dtype=float)
    bounds = [start] + [(early + late) / 2 for early, late in zip(reference[:-1], reference[1:])] + [stop]
    return [int(np.sum((rises >= low) & (rises < high))) for low, high in zip(bounds[:-1], bounds[1:])]


def worst_count(counts):
    """The count farthest from one, a tie going to the larger count in either order."""
    if not len(counts):
        raise BenchError("no reference period to count SEL pulses in")
    return max(counts, key=lambda count: (abs(count - 1), count))


def centre_errors(found, cycles, reference_at_stage1, period):
    """Ring cycle and centre error of the SEL pulse nearest each REF edge.

    REF takes stage 1 over while SEL is high, so a REF edge off by d moves SEL's closing edge
    by d and its centre by d/2. The centre is given with that half offset taken out, which
    holds only for small offsets, so REF must lie within an eighth of a period of its edge.
    """
    results = []
    for edge in reference_at_stage1:
        nearest = int(np.argmin(abs(cycles - edge)))
        offset = edge - cycles[nearest]
        # A pulse on the wrong cycle keeps its whole distance, so the figure fails rather than stops
        rise, fall = min(found, key=lambda pair: abs((pair[0] + pair[1]) / 2 - cycles[nearest]))
        error = (rise + fall) / 2 - cycles[nearest]
        results.append({"cycle": nearest + 1, "rise": rise, "fall": fall, "offset": offset, "error": error,
                        "corrected": error - offset / 2, "aligned": abs(offset) < period / 8})
    return results


def centre_t16(results, period):
    """Largest centre error for an aligned REF in units of T/16, or None if a REF edge was not aligned."""
    if not results:
        raise BenchError("no SEL pulse to centre")
    if not all(result["aligned"] for result in results):
        return None
    return max(abs(result["corrected"]) for result in results) / (period / 16)


def landing_cycle(found, cycles):
    """Ring cycle, counted from the restart, nearest the centre of the first SEL pulse."""
    if not len(found) or not len(cycles):
        raise BenchError("no SEL pulse or no ring cycle to land on")
    rise, fall = found[0]
    return int(np.argmin(abs(cycles - (rise + fall) / 2))) + 1


def longest_gap(tap_edges, start, stop):
    """Longest time without a ring edge between start and stop."""
    inside = tap_edges[(tap_edges > start) & (tap_edges < stop)]
    before = tap_edges[tap_edges <= start]
    if not len(inside) or not len(before):
        raise BenchError("no ring edge while REF was held low")
    points = np.concatenate([[before[-1]], inside, [stop]])
    return float(np.max(np.diff(points)))


def clear_margin(time, clear, clock, vddd):
    """Time from the counter's clear release to the first counter clock edge after it."""
    released = edges(time, clear, rising=False, level=vddd / 2)
    if not len(released):
        raise BenchError("the counter's clear never fell")
    counted = edges(time, clock, level=vddd / 2)
    counted = counted[counted > released[-1]]
    if not len(counted):
        raise BenchError("no counter clock edge after the clear")
    return counted[0] - released[-1]


def count_restart(time, reference, count, vddd):
    """Time from REF's last fall to the first TC rise after it, with REF staying low."""
    falls = edges(time, reference, rising=False, level=vddd / 2)
    if not len(falls):
        raise BenchError("REF never fell")
    returns = edges(time, reference, level=vddd / 2)
    if len(returns) and returns[-1] > falls[-1]:
        raise BenchError("REF did not stay low")
    rises = edges(time, count, level=vddd / 2)
    rises = rises[rises > falls[-1]]
    if not len(rises):
        raise BenchError("TC never rose after REF stopped low, so the dividers stayed in reset")
    return rises[0] - falls[-1]


def settled_swing(time, differential, start):
    """Single-ended swing of a CML pair from the median of its high and its low levels after start."""
    after = np.asarray(differential)[time > start]
    high, low = after[after > 0], after[after < 0]
    if len(high) < 10 or len(low) < 10:
        raise BenchError("the pair did not switch both ways")
    return (np.median(high) - np.median(low)) / 2


# Decks

def pwl(points):
    return " ".join(f"{time * 1e9:.4f}n {value}" for time, value in points)


def level(times, start, high="{vddd}"):
    """A 1.2 V level that starts at `start` (0 or 1) and toggles at each of `times`."""
    value = start
    points = [(0, high if value else 0)]
    for time in times:
        points += [(time, high if value else 0), (time + EDGE, 0 if value else high)]
        value = 1 - value
    return pwl(points)


def bias_sources(code, band):
    """Bench bias in place of the tail DAC: IDAC for the code, IREF, VBN, band bits at VDDA."""
    idac = 200e-6 * (4092 + code) / 5115
    lines = ["* bias as the tail DAC gives it",
             f"iidac vdda idac pwl(0 0 1n {idac:.6e})",
             "iiref iref 0 pwl(0 0 1n 50u)",
             "* VBN from 40 contract devices at 40 x 50 uA, so its picofarads of gates charge in a nanosecond",
             "ivbn vdda vbn pwl(0 0 1n 2m)",
             "xmvbn vbn vbn 0 0 sg13_hv_nmos w=2u l=1u m=40 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
             "* band bits through 1 k"]
    for bit in range(3):
        lines += [f"vbh{bit} abh{bit} 0 pwl(0 0 1n {{vdd*{(band >> bit) & 1}}})", f"rbh{bit} abh{bit} bh{bit} 1k"]
    return "\n".join(lines)


def ring_block():
    """Ring with its tap loads."""
    return f"""
.include "{bench.ROOT / 'cells' / 'ring.sp'}"
xring selp seln rp rn t1p t1n t2p t2n t3p t3n t4p t4n idac iref bh0 bh1 bh2 vbn vdda 0 ring
* line drivers and detector stand in as a tap buffer each
xload1 t1p t1n l1p l1n vbn vdda 0 tap_buffer
xload3 t3p t3n l3p l3n vbn vdda 0 tap_buffer
xload4 t4p t4n l4p l4n vbn vdda 0 tap_buffer
"""


def sweep_deck(settings, slot):
    """Free-running ring, one (band, code) a slot, the first after the bias has settled."""
    starts = [SWEEP_START + index * slot for index in range(len(settings))]

    def steps(values):
        points = [(0, 0), (1e-9, values[0])]
        for index in range(1, len(values)):
            points += [(starts[index], values[index - 1]), (starts[index] + EDGE, values[index])]
        return pwl(points)

    idac = [f"{200e-6 * (4092 + code) / 5115:.6e}" for _, code in settings]
    lines = [ring_block(), "vdda vdda 0 pwl(0 0 1n {vdd})", "vddd vddd 0 pwl(0 0 1n {vddd})",
             "* the divider and the retimer's gate inputs load the taps as in the injection decks",
             "xdiv4 t2p t2n 0 d4p d4n d4 vbn vdda vddd 0 cml_div4",
             "xgate1 t1p t1n vdda 0 retimer_dummy", "xgate3 t3p t3n vdda 0 retimer_dummy",
             f"iidac vdda idac pwl({steps(idac)})", "iiref iref 0 pwl(0 0 1n 50u)",
             "ivbn vdda vbn pwl(0 0 1n 2m)",
             "xmvbn vbn vbn 0 0 sg13_hv_nmos w=2u l=1u m=40 as=0.68p ad=0.68p ps=4.68u pd=4.68u"]
    for bit in range(3):
        levels = [f"{{vdd*{(band >> bit) & 1}}}" for band, _ in settings]
        lines += [f"vbh{bit} abh{bit} 0 pwl({steps(levels)})", f"rbh{bit} abh{bit} bh{bit} 1k"]
    lines += ["* reference input static, selected at the start, then injection off",
              "vselp aselp vdda pwl(0 0 1.5n 0 1.55n -0.3)", "vseln aseln vdda pwl(0 -0.3 1.5n -0.3 1.55n 0)",
              "rselp aselp selp 100", "rseln aseln seln 100",
              "vrp arp vdda 0", "vrn arn vdda -0.3", "rrp arp rp 100", "rrn arn rn 100",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {SWEEP_START + len(settings) * slot:.4g} 0 {STEP:.3g} uic",
              "wrdata sweep.txt v(t2p) v(t2n)", ".endc"]
    return "\n".join(lines), starts


def inject_deck(name, ratio, band, code, rises, injection=True, end=None):
    """Hold from LATCH until RELEASE, then REF rises at `rises` and falls half a period later.

    With no rises REF stays low from LATCH and HOLD and DIV_RST never fall."""
    edges_at = [LATCH]
    for index, rise in enumerate(rises):
        following = rises[index + 1] if index + 1 < len(rises) else rise + 10e-9
        edges_at += [rise, rise + min(5e-9, (following - rise) / 2)]
    end = end or edges_at[-1]
    release = [RELEASE + CONTROL_DELAY] if rises else []
    if rises:
        comment = f"its fall at {LATCH * 1e9:.0f} ns holds the ring, the rise at {RELEASE * 1e9:.0f} ns releases it"
    else:
        comment = f"it falls at {LATCH * 1e9:.0f} ns during the hold and stays low"
    ratio0, ratio1 = RATIO_BITS[ratio]
    enable = "{vddd}" if injection else "0"
    return f"""
{ring_block()}
* supplies ramp up, the ring runs while the bias settles
vdda vdda 0 pwl(0 0 1n {{vdd}})
vddd vddd 0 pwl(0 0 1n {{vddd}})
* reference, {comment}
vref aref 0 pwl({level(edges_at, 1)})
rref aref ref 100
xrefbuf ref rp rn vbn vdda vddd 0 ref_buffer
{bias_sources(code, band)}
* controller levels
vhold hold 0 pwl({level(release, 1)})
vrst div_rst 0 pwl({level(release, 1)})
vinj inj_en 0 {enable}
vr0 ratio0 0 {{vddd*{ratio0}}}
vr1 ratio1 0 {{vddd*{ratio1}}}

* dividers and retimer, each on its own supply sense
vsense1 vdda vdda_div4 0
vsense2 vddd vddd_div4 0
vsense3 vdda vdda_sel 0
vsense4 vddd vddd_sel 0
xdiv4 t2p t2n drst d4p d4n d4 vbn vdda_div4 vddd_div4 0 cml_div4
xdiv d4 ratio0 ratio1 drst tc vddd 0 div678
xsel tc d4p d4n t1p t1n ref hold div_rst inj_en selp seln win0 win1 drst vbn vdda_sel vddd_sel 0 retimer
* clear wire to both dividers, as in the analog top
xcwdrst drst 0 cparasitic c=10f
xdummy t3p t3n vdda 0 retimer_dummy

* The start is balanced, so a kick starts the ring.
ikick1 xring.s1n 0 pulse(0 500u {KICK * 1e9:.3f}n 10p 10p 100p 1)
.control
set wr_singlescale
set wr_vecnames
tran 1p {end + 1e-9:.6g} 0 {STEP:.3g} uic
wrdata {name}.txt {' '.join(VECTORS)}
meas tran div4_vdda avg i(vsense1) from={RELEASE + 1e-9:.4g} to={end:.4g}
meas tran div4_vddd avg i(vsense2) from={RELEASE + 1e-9:.4g} to={end:.4g}
meas tran sel_vdda avg i(vsense3) from={RELEASE + 1e-9:.4g} to={end:.4g}
meas tran sel_vddd avg i(vsense4) from={RELEASE + 1e-9:.4g} to={end:.4g}
.endc
"""


# Runs

def run_parallel(decks):
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        jobs = {name: pool.submit(bench.run, name, body) for name, body in decks.items()}
        return {name: job.result() for name, job in jobs.items()}


def stage1(waves):
    """REF arrivals at stage 1 (RP - RN rising) and the ring input edges that REF replaces.

    Stage 1's OUTP follows its INP, which is s4n, and REF rising drives OUTP up, so the
    replaced edge is the rising crossing of s4n - s4p."""
    time = waves["time"]
    return edges(time, waves["rp"] - waves["rn"]), edges(time, waves["xring.s4n"] - waves["xring.s4p"])


def restart_of(arrivals):
    after = arrivals[arrivals > RELEASE]
    if not len(after) or after[0] > RELEASE + 1e-9:
        raise BenchError("REF's release edge never reached stage 1")
    return after[0]


def sweep_frequencies():
    deck, starts = sweep_deck([(band, MID_CODE) for band in range(BANDS)], SWEEP_SLOT)
    bench.run("sweep", deck)
    waves = read_waves(bench.folder() / "sweep.txt")
    tap = edges(waves["time"], waves["t2p"] - waves["t2n"])
    found = [slot_frequency(tap, start + SWEEP_SETTLE, start + SWEEP_SLOT - 0.2e-9) for start in starts]
    print("mid-code band frequencies (GHz): " + " ".join(f"{frequency / 1e9:.3f}" for frequency, _ in found)
          + ", largest drift inside a slot " + f"{max(drift for _, drift in found) * 100:.2f}%", flush=True)
    return [frequency for frequency, _ in found]


def free_run(ratio, burst):
    """Ring cycles after the restart, the steady REF delay, and WIN against each burst edge."""
    waves = read_waves(bench.folder() / f"free{ratio}.txt")
    time = waves["time"]
    arrivals, ring_input = stage1(waves)
    restart = restart_of(arrivals)
    cycles = ring_input[ring_input > restart]
    release_delay = restart - RELEASE
    delays = reference_delays(burst, arrivals)
    delay = steady_delay(delays)
    print(f"N = {ratio}: REF to stage 1 {release_delay * 1e12:.1f} ps at the release, "
          f"{delay * 1e12:.1f} ps steady (burst {' '.join(f'{d * 1e12:.1f}' for d in delays)} ps)", flush=True)
    if len(cycles) < ratio + 2:
        raise BenchError(f"N = {ratio}: the ring ran only {len(cycles)} cycles after the release")
    period = float(np.median(np.diff(cycles[ratio // 2:ratio + 1])))

    # Read WIN after the delayed REF that sampled it, which takes up to 0.35 ns at slow to reach
    # the pins, and before the next burst edge's sample
    sampled = edges(time, waves["xsel.refd"], level=0.6)
    readings = []
    for edge in arrivals[arrivals > burst[0] - 0.2e-9]:
        clock = sampled[sampled > edge]
        if not len(clock) or clock[0] + WIN_READ > time[-1]:
            break
        at = clock[0] + WIN_READ
        code = f"{int(value_at(time, waves['win1'], at) > 0.6)}{int(value_at(time, waves['win0'], at) > 0.6)}"
        readings.append(((edge - cycles[ratio - 1]) / period, code))
    return cycles, delay, period, readings


def analyse_inject(ratio, rises, vddd):
    waves = read_waves(bench.folder() / f"inject{ratio}.txt")
    time = waves["time"]
    sel = waves["selp"] - waves["seln"]
    arrivals, ring_input = stage1(waves)
    restart = restart_of(arrivals)
    cycles = ring_input[ring_input > restart]
    found = [(rise, fall) for rise, fall in pulses(time, sel) if rise > restart]
    if not found:
        raise BenchError(f"N = {ratio}: no SEL pulse after the release")
    counts = pulse_counts([rise for rise, _ in found], rises[1:], restart, time[-1])
    print(f"N = {ratio}: SEL pulses in periods 1 to {len(counts)}: {counts}", flush=True)

    # Landing and centring at each REF edge
    period = float(np.median(np.diff(cycles)))
    at_stage1 = reference_delays(rises[1:], arrivals) + np.asarray(rises[1:])
    results = centre_errors(found, cycles, at_stage1, period)
    for result in results:
        print(f"  SEL {result['rise'] * 1e9:.3f} to {result['fall'] * 1e9:.3f} ns, "
              f"width {(result['fall'] - result['rise']) * 1e12:.1f} ps, ring cycle {result['cycle']}, "
              f"centre {result['error'] * 1e12:+.1f} ps from its ring input edge, "
              f"REF {result['offset'] * 1e12:+.1f} ps, "
              f"centre for an aligned REF {result['corrected'] * 1e12:+.1f} ps", flush=True)

    codes = []
    for rise in rises[1:]:
        at = rise + 2.5e-9
        codes.append(f"{int(value_at(time, waves['win1'], at) > 0.6)}{int(value_at(time, waves['win0'], at) > 0.6)}")
    landing = landing_cycle(found, cycles)
    every = [landing_cycle([pair], cycles) for pair in found]
    print(f"N = {ratio}: first pulse on ring cycle {landing}, cycles of all pulses {every}, "
          f"WIN after each REF edge {' '.join(codes)}", flush=True)

    # Timing margins of the window flags against the delayed REF that samples them
    sampled = edges(time, waves["xsel.refd"], level=0.6)
    opened = edges(time, waves["xsel.op"], level=0.6)
    over = edges(time, waves["xsel.vo"], level=0.6)
    margins = []
    for rise in rises[1:]:
        clock = sampled[sampled > rise]
        before = opened[opened < rise + 2e-9]
        after = over[over > rise - 2e-9]
        if not (len(clock) and len(before) and len(after)):
            raise BenchError(f"N = {ratio}: a window flag or its sampling edge is missing at {rise * 1e9:.3f} ns")
        margins += [clock[0] - before[-1], after[0] - clock[0]]
        print(f"  WIN flags at REF {rise * 1e9:.3f} ns: open {(clock[0] - before[-1]) * 1e12:.0f} ps before "
              f"the sampling edge, over {(after[0] - clock[0]) * 1e12:.0f} ps after it", flush=True)

    # D4 to the captured TC, the counter's clear and the TC converter's swing
    clock = edges(time, waves["d4p"] - waves["d4n"])
    captured = edges(time, waves["xsel.tcp"] - waves["xsel.tcn"])
    paths = [edge - clock[clock < edge][-1] for edge in captured if edge > restart and len(clock[clock < edge])]
    if not paths:
        raise BenchError(f"N = {ratio}: TC was never captured")
    d4_period = float(np.median(np.diff(clock[clock > restart])))
    margin = clear_margin(time, waves["xdiv.clr"], waves["xdiv.ck"], vddd)
    swing = settled_swing(time, waves["xsel.tcp"] - waves["xsel.tcn"], restart)
    print(f"N = {ratio}: D4 edge to TC at the capture flip-flop {max(paths) * 1e9:.3f} ns, "
          f"D4 period {d4_period * 1e9:.3f} ns, counter clear released {margin * 1e12:.0f} ps before its first "
          f"clock edge, TC converter swing {swing * 1e3:.0f} mV", flush=True)
    centre = centre_t16(results, period)
    if centre is None:
        print(f"N = {ratio}: a REF edge lies an eighth of a period or more from its ring edge, "
              "so the SEL centre has no figure", flush=True)
    return {"pulses": worst_count(counts), "centre": centre,
            "centre_raw": max(abs(result["error"]) for result in results) / (period / 16),
            "landing": landing, "win_open": all(code == "11" for code in codes),
            "win_margin": min(margins), "clear_margin": margin / d4_period, "swing": swing}


def analyse_stop(stop_start):
    waves = read_waves(bench.folder() / "stop.txt")
    time, tap = waves["time"], waves["t1p"] - waves["t1n"]
    tap_edges = np.sort(np.concatenate([edges(time, tap), edges(time, tap, rising=False)]))
    return longest_gap(tap_edges, stop_start, stop_start + STOP_LENGTH)


def analyse_held(vddd):
    waves = read_waves(bench.folder() / "held.txt")
    time = waves["time"]
    restart = count_restart(time, waves["ref"], waves["tc"], vddd)
    fall = edges(time, waves["ref"], rising=False, level=vddd / 2)[-1]
    released = edges(time, waves["drst"], rising=False, level=vddd / 2)
    released = released[released > fall]
    tap = waves["t1p"] - waves["t1n"]
    moving = np.sort(np.concatenate([edges(time, tap), edges(time, tap, rising=False)]))
    moving = moving[moving > fall + 1e-9]
    print(f"REF stopped low during the hold: divider clear released "
          + (f"{(released[0] - fall) * 1e9:.2f} ns" if len(released) else "never")
          + ", ring running again "
          + (f"{(moving[0] - fall) * 1e9:.2f} ns" if len(moving) else "never")
          + f", first TC rise {restart * 1e9:.2f} ns after REF fell", flush=True)
    return restart


def check():
    corner = bench.corner()
    print(f"retimer bench at {corner['name']}", flush=True)

    frequencies = sweep_frequencies()
    settings = {ratio: setting(frequencies, TARGETS[ratio]) for ratio in (32, 24)}
    expected = {ratio: expected_frequency(frequencies, *settings[ratio]) for ratio in (32, 24)}

    # Release with injection off to find where ring cycles N, 2N and 3N fall, as the loop
    # would trim the code, and sweep a burst of REF edges across cycle N to map WIN.
    bursts = {ratio: [RELEASE + ratio / expected[ratio] + offset * BURST_PERIOD
                      for offset in range(-BURST_EDGES, BURST_EDGES + 1)] for ratio in (32, 24)}
    ends = {ratio: RELEASE + 1.1 * (INJECTED_PERIODS * ratio + 4) / expected[ratio] + 1e-9 for ratio in (32, 24)}
    # REF stopped low during a hold runs beside them, because it needs only the band and code
    decks = {f"free{ratio}": inject_deck(f"free{ratio}", ratio, *settings[ratio], [RELEASE] + bursts[ratio],
                                         injection=False, end=max(ends[ratio], bursts[ratio][-1] + 1e-9))
             for ratio in (32, 24)}
    decks["held"] = inject_deck("held", 32, *settings[32], [], injection=False, end=LATCH + HELD_LENGTH)
    run_parallel(decks)
    held = analyse_held(corner["vddd"])
    rises = {}
    maps = {}
    for ratio in (32, 24):
        cycles, delay, period, maps[ratio] = free_run(ratio, bursts[ratio])
        rises[ratio] = [RELEASE] + place_edges(cycles, ratio, INJECTED_PERIODS, delay)
        print(f"N = {ratio}: band {settings[ratio][0]}, code {settings[ratio][1]}, ring {1 / period / 1e9:.3f} GHz, "
              f"cycle N {(cycles[ratio - 1] - RELEASE) * 1e9:.3f} ns after the release, REF at "
              + " ".join(f"{rise * 1e9:.3f}" for rise in rises[ratio][1:]) + " ns", flush=True)
        print(f"N = {ratio}: WIN against the REF edge at stage 1, in ring periods from cycle N: "
              + " ".join(f"{offset:+.2f}:{code}" for offset, code in maps[ratio]), flush=True)

    # Injection at both rates and a reference that stops low, side by side
    decks = {f"inject{ratio}": inject_deck(f"inject{ratio}", ratio, *settings[ratio], rises[ratio],
                                           end=rises[ratio][-1] + 2e-9)
             for ratio in (32, 24)}
    stop_start = rises[32][1] + 5e-9
    decks["stop"] = inject_deck("stop", 32, *settings[32], rises[32][:2], end=stop_start + STOP_LENGTH)
    logs = run_parallel(decks)

    # Supply power at 3.2 GHz with injection on
    supply = bench.measures(logs["inject32"], ["div4_vdda", "div4_vddd", "sel_vdda", "sel_vddd"])
    power = {cell: (supply[f"{cell}_vdda"] * corner["vdd"] + supply[f"{cell}_vddd"] * corner["vddd"]) * 1e3
             for cell in ("div4", "sel")}

    results = {ratio: analyse_inject(ratio, rises[ratio], corner["vddd"]) for ratio in (32, 24)}
    gap = analyse_stop(stop_start)

    # WIN must read 01 for REF edges well before cycle N and 10 well after it
    early = all(code == "01" for ratio in maps for offset, code in maps[ratio] if offset < -WINDOW_MARGIN)
    late = all(code == "10" for ratio in maps for offset, code in maps[ratio] if offset > WINDOW_MARGIN)
    figures = {
        "sel_pulses": worst_count([results[ratio]["pulses"] for ratio in results]),
        "sel_centre_raw_t16": max(results[ratio]["centre_raw"] for ratio in results),
        "landing_n24": results[24]["landing"],
        "landing_n32": results[32]["landing"],
        "win_open_ok": int(all(results[ratio]["win_open"] for ratio in results)),
        "win_early_late_ok": int(early and late),
        "win_margin_ps": min(results[ratio]["win_margin"] for ratio in results) * 1e12,
        "gap_max_ns": gap * 1e9,
        "tc_after_hold_ns": held * 1e9,
        "clear_margin_d4": min(results[ratio]["clear_margin"] for ratio in results),
        "tc_swing_mv": min(results[ratio]["swing"] for ratio in results) * 1e3,
        "div4_power_mw": power["div4"],
        "retimer_power_mw": power["sel"],
    }

    # A centre taken against a misplaced REF would mean nothing, so the row is left without a figure
    if all(results[ratio]["centre"] is not None for ratio in results):
        figures["sel_centre_t16"] = max(results[ratio]["centre"] for ratio in results)
    else:
        print("sel_centre_t16 has no figure, because REF was not aligned with the ring", flush=True)
    bench.report(figures)


if __name__ == "__main__":
    bench.main(check)
