* Nilsa DAC differential output current noise

* The in-band figure is an estimate from .noise at a static bit. ngspice has no periodic noise
* analysis, so noise above 8 kHz that the bitstream folds into the band is taken as 8/512 of its
* integral from 8 kHz to 2 MHz. dac_noise_uv integrates the band from 1 kHz, dac_noise_lf_uv from
* 10 Hz, and both add the same folded part.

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

* integrate the band, the band down to 10 Hz, and the region above it
* A bridge sensor's signal reaches DC, so the second figure also counts the flicker below 1 kHz.
echo "dac_noise: noise 1 kHz to 8 kHz"
noise v(diff) Vin dec 50 1k 8k 1
let band = onoise_total^2
set band_value = "$&band"
echo "dac_noise: noise 10 Hz to 8 kHz"
noise v(diff) Vin dec 50 10 8k 1
let low = onoise_total^2
set low_value = "$&low"
echo "dac_noise: noise 8 kHz to 2 MHz"
noise v(diff) Vin dec 50 8k 2meg 1
let above = onoise_total^2
let band = $band_value
let low = $low_value

* input-referred through Rin = 500 kohm
let band_uv = 500e3 * sqrt(band) * 1e6
let folded_uv = 500e3 * sqrt(above * 8e3 / 512e3) * 1e6
let dac_noise_uv = 500e3 * sqrt(band + above * 8e3 / 512e3) * 1e6
let low_uv = 500e3 * sqrt(low) * 1e6
let dac_noise_lf_uv = 500e3 * sqrt(low + above * 8e3 / 512e3) * 1e6
echo "dac_noise: in band $&band_uv uV, 10 Hz to 8 kHz $&low_uv uV, folded $&folded_uv uV"
echo "dac_band_uv = $&band_uv"
echo "dac_low_uv = $&low_uv"
echo "dac_folded_uv = $&folded_uv"
echo "dac_noise_uv = $&dac_noise_uv"
echo "dac_noise_lf_uv = $&dac_noise_lf_uv"
echo "idac_ua = $idac_value"
echo "idac_source_ua = $source_value"
.endc

.end
