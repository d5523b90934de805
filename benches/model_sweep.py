#!/usr/bin/env python3
# Nilsa model sweeps of SNDR against input level and frequency

import argparse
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
FULL_SCALE_PEAK = 0.5
LEVELS_DBFS = (-80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1, 0)
LEVEL_BIN = 61
FREQUENCY_BINS = (13, 31, 61, 127, 199, 263, 331, 401, 461, 509)
FREQUENCY_DBFS = -6
SPECTRUM_BIN = 61


def progress(message):
    modelblocks.progress("model_sweep", message)


def main(argv=None):
    from nilsa_measure.sndr import sndr_db

    parser = argparse.ArgumentParser(prog="model_sweep")
    parser.add_argument("--clocks", type=int, default=CLOCKS)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(environment("SIGNOFF_VDD"))
    corner = environment("SIGNOFF_CORNER")
    progress(f"corner {corner}, vdd {vdd} V")
    parameters, code, figures = modelblocks.block_parameters(
        "model_sweep", folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), vdd)
    fs = 1 / modelblocks.PERIOD
    dac = figures["dac"]
    errors = modelblocks.synthesise_errors(dac["frequency"], dac["density"], args.clocks + 1, 1001)

    # Queue the level and frequency runs
    cases = [("level", level, LEVEL_BIN) for level in LEVELS_DBFS]
    cases += [("frequency", FREQUENCY_DBFS, bin_) for bin_ in FREQUENCY_BINS]
    progress(f"{len(cases)} model runs of {args.clocks} clocks, {args.jobs} at a time")

    def one(case):
        kind, level, bin_ = case
        amplitude = FULL_SCALE_PEAK * 10 ** (level / 20)
        frequency = bin_ * fs / args.clocks
        bits = modelblocks.run_model(folder, f"{kind}_{level}_{bin_}", parameters, code, args.clocks,
                                     amplitude, frequency, dac_errors=errors)
        if kind == "level" and bin_ == SPECTRUM_BIN and level == FREQUENCY_DBFS:
            np.savetxt(folder / "spectrum_bits.txt", bits, fmt="%d")
        return kind, level, frequency, sndr_db(bits, fs, modelblocks.BAND_HZ, frequency)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, cases))

    # Write the table for the datasheet plots
    lines = ["kind,level_dbfs,frequency_hz,sndr_db"]
    for kind, level, frequency, sndr in results:
        lines.append(f"{kind},{level},{frequency:.4f},{sndr:.3f}")
        tag = f"m{-level}" if level < 0 else f"{level}"
        name = f"sndr_{tag}dbfs" if kind == "level" else f"sndr_{int(round(frequency))}hz"
        print(f"{name} = {sndr:.3f}")
    (folder / "sweep.csv").write_text("\n".join(lines) + "\n")
    peak = max(sndr for kind, _, _, sndr in results if kind == "level")
    progress(f"peak SNDR {peak:.2f} dB; table in {folder / 'sweep.csv'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"model_sweep: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
