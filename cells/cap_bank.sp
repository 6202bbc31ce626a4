* Band capacitor bank
.subckt cap_bank P N BH0 BH1 BH2 VSS

* fixed floor
XCFP P VSS cap_cmim w=4.4u l=4.4u $ sets the top band
XCFN N VSS cap_cmim w=4.4u l=4.4u $ as XCFP

* bit 0
XC0P P p0 cap_cmim w=3.86u l=3.86u $ unit
XC0N N n0 cap_cmim w=3.86u l=3.86u $ as XC0P
XM0P p0 BH0 VSS VSS sg13_hv_nmos w=5u l=0.45u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ switch per unit
XM0N n0 BH0 VSS VSS sg13_hv_nmos w=5u l=0.45u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as XM0P

* bit 1
XC1P1 P p1 cap_cmim w=3.86u l=3.86u $ unit
XC1P2 P p1 cap_cmim w=3.86u l=3.86u $ unit
XC1N1 N n1 cap_cmim w=3.86u l=3.86u $ unit
XC1N2 N n1 cap_cmim w=3.86u l=3.86u $ unit
XM1P p1 BH1 VSS VSS sg13_hv_nmos w=5u l=0.45u m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ two unit switches
XM1N n1 BH1 VSS VSS sg13_hv_nmos w=5u l=0.45u m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as XM1P

* bit 2
XC2P1 P p2 cap_cmim w=3.86u l=3.86u $ unit
XC2P2 P p2 cap_cmim w=3.86u l=3.86u $ unit
XC2P3 P p2 cap_cmim w=3.86u l=3.86u $ unit
XC2P4 P p2 cap_cmim w=3.86u l=3.86u $ unit
XC2N1 N n2 cap_cmim w=3.86u l=3.86u $ unit
XC2N2 N n2 cap_cmim w=3.86u l=3.86u $ unit
XC2N3 N n2 cap_cmim w=3.86u l=3.86u $ unit
XC2N4 N n2 cap_cmim w=3.86u l=3.86u $ unit
XM2P p2 BH2 VSS VSS sg13_hv_nmos w=5u l=0.45u m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ four unit switches
XM2N n2 BH2 VSS VSS sg13_hv_nmos w=5u l=0.45u m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as XM2P

* wire load
XCW1 p0 VSS cparasitic c=1f
XCW2 n0 VSS cparasitic c=1f
XCW3 p1 VSS cparasitic c=1f
XCW4 n1 VSS cparasitic c=1f
XCW5 p2 VSS cparasitic c=2f
XCW6 n2 VSS cparasitic c=2f

.ends cap_bank
