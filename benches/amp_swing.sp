amp_swing integrator amplifier incremental gain against output swing

* supplies and bias
VDD vdd 0 {vdd}
VCM cm 0 {vdd/2}
XBIAS vdd 0 iamp idac nilsa_bias

* input held at vdd/2 through the source impedance
RSP cm inp 1k
RSN cm inn 1k

* amplifier crossed into the integrator as in nilsa_int
XAMP vdd 0 vgn vgp outn outp outn outp iamp nilsa_amp

* integrator network at code 010, passive section, comparator, DAC with the bit static
XNET vdd 0 inp inn vgp vgn outp outn bp bn spp snn 0 vdd 0 0 0 0 0 0 nilsa_intrc
CBP bp 0 1p
CBN bn 0 1p
CSP spp 0 1p
CSN snn 0 1p
XPAS outp outn pasp pasn vgp vgn 0 vdd 0 nilsa_passive
XCMP vdd 0 0 pasp pasn q qb nilsa_comp
XDAC vdd 0 idac vgp vgn dbit dbitb 0 nilsa_dac
VBIT dbit 0 {vdd}
VBITB dbitb 0 0

* DC servo into the virtual grounds that holds the differential output at the swept target VSET
VSET outx outn 0
EDIF dd 0 outp outx 1
GSP vgp 0 dd 0 1m
GSN 0 vgn dd 0 1m

* comparator's idle state
* With the clock low the SR latch holds either state and the StrongARM tail floats on leakage.
* Without a guess for both the operating point failed at slow and at ss, 1.32 V, -40 C and fell
* back to an unbalanced transient one.
.nodeset v(q)={vdd} v(qb)=0 v(xcmp.tail)=0.2

.control
set num_threads=1

* sweep each sign outward from zero, to 0.45 V per side and one step beyond
dc VSET 0 0.904 2m
dc VSET 0 -0.904 -2m

* incremental gain along each sweep
foreach sweep dc1 dc2
  setplot $sweep
  let side = (v(outp) - v(outn))/2
  let gain_db = db(abs(deriv(v(outp) - v(outn))/deriv(v(vgp) - v(vgn))))
end

* gain at zero, the mean of the two one-sided ends
let gain_0_db = (dc1.gain_db[0] + dc2.gain_db[0])/2

* gain at 0.3 V and 0.4 V per side and the swing 6 dB down, each sign
* A failed measure keeps the value it had, so each is preset: the gains to -1 dB, the swing to the sweep's end.
* The swing is measured only where the gain falls 6 dB within the sweep, because a measure that finds
* no crossing is reported as a failed run.
setplot dc1
let g6line = gain_db*0 + dc2.gain_0_db - 6
let gain_300mv_pos_db = -1
let gain_400mv_pos_db = -1
let swing_6db_pos_v = side[length(side) - 1]
meas dc gain_300mv_pos_db find gain_db when side=0.3
meas dc gain_400mv_pos_db find gain_db when side=0.4
if vecmin(gain_db - g6line) < 0
  meas dc swing_6db_pos_v find side when gain_db=g6line cross=1
end
setplot dc2
let g6line = gain_db*0 + gain_0_db - 6
let gain_300mv_neg_db = -1
let gain_400mv_neg_db = -1
let swing_6db_neg_v = side[length(side) - 1]
meas dc gain_300mv_neg_db find gain_db when side=-0.3
meas dc gain_400mv_neg_db find gain_db when side=-0.4
if vecmin(gain_db - g6line) < 0
  meas dc swing_6db_neg_v find side when gain_db=g6line cross=1
end

* worse sign of each
let gain_300mv_db = dc1.gain_300mv_pos_db
if gain_300mv_neg_db < gain_300mv_db
  let gain_300mv_db = gain_300mv_neg_db
end
let gain_400mv_db = dc1.gain_400mv_pos_db
if gain_400mv_neg_db < gain_400mv_db
  let gain_400mv_db = gain_400mv_neg_db
end
let swing_6db_v = dc1.swing_6db_pos_v
if abs(swing_6db_neg_v) < swing_6db_v
  let swing_6db_v = abs(swing_6db_neg_v)
end
if swing_6db_v > 0.45
  echo "note: the gain stays within 6 dB of its value at zero up to the end of the sweep"
end
echo "gain_0_db = $&gain_0_db"
echo "gain_300mv_db = $&gain_300mv_db"
echo "gain_400mv_db = $&gain_400mv_db"
echo "swing_6db_v = $&swing_6db_v"
.endc
.end
