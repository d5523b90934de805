* nilsa_trimref trim reference ladder
.subckt nilsa_trimref vdd vss en bigp bign smallp smalln

* enable switches at both ends, so the ladder draws nothing outside trim mode
XMEP top nen vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=5.8p as=5.8p pd=42u ps=42u $ about 100 ohm, equal drop at both ends keeps the taps centred
XMEN bot en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.32p as=2.32p pd=17u ps=17u $ about 100 ohm

* ladder in 250 ohm units: 61, 34, 2, 34, 61
* The big taps are 70/192 of vdd apart and the small taps vdd/96, so Vbig/Vs = 35 at any supply.
* Each length includes the rppd head, 35 ohm at w = 2 um (129.2 ohm/um) and 7 ohm at w = 10 um (25.97 ohm/um).
XRL1 top bigp vss rppd w=2u l=117.74u b=0 $ 15.25 kohm, 61 units
XRL2 bigp lsp vss rppd w=2u l=65.51u b=0 $ 8.5 kohm, 34 units
XRL3 lsp lsn vss rppd w=10u l=18.986u b=0 $ 500 ohm, 2 units, 10 um wide to cut the head share and the mismatch of Vs
XRL4 lsn bign vss rppd w=2u l=65.51u b=0 $ 8.5 kohm, 34 units
XRL5 bign bot vss rppd w=2u l=117.74u b=0 $ 15.25 kohm, 61 units

* series resistors on the small taps
* They raise the small pair's differential source resistance from 0.5 to 11.15 kohm, equal to the big pair's,
* so a load of 2 Rin divides both taps alike.
XRSP lsp smallp vss rppd w=2u l=40.97u b=0 $ 5.33 kohm
XRSN lsn smalln vss rppd w=2u l=40.97u b=0 $ matched to XRSP

* inverter for the PMOS enable
XIEN nen en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ logic inverter
XIEP nen en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ logic inverter

* wire loads
Cw_top top vss 5f
Cw_bot bot vss 5f
Cw_lsp lsp vss 5f
Cw_lsn lsn vss 5f
Cw_bigp bigp vss 5f
Cw_bign bign vss 5f
Cw_smallp smallp vss 5f
Cw_smalln smalln vss 5f
Cw_nen nen vss 5f
.ends nilsa_trimref
