* nilsa_comp dynamic comparator with SR latch
.subckt nilsa_comp vdd vss clk inp inn q qb

* clock buffer
XCB1N clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ logic inverter
XCB1P clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ logic inverter
XCB2N clki clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ drives tail and four precharge gates
XCB2P clki clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u $ drives tail and four precharge gates

* kickback capacitors on the inputs
* The passive section drives this node through about 55 kohm. Without them each clock edge kicks
* the inputs by about 60 mV in common mode.
XCKP inp vss cap_cmim w=25.7u l=25.7u $ 1 pF
XCKN inn vss cap_cmim w=25.7u l=25.7u $ matched to XCKP

* StrongARM latch, evaluates while clk is high
XM0 tail clki vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u $ tail switch
XM1 dp inp tail vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ long L for offset and noise at the slow corner
XM2 dn inn tail vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ matched to XM1
XM3 a b dp vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ regeneration
XM4 b a dn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ regeneration
XM5 a b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ regeneration
XM6 b a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ regeneration
XM7 a clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ precharge
XM8 b clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ precharge
XM9 dp clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ precharge, clears memory between decisions
XM10 dn clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ precharge

* buffers, so the latch load on a and b is the same whatever the last decision was
XBAN an a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ logic inverter
XBAP an a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ logic inverter
XBBN bn b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ logic inverter
XBBP bn b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ logic inverter

* NOR SR latch, holds the decision through the precharge
XL1N1 qb an vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ NOR pull-down
XL1N2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ NOR pull-down
XL1P1 l1 an vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u $ NOR stack
XL1P2 qb q l1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u $ NOR stack
XL2N1 q bn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ NOR pull-down
XL2N2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ NOR pull-down
XL2P1 l2 bn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u $ NOR stack
XL2P2 q qb l2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u $ NOR stack

* wire loads
Cw_clk clk vss 5f
Cw_clkb clkb vss 5f
Cw_clki clki vss 5f
Cw_tail tail vss 5f
Cw_dp dp vss 5f
Cw_dn dn vss 5f
Cw_a a vss 5f
Cw_b b vss 5f
Cw_an an vss 5f
Cw_bn bn vss 5f
Cw_l1 l1 vss 5f
Cw_l2 l2 vss 5f
Cw_q q vss 5f
Cw_qb qb vss 5f
Cw_inp inp vss 5f
Cw_inn inn vss 5f
.ends nilsa_comp
