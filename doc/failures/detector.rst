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

Cost of a sample
----------------

The offset search ran an alignment run and twelve trials from a bracket of 25 ps on either
side at a 0.5 ps step, about 2.8 minutes of one thread a sample. Its first trial is now the
alignment run, with the ring crossing placed within a few picoseconds of the reference's.
The search steps out by 1.5 ps, doubled each time, until EARLY flips, and halves the bracket
down to 0.094 ps, which takes 7 runs for offsets under 1.5 ps and 8 up to 4.5 ps. The step
is 1 ps and each trial stops 0.7 ns after the clock edge, so a sample takes under a minute. A first cut that moved the
test edge from 1.2 to 0.9 ns failed every trial, because EARLY had not cleared from the
preset by the clock edge. A trial whose EARLY has not settled to within 20% of a rail by its
end now fails. The first trial placed the ring crossing for typical, 17.5 ps late at fast
and 24 ps early at slow, so the slow search ran out of reach and failed, and the fast one
took 12 runs. Where the first trial lies more than 1.5 ps off, the next one now has the
crossings aligned.

The search's own test runs the bench's control lines on a stand-in detector, a
sample-and-hold pair behind ideal switches. Its first slave shared charge with the master
and read the wrong sign, and the switches, which change state only at time points, moved
the flip by half a step, so the stand-in has a buffer between its latches and runs at a
0.1 ps step.
