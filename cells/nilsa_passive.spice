* nilsa_passive lossy RC section and resonator
.subckt nilsa_passive inp inn outp outn vgp vgn tm_bypass vdd vss

* series resistors
XRAP inp outp vss rhigh w=0.5u l=806u b=0 $ 2.61 Mohm, with Rb and Cp sets tau_p near 96 us; rhigh keeps its distributed lag small
XRAN inn outn vss rhigh w=0.5u l=806u b=0 $ matched to XRAP

* zero branch across the pair: Rb/2, switch, Cp, switch, Rb/2
XRBP outp bp1 vss rppd w=1u l=155u b=0 $ 40 kohm, with the switches Rb*Cp near 1.45 T
XRBN outn bn1 vss rppd w=1u l=155u b=0 $ matched to XRBP
XMZPN bp1 nbyp cpp vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ opens the zero branch in bypass; long L
XMZPP bp1 tm_bypass cpp vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21u ps=21u $ transmission gate
XMZNN bn1 nbyp cpn vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ transmission gate
XMZNP bn1 tm_bypass cpn vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21u ps=21u $ transmission gate

* capacitor
XCP1 cpp cpn cap_cmim w=77.28u l=77.28u $ 9 pF, two antiparallel halves make Cp = 18 pF with balanced plates; 1.5 times the plain section's, which lowers the pole
XCP2 cpn cpp cap_cmim w=77.28u l=77.28u $ second half, plates swapped

* resonator: each output back to the opposite virtual ground, open in bypass
* The pair moves the two noise-transfer zeros from DC into the band. rhigh tracks Ra, so the
* loading of the section stays the same at every corner, and it adds little capacitance to vgp and vgn.
XRQP qp vgn vss rhigh w=0.5u l=1235u b=0 $ 4.0 Mohm, 8 Rin
XRQN qn vgp vss rhigh w=0.5u l=1235u b=0 $ matched to XRQP
XMQPN outp nbyp qp vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ switch at the section's end, away from the virtual grounds
XMQPP outp tm_bypass qp vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21u ps=21u $ transmission gate
XMQNN outn nbyp qn vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ transmission gate
XMQNP outn tm_bypass qn vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21u ps=21u $ transmission gate

* bypass switches across Ra
XMBPN inp tm_bypass outp vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ shorts Ra in trim mode; long L
XMBPP inp nbyp outp vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21u ps=21u $ transmission gate
XMBNN inn tm_bypass outn vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ transmission gate
XMBNP inn nbyp outn vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21u ps=21u $ transmission gate

* control inverters
XIBN nbyp tm_bypass vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ logic inverter
XIBP nbyp tm_bypass vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ logic inverter

* wire loads
Cw_inp inp vss 10f
Cw_inn inn vss 10f
Cw_outp outp vss 20f
Cw_outn outn vss 20f
Cw_bp1 bp1 vss 5f
Cw_bn1 bn1 vss 5f
Cw_cpp cpp vss 20f
Cw_cpn cpn vss 20f
Cw_qp qp vss 5f
Cw_qn qn vss 5f
Cw_vgp vgp vss 10f
Cw_vgn vgn vss 10f
Cw_nbyp nbyp vss 5f
.ends nilsa_passive
