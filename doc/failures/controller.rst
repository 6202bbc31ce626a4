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
