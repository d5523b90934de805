# Trim's RC deck found a dead operating point at slow

At slow the `trim` bench printed an AC gain of 0.0034 at 10 kHz in place of about 8.3, so rc_error_pct read 2e5 % while the trim itself had counted 82 and 82 and selected code 001 (schematic). The RC decks of four slow mismatch samples did the same.

Cause: the RC deck holds the open-loop integrator at DC with an inductor and 500 kohm from each output to the opposite virtual ground. That path also carries the common mode, and the operating point settled with both integrator outputs at 4 mV and both virtual grounds at 0.26 V, where the amplifier's input pair is off at -40 C. Nodesets of vdd/2 on those four nodes did not move it. A transient power-up, as in the trim deck, does not enter this state.

Fix: a differential servo replaces the inductors. It senses the output difference through a low-pass of 1e9 s (1 kohm into 1 MF) and injects 1 mA/V of it into each virtual ground with opposite signs, so the common mode is set by the amplifier's CMFB alone. The same RC deck serves the conversion benches, which pick their code from it. Its operating point is reached by dynamic gmin stepping at tt, slow and fast, and in the clean-clone `signoff run` it gave RC = 2.955, 3.543 and 2.430 us at code 010 at tt, slow and fast (`conversion`, schematic, C(010) = 5.865 pF).

Note that the amplifier itself has a second DC state with both outputs at vss at slow when its virtual grounds are pulled down with its outputs. The integrator's own reset path (Rrst from each output to the opposite virtual ground) has the same form.
