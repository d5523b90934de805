# Trim error terms

The trim bench splits the RC error left after the trim into its terms, each in percent of RC. The 3-bit code step alone can leave up to 11%, so every other term must stay under 3% together to keep the 15% row.

| term | meaning |
|---|---|
| `term_code_step_pct` | error at the best code for the true RC, which no count can remove |
| `term_count_pct` | S = N+ + N- against the count of an exact trim, 2 * 35 * (RC - Rz*C) / T |
| `term_ladder_pct` | loaded Vbig/Vs against 35, read in the trim transient |
| `term_offset_pct` | ((N+ - N-)/S)^2, what is left of the offsets after the two ramps |
| `term_rz_step_pct` | -Rz/(35 Rin), the ramp time lost to the Rz step at each release |
| `term_count_step_pct` | 2/S, the one-count step of the two ramps |
| `term_nominal_sum_pct` | S_NOM against the exact count at the nominal RC |

The comparator decides on clock edges, so its delay moves a trip only within a count step, and its latency through the latch is part of the nominal sum. The count error that the trim makes is the count term less the nominal-sum term.

| corner | code | S | RC error | code step | count | nominal sum | count less nominal | ladder | offset | count step |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 010 | 206 | 1.49 | 1.49 | -2.66 | -2.17 | -0.49 | -0.005 | 0 | 0.97 |
| slow | 001 | 246 | 2.54 | -2.54 | -3.17 | -2.17 | -1.00 | 0.014 | 0 | 0.81 |
| fast | 011 | 166 | 0.37 | -0.37 | -4.12 | -2.17 | -1.95 | -0.015 | 0 | 1.21 |
| tt, 5 mismatch samples | 010 | 205 to 207 | 1.47 to 1.56 | 1.47 to 1.56 | -3.14 to -2.17 | -2.17 | -0.97 to 0 | -0.17 to 0.19 | 0.01 to 0.84 | 0.97 |

The count error stays within 2% at every corner, under the 3% that the code step leaves for all the other terms together. The tt rows come from `signoff sim signoff/nilsa.toml trim --corner tt` on Magic's netlists of the drawn core, slow and fast from the same bench on the reduced netlists (`layout/reduce.py`); all are transistor runs with the sequencer in d_cosim.
