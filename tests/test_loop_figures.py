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
VDDD = 1.2
CORNER = {"vdd": 2.5, "vddd": VDDD}


def write(path, lock_error=7e-12, i_offset=0.2, q_offset=-0.1, early=None, drop=None):
    """A wrdata file of a locked loop with a known ring error, output duty and supply current."""
    time = np.arange(0, STOP, STEP)
    ref_edge = RELEASE + 2.5e-9
    ring = np.sin(2 * math.pi * RING_HZ * (time - ref_edge - lock_error))
    reference = np.sin(2 * math.pi * REF_HZ * (time - ref_edge))
    out_i = np.sin(2 * math.pi * RING_HZ * (time - ref_edge)) + i_offset
    out_q = np.sin(2 * math.pi * RING_HZ * (time - ref_edge - 1 / (4 * RING_HZ))) + q_offset
    period = np.floor((time - ref_edge) * REF_HZ)
    early = VDDD * (period % 2) if early is None else early(period)
    hold = np.where((time > RELEASE - 10e-9) & (time < RELEASE), VDDD, 0.0)
    columns = {
        "time": time, "v(xana.xring.s4p)": -ring / 2, "v(xana.xring.s4n)": ring / 2,
        "v(xana.rp)": reference / 2, "v(xana.rn)": -reference / 2,
        "v(ckip)": out_i / 2, "v(ckin)": -out_i / 2, "v(ckqp)": out_q / 2, "v(ckqn)": -out_q / 2,
        "v(early)": early, "v(hold)": hold, "v(gear0)": 0 * time, "v(gear1)": VDDD + 0 * time,
        "v(gear2)": VDDD + 0 * time, "i(vdda)": -0.01 + 0 * time, "i(vddd)": -0.001 + 0 * time,
    }
    for name in drop or []:
        columns.pop(name)
    with open(path, "w") as file:
        file.write(" ".join(columns) + "\n")
        np.savetxt(file, np.column_stack(list(columns.values())), fmt="%.10e")
    return path


def test_lock_error_and_power(tmp_path):
    figures = loop.figures(write(tmp_path / "loop.txt"), CORNER)
    print("figures:", figures)
    assert figures["lock_error_ps"] == pytest.approx(7.0, abs=0.1)
    assert figures["power_mw"] == pytest.approx(25.0 + 1.2, rel=1e-3)
    assert figures["dj_pp_ps"] < 0.2


def test_late_and_early_ring_give_magnitudes(tmp_path):
    late = loop.figures(write(tmp_path / "late.txt", lock_error=12e-12), CORNER)
    early = loop.figures(write(tmp_path / "early.txt", lock_error=-12e-12), CORNER)
    assert late["lock_error_ps"] == pytest.approx(12.0, abs=0.1)
    assert early["lock_error_ps"] == pytest.approx(12.0, abs=0.1)


def test_duty_extremes_in_both_orders(tmp_path):
    expected_high = 50 + 100 * math.asin(0.2) / math.pi
    for i_offset, q_offset in ((0.2, -0.1), (-0.1, 0.2)):
        figures = loop.figures(write(tmp_path / "duty.txt", i_offset=i_offset, q_offset=q_offset), CORNER)
        assert figures["duty_max_pct"] == pytest.approx(expected_high, abs=0.05)
        assert figures["duty_min_pct"] == pytest.approx(100 - expected_high, abs=0.05)


def test_early_that_never_toggles_fails(tmp_path):
    path = write(tmp_path / "stuck.txt", early=lambda period: VDDD + 0 * period)
    with pytest.raises(grevo_bench.BenchError, match="EARLY"):
        loop.figures(path, CORNER)


def test_missing_vector_fails(tmp_path):
    path = write(tmp_path / "short.txt", drop=["v(early)"])
    with pytest.raises(grevo_bench.BenchError):
        loop.figures(path, CORNER)
