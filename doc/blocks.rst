Block interfaces
================

Every analog block of Grevo is one hand-written SPICE subcircuit in ``cells/``, named as the
file. The parents ``cells/ring.sp`` and ``cells/grevo.sp`` connect them and are included by
the testbenches. This page gives the ports in the order of each ``.subckt`` line, the signal
levels that the blocks agree on, and the bias currents that pass between them.

Signal levels
-------------

================  ======================================================================
Level             Meaning
================  ======================================================================
CML               Differential pair in the VDDA domain. High is VDDA, low is VDDA - 0.30 V
                  (300 mV +-10% per side at every code and corner). Every ring tap, the
                  reference at the mux, SEL and the divider clocks use it.
CMOS 1.2 V        Full swing between VSS and VDDD. REF, the controller's ports, EARLY,
                  WIN, TC, D4, DRST and RATIO use it.
CMOS 2.5 V        Full swing between VSS and VDDA. Only the latched band bits (BH) use it.
================  ======================================================================

A block that needs a lower level than CML at one of its inputs shifts it itself.
No tap buffer is an emitter follower.

Bias
----

All currents come from the temperature-flat reference in ``tail_dac``.

=========  =========================================================================
Net        Contract
=========  =========================================================================
IDAC       Current sourced from VDDA by ``tail_dac`` into the diode in ``replica_bias``:
           200 uA x (4092 + CODE) / 5115, so 160 uA at code 0 and 200 uA at code 1023.
IREF       Current sunk by ``tail_dac`` from the swing reference resistor in
           ``replica_bias``: 50 uA, flat over temperature.
VBN        Gate bias from ``tail_dac`` for fixed tails: an sg13_hv_nmos with w=2u l=1u,
           source at VSS, gate at VBN and drain above 0.4 V carries 50 uA. Blocks use
           m=k for k times that.
VTAIL      Gate bias of the ring tails, made by ``replica_bias`` from IDAC. A stage
           tail carries 5 x IDAC (1 mA at code 1023).
VP         Gate of the PMOS triode loads, set by the replica loop so that a stage's
           swing equals IREF x R_sw.
VLOW       Static CML low level from the replica, for the select inputs of stages 2 to 4.
=========  =========================================================================

Ports
-----

==============  ==========================================================================
Cell            Ports
==============  ==========================================================================
mux_stage       INP INN RP RN SP SN OUTP OUTN VTAIL VP VDDA VSS
cap_bank        P N BH0 BH1 BH2 VSS
tap_buffer      INP INN OUTP OUTN VBN VDDA VSS
replica_bias    IDAC IREF VTAIL VP VLOW VDDA VSS
tail_dac        REF C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 B0 B1 B2 IDAC IREF VBN BH0 BH1 BH2 VDDA VDDD VSS
ref_buffer      REF RP RN VBN VDDA VDDD VSS
bbpd            DP DN CP CN EARLY VBN VDDA VDDD VSS
cml_div4        CKP CKN RST D4P D4N D4 VBN VDDA VDDD VSS
div678          D4 RATIO0 RATIO1 RST TC VDDD VSS
retimer         TC D4P D4N CKP CKN REF HOLD DIV_RST INJ_EN SELP SELN WIN0 WIN1 DRST VBN
                VDDA VDDD VSS
line_driver     INP INN OUTP OUTN VBN VDDA VSS
ring            SELP SELN RP RN T1P T1N T2P T2N T3P T3N T4P T4N IDAC IREF BH0 BH1 BH2
                VBN VDDA VSS
==============  ==========================================================================

Behaviour at the ports
----------------------

mux_stage
  SP high selects the reference pair (RP, RN), SP low the ring pair (INP, INN). SP and SN
  are CML. Stages 2 to 4 tie SN to VDDA, SP to VLOW and RP, RN to VDDA.

ring
  Stage 1's ring input is stage 4's output, crossed. The nets ``s4p`` and ``s4n`` inside
  ``ring`` are stage 4's outputs, and stage 1 takes INP from s4n and INN from s4p, so the
  replaced edge is the rising edge of s4n minus s4p, a falling edge of stage 4's P output.
  T1 to T4 are the tap buffer outputs of stages 1 to 4.

ref_buffer
  REF rising gives RP minus RN rising.

bbpd
  Samples DP - DN on the rising crossing of CP - CN. EARLY is high when DP is below DN at
  that moment, which means that the ring edge arrived first and the ring is fast. EARLY is
  valid within 1 ns of the clock edge and held until the next.

