* nilsa_int integrator level
.subckt nilsa_int vdd vss inp inn outp outn vgp vgn iamp bigp bign smallp smalln cap2 cap1 cap0 tm_reset tm_big_pos tm_big_neg tm_small_pos tm_small_neg

* amplifier, crossed so that outp - outn follows the integral of inp - inn
XAMP vdd vss vgn vgp outn outp outn outp iamp nilsa_amp

* input resistors, capacitor array, reset and trim select
XNET vdd vss inp inn vgp vgn outp outn bigp bign smallp smalln cap2 cap1 cap0 tm_reset tm_big_pos tm_big_neg tm_small_pos tm_small_neg nilsa_intrc
.ends nilsa_int
