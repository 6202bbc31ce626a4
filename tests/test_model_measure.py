# Figures of the model bench and the model's parameter fit, on known answers

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import fit_parameters
import grevo_bench
import model

PERIOD_NS = 10.0


def grid(periods, ratio, jitter=None):
    """Ring edges of `periods` reference periods, ratio a period, plus an optional shift (ns)."""
    starts = np.arange(periods + 1) * PERIOD_NS
    edges = (starts[:-1, None] + np.arange(ratio)[None, :] * PERIOD_NS / ratio).ravel()
    if jitter is not None:
        edges = edges + jitter(edges)
    return edges, starts


# Added jitter

def test_added_jitter_is_the_peak_to_peak_shift():
    shifts = 0.4 * np.sin(np.linspace(0, 6 * math.pi, 640))
    assert model.added_jitter_pp_ps(shifts) == pytest.approx(0.8, rel=1e-3)
    assert model.added_jitter_pp_ps(-shifts) == pytest.approx(0.8, rel=1e-3)


def test_added_jitter_in_both_orders():
    assert model.added_jitter_pp_ps([0.1, -0.3, 0.5]) == pytest.approx(0.8)
    assert model.added_jitter_pp_ps([0.5, -0.3, 0.1]) == pytest.approx(0.8)


def test_added_jitter_rejects_missing_or_garbled_shifts():
    for shifts in ([], [0.2], [0.1, float("nan")]):
        with pytest.raises(grevo_bench.BenchError):
            model.added_jitter_pp_ps(shifts)


def test_edges_by_period_counts_each_period():
    edges, starts = grid(4, 32, lambda t: 1e-3 * np.sin(t))
    assert model.edges_by_period(edges, starts, 32).shape == (4, 32)
    with pytest.raises(grevo_bench.BenchError):
        model.edges_by_period(np.delete(edges, 40), starts, 32)
    with pytest.raises(grevo_bench.BenchError):
        model.edges_by_period(edges, starts[:1], 32)


def test_an_early_injected_edge_stays_in_its_period():
    # The replaced edge 3 ps ahead of its REF edge still opens that period
    edges, starts = grid(3, 32)
    edges[32] -= 0.003
    rows = model.edges_by_period(edges, starts, 32)
    assert rows[1][0] == pytest.approx(PERIOD_NS - 0.003)


# Detector error and the linearised loop

def test_detector_rms_about_the_threshold():
    assert model.detector_rms_ps([-2.0, -4.0, -2.0, -4.0], -3.0) == pytest.approx(1.0)
    # A swapped offset sign moves the centre and must show
    assert model.detector_rms_ps([-2.0, -4.0, -2.0, -4.0], 3.0) == pytest.approx(math.sqrt(37))
    with pytest.raises(grevo_bench.BenchError):
        model.detector_rms_ps([], 0.0)
    with pytest.raises(grevo_bench.BenchError):
        model.detector_rms_ps([1.0, float("inf")], 0.0)


def test_edge_slope_known_answer():
    # f proportional to (4092 + code): one LSB at code 508 moves a 10 ns period by 10 ns / 4600
    assert model.edge_slope_ps(1.0, 4092, 508, PERIOD_NS) == pytest.approx(1e4 / 4600)
    assert model.edge_slope_ps(0.5, 4092, 508, PERIOD_NS) == pytest.approx(0.5e4 / 4600)


def test_code_weights_sum_to_one_and_follow_the_latch():
    weights = model.code_weights(2.63, PERIOD_NS, 0.5)
    assert weights.sum() == pytest.approx(1.0, abs=1e-9)
    # A fast pole sees half the step in the first period, since the DAC latches mid-period
    fast = model.code_weights(1e-4, PERIOD_NS, 0.5)
    assert fast[0] == pytest.approx(0.5, abs=1e-3)
    assert fast[1] == pytest.approx(0.5, abs=1e-3)
    slow = model.code_weights(2.63, PERIOD_NS, 0.5)
    assert slow[0] == pytest.approx(0.5 - 0.263 * (1 - math.exp(-5 / 2.63)), rel=1e-6)
    with pytest.raises(grevo_bench.BenchError):
        model.code_weights(0.0, PERIOD_NS, 0.5)


