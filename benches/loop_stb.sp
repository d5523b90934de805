loop_stb integrator differential loop gain by Tian's method

* supplies and bias
VDD vdd 0 {vdd}
VCM cm 0 {vdd/2}
XBIAS vdd 0 iamp idac nilsa_bias

* input held at vdd/2 through the source impedance
RSP cm inp 1k
RSN cm inn 1k

* loop broken at the amplifier outputs: series sources for voltage injection, shunt sources for current injection
XAMP vdd 0 vgn vgp ao_n ao_p ao_n ao_p iamp nilsa_amp
VBP ao_p outp dc 0 ac 0.5
VBN ao_n outn dc 0 ac -0.5
IBP 0 ao_p dc 0 ac 0
IBN 0 ao_n dc 0 ac 0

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
* The servo's time constant is 1 kohm times 1 MF, so the gmin that ngspice steps in cannot open it.
* At 20 uA/V the servo leaves the outputs 23 to 29 mV apart, the difference it needs to cancel the DAC's
* current with the bit held high. With 1 mA/V gmin stepping failed at ss with fast passives.
EDIF dd 0 outp outn 1
RSV dd lf 1k
CSV lf 0 1meg
GSP vgp 0 lf 0 20u
GSN 0 vgn lf 0 20u
VBITB dbitb 0 0

* extra virtual-ground capacitance, off for the main run
* 0.5 pF is the drawn budget of the node. The amplifier's input adds about 0.13 pF to it, so the second run
* more than doubles the node's capacitance.
CVGP vgp 0 1f
CVGN vgn 0 1f

* operating point guess, DAC timer released and the loop at mid-supply
* At ss with fast passives the operating point otherwise fails, and the transient fallback stops with
* the timer still low and the outputs apart, since the servo's 1 MF does not charge in it.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vgp)={vdd/2} v(vgn)={vdd/2} v(xdac.timer)={vdd}

.control
set num_threads=1

* voltage injection
ac dec 20 1k 100meg
let vx = v(ao_p) - v(ao_n)
let vy = v(outp) - v(outn)
let tv = -vx/vy

* current injection
alter VBP acmag=0
alter VBN acmag=0
alter IBP acmag=0.5
alter IBN acmag=-0.5
ac dec 20 1k 100meg
let iy = i(VBP) - i(VBN)
let ix = iy - 1
let ti = -ix/iy

* Middlebrook's combination of the two ratios
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac crossover_hz when tdb=0
meas ac phase_at_crossover find tph when tdb=0
let pm = 180 + phase_at_crossover
let crossover_mhz = crossover_hz/1e6
echo "crossover_mhz = $&crossover_mhz"
echo "phase_margin_deg = $&pm"

* same loop with 0.5 pF more on each virtual ground
alter CVGP c=0.5p
alter CVGN c=0.5p
alter IBP acmag=0
alter IBN acmag=0
alter VBP acmag=0.5
alter VBN acmag=-0.5
ac dec 20 1k 100meg
let vx2 = v(ao_p) - v(ao_n)
let vy2 = v(outp) - v(outn)
let tv2 = -vx2/vy2
alter VBP acmag=0
alter VBN acmag=0
alter IBP acmag=0.5
alter IBN acmag=-0.5
ac dec 20 1k 100meg
let iy2 = i(VBP) - i(VBN)
let ti2 = -(iy2 - 1)/iy2
let t2 = (ac3.tv2*ti2 - 1)/(ac3.tv2 + ti2 + 2)
let tdb2 = db(t2)
let tph2 = 180/pi*cph(t2)
meas ac crossover2_hz when tdb2=0
meas ac phase_at_crossover2 find tph2 when tdb2=0
let pm2 = 180 + phase_at_crossover2
echo "phase_margin_cvg_doubled_deg = $&pm2"
.endc
.end
