# Closed-loop testbench on transistors

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import grevo_bench as bench
import measure
import ring

RATIO = 32
REF_PERIOD = 10e-9
TARGET_HZ = RATIO / REF_PERIOD
START_OFFSET_LSB = 16
RELEASE = 100e-9
PERIODS = 66
MEASURED = 16
STEP = 6.25e-12
SAVED = {
    "s4p": "v(xana.xring.s4p)", "s4n": "v(xana.xring.s4n)", "rp": "v(xana.rp)", "rn": "v(xana.rn)",
    "ckip": "v(ckip)", "ckin": "v(ckin)", "ckqp": "v(ckqp)", "ckqn": "v(ckqn)", "early": "v(early)",
    "hold": "v(hold)", "gear0": "v(gear0)", "gear1": "v(gear1)", "gear2": "v(gear2)",
    "ivdda": "i(vdda)", "ivddd": "i(vddd)",
}


def deck(band, code, corner):
    """The whole transistor loop around the controller in d_cosim."""
    root = bench.ROOT
    vvp = root / "build" / "rtl" / "grevo_cosim.vvp"
    if not vvp.exists():
        raise bench.BenchError(f"{vvp} is missing; run make rtl")
    preset_code = " ".join(f"pc{index}" for index in range(10))
    preset_band = " ".join(f"pb{index}" for index in range(3))
    code_nodes = " ".join(f"c{index}" for index in range(10))
    band_nodes = " ".join(f"b{index}" for index in range(3))
    sources = "\n".join(
        [f"vpc{index} apc{index} 0 {{vddd*{(code >> index) & 1}}}" for index in range(10)]
        + [f"vpb{index} apb{index} 0 {{vddd*{(band >> index) & 1}}}" for index in range(3)])
    stop = PERIODS * REF_PERIOD
    vectors = " ".join(SAVED.values())
    pins = [f"c{index}" for index in range(10)] + [f"b{index}" for index in range(3)] + ["ratio0", "ratio1", "hold", "inj_en", "div_rst"]
    driven = " ".join(f"d_{pin}" for pin in pins)
    drivers = "\n".join(f"rdrive_{pin} d_{pin} {pin} 500" for pin in pins)
    return f"""
.include "{root / 'cells' / 'ring.sp'}"
.include "{root / 'cells' / 'grevo.sp'}"

* supplies ramped from zero, as the whole IP has no operating point of its own
vdda vdda 0 pwl(0 0 10n {{vdd}})
vddd vddd 0 pwl(0 0 10n {{vddd}})

* reference, 1.2 V CMOS behind its driver's resistance
vrefsrc refsrc 0 pulse(0 {{vddd}} 2.5n 50p 50p 4.95n 10n)
rref refsrc ref 100

* controller reset, enable and preset
vrst arst 0 pwl(0 0 {RELEASE * 1e9:.3f}n 0 {RELEASE * 1e9 + 0.05:.3f}n {{vddd}})
ven aen 0 {{vddd}}
{sources}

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
.model delay50 d_buffer(rise_delay=50p fall_delay=50p input_load=1f)
.model controller d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=50p
aclk [ref arst aen early win0 win1 {' '.join(f'apc{i}' for i in range(10))} {' '.join(f'apb{i}' for i in range(3))}]
+ [dclk drst den dearly dwin0 dwin1 {preset_code} {preset_band}] to_digital
actl [dclk drst den dearly dwin0 dwin1 {preset_code} {preset_band}]
+ [qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qb0 qb1 qb2 qr0 qr1 qhold qinj qrst qg0 qg1 qg2] controller
aout [qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qb0 qb1 qb2 qr0 qr1 qhold qinj qrst qg0 qg1 qg2]
+ [{driven} gear0 gear1 gear2] to_analog

* output resistance of the controller's cells
{drivers}

.control
save {vectors}
tran {STEP} {stop:.4e} 0 {STEP} uic
set wr_singlescale
set wr_vecnames
wrdata loop.txt {vectors}
.endc
"""


