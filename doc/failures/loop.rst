Closed-loop testbench failures
==============================

The notes below cover the single run from the supply ramp (``benches/loop_long.py``) and the
two-run bench that replaced it in the sign-off (``benches/loop.py``).

Preset far from the lock point
------------------------------

The bench took its preset from a ring biased by bench currents of the DAC's nominal values.
The tail DAC gives about 1.4% more current than that, so the preset sat about 56 LSB from
the real lock point, not 16. The bench now steps the preset pins through every band at mid
code and one more code while the controller is disabled, measures the free-running ring of
the whole IP on the tail DAC, and presets 16 LSB above the lock point that it finds.

Tracking during the bias drift
------------------------------

The controller was released at 100 ns, while the DAC's reference still drifted, and the
integrator took the drift for its lock crossing. The bench now probes and enables the
controller only after 200 ns, and the integrator leaves the coarse gear after two reversals
and climbs a gear on a run of equal decisions.

Probe windows in the wrong period
---------------------------------

The first probe windows ended at their slot's end, but the DAC latches a new band or code on
a REF falling edge, so half of each window saw the old setting. The next version counted one
more period for the controller's register, but a pin change 1 ns into a period is taken at
that same period's REF rising edge, so each window then read the following probe's setting.
The windows now end at the falling edge that latches each setting, and the probe test takes
its latch times from REF itself, so it fails on either mistake.

Stops missed after 200 ns
-------------------------

The run stopped on 'time = mark' to print its progress and to compute the preset. Those
stops worked up to 200 ns and were missed after it, where no time point fell on the mark, so
the computation ran at 500 ns, after the controller had been enabled with empty preset pins.
The run now sets one stop on 'time > mark' at a time and deletes it once it has fired, and
the probe test checks that each stop comes once and in order.

A long run cut by its own time-out
----------------------------------

A typical run of an earlier draft was killed by the bench's 110-minute time-out at about
600 ns. The time-out of ``benches/loop.py`` is now 175 minutes, inside the 180 minutes that
``benches/long.toml`` gives the bench.

Vanishing time step at a band change during start-up
----------------------------------------------------

With the preset pins at band 0 from the start, the controller's release from reset moved
the band from 4 to 0 at 27.5 ns, while the bias was still starting, and the run stopped on a
vanishing time step in the replica bias's cascode. The probes now start at the controller's
reset band and code, so nothing changes before the bias has settled.

NaN in the self-heating of a line driver
----------------------------------------

Runs under trap integration stopped on a vanishing time step with NaN reported from the Q
line driver's npn13G2. A floating-point trap in a rerun at typical showed that the first
invalid value comes from the detector's master latch (xqm3). Its regeneration time constant
is about 3 ps, and trap integration of that growing mode fails at steps near 6 ps, after which
every retried step starts from the NaN. The line driver is only the first self-heated device
that reads it. The loop decks bound the step at 5 ps.

Twice the time steps with XSPICE devices
----------------------------------------

ngspice drops trtol from 7 to 1 in any circuit with XSPICE devices. A 30 ns run of the loop
deck took 2.3 minutes with trtol at 7 and was still running after 4.5 minutes at 1. Every deck
now keeps trtol at 7 (``set xtrtol=7``), with its maximum step bounded in the deck.

Progress held in ngspice's buffer
---------------------------------

ngspice's own echo waits in its output buffer when the output is a pipe, so the progress of a
long run showed only at its end. The deck prints its progress through a shell echo.

The whole loop takes about two hours a corner
---------------------------------------------

The run from the supply ramp through the probes, the gears and the 16 measured periods is
960 ns of transient, and the whole IP simulates at 5 to 9 s of CPU a nanosecond, so a corner
takes 80 to 145 minutes of one thread. That is over the 30 minutes a corner for which the
specification lets the two-run form serve, so the run is ``make loop-long`` outside CI.

No operating point of the analog top
------------------------------------

