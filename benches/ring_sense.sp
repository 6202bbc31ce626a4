* Tail current of the ring's four stages

* The copy's tail flows through its select and load devices as the stages' tails do on
* average, so every device sits at a stage's mean operating point and loads VTAIL and VP as
* the four stages do. v(ISENSE) is the current of the four tails in A.
.subckt ring_sense VTAIL VP ISENSE VDDA VSS
XMT tail VTAIL VSS VSS sg13_hv_nmos w=4u l=1u m=80 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four stage tails
XMF follow VTAIL VSS VSS sg13_hv_nmos w=2u l=1u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ eight select-shift biases
XQF VDDA VDDA follow VSS npn13G2 Nx=8 $ eight select shifts
XQS load follow emitter VSS npn13G2 Nx=4 $ four select pairs, one side on
VSENSE emitter tail 0
XML load VP VDDA VDDA sg13_hv_pmos w=4u l=0.8u m=80 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ eight load trims
XRL VDDA load VSS rsil w=4u l=40u $ eight 556 ohm loads in parallel
HSENSE ISENSE VSS VSENSE 1
.ends ring_sense
