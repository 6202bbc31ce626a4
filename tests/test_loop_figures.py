# Closed-loop figures on synthetic waveforms

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import grevo_bench
import loop

RING_HZ = 3.2e9
REF_HZ = 100e6
STEP = 2e-12
STOP = 250e-9
RELEASE = 30e-9
REF_EDGE = RELEASE + 2.5e-9
VDDD = 1.2
CODE = 407
CORNER = {"vdd": 2.5, "vddd": VDDD}
MEASURED = 16


# Errors of the replaced edge in each period of four, in units of lock_error, and the code read
# after each edge in units of the code step: the code rises after a late edge and falls after an
# early one, and the edges after a whole period at one code differ by lock_error
ERRORS = [1.0, 0.5, -1.0, -0.5]
CODES = [0, 1, 1, 0]
LSB_SHIFT = 2.4e-12


def write(path, lock_error=7e-12, i_offset=0.2, q_offset=-0.1, early=None, drop=None, ring_hz=RING_HZ,
          sel_shift=0.0, sel_skip=None, nan_at=None, code_step=None):
    """A wrdata file of a locked loop with known figures.

    The replaced ring edge runs through ERRORS times lock_error in periods of four, the code
    through CODES times a step chosen so that the edge moves about LSB_SHIFT an LSB, and EARLY
    is high for an early edge.
    """
    time = np.arange(0, STOP, STEP)
    since = time - REF_EDGE
    period = np.floor(since * REF_HZ)
    edges = np.arange(-2, int(STOP * REF_HZ) + 2)
    values = lock_error * np.array([ERRORS[int(edge) % 4] for edge in edges])
    error = np.interp(since * REF_HZ, edges, values)
    step = code_step if code_step is not None else max(1, round(lock_error / LSB_SHIFT))
    code = CODE + step * np.array([CODES[int(edge) % 4] for edge in period])
    ring = np.sin(2 * math.pi * RING_HZ * (since - error))
    reference = np.sin(2 * math.pi * REF_HZ * since)
    out_i = np.sin(2 * math.pi * ring_hz * since) + i_offset
    out_q = np.sin(2 * math.pi * ring_hz * (since - 1 / (4 * ring_hz))) + q_offset
    early = VDDD * np.array([ERRORS[int(edge) % 4] < 0 for edge in period]) if early is None else early(period)
    hold = np.where((time > RELEASE - 10e-9) & (time < RELEASE), VDDD, 0.0)

    # SEL half a ring period wide, centred on each reference edge after the release
    phase = (since - sel_shift) * REF_HZ
    offset = (phase - np.round(phase)) / REF_HZ
    select = np.where((np.abs(offset) < 1 / (4 * RING_HZ)) & (time > RELEASE), 0.15, -0.15)
    if sel_skip is not None:
        select[np.round(phase) == sel_skip] = -0.15
    columns = {
        "time": time, "v(xana.xring.s4p)": -ring / 2, "v(xana.xring.s4n)": ring / 2,
        "v(xana.rp)": reference / 2, "v(xana.rn)": -reference / 2,
        "v(xana.selp)": select / 2, "v(xana.seln)": -select / 2,
        "v(ckip)": out_i / 2, "v(ckin)": -out_i / 2, "v(ckqp)": out_q / 2, "v(ckqn)": -out_q / 2,
        "v(early)": early, "v(hold)": hold, "v(inj_en)": np.where(time > RELEASE, VDDD, 0.0),
        "v(gear0)": 0 * time, "v(gear1)": VDDD + 0 * time, "v(gear2)": VDDD + 0 * time,
        **{f"v(c{index})": VDDD * ((code.astype(int) >> index) & 1) for index in range(10)},
        "i(vdda)": -0.01 + 0 * time, "i(vddd)": -0.001 + 0 * time,
    }
    for name in drop or []:
        columns.pop(name)
    if nan_at is not None:
        columns["v(early)"][nan_at] = np.nan
    with open(path, "w") as file:
        file.write(" ".join(columns) + "\n")
        np.savetxt(file, np.column_stack(list(columns.values())), fmt="%.10e")
    return path


def test_lock_error_and_power(tmp_path):
    figures = loop.figures(write(tmp_path / "loop.txt"), CORNER, 0.0)
    print("figures:", figures)
    assert figures["lock_error_ps"] == pytest.approx(7.0, abs=0.1)
    assert figures["power_mw"] == pytest.approx(25.0 + 1.2, rel=1e-3)
    assert figures["dj_pp_ps"] < 0.2
    assert figures["code_min"] == CODE and figures["code_max"] == CODE + 3
    assert figures["code_changes"] == MEASURED // 2
    assert figures["early_high"] == MEASURED // 2
    assert figures["edge_slope_ps"] == pytest.approx(-7.0 / 3, abs=0.05)


def test_late_and_early_ring_give_magnitudes(tmp_path):
    small = loop.figures(write(tmp_path / "small.txt", lock_error=5e-12), CORNER, 0.0)
    large = loop.figures(write(tmp_path / "large.txt", lock_error=12e-12), CORNER, 0.0)
    assert small["lock_error_ps"] == pytest.approx(5.0, abs=0.1)
    assert large["lock_error_ps"] == pytest.approx(12.0, abs=0.1)


