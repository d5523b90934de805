# Recovery from a 0.45 V input at the slow corner

A PTAT-only DAC current would have given a full scale of 0.39 V at -40 C, so a 0.45 V input could overload the loop there. With the PTAT plus CTAT current the full scale at slow is 0.525 V, and `make overload` checks the loop at that corner.

The record is 64 settling clocks and 1024 clocks of a 3 kHz sine (3 bins of the record), 0.25 V peak in the first and last quarter and 0.45 V peak in the middle half, at the code that the trim rule picks (001). The recovery is counted from the input's return to 0.25 V until both integrator outputs stay within 10% above their peak before the overload.

| figure | value |
|---|---|
| integrator peak per side before the overload | 0.229 V |
| integrator peak per side during the overload | 0.240 V |
| clocks to recover after the return to 0.25 V | 0 |
| longest run of equal bits after the return | 5 |

The loop did not lock up. At 0.45 V, 86% of the full scale at slow, the integrator swing rose by only 5%, so it never left its normal range (extracted core, `make overload`, 1088 clocks in 24 segments with 4 reruns, 0.71 s of CPU a clock).

## Rerun with the present DAC, bias and amplifier

The record above was made with the previous DAC cell. It was run again with the DAC of doc/notes/dac-fast-start-release.md, the bias of doc/notes/bias-ctat-headroom.md and the amplifier of doc/notes/amp-headroom-swing.md, whose full scale at slow is 0.515 V from the DAC currents times Rin (schematic, `make fullscale`), so 0.45 V is 87% of it. Same record and code (001).

| figure | value |
|---|---|
| integrator peak per side before the overload | 0.218 V |
| integrator peak per side during the overload | 0.233 V |
| clocks to recover after the return to 0.25 V | 0 |
| longest run of equal bits after the return | 4 |

The loop did not lock up, and the swing rose by 7% during the overload (extracted core, `signoff sim signoff/nilsa.toml overload --corner slow`, the run of `make overload`, 1088 clocks in 21 segments with 2 reruns, 2.04 s of CPU a clock with eight records on eight cores).
