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
XM1 dp inp tail vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u $ long L for offset and noise at the slow corner
XM2 dn inn tail vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u $ matched to XM1
XM3 a b dp vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ regeneration
XM4 b a dn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ regeneration
XM5 a b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ regeneration
XM6 b a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ regeneration
XM7 a clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ precharge
XM8 b clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ precharge
XM9 dp clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ precharge, clears memory between decisions
XM10 dn clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ precharge

* integration capacitors
* They stretch the input pair's integration to 0.74 ns at slow, so its noise bandwidth 1/(2 t_int)
* falls and the input noise drops from 0.33 to 0.20 mV rms there.
XCDP dp vss cap_cmim w=5.2u l=5.2u $ 41 fF
XCDN dn vss cap_cmim w=5.2u l=5.2u $ matched to XCDP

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

.ends nilsa_comp
