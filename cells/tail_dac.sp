* Tail DAC and bias reference

* Latch and level shift, transparent while en is high
* While en is low only the pmos of the high side is on, so the low output is held by its
* own charge. REF must keep running or rest low.
.subckt tail_dac_latch d en dp dn vdda vss
XPP dp dn vdda vdda sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, loses to the nmos at slow
XPN dn dp vdda vdda sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, loses to the nmos at slow
XNP dp en d vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes a low d
XND dn d mid vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked, so wider
XNE mid en vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked, so wider
XCW1 mid vss cparasitic c=1f
.ends tail_dac_latch

.subckt tail_dac REF C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 B0 B1 B2 IDAC IREF VBN BH0 BH1 BH2 VDDA VDDD VSS

* Beta multiplier core
XPA asource pgate VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=128 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 128 DAC units, 5 uA
XPAC ngate pcasc asource VDDA sg13_hv_pmos w=0.3u l=0.4u m=128 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit cascode
XPB bsource pgate VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=128 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 128 DAC units, 5 uA
XPBC pgate pcasc bsource VDDA sg13_hv_pmos w=0.3u l=0.4u m=128 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit cascode
XNAC ngate ncasc adrain VSS sg13_hv_nmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nmos cascode unit
XNA adrain ngate VSS VSS sg13_hv_nmos w=2u l=2u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two nmos units
XNBC pgate ncasc bdrain VSS sg13_hv_nmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nmos cascode unit
XNB bdrain ngate bsource2 VSS sg13_hv_nmos w=2u l=2u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four times XNA
XRB bsource2 VSS VSS rppd w=0.5u l=40u $ sets the core current

* Start-up, off once ngate is up
XST1 start VSS VDDA VDDA sg13_hv_pmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up, a few uA
XST2 start ngate VSS VSS sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide, holds start under 50 mV against XST1
XST3 pgate start VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pulls the pmos gates down
XST4 pcasc start VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ opens the pmos cascodes
XST5 pbias start VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ speeds up the DAC gates at power-up

* Cascode gates
XPN ncasc pgate VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2.5 uA, no cascode so it starts
XNN ncasc ncasc VSS VSS sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, about 1.26 V
XNP pcasc ngate VSS VSS sg13_hv_nmos w=2u l=2u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four nmos units, 10 uA for the cascode gate load
XPP pcasc pcasc VDDA VDDA sg13_hv_pmos w=1u l=1u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ puts the unit sources 0.28 V below VDDA

* Vbe over R branch
XPV vsource pgate VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=128 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ core current into the npn
XPVC vfollow pcasc vsource VDDA sg13_hv_pmos w=0.3u l=0.4u m=128 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit cascode
XNV vfollow vfollow vcollect VSS sg13_hv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drops as much as XNF, keeps vce near vbe
XQV vcollect vbase VSS VSS npn13G2 Nx=1 $ single emitter
XNF pvbe vfollow vbase VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ follower, vbe across XRV
XRV vbase VSS VSS rppd w=0.5u l=100u $ sets the vbe current
XCV vfollow VSS cap_cmim w=10u l=10u $ 150 fF, dominant pole of the vbe loop
XPW wsource pvbe VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=333 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 13 uA
XPWC pvbe pcasc wsource VDDA sg13_hv_pmos w=0.3u l=0.4u m=333 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit cascode

* Sum of the two currents, 10 uA
XSA sasource pgate VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=103 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ share of the core current
XSAC sum pcasc sasource VDDA sg13_hv_pmos w=0.3u l=0.4u m=103 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit cascode
XSB sbsource pvbe VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=139 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ share of the vbe current
XSBC sum pcasc sbsource VDDA sg13_hv_pmos w=0.3u l=0.4u m=139 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit cascode
XSNC sum ncasc sdrain VSS sg13_hv_nmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nmos cascode unit
XSN sdrain sum VSS VSS sg13_hv_nmos w=2u l=2u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four nmos units

