Quadrature testbench failures
=============================

The quadrature bench (``benches/quad.py``) runs the ring on the tail DAC with the I and Q
line drivers on stages 1 and 3, and a driver's load on stages 2 and 4. Each sample powers the
cells up once, for 500 ns at mid code with the ring held on its reference input, because the
DAC needs about 150 ns to settle. The held ring is released at each band it scans, starting
at band 1, until one band runs above 3.2 GHz and the next below. The bias then settles for
200 ns at the chosen band and code. Two 2.5 ns warm-ups give each npn's running temperature,
and the measured run starts from the held state at those temperatures and measures the four
consecutive phase spacings (CKI_P to CKQ_P to CKI_N to CKQ_N to CKI_P) over 2 cycles.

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
the error from 2.1 ps down to 0.16 ps. The ring then ran 35 ns at a 10 ps step from the held
state, and the measured run at a 2 ps step started from the end of that run, until the
cuts below. Every run of one sample has the same devices in the same order, so the kit draws
the same mismatch in each.

Like edges only
---------------

The old figure compared I+ with Q+ and I- with Q-, so a duty error shared by I and Q
never showed. The figure is now the largest deviation from T/4 of the four consecutive
spacings, each against its own cycle's period, and ``tests/test_quad.py`` checks it on
known spacings, on swapped and missing edges and on NaN.

Cost of a sample
----------------

With the 35 ns warm-up, five power-ups and a frequency run for each band, a sample took
about 4.2 minutes of one thread at typical on the shared machine, and about 5 in CI. The
cuts below bring it to about 1.5 minutes. Each was checked against the old bench on
nominal and on samples 1 to 3 at typical.

A wider step in the supply ramp
  With the power-up's step bound opened from 0.5 to 2 ns, samples 1 and 2 stopped on a
  vanishing time step 6 ns into the supply ramp, in a follower of the retimer's dummy
  load. The power-up now runs to 150 ns at 0.5 ns, and the rest of it runs from its last
  point at 4 ns. A split at 40 ns, still inside the DAC's start-up, gave sample 2 an
  operating point that took 20 s of gmin stepping.

A start from a saved state with uic
  The npn's inner nodes are not in a saved state, so a run started from one with ``uic``
  stopped at its first time point. Every run from a saved state now gives all its nodes
  as initial conditions and solves an operating point.

Latches left to the operating point
  With the new code's latches left free, the operating point of the settling run needed
  about 20 s of gmin stepping. The latches now start at their old state and switch in the
  transient.

Floating capacitor nodes
  A cap_bank switch that is off leaves its capacitors' inner node floating, and the supply
  ramp charges it to about 2.1 V. An operating point puts it at 0 V, which made the ring
  2% slow, so these nodes are carried over from the power-up. A node that the scanned
  band grounds, given its floating level, made the band read 0.3% slow for nanoseconds, so
  the scan grounds those nodes. Left free, they and the band's latches cost the scan's
  operating point about 15 s of gmin stepping at nominal, so they start at their levels.

A balanced closed ring
  An operating point of the closed ring, with every pair balanced as the average heating
  of a running ring, failed without a guess and took 78 s of gmin stepping with one. Each
  pair's temperatures set to their held mean then left 0.15 to 0.22 ps of error on samples
  1 and 2, because a running pair runs about 30% hotter than that mean, and unequally
  where its duty is off. The warm-up now measures each npn's cycle-averaged temperature
  over its first and last whole cycles and takes the value that they lead to on the
  npn13G2's single thermal pole (rth times cth, 4.9 ns). One such warm-up still left
  sample 3 at 7.91 ps, where a 25 ns run from the same start settled near 7.74 ps, because
  the pairs' duty moves with their heat. A second warm-up from the first one's
  temperatures gives 7.80 ps, flat over four cycles.

A scan window of one cycle
  A 0.7 ns window held only two rising edges of band 2 at typical, so the scan failed. The
  window is 1.1 ns, two whole cycles of a band at 2.7 GHz.

A large code step at slow
  At slow the scan puts 3.2 GHz at code 1014 of band 0, and VP was still moving 109 uV
  at the end of the 200 ns settling run from mid code. The settling run now continues from
  its last point while VTAIL or VP still moves, up to three runs. The measured run then
  finds 3.170 GHz at code 1014, and the bench fails because code 1068 would be needed.
