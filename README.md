# Nilsa

Nilsa is a continuous-time, second-order, single-bit delta-sigma modulator for IHP SG13G2. It converts an 8 kHz band at 1.024 MHz (OSR 64) from a 1.08 to 1.32 V supply over -40 to 105 C, for an industrial sensor-transmitter chip. Its loop filter is one active-RC integrator followed by a passive RC pole-zero section, so a single amplifier does the work of two. The technique follows "A Continuous-Time Sigma-Delta Modulator with a Hybrid Loop Filter and Capacitive Feedforward" (Huang, Lin, Huang and Liu, Microelectronics and Solid State Electronics, 2012), sections 2.1 to 2.4.

```
 inp/inn --Rin--+--[nilsa_amp]--+--Ra--+--[nilsa_comp]--[nilsa_dlatch]--+--> bit
                |   Rz + C(code) |      |   Rb + Cp   clk      /clk     |
                +<---------------+      +---                            |
                +<------------------Rres, crossed-------+               |
                +<--------------------------[nilsa_dac]<----------------+
                      filtered Idac from nilsa_bias (PTAT + CTAT)
```

The comparator samples on the rising clock edge, and the D-latch passes its decision to the DAC on the falling edge. Rz in series with the capacitor array and Rb in series with Cp give the two zeros that absorb this half-period delay. A resistor pair Rres (4 Mohm rhigh, inside `nilsa_passive`) feeds each passive output back to the opposite virtual ground. This local feedback, as in section 2.3 of the paper, turns the loop filter's two poles into a resonance in the band, so the noise-transfer zeros move from DC to 2.3, 3.2 and 5.2 kHz at slow, tt and fast (model). The lossy section damps them to a Q of 1.0 to 1.3. The pair is open in trim mode. A production trim measures the RC product once and sets the 3-bit capacitor code, run by the SystemVerilog sequencer in `rtl/`. The sequencer drives the ladder enable `tm_ref` and four one-hot tap selects (`tm_big_pos`, `tm_big_neg`, `tm_small_pos`, `tm_small_neg`) in place of the plan's `tm_big` and `tm_neg`, so no static decode sits in the analog core. The array unit is 1.173 pF, so C(010) = 5.865 pF, with Rz = 139.5 kohm (Rz*C = 0.84 T) and Rin = 500 kohm.

## Results

Every figure below is from one `signoff run signoff/nilsa.toml` in a clean clone of the project, at the corners tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 105 C). nilsa_amp, nilsa_intrc and nilsa_comp are simulated from their extracted layouts (capacitance only, reduced by `layout/reduce.py`), and the other blocks from their schematics.

| row | limit | worst | where | status |
|---|---|---|---|---|
| SNDR at -6 dBFS, model with noise from .noise, 65536 clocks, worst of four tones (1 to 6 kHz) over three seeds | at least 66 dB | 67.56 dB at 2547 Hz (seeds 67.20 to 67.90) | fast | met (model); 69.06 dB at tt, 68.18 dB at slow |
| SNDR, stretch (printed only) | at least 72 dB | 67.56 dB | fast | missed (model) |
| model against transistors, density at 0 and +-0.25 V | at most 2% FS | 0.0% FS | every corner | met (model and extracted core) |
| amplifier DC gain with its load | at least 60 dB | 70.2 dB | fast | met (extracted) |
| integrator loop phase margin | at least 55 deg | 60.4 deg | fast | met (extracted) |
| loop margin with 0.5 pF more on each virtual ground (project row) | at least 45 deg | 55.4 deg | fast | met (extracted) |
| CMFB loop phase margin | at least 55 deg | 63.4 deg | slow | met (extracted) |
| comparator, 1 mV resolved after an opposite decision | at most 100 ns | 3.6 ns | slow | met (extracted) |
| comparator input noise, .noise estimate (project row) | at most 0.3 mV | 0.20 mV | slow | met (extracted) |
| supply current, running | at most 50 uA | 34.0 uA | tt | met (extracted core) |
| bias and DAC start-up, 90% | at most 20 us | 17.5 us | slow | met (schematic) |
| SNDR, long record (2560 clocks, 3.6 kHz, noiseless) | at least 66 dB | 70.1 dB | tt | met (extracted core) |
| SNDR, sine record (2048 clocks, 3.5 kHz, noiseless) | at least 66 dB | 66.6 dB | slow | met (extracted core); 74.1 dB at tt, 69.8 dB at fast |
| RC error after trim | at most 15% | 2.5% | slow | met (extracted core) |
| RC error after trim, 5 mismatch samples | at most 15% | 1.36% | tt | met (extracted core) |
| full scale, densities corrected by the array's charge (project row) | 0.465 to 0.535 V | 0.517 V | fast | met (extracted core); 0.498 V at tt, 0.499 V at slow |
| full scale of the model (project row) | 0.465 to 0.535 V | 0.515 V | fast | met (model) |
| amplifier gain at 0.4 V per side (project row) | at least 60 dB | 67.0 dB | fast | met (extracted) |
| trim ladder Vbig/Vs error against 35 (project row) | at most 0.3% | 0.021% | slow | met (schematic) |
| restart of a segmented record (project rows) | no bit differs, at most 50 uV | 0 bits, 5.1 uV | tt | met (extracted core) |
| sequencer bench and reset test | 0 failures, 0 unknown bits | 0, 0 | | met (Icarus, around the model) |
| sequencer flow: violations, setup slack at slow, hold slack at fast, 5% derate | 0, at least 0, at least 0 | 0, 465.8 ns, 0.116 ns | | met (OpenROAD, sg13g2_stdcell) |

