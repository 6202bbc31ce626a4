* Injection retimer and select driver
.subckt rt_latch DP DN CP CN QP QN VBN VDDA VSS mt=2 lr=11.3u
* loads
xrp VDDA QP VSS rppd w=1u l={lr} $ swing 300 mV at the tail current
xrn VDDA QN VSS rppd w=1u l={lr} $ matched to xrp
* track and hold pairs
xq1 QN DP et VSS npn13G2 Nx=1 $ smallest device
xq2 QP DN et VSS npn13G2 Nx=1 $ pair with xq1
xq3 QN QP eh VSS npn13G2 Nx=1 $ hold pair
xq4 QP QN eh VSS npn13G2 Nx=1 $ pair with xq3
* clock pair
xq5 et CP ec VSS npn13G2 Nx=1 $ clock pair at the shifted level
xq6 eh CN ec VSS npn13G2 Nx=1 $ pair with xq5
xmt ec VBN VSS VSS sg13_hv_nmos w=2u l=1u m={mt} as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail, mt x 50 uA
XCW1 et VSS cparasitic c=2f
XCW2 eh VSS cparasitic c=2f
XCW3 ec VSS cparasitic c=2f
.ends rt_latch

* YP high when A and B are high, B at the shifted level
.subckt rt_and AP AN BP BN YP YN VBN VDDA VSS mt=2 lr=11.3u
xrp VDDA YP VSS rppd w=1u l={lr} $ swing 300 mV at the tail current
xrn VDDA YN VSS rppd w=1u l={lr} $ matched to xrp
xq1 YN AP et VSS npn13G2 Nx=1 $ upper pair
xq2 YP AN et VSS npn13G2 Nx=1 $ pair with xq1
xq3 et BP ec VSS npn13G2 Nx=1 $ lower pair
xq4 ca BN ec VSS npn13G2 Nx=1 $ pair with xq3
* Cascode xq4 from VDDA, because straight to YP it would see two Vbe, 1.9 V cold.
xq5 YP VDDA ca VSS npn13G2 Nx=1 $ same as xq1
XCW3 ca VSS cparasitic c=1f
xmt ec VBN VSS VSS sg13_hv_nmos w=2u l=1u m={mt} as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail, mt x 50 uA
XCW1 et VSS cparasitic c=2f
XCW2 ec VSS cparasitic c=2f
.ends rt_and

* YP high when A is high, B high and EN high, B at the shifted level
.subckt rt_cut AP AN BP BN EN ENB YP YN VBN VDDA VSS mt=3 lr=7.4u
xrp VDDA YP VSS rppd w=1u l={lr} $ swing 300 mV at the tail current
xrn VDDA YN VSS rppd w=1u l={lr} $ matched to xrp
xq1 YN AP et VSS npn13G2 Nx=1 $ upper pair
xq2 YP AN et VSS npn13G2 Nx=1 $ pair with xq1
xq3 et BP ec VSS npn13G2 Nx=1 $ lower pair
xq4 ca BN ec VSS npn13G2 Nx=1 $ pair with xq3
xq5 YP VDDA ca VSS npn13G2 Nx=1 $ cascode as in rt_and
* EN low turns the tail into YP, so Y stays low while the flip-flops run on
xme ec EN ts VSS sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ wide, 1.14 V drive at slow
xmd YP ENB ts VSS sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matched to xme
xmt ts VBN VSS VSS sg13_hv_nmos w=2u l=1u m={mt} as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail, mt x 50 uA
XCW1 et VSS cparasitic c=2f
XCW2 ec VSS cparasitic c=2f
XCW3 ca VSS cparasitic c=1f
XCW4 ts VSS cparasitic c=2f
.ends rt_cut

.subckt rt_shift INP INN OUTP OUTN VBN VDDA VSS m=1
xqp VDDA INP OUTP VSS npn13G2 Nx=1 $ follower, one Vbe down for a lower pair
xqn VDDA INN OUTN VSS npn13G2 Nx=1 $ pair with xqp
xmp OUTP VBN VSS VSS sg13_hv_nmos w=2u l=1u m={m} as=0.68p ad=0.68p ps=4.68u pd=4.68u $ m x 50 uA
xmn OUTN VBN VSS VSS sg13_hv_nmos w=2u l=1u m={m} as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to xmp
XCW1 OUTP VSS cparasitic c=2f
XCW2 OUTN VSS cparasitic c=2f
.ends rt_shift