cml_div4
  D4P, D4N are the divide-by-4 output in CML, D4 the same in CMOS 1.2 V for ``div678``.
  RST is the retimer's DRST (CMOS 1.2 V, high resets), which follows DIV_RST. It is
  released while HOLD keeps the ring stopped, so the divider starts from the same state at
  every corner.

div678
  RATIO1, RATIO0 of 00, 01 and 10 divide D4 by 6, 7 and 8 (N = 24, 28, 32). TC is high for
  one D4 period each cycle. RST is the retimer's DRST, as for ``cml_div4``. While RST is high
  the counter is held, and its first TC after RST falls comes a fixed number of D4 periods
  later.

retimer
  TC is captured with D4P, cut to one ring cycle with two flip-flops on CKP, CKN (stage 1's
  tap) and gated with the stage 1 complement, so that SEL is half a ring period wide and
  centred on the replaced edge at stage 1's select pair. A one-shot of rppd and cap_cmim
  ends any SEL pulse after about 1 ns. HOLD high forces SEL high, and the first stage 1
  edge after REF rises clears it. Without a REF edge the hold time limit clears it about
  20 ns after REF falls. With HOLD low, INJ_EN low keeps SEL low. WIN1, WIN0 are sampled on each
  REF rising edge: 01 when the SEL window has not opened, 11 when it is open and 10 when it
  is over. The window flags span one ring cycle around the replaced edge, and they keep
  running while INJ_EN is low.

  DRST is the clear of both dividers, and it is driven for about 100 fF. It follows
  DIV_RST until a hold with REF low has lasted long enough for the hold time limit to fire.
  Then DRST falls, 1 to 3 ns after the limit releases the ring, and it stays low until REF
  rises or HOLD falls. A reference that stops low during HOLD therefore releases the
  dividers as well as the ring, and TC runs on. A REF edge within 10 ns of the hold, as in
  every normal hold, never reaches the limit, so DRST is DIV_RST delayed by two gates.

tail_dac
  CODE (C9 is the MSB) and BAND (B2 is the MSB) are latched together on the falling edge of
  REF, so that every switch of the DAC moves at once.

Controller
----------

The controller is synthesised logic in the VDDD domain, clocked by REF. Its top is
``grevo_logic`` in ``rtl/grevo_logic.sv``, and each of its parts is one module a file in
``rtl/``: the start-up sequencer (``grevo_sequencer``), the test-edge search
(``grevo_search``), the tracking integrator (``grevo_track``), the lock detector
(``grevo_lock``), the reference monitor (``grevo_monitor``), the register block
(``grevo_registers``) and the synchronisers (``grevo_sync``, ``grevo_reset_sync``). The
shorter ``grevo_controller``, which starts tracking from a preset, is what the loop bench runs
in d_cosim. It shares ``grevo_track`` with the top.

====================================  ====  ================================================
Port                                  Dir   Description
====================================  ====  ================================================
ref_clk (REF)                         in    Clock of everything but the reference monitor
rst_n (RST_N)                         in    Asserted asynchronously, released on the second
                                            REF edge
en (EN)                               in    Enable, through a two-flop synchroniser on REF
tc (TC)                               in    Clock of the reference monitor
early, win[1:0] (EARLY, WIN)          in    Taken on the REF edge after the one they
                                            describe, with no synchroniser
addr, wdata, we, rdata                bus   Register block, synchronous to REF, read
                                            without a wait state
code[9:0], band[2:0], ratio[1:0]      out   To the tail DAC and div678
hold, div_rst, inj_en                 out   To the retimer and the dividers
lock, lol, ref_lost                   out   Lock, sticky loss of lock, loss of reference
====================================  ====  ================================================

Start-up
~~~~~~~~

While EN is low the controller drives the preset code and band, and HOLD, DIV_RST and INJ_EN
stay low. After EN rises it waits 100 REF periods (1 us) for the bias, then starts in one of
three ways set in CONTROL: a search (the default), the stored result of the ratio, or the
preset code, fraction, gear and band. A write to CONTROL with RESTART set starts again in the
same way without the bias wait, so you change the ratio by writing RATIO with RESTART. RATIO
is latched at each start.

