# Nilsa delta-sigma modulator

Nilsa is a continuous-time, second-order, single-bit delta-sigma modulator IP for IHP SG13G2. It converts a differential input in an 8 kHz band at a 1.024 MHz clock (OSR 64) into a bitstream, from a 1.08 to 1.32 V supply over -40 to 105 C, for the front end of an industrial sensor-transmitter chip. The loop filter is one active-RC integrator followed by a passive RC pole-zero section, so a single two-stage amplifier does the work of two integrators. A complementary NRZ current DAC closes the loop, and its full scale of 0.5 V differential peak is set by the DAC current times an input resistor of the same rppd type, so the resistors' own spread cancels in it. A production trim measures the integrator's RC product once and sets a 3-bit capacitor code.

```
 inp/inn --Rin--+--[amplifier]--+--Ra--+--[comparator]--[D-latch]--+--> bit
                |  Rz + C(code)  |      |   Rb + Cp   clk   /clk    |
                +<---------------+      +---                        |
                +<-------------Rres, crossed----+                   |
                +<------------------------[DAC]<--------------------+
```

The comparator samples on the rising clock edge and its SR latch holds the decision. The D-latch is transparent while the clock is low, so the DAC switches on the falling edge, half a period later. Rz in series with the capacitor array and Rb in series with Cp place the two zeros that absorb this delay. The resistor pair Rres (4 Mohm rhigh) feeds each passive output back to the opposite virtual ground, so the loop filter's two poles become a resonance in the band, and the noise-transfer zeros sit at 2.3, 3.2 and 5.2 kHz at slow, tt and fast (model, Q of 1.0 to 1.3) instead of at DC. It follows the local feedback of "A Continuous-Time Sigma-Delta Modulator with a Hybrid Loop Filter and Capacitive Feedforward", section 2.3, and opens in trim mode with the passive section's bypass.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | analog in | differential input, common mode vdd/2 within 0.1 V, 1 kohm source per side in every testbench |
| clk | in | 1.024 MHz, 45 to 55% duty |
| bit | out | bitstream, 1 when the input is positive; changes on the falling clk edge |
| cap2, cap1, cap0 | in | capacitor code, static; 010 is nominal |
| tm_open | in | trim mode: DAC current leaves the virtual grounds, loop open |
| tm_bypass | in | trim mode: passive section bypassed |
| tm_reset | in | trim mode: Rrst closed across the integrator |
| tm_ref | in | trim mode: the reference ladder is on |
| tm_big_pos, tm_big_neg, tm_small_pos, tm_small_neg | in | trim mode: one-hot selects that feed Rin from the big or small ladder tap, either polarity |

The trim sequencer `nilsa_trimseq` (`rtl/nilsa_trimseq.sv`) drives the `tm_*` pins and the code during the trim.

| sequencer port | direction | function |
|---|---|---|
| clk, rst_n | in | modulator clock, asynchronous active-low reset |
| start | in | a rising edge starts one trim |
| cmp | in | the modulator's bit |
| tm_open ... tm_small_neg | out | to the modulator's trim pins |
| code[2:0] | out | 010 during the trim, then the selected code |
| count_pos[7:0], count_neg[7:0] | out | clocks counted on each ramp |
| done, error | out | trim finished; a count reached 255 with no trip |

## Operation

Drive clk continuously and the input through its source impedance, and read one bit a clock. The mean of the bitstream taken as +1 and -1 is the input over the full scale, so a -6 dBFS sine is 0.25 V peak differential. Hold the capacitor code at the value that the trim selected, and every `tm_*` pin low. The bias and the DAC current settle within 20 us of the end of a supply ramp of 1 us, 1 ms or 10 ms at tt, slow and fast and at the four corner crossings (schematic, `startup`, which records 20 ms after each ramp). The DAC's gate lines are filtered below 110 Hz against the bias core's noise. While the supply rises, a fast-start path holds each line at its reference, and it is released 1.0 to 3.7 ms after the supply stops rising, because it senses the supply's slope rather than counting from the first volts. The currents are already settled while the path holds, but the lines are then unfiltered, so start converting after the release for the full noise figures. A supply that pauses for more than about 1 ms below its final value releases the path there, and a later dip does not engage it again (doc/notes/dac-fast-start-release.md).