* CMOS pair in, CML out
* The tail is biased from NB, the retimer's own low-Vdsat diode, because a tail on VBN needs
* more than the 0.2 V that a 1.14 V input leaves under the pair at slow.
.subckt rt_tocml A AB OUTP OUTN NB VDDA VSS
xrp VDDA OUTP VSS rppd w=1u l=11.3u $ 300 mV at 100 uA
xrn VDDA OUTN VSS rppd w=1u l=11.3u $ matched to xrp
xn1 OUTN A s VSS sg13_hv_nmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ wide, holds s 0.2 V up at 1.14 V drive
xn2 OUTP AB s VSS sg13_hv_nmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ pair with xn1
xmt s NB VSS VSS sg13_lv_nmos w=10u l=1u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 100 uA, twice the NB diode, low Vdsat
XCW1 s VSS cparasitic c=3f
.ends rt_tocml

* inverter for a converter's 12 um input pair
.subckt rt_drive A Y VDDD VSS
xp Y A VDDD VDDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four times rt_inv, for about 30 fF
xn Y A VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four times rt_inv
.ends rt_drive

.subckt rt_tocmos INP INN OUT VBN VDDA VDDD VSS
* shift to about 1.0 V and 0.7 V
xqp VDDA INP ep VSS npn13G2 Nx=1 $ follower
xqn VDDA INN en VSS npn13G2 Nx=1 $ pair with xqp
xrp ep gp VSS rppd w=0.5u l=13.5u $ 0.7 V drop at 100 uA
xrn en gn VSS rppd w=0.5u l=13.5u $ matched to xrp
xmp gp VBN VSS VSS sg13_hv_nmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 100 uA
xmn gn VBN VSS VSS sg13_hv_nmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to xmp
* differential to single ended on VDDD
xn1 d1 gp s VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ input pair
xn2 d2 gn s VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pair with xn1
xp1 d1 d1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror diode
xp2 d2 d1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror output
xmt s VBN VSS VSS sg13_hv_nmos w=2u l=1u m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail
* restore full swing
xp3 o1 d2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inverter
xn3 o1 d2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter
xp4 OUT o1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inverter
xn4 OUT o1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter
XCW1 ep VSS cparasitic c=2f
XCW2 en VSS cparasitic c=2f
XCW3 gp VSS cparasitic c=2f
XCW4 gn VSS cparasitic c=2f
XCW5 d1 VSS cparasitic c=2f
XCW6 d2 VSS cparasitic c=2f
XCW7 s VSS cparasitic c=2f
XCW8 o1 VSS cparasitic c=2f
.ends rt_tocmos

.subckt rt_inv A Y VDDD VSS
xp Y A VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for equal edges
xn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, the loads are a few gates
.ends rt_inv

.subckt rt_nor2 A B Y VDDD VSS
xp1 m A VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, twice the inverter
xp2 Y B m VDDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, twice the inverter
xn1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as the inverter
xn2 Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as the inverter
XCW1 m VSS cparasitic c=1f
.ends rt_nor2

* Y = S ? B : A
.subckt rt_mux A B S SB Y VDDD VSS
xna A SB Y VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pass gate for A
xpa A S Y VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pass gate for A
xnb B S Y VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pass gate for B
xpb B SB Y VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pass gate for B
.ends rt_mux

* NOR for the divider clear, which loads it with about 100 fF
.subckt rt_nor2_clear A B Y VDDD VSS
xp1 m A VDDD VDDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ series pair as in rt_nor2_drive, the rise that sets the clear is not timed
xp2 Y B m VDDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ series pair, as xp1
xn1 Y A VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ releases the clear into about 100 fF in tens of ps
xn2 Y B VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xn1
XCW1 m VSS cparasitic c=2f
.ends rt_nor2_clear

* NOR for a converter's 12 um input pair
.subckt rt_nor2_drive A B Y VDDD VSS
xp1 m A VDDD VDDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ series pair, four times rt_nor2
xp2 Y B m VDDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ series pair, four times rt_nor2
xn1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four times rt_nor2
xn2 Y B VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four times rt_nor2
XCW1 m VSS cparasitic c=2f
.ends rt_nor2_drive

