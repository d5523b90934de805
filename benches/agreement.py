#!/usr/bin/env python3
# Nilsa model agreement bench

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "measure"))

import conversion  # noqa: E402
import modelblocks  # noqa: E402
from spicerun import BenchError, environment  # noqa: E402

LEVELS = (0.25, 0.0, -0.25)
CLOCKS = 256
SKIP = 32


def progress(message):
    modelblocks.progress("agreement", message)


def name_of(level):
    return "zero" if level == 0 else ("pos" if level > 0 else "neg")


def main(argv=None):
    from nilsa_measure.bitstream import sample_bits
    from nilsa_measure.sndr import density, full_scale

    parser = argparse.ArgumentParser(prog="agreement")
    parser.add_argument("--clocks", type=int, default=CLOCKS)
    parser.add_argument("--skip", type=int, default=SKIP)
    args = parser.parse_args(argv)

    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    progress(f"corner {environment('SIGNOFF_CORNER')}, vdd {vdd} V")

    # Size the model from the corner's block runs
    parameters, code, _ = modelblocks.block_parameters("agreement", folder, header, netlist, vdd)

    # Run each DC level on the transistors and on the noiseless model
    # The transistor transient is noiseless, so the model runs without its noise sources.
    total = args.skip + args.clocks
    period = conversion.PERIOD
    densities, cpu, reruns = {}, 0.0, 0
    for level in LEVELS:
        name = name_of(level)
        progress(f"transistors at {level:+.3f} V, code {code:03b}, {args.skip} + {args.clocks} clocks")
        record = conversion.Record(folder, f"dc_{name}", header, netlist, vdd, code, 64, level, 0.0, 0.0)
        rows = record.simulate(total)
        record.write(folder / f"bits_{name}.txt", rows)
        cpu += record.cpu
        reruns += record.reruns
        transistor_bits = sample_bits(rows[:, 0], rows[:, 1], (0.75 + args.skip) * period, period, args.clocks,
                                      vdd / 2, swing=vdd)
        progress(f"model at {level:+.3f} V")
        model_bits = modelblocks.run_model(folder, f"model_{name}", modelblocks.silent(parameters), code, total,
                                           level=level)[args.skip:]
        densities[level] = (density(transistor_bits), density(model_bits))
        progress(f"density at {level:+.3f} V: transistors {densities[level][0]:+.5f}, model {densities[level][1]:+.5f}")

    # Density error in % of full scale, since a density of 1 is full scale
    error = max(abs(model - transistor) for transistor, model in densities.values()) * 100
    scale = full_scale(LEVELS[0], densities[LEVELS[0]][0], LEVELS[-1], densities[LEVELS[-1]][0])
    model_scale = full_scale(LEVELS[0], densities[LEVELS[0]][1], LEVELS[-1], densities[LEVELS[-1]][1])
    for level in LEVELS:
        print(f"density_{name_of(level)} = {densities[level][0]:.5f}")
        print(f"model_density_{name_of(level)} = {densities[level][1]:.5f}")
    print(f"offset_mv = {densities[0.0][0] * scale * 1e3:.3f}")
    print(f"full_scale_v = {scale:.5f}")
    print(f"model_full_scale_v = {model_scale:.5f}")
    print(f"density_error_pct_fs = {error:.3f}")
    print(f"segments_rerun = {reruns}")
    print(f"cpu_s_per_clock = {cpu / (len(LEVELS) * total):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"agreement: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