Full scale from the DAC currents times Rin stays within 3.98% of each process corner's own value at 27 C and 1.2 V (0.5001, 0.5307 and 0.4708 V at tt, ss and ff) from -40 to 105 C and from 1.08 to 1.32 V (schematic, `make fullscale`). Over those ranges full scale spans 0.459 V (ff, 1.08 V) to 0.551 V (ss, -40 C, 1.32 V), so the full scale row's 0.465 to 0.535 V holds at tt, slow and fast but not at ss with 1.32 V or at ff with 1.08 V and 27 C or below (schematic, `make fullscale`). The bias's own current moves by under 0.4% over that supply range, and the rest of the spread comes from the DAC's reference copies, whose drains follow the supply (doc/notes/bias-ctat-headroom.md).

A 0.45 V peak input at slow, 87% of full scale there, did not lock the loop: the integrator peaked at 0.233 V per side against 0.218 V at 0.25 V, so no recovery time was needed when the input fell back (extracted core, `make overload`, doc/notes/overload-recovery.md). With the clock high for 45% or 55% of the period the sine record gave 67.8 and 69.4 dB at tt and 73.1 and 67.9 dB at slow, against 67.8 and 70.4 dB at 50% (extracted core, noiseless, `make duty`, doc/notes/clock-duty.md); the differences change sign between corners and follow the second harmonic, which moves by several dB between records.

## Trim procedure

The trim runs once in production test, at the clock rate, and takes under 700 clocks.

1. Leave inp and inn at high impedance. The trim feeds Rin from the on-chip ladder through the input pins' own switches, so an external source would load the taps.
2. Reset the sequencer, then raise start.
3. The sequencer opens the loop (tm_open), bypasses the passive section (tm_bypass) and turns the ladder on (tm_ref). With tm_reset high and the big negative tap applied for 32 clocks, the integrator settles at -Vbig. It then releases tm_reset and applies the small positive tap, so the integrator ramps at Vs/(Rin C) until the comparator trips, after about 35 Rrst C/T clocks (count_pos).
4. The second ramp has both signs swapped (count_neg), so the comparator offset cancels in S = count_pos + count_neg.
5. The code is the k in 0 to 7 that minimises |(3 + k) S - 5 S_nom|, with S_nom = 204, the lower k on a tie. done rises with the code on its pins, and every `tm_*` pin returns low.
6. Store the code and drive it as a static pin from then on. If error is set, a ramp did not trip within 255 clocks and the part fails the test.

Offset is quoted before trim. The trim corrects only the RC product.

## Results

Each figure names the run that made it, and whether it comes from the model, the schematic or the extracted layout. nilsa_amp, nilsa_intrc and nilsa_comp are simulated from their extracted layouts (capacitance only), and the other blocks from their schematics, so a whole-modulator figure is marked "extracted core". The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, worst-case passives) and fast (ff, 1.32 V, 105 C, best-case passives).

