#!/usr/bin/env python3
# Nilsa full scale over process, temperature and supply

import argparse
import re
import sys
import tomllib
from pathlib import Path

LIMIT_PCT = 3.0
PROCESSES = ("tt", "ss", "ff")
NOMINAL = (27, 1.2)
FIGURES = ("fs_v", "sink_ua", "source_ua", "rin_kohm", "idac_ua", "iamp_ua", "bias_idd_ua",
           "ctat_vgs_mv", "ctat_vds_mv")


def corners(config):
    """The sweep's own corners, by name, with process, temperature and supply."""
    table = tomllib.loads(Path(config).read_text())
    grid = {}
    for corner in table.get("corner", []):
        key = (corner["process"], corner["temp"], corner["vdd"])
        grid[key] = corner["name"]
    return grid


def figures(log):
    """The 'name = value' lines of one run's log."""
    text = log.read_text(errors="replace")
    values = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fullscale")
    parser.add_argument("out", help="the --out folder of signoff sim benches/fullscale.toml fullscale")
    parser.add_argument("--config", default="benches/fullscale.toml")
    args = parser.parse_args(argv)

    grid = corners(args.config)
    temps = sorted({temp for _, temp, _ in grid})
    supplies = sorted({vdd for _, _, vdd in grid})
    runs = Path(args.out) / "spec" / "fullscale"
    print(f"fullscale: reading {len(grid)} corners from {runs}")

    # Gather each corner's figures
    results, missing = {}, []
    for key, name in sorted(grid.items()):
        log = runs / name / "run.log"
        values = figures(log) if log.exists() else {}
        if "fs_v" not in values:
            missing.append(name)
            continue
        results[key] = values

    # Compare each point with its process corner's own 27 C, 1.2 V point
    failures = 0
    for process in PROCESSES:
        reference = results.get((process, *NOMINAL))
        if reference is None:
            print(f"fullscale: {process} has no figure at {NOMINAL[0]} C and {NOMINAL[1]} V")
            failures += 1
            continue
        print()
        print(f"{process}: full scale {reference['fs_v']:.4f} V at {NOMINAL[0]} C and {NOMINAL[1]} V, "
              f"deviation in %")
        print("  vdd \\ temp " + "".join(f"{temp:>9} C" for temp in temps))
        for vdd in supplies:
            cells = []
            for temp in temps:
                values = results.get((process, temp, vdd))
                if values is None:
                    cells.append(f"{'-':>11}")
                    continue
                deviation = 100 * (values["fs_v"] / reference["fs_v"] - 1)
                flag = "*" if abs(deviation) > LIMIT_PCT else " "
                failures += abs(deviation) > LIMIT_PCT
                cells.append(f"{deviation:+10.2f}{flag}")
            print(f"  {vdd:6.2f} V   " + "".join(cells))

    # Print the parts of every point
    print()
    print("corner          " + "".join(f"{name:>12}" for name in FIGURES))
    for key, values in sorted(results.items()):
        print(f"{grid[key]:16s}" + "".join(f"{values.get(name, float('nan')):12.5g}" for name in FIGURES))

    print()
    if missing:
        print(f"fullscale: no figure from {', '.join(missing)}")
    worst = max((abs(100 * (values["fs_v"] / results[(key[0], *NOMINAL)]["fs_v"] - 1))
                 for key, values in results.items() if (key[0], *NOMINAL) in results), default=float("nan"))
    print(f"fullscale: worst deviation {worst:.2f}% against +-{LIMIT_PCT:g}%, "
          f"{failures} point(s) outside (marked *)")
    return 1 if failures or missing else 0


if __name__ == "__main__":
    sys.exit(main())
