"""Tail DAC bench: linearity, span, the 511 to 512 carry, IREF, supply, temperature and start-up"""

import numpy as np

from grevo_bench import BenchError, corner, folder, main, measures, report, run

PERIOD = 10e-9
WARM = 3
CODES = 1024
HEADROOM = 0.425

DAC = "XDAC REF C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 B0 B1 B2 IDAC IREF VBN BH0 BH1 BH2 VDDA VDDD 0 tail_dac"

# The replica is the real load of IDAC and IREF
REPLICA = """
VMD IDAC idac_load 0
VMR IREF iref_load 0
XREP idac_load iref_load vtail vp vlow VDDA 0 replica_bias
"""

# The same with VRS carrying the replica's supply current, which the power figure leaves out
REPLICA_METERED = """
VMD IDAC idac_load 0
VMR IREF iref_load 0
VRS VDDA replica_supply 0
XREP idac_load iref_load vtail vp vlow replica_supply 0 replica_bias
"""

# A fixed node at VDDA - 0.425 V stands in for the replica's highest IDAC voltage
HIGH_LOAD = f"""
VMD IDAC 0 {{vdd - {HEADROOM}}}
VMR IREF iref_load 0
XRSW VDDA iref_load 0 rppd w=0.5u l=11.5u
"""

# VBN drives the gate of one contract tail, drain at 0.8 V
VBN_LOAD = """
VTAIL tail_drain 0 0.8
XTAIL tail_drain VBN 0 0 sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
"""

# Operating point of the cell, for the DC runs (VDDA-referred nodes follow the supply)
NODESET = """
.nodeset v(XDAC.pgate)={vdd-0.674} v(XDAC.pcasc)={vdd-0.923} v(XDAC.pbias)={vdd-0.672} v(XDAC.pvbe)={vdd-0.676}
.nodeset v(XDAC.isum)={vdd-0.258} v(XDAC.dsum)={vdd-0.269} v(XDAC.ngate)=0.827 v(XDAC.ncasc)=1.285
.nodeset v(XDAC.sum)=0.822 v(XDAC.vfollow)=1.755 v(XDAC.vbase)=0.709 v(XDAC.start)=0 v(XDAC.vcasc)=1.733
.nodeset v(VBN)=1.29 v(XDAC.vcollect)=0.733 v(XDAC.asource)={vdd-0.27} v(XDAC.bsource)={vdd-0.257}
.nodeset v(XDAC.adrain)=0.418 v(XDAC.bdrain)=0.428 v(XDAC.bsource2)=0.106
"""

# Replica nodes, needed too when the replica is the load
REPLICA_NODESET = """
.nodeset v(idac_load)=1.887 v(vtail)=1.08
"""

BAND_INPUTS = """
VB low 0 0
RINB0 low B0 100
RINB1 low B1 100
RINB2 low B2 100
"""


def bit(code, index):
    return (code >> index) & 1


def code_inputs():
    """CODE bits decoded from the swept voltage of node code, each behind 100 ohm."""
    lines = ["VCODE code 0 0"]
    for index in range(10):
        lines.append(f"BC{index} drive{index} 0 V = {{vddd}} * (floor((v(code) + 0.5) / {2 ** index})"
                     f" - 2 * floor((v(code) + 0.5) / {2 ** (index + 1)}))")
        lines.append(f"RIN{index} drive{index} C{index} 100")
    return "\n".join(lines)


def static_deck(load, sweeps):
    """Codes with REF low, so the latches are transparent and CODE alone sets the switches."""
    runs = "\n".join(f"dc VCODE {first} {last} {step}\nwrdata codes{index}.txt i(VMD)"
                      for index, (first, last, step) in enumerate(sweeps))
    return f"""
VA VDDA 0 {{vdd}}
VD VDDD 0 {{vddd}}
VREF REF 0 0
{code_inputs()}
{BAND_INPUTS}
{DAC}
{NODESET}
{load}
{VBN_LOAD}
.control
{runs}
.endc
"""


def drift_deck(vdd, temp):
    """Supply steps at codes 0 and 1023, then temperature at code 0, into the replica.

    Each sweep starts from the corner's own supply and temperature, where the nodesets hold.
    """
    return f"""
VA VDDA 0 {{vdd}}
VD VDDD 0 {{vddd}}
VREF REF 0 0
{code_inputs()}
{BAND_INPUTS}
{DAC}
{NODESET}
{REPLICA}
{REPLICA_NODESET}
{VBN_LOAD}
.control
alter VCODE dc={CODES - 1}
dc VA {vdd} {vdd + 0.1} 0.1
wrdata supply_top_up.txt i(VMD) i(VMR)
dc VA {vdd} {vdd - 0.1} -0.1
wrdata supply_top_down.txt i(VMD) i(VMR)
alter VCODE dc=0
dc VA {vdd} {vdd + 0.1} 0.1
wrdata supply_bottom_up.txt i(VMD) i(VMR)
dc VA {vdd} {vdd - 0.1} -0.1
wrdata supply_bottom_down.txt i(VMD) i(VMR)
dc TEMP {temp} 105 5
wrdata temperature_up.txt i(VMR) i(VMD)
dc TEMP {temp} -40 -5
wrdata temperature_down.txt i(VMR) i(VMD)
.endc
"""


