# Capacitor code of the amplifier benches

`amp_ac`, `loop_stb`, `cmfb_stb` and `amp_swing` load the amplifier with `nilsa_intrc` at code 010. Their instance line gave the cap1 pin as `{vdd}`. ngspice does not evaluate an expression in a node position, so `{vdd}` was a node of its own with nothing else on it, the rshunt of the options held it at 0 V, and every one of these benches ran at code 000, with two array units fewer on the Rz side than the modulator has at tt.

The pin now goes to the bench's `vdd` node. At code 010 the two switched units and their transmission gates add a pole near the crossover, and the loop margin fell (schematic nilsa_passive and DAC, extracted core, `loop_stb` at fast):

| load | `phase_margin_deg` | `phase_margin_cvg_doubled_deg` |
|---|---|---|
| code 000, as the benches ran before | 65.7 | 60.6 |
| code 010 | 60.7 | 55.6 |

Both stay over their rows (55 and 45 degrees). The modulator runs at code 011 at fast, where the trim puts it, and that load has not been run in `loop_stb`.
