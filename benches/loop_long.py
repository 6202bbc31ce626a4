# Closed-loop testbench on transistors, one run from the supply ramp

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

import grevo_bench as bench
import loop

from loop import BANDS, RATIO, REF_PERIOD, REF_RISE, START_OFFSET_LSB, TARGET_HZ, controller_file

# The DAC's reference drifts for about 200 ns after the supply ramp. The ring runs free at
# the preset pins while the controller is disabled, so the bench probes the lock point
# after that drift, then presets the controller and enables it.
RESET_END = 20e-9
PROBE_START = 200e-9
BAND_SLOT = 10e-9
CODE_SLOT = 20e-9
PROBE_WINDOW = 5e-9
PROBE_CYCLES = 8
MID_CODE = 512
PROBE_BAND = 4
PROBE_CODE = 768
# Pins change 1 ns into a period. The controller takes them at that period's REF rising
# edge and the DAC latches its new band and code at the falling edge after it.
PIN_LEAD = 1e-9
LATCH_DELAY = REF_RISE + REF_PERIOD / 2
COMPUTE = 320e-9
RELEASE = 340e-9
TRACK_PERIODS = 62
MEASURED = 16
STEP = 5e-12
# EARLY is checked against the sign of the measured error only where the error is larger
# than the detector's offset limit.
SIGN_DEAD_ZONE = 3e-12

SAVED = {short: name for short, name in loop.SAVED.items() if not short.startswith("f")}


def pwl(points):
    return " ".join(f"{time * 1e9:.4f}n {{{value}}}" for time, value in points)


def probe_slots():
    """(band, code, start, length) of each probe of the free-running ring: every band at mid
    code, then PROBE_BAND at PROBE_CODE."""
    if not PIN_LEAD < REF_RISE:
        raise bench.BenchError("the preset pins must change before the REF rising edge of their period")
    slots, start = [], PROBE_START
    for band in [PROBE_BAND] + [band for band in range(BANDS) if band != PROBE_BAND]:
        slots.append((band, MID_CODE, start, BAND_SLOT))
        start += BAND_SLOT
    slots.append((PROBE_BAND, PROBE_CODE, start, CODE_SLOT))
    if start + CODE_SLOT + LATCH_DELAY > COMPUTE:
        raise bench.BenchError("the probes run past the lock-point computation")
    return slots


def probe_name(slot):
    """Name of a probe's frequency in the control lines and the log."""
    band, code, _, _ = slot
    return f"probe_band{band}" if code == MID_CODE else "probe_code"


def probe_window(slot):
    """Start of the measured window of a probe, which ends a latch delay after its slot."""
    _, _, start, length = slot
    return start + length + LATCH_DELAY - PROBE_WINDOW


def lock_code(band_hz, probe_hz):
    """Band and code of the free-running ring nearest the target frequency.

    band_hz holds each band's frequency at MID_CODE, and probe_hz PROBE_BAND's at PROBE_CODE.
    The frequency is taken as proportional to (offset + code), with the offset fitted to the
    two points of PROBE_BAND. The band whose code comes nearest MID_CODE is kept.
    """
    band_hz = [float(value) for value in band_hz]
    if len(band_hz) != BANDS or not all(np.isfinite(band_hz + [probe_hz])):
        raise bench.BenchError("the probe frequencies are incomplete")
    slope = (probe_hz - band_hz[PROBE_BAND]) / (PROBE_CODE - MID_CODE)
    if not slope > 0:
        raise bench.BenchError("the free-running frequency does not rise with the code")
    offset = band_hz[PROBE_BAND] / slope - MID_CODE
    codes = [(offset + MID_CODE) * TARGET_HZ / value - offset for value in band_hz]
    reachable = [band for band in range(BANDS) if 0 <= codes[band] <= 1023]
    if not reachable:
        raise bench.BenchError(f"no band reaches {TARGET_HZ / 1e9:g} GHz within its codes")
    band = min(reachable, key=lambda index: abs(codes[index] - MID_CODE))
    return band, int(np.floor(codes[band] + 0.5))


