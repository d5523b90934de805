"""Conversion bench figures"""

import math
import sys
from pathlib import Path

from .bitstream import read_wrdata, sample_bits
from .errors import MeasureError
from .sndr import density, full_scale, sndr_db

BAND_HZ = 8000.0
RUN_INFO = "run_info.txt"
SINE_FILE = "bits_sine.txt"
POSITIVE_FILE = "bits_pos.txt"
NEGATIVE_FILE = "bits_neg.txt"

COMMON_FIELDS = ("period", "vdd")
SINE_FIELDS = ("t0", "skip", "clocks", "signal_hz")
DC_FIELDS = ("dc_volts", "dc_t0", "dc_clocks", "dc_skip")
COUNT_FIELDS = ("skip", "clocks", "dc_skip", "dc_clocks")
BIN_TOLERANCE = 0.01


def progress(message):
    print(f"conversion: {message}", file=sys.stderr, flush=True)


def read_run_info(path):
    """Read the deck's `name value` lines into a dict of floats."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such run information file")

    info = {}
    for number, line in enumerate(path.read_text(encoding="ascii", errors="replace").splitlines(), 1):
        fields = line.replace("=", " ").split()
        if not fields or fields[0].startswith(("#", "*")):
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected 'name value', got {line.strip()!r}")
        name, text = fields
        if name in info:
            raise MeasureError(f"{path}:{number}: {name} is given twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} is not numeric: {text!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is {text}")
        info[name] = value
    return info


def _require(info, names, source):
    missing = [name for name in names if name not in info]
    if missing:
        raise MeasureError(f"{source}: missing {', '.join(missing)}")
    for name in names:
        if name in COUNT_FIELDS:
            value = info[name]
            if value < 0 or value != round(value):
                raise MeasureError(f"{source}: {name} must be a whole number of clocks, got {value}")
            info[name] = int(round(value))
    for name in ("period", "vdd"):
        if name in names and not info[name] > 0:
            raise MeasureError(f"{source}: {name} must be positive, got {info[name]}")


def _bits(path, t0, period, skip, clocks, vdd):
    time, value = read_wrdata(path)
    progress(f"{path.name}: {time.size} points from {time[0]:.6g} s to {time[-1]:.6g} s")
    first = t0 + skip * period
    progress(f"{path.name}: sampling {clocks} clocks from {first:.9g} s after {skip} settling clocks")
    return sample_bits(time, value, first, period, clocks, vdd / 2, swing=vdd)


def measure(directory):
    """Return the figures of one conversion run as (name, value) pairs.

    A run holds a sine record, the two DC records, or both.
    """
    directory = Path(directory)
    info_path = directory / RUN_INFO
    info = read_run_info(info_path)
    _require(info, COMMON_FIELDS, info_path)
    period, vdd = info["period"], info["vdd"]
    fs = 1.0 / period

    sine = directory / SINE_FILE
    positive = directory / POSITIVE_FILE
    negative = directory / NEGATIVE_FILE
    if positive.exists() != negative.exists():
        present, absent = (positive, negative) if positive.exists() else (negative, positive)
        raise MeasureError(f"{present.name} is present but {absent.name} is not")
    if not sine.exists() and not positive.exists():
        raise MeasureError(f"{directory} holds no record: neither {SINE_FILE} nor {POSITIVE_FILE} and {NEGATIVE_FILE}")

    # sine record
    figures = []
    if sine.exists():
        _require(info, SINE_FIELDS, info_path)
        # Require the sine on a bin of the analysed record, because the Hann skirt of a tone even
        # 0.1 bin off reaches about -50 dBc outside the signal bins and would count as noise.
        position = info["signal_hz"] * info["clocks"] / fs
        if abs(position - round(position)) > BIN_TOLERANCE:
            raise MeasureError(
                f"signal_hz {info['signal_hz']} lies {position:.4f} bins into the {info['clocks']}-clock "
                f"record: use a whole number of bins (m * {fs:.9g} / {info['clocks']} Hz)")
        bits = _bits(sine, info["t0"], period, info["skip"], info["clocks"], vdd)
        figures.append(("sndr_db", sndr_db(bits, fs, BAND_HZ, info["signal_hz"])))
    else:
        progress(f"no {SINE_FILE}, so SNDR is not measured")

    # DC runs for density and full scale
    if positive.exists():
        _require(info, DC_FIELDS, info_path)
        volts = info["dc_volts"]
        if not volts > 0:
            raise MeasureError(f"{info_path}: dc_volts must be positive, got {volts}")
        timing = (info["dc_t0"], period, info["dc_skip"], info["dc_clocks"], vdd)
        density_pos = density(_bits(positive, *timing))
        density_neg = density(_bits(negative, *timing))
        figures += [
            ("density_pos", density_pos),
            ("density_neg", density_neg),
            ("full_scale_v", full_scale(volts, density_pos, -volts, density_neg)),
        ]
    else:
        progress("no DC records, so density and full scale are not measured")
    return figures
