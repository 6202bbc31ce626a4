# Retimer bench measurements on synthetic waveforms

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import retimer
from grevo_bench import BenchError

PS = 1e-12
NS = 1e-9
PERIOD = 312.5 * PS


def square(time, period, first_rise, high=1.0, low=-1.0):
    """A 50% clock that rises at first_rise + k * period, with linear 20 ps edges."""
    phase = np.mod(time - first_rise + 10 * PS, period)
    ramp = np.clip(phase / (20 * PS), 0, 1) - np.clip((phase - period / 2) / (20 * PS), 0, 1)
    return low + (high - low) * ramp


def write_waves(path, names, columns):
    header = " ".join(["time"] + [f"v({name})" for name in names])
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns))
    path.write_text(header + "\n" + rows + "\n")


# Waveform reading

def test_read_waves_names_without_v(tmp_path):
    print("reading a two-vector wrdata file")
    time = np.linspace(0, 1 * NS, 11)
    write_waves(tmp_path / "w.txt", ["xsel.tcp", "rp"], [time, time * 1e9, -time * 1e9])
    waves = retimer.read_waves(tmp_path / "w.txt")
    assert set(waves) == {"time", "xsel.tcp", "rp"}
    assert waves["rp"][-1] == pytest.approx(-1.0)


@pytest.mark.parametrize("how", ["nan", "short row", "word", "missing"])
def test_read_waves_garbled_fails(tmp_path, how):
    print(f"reading a wrdata file with a {how} defect")
    time = np.linspace(0, 1 * NS, 11)
    path = tmp_path / "w.txt"
    write_waves(path, ["a", "b"], [time, time, time])
    lines = path.read_text().splitlines()
    if how == "nan":
        lines[4] = lines[4].split()[0] + " nan 0.0"
    elif how == "short row":
        lines[4] = " ".join(lines[4].split()[:2])
    elif how == "word":
        lines[4] = lines[4].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    if how == "missing":
        path.unlink()
    with pytest.raises(BenchError):
        retimer.read_waves(path)


def test_edges_known_times_and_nan():
    print("crossings of a clock with known edges")
    time = np.arange(0, 3 * NS, 1 * PS)
    clock = square(time, PERIOD, 100 * PS)
    rises = retimer.edges(time, clock)
    falls = retimer.edges(time, clock, rising=False)
    assert rises[:3] == pytest.approx([100 * PS, 412.5 * PS, 725 * PS], abs=0.01 * PS)
    assert falls[0] == pytest.approx(256.25 * PS, abs=0.01 * PS)
    clock[500] = np.nan
    with pytest.raises(BenchError):
        retimer.edges(time, clock)


# Band, code and edge placement

def test_slot_frequency_known_and_drifting():
    print("slot frequency of a steady and of a drifting ring")
    steady = 20 * NS + np.arange(30) * PERIOD
    frequency, drift = retimer.slot_frequency(steady, 19 * NS, 30 * NS)
    assert frequency == pytest.approx(3.2e9) and drift == pytest.approx(0, abs=1e-9)
    drifting = 20 * NS + np.cumsum(PERIOD * (1 + 0.002 * np.arange(30)))
    with pytest.raises(BenchError):
        retimer.slot_frequency(drifting, 19 * NS, 40 * NS)
    with pytest.raises(BenchError):
        retimer.slot_frequency(steady[:4], 19 * NS, 30 * NS)


def test_setting_known_answer_and_rail():
    print("band and code for 3.2 and 2.4 GHz")
    frequencies = [3.5e9, 3.3e9, 3.0e9, 2.75e9, 2.5e9, 2.3e9, 2.15e9, 2.0e9]
    band, code = retimer.setting(frequencies, 3.2e9)
    assert band == 1 and code == round(4604 * 3.2 / 3.3 - 4092)
    assert retimer.setting([2.8e9] * 8, 3.2e9) == (0, 1023)
    with pytest.raises(BenchError):
        retimer.setting([3.0e9, float("nan")] + [2.5e9] * 6, 3.2e9)


def test_steady_delay_leaves_out_the_release_edge():
    print("REF delay from the burst, not from the release edge")
    arrivals = np.array([25 * NS + 186 * PS, 32 * NS + 113 * PS, 33 * NS + 114 * PS, 34 * NS + 112 * PS])
    delays = retimer.reference_delays([32 * NS, 33 * NS, 34 * NS], arrivals)
    assert retimer.steady_delay(delays) == pytest.approx(113 * PS)
    with pytest.raises(BenchError):
        retimer.steady_delay(delays[:2])
    with pytest.raises(BenchError):
        retimer.steady_delay([113 * PS, 113 * PS, 130 * PS])
    with pytest.raises(BenchError):
        retimer.reference_delays([40 * NS], arrivals)


def test_place_edges_on_cycles_n():
    print("REF placed on cycles N, 2N and 3N of a free run")
    cycles = 25 * NS + np.arange(1, 200) * PERIOD
    placed = retimer.place_edges(cycles, 32, 3, 113 * PS)
    assert placed == pytest.approx([cycles[31] - 113 * PS, cycles[63] - 113 * PS, cycles[95] - 113 * PS])
    with pytest.raises(BenchError):
        retimer.place_edges(cycles[:90], 32, 3, 113 * PS)


# Pulses, landing and centring

