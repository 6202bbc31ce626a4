* Divide-by-6/7/8 counter
.subckt div678_inv A Y VDDD VSS
xp Y A VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for equal edges
xn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, the loads are a few gates
.ends div678_inv

* inverter for the clear, which loads it with eight gates
.subckt div678_drive A Y VDDD VSS
xp Y A VDDD VDDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four times the inverter
xn Y A VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four times the inverter
.ends div678_drive

.subckt div678_nor2 A B Y VDDD VSS
xp1 m A VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, twice the inverter
xp2 Y B m VDDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, twice the inverter
xn1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as the inverter
xn2 Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as the inverter
XCW1 m VSS cparasitic c=1f
.ends div678_nor2

.subckt div678_nand2 A B Y VDDD VSS
xp1 Y A VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as the inverter
xp2 Y B VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as the inverter
xn1 Y A m VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice the inverter
xn2 m B VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice the inverter
XCW1 m VSS cparasitic c=1f
.ends div678_nand2

.subckt div678_nor3 A B C Y VDDD VSS
xp1 m1 A VDDD VDDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ three in series
xp2 m2 B m1 VDDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ three in series
xp3 Y C m2 VDDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ three in series
xn1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as the inverter
xn2 Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as the inverter
xn3 Y C VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as the inverter
XCW1 m1 VSS cparasitic c=1f
XCW2 m2 VSS cparasitic c=1f
.ends div678_nor3

* Y = S ? B : A
.subckt div678_mux A B S SB Y VDDD VSS
xna A SB Y VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pass gate for A
xpa A S Y VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pass gate for A
xnb B S Y VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pass gate for B
xpb B SB Y VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pass gate for B
.ends div678_mux

* rising-edge flip-flop, R high (RB low) clears Q, S is the inverted slave node
.subckt div678_dff D CK CKB R RB Q QB S VDDD VSS
* master, open while CK is low
xm1 D mf CK CKB m VDDD VSS div678_mux
xg1 m RB mb VDDD VSS div678_nand2
xi3 mb mf VDDD VSS div678_inv
* slave, open while CK is high
xm2 QB mb CK CKB S VDDD VSS div678_mux
xg2 S R Q VDDD VSS div678_nor2
xi4 Q QB VDDD VSS div678_inv
XCW1 m VSS cparasitic c=1f
XCW2 mb VSS cparasitic c=1f
XCW3 mf VSS cparasitic c=1f
XCW4 S VSS cparasitic c=1f
.ends div678_dff

.subckt div678 D4 RATIO0 RATIO1 RST TC VDDD VSS
* input buffers
xbp1 ckb D4 VDDD VDDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ clock buffer for four flip-flops
xbn1 ckb D4 VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ clock buffer for four flip-flops
xbp2 ck ckb VDDD VDDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as xbp1
xbn2 ck ckb VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as xbn1
* The clear must end well before the first D4 edge after the ring restarts, so its buffers are strong.
xb3 RST clrb VDDD VSS div678_drive
xb4 clrb clr VDDD VSS div678_drive
xb5 RATIO0 r0b VDDD VSS div678_inv
xb6 r0b r0 VDDD VSS div678_inv
xb7 RATIO1 r1b VDDD VSS div678_inv
xb8 r1b r1 VDDD VSS div678_inv

* state q2 q1 q0 counts 0 to N-1, tq is high in state N-1
xf0 d0 ck ckb clr clrb q0 q0b s0 VDDD VSS div678_dff
xf1 d1 ck ckb clr clrb q1 q1b s1 VDDD VSS div678_dff
xf2 d2 ck ckb clr clrb q2 q2b s2 VDDD VSS div678_dff
xft dt ck ckb clr clrb tq tqb ts VDDD VSS div678_dff

* next state, cleared after the terminal count
xg0 tq q0 d0 VDDD VSS div678_nor2
xx1 q1b q1 q0 q0b x1 VDDD VSS div678_mux
xg1 tq x1 d1 VDDD VSS div678_nor2
xa1 q1b q0b a10 VDDD VSS div678_nor2
xa2 a10 a10b VDDD VSS div678_inv
xx2 q2b q2 a10 a10b x2 VDDD VSS div678_mux
xg2 tq x2 d2 VDDD VSS div678_nor2

* terminal count one state ahead: q2 and q1 = RATIO1 and q0 = RATIO0
xe1 q1 q1b r1 r1b e1 VDDD VSS div678_mux
xe0 q0 q0b r0 r0b e0 VDDD VSS div678_mux
xgt q2b e1 e0 dt VDDD VSS div678_nor3

* output straight from the slave node, one gate after the clock
xp TC ts VDDD VDDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ retimer's 12 um pair, about 40 fF
xn TC ts VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ retimer's 12 um pair
XCW1 ck VSS cparasitic c=4f
XCW2 ckb VSS cparasitic c=1f
XCW3 clr VSS cparasitic c=4f
XCW4 clrb VSS cparasitic c=1f
XCW5 r0 VSS cparasitic c=1f
XCW6 r0b VSS cparasitic c=1f
XCW7 r1 VSS cparasitic c=1f
XCW8 r1b VSS cparasitic c=1f
XCW9 q0 VSS cparasitic c=2f
XCW10 q0b VSS cparasitic c=2f
XCW11 q1 VSS cparasitic c=2f
XCW12 q1b VSS cparasitic c=2f
XCW13 q2 VSS cparasitic c=2f
XCW14 q2b VSS cparasitic c=2f
XCW15 tq VSS cparasitic c=2f
XCW16 tqb VSS cparasitic c=1f
XCW17 d0 VSS cparasitic c=1f
XCW18 d1 VSS cparasitic c=1f
XCW19 d2 VSS cparasitic c=1f
XCW20 dt VSS cparasitic c=1f
XCW21 x1 VSS cparasitic c=1f
XCW22 x2 VSS cparasitic c=1f
XCW23 a10 VSS cparasitic c=1f
XCW24 a10b VSS cparasitic c=1f
XCW25 e0 VSS cparasitic c=1f
XCW26 e1 VSS cparasitic c=1f
.ends div678
