Ring core design failures
=========================

Replica and stage swing disagreed
---------------------------------

The replica half stage first gave 295 mV where a ring stage gave 270 mV. Its tail and load
were built from narrower unit devices than the stage (w=2u against w=4u), and the narrow-width
effects changed the current density. Both are now built from the stage's own unit devices,
ratioed 1 to 10 by multiplier.

Supply sensitivity of 7 %/V
---------------------------

The tail reference diode sat at a fixed drain voltage while the stage tails' drains follow
VDDA, so the tail current moved with the supply. The reference drain is now held at the stage
tail's voltage by an npn13G2 cascode from the replica's select level, and an npn13G2 follower
drives VTAIL. This also cut VTAIL's settling from about 2.5 ns to 0.6 ns.

Band span short of the DAC's 1.25
---------------------------------

The span of one band was only 1.13 to 1.17. The load PMOS adds channel capacitance as VP
falls with the code, and the amplifier's finite gain adds to it. A current of IDAC/13 now
feeds the swing reference, which lowers the swing slightly as the code rises.

Runs stopped by convergence
---------------------------

An operating point with ideal bias sources failed in the replica with NaN in the npn13G2
self-heating node, and ideal current steps with 50 ps edges stopped the run at their
breakpoints. The ring testbench starts from a power-up ramp with 200 ps ramps on its bench
sources.
