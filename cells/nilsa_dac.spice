* nilsa_dac complementary current DAC
.subckt nilsa_dac vdd vss idac vgp vgn bit bitb tm_open

* nmos reference, self-cascoded diode
XMNRT idac idac nrx vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ cascode half, wide enough to leave XMNRB 0.15 V
XMNRB nrx idac vss vss sg13_lv_nmos w=0.5u l=12u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ 1:24, gm/Id near 5 for low noise

* pmos reference at twice Idac
* Two units in each leg of the pmos reference let the pmos gate line slew at 1 uA after power-up.
XMNMT pgr idac nmx vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ copy of XMNRT
XMNMB nmx idac vss vss sg13_lv_nmos w=0.5u l=12u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ copy of XMNRB
XMNM2T pgr idac nm2x vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ second unit
XMNM2B nm2x idac vss vss sg13_lv_nmos w=0.5u l=12u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ second unit
XMPRT pgr pgr prx vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ cascode half
XMPRB prx pgr vdd vdd sg13_lv_pmos w=1u l=8u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 1:8, gm/Id near 5, fits 0.54 V of headroom at 1.08 V
XMPR2T pgr pgr pr2x vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ second unit
XMPR2B pr2x pgr vdd vdd sg13_lv_pmos w=1u l=8u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ second unit

* gate filter resistors
* Weak-inversion nmos resistors biased by replicas give 55 to 90 Mohm at every corner. A larger
* value would let the gate leakage of the output devices (0.1 to 0.3 nA at 105 C) shift the current.
XMRN idac nb ng vss sg13_lv_nmos w=0.5u l=32u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ 1:64 of the replica conductance
XMRNR nb nb idac vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ replica, source at the line it filters
XMRNI nb pgr vdd vdd sg13_lv_pmos w=0.15u l=60u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u $ about 15 nA replica bias
XMRP pgr pb pg vss sg13_lv_nmos w=0.5u l=32u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ nmos as well, since a pmos replica runs out of room at slow
XMRPR pb pb pgr vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ replica
XMRPI pb pgr vdd vdd sg13_lv_pmos w=0.15u l=60u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u $ about 15 nA replica bias

* gate filter capacitors
XCN ng vss cap_cmim w=63u l=63u $ 6 pF, pole 300 to 550 Hz with XMRN
XCP vdd pg cap_cmim w=63u l=63u $ 6 pF to vdd, so the source holds its Vsg

* fast start
* The timer outlasts a 100 us supply ramp, because an error left on a gate line at release decays
* only with the filter time constant of several hundred us.
XTNN idac fast ng vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ transmission gate across XMRN
XTNP idac fastb ng vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ transmission gate across XMRN
XTPN pgr fast pg vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ transmission gate across XMRP
XTPP pgr fastb pg vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ transmission gate across XMRP
XMTC timer pgr vdd vdd sg13_lv_pmos w=0.15u l=80u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u $ about 10 nA, trips 150 to 280 us after start-up
XCT timer vss cap_cmim w=45u l=45u $ 3 pF timer
XI1P fast timer vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ long L limits current while the timer crosses
XI1N fast timer vss vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ long L limits current while the timer crosses
XI2P fastb fast vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ minimum inverter
XI2N fastb fast vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ minimum inverter

* sink and source
XMNST ns ng nsx vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ copy of XMNRT
XMNSB nsx ng vss vss sg13_lv_nmos w=0.5u l=12u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ copy of XMNRB
XMPST ps pg psx vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ copy of XMPRT
XMPSB psx pg vdd vdd sg13_lv_pmos w=1u l=8u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ copy of XMPRB, half the reference current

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
* An on switch is in triode, with a Vds of 3 to 38 mV against a Vdsat of 0.11 to 0.38 V at the
* operating point at tt, slow and fast. It adds only its on-resistance, and the output resistance
* (30 to 330 Mohm) is that of the self-cascoded sink and source.
XSNP vgp enp ns vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ bit high: sink from vgp
XSNN vgn enn ns vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ bit low: sink from vgn
XSND vdd tm_open ns vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ trim mode: sink from vdd
XSPN vgn enpb ps vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ bit high: source into vgn
XSPP vgp ennb ps vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ bit low: source into vgp
XSPD vss tmb ps vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ trim mode: source into vss

* wire loads
* Every node carries at least 10 fF, and the steering nodes ns and ps, which join three switches and
* a cascode, carry 20 fF. With 1 to 3 fF the switch-gate edges stalled long transients with
* timestep-too-small errors.
Cw_idac idac vss 10f
Cw_nrx nrx vss 10f
Cw_nmx nmx vss 10f
Cw_nm2x nm2x vss 10f
Cw_pgr pgr vss 10f
Cw_prx prx vss 10f
Cw_pr2x pr2x vss 10f
Cw_nb nb vss 10f
Cw_pb pb vss 10f
Cw_ng ng vss 10f
Cw_pg pg vss 10f
Cw_fast fast vss 10f
Cw_fastb fastb vss 10f
Cw_timer timer vss 10f
Cw_ns ns vss 20f
Cw_nsx nsx vss 10f
Cw_ps ps vss 20f
Cw_psx psx vss 10f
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
