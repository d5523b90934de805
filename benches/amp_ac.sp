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

* replicas of the input pair and its cascodes, held at the amplifier's own node voltages
* The extracted amplifier renumbers its devices, so Vdsat is read from these copies, which
* see the same terminal voltages through unit-gain sources and draw nothing from the circuit.
EP1D p1d 0 xamp.d1n 0 1
EP1G p1g 0 ainp 0 1
EP2D p2d 0 xamp.d1p 0 1
EP2G p2g 0 ainn 0 1
EPS ps 0 xamp.tail 0 1
XRP1 p1d p1g ps 0 sg13_lv_nmos w=50u l=2u ng=10 ad=14.5p as=14.5p pd=110u ps=110u
XRP2 p2d p2g ps 0 sg13_lv_nmos w=50u l=2u ng=10 ad=14.5p as=14.5p pd=110u ps=110u
EC1D c1d 0 xamp.o1n 0 1
EC2D c2d 0 xamp.o1p 0 1
ECG cg 0 xamp.vcas 0 1
XRC1 c1d cg p1d 0 sg13_lv_nmos w=20u l=1u ng=4 ad=5.8p as=5.8p pd=42u ps=42u
XRC2 c2d cg p2d 0 sg13_lv_nmos w=20u l=1u ng=4 ad=5.8p as=5.8p pd=42u ps=42u

.control
set num_threads=1

* output common mode at the operating point
op
let out_cm = (v(outp) + v(outn))/2
let cm_error = 1000*(out_cm - v(vdd)/2)
echo "out_cm_v = $&out_cm"
echo "cm_error_mv = $&cm_error"

* drain-source voltage above Vdsat of the pair and of its cascodes, the lower side of each
let pair_1 = @n.xrp1.nsg13_lv_nmos[vds] - @n.xrp1.nsg13_lv_nmos[vdss]
let pair_2 = @n.xrp2.nsg13_lv_nmos[vds] - @n.xrp2.nsg13_lv_nmos[vdss]
let cascode_1 = @n.xrc1.nsg13_lv_nmos[vds] - @n.xrc1.nsg13_lv_nmos[vdss]
let cascode_2 = @n.xrc2.nsg13_lv_nmos[vds] - @n.xrc2.nsg13_lv_nmos[vdss]
let pair_headroom_mv = 1000*pair_1
if pair_2 < pair_1
  let pair_headroom_mv = 1000*pair_2
end
let cascode_headroom_mv = 1000*cascode_1
if cascode_2 < cascode_1
  let cascode_headroom_mv = 1000*cascode_2
end
echo "pair_headroom_mv = $&pair_headroom_mv"
echo "cascode_headroom_mv = $&cascode_headroom_mv"

* open-loop gain
ac dec 20 0.1 100meg
let gain = vdb(outp, outn) - vdb(ainp, ainn)
meas ac dc_gain_db find gain at=1
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
