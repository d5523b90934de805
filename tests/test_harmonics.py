"""Harmonic split of a bitstream record"""

import math

import numpy as np
import pytest

from nilsa_measure.errors import MeasureError
from nilsa_measure.harmonics import harmonic_split
from nilsa_measure.sndr import sndr_db

FS = 1.024e6
BAND = 8000.0
CLOCKS = 8192


def modulate(samples):
    """Second-order single-bit modulator, (1 - z^-1)^2 noise shaping."""
    bits = np.zeros(samples.size, dtype=int)
    first = second = 0.0
    for index, value in enumerate(samples):
        bit = 1 if second >= 0 else 0
        bits[index] = bit
        level = 2 * bit - 1
        first += value - level
        second += first - 2 * level
    return bits


def record(second, third=0.0, signal_bin=7):
    time = np.arange(CLOCKS)
    phase = 2 * np.pi * signal_bin * time / CLOCKS
    return modulate(0.5 * np.sin(phase) + second * np.cos(2 * phase) + third * np.sin(3 * phase)), signal_bin * FS / CLOCKS


def test_second_harmonic_level():
    bits, frequency = record(0.5 * 10 ** (-50 / 20))
    harmonics, _ = harmonic_split(bits, FS, BAND, frequency)
    assert harmonics[2] == pytest.approx(-50, abs=1.5)
    assert harmonics[3] < -65


def test_third_harmonic_is_not_taken_for_the_second():
    bits, frequency = record(0.0, 0.5 * 10 ** (-46 / 20))
    harmonics, _ = harmonic_split(bits, FS, BAND, frequency)
    assert harmonics[3] == pytest.approx(-46, abs=1.5)
    assert harmonics[2] < -60


def test_removing_a_strong_harmonic_raises_the_figure():
    bits, frequency = record(0.5 * 10 ** (-40 / 20))
    _, without = harmonic_split(bits, FS, BAND, frequency)
    assert without > sndr_db(bits, FS, BAND, frequency) + 3


def test_off_bin_signal_fails():
    bits, frequency = record(0.0)
    with pytest.raises(MeasureError, match="off a bin"):
        harmonic_split(bits, FS, BAND, frequency * 1.01)


def test_garbled_bits_fail():
    bits, frequency = record(0.0)
    bits = bits.astype(float)
    bits[5] = 0.5
    with pytest.raises(MeasureError):
        harmonic_split(bits, FS, BAND, frequency)
