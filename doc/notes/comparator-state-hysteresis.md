# Comparator kept its last decision at 6 mV

In the first whole-modulator runs the bitstream formed runs of three to eight equal bits. The integrator swung to the rails, and about one decision in fourteen disagreed with the sign of a 5 to 7 mV input.

Cause: the NAND SR latch was driven straight from the StrongARM nodes a and b. The gate capacitance that each NAND presents depends on the state it holds, so the side that won the last decision was slower the next time. This acted as several mV of hysteresis.

Fix: an inverter buffers each of a and b. Both inverters are in the same state before every decision, so they load a and b alike, and a NOR SR latch follows them. The loop then toggled as a second-order modulator should (tt, schematic).
