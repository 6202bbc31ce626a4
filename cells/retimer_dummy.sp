* Retimer gate-phase dummy load
.subckt retimer_dummy INP INN VDDA VSS

* input pair as the retimer's gate-phase input
xrp VDDA outp VSS rppd w=1u l=4.4u $ 300 mV at 250 uA, as in the retimer
xrn VDDA outn VSS rppd w=1u l=4.4u $ matched to xrp
xqp outn INP e VSS npn13G2 Nx=1 $ same device as the retimer's input pair
xqn outp INN e VSS npn13G2 Nx=1 $ pair with xqp
xrt e VSS VSS rppd w=1u l=25.3u $ resistor tail, 250 uA, so the dummy needs no bias

* followers as the clock shift, biased by resistors because the dummy has no VBN
xfp VDDA INP ep VSS npn13G2 Nx=1 $ as the clock follower
xfn VDDA INN en VSS npn13G2 Nx=1 $ pair with xfp
xrfp ep VSS VSS rppd w=0.5u l=31u $ 16 k, about 100 uA
xrfn en VSS VSS rppd w=0.5u l=31u $ matched to xrfp

* wire load
XCW1 e VSS cparasitic c=2f
XCW2 outp VSS cparasitic c=12f
XCW3 outn VSS cparasitic c=12f
XCW4 ep VSS cparasitic c=10f
XCW5 en VSS cparasitic c=10f

.ends retimer_dummy
