* nilsa_intrc integrator network
.subckt nilsa_intrc vdd vss inp inn vgp vgn outp outn bigp bign smallp smalln cap2 cap1 cap0 tm_reset tm_big_pos tm_big_neg tm_small_pos tm_small_neg

* input resistors
XRINP inp vgp vss rppd w=1u l=1946u b=0 $ 500 kohm, sets full scale with Idac and the RC product
XRINN inn vgn vss rppd w=1u l=1946u b=0 $ matched to XRINP

* zero resistors in series with the whole array, so Rz*C follows the trim
XRZP zp outn vss rppd w=1u l=540u b=0 $ 139.5 kohm, Rz*C(010) = 0.84 T, more lead than 0.646 T for the amplifier's settling
XRZN zn outp vss rppd w=1u l=540u b=0 $ matched to XRZP

* capacitor array, positive side: 3 fixed units and 1, 2, 4 switched
XCUP1 vgp zp cap_cmim w=27.9u l=27.9u $ unit 1.173 pF, C(010) = 5 units = 5.865 pF keeps the Rz step and the swing small
XCUP2 vgp zp cap_cmim w=27.9u l=27.9u $ unit
XCUP3 vgp zp cap_cmim w=27.9u l=27.9u $ unit
XCUP4 vgp s0p cap_cmim w=27.9u l=27.9u $ code bit 0
XCUP5 vgp s1p cap_cmim w=27.9u l=27.9u $ code bit 1
XCUP6 vgp s1p cap_cmim w=27.9u l=27.9u $ code bit 1
XCUP7 vgp s2p cap_cmim w=27.9u l=27.9u $ code bit 2
XCUP8 vgp s2p cap_cmim w=27.9u l=27.9u $ code bit 2
XCUP9 vgp s2p cap_cmim w=27.9u l=27.9u $ code bit 2
XCUP10 vgp s2p cap_cmim w=27.9u l=27.9u $ code bit 2

* capacitor array, negative side
XCUN1 vgn zn cap_cmim w=27.9u l=27.9u $ unit
XCUN2 vgn zn cap_cmim w=27.9u l=27.9u $ unit
XCUN3 vgn zn cap_cmim w=27.9u l=27.9u $ unit
XCUN4 vgn s0n cap_cmim w=27.9u l=27.9u $ code bit 0
XCUN5 vgn s1n cap_cmim w=27.9u l=27.9u $ code bit 1
XCUN6 vgn s1n cap_cmim w=27.9u l=27.9u $ code bit 1
XCUN7 vgn s2n cap_cmim w=27.9u l=27.9u $ code bit 2
XCUN8 vgn s2n cap_cmim w=27.9u l=27.9u $ code bit 2
XCUN9 vgn s2n cap_cmim w=27.9u l=27.9u $ code bit 2
XCUN10 vgn s2n cap_cmim w=27.9u l=27.9u $ code bit 2

* code switches on the Rz side, away from the virtual grounds
XMS0PN s0p cap0 zp vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ long L conducts at ss, -40 C; W/L 4
XMS0PP s0p ncap0 zp vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21u ps=21u $ W/L 10, since above 0.6 V at ss and -40 C the PMOS alone conducts; R_on 4.4 kohm worst
XMS0NN s0n cap0 zn vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ as XMS0PN
XMS0NP s0n ncap0 zn vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21u ps=21u $ as XMS0PP
XMS1PN s1p cap1 zp vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ as XMS0PN
XMS1PP s1p ncap1 zp vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21u ps=21u $ as XMS0PP
XMS1NN s1n cap1 zn vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ as XMS0PN
XMS1NP s1n ncap1 zn vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21u ps=21u $ as XMS0PP
XMS2PN s2p cap2 zp vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ as XMS0PN
XMS2PP s2p ncap2 zp vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21u ps=21u $ as XMS0PP
XMS2NN s2n cap2 zn vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ as XMS0PN
XMS2NP s2n ncap2 zn vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21u ps=21u $ as XMS0PP

* reset resistors, switched at the output end
XRRP vgp rp vss rppd w=1u l=1946u b=0 $ Rrst = Rin, gain -1 in reset
XRRN vgn rn vss rppd w=1u l=1946u b=0 $ matched to XRRP
XMRPN rp tm_reset outn vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ long-L transmission gate
XMRPP rp nreset outn vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21u ps=21u $ long-L transmission gate
XMRNN rn tm_reset outp vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ long-L transmission gate
XMRNP rn nreset outp vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21u ps=21u $ long-L transmission gate

* trim input select: big or small tap, either polarity, one-hot from the sequencer
XMBPPN inp tm_big_pos bigp vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ long-L transmission gate
XMBPPP inp nbig_pos bigp vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21u ps=21u $ long-L transmission gate
XMBPNN inn tm_big_pos bign vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ long-L transmission gate
XMBPNP inn nbig_pos bign vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21u ps=21u $ long-L transmission gate
XMBNPN inp tm_big_neg bign vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ long-L transmission gate
XMBNPP inp nbig_neg bign vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21u ps=21u $ long-L transmission gate
XMBNNN inn tm_big_neg bigp vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ long-L transmission gate
XMBNNP inn nbig_neg bigp vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21u ps=21u $ long-L transmission gate
XMSPPN inp tm_small_pos smallp vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ long-L transmission gate
XMSPPP inp nsmall_pos smallp vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21u ps=21u $ long-L transmission gate
XMSPNN inn tm_small_pos smalln vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ long-L transmission gate
XMSPNP inn nsmall_pos smalln vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21u ps=21u $ long-L transmission gate
XMSNPN inp tm_small_neg smalln vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ long-L transmission gate
XMSNPP inp nsmall_neg smalln vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21u ps=21u $ long-L transmission gate
XMSNNN inn tm_small_neg smallp vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ long-L transmission gate
XMSNNP inn nsmall_neg smallp vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21u ps=21u $ long-L transmission gate

* control inverters, minimum logic devices
XIC0N ncap0 cap0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ logic inverter
XIC0P ncap0 cap0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ logic inverter
XIC1N ncap1 cap1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ logic inverter
XIC1P ncap1 cap1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ logic inverter
XIC2N ncap2 cap2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ logic inverter
XIC2P ncap2 cap2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ logic inverter
XIRN nreset tm_reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ logic inverter
XIRP nreset tm_reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ logic inverter
XISBPN nbig_pos tm_big_pos vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ logic inverter
XISBPP nbig_pos tm_big_pos vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ logic inverter
XISBNN nbig_neg tm_big_neg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ logic inverter
XISBNP nbig_neg tm_big_neg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ logic inverter
XISSPN nsmall_pos tm_small_pos vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ logic inverter
XISSPP nsmall_pos tm_small_pos vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ logic inverter
XISSNN nsmall_neg tm_small_neg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ logic inverter
XISSNP nsmall_neg tm_small_neg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ logic inverter
.ends nilsa_intrc
