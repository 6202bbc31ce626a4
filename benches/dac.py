"""Tail DAC bench: linearity, span, the 511 to 512 carry, IREF, supply and temperature"""

import math

import numpy as np

from grevo_bench import BenchError, corner, folder, main, measures, report, run

PERIOD = 10e-9
WARM = 150
CODES = 1024
SEGMENTS = 15

# Loads: the replica's diode stand-in on IDAC, the swing resistor on IREF
LOADS = """
VMD IDAC idac_load 0
XLOAD idac_load idac_load 0 0 sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
VMR IREF iref_load 0
XRSW VDDA iref_load 0 rppd w=0.5u l=11.5u
"""

DAC = "XDAC REF C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 B0 B1 B2 IDAC IREF VBN BH0 BH1 BH2 VDDA VDDD 0 tail_dac"

# VBN drives the gate of one contract tail, drain at 0.8 V
VBN_LOAD = """
VTAIL tail_drain 0 0.8
XTAIL tail_drain VBN 0 0 sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
"""


def bit(code, index):
    return (code >> index) & 1


CHECKS = (511, 512, 1023)


def cells():
    """Switched cells in order: binary bits 0 to 5, then segments 1 to 15, with their weights in units."""
    binary = [(f"on{index}", f"off{index}", 2 ** index) for index in range(6)]
    unary = [(f"ons{segment}", f"offs{segment}", 64) for segment in range(1, SEGMENTS + 1)]
    return binary + unary


def cell_states(code):
    """Which cells a code turns on (the thermometer of C9..C6 fills segments from 1)."""
    states = [bit(code, index) for index in range(6)]
    states += [1 if segment <= code >> 6 else 0 for segment in range(1, SEGMENTS + 1)]
    return states


def static_deck(vdd):
    """Operating points of the switch array, then supply and temperature sweeps.

    The flip-flops hold state, so CODE alone defines no operating point of the whole cell. The
    switch gates are driven from the bench at 0 or VDDA instead, and the latch path is checked in
    the carry deck. Point 0 has every switched cell off, point k has cell k alone on, and the last
    points are whole codes that check superposition.
    """
    count = len(cells())
    lines = []
    for position, (on, off, _) in enumerate(cells()):
        points = [position + 1] + [count + 1 + index for index, code in enumerate(CHECKS)
                                   if cell_states(code)[position]]
        weight = " + ".join(f"u(0.5 - abs(v(code) - {point}))" for point in points)
        lines.append(f"BON{position} XDAC.{on} 0 V = v(VDDA) * (1 - ({weight}))")
        lines.append(f"BOFF{position} XDAC.{off} 0 V = v(VDDA) * ({weight})")
    forced = "\n".join(lines)
    last = count + len(CHECKS)
    return f"""
VA VDDA 0 {{vdd}}
VD VDDD 0 {{vddd}}
VREF REF 0 0
VCODE code 0 0
VIN low 0 0
RIN0 low C0 100
RIN1 low C1 100
RIN2 low C2 100
RIN3 low C3 100
RIN4 low C4 100
RIN5 low C5 100
RIN6 low C6 100
RIN7 low C7 100
RIN8 low C8 100
RIN9 low C9 100
RINB0 low B0 100
RINB1 low B1 100
RINB2 low B2 100
{DAC}
{LOADS}
{VBN_LOAD}
{forced}
.control
dc VCODE 0 {last} 1
wrdata cells.txt i(VMD)
alter VCODE dc={last}
dc VA {vdd - 0.1} {vdd + 0.1} 0.1
wrdata supply_top.txt i(VMD) i(VMR)
alter VCODE dc=0
dc VA {vdd - 0.1} {vdd + 0.1} 0.1
wrdata supply_bottom.txt i(VMD) i(VMR)
alter VA dc={vdd}
dc TEMP -40 105 5
wrdata temperature.txt i(VMR) i(VMD)
.endc
"""


