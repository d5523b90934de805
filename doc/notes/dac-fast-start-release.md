# DAC fast start released during slow supply ramps

The gate lines of `nilsa_dac` (ng for the sink, pg for the source) are filtered by the weak-inversion resistors `XMRN` and `XMRP` and the 9 pF capacitors `XCN` and `XCP`, with a pole at 45 to 110 Hz. At power-up the transmission gates `XTNN`, `XTNP`, `XTPN` and `XTPP` short each line to its reference (nref, pgr) until the path is released. After the release the lines follow their references only through the filter.

Every figure below is from the schematic of `nilsa_bias` and `nilsa_dac`. The `startup` testbench ramps the supply of three copies in 1 us, 1 ms and 10 ms and prints the latest time, counted from the end of each ramp, at which the bias core, the sink or the source is still outside 10% of its final current. You can repeat the figures with `signoff sim signoff/nilsa.toml startup --corner CORNER --out build/NAME` and, for the crossings, `signoff sim benches/crossings.toml startup --corner ss_cold_high,ff_hot_low,ss_passives_fast,ff_passives_slow -j 2 --out build/NAME`.

## What was seen

The path used to be held by a timer: `XMTC` charged the 3 pF `XCT` from the supply's first volts, and `XI1` released the path 150 to 280 us later. A 1 us or 100 us ramp ends before that, so the previous `startup` testbench (1 us and 100 us ramps) printed 14.2, 17.5 and 11.0 us at tt, slow and fast. On a slower ramp the timer released while the supply was still low, and the lines were left at their low-supply values. The sink recovered within 0.4 ms, but the source line moves back only at the slew rate of `XMRP` (2 to 3% of the current a millisecond).

| ramp | corner | release after start | supply at release | source at release | source settles after the ramp |
|---|---|---|---|---|---|
| 1 ms | slow | 0.695 ms | 0.75 V | 44% low | 15.4 ms |
| 1 ms | tt | 0.519 ms | 0.62 V | 55% low | 18.6 ms |
| 1 ms | fast | 0.345 ms | 0.46 V | 71% low | 10.0 ms |
| 10 ms | slow | 4.94 ms | 0.53 V | 81% low | 29.6 ms |
| 10 ms | tt | 3.39 ms | 0.41 V | 87% low | 27.4 ms |

At fast the line followed the 10 ms ramp closely enough that the source was inside its band when the ramp ended. These figures come from a 60 ms transient of the previous cell, because the new testbench refuses that cell: its source current still moves by 5.2% between 16 to 18 ms and 18 to 20 ms at slow.

## Cause

A timer counted from the first volts measures nothing about the supply. It releases at a fixed time, so every ramp longer than that time leaves the lines off their references. A level detector does not help either, because the DAC current rises by about 4% for every 100 mV of supply up to its final value, which is 1.08 V at slow and 1.32 V at fast. A release anywhere below the final supply would leave the line lagging by the current's change over the rest of the ramp.

## Fix

The path is now held while the supply rises and released once it stops. The 6 pF capacitor `XCS` is charged from vdd through the pmos diode `XMSD`, so the diode carries C*dVdd/dt (0.65 nA on a 10 ms ramp to 1.08 V). `XMSM` returns 64 times that current into the nmos mirror `XMSN` and `XMSO`, which holds the timer low against `XMTC`. `XMTC` still copies pgm, so the timer charges only once the bias runs. When the supply stops, the diode current decays as n*Vt*C/t, the timer charges, and `XI1` releases the path 1.0 to 3.7 ms later. Once fast falls, `XMSL` cuts the hold path and `XMSR` ties the slope node to vdd, so supply steps and ripple cannot engage the path again. `XMSR` also gives the operating point a defined slope node. The node `timer` still rises at the release, so the `.ic` and `.nodeset` of the timer at vdd in `conversion.py`, `loop_stb` and `cmfb_stb` still mean a released path.

The gate filter, the references, the output devices, their resistors and the steering switches are unchanged. `dac_noise` gives the same figures as before:

| corner | dac_band_uv before, after | dac_low_uv before, after | sink, source before and after |
|---|---|---|---|
| tt | 9.7567, 9.7567 | 38.829, 38.829 | 0.51111, 0.48245 uA |
| slow | 8.9587, 8.9588 | 38.185, 38.185 | 0.47214, 0.44002 uA |
| fast | 11.428, 11.428 | 48.181, 48.181 | 0.58175, 0.54432 uA |

In trim mode (tm_open high) the sink and source give 0.519 and 0.483 uA at tt, 0.476 and 0.440 uA at slow, and 0.595 and 0.546 uA at fast, the same as the previous cell, with under 40 pA on vgp and vgn. The added standing current is 0.1 nA or less at tt and slow and 3.2 to 3.4 nA at fast, ff_hot_low and ff_passives_slow, where the leakage of `XMSM` flows through `XMSN`.

## Results

`startup` after the change, with `nilsa_bias` as committed (the core without the cascode `XMNK`), settling in us after ramps of 1 us, 1 ms and 10 ms, and the release of the path counted from the end of each ramp:

