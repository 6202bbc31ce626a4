* Behavioural ring on the transistor bias

* The loop bench's power-up of the analog top takes this subcircuit in place of cells/ring.sp
* with its rate held at zero, so that the top settles without a fast edge. Its ports, its
* replica bias, its tap buffers and the loads on VTAIL and VP are the ring's own. Each stage is
* a first-order limiting amplifier whose time scale follows v(RATE).
*
* Include benches/ring_sense.sp with it, and a subcircuit ring_tuning(ISENSE BH0 BH1 BH2 VDDA
* RATE VSS) that sets v(RATE), in 1/ns, from the tail current of the four stages (v(ISENSE)
* in A) and the band.
*
* Parameters: ring_swing, the differential amplitude of a stage (V), and ring_width, the input
* voltage at which a stage's tanh reaches 0.76 of its output (V).

.param ring_swing=0.3 ring_width=0.052

.subckt ring SELP SELN RP RN T1P T1N T2P T2N T3P T3N T4P T4N IDAC IREF BH0 BH1 BH2
+ VBN VDDA VSS

* bias
XBIAS IDAC IREF vtail vp vlow VDDA VSS replica_bias

* loads of the four stages on VTAIL and VP, with the sensed tail current
XSENSE vtail vp isense VDDA VSS ring_sense

* time scale
XTUNE isense BH0 BH1 BH2 VDDA rate VSS ring_tuning

* stages
XCORE SELP SELN RP RN rate s1p s1n s2p s2n s3p s3n s4p s4n VDDA VSS ring_core

* taps
XT1 s1p s1n T1P T1N VBN VDDA VSS tap_buffer
XT2 s2p s2n T2P T2N VBN VDDA VSS tap_buffer
XT3 s3p s3n T3P T3N VBN VDDA VSS tap_buffer
XT4 s4p s4n T4P T4N VBN VDDA VSS tap_buffer

* wire load
XCW9 vtail VSS cparasitic c=10f
XCW10 vp VSS cparasitic c=10f
XCW11 vlow VSS cparasitic c=8f

.ends ring

* Four stages whose time scale is v(RATE) in 1/ns
.subckt ring_core SELP SELN RP RN RATE S1P S1N S2P S2N S3P S3N S4P S4N VDDA VSS
* Stages as limiting amplifiers with a 1 pF state
* Stage 1 takes the reference pair's input in the share s of its tail that SEL steers to it.
BSEL share VSS v=0.5*(1+tanh((v(SELP)-v(SELN))/0.052))
BD1 VSS d1 i=1e-3*v(RATE)*(-v(d1)+ring_swing*((1-v(share))*tanh(-v(d4)/ring_width)+v(share)*tanh((v(RP)-v(RN))/ring_width)))
BD2 VSS d2 i=1e-3*v(RATE)*(-v(d2)+ring_swing*tanh(v(d1)/ring_width))
BD3 VSS d3 i=1e-3*v(RATE)*(-v(d3)+ring_swing*tanh(v(d2)/ring_width))
BD4 VSS d4 i=1e-3*v(RATE)*(-v(d4)+ring_swing*tanh(v(d3)/ring_width))
CD1 d1 VSS 1p
CD2 d2 VSS 1p
CD3 d3 VSS 1p
CD4 d4 VSS 1p
* DC paths for the operating point, far slower than a stage
RD1 d1 VSS 1g
RD2 d2 VSS 1g
RD3 d3 VSS 1g
RD4 d4 VSS 1g

* stage outputs at the CML levels, swinging down from VDDA
BS1P S1P VSS v=v(VDDA)-ring_swing/2+v(d1)/2
BS1N S1N VSS v=v(VDDA)-ring_swing/2-v(d1)/2
BS2P S2P VSS v=v(VDDA)-ring_swing/2+v(d2)/2
BS2N S2N VSS v=v(VDDA)-ring_swing/2-v(d2)/2
BS3P S3P VSS v=v(VDDA)-ring_swing/2+v(d3)/2
BS3N S3N VSS v=v(VDDA)-ring_swing/2-v(d3)/2
BS4P S4P VSS v=v(VDDA)-ring_swing/2+v(d4)/2
BS4N S4N VSS v=v(VDDA)-ring_swing/2-v(d4)/2
.ends ring_core
