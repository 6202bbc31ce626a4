* Ring tail and load bias
.subckt replica_bias IDAC IREF VTAIL VP VLOW VDDA VSS

* tail reference diode
XMD dref VTAIL VSS VSS sg13_hv_nmos w=4u l=1u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ a fifth of a stage tail
XQC IDAC rcas dref VSS npn13G2 Nx=1 $ cascode, drain follows VDDA as a stage tail's does
XRT IDAC VTAIL VSS rsil w=2u l=2u $ joins the diode to the tail gates
XCW1 IDAC VSS cparasitic c=3f
XCW2 VTAIL VSS cparasitic c=5f
XCW3 dref VSS cparasitic c=2f

* The cascode base sits 0.2 V below the select level, so XQC stays out of saturation with
* its collector at VTAIL and XMD's drain still moves one for one with VDDA.
XQS VDDA VDDA shift VSS npn13G2 Nx=1 $ select shift as in the stage
XRC shift rcas VSS rppd w=1u l=38.5u $ 10 kohm, 0.2 V at IDAC/8
XMS rcas VTAIL VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ IDAC/8
XCW4 shift VSS cparasitic c=2f
XCW5 rcas VSS cparasitic c=2f

* replica half stage, one tenth of a stage
XQR1 VLOW VDDA rmid VSS npn13G2 Nx=1 $ as the stage
XQR2 rmid rsel rtail VSS npn13G2 Nx=1 $ as the stage
XQR3 VDDA VDDA rsel VSS npn13G2 Nx=1 $ select shift as in the stage
XMR1 rtail VTAIL VSS VSS sg13_hv_nmos w=4u l=1u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two of the stage tail's twenty units
XMR2 rsel VTAIL VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ follower bias as in the stage
XRR VDDA VLOW VSS rsil w=0.5u l=411.8u $ ten times the stage load
XMRP VLOW VP VDDA VDDA sg13_hv_pmos w=4u l=0.8u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one of the stage load's ten units
XCW6 rmid VSS cparasitic c=2f
XCW7 rsel VSS cparasitic c=2f
XCW8 rtail VSS cparasitic c=2f
XCW9 VLOW VSS cparasitic c=3f

* swing reference
XRS VDDA IREF VSS rppd w=1u l=32.3u $ 8.3 kohm, 300 mV at 50 uA less the trim
XCW10 IREF VSS cparasitic c=2f

* Lower the swing a little as the code rises. Without this the band span falls short of
* the DAC's 1.25, because the load PMOS adds channel capacitance as VP falls.
XMT1 trim VTAIL VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ IDAC/8
XMT2 trim trim VDDA VDDA sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ short, so the trim follows a code step
XMT3 IREF trim VDDA VDDA sg13_hv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ IDAC/13, wide to stay saturated at 0.3 V
XCW11 trim VSS cparasitic c=2f

* shift amplifier inputs down
XQE1 VDDA IREF sref VSS npn13G2 Nx=1 $ input shift
XQE2 VDDA VLOW slow VSS npn13G2 Nx=1 $ as XQE1
XME1 sref VTAIL VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ IDAC/8
XME2 slow VTAIL VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XME1
XCW12 sref VSS cparasitic c=2f
XCW13 slow VSS cparasitic c=2f

* Error amplifier, a symmetrical OTA with a current gain of two. The low gain keeps the
* mirror poles well above the loop's crossing, so the loop settles without ringing.
XQA1 da sref common VSS npn13G2 Nx=1 $ most gm for the current, little capacitance
XQA2 db slow common VSS npn13G2 Nx=1 $ as XQA1
XMA0 common VTAIL VSS VSS sg13_hv_nmos w=4u l=1u m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1.5 IDAC
XMA3 da da VDDA VDDA sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ short for a fast mirror
XMA4 db db VDDA VDDA sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as XMA3
XMA5 dc da VDDA VDDA sg13_hv_pmos w=6u l=0.4u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice XMA3
XMA6 VP db VDDA VDDA sg13_hv_pmos w=6u l=0.4u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice XMA4
XMA7 dc dc VSS VSS sg13_hv_nmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ long for gain, which sets the supply sensitivity
XMA8 VP dc VSS VSS sg13_hv_nmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as XMA7
XCW14 common VSS cparasitic c=2f
XCW15 da VSS cparasitic c=3f
XCW16 db VSS cparasitic c=3f
XCW17 dc VSS cparasitic c=3f
XCW18 VP VSS cparasitic c=10f

.ends replica_bias
