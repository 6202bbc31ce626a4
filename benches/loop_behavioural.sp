* Behavioural tracking loop around the controller

* Run it by hand from the repository root after building build/rtl/grevo_cosim.vvp:
*   ngspice -b benches/loop_behavioural.sp
* The analog blocks are ideal stand-ins. Every REF edge with INJ_EN high realigns the ring phase,
* also outside the SEL window, so the run is valid only for errors inside the window.

.param vddd=1.2 tref=10n ratio=32 lsb=2.4e-4
.param target=500.4 preset=484 band=4
.param tdelay=2.5n tedge={tdelay+15p} tstop={72*tref}
.csparam tref={tref} tedge={tedge} tstop={tstop}

* reference, reset and enable
vref ref 0 pulse(0 {vddd} {tdelay} 30p 30p {tref/2-30p} {tref})
vrst arst 0 pwl(0 0 12n 0 12.05n {vddd})
ven aen 0 {vddd}

* preset code and band
vpc0 apc0 0 {vddd*(floor(preset/1)-2*floor(preset/2))}
vpc1 apc1 0 {vddd*(floor(preset/2)-2*floor(preset/4))}
vpc2 apc2 0 {vddd*(floor(preset/4)-2*floor(preset/8))}
vpc3 apc3 0 {vddd*(floor(preset/8)-2*floor(preset/16))}
vpc4 apc4 0 {vddd*(floor(preset/16)-2*floor(preset/32))}
vpc5 apc5 0 {vddd*(floor(preset/32)-2*floor(preset/64))}
vpc6 apc6 0 {vddd*(floor(preset/64)-2*floor(preset/128))}
vpc7 apc7 0 {vddd*(floor(preset/128)-2*floor(preset/256))}
vpc8 apc8 0 {vddd*(floor(preset/256)-2*floor(preset/512))}
vpc9 apc9 0 {vddd*(floor(preset/512)-2*floor(preset/1024))}
vpb0 apb0 0 {vddd*(floor(band/1)-2*floor(band/2))}
vpb1 apb1 0 {vddd*(floor(band/2)-2*floor(band/4))}
vpb2 apb2 0 {vddd*(floor(band/4)-2*floor(band/8))}

* controller in d_cosim with 50 ps bridges
.model to_digital adc_bridge(in_low=0.36 in_high=0.84 rise_delay=50p fall_delay=50p)
.model to_analog dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=50p t_fall=50p)
.model controller d_cosim simulation="ivlng" sim_args=["build/rtl/grevo_cosim.vvp"] delay=50p
ain [ref arst aen early win0 win1 apc0 apc1 apc2 apc3 apc4 apc5 apc6 apc7 apc8 apc9 apb0 apb1 apb2]
+ [dclk drst den dearly dwin0 dwin1 dpc0 dpc1 dpc2 dpc3 dpc4 dpc5 dpc6 dpc7 dpc8 dpc9 dpb0 dpb1 dpb2]
+ to_digital
actl [dclk drst den dearly dwin0 dwin1 dpc0 dpc1 dpc2 dpc3 dpc4 dpc5 dpc6 dpc7 dpc8 dpc9 dpb0 dpb1 dpb2]
+ [qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qb0 qb1 qb2 qr0 qr1 qhold qinj qrst qg0 qg1 qg2] controller
aout [qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qb0 qb1 qb2 qr0 qr1 qhold qinj qrst qg0 qg1 qg2]
+ [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 b0 b1 b2 ratio0 ratio1 hold inj_en div_rst gear0 gear1 gear2] to_analog

* DAC latching CODE after the falling edge of REF
bcode live 0 v=u(v(c0)-0.6)+2*u(v(c1)-0.6)+4*u(v(c2)-0.6)+8*u(v(c3)-0.6)+16*u(v(c4)-0.6)
+ +32*u(v(c5)-0.6)+64*u(v(c6)-0.6)+128*u(v(c7)-0.6)+256*u(v(c8)-0.6)+512*u(v(c9)-0.6)
vlatch latch 0 pulse(0 1 {tedge+5.05n} 1p 1p 100p {tref})
slatch code live latch 0 sample
ccode code 0 1p

