# Ring testbench: tuning range, band overlap, code step, supply sensitivity

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

import grevo_bench as bench
import measure

REF_PERIOD = 10e-9
START = 25e-9
RELEASE = 15e-9
WINDOW = 4e-9
EDGE = 50e-12
REF_EDGE = 100e-12
RAMP = 200e-12
STEP = 4e-12
SAMPLE = 1e-12
BANDS = 8
MID_CODE = 512
STEP_CODES = 64
KVDD_BAND = 3
SUPPLY_STEP = 0.05
# The tail DAC's operating point does not converge in this deck yet, and its reference takes
# about a microsecond to start from a ramp, so the bias comes from bench sources that hold
# the DAC's contract (IDAC, IREF, VBN). Set this to bias the ring from cells/tail_dac.sp.
USE_DAC = False
VECTORS = ["v(t2p)", "v(t2n)", "v(xring.s2p)", "v(xring.s2n)"]


def schedule():
    """One (band, code, supply offset) a reference period, after the start-up period.

    The range slots go band by band and alternate the code direction, so that every slot
    starts from a neighbouring setting. The last four slots hold the supply and step runs.
    """
    slots = []
    for band in range(BANDS):
        codes = (1023, 0) if band % 2 == 0 else (0, 1023)
        slots += [(band, code, 0.0) for code in codes]
    slots += [(KVDD_BAND, MID_CODE, 0.0), (KVDD_BAND, MID_CODE + STEP_CODES, 0.0),
              (KVDD_BAND, MID_CODE, SUPPLY_STEP), (KVDD_BAND, MID_CODE, -SUPPLY_STEP)]
    return slots


def slot_start(index):
    """Time at which slot `index` takes effect (the DAC's latching edge)."""
    return START + index * REF_PERIOD


def pwl(points):
    """A PWL list of (time, value) pairs with the value given as an expression."""
    return " ".join(f"{time * 1e9:.4f}n {{{value}}}" for time, value in points)


def steps(values, lead=0.0, ramp=False, edge=EDGE):
    """PWL corners of a level that takes values[k] at slot k's start less `lead`.

    With ramp the level rises from zero over the first nanosecond, as its supply does.
    """
    points = [(0, 0), (1e-9, values[0])] if ramp else [(0, values[0])]
    for index, value in enumerate(values):
        change = slot_start(index) - lead
        points += [(change - edge, points[-1][1]), (change, value)]
    return pwl(points)


def supply(slots, ramp):
    """VDDA, ramped at power-up or not, then the supply offsets of the slots, each over 0.5 ns."""
    points = [(0, 0), (1e-9, "vdd")] if ramp else [(0, "vdd")]
    for index, (_, _, offset) in enumerate(slots):
        start = slot_start(index)
        points += [(start, points[-1][1]), (start + 0.5e-9, f"vdd{offset:+g}" if offset else "vdd")]
    return pwl(points)


def bench_bias(slots):
    """Bias and band bits from bench sources, stepped at each slot start."""
    idac = [f"{200e-6 * (4092 + code) / 5115:.6e}" for _, code, _ in slots]
    lines = [
        "* bias from bench sources",
        f"iidac vdda idac pwl({steps(idac, ramp=True, edge=RAMP)})",
        "iiref iref 0 pwl(0 0 1n 50u)",
        "ivbn vdda vbn pwl(0 0 1n 50u)",
        "xmvbn vbn vbn 0 0 sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "* band bits",
    ]
    for bit in range(3):
        levels = [f"vdd*{(band >> bit) & 1}" for band, _, _ in slots]
        lines += [f"vbh{bit} abh{bit} 0 pwl({steps(levels, ramp=True, edge=RAMP)})", f"rbh{bit} abh{bit} bh{bit} 1k"]
    return "\n".join(lines)