Neither ngspice's operating point nor its transient operating point converges for the tail
DAC with the replica bias, with or without guesses for a few nodes, and a start with ``uic``
from settled values of the bias nodes stops at the first time point in the DAC's npn13G2,
whose internal nodes start at zero. The two-run bench therefore powers the analog top up once
with the behavioural ring stopped, REF low and the controller's pins at the preset. Nothing
switches fast in that run, so it takes 800 ns in about two minutes. Every node
of its end state is then given as an initial condition without ``uic``, which ngspice holds
while it solves the operating point, and the operating point converges. The power-up first
stopped on a vanishing time step in the Q line driver, whose input sat balanced at its
high-gain point under steps of 1 ns. It now stops the behavioural stages away from balance
and runs under Gear. At one code of four it still stopped on NaN in the same device at
74 ns under steps of 1 ns, and it passed with steps of at most 0.1 ns, which it now takes.

Trap integration stops three periods after the release
------------------------------------------------------

With the loop started from that state, both runs stopped under trap on a vanishing time step
reported in the replica bias's cascode at 27.5 ns, the third REF falling edge and about 5 ns
after the ring's release, with a 5 ps and with a 2.5 ps maximum step. Under Gear the deck ran
through at codes 452 and 456 and stopped at the same edge at code 448. A REF duty cycle of
40% moved the stop to the falling edge at 26.5 ns, so it follows that edge, where the DAC's
latches open and its stacked switches and the lv logic's pass gates leave nodes without a DC
path. With Gear and a 1 nS shunt from every node to ground (``rshunt=1e9``, under 1e-5 of
any bias current) the run at code 448 passed the edge, as it did under backward Euler. The
loop decks run under Gear with the shunt. The shunt also moved the loop's zero-error code at
typical from about 459 to 452.6, next to the ring's own 452.0, so without it a node with no DC
path had shifted the replaced edge by about 9 ps. Which node that is has not been found.

The settling run at twice the step
----------------------------------

The settling run first took a 10 ps maximum step, to halve its time. It stopped on NaN in the
Q line driver's self-heating at 372.7 ns at typical and at 232.7 ns at fast, the detector
latch's fault above (steps over about 6 ps). It takes the 5 ps step of the other runs, so a
corner's settling run takes about an hour.

A band decode with a step
-------------------------

The behavioural ring first took its rate from the band bits through comparisons, whose
output steps as a bit crosses its threshold, and the settling run stopped on a vanishing time
step at the same edge. The band bits are now decoded through a tanh 50 mV wide.

The behavioural ring fitted to the loaded transistor ring
---------------------------------------------------------

A code 1 LSB away from lock moves the replaced edge by about 2.3 ps a period, and in the final
gear ten transistor periods move the integrator by 0.16 LSB, so the transistor run can show a
lock only if the settling run's lock code is within about 1 LSB of the transistor ring's.
The bench therefore measures the transistor ring, biased by the tail DAC and the replica
bias, at every band at mid code and then at 24 codes on both sides of the estimated lock
code, and the behavioural ring passes through those points as a function of the sensed tail
current.

The behavioural loop locked 24 LSB from the transistor loop
-----------------------------------------------------------

The first complete settling run at typical had its fit moved so that the behavioural ring
alone reached 3.2 GHz at code 452.6, where the held transistor loop has no edge error. The
behavioural loop instead reached no edge error near code 476: between injections its ring ran
at 3.2006 GHz at code 477, where the fit gives about 3.216 GHz, so in the running loop the
behavioural ring ran about 0.5% slower than the fit at the same code. The tail current sensed
at rest matched the fit's to 0.003%, so the difference arises only with the loop running, and
its cause has not been found. The run crept upward in a climbed gear, EARLY stayed low for the
last 40 periods with the replaced edge within -2.5 to +4 ps, and the bench refused the run
because EARLY never reached both levels. The bench now holds the behavioural loop in the final
gear at two codes 32 apart, as it holds the transistor loop, and moves the fit by the
difference of the two loops' zero-error codes.

The first run of the behavioural loop held at code 436 at typical stopped on a vanishing time
step at 27.5 ns, a REF falling edge, in the replica bias's cascode, where the same deck at code
468 ran through. A held run that stops this way is run once more at a 4 ps step before the
bench gives up.

Static error of the held loop at fast
-------------------------------------

At the fast corner the held transistor loop has no replaced-edge error at code 427.5 of band
4, while the fit puts the ring alone at 3.2 GHz at code 419.6. Two causes were proposed: the
kick that each REF edge gives the tail current through the DAC's latches, and injection. To
tell them apart you run the schematic at fast with

