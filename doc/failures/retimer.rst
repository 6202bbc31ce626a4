Divider and retimer design failures
===================================

Internal nets shorted to ports
------------------------------

SPICE names are case-insensitive, so the internal nets ``tc`` and ``rst`` of div678 were its
TC and RST ports, and the output buffer shorted the flip-flop. The internal nets were renamed.

Flip-flops left reset as ones
-----------------------------

A NOR reset in the master latch stored a 1 while the clock was high, so every bit left reset
as 1. The reset is now a NAND with the inverted reset.

D4 to TC path too slow
----------------------

The path from the D4 edge to the captured TC took 885 ps at typical. Sharing the clock
buffers, taking TC straight from the slave node and removing inverters brought it to 561 ps.

Race at the ring-phase flip-flop
--------------------------------

TC reached the first ring-phase flip-flop only 16 ps after its clock edge. The divide-by-4
toggle was moved to the rising edge of CKP, which shifts D4 by half a ring period.

npn13G2 past vce_max when cold
------------------------------

The lower pair of the two-level AND gate and the one-shot pair saw 1.9 V collector-emitter at
-40 C. A cascode was added, and the one-shot is now driven from CML levels.

One-shot that did not end SEL
-----------------------------

Sensing the P side of SEL and forcing it low at the same time settled at a middle level, and
the ring stood still for 95 ns. The one-shot now sets the slave latch of the second flip-flop,
which holds while the ring stands.

Landing cycle differed between corners
--------------------------------------

cml_div4 had no reset, so its phase at the release was whatever state it stopped in, and SEL
landed one cycle early at typical and one late at slow. cml_div4 now takes DIV_RST, released
while HOLD keeps the ring stopped.

Weak CMOS to CML converters
---------------------------

rt_tocml biased its tail from VBN, and a 1.14 V input left only 0.12 V across that tail at
slow, so the converter swung 115 mV at slow and 152 mV at ss and -40 C in place of 300 mV.
Its edges into the TC capture latch, the hold latch and the WIN samplers' clock were weak
and moved with the corner. The pair is now 12 um wide, and the tail is a thin-oxide device
mirrored from a diode at 2.5 uA a square, which the retimer feeds with 50 uA from VBN through
a PMOS mirror. The DC swing is 303 mV at slow, 281 mV at ss and -40 C, 293 mV at typical and
285 mV at fast. The wider inputs are driven by four-times inverters, a four-times NOR for the
hold, and a four-times TC driver in div678. Together they lengthen the path from the D4 edge to
the captured TC by about 0.1 ns, to 0.86 ns at slow and 0.90 ns at ss and -40 C, against a D4
period of 1.25 ns at 3.2 GHz.

Hold released one ring cycle late
---------------------------------

After the restart the hold latch must let go while the gate phase is low for the first time.
At slow the 50 uA hold latch was still switching when the phase returned, and SEL opened a
second time for 30 ps at the start (a runt of 118 mV). At ss and -40 C the unchanged cells
showed the same race as a glitch. The hold latch, its override and its level shift now run at
twice the current, and the hold converter takes dc straight from the NOR, with no inverter
added in that path. With the converters' bias, these changes raise the retimer's power at
typical from 11.1 to 12.3 mW.

Slow reference buffer bias
--------------------------

The common-base bases of ref_buffer were set by 100 kohm of rppd with 150 fF on each node,
which is a time constant of about 5.5 ns, so both bases were still 0.2 to 0.6 V low 5 ns
after the supply and reached 1 mV only 25 to 36 ns after it. The divider is now 25 kohm with
50 fF, and both bases settle to 1 mV within 2.1 ns (fast) to 3.2 ns (slow and ss at -40 C)
of a 1 ns supply ramp. The divider draws 100 uA more.

Counter clear near the first D4 edge
------------------------------------

With the testbench's old 8 ns power-up, the design review (L10) found the counter's clear
released 4 ps before the first forced D4 edge at ss and -40 C, and SEL landed on cycle 28.
The clear of div678 passed two minimum inverters into eight gates and took 240 ps there. The
clear buffers are now four times larger. The testbench prints the margin from the clear's
release to the counter's first clock edge as a fraction of the D4 period
(``clear_margin_d4``), which must be at least 0.5. It is 0.69 at fast, 0.72 at typical, 0.80
at slow and 0.82 at ss and -40 C. With the 25 ns power-up the unchanged cells gave 0.73 at ss
and -40 C, which points to the short power-up as the cause of the late forced edge.

Dividers held in reset with REF stopped during HOLD
---------------------------------------------------

When the controller realigns the ring it raises HOLD and DIV_RST for one REF period. A REF
that stopped low in that period stopped the ring, and the hold time limit was meant to
restart it after about 20 ns. DIV_RST went straight from the controller to cml_div4 and
div678, and the controller releases it only on a REF edge, so the dividers stayed in reset
and TC never toggled. The reference monitor counts TC edges without a REF edge, so it never
saw the loss and REF_LOST stayed low.

