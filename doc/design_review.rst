Design review
=============

The plan was reviewed before any circuit was designed. Each finding below was shown with a
failing case worked through by hand, and the plan was changed where a fix is listed. The last
column names the testbench row or run that covers the finding now, or the part that will bring
it. Rows are the project's own ``[[spec]]`` entries in ``signoff/grevo.toml`` unless they name
a locked row of the specification.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - A terminal count one divide-by-4 period long, gated with a ring phase, gives four SEL
       pulses a period. The loop then balances 1.1% off frequency with about 114 ps of
       deterministic jitter while the detector reads zero.
     - serious
     - The retimer cuts TC to one ring cycle with two ring-phase flip-flops before the gate.
     - Row ``f1_sel_pulses`` (retimer bench, ``sel_pulses`` equal to 1 at every corner).
   * - F2
     - The detector's data passes a tap buffer and its clock does not, so the loop balances
       the edges 10 to 30 ps apart at the mux.
     - serious
     - The detector clock passes a copy of the tap buffer, loaded like the stage 4 tap.
       Offset and lock error are defined between stage 1's two inputs.
     - Locked rows ``detector_offset`` (bbpd bench, 20 samples) and ``lock_typical``,
       ``lock_corners`` (loop bench, measured at stage 1's inputs).
   * - F3
     - SEL gated by the phase 90 degrees ahead arrives about 80 ps late and falls on the
       returning edge, delaying the next falling edge by 5 to 12 ps a period.
     - serious
     - Gate with the stage 1 complement (135 degrees ahead), a dummy gate load on stage 3, and
       a path budget of one stage delay +-T/16.
     - Row ``f3_sel_centre`` (retimer bench, SEL centre within T/16 of the ring-input crossing).
   * - F4
     - A beta multiplier's current moves the ring frequency from 0.5 to 1.97 of typical
       across the corner crossings, and rsil alone fails the corners.
     - serious
     - Swing is I_ref R_sw and the tail is D I_ref from a temperature-flat reference, so the
       frequency follows D/(R_sw C).
     - Locked rows ``range_low``, ``range_high``, ``band_overlap`` (ring bench at the three
       corners). The crossings are run outside CI.
   * - F5
     - With REF stopped low, SEL rises and never falls, and the ring stops.
     - serious
     - A one-shot of rppd and cap_cmim ends SEL after about 1 ns.
     - Row ``f5_ref_low_gap`` (retimer bench, no output gap over 2 ns with REF held low).
       The monitor's part comes with the controller's remaining modules.
   * - F6
     - With a 16 ns replica loop the frequency shows 26% of a code step in the first period,
       so a model fitted to static benches misses the agreement row.
     - serious
     - The replica loop's closed-loop time constant is under 2 ns.
     - Row ``f6_code_step_tau`` (ring bench, ``tau_step_ns`` under 2).
   * - F7
     - Skew of 50 to 100 ps across ten unlatched level shifters at the 511 to 512 carry moves
       the edge 6 to 13 ps.
     - serious
     - CODE is latched at the DAC by one REF edge, and the top 4 bits are unary.
     - Row ``f7_carry_shift`` (dac bench, at most 2 LSB-equivalent).
   * - F8
     - Counting at W = 16 and a first gear of 32 LSB let the loop settle on an alias 1.6% slow.
     - serious
     - Band and code are found by test-edge comparisons, tracking starts at 1 LSB, and LOCK
       needs the reference inside the SEL window in all of 32 periods.
     - Tracking gears are in ``rtl/grevo_track.sv`` and its test. The search and lock flag
       come with the controller's remaining modules.
   * - F9
     - The divider path can take more than one divide-by-4 period at slow and less at fast, so
       SEL lands 4 ring cycles apart between corners.
     - serious
     - One budget for the whole path, under 0.9 ns at slow and above hold at fast.
     - Rows ``f9_landing_n24`` and ``f9_landing_n32`` (retimer bench, the same landing cycle at
       slow and fast).
   * - F10
     - Mismatch is drawn per npn13G2 instance, so three pairs in each output path give a
       median quadrature error of 4.5 ps at slow.
     - serious
     - The tap buffer is the driver's first stage, and offset-critical pairs are four separate
       instances.
     - Locked rows ``quadrature_error`` and ``detector_offset`` (20 samples each).
   * - F11
     - A DAC span of 1.3 with 0.5 LSB of DNL allows 4.4 ps of dither, and the jitter budget
       sums to 11.9 ps.
     - moderate
     - Span 1.25, DNL under 0.25 LSB, unary top bits.
     - Row ``f11_dac_dnl`` (dac bench) and the locked ``deterministic_jitter`` row.
   * - F12
     - With one period of latency the 1 LSB gear cycles over four codes and the final gear is
       too slow to centre the window in the measured periods.
     - moderate
     - Gears of 1/2 to 1/32 LSB, 4 periods each, before the final gear.
     - Gear sequence in the controller's test. The loop bench fails its figures unless the
       final gear is reached before the measured periods.
   * - F13
     - An emitter-follower tap buffer puts 1.67 to 1.79 V across the off device, over vce_max
       and vbe_max of 1.6 V.
     - moderate
     - Tap buffers are CML, and a consumer that needs a lower level shifts it itself.
     - Row ``f13_npn_over_limit`` (stress bench, the analog top through power-up with
       ``.option warn=1`` at the fast corner, printed as a count).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - A band search at mid code ends on one side of the target. The fastest band that is
       too slow cannot reach a target 12% above its mid-code frequency, and the slowest band
       that is too fast leaves the code near 15 of 1023.
     - serious
     - Search bands at about three-quarter code, keeping the slowest band that is still fast,
       and try the adjacent band when the code search ends near a rail.
     - Search test (``tests/test_search.sv``) and the controller's top test
       (``tests/test_logic.sv``): a target at a band boundary retries the adjacent band and
       locks within 1 LSB of the behavioural ring's code. The search assumes that the
       frequency falls with the band number, so a corner where two bands swap can end a
       reachable target in the failure state.
   * - C2
     - HOLD's release passes CMOS logic and a level shifter while REF passes the reference
       buffer, and no budget ties the two. A release 100 ps outside the window shifts every
       comparison by 41 LSB.
     - serious
     - The held SEL is cleared by the first stage 1 edge, in CML, and the dividers are
       released while the ring is still stopped.
     - The loop bench runs one hold and release on transistors at every corner. A hold,
       release and N-cycle comparison bench comes with the search.
   * - C3
     - A reference that stops low during HOLD keeps SEL high and the dividers in reset, so the
       output stops for good and the monitor, on TC, cannot see it.
     - serious
     - A second RC time limit of about 20 ns ends HOLD without a REF edge, and the dividers
       take their clear from the retimer, which drops it once the limit has fired.
     - Row ``c3_tc_after_hold`` (retimer bench, REF falling during HOLD and DIV_RST and staying
       low, to the first TC edge, at most 45 ns): 29.8, 34.1 and 25.6 ns at typical, slow and
       fast. The limit's first cut never fired (its NMOS pair on the 1.2 V NOR pushed its tail
       into triode), which this deck found. The divider model and the controller's top test
       release the dividers in the same way, and both the logic bench and the top test check
       that REF_LOST rises with REF stopped during HOLD.
   * - C4
     - The gears move the code by at most 11.9 LSB, so a run that starts 16 LSB from lock ends
       3.5 to 3.9 LSB away with EARLY never changing sign, and the lock and jitter rows can
       still pass.
     - serious
     - The integrator stays in the 1 LSB gear for at least 8 periods and until the code has
       reversed twice, and the loop bench fails its figures unless EARLY reaches both logic
       levels in the last 16 periods, each time with the sign of the measured error.
     - Loop bench and the controller's test.
   * - C5
     - LOCK stays high when a REF pulse is missing while the reference still runs, or when
       the tracking code reaches a rail.
     - serious
     - During tracking, clear LOCK, set LOL and realign when WIN leaves the window, and search
       again at a code rail.
     - Lock detector test (``tests/test_lock.sv``) and the controller's top test: WIN
       leaving the window clears LOCK, sets LOL and realigns, and a code at a rail starts a
       new search.

