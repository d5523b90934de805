* Nilsa bias and DAC start-up after supply ramps of 1 us, 1 ms and 10 ms

.options method=gear reltol=1e-4

* supply ramps
* Each ramp starts at 1 us, so the ramps end at 2 us, 1.001 ms and 10.001 ms, and settling is
* counted from the end of each. The DAC's fast-start path is released 1.0 to 3.7 ms after the
* supply stops, so the record runs 10 ms past the end of the slowest ramp.
Vramp_a vdd_a 0 pwl(0 0 1u 0 2u {vdd})
Vramp_b vdd_b 0 pwl(0 0 1u 0 1.001m {vdd})
Vramp_c vdd_c 0 pwl(0 0 1u 0 10.001m {vdd})
Vref_a ref_a 0 pwl(0 0 1u 0 2u {vdd})
Vref_b ref_b 0 pwl(0 0 1u 0 1.001m {vdd})
Vref_c ref_c 0 pwl(0 0 1u 0 10.001m {vdd})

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

* 1 ms ramp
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

* 10 ms ramp
Xbias_c vdd_c 0 iamp_c idac_c nilsa_bias
Vcore_c iamp_c amp_c 0
XMamp_c amp_c amp_c 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xdac_c vdd_c 0 idac_c vgp_c vgn_c bit_c bitb_c tm_c nilsa_dac
Rtop_c ref_c cm_c 20k
Rbot_c cm_c 0 20k
Ccm_c cm_c 0 10p
Vsp_c cm_c vgp_c 0
Vsn_c cm_c vgn_c 0
Rbit_c ref_c bit_c 1k
Rbitb_c bitb_c 0 1k
Rtm_c tm_c 0 1k

.control
set num_threads=1
save i(Vramp_a) i(Vcore_a) i(Vcore_b) i(Vcore_c) i(Vsp_a) i(Vsp_b) i(Vsp_c) i(Vsn_a) i(Vsn_b) i(Vsn_c)
echo "startup: transient to 20 ms"
tran 100n 20m 0 5u

* take each final current from the last 2 ms
let tail = time ge 18e-3
let core_a_end = mean(i(Vcore_a) * tail) / mean(tail)
let core_b_end = mean(i(Vcore_b) * tail) / mean(tail)
let core_c_end = mean(i(Vcore_c) * tail) / mean(tail)
let sink_a_end = mean(i(Vsp_a) * tail) / mean(tail)
let sink_b_end = mean(i(Vsp_b) * tail) / mean(tail)
let sink_c_end = mean(i(Vsp_c) * tail) / mean(tail)
let src_a_end = mean(i(Vsn_a) * tail) / mean(tail)
let src_b_end = mean(i(Vsn_b) * tail) / mean(tail)
let src_c_end = mean(i(Vsn_c) * tail) / mean(tail)
let idd_end = mean(i(Vramp_a) * tail) / mean(tail)

* refuse a dead block, whose flat zero would pass the band test
compose finals values $&core_a_end $&core_b_end $&core_c_end $&sink_a_end $&sink_b_end $&sink_c_end $&src_a_end $&src_b_end $&src_c_end
let weakest = vecmin(abs(finals))
if weakest < 2e-7
  echo "startup: a final current is under 0.2 uA, no figure printed"
  quit 1
end

