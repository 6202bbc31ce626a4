# Real-number model bench

import math
import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

import grevo_bench as bench

CORNERS = {"typical": 0, "slow": 1, "fast": 2}
RATIO = 32
RIPPLE_MV = 20.0
RIPPLE_MHZ = 10.0
WINDOW_START_US = 15.0
WINDOW_US = 2.0
# The final gear steps the integrator by 1/64 LSB, and the DAC takes the code while REF is low
FINAL_STEP_LSB = 1.0 / 64
LATCH_SHARE = 0.5
RUN_MINUTES = 4
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SOURCES = ["model/grevo_model_parameters.sv", "model/grevo_dac_model.sv", "model/grevo_ring_model.sv",
           "model/grevo_detector_model.sv", "model/grevo_divider_model.sv", "model/grevo_analog_model.sv"]


# Log of a model run

def parse_run(text):
    """Parameters, lock time, measured periods and ring edges of a model_bench log.

    Any assertion error in the models or the controller, or a run that stopped before its
    window, raises.
    """
    errors = [line for line in text.splitlines() if line.startswith("ERROR")]
    if errors:
        raise bench.BenchError(f"{len(errors)} assertion errors, first: {errors[0]}")
    if "model_bench: done" not in text:
        stopped = [line for line in text.splitlines() if line.startswith("model_bench: ")]
        raise bench.BenchError(f"the model run stopped early: {stopped[-1] if stopped else 'no output'}")
    parameters = {name: float(value) for name, value in
                  re.findall(rf"^parameter (\w+) = ({NUMBER})$", text, re.M)}
    for name in ("alpha", "tau_step_ns", "offset_ps", "dac_offset", "ref_period_ns"):
        if name not in parameters:
            raise bench.BenchError(f"the model run printed no parameter {name}")
    lock = re.findall(rf"^lock_time_us = ({NUMBER})$", text, re.M)
    periods = []
    for line in re.findall(r"^period .*$", text, re.M):
        found = re.match(rf"period ({NUMBER}) error ({NUMBER}) early ([01]) win ([01]{{2}}) code (\d+) "
                         rf"fraction (\d+) gear (\d) lock ([01])$", line)
        if not found:
            raise bench.BenchError(f"garbled period line: {line}")
        periods.append({"time_ns": float(found.group(1)), "error_ps": float(found.group(2)),
                        "early": int(found.group(3)), "win": found.group(4),
                        "code": int(found.group(5)) + int(found.group(6)) / 64, "gear": int(found.group(7)),
                        "lock": int(found.group(8))})
    edges = np.array([[float(value) for value in pair]
                      for pair in re.findall(rf"^edge ({NUMBER}) shift ({NUMBER})$", text, re.M)])
    if len(periods) < 2 or edges.size == 0:
        raise bench.BenchError("the model run measured no periods or no ring edges")
    return {"parameters": parameters, "lock_time_us": float(lock[0]) if lock else None, "periods": periods,
            "edges_ns": edges[:, 0], "shifts_ps": edges[:, 1]}


# Figures

def edges_by_period(edges_ns, period_starts_ns, ratio):
    """Ring edges of each whole reference period, as an array of shape (periods, ratio).

    A period runs from a quarter ring period before its REF edge to a quarter ring period
    before the next, so the injected edge, which falls on the REF edge, opens its period.
    """
    starts = np.asarray(period_starts_ns, dtype=float)
    edges = np.sort(np.asarray(edges_ns, dtype=float))
    if starts.size < 2:
        raise bench.BenchError("fewer than two reference edges")
    guard = np.median(np.diff(starts)) / ratio / 4
    rows = []
    for start, stop in zip(starts[:-1] - guard, starts[1:] - guard):
        inside = edges[(edges >= start) & (edges < stop)]
        if inside.size != ratio:
            raise bench.BenchError(f"{inside.size} ring edges in the reference period at {start + guard:.3f} ns, "
                                   f"not {ratio}")
        rows.append(inside)
    return np.array(rows)


def added_jitter_pp_ps(shifts_ps):
    """Peak-to-peak shift of the ring edges by the supply, each against the same ring on a
    still rail from the last injected edge, in ps."""
    shifts = np.asarray(shifts_ps, dtype=float)
    if shifts.size < 2 or not np.all(np.isfinite(shifts)):
        raise bench.BenchError("fewer than two finite edge shifts")
    return float(shifts.max() - shifts.min())