* rising-edge flip-flop
.subckt rt_dff D CK Q QB VDDD VSS
xi1 CK ckb VDDD VSS rt_inv
xi2 ckb cki VDDD VSS rt_inv
xm1 D mf cki ckb m VDDD VSS rt_mux
xi3 m mb VDDD VSS rt_inv
xi4 mb mf VDDD VSS rt_inv
xm2 QB mb cki ckb s VDDD VSS rt_mux
xi5 s Q VDDD VSS rt_inv
xi6 Q QB VDDD VSS rt_inv
XCW1 ckb VSS cparasitic c=1f
XCW2 cki VSS cparasitic c=1f
XCW3 m VSS cparasitic c=1f
XCW4 mb VSS cparasitic c=1f
XCW5 mf VSS cparasitic c=1f
XCW6 s VSS cparasitic c=1f
.ends rt_dff

* gate phase input, copied by retimer_dummy on the opposite tap
.subckt rt_input INP INN OUTP OUTN VDDA VSS
xrp VDDA OUTP VSS rppd w=1u l=4.4u $ 300 mV at 250 uA
xrn VDDA OUTN VSS rppd w=1u l=4.4u $ matched to xrp
xqp OUTN INP e VSS npn13G2 Nx=1 $ input pair, the tap's only load here
xqn OUTP INN e VSS npn13G2 Nx=1 $ pair with xqp
xrt e VSS VSS rppd w=1u l=25.3u $ resistor tail, 250 uA, so the dummy needs no bias
XCW1 e VSS cparasitic c=2f
.ends rt_input


.subckt retimer TC D4P D4N CKP CKN REF HOLD DIV_RST INJ_EN SELP SELN WIN0 WIN1 DRST VBN VDDA VDDD VSS
* gate phase, ph is high while CKN is high
* The flip-flops' clock cph is shifted straight from the tap, one CML stage earlier than ph.
xin CKN CKP ph phb VDDA VSS rt_input
xsr CKN CKP cph cphb VBN VDDA VSS rt_shift m=2

* terminal count to CML, captured on the rising edge of D4P
xi1 TC tcb1 VDDD VSS rt_drive
xtc TC tcb1 tcp tcn nb VDDA VSS rt_tocml
xs4 D4P D4N c4p c4n VBN VDDA VSS rt_shift m=2
xcm tcp tcn c4n c4p m0p m0n VBN VDDA VSS rt_latch mt=4 lr=5.5u
xcs m0p m0n c4p c4n tqp tqn VBN VDDA VSS rt_latch mt=4 lr=5.5u

* cut to one ring cycle, both flip-flops change as the gate phase falls
xam tqp tqn cph cphb amp amn VBN VDDA VSS rt_latch mt=4 lr=5.5u
xas amp amn cphb cph ap an VBN VDDA VSS rt_latch mt=4 lr=5.5u
xbm ap an cph cphb bmp bmn VBN VDDA VSS rt_latch mt=4 lr=5.5u
xbs bmp bmn cphb cph bp bn VBN VDDA VSS rt_latch mt=4 lr=5.5u
xsb bp bn bsp bsn VBN VDDA VSS rt_shift m=2
xg1 ap an bsn bsp INJ_EN injb pp pn VBN VDDA VSS rt_cut mt=4 lr=5.5u

* one-shot, sets B after P has been high about 1 ns
* B's slave holds while the ring stands, so the cut pulse stays ended after the RC recovers.
xqx1 xo pp ex VSS npn13G2 Nx=1 $ sinks 50 uA from the RC while P is high
xqx2 VDDA pn ex VSS npn13G2 Nx=1 $ pair with xqx1
xmx ex VBN VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 50 uA, 0.3 V across the one-shot resistor
xrx VDDA xo VSS rppd w=0.5u l=11.5u $ 6 k, with xcx 1 ns
xcx VDDA xo cap_cmim w=10.5u l=10.5u $ 167 fF
xqo1 bn xr1 eo VSS npn13G2 Nx=1 $ override, fired when xo falls below xr1
xqo2 VDDA xo eo VSS npn13G2 Nx=1 $ pair with xqo1
xmo eo VBN VSS VSS sg13_hv_nmos w=2u l=1u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the latch tail, so it wins

