* Nilsa bias and DAC start-up after supply ramps of 1 us and 100 us

.options method=gear reltol=1e-4

* supply ramps
* Each ramp starts at 1 us. Settling times are given from the end of each ramp (2 us and 101 us).
Vfast vdd_a 0 pwl(0 0 1u 0 2u {vdd})
Vslow vdd_b 0 pwl(0 0 1u 0 101u {vdd})
Vref_a ref_a 0 pwl(0 0 1u 0 2u {vdd})
Vref_b ref_b 0 pwl(0 0 1u 0 101u {vdd})

* 1 us ramp
Xbias_a vdd_a 0 iamp_a idac_a nilsa_bias
Vcore_a iamp_a amp_a 0
XMamp_a amp_a amp_a 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xdac_a vdd_a 0 idac_a vgp_a vgn_a bit_a bitb_a tm_a nilsa_dac
Rtop_a ref_a cm_a 20k
Rbot_a cm_a 0 20k
Ccm_a cm_a 0 10p
Vsp_a cm_a vgp_a 0
Vsn_a cm_a vgn_a 0
Rbit_a ref_a bit_a 1k
Rbitb_a bitb_a 0 1k
Rtm_a tm_a 0 1k

* 100 us ramp
Xbias_b vdd_b 0 iamp_b idac_b nilsa_bias
Vcore_b iamp_b amp_b 0
XMamp_b amp_b amp_b 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xdac_b vdd_b 0 idac_b vgp_b vgn_b bit_b bitb_b tm_b nilsa_dac
Rtop_b ref_b cm_b 20k
Rbot_b cm_b 0 20k
Ccm_b cm_b 0 10p
Vsp_b cm_b vgp_b 0
Vsn_b cm_b vgn_b 0
Rbit_b ref_b bit_b 1k
Rbitb_b bitb_b 0 1k
Rtm_b tm_b 0 1k

.control
set num_threads=1
save i(Vfast) i(Vcore_a) i(Vcore_b) i(Vsp_a) i(Vsp_b) i(Vsn_a) i(Vsn_b)
echo "startup: transient to 600 us"
tran 20n 600u 0 100n

* average the last 40 us, well after the fast-start timer releases at 150 to 280 us
let tail = time ge 560e-6
let core_a_end = mean(i(Vcore_a) * tail) / mean(tail)
let core_b_end = mean(i(Vcore_b) * tail) / mean(tail)
let sink_a_end = mean(i(Vsp_a) * tail) / mean(tail)
let sink_b_end = mean(i(Vsp_b) * tail) / mean(tail)
let src_a_end = mean(i(Vsn_a) * tail) / mean(tail)
let src_b_end = mean(i(Vsn_b) * tail) / mean(tail)
let idd_end = mean(i(Vfast) * tail) / mean(tail)

* refuse a dead block, whose flat zero would pass the band test
compose finals values $&core_a_end $&core_b_end $&sink_a_end $&sink_b_end $&src_a_end $&src_b_end
let weakest = vecmin(abs(finals))
if weakest < 2e-7
  echo "startup: a final current is under 0.2 uA, no figure printed"
  quit 1
end

* find the last sample outside 10% of each final value
let out_core_a = vecmax(time * (abs(i(Vcore_a) - core_a_end) gt 0.1 * abs(core_a_end)))
let out_core_b = vecmax(time * (abs(i(Vcore_b) - core_b_end) gt 0.1 * abs(core_b_end)))
let out_sink_a = vecmax(time * (abs(i(Vsp_a) - sink_a_end) gt 0.1 * abs(sink_a_end)))
let out_sink_b = vecmax(time * (abs(i(Vsp_b) - sink_b_end) gt 0.1 * abs(sink_b_end)))
let out_src_a = vecmax(time * (abs(i(Vsn_a) - src_a_end) gt 0.1 * abs(src_a_end)))
let out_src_b = vecmax(time * (abs(i(Vsn_b) - src_b_end) gt 0.1 * abs(src_b_end)))
compose last values $&out_core_a $&out_core_b $&out_sink_a $&out_sink_b $&out_src_a $&out_src_b
if vecmax(last) > 550e-6
  echo "startup: a current is still outside its band near the end, no figure printed"
  quit 1
end

* settle from the end of each ramp, worst of both ramps
* A current already inside its band when its ramp ends counts as 0 us.
compose ramp_end values 2e-6 101e-6 2e-6 101e-6 2e-6 101e-6
let settle = (last - ramp_end) * 1e6
let settle = settle * (settle gt 0) + 0
let core_settle_us = vecmax(settle[0,1])
let dac_settle_us = vecmax(settle[2,5])
let settle_us = vecmax(settle)
let core_ua = core_a_end * 1e6
let sink_ua = sink_a_end * 1e6
let idd_ua = -idd_end * 1e6
let core_1 = settle[0]
let core_100 = settle[1]
let sink_1 = settle[2]
let sink_100 = settle[3]
let source_1 = settle[4]
let source_100 = settle[5]
echo "startup: core $&core_1 and $&core_100 us, sink $&sink_1 and $&sink_100 us, source $&source_1 and $&source_100 us"
echo "startup: final core $&core_ua uA, sink $&sink_ua uA, supply of bias and DAC $&idd_ua uA"
echo "core_settle_us = $&core_settle_us"
echo "dac_settle_us = $&dac_settle_us"
echo "settle_us = $&settle_us"
.endc

.end