The four planted faults are caught: a grounded start-up kick (`bias_startup`), a DAC reference fed at 1.5 times its current (`model_full_scale`), an array unit on the wrong code bit in the layout (LVS of `nilsa_intrc`) and a slip in the sequencer's code select (`seq_bench`). The datasheet, `doc/datasheet.md`, gives every figure with its run and the model's equations.

Each conversion record runs at the capacitor code that the trim picks at its corner (001 at slow, 010 at tt, 011 at fast). In the newest clean-clone CI run (extracted core, noiseless, 64 + 2048 clocks at 3.5 kHz) the integrator outputs peak at 0.22, 0.23 and 0.25 V per side at tt, slow and fast. Beside each transistor record the bench prints its harmonics and the model's figures for the same tone, length and code, because a 2048-clock record scatters: 32 chunks of that length cut from one model record with noise spread with an sd of 2.4 to 2.6 dB in that run. The sine record at tt meets its row by 1.8 dB (67.84 dB) and is held back by its second harmonic (-69.9 dBc, 72.1 dB without it), whose cause is not found (doc/notes/amp-headroom-swing.md). The model's worst tone over three seeds gives 69.06 dB at tt (2547 Hz, seeds 68.54 to 69.45), 68.71 dB at slow (5984 Hz, seeds 68.20 to 69.24) and 67.62 dB at fast (2547 Hz, seeds 67.41 to 68.07), 65536 clocks, so it misses the 69 dB aimed at by 0.3 dB at slow and 1.4 dB at fast (doc/notes/sndr-margin.md). The DAC noise that the loop sees is 22.2, 18.9 and 26.0 uV at tt, slow and fast (schematic, .noise estimate), over the 20 uV aimed at at tt and fast. `signoff/pending` lists every open item with its reason, and `doc/notes/` keeps each design failure met so far. The findings of the landed design's second review on power-up, trim reset, the bias's CTAT branch and the amplifier's headroom and swing are answered in rows L1 to L7 of doc/design_review.rst; full scale over temperature and supply still misses +-3% (3.98%, `make fullscale`, schematic). Its findings on the reduced extraction's capacitance, the array's bit-0 placement and the CI's CPU over 4 hours are not worked yet.

The whole-modulator transients run in segments of 64 clocks that restart from node voltages, because a continuous run stops every few hundred clocks on a simulator fault (doc/notes/segmented-records.md). A clock costs 0.88 to 1.18 s of CPU with the whole machine loaded. The last two clean-clone CI runs gave the same figures and took 2738 s and 3266 s on 8 cores, over the 45 minutes aimed at, and their processes used 280 and 344 minutes of CPU, over the 4 hours that the plan allows. The second ran every clock of `conversion_long` about 20% slower (1.18 against 0.98 s of CPU a clock) for the same work. The longest bench, `conversion_long`, took 2576 s and 3080 s, and its length sets the time of the whole run. The newest clean-clone CI run, with the redrawn amplifier, the slope-released DAC start and the 2048-clock long record, passed in 5545 s and used 666 minutes of CPU, because a clock cost 2.17 to 2.27 s of CPU on that machine; it gave 67.84, 70.41 and 68.78 dB for the sine records at tt, slow and fast and 70.82 dB for the long record (extracted core, noiseless). The table above still holds the figures of the run before it.

## Layout

The integrator core and the comparator are drawn by one KLayout script, `layout/nilsa_layout.py`, from the kit's PCells. `make layout` draws them, and `signoff extract` matches and extracts each (capacitance only). The other blocks are simulated from their schematics.

| cell | area | contents |
|---|---|---|
| nilsa_amp | 14,979 um2 | input pair as 20 units in ABBA order with end dummies, mirrored loads and second stage, the Miller pairs, and the CMFB sense and reference resistors as interleaved rhigh segments |
| nilsa_intrc | 68,046 um2 | 4 by 5 common-centroid MIM array with a dummy ring, Rin, Rrst and Rz pairs as interleaved rppd segments with end dummies, and one row of switches and inverters |
| nilsa_comp | 1,853 um2 | input pair with end dummies, a mirror-symmetric latch, the kickback and integration MIMs, and the logic to one side |

