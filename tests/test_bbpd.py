# Detector offset search on a stand-in detector

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import bbpd  # noqa: E402
import grevo_bench  # noqa: E402
from grevo_bench import BenchError  # noqa: E402

PS = 1e-12
VDD = 2.5
VDDD = 1.2
SWITCH_STEP = 0.1 * PS

# The stand-in's master tracks the ring input's difference while the clock's difference is
# low and holds it while high, and its slave passes the master while the clock is high. EARLY
# is the slave's sign, one line delay late. The reference and the clock are copies of REF through lines of
# their own delays, so EARLY flips where the ring crossing lags the reference crossing by
# the clock's delay less the reference's. The switches change state only at time points, so
# the stand-in runs at a step of SWITCH_STEP, far finer than the bench's.
STAND_IN = """
Vdda_pd vdda_pd 0 {vdd}
Vddd_pd vddd_pd 0 {vddd}
Vdda_rb vdda_rb 0 {vdd}
Vddd_rb vddd_rb 0 {vddd}
Rpd vdda_pd 0 1k
Rpdd vddd_pd 0 1k
Rrb vdda_rb 0 1k
Rrbd vddd_rb 0 1k

* reference and clock pairs
Vref refs 0 pulse(0 {vddd} {preset} 40p 40p {high} {period})
Bref refd 0 v = 0.15 * tanh((v(refs) - {half}) * 8)
Tref refd 0 refl 0 z0=50 td={reference_delay}
Rref refl 0 50
Tclk refd 0 clkl 0 z0=50 td={clock_delay}
Rclk clkl 0 50
Brp rp 0 v = {vdd} - 0.15 + v(refl)
Brn rn 0 v = {vdd} - 0.15 - v(refl)
Bcp cp 0 v = {vdd} - 0.15 + v(clkl)
Bcn cn 0 v = {vdd} - 0.15 - v(clkl)

* ring input, moved by the search
Vdp dps 0 pulse(-0.15 0.15 {ring_start} 40p 40p {ring_high} {ring_period})
Vdn dns 0 pulse(0.15 -0.15 {ring_start} 40p 40p {ring_high} {ring_period})
Brip rip 0 v = {vdd} - 0.15 + v(dps)
Brin rin 0 v = {vdd} - 0.15 + v(dns)

* master and slave, then the delayed decision
Bdata data 0 v = v(rip) - v(rin)
Smaster data master 0 clkl track
Cmaster master 0 1f
Bcopy copy 0 v = v(master)
Sslave copy slave clkl 0 track
Cslave slave 0 1f
.model track sw vt=0 vh=0 ron=1 roff=1e12
Bdecide decide 0 v = {stuck} + (1 - {stuck_flag}) * {half} * (1 + tanh(v(slave) * 1e6))
Tlate decide 0 early 0 z0=50 td=100p
Rlate early 0 50
"""


def search_log(tmp_path, monkeypatch, clock_delay, reference_delay=58 * PS, stuck=None):
    """Log of the bench's search run on the stand-in."""
    assert shutil.which("ngspice"), "ngspice is missing, so the detector search cannot run"
    for name, text in (("header.spice", "* no models\n"), ("cells.spice", "* no cells\n")):
        (tmp_path / name).write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("HOME", str(tmp_path))
    values = bbpd.search_values(VDD, VDDD, 1.3)
    values.update({"step": SWITCH_STEP, "clock_delay": clock_delay, "reference_delay": reference_delay,
                   "stuck": 0 if stuck is None else stuck, "stuck_flag": 0 if stuck is None else 1})
    print(f"search with the clock {(clock_delay - reference_delay) / PS:+.2f} ps from the reference", flush=True)
    return grevo_bench.run("bbpd", STAND_IN.format(**values) + bbpd.CONTROL.format(**values), minutes=5)


# Known answers in both orders

def test_offset_of_a_late_clock(tmp_path, monkeypatch):
    found = bbpd.offset_figures(search_log(tmp_path, monkeypatch, 59.3 * PS))
    assert found["signed_offset_ps"] == pytest.approx(1.3, abs=0.1)
    assert found["offset_ps"] == pytest.approx(1.3, abs=0.1)
    assert found["bracket_ps"] <= 0.1


def test_offset_of_an_early_clock(tmp_path, monkeypatch):
    found = bbpd.offset_figures(search_log(tmp_path, monkeypatch, 58 * PS, reference_delay=60.7 * PS))
    assert found["signed_offset_ps"] == pytest.approx(-2.7, abs=0.1)
    assert found["offset_ps"] == pytest.approx(2.7, abs=0.1)


def test_offset_beyond_the_first_reach(tmp_path, monkeypatch):
    found = bbpd.offset_figures(search_log(tmp_path, monkeypatch, 67 * PS))
    assert found["signed_offset_ps"] == pytest.approx(9, abs=0.1)
    assert found["search_trials"] <= 12


def test_offset_with_the_first_trial_far_off(tmp_path, monkeypatch):
    found = bbpd.offset_figures(search_log(tmp_path, monkeypatch, 41.3 * PS, reference_delay=40 * PS))
    assert found["signed_offset_ps"] == pytest.approx(1.3, abs=0.1)


# A detector that never flips, or a garbled log

def test_stuck_early_fails(tmp_path, monkeypatch):
    text = search_log(tmp_path, monkeypatch, 59 * PS, stuck=0)
    with pytest.raises(BenchError, match="did not flip"):
        bbpd.offset_figures(text)


def test_missing_figure_fails():
    text = "offset_ps = 1.0\nsigned_offset_ps = 1.0\nresolve_ns = 0.4\n"
    with pytest.raises(BenchError, match="found nothing"):
        bbpd.offset_figures(text)


def test_wide_bracket_fails():
    text = "\n".join(f"{name} = {value}" for name, value in (
        ("offset_ps", 1), ("signed_offset_ps", 1), ("resolve_ns", 0.4), ("bracket_ps", 0.5),
        ("ref_edge_ps", 20), ("ring_edge_ps", 20), ("bbpd_power_mw", 2.8), ("ref_buffer_power_mw", 3),
        ("search_trials", 16), ("search_closed", 1)))
    with pytest.raises(BenchError, match="bracket"):
        bbpd.offset_figures(text)
