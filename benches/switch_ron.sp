switch_ron on-resistance of the analog transmission gate across the signal range

* supply and gates
VDD vdd 0 {vdd}

* the gate used for every code, reset, trim-select, bypass and zero-branch switch
* 1 mV across the gate, so the current reads its on-resistance at the swept level.
VA a 0 0.3
EB b 0 a 0 1
VDROP b bb -1m
XN a vdd bb 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XP a 0 bb vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21u ps=21u

.control
set num_threads=1

* sweep the signal level from 0.3 to 0.8 V
dc VA 0.3 0.8 0.01
let ron_kohm = 1e-3*1m/abs(i(VDROP))
meas dc ron_max_kohm max ron_kohm
meas dc ron_at_0p3_kohm find ron_kohm at=0.3
meas dc ron_at_0p8_kohm find ron_kohm at=0.8
.endc
.end
