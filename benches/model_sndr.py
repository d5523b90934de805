#!/usr/bin/env python3
# Nilsa model SNDR bench

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "measure"))

import modelblocks  # noqa: E402
from spicerun import BenchError, environment  # noqa: E402

CLOCKS = 65536
AMPLITUDE = 0.25

# Tones near 1, 2.5, 4 and 6 kHz, on prime bins of 65536 clocks
SIGNAL_BINS = (67, 163, 257, 383)
SEEDS = (1, 2, 3)


def progress(message):
    modelblocks.progress("model_sndr", message)


def combined_db(figures):
    """SNDR of records of one tone from their noise power summed, the signal being the same."""
    return -10 * math.log10(float(np.mean([10 ** (-value / 10) for value in figures])))


def main(argv=None):
    from nilsa_measure.sndr import sndr_db

    parser = argparse.ArgumentParser(prog="model_sndr")
    parser.add_argument("--clocks", type=int, default=CLOCKS)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(environment("SIGNOFF_VDD"))
    progress(f"corner {environment('SIGNOFF_CORNER')}, vdd {vdd} V")

    # Size the model from the corner's block runs
    parameters, code, figures = modelblocks.block_parameters(
        "model_sndr", folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), vdd)
    dac = figures.pop("dac")
    fs = 1 / modelblocks.PERIOD
    tones = {bin_: bin_ * fs / args.clocks for bin_ in SIGNAL_BINS}

    # Draw each seed's DAC errors from the shape of the DAC's .noise spectrum
    errors = {seed: modelblocks.synthesise_errors(dac["frequency"], dac["density"], args.clocks + 1, 1000 + seed)
              for seed in SEEDS}

    # Run every tone over the seeds, and once without noise
    # The loop filter is integrated exactly over each step, so the step only sets how finely
    # the input sine is sampled (doc/notes/model-figures.md).
    def one(case):
        bin_, seed = case
        noisy = seed is not None
        name = f"tone{bin_}_" + (f"seed{seed}" if noisy else "noiseless")
        bits = modelblocks.run_model(folder, name, parameters, code, args.clocks, AMPLITUDE, tones[bin_],
                                     seed=seed or 1, noise=noisy, dac_errors=errors.get(seed))
        return case, bits

    cases = [(bin_, seed) for bin_ in SIGNAL_BINS for seed in SEEDS + (None,)]
    progress(f"{len(cases)} model runs of {args.clocks} clocks, code {code:03b}: tones at "
             + ", ".join(f"{frequency:.1f}" for frequency in tones.values())
             + f" Hz, seeds {', '.join(map(str, SEEDS))} and noiseless, {args.jobs} at a time")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(pool.map(one, cases))

    per_tone, spread, noiseless = {}, {}, {}
    for bin_ in SIGNAL_BINS:
        values = [sndr_db(results[(bin_, seed)], fs, modelblocks.BAND_HZ, tones[bin_]) for seed in SEEDS]
        per_tone[bin_] = combined_db(values)
        spread[bin_] = (min(values), max(values))
        noiseless[bin_] = sndr_db(results[(bin_, None)], fs, modelblocks.BAND_HZ, tones[bin_])
        progress(f"{tones[bin_]:.1f} Hz: {per_tone[bin_]:.2f} dB over the seeds ({spread[bin_][0]:.2f} to "
                 f"{spread[bin_][1]:.2f}), {noiseless[bin_]:.2f} dB noiseless")
    worst = min(SIGNAL_BINS, key=lambda bin_: per_tone[bin_])

    # DAC noise as the loop sees it, steered by the noiseless bitstream of the worst tone
    steered = [modelblocks.in_band_rms(errors[seed][:args.clocks], 2.0 * results[(worst, None)] - 1.0)
               for seed in SEEDS]
    dac_noise_uv = math.sqrt(float(np.mean(np.square(steered)))) * parameters["FULL_SCALE"] * 1e6

    # The noise of the clocked loop is an estimate from .noise of its blocks
    progress("noise of the clocked loop is an estimate from .noise of the blocks: amplifier, resistors and "
             "passive section as white input noise of the same in-band power, comparator noise at each decision, "
             "DAC errors drawn from the shape of its spectrum and steered by the bit")
    for name in ("dc_gain_db", "crossover_mhz", "pole_khz", "zero_khz", "passive_gain", "tau_pole_us", "tau_zero_us",
                 "rseries_kohm", "rres_kohm", "rin_kohm", "comp_noise_mv", "resolve_ns", "idac_ua", "idac_source_ua",
                 "dac_band_uv", "dac_low_uv", "dac_white_uv", "int_noise_uv", "int_noise_lf_uv",
                 "int_noise_counted_uv", "rc010_us"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"code = {code}")
    print(f"dac_noise_uv = {dac_noise_uv:.3f}")
    print(f"model_full_scale_v = {parameters['FULL_SCALE']:.5f}")
    for bin_ in SIGNAL_BINS:
        tag = f"{int(round(tones[bin_]))}hz"
        print(f"sndr_{tag}_db = {per_tone[bin_]:.3f}")
        print(f"sndr_{tag}_seed_min_db = {spread[bin_][0]:.3f}")
        print(f"sndr_{tag}_seed_max_db = {spread[bin_][1]:.3f}")
        print(f"sqnr_{tag}_db = {noiseless[bin_]:.3f}")
    print(f"worst_tone_hz = {tones[worst]:.2f}")
    print(f"sqnr_db = {min(noiseless.values()):.3f}")
    print(f"sndr_db = {per_tone[worst]:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"model_sndr: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
