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
DIVIDER_KICK = 2.5e-9
CONTROL_DELAY = 0.2e-9
EDGE = 50e-12
STEP = 6e-12
MID_CODE = 512
BANDS = 8
SWEEP_SLOT = 5e-9
SWEEP_START = 8e-9
TRIM_SLOT = 12e-9
TRIM_SETTLE = 4e-9
INJECTED_PERIODS = 5
STOP_LENGTH = 100e-9
TARGETS = {32: 3.2e9, 24: 2.4e9}
RATIO_BITS = {24: (0, 0), 28: (1, 0), 32: (0, 1)}
VECTORS = ["v(selp)", "v(seln)", "v(xring.s4p)", "v(xring.s4n)", "v(t1p)", "v(t1n)", "v(div_rst)", "v(win1)", "v(win0)",
           "v(d4p)", "v(d4n)", "v(xsel.tcp)", "v(xsel.tcn)"]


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
             "xdiv4 t2p t2n d4p d4n d4 vbn vdda vddd 0 cml_div4",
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


def inject_deck(name, ratio, band, code, period, stop=False):
    """Hold until RELEASE, then injection at REF period `period`; with stop, REF stays low for STOP_LENGTH."""
    rises = [RELEASE + index * period for index in range(INJECTED_PERIODS + 1)]
    if stop:
        rises = [RELEASE, RELEASE + period / 2 + STOP_LENGTH]
    edges = [LATCH]
    for rise in rises:
        edges += [rise, rise + period / 2]
    end = edges[-1]
    release = RELEASE + CONTROL_DELAY
    ratio0, ratio1 = RATIO_BITS[ratio]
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
vinj inj_en 0 {{vddd}}
vr0 ratio0 0 {{vddd*{ratio0}}}
vr1 ratio1 0 {{vddd*{ratio1}}}

* dividers and retimer
xdiv4 t2p t2n d4p d4n d4 vbn vdda vddd 0 cml_div4
xdiv d4 ratio0 ratio1 div_rst tc vddd 0 div678
xsel tc d4p d4n t1p t1n ref hold inj_en selp seln win0 win1 vbn vdda vddd 0 retimer
xdummy t3p t3n vdda 0 retimer_dummy

