# Integrator loop phase margin 43 degrees with a weak lead

With Rc = 13 kohm the zero of the Miller network sat near 20 MHz, because 1/gm2 of the second stage is about 9 kohm. The `loop_stb` bench gave 43 degrees at 2.05 MHz (tt, schematic), against the 55 degree row.

Cause: the virtual-ground pole near 3 MHz takes about 40 degrees at the crossover, and the lead gave almost nothing back.

Fix: Rc = 41 kohm, so the zero leads near the crossover. `loop_stb` then printed 80 degrees at tt, 83 at slow and 77 at fast (schematic).
