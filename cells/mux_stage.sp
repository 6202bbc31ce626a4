* CML injection multiplexer stage
.subckt mux_stage INP INN RP RN SP SN OUTP OUTN VTAIL VP VDDA VSS

* ring pair
XQ1 OUTN INP ering VSS npn13G2 Nx=1 $ single emitter near peak fT at 1 mA
XQ2 OUTP INN ering VSS npn13G2 Nx=1 $ as XQ1

* reference pair
XQ3 OUTN RP eref VSS npn13G2 Nx=1 $ same as the ring pair for equal loading
XQ4 OUTP RN eref VSS npn13G2 Nx=1 $ as XQ3

* select pair
XQ5 ering snlow tail VSS npn13G2 Nx=1 $ carries the whole tail
XQ6 eref splow tail VSS npn13G2 Nx=1 $ as XQ5

* shift select inputs down one Vbe
XQ7 VDDA SN snlow VSS npn13G2 Nx=1 $ drives only a base
XQ8 VDDA SP splow VSS npn13G2 Nx=1 $ as XQ7
XM3 snlow VTAIL VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ IDAC/8 follower bias
XM4 splow VTAIL VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ IDAC/8 follower bias

* tail
XM1 tail VTAIL VSS VSS sg13_hv_nmos w=4u l=1u m=20 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ five times the reference, Vdsat under 0.3 V

* loads
XR1 VDDA OUTP VSS rsil w=0.5u l=40u $ 556 ohm, stays above the load at fast and cold
XR2 VDDA OUTN VSS rsil w=0.5u l=40u $ as XR1
XM5 OUTP VP VDDA VDDA sg13_hv_pmos w=4u l=0.8u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ trims the load down to 300 ohm at slow and hot
XM6 OUTN VP VDDA VDDA sg13_hv_pmos w=4u l=0.8u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM5

* wire load
XCW1 ering VSS cparasitic c=2f
XCW2 eref VSS cparasitic c=2f
XCW3 tail VSS cparasitic c=3f
XCW4 snlow VSS cparasitic c=2f
XCW5 splow VSS cparasitic c=2f
XCW6 OUTP VSS cparasitic c=4f
XCW7 OUTN VSS cparasitic c=4f

.ends mux_stage