Findings of the first landing's review
--------------------------------------

The first landing was reviewed by reading its netlists and benches and by rerunning them. The
rows below record what covers each finding now. A finding whose part is not built yet stands
in ``signoff/pending`` under the key named.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - replica_bias biases its cascode shift, followers and trim from VTAIL, so a supply ramp
       can leave IDAC with no path to ground and VTAIL at VDDA for good.
     - serious
     - No bias inside replica_bias or tail_dac is taken from VTAIL.
     - Not built yet (``l1_bias_from_vtail``). The loop run starts from a 10 ns supply ramp
       at typical, where the bias starts.
   * - L2
     - IREF overshoots to about 125 uA at power-up, and XQE1 sees 1.81 V collector-emitter
       at fast.
     - serious
     - Limit the overshoot or cascode XQE1.
     - Not built yet (``l2_iref_overshoot``); row ``f13_npn_over_limit`` stays pending.
   * - L3
     - The DAC's level-sensitive latches with weak pull-ups switch the ten bits over 0.4 to
       3.7 ns, so one LSB of dither moves the replaced edge by 10 to 16 ps and the outputs
       carry 27 ps of deterministic jitter.
     - serious
     - CODE and BAND in one register clocked by one REF edge ahead of the level shifters, with
       buffered switch gates.
     - Not merged (``l3_dac_register``). A first cut with 13 flip-flops on VDDD and
       two-inverter gate drivers moved every switch gate within 80 ps of the others at
       typical, but the carry stayed at 79 LSB-periods against 2, and the cell grew by about
       360 MOS devices. On the DAC bench's power-up of the real replica the latches give 85.4
       LSB-periods up and 45.6 down at typical, and the first cut 77.1 and 67.7, with the
       error arriving 1 to 5 ns after the edge through dips on the dump node. Row
       ``f7_carry_shift`` stays pending.
   * - L4
     - The detector's clock nets carry 4 fF of wire in the top and its data nets none, which
       moves its offset by 2.7 ps.
     - serious
     - Equal wire loads on the detector's clock and data.
     - Equal 4 fF wire loads on the detector's clock (cp, cn) and data (t4p, t4n) in the
       analog top. The detector bench takes the top's loads with L5.
   * - L5
     - Stage 1's reference input has a 21 ps edge and its ring input a 73 ps edge, which moves
       the detector's offset by 2.5 ps with band and corner.
     - serious
     - The last stage of ref_buffer is a copy of a ring stage's output with its own cap_bank.
     - Not merged (``l5_reference_copy_stage``). A first cut, a mux_stage with its own
       cap_bank as ref_buffer's last stage, gave 0.13 ps of nominal detector offset at bands 0
       and 7 with reference and ring edges within 7 ps of each other, but slowed the code step
       from 2.63 to 3.49 ns and the detector bench about tenfold.
   * - L6
     - The ring reaches only 3.227 GHz at slow on the schematic, with no margin for layout.
     - serious
     - Speed the stage up until f_max is at least 3.56 GHz at slow.
     - Not built yet (``l6_ring_speed``).
   * - L7
     - The ring bench biases the ring from ideal sources, so the range rows and the loop's
       preset missed the DAC's real current by about 1.4%.
     - serious
     - Bias the ring bench from tail_dac and replica_bias.
     - The loop bench now probes the lock point on the whole IP, biased by the tail DAC from
       a supply ramp. The ring bench itself still uses bench sources
       (``l7_ring_bench_bias``).
   * - L8
     - The replica bias's tail diode and amplifier tail have too little headroom at ss,
       2.375 V and -40 C, so the ring moves 40 %/V.
     - serious
     - At least 0.1 V over Vdsat there.
     - Not built yet (``l8_replica_headroom``).
   * - L9
     - The code-step time constant is 2.1 to 4.1 ns against 2 ns.
     - moderate
     - A faster replica loop, or the model carries the measured step.
     - Row ``f6_code_step_tau`` stays pending with its figure.
   * - L10
     - rt_tocml swings 113 mV at slow, the counter's clear is released 4 ps before its first
       edge at ss and -40 C, and ref_buffer's bias settles slowly.
     - serious
     - Wider pair and low-Vdsat tail, an earlier clear, a faster bias.
     - rt_tocml has a 12 um pair and a thin-oxide tail mirrored from its own diode (303 mV
       at slow, 281 mV at ss and -40 C), the divider's clear buffers are four times larger
       (the clear leads the first divide-by-4 edge by 0.69 to 0.82 of its period), and
       ref_buffer's bias divider settles within 3.3 ns. Retimer rows f1, f3, f5 and f9 at
       typical, slow and fast, and a hand run at ss, -40 C and low supplies. The path from
       the divide-by-4 edge to the captured TC takes 0.862 ns at slow and 0.902 ns at the
       cold crossing, 2 ps over the plan's 0.9 ns, with the landing still right.
   * - L11
     - Several benches stop for reasons of their own and print no figure at some corners.
     - moderate
     - Start from the bias's operating point or a long power-up, find band and code at the
       corner, place edges from steady-state delays.
     - The loop and quadrature benches start from a power-up of the IP's bias with the ring
       held, and find their band and code at the corner. The quadrature bench fails with
       its reason where no band reaches 3.2 GHz. The retimer bench places REF from the
       steady delay of a burst of edges. Every deck of the DAC bench starts from one
       power-up of the DAC and replica loaded by a copy of the stages' tails. The detector
       and power-up benches are not reworked yet (``l11_bench_starts``).
   * - L12
     - The loop bench never shows that injection happened, its jitter has a free slope, its
       EARLY check uses the wrong thresholds, and the quadrature figure compares like edges.
     - serious
     - Check SEL, the output count and EARLY's levels and sign; take jitter against the
       ideal period; take quadrature over the four consecutive spacings; reject NaN.
     - Loop bench checks with their tests in ``tests/test_loop_figures.py`` and
       ``tests/test_measure.py``. The quadrature bench takes the largest error of the four
       consecutive spacings from T/4, each against its own cycle's period, and every wave
       reader rejects NaN (``tests/test_quad.py``).
   * - L13
     - The whole transistor loop takes about an hour of CPU a corner.
     - serious
     - The specification's two-run loop bench.
     - ``benches/loop.py`` makes the fit, the settling run, the held runs and the transistor
       run in one command (see R2 and R3). CI runs the fit and the settling run (bench
       ``settle``), and the whole bench runs by hand (``make loop``), because its transistor
       runs take about four CPU hours a corner. The code-step comparison with the model is
       not built yet (``l13_two_run_loop``). The whole transistor loop from the supply ramp
       stays as ``make loop-long``.
   * - L14
     - Tracking began while the bias still drifted, the integrator took the drift for the
       lock crossing, geared down and was stranded 0.9% slow.
     - serious
     - Track only after the bias has settled; leave the coarse gear after two reversals;
       climb a gear on a run of equal decisions.
     - Controller test (settling bias, drift, boundary crossing, stranded start, single
       reversal); the loop bench probes the lock point and enables the controller after the
       bias has settled.
   * - L15
     - The loop deck stops on a vanishing time step with NaN in a line driver's
       self-heating.
     - serious
     - Find the cause, or settle one solver setting for every deck.
     - The NaN starts in the detector's master latch (xqm3), whose regeneration time
       constant of about 3 ps makes trap integration unstable at steps near 6 ps; the line
       driver is only the first device to read it. Started from the bias at rest, both loop
       runs still stopped at a REF falling edge three periods after the release, under trap
       with a 5 ps and a 2.5 ps step and under Gear at one code of four; with a 1 nS shunt
       on every node under Gear the same deck ran through, so the loop decks run that way
       with a 5 ps step. Every bench at every corner with two stop times is not run yet
       (``l15_two_stop_times``).