Every figure below comes from one clean-clone CI run of `signoff run signoff/nilsa.toml` (2738 s on 8 cores), unless the row names another run.

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| SNDR at -6 dBFS in 8 kHz, with noise, worst of four tones | at least 66 dB | 69.06 | 68.18 | 67.56 | model, `model_sndr`, 65536 clocks, tones at 1047, 2547, 4016 and 5984 Hz, noise power summed over three seeds, noise an estimate from .noise |
| the same, each tone | | 69.20, 69.06, 69.27, 69.47 | 68.56, 68.18, 68.84, 69.01 | 67.62, 67.56, 67.92, 67.63 | model, `model_sndr` |
| the worst tone's three seeds, lowest to highest | | 68.52 to 69.57 | 67.74 to 68.41 | 67.20 to 67.90 | model, `model_sndr`, 2547 Hz at every corner |
| SQNR at -6 dBFS, noiseless, worst of four tones | | 71.37 | 69.88 | 68.77 | model, `model_sndr` |
| SNDR, long record, 2560 clocks, 3.6 kHz (bin 9) | at least 66 dB | 70.1 | | | extracted core, `conversion_long`, noiseless; model for the same record 73.4 dB noiseless, 70.0 dB mean (sd 1.6 dB) over 32 noisy chunks |
| SNDR, sine record, 2048 clocks, 3.5 kHz (bin 7) | at least 66 dB | 74.1 | 66.6 | 69.8 | extracted core, `conversion`, noiseless |
| the same without its harmonics, and its second harmonic | | 77.0, -77.2 dBc | 70.6, -68.7 dBc | 79.8, -70.2 dBc | extracted core, `conversion` |
| model for the same record, noiseless | | 77.7 | 69.4 | 70.5 | model, `conversion` |
| model over 32 chunks of 2048 clocks with noise, mean and sd | | 70.4, 2.2 | 69.6, 2.9 | 70.0, 1.9 | model, `conversion` |
| full scale, differential peak, densities corrected by the array's charge | 0.465 to 0.535 V | 0.4984 | 0.4991 | 0.5168 | extracted core, `agreement` |
| full scale from the densities alone, 256 clocks | | 0.5000 | 0.5000 | 0.5161 | extracted core, `agreement` |
| full scale from the DAC currents times Rin | | 0.4967 | 0.4968 | 0.5143 | extracted core, `agreement`, operating point |
| full scale of the model | 0.465 to 0.535 V | 0.4968 | 0.4969 | 0.5147 | model, `model_sndr` |
| density error, model against transistors, at 0 and +-0.25 V | at most 2% FS | 0.0 | 0.0 | 0.0 | model and extracted core, `agreement`, 256 clocks |
| offset before trim | | 0.0 mV | 0.0 mV | 0.0 mV | extracted core, `agreement`, nominal devices, within one bit in 256 |
| amplifier DC gain with its load | at least 60 dB | 72.5 | 73.5 | 70.2 | extracted, `amp_ac` |
| amplifier gain at 0.4 V per side | at least 60 dB | 69.1 | 69.0 | 67.0 | extracted, `amp_swing` |
| integrator loop phase margin | at least 55 deg | 62.8 | 65.3 | 60.4 | extracted, `loop_stb`, array at code 010 |
| the same with 0.5 pF more on each virtual ground | at least 45 deg | 57.4 | 59.5 | 55.4 | extracted, `loop_stb` |
| CMFB loop phase margin | at least 55 deg | 66.8 | 63.4 | 72.3 | extracted, `cmfb_stb` |
| comparator, 1 mV after an opposite 50 mV decision | at most 100 ns | | 3.6 ns | | extracted, `comparator` |
| comparator input noise | at most 0.3 mV | 0.28 | 0.20 | 0.37 | extracted, `passive_ac` at slow (its row) and `model_sndr`'s run of it at tt and fast, .noise estimate |
| passive pole, zero and gain, loaded by the resonator pair | | 2.64 kHz, 113 kHz, 0.60 | 1.66 kHz, 92 kHz, 0.60 | 4.68 kHz, 138 kHz, 0.60 | schematic, `model_sndr`'s run of `passive_ac` |
| supply current, running | at most 50 uA | 34.0 uA | | | extracted core, `supply` |
| bias and DAC current to 90% after a supply ramp | at most 20 us | 14.2 | 17.5 | 11.0 | schematic, `startup` |
| RC error after trim | at most 15% | 1.32 | 2.52 | 0.35 | extracted core with the sequencer in d_cosim, `trim` |
| RC error after trim, 5 mismatch samples | at most 15% | up to 1.36 | | | extracted core, `trim` |
| RC at code 010 against nominal | | +1.3% | +21.4% | -16.6% | extracted core, `conversion` |
| trim code | | 010 | 001 | 011 | extracted core, `conversion` and `trim` |
| trim ladder Vbig/Vs error against 35 | at most 0.3% | 0.002 | 0.021 | 0.014 | schematic, `trimref` |
| DAC noise as the loop sees it, steered by the bit | 20 uV aimed at | 24.8 | 25.9 | 25.6 | schematic, `model_sndr`, .noise estimate, uV |
| DAC white floor in band, once | | 8.6 | 8.0 | 9.2 | schematic, `model_sndr`'s run of `dac_noise`, uV |
| DAC noise at a static bit, 46.9 Hz to 8 kHz | | 38.8 | 38.2 | 48.2 | schematic, the same run, uV |
| amplifier, resistor, passive and resonator noise from 46.9 Hz to 8 kHz | | 28.0 | 26.4 | 31.1 | extracted core, `model_sndr`, .noise estimate, uV |
| integrator output peak per side, sine record | | 0.22 V | 0.22 V | 0.25 V | extracted core, `conversion` |
| bits that differ after a restart, deviation | 0, at most 50 uV | 0, 5.1 uV | | | extracted core, `restart`, reltol = 1e-5 |

