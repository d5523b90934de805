"""Measurement code tests"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nilsa_measure import MeasureError
from nilsa_measure.bitstream import read_wrdata, sample_bits
from nilsa_measure.sndr import (balanced_full_scale, density, full_scale, sndr_db, waveform_sndr_db,
                                window_density)
from nilsa_measure.trimcode import code_for_rc, rc_error_pct, trim_code

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

FS = 1.024e6
PERIOD = 1 / FS
BAND = 8000.0
VDD = 1.2
OSR = 64

PATTERN = [1, 0, 1, 1, 0, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1, 1, 1, 0, 0, 0, 0]
PATTERN_T0 = 500e-9


def modulate(u, seed, dither=0.1):
    """Ideal single-bit loop with NTF (1 - 1/z)^2, returned as 0/1 bits and its error sequence.

    The dither enters only the decision, so it is shaped like the quantiser error and
    v = u + NTF*e holds exactly.
    """
    rng = np.random.default_rng(seed)
    decision_noise = rng.uniform(-dither, dither, u.size)
    bits = np.empty(u.size, dtype=int)
    error = np.empty(u.size)
    last, before_last = 0.0, 0.0
    for n in range(u.size):
        loop = u[n] - 2.0 * last + before_last
        v = 1.0 if loop + decision_noise[n] >= 0 else -1.0
        bits[n] = v > 0
        error[n] = v - loop
        before_last, last = last, error[n]
    return bits, error


def sine(amplitude, bin_index, length, skip=0, phase=0.0):
    n = np.arange(length + skip)
    return amplitude * np.sin(2 * np.pi * bin_index * n / length + phase)


def write_bits(path, bits, t0, period=PERIOD, vdd=VDD, delay=3e-9, ramp=2e-9):
    """Write 0/1 bits as a wrdata record, each bit launched after a falling clock edge."""
    levels = vdd * np.asarray(bits, dtype=float)
    lines = [" time  v(bit)", f" {0.0:.15e}  {levels[0]:.15e}"]
    for k in range(len(levels) - 1):
        fall = t0 + (k + 0.5) * period
        lines.append(f" {fall + delay:.15e}  {levels[k]:.15e}")
        lines.append(f" {fall + delay + ramp:.15e}  {levels[k + 1]:.15e}")
    lines.append(f" {t0 + len(levels) * period:.15e}  {levels[-1]:.15e}")
    path.write_text("\n".join(lines) + "\n")


# Spectral core on a float record

# A wide band puts some 16000 bins in the noise sum, so a seed moves the estimate by
# only about 0.05 dB.
WIDE_BAND = FS / 4


def white_noise_sndr_db(amplitude, sigma, band=WIDE_BAND):
    return 10 * math.log10((amplitude**2 / 2) / (sigma**2 * 2 * band / FS))


def test_sine_in_white_noise_matches_closed_form():
    length, amplitude, sigma = 65536, 0.5, 0.01
    noise = np.random.default_rng(5).normal(0.0, sigma, length)
    measured = waveform_sndr_db(sine(amplitude, 191, length) + noise, FS, WIDE_BAND, 191 * FS / length)
    expected = white_noise_sndr_db(amplitude, sigma)
    print(f"sine in white noise: {measured:.3f} dB, closed form {expected:.3f} dB")
    assert abs(measured - expected) < 0.5


def test_sine_between_bins_matches_closed_form():
    length, amplitude, sigma, bin_position = 65536, 0.5, 0.05, 191.37
    n = np.arange(length)
    record = amplitude * np.sin(2 * np.pi * bin_position * n / length + 0.7)
    record += np.random.default_rng(7).normal(0.0, sigma, length)
    measured = waveform_sndr_db(record, FS, WIDE_BAND, bin_position * FS / length)

    # The Hann skirt of a tone 0.37 bin off its bin leaves about -40 dBc outside the signal bins,
    # so the noise is set 20 dB down, where that skirt is negligible and a wider skirt is not.
    expected = white_noise_sndr_db(amplitude, sigma)
    print(f"sine between bins: {measured:.3f} dB, closed form {expected:.3f} dB")
    assert abs(measured - expected) < 0.5


def test_bin_accounting():
    length = 65536
    tones = [
        (1.0, 200, "signal"),
        (0.1, 202, "signal, inside +-3 bins"),
        (0.01, 205, "noise, just outside +-3 bins"),
        (0.2, 1, "excluded with DC"),
        (0.003, 4, "noise, first bins after DC"),
        (0.004, 511, "noise, at the band edge"),
        (0.05, 514, "excluded above the band"),
    ]

    # Coherent tones under a periodic Hann window fill exactly their bin and the two beside it.
    # Tones two bins apart share a bin, so they are set in quadrature to add as powers there.
    record = np.full(length, 0.3)
    for amplitude, bin_index, _ in tones:
        record += sine(amplitude, bin_index, length, phase=(bin_index % 4) * np.pi / 4)
    measured = waveform_sndr_db(record, FS, BAND, 200 * FS / length)
    expected = 10 * math.log10((1.0**2 + 0.1**2) / (0.01**2 + 0.003**2 + 0.004**2))
    print(f"bin accounting: {measured:.4f} dB, expected {expected:.4f} dB")
    assert measured == pytest.approx(expected, abs=0.01)


def test_halving_amplitude_costs_6_db():
    length = 65536
    noise = np.random.default_rng(6).normal(0.0, 0.01, length)
    signal_hz = 191 * FS / length
    full = waveform_sndr_db(sine(0.5, 191, length) + noise, FS, WIDE_BAND, signal_hz)
    half = waveform_sndr_db(sine(0.25, 191, length) + noise, FS, WIDE_BAND, signal_hz)
    print(f"0.5 peak: {full:.3f} dB, 0.25 peak: {half:.3f} dB")
    assert abs((full - half) - 20 * math.log10(2)) < 0.1


# Ideal modulator known answer

def test_ideal_second_order_modulator_at_minus_6_dbfs():
    length, skip, bin_index = 65536, 512, 191
    u = sine(0.5, bin_index, length, skip)
    bits, error = modulate(u, seed=1)
    bits, error = bits[skip:], error[skip:]
    measured = sndr_db(bits, FS, BAND, bin_index * FS / length)

    # Compute the same bins from the loop's own error through the exact NTF, with no window
    # and no bitstream, as an independent reference for the Hann estimate.
    spectrum = np.abs(np.fft.rfft(error)) ** 2 * (2 * np.sin(np.pi * np.arange(length // 2 + 1) / length)) ** 4
    band_bin = int(BAND * length / FS)
    noise_bins = np.zeros(spectrum.size, dtype=bool)
    noise_bins[3 : band_bin + 1] = True
    noise_bins[bin_index - 3 : bin_index + 4] = False
    reference = 10 * math.log10((0.5**2 / 2) / (spectrum[noise_bins].sum() * 2 / length**2))
    linear = 10 * math.log10((0.5**2 / 2) / (error.var() * math.pi**4 / (5 * OSR**5)))
    print(f"ideal loop: {measured:.3f} dB, error-sequence reference {reference:.3f} dB, "
          f"white linear model {linear:.3f} dB")

    # Over seeds 0 to 49 this record gave 69.4 to 70.6 dB (mean 70.0 dB), and the error-sequence
    # reference agreed within 0.6 dB. The white linear model sits about 1 dB higher because the
    # single-bit error is not white. A factor of 2 in amplitude or power leaves the window.
    assert 69.0 <= measured <= 71.0
    assert abs(measured - reference) < 0.75


def test_density_sign_follows_input():
    bits, _ = modulate(np.full(4096, 0.5), seed=2)
    assert density(bits) == pytest.approx(0.5, abs=0.01)
    assert density(1 - bits) == pytest.approx(-0.5, abs=0.01)


@pytest.mark.parametrize("bits, fs, band, signal_hz, message", [
    (np.tile([0, 1], 100), FS, BAND, 4000.0, "at least 256"),
    (np.tile([0, 1], 1024), FS, BAND, 9000.0, "does not fit"),
    (np.tile([0, 1], 1024), FS, BAND, 1000.0, "does not fit"),
    (np.tile([0, 2], 1024), FS, BAND, 4000.0, "only 0 and 1"),
    (np.tile([0.0, 0.5], 1024), FS, BAND, 4000.0, "only 0 and 1"),
    (np.ones(2048, dtype=int), FS, BAND, 4000.0, "no signal"),
    (np.tile([0, 1], 1024), FS, BAND, 4000.0, "no signal"),
])
def test_sndr_rejects(bits, fs, band, signal_hz, message):
    with pytest.raises(MeasureError, match=message):
        sndr_db(bits, fs, band, signal_hz)


# Density and full scale

def test_density_of_known_pattern():
    assert density([1, 1, 1, 0]) == 0.5
    assert density([0, 0, 0, 1]) == -0.5
    assert density(PATTERN) == pytest.approx((2 * sum(PATTERN) - len(PATTERN)) / len(PATTERN))


def test_full_scale():
    assert full_scale(0.25, 0.5, -0.25, -0.5) == pytest.approx(0.5)
    assert full_scale(0.25, 0.55, -0.25, -0.45) == pytest.approx(0.5)
    assert full_scale(0.25, 0.4, -0.25, -0.4) == pytest.approx(0.625)


@pytest.mark.parametrize("y_pos, y_neg", [(-0.5, 0.5), (0.2, 0.2)])
def test_full_scale_rejects_swapped_sign(y_pos, y_neg):
    with pytest.raises(MeasureError, match="sign"):
        full_scale(0.25, y_pos, -0.25, y_neg)


# Full scale balanced by the integrator's charge

BALANCE_RC = 500e3 * 5.865e-12
BALANCE_LEAD = 0.26


def dc_loop(level, scale, start, clocks, rc=BALANCE_RC, lead=BALANCE_LEAD, offset=0.0):
    """Capacitor voltage at each clock boundary and the bits of an ideal first-order loop at a DC input.

    The DAC takes each bit lead periods after the boundary where it was decided,
    and the state moves exactly by the charge of each piece of the clock.
    """
    state = np.empty(clocks + 1)
    bits = np.empty(clocks + 1, dtype=int)
    state[0], bits[0] = start, 1
    for clock in range(clocks):
        bits[clock + 1] = state[clock] + 1e-3 >= 0
        played = lead * (2 * bits[clock] - 1) + (1 - lead) * (2 * bits[clock + 1] - 1)
        state[clock + 1] = state[clock] + PERIOD * (level - offset - scale * played) / rc
    return state, bits


def balance_case(scale=0.5312, first=40, clocks=256):
    """Two DC windows of the ideal loop, as (level, window density, state change, raw density) for each."""
    windows = []
    for level, start in ((0.25, 0.031), (-0.25, -0.047)):
        state, bits = dc_loop(level, scale, start, first + clocks, offset=0.4e-3)
        window = bits[first:first + clocks + 1]
        windows.append((level, window_density(window, BALANCE_LEAD), state[first + clocks] - state[first],
                        density(window[1:])))
    return windows


def test_window_density():
    assert window_density([0, 1, 1, 1, 1], 0.25) == pytest.approx(0.875)
    assert window_density([1, 0, 0, 1, 1], 0.25) == pytest.approx(0.0)
    assert window_density([1, 1], 0.3) == pytest.approx(1.0)
    assert window_density([1, 0], 0.3) == pytest.approx(-0.4)


def test_balanced_full_scale_known_answer():
    (v_pos, y_pos, change_pos, raw_pos), (v_neg, y_neg, change_neg, raw_neg) = balance_case()
    scale, corrections = balanced_full_scale(v_pos, y_pos, change_pos, v_neg, y_neg, change_neg,
                                             BALANCE_RC, 256, PERIOD)
    raw = full_scale(v_pos, raw_pos, v_neg, raw_neg)
    print(f"balanced full scale {scale:.7f} V, raw {raw:.5f} V, density corrections "
          f"{corrections[0]:+.5f} {corrections[1]:+.5f}")
    assert scale == pytest.approx(0.5312, abs=1e-6)
    assert abs(raw - 0.5312) > 1e-3
    assert (v_pos - v_neg) / (y_pos + corrections[0] - y_neg - corrections[1]) == pytest.approx(scale, abs=1e-9)


@pytest.mark.parametrize("first", [8, 23, 61])
def test_balanced_full_scale_ignores_window_start(first):
    (v_pos, y_pos, change_pos, _), (v_neg, y_neg, change_neg, _) = balance_case(first=first)
    scale, _ = balanced_full_scale(v_pos, y_pos, change_pos, v_neg, y_neg, change_neg, BALANCE_RC, 256, PERIOD)
    assert scale == pytest.approx(0.5312, abs=1e-6)


@pytest.mark.parametrize("rc_factor, sign", [(2.0, 1), (0.5, 1), (1.0, -1)])
def test_balanced_full_scale_misses_with_a_wrong_correction(rc_factor, sign):
    (v_pos, y_pos, change_pos, _), (v_neg, y_neg, change_neg, _) = balance_case()
    scale, _ = balanced_full_scale(v_pos, y_pos, sign * change_pos, v_neg, y_neg, sign * change_neg,
                                   rc_factor * BALANCE_RC, 256, PERIOD)
    assert abs(scale - 0.5312) > 2e-4


def test_balanced_full_scale_misses_without_the_lead():
    (v_pos, _, change_pos, raw_pos), (v_neg, _, change_neg, raw_neg) = balance_case(first=23)
    scale, _ = balanced_full_scale(v_pos, raw_pos, change_pos, v_neg, raw_neg, change_neg, BALANCE_RC, 256, PERIOD)
    assert abs(scale - 0.5312) > 2e-4


def test_balanced_full_scale_rejects_swapped_sign():
    (v_pos, y_pos, change_pos, _), (v_neg, y_neg, change_neg, _) = balance_case()
    with pytest.raises(MeasureError, match="sign"):
        balanced_full_scale(v_pos, y_neg, change_pos, v_neg, y_pos, change_neg, BALANCE_RC, 256, PERIOD)
    with pytest.raises(MeasureError, match="sign"):
        balanced_full_scale(v_neg, y_neg, change_neg, v_pos, y_pos, change_pos, BALANCE_RC, 256, PERIOD)


BALANCE_ARGUMENTS = dict(v_pos=0.25, y_pos=0.47, change_pos=0.01, v_neg=-0.25, y_neg=-0.47, change_neg=-0.01,
                         rc=BALANCE_RC, clocks=256, period=PERIOD)


def test_balanced_full_scale_of_plain_arguments():
    scale, _ = balanced_full_scale(**BALANCE_ARGUMENTS)
    assert math.isfinite(scale)


@pytest.mark.parametrize("name", [name for name in BALANCE_ARGUMENTS if name != "clocks"])
@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), "not a number"])
def test_balanced_full_scale_rejects_missing_values(name, value):
    arguments = BALANCE_ARGUMENTS | {name: value}
    with pytest.raises(MeasureError):
        balanced_full_scale(**arguments)


@pytest.mark.parametrize("name, value", [("rc", 0.0), ("rc", -BALANCE_RC), ("period", 0.0), ("clocks", 0),
                                         ("clocks", 256.0), ("clocks", None)])
def test_balanced_full_scale_rejects_bad_window(name, value):
    arguments = BALANCE_ARGUMENTS | {name: value}
    with pytest.raises(MeasureError):
        balanced_full_scale(**arguments)


@pytest.mark.parametrize("bits, lead, message", [
    ([1], 0.25, "at least one more"),
    ([1, 0, 2], 0.25, "only 0 and 1"),
    ([1, 0, 1], 1.5, "fraction"),
    ([1, 0, 1], float("nan"), "not finite"),
    ([1, 0, 1], None, "not a number"),
])
def test_window_density_rejects(bits, lead, message):
    with pytest.raises(MeasureError, match=message):
        window_density(bits, lead)


# Bitstream sampling

def test_pattern_on_rising_edges():
    time, value = read_wrdata(CASES / "bit_pattern.txt")
    bits = sample_bits(time, value, PATTERN_T0, PERIOD, len(PATTERN), VDD / 2, swing=VDD)
    assert bits.tolist() == PATTERN


def test_pattern_on_falling_edges_fails():
    time, value = read_wrdata(CASES / "bit_pattern.txt")
    with pytest.raises(MeasureError, match="wrong clock edge"):
        sample_bits(time, value, PATTERN_T0 + PERIOD / 2, PERIOD, len(PATTERN), VDD / 2, swing=VDD)


def test_sample_on_bit_ramp_fails_without_guard():
    time, value = read_wrdata(CASES / "bit_pattern.txt")
    with pytest.raises(MeasureError, match="fall on an edge"):
        sample_bits(time, value, PATTERN_T0 + PERIOD / 2 + 4e-9, PERIOD, len(PATTERN) - 1,
                    VDD / 2, swing=VDD, guard=0)


def test_samples_outside_record_fail():
    time, value = read_wrdata(CASES / "bit_pattern.txt")
    with pytest.raises(MeasureError, match="leave the record"):
        sample_bits(time, value, PATTERN_T0, PERIOD, len(PATTERN) + 2, VDD / 2, swing=VDD)
    with pytest.raises(MeasureError, match="leave the record"):
        sample_bits(time, value, -PERIOD, PERIOD, 4, VDD / 2, swing=VDD)


def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text(" 0.0 0.0 0.0 1.2\n 1e-9 1.2 1e-9 0.0\n 2e-9 0.6 2e-9 0.6\n")
    time, value = read_wrdata(path)
    assert time.tolist() == [0.0, 1e-9, 2e-9]
    assert value.tolist() == [0.0, 1.2, 0.6]


@pytest.mark.parametrize("name, text, message", [
    ("empty.txt", "", "0 data rows"),
    ("header.txt", " time v(bit)\n", "0 data rows"),
    ("garbled.txt", " 0.0 0.0\n 1e-9 1.2\n 2e-9 1.2?\n 3e-9 0.0\n", "not numeric"),
    ("text.txt", "Error: no such vector bit\n", "0 data rows"),
    ("two_headers.txt", " time v(bit)\n time v(bit)\n 0.0 0.0\n 1e-9 1.2\n", "not numeric"),
    ("short.txt", " 0.0 0.0\n 1e-9\n", "1 columns"),
    ("nan.txt", " 0.0 0.0\n 1e-9 nan\n", "NaN"),
    ("repeat.txt", " 0.0 0.0\n 1e-9 1.2\n 1e-9 1.2\n", "does not increase"),
    ("backward.txt", " 0.0 0.0\n 2e-9 1.2\n 1e-9 1.2\n", "does not increase"),
    ("single.txt", "0.0\n1e-9\n", "one"),
])
def test_read_wrdata_rejects(tmp_path, name, text, message):
    path = tmp_path / name
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_wrdata(tmp_path / "absent.txt")


# Trim code

@pytest.mark.parametrize("count_pos, count_neg, code", [
    (64, 64, 2),
    (66, 65, 2),
    (62, 61, 2),
    (71, 71, 2),
    (70, 72, 2),
    (72, 70, 2),
    (70, 73, 1),
    (73, 70, 1),
    (80, 80, 1),
    (55, 58, 3),
    (58, 55, 3),
    (58, 58, 3),
    (58, 59, 2),
    (59, 58, 2),
    (107, 106, 0),
    (255, 255, 0),
    (32, 32, 7),
    (1, 1, 7),
])
def test_trim_code(count_pos, count_neg, code):
    assert trim_code(count_pos, count_neg, 128) == code


@pytest.mark.parametrize("count_pos, count_neg, code", [
    (102, 102, 2),
    (93, 93, 2),
    (92, 93, 3),
    (113, 113, 2),
    (113, 114, 1),
])
def test_trim_code_at_design_nominal(count_pos, count_neg, code):
    # codes 1, 2 and 3 meet at S = 226.7 and 185.5 for a nominal sum of 204
    assert trim_code(count_pos, count_neg, 204) == code


def test_trim_code_tie_takes_lower_code():
    # 4*140 and 5*140 lie 70 either side of 5*126
    assert trim_code(69, 71, 126) == 1
    assert trim_code(71, 69, 126) == 1
    assert trim_code(70, 71, 126) == 1
    assert trim_code(70, 69, 126) == 2


@pytest.mark.parametrize("count_pos, count_neg, message", [
    (None, 64, "no comparator trip"),
    (64, None, "no comparator trip"),
    (256, 64, "outside"),
    (64, 256, "outside"),
    (-1, 64, "outside"),
    (64.0, 64, "not an integer"),
    ("64", 64, "not an integer"),
    (True, 64, "not an integer"),
])
def test_trim_code_rejects(count_pos, count_neg, message):
    with pytest.raises(MeasureError, match=message):
        trim_code(count_pos, count_neg, 128)


@pytest.mark.parametrize("s_nom", [0, -128, None, float("nan")])
def test_trim_code_rejects_nominal(s_nom):
    with pytest.raises(MeasureError, match="nominal"):
        trim_code(64, 64, s_nom)


@pytest.mark.parametrize("ratio, code", [
    (1.0, 2),
    (1.2, 1),
    (0.8, 3),
    (1.25, 1),
    (1.7, 0),
    (0.4, 7),
    (0.62, 5),
])
def test_code_for_rc(ratio, code):
    assert code_for_rc(ratio * 1.955e-6, 1.955e-6) == code


def test_code_for_rc_follows_trim_code():
    # counts in proportion to the RC at code 010 give the same code by both rules
    for total in range(20, 511):
        assert code_for_rc(float(total), 136.0) == trim_code(total // 2, total - total // 2, 136)


def test_code_for_rc_tie_takes_lower_code():
    # 4.5 units of 5/4.5 nominal lie halfway between codes 1 and 2
    assert code_for_rc(5 / 4.5, 1.0) == 1
    assert code_for_rc(5 / 4.5 * (1 - 1e-9), 1.0) == 2


@pytest.mark.parametrize("rc, nominal", [(0.0, 1.0), (-1.0, 1.0), (float("nan"), 1.0), (1.0, 0.0), (1.0, float("inf"))])
def test_code_for_rc_rejects(rc, nominal):
    with pytest.raises(MeasureError, match="positive and finite"):
        code_for_rc(rc, nominal)


def test_rc_error_pct():
    assert rc_error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert rc_error_pct(0.88, 1.0) == pytest.approx(12.0)
    assert rc_error_pct(3.91e-12 * 500e3, 3.91e-12 * 500e3) == 0.0
    with pytest.raises(MeasureError):
        rc_error_pct(1.0, 0.0)


# Conversion records

CLOCKS, SKIP, SIGNAL_BIN = 2048, 64, 11
DC_CLOCKS, DC_SKIP, DC_VOLTS = 256, 32, 0.25
RUN_T0 = 500e-9


def run_info_lines(dc=True):
    lines = [
        f"period {PERIOD:.10e}",
        f"t0 {RUN_T0:.10e}",
        f"skip {SKIP}",
        f"clocks {CLOCKS}",
        f"signal_hz {SIGNAL_BIN * FS / CLOCKS:.6f}",
        f"vdd {VDD}",
    ]
    if dc:
        lines += [f"dc_volts {DC_VOLTS}", f"dc_t0 {RUN_T0:.10e}", f"dc_clocks {DC_CLOCKS}",
                  f"dc_skip {DC_SKIP}"]
    return lines


@pytest.fixture(scope="module")
def streams():
    sine_bits, _ = modulate(sine(0.5, SIGNAL_BIN, CLOCKS, SKIP), seed=3)
    positive, _ = modulate(np.full(DC_SKIP + DC_CLOCKS, DC_VOLTS / 0.5), seed=4)
    negative, _ = modulate(np.full(DC_SKIP + DC_CLOCKS, -DC_VOLTS / 0.5), seed=5)
    return {"bits_sine.txt": sine_bits, "bits_pos.txt": positive, "bits_neg.txt": negative}


def make_run(folder, streams, files=("bits_sine.txt", "bits_pos.txt", "bits_neg.txt"), info=None):
    folder.mkdir(exist_ok=True)
    for name in files:
        write_bits(folder / name, streams[name], RUN_T0)
    lines = run_info_lines(dc="bits_pos.txt" in files) if info is None else info
    (folder / "run_info.txt").write_text("\n".join(lines) + "\n")
    return folder


def run_conversion(folder):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    env["PYTHONPATH"] = "measure"
    command = [sys.executable, "-m", "nilsa_measure", "conversion"]
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    print(result.stderr, end="")
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_conversion_figures(tmp_path, streams):
    returncode, figures, _ = run_conversion(make_run(tmp_path / "run", streams))
    assert returncode == 0
    assert set(figures) == {"sndr_db", "density_pos", "density_neg", "full_scale_v"}

    sine_bits = streams["bits_sine.txt"][SKIP:]
    expected_sndr = sndr_db(sine_bits, FS, BAND, SIGNAL_BIN * FS / CLOCKS)
    density_pos = density(streams["bits_pos.txt"][DC_SKIP:])
    density_neg = density(streams["bits_neg.txt"][DC_SKIP:])
    assert figures["sndr_db"] == pytest.approx(expected_sndr, abs=1e-3)
    assert 60.0 < figures["sndr_db"] < 80.0
    assert figures["density_pos"] == pytest.approx(density_pos, abs=1e-6)
    assert figures["density_neg"] == pytest.approx(density_neg, abs=1e-6)
    assert figures["density_pos"] == pytest.approx(0.5, abs=0.02)
    assert figures["density_neg"] == pytest.approx(-0.5, abs=0.02)
    assert figures["full_scale_v"] == pytest.approx(0.5, abs=0.01)


def test_conversion_sine_only(tmp_path, streams):
    returncode, figures, stderr = run_conversion(make_run(tmp_path / "run", streams, files=["bits_sine.txt"]))
    assert returncode == 0
    assert set(figures) == {"sndr_db"}
    assert "not measured" in stderr


def test_conversion_dc_only(tmp_path, streams):
    folder = make_run(tmp_path / "run", streams, files=["bits_pos.txt", "bits_neg.txt"])
    returncode, figures, stderr = run_conversion(folder)
    assert returncode == 0
    assert set(figures) == {"density_pos", "density_neg", "full_scale_v"}
    assert figures["full_scale_v"] == pytest.approx(0.5, abs=0.01)
    assert "SNDR is not measured" in stderr


@pytest.mark.parametrize("field", ["period", "t0", "skip", "clocks", "signal_hz", "vdd", "dc_volts",
                                   "dc_t0", "dc_clocks", "dc_skip"])
def test_conversion_missing_field_fails(tmp_path, streams, field):
    info = [line for line in run_info_lines() if line.split()[0] != field]
    returncode, figures, stderr = run_conversion(make_run(tmp_path / "run", streams, info=info))
    assert returncode != 0
    assert figures == {}
    assert f"missing {field}" in stderr


def test_conversion_on_falling_edge_fails(tmp_path, streams):
    info = [line for line in run_info_lines() if not line.startswith("t0 ")]
    info.append(f"t0 {RUN_T0 + PERIOD / 2:.10e}")
    returncode, figures, stderr = run_conversion(make_run(tmp_path / "run", streams, info=info))
    assert returncode != 0
    assert figures == {}
    assert "wrong clock edge" in stderr


def test_conversion_off_bin_signal_fails(tmp_path, streams):
    info = [line for line in run_info_lines() if not line.startswith("signal_hz ")]
    info.append(f"signal_hz {(SIGNAL_BIN + 0.1) * FS / CLOCKS:.6f}")
    returncode, figures, stderr = run_conversion(make_run(tmp_path / "run", streams, info=info))
    assert returncode != 0
    assert figures == {}
    assert "whole number of bins" in stderr


def test_conversion_with_one_dc_file_fails(tmp_path, streams):
    folder = make_run(tmp_path / "run", streams, files=["bits_sine.txt", "bits_neg.txt"],
                      info=run_info_lines())
    returncode, figures, stderr = run_conversion(folder)
    assert returncode != 0
    assert figures == {}
    assert "bits_pos.txt is not" in stderr


def test_conversion_without_sine_file_fails(tmp_path, streams):
    folder = make_run(tmp_path / "run", streams, files=[], info=run_info_lines(dc=False))
    returncode, figures, stderr = run_conversion(folder)
    assert returncode != 0
    assert figures == {}
    assert "bits_sine.txt" in stderr


def test_conversion_without_signoff_dir_fails():
    returncode, figures, stderr = run_conversion(None)
    assert returncode != 0
    assert figures == {}
    assert "SIGNOFF_DIR" in stderr
