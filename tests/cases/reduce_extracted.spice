* small extracted-style netlist for the reduction test
.subckt pair vdd vss inp out
X0 d inp s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u
X1 s inp d vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u
X2 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u
X3 d out vss rppd l=10u w=1u b=0
X4 net_1 out vss rppd l=10u w=1u b=0
X5 vss net_1 vss rppd l=20u w=1u b=0
X6 vss vss vss rppd l=10u w=1u b=0
Rfloat0 net_1 0 1e15
Cw0 net_1 vss 4f
Cw1 net_1 inp 2f
Cw2 d vss 1f
Cw3 vss d 1f
.ends pair