The stretch row, 72 dB from the model, is missed at every corner (67.6 dB at fast). The sine record at slow meets its row by 0.6 dB, held back by its second harmonic. A transistor record of 2048 clocks is one draw from a wide spread, as the model's chunks show, and it moves by more than 1 dB with small changes of the circuit (doc/notes/dac-switch-width.md). `make trimwindow` runs the record at tt at the codes either side of the trimmed one: 70.7 dB at 001 and 68.5 dB at 011 (doc/notes/trim-window.md).

The noise of the clocked loop is an estimate from .noise. ngspice has no periodic noise analysis and its devices are silent in a transient, so `model_sndr` takes the input-referred noise of the amplifier, the resistors, the passive section and the resonator, and the comparator's input noise, from .noise runs of the blocks and applies each to the model as seeded noise of the same power in the band. The DAC's error is drawn from the shape of its .noise spectrum and multiplied into its level, so the bit steers it. The transistor SNDR figures are noiseless.

## Model

`model/nilsa_model.sv` is a real-number SystemVerilog model of the modulator with the same pins (`bitstream` in place of `bit`, a keyword in SystemVerilog, and `cap[2:0]` for the code). Its loop filter is linear between events, so it integrates that network exactly over each step with the matrix exponential of its three states. A grid of 64 points a period, restarted at each clock edge, samples the input, and the DAC and the comparator act exactly at the edges. Drive cap and every `tm_*` pin to known levels: the model holds its state while one of them is unknown.

| part | equations (per side, voltages differential) |
|---|---|
| summing node | (u - e)/Rin + (vc - e - x)/Rz - (w + e)/Rres = FS b (1 + eps)/Rin, plus (e + x)/Rrst in trim reset |
| amplifier | dx/dt = 2 pi GBW/A0 (A0 e - x), output clipped at 1 V |
| array | C(code) dvc/dt = (e + x - vc)/Rz, C(code) = (3 + code) Cu |
| passive section | (x - w)/Ra = (w - vh)/Rb + (w + e)/Rres, Cp dvh/dt = (w - vh)/Rb; w = x and no resonator in bypass |
| comparator | decision = w + offset + n_c > 0 on the rising edge, valid after its delay |
| D-latch | b follows the decision while clk is low |
| DAC error | eps, one value a clock from a file, drawn by the bench from the shape of the DAC's .noise spectrum |
| trim input | u = tap voltage times 2 Rin/(2 Rin + 11.15 kohm) when tm_ref is high |

Here u is the differential input plus its white noise, e the virtual-ground error, x the integrator output, vc the array voltage, vh the voltage on Cp, w the comparator input and b the bit as +1 or -1. The plusargs `+nilsa_seed=N`, `+nilsa_dac_noise=FILE` and `+nilsa_noiseless` set a run's seed, its DAC error file and a run with every noise source off, so one Verilator build serves every run of a corner. The benches `model_sndr` and `agreement` size every parameter from block runs at their own corner.

| parameter | from |
|---|---|
| R_IN, R_Z, R_RES | operating point of the drawn rppd and rhigh sizes |
| C_UNIT | AC of the integrator's RC at code 010 (extracted core) |
| GAIN | `amp_ac` DC gain |
| UNITY_HZ | `loop_stb` crossover times (Rin + Rz)/Rin |
| R_SERIES, TAU_POLE, TAU_ZERO | `passive_ac` pole, zero and gain of the section loaded by the resonator pair, solved for Ra, (Ra + Rb) Cp and Rb Cp |
| COMP_NOISE, COMP_DELAY_NS | `passive_ac` comparator noise, `comparator` resolve time |
| FULL_SCALE | Rin times the sink plus source current of `dac_noise` |
| DAC error file | `dac_noise` spectrum from 1 Hz to 1 MHz over the sink plus source current, one seeded draw a seed |
| INPUT_NOISE | .noise of the integrator, passive section and resonator, input-referred, from 46.875 Hz (bin 3 of 65536 clocks, the lowest bin that the SNDR counts) to 8 kHz |

COMP_OFFSET is zero, because the nominal runs carry no mismatch. `benches/model_tb.sv` is the model's testbench, which `make sweeps` uses for the sweeps below.

## Sequencer

The sequencer is checked around the model by `benches/seq_tb.sv` (`make seqbench`) and goes through the stock OpenROAD flow for sg13g2_stdcell by `flow/seq_flow.sh` (`make flow`).

