# Retimer testbench: select pulses, centring, landing cycle and a stopped reference

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

import grevo_bench as bench

RELEASE = 8e-9
LATCH = 3e-9
KICK = 1.5e-9
CONTROL_DELAY = 0.2e-9
EDGE = 50e-12
STEP = 6e-12
MID_CODE = 512
BANDS = 8
SWEEP_SLOT = 5e-9
SWEEP_START = 8e-9
INJECTED_PERIODS = 3
STOP_LENGTH = 15e-9
BURST_PERIOD = 1.0e-9
BURST_EDGES = 3
WINDOW_MARGIN = 0.75
TARGETS = {32: 3.2e9, 24: 2.4e9}
RATIO_BITS = {24: (0, 0), 28: (1, 0), 32: (0, 1)}
VECTORS = ["v(selp)", "v(seln)", "v(xring.s4p)", "v(xring.s4n)", "v(t1p)", "v(t1n)", "v(div_rst)", "v(win1)", "v(win0)",
           "v(d4p)", "v(d4n)", "v(xsel.tcp)", "v(xsel.tcn)", "v(xsel.tqp)", "v(xsel.tqn)", "v(xsel.ap)", "v(xsel.an)",
           "v(t2p)", "v(t2n)", "v(xring.s1p)", "v(xring.s1n)", "v(tc)", "v(ref)", "v(rp)", "v(rn)",
           "v(xsel.ac)", "v(xsel.bc)", "v(xsel.op)", "v(xsel.vo)", "v(xsel.bp)", "v(xsel.bn)", "v(xsel.zp)", "v(xsel.zn)", "v(xsel.refd)"]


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
    """Free-running ring, one (band, code) a slot."""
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
              ".control", "set wr_singlescale",
              f"tran 1p {SWEEP_START + len(settings) * slot:.4g} 0 {STEP:.3g} uic",
              "wrdata sweep.txt v(t2p) v(t2n)", ".endc"]
    return "\n".join(lines), starts


def crossings(time, signal, rising=True):
    above = signal > 0
    index = np.where((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return time[index] - signal[index] * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])


def load(path):
    data = np.loadtxt(path)
    return data[:, 0], data[:, 1:]


def band_frequencies(path, starts, slot, settle):
    time, data = load(path)
    tap = data[:, 0] - data[:, 1]
    edges = crossings(time, tap)
    found = []
    for start in starts:
        inside = edges[(edges > start + settle) & (edges < start + slot - 0.2e-9)]
        if len(inside) < 3:
            print(f"ring too slow or stopped in the slot at {start * 1e9:.0f} ns", flush=True)
            found.append(0.0)
            continue
        found.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return found


def slot_frequencies(name, settings, slot=SWEEP_SLOT, settle=2.5e-9):
    deck, starts = sweep_deck(settings, slot)
    bench.run(name, deck)
    (bench.folder() / "sweep.txt").rename(bench.folder() / f"{name}.txt")
    return band_frequencies(bench.folder() / f"{name}.txt", starts, slot, settle)


def setting(frequencies, target):
    """Band and code for a target, from the mid-code sweep; the tail scales as 4092 + CODE."""
    best = None
    for band, frequency in enumerate(frequencies):
        if frequency <= 0:
            continue
        code = (4092 + MID_CODE) * target / frequency - 4092
        if 0 <= code <= 1023 and (best is None or abs(code - MID_CODE) < abs(best[1] - MID_CODE)):
            best = (band, int(round(code)))
    if best is None:
        band = int(np.argmin([abs(frequency - target) for frequency in frequencies]))
        best = (band, 1023 if frequencies[band] < target else 0)
        print(f"no band reaches {target / 1e9:.1f} GHz, nearest is band {best[0]} at code {best[1]}", flush=True)
    return best


