Quadrature testbench failures
=============================

The quadrature bench (``benches/quad.py``) runs the ring on the tail DAC with the I and Q
line drivers on stages 1 and 3, and a driver's load on stages 2 and 4. Every run starts from
a 500 ns power-up of those cells with the ring held on its reference input, given as initial
conditions, because the DAC needs about 150 ns to settle. The bench finds the band and code
that give 3.2 GHz, lets the ring warm up for 35 ns, and measures the four consecutive phase
spacings (CKI_P to CKQ_P to CKI_N to CKQ_N to CKI_P) over 8 cycles.

Outputs that never toggled
--------------------------

The first bench ramped the supplies in 1 ns and ran from ``uic`` with the ring released at
4 ns and measured from 8 ns. The tail DAC's reference needs about 150 ns to start, so VBN
had not risen by the measured cycles, and both sides of each driver output sat within 1 mV
of each other near VDDA without crossing. Its band and
code were fixed at band 4 and code 512, where the ring on a settled DAC runs at 2.52 GHz at
typical. The bench now starts every run from the end of a power-up whose VTAIL and VP have
stopped moving. It scans the bands at mid code and moves the code until a short run lies
within 0.5% of 3.2 GHz, and it fails a measured run more than 1% away. At a corner where no
band reaches 3.2 GHz within the DAC's codes it fails with the band, the frequency reached and
the code that would be needed. At slow, band 0 runs at 3.165 GHz at code 1021 and would need
code 1083, so the slow corner gives no figure until the stage is faster.

Thermal tail of the held start
------------------------------

Released straight from the held state, the ring gave spacing errors of 1.8 ps at typical
that fell by about 2.5% a cycle. Holding the ring leaves one npn13G2 of every pair carrying
the whole tail current (about 6 K of self-heating) and the other cold, and the pairs'
temperatures settle with a time constant of about 11 ns once the ring runs. A 30 ns run took
the error from 2.1 ps down to 0.16 ps. The ring now runs 35 ns at a 10 ps step from the held
state, and the measured run at a 2 ps step starts from the end of that run. Both runs of one
sample have the same devices in the same order, so the kit draws the same mismatch in each.

Like edges only
---------------

The old figure compared I+ with Q+ and I- with Q-, so a duty error shared by I and Q
never showed. The figure is now the largest deviation from T/4 of the four consecutive
spacings, each against its own cycle's period, and ``tests/test_quad.py`` checks it on
known spacings, on swapped and missing edges and on NaN.
