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

Testbench lost its operating point
----------------------------------

The DC runs of the DAC testbench started from hand-set nodesets, and in CI no corner printed
its figures. The replica's sweep found no operating point at typical, and the carry deck found
none at slow. Four causes were found.

- The replica bias has a second state in which IDAC and VTAIL sit at VDDA and its npn cascode
  is off. With nothing on VTAIL but the replica's own gates, VTAIL followed IDAC up during the
  supply ramp, and the power-up ended there with IDAC at 1.6 nA. The ring's tails load VTAIL
  in the chip, so the testbench now loads VTAIL and VP with the copy of the four stages' tails
  and loads (benches/ring_sense.sp).
- DC sweeps into the replica fell into the same state at a code step (42 nA at code 512 after
  180 uA at 511), even from the power-up's node voltages. The replica points at codes 0, 511,
  512 and 1023 now come from a transient.
- A 1 nS node shunt (rshunt) let the replica's DC point converge, but it moved the DNL from
  0.10 to 1.51 LSB at typical, because each series switch node's shunt current depends on the
  code. No DC deck of this testbench uses a shunt.
- Many steps of the DC code sweep flip a latch further than one Newton solve reaches, so
  ngspice falls back to gmin stepping there (768 codes at fast, 17 minutes for the sweep on a
  loaded machine). Moving the bits in proportion between whole codes, in four points a code,
  cut the gmin steps at fast but stopped the sweep at slow, and KLU lost the operating point at
  typical, so neither is used.

Every deck now starts from one power-up of the DAC and the replica from a 20 ns supply ramp,
with REF running and the code at 511. IREF, IDAC and the VBN tail must be inside their ranges
and stop drifting (2e-4 over the last 100 ns) before any other deck runs. The transient decks
start from that state through .ic on every node of the cells, and the DC sweeps through
.nodeset on the DAC's nodes. Every DC point must keep IREF within 2% of the power-up's value,
so a sweep that falls into the reference's dead state fails. Start-up settling is taken on the
mean of each REF period, because each REF edge kicks IDAC by about 2% for a moment even at a
fixed code.

Carry on the replica
--------------------

From the power-up's state, the carry deck gives the following charge steps for the latched
DAC into the replica. An ideal step gives 1 LSB period in each direction, and the row allows 2.

=========  ========  ==========  ===========  ========
Corner     DNL       Carry up    Carry down   Row
           (LSB)     (LSB)       (LSB)
=========  ========  ==========  ===========  ========
typical    0.104     85.4        45.6         missed
slow       0.181     151.0       3.6          missed
fast       0.063     61.9        52.8         missed
=========  ========  ==========  ===========  ========

The testbench took 3, 12 and 19.5 minutes at typical, slow and fast on a loaded machine, and
a second run at fast on a more heavily loaded machine passed the 20 minutes of the testbench in
the code sweep, so the fast corner has no margin.

A run of the same deck that saves the waveforms shows that at typical most of the error comes
late. Of the 85 LSB periods going up, 10 arrive in the first 2 ns after the latching edge and
76 between 2 and 10 ns. Going down, -64 arrive in the first
2 ns and +18 after. The switch gates show why: on a carry up, on9 falls over 3 ns, on8 rises
3 to 5 ns after the edge and on5 within 1.5 ns, so segments and binary cells are switched
at different times, and the dump node falls by 140 mV and VTAIL rises by 6 mV, neither of which
has settled when the period ends. The bias gate (pbias) moves by less than 0.4 mV and is not
the cause. The low latch outputs also float while REF is high and sit 0.03 to 0.4 V below
ground.

The first cut of the CODE and BAND register, which is not merged, was run through the same
power-up and carry deck at typical. Its switch gates cross mid-rail within 40 ps of each other,
and the carry is 77.1 LSB periods up and 67.7 down, so on the replica it is no worse than the
latches in the worse direction. Its 153 LSB periods on a fixed load without dummies fit the
switches' gate charge, which is the same for a one-unit binary switch as for a 64-unit segment
switch, so a carry that turns about ten switches on isum injects charge that does not scale
with its one-LSB step. With the dummies, what is left arrives 1 to 5 ns after the edge, together with dips of 110 to 200 mV on
the dump node, dsum and the binary cells' common nodes, while pbias moves by less than 1 mV
and isum by less than 7 mV. The dump cascode (XCD, m=576) carries about an eighth of the
output cascode's current, so dsum is far softer than isum and swings when cells change
sides, and the charge of the cells' nodes then flows into isum. A stiffer dump path is not
built yet.
