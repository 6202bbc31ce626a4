* Reference clock buffer, CMOS to CML
.subckt ref_buffer REF RP RN VBN VDDA VDDD VSS

* Compare REF with VDDD/2
* REF swings 0 to VDDD, so its crossing of VDDD/2 does not move with VDDD, and no
* inverter delay enters the path.
XRD1 VDDD half VSS rppd w=0.5u l=19u $ 10 kohm divider
XRD2 half VSS VSS rppd w=0.5u l=19u
XCD half VSS cap_cmim w=8u l=8u $ 96 fF holds half against the pair's kick

* Bias the PMOS tail from VBN
XMBN pb VBN VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 50 uA
XMBP pb pb VDDA VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long, for a mirror
XCW1 pb VSS cparasitic c=2f

* PMOS pair, folded onto stacked common-base npn
* Thin-oxide PMOS keep the common source small, so it slews with the edge. The body
* sits on the common source, and no terminal pair sees more than 1.2 V.
XM0T s0 pb VDDA VDDA sg13_hv_pmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 100 uA, narrow for a light common source
XM0A fa REF s0 s0 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small, light common source
XM0B fb half s0 s0 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFA fa VBN VSS VSS sg13_hv_nmos w=2u l=1u m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 150 uA, more than the tail
XMFB fb VBN VSS VSS sg13_hv_nmos w=2u l=1u m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Two npn share the 2 V between x0 and the fold, so neither passes 1.6 V.
XQFA ka cb fa VSS npn13G2 Nx=1 $ common base at the fold
XQFB kb cb fb VSS npn13G2 Nx=1
XQKA x0n ck ka VSS npn13G2 Nx=1 $ common base, takes the upper part
XQKB x0p ck kb VSS npn13G2 Nx=1
XR0P VDDA x0p VSS rppd w=1u l=11.3u $ 3 kohm, 300 mV for 100 uA
XR0N VDDA x0n VSS rppd w=1u l=11.3u
* The divider draws 100 uA so that both bases settle to 1 mV within 3.5 ns of the supply.
XRC1 VDDA ck VSS rppd w=0.5u l=7.6u $ 4 kohm, ck at 0.84 VDDA
XRC2 ck cb VSS rppd w=0.5u l=16.2u $ 8.5 kohm, cb at VDDA/2
XRC3 cb VSS VSS rppd w=0.5u l=24u $ 12.5 kohm
XCC1 ck VSS cap_cmim w=5.8u l=5.8u $ 50 fF, a third of the old cap on a quarter of the resistance
XCC2 cb VSS cap_cmim w=5.8u l=5.8u $ 50 fF
XCW2 s0 VSS cparasitic c=2f
XCW3 fa VSS cparasitic c=3f
XCW4 fb VSS cparasitic c=3f
XCW5 x0p VSS cparasitic c=2f
XCW6 x0n VSS cparasitic c=2f
XCW7 half VSS cparasitic c=2f
XCW14 ka VSS cparasitic c=2f
XCW15 kb VSS cparasitic c=2f

* First CML stage
XQ1P x1n x0p e1 VSS npn13G2 Nx=1 $ one emitter, 200 uA
XQ1N x1p x0n e1 VSS npn13G2 Nx=1
XM1T e1 VBN VSS VSS sg13_hv_nmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 200 uA
XR1P VDDA x1p VSS rppd w=1u l=5.5u $ 1.5 kohm, 300 mV
XR1N VDDA x1n VSS rppd w=1u l=5.5u
XCW8 e1 VSS cparasitic c=2f
XCW9 x1p VSS cparasitic c=2f
XCW10 x1n VSS cparasitic c=2f

* Output stage, sized for the mux edge
XQ2P RN x1p e2 VSS npn13G2 Nx=1 $ 500 uA into two bases and wire
XQ2N RP x1n e2 VSS npn13G2 Nx=1
XM2T e2 VBN VSS VSS sg13_hv_nmos w=2u l=1u m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 500 uA
XR2P VDDA RP VSS rppd w=1u l=2.1u $ 600 ohm, 300 mV, fast edge
XR2N VDDA RN VSS rppd w=1u l=2.1u
XCW11 e2 VSS cparasitic c=2f
XCW12 RP VSS cparasitic c=3f
XCW13 RN VSS cparasitic c=3f
.ends ref_buffer
