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
    assert loop.check_corrections(codes, errors, 0.0, 3e-12) == 7


def test_a_correction_of_the_wrong_sign_fails():
    errors = np.array([5, 6, -4, -5]) * 1e-12
    with pytest.raises(grevo_bench.BenchError, match="moved by -1"):
        loop.check_corrections([440, 439, 439, 438], errors, 0.0, 3e-12)
    with pytest.raises(grevo_bench.BenchError, match="moved by 1"):
        loop.check_corrections([440, 441, 441, 442], errors, 0.0, 3e-12)


def test_corrections_are_judged_from_the_offset():
    errors = np.array([2, 6, 2, 6]) * 1e-12
    assert loop.check_corrections([440, 439, 440, 439], errors, 4e-12, 1.2e-12) == 3
    with pytest.raises(grevo_bench.BenchError, match="moved by -1"):
        loop.check_corrections([440, 439, 440, 439], errors, 0.0, 1.2e-12)


def test_too_few_changes_or_a_short_list_fails():
    errors = np.array([5, 6, -4, -5]) * 1e-12
    with pytest.raises(grevo_bench.BenchError, match="changed 0 times"):
        loop.check_corrections([440] * 4, errors, 0.0, 3e-12)
    with pytest.raises(grevo_bench.BenchError, match="changed 1 times"):
        loop.check_corrections([440, 440, 440, 439], errors, 0.0, 3e-12)
    with pytest.raises(grevo_bench.BenchError):
        loop.check_corrections([440, 441], errors, 0.0, 3e-12)


def test_a_change_inside_the_dead_band_passes_either_way():
    errors = np.array([1, -1, 5]) * 1e-12
    assert loop.check_corrections([440, 439, 440], errors, 0.0, 3e-12) == 2


def test_ring_slope_from_codes_held_a_whole_period():
    # The edge after two equal codes counts for that code: edges 2 and 6 for 452, edge 4 for 453
    codes = [452, 452, 453, 453, 452, 452, 453, 453]
    errors = np.array([1, 5, 3.0, 9, 0.6, -4, 3.2, 7]) * 1e-12
    assert loop.ring_slope(codes, errors) == pytest.approx(-2.5e-12, abs=1e-16)
    swapped = [905 - code for code in codes]
    assert loop.ring_slope(swapped, errors) == pytest.approx(2.5e-12, abs=1e-16)


def test_ring_slope_needs_two_held_codes():
    with pytest.raises(grevo_bench.BenchError):
        loop.ring_slope([452, 453, 452, 453], np.array([1, -1, 1, -1]) * 1e-12)
    with pytest.raises(grevo_bench.BenchError):
        loop.ring_slope([452, 452, 452, 452], np.array([1, -1, 1, -1]) * 1e-12)
    with pytest.raises(grevo_bench.BenchError):
        loop.ring_slope([452, 452, 453, 453], np.array([1, float("nan"), 1, -1]) * 1e-12)


def test_check_slope_takes_a_factor_of_two():
    loop.check_slope(-2.4e-12)
    loop.check_slope(-1.3e-12)
    loop.check_slope(-4.7e-12)
    for slope in (-1.1e-12, -4.9e-12, 2.4e-12, 0.0, float("nan")):
        with pytest.raises(grevo_bench.BenchError):
            loop.check_slope(slope)


def test_majority_of_odd_known_decisions():
    assert loop.majority([1, 0, 1]) == 1
    assert loop.majority([0, 1, 0]) == 0
    assert loop.majority([0, 0, 1, 1, 1]) == 1
    for levels in ([1, 0], [1, -1, 0], [], [1, 2, 0]):
        with pytest.raises(grevo_bench.BenchError):
            loop.majority(levels)


def test_dither_pair_needs_adjacent_codes_slow_then_fast():
    assert loop.dither_pair({452: (0, 3e-12), 453: (1, -1e-12)}) == (452, 453)
    assert loop.dither_pair({453: (1, -1e-12), 452: (0, 3e-12)}) == (452, 453)
    assert loop.dither_pair({452: (1, -1e-12), 453: (0, 3e-12)}) is None
    assert loop.dither_pair({452: (0, 3e-12), 454: (1, -1e-12)}) is None
    assert loop.dither_pair({450: (0, 9e-12), 451: (0, 6e-12), 452: (0, 3e-12), 453: (1, -1e-12)}) == (452, 453)


