* Tail DAC and bias reference

* 1.2 V to VDDA level shifter
.subckt tail_dac_shift in out vdda vddd vss
* input buffers on VDDD
XBN1 inb in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ plain lv inverter
XBP1 inb in vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos for balance
XBN2 inx inb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ restores the true phase
XBP2 inx inb vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos for balance
* cross-coupled pair
XPN1 low inx vss vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ wide, gate sees only VDDD
XPN2 high inb vss vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ wide, gate sees only VDDD
XPP1 low high vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak so the nmos wins at slow
XPP2 high low vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak so the nmos wins at slow
* output inverter
XON out low vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives decoder or flop input
XOP out low vdda vdda sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the nmos
XCW1 inb vss cparasitic c=2f
XCW2 inx vss cparasitic c=2f
XCW3 low vss cparasitic c=2f
XCW4 high vss cparasitic c=2f
.ends tail_dac_shift

* Two-input AND on VDDA
.subckt tail_dac_and2 a b y vdda vss
XN1 nand a mid vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked, so wider
XN2 mid b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked, so wider
XP1 nand a vdda vdda sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ minimum logic pmos
XP2 nand b vdda vdda sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ minimum logic pmos
XN3 y nand vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic nmos
XP3 y nand vdda vdda sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ minimum logic pmos
XCW1 nand vss cparasitic c=2f
XCW2 mid vss cparasitic c=1f
.ends tail_dac_and2

* Two-input OR on VDDA
.subckt tail_dac_or2 a b y vdda vss
XN1 nor a vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic nmos
XN2 nor b vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic nmos
XP1 mid a vdda vdda sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked, so wider
XP2 nor b mid vdda sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked, so wider
XN3 y nor vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic nmos
XP3 y nor vdda vdda sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ minimum logic pmos
XCW1 nor vss cparasitic c=2f
XCW2 mid vss cparasitic c=1f
.ends tail_dac_or2

* Static flip-flop, captures d on the falling edge of ck
.subckt tail_dac_flop d ck ckb on off vdda vss
* master, open while ck is high
XT1N d ck m1 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ transmission gate
XT1P d ckb m1 vdda sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ transmission gate
XI1N m2 m1 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic nmos
XI1P m2 m1 vdda vdda sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ minimum logic pmos
XI2N m3 m2 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
XI2P m3 m2 vdda vdda sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
XT2N m3 ckb m1 vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper gate
XT2P m3 ck m1 vdda sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper gate
* slave, open while ck is low
XT3N m2 ckb s1 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ transmission gate
XT3P m2 ck s1 vdda sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ transmission gate
XI3N s2 s1 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the output stage
XI3P s2 s1 vdda vdda sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the nmos
XI4N s3 s2 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
XI4P s3 s2 vdda vdda sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
XT4N s3 ck s1 vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper gate
XT4P s3 ckb s1 vdda sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper gate
* switch drivers, on is low while the bit is set
XDN1 on s2 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 100 fF of switch gates
XDP1 on s2 vdda vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the nmos
XDN2 off s1 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 100 fF of switch gates
XDP2 off s1 vdda vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the nmos
XCW1 m1 vss cparasitic c=1f
XCW2 m2 vss cparasitic c=2f
XCW3 m3 vss cparasitic c=1f
XCW4 s1 vss cparasitic c=2f
XCW5 s2 vss cparasitic c=2f
XCW6 s3 vss cparasitic c=1f
.ends tail_dac_flop

* Current cell of UNITS unit sources, steered to out or dump
.subckt tail_dac_cell out dump on off pbias pcasc vdda vss units=1
XS source pbias vdda vdda sg13_hv_pmos w=0.3u l=1.2u m={units} as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit source, 39 nA
XC mid pcasc source vdda sg13_hv_pmos w=0.3u l=0.4u m={units} as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit cascode
XO out on mid vdda sg13_hv_pmos w=0.6u l=0.4u m={units} as=0.204p ad=0.204p ps=1.88u pd=1.88u $ switch to the output
XD dump off mid vdda sg13_hv_pmos w=0.6u l=0.4u m={units} as=0.204p ad=0.204p ps=1.88u pd=1.88u $ switch to the dump
* Half-size dummy on the output, driven in antiphase, takes back the switch's channel charge.
XM out off out vdda sg13_hv_pmos w=0.3u l=0.4u m={units} as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half the switch
* Wire load grows with the cell so that every cell stays a scaled copy of the unit.
XCW1 source vss cparasitic c={0.25f*units}
XCW2 mid vss cparasitic c={0.25f*units}
.ends tail_dac_cell

