Reference buffer and detector design failures
=============================================

Reference delay followed VDDD
-----------------------------

CMOS inverters at the REF input gave 98 ps/V of delay on VDDD. REF is now compared with
VDDD/2 in a PMOS pair, which brought this to about 11 ps/V.

Folded npn13G2 past its limit
-----------------------------

A single folded common-base npn13G2 in the reference buffer saw 2 V collector-emitter. Two
stacked devices now share the voltage.

Offset that depended on the last decision
-----------------------------------------

The slave latch's turn-on kick depended on its old state and gave about 1 ps of offset that
followed the previous decision. The slave now opens late, through its own followers and a
2 kohm RC.

Slow EARLY output
-----------------

The PMOS mirror gate of the CML-to-CMOS converter slewed 0.7 V and cost 300 ps of resolve
time. A standing current of 50 uA keeps it near its operating point.

Offset moved by self-heating
----------------------------

An npn13G2 with Nx=1 has a thermal time constant of about 5 ns, so data held static from the
operating point moved the offset by about 1 ps. The offset testbench now toggles its
ring-like source at 3.2 GHz before the edge that it measures.
