# Quadrature measurement on known answers

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from grevo_bench import BenchError  # noqa: E402
import quad  # noqa: E402

PS = 1e-12
PERIOD = 312.5 * PS
STEP = 0.5 * PS
EDGE = 30 * PS


def square(time, rises, falls, low=2.2, high=2.5):
    """A CML output pair with straight edges centred on the given times, as (positive, negative)."""
    corners, levels = [time[0]], [low]
    for rise, fall in zip(rises, falls):
        corners += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        levels += [low, high, high, low]
    corners.append(time[-1])
    levels.append(low)
    positive = np.interp(time, corners, levels)
    return positive, low + high - positive


def outputs(offsets, cycles=10, period=PERIOD, start=100 * PS):
    """Waveforms of the four outputs in which, in every cycle k, CKQ_P crosses offsets[0],
    CKI_N offsets[1] and CKQ_N offsets[2] away from their ideal places after CKI_P's crossing.

    offsets may also be a list of one such triple a cycle.
    """
    table = np.broadcast_to(np.asarray(offsets, dtype=float), (cycles, 3))
    count = np.arange(cycles)
    i_rise = start + count * period
    q_rise = i_rise + period / 4 + table[:, 0]
    i_fall = i_rise + period / 2 + table[:, 1]
    q_fall = i_rise + 3 * period / 4 + table[:, 2]
    time = np.arange(0, start + (cycles + 1) * period, STEP)
    print(f"four phases, {cycles} cycles of {period / PS:g} ps", flush=True)
    ckip, ckin = square(time, i_rise, i_fall)
    ckqp, ckqn = square(time, q_rise, q_fall)
    return {"time": time, "v(ckip)": ckip, "v(ckin)": ckin, "v(ckqp)": ckqp, "v(ckqn)": ckqn}


def spacings(offsets):
    """The deviations that offsets give: Q+ late by a, I- by b, Q- by c reads a, b-a, c-b, -c."""
    a, b, c = offsets
    return np.array([a, b - a, c - b, -c])


# Known answers

def test_ideal_quadrature_reads_zero():
    figures, deviations = quad.quadrature_figures(outputs([0, 0, 0]), 0, 8)
    assert deviations.shape == (8, 4)
    assert np.abs(deviations).max() < 0.01 * PS
    assert figures["iq_error_ps"] < 0.01
    assert figures["freq_ghz"] == pytest.approx(3.2, rel=1e-6)
    assert figures["swing_mv"] == pytest.approx(300, rel=1e-6)


def test_known_spacing_errors_with_their_signs():
    offsets = [3 * PS, -1 * PS, 0.5 * PS]
    figures, deviations = quad.quadrature_figures(outputs(offsets), 0, 8)
    for row in deviations:
        assert row == pytest.approx(spacings(offsets), abs=0.01 * PS)
    assert figures["iq_error_ps"] == pytest.approx(4, abs=0.01)


def test_duty_error_shared_by_i_and_q_shows():
    # Both pairs fall 2 ps late: like edges keep their T/4, the falling spacings do not
    offsets = [0, 2 * PS, 2 * PS]
    figures, deviations = quad.quadrature_figures(outputs(offsets), 0, 8)
    assert deviations[0] == pytest.approx([0, 2 * PS, 0, -2 * PS], abs=0.01 * PS)
    assert figures["iq_error_ps"] == pytest.approx(2, abs=0.01)


def test_each_spacing_against_its_own_column():
    for column in range(3):
        offsets = [0.0, 0.0, 0.0]
        offsets[column] = 1.5 * PS
        _, deviations = quad.quadrature_figures(outputs(offsets), 0, 4)
        expected = np.zeros(4)
        expected[column], expected[column + 1] = 1.5 * PS, -1.5 * PS
        assert deviations[2] == pytest.approx(expected, abs=0.01 * PS)


def test_period_and_start():
    waves = outputs([1 * PS, 0, 0], cycles=12, period=400 * PS)
    figures, deviations = quad.quadrature_figures(waves, 1.0e-9, 5)
    assert deviations.shape == (5, 4)
    assert figures["freq_ghz"] == pytest.approx(2.5, rel=1e-6)
    assert figures["iq_error_ps"] == pytest.approx(1, abs=0.01)


# Worst of unequal values

def test_worst_cycle_in_either_order():
    small, large = [1 * PS, 0, 0], [-2.5 * PS, 0, 0]
    for table in ([small] * 4 + [large] + [small] * 5, [large] + [small] * 9, [small] * 8 + [large, small]):
        figures, _ = quad.quadrature_figures(outputs(table), 0, 9)
        assert figures["iq_error_ps"] == pytest.approx(2.5, abs=0.01)


