# CMFB loop could not be opened from a testbench

The first `cmfb_stb` deck broke the loop at the amplifier outputs. It measured a loop gain of -55 dB at 1 kHz, rising with frequency.

Cause: the common-mode sense resistors sat inside `nilsa_amp` on its output nodes, so the CMFB loop never crossed the break. The deck measured only the common-mode path through the integrator network.

Fix: the sense resistors have their own pins (`senp`, `senn`), tied to the outputs in `nilsa_int`. `cmfb_stb` breaks the loop between the outputs and those pins, and the outputs still drive the real load. It then printed 66 degrees at 0.31 MHz (tt, schematic).