def carry_deck():
    """REF at 100 MHz from the operating point at code 511; CODE goes to 512 and back.

    Each bit changes 1 ns after a rising edge of REF, late by its own 0 to 100 ps, and the
    latches pass it on the next falling edge.
    """
    skews = [0.0, 60e-12, -50e-12, 80e-12, 20e-12, -80e-12, 50e-12, 10e-12, -30e-12, 100e-12]
    sources = []
    for index in range(10):
        start = bit(511, index)
        level = [start, 1 - start, start] if start != bit(512, index) else [start, start, start]
        points = [f"0 {{vddd*{level[0]}}}"]
        for step, cycle in enumerate((WARM + 1, WARM + 3)):
            at = cycle * PERIOD + 1e-9 + skews[index]
            points.append(f"{at:.4e} {{vddd*{level[step]}}}")
            points.append(f"{at + 40e-12:.4e} {{vddd*{level[step + 1]}}}")
        sources.append(f"VS{index} drive{index} 0 pwl({' '.join(points)})")
        sources.append(f"RIN{index} drive{index} C{index} 100")
    drives = "\n".join(sources)
    stop = (WARM + 5) * PERIOD

    def window(first, last):
        return f"from={first * PERIOD:.4e} to={last * PERIOD:.4e}"

    # REF rises at whole periods and falls half a period later
    return f"""
VA VDDA 0 {{vdd}}
VD VDDD 0 {{vddd}}
VSR ref_drive 0 pulse(0 {{vddd}} {PERIOD:.4e} 40p 40p {PERIOD / 2 - 40e-12:.4e} {PERIOD:.4e})
RREF ref_drive REF 100
{BAND_INPUTS}
{drives}
{DAC}
{NODESET}
{REPLICA_METERED}
{REPLICA_NODESET}
{VBN_LOAD}
.control
tran 5p {stop:.4e} 0 20p
meas tran before integ i(VMD) {window(WARM + 0.5, WARM + 1.5)}
meas tran after integ i(VMD) {window(WARM + 1.5, WARM + 2.5)}
meas tran high integ i(VMD) {window(WARM + 2.5, WARM + 3.5)}
meas tran back integ i(VMD) {window(WARM + 3.5, WARM + 4.5)}
meas tran supply_a avg i(VA) {window(WARM, WARM + 1)}
meas tran supply_d avg i(VD) {window(WARM, WARM + 1)}
meas tran supply_r avg i(VRS) {window(WARM, WARM + 1)}
meas tran idac_avg avg i(VMD) {window(WARM, WARM + 1)}
meas tran iref_avg avg i(VMR) {window(WARM, WARM + 1)}
meas tran v_idac avg v(IDAC) {window(WARM, WARM + 1)}
meas tran v_iref avg v(IREF) {window(WARM, WARM + 1)}
meas tran v_vbn avg v(VBN) {window(WARM, WARM + 1)}
meas tran tail avg i(VTAIL) {window(WARM, WARM + 1)}
.endc
"""


def startup_deck():
    """VDDA and VDDD ramp from 0 in 20 ns; REF starts at 25 ns and latches code 512."""
    inputs = "\n".join(f"RIN{index} {'high' if index == 9 else 'low'} C{index} 100" for index in range(10))
    return f"""
.option method=gear maxord=2 reltol=1e-4
VA VDDA 0 pwl(0 0 20n {{vdd}})
VD VDDD 0 pwl(0 0 20n {{vddd}})
VSR ref_drive 0 pulse(0 {{vddd}} 25n 40p 40p {PERIOD / 2 - 40e-12:.4e} {PERIOD:.4e})
RREF ref_drive REF 100
VHI high 0 pwl(0 0 20n {{vddd}})
{inputs}
{BAND_INPUTS}
{DAC}
{REPLICA}
{VBN_LOAD}
.control
tran 0.1n 400n 0 0.2n uic
meas tran iref_end avg i(VMR) from=380n to=400n
meas tran idac_end avg i(VMD) from=380n to=400n
wrdata startup.txt i(VMR) i(VMD)
.endc
"""


def table(name, columns):
    """Columns of a wrdata file (each vector is written as a time/sweep and value pair)."""
    path = folder() / name
    if not path.exists():
        raise BenchError(f"{name} was not written")
    data = np.loadtxt(path, ndmin=2)
    return [data[:, 2 * index + 1] for index in range(columns)], data[:, 0]


