* Behavioural ring and dividers on the transistor bias

* The loop's settling run takes this subcircuit in place of the ring, cml_div4, div678 and
* the retimer. Its replica bias and the loads on VTAIL and VP are the ring's own, so the DAC's
* steps and the bias's settling act on it as on the real ring. The ring is kept as its phase
* error against N times the nominal reference, in cycles on ERR: ERR integrates the frequency
* that ring_tuning gives at the sensed tail current, less N times the reference, and each
* injection pulls it to TARGET, the reference's own phase offset.
*
* The stage 4 tap is the phase RAMP + ERR through a tanh edge, shown only while MASK is high,
* a few ring periods around each REF edge, and held low between, so that the time step opens
* between REF edges. RAMP is 0 at each nominal REF edge as the detector's clock sees it, and
* rises by N cycles a reference period; PULSE is high just after each REF edge, when SEL would
* be open. WIN is taken on each REF edge from ERR against TARGET: 01 when the ring's edge lies
* more than a quarter cycle late, 10 when more than a quarter cycle early, 11 between.
*
* Include benches/ring_sense.sp with it, and a subcircuit ring_tuning(ISENSE BH0 BH1 BH2 VDDA
* RATE VSS) whose v(RATE) is the ring's frequency in GHz.
*
* Parameters: phase_ratio (N), phase_ghz (N times the nominal reference), tap_amplitude and
* tap_width (the tap's tanh edge).

.param phase_ratio=32 phase_ghz=3.2 tap_amplitude=0.39 tap_width=1

.subckt ring_phase RP RN T4P T4N IDAC IREF BH0 BH1 BH2 VBN HOLD INJ_EN WIN0 WIN1 RAMP MASK TARGET PULSE
+ REF VDDA VDDD VSS

* bias
XBIAS IDAC IREF vtail vp vlow VDDA VSS replica_bias

* loads of the four stages on VTAIL and VP, with the sensed tail current
XSENSE vtail vp isense VDDA VSS ring_sense

* frequency
XTUNE isense BH0 BH1 BH2 VDDA rate VSS ring_tuning

* phase error, pulled to TARGET by an injection or while HOLD stops the ring
* The pull has a 10 ps time constant over PULSE's 150 ps.
BPULL pull VSS v=min(1, max(0, v(PULSE)*v(INJ_EN)/v(VDDD)) + max(0, v(HOLD)/v(VDDD)))
BERR VSS err i=1e-3*(v(rate)-phase_ghz)-0.1*v(pull)*(v(err)-v(TARGET))
CERR err VSS 1p
RERR err VSS 1g

* stage 4 tap, held low outside MASK
BDIFF diff VSS v=tap_amplitude*(v(MASK)*tanh(-sin(6.283185307*(v(RAMP)+v(err)))/tap_width)-(1-v(MASK))*tanh(1/tap_width))
BT4P tp VSS v=v(VDDA)-0.15+v(diff)/2
BT4N tn VSS v=v(VDDA)-0.15-v(diff)/2
RT4P tp T4P 500
RT4N tn T4N 500

* reference input of stage 1
XQR1 VDDA RP er VSS npn13G2 Nx=1
XQR2 VDDA RN er VSS npn13G2 Nx=1
XRT er VSS VSS rppd w=1u l=25.3u

* window flags, taken on each REF edge
BLATE late VSS v=v(VDDD)*0.5*(1-tanh((v(err)-v(TARGET)+0.25)/0.005))
BEARLY early VSS v=v(VDDD)*0.5*(1+tanh((v(err)-v(TARGET)-0.25)/0.005))
ABRIDGE [REF late early] [dref dlate dearly] phase_to_digital
AOPENED dlate dref NULL NULL dopened_n dopened phase_flop
AOVER dearly dref NULL NULL dover dover_n phase_flop
AOUT [dopened dover_n] [WIN1 WIN0] phase_to_analog
.model phase_to_digital adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p)
.model phase_flop d_dff(clk_delay=50p set_delay=50p reset_delay=50p ic=0 rise_delay=50p fall_delay=50p)
.model phase_to_analog dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=50p t_fall=50p)

.ends ring_phase