Magic's netlist holds every finger and resistor segment as a device of its own, which doubles the CPU of a modulator transient. `layout/reduce.py` joins them back into the schematic's devices and keeps all of the wiring capacitance, and the modulator's benches simulate that netlist, which signoff holds to the schematic. Each drawn cell also has its own configuration (`signoff/nilsa_amp.toml`, `signoff/nilsa_intrc.toml`, `signoff/nilsa_comp.toml`) that runs DRC, LVS and one row on Magic's own netlist.

![nilsa_intrc](doc/images/layout_nilsa_intrc.png)

## Using it

You need the machine's EDA tools (ngspice 45, Verilator, Icarus Verilog, KLayout, Magic and Netgen, OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with numpy) and the IHP SG13G2 PDK under `$PDK_ROOT`. The project also needs `signoff`, the sign-off tool installed on the machine. It simulates every bench at the typical, slow and fast corners and holds each figure to the specification. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Each of these commands does its own set-up on a fresh machine:

| command | what it does |
|---|---|
| `make convert` | draws and extracts the core when its netlists are missing or older than the layout scripts, runs a short sine record (1536 clocks) of the whole transistor modulator at typical and prints its progress and its SNDR (`conversion_short.sndr_db`), in about 21 minutes. Only 3 noise bins lie in its band, so this SNDR is a coarse estimate. `make convert RECORD=long` runs the long record (`conversion_long`, 64 + 2048 clocks at 3.0 kHz) in about 40 minutes. Both times are for an idle machine (0.76 s of CPU a clock); with all eight cores busy a clock took 0.9 to 2.2 s of CPU in the records run so far |
| `make test` | runs the measurement tests, then `signoff run signoff/nilsa.toml` on every bench and corner |
| `make review` | prints the DAC noise estimate from .noise, the passive section's pole and zero with the comparator's input noise at each corner, and the switch on-resistance at slow and at ff, 105 C, 1.08 V |
| `make overload` | runs a 0.45 V peak input at slow for the middle half of 1024 clocks and prints the recovery after it falls back to 0.25 V |
| `make duty` | runs the sine record with the clock high for 45% and 55% of the period at tt and slow |
| `make trimwindow` | runs the sine record (2048 clocks) at tt at the trimmed code 010 and at 001 and 011, side by side, and prints each record's SNDR and integrator peak, in about 35 minutes on three cores |
| `make crossings` | runs each block's bench at the corner crossings that the specification allows (`benches/crossings.toml`) |
| `make fullscale` | sweeps full scale from the DAC currents times Rin over tt, ss and ff, -40 to 105 C and 1.08 to 1.32 V (schematic), tables each point's deviation from its process corner's 27 C, 1.2 V value, and fails when one lies outside +-3% |
| `make layout` | draws nilsa_amp, nilsa_intrc and nilsa_comp, extracts them and reduces the netlists for the transients |
| `make images` | writes the layout pictures in `doc/images/` |
| `make seqbench` | runs the sequencer's self-checking Icarus bench and reset test around the model |
| `make flow` | runs the sequencer through the stock OpenROAD flow for sg13g2_stdcell and prints its violations and its setup and hold slack |
| `make sweeps` | runs the model's SNDR against input level (-80 to 0 dBFS) and input frequency at typical |
| `make plots` | draws the datasheet's plots in `doc/images/` from the sweeps and from the last whole `signoff run` (installs matplotlib) |

CI runs `.ci/run`, which calls `make test` and prints `signoff/pending`, each bench's run time and the CPU time of the whole run. `make test` draws the core first and runs `signoff run` on `signoff/nilsa_amp.toml`, `signoff/nilsa_intrc.toml` and `signoff/nilsa_comp.toml` (DRC, LVS and one row of each drawn cell alone) before `signoff/nilsa.toml`.

## Project folders

| folder | contents |
|---|---|
| `cells/` | one leaf subcircuit a file, and the levels `nilsa_int` and `nilsa_mod` |
| `benches/` | ngspice decks, the trim and conversion command benches and their shared ngspice helpers |
| `rtl/` | the trim sequencer and its d_cosim wrapper |
| `model/` | the real-number SystemVerilog model of the modulator |
| `flow/` | the sequencer's OpenROAD flow configuration, constraints and script |
| `layout/` | the KLayout script that draws the core, the netlist reduction and the picture script |
| `measure/` | SNDR, full scale and trim-code measurement code |
| `signoff/` | the sign-off configurations of the modulator and of each drawn cell, the locked limits and the pending list |
| `tests/` | measurement tests, their inputs and the planted faults |
| `doc/` | the datasheet, the design review table, notes on design failures, the plots and layout pictures and their generator |
