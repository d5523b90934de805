# Comparator offset from unequal coupling in the layout

The first drawn comparator passed DRC and LVS, and decided +1 mV correctly, but decided -1 mV wrong on its extracted netlist, while the schematic was right. Its offset was about 5 mV.

Cause: the latch nodes a and b carry only a few fF, so a small difference in their coupling to the clock moves the threshold. The threshold moved about 1 mV for each 0.04 fF of difference to clki. The first cut had 1.22 fF from a to clki against 1.64 fF from b, because the b crossing track ran beside a clki track. Later the clock buffer, placed next to the a buffer, added 0.045 fF to a alone.

Fix: the crossing tracks of a and b lie symmetric about the gate contacts, each between two clki tracks, the links from a and b to the logic leave from mirrored points, the clki, q and qb tracks span both sides alike, and the clock buffer sits behind the NOR gates. On the extracted netlist a to clki is 1.942 fF and b to clki 1.938 fF. Averaging each left and right pair of coupling capacitors in the extracted netlist before a run found the culprit quickly.