def carry_deck(vdd):
    """REF at 100 MHz, CODE 511 to 512 and back, each bit late by its own 50 to 100 ps.

    The supplies ramp up in 1 us and the run starts from zero, because the operating point with
    the flip-flops in it fails at slow. Gear integration, as in the start-up deck.
    """
    skews = [0.0, 60e-12, -50e-12, 80e-12, 20e-12, -80e-12, 50e-12, 10e-12, -30e-12, 100e-12]
    sources = []
    for index in range(10):
        start = bit(511, index)
        times = []
        for change in ((WARM + 1) * PERIOD + 1e-9, (WARM + 3) * PERIOD + 1e-9):
            times.append(change + skews[index])
        level = [start, 1 - start, start] if start != bit(512, index) else [start, start, start]
        points = [f"0 {{vddd*{level[0]}}}"]
        for step, at in enumerate(times):
            points.append(f"{at:.4e} {{vddd*{level[step]}}}")
            points.append(f"{at + 40e-12:.4e} {{vddd*{level[step + 1]}}}")
        sources.append(f"VS{index} drive{index} 0 pwl({' '.join(points)})")
        sources.append(f"RIN{index} drive{index} C{index} 100")
    drives = "\n".join(sources)
    stop = (WARM + 5) * PERIOD
    return f"""
.option reltol=1e-4 abstol=1e-12 method=gear maxord=2
VA VDDA 0 pwl(0 0 1u {{vdd}})
VD VDDD 0 pwl(0 0 1u {{vddd}})
VSR ref_drive 0 pulse(0 {{vddd}} 0 40p 40p {PERIOD / 2 - 40e-12:.4e} {PERIOD:.4e})
RREF ref_drive REF 100
VB low 0 0
RINB0 low B0 100
RINB1 low B1 100
RINB2 low B2 100
{drives}
{DAC}
{LOADS}
{VBN_LOAD}
.control
tran 5p {stop:.4e} 0 100p uic
meas tran before integ i(VMD) from={(WARM + 0.5) * PERIOD:.4e} to={(WARM + 1.5) * PERIOD:.4e}
meas tran after integ i(VMD) from={(WARM + 1.5) * PERIOD:.4e} to={(WARM + 2.5) * PERIOD:.4e}
meas tran high integ i(VMD) from={(WARM + 2.5) * PERIOD:.4e} to={(WARM + 3.5) * PERIOD:.4e}
meas tran back integ i(VMD) from={(WARM + 3.5) * PERIOD:.4e} to={(WARM + 4.5) * PERIOD:.4e}
meas tran supply_a avg i(VA) from={(WARM + 0.5) * PERIOD:.4e} to={(WARM + 1.5) * PERIOD:.4e}
meas tran supply_d avg i(VD) from={(WARM + 0.5) * PERIOD:.4e} to={(WARM + 1.5) * PERIOD:.4e}
meas tran idac_avg avg i(VMD) from={(WARM + 0.5) * PERIOD:.4e} to={(WARM + 1.5) * PERIOD:.4e}
meas tran iref_avg avg i(VMR) from={(WARM + 0.5) * PERIOD:.4e} to={(WARM + 1.5) * PERIOD:.4e}
meas tran v_idac avg v(IDAC) from={(WARM + 0.5) * PERIOD:.4e} to={(WARM + 1.5) * PERIOD:.4e}
meas tran v_iref avg v(IREF) from={(WARM + 0.5) * PERIOD:.4e} to={(WARM + 1.5) * PERIOD:.4e}
meas tran v_vbn avg v(VBN) from={(WARM + 0.5) * PERIOD:.4e} to={(WARM + 1.5) * PERIOD:.4e}
meas tran tail avg i(VTAIL) from={(WARM + 0.5) * PERIOD:.4e} to={(WARM + 1.5) * PERIOD:.4e}
meas tran drift integ i(VMD) from={(WARM - 0.5) * PERIOD:.4e} to={(WARM + 0.5) * PERIOD:.4e}
wrdata carry.txt i(VMD)
.endc
"""


def startup_deck(vdd):
    """VDDA and VDDD ramp from 0 in 1 us; REF starts after 2 us to latch code 0.

    Gear integration here, because trap rings on the npn as VDDA passes 1 V and stops the run.
    """
    return f"""
.option method=gear maxord=2 reltol=1e-4
VA VDDA 0 pwl(0 0 1u {{vdd}})
VD VDDD 0 pwl(0 0 1u {{vddd}})
VSR ref_drive 0 pulse(0 {{vddd}} 2u 40p 40p {PERIOD / 2 - 40e-12:.4e} {PERIOD:.4e})
RREF ref_drive REF 100
VIN low 0 0
RIN0 low C0 100
RIN1 low C1 100
RIN2 low C2 100
RIN3 low C3 100
RIN4 low C4 100
RIN5 low C5 100
RIN6 low C6 100
RIN7 low C7 100
RIN8 low C8 100
RIN9 low C9 100
RINB0 low B0 100
RINB1 low B1 100
RINB2 low B2 100
{DAC}
{LOADS}
{VBN_LOAD}
.control
tran 1n 2.05u 0 1n uic
meas tran iref_end avg i(VMR) from=1.9u to=2u
meas tran idac_end avg i(VMD) from=2.03u to=2.05u
wrdata startup.txt i(VMR)
.endc
"""


