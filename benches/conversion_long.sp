conversion_long long record at -6 dBFS, typical corner
.include modulator_rig.inc
.include ../cells/nilsa_mod.spice

.csparam vsupply={vdd}

.control
set num_threads=1
save v(bit) v(xmod.intp) v(xmod.intn)
let tclk = 976.5625e-9
let vmid = vsupply/2
let skip = 128
let clocks = 4096

* sine, 3.5 kHz is bin 14 of the 4096-point record
let tstop = (skip + clocks + 1) * tclk
tran 10n $&tstop 0 100n
wrdata bits_sine.txt v(bit)
meas tran intp_max max v(xmod.intp)
meas tran intp_min min v(xmod.intp)
meas tran intn_max max v(xmod.intn)
meas tran intn_min min v(xmod.intn)
let int_peak_p_v = max(abs(intp_max - vmid), abs(intp_min - vmid))
let int_peak_n_v = max(abs(intn_max - vmid), abs(intn_min - vmid))
echo "int_peak_p_v = $&int_peak_p_v"
echo "int_peak_n_v = $&int_peak_n_v"

* run record for the post script
* Write it with echo, because ngspice does not pass a shell redirection through its shell command.
echo "period $&tclk" > run_info.txt
echo "t0 0" >> run_info.txt
echo "skip $&skip" >> run_info.txt
echo "clocks $&clocks" >> run_info.txt
echo "signal_hz 3500" >> run_info.txt
echo "vdd $&vsupply" >> run_info.txt
.endc
.end
