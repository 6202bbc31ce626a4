# Tail DAC bench measurements on known answers

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dac
from grevo_bench import BenchError

LSB = 39e-9
OFFSET = 4092 * LSB


def staircase(errors=None):
    """IDAC at every code for an ideal DAC, with extra current in LSB at chosen codes."""
    current = OFFSET + LSB * np.arange(dac.CODES, dtype=float)
    for code, error in (errors or {}).items():
        current[code] += error * LSB
    return current


# Linearity

def test_linearity_known_answer():
    print("linearity of an ideal staircase and one with code 512 high by 0.2 LSB")
    ideal = dac.linearity_figures(staircase())
    assert ideal["dnl"] == pytest.approx(0, abs=1e-9)
    assert ideal["inl"] == pytest.approx(0, abs=1e-9)
    assert ideal["lsb"] == pytest.approx(LSB)
    assert ideal["span"] == pytest.approx((4092 + 1023) / 4092)
    bent = dac.linearity_figures(staircase({512: 0.2}))
    # 511 to 512 is 1.2 LSB and 512 to 513 is 0.8 LSB
    assert bent["dnl"] == pytest.approx(0.2, abs=1e-9)
    assert bent["inl"] == pytest.approx(0.2, abs=1e-9)


def test_linearity_takes_either_sign_of_error():
    print("a low code and a high code give the same DNL magnitude")
    assert dac.linearity_figures(staircase({300: -0.3}))["dnl"] == pytest.approx(0.3, abs=1e-9)
    assert dac.linearity_figures(staircase({300: 0.3}))["dnl"] == pytest.approx(0.3, abs=1e-9)
    # a sinking current (negative source current) reads as its magnitude
    assert dac.linearity_figures(-staircase({300: 0.3}))["dnl"] == pytest.approx(0.3, abs=1e-9)


def test_linearity_rejects_short_garbled_and_falling_sweeps():
    print("a short sweep, a NaN and a falling sweep fail")
    with pytest.raises(BenchError):
        dac.linearity_figures(staircase()[:-1])
    garbled = staircase()
    garbled[10] = np.nan
    with pytest.raises(BenchError):
        dac.linearity_figures(garbled)
    with pytest.raises(BenchError):
        dac.linearity_figures(staircase()[::-1])


def test_joined_sweeps_read_in_code_order():
    print("a sweep down from 511 and one up from it join in code order")
    current = staircase()
    down = current[dac.START_CODE::-1]
    up = current[dac.START_CODE:]
    assert np.array_equal(dac.joined(down, up), current)
    with pytest.raises(BenchError):
        dac.joined([], up)


# Carry

def test_carry_known_answer():
    print("an ideal one-LSB step up and down gives 1 LSB period each way")
    before = 100 * LSB * dac.PERIOD
    found = dac.carry_figures(before, before + LSB * dac.PERIOD, before + LSB * dac.PERIOD, before, LSB)
    assert found["up"] == pytest.approx(1)
    assert found["down"] == pytest.approx(1)
    assert found["worst"] == pytest.approx(1)


def test_carry_picks_the_worse_direction_in_either_order():
    print("the worse of up and down is kept whichever it is")
    charge = LSB * dac.PERIOD
    worse_up = dac.carry_figures(0, 5 * charge, 5 * charge, 3 * charge, LSB)
    worse_down = dac.carry_figures(0, 2 * charge, 2 * charge, -4 * charge, LSB)
    assert (worse_up["up"], worse_up["down"], worse_up["worst"]) == pytest.approx((5, 2, 5))
    assert (worse_down["up"], worse_down["down"], worse_down["worst"]) == pytest.approx((2, 6, 6))


def test_carry_rejects_a_bad_lsb_or_charge():
    print("a zero LSB and a NaN charge fail")
    with pytest.raises(BenchError):
        dac.carry_figures(0, 1e-15, 1e-15, 0, 0)
    with pytest.raises(BenchError):
        dac.carry_figures(0, float("nan"), 1e-15, 0, LSB)


# Bias checks

def test_reference_holds_within_its_band():
    print("an IREF inside 2% passes and a dead reference fails")
    dac.holds_reference([-50.1e-6, -49.5e-6, -50.9e-6], 50e-6)
    with pytest.raises(BenchError):
        dac.holds_reference([-50e-6, -11e-9], 50e-6)
    with pytest.raises(BenchError):
        dac.holds_reference([], 50e-6)


def test_settled_bias_fails_a_drift_or_a_dead_output():
    print("a settled bias passes, a drifting or dead IDAC fails")
    good = {"iref_early": -50e-6, "iref_late": -50e-6, "idac_early": 180e-6, "idac_late": 180.001e-6,
            "tail": -50e-6}
    assert dac.settled_bias(good)["idac"] == pytest.approx(180.001e-6)
    with pytest.raises(BenchError):
        dac.settled_bias({**good, "idac_late": 181e-6})
    with pytest.raises(BenchError):
        dac.settled_bias({**good, "idac_early": 1.6e-9, "idac_late": 1.6e-9})


def test_replica_points_known_answer_and_dead_replica():
    print("replica points give LSB, span and the static step; a dead replica fails")
    currents = [OFFSET + 511 * LSB, OFFSET + 512.5 * LSB, OFFSET, OFFSET + 1023 * LSB]
    found = dac.point_figures(currents)
    assert found["lsb"] == pytest.approx(LSB)
    assert found["step"] == pytest.approx(1.5)
    assert found["span"] == pytest.approx((4092 + 1023) / 4092)
    with pytest.raises(BenchError):
        dac.point_figures([currents[0], 42e-9, currents[2], currents[3]])
    with pytest.raises(BenchError):
        dac.point_figures(currents[:3])


# Power-up settling

def test_settling_known_answer_and_unsettled_run():
    print("a current that steps to its end value at 145 ns settles then; one that steps in its last period fails")
    period, first = dac.PERIOD, 25e-9
    times = np.linspace(0, first + 40 * period, 40001)
    current = np.where(times < 165e-9, 40e-6, 50e-6)
    # a kick at every REF edge that a single sample would see
    current = current + 5e-6 * (np.mod(times - first, period) < 0.1e-9)
    assert dac.settling(times, [current], first, period, 20e-9) == pytest.approx(145e-9)
    late = np.where(times < times[-1] - period, 40e-6, 50e-6)
    with pytest.raises(BenchError):
        dac.settling(times, [late], first, period, 20e-9)
    with pytest.raises(BenchError):
        dac.settling(times[:100], [current[:100]], first, period, 20e-9)


def test_start_lines_need_the_dac_gate():
    print("initial conditions keep the cells' and the bias nodes and need the DAC gate")
    state = {"xdac.pbias": 1.83, "xrep.dref": 0.68, "vtail": 1.08, "vdda": 2.5, "drive3": 1.2}
    lines = dac.start_lines(state, "ic").splitlines()
    assert lines == [".ic v(vtail)=1.08", ".ic v(xdac.pbias)=1.83", ".ic v(xrep.dref)=0.68"]
    with pytest.raises(BenchError):
        dac.start_lines({"vtail": 1.08}, "nodeset")

