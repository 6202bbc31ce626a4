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

The measurement functions are tested in ``tests/test_retimer.py``.
