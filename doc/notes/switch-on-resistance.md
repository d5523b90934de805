# Transmission-gate on-resistance at the cold corner

Every analog switch of the signal path (code, reset, trim-select, bypass and zero-branch switches in `nilsa_intrc` and `nilsa_passive`) is the same transmission gate of an NMOS 4/1 and a PMOS in two fingers, both with L = 1 um. The `switch_ron` bench passes 1 mV through one gate and sweeps its level from 0.3 to 0.8 V.

Failing case: with a PMOS of 8/1 the gate reached 5.2 kohm at 0.67 V at slow (ss, 1.08 V, -40 C), over the 5 kohm the plan sets. The NMOS is nearly off there, with a Vgs of 0.41 V, so the PMOS carries the current alone.

Fix: the PMOS is 10/1 in every such gate. The worst on-resistance is then 4.4 kohm at slow and 2.5 kohm at ff, 105 C and 1.08 V (`make review`, schematic devices).
