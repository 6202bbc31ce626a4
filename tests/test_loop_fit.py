# Fit of the behavioural ring and the checks of the transistor run, on known answers

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import grevo_bench
import loop

TARGET = loop.TARGET_HZ


def bands_for(lock_codes):
    """Band frequencies at mid code for rings proportional to the DAC current, given each
    band's lock code."""
    return [TARGET * (loop.DAC_OFFSET + loop.MID_CODE) / (loop.DAC_OFFSET + code) for code in lock_codes]


def test_lock_estimate_known_answer():
    band, code = loop.lock_estimate(bands_for([1500, 1200, 900, 600, 450, 300, -100, -400]))
    assert band == 4
    assert code == pytest.approx(450, abs=1e-6)


def test_lock_estimate_picks_the_band_nearest_mid_code_in_either_order():
    assert loop.lock_estimate(bands_for([1500, 1200, 900, 530, 380, 300, -100, -400]))[0] == 3
    assert loop.lock_estimate(bands_for([1500, 1200, 900, 380, 530, 300, -100, -400]))[0] == 4


def test_lock_estimate_rejects_an_unreachable_target_and_garbled_input():
    with pytest.raises(grevo_bench.BenchError):
        loop.lock_estimate(bands_for([2000, 1900, 1800, 1700, 1600, 1500, 1400, 1300]))
    with pytest.raises(grevo_bench.BenchError):
        loop.lock_estimate(bands_for([1500] * 7))
    with pytest.raises(grevo_bench.BenchError):
        loop.lock_estimate(bands_for([1500] * 7) + [float("nan")])


def test_refine_interpolates_and_extrapolates_one_spacing():
    # 0.0225 % a code around code 440
    line = lambda code: TARGET * (1 + 2.25e-4 * (code - 440))
    assert loop.refine([(416, line(416)), (464, line(464))]) == pytest.approx(440, abs=1e-6)
    assert loop.refine([(464, line(464)), (416, line(416))]) == pytest.approx(440, abs=1e-6)
    assert loop.refine([(380, line(380)), (428, line(428))]) == pytest.approx(440, abs=1e-6)
    with pytest.raises(grevo_bench.BenchError):
        loop.refine([(300, line(300)), (348, line(348))])


def test_refine_rejects_a_falling_fit_and_missing_points():
    with pytest.raises(grevo_bench.BenchError):
        loop.refine([(416, TARGET * 1.01), (464, TARGET * 0.99)])
    with pytest.raises(grevo_bench.BenchError):
        loop.refine([(416, TARGET)])
    with pytest.raises(grevo_bench.BenchError):
        loop.refine([(416, float("nan")), (464, TARGET)])


def test_tuning_gives_each_band_its_rate():
    table = {(band, 512): (2.4e9 + 0.1e9 * band, 3.6e-3) for band in range(loop.BANDS)}
    table[1, 430] = (3.1e9, 3.5e-3)
    text = loop.tuning(table, 0.2e9)
    assert text.count("pwl(") == 1
    assert "BBAND1 band1 VSS v=v(bit0)*(1-v(bit1))*(1-v(bit2))*pwl(v(ISENSE), 3.500000e-03,15.500000, " \
           "3.600000e-03,12.500000)" in text
    assert "BBAND6 band6 VSS v=(1-v(bit0))*v(bit1)*v(bit2)*v(ISENSE)*4.166667e+03" in text
    with pytest.raises(grevo_bench.BenchError):
        loop.tuning({key: value for key, value in table.items() if key[0] != 5}, 0.2e9)


def test_read_last_point(tmp_path):
    path = tmp_path / "bias.raw"
    path.write_text("Title: bias\nPlotname: t\nFlags: real\nNo. Variables: 3\nNo. Points: 2\n"
                    "Variables:\n\t0\ttime\ttime\n\t1\tv(xdac.pgate)\tvoltage\n\t2\tv(n.xdac.xpa#di)\tvoltage\n"
                    "Values:\n 0\t0.0\n\t1.0\n\t2.0\n 1\t1e-9\n\t1.8\n\t2.1\n")
    assert loop.read_last_point(path) == {"xdac.pgate": 1.8}
    path.write_text(path.read_text().replace("\t2.1\n", ""))
    with pytest.raises(grevo_bench.BenchError):
        loop.read_last_point(path)
    with pytest.raises(grevo_bench.BenchError):
        loop.read_last_point(tmp_path / "missing.raw")