* Gate load that pads a small binary cell to one segment
.subckt tail_dac_pad on off vdda units=1
XO vdda on vdda vdda sg13_hv_pmos w=0.6u l=0.4u m={units} as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as the output switch
XD vdda off vdda vdda sg13_hv_pmos w=0.9u l=0.4u m={units} as=0.306p ad=0.306p ps=2.48u pd=2.48u $ as dump switch plus dummy
.ends tail_dac_pad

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
XST1 start VSS VDDA VDDA sg13_hv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up, under 1 uA
XST2 start ngate VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ overpowers XST1 when running
XST3 pgate start VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pulls the pmos gates down
XST4 pcasc start VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ opens the pmos cascodes

* Cascode gates
XPN ncasc pgate VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2.5 uA, no cascode so it starts
XNN ncasc ncasc VSS VSS sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, about 1.26 V
XNP pcasc ngate VSS VSS sg13_hv_nmos w=2u l=2u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four nmos units, 10 uA for the cascode gate load
XPP pcasc pcasc VDDA VDDA sg13_hv_pmos w=1u l=1u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 1 V below VDDA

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

* Level shifters
XLR REF refh VDDA VDDD VSS tail_dac_shift
XL0 C0 c0h VDDA VDDD VSS tail_dac_shift
XL1 C1 c1h VDDA VDDD VSS tail_dac_shift
XL2 C2 c2h VDDA VDDD VSS tail_dac_shift
XL3 C3 c3h VDDA VDDD VSS tail_dac_shift
XL4 C4 c4h VDDA VDDD VSS tail_dac_shift
XL5 C5 c5h VDDA VDDD VSS tail_dac_shift
XL6 C6 c6h VDDA VDDD VSS tail_dac_shift
XL7 C7 c7h VDDA VDDD VSS tail_dac_shift
XL8 C8 c8h VDDA VDDD VSS tail_dac_shift
XL9 C9 c9h VDDA VDDD VSS tail_dac_shift
XLB0 B0 b0h VDDA VDDD VSS tail_dac_shift
XLB1 B1 b1h VDDA VDDD VSS tail_dac_shift
XLB2 B2 b2h VDDA VDDD VSS tail_dac_shift

* Clock drivers
XKN1 clockb refh VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the second stage
XKP1 clockb refh VDDA VDDA sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the nmos
XKN2 clock clockb VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 24 flops, about 100 fF
XKP2 clock clockb VDDA VDDA sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ twice the nmos
XKN3 clockn clock VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 24 flops, about 100 fF
XKP3 clockn clock VDDA VDDA sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ twice the nmos

* Thermometer decoder of C9..C6
XW1 c7h c6h w1 VDDA VSS tail_dac_or2
XW3 c7h c6h w3 VDDA VSS tail_dac_and2
XU1 c8h w1 u1 VDDA VSS tail_dac_or2
XU2 c8h c7h u2 VDDA VSS tail_dac_or2
XU3 c8h w3 u3 VDDA VSS tail_dac_or2
XU5 c8h w1 u5 VDDA VSS tail_dac_and2
XU6 c8h c7h u6 VDDA VSS tail_dac_and2
XU7 c8h w3 u7 VDDA VSS tail_dac_and2
XT1 c9h u1 t1 VDDA VSS tail_dac_or2
XT2 c9h u2 t2 VDDA VSS tail_dac_or2
XT3 c9h u3 t3 VDDA VSS tail_dac_or2
XT4 c9h c8h t4 VDDA VSS tail_dac_or2
XT5 c9h u5 t5 VDDA VSS tail_dac_or2
XT6 c9h u6 t6 VDDA VSS tail_dac_or2
XT7 c9h u7 t7 VDDA VSS tail_dac_or2
XT9 c9h u1 t9 VDDA VSS tail_dac_and2
XT10 c9h u2 t10 VDDA VSS tail_dac_and2
XT11 c9h u3 t11 VDDA VSS tail_dac_and2
XT12 c9h c8h t12 VDDA VSS tail_dac_and2
XT13 c9h u5 t13 VDDA VSS tail_dac_and2
XT14 c9h u6 t14 VDDA VSS tail_dac_and2
XT15 c9h u7 t15 VDDA VSS tail_dac_and2

