amp_ac integrator amplifier open-loop gain with its real load

* supplies and bias
VDD vdd 0 {vdd}
VCM cm 0 {vdd/2}
XBIAS vdd 0 iamp idac nilsa_bias
XDIODE idac idac 0 0 sg13_lv_nmos w=2u l=4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* differential drive through the source impedance
VIP sp cm dc 0 ac 0.5
VIN sn cm dc 0 ac -0.5
RSP sp spr 1k
RSN sn snr 1k

* differential DC servo, pole near 0.2 nHz, so the loop is open at 1 Hz and the input common mode stays at vdd/2
* The servo's time constant is 1 kohm times 1 MF, so the gmin that ngspice steps in cannot open it.
EDIF dd 0 outp outn 1
RSV dd lf 1k
CSV lf 0 1meg
EIP ainp spr lf 0 -0.5
EIN ainn snr lf 0 0.5

* amplifier and its load: integrator network at code 010 to virtual grounds held at vdd/2, passive section, comparator
XAMP vdd 0 ainp ainn outp outn outp outn iamp nilsa_amp
XNET vdd 0 cm cm vgp vgn outn outp bp bn spp snn 0 vdd 0 0 0 0 0 0 nilsa_intrc
VVGP vgp cm 0
VVGN vgn cm 0
CBP bp 0 1p
CBN bn 0 1p
CSP spp 0 1p
CSN snn 0 1p
XPAS outp outn pasp pasn vgp vgn 0 vdd 0 nilsa_passive
XCMP vdd 0 0 pasp pasn q qb nilsa_comp

.control
set num_threads=1

* output common mode at the operating point
op
let out_cm = (v(outp) + v(outn))/2
let cm_error = 1000*(out_cm - v(vdd)/2)
echo "out_cm_v = $&out_cm"
echo "cm_error_mv = $&cm_error"

* open-loop gain
ac dec 20 0.1 100meg
let gain = vdb(outp, outn) - vdb(ainp, ainn)
meas ac dc_gain_db find gain at=1
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
