#!/usr/bin/env python3
# Nilsa model SNDR bench

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "measure"))

import modelblocks  # noqa: E402
from spicerun import BenchError, environment  # noqa: E402

CLOCKS = 65536
SIGNAL_BIN = 61
AMPLITUDE = 0.25


def progress(message):
    modelblocks.progress("model_sndr", message)


def main(argv=None):
    from nilsa_measure.sndr import sndr_db

    parser = argparse.ArgumentParser(prog="model_sndr")
    parser.add_argument("--clocks", type=int, default=CLOCKS)
    parser.add_argument("--signal-bin", type=int, default=SIGNAL_BIN)
    args = parser.parse_args(argv)

    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(environment("SIGNOFF_VDD"))
    progress(f"corner {environment('SIGNOFF_CORNER')}, vdd {vdd} V")

    # Size the model from the corner's block runs
    parameters, code, figures = modelblocks.block_parameters(
        "model_sndr", folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), vdd)

    # Run the model with its noise and without
    frequency = args.signal_bin / (args.clocks * modelblocks.PERIOD)
    progress(f"{args.clocks} clocks of a {AMPLITUDE} V peak sine at {frequency:.3f} Hz, code {code:03b}, "
             "with noise and noiseless")
    runs = {"noisy": parameters, "noiseless": modelblocks.silent(parameters)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(modelblocks.run_model, folder, name, values, code, args.clocks,
                                     AMPLITUDE, frequency) for name, values in runs.items()}
        bits = {name: future.result() for name, future in futures.items()}
    fs = 1 / modelblocks.PERIOD
    sndr = sndr_db(bits["noisy"], fs, modelblocks.BAND_HZ, frequency)
    sqnr = sndr_db(bits["noiseless"], fs, modelblocks.BAND_HZ, frequency)

    # The noise of the clocked loop is an estimate from .noise of its blocks
    progress("noise of the clocked loop is an estimate from .noise of the blocks (amplifier, resistors, DAC, "
             "comparator), applied as seeded noise of the same in-band power, the DAC's flicker part as K/f")
    for name in ("dc_gain_db", "crossover_mhz", "pole_khz", "zero_khz", "comp_noise_mv", "resolve_ns",
                 "idac_ua", "idac_source_ua", "dac_noise_uv", "dac_noise_lf_uv", "dac_band_uv", "dac_low_uv",
                 "dac_folded_uv", "int_noise_uv", "int_noise_lf_uv", "int_noise_counted_uv", "rc010_us"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"code = {code}")
    print(f"model_full_scale_v = {parameters['FULL_SCALE']:.5f}")
    print(f"sqnr_db = {sqnr:.3f}")
    print(f"sndr_db = {sndr:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"model_sndr: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