def test_tracking_bandwidth_small_gain_known_answer():
    # With a fast pole and the DAC at the edge, a small loop gain K gives K f_ref / 2 pi
    sigma, slope, step = 1.0, 2.0, 1.0 / 640
    gain = math.sqrt(2 / math.pi) / sigma * slope * step
    found = model.tracking_bandwidth_mhz(sigma, slope, step, 1e-4, PERIOD_NS, latch_share=0.0)
    assert found == pytest.approx(gain * 100 / (2 * math.pi), rel=0.01)


def test_tracking_bandwidth_scales_with_the_error():
    wide = model.tracking_bandwidth_mhz(2.0, 2.0, 1.0 / 64, 2.63, PERIOD_NS)
    narrow = model.tracking_bandwidth_mhz(1.0, 2.0, 1.0 / 64, 2.63, PERIOD_NS)
    assert narrow / wide == pytest.approx(2.0, rel=0.05)


def test_tracking_bandwidth_rejects_garbled_input():
    for arguments in ((0.0, 2.0, 1 / 64, 2.6, PERIOD_NS), (1.0, float("nan"), 1 / 64, 2.6, PERIOD_NS),
                      (1.0, -2.0, 1 / 64, 2.6, PERIOD_NS)):
        with pytest.raises(grevo_bench.BenchError):
            model.tracking_bandwidth_mhz(*arguments)


def test_early_highs_take_the_fewest_and_most_in_any_window():
    early = [0, 1] * 20 + [0] * 40
    assert model.early_highs_per_window(early) == (0, 16)
    assert model.early_highs_per_window(early[::-1]) == (0, 16)
    assert model.early_highs_per_window([1] * 40 + [0, 0, 0, 1] * 10) == (8, 32)
    assert model.early_highs_per_window([0, 0, 0, 1] * 10 + [1] * 40) == (8, 32)


def test_early_highs_reject_short_or_garbled_input():
    with pytest.raises(grevo_bench.BenchError):
        model.early_highs_per_window([0, 1] * 15)
    with pytest.raises(grevo_bench.BenchError):
        model.early_highs_per_window([0, 1] * 20 + [2])


# Log of a model run

LOG = """model_bench: corner 0, ripple 0.0 mV at 10.0 MHz
parameter alpha = 0.950000
parameter tau_step_ns = 2.600000
parameter kvdd_per_v = 0.002000
parameter offset_ps = -2.870000
parameter dac_offset = 4092.0
parameter ref_period_ns = 10.0000
lock_time_us = 2.1000
period 15000.000000 error -2.0000 early 0 win 11 code 453 fraction 63 gear 6 lock 1
edge 15000.000000 shift 0.00000
edge 15000.312500 shift 0.01000
period 15010.000000 error -4.1000 early 1 win 11 code 454 fraction 1 gear 6 lock 1
model_bench: done, LOCK 1, LOL 0, 0 metastable decisions
"""


def test_parse_run_reads_the_figures():
    found = model.parse_run(LOG)
    assert found["lock_time_us"] == pytest.approx(2.1)
    assert found["parameters"]["offset_ps"] == pytest.approx(-2.87)
    assert found["periods"][0]["code"] == pytest.approx(453 + 63 / 64)
    assert found["periods"][1]["early"] == 1
    assert list(found["shifts_ps"]) == [0.0, 0.01]


def test_parse_run_fails_on_assertions_garbling_or_an_early_stop():
    with pytest.raises(grevo_bench.BenchError):
        model.parse_run("ERROR: model/grevo_ring_model.sv:96: unknown ring output\n" + LOG)
    with pytest.raises(grevo_bench.BenchError):
        model.parse_run(LOG.replace("model_bench: done", "model_bench: not tracking"))
    with pytest.raises(grevo_bench.BenchError):
        model.parse_run(LOG.replace("early 1 win 11", "early 1 win 1x"))
    with pytest.raises(grevo_bench.BenchError):
        model.parse_run(LOG.replace("parameter alpha = 0.950000\n", ""))
    assert model.parse_run(LOG.replace("lock_time_us = 2.1000\n", ""))["lock_time_us"] is None


