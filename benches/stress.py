# Device limits through power-up

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import grevo_bench as bench

CODE = 512
BAND = 3
OVER = re.compile(r"(?m)^Instance: (\S+) Model: \S+ Time: \S+ \|(Vce|Vbe)\|=\S+ has exceeded")


def deck():
    """The analog top ramped up from zero with every npn13G2 limit reported."""
    root = bench.ROOT
    code = " ".join(f"c{index}" for index in range(10))
    band = " ".join(f"b{index}" for index in range(3))
    levels = "\n".join([f"vc{index} c{index} 0 {{vddd*{(CODE >> index) & 1}}}" for index in range(10)]
                       + [f"vb{index} b{index} 0 {{vddd*{(BAND >> index) & 1}}}" for index in range(3)])
    return f"""
.include "{root / 'cells' / 'ring.sp'}"
.include "{root / 'cells' / 'grevo.sp'}"
.option warn=1 maxwarns=100000

* supplies ramped from zero
vdda vdda 0 pwl(0 0 20n {{vdd}})
vddd vddd 0 pwl(0 0 20n {{vddd}})

* reference and static controls
vrefsrc refsrc 0 pulse(0 {{vddd}} 25n 50p 50p 4.95n 10n)
rref refsrc ref 100
{levels}
vratio0 ratio0 0 0
vratio1 ratio1 0 {{vddd}}
vhold hold 0 0
vinj inj_en 0 {{vddd}}
vdivrst div_rst 0 pwl(0 {{vddd}} 30n {{vddd}} 30.05n 0)

xana ref {code} {band} ratio0 ratio1 hold inj_en div_rst early win0 win1 tc
+ ckip ckin ckqp ckqn vdda vddd 0 grevo
cip ckip 0 50f
cin ckin 0 50f
cqp ckqp 0 50f
cqn ckqn 0 50f

.control
tran 5p 78n 0 20p
meas tran vdda_end find v(vdda) at=78n
.endc
"""


def run():
    text = bench.run("stress", deck(), minutes=30)
    bench.measures(text, ["vdda_end"])
    devices = sorted({match[0] for match in OVER.findall(text)})
    for device in devices[:20]:
        print(f"over limit: {device}", flush=True)
    bench.report({"npn_over_limit": len(devices)})


if __name__ == "__main__":
    bench.main(run)
