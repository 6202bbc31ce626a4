"""Detector offset at stage 1's inputs"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import grevo_bench as gb

# REF rises at PRESET, which clears EARLY while the ring input is low, and again at TEST.
# The ring input toggles at 3.2 GHz, and the replaced edge is its fourth rising edge. The
# clock edge reaches the detector about 0.1 ns after TEST, EARLY has resolved within 0.45 ns
# of it in every run so far, and a trial that has not settled by STOP fails.
PRESET = 100e-12
TEST = 1.2e-9
RING_PERIOD = 312.5e-12
STOP = TEST + 0.8e-9
STEP_MAX = 1e-12

# Search for the ring delay at which EARLY flips. The first trial starts the ring's fourth
# rising edge RING_DELAY after TEST, which puts its crossing within a picosecond of the
# reference's at typical. Where it lies more than REACH away, as at slow and fast, the next
# trial has the crossings aligned. The trials then step out by REACH, doubled each time up to
# FARTHEST, until EARLY flips, and the bracket is then halved until it is no wider than
# BRACKET.
RING_DELAY = 58e-12
REACH = 1.5e-12
FARTHEST = 24e-12
BRACKET = 0.094e-12
TRIALS = 16

# Tail DAC alone, powered up from zero with code and band held low.
# Its operating point is found by a power-up ramp because a plain op can take many
# minutes at fast. The ramp runs under Gear, because the DAC's Vbe branch stopped trap on a
# vanishing time step at one mismatch sample.
BIAS = """
.option method=gear
Vdda vdda 0 pwl(0 0 200n {vdd})
Vddd vddd 0 pwl(0 0 200n {vddd})
Vref ref 0 pulse(0 {vddd} 300n 1n 1n 100n 2u)
Xdac ref c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 b0 b1 b2 idac iref vbn bh0 bh1 bh2 vdda vddd 0 tail_dac
Rc0 c0 0 1k
Rc1 c1 0 1k
Rc2 c2 0 1k
Rc3 c3 0 1k
Rc4 c4 0 1k
Rc5 c5 0 1k
Rc6 c6 0 1k
Rc7 c7 0 1k
Rc8 c8 0 1k
Rc9 c9 0 1k
Rb0 b0 0 1k
Rb1 b1 0 1k
Rb2 b2 0 1k
Ridac idac 0 5k
Riref vdda iref 10k

.control
tran 1n 1u 0 2n uic
meas tran vbn_early find v(vbn) at=0.9u
meas tran vbn_late find v(vbn) at=1u
let drift = abs(vbn_late - vbn_early)
if drift gt 1m
  echo "Error: VBN still moves $&drift V at 1 us"
end
echo "vbn_bias = $&vbn_late"
.endc
"""

# The ring input (rip, rin) is stage 1's INP, INN, which is stage 4's output crossed. Its
# rising edge is the one the reference replaces. The stage 4 tap sees the same nets
# uncrossed (INP = rin), so DP - DN falls on that edge, and EARLY goes high when the ring
# edge came first.
CIRCUIT = """
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vddd}}
Vdda_rb vdda_rb 0 {{vdd}}
Vddd_rb vddd_rb 0 {{vddd}}
Vdda_pd vdda_pd 0 {{vdd}}
Vddd_pd vddd_pd 0 {{vddd}}

* Tail bias at the DAC's own operating point
* The DAC is solved in its own deck because its devices would make every time step of
* this one 30 times slower.
Vbias vbn 0 {vbn}

* Reference into the buffer
Vref refs 0 pulse(0 {{vddd}} {preset} 40p 40p {high} {period})
Rref refs ref 50
Xrb ref rp rn vbn vdda_rb vddd_rb 0 ref_buffer

* Stage 1 reference pair with its wire, selected
XQR1 rc1 rp rem 0 npn13G2 Nx=1
XQR2 rc2 rn rem 0 npn13G2 Nx=1
Rrc1 vdda rc1 300
Rrc2 vdda rc2 300
Irem rem 0 1m
Cwrp rp 0 5f
Cwrn rn 0 5f

