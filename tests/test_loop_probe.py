# Lock-point probe of the loop bench, in Python and in ngspice's control language

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import grevo_bench
import loop_long as loop

# Free-running frequencies of a ring at mid code, fastest band first, and PROBE_BAND at PROBE_CODE
BANDS_HZ = [3.65e9, 3.30e9, 2.99e9, 2.74e9, 2.52e9, 2.31e9, 2.15e9, 2.01e9]
PROBE_HZ = 2.64e9
VDDD = 1.2


def expected(bands_hz, probe_hz):
    """The lock point worked by hand from the proportional model."""
    slope = (probe_hz - bands_hz[4]) / (768 - 512)
    offset = bands_hz[4] / slope - 512
    codes = [(offset + 512) * 3.2e9 / value - offset for value in bands_hz]
    return codes


def test_lock_code_known_answer():
    codes = expected(BANDS_HZ, PROBE_HZ)
    band, code = loop.lock_code(BANDS_HZ, PROBE_HZ)
    # Band 1 is 3.3 GHz at mid code, so it needs about 150 codes fewer, nearest mid code
    assert band == 1
    assert code == int(np.floor(codes[1] + 0.5))
    assert 330 < code < 400


def test_lock_code_picks_the_band_nearest_mid_code_in_either_order():
    # Swap which of two bands lies nearer mid code
    near_upper = list(BANDS_HZ)
    near_upper[1], near_upper[2] = 3.25e9, 3.10e9
    assert loop.lock_code(near_upper, PROBE_HZ)[0] == 1
    near_lower = list(BANDS_HZ)
    near_lower[1], near_lower[2] = 3.45e9, 3.17e9
    assert loop.lock_code(near_lower, PROBE_HZ)[0] == 2


def test_lock_code_rejects_a_falling_probe_and_an_unreachable_target():
    with pytest.raises(grevo_bench.BenchError, match="does not rise"):
        loop.lock_code(BANDS_HZ, 2.40e9)
    with pytest.raises(grevo_bench.BenchError, match="no band reaches"):
        loop.lock_code([value / 2 for value in BANDS_HZ], PROBE_HZ / 2)
    with pytest.raises(grevo_bench.BenchError, match="incomplete"):
        loop.lock_code(BANDS_HZ[:7], PROBE_HZ)
    with pytest.raises(grevo_bench.BenchError, match="incomplete"):
        loop.lock_code(BANDS_HZ[:7] + [float("nan")], PROBE_HZ)


def probe_deck(bands_hz, probe_hz):
    """A ring stand-in whose frequency steps through the probes, with the bench's control lines."""
    slots = loop.probe_slots()
    frequencies = [bands_hz[band] if code == loop.MID_CODE else probe_hz for band, code, _, _ in slots]
    points = [(0, frequencies[0])]
    for slot, value in zip(slots, frequencies):
        # Take the new setting at the REF falling edge after the first rising edge that
        # follows the pin change, as the controller and the DAC do
        pins = slot[2] + loop.PIN_LEAD
        rise = loop.REF_RISE + np.ceil((pins - loop.REF_RISE) / loop.REF_PERIOD) * loop.REF_PERIOD
        begin = rise + loop.REF_PERIOD / 2
        points += [(begin - 10e-12, points[-1][1]), (begin, value)]
    # Hold the last value, because a B-source PWL carries its last slope on
    points.append((1.0, points[-1][1]))
    table = ", ".join(f"{time:.6e}, {value:.6e}" for time, value in points)
    stop = loop.COMPUTE + 2e-9
    return f"""* lock-point probe check
.param vddd={VDDD}
.subckt stand_in
* a sine of each probe's frequency, with a phase step between probes
bp s4p 0 v = -sin(2*3.141592653589793*pwl(time, {table})*time)
bn s4n 0 v = sin(2*3.141592653589793*pwl(time, {table})*time)
.ends stand_in
.subckt top
xring stand_in
.ends top
xana top
{loop.preset_sources(slots)}
.control
{loop.transient([100e-9, loop.COMPUTE], stop, loop.probe_control(slots, VDDD))}
{chr(10).join(f"meas tran level_c{index} find v(apc{index}) at={stop:.4e}" for index in range(10))}
{chr(10).join(f"meas tran level_b{index} find v(apb{index}) at={stop:.4e}" for index in range(3))}
.endc
.end
"""


def test_control_lines_agree_with_lock_code(tmp_path):
    assert shutil.which("ngspice"), "ngspice is missing, so the control-line probe cannot run"
    deck = tmp_path / "probe.sp"
    deck.write_text(probe_deck(BANDS_HZ, PROBE_HZ))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300, env={**os.environ, "HOME": str(tmp_path)})
    log = done.stdout + done.stderr
    print(log[-3000:])
    # Check each stop came once, in order, with the computation after the probes
    marks = [line for line in log.splitlines() if "condition met" in line]
    assert len(marks) == 2 and "1e-07" in marks[0] and "3.2e-07" in marks[1]
    band, code = loop.preset(log)
    assert (band, code) == (1, loop.lock_code(BANDS_HZ, PROBE_HZ)[1] + loop.START_OFFSET_LSB)
    levels = grevo_bench.measures(log, [f"level_c{index}" for index in range(10)]
                                  + [f"level_b{index}" for index in range(3)])
    pins = sum(round(levels[f"level_c{index}"] / VDDD) << index for index in range(10))
    pins_band = sum(round(levels[f"level_b{index}"] / VDDD) << index for index in range(3))
    assert (pins_band, pins) == (band, code)
