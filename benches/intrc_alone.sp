intrc_alone integrator time constant at code 010 around an ideal amplifier
Xd vdd 0 inp inn vgp vgn outp outn bigp bign smallp smalln cap2 cap1 cap0
+ tm_reset tm_big_pos tm_big_neg tm_small_pos tm_small_neg nilsa_intrc

* supplies and code 010
Vdd vdd 0 {vdd}
Vcap2 cap2 0 0
Vcap1 cap1 0 {vdd}
Vcap0 cap0 0 0

* trim mode off, taps held at mid-supply
Vreset tm_reset 0 0
Vbigpos tm_big_pos 0 0
Vbigneg tm_big_neg 0 0
Vsmallpos tm_small_pos 0 0
Vsmallneg tm_small_neg 0 0
Vbigp bigp 0 {vdd/2}
Vbign bign 0 {vdd/2}
Vsmallp smallp 0 {vdd/2}
Vsmalln smalln 0 {vdd/2}

* differential input
Vinp inp 0 DC {vdd/2} AC 0.5
Vinn inn 0 DC {vdd/2} AC -0.5

* ideal amplifier, gain 1e5, output common mode at vdd/2
Vcm cm 0 {vdd/2}
Eoutp outp cm vgp vgn 5e4
Eoutn outn cm vgn vgp 5e4

.control
set num_threads=1
ac lin 1 1k 1k
* take R*C from the imaginary part, which the zero resistor and switch do not touch
let gain = v(outp) - v(outn)
let rc010_us = 1e6 / (2 * pi * 1e3 * abs(imag(gain)))
echo "rc010_us = $&rc010_us"
.endc
.end
