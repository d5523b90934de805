# Transients stopped with 'timestep too small'

Whole-modulator transients stopped after 2 to 1100 us with 'Timestep too small', mostly naming node clk. Changing the clock source impedance, its edge time, the integration method, xmu, abstol or a smooth clock source only moved the failure to another time.

Cause: nodes of almost no capacitance in `nilsa_dac`. Its wire loads were 1 to 3 fF, on nodes such as the steering nodes between each current source and its three switches, the self-cascode midpoints and the steering gates. The switch-gate edges kicked them by a large part of the supply, and Newton could not follow at some steps. With a stub DAC the same deck ran 300 us at fast. Keeping the DAC but giving each of its nodes at least 10 fF also ran 300 us at fast, while a plain-resistor filter, direct switch drive or single-device current sources each still failed within 4 us.

Fix: every wire load in `nilsa_dac` is at least 10 fF, and the steering nodes carry 20 fF, which is what they will carry once drawn. The configurations also set `rshunt=1e12` (1 TOhm from every node to ground, 0.6 pA at mid-supply), because the capacitor units of an unselected code bit are left floating behind their switches.