* IREF sink, 50 uA
XRNC IREF ncasc rdrain VSS sg13_hv_nmos w=2u l=1u m=20 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nmos cascode unit
XRN rdrain sum VSS VSS sg13_hv_nmos w=2u l=2u m=20 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ five times the sum

* DAC unit gate, 40 uA in 1024 units
XDNC pbias ncasc ddrain VSS sg13_hv_nmos w=2u l=1u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nmos cascode unit
XDN ddrain sum VSS VSS sg13_hv_nmos w=2u l=2u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four times the sum, settles the 7 pF of unit gates
XDP dsource pbias VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=1024 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 1024 DAC units
XDPC pbias pcasc dsource VDDA sg13_hv_pmos w=0.3u l=0.4u m=1024 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit cascode

* VBN, 50 uA into a w=2u l=1u device
* Its drain is held near 0.8 V, inside the tails' drain range, so it needs its own cascode gate.
XVP vcasc pgate VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2.5 uA
XVN1 vcasc vcasc vstack VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ upper diode
XVN2 vstack vstack VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ lower diode, one nmos unit
XBP bsource3 pbias VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=1280 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 1280 DAC units
XBPC VBN pcasc bsource3 VDDA sg13_hv_pmos w=0.3u l=0.4u m=1280 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit cascode
XBNC VBN vcasc vdrain VSS sg13_hv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ wide, holds vdrain near 0.8 V
XBN vdrain VBN VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the tail device of the contract


* Latch enable, high while REF is low
XEN enable REF VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 28 latch gates
XEP enable REF VDDD VDDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the nmos

* Low pair of the segment code
XNO1 none76 C7 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sinks a latch input
XNO2 none76 C6 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sinks a latch input
XPO1 nor76 C7 VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked, so wider
XPO2 none76 C6 nor76 VDDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked, so wider
XNA1 both76 C7 nand76 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked, so wider
XNA2 nand76 C6 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked, so wider
XPA1 both76 C7 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic pmos
XPA2 both76 C6 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic pmos

* Latches, one per switch control
XL9 C9 enable off9 on9 VDDA VSS tail_dac_latch
XL8 C8 enable off8 on8 VDDA VSS tail_dac_latch
XLT1 none76 enable ont1 offt1 VDDA VSS tail_dac_latch
XLT2 C7 enable offt2 ont2 VDDA VSS tail_dac_latch
XLT3 both76 enable ont3 offt3 VDDA VSS tail_dac_latch
XL0 C0 enable off0 on0 VDDA VSS tail_dac_latch
XL1 C1 enable off1 on1 VDDA VSS tail_dac_latch
XL2 C2 enable off2 on2 VDDA VSS tail_dac_latch
XL3 C3 enable off3 on3 VDDA VSS tail_dac_latch
XL4 C4 enable off4 on4 VDDA VSS tail_dac_latch
XL5 C5 enable off5 on5 VDDA VSS tail_dac_latch
XLB0 B0 enable band0 bandn0 VDDA VSS tail_dac_latch
XLB1 B1 enable band1 bandn1 VDDA VSS tail_dac_latch
XLB2 B2 enable band2 bandn2 VDDA VSS tail_dac_latch

* Band outputs
XHN0 BH0 bandn0 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cap bank switch gates
XHP0 BH0 bandn0 VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the nmos
XHN1 BH1 bandn1 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cap bank switch gates
XHP1 BH1 bandn1 VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the nmos
XHN2 BH2 bandn2 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cap bank switch gates
XHP2 BH2 bandn2 VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the nmos

* Output and dump cascodes
* The unit sources see the same drain voltage in both states, so a cell's weight does not
* depend on its state and the switches need no matching.
XCI IDAC pcasc isum VDDA sg13_hv_pmos w=0.3u l=0.4u m=4604 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit cascodes of offset plus mid code
XCD dump pcasc dsum VDDA sg13_hv_pmos w=0.3u l=0.4u m=576 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same density at mid code
XDD dump dump VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ dump sink

