# Trim's RC deck was assumed to draw the trim deck's mismatch

The `trim` bench measures RC in a second deck, an AC run of the modulator body at the selected code. Its comment claimed that this deck draws the same mismatch as the trim deck because the instances come first and in the same order. Nothing showed it, so a mismatch sample could have judged the code of one draw against the RC of another.

Cause: ngspice draws the kit's mismatch values in the order in which it expands the instances. The two decks place the modulator differently (one subcircuit instance against a flattened body), and any device placed ahead of it shifts every draw.

Fix: both decks read 28 draws after their analysis and the bench fails when any differ. The draws are the rsh mismatch (`nsmm_rsh`) of Rin, Rrst and Rz, the capacitance of each of the 20 array units, and `delvto` of the amplifier's input pair. In the six `trim` runs at tt (nominal and the five mismatch samples, schematic) the decks agreed on every draw. The check itself was tried on both decks with a tt mismatch header written by hand (seed 10001) and a two-clock trim run. The decks agreed, and one rppd placed ahead of the body in the RC deck shifted the draws by one device (XRINP read the value that XRINN drew in the trim deck), which the comparison reported as a failure.
