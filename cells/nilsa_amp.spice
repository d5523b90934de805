* nilsa_amp integrator amplifier
.subckt nilsa_amp vdd vss inp inn outp outn senp senn iamp

* bias mirror, L = 4 um on every NMOS source to hold its output resistance
XMB0 iamp iamp vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 1 uA unit
XMT tail iamp vss vss sg13_lv_nmos w=24u l=4u ng=6 ad=6.96p as=6.96p pd=50u ps=50u $ 6 uA tail, six units; slew and gm for the DAC steps
XMPN pbias iamp vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 1 uA for the PMOS bias line
XMPB pbias pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ PMOS bias diode

* input pair with cascodes
XM1 d1n inp tail vss sg13_lv_nmos w=50u l=2u ng=10 ad=14.5p as=14.5p pd=110u ps=110u $ W*L = 100 um2 for offset, weak inversion for gm/Id
XM2 d1p inn tail vss sg13_lv_nmos w=50u l=2u ng=10 ad=14.5p as=14.5p pd=110u ps=110u $ matched to XM1
XM1C o1n vcas d1n vss sg13_lv_nmos w=20u l=1u ng=4 ad=5.8p as=5.8p pd=42u ps=42u $ cascode, the pair alone gives only 25 V/V
XM2C o1p vcas d1p vss sg13_lv_nmos w=20u l=1u ng=4 ad=5.8p as=5.8p pd=42u ps=42u $ matched to XM1C
* A longer XMD alone lifted vcas most at 105 C, where the cascodes have the least room, so the lift comes from XRD.
* The bias current rises with temperature and rhigh falls, so the drop across XRD stays nearly constant.
XMD vcas vcas vcas_drop vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ rides on the tail, with XRD keeps 0.15 to 0.24 V across the pair
XRD vcas_drop tail vss rhigh w=0.5u l=42u b=0 $ 135 kohm, two 21 um strips
XMDP vcas pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 0.5 uA into XMD

* first-stage loads, mirrors of the CMFB diode XM12
* The CMFB sets the load current, so its loop runs through both stages and the Miller capacitors,
* and the first stage has no common-mode resistors to load its output.
XM3 o1n cd1 vdd vdd sg13_lv_pmos w=4.5u l=1.5u ng=3 ad=1.31p as=1.31p pd=9.58u ps=9.58u $ 2.7 uA, three 1.5 um fingers to match XM12; L = 1.5 um for gain at the lower Vsd
XM4 o1p cd1 vdd vdd sg13_lv_pmos w=4.5u l=1.5u ng=3 ad=1.31p as=1.31p pd=9.58u ps=9.58u $ matched to XM3

* second stage
XM6 outp o1n vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=23.2p as=23.2p pd=162u ps=162u $ carries what XM8 sinks; W/L 80 for a low Vsg and Vdsat, which lifts o1n for the cascodes and lets the output swing
XM7 outn o1p vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=23.2p as=23.2p pd=162u ps=162u $ matched to XM6
XM8 outp iamp vss vss sg13_lv_nmos w=32u l=4u ng=8 ad=9.28p as=9.28p pd=66u ps=66u $ eight units, 9 uA, the whole second-stage current
XM9 outn iamp vss vss sg13_lv_nmos w=32u l=4u ng=8 ad=9.28p as=9.28p pd=66u ps=66u $ matched to XM8

* Miller compensation, Rc above 1/gm2 so the zero is a lead
XCCP o1n ccp cap_cmim w=36u l=36u $ 2 pF sets about 3 MHz of amplifier bandwidth
XCCN o1p ccn cap_cmim w=36u l=36u $ matched to XCCP
XRCP ccp outp vss rppd w=1u l=160u b=0 $ 41 kohm, well above 1/gm2, so the zero leads near the crossover
XRCN ccn outn vss rppd w=1u l=160u b=0 $ matched to XRCP

* common-mode sense and reference
* The sense resistors have their own pins, tied to the outputs one level up, so a testbench can open the CMFB loop.
XRSP senp cms vss rhigh w=0.5u l=620u b=0 $ 2 Mohm keeps the output load light
XRSN senn cms vss rhigh w=0.5u l=620u b=0 $ matched to XRSP
XRVT vdd vref vss rhigh w=0.5u l=1240u b=0 $ 4 Mohm divider, 0.15 uA
XRVB vref vss vss rhigh w=0.5u l=1240u b=0 $ matched to XRVT

* common-mode amplifier
XMCT ctail iamp vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=2.32p as=2.32p pd=17u ps=17u $ 2 uA tail
XM10 cd1 cms ctail vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=9u ps=9u $ sense side, one unit
XM11 cd2 vref ctail vss sg13_lv_nmos w=8u l=2u ng=2 ad=2.32p as=2.32p pd=17u ps=17u $ reference side, two units
XM11B cd1 vref ctail vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=9u ps=9u $ reference unit into XM12, halves the CMFB gain so the loop crosses near 1 MHz
XM12 cd1 cd1 vdd vdd sg13_lv_pmos w=1.67u l=1.5u ng=1 ad=0.484p as=0.484p pd=3.92u ps=3.92u $ 1 uA diode; XM3 then carries the pair's side current within a few mV of CM error
XM13 cd2 cd2 vdd vdd sg13_lv_pmos w=1.67u l=1.5u ng=1 ad=0.484p as=0.484p pd=3.92u ps=3.92u $ matched to XM12, equal drain voltages on both sides of the pair
.ends nilsa_amp