* ring frequency in GHz and phase in cycles, restarted by the reference edge
bfreq freq 0 v=(ratio/tref*1e-9)*(1+lsb*(v(code)-target))
bphase 0 phase i=v(freq)
cphase phase 0 1n
bstart restart 0 v=v(freq)*1e9*(time-tedge-tref*floor((time-tedge)/tref))
vinject inject 0 pulse(0 1 {tedge} 1p 1p 20p {tref})
balign align 0 v=v(inject)*u(v(inj_en)-0.6)
salign phase restart align 0 sample

* phase held for 1 ns from the middle of each REF edge
vtrack track 0 pulse(1 0 {tedge-0.1p} 0.1p 1p 1n {tref})
strack held phase track 0 sample
cheld held 0 1p

* detector and window samplers
bearly searly 0 v=vddd*u(v(held)-ratio)
bwin1 swin1 0 v=vddd*u(v(held)-(ratio-0.25))
bwin0 swin0 0 v=vddd*u((ratio+0.25)-v(held))
vresolve resolve 0 pulse(0 {vddd} {tedge+300p} 30p 30p 4n {tref})
asample [searly swin1 swin0 resolve] [dsearly dswin1 dswin0 dresolve] to_digital
aearly dsearly dresolve null null qearly null sampler
awin1 dswin1 dresolve null null qwin1 null sampler
awin0 dswin0 dresolve null null qwin0 null sampler
.model sampler d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p ic=0)
adetector [qearly qwin1 qwin0] [early win1 win0] to_analog

* observation
bgear gear 0 v=u(v(gear0)-0.6)+2*u(v(gear1)-0.6)+4*u(v(gear2)-0.6)
berror error 0 v=(v(held)-ratio)*(tref/ratio)
bcode_error code_error 0 v=v(code)-target

.model sample sw(vt=0.5 vh=0 ron=1m roff=1e12)
.ic v(phase)=0 v(held)=0 v(code)=512

.control
tran 1p $&tstop 0 50p uic

* gears and code over the last 16 periods
let t_gear1 = -1
let t_final = -1
meas tran t_gear1 when v(gear)=0.5 rise=1
meas tran t_final when v(gear)=5.5 rise=1
let window_start = tstop - 16 * tref
let window_end = tstop - 1n
meas tran code_final find v(code) at=$&window_end
meas tran code_mean avg v(code) from=$&window_start to=$&window_end
meas tran code_error avg v(code_error) from=$&window_start to=$&window_end

* EARLY and the phase error at each of the last 16 REF edges
let ups = 0
let downs = 0
let worst = 0
let failures = 0
let previous = -1
let edge = tstop / tref - 16
while edge lt tstop / tref
  let early_now = -1
  let error_now = -1
  let held_at = tedge + edge * tref + 0.5n
  let when = tedge + edge * tref + 2n
  meas tran early_now find v(early) at=$&when
  meas tran error_now find v(error) at=$&held_at
  if early_now lt 0
    let failures = failures + 1
  end
  let bit = early_now gt 0.6
  if previous eq 0
    if bit eq 1
      let ups = ups + 1
    end
  end
  if previous eq 1
    if bit eq 0
      let downs = downs + 1
    end
  end
  let previous = bit
  if abs(error_now) gt worst
    let worst = abs(error_now)
  end
  let edge = edge + 1
end

* print the figures only when every measure worked
if t_final lt 0
  echo "ERROR: the final gear was not reached"
else
  if failures gt 0
    echo "ERROR: $&failures EARLY samples failed"
  else
    let gear1_ns = t_gear1 * 1e9
    let final_ns = t_final * 1e9
    let worst_ps = worst * 1e12
    let settled = (ups gt 0) and (downs gt 0) and (t_final lt window_start)
    echo "gear1_at_ns = $&gear1_ns"
    echo "final_gear_at_ns = $&final_ns"
    echo "code_final = $&code_final"
    echo "code_mean = $&code_mean"
    echo "code_error_lsb = $&code_error"
    echo "early_rises = $&ups"
    echo "early_falls = $&downs"
    echo "phase_error_max_ps = $&worst_ps"
    echo "settled = $&settled"
  end
end
wrdata build/loop_behavioural.txt v(code) v(gear) v(early) v(win1) v(win0) v(hold) v(inj_en) v(div_rst) v(error)
.endc

.end