def figures(path, corner):
    """Lock error, jitter, duty and power over the last reference periods."""
    data = measure.read_wrdata(path, list(SAVED.values()))
    columns = {short: data[name] for short, name in SAVED.items()}
    time = data["time"]

    ref_edges = measure.crossings(time, columns["rp"], columns["rn"], "rise")
    ring_edges = measure.crossings(time, columns["s4n"], columns["s4p"], "rise")
    release = measure.crossings(time, columns["hold"], 0.5 * corner["vddd"], "fall")[0]
    after = ref_edges[ref_edges > release]
    if len(after) < MEASURED + 4:
        raise bench.BenchError("too few reference edges after the release")
    first_injection = after[1]
    errors = measure.lock_errors(after[1:], ring_edges, RATIO, first_injection)
    window_start = after[-MEASURED - 1]
    last = errors[-MEASURED:]

    # final gear reached before the window
    gear = 4 * columns["gear2"] + 2 * columns["gear1"] + columns["gear0"]
    final = time[(gear > 5.5 * corner["vddd"])]
    if not len(final) or final[0] > window_start:
        raise bench.BenchError("the final gear was not reached before the measured periods")

    # EARLY must change sign both ways in the window
    samples = [columns["early"][time.searchsorted(edge + 2e-9)] > 0.5 * corner["vddd"] for edge in after[-MEASURED:-1]]
    up, down = measure.sign_changes([int(sample) for sample in samples])
    if not (up and down):
        raise bench.BenchError(f"EARLY did not change sign both ways in the last {MEASURED} periods ({up} up, {down} down)")

    stop = after[-1]
    outputs = {}
    for name, positive, negative in (("i", "ckip", "ckin"), ("q", "ckqp", "ckqn")):
        rise = measure.crossings(time, columns[positive], columns[negative], "rise")
        fall = measure.crossings(time, columns[positive], columns[negative], "fall")
        keep = lambda edges: edges[(edges >= window_start) & (edges <= stop)]
        outputs[name] = (keep(rise), keep(fall))
    jitter = max(measure.deterministic_jitter_pp(edges) for pair in outputs.values() for edges in pair)
    duties = []
    for rise, fall in outputs.values():
        duty = measure.duty_cycles(rise, fall)
        duties += [duty, [100 - value for value in duty]]
    duty_min, duty_max = measure.duty_range(duties)
    power = measure.power_mw(time, {"vdda": columns["ivdda"], "vddd": columns["ivddd"]},
                             {"vdda": corner["vdd"], "vddd": corner["vddd"]}, window_start, stop)
    return {
        "lock_error_ps": max(abs(value) for value in last) * 1e12,
        "dj_pp_ps": jitter * 1e12,
        "power_mw": power,
        "duty_min_pct": duty_min,
        "duty_max_pct": duty_max,
        "early_changes": up + down,
    }


def free_running(slots, name):
    """Frequency of each (band, code) slot of the ring, injection off.

    The ring is biased by bench currents of the DAC's nominal values, because the whole IP has
    no operating point to start from and the DAC's reference needs about 150 ns to settle.
    The loop corrects what this estimate misses.
    """
    bench.run(name, ring.deck(slots, False), minutes=20)
    waves = measure.read_wrdata(bench.folder() / "ring.txt", ring.VECTORS)
    return [result["f"] for result in ring.analyse(waves, slots)[1]]


def lock_point():
    """Band and code that put the free-running ring nearest the target.

    The frequency follows the tail current, so a code is estimated from f in proportion to
    (4092 + code), then checked once at that code and corrected in the same way.
    """
    middle = 512
    found = free_running([(band, middle, 0.0) for band in range(ring.BANDS)], "bands")
    print("bands at code 512: " + ", ".join(f"{frequency / 1e9:.3f}" for frequency in found) + " GHz", flush=True)
    codes = [round((4092 + middle) * TARGET_HZ / frequency - 4092) for frequency in found]
    band = min(range(ring.BANDS), key=lambda index: abs(codes[index] - middle))
    code = codes[band]
    if not 0 <= code <= 1023:
        raise bench.BenchError(f"no band reaches {TARGET_HZ / 1e9:g} GHz within its codes")
    checked = free_running([(band, code, 0.0)], "code")[0]
    code = round((4092 + code) * TARGET_HZ / checked - 4092)
    print(f"band {band} at code {code}: estimated lock point, {checked / 1e9:.4f} GHz before correction", flush=True)
    return band, code


def run():
    corner = bench.corner()
    band, lock_code = lock_point()
    code = lock_code + START_OFFSET_LSB
    print(f"preset band {band}, code {code} ({START_OFFSET_LSB} LSB above the estimated lock code {lock_code})", flush=True)
    bench.run("loop", deck(band, code, corner), minutes=95)
    bench.report(figures(bench.folder() / "loop.txt", corner))


if __name__ == "__main__":
    bench.main(run)
