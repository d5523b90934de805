# Stability benches reached their operating point at slow only through a transient

At slow, `cmfb_stb` and `loop_stb` failed dynamic gmin stepping, true gmin stepping and source stepping, and ngspice fell back to a transient operating point. In that state the DAC's fast-start timer was still near 0 V, its PMOS reference was off (prx at 0.18 V against 0.92 V) and the virtual grounds sat about 80 mV under vdd/2. The slow margins were taken at that point.

Cause: the DC servo of each deck filtered its error through 1 Gohm into 1 F. The gmin that ngspice steps in at node lf passes through 1 nS, the conductance of the 1 Gohm resistor, so the servo's gain moved with gmin and the stepping stalled near 5 nS. The circuit does have a proper solution: a DC sweep of the servo's transconductance from 1 uS to 1 mS reached it, with lf at -0.48 mV and the DAC reference on.

Fix: the servo filters through 1 kohm into 1 MF, the same 1e9 s time constant, in `cmfb_stb`, `loop_stb` and `amp_ac`. Each operating point then converged by dynamic gmin stepping at tt, slow and fast. With the first CMFB circuit, `cmfb_stb` at slow still fell back to a transient. With the present one it converges at every corner, and `cmfb_stb` prints the output common mode at which its margin is taken (0.540 V at slow, 0.08 mV over vdd/2, schematic). A `.nodeset` did not help, since it converged only with the exact solution's values on six nodes.

The same failure came back at the crossing of ss transistors with fast passives (ss, 1.08 V, -40 C, res and cap bcs): every stepping failed again in both benches, and the transient fallback ended with the DAC's timer at 4 mV and the outputs 1 V apart (`make crossings`). A `.nodeset` of the loop nodes alone did not help. With the timer also set to vdd in the `.nodeset`, `cmfb_stb` converged by dynamic gmin stepping. `loop_stb` converged only once its servo transconductance was also cut from 1 mA/V to 20 uA/V, which still holds the outputs within about 0.1 mV. Both now converge at every corner and crossing run.