* Ring-like stage driving stage 1's ring input
* It starts balanced, so the npn self-heating (about 5 ns) starts from the average of a
* toggling ring.
Vbase base 0 {{vdd-0.15}}
Vbalp bp base pwl(0 0.15 20p 0.15 40p 0)
Vbaln bn base pwl(0 -0.15 20p -0.15 40p 0)
Vdp dps bp pulse(-0.15 0.15 {ring_start} 40p 40p {ring_high} {ring_period})
Vdn dns bn pulse(0.15 -0.15 {ring_start} 40p 40p {ring_high} {ring_period})
Rdp dps dbp 50
Rdn dns dbn 50
XQD1 rin dbp dem 0 npn13G2 Nx=1
XQD2 rip dbn dem 0 npn13G2 Nx=1
Rdc1 vdda rip 300
Rdc2 vdda rin 300
Idem dem 0 1m
Cbrp rip 0 32f
Cbrn rin 0 32f

* Stage 1 ring pair with its wire
XQL1 lc1 rip lem 0 npn13G2 Nx=1
XQL2 lc2 rin lem 0 npn13G2 Nx=1
Rlc1 vdda lc1 300
Rlc2 vdda lc2 300
Ilem lem 0 1u

* Stage 4 tap as data, tap copy as clock
Xtd rin rip dp dn vbn vdda 0 tap_buffer
Xtc rp rn cp cn vbn vdda 0 tap_buffer
Xpd dp dn cp cn early vbn vdda_pd vddd_pd 0 bbpd
Cearly early 0 5f

* Guide the op past the slave's balanced state
* With the data balanced, some mismatch samples find no operating point without it. The
* preset edge sets EARLY whatever the op chose.
.nodeset v(xpd.sp)={vdd} v(xpd.sn)={vlow}
"""

CONTROL = """
.control
set noaskquit

set trial = {ring_delay}
set reach = {reach}
set low = 0
set high = 0
set have_low = 0
set have_high = 0
set gap_low = 0
set gap_high = 0
set worst = 0
set count = 0
set done = 0

* Search the ring delay
while $done eq 0
  let start = $trial - 3 * {ring_period}
  alter @vdp[pulse] = [ -0.15 0.15 $&start 40p 40p {ring_high} {ring_period} ]
  alter @vdn[pulse] = [ 0.15 -0.15 $&start 40p 40p {ring_high} {ring_period} ]
  tran {step} {stop} 0 {step}
  let dref = v(rp) - v(rn)
  let dring = v(rip) - v(rin)
  let dclk = v(cp) - v(cn)
  let look = $trial - 100p
  meas tran tref when dref=0 rise=1 from={test}
  meas tran tring when dring=0 rise=1 from=$&look
  meas tran tclk when dclk=0 rise=1 from={test}
  meas tran vstart find v(early) at=tclk
  meas tran vend find v(early) at={end}
  meas tran vpeak max v(early) from=tclk to={stop}
  let gap = tring - tref
  let realign = 0
  if $count eq 0
    let realign = abs(gap) gt {reach}
    meas tran ref_edge trig dref val={edge_low} rise=1 td={test} targ dref val={edge_high} rise=1 td={test}
    meas tran ring_edge trig dring val={edge_low} rise=1 td=$&look targ dring val={edge_high} rise=1 td=$&look
    meas tran ipd avg i(vdda_pd) from=0 to={stop}
    meas tran ipdd avg i(vddd_pd) from=0 to={stop}
    meas tran irb avg i(vdda_rb) from=0 to={stop}
    meas tran irbd avg i(vddd_rb) from=0 to={stop}
    let value = ref_edge * 1e12
    echo "ref_edge_ps = $&value"
    let value = ring_edge * 1e12
    echo "ring_edge_ps = $&value"
    let value = -(ipd * {vdd} + ipdd * {vddd}) * 1e3
    echo "bbpd_power_mw = $&value"
    let value = -(irb * {vdd} + irbd * {vddd}) * 1e3
    echo "ref_buffer_power_mw = $&value"
  end
  let resolve = 0
  if vpeak gt {half}
    meas tran tlast when v(early)={half} cross=last
    let resolve = tlast - tclk
  end
  if vstart gt {half}
    echo "Error: EARLY was high before the clock edge"
  end
  if vend gt {settled_low} and vend lt {settled_high}
    echo "Error: EARLY had not settled at the end of the trial"
  end
  let decision = vend gt {half}
  echo "trial $count: ring minus reference $&gap s, EARLY $&decision, resolved in $&resolve s"
  let value = max(resolve, $worst)
  set worst = "$&value"

  * Centre the search on the crossings when the first trial lies far from them
  if realign
    let value = $trial - gap
    set trial = "$&value"
  else
    * Move the end of the bracket that the decision names
    if decision
      set low = $trial
      set have_low = 1
      let value = gap
      set gap_low = "$&value"
    else
      set high = $trial
      set have_high = 1
      let value = gap
      set gap_high = "$&value"
    end

    * Halve a closed bracket, or step out from an open one
    let closed = $have_low * $have_high
    if closed
      let value = $high - $low
      if value le {bracket}
        set done = 1
      end
      let value = ($low + $high) / 2
      set trial = "$&value"
    else
      if $have_low eq 1
        let value = $low + $reach
      else
        let value = $high - $reach
      end
      set trial = "$&value"
      let value = 2 * $reach
      set reach = "$&value"
      if $reach gt {farthest}
        set done = 1
      end
    end
  end
  let value = $count + 1
  set count = "$&value"
  if $count ge {trials}
    set done = 1
  end