def test_pulse_counts_and_worst_in_both_orders():
    print("SEL pulses per reference period, worst picked in either order")
    reference = [10 * NS, 20 * NS, 30 * NS]
    rises = [10 * NS, 19.8 * NS, 20.1 * NS, 29.9 * NS]
    assert retimer.pulse_counts(rises, reference, 5 * NS, 35 * NS) == [1, 2, 1]
    assert retimer.pulse_counts([10 * NS, 30 * NS], reference, 5 * NS, 35 * NS) == [1, 0, 1]
    assert retimer.worst_count([1, 2, 1]) == 2 and retimer.worst_count([2, 1, 1]) == 2
    assert retimer.worst_count([1, 0]) == 0 and retimer.worst_count([0, 1]) == 0
    assert retimer.worst_count([0, 2]) == 2 and retimer.worst_count([2, 0]) == 2
    with pytest.raises(BenchError):
        retimer.worst_count([])


def test_centre_and_landing_known_answer():
    print("SEL centre and landing cycle against known edges")
    cycles = 25 * NS + np.arange(1, 100) * PERIOD
    edge = cycles[31]
    found = [(edge - 80 * PS, edge + 100 * PS)]
    results = retimer.centre_errors(found, cycles, [edge + 4 * PS], PERIOD)
    assert results[0]["cycle"] == 32
    assert results[0]["error"] == pytest.approx(10 * PS)
    assert results[0]["corrected"] == pytest.approx(8 * PS)
    assert retimer.landing_cycle(found, cycles) == 32

    # SEL four cycles early keeps its distance from the REF edge's cycle
    early = [(cycles[27] - 80 * PS, cycles[27] + 100 * PS)]
    assert retimer.landing_cycle(early, cycles) == 28
    assert abs(retimer.centre_errors(early, cycles, [edge], PERIOD)[0]["error"]) > 3 * PERIOD

    # REF too far from the ring edge leaves no centre figure
    assert retimer.centre_t16(results, PERIOD) == pytest.approx(8 * PS / (PERIOD / 16))
    misplaced = retimer.centre_errors(found, cycles, [edge + PERIOD / 6, edge + 4 * PS], PERIOD)
    assert retimer.centre_t16(misplaced, PERIOD) is None
    assert retimer.centre_t16(list(reversed(misplaced)), PERIOD) is None
    with pytest.raises(BenchError):
        retimer.centre_t16([], PERIOD)
    with pytest.raises(BenchError):
        retimer.landing_cycle([], cycles)


def test_longest_gap_known_and_empty():
    print("longest gap with REF held low")
    tap = np.array([1, 2, 3, 5.5, 6, 9]) * NS
    assert retimer.longest_gap(tap, 2.5 * NS, 10 * NS) == pytest.approx(3 * NS)
    assert retimer.longest_gap(tap, 2.5 * NS, 7 * NS) == pytest.approx(2.5 * NS)
    with pytest.raises(BenchError):
        retimer.longest_gap(tap, 9.5 * NS, 12 * NS)


def test_clear_margin_known_answer():
    print("counter clear released before the first clock edge")
    time = np.arange(0, 5 * NS, 1 * PS)
    clear = np.where(time < 1 * NS, 1.2, 0.0)
    clock = square(time, 1.25 * NS, 1.625 * NS, high=1.2, low=0.0)
    assert retimer.clear_margin(time, clear, clock, 1.2) == pytest.approx(625 * PS, abs=1 * PS)
    with pytest.raises(BenchError):
        retimer.clear_margin(time, np.full(time.shape, 1.2), clock, 1.2)


def test_pulses_skip_a_glitch():
    print("SEL pulses with a glitch that barely crosses zero")
    time = np.arange(0, 3 * NS, 1 * PS)
    sel = np.full(time.shape, -0.3)
    sel[(time > 0.5 * NS) & (time < 0.7 * NS)] = 0.3
    sel[(time > 1.5 * NS) & (time < 1.503 * NS)] = 0.02
    found = retimer.pulses(time, sel)
    assert len(found) == 1
    assert found[0][0] == pytest.approx(0.5 * NS, abs=1 * PS) and found[0][1] == pytest.approx(0.7 * NS, abs=1 * PS)


def test_settled_swing_ignores_overshoot():
    print("converter swing from its settled levels")
    time = np.arange(0, 10 * NS, 1 * PS)
    pair = square(time, 2 * NS, 1 * NS, high=0.3, low=-0.3)
    pair[np.abs(time - 1 * NS) < 20 * PS] += 0.1
    assert retimer.settled_swing(time, pair, 0.5 * NS) == pytest.approx(0.3, abs=1e-3)
    with pytest.raises(BenchError):
        retimer.settled_swing(time, np.full(time.shape, -0.3), 0.5 * NS)


def test_count_restart_known_missing_and_garbled():
    print("first TC rise after REF stops low during a hold")
    time = np.arange(0, 60 * NS, 10 * PS)
    reference = np.where(time < 20 * NS, 1.2, 0.0)
    count = square(time, 10 * NS, 50 * NS, high=1.2, low=0.0)
    count[time < 48 * NS] = 0.0
    assert retimer.count_restart(time, reference, count, 1.2) == pytest.approx(30 * NS, abs=15 * PS)

    # No TC edge, REF never falling or coming back, and NaN all fail
    with pytest.raises(BenchError):
        retimer.count_restart(time, reference, np.zeros(time.shape), 1.2)
    with pytest.raises(BenchError):
        retimer.count_restart(time, np.full(time.shape, 1.2), count, 1.2)
    with pytest.raises(BenchError):
        retimer.count_restart(time, np.where(time < 55 * NS, reference, 1.2), count, 1.2)
    garbled = count.copy()
    garbled[3000] = np.nan
    with pytest.raises(BenchError):
        retimer.count_restart(time, reference, garbled, 1.2)
    with pytest.raises(BenchError):
        retimer.count_restart(time, reference, count[:-5], 1.2)
