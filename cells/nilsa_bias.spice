* nilsa_bias reference currents
.subckt nilsa_bias vdd vss iamp idac

* beta multiplier core
XMN1 n1 n1 vss vss sg13_lv_nmos w=8u l=8u ng=2 ad=2.32p as=2.32p pd=17.2u ps=17.2u $ unit, 64 um2 against flicker, deep in weak inversion
XMN2 p1 n1 nr vss sg13_lv_nmos w=64u l=8u ng=16 ad=18.56p as=18.56p pd=129.2u ps=129.2u $ K = 8 units
XR1 nr vss vss rppd w=1u l=350u b=0 $ 91 kohm sets 1 uA from n*Vt*ln(8), same width as Rin
XMP1 n1 p1 vdd vdd sg13_lv_pmos w=6u l=8u ng=6 ad=1.74p as=1.74p pd=13.2u ps=13.2u $ six 1 um fingers, long L against supply change; 48 um2, since its flicker reaches Idac below the DAC filter's pole
XMP2 p1 p1 vdd vdd sg13_lv_pmos w=6u l=8u ng=6 ad=1.74p as=1.74p pd=13.2u ps=13.2u $ matched to XMP1

* start-up
* XMSP is a weak pull-up that XMSN overpowers once the core runs, so XMSK only kicks a dead core.
XMSP st vss vdd vdd sg13_lv_pmos w=0.15u l=60u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u $ about 0.1 uA, the only start-up current left running
XMSN st n1 vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ twice the W/L of XMN1, sinks 2 uA against XMSP
XMSK p1 st n1 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ pulls p1 down and feeds n1 until st falls

* ctat branch, Vgs of XMC forced across XR2 by the follower XMF
XMPB d2 p1 vdd vdd sg13_lv_pmos w=2u l=8u ng=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ two fingers, 0.32 uA PTAT bias for XMC
XMC d2 g2 vss vss sg13_lv_nmos w=12u l=2u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u $ deep weak inversion for a steep Vgs TC
XMF pc d2 g2 vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ follower, carries the whole XR2 current
XR2 g2 vss vss rppd w=1u l=2900u b=0 $ 755 kohm, trimmed for zero TC of the DAC current at 27 C
XCC d2 vss cap_cmim w=18u l=18u $ 0.5 pF, dominant pole of the follower loop
XMPD pc pc vdd vdd sg13_lv_pmos w=4u l=4u ng=4 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ four fingers at 0.2 uA

* output mirrors
XMPA iamp p1 vdd vdd sg13_lv_pmos w=6u l=8u ng=6 ad=1.74p as=1.74p pd=13.2u ps=13.2u $ 1:1 with the core, 1 uA PTAT to the amplifier
XMPI1 idac p1 vdd vdd sg13_lv_pmos w=2u l=8u ng=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 1:3 with the core, PTAT part of Idac
XMPI2 idac pc vdd vdd sg13_lv_pmos w=4u l=4u ng=4 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 1:1 with XMPD, CTAT part of Idac

* wire loads
Cw_n1 n1 vss 5f
Cw_p1 p1 vss 5f
Cw_nr nr vss 5f
Cw_st st vss 5f
Cw_d2 d2 vss 5f
Cw_g2 g2 vss 5f
Cw_pc pc vss 5f
Cw_iamp iamp vss 10f
Cw_idac idac vss 10f
.ends
