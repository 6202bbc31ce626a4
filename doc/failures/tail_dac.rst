Tail DAC design failures
========================

Start-up too slow
-----------------

The first unit source (w=0.5u l=4u) put about 60 pF on the DAC gate node, a 160 ns time
constant. The unit was shrunk to w=0.3u l=1.2u with a 0.4u cascode, and the gate node's
current was raised to 40 uA.

Trap integration stopped during the supply ramp
-----------------------------------------------

Trap integration stopped with a vanishing time step in the Vbe branch's npn13G2 as VDDA
passed about 1.04 V. The DAC's own start-up and carry decks use Gear integration of order 2
with reltol=1e-4.

Dump node starved at high codes
-------------------------------

At high codes the dump diode nearly ran out of current and the switches' common nodes moved.
A standing current of 64 units now feeds the dump node.

Charge lost at the 511 to 512 carry
-----------------------------------

Each switching event lost 2.5 to 6 LSB times 10 ns of charge, because the switches' common
node sits at different voltages in the IDAC and dump states and the dump node recovers
slowly. Sizing the dump diode to IDAC's voltage at mid code halved the loss at typical. The
remaining error is on the pending list with the row that measures it.