def probe_control(slots, vddd):
    """Control lines that measure the probes, pick the lock point and set the preset pins.

    They repeat lock_code() in ngspice's own language, because the preset must be set inside
    the run; the bench checks afterwards that both give the same answer.
    """
    ring = "probe_ring"
    lines = [f"let {ring} = v(xana.xring.s4n)-v(xana.xring.s4p)"]
    for slot in slots:
        name, window = probe_name(slot), probe_window(slot)
        lines += [f"meas tran {name}_a when {ring}=0 rise=1 td={window:.4e}",
                  f"meas tran {name}_b when {ring}=0 rise={PROBE_CYCLES + 1} td={window:.4e}",
                  f"let {name} = {PROBE_CYCLES}/({name}_b-{name}_a)",
                  f"print {name}"]
    lines += [f"let slope = (probe_code-probe_band{PROBE_BAND})/{PROBE_CODE - MID_CODE}",
              f"let offset = probe_band{PROBE_BAND}/slope-{MID_CODE}",
              "let best = 1e6", "let pick_band = -1", "let pick_code = -1"]
    for band in range(BANDS):
        lines += [f"let code_b = (offset+{MID_CODE})*{TARGET_HZ:.6e}/probe_band{band}-offset",
                  f"if (code_b >= 0) & (code_b <= 1023) & (abs(code_b-{MID_CODE}) < best)",
                  f"let best = abs(code_b-{MID_CODE})", f"let pick_band = {band}",
                  "let pick_code = floor(code_b+0.5)", "end"]
    lines += ["print pick_band", "print pick_code",
              "if pick_band < 0", "echo no band reaches the target", "quit", "end",
              f"let preset = pick_code+{START_OFFSET_LSB}",
              "if preset > 1023", f"let preset = pick_code-{START_OFFSET_LSB}", "end"]
    for index in range(10):
        lines += [f"let bit = floor(preset/{2 ** index})-2*floor(preset/{2 ** (index + 1)})",
                  f"let level = bit*{vddd}", f"alter vxc{index} dc = $&level"]
    for index in range(3):
        lines += [f"let bit = floor(pick_band/{2 ** index})-2*floor(pick_band/{2 ** (index + 1)})",
                  f"let level = bit*{vddd}", f"alter vxb{index} dc = $&level"]
    return "\n".join(lines)


def transient(marks, stop, compute):
    """The transient in steps: it stops after each mark to print the time reached, and after
    COMPUTE to run the compute lines.

    Only one stop is set at a time, because a stop on 'time > mark' stays true, and one on
    equality is missed when no time point falls on the mark.
    """
    lines = [f"stop when time > {marks[0]:.4e}", f"tran {STEP} {stop:.4e} 0 {STEP} uic"]
    for index, mark in enumerate(marks):
        if abs(mark - COMPUTE) < 1e-12:
            lines.append(compute)
        # A shell echo reaches the pipe at once, where ngspice's own output waits in its buffer
        lines += [f"shell echo progress {mark * 1e9:.0f} ns of {stop * 1e9:.0f} ns", "delete all"]
        if index + 1 < len(marks):
            lines.append(f"stop when time > {marks[index + 1]:.4e}")
        lines.append("resume")
    return "\n".join(lines)


def preset_sources(slots):
    """Preset pins: a PWL through the probes, which ends at zero before the computation, in
    series with a DC source that the computation sets to the preset."""
    lines = []
    for name, width, pick in (("c", 10, lambda slot: slot[1]), ("b", 3, lambda slot: slot[0])):
        for bit in range(width):
            points = [(0, f"vddd*{(pick(slots[0]) >> bit) & 1}")]
            for slot in slots[1:]:
                change = slot[2] + PIN_LEAD
                points += [(change - 50e-12, points[-1][1]), (change, f"vddd*{(pick(slot) >> bit) & 1}")]
            points += [(COMPUTE - 1e-9, points[-1][1]), (COMPUTE - 0.95e-9, 0)]
            lines += [f"vp{name}{bit} xp{name}{bit} 0 pwl({pwl(points)})",
                      f"vx{name}{bit} ap{name}{bit} xp{name}{bit} dc 0"]
    return "\n".join(lines)


