"""SNDR and density of a bitstream"""

import math

import numpy as np

from .errors import MeasureError

MIN_SAMPLES = 256
DC_BINS = 3
SIGNAL_HALF_WIDTH = 3
NO_SIGNAL = 1e-10


def _bipolar(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasureError(f"bitstream must be a non-empty 1-D array, got shape {bits.shape}")
    if not np.all((bits == 0) | (bits == 1)):
        odd = bits[(bits != 0) & (bits != 1)][0]
        raise MeasureError(f"bitstream holds {odd!r}, expected only 0 and 1")
    return 2.0 * bits.astype(float) - 1.0


def hann(length):
    """Periodic Hann window, which confines a coherent tone to its bin and the two beside it."""
    return np.hanning(length + 1)[:-1]


def waveform_sndr_db(samples, fs, band, signal_hz):
    """SNDR in dB of a real-valued record, from a Hann-windowed FFT."""
    samples = np.asarray(samples, dtype=float)
    length = samples.size
    if samples.ndim != 1 or length < MIN_SAMPLES:
        raise MeasureError(f"need at least {MIN_SAMPLES} samples, got {length}")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("record holds NaN or infinite samples")
    if fs <= 0 or not 0 < band <= fs / 2:
        raise MeasureError(f"bad band {band} Hz for a sample rate of {fs} Hz")

    # locate band and signal bins
    band_bin = int(math.floor(band * length / fs + 1e-9))
    signal_bin = int(round(signal_hz * length / fs))
    low = signal_bin - SIGNAL_HALF_WIDTH
    high = signal_bin + SIGNAL_HALF_WIDTH
    if low < DC_BINS or high > band_bin:
        raise MeasureError(
            f"signal at {signal_hz} Hz (bin {signal_bin}) does not fit inside the band: its bins "
            f"{low} to {high} must lie within {DC_BINS} to {band_bin} for {length} samples")

    # window and transform
    spectrum = np.abs(np.fft.rfft(samples * hann(length))) ** 2
    in_band = spectrum[: band_bin + 1]

    # split signal from noise and distortion
    signal_power = float(in_band[low : high + 1].sum())
    noise_power = float(in_band[DC_BINS:low].sum() + in_band[high + 1 :].sum())
    if not signal_power > NO_SIGNAL * float(spectrum.sum()):
        raise MeasureError(f"no signal power at {signal_hz} Hz")
    if not noise_power > 0:
        raise MeasureError("no noise power in the band, so SNDR is unbounded")
    return 10.0 * math.log10(signal_power / noise_power)


def sndr_db(bits, fs, band, signal_hz):
    """SNDR in dB of a 0/1 bitstream."""
    return waveform_sndr_db(_bipolar(bits), fs, band, signal_hz)


def density(bits):
    """Mean of the bitstream taken as +1 and -1."""
    return float(_bipolar(bits).mean())


def full_scale(v_pos, y_pos, v_neg, y_neg):
    """Full scale in volts from the densities of two DC inputs."""
    if not y_pos > y_neg:
        raise MeasureError(
            f"density at {v_pos} V ({y_pos:.5f}) is not above density at {v_neg} V ({y_neg:.5f}): "
            "is the sign swapped?")
    if not v_pos > v_neg:
        raise MeasureError(f"positive input {v_pos} V is not above negative input {v_neg} V")
    return (v_pos - v_neg) / (y_pos - y_neg)


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is {number}, not finite")
    return number


def window_density(bits, lead):
    """Density of the DAC over a window of whole clocks between two clock boundaries.

    bits holds the bit that the DAC plays as the window opens, then one bit
    per clock. The DAC takes each new bit lead periods after a boundary, so
    the first bit counts for lead of a period and the last for 1 - lead.
    """
    values = _bipolar(bits)
    lead = _finite("lead", lead)
    if values.size < 2:
        raise MeasureError(f"a window needs the bit before it and at least one more, got {values.size}")
    if not 0.0 <= lead <= 1.0:
        raise MeasureError(f"lead {lead} is not a fraction of a period")
    weights = np.ones(values.size)
    weights[0], weights[-1] = lead, 1.0 - lead
    return float(weights @ values) / (values.size - 1)


def balanced_full_scale(v_pos, y_pos, change_pos, v_neg, y_neg, change_neg, rc, clocks, period):
    """Full scale from two DC windows, each level less the charge that the integrator kept.

    Over a window of clocks*period the input charge is either balanced by the
    DAC or left on the capacitor, (v - FS*y)/Rin = C*dVc/(clocks*period), so
    v - Rin*C*dVc/(clocks*period) = FS*y holds for each level and two levels
    give FS directly. change is dVc, the differential voltage across the
    capacitor array at the window's last boundary less that at its first, in
    the sense that a positive input raises it, and rc is Rin*C at the
    window's code.

    Returns the full scale and the density that each correction adds,
    Rin*C*dVc/(clocks*period*FS), so that FS = (v_pos - v_neg)/(y_pos' - y_neg').
    """
    v_pos, y_pos, change_pos = (_finite(name, value) for name, value in
                                (("v_pos", v_pos), ("y_pos", y_pos), ("change_pos", change_pos)))
    v_neg, y_neg, change_neg = (_finite(name, value) for name, value in
                                (("v_neg", v_neg), ("y_neg", y_neg), ("change_neg", change_neg)))
    rc, period = _finite("rc", rc), _finite("period", period)
    if not (isinstance(clocks, (int, np.integer)) and clocks > 0):
        raise MeasureError(f"clocks is {clocks!r}, not a positive whole number")
    if not rc > 0 or not period > 0:
        raise MeasureError(f"rc {rc} s and period {period} s must be positive")

    # input level that the DAC balanced in each window
    window = clocks * period
    balanced_pos = v_pos - rc * change_pos / window
    balanced_neg = v_neg - rc * change_neg / window

    scale = full_scale(balanced_pos, y_pos, balanced_neg, y_neg)
    return scale, (rc * change_pos / (window * scale), rc * change_neg / (window * scale))