* Offset and standing dump current
XOFF isum pbias VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=4092 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 4092 units, always on
XSTAND dsum pbias VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeps the dump cascode on at code 1023

* Binary cells
XB0 bit0 pbias VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one unit
XB0I isum on0 bit0 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to the output
XB0D dsum off0 bit0 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to the dump
XB1 bit1 pbias VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2 units
XB1I isum on1 bit1 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to the output
XB1D dsum off1 bit1 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to the dump
XB2 bit2 pbias VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 4 units
XB2I isum on2 bit2 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to the output
XB2D dsum off2 bit2 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to the dump
XB3 bit3 pbias VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 8 units
XB3I isum on3 bit3 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to the output
XB3D dsum off3 bit3 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to the dump
XB4 bit4 pbias VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 16 units
XB4I isum on4 bit4 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to the output
XB4D dsum off4 bit4 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to the dump
XB5 bit5 pbias VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 32 units
XB5I isum on5 bit5 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to the output
XB5D dsum off5 bit5 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to the dump

* Unary segments
* Each segment decodes C9, C8 and the low pair itself in its two switch networks, so
* that the thermometer code needs no gates of its own.
* segment 1, on from code 64
XS1 seg1 pbias VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 64 units, 2.5 uA
XS1I isum on9 seg1 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS1J isum on8 seg1 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS1K isum ont1 seg1 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS1D seg1d off9 seg1 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS1E seg1e off8 seg1d VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS1F dsum offt1 seg1e VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
* segment 2, on from code 128
XS2 seg2 pbias VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 64 units, 2.5 uA
XS2I isum on9 seg2 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS2J isum on8 seg2 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS2K isum ont2 seg2 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS2D seg2d off9 seg2 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS2E seg2e off8 seg2d VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS2F dsum offt2 seg2e VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
* segment 3, on from code 192
XS3 seg3 pbias VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 64 units, 2.5 uA
XS3I isum on9 seg3 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS3J isum on8 seg3 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS3K isum ont3 seg3 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS3D seg3d off9 seg3 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS3E seg3e off8 seg3d VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS3F dsum offt3 seg3e VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
* segment 4, on from code 256
XS4 seg4 pbias VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 64 units, 2.5 uA
XS4I isum on9 seg4 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS4D dsum off9 seg4 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
* segment 5, on from code 320
XS5 seg5 pbias VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 64 units, 2.5 uA
XS5I isum on9 seg5 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS5J seg5i on8 seg5 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS5K isum ont1 seg5i VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS5D seg5d off9 seg5 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS5E dsum off8 seg5d VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS5F dsum offt1 seg5d VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
* segment 6, on from code 384
XS6 seg6 pbias VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 64 units, 2.5 uA
XS6I isum on9 seg6 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS6J seg6i on8 seg6 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS6K isum ont2 seg6i VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS6D seg6d off9 seg6 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS6E dsum off8 seg6d VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS6F dsum offt2 seg6d VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
* segment 7, on from code 448
XS7 seg7 pbias VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 64 units, 2.5 uA
XS7I isum on9 seg7 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS7J seg7i on8 seg7 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS7K isum ont3 seg7i VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS7D seg7d off9 seg7 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS7E dsum off8 seg7d VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS7F dsum offt3 seg7d VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
* segment 8, on from code 512
XS8 seg8 pbias VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 64 units, 2.5 uA
XS8I isum on9 seg8 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS8J isum on8 seg8 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS8D seg8d off9 seg8 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS8E dsum off8 seg8d VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
* segment 9, on from code 576
XS9 seg9 pbias VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 64 units, 2.5 uA
XS9I seg9i on9 seg9 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS9J isum on8 seg9i VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS9K isum ont1 seg9i VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS9D dsum off9 seg9 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS9E seg9d off8 seg9 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS9F dsum offt1 seg9d VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
* segment 10, on from code 640
XS10 seg10 pbias VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 64 units, 2.5 uA
XS10I seg10i on9 seg10 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS10J isum on8 seg10i VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS10K isum ont2 seg10i VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS10D dsum off9 seg10 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS10E seg10d off8 seg10 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS10F dsum offt2 seg10d VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
* segment 11, on from code 704
XS11 seg11 pbias VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 64 units, 2.5 uA
XS11I seg11i on9 seg11 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS11J isum on8 seg11i VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS11K isum ont3 seg11i VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS11D dsum off9 seg11 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS11E seg11d off8 seg11 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS11F dsum offt3 seg11d VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
* segment 12, on from code 768
XS12 seg12 pbias VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 64 units, 2.5 uA
XS12I seg12i on9 seg12 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS12J isum on8 seg12i VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS12D dsum off9 seg12 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS12E dsum off8 seg12 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
* segment 13, on from code 832
XS13 seg13 pbias VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 64 units, 2.5 uA
XS13I seg13i on9 seg13 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS13J seg13j on8 seg13i VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS13K isum ont1 seg13j VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS13D dsum off9 seg13 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS13E dsum off8 seg13 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS13F dsum offt1 seg13 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
* segment 14, on from code 896
XS14 seg14 pbias VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 64 units, 2.5 uA
XS14I seg14i on9 seg14 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS14J seg14j on8 seg14i VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS14K isum ont2 seg14j VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS14D dsum off9 seg14 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS14E dsum off8 seg14 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS14F dsum offt2 seg14 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
* segment 15, on from code 960
XS15 seg15 pbias VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 64 units, 2.5 uA
XS15I seg15i on9 seg15 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS15J seg15j on8 seg15i VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS15K isum ont3 seg15j VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS15D dsum off9 seg15 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS15E dsum off8 seg15 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA
XS15F dsum offt3 seg15 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 mV at 2.5 uA

