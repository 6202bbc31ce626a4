"""Quadrature error of the I and Q line drivers"""

import argparse

import numpy as np

from grevo_bench import ROOT, BenchError, corner, folder, main, report, run

PERIOD = 312.5e-12
LOAD = "50f"
SETTLE_STAND_IN = 1.0e-9
LATCH = 3.0e-9
RELEASE = 4.0e-9
SETTLE_RING = 8.0e-9
CYCLES = 8
FREQUENCY_TOLERANCE = 0.05

# Code and band, mid-range until the ring bench gives the 3.2 GHz setting
CODE = 512
BAND = 4


def stand_in_deck():
    """Four pulse phases at CML levels drive the stage 1 and stage 3 tap buffers."""
    half = PERIOD / 2
    lines = [
        "* supplies",
        "Vdda vdda 0 {vdd}",
        "",
        "* Bias VBN with four diode units so that its own mismatch stays small beside the drivers'.",
        "Ibias vdda vbn 200u",
        "XMbias vbn vbn 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "",
        "* four phases through 75 ohm, 25 ps edges",
    ]
    for name, phase in (("s1p", 0), ("s3p", 1), ("s1n", 2), ("s3n", 3)):
        delay = 100e-12 + phase * PERIOD / 4
        lines.append(f"V{name} src_{name} 0 pulse({{vdd-0.3}} {{vdd}} {delay:.4e} 25p 25p {half - 25e-12:.4e} "
                     f"{PERIOD:.4e})")
        lines.append(f"R{name} src_{name} {name} 75")
    lines += [
        "",
        "* taps of stages 1 and 3",
        "XT1 s1p s1n t1p t1n vbn vdda 0 tap_buffer",
        "XT3 s3p s3n t3p t3n vbn vdda 0 tap_buffer",
    ]
    return "\n".join(lines), SETTLE_STAND_IN, ""


def ring_deck():
    """The ring free-running near 3.2 GHz with injection off, started from a power-up ramp."""
    lines = [
        f'.include "{ROOT / "cells" / "ring.sp"}"',
        "",
        "* supplies ramp up from zero",
        "Vdda vdda 0 pwl(0 0 1n {vdd})",
        "Vddd vddd 0 pwl(0 0 1n {vddd})",
        "",
        "* code and band through 1 k, latched on the falling edge of REF",
        f"Vref src_ref 0 pwl(0 0 {LATCH - 1e-9:.4e} 0 {LATCH - 0.95e-9:.4e} {{vddd}} {LATCH - 0.05e-9:.4e} {{vddd}} "
        f"{LATCH:.4e} 0)",
        "Rref src_ref ref 1k",
    ]
    bits = [(f"c{index}", CODE >> index & 1) for index in range(10)]
    bits += [(f"b{index}", BAND >> index & 1) for index in range(3)]
    for name, value in bits:
        lines.append(f"V{name} src_{name} 0 pwl(0 0 1n {{{value}*vddd}})")
        lines.append(f"R{name} src_{name} {name} 1k")
    codes = " ".join(f"c{index}" for index in range(10))
    lines += [
        f"XDAC ref {codes} b0 b1 b2 idac iref vbn bh0 bh1 bh2 vdda vddd 0 tail_dac",
        "",
        "* Hold SEL high to stop the ring, then release it so that it starts at full swing. Injection",
        "* stays off from then on, with the reference input parked at a static CML level.",
        f"Vselp src_selp vdda pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 50e-12:.4e} -0.3)",
        f"Vseln src_seln vdda pwl(0 -0.3 {RELEASE:.4e} -0.3 {RELEASE + 50e-12:.4e} 0)",
        "Rselp src_selp selp 100",
        "Rseln src_seln seln 100",
        "Vrp src_rp vdda 0",
        "Vrn src_rn vdda -0.3",
        "Rrp src_rp rp 100",
        "Rrn src_rn rn 100",
        "XRING selp seln rp rn t1p t1n t2p t2n t3p t3n t4p t4n idac iref bh0 bh1 bh2 vbn vdda 0 ring",
        "",
        "* stage 2 and 4 taps carry a driver's load too",
        "XL2 t2p t2n l2p l2n vbn vdda 0 line_driver",
        "XL4 t4p t4n l4p l4n vbn vdda 0 line_driver",
        f"CL2P l2p 0 {LOAD}",
        f"CL2N l2n 0 {LOAD}",
        f"CL4P l4p 0 {LOAD}",
        f"CL4N l4n 0 {LOAD}",
    ]
    return "\n".join(lines), SETTLE_RING, "uic"


def drivers(source, settle, start):
    """The two drivers on the taps, their loads, and the transient that saves the outputs."""
    stop = settle + (CYCLES + 2) * PERIOD
    return f"""{source}

* I and Q drivers, 50 fF a side
XDRVI t1p t1n ip in vbn vdda 0 line_driver
XDRVQ t3p t3n qp qn vbn vdda 0 line_driver
CIP ip 0 {LOAD}
CIN in 0 {LOAD}
CQP qp 0 {LOAD}
CQN qn 0 {LOAD}

.tran 1p {stop:.4e} 0 2p {start}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata outputs.txt v(ip) v(in) v(qp) v(qn)
.endc
"""


