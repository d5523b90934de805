# DAC steering switches are not cascodes

A comment in `nilsa_dac` described each steering switch as the outer cascode of its current. An operating point of `nilsa_bias` and `nilsa_dac` with both virtual grounds held at vdd/2 and the bit static, first high and then low, shows every on switch deep in triode instead (schematic).

| corner | nmos switch Vds, Vdsat | pmos switch Vds, Vdsat | sink, source current | sink, source output resistance |
|---|---|---|---|---|
| tt | 2.6 mV, 0.26 V | 17 mV, 0.19 V | 0.507, 0.496 uA | 34, 240 Mohm |
| slow | 3.8 mV, 0.15 V | 38 mV, 0.11 V | 0.483, 0.470 uA | 30, 330 Mohm |
| fast | 2.8 mV, 0.38 V | 12 mV, 0.30 V | 0.573, 0.531 uA | 34, 176 Mohm |

The two bit states give the same figures with the switches exchanged. The output resistance was taken from the change of each current when both virtual grounds move together by 100 mV.

Cause: the switch gates swing to the rails, and at 0.5 uA a 2 um by 1 um device drops only millivolts. An on switch is a resistor of about 5 to 8 kohm (nmos) or 23 to 120 kohm (pmos) in series with its current, and adds no output resistance. The self-cascoded pairs set it alone. Their upper devices are saturated at every corner (XMNST with 0.40 to 0.42 V against a Vdsat of 0.10 to 0.16 V, XMPST with 0.34 to 0.43 V against 0.12 to 0.17 V).

Fix: the comment now states what the operating point shows. The circuit is unchanged, because the operating point shows no fault.
