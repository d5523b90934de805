comparator resolve time at 1 mV overdrive through the passive section

* sequence
* Two cases run in turn, +1 mV after -50 mV and -1 mV after +50 mV. The clock is held low while
* each input settles through the passive section (tau near 160 us at slow), so the decision before
* each judged one is the circuit's own, on the second of two clocks at the opposite 50 mV.
.param tper=976.5625n thigh=483.28n tedge=5n tramp=10n tsettle=2m
.param tprior1=0.5u tstep1={tprior1+2*tper} tjudge1={tstep1+tsettle}
.param tstep2={tjudge1+tper} tprior2={tstep2+tsettle} tstep3={tprior2+2*tper}
.param tjudge2={tstep3+tsettle} tstop={tjudge2+tper}

* supply
VDD vdd 0 {vdd}

* clock with 5 ns edges through 1 kohm
VCLK clks 0 PWL(0 0
+ {tprior1} 0 {tprior1+tedge} {vdd} {tprior1+tedge+thigh} {vdd} {tprior1+2*tedge+thigh} 0
+ {tprior1+tper} 0 {tprior1+tper+tedge} {vdd} {tprior1+tper+tedge+thigh} {vdd} {tprior1+tper+2*tedge+thigh} 0
+ {tjudge1} 0 {tjudge1+tedge} {vdd} {tjudge1+tedge+thigh} {vdd} {tjudge1+2*tedge+thigh} 0
+ {tprior2} 0 {tprior2+tedge} {vdd} {tprior2+tedge+thigh} {vdd} {tprior2+2*tedge+thigh} 0
+ {tprior2+tper} 0 {tprior2+tper+tedge} {vdd} {tprior2+tper+tedge+thigh} {vdd} {tprior2+tper+2*tedge+thigh} 0
+ {tjudge2} 0 {tjudge2+tedge} {vdd} {tjudge2+tedge+thigh} {vdd} {tjudge2+2*tedge+thigh} 0)
RCLK clks clk 1k
CCLK clk 0 50f

* input steps at vdd/2, fed through the passive section as in the modulator
* The run starts from the operating point at -50 mV, and every later step is given tsettle
* (about 12 tau at slow) before the next decision.
VIP ip 0 PWL(0 {vdd/2-25m} {tstep1} {vdd/2-25m} {tstep1+tramp} {vdd/2+0.5m}
+ {tstep2} {vdd/2+0.5m} {tstep2+tramp} {vdd/2+25m} {tstep3} {vdd/2+25m} {tstep3+tramp} {vdd/2-0.5m})
VIN in 0 PWL(0 {vdd/2+25m} {tstep1} {vdd/2+25m} {tstep1+tramp} {vdd/2-0.5m}
+ {tstep2} {vdd/2-0.5m} {tstep2+tramp} {vdd/2-25m} {tstep3} {vdd/2-25m} {tstep3+tramp} {vdd/2+0.5m})
* The resonator pair's far ends go to the opposite outputs, so it carries no current and the
* comparator sees the whole 1 mV; its capacitance stays on the outputs.
XPAS ip in pasp pasn pasn pasp 0 vdd 0 nilsa_passive

* comparator loaded by the D-latch
XCMP vdd 0 clk pasp pasn q qb nilsa_comp
XLAT vdd 0 clk q qb bit bitb nilsa_dlatch
CBIT bit 0 20f
CBITB bitb 0 20f

.csparam vsupply={vdd}
.csparam tprior1={tprior1}
.csparam tjudge1={tjudge1}
.csparam tprior2={tprior2}
.csparam tjudge2={tjudge2}
.csparam tper={tper}
.csparam tstop={tstop}

.control
set num_threads=1
save v(clk) v(q) v(qb) v(bit) v(bitb) v(pasp) v(pasn)

* run the sequence
* The clock edges set their own steps through their breakpoints, so the 1 us maximum step moves
* the resolve time by under 3 ps against a 1 ns one.
tran 1n $&tstop 0 1u
let vhalf = vsupply/2
let dq = v(q) - v(qb)
let dbit = v(bit) - v(bitb)
let din = (v(pasp) - v(pasn))*1e3

