# Output common mode 46 mV under its reference

On the whole modulator the integrator outputs sat at 0.554 V against 0.600 V at tt, and at 0.617 V against 0.660 V at fast. `amp_ac` put the error at -45.3, -53.2 and -41.2 mV at tt, slow and fast (schematic).

Cause: the CMFB steered only XM8C and XM9C, about 1.3 uA of the 9 uA in each side of the second stage, through a diode-loaded difference amplifier and a 2:1 mirror. Its loop gain was 14.6 dB at 1 kHz at fast. With the difference amplifier balanced, the mirror gave about 2.4 uA where 1.3 uA was needed, so the output common mode settled wherever the difference amplifier made up the rest.

Fix: the sense-side diode XM12 of the difference amplifier now drives the first-stage loads XM3 and XM4, and XM8 and XM9 carry the whole second-stage current. The common-mode loop runs through both stages and the Miller capacitors, with 63 to 65 dB of loop gain at 1 kHz, and the first stage no longer needs its 5 Mohm common-mode resistors. What is left of the error is set by how exactly XM3 copies 2.75 times the current of XM12 when the difference amplifier is balanced. XM12 is 1.115 um wide against the 1 um fingers of XM3, which holds that ratio within a few tenths of a percent at every corner. A third reference unit, XM11B, also feeds XM12 and halves the transconductance of the loop, so it crosses near 1 MHz rather than at 1.3 to 2.4 MHz and keeps 2 to 3 degrees more margin.

| figure | bench | tt | slow | fast |
|---|---|---|---|---|
| `cm_error_mv` | `amp_ac` | 0.27 | 0.36 | 0.03 |
| `dc_gain_db` | `amp_ac` | 72.8 | 73.7 | 70.6 |
| `phase_margin_deg` | `cmfb_stb` | 72.0 | 68.8 | 77.1 |
| `crossover_mhz` | `cmfb_stb` | 1.11 | 0.82 | 1.47 |
| `phase_margin_deg` | `loop_stb` | 80.3 | 83.3 | 76.8 |

With the loop open, the common mode of the first stage is held by nothing but the currents into o1n and o1p. The output conductance of the tail XMT and the C array then feed the output common mode back to the first stage in phase, and at fast the phase of the open-loop gain rises through 180 degrees near 15 kHz, where the loop gain is still above 50 dB. `cmfb_stb` therefore takes the phase modulo 360 degrees. With the loop closed, a 0.5 uA common-mode current step into both outputs of the `cmfb_stb` circuit settled within 0.5 us without ringing at tt, slow and fast (schematic).

On the circuit without XM11B, a 0.1 pF capacitor across each sense resistor was also tried. It raised the margin to about 105 degrees, but it left the loop gain flat at about -5 dB from 2.5 to 16 MHz, because above the Miller frequencies Rc makes the output common-mode impedance resistive. The capacitors were left out, so the loop gain keeps falling through the crossover.