Each test-edge comparison takes three REF periods. The trial band and code go out with HOLD
and DIV_RST for one period, both are released on the next REF edge, and the ring runs free
with injection off until the edge after that, where the detector and window flags are taken.
The controller reads them on the following edge, which also starts the next comparison. The
N-th cycle counts as fast for WIN = 10, or for WIN = 11 with EARLY high. WIN = 01 and the
unused 00 count as slow.

The band search holds the code at 768 and decides the band bits from the MSB, keeping a bit
while the ring is still fast. Band 0 is the fastest, so this finds the slowest band that is
still fast. The code search then decides the 10 code bits from the MSB, keeping a bit while
the ring is still slow. A code under 32 or over 991 is searched once more in the adjacent band
(the slower one for a low code, the faster one for a high code). The second result is used
unless it is at 0 or 1023, then the first unless that is at a rail too, and otherwise the
controller enters the failure state. A search takes 39 periods, or 69 with the second band.
The search assumes that the frequency falls with the band number. A band faster than the one
below it can hide a target that another band reaches.

After the search the controller loads ``grevo_track`` with the code found, a zero fraction and
the coarse gear, asserts HOLD and DIV_RST for one period, and then sets INJ_EN. The detector
results of the two REF edges after the release are skipped, and tracking starts on the third.
The search result is stored for the ratio in use, and the code is stored again when LOCK
rises. In the behavioural testbench LOCK rises about 2.1 us after EN, of which 1 us is the
bias wait.

Lock and its loss
~~~~~~~~~~~~~~~~~

LOCK is set at the end of a window of 32 periods in the final gear in which WIN was 11 in
every period and EARLY was high in at least 8 and at most 24 of the 32 decisions. Windows
follow one another. The rule counts EARLY's levels and not its sign changes, because the
length of the final gear's limit cycle follows the delay from a decision to the ring (about
2.7 periods in the chip). The final gear slews 0.0375 %/us, so LOCK is acquired under a
frequency drift of up to about 0.015 %/us. A faster drift climbs the gears, and a climb out of
the final gear starts a new window and keeps LOCK, so LOCK stays through drift that the gears
follow. The events below clear LOCK and set LOL. LOL stays set until you write a one to it in
STATUS.

=============================  ==============================  ==============================
Event                          Seen                            Action
=============================  ==============================  ==============================
WIN other than 11 in tracking  On the next REF edge            That decision is integrated,
                                                               then one hold and release and
                                                               tracking from the code reached
                                                               in the coarse gear
Code at 0 or 1023 in tracking  On the next REF edge            New search
REF missing                    On the 4th TC edge after the    INJ_EN and LOCK fall at once,
                               last REF edge                   REF_LOST rises, the code is
                                                               held, and the ring runs free
REF back after a loss          On the first REF edge           REF_LOST falls. After two REF
                                                               edges the controller realigns
                                                               and tracks from the held code
                                                               in the coarse gear, or starts
                                                               a lost search again
No band reaches the target     At the end of the search        Failure state, with the code
                                                               at the rail, injection off and
                                                               FAIL set in STATUS
=============================  ==============================  ==============================

A gap of one to three missing REF edges is not a loss. Each missing edge leaves SEL open on a
low REF, so the ring stands until the retimer's one-shot ends SEL after about 1 ns, and the
first REF edge after the gap finds WIN at 01. The monitor shows the gap as two or more TC edges
in the low half of REF that this edge ends. If LOCK is high, the controller then holds and
releases the ring once, as for a loss, but keeps LOCK, the gear and the integrator, and sets no
LOL. A gap long enough for the monitor's fourth TC edge is a lost reference.

The monitor counts TC edges in two shift registers of four stages. REF high clears one and REF
low the other, so a reference stopped at either level leaves one of them counting, and
REF_LOST is high while either is full. A running reference clears each register every half
period, so a register fills only if TC runs at more than six times the reference. In lock TC
rises once in each low half of REF, about five ring cycles before the replaced edge, so the
low register's second stage, taken on the REF edge that clears it, flags missing REF edges. At the top
of the ring's range (5.5 GHz at fast and N = 24) TC runs at 2.3 times the reference. LOCK's asynchronous clear and the gate on INJ_EN come from REF_LOST through
a reset synchroniser on REF, so they act at once and are released on the second REF edge.

