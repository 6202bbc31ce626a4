* Ring tap buffer
.subckt tap_buffer INP INN OUTP OUTN VBN VDDA VSS

* input pair
XQ1 OUTN INP tail VSS npn13G2 Nx=1 $ smallest device, light load on the ring
XQ2 OUTP INN tail VSS npn13G2 Nx=1 $ as XQ1

* tail
XM1 tail VBN VSS VSS sg13_hv_nmos w=2u l=1u m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 250 uA

* loads
XR1 VDDA OUTP VSS rppd w=1u l=4.2u $ 300 mV at 250 uA
XR2 VDDA OUTN VSS rppd w=1u l=4.2u $ as XR1

* wire load
XCW1 tail VSS cparasitic c=2f
XCW2 OUTP VSS cparasitic c=3f
XCW3 OUTN VSS cparasitic c=3f

.ends tap_buffer
