# Static error of the held loop: kick or injection

import re
import resource
import sys
import threading
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

import grevo_bench as bench
import measure
from loop import (FIT_RUN, GEAR_FINAL, REF_PERIOD, REF_RISE, RETRY_STEP, STEP, bias_state, fit_deck,
                  initial_conditions, loop_deck, reference_source, static_state, top_conditions)

BAND = 4
CODE = 420
FRACTION = 32
# The held runs stop a quarter period after REF edge 14, and edges 5 to 14 span their tracked
# periods. The ring alone settles sooner, so its runs stop after edge 9 to save time.
LOOP_EDGES = (5, 14)
RING_EDGES = (3, 9)
# Share of the ring's frequency that one LSB of code moves near code 420
LSB_SHARE = 2.4e-4
FIT_STEP = 4e-12

# Integration of the existing fit, and that of the loop decks
SOLVERS = {"fit": (FIT_STEP, ""), "loop": (STEP, ".option method=gear rshunt=1e9")}
# Run REF into the DAC under the loop decks' integration only, because under trap the ring
# stopped on a vanishing time step in the replica's XQC at the REF rising edge at 12.5 ns.
# The fit's integration is kept with REF low, to tie the figures to the existing fit.
RING_RUNS = (("loop", True), ("loop", False), ("fit", False))

# Deck lines replaced in the text that loop.py builds
REF_LOW = "* REF low, so the DAC's latches pass the code\nvref ref 0 0"
INJ_EN_DRIVER = "rdrive_inj_en d_inj_en inj_en 500"
INJ_EN_LOW = """* INJ_EN held low in place of the controller's driver, so that SEL never opens and the ring
* runs free between the controller's REF edges
vinj_en_low inj_en_low 0 0
rinj_en_low inj_en_low inj_en 500"""

ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\) = (\S+)")


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise bench.BenchError(f"the deck from loop.py holds {text.count(old)} copies of '{old}', not one")
    return text.replace(old, new)


def cpu_minutes(log):
    found = ANALYSIS_TIME.findall(log)
    if not found:
        raise bench.BenchError("the log gives no analysis time")
    return float(found[-1]) / 60


def edge_times(span):
    first, last = span
    return REF_RISE + np.arange(first, last + 1) * REF_PERIOD


def stop_time(span):
    return REF_RISE + span[1] * REF_PERIOD + REF_PERIOD / 4


def frequencies(time, positive, negative, span):
    """Mean frequency over the reference periods between the edges of span, and that of each
    period, from the rising crossings of the stage 4 output."""
    rising = measure.crossings(time, positive, negative, "rise")
    edges = edge_times(span)

    def mean(start, stop):
        inside = rising[(rising >= start) & (rising <= stop)]
        if inside.size < 3:
            raise bench.BenchError(f"the ring crossed zero {inside.size} times between {start * 1e9:.1f} "
                                   f"and {stop * 1e9:.1f} ns")
        return (inside.size - 1) / (inside[-1] - inside[0])

    return mean(edges[0], edges[-1]), [mean(start, stop) for start, stop in zip(edges[:-1], edges[1:])]


# Ring alone on the tail DAC

def ring_deck(corner, ic, reference, solver):
    """The existing fit's deck at BAND and CODE, run over the held runs' span, with REF held low
    or running as in the loop, under the fit's or the loop decks' integration."""
    step, options = SOLVERS[solver]
    stop = stop_time(RING_EDGES)
    text = fit_deck([BAND], CODE, corner, ic)
    if reference:
        text = replace_once(text, REF_LOW, "* REF running as in the loop, into the DAC's latches\n"
                                           + reference_source(lambda edge: 0.0, stop))
    text = replace_once(text, f"tran 4p {FIT_RUN:.4e} 0 4p", f"tran {step} {stop:.4e} 0 {step}")
    text = replace_once(text, ".control", f"{options}\n.control\nsave v(xring.s4p) v(xring.s4n) v(isense) v(ref)")
    saved = ["set wr_singlescale", "set wr_vecnames", "wrdata ring.txt v(xring.s4p) v(xring.s4n) v(isense) v(ref)",
             "rusage time", ".endc"]
    return replace_once(text, ".endc", "\n".join(saved))


def ring_run(corner, ic, reference, solver):
    name = f"ring_{solver}_{'ref' if reference else 'low'}"
    started = clock.time()
    log = bench.run(name, ring_deck(corner, ic, reference, solver), minutes=60)
    fit_hz = bench.measures(log, ["fit_hz0"])["fit_hz0"]
    path = bench.folder() / f"{name}.txt"
    (bench.folder() / "ring.txt").rename(path)
    data = measure.read_wrdata(path, ["v(xring.s4p)", "v(xring.s4n)", "v(isense)", "v(ref)"], repeated_times="last")
    mean, periods = frequencies(data["time"], data["v(xring.s4n)"], data["v(xring.s4p)"], RING_EDGES)
    edges = edge_times(RING_EDGES)
    inside = (data["time"] >= edges[0]) & (data["time"] <= edges[-1])
    current = float(np.trapezoid(data["v(isense)"][inside], data["time"][inside]) / (edges[-1] - edges[0]))
    print(f"{name}: {mean / 1e9:.5f} GHz over REF edges {RING_EDGES[0]} to {RING_EDGES[1]}, the fit's own window "
          f"{fit_hz / 1e9:.5f} GHz, tail current {current * 1e3:.4f} mA; each period "
          + " ".join(f"{value / 1e9:.5f}" for value in periods), flush=True)
    return {"hz": mean, "current": current, "cpu": cpu_minutes(log), "wall": (clock.time() - started) / 60}


