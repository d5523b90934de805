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

The figures of the first signoff run are entered here once it has finished.

## Using it

You need the machine's EDA tools (ngspice 45, Verilator, Python 3 with numpy) and the IHP SG13G2 PDK under `$PDK_ROOT`. The project also needs `signoff`, the sign-off tool installed on the machine. It simulates every bench at the typical, slow and fast corners and holds each figure to the specification. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Each of these two commands does its own set-up on a fresh machine:

| command | what it does |
|---|---|
| `make convert` | runs the whole transistor modulator at typical for 4096 clocks and prints its SNDR (`conversion_long.sndr_db`) |
| `make test` | runs the measurement tests, then `signoff run signoff/nilsa.toml` on every bench and corner |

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