def table(name, columns):
    """Columns of a wrdata file (each vector is written as a time/sweep and value pair)."""
    path = folder() / name
    if not path.exists():
        raise BenchError(f"{name} was not written")
    data = np.loadtxt(path, ndmin=2)
    return [data[:, 2 * index + 1] for index in range(columns)], data[:, 0]


def bench():
    where = corner()
    vdd = where["vdd"]

    print("static: cell weights, check codes, supply and temperature", flush=True)
    run("dac_static", static_deck(vdd), minutes=15)
    (points,), _ = table("cells.txt", 1)
    count = len(cells())
    if len(points) != count + 1 + len(CHECKS):
        raise BenchError(f"cell sweep has {len(points)} points")
    weights = points[1:count + 1] - points[0]
    current = np.array([points[0] + np.dot(cell_states(code), weights) for code in range(CODES)])
    checks = points[count + 1:]
    lsb = (checks[-1] - points[0]) / (CODES - 1)
    superposition = float(np.max(np.abs(checks - current[list(CHECKS)])) / lsb)
    steps = np.diff(current) / lsb
    dnl = float(np.max(np.abs(steps - 1)))
    inl = float(np.max(np.abs((current - current[0]) / lsb - np.arange(CODES))))
    span = float(checks[-1] / points[0])
    measured_step = float((checks[1] - checks[0]) / lsb)

    sensitivities = []
    for name in ("supply_top.txt", "supply_bottom.txt"):
        (idac, _), supply = table(name, 2)
        if len(idac) != 3:
            raise BenchError(f"{name} has {len(idac)} points")
        sensitivities.append(abs(idac[2] - idac[0]) / (supply[2] - supply[0]) / idac[1] * 100)

    (iref_temp, _), temps = table("temperature.txt", 2)
    if len(iref_temp) < 20:
        raise BenchError("temperature sweep is short")
    nominal = float(np.interp(where["temp"], temps, iref_temp))
    ref_temp = float((iref_temp.max() - iref_temp.min()) / abs(nominal) * 100)

    print("carry: 511 to 512 and back through the latch", flush=True)
    text = run("dac_carry", carry_deck(vdd), minutes=15)
    found = measures(text, ["before", "after", "high", "back", "supply_a", "supply_d", "idac_avg", "iref_avg",
                            "v_idac", "v_iref", "v_vbn", "tail"])
    up = (found["after"] - found["before"]) / (lsb * PERIOD)
    down = (found["back"] - found["high"]) / (lsb * PERIOD)
    carry = max(abs(up), abs(down))
    power = (abs(found["supply_a"]) - abs(found["idac_avg"]) - abs(found["iref_avg"])) * vdd \
        + abs(found["supply_d"]) * where["vddd"]

    print("start-up on a 1 us supply ramp", flush=True)
    text = run("dac_startup", startup_deck(vdd), minutes=15)
    started = measures(text, ["iref_end", "idac_end"])
    (iref_ramp,), times = table("startup.txt", 1)
    final = started["iref_end"]
    outside = np.nonzero(np.abs(iref_ramp - final) > 0.01 * abs(final))[0]
    if len(outside) == 0 or outside[-1] + 1 >= len(times):
        raise BenchError("IREF never settles within 1% during the start-up run")
    settle = float(times[outside[-1] + 1])

    report({
        "dnl_lsb": dnl,
        "inl_lsb": inl,
        "span_ratio": span,
        "lsb_na": lsb * 1e9,
        "idac_code0_ua": points[0] * 1e6,
        "idac_code1023_ua": checks[-1] * 1e6,
        "superposition_lsb": superposition,
        "step_511_512_lsb": measured_step,
        "carry_shift_lsb": carry,
        "carry_up_lsb": abs(up),
        "carry_down_lsb": abs(down),
        "iref_ua": abs(found["iref_avg"]) * 1e6,
        "vbn_tail_ua": abs(found["tail"]) * 1e6,
        "idac_supply_pct_v": max(sensitivities),
        "ref_temp_pct": ref_temp,
        "v_idac": found["v_idac"],
        "v_iref": found["v_iref"],
        "v_vbn": found["v_vbn"],
        "power_mw": power * 1e3,
        "startup_us": settle * 1e6,
        "idac_after_startup_ua": abs(started["idac_end"]) * 1e6,
    })


if __name__ == "__main__":
    main(bench)
