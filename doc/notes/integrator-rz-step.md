# Slow and fast converted at 61 and 64 dB

With each record at the code that the trim picks at its corner (001 at slow, 010 at tt, 011 at fast), the 2048-clock sine record gave 61.4 dB at slow and 63.7 dB at fast, against 70.9 dB at tt (runs of `benches/conversion.py` with C(010) = 3.91 pF and Rz = 161 kohm, schematic). The in-band floor rose toward 8 kHz, and at slow the integrator outputs reached 0.35 V per side.

Cause: each DAC edge steps the current through Rz by 1 uA, so the amplifier must step its outputs by 161 mV per side at once. Averaged over the rising DAC edges at slow, the virtual grounds parted by up to 110 mV and were still 20 mV apart 480 ns after the edge, when the comparator samples. The proportional path of the loop filter then arrives late, which acts as extra loop delay.

What was tried at slow, each on the same record:

| change | SNDR | peak per side |
|---|---|---|
| none | 61.4 dB | 0.35 V |
| Rz 1.3 times larger (Rz*C = 0.84 T) | 65.4 dB | 0.35 V |
| as above, and Cc 1.4 pF in place of 2 pF | 64.4 dB | 0.35 V |
| C 1.5 times larger and Rz*C = 0.84 T | 76.6 dB | 0.23 V |

A larger Rz*C alone gave fast 69.3 dB and tt 72.9 dB. A faster amplifier settled the step by 400 ns but did not help.

Fix: the array unit is 1.173 pF, so C(010) = 5.865 pF, and Rz = 139.5 kohm, so Rz*C = 0.84 T. The step at each DAC edge is two thirds of what it was, and the swing falls with it. With a single-bit quantiser only the shape of the loop filter counts, and scaling C up and Rz down by the same factor keeps that shape. `loop_stb` gave 77.7 degrees at fast, its worst corner, with the larger array (schematic). RC at code 010 is now 2.93 us, S_NOM 204, and the trim counts 102 at tt.
