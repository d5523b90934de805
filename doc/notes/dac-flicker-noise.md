# DAC noise from its sink and source

`nilsa_dac` now places each output device on an rppd resistor of 0.81 Mohm (`XRNS`, `XRPS`). The resistor drops 0.39 to 0.44 V at Idac, and it sets the noise of the DAC. The transistor above it (`XMNS`, `XMPS`) runs in weak inversion with a gm*R of about 9, so its flicker noise, its channel noise and the noise of its gate line are suppressed by that factor. Degenerated references of two units each (`XMNR1`, `XMNR2` with `XRNR1`, `XRNR2` on nref, and `XMPR1`, `XMPR2` with `XRPR1`, `XRPR2` on pgr) set the gate lines. The references are fed by plain long-channel mirrors (`XMND`, `XMNC1` to `XMNC3`, `XMPM`, `XMPC1`, `XMPC2`), because a degenerated nmos copy needs 0.5 V at pgr and the degenerated pmos diode leaves only 0.16 V there at slow. The gate filters have 9 pF and 165 to 380 Mohm, so their pole lies at 45 to 110 Hz.

Every figure below is from the schematic of `nilsa_bias` and `nilsa_dac`. You can repeat them with `signoff sim signoff/nilsa.toml dac_noise --corner CORNER --out build/run_CORNER`. The `dac_noise` testbench prints `dac_noise_uv` (1 to 8 kHz plus 8/512 of the 8 kHz to 2 MHz integral, referred to the input through Rin = 500 kohm) and `dac_noise_lf_uv`, which integrates from 10 Hz instead of 1 kHz and adds the same folded part.

## Results

| corner | dac_noise_uv before | dac_noise_uv after | dac_noise_lf_uv before | dac_noise_lf_uv after | idac_ua before | idac_ua after |
|---|---|---|---|---|---|---|
| tt | 54.6 | 20.3 | 175.0 | 105.0 | 0.507 | 0.519 |
| slow | 52.9 | 17.2 | 166.2 | 85.8 | 0.483 | 0.475 |
| fast | 62.0 | 24.7 | 198.9 | 142.3 | 0.573 | 0.597 |

The "before" figures of `dac_noise_lf_uv` come from the new testbench on the previous cell. The 20 uV target is met at slow only, and tt misses it by 0.3 uV.

With the bit high, the source delivers 0.490, 0.442 and 0.559 uA at tt, slow and fast against a sink of 0.519, 0.475 and 0.597 uA. At slow `XMNC1` and `XMNC2` have only 0.16 V of Vds, so they copy about 6% less than `XMND`. At fast `XMNC3` sits at 0.82 V against 0.29 V on `XMND` and copies about 7% more. The sink and source currents therefore spread 2% more over the corners than before.

| check | corner | figure after |
|---|---|---|
| `startup`, worst time to 90% | tt, slow, fast | 13.8, 17.3, 10.4 us (was 12.2, 14.9, 9.1 us) |
| fast-start timer release at slow | slow | 183 us (1 us ramp), 242 us (100 us ramp) |
| `supply` | tt | 34.7 uA (was 33 uA) |
| sink and source Vds above Vdsat | slow | 25 mV and 29 mV |

## Cause

The noise was measured with `.noise` and the per-device integrals of `print all`, weighted the same way as the testbench. At tt the 2985 uV² of the previous cell split as follows.

| device | role | uV² | main part |
|---|---|---|---|
| XMPSB | lower half of the source | 1024 | channel noise 602, flicker 357 |
| XMNSB | lower half of the sink | 562 | channel noise 358, flicker 160 |
| XMRN | nmos gate filter resistor | 441 | thermal, in band |
| XMRP | pmos gate filter resistor | 308 | thermal, in band |
| XMP2, XMPI1 (nilsa_bias) | PTAT mirror | 308 | flicker, through the 300 to 550 Hz filter |
| XMPST, XMNST | upper halves | 156 | flicker |
| XMPD, XMPI2 (nilsa_bias) | CTAT mirror | 84 | flicker |

About 80% of the channel noise of the output devices reached the figure through the folded part. Because the lower device of each self-cascoded pair worked in triode, the pair was as noisy as a resistor that carries Idac across only 0.13 V (source) or 0.22 V (sink). The gate filter noise reached the output at the full gm of the output devices.

After the fix the 410 uV² at tt split into 158 (XRNS), 150 (XRPS), 59 (XMPS, mostly channel noise), 20 (XMNS) and less than 10 from each other device. The bias cell now adds about 10 uV² at tt and 55 uV² at fast, so it was left unchanged.

## Limit

A current source that carries Idac across an effective voltage V has a white noise of 4kT·Idac/V. The testbench counts white noise over 7 kHz of band plus 31.25 kHz of folded band, so each of the two devices adds 79 uV²·V/V at 27 C. The sink and source each have only vdd/2 = 0.54 V at slow, and about 0.13 V of that goes to the transistor and the switch, so two devices at 0.4 V give close to 400 uV² (20 uV) at tt. A longer `XMPS` moved noise from the resistor to the transistor without lowering the sum. At fast the temperature (378 K) and the 10% lower rppd raise the floor by about 40%, which is why fast stays near 25 uV. Reaching 20 uV there needs more headroom for the DAC or a different way to count the folded noise, not another size of these devices.

The gate filter resistance rose from 55 to 90 Mohm to 165 to 380 Mohm. Leakage into pg (junction leakage of the fast-start switches and gate leakage of `XMPS`) moves pg 10 mV away from pgr at fast and lowers the source current by 2%. Halving the resistance raised `dac_noise_uv` to 21.4, 17.8 and 26.8 uV at tt, slow and fast.

## Attempts against 20 uV

| attempt | tt | slow | fast (uV) |
|---|---|---|---|
| self-cascoded sink and source, 6 pF filters (the previous cell) | 54.6 | 52.9 | 62.0 |
| rppd degeneration of 0.81 Mohm, 9 pF filters at 165 to 380 Mohm (the cell now) | 20.3 | 17.2 | 24.7 |
| the same with a longer `XMPS` | no lower | | |
| the same with half the filter resistance | 21.4 | 17.8 | 26.8 |

Each figure is `dac_noise_uv` from the `dac_noise` testbench (schematic, .noise estimate). The longer `XMPS` moved its share from the resistor into the transistor and left the sum where it was. The row stays open in `signoff/pending` with these figures.

## The count corrected

The figures above were counted wrongly. The folded part counted white noise a second time, since white noise steered by a +-1 bitstream keeps its density, and a fixed 500 kohm referred the noise at every corner. The model now draws the DAC's relative error from the shape of its .noise spectrum and multiplies it into the DAC level (doc/notes/model-figures.md). Its white floor is 8.0 to 9.2 uV in band at the three corners, through each corner's Rin. The part below 1 kHz is the bias core's flicker noise, filtered by the gate lines' 45 to 110 Hz pole, and the bit steers it onto the signal as a gain error, where it makes skirts around the tone.

| attempt | tt | slow | fast (uV, `dac_noise_uv` of `model_sndr`, steered by the bit) |
|---|---|---|---|
| the cell above, with the resonator loop of doc/notes/sndr-margin.md | 36.6 | 32.9 | 42.8 |
| the bias core's mirrors four times larger in area | 25.0 | 26.0 | 25.9 |

The 20 uV aimed at is still missed, and the row stays open in `signoff/pending`. A lower gate-filter pole would cut the skirts further, but it also slows the DAC's settling after power-up.
