* Nilsa full scale from the DAC currents and Rin

* supply and bias
Vdd vdd 0 {vdd}
Vbias vdd vdd_bias 0
Xbias vdd_bias 0 iamp idac_bias nilsa_bias
Vcore iamp amp 0
XMamp amp amp 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
Vidac idac_bias idac 0

* DAC on a common mode of vdd/2 from a kit resistor divider
Xdac vdd 0 idac vgp vgn bit bitb tm_open nilsa_dac
XRTOP vdd cm 0 rppd w=1u l=77u b=0
XRBOT cm 0 0 rppd w=1u l=77u b=0
Vsp cm vgp 0
Vsn cm vgn 0

* bit held high, trim mode off
Rbit vdd bit 1k
Rbitb bitb 0 1k
Rtm tm_open 0 1k

* copy of Rin with 0.25 V across it, centred on vdd/2
XRIN ra rb 0 rppd w=1u l=1946u b=0
Vra ra 0 {vdd/2 + 0.125}
Vrb rb 0 {vdd/2 - 0.125}

.control
set num_threads=1
echo "fullscale: operating point"
op

* refuse a dead bias or DAC
let sink = i(Vsp)
let source = -i(Vsn)
let idac = i(Vidac)
if sink < 2e-7
  echo "fullscale: the DAC sink is under 0.2 uA, no figure printed"
  quit 1
end
if source < 2e-7
  echo "fullscale: the DAC source is under 0.2 uA, no figure printed"
  quit 1
end

* full scale and its parts
let rin = -0.25 / i(Vra)
let fs_v = rin * (sink + source)
let sink_ua = sink * 1e6
let source_ua = source * 1e6
let idac_ua = idac * 1e6
let iamp_ua = i(Vcore) * 1e6
let rin_kohm = rin / 1e3
let bias_idd_ua = i(Vbias) * 1e6
let ctat_vgs_mv = v(xbias.g2) * 1e3
let ctat_vds_mv = v(xbias.d2) * 1e3
echo "fs_v = $&fs_v"
echo "sink_ua = $&sink_ua"
echo "source_ua = $&source_ua"
echo "rin_kohm = $&rin_kohm"
echo "idac_ua = $&idac_ua"
echo "iamp_ua = $&iamp_ua"
echo "bias_idd_ua = $&bias_idd_ua"
echo "ctat_vgs_mv = $&ctat_vgs_mv"
echo "ctat_vds_mv = $&ctat_vds_mv"
.endc

.end