| corner | core | sink | source | settle_us | release after the ramp |
|---|---|---|---|---|---|
| tt | 1.06, 0, 0 | 13.6, 0, 0 | 13.6, 0, 0 | 13.6 | 2.0, 1.9, 1.6 ms |
| slow | 0.76, 0, 0 | 17.1, 0, 0 | 15.6, 0, 0 | 17.1 | 2.1, 2.0, 1.8 ms |
| fast | 0.72, 0, 0 | 10.5, 0, 0 | 10.5, 0, 0 | 10.5 | 1.8, 1.7, 1.3 ms |
| ss_cold_high | 0.49, 0, 0 | 16.2, 0, 0 | 16.2, 0, 0 | 16.2 | 2.1, 2.0, 1.8 ms |
| ff_hot_low | 0.86, 0, 0 | 9.5, 0, 0 | 9.5, 0, 0 | 9.5 | 1.8, 1.7, 1.3 ms |
| ss_passives_fast | 0.84, 0, 0 | 11.9, 0, 0 | 10.8, 0, 0 | 11.9 | 1.4, 1.3, 1.1 ms |
| ff_passives_slow | 0.77, 0, 0 | 13.3, 0, 0 | 13.3, 0, 0 | 13.3 | 2.7, 2.6, 2.3 ms |

With the cascoded core (`XMNK`) in `nilsa_bias` the testbench printed 13.8, 17.8 and 10.6 us at tt, slow and fast and 9.6 to 16.1 us at the four crossings. At ss, 1.08 V, 105 C (wcs passives) the path is released 3.7, 3.6 and 3.1 ms after the ramps, and the worst settling is 15.1 us.

From 50 us after each ramp to the end of the record every current stays within 0.5% of its final value, except the source at tt (0.8%) and at fast, ff_hot_low and ff_passives_slow (1.3 to 2.1%). The source steps by that much at the release, because leakage into pg leaves an offset of about 10 mV across `XMRP` (doc/notes/dac-flicker-noise.md). The released value equals the operating point's.

On a 10 ms ramp `XMSM` delivers at least 3.3 times the current of `XMTC` (ff_hot_low, lowest), so 20 ms ramps are still held at fast, ff_hot_low and ff_passives_slow, and 35 ms ramps at tt and ss_passives_fast. At ff_hot_low a 35 ms ramp releases at 20.7 ms. After the release at slow, fast, ss_cold_high and ff_hot_low, a step of +50 mV, a 20 mV ripple at 10 kHz, a dip to 0.8 vdd for 100 us and a step of -100 mV left fast below 0.3 mV.

The planted fault `startup_kick_grounded.patch` still fails the row: at slow the core takes 352 us and the sink 367 us after the 1 us ramp. At tt it passes with 17.8 us, as it did with the previous testbench and cell (18.4 us), so the fault is caught at slow only.

## Operating point of the output stage

The comments on the sink, the source and the steering switches of `nilsa_dac` were corrected to an operating point of `nilsa_bias` and `nilsa_dac` with vgp and vgn held at vdd/2 by a source, as in `dac_noise`, and the bit static (schematic). The output resistance is taken from the change of each current when both virtual grounds move together by 20 mV. Both bit states give the same figures with the switches exchanged.

| corner | sink Vds - Vdsat | source Vds - Vdsat | nmos switch Vds | pmos switch Vds | sink, source output resistance |
|---|---|---|---|---|---|
| tt | 67 mV | 69 mV | 2.6 mV | 17 mV | 29, 136 Mohm |
| slow | 28 mV | 17 mV | 3.7 mV | 37 mV | 34, 101 Mohm |
| fast | 79 mV | 93 mV | 2.8 mV | 12 mV | 24, 99 Mohm |
| ss, 1.08 V, 105 C, wcs | -38 mV | -34 mV | 4.7 mV | 27 mV | 9.6, 15.0 Mohm |
| ff, 1.08 V, 105 C, bcs | -9 mV | -4 mV | 3.5 mV | 17 mV | 14.3, 25.0 Mohm |
| ss_passives_fast | 17 mV | -1 mV | 4.6 mV | 43 mV | 26, 41 Mohm |

With bcs passives at ss, 1.08 V, 105 C the output resistance falls further, to 4.9 and 7.1 Mohm.

## Attempts

1. An nmos diode from the capacitor to vss with a 64-unit nmos mirror onto the timer. At ff and 105 C the thin-oxide mirror (32 um by 4 um) leaks 360 nA at a Vgs of 0, so the path was never released at fast.
2. A timer that counts down, with its capacitor to vdd, a pmos slope mirror holding it at vdd and an nmos sink from idac releasing it. With a 0.15 um wide slope diode the mirror only just matched the sink at fast on a 10 ms ramp (0.27 nA of margin). With 0.5 um fingers it held at every corner, but its timer node sits at vdd while the path is on, and `conversion.py`, `loop_stb` and `cmfb_stb` set that node to vdd to start with the path released.
3. The present pmos slope mirror with a 0.15 um by 16 um nmos pair and `XMTC` at 0.15 um by 80 um (about 4 nA). Each device of the pair leaks 1.7 nA at ff and 105 C, and at ff_passives_slow the leakage exceeded `XMTC` by 0.1 nA, so the path stayed on.
4. A thick-oxide nmos pair (`sg13_hv_nmos`). It leaks nothing, but it needs about 0.7 V of supply before it holds the timer, while `XMTC` already charges from about 0.6 V. On the 10 ms ramp the path was released at 5.4 ms at slow, and the source came out 50% low (`startup` printed 3112 us at slow, 3792 us at ss_passives_fast and 2782 us at ss_cold_high).
5. The present circuit without `XMSR`. Every transient passed, but at ss, 1.08 V, 105 C the operating point failed gmin and source stepping, and the transient fallback ended with the path engaged and the sink at 0.26 uA.

## Not covered

A supply that pauses for more than about 1 ms below its final value releases the path there, because only the slope is sensed. A supply dip does not engage the path again, and the timer is reset only when the supply falls far enough to discharge `XCT`. No mismatch run and no extracted run were made.