def dac_bias(slots):
    """Bias and band bits from the tail DAC, whose code is latched on REF's falling edge."""
    import dac

    stop = slot_start(len(slots))
    points = [(0, "vddd")]
    for period in range(round(stop / REF_PERIOD) + 1):
        rise, fall = period * REF_PERIOD, (period + 0.5) * REF_PERIOD
        if period:
            points += [(rise, 0), (rise + REF_EDGE, "vddd")]
        points += [(fall, "vddd"), (fall + REF_EDGE, 0)]
    # REF edges of 50 ps stop the run with a vanishing time step in the DAC's latch at the
    # first code change, so REF gets 100 ps edges.
    lines = ["* reference clock, falling at each slot start and twice before the first",
             f"vref aref 0 pwl({pwl(points)})",
             "rref aref ref 1k",
             "* code and band, set up half a period ahead of the latch"]
    for name, width, pick in (("c", 10, lambda slot: slot[1]), ("b", 3, lambda slot: slot[0])):
        for bit in range(width):
            levels = [f"vddd*{(pick(slot) >> bit) & 1}" for slot in slots]
            lines += [f"v{name}{bit} a{name}{bit} 0 pwl({steps(levels, REF_PERIOD / 2)})",
                      f"r{name}{bit} a{name}{bit} {name}{bit} 1k"]
    codes = " ".join(f"c{bit}" for bit in range(10))
    lines += ["* tail DAC, with more iterations a step to pass its latch edges", ".option itl4=50",
              "vddd vddd 0 {vddd}",
              f"xdac ref {codes} b0 b1 b2 idac iref vbn bh0 bh1 bh2 vdda vddd 0 tail_dac",
              "* The DAC's reference takes about a microsecond to start, so the run begins from",
              "* the operating point, found from the DAC bench's guesses and these.",
              dac.NODESET.strip(),
              ".nodeset v(idac)=1.08 v(iref)={vdd-0.3} v(xring.vtail)=1.08 v(xring.vp)=1 "
              "v(xring.vlow)={vdd-0.3}"]
    return "\n".join(lines)


def deck(slots, use_dac):
    """The ring deck. Bench sources start from a power-up ramp, the tail DAC from its operating point."""
    stop = slot_start(len(slots))
    bias = dac_bias(slots) if use_dac else bench_bias(slots)
    start = "" if use_dac else " uic"
    taps = "\n".join(f"xload{tap} t{tap}p t{tap}n l{tap}p l{tap}n vbn vdda 0 tap_buffer" for tap in range(1, 5))
    return f"""
.include "{bench.ROOT / 'cells' / 'ring.sp'}"

* analog supply with the supply-step slots
vdda vdda 0 pwl({supply(slots, not use_dac)})

{bias}

* select held high until the bias has settled, which starts the ring from a known state
{held_select(RELEASE)}

* ring, each tap loaded with a CML input like its consumer's
xring selp seln rp rn t1p t1n t2p t2n t3p t3n t4p t4n idac iref bh0 bh1 bh2 vbn vdda 0 ring
{taps}
.control
set wr_singlescale
set wr_vecnames
tran {SAMPLE:.3g} {stop:.6g} 0 {STEP:.3g}{start}
linearize v(t2p) v(t2n) v(xring.s2p) v(xring.s2n)
wrdata ring.txt v(t2p) v(t2n) v(xring.s2p) v(xring.s2n)
.endc
"""


def held_select(release):
    """SEL on the reference input until release, the reference input held high, each behind
    100 ohm."""
    release_ns = release * 1e9
    return f"""vselp aselp vdda pwl(0 0 {release_ns:g}n 0 {release_ns + 0.05:g}n -0.3)
vseln aseln vdda pwl(0 -0.3 {release_ns:g}n -0.3 {release_ns + 0.05:g}n 0)
rselp aselp selp 100
rseln aseln seln 100
vrp arp vdda 0
vrn arn vdda -0.3
rrp arp rp 100
rrn arn rn 100"""


