* Nilsa DAC differential output current noise

* The in-band figures are estimates from .noise at a static bit, referred to the input
* through the corner's own Rin. White noise steered by the bitstream keeps its density,
* so nothing is added for folding; the spectrum goes to dac_spectrum.txt for the model.

* supply and bias
Vdd vdd 0 {vdd}
Xbias vdd 0 iamp idac nilsa_bias
XMamp iamp iamp 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* DAC with its virtual grounds at vdd/2
Xdac vdd 0 idac vgp vgn bit bitb tm_open nilsa_dac
Vcm cm 0 {vdd/2}
Vsp cm vgp 0
Vsn cm vgn 0

* static bit from the latch
Rbit vdd bit 1k
Rbitb bitb 0 1k
Rtm tm_open 0 1k

* differential current as a voltage, 1 V per A
Hdiff diff 0 poly(2) Vsp Vsn 0 1 -1
Rdiff diff 0 1k

* input resistor at its drawn size, for the referral
XRIN rin 0 0 rppd w=1u l=1946u b=0
Vrin rin 0 1

* noise input, needed by .noise only
Vin in 0 0 ac 1
Rsrc in 0 1k

.control
set num_threads=1
echo "dac_noise: operating point"
op
let idac_ua = i(Vsp) * 1e6
let src_ua = -i(Vsn) * 1e6
echo "dac_noise: sink $&idac_ua uA from vgp, source $&src_ua uA into vgn"
if idac_ua < 0.2
  echo "dac_noise: the DAC sink current is dead, no figure printed"
  quit 1
end
if src_ua < 0.2
  echo "dac_noise: the DAC source current is dead, no figure printed"
  quit 1
end
set idac_value = "$&idac_ua"
set source_value = "$&src_ua"

let rin = -1 / i(Vrin)
set rin_value = "$&rin"

* integrate from 1 kHz and from 46.875 Hz, bin 3 of 65536 clocks, the lowest that the SNDR counts
echo "dac_noise: noise 1 kHz to 8 kHz"
noise v(diff) Vin dec 50 1k 8k 1
let band = onoise_total^2
set band_value = "$&band"
echo "dac_noise: noise 46.875 Hz to 8 kHz"
noise v(diff) Vin dec 50 46.875 8k 1
let low = onoise_total^2
set low_value = "$&low"

* write the spectrum from 1 Hz to fs/2 for the model's fit
echo "dac_noise: spectrum 1 Hz to 1 MHz"
noise v(diff) Vin dec 20 1 1meg 1
setplot noise5
set wr_singlescale
set wr_vecnames
wrdata dac_spectrum.txt onoise_spectrum
let band = $band_value
let low = $low_value
let rin = $rin_value
let band_uv = rin * sqrt(band) * 1e6
let low_uv = rin * sqrt(low) * 1e6
echo "dac_noise: 1 to 8 kHz $&band_uv uV, 46.875 Hz to 8 kHz $&low_uv uV, through Rin = $&rin ohm"
echo "dac_band_uv = $&band_uv"
echo "dac_low_uv = $&low_uv"
let rin_kohm = rin / 1e3
echo "rin_kohm = $&rin_kohm"
echo "idac_ua = $idac_value"
echo "idac_source_ua = $source_value"
.endc

.end