# Parameter fit from the settle log

SETTLE = "\n".join([f"band {band} at code 512: {value:.4f} GHz, tail current 3.666 mA"
                    for band, value in enumerate([3.5604, 3.2404, 2.9533, 2.7127, 2.5338, 2.3388, 2.1668, 2.0303])])


def test_ring_fit_takes_the_exponent_from_the_refined_codes():
    # Points on f = 3.2404 ((4092 + code) / 4604)^0.9 of band 1
    low, high = (3.2404 * ((4092 + code) / 4604) ** 0.9 for code in (431, 479))
    text = SETTLE + (f"\nlock estimate band 1, code 454.6 from mid code, 452.03 refined "
                     f"(code 431 {low:.6f} GHz, code 479 {high:.6f} GHz)")
    fit = fit_parameters.ring_fit(text, 4092)
    assert fit["alpha"] == pytest.approx(0.9, rel=1e-3)
    assert fit["band_ghz"][1] == pytest.approx(3.2404, rel=1e-4)
    assert fit["band_ghz"][0] == pytest.approx(3.5604)
    assert fit["tail_ma"] == pytest.approx(3.666)
    # The same points given high code first
    swapped = SETTLE + (f"\nlock estimate band 1, code 454.6 from mid code, 452.03 refined "
                        f"(code 479 {high:.6f} GHz, code 431 {low:.6f} GHz)")
    assert fit_parameters.ring_fit(swapped, 4092)["alpha"] == pytest.approx(0.9, rel=1e-3)


def test_ring_fit_without_refined_codes_is_proportional():
    fit = fit_parameters.ring_fit(SETTLE, 4092)
    assert fit["alpha"] == 1.0
    assert fit["refined_band"] is None


def test_ring_fit_rejects_a_missing_band_or_falling_points():
    with pytest.raises(fit_parameters.FitError):
        fit_parameters.ring_fit("\n".join(SETTLE.splitlines()[:7]), 4092)
    text = SETTLE + ("\nlock estimate band 1, code 454.6 from mid code, 452.03 refined "
                     "(code 431 3.2200 GHz, code 479 3.1800 GHz)")
    with pytest.raises(fit_parameters.FitError):
        fit_parameters.ring_fit(text, 4092)


def test_detector_offset_takes_the_largest_magnitude_with_its_sign(tmp_path):
    for name, value in (("typical_sample_1", "+1.20"), ("typical_sample_2", "-2.87"), ("typical_sample_3", "+2.10")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "command.log").write_text(f"EARLY flips with the ring edge {value} ps from the reference edge\n")
    assert fit_parameters.detector_offset(tmp_path)[:2] == (-2.87, "typical_sample_2")
    (tmp_path / "typical_sample_4").mkdir()
    (tmp_path / "typical_sample_4" / "command.log").write_text("EARLY flips with the ring edge +3.10 ps\n")
    assert fit_parameters.detector_offset(tmp_path)[0] == 3.10


def test_detector_offset_fails_without_samples(tmp_path):
    with pytest.raises(fit_parameters.FitError):
        fit_parameters.detector_offset(tmp_path)


def test_corner_figures_reject_a_garbled_value(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nf6_code_step_tau,typical,2.6,ns,schematic\n")
    assert fit_parameters.corner_figures(path, ["f6_code_step_tau"]) == {("f6_code_step_tau", "typical"): 2.6}
    path.write_text("row,where,value,unit,netlist\nf6_code_step_tau,typical,,ns,schematic\n")
    with pytest.raises(fit_parameters.FitError):
        fit_parameters.corner_figures(path, ["f6_code_step_tau"])