.. code-block:: sh

   make setup rtl
   signoff sim benches/long.toml discriminate --corner fast --out build/signoff/discriminate-fast

The bench (``benches/loop_discriminate.py``) holds the transistor loop in the final gear at
band 4, code 420 and fraction 32/64 with INJ_EN held low by a source in place of the
controller's driver, and beside it runs the fit's DAC-biased ring alone at the same code with
REF held low and with REF running at 100 MHz. Each frequency is the mean of the stage 4
output over whole reference periods, edges 5 to 14 in the loop as in the held runs, and edges
3 to 9 for the ring alone. The loop stayed at code 420 in gear 6 with HOLD low, and SEL never
opened. The figures below come from that run, except the last row.

=============================  ===========  =======================  ==========  =========  ========
Run                            REF          Integration              f (GHz)     Offset     LSB
=============================  ===========  =======================  ==========  =========  ========
Loop held, INJ_EN low          running      Gear, shunt, 5 ps        3.1937      +0.303 %   +12.6
Ring alone                     running      Gear, shunt, 5 ps        3.1841      +0.002 %   +0.08
Ring alone                     low          Gear, shunt, 5 ps        3.1840      0          0
Ring alone                     low          trap, 4 ps (the fit's)   3.1979      +0.435 %   +18.1
Ring alone, outside the bench  low          Gear, 5 ps, no shunt     3.1811      -0.092 %   -3.9
=============================  ===========  =======================  ==========  =========  ========

The offsets are taken against the ring alone with REF low under the loop decks' integration,
at 0.024 % of frequency an LSB. The last row is the bench's REF-low Gear deck with the shunt
removed, run once outside the bench.

REF makes no difference to the ring alone (0.08 LSB), so the DAC's kick is not the cause. The
ring alone with REF running cannot be run under the fit's trap integration: in the bench's
first version it stopped on a vanishing time step at the REF rising edge at 12.5 ns in the
replica's XQC, which is why REF is compared under Gear with the shunt.

Injection is not the cause either. With injection off, the loop at code 420 runs at
3.1937 GHz, 0.203 % (8.5 LSB) below the 3.2002 GHz that the fit's own window gives at that
code, so the loop's ring reaches 3.2 GHz near code 428.3 without injection. That is within
1 LSB of the held loop's zero-error code, so injection moves the balance by no more than the
uncertainty of these runs, about 2 LSB. The 8 LSB is the difference between the fit's deck and the loop's deck, made of three
parts that nearly cancel:

- Gear with the shunt at a 5 ps step reads the ring 0.435 % (18 LSB) slower than trap at
  4 ps. Gear alone accounts for 0.525 % of it, and the shunt moves the ring back by 0.092 %.
- The ring inside the analog top, with its own loads and the reference path, runs 0.303 %
  (12.6 LSB) faster than the ring alone on tap buffers under the same integration.
- The fit's window, 2.5 to 7 ns after the release, reads the ring alone 0.072 % (3.0 LSB)
  high. In the bench's first version, a 145 ns trap run of the ring alone with REF low showed
  the frequency falling with a time constant of about 12 ns after the release, while the
  sensed tail current stayed within 0.01 %.

The runs under Gear with the shunt had not quite settled. The loop rose 0.04 % over its nine
periods and both ring runs 0.05 % over their six, while the runs without the shunt stayed
within 0.005 %. The shunt moves the bias away from the state that the bias and rest decks
found without it, so these figures carry about 2 LSB of uncertainty. The REF comparison is
made between two runs that drift alike and is not affected.

For the behavioural ring, this means you can keep the fit with REF held low, because REF
running changes nothing and cannot be run under trap. The ring alone under trap does not
predict the loop's ring, though. Take the fit under the loop decks' integration, from the
ring in the analog top with INJ_EN low, over periods at least 30 ns after the release, or
keep moving the fit by the held runs' calibration, which absorbs all three parts.

The loop ran for 44 CPU minutes, and the ring-alone runs took 10.7 (REF running), 10.2
(REF low) and 14.8 (trap) CPU minutes on the second thread. The run outside the bench took
10.6 CPU minutes.

Held runs judged while the edge still rang
------------------------------------------

The first held runs of the one-command bench held each code for 4 tracked periods and took
EARLY's majority over the last 3. At typical, codes 452 and 453 gave replaced-edge errors of
-28.5, 17.5, -5.7, 6.1, -0.6 ps and -27.0, 15.0, -5.6, 4.1, -1.5 ps (schematic, loop bench at
commit a7d9727). The edge rings after the release and the error halves each period, so the
last three decisions still alternated and both codes read slow. The held runs now track 8
periods and judge the last 5, and the transistor run tracks 20 periods and judges the last 16.

Settling run stopped in the detector's latch
--------------------------------------------

The first settling run let the time step grow to 200 ps everywhere and stopped on a vanishing
time step in the detector's xqx2 at the REF edge at 32.6 ns. A source of breakpoints every 5 ps
from 0.2 ns before to 0.3 ns after each clock edge now holds the step there, and the run goes
through at about 600 points a reference period. A 165 ns run took about 3 minutes of one
thread on a loaded machine.

Settling run too short for LOCK
-------------------------------

From 16 LSB below lock the behavioural loop took 23 periods to cross in the coarse gear and
reached the final gear on period 57, so a run of 80 periods ended before the lock detector's
first full window (schematic, typical, by hand). The settling run now lasts 110 periods. At
typical LOCK rose on period 83 and at fast on period 70.

Loop decks several times slower than the analog top
---------------------------------------------------

The analog top took 6.8 s of CPU a nanosecond under trap with a 5 ps step bound. The loop
decks, under Gear with the 1 nS shunt and with the controller in d_cosim, took about 33 s a
nanosecond in the held runs at typical on a loaded machine (30 CPU minutes for the first 55 ns)
and about 18 s in a held run at fast beside fewer other runs. A held run of 125 ns then takes
about an hour and the transistor run about two hours, so the whole loop bench takes about four
CPU hours a corner and cannot run in CI. CI now runs the bench's fit and settling run alone,
and the whole bench runs by hand. The cause of the slowdown against the plain top was not
looked for.

Time-outs under load
--------------------

The fast corner's fit of all eight bands at mid code ran past its deck's 10-minute time-out
on a machine loaded with eight other runs. The fit now takes the bands in two decks side by
side, and each deck's time-out is three to four times its time on that machine.

Replaced edge ringing after the release
---------------------------------------

With the code held in the final gear, the replaced edge's error alternates in sign from one
period to the next after the release and dies away slowly (schematic, held runs of the loop
bench at commit 20d3870, errors of the tracked edges from the first injected one on):

=======  ====  ===================================================================
Corner   Code  Replaced-edge error, ps
=======  ====  ===================================================================
typical  452   -28.5, 17.5, -5.7, 6.1, -0.6, 2.1, 0.2, 0.8, 0.3
typical  453   -27.0, 15.0, -5.6, 4.1, -1.5, 0.4, -1.1, -0.7, -1.1
fast     419   -81.6, 40.6, -23.9, 27.7, -5.0, 20.0, 2.8, 15.6, 6.6
fast     420   -69.3, 36.9, -18.7, 24.1, -3.1, 16.9, 3.5, 13.1, 6.5
=======  ====  ===================================================================

At typical the alternation halves each period and is under 1 ps after six. At fast it is still
about 4.5 ps either side after eight periods, so the held runs at fast read a mean of the last
five (+8.0 ps at code 419) that is not settled, and the transistor run's first periods at fast
would carry it into the judged window. Every run starts from the analog top at rest with the
ring stopped, so the release starts the ring's stages at once, and a mode of the bias with
about two reference periods per cycle is a likely cause. It was not looked for. The runs from
rest need a start that is closer to the running state, or more periods before they are
judged.

Controller not found from a folder with capitals
------------------------------------------------

In a CI rehearsal from a clone in a folder whose name held capitals, the settling run at
typical ran its whole transient and then failed with "grevo_cosim.vvp: Unable to open input
file": ngspice lowers the case of the deck's text, and the quoted path of d_cosim's sim_args
with it, while .include paths keep their case. The loop decks now link the compiled
controller into the run folder, where ngspice runs, and name it there.
