# DAC steering switches and the sine record at fast

With the degenerated sink and source in place, the sine record at fast fell from 66.2 to 64.8 dB (extracted core, noiseless, `conversion` at fast), against 66 dB. The redesign had widened the PMOS steering switches from 2/1 to 4/1 to leave `XMPS` more headroom at slow. The model of the same corner gives 69 dB on the same 2048-clock record, so the loss was in the transistors, not in the loop's coefficients.

Four variants of `nilsa_dac` ran the same record at fast side by side.

| variant | SNDR at fast (dB) |
|---|---|
| previous cell, self-cascoded sink and source, 2/1 switches | 66.2 |
| degenerated sink and source, NMOS switches 2/1, PMOS switches 4/1 | 64.8 |
| the same with both switch types at 4/1 | 62.1 |
| the same with 6 pF gate filters in place of 9 pF | 66.4 |
| the same with both switch types at 2/1 | 70.3 |

Cause: the charge that the steering switches inject into the virtual grounds at each DAC edge grows with their width, and its pattern follows the bitstream's transitions, so it adds in-band error that the model does not hold. This is the most likely cause of the marginal fast record of row H8 in doc/design_review.rst as well.

Fix: every steering switch is 2/1. The source current at slow moved by under 0.1% (0.4421 against 0.4424 uA in `dac_noise`), and `startup` and `supply` are unchanged (17.3 us at slow, 34.7 uA at tt, schematic).
