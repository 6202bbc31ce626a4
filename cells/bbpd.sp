* Bang-bang detector, CML sampler to CMOS
.subckt bbpd DP DN CP CN EARLY VBN VDDA VDDD VSS

* Shift the clock below the data pair
XQCP1 VDDA CP ckp VSS npn13G2 Nx=1 $ master clock follower
XQCN1 VDDA CN ckn VSS npn13G2 Nx=1
XMCP ckp VBN VSS VSS sg13_hv_nmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 100 uA, fast clock edge
XMCN ckn VBN VSS VSS sg13_hv_nmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCW1 ckp VSS cparasitic c=2f
XCW2 ckn VSS cparasitic c=2f

* Open the slave late
* The slave's turn-on kick on mp, mn depends on the slave's old state. Its clock comes
* through its own followers and an RC of about 20 ps, so the kick lands after the master
* has decided. With the master's follower, CP and CN carry about the load that the data
* pair puts on DP and DN.
XQCP2 VDDA CP skp VSS npn13G2 Nx=1 $ slave clock followers
XQCP3 VDDA CP skp VSS npn13G2 Nx=1
XQCN2 VDDA CN skn VSS npn13G2 Nx=1
XQCN3 VDDA CN skn VSS npn13G2 Nx=1
XMSP skp VBN VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 50 uA
XMSN skn VBN VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRSKP skp sckp VSS rppd w=0.5u l=4u $ 2 kohm, delays the slave clock
XRSKN skn sckn VSS rppd w=0.5u l=4u
XCW3 skp VSS cparasitic c=2f
XCW4 skn VSS cparasitic c=2f
XCW5 sckp VSS cparasitic c=2f
XCW6 sckn VSS cparasitic c=2f

* Master latch, tracks while CP is low
XQM1A mn DP md VSS npn13G2 Nx=1 $ data pair of four separate instances for matching
XQM1B mn DP md VSS npn13G2 Nx=1
XQM2A mp DN md VSS npn13G2 Nx=1
XQM2B mp DN md VSS npn13G2 Nx=1
XQM3 mn mp ml VSS npn13G2 Nx=1 $ regeneration pair
XQM4 mp mn ml VSS npn13G2 Nx=1
XQM5 md ckn mt VSS npn13G2 Nx=1 $ clock pair
XQM6 ml ckp mt VSS npn13G2 Nx=1
XMMT mt VBN VSS VSS sg13_hv_nmos w=2u l=1u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 300 uA
* The load's time constant sets the sampling instant. It cancels the delay of the clock
* follower, so EARLY flips within about 1 ps of the edges' crossing at stage 1.
XRMP VDDA mp VSS rppd w=1u l=1.59u $ 465 ohm, 140 mV
XRMN VDDA mn VSS rppd w=1u l=1.59u
XCW7 mp VSS cparasitic c=2f
XCW8 mn VSS cparasitic c=2f
XCW9 md VSS cparasitic c=2f
XCW10 ml VSS cparasitic c=2f
XCW11 mt VSS cparasitic c=2f

* Slave latch, passes while CP is high
XQS1 sn mp sd VSS npn13G2 Nx=1 $ slave data pair
XQS2 sp mn sd VSS npn13G2 Nx=1
XQS3 sn sp sl VSS npn13G2 Nx=1 $ slave regeneration pair
XQS4 sp sn sl VSS npn13G2 Nx=1
XQS5 sd sckp st VSS npn13G2 Nx=1 $ slave clock pair
XQS6 sl sckn st VSS npn13G2 Nx=1
XMST st VBN VSS VSS sg13_hv_nmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 100 uA, holds for a whole period
XRSP VDDA sp VSS rppd w=1u l=11.3u $ 3 kohm, 300 mV
XRSN VDDA sn VSS rppd w=1u l=11.3u
XCW12 sp VSS cparasitic c=2f
XCW13 sn VSS cparasitic c=2f
XCW14 sd VSS cparasitic c=2f
XCW15 sl VSS cparasitic c=2f
XCW16 st VSS cparasitic c=2f

* Shift the slave output down
XQXP VDDA sp xp VSS npn13G2 Nx=1 $ follower, keeps XQX1 out of saturation
XQXN VDDA sn xn VSS npn13G2 Nx=1
XMXP xp VBN VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 50 uA
XMXN xn VBN VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCW17 xp VSS cparasitic c=2f
XCW18 xn VSS cparasitic c=2f

* Steer a current into a resistor on VSS
XQX1 pd xn xt VSS npn13G2 Nx=1 $ on when the slave reads early
XQX2 pe xp xt VSS npn13G2 Nx=1
XMXT xt VBN VSS VSS sg13_hv_nmos w=2u l=1u m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 150 uA
XMP1 pd pd VDDA VDDA sg13_hv_pmos w=24u l=0.4u as=8.16p ad=8.16p ps=48.68u pd=48.68u $ wide, Vsg near 1 V keeps XQX1 out of saturation
XMP2 xo pd VDDA VDDA sg13_hv_pmos w=24u l=0.4u as=8.16p ad=8.16p ps=48.68u pd=48.68u $ mirror output
XMP3 pe pe VDDA VDDA sg13_hv_pmos w=24u l=0.4u as=8.16p ad=8.16p ps=48.68u pd=48.68u $ keeps XQX2 under 1.6 V
* A standing current keeps pd near its on level. Without it pd slews 0.7 V, and EARLY
* comes 300 ps later.
XMK pd VBN VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 50 uA
* The resistor caps xo near 1.0 V, so a thin-oxide inverter can take it.
XRX xo VSS VSS rppd w=0.5u l=9.3u $ 5 kohm, 0.25 V off and 1.0 V on
XCW19 xt VSS cparasitic c=2f
XCW20 pd VSS cparasitic c=2f
XCW21 pe VSS cparasitic c=2f
XCW22 xo VSS cparasitic c=2f

* Restore CMOS levels on VDDD
XMN1 y xo VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ threshold near 0.5 V
XMP4 y xo VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, so the threshold sits below xo/2
XMN2 EARLY y VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output inverter
XMP5 EARLY y VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCW23 y VSS cparasitic c=2f
XCW24 EARLY VSS cparasitic c=2f
.ends bbpd