Findings of the plan's revision
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - Ten transistor periods started near lock cannot show a correction.
     - serious
     - Start the transistor run from the settling run's end state.
     - The transistor run takes band, code, fraction and gear from the settling run through
       the controller's preset pins, and its figures are refused unless the code changes
       and each change opposes the error that decided it (``check_corrections``, tested in
       ``tests/test_loop_fit.py``; the controller test restarts from a settled state and
       needs two code changes in ten periods).
   * - V2
     - A one-gear climb on a run of 16 cannot recover a large error in time, and a crossing
       at lock climbs too far.
     - serious
     - Hold a climbed gear until the decisions reverse; each further run climbs one more.
     - Controller test: a crossing at lock peaks at 1/16 LSB, and a 40 LSB error in the final
       gear recovers within 250 periods. Under a 0.1 %/us drift the gear climbs to 1/8 LSB
       between reversals, a listed miss of the test, with the error under 2 LSB.
   * - V3
     - A settling run wholly on the real-number model eases the specification.
     - serious
     - The settling run keeps every block but the ring and dividers as transistors.
     - The settling run keeps every block but the ring as transistors, dividers included.
       Its ring (``benches/ring_behavioural.sp``) has the real replica bias, tap buffers and
       stage loads, and takes its rate from the tail current sensed in a copy of the
       stages' tails.
   * - V4
     - Without the swing trim that follows the code, the band span falls short.
     - serious
     - Feed the trim from a copy of the DAC's output.
     - Not built yet, comes with L1 (``l1_bias_from_vtail``).
   * - V5
     - The ref_buffer's copy stage loads VP and VTAIL and breaks ref_buffer's budget.
     - moderate
     - ref_buffer budgets 4.5 mW and measures the replica loop with the copy attached.
     - Not built yet, comes with L5 (``l5_reference_copy_stage``).

