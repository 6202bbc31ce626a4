Grevo datasheet
===============

Grevo multiplies a 100 MHz reference by N = 24, 28 or 32 and gives a 2.4, 2.8 or 3.2 GHz
clock in four quadrature phases. A ring of four npn13G2 CML stages runs at N times the
reference, and its first stage, a CML multiplexer, replaces one ring edge in every reference
period with the reference edge. A bang-bang detector compares the replaced ring edge with the
reference edge at stage 1's inputs, and a digital integrator moves the tail current of every
stage through a 10-bit DAC until the ring's free-running frequency is N times the reference.

Operating conditions
--------------------

=====================  ===============================  =====================================
Condition              Value                            Note
=====================  ===============================  =====================================
VDDA                   2.5 V +-5%                       ring, CML blocks, DAC, bias, drivers
VDDD                   1.2 V +-5%                       div678, level shifters, controller
Temperature            -40 to 105 C
Reference              100 MHz, CMOS on VDDD
Output load            50 fF per side                   CML, 300 mV per side
=====================  ===============================  =====================================

The corners that the testbenches run are typical (tt, 2.5 V, 1.2 V, 27 C), slow (ss, 2.375 V,
1.14 V, 105 C, passives and HBT wcs) and fast (ff, 2.625 V, 1.26 V, -40 C, passives and HBT
bcs).

Ports of the analog top
-----------------------

The analog top is ``grevo`` in ``cells/grevo.sp``. The controller drives it from the VDDD
domain.

==================================  ========  =======================================================
Port                                Dir       Description
==================================  ========  =======================================================
REF                                 in        100 MHz reference, CMOS 1.2 V
C0 to C9                            in        Tail DAC code (C9 is the MSB), latched on REF falling
B0 to B2                            in        Capacitor band (B2 is the MSB), latched with the code
RATIO0, RATIO1                      in        00, 01, 10 select N = 24, 28, 32
HOLD                                in        Stops the ring with REF low and releases it on REF rising
INJ_EN                              in        Enables the injection of the reference edge
DIV_RST                             in        Holds the dividers while the ring is stopped
EARLY                               out       High when the ring edge came before the reference edge
WIN0, WIN1                          out       Where the reference edge fell against the SEL window
TC                                  out       Terminal count of the divider, once every N ring cycles
CKI_P, CKI_N, CKQ_P, CKQ_N          out       Quadrature clock, CML
VDDA, VDDD, VSS                     supply    One ground for both rails
==================================  ========  =======================================================

The ports, levels and bias contracts of every block are in the block interface page.

Controller
----------

The controller runs on REF. While EN is low it holds the preset band and code, so the ring
runs free at the preset, and HOLD, DIV_RST and INJ_EN stay low. Hold EN low until the bias has
settled, about 200 ns after the supply at typical. After EN rises it asserts HOLD and DIV_RST
for one reference period, then releases both on the same REF edge and sets INJ_EN.

The integrator has 10 integer and 6 fractional bits. It moves 1 LSB a period for at least 8
periods and until the code has reversed twice, then 1/2, 1/4, 1/8, 1/16 and 1/32 LSB for 4
periods each, then 1/64 LSB. In any finer gear a run of 16 equal decisions climbs one gear,
which is held until the decisions reverse, and each further run climbs one more. Inside the
window EARLY high lowers the code. WIN = 01 raises it and WIN = 10 lowers it. The code
saturates at 0 and 1023.

The band and code search, the lock detector, the reference monitor and the register block
are built (see the controller section of the block guide) and checked by their own RTL
testbenches against a behavioural ring inside the testbench. They are not yet run around
the real-number model, which is not built.

Changes from the published technique
------------------------------------

The frequency tracking of an injection-locked ring comes from CMOS ring oscillators with
capacitor codes in 65 nm (Yoon, *Ultra-Low Phase Noise and Multiple Frequency Band Frequency
Synthesizers for 5G Mobile Systems*, Chapter 8). Grevo changes the following, each for the
reason given.

=====================================  =========================================================
Change                                 Reason
=====================================  =========================================================
CML npn13G2 ring in place of CMOS      The SiGe pair switches fast at 300 mV swing, so four
                                       stages reach 3.2 GHz with little supply sensitivity.
Tail current DAC in place of           A current code moves the frequency smoothly, and the
capacitor codes for tracking           replica loop keeps the swing constant. Capacitors are
                                       kept as 3-bit bands for range.
Replica swing from I_ref R_sw          The frequency then follows D/(R_sw C) and does not
                                       depend on the absolute reference current.
Detector clock through a tap buffer    Clock and data see the same buffer delay, so the loop
copy                                   balances the edges at stage 1's inputs.
Divider and retimer that cut SEL to    Several SEL pulses a period would each pull the edge.
one ring cycle                         One pulse, centred on the replaced edge, gives one
                                       clean injection.
One-shot on SEL                        A reference that stops low cannot stop the ring.
Tracking gears from 1 LSB down to      Starting at 1 LSB keeps the loop off its aliases, and
1/64 LSB, with climbs on long runs     the finer gears centre the code before the final gear.
                                       A climb on a run of equal decisions keeps a drifting
                                       bias or a false first crossing from stranding it.
=====================================  =========================================================

Results
-------

The results of every row, with the run that made them, are in the results table of the
README and in the pending list of the sign-off configuration. They come from the schematic,
since no block is drawn yet.