* Latch every switch on one clock edge
XF0 c0h clock clockn on0 off0 VDDA VSS tail_dac_flop
XF1 c1h clock clockn on1 off1 VDDA VSS tail_dac_flop
XF2 c2h clock clockn on2 off2 VDDA VSS tail_dac_flop
XF3 c3h clock clockn on3 off3 VDDA VSS tail_dac_flop
XF4 c4h clock clockn on4 off4 VDDA VSS tail_dac_flop
XF5 c5h clock clockn on5 off5 VDDA VSS tail_dac_flop
XFS1 t1 clock clockn ons1 offs1 VDDA VSS tail_dac_flop
XFS2 t2 clock clockn ons2 offs2 VDDA VSS tail_dac_flop
XFS3 t3 clock clockn ons3 offs3 VDDA VSS tail_dac_flop
XFS4 t4 clock clockn ons4 offs4 VDDA VSS tail_dac_flop
XFS5 t5 clock clockn ons5 offs5 VDDA VSS tail_dac_flop
XFS6 t6 clock clockn ons6 offs6 VDDA VSS tail_dac_flop
XFS7 t7 clock clockn ons7 offs7 VDDA VSS tail_dac_flop
XFS8 c9h clock clockn ons8 offs8 VDDA VSS tail_dac_flop
XFS9 t9 clock clockn ons9 offs9 VDDA VSS tail_dac_flop
XFS10 t10 clock clockn ons10 offs10 VDDA VSS tail_dac_flop
XFS11 t11 clock clockn ons11 offs11 VDDA VSS tail_dac_flop
XFS12 t12 clock clockn ons12 offs12 VDDA VSS tail_dac_flop
XFS13 t13 clock clockn ons13 offs13 VDDA VSS tail_dac_flop
XFS14 t14 clock clockn ons14 offs14 VDDA VSS tail_dac_flop
XFS15 t15 clock clockn ons15 offs15 VDDA VSS tail_dac_flop
XFB0 b0h clock clockn bandn0 BH0 VDDA VSS tail_dac_flop
XFB1 b1h clock clockn bandn1 BH1 VDDA VSS tail_dac_flop
XFB2 b2h clock clockn bandn2 BH2 VDDA VSS tail_dac_flop

* Binary cells and their padding
XC0 IDAC dump on0 off0 pbias pcasc VDDA VSS tail_dac_cell units=1
XC1 IDAC dump on1 off1 pbias pcasc VDDA VSS tail_dac_cell units=2
XC2 IDAC dump on2 off2 pbias pcasc VDDA VSS tail_dac_cell units=4
XC3 IDAC dump on3 off3 pbias pcasc VDDA VSS tail_dac_cell units=8
XC4 IDAC dump on4 off4 pbias pcasc VDDA VSS tail_dac_cell units=16
XC5 IDAC dump on5 off5 pbias pcasc VDDA VSS tail_dac_cell units=32
XP0 on0 off0 VDDA tail_dac_pad units=63
XP1 on1 off1 VDDA tail_dac_pad units=62
XP2 on2 off2 VDDA tail_dac_pad units=60
XP3 on3 off3 VDDA tail_dac_pad units=56
XP4 on4 off4 VDDA tail_dac_pad units=48
XP5 on5 off5 VDDA tail_dac_pad units=32

* Unary segments of 64 units
XS1 IDAC dump ons1 offs1 pbias pcasc VDDA VSS tail_dac_cell units=64
XS2 IDAC dump ons2 offs2 pbias pcasc VDDA VSS tail_dac_cell units=64
XS3 IDAC dump ons3 offs3 pbias pcasc VDDA VSS tail_dac_cell units=64
XS4 IDAC dump ons4 offs4 pbias pcasc VDDA VSS tail_dac_cell units=64
XS5 IDAC dump ons5 offs5 pbias pcasc VDDA VSS tail_dac_cell units=64
XS6 IDAC dump ons6 offs6 pbias pcasc VDDA VSS tail_dac_cell units=64
XS7 IDAC dump ons7 offs7 pbias pcasc VDDA VSS tail_dac_cell units=64
XS8 IDAC dump ons8 offs8 pbias pcasc VDDA VSS tail_dac_cell units=64
XS9 IDAC dump ons9 offs9 pbias pcasc VDDA VSS tail_dac_cell units=64
XS10 IDAC dump ons10 offs10 pbias pcasc VDDA VSS tail_dac_cell units=64
XS11 IDAC dump ons11 offs11 pbias pcasc VDDA VSS tail_dac_cell units=64
XS12 IDAC dump ons12 offs12 pbias pcasc VDDA VSS tail_dac_cell units=64
XS13 IDAC dump ons13 offs13 pbias pcasc VDDA VSS tail_dac_cell units=64
XS14 IDAC dump ons14 offs14 pbias pcasc VDDA VSS tail_dac_cell units=64
XS15 IDAC dump ons15 offs15 pbias pcasc VDDA VSS tail_dac_cell units=64

* Offset of 4092 units, always on
* Its idle dump switch goes to IDAC so that the dump node stays light and fast.
XOFF IDAC IDAC VSS VDDA pbias pcasc VDDA VSS tail_dac_cell units=4092

