* nilsa_dac complementary current DAC
.subckt nilsa_dac vdd vss idac vgp vgn bit bitb tm_open

* plain reference mirrors
* The degenerated references are fed through plain mirrors, because a degenerated nmos copy needs
* 0.5 V at pgr and the degenerated pmos diode leaves only 0.16 to 0.52 V there. At 0.16 V (slow)
* XMNC1 and XMNC2 give about 6% less than XMND, so the source runs 7% below the sink at slow.
XMND idac idac vss vss sg13_lv_nmos w=2u l=16u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ plain diode for the bias current, long L for low gm/Id
XMNC1 pgr idac vss vss sg13_lv_nmos w=2u l=16u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ copy into the pmos reference
XMNC2 pgr idac vss vss sg13_lv_nmos w=2u l=16u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ second unit, lets the pmos gate line slew at 1 uA
XMNC3 pgm idac vss vss sg13_lv_nmos w=2u l=16u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ copy into the plain pmos diode
XMPM pgm pgm vdd vdd sg13_lv_pmos w=4u l=16u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ plain pmos diode, also biases the filter replicas and the timer
XMPC1 nref pgm vdd vdd sg13_lv_pmos w=4u l=16u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ copy into the nmos reference
XMPC2 nref pgm vdd vdd sg13_lv_pmos w=4u l=16u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ second unit, lets the nmos gate line slew at 1 uA

* degenerated references
XMNR1 nref nref nr1 vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ copy of XMNS
XRNR1 nr1 vss vss rppd w=0.5u l=1580u b=0 $ copy of XRNS
XMNR2 nref nref nr2 vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ copy of XMNS
XRNR2 nr2 vss vss rppd w=0.5u l=1580u b=0 $ copy of XRNS
XMPR1 pgr pgr pr1 vdd sg13_lv_pmos w=8u l=4u ng=1 ad=2.32p as=2.32p pd=16.6u ps=16.6u $ copy of XMPS
XRPR1 vdd pr1 vss rppd w=0.5u l=1580u b=0 $ copy of XRPS
XMPR2 pgr pgr pr2 vdd sg13_lv_pmos w=8u l=4u ng=1 ad=2.32p as=2.32p pd=16.6u ps=16.6u $ copy of XMPS
XRPR2 vdd pr2 vss rppd w=0.5u l=1580u b=0 $ copy of XRPS

* gate filter resistors
* Weak-inversion nmos resistors biased by replicas give 165 to 380 Mohm at every corner. A larger value
* would let gate and junction leakage on ng and pg shift the current, which at fast already moves pg
* 10 mV from pgr and the source current by 2%.
XMRN nref nb ng vss sg13_lv_nmos w=0.5u l=32u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ 1:64 of the replica conductance
XMRNR nb nb nref vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ replica, source at the line it filters
XMRNI nb pgm vdd vdd sg13_lv_pmos w=0.15u l=120u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u $ about 3 nA replica bias
XMRP pgr pb pg vss sg13_lv_nmos w=0.5u l=32u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ nmos as well, since a pmos replica runs out of room at slow
XMRPR pb pb pgr vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ replica
XMRPI pb pgm vdd vdd sg13_lv_pmos w=0.15u l=120u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u $ about 3 nA replica bias

* gate filter capacitors
XCN ng vss cap_cmim w=77u l=77u $ 9 pF, pole 45 to 110 Hz with XMRN
XCP vdd pg cap_cmim w=77u l=77u $ 9 pF to vdd, so the source holds its Vsg

* fast start
* The path stays on while the supply rises and is released 1.0 to 3.7 ms after it stops, for
* ramps from 1 us to 20 ms (schematic, startup and longer ramps). XCS draws C*dVdd/dt through XMSD, XMSM returns 64 times that, and
* XMSO holds the timer low while this exceeds XMTC's current. XMTC copies pgm, so the timer charges
* only once the bias runs and the supply has stopped. A timer counted from the first volts released
* during slow ramps and left the lines at their low-supply values, which XMRN and XMRP bring back
* only over 10 to 30 ms. Once fast falls, XMSL and XMSR cut the hold, so supply steps and ripple
* never engage the path again.
XTNN nref fast ng vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ transmission gate across XMRN, small junctions against leakage into ng
XTNP nref fastb ng vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ transmission gate across XMRN
XTPN pgr fast pg vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ transmission gate across XMRP
XTPP pgr fastb pg vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ transmission gate across XMRP
XMTC timer pgm vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u $ 1:64 of XMPM in W/L, about 8 nA once the bias runs
XCT timer vss cap_cmim w=45u l=45u $ 3 pF timer
XCS slope vss cap_cmim w=63u l=63u $ 6 pF, draws 0.65 nA on a 10 ms ramp to 1.08 V
XMSD slope slope vdd vdd sg13_lv_pmos w=0.15u l=8u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u $ diode for the slope current
XMSM sense slope vdd vdd sg13_lv_pmos w=9.6u l=8u ng=64 ad=2.78p as=2.78p pd=19.8u ps=19.8u $ 64 fingers of XMSD, at least 3 times XMTC's current on a 10 ms ramp
XMSN sense sense vss vss sg13_lv_nmos w=0.5u l=32u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ long, leaks under 1 nA at ff and 105 C, where a 0.15 um wide pair leaked 1.7 nA each
XMSO timer sense hold vss sg13_lv_nmos w=0.5u l=32u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ holds the timer low while the supply rises
XMSR slope fast vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u $ ties the slope node to vdd once released, which also lets the operating point converge at ss, 1.08 V, 105 C
XMSL hold fast vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ opens once fast falls, so the path stays released
XI1P fast timer vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ long L limits current while the timer crosses
XI1N fast timer vss vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ long L limits current while the timer crosses
XI2P fastb fast vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ minimum inverter
XI2N fastb fast vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ minimum inverter

