* nilsa_mod modulator level
.include nilsa_int.spice

.subckt nilsa_mod vdd vss inp inn clk bit cap2 cap1 cap0 tm_open tm_bypass tm_reset tm_ref tm_big_pos tm_big_neg tm_small_pos tm_small_neg

* bias and trim reference
XBIAS vdd vss iamp idac nilsa_bias
XREF vdd vss tm_ref bigp bign smallp smalln nilsa_trimref

* loop filter
XINT vdd vss inp inn intp intn vgp vgn iamp bigp bign smallp smalln cap2 cap1 cap0 tm_reset tm_big_pos tm_big_neg tm_small_pos tm_small_neg nilsa_int
XPAS intp intn pasp pasn vgp vgn tm_bypass vdd vss nilsa_passive

* quantiser, half-period delay and DAC
XCMP vdd vss clk pasp pasn q qb nilsa_comp
XLAT vdd vss clk q qb bit bitb nilsa_dlatch
XDAC vdd vss idac vgp vgn bit bitb tm_open nilsa_dac

* wire loads between blocks
Cw_intp intp vss 20f
Cw_intn intn vss 20f
Cw_pasp pasp vss 10f
Cw_pasn pasn vss 10f
Cw_vgp vgp vss 10f
Cw_vgn vgn vss 10f
Cw_q q vss 5f
Cw_qb qb vss 5f
Cw_bit bit vss 10f
Cw_bitb bitb vss 10f
Cw_iamp iamp vss 10f
Cw_idac idac vss 10f
.ends nilsa_mod
