* nilsa_bias reference currents
.subckt nilsa_bias vdd vss iamp idac

* beta multiplier core
* XMN1 drains into n1c, and XMN3 shifts n1c down onto the gates, so XMN1 keeps 0.26 V or more of Vds
* where its Vgs falls to 0.09 V (ff, 105 C). As a plain diode it lost current there and bent the core
* current up at the hot end. The cascode XMNK holds the Vds of XMN2, which moved the core current by
* 2.4% per 0.12 V of supply while XMN2 drained straight into p1. Figures here are from the operating
* points of benches/fullscale.sp (schematic).
XMN1 n1c n1 vss vss sg13_lv_nmos w=16u l=4u ng=2 ad=4.64p as=4.64p pd=33.2u ps=33.2u $ unit, 64 um2 against flicker, W/L 4 for weak inversion
XMN2 x2 n1 nr vss sg13_lv_nmos w=128u l=4u ng=16 ad=37.12p as=37.12p pd=257.2u ps=257.2u $ K = 8 units
XR1 nr vss vss rppd w=1u l=238u b=0 $ 61 kohm sets 0.94 uA, same width as Rin
XMP1 n1c p1 vdd vdd sg13_lv_pmos w=6u l=8u ng=6 ad=1.74p as=1.74p pd=13.2u ps=13.2u $ six 1 um fingers, long L against supply change; 48 um2, since its flicker reaches Idac below the DAC filter's pole
XMP2 p1 p1 vdd vdd sg13_lv_pmos w=6u l=8u ng=6 ad=1.74p as=1.74p pd=13.2u ps=13.2u $ matched to XMP1
XMN3 n1c n1c n1 vss sg13_lv_nmos w=1u l=8u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ level shift of 0.17 to 0.3 V
XMN4 n1 n1 vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 1:8 with XMN1, carries the current of XMN3
XMNK p1 n1c x2 vss sg13_lv_nmos w=48u l=1u ng=8 ad=13.92p as=13.92p pd=97.2u ps=97.2u $ cascode, wide so that XMN2 keeps 0.14 V or more of Vds

* start-up
* XMSP is a weak pull-up that XMSN overpowers once the core runs, so XMSK only kicks a dead core.
* The kick goes into n1c, because a kick into n1 alone holds n1c low and the cascode off.
XMSP st vss vdd vdd sg13_lv_pmos w=0.15u l=60u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u $ about 0.1 uA, the only start-up current left running
XMSN st n1 vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ half the W/L of XMN1, still several times the current of XMSP
XMSK p1 st n1c vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ pulls p1 down and feeds n1c until st falls

* ctat branch, Vgs of XMC forced across XR2 by the follower XMF
XMPB d2 p1 vdd vdd sg13_lv_pmos w=2u l=8u ng=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ two fingers, 0.31 uA PTAT bias for XMC
XMC d2 g2 vss vss sg13_lv_nmos w=12u l=2u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u $ deep weak inversion for a steep Vgs TC
XMF pc d2 g2 vss sg13_lv_nmos w=0.3u l=16u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ follower, carries the whole XR2 current; W/L 1/53 lifts d2 so that XMC stays saturated at ff and 105 C
XR2 g2 vss vss rppd w=1u l=2700u b=0 $ 694 kohm, sized for the flattest full scale (Rin times Idac) from -40 to 105 C
XCC d2 vss cap_cmim w=18u l=18u $ 0.5 pF, dominant pole of the follower loop
XMPD pc pc vdd vdd sg13_lv_pmos w=8u l=8u ng=8 ad=2.32p as=2.32p pd=17.2u ps=17.2u $ eight 1 um fingers, 64 um2 against flicker

* output mirrors
XMPA iamp p1 vdd vdd sg13_lv_pmos w=6u l=8u ng=6 ad=1.74p as=1.74p pd=13.2u ps=13.2u $ 1:1 with the core, 1 uA PTAT to the amplifier
XMPI1 idac p1 vdd vdd sg13_lv_pmos w=2u l=8u ng=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 1:3 with the core, PTAT part of Idac
XMPI2 idac pc vdd vdd sg13_lv_pmos w=8u l=8u ng=8 ad=2.32p as=2.32p pd=17.2u ps=17.2u $ 1:1 with XMPD, CTAT part of Idac

* wire loads
Cw_n1 n1 vss 5f
Cw_n1c n1c vss 5f
Cw_x2 x2 vss 5f
Cw_p1 p1 vss 5f
Cw_nr nr vss 5f
Cw_st st vss 5f
Cw_d2 d2 vss 5f
Cw_g2 g2 vss 5f
Cw_pc pc vss 5f
Cw_iamp iamp vss 10f
Cw_idac idac vss 10f
.ends