* Wire load
XCW1 asource VSS cparasitic c=2f
XCW2 bsource VSS cparasitic c=2f
XCW3 pgate VSS cparasitic c=4f
XCW4 ngate VSS cparasitic c=4f
XCW5 adrain VSS cparasitic c=2f
XCW6 bdrain VSS cparasitic c=2f
XCW7 bsource2 VSS cparasitic c=2f
XCW8 start VSS cparasitic c=2f
XCW9 ncasc VSS cparasitic c=4f
XCW10 pcasc VSS cparasitic c=4f
XCW11 vsource VSS cparasitic c=2f
XCW12 vfollow VSS cparasitic c=2f
XCW13 vcollect VSS cparasitic c=2f
XCW14 vbase VSS cparasitic c=2f
XCW15 pvbe VSS cparasitic c=3f
XCW16 wsource VSS cparasitic c=2f
XCW17 sasource VSS cparasitic c=2f
XCW18 sbsource VSS cparasitic c=2f
XCW19 sum VSS cparasitic c=4f
XCW20 sdrain VSS cparasitic c=2f
XCW21 rdrain VSS cparasitic c=2f
XCW22 ddrain VSS cparasitic c=2f
XCW23 pbias VSS cparasitic c=10f
XCW24 dsource VSS cparasitic c=2f
XCW25 bsource3 VSS cparasitic c=2f
XCW26 vdrain VSS cparasitic c=2f
XCW27 vcasc VSS cparasitic c=2f
XCW28 vstack VSS cparasitic c=2f
XCW100 seg1 VSS cparasitic c=2f
XCW101 seg1d VSS cparasitic c=2f
XCW102 seg1e VSS cparasitic c=2f
XCW103 seg2 VSS cparasitic c=2f
XCW104 seg2d VSS cparasitic c=2f
XCW105 seg2e VSS cparasitic c=2f
XCW106 seg3 VSS cparasitic c=2f
XCW107 seg3d VSS cparasitic c=2f
XCW108 seg3e VSS cparasitic c=2f
XCW109 seg4 VSS cparasitic c=2f
XCW110 seg5 VSS cparasitic c=2f
XCW111 seg5i VSS cparasitic c=2f
XCW112 seg5d VSS cparasitic c=2f
XCW113 seg6 VSS cparasitic c=2f
XCW114 seg6i VSS cparasitic c=2f
XCW115 seg6d VSS cparasitic c=2f
XCW116 seg7 VSS cparasitic c=2f
XCW117 seg7i VSS cparasitic c=2f
XCW118 seg7d VSS cparasitic c=2f
XCW119 seg8 VSS cparasitic c=2f
XCW120 seg8d VSS cparasitic c=2f
XCW121 seg9 VSS cparasitic c=2f
XCW122 seg9i VSS cparasitic c=2f
XCW123 seg9d VSS cparasitic c=2f
XCW124 seg10 VSS cparasitic c=2f
XCW125 seg10i VSS cparasitic c=2f
XCW126 seg10d VSS cparasitic c=2f
XCW127 seg11 VSS cparasitic c=2f
XCW128 seg11i VSS cparasitic c=2f
XCW129 seg11d VSS cparasitic c=2f
XCW130 seg12 VSS cparasitic c=2f
XCW131 seg12i VSS cparasitic c=2f
XCW132 seg13 VSS cparasitic c=2f
XCW133 seg13i VSS cparasitic c=2f
XCW134 seg13j VSS cparasitic c=2f
XCW135 seg14 VSS cparasitic c=2f
XCW136 seg14i VSS cparasitic c=2f
XCW137 seg14j VSS cparasitic c=2f
XCW138 seg15 VSS cparasitic c=2f
XCW139 seg15i VSS cparasitic c=2f
XCW140 seg15j VSS cparasitic c=2f
XCW141 bit0 VSS cparasitic c=2f
XCW142 bit1 VSS cparasitic c=2f
XCW143 bit2 VSS cparasitic c=2f
XCW144 bit3 VSS cparasitic c=2f
XCW145 bit4 VSS cparasitic c=2f
XCW146 bit5 VSS cparasitic c=2f
XCW147 on9 VSS cparasitic c=2f
XCW148 off9 VSS cparasitic c=2f
XCW149 on8 VSS cparasitic c=2f
XCW150 off8 VSS cparasitic c=2f
XCW151 ont1 VSS cparasitic c=2f
XCW152 offt1 VSS cparasitic c=2f
XCW153 ont2 VSS cparasitic c=2f
XCW154 offt2 VSS cparasitic c=2f
XCW155 ont3 VSS cparasitic c=2f
XCW156 offt3 VSS cparasitic c=2f
XCW157 on0 VSS cparasitic c=2f
XCW158 on1 VSS cparasitic c=2f
XCW159 on2 VSS cparasitic c=2f
XCW160 on3 VSS cparasitic c=2f
XCW161 on4 VSS cparasitic c=2f
XCW162 on5 VSS cparasitic c=2f
XCW163 off0 VSS cparasitic c=2f
XCW164 off1 VSS cparasitic c=2f
XCW165 off2 VSS cparasitic c=2f
XCW166 off3 VSS cparasitic c=2f
XCW167 off4 VSS cparasitic c=2f
XCW168 off5 VSS cparasitic c=2f
XCW169 band0 VSS cparasitic c=2f
XCW170 band1 VSS cparasitic c=2f
XCW171 band2 VSS cparasitic c=2f
XCW172 bandn0 VSS cparasitic c=2f
XCW173 bandn1 VSS cparasitic c=2f
XCW174 bandn2 VSS cparasitic c=2f
XCW175 enable VSS cparasitic c=2f
XCW176 none76 VSS cparasitic c=2f
XCW177 both76 VSS cparasitic c=2f
XCW178 nor76 VSS cparasitic c=2f
XCW179 nand76 VSS cparasitic c=2f
XCW180 isum VSS cparasitic c=2f
XCW181 dsum VSS cparasitic c=2f
XCW182 dump VSS cparasitic c=2f

.ends tail_dac
