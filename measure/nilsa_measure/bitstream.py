"""Bitstream records from ngspice"""

import math
from pathlib import Path

import numpy as np

from .errors import MeasureError

EDGE_MARGIN = 0.1
GUARD_FRACTION = 0.25


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Return time and the first value column of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such wrdata file")

    times = []
    values = []
    columns = None
    header = None
    with path.open("r", encoding="ascii", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue

            # skip the vector names written under wr_vecnames
            if columns is None and header is None and not any(_is_number(field) for field in fields):
                header = line
                continue

            if columns is None:
                columns = len(fields)
                if columns < 2:
                    raise MeasureError(f"{path}:{number}: need time and value columns, found one")
            if len(fields) != columns:
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not numeric: {line.strip()!r}") from None
            if not all(math.isfinite(item) for item in row):
                raise MeasureError(f"{path}:{number}: NaN or infinite value: {line.strip()!r}")
            time, value = row[0], row[1]
            if times and time <= times[-1]:
                raise MeasureError(
                    f"{path}:{number}: time {time:.9g} does not increase (previous {times[-1]:.9g})")
            times.append(time)
            values.append(value)

    if len(times) < 2:
        raise MeasureError(f"{path}: holds {len(times)} data rows, need at least 2")
    return np.asarray(times), np.asarray(values)


def _crossings(time, value, threshold):
    above = value > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_bits(time, value, t0, period, count, threshold, swing=None, guard=GUARD_FRACTION):
    """Sample a logic waveform once a period and return its bits as 0/1 ints.

    swing defaults to the span of the record. guard is the fraction of the
    period on each side of a sample that must hold no threshold crossing.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if count < 1 or period <= 0:
        raise MeasureError(f"bad sampling request: count {count}, period {period}")
    if swing is None:
        swing = float(value.max() - value.min())
    if swing <= 0:
        raise MeasureError(f"bad logic swing {swing}")

    # place the samples inside the record
    instants = t0 + period * np.arange(count)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError(
            f"samples from {instants[0]:.9g} s to {instants[-1]:.9g} s leave the record "
            f"({time[0]:.9g} s to {time[-1]:.9g} s)")

    # reject samples taken on an edge
    sampled = np.interp(instants, time, value)
    close = np.flatnonzero(np.abs(sampled - threshold) < EDGE_MARGIN * swing)
    if close.size:
        k = close[0]
        raise MeasureError(
            f"{close.size} of {count} samples fall on an edge (first at {instants[k]:.9g} s, "
            f"{sampled[k]:.4g} V against threshold {threshold:.4g} V): wrong clock edge?")

    # Check for crossings near each sample as well, because a latch delay can put the bit's
    # edge just after the clock edge, where the sample itself still looks clean.
    if guard > 0:
        crossings = _crossings(time, value, threshold)
        if crossings.size:
            position = np.clip(np.searchsorted(crossings, instants), 1, crossings.size)
            before = np.abs(instants - crossings[position - 1])
            after = np.abs(crossings[np.minimum(position, crossings.size - 1)] - instants)
            distance = np.minimum(before, after)
            near = np.flatnonzero(distance < guard * period)
            if near.size:
                k = near[0]
                raise MeasureError(
                    f"{near.size} of {count} samples lie within {guard:g} of a period of a bit edge "
                    f"(first at {instants[k]:.9g} s, edge {distance[k] * 1e9:.3g} ns away): "
                    "wrong clock edge, or a glitch on the bit node?")

    return (sampled > threshold).astype(int)