def detector_rms_ps(errors_ps, offset_ps):
    """Rms of the replaced edge's error about the detector's threshold, in ps."""
    errors = np.asarray(errors_ps, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise bench.BenchError("no finite detector errors")
    return float(np.sqrt(np.mean((errors - offset_ps) ** 2)))


def edge_slope_ps(alpha, dac_offset, code, period_ns):
    """Shift of the replaced edge for one LSB of code, in ps.

    With f proportional to (dac_offset + code)^alpha, one LSB changes the period of N ring
    cycles, which spans one reference period, by alpha / (dac_offset + code) of it.
    """
    return period_ns * 1e3 * alpha / (dac_offset + code)


def code_weights(tau_ns, period_ns, latch_share, count=64):
    """Share of a code step that the replaced edge sees 1, 2, ... periods after the controller
    updates the code: the DAC takes it latch_share into the period, the frequency then
    follows with the replica's time constant, and each edge integrates one period."""
    if tau_ns <= 0 or period_ns <= 0 or not 0 <= latch_share < 1:
        raise bench.BenchError("the time constant, period and latch share must be positive and in range")
    seen = []
    for index in range(1, count + 1):
        start, stop = (index - 1) * period_ns, index * period_ns
        origin = latch_share * period_ns
        low = max(start, origin)
        # Integral of 1 - exp(-(t - origin) / tau) from low to stop
        area = (stop - low) - tau_ns * (math.exp(-(low - origin) / tau_ns) - math.exp(-(stop - origin) / tau_ns))
        seen.append(area / period_ns)
    return np.diff(np.concatenate([[0.0], seen]))


def tracking_bandwidth_mhz(sigma_ps, slope_ps, step_lsb, tau_ns, period_ns, latch_share=LATCH_SHARE):
    """-3 dB bandwidth of the frequency-tracking loop, linearised at an rms error sigma.

    The bang-bang detector's gain at a Gaussian error of rms sigma is sqrt(2/pi)/sigma. The
    integrator takes the decision of one edge on the next and moves the code by step_lsb, and
    the edges see the change through code_weights.
    """
    if not all(np.isfinite([sigma_ps, slope_ps, step_lsb, tau_ns, period_ns])) or min(sigma_ps, slope_ps, step_lsb) <= 0:
        raise bench.BenchError("the loop's parameters must be finite and positive")
    gain = math.sqrt(2 / math.pi) / sigma_ps * slope_ps * step_lsb
    weights = code_weights(tau_ns, period_ns, latch_share)
    reference_hz = 1e9 / period_ns
    frequencies = np.linspace(reference_hz / 2e5, reference_hz / 2, 200000)
    z = np.exp(1j * 2 * np.pi * frequencies / reference_hz)
    plant = sum(weight * z ** -(index + 1) for index, weight in enumerate(weights))
    loop = gain * z ** -1 / (1 - z ** -1) * plant
    closed = np.abs(loop / (1 + loop))
    below = np.flatnonzero(closed < 1 / math.sqrt(2))
    if below.size == 0 or below[0] == 0:
        raise bench.BenchError("the closed loop has no -3 dB point below half the reference")
    index = below[0]
    # Interpolate the crossing between the two grid points around it
    low, high = closed[index - 1], closed[index]
    share = (low - 1 / math.sqrt(2)) / (low - high)
    return float((frequencies[index - 1] + share * (frequencies[index] - frequencies[index - 1])) / 1e6)


def early_highs_per_window(early, window=32):
    """Fewest and most EARLY-high decisions in any run of `window` periods."""
    early = np.asarray(early)
    if early.size < window or not np.all((early == 0) | (early == 1)):
        raise bench.BenchError(f"fewer than {window} periods of EARLY, or a level other than 0 and 1")
    sums = np.convolve(early.astype(int), np.ones(window, dtype=int), mode="valid")
    return int(sums.min()), int(sums.max())


# Bench

def compile_bench(corner_index, folder):
    """model_bench with the controller at the corner's parameters."""
    output = folder / "model_bench.vvp"
    command = ["iverilog", "-g2012", "-Wno-timescale", "-I", str(bench.ROOT / "tests"), f"-Pmodel_bench.CORNER={corner_index}", "-o", str(output),
               "-s", "model_bench"] + [str(bench.ROOT / path) for path in SOURCES + ["model/model_bench.sv"]] + \
              sorted(str(path) for path in (bench.ROOT / "rtl").glob("*.sv"))
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise bench.BenchError(f"iverilog failed: {(result.stderr or result.stdout).strip()[:400]}")
    return output


def simulate(vvp, folder, name, arguments):
    """One model run, its log kept in the bench folder."""
    print(f"running {name}", flush=True)
    started = clock.time()
    try:
        result = subprocess.run(["vvp", "-n", str(vvp)] + arguments, capture_output=True, text=True,
                                check=False, timeout=RUN_MINUTES * 60, cwd=folder)
    except subprocess.TimeoutExpired as error:
        raise bench.BenchError(f"{name} ran past {RUN_MINUTES} minutes") from error
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise bench.BenchError(f"{name}: vvp exited with {result.returncode}")
    for line in result.stdout.splitlines():
        if line.startswith(("model_bench:", "lock_time_us", "ERROR")):
            print(f"{name}: {line}", flush=True)
    print(f"{name} took {clock.time() - started:.1f} s", flush=True)
    return parse_run(result.stdout)


def run():
    corner = bench.corner()
    if corner["name"] not in CORNERS:
        raise bench.BenchError(f"no model parameters for the corner {corner['name']}")
    folder = bench.folder()
    vvp = compile_bench(CORNERS[corner["name"]], folder)
    window = [f"+window_start_us={WINDOW_START_US}", f"+window_us={WINDOW_US}"]
    clean = simulate(vvp, folder, "clean", window)
    ripple = simulate(vvp, folder, "ripple", window + [f"+ripple_mv={RIPPLE_MV}", f"+ripple_mhz={RIPPLE_MHZ}"])

    # Settled loop without ripple
    parameters = clean["parameters"]
    periods = clean["periods"]
    starts = [period["time_ns"] for period in periods]
    if [period["time_ns"] for period in ripple["periods"]] != starts:
        raise bench.BenchError("the two runs measured different reference periods")
    inside = [period for period in periods if period["win"] == "11"]
    if len(inside) != len(periods):
        raise bench.BenchError(f"WIN left the window in {len(periods) - len(inside)} settled periods")
    sigma = detector_rms_ps([period["error_ps"] for period in periods], parameters["offset_ps"])
    code = float(np.mean([period["code"] for period in periods]))
    slope = edge_slope_ps(parameters["alpha"], parameters["dac_offset"], code, parameters["ref_period_ns"])
    bandwidth = tracking_bandwidth_mhz(sigma, slope, FINAL_STEP_LSB, parameters["tau_step_ns"],
                                       parameters["ref_period_ns"])
    fewest, most = early_highs_per_window([period["early"] for period in periods])
    print(f"settled at code {code:.2f}, rms error {sigma:.3f} ps about the threshold, {slope:.3f} ps a code, "
          f"EARLY high in {fewest} to {most} of any 32 periods", flush=True)

    # N ring edges in every period of both runs, and the ripple's shift of each edge
    for found in (clean, ripple):
        edges_by_period(found["edges_ns"], starts, RATIO)
    jitter = added_jitter_pp_ps(ripple["shifts_ps"])
    print(f"supply shift of the edges {ripple['shifts_ps'].min():+.3f} to {ripple['shifts_ps'].max():+.3f} ps "
          f"with ripple, {np.ptp(clean['shifts_ps']):.3f} ps pp without", flush=True)
    figures = {"ripple_dj_pp_ps": jitter, "track_bw_mhz": bandwidth, "detector_rms_ps": sigma,
               "early_high_min": fewest, "early_high_max": most}
    if clean["lock_time_us"] is not None:
        figures = {"lock_time_us": clean["lock_time_us"], **figures}
    # A LOCK that never rose leaves lock_time_us unprinted, so its row fails as not measured
    # while the settled figures, which do not rest on LOCK, are still judged.
    if clean["lock_time_us"] is None:
        print(f"lock_time_us not measured: LOCK did not rise within {WINDOW_START_US:g} us of EN, while the loop "
              f"tracked in the final gear with EARLY high in {fewest} to {most} of any 32 periods", flush=True)
    bench.report(figures)


if __name__ == "__main__":
    bench.main(run)
