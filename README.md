# Nilsa

Nilsa is a continuous-time, second-order, single-bit delta-sigma modulator for IHP SG13G2. It converts an 8 kHz band at 1.024 MHz (OSR 64) from a 1.08 to 1.32 V supply over -40 to 105 C, for an industrial sensor-transmitter chip. Its loop filter is one active-RC integrator followed by a passive RC pole-zero section, so a single amplifier does the work of two. The technique follows "A Continuous-Time Sigma-Delta Modulator with a Hybrid Loop Filter and Capacitive Feedforward" (Huang, Lin, Huang and Liu, Microelectronics and Solid State Electronics, 2012), sections 2.1 to 2.4.

```
 inp/inn --Rin--+--[nilsa_amp]--+--Ra--+--[nilsa_comp]--[nilsa_dlatch]--+--> bit
                |   Rz + C(code) |      |   Rb + Cp   clk      /clk     |
                +<---------------+      +---                            |
                |                                                       |
                +<--------------------------[nilsa_dac]<----------------+
                      filtered Idac from nilsa_bias (PTAT + CTAT)
```

The comparator samples on the rising clock edge, and the D-latch passes its decision to the DAC on the falling edge. Rz in series with the capacitor array and Rb in series with Cp give the two zeros that absorb this half-period delay. A production trim measures the RC product once and sets the 3-bit capacitor code, run by the SystemVerilog sequencer in `rtl/`.

## Results

Every figure below is from the transistor schematics with estimated wire loads (no layout is drawn yet), from one `signoff run signoff/nilsa.toml` on a clean clone of the project, at the corners tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 105 C).

| row | limit | worst | where | status |
|---|---|---|---|---|
| amplifier DC gain with its load | at least 60 dB | 66.6 dB | fast | met (schematic) |
| integrator loop phase margin | at least 55 deg | 76.1 deg | fast | met (schematic) |
| CMFB loop phase margin | at least 55 deg | 65.3 deg | tt | met (schematic) |
| comparator, 1 mV resolved | at most 100 ns | 3.0 ns | slow | met (schematic) |
| supply current, running | at most 50 uA | 33.9 uA | tt | met (schematic) |
| bias and DAC start-up, 90% | at most 20 us | 14.9 us | slow | met (schematic) |
| RC error after trim | at most 15% | 2.2% | slow | met (schematic) |
| RC error after trim, 5 mismatch samples | at most 15% | 1.5% | tt | met (schematic) |
| trim ladder Vbig/Vs error (project row) | at most 0.3% | 0.13% | slow | met (schematic) |
| SNDR, long record | at least 66 dB | none | tt | open: the transient stops at 617 us |
| SNDR, short record | at least 66 dB | 63.8 dB | fast | open: under the limit at fast, and the transient stops at tt and slow |
| full scale (project row) | 0.465 to 0.535 V | 0.520 V | fast | open: no figure at tt and slow |
| SNDR from the model, and model agreement | at least 66 dB, at most 2% FS | none | | open: the model is not built |
| sequencer bench, reset test and flow | | none | | open: not built |

The fast conversion run finished, but that run wrote an empty run record, so signoff took no figure from it. Its 63.8 dB and 0.520 V come from the project's post script run afterwards on that run's own bitstream. `signoff/pending` lists every open row with its reason, and `doc/notes/` keeps each design failure met so far.

## Using it

You need the machine's EDA tools (ngspice 45, Verilator, Python 3 with numpy) and the IHP SG13G2 PDK under `$PDK_ROOT`. The project also needs `signoff`, the sign-off tool installed on the machine. It simulates every bench at the typical, slow and fast corners and holds each figure to the specification. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Each of these two commands does its own set-up on a fresh machine:

| command | what it does |
|---|---|
| `make convert` | runs the whole transistor modulator at typical for 4096 clocks and prints its SNDR (`conversion_long.sndr_db`); at present the transient stops at 617 us, as the results above say |
| `make test` | runs the measurement tests, then `signoff run signoff/nilsa.toml` on every bench and corner |
| `make review` | prints the DAC noise estimate from .noise at each corner, which no locked row judges |

`make test` takes over an hour, because the conversion benches simulate thousands of clocks of the whole circuit at transistor level. CI runs `.ci/run`, which calls `make test` and prints `signoff/pending` and each bench's run time.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | one leaf subcircuit a file, and the levels `nilsa_int` and `nilsa_mod` |
| `benches/` | ngspice decks, the trim command bench and the conversion post script |
| `rtl/` | the trim sequencer and its d_cosim wrapper |
| `measure/` | SNDR, full scale and trim-code measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | measurement tests, their inputs and the planted faults |
| `doc/` | the design review table and notes on design failures |
