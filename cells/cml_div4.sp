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

.subckt cml_div4 CKP CKN D4P D4N D4 VBN VDDA VDDD VSS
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
.ends cml_div4
