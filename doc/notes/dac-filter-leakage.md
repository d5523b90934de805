# DAC gate lines moved with leakage and with an early release

Three first-cut filters for the DAC gate lines each shifted the DAC current:

- A pseudo-resistor at Vgs = 0 had a resistance of GOhm to TOhm. The gate leakage of the output devices (5 pA at slow to 320 pA at fast for 24 um2) dropped up to 140 mV across it.
- A long triode NMOS with its gate at vdd leaked about 10 nA of its own at fast and moved the line by 51 mV.
- A fast-start timer that released during the 100 us supply ramp froze the lines at their low-supply values. The error then decayed with the filter's time constant of 160 us or more, and at fast the source current came out about 50% low.

Fix: weak-inversion NMOS resistors biased by replicas, 55 to 90 Mohm at every corner, smaller output gate areas, and a timer that releases 150 to 280 us after start-up, after the longest ramp. The `startup` bench then printed 12.2, 14.9 and 9.1 us at tt, slow and fast (schematic), with the DAC current the later of the two.