def test_worst_magnitude_of_either_sign():
    rows = np.array([[1, -1, 0, 0], [-3, 3, 0, 0], [2, 0, -2, 0]]) * PS
    assert quad.quadrature_error(rows) == pytest.approx(3 * PS)
    assert quad.quadrature_error(rows[::-1]) == pytest.approx(3 * PS)
    assert quad.quadrature_error(-rows) == pytest.approx(3 * PS)
    assert quad.quadrature_error(np.array([[0, 0, 0.5, -0.5], [0, 4, -4, 0]]) * PS) == pytest.approx(4 * PS)


# Missing or garbled inputs

def test_swapped_i_and_q_fail():
    waves = outputs([0, 0, 0])
    waves["v(ckip)"], waves["v(ckqp)"] = waves["v(ckqp)"], waves["v(ckip)"]
    waves["v(ckin)"], waves["v(ckqn)"] = waves["v(ckqn)"], waves["v(ckin)"]
    with pytest.raises(BenchError, match="out of order"):
        quad.quadrature_figures(waves, 0, 8)


def test_swapped_sides_fail():
    waves = outputs([0, 0, 0])
    waves["v(ckqp)"], waves["v(ckqn)"] = waves["v(ckqn)"], waves["v(ckqp)"]
    with pytest.raises(BenchError, match="out of order"):
        quad.quadrature_figures(waves, 0, 8)


def test_still_output_fails():
    waves = outputs([0, 0, 0])
    waves["v(ckqp)"] = np.full_like(waves["time"], 2.5)
    with pytest.raises(BenchError, match="Q output"):
        quad.quadrature_figures(waves, 0, 8)


def test_nan_fails():
    waves = outputs([0, 0, 0])
    waves["v(ckin)"][200] = np.nan
    with pytest.raises(BenchError, match="NaN"):
        quad.quadrature_figures(waves, 0, 8)


def test_too_few_cycles_fail():
    with pytest.raises(BenchError, match="whole output cycles"):
        quad.quadrature_figures(outputs([0, 0, 0], cycles=5), 0, 8)


def test_extra_edge_fails():
    i_rise = np.arange(5) * PERIOD
    q_rise = np.sort(np.append(i_rise[:-1] + PERIOD / 4, 2.1 * PERIOD))
    with pytest.raises(BenchError, match="2 Q rising"):
        quad.phase_spacings(i_rise, q_rise, i_rise[:-1] + PERIOD / 2, i_rise[:-1] + 3 * PERIOD / 4)


def test_missing_edge_fails():
    i_rise = np.arange(5) * PERIOD
    i_fall = np.delete(i_rise[:-1] + PERIOD / 2, 2)
    with pytest.raises(BenchError, match="0 I falling"):
        quad.phase_spacings(i_rise, i_rise[:-1] + PERIOD / 4, i_fall, i_rise[:-1] + 3 * PERIOD / 4)


def test_bad_spacing_tables_fail():
    for rows in (np.zeros((0, 4)), np.zeros((3, 3)), np.array([[0, np.nan, 0, 0]])):
        with pytest.raises(BenchError):
            quad.quadrature_error(rows)


def test_wrdata_with_nan_fails(tmp_path):
    path = tmp_path / "quad.txt"
    path.write_text("time v(ckip) v(ckin) v(ckqp) v(ckqn)\n0 2.2 2.5 2.2 2.5\n1e-12 nan 2.5 2.2 2.5\n")
    with pytest.raises(BenchError, match="NaN"):
        quad.measure.read_wrdata(path, quad.OUTPUTS)


# Band and code at the corner

def scan_for(lock_codes):
    """Band frequencies at mid code of rings proportional to the DAC current, from each band's lock code."""
    offset = quad.loop.DAC_OFFSET
    return [quad.TARGET_HZ * (offset + quad.MID_CODE) / (offset + code) for code in lock_codes]


def test_setting_agrees_with_the_loop_on_a_whole_scan():
    for codes in ([-300, 345, 835, 1300, 1700, 2100, 2500, 2900], [-900, -400, 100, 620, 900, 1100, 1300, 1500]):
        band_hz = scan_for(codes)
        band, code = quad.loop.lock_estimate(band_hz)
        assert quad.setting({"name": "typical"}, band_hz) == (band, round(code))


def test_setting_from_a_scan_stopped_below_the_target():
    assert quad.setting({"name": "typical"}, scan_for([-300, 345, 835])) == (1, 345)
    assert quad.setting({"name": "fast"}, scan_for([-1500, -900, -400, 100, 690])) == (4, 690)
    assert quad.setting({"name": "fast"}, scan_for([-1500, -900, -400, 400, 690])) == (3, 400)