* check every decision on the SR latch and, half a clock later, on the D-latch
compose edge values $&tprior1 $&tprior1 $&tjudge1 $&tprior2 $&tprior2 $&tjudge2
let edge[1] = tprior1 + tper
let edge[4] = tprior2 + tper
compose high values 0 0 1 1 1 0
let want = 2*high - 1
let n = 0
while n < length(edge)
  let t_sr = edge[n] + 400n
  let t_bit = edge[n] + 900n
  let sr_out = 0
  let latch_out = 0
  meas tran sr_out find dq at=$&t_sr
  meas tran latch_out find dbit at=$&t_bit
  if sr_out*want[n] < vhalf | latch_out*want[n] < vhalf
    echo "decision $&n at $&t_sr s came out the wrong way"
    quit 1
  end
  let n = n + 1
end

* check that each judged input has settled near 1 mV
* The drift over the last 100 us shows the settling. The level is allowed 2%, because leakage of
* the switches in the passive section's zero branch takes about 1% off it at fast (105 C).
let t_pos_in = tjudge1 - 1n
let t_neg_in = tjudge2 - 1n
let t_pos_early = tjudge1 - 100u
let t_neg_early = tjudge2 - 100u
let input_pos_mv = 0
let input_neg_mv = 0
let early_pos_mv = 0
let early_neg_mv = 0
meas tran input_pos_mv find din at=$&t_pos_in
meas tran input_neg_mv find din at=$&t_neg_in
meas tran early_pos_mv find din at=$&t_pos_early
meas tran early_neg_mv find din at=$&t_neg_early
if abs(input_pos_mv - 1) > 0.02 | abs(input_neg_mv + 1) > 0.02
  echo "judged input is not 1 mV"
  quit 1
end
if abs(input_pos_mv - early_pos_mv) > 0.01 | abs(input_neg_mv - early_neg_mv) > 0.01
  echo "judged input has not settled"
  quit 1
end

* measure from the clock edge until both SR outputs have crossed
* Each time is measured as one trig-targ interval, because meas keeps seven digits of a result
* and an absolute time near 1 ms would be rounded to 1 ns.
let t_pos_from = tjudge1 - 1n
let t_neg_from = tjudge2 - 1n
let pos_q = -1
let pos_qb = -1
let neg_q = -1
let neg_qb = -1
meas tran pos_q trig v(clk) val=$&vhalf rise=1 td=$&t_pos_from targ v(q) val=$&vhalf rise=1 td=$&t_pos_from
meas tran pos_qb trig v(clk) val=$&vhalf rise=1 td=$&t_pos_from targ v(qb) val=$&vhalf fall=1 td=$&t_pos_from
meas tran neg_q trig v(clk) val=$&vhalf rise=1 td=$&t_neg_from targ v(q) val=$&vhalf fall=1 td=$&t_neg_from
meas tran neg_qb trig v(clk) val=$&vhalf rise=1 td=$&t_neg_from targ v(qb) val=$&vhalf rise=1 td=$&t_neg_from
if pos_q <= 0 | pos_qb <= 0 | neg_q <= 0 | neg_qb <= 0
  echo "an edge of a judged decision was not found"
  quit 1
end
let resolve_pos_ns = pos_q*1e9
if pos_qb > pos_q
  let resolve_pos_ns = pos_qb*1e9
end
let resolve_neg_ns = neg_q*1e9
if neg_qb > neg_q
  let resolve_neg_ns = neg_qb*1e9
end
let resolve_ns = resolve_pos_ns
if resolve_neg_ns > resolve_pos_ns
  let resolve_ns = resolve_neg_ns
end
echo "resolve_pos_ns = $&resolve_pos_ns"
echo "resolve_neg_ns = $&resolve_neg_ns"
echo "resolve_ns = $&resolve_ns"
.endc
.end