def read_outputs(path):
    """Time and the four outputs from the wrdata file."""
    if not path.is_file():
        raise BenchError(f"{path}: no waveform written")
    with path.open() as file:
        names = file.readline().split()
        try:
            table = np.loadtxt(file, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path}: a row is not numeric") from error
    if len(names) != 5 or table.shape[1] != 5 or table.shape[0] < 100 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: unexpected waveform table")
    return table[:, 0], table[:, 1], table[:, 2], table[:, 3], table[:, 4]


def crossings(time, signal, rising):
    """Interpolated times where signal crosses zero in one direction."""
    value = signal if rising else -signal
    where = np.flatnonzero((value[:-1] < 0) & (value[1:] >= 0))
    share = -value[where] / (value[where + 1] - value[where])
    return time[where] + share * (time[where + 1] - time[where])


def quadrature_errors(i_edges, q_edges, period):
    """|next Q crossing after each I crossing minus T/4|."""
    errors = []
    for edge in i_edges:
        later = q_edges[q_edges > edge]
        if later.size:
            errors.append(abs(later[0] - edge - period / 4))
    return errors


def transitions(time, side, edges, period):
    """20-80% times and swings of one output side, one per differential crossing."""
    times, swings = [], []
    for start, end in zip(edges[:-1] - period / 8, edges[1:] - period / 8):
        before, after = np.interp([start, end], time, side)
        inside = (time >= start) & (time <= end)
        span, values = time[inside], side[inside]
        rising = after > before
        marks = []
        for share in (0.2, 0.8):
            found = crossings(span, values - (before + share * (after - before)), rising)
            if found.size == 0:
                raise BenchError(f"an output edge near {start * 1e9:.3f} ns does not reach {share:.0%}")
            marks.append(found[0])
        times.append(float(marks[1] - marks[0]))
        swings.append(float(abs(after - before)))
    return times, swings


def measure(path, settle):
    time, ip, in_, qp, qn = read_outputs(path)
    keep = time >= settle
    time, ip, in_, qp, qn = time[keep], ip[keep], in_[keep], qp[keep], qn[keep]

    # Take the period from the I rising crossings
    i_rise, i_fall = crossings(time, ip - in_, True), crossings(time, ip - in_, False)
    q_rise, q_fall = crossings(time, qp - qn, True), crossings(time, qp - qn, False)
    if min(i_rise.size, i_fall.size, q_rise.size, q_fall.size) < CYCLES - 1:
        raise BenchError("the outputs did not toggle for the measured cycles")
    period = float(np.mean(np.diff(i_rise)))

    # Compare the I to Q spacing on both edges
    errors = quadrature_errors(i_rise, q_rise, period) + quadrature_errors(i_fall, q_fall, period)
    if len(errors) < 2 * (CYCLES - 2):
        raise BenchError(f"only {len(errors)} I to Q spacings found")

    # Measure the edges and swing of every side
    edges, swings = [], []
    for positive, negative in ((ip, in_), (qp, qn)):
        merged = np.sort(np.concatenate([crossings(time, positive - negative, True),
                                         crossings(time, positive - negative, False)]))
        merged = merged[merged > time[0] + period / 8]
        for side in (positive, negative):
            found_edges, found_swings = transitions(time, side, merged, period)
            edges += found_edges
            swings += found_swings
    worst_swing = max(swings, key=lambda swing: abs(swing - 0.3))
    return {
        "iq_error_ps": max(errors) * 1e12,
        "edge_ps": max(edges) * 1e12,
        "swing_mv": worst_swing * 1e3,
        "freq_ghz": 1e-9 / period,
    }


def bench():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stand-in", action="store_true",
                        help="drive the tap buffers from ideal quadrature pulses instead of the ring")
    options = parser.parse_args()
    where = corner()
    print(f"quadrature bench at {where['name']}, {'stand-in phases' if options.stand_in else 'ring'}",
          flush=True)

    source, settle, start = stand_in_deck() if options.stand_in else ring_deck()
    name = "quad_stand_in" if options.stand_in else "quad"
    run(name, drivers(source, settle, start), minutes=20)
    figures = measure(folder() / "outputs.txt", settle + PERIOD)

    # Refuse a ring that runs too far from 3.2 GHz to stand for it
    if abs(figures["freq_ghz"] * 1e9 * PERIOD - 1) > FREQUENCY_TOLERANCE:
        raise BenchError(f"the ring runs at {figures['freq_ghz']:.3f} GHz, not within "
                         f"{FREQUENCY_TOLERANCE:.0%} of {1e-9 / PERIOD:.1f} GHz; set CODE and BAND")
    report(figures)


if __name__ == "__main__":
    main(bench)