def deck(corner):
    """The whole transistor loop around the controller in d_cosim."""
    root = bench.ROOT
    vvp = controller_file()
    slots = probe_slots()
    preset_code = " ".join(f"pc{index}" for index in range(10))
    preset_band = " ".join(f"pb{index}" for index in range(3))
    code_nodes = " ".join(f"c{index}" for index in range(10))
    band_nodes = " ".join(f"b{index}" for index in range(3))
    stop = RELEASE + TRACK_PERIODS * REF_PERIOD
    vectors = " ".join(SAVED.values())
    pins = [f"c{index}" for index in range(10)] + [f"b{index}" for index in range(3)] + ["ratio0", "ratio1", "hold", "inj_en", "div_rst"]
    driven = " ".join(f"d_{pin}" for pin in pins)
    drivers = "\n".join(f"rdrive_{pin} d_{pin} {pin} 500" for pin in pins)
    fixed = " ".join(["fixed"] * 9)
    fixed_digital = " ".join(f"dfixed{index}" for index in range(9))
    fraction_queue = " ".join(f"qf{index}" for index in range(6))
    fraction = " ".join(f"f{index}" for index in range(6))

    control = transient(sorted(set(np.arange(50e-9, stop, 50e-9).round(12)) | {COMPUTE}), stop,
                        probe_control(slots, corner["vddd"]))
    return f"""
.include "{root / 'cells' / 'ring.sp'}"
.include "{root / 'cells' / 'grevo.sp'}"

* supplies ramped from zero, as the whole IP has no operating point of its own
vdda vdda 0 pwl(0 0 10n {{vdd}})
vddd vddd 0 pwl(0 0 10n {{vddd}})

* reference, 1.2 V CMOS behind its driver's resistance
vrefsrc refsrc 0 pulse(0 {{vddd}} {REF_RISE * 1e9:g}n 50p 50p 4.95n 10n)
rref refsrc ref 100

* controller reset, then enable once the lock point is preset
vrst arst 0 pwl(0 0 {RESET_END * 1e9:.3f}n 0 {RESET_END * 1e9 + 0.05:.3f}n {{vddd}})
ven aen 0 pwl(0 0 {RELEASE * 1e9:.3f}n 0 {RELEASE * 1e9 + 0.05:.3f}n {{vddd}})

* preset pins, stepped through the probes of the free-running ring
{preset_sources(slots)}

* analog top with its output loads
xana ref {code_nodes} {band_nodes} ratio0 ratio1 hold inj_en div_rst early win0 win1 tc
+ ckip ckin ckqp ckqn vdda vddd 0 grevo
cip ckip 0 50f
cin ckin 0 50f
cqp ckqp 0 50f
cqn ckqn 0 50f

* controller in d_cosim with 50 ps bridges
.model to_digital adc_bridge(in_low={{0.3*vddd}} in_high={{0.7*vddd}} rise_delay=50p fall_delay=50p)
.model to_analog dac_bridge(out_low=0 out_high={{vddd}} out_undef={{vddd/2}} input_load=1f t_rise=50p t_fall=50p)
.model controller d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=50p
aclk [ref arst aen early win0 win1 {' '.join(f'apc{i}' for i in range(10))} {' '.join(f'apb{i}' for i in range(3))} {fixed}]
+ [dclk drst den dearly dwin0 dwin1 {preset_code} {preset_band} {fixed_digital}] to_digital
actl [dclk drst den dearly dwin0 dwin1 {preset_code} {preset_band} {fixed_digital}]
+ [qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qb0 qb1 qb2 qr0 qr1 qhold qinj qrst qg0 qg1 qg2 {fraction_queue} qlock] controller
aout [qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qb0 qb1 qb2 qr0 qr1 qhold qinj qrst qg0 qg1 qg2 {fraction_queue} qlock]
+ [{driven} gear0 gear1 gear2 {fraction} lock] to_analog

* fraction and gear presets at zero, the coarse gear
vfixed fixed 0 0

* output resistance of the controller's cells
{drivers}

.control
save {vectors}
{control}
set wr_singlescale
set wr_vecnames
wrdata loop.txt {vectors}
.endc
"""


def preset(log):
    """Band and code that the run chose, checked against lock_code() on its own probes."""
    names = [f"probe_band{band}" for band in range(BANDS)] + ["probe_code"]
    found = bench.measures(log, names + ["pick_band", "pick_code"])
    band, code = lock_code([found[name] for name in names[:BANDS]], found["probe_code"])
    if (band, code) != (round(found["pick_band"]), round(found["pick_code"])):
        raise bench.BenchError(f"the run chose band {found['pick_band']:g}, code {found['pick_code']:g}, "
                               f"where lock_code() gives band {band}, code {code}")
    print("free-running at code 512: " + ", ".join(f"{found[name] / 1e9:.4f}" for name in names[:BANDS])
          + f" GHz; band {PROBE_BAND} at code {PROBE_CODE}: {found['probe_code'] / 1e9:.4f} GHz", flush=True)
    preset_code = code + START_OFFSET_LSB if code + START_OFFSET_LSB <= 1023 else code - START_OFFSET_LSB
    print(f"estimated lock point band {band}, code {code}; preset code {preset_code}", flush=True)
    return band, preset_code


def run():
    corner = bench.corner()
    log = bench.run("loop", deck(corner), minutes=175)
    _, code = preset(log)
    found = loop.figures(bench.folder() / "loop.txt", corner, MEASURED)
    found["start_offset_lsb"] = code - (found["code_min"] + found["code_max"]) / 2
    bench.report(found)


if __name__ == "__main__":
    bench.main(run)
