# Benches latched with every node at 0 V

The first `amp_ac` deck closed a DC servo from each output to the opposite input through 1 GH, and the first `loop_stb` deck put 1 GH across each integrator capacitor. Both settled with the outputs, the inputs and the tail at about 0 V, and printed -35 dB of gain.

Cause: those servos also carried the common mode. With the input common mode tied to the output common mode, the state with the input pair off and the outputs at ground is a valid operating point.

Fix: both decks servo only the differential output, through a voltage-controlled source behind a 1 GOhm and 1 F low-pass, and leave the input common mode at vdd/2.
