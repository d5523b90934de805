comparator resolve time at 1 mV overdrive through the passive section

* supply, 1.024 MHz clock with 5 ns edges through 1 kohm, first rising edge at 500 ns
VDD vdd 0 {vdd}
VCLK clks 0 PULSE(0 {vdd} 500n 5n 5n 483.28n 976.5625n)
RCLK clks clk 1k
CCLK clk 0 50f

* 1 mV differential at vdd/2, fed through the passive section as in the modulator
VIP ip 0 {vdd/2 + 0.5m}
VIN in 0 {vdd/2 - 0.5m}
XPAS ip in pasp pasn 0 vdd 0 nilsa_passive

* comparator loaded by the D-latch, latch preset to the opposite decision
XCMP vdd 0 clk pasp pasn q qb nilsa_comp
XLAT vdd 0 clk q qb bit bitb nilsa_dlatch
CBIT bit 0 20f
CBITB bitb 0 20f
.ic v(q)=0 v(qb)={vdd}

.csparam vsupply={vdd}

.control
set num_threads=1
save v(clk) v(q) v(qb)
tran 0.1n 700n 0 1n
let vhalf = vsupply/2
meas tran t_clk when v(clk)=vhalf rise=1
meas tran t_q when v(q)=vhalf rise=1
meas tran q_end find v(q) at=690n
let resolve_ns = (t_q - t_clk)*1e9
if q_end < vhalf
  echo "comparator decided the wrong way"
  quit 1
end
echo "resolve_ns = $&resolve_ns"
.endc
.end
