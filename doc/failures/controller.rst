Controller and co-simulation failures
=====================================

Controller outputs 1 ns late
----------------------------

d_cosim delays its outputs by 1 ns unless its model gives ``delay``. The model line of the
closed-loop testbench sets ``delay=50p``.

Controller clocked twice on one edge
------------------------------------

An adc_bridge output is unknown between its two thresholds, and Icarus sees 0 to X to 1 as
two rising edges, so HOLD was skipped in the first behavioural run. The co-simulation wrapper
reads an unknown input as 0.

Bit order of the co-simulation vectors
--------------------------------------

d_cosim with Icarus puts the first node of a port list on the left index of the vector. The
wrapper declares its vectors with ascending ranges so that the bits follow the netlist order.

Parameter expressions pasted without brackets
---------------------------------------------

A ``{a-b}`` inside a B-source expression is pasted in as text, so ``v(x)-{a-b}`` became
``v(x)-a-b`` and WIN came out wrong in an early behavioural run. The deck writes ``(a-b)``.

Lock flag never set at typical on the model
-------------------------------------------

In the model bench at typical the loop settles in the final gear at code 454, but LOCK never
rises. A code change reaches the ring about 2.7 periods after the edge that decided it (one
period for the decision, the DAC's latch while REF is low, and the replica bias's code-step
pole of 2.63 ns), so the final-gear dither repeats every 10 periods and EARLY changes sign 6
times in 32, where the lock detector asks for 8. At fast the pole is 2.07 ns, the dither
repeats every 8 periods and the loop locks in 2.375 us. With the pole at the design review's
limit of 2 ns, or with 0.5 ps rms of random error at the detector, the same typical run locks
in 2.39 us. A rule on sign changes ties LOCK to the loop's delay, so the lock detector now
counts EARLY's high decisions in the window (8 to 24 of 32) in place of its sign changes. The
same model then locks at typical in 2.065 us and at fast in 2.055 us, and the logic bench
locks at loop delays of 1, 2.7 and 5 periods with REF 100 ppm either way.
