# Trim counted 62 clocks against the nominal 64

With a ladder ratio Vbig/Vs of 32 the ideal ramp is 32·Rrst·C/T = 64.1 clocks at code 010, but the `trim` bench counted 62 and 62 at tt (schematic). The specification asks for a nominal count of at least 64.

Cause: the ratio was sized for the ideal ramp alone. At release the current through Rz steps the output by Vs·Rz/Rin, which starts the ramp early by Rz·C = 0.646 T, and the comparator's decision reaches the sequencer through the D-latch one rising edge after the comparator samples it. Together they take about two clocks off each ramp.

Fix: the ladder units are 61, 34, 2, 34 and 61 (250 ohm each, 48 kohm and 25 uA at tt as before), so the big taps are 70/192 of vdd apart and Vbig/Vs = 35. The small taps stay at vdd/96, so the amplifier's offset enters S as before. The `trim` bench then counted 68 and 68 at tt (S = 136, schematic), and S_NOM in the sequencer is 136.

The 500 ohm span between the small taps is now 10 um wide instead of 2 um. Its contact heads were 7% of its resistance against 0.6% in the big span, and their temperature coefficient (-950 ppm/K against 170 ppm/K) moved the ratio by 0.13% at slow. At 10 um wide the head share is 1.4%, and `trimref` prints a ratio error of 0.002% at tt, 0.021% at slow and 0.014% at fast (schematic). The wider span also lowers the ratio's mismatch. A 40-seed operating-point run of the loaded ladder with the kit's mismatch models at tt gave a standard deviation of 0.63% for the 2 um span and 0.15% for the 10 um span (schematic).

The array unit was later enlarged from 0.782 to 1.173 pF (see integrator-rz-step.md), which raised the counts to 102 and 102 at tt, S_NOM to 204, and 124 and 84 each way at slow and fast (clean-clone `signoff run`, schematic).