def inject_deck(name, ratio, band, code, rises, injection=True, end=None):
    """Hold until RELEASE, then REF rises at `rises` and falls half a period later."""
    edges = [LATCH]
    for index, rise in enumerate(rises):
        following = rises[index + 1] if index + 1 < len(rises) else rise + 10e-9
        edges += [rise, rise + min(5e-9, (following - rise) / 2)]
    end = end or edges[-1]
    release = RELEASE + CONTROL_DELAY
    ratio0, ratio1 = RATIO_BITS[ratio]
    enable = "{vddd}" if injection else "0"
    return f"""
{ring_block()}
* supplies ramp up, the bias settles while REF is high
vdda vdda 0 pwl(0 0 1n {{vdd}})
vddd vddd 0 pwl(0 0 1n {{vddd}})
* reference, its first fall holds the ring, the rise at {RELEASE * 1e9:.0f} ns releases it
vref aref 0 pwl({level(edges, 1)})
rref aref ref 100
xrefbuf ref rp rn vbn vdda vddd 0 ref_buffer
{bias_sources(code, band)}
* controller levels
vhold hold 0 pwl({level([release], 1)})
vrst div_rst 0 pwl({level([release], 1)})
vinj inj_en 0 {enable}
vr0 ratio0 0 {{vddd*{ratio0}}}
vr1 ratio1 0 {{vddd*{ratio1}}}

* dividers and retimer, each on its own supply sense
vsense1 vdda vdda_div4 0
vsense2 vddd vddd_div4 0
vsense3 vdda vdda_sel 0
vsense4 vddd vddd_sel 0
xdiv4 t2p t2n div_rst d4p d4n d4 vbn vdda_div4 vddd_div4 0 cml_div4
xdiv d4 ratio0 ratio1 div_rst tc vddd 0 div678
xsel tc d4p d4n t1p t1n ref hold inj_en selp seln win0 win1 vbn vdda_sel vddd_sel 0 retimer
xdummy t3p t3n vdda 0 retimer_dummy

* The start is balanced, so a kick starts the ring.
ikick1 xring.s1n 0 pulse(0 500u {KICK * 1e9:.3f}n 10p 10p 100p 1)
.control
set wr_singlescale
tran 1p {end + 1e-9:.6g} 0 {STEP:.3g} uic
wrdata {name}.txt {' '.join(VECTORS)}
meas tran div4_vdda avg i(vsense1) from={RELEASE + 1e-9:.4g} to={end:.4g}
meas tran div4_vddd avg i(vsense2) from={RELEASE + 1e-9:.4g} to={end:.4g}
meas tran sel_vdda avg i(vsense3) from={RELEASE + 1e-9:.4g} to={end:.4g}
meas tran sel_vddd avg i(vsense4) from={RELEASE + 1e-9:.4g} to={end:.4g}
.endc
"""


def ring_edges(time, data):
    """REF at stage 1 (RP - RN rising) and the ring input edges that REF replaces.

    Stage 1's OUTP follows its INP, which is s4n, and REF rising drives OUTP up, so the
    replaced edge is the rising crossing of s4n - s4p."""
    column = {name: index for index, name in enumerate(VECTORS)}
    reference = crossings(time, data[:, column["v(rp)"]] - data[:, column["v(rn)"]])
    ring_input = crossings(time, data[:, column["v(xring.s4n)"]] - data[:, column["v(xring.s4p)"]])
    return reference, ring_input


def column(data, name):
    return data[:, VECTORS.index(f"v({name})")]