* refuse a current that still creeps, whose last 2 ms would be no final value
* A gate line released off its reference moves by 2 to 3% a millisecond, so 1% between the two
* windows catches it.
let held = (time ge 16e-3) * (time lt 18e-3)
let core_a_held = mean(i(Vcore_a) * held) / mean(held)
let core_b_held = mean(i(Vcore_b) * held) / mean(held)
let core_c_held = mean(i(Vcore_c) * held) / mean(held)
let sink_a_held = mean(i(Vsp_a) * held) / mean(held)
let sink_b_held = mean(i(Vsp_b) * held) / mean(held)
let sink_c_held = mean(i(Vsp_c) * held) / mean(held)
let src_a_held = mean(i(Vsn_a) * held) / mean(held)
let src_b_held = mean(i(Vsn_b) * held) / mean(held)
let src_c_held = mean(i(Vsn_c) * held) / mean(held)
compose earlier values $&core_a_held $&core_b_held $&core_c_held $&sink_a_held $&sink_b_held $&sink_c_held $&src_a_held $&src_b_held $&src_c_held
let drift = vecmax(abs(finals - earlier) / abs(finals)) * 100
echo "startup: largest change from 16-18 ms to 18-20 ms $&drift %"
if drift > 1
  echo "startup: a current still moves at the end of the record, no figure printed"
  quit 1
end

* find the last sample outside 10% of each final value
let out_core_a = vecmax(time * (abs(i(Vcore_a) - core_a_end) gt 0.1 * abs(core_a_end)))
let out_core_b = vecmax(time * (abs(i(Vcore_b) - core_b_end) gt 0.1 * abs(core_b_end)))
let out_core_c = vecmax(time * (abs(i(Vcore_c) - core_c_end) gt 0.1 * abs(core_c_end)))
let out_sink_a = vecmax(time * (abs(i(Vsp_a) - sink_a_end) gt 0.1 * abs(sink_a_end)))
let out_sink_b = vecmax(time * (abs(i(Vsp_b) - sink_b_end) gt 0.1 * abs(sink_b_end)))
let out_sink_c = vecmax(time * (abs(i(Vsp_c) - sink_c_end) gt 0.1 * abs(sink_c_end)))
let out_src_a = vecmax(time * (abs(i(Vsn_a) - src_a_end) gt 0.1 * abs(src_a_end)))
let out_src_b = vecmax(time * (abs(i(Vsn_b) - src_b_end) gt 0.1 * abs(src_b_end)))
let out_src_c = vecmax(time * (abs(i(Vsn_c) - src_c_end) gt 0.1 * abs(src_c_end)))
compose last values $&out_core_a $&out_core_b $&out_core_c $&out_sink_a $&out_sink_b $&out_sink_c $&out_src_a $&out_src_b $&out_src_c
if vecmax(last) > 16e-3
  echo "startup: a current is still outside its band in the last 4 ms, no figure printed"
  quit 1
end

* settle from the end of each ramp, worst of all ramps
* A current already inside its band when its ramp ends counts as 0 us.
compose ramp_end values 2e-6 1.001e-3 10.001e-3 2e-6 1.001e-3 10.001e-3 2e-6 1.001e-3 10.001e-3
let settle = (last - ramp_end) * 1e6
let settle = settle * (settle gt 0) + 0
let core_settle_us = vecmax(settle[0,2])
let dac_settle_us = vecmax(settle[3,8])
let settle_us = vecmax(settle)

* report each ramp
let core_ua = core_a_end * 1e6
let sink_ua = sink_a_end * 1e6
let source_ua = -src_a_end * 1e6
let idd_ua = -idd_end * 1e6
let core_1 = settle[0]
let core_1000 = settle[1]
let core_10000 = settle[2]
let sink_1 = settle[3]
let sink_1000 = settle[4]
let sink_10000 = settle[5]
let source_1 = settle[6]
let source_1000 = settle[7]
let source_10000 = settle[8]
echo "startup: core $&core_1, $&core_1000 and $&core_10000 us after ramps of 1 us, 1 ms and 10 ms"
echo "startup: sink $&sink_1, $&sink_1000 and $&sink_10000 us, source $&source_1, $&source_1000 and $&source_10000 us"
echo "startup: final core $&core_ua uA, sink $&sink_ua uA, source $&source_ua uA, supply of bias and DAC $&idd_ua uA"
echo "core_settle_us = $&core_settle_us"
echo "dac_settle_us = $&dac_settle_us"
echo "settle_us = $&settle_us"
.endc

.end
