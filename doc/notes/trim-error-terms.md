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
| tt | 010 | 204 | 1.30 | 1.30 | -3.43 | -2.17 | -1.26 | -0.005 | 0 | 0.98 |
| slow | 001 | 246 | 2.54 | -2.54 | -3.17 | -2.17 | -1.00 | 0.014 | 0 | 0.81 |
| fast | 011 | 166 | 0.37 | -0.37 | -4.12 | -2.17 | -1.95 | -0.015 | 0 | 1.21 |
| tt, 5 mismatch samples | 010 | 203 to 205 | 1.28 to 1.35 | 1.28 to 1.35 | -3.94 to -2.96 | -2.17 | -1.77 to -0.79 | -0.17 to 0.08 | 0.002 to 0.40 | 0.97 to 0.99 |

The count error stays within 2% at every corner, under the 3% that the code step leaves for all the other terms together. The figures come from the `trim` bench of a clean-clone CI run (`signoff run signoff/nilsa.toml`), a transistor run of the extracted core (reduced netlists of `layout/reduce.py`) with the sequencer in d_cosim.
