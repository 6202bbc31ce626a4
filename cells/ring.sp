* Four-stage ring with taps and bias
.subckt ring SELP SELN RP RN T1P T1N T2P T2N T3P T3N T4P T4N IDAC IREF BH0 BH1 BH2
+ VBN VDDA VSS

* bias
XBIAS IDAC IREF vtail vp vlow VDDA VSS replica_bias

* stages, stage 4 crossed back into stage 1
XS1 s4n s4p RP RN SELP SELN s1p s1n vtail vp VDDA VSS mux_stage
XS2 s1p s1n VDDA VDDA vlow VDDA s2p s2n vtail vp VDDA VSS mux_stage
XS3 s2p s2n VDDA VDDA vlow VDDA s3p s3n vtail vp VDDA VSS mux_stage
XS4 s3p s3n VDDA VDDA vlow VDDA s4p s4n vtail vp VDDA VSS mux_stage

* band capacitors
XB1 s1p s1n BH0 BH1 BH2 VSS cap_bank
XB2 s2p s2n BH0 BH1 BH2 VSS cap_bank
XB3 s3p s3n BH0 BH1 BH2 VSS cap_bank
XB4 s4p s4n BH0 BH1 BH2 VSS cap_bank

* taps
XT1 s1p s1n T1P T1N VBN VDDA VSS tap_buffer
XT2 s2p s2n T2P T2N VBN VDDA VSS tap_buffer
XT3 s3p s3n T3P T3N VBN VDDA VSS tap_buffer
XT4 s4p s4n T4P T4N VBN VDDA VSS tap_buffer

* wire load
XCW1 s1p VSS cparasitic c=6f
XCW2 s1n VSS cparasitic c=6f
XCW3 s2p VSS cparasitic c=6f
XCW4 s2n VSS cparasitic c=6f
XCW5 s3p VSS cparasitic c=6f
XCW6 s3n VSS cparasitic c=6f
XCW7 s4p VSS cparasitic c=6f
XCW8 s4n VSS cparasitic c=6f
XCW9 vtail VSS cparasitic c=10f
XCW10 vp VSS cparasitic c=10f
XCW11 vlow VSS cparasitic c=8f

.ends ring
