* nilsa_dlatch half-period delay latch
.subckt nilsa_dlatch vdd vss clk d db bit bitb

* clock buffer
XCB1N clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ logic inverter
XCB1P clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ logic inverter
XCB2N clki clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ logic inverter
XCB2P clki clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ logic inverter

* input gates, on while clk is low
XTXN d clkb x vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ overpowers the keeper
XTXP d clki x vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u $ overpowers the keeper
XTYN db clkb y vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ overpowers the keeper
XTYP db clki y vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u $ overpowers the keeper

* weak cross-coupled keeper
XKXN x y vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ weak, long L
XKXP x y vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ weak, long L
XKYN y x vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ weak, long L
XKYP y x vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ weak, long L

* output drivers, equal depth on both sides so bit and bitb cross together
XOBN bit y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ drives the DAC switches
XOBP bit y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u $ drives the DAC switches
XOCN bitb x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ drives the DAC switches
XOCP bitb x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u $ drives the DAC switches

* wire loads
Cw_clk clk vss 5f
Cw_clkb clkb vss 5f
Cw_clki clki vss 5f
Cw_d d vss 5f
Cw_db db vss 5f
Cw_x x vss 5f
Cw_y y vss 5f
Cw_bit bit vss 5f
Cw_bitb bitb vss 5f
.ends nilsa_dlatch