| check | figure | limit |
|---|---|---|
| self-checking bench: nine RC values over -25 to +25%, stuck comparator at 0 and 1, fifteen scripted sums, failed checks | 0 | 0 |
| reset test: unknown output bits after reset | 0 | 0 |
| routing, antenna, slew, capacitance and fanout violations | 0 | 0 |
| worst setup slack, slow_1p08V_125C, 5% derate | 465.8 ns | at least 0 |
| worst hold slack, fast_1p32V_m40C, 5% derate | 0.116 ns | at least 0 |

The figures come from `seq_bench` and `seq_flow` of the same CI run. The routed sequencer has 450 cells on a 158 by 158 um die. The bench checks each phase's `tm_*` outputs, each count against the model's own ideal count within -0.5 to +1.5 counts, the code against the trim rule applied to the sequencer's own counts, and the trimmed RC against 15%. A planted slip in the RTL, the code select adding count_pos to the wrong register, is caught with 18 failed checks (`tests/faults/seq_sum_stale_count.patch`).

## Plots

Each plot is drawn by `doc/plot_datasheet.py` (`make plots`), which names its source run in the corner of the picture.

![Output spectrum of the model at tt](images/spectrum_model.png)

The model's output spectrum at -6 dBFS and tt, 65536 clocks with its noise (model, `make sweeps`).

![Output spectrum of the transistors at tt](images/spectrum_transistors.png)

The bitstream spectrum of the long transistor record at tt, 2560 clocks (extracted core, noiseless, `conversion_long` of the CI run).

![SNDR against input level](images/sndr_level.png)

SNDR against input level at 953 Hz, from the model at tt with its noise (model, `make sweeps`). The peak lies near -2 dBFS (71.3 dB), and at 0 dBFS the SNDR falls to about 43 dB.

![SNDR against input frequency](images/sndr_frequency.png)

SNDR of a -6 dBFS sine against its frequency across the band (model, `make sweeps`).

![Full scale and RC over corners](images/corners.png)

Full scale from the DC densities of the transistors, and the integrator's RC error at code 010 and after the trim, at each corner (extracted core, CI run).

![Layout of nilsa_intrc](images/layout_nilsa_intrc.png)

The drawn integrator network: the common-centroid MIM array with its dummy ring, and the Rin, Rrst and Rz pairs as interleaved rppd segments (`make images`). `images/layout_nilsa_amp.png` and `images/layout_nilsa_comp.png` show the amplifier and the comparator.

## Limitations

- The DAC noise as the loop sees it is 24.8 to 25.9 uV (schematic, .noise estimate), over the 20 uV aimed at. Its white floor is 8.0 to 9.2 uV, and the rest is the bias core's flicker below the DAC gate filter's pole, which the bit steers onto the signal as a gain error (doc/notes/dac-flicker-noise.md).
- The stretch SNDR of 72 dB is not reached (67.6 dB at fast, model). An ideal (1 - z^-1)^2 single-bit loop at -6 dBFS gives 69.4 to 70.6 dB over 50 seeds in the measurement tests (`tests/test_measure.py`), about 56 uV of quantisation noise against the 44 uV that 72 dB allows, so 72 dB needs noise-transfer zeros in the band. The resonator pair puts them there, but the lossy passive section damps them, its pole reaches 4.7 kHz at fast, and the loop's thermal and DAC noise add about 45 uV (doc/notes/sndr-margin.md).
- The model holds no charge injection of the DAC switches and no distortion of the amplifier, so it cannot show the transistors' second harmonic (-68.7 dBc at slow). A single noiseless 2048-clock record can stand above or below the model's figure for the same record (74.1 against 77.7 dB at tt, 66.6 against 69.4 dB at slow, 69.8 against 70.5 dB at fast).
- An operating point of the integrator with its virtual grounds pulled down with its outputs finds a second DC state at slow, with both outputs at vss. The trim's reset loop did not enter it in any run of `reset_loop` (trim state applied during 1 us and 20 us supply ramps, applied on a running modulator, and applied with the outputs and virtual grounds started at vss), at tt, slow and fast. Supply ramps longer than 20 us were not run on the whole modulator.
- Full scale moves by up to 3.98% over temperature and supply at one process corner, against the 3% aimed at (`make fullscale`).
- At ff, 1.32 V, 105 C with worst-case passives, a crossing outside the locked corners, the comparator's judged 1 mV input settles at 0.967 mV, so its resolve time there is not measured (schematic, `make crossings`, doc/notes/corner-crossings.md).
