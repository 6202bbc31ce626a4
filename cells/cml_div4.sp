* CML divide-by-4 with CMOS output
.subckt div4_latch DP DN CP CN QP QN VBN VDDA VSS mt=6 lr=3.6u
* loads
xrp VDDA QP VSS rppd w=1u l={lr} $ swing 300 mV at the tail current
xrn VDDA QN VSS rppd w=1u l={lr} $ matched to xrp
* track and hold pairs
xq1 QN DP et VSS npn13G2 Nx=1 $ single emitter, low load on the previous latch
xq2 QP DN et VSS npn13G2 Nx=1 $ pair with xq1
xq3 QN QP eh VSS npn13G2 Nx=1 $ hold pair, same size as the track pair
xq4 QP QN eh VSS npn13G2 Nx=1 $ pair with xq3
* clock pair
xq5 et CP ec VSS npn13G2 Nx=1 $ clock pair at the shifted level
xq6 eh CN ec VSS npn13G2 Nx=1 $ pair with xq5
xmt ec VBN VSS VSS sg13_hv_nmos w=2u l=1u m={mt} as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail, mt x 50 uA
XCW1 et VSS cparasitic c=2f
XCW2 eh VSS cparasitic c=2f
XCW3 ec VSS cparasitic c=2f
.ends div4_latch

.subckt div4_shift INP INN OUTP OUTN VBN VDDA VSS
xqp VDDA INP OUTP VSS npn13G2 Nx=1 $ follower, one Vbe down for a clock pair
xqn VDDA INN OUTN VSS npn13G2 Nx=1 $ pair with xqp
xmp OUTP VBN VSS VSS sg13_hv_nmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 100 uA keeps the follower fast
xmn OUTN VBN VSS VSS sg13_hv_nmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to xmp
XCW1 OUTP VSS cparasitic c=2f
XCW2 OUTN VSS cparasitic c=2f
.ends div4_shift

.subckt div4_tocmos INP INN OUT VBN VDDA VDDD VSS
* follower and resistor to about 1.0 V and 0.7 V, so no npn sees more than 1 V
xqp VDDA INP ep VSS npn13G2 Nx=1 $ follower
xqn VDDA INN en VSS npn13G2 Nx=1 $ pair with xqp
xrp ep gp VSS rppd w=0.5u l=6.6u $ 0.7 V drop at 200 uA
xrn en gn VSS rppd w=0.5u l=6.6u $ matched to xrp
xmp gp VBN VSS VSS sg13_hv_nmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 200 uA keeps the shift fast
xmn gn VBN VSS VSS sg13_hv_nmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to xmp
* differential to single ended on VDDD
xn1 d1 gp s VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide for gain at 300 mV input
xn2 d2 gn s VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pair with xn1
xp1 d1 d1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror diode, small for a fast pole
xp2 d2 d1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror output
xmt s VBN VSS VSS sg13_hv_nmos w=2u l=1u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail, about 250 uA at its low drain
* restore full swing
xp3 o1 d2 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ small, light on d2
xn3 o1 d2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, light on d2
xp4 OUT o1 VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the counter clock buffer
xn4 OUT o1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the counter clock buffer
XCW1 ep VSS cparasitic c=2f
XCW2 en VSS cparasitic c=2f
XCW3 gp VSS cparasitic c=2f
XCW4 gn VSS cparasitic c=2f
XCW5 d1 VSS cparasitic c=2f
XCW6 d2 VSS cparasitic c=2f
XCW7 s VSS cparasitic c=2f
XCW8 o1 VSS cparasitic c=1f
.ends div4_tocmos

.subckt cml_div4 CKP CKN RST D4P D4N D4 VBN VDDA VDDD VSS
* first divide-by-2, toggles as CKP rises
xs1 CKP CKN c1p c1n VBN VDDA VSS div4_shift
xm1 s1n s1p c1n c1p m1p m1n VBN VDDA VSS div4_latch mt=6 lr=3.6u
xl1 m1p m1n c1p c1n s1p s1n VBN VDDA VSS div4_latch mt=6 lr=3.6u