* The start is balanced, so kicks start the ring and set the divide-by-4, which has no reset.
ikick1 xring.s1n 0 pulse(0 500u {KICK * 1e9:.3f}n 10p 10p 100p 1)
ikick2 xdiv4.s1n 0 pulse(0 200u {DIVIDER_KICK * 1e9:.3f}n 10p 10p 200p 1)
ikick3 d4n 0 pulse(0 200u {DIVIDER_KICK * 1e9:.3f}n 10p 10p 200p 1)
.control
set wr_singlescale
tran 1p {end + 1e-9:.6g} 0 {STEP:.3g} uic
wrdata {name}.txt {' '.join(VECTORS)}
.endc
"""


def pulses(time, sel):
    rises = crossings(time, sel)
    falls = crossings(time, sel, rising=False)
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            pairs.append((rise, later[0]))
    return pairs


def analyse_inject(folder, ratio, period):
    time, data = load(folder / f"inject{ratio}.txt")
    sel = data[:, 0] - data[:, 1]
    # Stage 1's ring input is s4p - s4n, so the edge that REF replaces is its rising edge.
    ring_input = data[:, 2] - data[:, 3]
    reset = data[:, 6]
    replaced = crossings(time, ring_input)
    cycle = np.median(np.diff(replaced[replaced > RELEASE + 1e-9]))
    released = crossings(time, reset - 0.5 * reset.max(), rising=False)[0]
    found = [(rise, fall) for rise, fall in pulses(time, sel) if rise > released]

    counts = []
    for index in range(1, INJECTED_PERIODS):
        edge = RELEASE + index * period
        counts.append(sum(1 for rise, _ in found if edge - period / 2 <= rise < edge + period / 2))
    print(f"N = {ratio}: SEL pulses in periods 1 to {INJECTED_PERIODS - 1}: {counts}", flush=True)
    if len(counts) < 4:
        raise bench.BenchError("fewer than 4 periods counted")

    errors = []
    for rise, fall in found:
        centre = (rise + fall) / 2
        nearest = replaced[np.argmin(abs(replaced - centre))]
        errors.append(centre - nearest)
        print(f"  SEL {rise * 1e9:.3f} to {fall * 1e9:.3f} ns, width {(fall - rise) * 1e12:.1f} ps, "
              f"centre {(centre - nearest) * 1e12:+.1f} ps from the ring input", flush=True)
    if not errors:
        raise bench.BenchError("no SEL pulse after the release")

    first = replaced[replaced > released]
    centre = sum(found[0]) / 2
    landing = int(np.argmin(abs(first - centre))) + 1
    codes = []
    for index in range(1, INJECTED_PERIODS + 1):
        sample = np.searchsorted(time, RELEASE + index * period + 1e-9)
        codes.append(f"{int(data[sample, 7] > 0.6)}{int(data[sample, 8] > 0.6)}")
    print(f"N = {ratio}: landing on ring cycle {landing}, WIN after each REF edge: {' '.join(codes)}", flush=True)
    clock = crossings(time, data[:, 9] - data[:, 10])
    captured = crossings(time, data[:, 11] - data[:, 12])
    paths = [edge - clock[clock < edge][-1] for edge in captured if edge > released and len(clock[clock < edge])]
    if paths:
        print(f"N = {ratio}: D4 edge to TC at the capture flip-flop {max(paths) * 1e9:.3f} ns, "
              f"D4 period {np.median(np.diff(clock)) * 1e9:.3f} ns", flush=True)
    worst_count = max(counts, key=lambda count: abs(count - 1))
    return {"pulses": worst_count, "centre": max(abs(error) for error in errors) / (cycle / 16),
            "landing": landing}


def analyse_stop(folder, period):
    time, data = load(folder / "stop.txt")
    tap = data[:, 4] - data[:, 5]
    edges = np.sort(np.concatenate([crossings(time, tap), crossings(time, tap, rising=False)]))
    start = RELEASE + period / 2
    stop = start + STOP_LENGTH
    gaps = [later - edge for edge, later in zip(edges[:-1], edges[1:]) if later > start and edge < stop]
    if not gaps:
        raise bench.BenchError("no ring edge while REF was held low")
    return max(max(gaps), stop - edges[edges < stop][-1])


def check():
    corner = bench.corner()
    print(f"retimer bench at {corner['name']}", flush=True)

    frequencies = slot_frequencies("sweep", [(band, MID_CODE) for band in range(BANDS)])
    print("mid-code band frequencies (GHz): " + " ".join(f"{f / 1e9:.3f}" for f in frequencies), flush=True)
    settings = {ratio: setting(frequencies, TARGETS[ratio]) for ratio in (32, 24)}

    # Trim REF to the ring's own frequency at that code, as the loop would trim the code.
    # The bias wanders by a few percent for the first tens of nanoseconds, so average long.
    trimmed = slot_frequencies("trim", [settings[32], settings[24]], slot=TRIM_SLOT, settle=TRIM_SETTLE)
    if min(trimmed) <= 0:
        raise bench.BenchError("the ring does not run at the chosen settings")
    periods = {32: 32 / trimmed[0], 24: 24 / trimmed[1]}
    for ratio in (32, 24):
        print(f"N = {ratio}: band {settings[ratio][0]}, code {settings[ratio][1]}, "
              f"ring {ratio / periods[ratio] / 1e9:.3f} GHz, REF period {periods[ratio] * 1e9:.3f} ns", flush=True)

    # run the three injection decks side by side, one ngspice each
    decks = {f"inject{ratio}": inject_deck(f"inject{ratio}", ratio, *settings[ratio], periods[ratio])
             for ratio in (32, 24)}
    decks["stop"] = inject_deck("stop", 32, *settings[32], periods[32], stop=True)
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        for job in [pool.submit(bench.run, name, body) for name, body in decks.items()]:
            job.result()

    folder = bench.folder()
    results = {ratio: analyse_inject(folder, ratio, periods[ratio]) for ratio in (32, 24)}
    gap = analyse_stop(folder, periods[32])

    bench.report({
        "sel_pulses": max((results[ratio]["pulses"] for ratio in results), key=lambda count: abs(count - 1)),
        "sel_centre_t16": max(results[ratio]["centre"] for ratio in results),
        "landing_n24": results[24]["landing"],
        "landing_n32": results[32]["landing"],
        "gap_max_ns": gap * 1e9,
    })


if __name__ == "__main__":
    bench.main(check)