def test_duty_extremes_in_both_orders(tmp_path):
    expected_high = 50 + 100 * math.asin(0.2) / math.pi
    for i_offset, q_offset in ((0.2, -0.1), (-0.1, 0.2)):
        figures = loop.figures(write(tmp_path / "duty.txt", i_offset=i_offset, q_offset=q_offset), CORNER, 0.0)
        assert figures["duty_max_pct"] == pytest.approx(expected_high, abs=0.05)
        assert figures["duty_min_pct"] == pytest.approx(100 - expected_high, abs=0.05)


def test_early_that_never_toggles_fails(tmp_path):
    path = write(tmp_path / "stuck.txt", early=lambda period: VDDD + 0 * period)
    with pytest.raises(grevo_bench.BenchError, match="EARLY"):
        loop.figures(path, CORNER, 0.0)


def test_early_of_the_wrong_sign_fails(tmp_path):
    path = write(tmp_path / "sign.txt", early=lambda period: VDDD * ((period + 1) % 2))
    with pytest.raises(grevo_bench.BenchError, match="EARLY read"):
        loop.figures(path, CORNER, 0.0)


def test_early_between_thresholds_fails(tmp_path):
    # An EARLY that swings between 0.35 and 0.65 of VDDD never reaches a logic level
    path = write(tmp_path / "weak.txt", early=lambda period: VDDD * (0.35 + 0.3 * (period % 2)))
    with pytest.raises(grevo_bench.BenchError, match="thresholds"):
        loop.figures(path, CORNER, 0.0)


def test_outputs_at_the_wrong_frequency_fail(tmp_path):
    path = write(tmp_path / "slow.txt", ring_hz=RING_HZ * 31 / 32)
    with pytest.raises(grevo_bench.BenchError, match="output edges"):
        loop.figures(path, CORNER, 0.0)


def test_select_on_the_wrong_cycle_fails(tmp_path):
    path = write(tmp_path / "cycle.txt", sel_shift=1 / RING_HZ)
    with pytest.raises(grevo_bench.BenchError, match="SEL centred"):
        loop.figures(path, CORNER, 0.0)


def test_missing_select_pulse_fails(tmp_path):
    path = write(tmp_path / "skip.txt", sel_skip=20)
    with pytest.raises(grevo_bench.BenchError, match="SEL opened 0 times"):
        loop.figures(path, CORNER, 0.0)


def test_missing_vector_fails(tmp_path):
    path = write(tmp_path / "short.txt", drop=["v(early)"])
    with pytest.raises(grevo_bench.BenchError):
        loop.figures(path, CORNER, 0.0)


def test_nan_sample_fails(tmp_path):
    path = write(tmp_path / "nan.txt", nan_at=5000)
    with pytest.raises(grevo_bench.BenchError, match="NaN"):
        loop.figures(path, CORNER, 0.0)


def test_a_code_that_moves_the_edge_the_wrong_way_fails(tmp_path):
    path = write(tmp_path / "slope.txt", lock_error=7e-12, code_step=-3)
    with pytest.raises(grevo_bench.BenchError):
        loop.figures(path, CORNER, 0.0)


def test_a_code_step_too_small_for_its_edge_shift_fails(tmp_path):
    path = write(tmp_path / "steep.txt", lock_error=12e-12, code_step=1)
    with pytest.raises(grevo_bench.BenchError, match="an LSB"):
        loop.figures(path, CORNER, 0.0)


def test_an_offset_past_the_errors_fails_the_sign_check(tmp_path):
    path = write(tmp_path / "offset.txt")
    assert loop.figures(path, CORNER, 2e-12)["lock_error_ps"] == pytest.approx(7.0, abs=0.1)
    with pytest.raises(grevo_bench.BenchError, match="EARLY read"):
        loop.figures(path, CORNER, 5e-12)


def test_check_early_known_answers():
    # Check a late edge with EARLY low and an early edge with EARLY high pass, in both orders
    loop.check_early([0, 1], [5e-12, -5e-12], 0.0, 3e-12)
    loop.check_early([1, 0], [-5e-12, 5e-12], 0.0, 3e-12)
    # Check an error inside the dead band may read either way
    loop.check_early([1, 0, 1], [-5e-12, 5e-12, 1e-12], 0.0, 3e-12)
    with pytest.raises(grevo_bench.BenchError, match="EARLY read 1"):
        loop.check_early([1, 1, 0], [-5e-12, 5e-12, 6e-12], 0.0, 3e-12)
    # Check errors are judged from the loop's offset, in both directions
    loop.check_early([1, 0], [1e-12, 5e-12], 3e-12, 1.2e-12)
    loop.check_early([1, 0], [-5e-12, -1e-12], -3e-12, 1.2e-12)
    with pytest.raises(grevo_bench.BenchError, match="EARLY read 0"):
        loop.check_early([0, 1], [1e-12, -5e-12], 3e-12, 1.2e-12)
