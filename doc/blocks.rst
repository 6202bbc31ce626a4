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
                  WIN, TC, D4 and RATIO use it.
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
retimer         TC D4P D4N CKP CKN REF HOLD INJ_EN SELP SELN WIN0 WIN1 VBN VDDA VDDD VSS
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
  RST is DIV_RST (CMOS 1.2 V, high resets). It is released while HOLD keeps the ring
  stopped, so the divider starts from the same state at every corner.

div678
  RATIO1, RATIO0 of 00, 01 and 10 divide D4 by 6, 7 and 8 (N = 24, 28, 32). TC is high for
  one D4 period each cycle. While RST is high the counter is held, and its first TC after
  RST falls comes a fixed number of D4 periods later.

retimer
  TC is captured with D4P, cut to one ring cycle with two flip-flops on CKP, CKN (stage 1's
  tap) and gated with the stage 1 complement, so that SEL is half a ring period wide and
  centred on the replaced edge at stage 1's select pair. A one-shot of rppd and cap_cmim
  ends any SEL pulse after about 1 ns. HOLD high forces SEL high, and the first stage 1
  edge after REF rises clears it. With HOLD low, INJ_EN low keeps SEL low. WIN1, WIN0 are sampled on each
  REF rising edge: 01 when the SEL window has not opened, 11 when it is open and 10 when it
  is over. The window flags span one ring cycle around the replaced edge, and they keep
  running while INJ_EN is low.

tail_dac
  CODE (C9 is the MSB) and BAND (B2 is the MSB) are latched together on the falling edge of
  REF, so that every switch of the DAC moves at once.