* sink and source
* Each output device sits on an rppd resistor that drops 0.39 to 0.44 V at Idac. Its 4kT/R sets the
* floor of the DAC noise, and its gm*R of about 9 suppresses the flicker and channel noise of the
* transistor and the gate-line noise. A larger R takes the transistors out of saturation at slow,
* where the sink keeps 28 mV and the source 17 mV above Vdsat. With bcs passives at slow the source
* is already at Vdsat, and at ss, 1.08 V, 105 C both are 34 to 38 mV under it (schematic, operating
* point with vgp and vgn at vdd/2).
XMNS ns ng nss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ weak inversion, Vdsat near 0.1 V, 16 um2 against flicker
XRNS nss vss vss rppd w=0.5u l=1580u b=0 $ 0.81 Mohm, largest R that fits at slow
XMPS ps pg pss vdd sg13_lv_pmos w=8u l=4u ng=1 ad=2.32p as=2.32p pd=16.6u ps=16.6u $ weak inversion, longer L raised its channel noise more than it lowered the resistor's
XRPS vdd pss vss rppd w=0.5u l=1580u b=0 $ matched to XRNS

* steering logic
XL1P tmb tm_open vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ minimum inverter
XL1N tmb tm_open vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ minimum inverter
XL2PA enpb bit vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ nand of bit and not tm_open
XL2PB enpb tmb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ nand
XL2NA enpb bit l2x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ stacked, twice the width
XL2NB l2x tmb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ stacked, twice the width
XL3P enp enpb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ minimum inverter
XL3N enp enpb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ minimum inverter
XL4PA ennb bitb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ nand of bitb and not tm_open
XL4PB ennb tmb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ nand
XL4NA ennb bitb l4x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ stacked, twice the width
XL4NB l4x tmb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ stacked, twice the width
XL5P enn ennb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ minimum inverter
XL5N enn ennb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ minimum inverter

* steering switches
* An on switch is in triode. The nmos drops 3 to 4 mV against a Vdsat of 0.15 to 0.38 V, the pmos
* 12, 17 and 37 mV at fast, tt and slow against 0.30, 0.19 and 0.11 V. It adds only its
* on-resistance, and the output resistance is that of the degenerated sink and source: 24 to 34
* Mohm sink and 99 to 137 Mohm source at tt, slow and fast. Where they leave saturation it falls
* to 9.6 and 15 Mohm at ss, 1.08 V, 105 C (wcs passives) and 14 and 25 Mohm at ff, 1.08 V, 105 C
* (bcs passives). These are schematic operating points with vgp and vgn at vdd/2, and the output
* resistance is taken from a common move of both by 20 mV.
XSNP vgp enp ns vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ bit high: sink from vgp
XSNN vgn enn ns vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ bit low: sink from vgn
XSND vdd tm_open ns vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ trim mode: sink from vdd
XSPN vgn enpb ps vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ bit high: source into vgn; as narrow as the sink switches, since 4 um switches cost 4 to 8 dB at fast
XSPP vgp ennb ps vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ bit low: source into vgp
XSPD vss tmb ps vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ trim mode: source into vss

* wire loads
* Every node carries at least 10 fF, and the steering nodes ns and ps, which join three switches and
* a cascode, carry 20 fF. With 1 to 3 fF the switch-gate edges stalled long transients with
* timestep-too-small errors.
Cw_idac idac vss 10f
Cw_pgm pgm vss 10f
Cw_nref nref vss 10f
Cw_nr1 nr1 vss 10f
Cw_nr2 nr2 vss 10f
Cw_pgr pgr vss 10f
Cw_pr1 pr1 vss 10f
Cw_pr2 pr2 vss 10f
Cw_nb nb vss 10f
Cw_pb pb vss 10f
Cw_ng ng vss 10f
Cw_pg pg vss 10f
Cw_fast fast vss 10f
Cw_fastb fastb vss 10f
Cw_timer timer vss 10f
Cw_slope slope vss 10f
Cw_sense sense vss 10f
Cw_hold hold vss 10f
Cw_ns ns vss 20f
Cw_nss nss vss 10f
Cw_ps ps vss 20f
Cw_pss pss vss 10f
Cw_tmb tmb vss 10f
Cw_enpb enpb vss 10f
Cw_enp enp vss 10f
Cw_l2x l2x vss 10f
Cw_ennb ennb vss 10f
Cw_enn enn vss 10f
Cw_l4x l4x vss 10f
Cw_vgp vgp vss 10f
Cw_vgn vgn vss 10f
Cw_bit bit vss 10f
Cw_bitb bitb vss 10f
Cw_tm_open tm_open vss 10f
.ends