Findings of the third landing's review
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The lock flag counted EARLY's sign changes, whose rate follows the loop's delay. At
       about 2.7 periods from decision to ring the final gear's limit cycle lasts about 10
       periods, so LOCK never rose at typical or at N = 32.
     - serious
     - LOCK rises after 32 final-gear periods with WIN inside the window every time and EARLY
       high in 8 to 24 of them. No sign changes and no code test.
     - ``test_lock`` (8, 7, 24 and 25 high decisions, spread and in one run, WIN out at the
       first, a middle and the last period). Logic bench: lock from EN at N = 24, 28 and 32
       with loop delays of 1, 2.7 and 5 periods and REF at -100, 0 and +100 ppm (27 cases),
       lock under a 0.01 %/us drift and LOCK kept under +0.1 and -0.1 %/us after lock, at
       each ratio. Model bench ``lock_time_us`` at typical and fast.
   * - R2
     - The loop bench could not run in CI, because its start came from a file that only a hand
       run wrote, and its fit, calibration runs, settling run and ten transistor periods took
       about two hours a corner.
     - serious
     - One command makes every step at the corner and reads nothing another run wrote. The
       settling run keeps only the tail DAC, replica bias, reference path and detector as
       cells, and the time step is fine only around each REF edge.
     - ``benches/loop.py``, one command (``make loop``) at every corner, its minutes printed as
       ``loop_minutes``. The held runs and the transistor run take 20 to 33 s of CPU a
       nanosecond in the loop decks, about four CPU hours a corner, so CI runs only the fit
       and the settling run (bench ``settle``, project row ``settle_lock``) and the whole bench
       stays outside CI with its rows pending. The settling run's ring and dividers are one behavioural subcircuit,
       ``benches/ring_phase.sp``, kept as the ring's phase error against N times the
       reference, whose stage 4 tap the transistor detector sees only within 0.6 ns of each
       REF edge.
   * - R3
     - The behavioural loop, calibrated to the transistor loop, still locked 23 LSB away from
       it, so a transistor run from its end state started about 30 ps off.
     - serious
     - The transistor run starts at the transistor loop's own dither pair, found by held runs,
       and the behavioural loop is not calibrated to it.
     - Held runs two at a time from the ring's lock estimate find two adjacent codes with
       opposite EARLY majorities (``transistor_lock_code``), with the loop's offset halfway
       between them (``loop_offset_ps``). The transistor run starts at the lower code with
       63/64 in the final gear and must show at least two code changes, each against the
       error less that offset, and an edge that moves by -1.2 to -4.8 ps an LSB.
       ``behavioural_lock_code`` is printed beside it. Known answers of the pair search, the
       sign and correction checks and the slope in ``tests/test_loop_fit.py`` and
       ``tests/test_loop_figures.py``.
   * - R8
     - A 1 nS shunt on every node moved the transistor loop's zero-error code by about 6 LSB, so
       a node without a DC path changes the circuit.
     - serious
     - Static register and drivers in the DAC, and the loop decks without the shunt or shown
       to move no figure by more than 0.5 ps.
     - Not run yet. The loop decks still run under Gear with the shunt (``SOLVER`` in
       ``benches/loop.py``), and the DAC's register is not built (``l3_dac_register``). A run
       of the ring alone at fast with and without the shunt moved its frequency by 0.092 %
       (3.9 LSB), recorded in ``doc/failures/loop.rst``.
   * - R9
     - The reset test took 40 bits from a 37-bit vector from index 3, so LOCK, LOL and
       REF_LOST were never sampled and the rest were reported under wrong names.
     - serious
     - Check each output by name.
     - ``model/reset_bench.sv`` watches each output by name (37 bits).
       ``tests/test_reset_bench.py`` breaks the reset of LOCK, of LOL and of the monitor in a
       copy of the RTL, and each must be reported by name. The planted fault
       ``lock_reset_dropped`` is caught as ``lock is x``.
   * - R10
     - One missing REF edge made the divider model report two SEL pulses in a period and stop
       the bench. Two missing edges held LOCK low for 66 periods.
     - moderate
     - The divider model ends a SEL pulse that finds REF low with the one-shot, and a period
       that lacks an edge is not counted. A gap of one to three missing edges realigns the
       ring with LOCK kept.
     - Logic bench with 1, 2, 3 and 4 missing edges after lock at each ratio: 1 to 3 keep
       LOCK and set no LOL, 4 raise REF_LOST and relock (periods printed). ``test_monitor``
       drops 1 to 4 edges with TC locked to REF.
