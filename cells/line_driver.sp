* Quadrature line driver
.subckt line_driver INP INN OUTP OUTN VBN VDDA VSS

* input pair, two devices a side
XQ1 OUTN INP tail VSS npn13G2 Nx=1 $ smallest device, light load on the tap
XQ2 OUTN INP tail VSS npn13G2 Nx=1 $ second instance halves the pair's mismatch
XQ3 OUTP INN tail VSS npn13G2 Nx=1 $ smallest device, light load on the tap
XQ4 OUTP INN tail VSS npn13G2 Nx=1 $ second instance halves the pair's mismatch

* loads
XR1 VDDA OUTP VSS rppd w=4u l=2.98u $ 211 ohm, rppd keeps the swing flat over temperature
XR2 VDDA OUTN VSS rppd w=4u l=2.98u $ wide for matching, adds under 1 fF

* tail
XM1 tail VBN VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=28 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1.4 mA, 300 mV across 211 ohm

* wire load
XCW1 tail VSS cparasitic c=2f
XCW2 OUTP VSS cparasitic c=2f
XCW3 OUTN VSS cparasitic c=2f

.ends line_driver
