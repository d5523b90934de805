supply average current of the running modulator
.include ../cells/nilsa_mod.spice
.param tclk=976.5625n vcm={vdd/2} vamp=0.125 fin=3.5k

* supply
VDD vdd 0 {vdd}

* 1.024 MHz clock, 5 ns edges, 1 kohm source and 50 fF of wiring
VCLK clks 0 PULSE(0 {vdd} 0 5n 5n {tclk/2-5n} {tclk})
RCLK clks clk 1k
CCLK clk 0 50f

* differential input, 0.25 V peak (-6 dBFS of 0.5 V), 1 kohm and 10 pF source per side
VINP insp 0 SIN({vcm} {vamp} {fin} 0 0 0)
VINN insn 0 SIN({vcm} {-vamp} {fin} 0 0 0)
RINP insp inp 1k
RINN insn inn 1k
CINP inp 0 10p
CINN inn 0 10p

* code 010, trim mode off
VC2 cap2 0 0
VC1 cap1 0 {vdd}
VC0 cap0 0 0
VTM tmoff 0 0

* modulator, bit loaded by a 20 fF digital input
XMOD vdd 0 inp inn clk bit cap2 cap1 cap0 tmoff tmoff tmoff tmoff tmoff tmoff tmoff tmoff nilsa_mod
CBIT bit 0 20f

.control
set num_threads=1
save v(bit) i(VDD)

* 64 clocks of a -6 dBFS sine, current averaged over the last 32
tran 10n 62.5u 0 100n
meas tran idd_avg avg i(VDD) from=31.25u to=62.5u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
