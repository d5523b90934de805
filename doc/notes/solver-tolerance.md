# reltol = 1e-3 decided mV inputs at random

To speed up the whole-modulator transient, reltol was raised to 1e-3. The `comparator` bench at slow then resolved +1, +2 and +5 mV as negative and +-10 mV correctly. This was first taken for kickback, since the passive section drives the comparator through about 55 kohm and each clock edge moved its inputs by about 60 mV in common mode. A 1 pF capacitor on each input did not make the result monotonic: +-0.3 mV then came out right and +-1 mV wrong.

Cause: with reltol = 1e-3 the Newton tolerance at 0.6 V is 0.6 mV, the size of the comparator inputs that matter. With reltol = 1e-4 the comparator resolved +-0.3 mV to +-5 mV correctly at slow, with and without the input capacitors.

Fix: reltol stays at 1e-4 or tighter (the configurations now use 1e-5, see the note on timestep failures), and the longer run time is accepted. The 1 pF input capacitors stay, to hold the common-mode kick on the passive section's output to a few mV.