* Dump, near IDAC at mid code
* A standing 2.5 uA keeps the dump diode out of weak inversion at the top codes.
XDB dump dump VSS VDDA pbias pcasc VDDA VSS tail_dac_cell units=64
XDD dump dump VSS VSS sg13_hv_nmos w=0.86u l=1u as=0.2924p ad=0.2924p ps=2.4u pd=2.4u $ 22.5 uA at mid code, at the voltage of 180 uA in w=8u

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
XCW27 dump VSS cparasitic c=10f
XCW28 refh VSS cparasitic c=2f
XCW29 clockb VSS cparasitic c=2f
XCW30 clock VSS cparasitic c=20f
XCW31 clockn VSS cparasitic c=20f
XCW32 c0h VSS cparasitic c=2f
XCW33 c1h VSS cparasitic c=2f
XCW34 c2h VSS cparasitic c=2f
XCW35 c3h VSS cparasitic c=2f
XCW36 c4h VSS cparasitic c=2f
XCW37 c5h VSS cparasitic c=2f
XCW38 c6h VSS cparasitic c=2f
XCW39 c7h VSS cparasitic c=3f
XCW40 c8h VSS cparasitic c=4f
XCW41 c9h VSS cparasitic c=5f
XCW42 b0h VSS cparasitic c=2f
XCW43 b1h VSS cparasitic c=2f
XCW44 b2h VSS cparasitic c=2f
XCW45 w1 VSS cparasitic c=2f
XCW46 w3 VSS cparasitic c=2f
XCW47 u1 VSS cparasitic c=2f
XCW48 u2 VSS cparasitic c=2f
XCW49 u3 VSS cparasitic c=2f
XCW50 u5 VSS cparasitic c=2f
XCW51 u6 VSS cparasitic c=2f
XCW52 u7 VSS cparasitic c=2f
XCW53 t1 VSS cparasitic c=2f
XCW54 t2 VSS cparasitic c=2f
XCW55 t3 VSS cparasitic c=2f
XCW56 t4 VSS cparasitic c=2f
XCW57 t5 VSS cparasitic c=2f
XCW58 t6 VSS cparasitic c=2f
XCW59 t7 VSS cparasitic c=2f
XCW60 t9 VSS cparasitic c=2f
XCW61 t10 VSS cparasitic c=2f
XCW62 t11 VSS cparasitic c=2f
XCW63 t12 VSS cparasitic c=2f
XCW64 t13 VSS cparasitic c=2f
XCW65 t14 VSS cparasitic c=2f
XCW66 t15 VSS cparasitic c=2f
XCW68 bandn0 VSS cparasitic c=2f
XCW69 bandn1 VSS cparasitic c=2f
XCW70 bandn2 VSS cparasitic c=2f
XCW113 vcasc VSS cparasitic c=2f
XCW114 vstack VSS cparasitic c=2f
XCW71 on0 VSS cparasitic c=5f
XCW72 on1 VSS cparasitic c=5f
XCW73 on2 VSS cparasitic c=5f
XCW74 on3 VSS cparasitic c=5f
XCW75 on4 VSS cparasitic c=5f
XCW76 on5 VSS cparasitic c=5f
XCW77 off0 VSS cparasitic c=5f
XCW78 off1 VSS cparasitic c=5f
XCW79 off2 VSS cparasitic c=5f
XCW80 off3 VSS cparasitic c=5f
XCW81 off4 VSS cparasitic c=5f
XCW82 off5 VSS cparasitic c=5f
XCW83 ons1 VSS cparasitic c=5f
XCW84 ons2 VSS cparasitic c=5f
XCW85 ons3 VSS cparasitic c=5f
XCW86 ons4 VSS cparasitic c=5f
XCW87 ons5 VSS cparasitic c=5f
XCW88 ons6 VSS cparasitic c=5f
XCW89 ons7 VSS cparasitic c=5f
XCW90 ons8 VSS cparasitic c=5f
XCW91 ons9 VSS cparasitic c=5f
XCW92 ons10 VSS cparasitic c=5f
XCW93 ons11 VSS cparasitic c=5f
XCW94 ons12 VSS cparasitic c=5f
XCW95 ons13 VSS cparasitic c=5f
XCW96 ons14 VSS cparasitic c=5f
XCW97 ons15 VSS cparasitic c=5f
XCW98 offs1 VSS cparasitic c=5f
XCW99 offs2 VSS cparasitic c=5f
XCW100 offs3 VSS cparasitic c=5f
XCW101 offs4 VSS cparasitic c=5f
XCW102 offs5 VSS cparasitic c=5f
XCW103 offs6 VSS cparasitic c=5f
XCW104 offs7 VSS cparasitic c=5f
XCW105 offs8 VSS cparasitic c=5f
XCW106 offs9 VSS cparasitic c=5f
XCW107 offs10 VSS cparasitic c=5f
XCW108 offs11 VSS cparasitic c=5f
XCW109 offs12 VSS cparasitic c=5f
XCW110 offs13 VSS cparasitic c=5f
XCW111 offs14 VSS cparasitic c=5f
XCW112 offs15 VSS cparasitic c=5f

.ends tail_dac
