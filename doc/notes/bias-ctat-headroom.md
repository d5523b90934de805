# Headroom of the bias's CTAT branch, and full scale over temperature and supply

`nilsa_bias` forces the Vgs of `XMC` across `XR2` through the follower `XMF`, so `XMC` drains into d2 at only Vgs(XMC) plus Vgs(XMF). At ff, 1.32 V and 105 C that was 78 mV against a Vdsat of 137 mV, and `XMC` worked in triode. Full scale (Rin times the sum of the DAC's sink and source) also moved by about 4% for every 0.12 V of supply at every corner, and nothing judged it across temperature or supply.

## Changes

| device | before | now | reason |
|---|---|---|---|
| `XMF` | 2 um by 2 um | 0.3 um by 16 um | W/L of 1/53 lifts d2, so `XMC` keeps 98 mV or more above Vdsat |
| `XMN1`, `XMN2` | W/L 1 (8 um by 8 um unit) | W/L 4 (16 um by 4 um unit), same area | weak inversion, less bend of the PTAT current at the hot end |
| `XMN1` drain | n1 (diode) | n1c, shifted onto n1 by `XMN3` and `XMN4` | keeps 0.26 V or more of Vds where its Vgs falls to 0.09 V |
| `XMNK` | none | cascode of `XMN2`, gate at n1c | holds the Vds of `XMN2` against the supply |
| `XMSK` source | n1 | n1c | a kick into n1 alone holds n1c low and the cascode off |
| `XR1` | 350 um | 238 um | keeps iamp at 0.94 uA with the new core |
| `XR2` | 2900 um | 2700 um | flattest full scale from -40 to 105 C at every process corner |
| `XMPD`, `XMPI2` | 4 um by 4 um | 8 um by 8 um | four times the area against the CTAT mirror's flicker |

The halo-implanted `sg13_lv_nmos` loses output resistance even at long L (gds/Id of 0.4 to 0.5 /V at L = 8 um). While `XMN2` drained straight into p1 its Vds followed the supply, and the core current rose by 2.4% per 0.12 V. With `XMN1` as a plain diode at W/L 4, its Vds equals its Vgs, which falls to 0.09 V at ff and 105 C, so it lost current there and bent the PTAT current up by 5.2% at ff against 3.2% at tt.

## The sweep

`benches/fullscale.toml` includes `signoff/nilsa.toml` and adds 27 corners: tt with typical passives, ss with wcs and ff with bcs passives, each at -40, 27 and 105 C and at 1.08, 1.2 and 1.32 V. The deck `benches/fullscale.sp` holds `nilsa_bias` and `nilsa_dac` at an operating point with the bit high and both virtual grounds on vdd/2 from a divider of two rppd resistors, and measures an rppd copy of Rin with 0.25 V across it. It prints `fs_v` and its parts. `benches/fullscale.py` tables the deviation of each point from its own process corner's 27 C, 1.2 V point and exits with 1 when a point lies outside +-3%. Run both with:

```
signoff sim benches/fullscale.toml fullscale -j 2 --out build/review/fullscale && python3 benches/fullscale.py build/review/fullscale
```

The three locked corners run as well, since the configuration includes them. The whole sweep takes about 10 s.

## Results

Deviation of full scale from each process corner's own 27 C, 1.2 V point (%), from the sweep above (schematic).

| process | vdd | before: -40 C | 27 C | 105 C | now: -40 C | 27 C | 105 C |
|---|---|---|---|---|---|---|---|
| tt | 1.08 V | -5.00 | -4.19 | -1.18 | -2.53 | -2.79 | -1.81 |
| tt | 1.2 V | -0.77 | 0 | +3.15 | +0.61 | 0 | +0.76 |
| tt | 1.32 V | +3.06 | +3.77 | +6.92 | +3.39 | +2.45 | +2.88 |
| ss | 1.08 V | -5.06 | -4.54 | -2.77 | -2.88 | -3.35 | -3.38 |
| ss | 1.2 V | -0.48 | 0 | +2.10 | +0.79 | 0 | -0.15 |
| ss | 1.32 V | +3.55 | +3.95 | +6.09 | +3.79 | +2.64 | +2.20 |
| ff | 1.08 V | -5.15 | -3.98 | +1.31 | -2.53 | -2.55 | -0.25 |
| ff | 1.2 V | -1.14 | 0 | +5.40 | +0.36 | 0 | +2.03 |
| ff | 1.32 V | +2.50 | +3.61 | +9.01 | +2.95 | +2.28 | +3.98 |

The worst point fell from 9.01% to 3.98%, and 16 points outside +-3% became 5. Full scale at 27 C and 1.2 V is 0.5001 V at tt (0.4968 V before), 0.5307 V at ss and 0.4708 V at ff. At the locked corners the sweep gives 0.5154 V at slow and 0.4895 V at fast (0.4969 V and 0.5147 V before), so the process spread that the temperature and supply errors used to offset now shows at those corners.

The 5 points that still fail are all at 1.08 or 1.32 V, and the DAC sets that spread. Over 1.08 to 1.32 V the bias's Idac now moves by -0.4 to +0.3% (-2.3 to +2.0% before). The DAC's gain, (sink plus source) over Idac, moves by -3.2 to +2.6%, because its plain copies `XMNC1` to `XMNC3` drain into gate lines that follow the supply. With that gain held at its 1.2 V value, the same points would lie within 2.37%. Meeting +-3% needs the DAC's copies held at a fixed Vds (a cascode, for example), which `nilsa_bias` cannot supply.

Other figures (schematic):

| figure | corner | before | now | run |
|---|---|---|---|---|
| `XMC` Vds above Vdsat, least over the 27 points | ff | -60 mV (1.32 V, 105 C) | 98 mV (1.32 V, 105 C) | the sweep's decks with `@` device parameters |
| `XMC` Vds above Vdsat, least over the 27 points | tt, ss | 26, 119 mV | 236, 365 mV | the same |
| CTAT share of Idac | tt, ss, ff | 17 to 51%, 24 to 56%, 11 to 46% | 17 to 52%, 24 to 57%, 9 to 46% | the same |
| iamp | tt | 0.9408 uA | 0.9388 uA | the sweep, `iamp_ua` |
| supply current of the bias | tt | 3.884 uA | 3.884 uA | the sweep, `bias_idd_ua` |
| `dac_band_uv` | tt, slow, fast | 9.76, 8.96, 11.43 uV | 9.71, 8.80, 11.30 uV | `signoff sim signoff/nilsa.toml dac_noise --corner CORNER` |
| `dac_low_uv` | tt, slow, fast | 38.8, 38.2, 48.2 uV | 34.7, 27.6, 46.6 uV | the same |
| `settle_us` | tt, slow, fast | 13.6, 17.1, 10.5 us | 13.8, 17.8, 10.6 us | `signoff sim signoff/nilsa.toml startup --corner CORNER` |

Both start-up columns ran with the same `nilsa_dac` and `benches/startup.sp`. With the grounded kick of `tests/faults/startup_kick_grounded.patch` the startup row still fails at slow (407 us against 20 us) and passes at tt (16.3 us). The cell before the change, with the fault, gave 368 us at slow and 17.8 us at tt.

## Attempts

Each figure is the worst deviation over the 27 points, from the sweep's decks rerun with the cell of that attempt (schematic). A best fit scales the CTAT part to its flattest value, which a length of `XR2` then sets.

| attempt | worst deviation | what it showed |
|---|---|---|
| the cell before | 9.01% | |
| cascode on `XMN2`, gate from a stacked diode on `XMN1` | 7.31% | the core's supply term fell from 2.4% to 0.4% per 0.12 V; `XMC` still in triode |
| and `XMF` of 0.5 um by 8 um | 8.13%, best fit 4.46% | `XMC` about 35 mV above Vdsat at ff, 105 C, and the hot end 2.4% high at ff only |
| core at W/L 4, same area | best fit 4.47% | PTAT bend at 105 C of 3.2% (tt) and 5.2% (ff) |
| core at W/L 8 and 16 (L of 3 and 2 um) | best fit 5.21% and 11.83% | the bend at ff grew to 5.9% and 9.1%, as the Vgs of `XMN1` fell further |
| `XMN1` drain onto n1c | best fit 3.93% | bend of 3.1 to 3.4% at every process corner |
| injecting a copy of `XMN1` with a supply-following Vds into p1, for a negative supply term | 8.72% | supply term down to 1.8%, but the copy's share of the core current spread from 17 to 25% over the corners |
| `XMC` of 2 to 48 um width and 1 to 8 um length, on the cell with `XMN1` drained onto n1c | best fit 3.71% (12 um by 4 um) to 10.47% | none beat the 12 um by 2 um device by more than 0.22% |
| the cell now, with `XMPD` and `XMPI2` enlarged | 3.98% | |

A start-up kick into n1 alone left the core dead at tt and slow. A second kick device beside `XMSK` left it dead at slow (from n1c into n1) or at tt (from p1 into n1). With a narrow `XMN3` (0.3 um by 8 or 16 um) the start-up at slow took 18.6 to 18.9 us, and the wider `XMN3` with a wider cascode brought it to 18.1 us (both with the earlier `nilsa_dac`), since n1 charges through `XMN3`.

Not run: the whole-modulator benches (`agreement`, `model_sndr`, `conversion`, `supply`), so the loop's own full scale at slow, which the sweep puts 3% above 0.5 V, is not measured yet. The corner crossings of `benches/crossings.toml` were not rerun. Mismatch was not simulated.