A reference that stops low while HOLD and DIV_RST are high is ended by the retimer's hold
time limit. About 20 ns after REF falls the ring runs free at the held code with INJ_EN low,
and the retimer drops the dividers' clear (DRST) about 2 ns later, so TC runs again and the
reference monitor can count it. The first TC rise comes 29.8 ns after REF falls at typical,
34.1 ns at slow and 25.6 ns at fast (retimer bench, on the schematic). The controller's own tests still model the dividers as
held while DIV_RST is high.

States
~~~~~~

=====  ======  ============================================  ==========================
Value  State   Controller                                    HOLD, DIV_RST, INJ_EN
=====  ======  ============================================  ==========================
0      IDLE    EN low, preset on CODE and BAND               low
1      BIAS    100 REF periods after EN                      low
2      SEARCH  Band and code search                          HOLD and DIV_RST in the
                                                             first period of each
                                                             comparison
3      ALIGN   One period of hold                            HOLD and DIV_RST high
4      SETTLE  Two periods whose detector results are        INJ_EN high
               skipped
5      TRACK   Integrator running, lock detector active      INJ_EN high
6      LOST    Reference missing, code held                  low
7      FAIL    No band reaches the target                    low
=====  ======  ============================================  ==========================

Registers
~~~~~~~~~

Writes take effect on the REF edge that samples WE. Control and preset fields are read at the
next start. Addresses that are not listed read 0.

=======  ===============  ======  ===========  ===================================================
Address  Register         Access  Reset        Fields
=======  ===============  ======  ===========  ===================================================
0x0      CONTROL          rw      0x0002       RATIO [1:0] (00, 01, 10 for N = 24, 28, 32, and 11
                                               is written as 10), STORED [2] starts from the
                                               stored result when it is valid, PRESET [3] starts
                                               from the preset and wins over STORED, RESTART
                                               [4] starts again and reads 0
0x1      RUN_LENGTH       rw      16           Equal decisions that climb one gear [4:0], 0 turns
                                               climbing off
0x2      PRESET_CODE      rw      0x1200       Code [9:0], band [12:10]
0x3      PRESET_FRACTION  rw      0x0000       Fraction [5:0], gear [10:8] (7 loads the final
                                               gear)
0x4      STATUS           r, w1c  0x0000       LOCK [0], LOL [1], REF_LOST [2], FAIL [3], state
                                               [7:4], gear [10:8]. Writing ones clears LOL and
                                               FAIL, and a new event on the same edge wins
0x5      CODE             r                    Code [9:0] and band [12:10] on the pins
0x6      FRACTION         r                    Fraction [5:0] of the integrator
0x8      CALIBRATION0     rw      0x0000       Result for N = 24: code [9:0], band [12:10],
                                               valid [15]
0x9      CALIBRATION1     rw      0x0000       Result for N = 28, as CALIBRATION0
0xA      CALIBRATION2     rw      0x0000       Result for N = 32, as CALIBRATION0
=======  ===============  ======  ===========  ===================================================

Verification
~~~~~~~~~~~~

``tests/run_rtl.sh`` runs every testbench in Icarus. ``test_search`` sweeps 320 targets over
each of four band tables (even steps, a 3% overlap, a gap, two equal bands) and checks that
each reachable target ends on the code just below its crossing and that every other ends in
the failure state. ``test_lock`` and ``test_monitor`` check the lock rules and the monitor's
count at TC periods from 4.4 to 25 ns. ``test_logic`` runs the top around a behavioural ring,
divider and detector inside the testbench: a search and lock at each ratio, a start from the
stored result, a target at a band boundary, targets above and below every band, a rail in
tracking, WIN leaving the window, a drift of 1%/us and a step of 2%, REF stopped low and high
for 1 us in tracking and during a search, reset during the search and during tracking, and EN
low. It fails on any unknown output. The top synthesises in Yosys with no latch. It has not
been through the OpenROAD flow. The same top runs around the real-number model in the logic
bench (see below).

Real-number model
-----------------

The ring, tail DAC, detector, divider and retimer have real-number SystemVerilog models in
``model/``, one module a file, which ``grevo_analog_model`` connects to the controller's pins.
They run in Icarus (``iverilog -g2012``) around ``grevo_logic`` for the cold start, the
supply ripple, the tracking bandwidth and the self-checking logic bench, which would take
hours on transistors. Every time is in ns with a 1 fs step, and every model is event driven.

Equations
~~~~~~~~~