def window(time, *signals, start, stop):
    inside = (time >= start) & (time <= stop)
    return [signal[inside] for signal in (time, *signals)]


def analyse(waves, slots):
    """Frequency from the last few nanoseconds of each slot, with the single-ended swing of
    stage 2's output and of its tap."""
    time = waves["time"]
    rising = measure.crossings(time, waves["v(t2p)"], waves["v(t2n)"], "rise")
    results = []
    for index, _ in enumerate(slots):
        end = slot_start(index + 1)
        edges = rising[(rising > end - WINDOW) & (rising <= end)]
        _, node, tap_p = window(time, waves["v(xring.s2p)"], waves["v(t2p)"], start=end - WINDOW, stop=end)
        results.append({"f": measure.frequency(edges), "swing": np.ptp(node), "tap_swing": np.ptp(tap_p)})
    return rising, results


def step_tau(rising, before, after, latch):
    """Time from the latch to 63% of the frequency change, from cycle-by-cycle frequency."""
    middle = (rising[1:] + rising[:-1]) / 2
    instant = 1 / np.diff(rising)
    target = before + 0.63 * (after - before)
    later = (middle > latch) & (middle < latch + REF_PERIOD)
    times, values = middle[later], instant[later]
    crossed = np.flatnonzero((values - target) * np.sign(after - before) >= 0)
    if crossed.size == 0 or crossed[0] == 0:
        raise bench.BenchError("the frequency did not cross 63% of its step within a reference period")
    first = crossed[0]
    share = (target - values[first - 1]) / (values[first] - values[first - 1])
    return times[first - 1] + share * (times[first] - times[first - 1]) - latch


def run(use_dac=USE_DAC):
    corner = bench.corner()
    slots = schedule()
    print(f"ring at {corner['name']}: {len(slots)} slots of {REF_PERIOD * 1e9:g} ns, "
          f"bias from {'the tail DAC' if use_dac else 'bench sources'}", flush=True)
    bench.run("ring", deck(slots, use_dac), minutes=25)
    waves = measure.read_wrdata(bench.folder() / "ring.txt", VECTORS)
    rising, results = analyse(waves, slots)

    # Collect the band ranges, fastest band first
    table = {}
    for (band, code, offset), result in zip(slots, results):
        if offset == 0 and code in (0, 1023) and (band, code) not in table:
            table[band, code] = result["f"]
    ranges = [(table[band, 0], table[band, 1023]) for band in range(BANDS)]
    for band, (low, high) in enumerate(ranges):
        print(f"band {band}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz, span {high / low:.4f}", flush=True)
    # Overlap of band b and the slower band b+1 is (f_high(b+1) - f_low(b)) / f_low(b),
    # negative where a gap opens between them
    overlap = measure.band_overlap(ranges, BANDS)

    # Take the supply sensitivity and the code step from the last four slots
    mid, stepped, high, low = results[-4:]
    kvdd = abs(high["f"] - low["f"]) / (2 * SUPPLY_STEP) / mid["f"] * 100
    if not stepped["f"] > mid["f"]:
        raise bench.BenchError("the code step did not raise the frequency")
    tau = step_tau(rising, mid["f"], stepped["f"], slot_start(len(slots) - 3))
    swings = [result["swing"] for result in results]
    tap_swings = [result["tap_swing"] for result in results]
    print(f"tap swing {min(tap_swings) * 1e3:.1f} to {max(tap_swings) * 1e3:.1f} mV", flush=True)

    bench.report({
        "f_min_ghz": min(low for low, _ in ranges) / 1e9,
        "f_max_ghz": max(high for _, high in ranges) / 1e9,
        "overlap_min_pct": overlap,
        "tau_step_ns": tau * 1e9,
        "kvdd_pct_v": kvdd,
        "swing_min_mv": min(swings) * 1e3,
        "swing_max_mv": max(swings) * 1e3,
    })


if __name__ == "__main__":
    bench.main(run)
