passive_ac passive section pole and zero with its comparator load, and comparator input noise

* supply
VDD vdd 0 {vdd}
VCM cm 0 {vdd/2}

* passive section driven differentially from ideal integrator outputs, comparator precharging
* The resonator pair ends on virtual grounds held at vdd/2.
VIP ip cm dc 0 ac 0.5
VIN in cm dc 0 ac -0.5
XPAS ip in pasp pasn cm cm 0 vdd 0 nilsa_passive
XCMP vdd 0 0 pasp pasn q qb nilsa_comp

* comparator alone at the start of its evaluation: clock high, integration nodes held 0.2 V under vdd
* Until dp and dn fall by a threshold the latch pairs are off and only the input pair integrates, so the
* noise current of the pair into dp and dn is the comparator's input noise.
VNP np cm dc 0 ac 1
XNZ vdd 0 vdd np cm nq nqb nilsa_comp
VDP xnz.dp hp {vdd-0.2}
VDN xnz.dn hn {vdd-0.2}
VHP hp 0 0
VHN hn 0 0
HOUT nout 0 VHP 1e6
HOUT2 nout nout2 VHN 1e6
RNOUT nout2 0 1g
* comparator clocked once with balanced inputs, for its integration time
VCK ck 0 PWL(0 0 100n 0 105n {vdd} 600n {vdd} 605n 0)
XTI vdd 0 ck cm cm tq tqb nilsa_comp

.control
set num_threads=1

* pole and zero from the two points where the phase passes -45 degrees
* For k(1 + s/wz)/(1 + s/wp) those points m1 and m2 satisfy fp fz = m1 m2 and
* fz - fp = m1 + m2, so neither is the pole or the zero itself.
ac dec 50 1 100meg
let h = v(pasp, pasn)
let ph = 180/pi*cph(h)
meas ac m1_hz when ph=-45 fall=1
meas ac m2_hz when ph=-45 rise=1
let gain_low = mag(h[0])
let spread = m1_hz + m2_hz
let pole_hz = (sqrt(spread^2 + 4*m1_hz*m2_hz) - spread)/2
let zero_hz = pole_hz + spread
let pole_khz = pole_hz/1e3
let zero_khz = zero_hz/1e3
echo "pole_khz = $&pole_khz"
echo "zero_khz = $&zero_khz"
echo "passive_gain = $&gain_low"

* integration time: buffered clock edge to the integration nodes 0.4 V under vdd, where the latch NMOS turn on
tran 0.05n 400n
meas tran t_clock when v(xti.clki)={vdd/2} rise=1
meas tran t_integrated when v(xti.dp)={vdd-0.4} fall=1
let integration_ns = (t_integrated - t_clock)*1e9
echo "integration_ns = $&integration_ns"

* input-referred noise in the integrator's noise bandwidth 1/(2 t_int)
let noise_stop = 1/(2*(t_integrated - t_clock))
noise v(nout2) vnp dec 50 1k $&noise_stop
setplot noise2
let comp_noise_mv = 1000*inoise_total
echo "comp_noise_mv = $&comp_noise_mv"
.endc
.end
