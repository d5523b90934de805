supply average current of the running modulator
.include modulator_rig.inc
.include ../cells/nilsa_mod.spice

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