def free_run(folder, ratio):
    """Time from REF at stage 1 at the restart to ring cycle N, and the running period."""
    time, data = load(folder / f"free{ratio}.txt")
    reference, ring_input = ring_edges(time, data)
    restart = reference[reference > RELEASE - 0.5e-9][0]
    cycles = ring_input[ring_input > restart]
    if len(cycles) < ratio + 2:
        raise bench.BenchError(f"N = {ratio}: the ring ran only {len(cycles)} cycles after the release")
    first = cycles[ratio - 1] - restart
    period = float(np.median(np.diff(cycles[ratio // 2:ratio + 1])))
    return first, period, restart, cycles


def window_map(folder, ratio, restart, cycles, burst):
    """WIN after each REF edge of the burst, against that edge's offset from ring cycle N."""
    time, data = load(folder / f"free{ratio}.txt")
    reference, _ = ring_edges(time, data)
    replaced = cycles[ratio - 1]
    period = float(np.median(np.diff(cycles[ratio // 2:ratio + 1])))
    sampled = crossings(time, column(data, "xsel.refd") - 0.6)
    readings = []
    for edge in reference[reference > burst[0] - 0.2e-9]:
        # read WIN a little after the delayed REF that sampled it, before the next edge's
        clock = sampled[sampled > edge]
        if not len(clock):
            break
        sample = np.searchsorted(time, clock[0] + 0.35e-9)
        if sample >= len(time):
            break
        code = f"{int(column(data, 'win1')[sample] > 0.6)}{int(column(data, 'win0')[sample] > 0.6)}"
        readings.append(((edge - replaced) / period, code))
    return readings


def pulses(time, sel):
    rises = crossings(time, sel)
    falls = crossings(time, sel, rising=False)
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            pairs.append((rise, later[0]))
    return pairs


def analyse_inject(folder, ratio, rises):
    time, data = load(folder / f"inject{ratio}.txt")
    sel = column(data, "selp") - column(data, "seln")
    reference, ring_input = ring_edges(time, data)
    restart = reference[reference > RELEASE - 0.5e-9][0]
    cycles = ring_input[ring_input > restart]
    found = [(rise, fall) for rise, fall in pulses(time, sel) if rise > restart]
    if not found:
        raise bench.BenchError(f"N = {ratio}: no SEL pulse after the release")

    # pulses in each reference period, counted from half a period before its REF edge
    counts = []
    for index in range(1, len(rises)):
        period = rises[index] - rises[index - 1]
        start = rises[index] - period / 2
        stop = rises[index + 1] - period / 2 if index + 1 < len(rises) else time[-1]
        counts.append(sum(1 for rise, _ in found if start <= rise < stop))
    print(f"N = {ratio}: SEL pulses in periods 1 to {len(counts)}: {counts}", flush=True)

    # Landing and centring against the ring input edge nearest each pulse's centre. REF takes
    # stage 1 over while SEL is high, so a REF edge off by d moves SEL's closing edge by d and
    # its centre by d/2; the centre is also given with that half offset taken out.
    cycle = float(np.median(np.diff(cycles)))
    errors = []
    corrected = []
    landings = []
    for rise, fall in found:
        centre = (rise + fall) / 2
        nearest = int(np.argmin(abs(cycles - centre)))
        landings.append(nearest + 1)
        error = centre - cycles[nearest]
        near = reference[abs(reference - cycles[nearest]) < cycle / 2]
        offset = near[0] - cycles[nearest] if len(near) else 0.0
        print(f"  SEL {rise * 1e9:.3f} to {fall * 1e9:.3f} ns, width {(fall - rise) * 1e12:.1f} ps, "
              f"ring cycle {nearest + 1}, centre {error * 1e12:+.1f} ps from its ring input edge, "
              f"REF {offset * 1e12:+.1f} ps, centre for an aligned REF {(error - offset / 2) * 1e12:+.1f} ps",
              flush=True)
        errors.append(error)
        # The half-offset estimate holds for small offsets only.
        if abs(offset) < cycle / 8:
            corrected.append(error - offset / 2)

    codes = []
    for rise in rises[1:]:
        sample = np.searchsorted(time, rise + 2.5e-9)
        codes.append(f"{int(column(data, 'win1')[sample] > 0.6)}{int(column(data, 'win0')[sample] > 0.6)}")
    print(f"N = {ratio}: first pulse on ring cycle {landings[0]}, cycles of all pulses {landings}, "
          f"WIN after each REF edge {' '.join(codes)}", flush=True)

    # timing margins of the window flags against the delayed REF that samples them
    sampled = crossings(time, column(data, "xsel.refd") - 0.6)
    opened = crossings(time, column(data, "xsel.op") - 0.6)
    over = crossings(time, column(data, "xsel.vo") - 0.6)
    margins = []
    for rise in rises[1:]:
        clock = sampled[sampled > rise]
        before = opened[opened < rise + 2e-9]
        after = over[over > rise - 2e-9]
        if len(clock) and len(before) and len(after):
            margins += [clock[0] - before[-1], after[0] - clock[0]]
            print(f"  WIN flags at REF {rise * 1e9:.3f} ns: open {(clock[0] - before[-1]) * 1e12:.0f} ps before "
                  f"the sampling edge, over {(after[0] - clock[0]) * 1e12:.0f} ps after it", flush=True)
    edges_at_stage1 = [reference[np.argmin(abs(reference - rise))] for rise in rises[1:]]
    offsets = [(edge - cycles[np.argmin(abs(cycles - edge))]) * 1e12 for edge in edges_at_stage1]
    print(f"N = {ratio}: REF at stage 1 against the ring input edge: "
          + " ".join(f"{offset:+.1f}" for offset in offsets) + " ps", flush=True)

    clock = crossings(time, column(data, "d4p") - column(data, "d4n"))
    captured = crossings(time, column(data, "xsel.tcp") - column(data, "xsel.tcn"))
    paths = [edge - clock[clock < edge][-1] for edge in captured if edge > restart and len(clock[clock < edge])]
    if paths:
        print(f"N = {ratio}: D4 edge to TC at the capture flip-flop {max(paths) * 1e9:.3f} ns, "
              f"D4 period {np.median(np.diff(clock[clock > restart])) * 1e9:.3f} ns", flush=True)
    worst_count = max(counts, key=lambda count: abs(count - 1))
    if not corrected:
        raise bench.BenchError(f"N = {ratio}: REF was never within an eighth of a period of the ring edge")
    return {"pulses": worst_count, "centre": max(abs(error) for error in corrected) / (cycle / 16),
            "centre_raw": max(abs(error) for error in errors) / (cycle / 16),
            "landing": landings[0], "landings": landings, "win_open": all(code == "11" for code in codes),
            "win_margin": min(margins) if margins else float("nan")}


def analyse_stop(folder, stop_start):
    time, data = load(folder / "stop.txt")
    tap = column(data, "t1p") - column(data, "t1n")
    edges = np.sort(np.concatenate([crossings(time, tap), crossings(time, tap, rising=False)]))
    stop = stop_start + STOP_LENGTH
    gaps = [later - edge for edge, later in zip(edges[:-1], edges[1:]) if later > stop_start and edge < stop]
    if not gaps:
        raise bench.BenchError("no ring edge while REF was held low")
    return max(max(gaps), stop - edges[edges < stop][-1])


def check():
    corner = bench.corner()
    print(f"retimer bench at {corner['name']}", flush=True)

    frequencies = slot_frequencies("sweep", [(band, MID_CODE) for band in range(BANDS)])
    print("mid-code band frequencies (GHz): " + " ".join(f"{f / 1e9:.3f}" for f in frequencies), flush=True)
    settings = {ratio: setting(frequencies, TARGETS[ratio]) for ratio in (32, 24)}

    # Release with injection off to find when ring cycle N reaches stage 1, as the loop would
    # trim the code, and sweep a burst of REF edges across that cycle to map WIN.
    guesses = {ratio: RELEASE + ratio / TARGETS[ratio] for ratio in (32, 24)}
    bursts = {ratio: [guesses[ratio] + offset * BURST_PERIOD for offset in range(-BURST_EDGES, BURST_EDGES + 1)]
              for ratio in (32, 24)}
    decks = {f"free{ratio}": inject_deck(f"free{ratio}", ratio, *settings[ratio], [RELEASE] + bursts[ratio],
                                         injection=False, end=bursts[ratio][-1] + 1e-9)
             for ratio in (32, 24)}
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        for job in [pool.submit(bench.run, name, body) for name, body in decks.items()]:
            job.result()
    folder = bench.folder()
    rises = {}
    maps = {}
    for ratio in (32, 24):
        first, period, restart, cycles = free_run(folder, ratio)
        rises[ratio] = [RELEASE + first + index * ratio * period for index in range(INJECTED_PERIODS)]
        rises[ratio] = [RELEASE] + rises[ratio]
        print(f"N = {ratio}: band {settings[ratio][0]}, code {settings[ratio][1]}, ring {1 / period / 1e9:.3f} GHz, "
              f"cycle N {first * 1e9:.3f} ns after REF reached stage 1 at the restart", flush=True)
        maps[ratio] = window_map(folder, ratio, restart, cycles, bursts[ratio])
        print(f"N = {ratio}: WIN against the REF edge at stage 1, in ring periods from cycle N: "
              + " ".join(f"{offset:+.2f}:{code}" for offset, code in maps[ratio]), flush=True)

    # injection at both rates and a reference that stops low, side by side
    decks = {f"inject{ratio}": inject_deck(f"inject{ratio}", ratio, *settings[ratio], rises[ratio],
                                           end=rises[ratio][-1] + 2e-9)
             for ratio in (32, 24)}
    stop_start = rises[32][1] + 5e-9
    decks["stop"] = inject_deck("stop", 32, *settings[32], rises[32][:2], end=stop_start + STOP_LENGTH)
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        logs = dict(zip(decks, [job.result() for job in [pool.submit(bench.run, name, body)
                                                          for name, body in decks.items()]]))

    # supply power at 3.2 GHz with injection on
    supply = bench.measures(logs["inject32"], ["div4_vdda", "div4_vddd", "sel_vdda", "sel_vddd"])
    power = {cell: (supply[f"{cell}_vdda"] * corner["vdd"] + supply[f"{cell}_vddd"] * corner["vddd"]) * 1e3
             for cell in ("div4", "sel")}

    results = {ratio: analyse_inject(folder, ratio, rises[ratio]) for ratio in (32, 24)}
    gap = analyse_stop(folder, stop_start)

    # WIN must read 01 for REF edges well before cycle N and 10 well after it
    early = all(code == "01" for ratio in maps for offset, code in maps[ratio] if offset < -WINDOW_MARGIN)
    late = all(code == "10" for ratio in maps for offset, code in maps[ratio] if offset > WINDOW_MARGIN)
    bench.report({
        "sel_pulses": max((results[ratio]["pulses"] for ratio in results), key=lambda count: abs(count - 1)),
        "sel_centre_t16": max(results[ratio]["centre"] for ratio in results),
        "sel_centre_raw_t16": max(results[ratio]["centre_raw"] for ratio in results),
        "landing_n24": results[24]["landing"],
        "landing_n32": results[32]["landing"],
        "win_open_ok": int(all(results[ratio]["win_open"] for ratio in results)),
        "win_early_late_ok": int(early and late),
        "win_margin_ps": min(results[ratio]["win_margin"] for ratio in results) * 1e12,
        "gap_max_ns": gap * 1e9,
        "div4_power_mw": power["div4"],
        "retimer_power_mw": power["sel"],
    })


if __name__ == "__main__":
    bench.main(check)