* thresholds, 63 % of 0.3 V and 80 % of 0.5 V
xra VDDA xr1 VSS rppd w=0.5u l=7.3u $ 0.19 V at 50 uA
xrb xr1 xr2 VSS rppd w=0.5u l=8.1u $ 0.21 V more
xmr xr2 VBN VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 50 uA

* hold, set while HOLD is high and REF low, follows that only while the gate phase is low
* REF's rise must reach the hold latch before the gate phase returns, so dc drives the
* converter directly from a strong NOR.
xi3 HOLD holdb VDDD VSS rt_drive
xg3 holdb REF dc VDDD VSS rt_nor2_drive
xi4 dc dcb VDDD VSS rt_drive
xdh dc dcb dhp dhn nb VDDA VSS rt_tocml
* The hold latch has one gate-phase low to let go after the restart, so it runs at 100 uA.
xhl dhp dhn cphb cph hp hn VBN VDDA VSS rt_latch mt=2 lr=11.3u

* hold time limit, ends a hold that lasts about 20 ns
* The pair is npn on the hold converter's CML output, as in the one-shot, because an hv NMOS
* pair driven from the 1.2 V NOR left its tail in triode, and zo never reached the threshold.
xqz1 zo dhp zs VSS npn13G2 Nx=1 $ sinks 50 uA from the RC during a hold
xqz2 VDDA dhn zs VSS npn13G2 Nx=1 $ pair with xqz1
xmzt zs VBN VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 50 uA, as xmr, so zo and the threshold track
xrz VDDA zo VSS rppd w=0.5u l=19u $ 10 k
xcz VDDA zo cap_cmim w=29u l=29u $ 1.25 pF, 12.5 ns, so 20 ns to the 80 % threshold
xqt1 hp xr2 et VSS npn13G2 Nx=1 $ override, clears the hold latch
xqt2 limit zo et VSS npn13G2 Nx=1 $ pair with xqt1
xmt et VBN VSS VSS sg13_hv_nmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the latch tail
xrl VDDA limit VSS rppd w=1u l=5.5u $ 300 mV at the override's 200 uA, so limit rises as the override fires

* divider clear, DIV_RST until the hold time limit fires
* The override's idle side is the flag, so the clear follows the same zo as the hold latch.
* The clear lets go 1 to 3 ns after the ring restarts. Without REF no landing cycle is kept,
* so that is harmless, and TC runs at its period from its first count.
xcl limit xr1 limited VBN VDDA VDDD VSS rt_tocmos
xi12 DIV_RST resetb VDDD VSS rt_drive
xg12 resetb limited DRST VDDD VSS rt_nor2_clear

* select, SEL = gate phase and (hold or P), both late inputs on upper pairs
xsh hp hn hsp hsn VBN VDDA VSS rt_shift m=2
xg4 pn pp hsn hsp zp zn VBN VDDA VSS rt_and mt=4 lr=5.5u
xsg ph phb gp gn VBN VDDA VSS rt_shift m=2
xg5 zn zp gp gn SELP SELN VBN VDDA VSS rt_and mt=6 lr=3.6u

* low-Vdsat bias for the three converters
xmnb nbp VBN VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 50 uA
xpnb nbp nbp VDDA VDDA sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide, leaves xmnb the VBN diode's Vds
xpnm nb nbp VDDA VDDA sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ mirror of xpnb, 50 uA
xnnd nb nb VSS VSS sg13_lv_nmos w=10u l=1u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 2.5 uA a square, near threshold

* injection enable
xi5 INJ_EN injb VDDD VSS rt_inv

* window flags, cleared by TC or HOLD until A rises
xca ap an ac VBN VDDA VDDD VSS rt_tocmos
xcb bp bn bc VBN VDDA VDDD VSS rt_tocmos
xg6 TC HOLD clrn VDDD VSS rt_nor2
xg11 clrn ac clr VDDD VSS rt_nor2
xg7 clr ob op VDDD VSS rt_nor2
xg8 ac op ob VDDD VSS rt_nor2
xg9 clr vb vo VDDD VSS rt_nor2
xg10 bc vo vb VDDD VSS rt_nor2