==========================  ===================================================================
Model                       Behaviour
==========================  ===================================================================
``grevo_dac_model``         Passes CODE and BAND while REF is low, as the cell's latches do.
                            The tail current is I = I_mid (D_off + CODE) / (D_off + 512).
                            For the logic bench's delay cases the latch is replaced by a
                            transport delay, so that the current steps a set number of REF
                            periods after the edge whose decision moved the code.
``grevo_ring_model``        The replica bias follows the DAC with one pole,
                            dI_r/dt = (I - I_r) / tau_step. The ring runs at
                            f = F_band (I_r / I_mid)^alpha (1 + K_vdd dV), where dV is the
                            deviation of VDDA from its corner value. The four stages are a
                            transport delay of 1/(2f) from stage 1 to the crossed stage 4 tap,
                            and stage 1 follows REF while SEL is high, so an injected edge
                            replaces the ring's own. Each edge also carries its shift by dV
                            against the same ring on a still rail, cleared at an injected edge.
``grevo_detector_model``    EARLY is the stage 4 tap's level at t_REF + t_os, so it is high when
                            the ring edge leads the REF edge by more than -t_os. Within w/2 of
                            a tap edge it resolves at random from a fixed seed. EARLY settles
                            1 ns after REF rises.
``grevo_divider_model``     Counts ring cycles from the release, cycle N being the replaced
                            one. TC is high for four cycles and falls one cycle before cycle N.
                            The SEL window is half a ring period wide, centred on the expected
                            edge of cycle N, and gated by INJ_EN. A window that finds REF low
                            and the ring standing stays open until REF rises or the one-shot
                            ends it 1 ns after it opened. HOLD forces SEL with REF low
                            until the next REF edge or for at most 20 ns. Window flags set as
                            the window opens and closes and cleared by TC or HOLD give WIN on
                            each REF edge: 01 before the window, 11 inside, 10 after it.
==========================  ===================================================================

The controller's outputs reach the models 100 ps after REF, as through its cells and level
shifters. Each model stops the run with an ``$error`` that the benches count:

=======================  ==========================================================================
Model                    Assertion
=======================  ==========================================================================
DAC                      No unknown CODE or BAND is latched, and the current stays within the
                         code range.
Ring                     No unknown output, and once the replica has settled the frequency lies
                         between the slowest band at code 0 and the fastest at code 1023.
Detector                 EARLY is never unknown.
Divider and retimer      Exactly one SEL pulse a period while injecting in the window, and no
                         unknown TC, SEL or WIN. A REF period more than 1.5 times the one before
                         it lacks an edge, so its second window is not counted.
=======================  ==========================================================================

Parameters
~~~~~~~~~~

``model/grevo_model_parameters.sv`` is generated by ``model/fit_parameters.py`` from the
logs of the block benches and must not be edited by hand. Regenerate it after ``make settle``
at each corner and a signoff run with the ring and detector benches:

.. code-block:: sh

   python3 model/fit_parameters.py \
       --settle typical=build/signoff/settle-typical/spec/settle/typical/command.log \
       --settle slow=build/signoff/settle-slow/spec/settle/slow/command.log \
       --settle fast=build/signoff/settle-fast/spec/settle/fast/command.log \
       --values build/signoff/grevo/spec/values.csv --detector build/signoff/grevo/spec/bbpd

The file's header names the run behind each figure.

==============  ========================  ========================  ========================  ==========================================
Parameter       Typical                   Slow                      Fast                      Source
==============  ========================  ========================  ========================  ==========================================
F_band, GHz     3.560 3.240 2.953 2.713   2.793 2.553 2.347 2.154   4.668 4.239 3.856 3.541   Loop bench fit (``make settle``), every band
                2.534 2.339 2.167 2.030   2.153 1.947 1.792 1.649   3.258 3.034 2.819 2.638   at code 512 on the DAC-biased ring
I_mid, mA       3.666                     3.325                     4.151                     The same fit, sensed tail current
alpha           0.953                     1 (assumed)               0.887                     The two refined codes next to the lock code
D_off           4092                      4092                      4092                      ``DAC_OFFSET`` of ``benches/loop.py``
tau_step, ns    2.63                      4.09                      2.07                      Ring bench, ``tau_step_ns``
K_vdd, %/V      0.21                      2.10                      0.23                      Ring bench, ``kvdd_pct_v``
t_os, ps        -2.87                     -2.87                     -2.87                     Detector bench, largest of 19 samples
w, ps           0.5                       0.5                       0.5                       Detector bench's last bisection step
==============  ========================  ========================  ========================  ==========================================