def settling(name, columns, after):
    """Time after the supply ramp from which every listed column stays within 1% of its end."""
    data, times = table(name, columns)
    latest = 0.0
    for values in data:
        final = values[-1]
        outside = np.nonzero(np.abs(values - final) > 0.01 * abs(final))[0]
        if len(outside) == 0:
            continue
        if outside[-1] + 1 >= len(times):
            raise BenchError(f"{name} never settles within 1%")
        latest = max(latest, float(times[outside[-1] + 1]) - after)
    return latest


def linearity():
    """Span, DNL and INL of every code into the highest IDAC voltage."""
    run("dac_codes", static_deck(HIGH_LOAD, [(0, CODES - 1, 1)]), minutes=20)
    (current,), _ = table("codes0.txt", 1)
    if len(current) != CODES:
        raise BenchError(f"code sweep has {len(current)} points")
    lsb = (current[-1] - current[0]) / (CODES - 1)
    steps = np.diff(current) / lsb
    return {
        "span": float(current[-1] / current[0]),
        "dnl": float(np.max(np.abs(steps - 1))),
        "inl": float(np.max(np.abs((current - current[0]) / lsb - np.arange(CODES)))),
        "lsb": float(lsb),
    }


def replica_points():
    """Codes 0, 511, 512 and 1023 into the replica, which is slow to sweep through every code."""
    run("dac_replica", static_deck(REPLICA + REPLICA_NODESET, [(0, CODES - 1, CODES - 1), (511, 512, 1)]), minutes=10)
    (ends,), _ = table("codes0.txt", 1)
    (middle,), _ = table("codes1.txt", 1)
    if len(ends) != 2 or len(middle) != 2:
        raise BenchError("replica points are missing")
    lsb = (ends[1] - ends[0]) / (CODES - 1)
    return {
        "span": float(ends[1] / ends[0]),
        "lsb": float(lsb),
        "low": float(ends[0]),
        "high": float(ends[1]),
        "step": float((middle[1] - middle[0]) / lsb),
    }


def bench():
    where = corner()
    vdd = where["vdd"]

    print(f"static: every code into VDDA - {HEADROOM} V", flush=True)
    high = linearity()
    print("static: end and middle codes into the replica", flush=True)
    replica = replica_points()

    print("drift: supply and temperature", flush=True)
    run("dac_drift", drift_deck(vdd, where["temp"]), minutes=10)
    sensitivities = []
    for name in ("supply_top", "supply_bottom"):
        (rise, _), supply_up = table(f"{name}_up.txt", 2)
        (fall, _), supply_down = table(f"{name}_down.txt", 2)
        if len(rise) != 2 or len(fall) != 2:
            raise BenchError(f"{name} sweeps are short")
        slope = (rise[1] - fall[1]) / (supply_up[1] - supply_down[1])
        sensitivities.append(abs(slope / rise[0]) * 100)
    (iref_up, _), temps_up = table("temperature_up.txt", 2)
    (iref_down, _), temps_down = table("temperature_down.txt", 2)
    iref_temp = np.concatenate([iref_down[::-1], iref_up[1:]])
    temps = np.concatenate([temps_down[::-1], temps_up[1:]])
    if len(iref_temp) < 20:
        raise BenchError("temperature sweep is short")
    nominal = float(np.interp(where["temp"], temps, iref_temp))
    ref_temp = float((iref_temp.max() - iref_temp.min()) / abs(nominal) * 100)

    print("carry: 511 to 512 and back through the latches", flush=True)
    text = run("dac_carry", carry_deck(), minutes=10)
    found = measures(text, ["before", "after", "high", "back", "supply_a", "supply_d", "supply_r", "idac_avg", "iref_avg",
                            "v_idac", "v_iref", "v_vbn", "tail"])
    lsb = replica["lsb"]
    up = (found["after"] - found["before"]) / (lsb * PERIOD)
    down = (found["back"] - found["high"]) / (lsb * PERIOD)
    carry = max(abs(up), abs(down))
    power = (abs(found["supply_a"]) - abs(found["supply_r"]) - abs(found["idac_avg"])) * vdd \
        + abs(found["supply_d"]) * where["vddd"]

    print("start-up on a 20 ns supply ramp", flush=True)
    text = run("dac_startup", startup_deck(), minutes=10)
    started = measures(text, ["iref_end", "idac_end"])
    settle = settling("startup.txt", 2, 20e-9)

    report({
        "dnl_lsb": high["dnl"],
        "inl_lsb": high["inl"],
        "span_headroom": high["span"],
        "span_ratio": replica["span"],
        "lsb_na": replica["lsb"] * 1e9,
        "idac_code0_ua": abs(replica["low"]) * 1e6,
        "idac_code1023_ua": abs(replica["high"]) * 1e6,
        "step_511_512_lsb": replica["step"],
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
        "startup_ns": settle * 1e9,
        "idac_after_startup_ua": abs(started["idac_end"]) * 1e6,
    })


if __name__ == "__main__":
    main(bench)