def test_setting_in_the_only_band_above_mid_code():
    assert quad.setting({"name": "slow"}, scan_for([990])) == (0, 990)


def test_no_band_at_the_target_fails_with_the_corner():
    for band_hz in ([2.79e9], scan_for([1100, 1500]), scan_for([-2000, -1500, 1024])):
        with pytest.raises(BenchError, match="no band reaches 3.2 GHz at the slow corner"):
            quad.setting({"name": "slow"}, band_hz)


def test_incomplete_scan_fails():
    for band_hz in ([], [3.3e9, np.nan], [3.3e9, 0.0]):
        with pytest.raises(BenchError, match="incomplete"):
            quad.setting({"name": "typical"}, band_hz)




def walk(monkeypatch, lock_codes):
    """Bands that the scan runs, in order, on rings with the given lock codes, and its result."""
    table = scan_for(lock_codes)
    visited = []

    def frequency(corner, band, code, state):
        visited.append(band)
        return table[band]

    monkeypatch.setattr(quad, "ring_frequency", frequency)
    return visited, quad.scan({"name": "typical"}, {})


def test_scan_stops_at_the_bands_around_the_target(monkeypatch):
    visited, band_hz = walk(monkeypatch, [-300, 345, 835, 1300, 1700, 2100, 2500, 2900])
    assert visited == [1, 2]
    assert quad.setting({"name": "typical"}, band_hz) == (1, 345)
    visited, band_hz = walk(monkeypatch, [-1500, -1200, -900, -400, 100, 690, 1100, 1500])
    assert visited == [1, 2, 3, 4, 5]
    assert quad.setting({"name": "fast"}, band_hz) == (5, 690)
    visited, band_hz = walk(monkeypatch, [-400, 600, 1100, 1500, 1900, 2300, 2700, 3100])
    assert visited == [1, 0]
    assert quad.setting({"name": "typical"}, band_hz) == (1, 600)


def test_scan_off_either_end(monkeypatch):
    visited, band_hz = walk(monkeypatch, [990, 1300, 1700, 2100, 2500, 2900, 3300, 3700])
    assert visited == [1, 0]
    assert quad.setting({"name": "slow"}, band_hz) == (0, 990)
    visited, _ = walk(monkeypatch, [-3000, -2800, -2600, -2400, -2200, -2000, -1800, -1600])
    assert visited == [1, 2, 3, 4, 5, 6, 7]


# Starting point of the measured run

def held_heat(hot=4.0):
    """Temperature rises of a held ring: stage 1 on its reference pair with XQ3 on, every
    other pair with its first device on."""
    heat = {f"xring.xs1.{device}.t": value for device, value in
            (("xq1", 0.0), ("xq2", 0.1), ("xq3", hot), ("xq4", 0.2), ("xq5", 0.3), ("xq6", 6.5),
             ("xq7", 0.4), ("xq8", 0.5))}
    for index in (2, 3, 4):
        heat.update({f"xring.xs{index}.xq1.t": hot, f"xring.xs{index}.xq2.t": 0.0})
    for index in (1, 2, 3, 4):
        heat.update({f"xring.xt{index}.xq1.t": 1.0, f"xring.xt{index}.xq2.t": 0.0})
    for driver in ("xdrvi", "xdrvq", "xload2", "xload4"):
        heat.update({f"{driver}.xq1.t": 3.0, f"{driver}.xq2.t": 3.0, f"{driver}.xq3.t": 0.0, f"{driver}.xq4.t": 0.0})
    for gate in ("xgate1", "xgate3"):
        heat.update({f"{gate}.xqp.t": 1.0, f"{gate}.xqn.t": 0.0, f"{gate}.xfp.t": 0.3, f"{gate}.xfn.t": 0.1})
    return heat


def test_running_heat_of_a_held_ring():
    print("temperatures of a held ring moved to the running ring's averages", flush=True)
    heat = quad.running_heat(held_heat())
    assert heat["xring.xs1.xq1.t"] == heat["xring.xs1.xq2.t"] == pytest.approx(2.1)
    assert heat["xring.xs1.xq3.t"] == heat["xring.xs1.xq4.t"] == pytest.approx(0.05)
    assert (heat["xring.xs1.xq5.t"], heat["xring.xs1.xq6.t"]) == (6.5, 0.3)
    assert "xring.xs1.xq7.t" not in heat
    assert heat["xring.xs3.xq1.t"] == heat["xring.xs3.xq2.t"] == pytest.approx(2.0)
    assert heat["xring.xt4.xq2.t"] == pytest.approx(0.5)
    assert heat["xload4.xq3.t"] == pytest.approx(1.5)
    assert heat["xgate3.xfn.t"] == pytest.approx(0.2)


