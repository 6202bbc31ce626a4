* Grevo analog top

.subckt grevo REF C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 B0 B1 B2 RATIO0 RATIO1 HOLD INJ_EN DIV_RST
+ EARLY WIN0 WIN1 TC CKI_P CKI_N CKQ_P CKQ_N VDDA VDDD VSS

* bias and code
XDAC REF C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 B0 B1 B2 idac iref vbn bh0 bh1 bh2 VDDA VDDD VSS tail_dac

* reference path
XREF REF rp rn vbn VDDA VDDD VSS ref_buffer
XCLK rp rn cp cn vbn VDDA VSS tap_buffer

* ring with its taps
XRING selp seln rp rn t1p t1n t2p t2n t3p t3n t4p t4n idac iref bh0 bh1 bh2 vbn VDDA VSS ring

* detector on stage 4's tap
XPD t4p t4n cp cn EARLY vbn VDDA VDDD VSS bbpd

* dividers and select pulse
* The dividers take their clear from the retimer, which ends it when the hold time limit fires.
XDIV4 t2p t2n drst d4p d4n d4 vbn VDDA VDDD VSS cml_div4
XDIV d4 RATIO0 RATIO1 drst TC VDDD VSS div678
XSEL TC d4p d4n t1p t1n REF HOLD DIV_RST INJ_EN selp seln WIN0 WIN1 drst vbn VDDA VDDD VSS retimer
XDUMMY t3p t3n VDDA VSS retimer_dummy

* quadrature outputs
XDRVI t1p t1n CKI_P CKI_N vbn VDDA VSS line_driver
XDRVQ t3p t3n CKQ_P CKQ_N vbn VDDA VSS line_driver

* top-level wire load
XCW1 rp VSS cparasitic c=8f
XCW2 rn VSS cparasitic c=8f
XCW3 cp VSS cparasitic c=4f
XCW4 cn VSS cparasitic c=4f
* detector data, loaded as its clock
XCW16 t4p VSS cparasitic c=4f
XCW17 t4n VSS cparasitic c=4f
XCW5 selp VSS cparasitic c=6f
XCW6 seln VSS cparasitic c=6f
XCW7 d4p VSS cparasitic c=4f
XCW8 d4n VSS cparasitic c=4f
XCW9 d4 VSS cparasitic c=4f
XCW10 idac VSS cparasitic c=10f
XCW11 iref VSS cparasitic c=10f
XCW12 vbn VSS cparasitic c=20f
XCW13 bh0 VSS cparasitic c=8f
XCW14 bh1 VSS cparasitic c=8f
XCW15 bh2 VSS cparasitic c=8f
* divider clear, from the retimer to both dividers
XCW18 drst VSS cparasitic c=10f
.ends grevo