end

* Report the boundary as the middle of the last bracket
echo "search_trials = $count"
let value = $have_low * $have_high
echo "search_closed = $&value"
let value = ($gap_low + $gap_high) / 2 * 1e12
echo "signed_offset_ps = $&value"
let value = abs($gap_low + $gap_high) / 2 * 1e12
echo "offset_ps = $&value"
let value = abs($gap_high - $gap_low) * 1e12
echo "bracket_ps = $&value"
let value = $worst * 1e9
echo "resolve_ns = $&value"
.endc
"""


def search_values(vdd, vddd, vbn):
    """Values of the circuit and search templates."""
    return {
        "vdd": vdd, "vddd": vddd, "vbn": vbn, "half": vddd / 2, "vlow": vdd - 0.3,
        "settled_low": 0.2 * vddd, "settled_high": 0.8 * vddd,
        "preset": PRESET, "high": (TEST - PRESET) / 2, "period": TEST - PRESET, "test": TEST,
        "ring_delay": TEST + RING_DELAY, "ring_start": TEST + RING_DELAY - 3 * RING_PERIOD,
        "ring_period": RING_PERIOD, "ring_high": RING_PERIOD / 2 - 40e-12,
        "reach": REACH, "farthest": FARTHEST, "bracket": BRACKET, "trials": TRIALS,
        "stop": STOP, "end": STOP - 10e-12, "step": STEP_MAX,
        "edge_low": -0.18, "edge_high": 0.18,
    }


def offset_figures(text):
    """The search's figures from its log, refused unless EARLY flipped inside a narrow bracket."""
    found = gb.measures(text, ["offset_ps", "signed_offset_ps", "resolve_ns", "bracket_ps", "ref_edge_ps",
                               "ring_edge_ps", "bbpd_power_mw", "ref_buffer_power_mw", "search_trials",
                               "search_closed"])
    if found["search_closed"] != 1:
        raise gb.BenchError(f"EARLY did not flip in {found['search_trials']:.0f} trials")
    if found["bracket_ps"] > 0.1:
        raise gb.BenchError(f"the search left a bracket of {found['bracket_ps']:.3g} ps")
    if found["resolve_ns"] <= 0:
        raise gb.BenchError("EARLY never went high after the clock edge")
    return found


def bench():
    where = gb.corner()
    vdd, vddd = where["vdd"], where["vddd"]

    # Solve the tail DAC for VBN
    bias = gb.run("bbpd_bias", BIAS.format(vdd=vdd, vddd=vddd))
    vbn = gb.measures(bias, ["vbn_bias"])["vbn_bias"]
    print(f"VBN from the tail DAC: {vbn:.4f} V", flush=True)

    # Search the ring delay at which EARLY flips
    values = search_values(vdd, vddd, vbn)
    found = offset_figures(gb.run("bbpd", CIRCUIT.format(**values) + CONTROL.format(**values)))
    print(f"EARLY flips with the ring edge {found['signed_offset_ps']:+.2f} ps from the reference edge "
          f"after {found['search_trials']:.0f} trials", flush=True)
    gb.report({
        "offset_ps": found["offset_ps"],
        "resolve_ns": found["resolve_ns"],
        "ref_edge_ps": found["ref_edge_ps"],
        "ring_edge_ps": found["ring_edge_ps"],
        "bbpd_power_mw": found["bbpd_power_mw"],
        "ref_buffer_power_mw": found["ref_buffer_power_mw"],
    })


if __name__ == "__main__":
    gb.main(bench)
