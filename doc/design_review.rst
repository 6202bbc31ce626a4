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
     - Not built yet: comes with the band search of the controller's remaining modules, and
       stands in the pending list.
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
     - A second RC time limit of about 20 ns ends HOLD without a REF edge.
     - The retimer carries the 20 ns limit, but no bench exercises it yet. The test comes
       with the reference monitor and stands in the pending list.
   * - C4
     - The gears move the code by at most 11.9 LSB, so a run that starts 16 LSB from lock ends
       3.5 to 3.9 LSB away with EARLY never changing sign, and the lock and jitter rows can
       still pass.
     - serious
     - The integrator stays in the 1 LSB gear until EARLY first changes sign, and the loop
       bench fails its figures unless EARLY changes sign both ways in the last 16 periods.
     - Loop bench and the controller's test.
   * - C5
     - LOCK stays high when a REF pulse is missing while the reference still runs, or when
       the tracking code reaches a rail.
     - serious
     - During tracking, clear LOCK, set LOL and realign when WIN leaves the window, and search
       again at a code rail.
     - Not built yet: comes with the lock detector, and stands in the pending list.