The retimer now drives the dividers' clear (DRST). DRST follows DIV_RST until the hold time
limit fires and is low from then until REF rises or HOLD falls. The flag is the idle side of
the limit's override pair, which now has a 1.5 kohm load, so the clear and the hold latch
follow the same RC. A copy of the WIN flags' CML to CMOS converter turns the flag into a
CMOS level, and a NOR with 4 um pull-downs drives the clear of both dividers. The clear
is released 0.9 to 2.7 ns after the ring restarts, which does no harm without REF.

The retimer bench has a deck for this case. It sets the ring to 3.2 GHz, keeps HOLD and
DIV_RST high, and stops REF low at 20 ns. ``tc_after_hold_ns`` is the time from REF's fall
to the first TC rise, and a run without a TC edge fails. On the first attempt below, whose
hold time limit did not fire, the deck gave no TC edge. These figures come from the
schematic, one run of the retimer bench at each corner on this version of the cell:

=======  ==================  ==================  ==================
Corner   Ring restarts, ns   Clear released, ns  First TC rise, ns
=======  ==================  ==================  ==================
typical  19.77               21.40               29.78
slow     22.56               25.28               34.13
fast     17.01               17.86               25.62
=======  ==================  ==================  ==================

In a normal restart the two added gates delay the clear by about 0.12 ns at typical, and
every row of the bench stays within its limit. The same runs give these figures, beside a
run of the bench at typical on the cell before the change:

===================  ==============  ==============  ==============  ==============
Figure               Typical before  Typical         Slow            Fast
===================  ==============  ==============  ==============  ==============
sel_pulses           1               1               1               1
sel_centre_t16       0.324           0.324           0.753           0.685
landing_n24, n32     24, 32          24, 32          24, 32          24, 32
gap_max_ns           1.020           1.023           1.198           0.854
clear_margin_d4      0.724           0.649           0.696           0.631
win_margin_ps        117.8           117.8           37.1            91.2
tc_swing_mv          293.5           293.5           302.8           285.4
retimer_power_mw     12.29           12.84           11.76           13.97
===================  ==============  ==============  ==============  ==============

Before the change the project's results table gave the same centre at slow and fast (0.753
and 0.685) and a gap of 1.186 and 0.854 ns. The bench was not rerun at slow and fast on the
cell before the change. ``clear_margin_d4`` must stay at least 0.5.

Hold time limit that never fired
--------------------------------

The first attempt added DRST alone (commit 186fc89). A hand run of the held deck at typical
on it kept the ring stopped and SEL high for the whole 45 ns after REF fell, and TC never
rose. The hold time limit itself had never fired. Its pair was hv NMOS driven from the 1.2 V
NOR, which left the common source at 0.25 V, so the tail on VBN ran in triode and sank about
34 uA. zo then settled 0.34 V below VDDA, short of the threshold at 0.42 V below it. These
levels come from a transient of the retimer alone at typical, with its ring inputs static.

The second attempt (commit f678044) widened the pair to 6 um and took the tail from the NB
diode, as in rt_tocml. At typical it fired, and the retimer bench gave a restart 21.20 ns, a
clear release 22.96 ns and a first TC rise 31.21 ns after REF fell. At slow every deck of the
first batch (both free runs and the held deck) stopped on a vanishing time step at 1.0 ns,
the end of the supply ramp, in the replica bias of the ring. With the 2 um pair on the NB
tail the held deck ran past the ramp, but in the retimer alone at slow the common source sat
at 0.10 V and zo settled 0.39 V down against a threshold 0.45 V down, so the limit did not
fire.

The pair is now npn on dhp and dhn, the hold converter's CML output, with a VBN tail as in
the one-shot. Its tail sits at 1.7 V, and its current is the same VBN copy that sets the
threshold. In the retimer alone zo crosses the threshold 17.5, 22.2 and 26.7 ns after REF
falls at fast, typical and slow.

Retimer testbench
-----------------

The testbench placed the injected REF edges from the delay of the release edge, which is
longer than that of later edges (186 ps against 113 ps at slow, in the old short power-up),
and from a ring period taken shortly after the restart, while the ring was still speeding up.
At slow no REF edge came within T/8 of its ring edge, so the bench gave no figure. The bench
now works as follows:

* The ring runs free from the supply ramp until 20 ns, stands from 20 to 25 ns, and restarts
  at 25 ns. The band sweep starts at 20 ns and fails if a slot's frequency still moves by 1%.
* A free run with injection off records ring cycles N, 2N and 3N, and a burst of REF edges
  gives the steady delay from REF to stage 1. The injected REF edges are placed on those
  cycles with that delay.
* Every waveform is read through ``read_wrdata``, which rejects NaN, short or garbled rows.
* A SEL crossing that peaks under 0.1 V is reported as a glitch and not counted.
* If a REF edge is a T/8 or more from its ring edge, ``sel_centre_t16`` gets no figure and the
  row fails.
* WIN is read 0.8 ns after its sampling edge, because the WIN flip-flops take up to 0.35 ns at
  slow.
* The held deck keeps HOLD and DIV_RST high and stops REF low at 20 ns. It runs beside the
  free runs, because it needs only the 3.2 GHz band and code.

The measurement functions are tested in ``tests/test_retimer.py``.