def test_initial_conditions_map_the_bias_into_the_top():
    state = {"xdac.pgate": 1.8, "xbias.da": 1.1, "vtail": 1.08, "isense": 3.6e-3}
    lines = loop.initial_conditions(state, "xana.").splitlines()
    assert lines == [".ic v(xana.xring.vtail)=1.08", ".ic v(xana.xring.xbias.da)=1.1", ".ic v(xana.xdac.pgate)=1.8"]
    with pytest.raises(grevo_bench.BenchError):
        loop.initial_conditions({"xdac.pgate": 1.8}, "xana.")


def test_corrections_opposing_the_error_pass():
    errors = np.array([5, 6, -4, -5, 7, -6, 5, 4]) * 1e-12
    codes = [440, 441, 442, 441, 440, 441, 440, 441]
    assert loop.check_corrections(codes, errors, 3e-12) == 7


def test_a_correction_of_the_wrong_sign_fails():
    errors = np.array([5, 6, -4, -5]) * 1e-12
    with pytest.raises(grevo_bench.BenchError, match="moved by -1"):
        loop.check_corrections([440, 439, 439, 438], errors, 3e-12)
    with pytest.raises(grevo_bench.BenchError, match="moved by 1"):
        loop.check_corrections([440, 440, 440, 441], errors, 3e-12)


def test_a_code_that_never_moves_or_a_short_list_fails():
    errors = np.array([5, 6, -4, -5]) * 1e-12
    with pytest.raises(grevo_bench.BenchError, match="did not change"):
        loop.check_corrections([440] * 4, errors, 3e-12)
    with pytest.raises(grevo_bench.BenchError):
        loop.check_corrections([440, 441], errors, 3e-12)


def test_a_change_inside_the_dead_zone_passes_either_way():
    errors = np.array([1, -1, 5]) * 1e-12
    assert loop.check_corrections([440, 439, 440], errors, 3e-12) == 2


def test_zero_error_code_known_answer_in_either_order():
    assert loop.zero_error_code([(452, 9.6e-12), (460, -8.0e-12)]) == pytest.approx(452 + 8 * 9.6 / 17.6)
    assert loop.zero_error_code([(460, -8.0e-12), (452, 9.6e-12)]) == pytest.approx(452 + 8 * 9.6 / 17.6)
    assert loop.zero_error_code([(452, 20e-12), (460, 10e-12)]) == pytest.approx(468)


def test_zero_error_code_rejects_a_rising_error_or_a_far_crossing():
    with pytest.raises(grevo_bench.BenchError):
        loop.zero_error_code([(452, -5e-12), (460, 5e-12)])
    with pytest.raises(grevo_bench.BenchError):
        loop.zero_error_code([(452, 30e-12), (460, 25e-12)])
    with pytest.raises(grevo_bench.BenchError):
        loop.zero_error_code([(452, float("nan")), (460, 5e-12)])


def test_scale_band_moves_the_lock_code():
    line = lambda code: TARGET * (1 + 2.25e-4 * (code - 440))
    table = {(1, 416): (line(416), 3.5e-3), (1, 464): (line(464), 3.6e-3), (2, 512): (2.9e9, 3.6e-3)}
    scaled = loop.scale_band(table, 1, 440, 444)
    assert loop.refine([(code, hz) for (band, code), (hz, _) in scaled.items() if band == 1]) == \
        pytest.approx(444, abs=0.01)
    assert scaled[2, 512] == table[2, 512]
    assert scaled[1, 416][1] == 3.5e-3
    with pytest.raises(grevo_bench.BenchError):
        loop.scale_band(table, 1, 440, 500)


def test_fitted_lock_target_moves_by_the_loops_difference():
    # A behavioural loop that locks 23.4 LSB above the transistor loop needs a fit 23.4 LSB faster
    assert loop.fitted_lock_target(452.03, 452.58, 475.98) == pytest.approx(428.63, abs=1e-9)
    # and one that locks below it a slower fit
    assert loop.fitted_lock_target(452.03, 452.58, 440.58) == pytest.approx(464.03, abs=1e-9)
    # equal loops keep the fit where it is
    assert loop.fitted_lock_target(452.03, 452.58, 452.58) == pytest.approx(452.03, abs=1e-9)