def test_running_heat_in_either_order():
    held = held_heat()
    swapped = dict(held, **{"xring.xs2.xq1.t": 0.0, "xring.xs2.xq2.t": 4.0,
                            "xring.xs1.xq3.t": 0.2, "xring.xs1.xq4.t": 4.0})
    assert quad.running_heat(swapped) == pytest.approx(quad.running_heat(held))


def test_running_heat_without_a_device_fails():
    held = held_heat()
    del held["xdrvq.xq4.t"]
    with pytest.raises(BenchError, match="xdrvq.xq4"):
        quad.running_heat(held)


def test_restart_conditions_leave_out_the_sources_and_band():
    state = {"xring.vtail": 1.08, "xdac.on3": 2.5, "bh0": 0.0, "b0": 0.0, "xdac.band0": 0.0,
             "xdac.xlb1.mid": 0.1, "rp": 2.5, "selp": 2.5, "vdda": 2.5, "ac3": 1.2, "c3": 1.2}
    held = quad.conditions(state, lambda node: not quad.SOURCED.match(node)).splitlines()
    assert held == [".ic v(b0)=0", ".ic v(bh0)=0", ".ic v(c3)=1.2", ".ic v(xdac.band0)=0",
                    ".ic v(xdac.on3)=2.5", ".ic v(xdac.xlb1.mid)=0.1", ".ic v(xring.vtail)=1.08"]
    scan = quad.conditions(state, lambda node: not quad.SOURCED.match(node) and not quad.BAND.match(node))
    assert scan.splitlines() == [".ic v(c3)=1.2", ".ic v(xdac.on3)=2.5", ".ic v(xring.vtail)=1.08"]



def warming(settled, start, cycles=8, period=PERIOD, ripple=0.05):
    """A running ring's v(t1p), v(t1n) and one device's temperature rise, which moves from
    start to settled on the thermal pole and ripples at the ring's frequency."""
    time = np.arange(0, cycles * period, STEP)
    phase = 2 * np.pi * time / period
    heat = settled + (start - settled) * np.exp(-time / quad.THERMAL_TAU) + ripple * np.sin(phase)
    return {"time": time, "v(t1p)": 2.35 + 0.15 * np.sin(phase), "v(t1n)": 2.35 - 0.15 * np.sin(phase),
            "v(xring.xs2.xq1.t)": heat}


def test_settled_heat_known_answer_from_either_side():
    print("settled temperature of a device warming up and cooling down", flush=True)
    for start in (2.9, 4.6):
        heat = quad.settled_heat(warming(3.85, start), ["xring.xs2.xq1.t"], 0.2e-9)
        assert heat["xring.xs2.xq1.t"] == pytest.approx(3.85, abs=2e-3)


def test_settled_heat_with_too_few_cycles_fails():
    with pytest.raises(BenchError, match="whole cycles"):
        quad.settled_heat(warming(3.85, 2.9, cycles=3), ["xring.xs2.xq1.t"], 0.4e-9)


def test_settled_heat_without_its_vector_fails():
    with pytest.raises(BenchError, match="xring.xs2.xq2.t"):
        quad.settled_heat(warming(3.85, 2.9), ["xring.xs2.xq2.t"], 0.2e-9)


def test_band_grounds_only_its_own_capacitor_nodes():
    assert quad.grounded(1, "xring.xb1.p0") and quad.grounded(1, "xring.xb4.xm0n.di")
    assert not quad.grounded(1, "xring.xb1.p1") and not quad.grounded(0, "xring.xb1.p0")
    assert quad.grounded(6, "xring.xb3.n2") and not quad.grounded(6, "xring.xb3.n0")


def test_band_levels_of_band_five():
    state = {"xring.xb2.p0": 2.1, "xring.xb2.n2": 1.9, "xring.xb2.p1": 2.1, "xring.xb2.xm0p.di": 2.0}
    levels = quad.band_levels({"vdd": 2.5, "vddd": 1.2}, 5, state)
    assert (levels["b0"], levels["b1"], levels["b2"]) == (1.2, 0.0, 1.2)
    assert (levels["bh0"], levels["bh1"], levels["bh2"]) == (2.5, 0.0, 2.5)
    assert (levels["xdac.band1"], levels["xdac.bandn1"]) == (0.0, 2.5)
    assert levels["xring.xb2.p0"] == levels["xring.xb2.n2"] == 0.0
    assert "xring.xb2.p1" not in levels and "xring.xb2.xm0p.di" not in levels