* second divide-by-2
xs2 s1p s1n c2p c2n VBN VDDA VSS div4_shift
xm2 D4N D4P c2p c2n m2p m2n VBN VDDA VSS div4_latch mt=4 lr=5.5u
xl2 m2p m2n c2n c2p D4P D4N VBN VDDA VSS div4_latch mt=4 lr=5.5u

* CMOS copy for the counter
xc D4P D4N D4 VBN VDDA VDDD VSS div4_tocmos

* reset currents flow only while RST is high
xmrs rs RST VSS VSS sg13_lv_nmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ 1 mA with a few tens of mV drop

* The reset acts only while the clock stands low, so that the first CKP rise after the
* ring restarts ends it, whenever RST falls. x rises slowly while CKP is low and falls fast.
xrx VDDA x VSS rppd w=0.5u l=29u $ 15 k, recovers in about 1 ns, but not within a clock phase
xcx VDDA x cap_cmim w=2.6u l=2.6u $ 10 fF, about 30 ps to the threshold at 200 uA
xqcl VDDA VDDA x VSS npn13G2 Nx=1 $ clamp, keeps x within a Vbe of VDDA
xqd1 cd c1p ed VSS npn13G2 Nx=1 $ discharges x while CKP is high
xqd2 dv c1n ed VSS npn13G2 Nx=1 $ pair with xqd1
xmd ed VBN rs VSS sg13_hv_nmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 200 uA
xrr VDDA xr VSS rppd w=0.5u l=5.7u $ 3 k, threshold 150 mV below VDDA
xmr xr VBN rs VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 50 uA
* MOS followers, because an npn follower from x would see 1.7 V once x is pulled down
xmf VDDA x xs VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ follower, about 1 V down
xmg VDDA xr xrs VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to xmf
xmfb xs VBN rs VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 50 uA
xmgb xrs VBN rs VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to xmfb

* Cascodes and a diode keep every pair below 1.6 V collector-emitter, as their emitters
* sit two Vbe under VDDA.
xqc0 x VDDA cd VSS npn13G2 Nx=1 $ cascode of the discharge
xqc1 s1n VDDA c1 VSS npn13G2 Nx=1 $ cascode of the first reset pair
xqc2 D4N VDDA c2 VSS npn13G2 Nx=1 $ cascode of the second reset pair
xqdv VDDA VDDA dv VSS npn13G2 Nx=1 $ diode for the unused sides

* force the holding latches, S1 and D4 high, above their tails
xqa1 c1 xs ea VSS npn13G2 Nx=1 $ pulls the first divider's output
xqb1 dv xrs ea VSS npn13G2 Nx=1 $ pair with xqa1
xma ea VBN rs VSS sg13_hv_nmos w=2u l=1u m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 500 uA, above the 300 uA tail
xqa2 c2 xs eb VSS npn13G2 Nx=1 $ pulls the second divider's output
xqb2 dv xrs eb VSS npn13G2 Nx=1 $ pair with xqa2
xmb eb VBN rs VSS sg13_hv_nmos w=2u l=1u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 300 uA, above the 200 uA tail and no deeper, for the followers on D4N

XCW1 c1p VSS cparasitic c=3f
XCW2 c1n VSS cparasitic c=3f
XCW3 m1p VSS cparasitic c=2f
XCW4 m1n VSS cparasitic c=2f
XCW5 s1p VSS cparasitic c=3f
XCW6 s1n VSS cparasitic c=3f
XCW7 c2p VSS cparasitic c=2f
XCW8 c2n VSS cparasitic c=2f
XCW9 m2p VSS cparasitic c=2f
XCW10 m2n VSS cparasitic c=2f
XCW11 rs VSS cparasitic c=3f
XCW12 x VSS cparasitic c=2f
XCW13 ed VSS cparasitic c=1f
XCW14 xr VSS cparasitic c=1f
XCW15 xs VSS cparasitic c=2f
XCW16 xrs VSS cparasitic c=2f
XCW17 ea VSS cparasitic c=1f
XCW18 eb VSS cparasitic c=1f
XCW19 cd VSS cparasitic c=1f
XCW20 c1 VSS cparasitic c=1f
XCW21 c2 VSS cparasitic c=1f
XCW22 dv VSS cparasitic c=2f
.ends cml_div4