* Sample the flags on REF delayed through a copy of their converter, so that WIN tells
* where the ring stood at the REF edge and not one converter delay earlier.
xi9 REF refb VDDD VSS rt_drive
xrc REF refb rcp rcn nb VDDA VSS rt_tocml
xrd rcp rcn rfa VBN VDDA VDDD VSS rt_tocmos
xi10 rfa rfb VDDD VSS rt_inv
xi11 rfb refd VDDD VSS rt_inv
xf1 op refd w1q w1qb VDDD VSS rt_dff
xf0 vo refd w0q w0qb VDDD VSS rt_dff
xi7 w1qb WIN1 VDDD VSS rt_inv
xi8 w0q WIN0 VDDD VSS rt_inv

XCW1 ph VSS cparasitic c=3f
XCW2 phb VSS cparasitic c=3f
XCW3 cph VSS cparasitic c=4f
XCW4 cphb VSS cparasitic c=4f
XCW5 tcb1 VSS cparasitic c=2f
XCW7 tcp VSS cparasitic c=2f
XCW8 tcn VSS cparasitic c=2f
XCW9 c4p VSS cparasitic c=2f
XCW10 c4n VSS cparasitic c=2f
XCW11 m0p VSS cparasitic c=2f
XCW12 m0n VSS cparasitic c=2f
XCW13 tqp VSS cparasitic c=2f
XCW14 tqn VSS cparasitic c=2f
XCW15 amp VSS cparasitic c=2f
XCW16 amn VSS cparasitic c=2f
XCW17 ap VSS cparasitic c=3f
XCW18 an VSS cparasitic c=3f
XCW19 bmp VSS cparasitic c=2f
XCW20 bmn VSS cparasitic c=2f
XCW21 bp VSS cparasitic c=3f
XCW22 bn VSS cparasitic c=3f
XCW23 bsp VSS cparasitic c=2f
XCW24 bsn VSS cparasitic c=2f
XCW25 pp VSS cparasitic c=3f
XCW26 pn VSS cparasitic c=2f
XCW27 hsp VSS cparasitic c=2f
XCW28 hsn VSS cparasitic c=2f
XCW29 xo VSS cparasitic c=2f
XCW31 ex VSS cparasitic c=1f
XCW32 eo VSS cparasitic c=1f
XCW33 xr1 VSS cparasitic c=2f
XCW34 xr2 VSS cparasitic c=2f
XCW35 holdb VSS cparasitic c=1f
XCW36 dc VSS cparasitic c=2f
XCW37 dcb VSS cparasitic c=2f
XCW38 dhp VSS cparasitic c=2f
XCW39 dhn VSS cparasitic c=2f
XCW40 hp VSS cparasitic c=3f
XCW41 hn VSS cparasitic c=2f
XCW42 zo VSS cparasitic c=2f
XCW43 zs VSS cparasitic c=1f
XCW44 et VSS cparasitic c=1f
XCW45 zp VSS cparasitic c=2f
XCW46 zn VSS cparasitic c=2f
XCW47 gp VSS cparasitic c=2f
XCW48 gn VSS cparasitic c=2f
XCW49 injb VSS cparasitic c=1f
XCW50 ac VSS cparasitic c=1f
XCW51 bc VSS cparasitic c=1f
XCW52 clrn VSS cparasitic c=1f
XCW53 clr VSS cparasitic c=2f
XCW54 op VSS cparasitic c=1f
XCW55 ob VSS cparasitic c=1f
XCW56 vo VSS cparasitic c=1f
XCW57 vb VSS cparasitic c=1f
XCW58 w1q VSS cparasitic c=1f
XCW59 w1qb VSS cparasitic c=1f
XCW60 w0q VSS cparasitic c=1f
XCW61 w0qb VSS cparasitic c=1f
XCW62 refb VSS cparasitic c=1f
XCW63 rcp VSS cparasitic c=2f
XCW64 rcn VSS cparasitic c=2f
XCW65 refd VSS cparasitic c=1f
XCW66 rfa VSS cparasitic c=1f
XCW67 rfb VSS cparasitic c=1f
XCW68 nbp VSS cparasitic c=1f
XCW69 nb VSS cparasitic c=4f
XCW70 limit VSS cparasitic c=3f
XCW71 limited VSS cparasitic c=2f
XCW72 resetb VSS cparasitic c=2f
.ends retimer
