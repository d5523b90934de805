cmfb_stb integrator amplifier common-mode loop gain by Tian's method

* supplies and bias
VDD vdd 0 {vdd}
VCM cm 0 {vdd/2}
XBIAS vdd 0 iamp idac nilsa_bias

* input held at vdd/2 through the source impedance
RSP cm inp 1k
RSN cm inn 1k

* loop broken between the amplifier outputs and its common-mode sense pins, both sides in phase
* The outputs drive the real load directly, and the sources sit in the sense lines only.
XAMP vdd 0 vgn vgp outn outp ao_n ao_p iamp nilsa_amp
VBP outp ao_p dc 0 ac 0.5
VBN outn ao_n dc 0 ac 0.5
IBP 0 outp dc 0 ac 0
IBN 0 outn dc 0 ac 0

* integrator network at code 010, passive section, comparator, DAC with the loop running (bit static)
XNET vdd 0 inp inn vgp vgn outp outn bp bn spp snn 0 vdd 0 0 0 0 0 0 nilsa_intrc
CBP bp 0 1p
CBN bn 0 1p
CSP spp 0 1p
CSN snn 0 1p
XPAS outp outn pasp pasn vgp vgn 0 vdd 0 nilsa_passive
XCMP vdd 0 0 pasp pasn q qb nilsa_comp
XDAC vdd 0 idac vgp vgn dbit dbitb 0 nilsa_dac
VBIT dbit 0 {vdd}
* differential DC servo into the virtual grounds for the operating point only, since the C array blocks DC
* The servo's time constant is 1 kohm times 1 MF. With 1 Gohm, the gmin that ngspice steps in at node lf
* opened the servo, and at slow the operating point fell back to a transient one with the DAC's PMOS reference off.
EDIF dd 0 outp outn 1
RSV dd lf 1k
CSV lf 0 1meg
GSP vgp 0 lf 0 1m
GSN 0 vgn lf 0 1m
VBITB dbitb 0 0

* operating point guess, DAC timer released and the loop at mid-supply
* At ss with fast passives the operating point otherwise fails, and the transient fallback stops with
* the timer still low and the outputs apart, since the servo's 1 MF does not charge in it.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vgp)={vdd/2} v(vgn)={vdd/2} v(xdac.timer)={vdd}

.control
set num_threads=1

* output common mode at the operating point
op
let out_cm = (v(outp) + v(outn))/2
let cm_error = 1000*(out_cm - v(vdd)/2)
echo "out_cm_v = $&out_cm"
echo "cm_error_mv = $&cm_error"

* voltage injection
ac dec 20 1k 100meg
let vx = v(outp) + v(outn)
let vy = v(ao_p) + v(ao_n)
let tv = -vx/vy

* current injection
alter VBP acmag=0
alter VBN acmag=0
alter IBP acmag=0.5
alter IBN acmag=0.5
ac dec 20 1k 100meg
let iy = i(VBP) + i(VBN)
let ix = iy - 1
let ti = -ix/iy

* Middlebrook's combination of the two ratios
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
* Take the phase modulo 360 degrees. With the loop open, the tail's output conductance and the C array
* feed the output common mode back to the first stage in phase, so at fast the phase rises through
* 180 degrees near 15 kHz, where the loop gain is still above 50 dB.
let tph = 180/pi*ph(t)
meas ac crossover_hz when tdb=0
meas ac phase_at_crossover find tph when tdb=0
let pm = 180 + phase_at_crossover
let crossover_mhz = crossover_hz/1e6
echo "crossover_mhz = $&crossover_mhz"
echo "phase_margin_deg = $&pm"
.endc
.end