The refined band's F_band is set so that its curve passes through the two refined points,
and the other bands take the corner's alpha. Note that none of these figures is yet taken
from CI's own run at the same corner:

- The ring fit comes from an earlier version's settling bench, run by hand. At slow the fit has no refined codes,
  because no band reaches 3.2 GHz, so alpha = 1 is assumed there.
- tau_step and K_vdd come from the ring bench of an earlier CI run, whose ring was biased from
  bench sources and not from the tail DAC. K_vdd is printed as a magnitude and is taken as a
  frequency that rises with VDDA.
- The detector offset comes from mismatch samples at typical only and is used at every corner.
  The dead zone is a bound, not a measured width.

Benches
~~~~~~~

``benches/model.py`` compiles ``model/model_bench.sv`` with the controller at the corner's
parameters and runs it twice, without and with a 20 mV peak, 10 MHz ripple on VDDA. Both
start from reset with EN at 50 ns and are measured over 2 us from 15 us, where the loop must
track in the final gear with 32 ring edges in every period.

==================  ===============================================================================
Figure              Definition
==================  ===============================================================================
lock_time_us        EN to LOCK in the run without ripple, through the bias wait, search, alignment
                    and tracking. It is not printed if LOCK has not risen by 15 us.
ripple_dj_pp_ps     Peak-to-peak shift of the ring edges by the ripple, each against the same ring
                    on a still rail since the last injected edge.
track_bw_mhz        -3 dB frequency of the tracking loop in the final gear (1/64 LSB a decision),
                    with the detector's gain sqrt(2/pi)/sigma, sigma being the rms error of the
                    replaced edge about t_os, the edge's shift for one LSB, the one-period delay of
                    the decision, the DAC's latch half a period later and the replica's pole.
==================  ===============================================================================

``benches/logic.py`` runs ``model/logic_bench.sv`` and ``model/reset_bench.sv`` at the
typical fit. The logic bench resets the controller, starts it cold at N = 32, stops REF low
and high for 1 us while tracking and low during a realignment's HOLD, sets REF so that N
times REF lies above and below every band, and resets the controller during the search and
during tracking. At each of N = 24, 28 and 32 it then starts from EN with loop delays of 1,
2.7 and 5 periods (the DAC model's transport delay from the deciding REF edge to the current
step, in place of its latch) and REF at -100, 0 and +100 ppm, and needs LOCK within 10 us each
time. It locks under a 0.01 %/us drift of REF, keeps LOCK through 3 us of +0.1 and of
-0.1 %/us drift after lock, and drops 1, 2, 3 and 4 REF edges after lock: one to three must
keep LOCK and set no LOL, and four must raise REF_LOST and LOL and relock within 10 us.
logic.failures counts its failed checks, its listed misses and every model assertion. The
reset test pulls RST_N low from an unknown level at power-up, starts the loop and resets it
again while tracking, and logic.reset_unknowns counts the output bits of ``grevo_logic``,
each watched by name, found X or Z at any 2.5 ns sample from 1 ns after RST_N first falls.

Results
~~~~~~~

These figures come from ``signoff sim signoff/grevo.toml model`` and ``logic`` on the model
with the parameters above, run by hand on this version. Each model run took under 20 s, and the logic
bench about 75 s.

=================  =========  ============  ============  ============
Figure             Limit      Typical       Slow          Fast
=================  =========  ============  ============  ============
lock_time_us       10         2.065         no figure     2.055
ripple_dj_pp_ps    16         0.75          no figure     0.82
track_bw_mhz       1          0.46          no figure     0.44
logic.failures     0          0 of 231
reset_unknowns     0          0
=================  =========  ============  ============  ============

At typical the noiseless loop settles in the final gear at code 454, with 0.96 ps rms error
about the detector's threshold and EARLY high in 15 to 17 of any 32 periods. In the logic
bench the loop locks 2.07 us after EN with a loop delay of 1 period, 2.48 to 6.02 us with 2.7
periods and 3.81 to 7.34 us with 5 periods, because a longer delay widens the coarse gear's
limit cycle and the gears take longer to step down. At slow no band reaches 3.2 GHz (band 0 at
code 1023 gives 3.10 GHz), so the search ends in the failure state and the model bench gives
no figure.
