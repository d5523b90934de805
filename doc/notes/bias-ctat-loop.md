# CTAT branch of the bias oscillated near 1.7 MHz

The first CTAT branch forced the Vgs of XMC across XR2 through an NMOS and a PMOS mirror in a loop. The startup transient rang at about 1.7 MHz.

Cause: XR2 with the gate of XMC put a pole near 470 kHz, below the loop's unity gain.

Fix: the follower XMF drives XR2 directly, and 0.5 pF on node d2 is the loop's dominant pole. Only transients show it settling now; the branch has no stability run of its own.
