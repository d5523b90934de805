conversion short record at -6 dBFS, with full scale from two DC runs
.include modulator_rig.inc
.include ../cells/nilsa_mod.spice

.csparam vsupply={vdd}

.control
set num_threads=1
save v(bit) v(xmod.intp) v(xmod.intn)
let tclk = 976.5625e-9
let vmid = vsupply/2
let skip = 128
let clocks = 2048
let dcskip = 32
let dcclocks = 256

* sine, 3.5 kHz is bin 7 of the 2048-point record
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

* DC runs at +0.25 V and -0.25 V differential
alterparam vamp=0
alterparam vdc=0.25
reset
let tstop = (dcskip + dcclocks + 1) * tclk
tran 10n $&tstop 0 100n
wrdata bits_pos.txt v(bit)
alterparam vdc=-0.25
reset
let tstop = (dcskip + dcclocks + 1) * tclk
tran 10n $&tstop 0 100n
wrdata bits_neg.txt v(bit)

* run record for the post script
* Write it with echo, because ngspice does not pass a shell redirection through its shell command.
echo "period $&tclk" > run_info.txt
echo "t0 0" >> run_info.txt
echo "skip $&skip" >> run_info.txt
echo "clocks $&clocks" >> run_info.txt
echo "signal_hz 3500" >> run_info.txt
echo "vdd $&vsupply" >> run_info.txt
echo "dc_volts 0.25" >> run_info.txt
echo "dc_t0 0" >> run_info.txt
echo "dc_clocks $&dcclocks" >> run_info.txt
echo "dc_skip $&dcskip" >> run_info.txt
.endc
.end