def ring_runs(corner, results):
    started = clock.time()
    state, settled = bias_state(corner, CODE, BAND)
    print(f"bias at band {BAND}, code {CODE}: tail current {settled * 1e3:.4f} mA "
          f"({(clock.time() - started) / 60:.1f} min)", flush=True)
    ic = initial_conditions(state, "")
    for solver, reference in RING_RUNS:
        results[solver, reference] = ring_run(corner, ic, reference, solver)


# Held loop with INJ_EN low

def free_deck(corner, rest, step):
    preset = {"band": BAND, "code": CODE, "fraction": FRACTION, "gear": GEAR_FINAL}
    text = loop_deck(corner, [bench.ROOT / "cells" / "ring.sp"], preset, stop_time(LOOP_EDGES), lambda edge: 0.0,
                     top_conditions(rest, True), data="free.txt", step=step)
    text = replace_once(text, INJ_EN_DRIVER, INJ_EN_LOW)
    return replace_once(text, ".endc", "rusage time\n.endc")


def free_run(corner, results):
    started = clock.time()
    preset = {"band": BAND, "code": CODE, "fraction": FRACTION, "gear": GEAR_FINAL}
    rest = static_state(corner, preset, "static_free")
    print(f"analog top at rest at band {BAND}, code {CODE} ({(clock.time() - started) / 60:.1f} min)", flush=True)

    # Retry at the smaller step, as the held runs do
    started = clock.time()
    try:
        log = bench.run("free", free_deck(corner, rest, STEP), minutes=90)
    except bench.BenchError as error:
        if "Timestep too small" not in str(error):
            raise
        print(f"free stopped on a vanishing time step; running it again at a {RETRY_STEP * 1e12:g} ps step",
              flush=True)
        started = clock.time()
        log = bench.run("free", free_deck(corner, rest, RETRY_STEP), minutes=120)

    # Check that the ring ran free at the code in the measured periods
    vddd = corner["vddd"]
    names = ["v(xana.xring.s4p)", "v(xana.xring.s4n)", "v(xana.selp)", "v(xana.seln)", "v(hold)", "v(inj_en)"]
    names += [f"v(c{bit})" for bit in range(10)] + [f"v(gear{bit})" for bit in range(3)]
    data = measure.read_wrdata(bench.folder() / "free.txt", names, repeated_times="last")
    time = data["time"]
    edges = edge_times(LOOP_EDGES)
    inside = (time >= edges[0]) & (time <= edges[-1])
    for name in ("v(hold)", "v(inj_en)"):
        if np.any(data[name][inside] > 0.3 * vddd):
            raise bench.BenchError(f"{name} rose above the low threshold in the measured periods")
    opened = time[inside][data["v(xana.selp)"][inside] > data["v(xana.seln)"][inside]]
    if opened.size:
        raise bench.BenchError(f"SEL opened at {opened[0] * 1e9:.3f} ns in the measured periods")
    bits = [data[f"v(c{bit})"][inside] for bit in range(10)]
    if any(np.any(np.abs(bit - vddd / 2) < 0.2 * vddd) for bit in bits):
        raise bench.BenchError("a CODE bit sat between the logic thresholds in the measured periods")
    codes = sum((bit > vddd / 2).astype(int) << index for index, bit in enumerate(bits))
    gears = sum((data[f"v(gear{bit})"][inside] > vddd / 2).astype(int) << bit for bit in range(3))
    if np.any(codes != CODE):
        raise bench.BenchError(f"the code ran {codes.min()} to {codes.max()} in the measured periods, not {CODE}")

    mean, periods = frequencies(time, data["v(xana.xring.s4n)"], data["v(xana.xring.s4p)"], LOOP_EDGES)
    print(f"free: {mean / 1e9:.5f} GHz over REF edges {LOOP_EDGES[0]} to {LOOP_EDGES[1]} at code {CODE}, gears "
          f"{gears.min()} to {gears.max()}; each period " + " ".join(f"{value / 1e9:.5f}" for value in periods),
          flush=True)
    results["free"] = {"hz": mean, "cpu": cpu_minutes(log), "wall": (clock.time() - started) / 60}


def run():
    corner = bench.corner()
    results = {}
    failures = []

    def guarded(function):
        try:
            function(corner, results)
        except bench.BenchError as error:
            print(f"{function.__name__} failed: {error}", flush=True)
            failures.append(error)

    # Run the loop and the ring decks side by side
    threads = [threading.Thread(target=guarded, args=(function,)) for function in (free_run, ring_runs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise failures[0]

    # Express each frequency against the ring on REF held low under the same integration
    low = results["loop", False]["hz"]
    named = {"loop_inj_off": results["free"]["hz"], "ring_ref_running": results["loop", True]["hz"],
             "ring_ref_low": low, "ring_fit_ref_low": results["fit", False]["hz"]}
    figures = {f"{name}_ghz": hz / 1e9 for name, hz in named.items()}
    for name in ("loop_inj_off", "ring_ref_running", "ring_fit_ref_low"):
        figures[f"{name}_pct"] = (named[name] / low - 1) * 100
        figures[f"{name}_lsb"] = (named[name] / low - 1) / LSB_SHARE
    for key, result in results.items():
        label = key if isinstance(key, str) else f"ring_{key[0]}_{'ref' if key[1] else 'low'}"
        figures[f"{label}_cpu_min"] = result["cpu"]
        figures[f"{label}_wall_min"] = result["wall"]
    figures["children_cpu_min"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60
    bench.report(figures)


if __name__ == "__main__":
    bench.main(run)
