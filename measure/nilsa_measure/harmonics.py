"""Harmonics of a tone in a bitstream record"""

import math

import numpy as np

from .errors import MeasureError
from .sndr import DC_BINS, SIGNAL_HALF_WIDTH, _bipolar, hann

HARMONIC_HALF_WIDTH = 1


def harmonic_split(bits, fs, band, signal_hz, orders=(2, 3, 4, 5)):
    """Each in-band harmonic in dBc, and the SNDR with those harmonics taken out of the noise.

    The tone must sit on a bin. A coherent harmonic falls on a whole bin and the Hann
    window spreads it over that bin and the one either side.
    """
    x = _bipolar(bits)
    length = x.size
    if length < 256:
        raise MeasureError(f"need at least 256 samples, got {length}")
    position = signal_hz * length / fs
    signal_bin = int(round(position))
    if abs(position - signal_bin) > 0.01:
        raise MeasureError(f"signal at {signal_hz} Hz lies {position:.4f} bins into the record, off a bin")
    band_bin = int(math.floor(band * length / fs + 1e-9))
    if signal_bin - SIGNAL_HALF_WIDTH < DC_BINS or signal_bin + SIGNAL_HALF_WIDTH > band_bin:
        raise MeasureError(f"signal bin {signal_bin} does not fit inside the band of {band_bin} bins")

    spectrum = np.abs(np.fft.rfft(x * hann(length))) ** 2
    signal = float(spectrum[signal_bin - SIGNAL_HALF_WIDTH:signal_bin + SIGNAL_HALF_WIDTH + 1].sum())
    counted = np.zeros(band_bin + 1, dtype=bool)
    counted[DC_BINS:band_bin + 1] = True
    counted[signal_bin - SIGNAL_HALF_WIDTH:signal_bin + SIGNAL_HALF_WIDTH + 1] = False
    noise = float(spectrum[:band_bin + 1][counted].sum())

    harmonics = {}
    for order in orders:
        centre = order * signal_bin
        low, high = centre - HARMONIC_HALF_WIDTH, centre + HARMONIC_HALF_WIDTH
        if high > band_bin:
            continue
        bins = [index for index in range(low, high + 1) if counted[index]]
        power = float(spectrum[bins].sum())
        harmonics[order] = 10 * math.log10(max(power, 1e-300) / signal)
        counted[bins] = False
    rest = float(spectrum[:band_bin + 1][counted].sum())
    if not rest > 0 or not noise > 0:
        raise MeasureError("no noise power left in the band")
    return harmonics, 10 * math.log10(signal / rest)