def test_next_codes_start_at_the_estimate_and_follow_the_errors():
    assert loop.next_codes({}, 452.7) == [452, 453]
    # Both slow, 6 ps late at 453: about 2.5 LSB more
    assert loop.next_codes({452: (0, 8.4e-12), 453: (0, 6.0e-12)}, 452.7) == [455, 456]
    # Both fast, 4.8 ps early at 420: 2 LSB less
    assert loop.next_codes({420: (1, -4.8e-12), 421: (1, -7.2e-12)}, 420.0) == [418, 419]
    # Slow and fast apart: between them
    assert loop.next_codes({450: (0, 5e-12), 456: (1, -9e-12)}, 452.0) == [453, 454]
    assert loop.next_codes({452: (0, 5e-12), 454: (1, -1e-12)}, 452.0) == [453]
    assert loop.next_codes({1023: (0, 5e-12)}, 1023.0) == []


def test_tap_errors_pair_each_clock_edge_with_its_nearest_tap_edge():
    ring = 312.5e-12
    clock = np.array([10e-9, 20e-9, 30e-9])
    tap = np.concatenate([clock + np.array([3e-12, -7e-12, 12e-12]), clock + ring, clock - ring])
    errors = loop.tap_errors(clock, np.sort(tap), ring)
    assert errors == pytest.approx([3e-12, -7e-12, 12e-12], abs=1e-15)
    reverse = loop.tap_errors(clock[::-1], np.sort(tap), ring)
    assert reverse == pytest.approx([12e-12, -7e-12, 3e-12], abs=1e-15)


def test_tap_errors_fail_without_a_tap_edge_or_on_garbled_input():
    ring = 312.5e-12
    with pytest.raises(grevo_bench.BenchError, match="0 tap edges"):
        loop.tap_errors([10e-9, 20e-9], [10e-9 + 2e-12], ring)
    with pytest.raises(grevo_bench.BenchError):
        loop.tap_errors([10e-9], [float("nan")], ring)
    with pytest.raises(grevo_bench.BenchError):
        loop.tap_errors([], [10e-9], ring)


def test_phase_sources_put_the_ramp_at_zero_on_each_clock_edge():
    delay = 90e-12
    text = loop.phase_sources(lambda edge: 78e-12 if edge >= 4 else 0.0, 60e-9, delay)
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("v")}
    points = lambda name: np.array([[float(token[:-1]) * 1e-9 if token.endswith("n") else float(token)
                                     for token in pair] for pair in zip(*[iter(
                                         sources[name].split("pwl(")[1].rstrip(")").split())] * 2)])
    ramp = points("vramp")
    edge = loop.REF_RISE + 25e-12 + delay + 3 * loop.REF_PERIOD
    assert np.interp(edge, ramp[:, 0], ramp[:, 1]) == pytest.approx(0.0, abs=1e-3)
    assert np.interp(edge + loop.REF_PERIOD / 4, ramp[:, 0], ramp[:, 1]) == pytest.approx(8.0, abs=1e-3)
    target = points("vtarget")
    assert np.interp(edge, target[:, 0], target[:, 1]) == pytest.approx(0.0)
    assert np.interp(edge + loop.REF_PERIOD, target[:, 0], target[:, 1]) == pytest.approx(-32 * 78e-12 / 10e-9)
    pulse = points("vpulse")
    late = edge + loop.REF_PERIOD + 78e-12
    assert np.interp(late + loop.PULSE_START + 50e-12, pulse[:, 0], pulse[:, 1]) == 1.0
    assert np.interp(late, pulse[:, 0], pulse[:, 1]) == 0.0
    for name in ("vramp", "vmask", "vtarget", "vpulse", "vgrid"):
        assert np.all(np.diff(points(name)[:, 0]) > 0), name


def test_controller_is_named_in_lower_case_from_the_run_folder(tmp_path, monkeypatch):
    # ngspice lowers the case of the deck, so an upper-case folder must not reach the deck
    folder = tmp_path / "Run Folder"
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    vvp = loop.bench.ROOT / "build" / "rtl" / "grevo_cosim.vvp"
    if not vvp.exists():
        with pytest.raises(grevo_bench.BenchError, match="make rtl"):
            loop.controller_file()
        return
    assert loop.controller_file() == "grevo_cosim.vvp"
    assert (folder / "grevo_cosim.vvp").resolve() == vvp.resolve()
    assert loop.controller_file() == "grevo_cosim.vvp"
    text = loop.controller_block({"vddd": 1.2}, {"code": 452, "band": 1, "fraction": 63, "gear": 6}, ["win0", "win1"])
    assert 'sim_args=["grevo_cosim.vvp"]' in text
    assert str(tmp_path) not in text
