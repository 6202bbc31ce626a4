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
