"""Measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from grevo_bench import BenchError  # noqa: E402
from measure import (band_overlap, crossings, deterministic_jitter_pp, duty_cycles, duty_range,  # noqa: E402
                     frequency, lock_errors, power_mw, read_wrdata, sign_changes)

CASES = Path(__file__).resolve().parent / "cases"
WRDATA = CASES / "two_clocks.txt"
PS = 1e-12
NS = 1e-9


def clock(time, period, duty, delay, edge=40 * PS):
    """A 0 to 1 trapezoid clock whose edges cross 0.5 at delay + k * period (rise) and duty later (fall)."""
    corners, levels = [time[0]], [0.0]
    for start in np.arange(delay, time[-1] + period, period):
        high = start + duty * period
        corners += [start - edge / 2, start + edge / 2, high - edge / 2, high + edge / 2]
        levels += [0.0, 1.0, 1.0, 0.0]
    return np.interp(time, corners, levels)


# read_wrdata

def test_read_wrdata_ngspice_file():
    vectors = read_wrdata(WRDATA, ["v(first)", "V(second)"])
    assert set(vectors) == {"time", "v(first)", "V(second)"}
    assert vectors["time"][0] == 0 and vectors["time"][-1] == pytest.approx(2.5 * NS)
    assert len(vectors["v(first)"]) == len(vectors["V(second)"]) == len(vectors["time"])
    first = crossings(vectors["time"], vectors["v(first)"], 0.5, "rise")
    second = crossings(vectors["time"], vectors["V(second)"], 0.5, "rise")
    assert first == pytest.approx([125 * PS, 1125 * PS, 2125 * PS], abs=1e-3 * PS)
    assert second == pytest.approx([325 * PS, 1325 * PS, 2325 * PS], abs=1e-3 * PS)


def test_read_wrdata_every_vector_in_file_order():
    vectors = read_wrdata(WRDATA, None)
    assert list(vectors) == ["time", "v(first)", "v(second)"]
    assert crossings(vectors["time"], vectors["v(second)"], 0.5, "fall") == pytest.approx([925 * PS, 1925 * PS],
                                                                                         abs=1e-3 * PS)


def garble(text, how):
    lines = text.splitlines()
    if how == "word in a row":
        lines[5] = lines[5].replace("e+00", "e+0x", 1)
    elif how == "short row":
        lines[5] = " ".join(lines[5].split()[:2])
    elif how == "time repeats":
        lines[6] = lines[5]
    elif how == "NaN":
        lines[5] = lines[5].split()[0] + "  nan  0.0"
    elif how == "no names line":
        lines = lines[1:]
    elif how == "names line only":
        lines = lines[:1]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how", ["word in a row", "short row", "time repeats", "NaN", "no names line",
                                 "names line only"])
def test_read_wrdata_garbled_file_raises(tmp_path, how):
    path = tmp_path / "garbled.txt"
    path.write_text(garble(WRDATA.read_text(), how))
    with pytest.raises(BenchError):
        read_wrdata(path, ["v(first)"])


def test_read_wrdata_keeps_the_last_of_repeated_times(tmp_path):
    lines = WRDATA.read_text().splitlines()
    whole = read_wrdata(WRDATA, ["v(first)"])
    repeat = lines[5].split()
    repeat[1] = "9.5e+00"
    lines.insert(6, " ".join(repeat))
    path = tmp_path / "repeated.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        read_wrdata(path, ["v(first)"])
    vectors = read_wrdata(path, ["v(first)"], repeated_times="last")
    assert len(vectors["time"]) == len(whole["time"])
    assert vectors["v(first)"][4] == 9.5
    np.testing.assert_array_equal(np.delete(vectors["v(first)"], 4), np.delete(whole["v(first)"], 4))


def test_read_wrdata_falling_time_fails_even_with_repeats_allowed(tmp_path):
    lines = WRDATA.read_text().splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    path = tmp_path / "falling.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        read_wrdata(path, ["v(first)"], repeated_times="last")
    with pytest.raises(BenchError):
        read_wrdata(WRDATA, ["v(first)"], repeated_times="first")


def test_read_wrdata_missing_file_or_name_raises(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["v(first)"])
    with pytest.raises(BenchError, match="no vector"):
        read_wrdata(WRDATA, ["v(first)", "v(third)"])


# crossings

def test_crossings_differential_sine():
    period = 1 / 2.8e9
    time = np.arange(0, 5 * period, 0.5 * PS)
    swing = 0.15 * np.sin(2 * np.pi * time / period)
    rise = crossings(time, 2.5 - swing, 2.5 + swing, "rise")
    fall = crossings(time, 2.5 - swing, 2.5 + swing, "fall")
    assert rise == pytest.approx(period * np.arange(0.5, 4.6, 1), abs=1e-3 * PS)
    assert fall == pytest.approx(period * np.arange(1, 4.1, 1), abs=1e-3 * PS)


def test_crossings_single_ended_threshold():
    time = np.arange(0, 4 * NS, 1.3 * PS)
    signal = 1.2 * clock(time, 1 * NS, 0.3, 0.2 * NS)
    assert crossings(time, signal, 0.6, "rise") == pytest.approx([0.2 * NS, 1.2 * NS, 2.2 * NS, 3.2 * NS])
    assert crossings(time, signal, 0.6, "fall") == pytest.approx([0.5 * NS, 1.5 * NS, 2.5 * NS, 3.5 * NS])


def test_crossings_bad_input_raises():
    time = np.linspace(0, 1 * NS, 101)
    signal = np.sin(2 * np.pi * time / (0.4 * NS))
    with pytest.raises(BenchError, match="direction"):
        crossings(time, signal, 0, "up")
    with pytest.raises(BenchError, match="points"):
        crossings(time, signal[:-1], 0, "rise")
    with pytest.raises(BenchError, match="points"):
        crossings(time, signal, signal[:50], "rise")
    with pytest.raises(BenchError, match="no rise"):
        crossings(time, signal, 2, "rise")
    garbled = signal.copy()
    garbled[40] = np.nan
    with pytest.raises(BenchError, match="NaN"):
        crossings(time, garbled, 0, "rise")


# frequency

def test_frequency_of_edges():
    edges = 3 * NS + np.arange(41) / 3.2e9 + np.tile([0.0, 2 * PS, -1 * PS, 0.0], 11)[:41]
    assert frequency(edges) == pytest.approx(3.2e9, rel=1e-12)


def test_frequency_needs_three_increasing_edges():
    with pytest.raises(BenchError, match="at least 3"):
        frequency([1 * NS, 1.4 * NS])
    with pytest.raises(BenchError, match="increasing"):
        frequency([1 * NS, 1.4 * NS, 1.2 * NS])


# lock_errors

RATIO = 4
REFERENCE = 5 * NS + 10 * NS * np.arange(6)
INJECTION = REFERENCE[1]
ERRORS = np.array([-3, 2, 5, -1, 4]) * PS


def ring_edges():
    """Free-running edges up to the first injection, then RATIO edges a reference period from each error."""
    ring_period = 10 * NS / RATIO
    before = REFERENCE[1] + ERRORS[0] - 1.1 * NS - ring_period * np.arange(5, 0, -1)
    after = [reference + error + ring_period * np.arange(RATIO) for reference, error in zip(REFERENCE[1:], ERRORS)]
    return np.concatenate([before, *after])


def test_lock_errors_signed_against_reference():
    errors = lock_errors(REFERENCE, ring_edges(), RATIO, INJECTION)
    assert errors == pytest.approx(ERRORS, abs=1e-6 * PS)


def test_lock_errors_injection_time_within_half_ring_period():
    errors = lock_errors(REFERENCE, ring_edges(), RATIO, INJECTION + 0.8 * NS)
    assert errors == pytest.approx(ERRORS, abs=1e-6 * PS)


def test_lock_errors_lost_edge_shows_whole_ring_period():
    ring = np.delete(ring_edges(), 5 + 2 * RATIO + 1)
    errors = lock_errors(REFERENCE[:-1], ring, RATIO, INJECTION)
    assert errors[:3] == pytest.approx(ERRORS[:3], abs=1e-6 * PS)
    assert errors[3] == pytest.approx(ERRORS[3] + 10 * NS / RATIO, abs=1e-6 * PS)


def test_lock_errors_bad_input_raises():
    with pytest.raises(BenchError, match="ring edges"):
        lock_errors(REFERENCE, ring_edges()[:-RATIO], RATIO, INJECTION)
    with pytest.raises(BenchError, match="no reference edge"):
        lock_errors(REFERENCE[:1], ring_edges(), RATIO, INJECTION)
    with pytest.raises(BenchError, match="ratio"):
        lock_errors(REFERENCE, ring_edges(), 2.5, INJECTION)
    with pytest.raises(BenchError, match="at least 2"):
        lock_errors(REFERENCE, [], RATIO, INJECTION)


# deterministic_jitter_pp

def test_deterministic_jitter_against_ideal_clock():
    # Check a known pattern on a clock of the stated period
    pattern = np.tile([3, -3, -3, 3], 8) * PS
    edges = 1 * 1e-6 + np.arange(32) / 3.19e9 + pattern
    assert deterministic_jitter_pp(edges, 1 / 3.19e9) == pytest.approx(6 * PS, abs=1e-6 * PS)
    assert deterministic_jitter_pp(edges - pattern, 1 / 3.19e9) < 1e-6 * PS


def test_deterministic_jitter_of_a_clock_at_the_wrong_frequency():
    # Check 32 clean edges 0.1 % slow accumulate 31 times 0.1 % of the period
    period = 1 / 3.2e9
    edges = np.arange(32) * period * 1.001
    assert deterministic_jitter_pp(edges, period) == pytest.approx(31 * 0.001 * period, rel=1e-6)


def test_deterministic_jitter_single_outlier_either_sign():
    # Check a late and an early outlier of one size give one answer
    edges = np.arange(9) / 2.4e9
    late, early = edges.copy(), edges.copy()
    late[4] += 9 * PS
    early[4] -= 9 * PS
    assert deterministic_jitter_pp(late, 1 / 2.4e9) == pytest.approx(9 * PS, rel=1e-6)
    assert deterministic_jitter_pp(early, 1 / 2.4e9) == pytest.approx(9 * PS, rel=1e-6)


def test_deterministic_jitter_needs_three_edges():
    with pytest.raises(BenchError, match="at least 3"):
        deterministic_jitter_pp([0.0, 1 * NS], 1 * NS)


def test_deterministic_jitter_needs_a_period():
    with pytest.raises(BenchError, match="period"):
        deterministic_jitter_pp([0.0, 1 * NS, 2 * NS], 0.0)


# duty_cycles and duty_range

def test_duty_cycles_single_ended_and_differential():
    time = np.arange(0, 5 * NS, 0.7 * PS)
    positive = clock(time, 1 * NS, 0.4, 0.3 * NS)
    single = duty_cycles(crossings(time, positive, 0.5, "rise"), crossings(time, positive, 0.5, "fall"))
    assert single == pytest.approx([40] * 4, abs=1e-6)
    negative = 1 - positive
    differential = duty_cycles(crossings(time, positive, negative, "rise"),
                               crossings(time, positive, negative, "fall"))
    assert differential == pytest.approx([40] * 4, abs=1e-6)


def test_duty_cycles_output_starting_high():
    rise = np.array([1.0, 2.0, 3.0]) * NS
    fall = np.array([0.55, 1.45, 2.45, 3.45]) * NS
    assert duty_cycles(rise, fall) == pytest.approx([45, 45])


def test_duty_cycles_garbled_edges_raise():
    with pytest.raises(BenchError, match="alternate"):
        duty_cycles([1 * NS, 2 * NS, 3 * NS], [1.5 * NS])
    with pytest.raises(BenchError, match="alternate"):
        duty_cycles([1 * NS, 2 * NS], [1.4 * NS, 1.6 * NS])
    with pytest.raises(BenchError, match="at least 2"):
        duty_cycles([1 * NS], [1.5 * NS])


def test_duty_range_both_orders():
    assert duty_range([[49.0, 51.2], [47.5, 50.0]]) == (47.5, 51.2)
    assert duty_range([[50.0, 47.5], [51.2, 49.0]]) == (47.5, 51.2)


def test_duty_range_missing_phase_raises():
    with pytest.raises(BenchError):
        duty_range([])
    with pytest.raises(BenchError):
        duty_range([[50.0], []])


# band_overlap

def bands(overlaps):
    """Eight bands from fastest to slowest whose adjacent overlaps are the given percentages."""
    low = 3.4e9 * 0.88 ** np.arange(8)
    high = np.concatenate([[4.0e9], low[:-1] * (1 + np.array(overlaps) / 100)])
    return list(zip(low, high))


def test_band_overlap_least_in_either_place():
    assert band_overlap(bands([4, 12, 10, 8, 11, 9, 13])) == pytest.approx(4)
    assert band_overlap(bands([12, 10, 8, 11, 9, 13, 4])) == pytest.approx(4)


def test_band_overlap_gap_is_negative():
    assert band_overlap(bands([12, 10, -2, 8, 11, 9, 13])) == pytest.approx(-2)


def test_band_overlap_bad_bands_raise():
    good = bands([12, 10, 8, 11, 9, 13, 4])
    with pytest.raises(BenchError, match="8 bands"):
        band_overlap(good[:7])
    with pytest.raises(BenchError, match="ordered"):
        band_overlap([good[0], good[2], good[1]] + good[3:])
    with pytest.raises(BenchError, match="f_low"):
        band_overlap([good[0][::-1]] + good[1:])


# sign_changes

def test_sign_changes_counts_each_direction():
    bits = [0, 0, 1, 1, 0, 1, 1, 1, 0, 0, 1]
    assert sign_changes(bits) == (3, 2)
    assert sign_changes(bits[::-1]) == (2, 3)
    assert sign_changes([1, 1, 1]) == (0, 0)


@pytest.mark.parametrize("bits", [[], [1], [0, 2, 1], [0, np.nan, 1], [[0, 1], [1, 0]]],
                         ids=["empty", "one bit", "a two", "NaN", "two rows"])
def test_sign_changes_bad_bits_raise(bits):
    with pytest.raises(BenchError):
        sign_changes(bits)


# power_mw

def supplies():
    time = np.arange(0, 10 * NS, 0.3 * NS)
    currents = {"vdda": np.full(time.shape, -10e-3), "vddd": -(2e-3 + 2e-3 * time / (10 * NS))}
    return time, currents, {"vdda": 2.5, "vddd": 1.2}


def test_power_mw_from_delivering_supplies():
    time, currents, volts = supplies()
    # Expect 25 mW from VDDA and 1.2 V x 3 mA mean from VDDD
    assert power_mw(time, currents, volts, 2.5 * NS, 7.5 * NS) == pytest.approx(28.6, rel=1e-9)
    assert power_mw(time, currents, volts, 0.05 * NS, 1.0 * NS) == pytest.approx(25 + 1.2 * 2.105, rel=1e-9)


def test_power_mw_bad_window_or_supplies_raise():
    time, currents, volts = supplies()
    with pytest.raises(BenchError, match="outside"):
        power_mw(time, currents, volts, 2 * NS, 20 * NS)
    with pytest.raises(BenchError, match="outside"):
        power_mw(time, currents, volts, 5 * NS, 5 * NS)
    with pytest.raises(BenchError, match="same supplies"):
        power_mw(time, currents, {"vdda": 2.5}, 2 * NS, 5 * NS)
    with pytest.raises(BenchError, match="points"):
        power_mw(time, {"vdda": currents["vdda"][1:], "vddd": currents["vddd"]}, volts, 2 * NS, 5 * NS)
