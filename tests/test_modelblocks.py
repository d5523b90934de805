"""Split of the DAC noise into its white and flicker parts"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import modelblocks  # noqa: E402


def figures_of(white, flicker, folded):
    band = white * (8000 - 1000) + flicker * math.log(8)
    low = white * (8000 - 10) + flicker * math.log(800)
    return {"dac_band_uv": math.sqrt(band) * 1e6, "dac_low_uv": math.sqrt(low) * 1e6,
            "dac_folded_uv": folded * 1e6}


def test_recovers_white_and_flicker():
    white, flicker, folded = 1.2e-14, 1.3e-9, 17e-6
    rms, coefficient = modelblocks.dac_spectrum(figures_of(white, flicker, folded))
    assert coefficient == pytest.approx(flicker, rel=1e-9)
    assert rms == pytest.approx(math.sqrt(white * 8000 + folded ** 2), rel=1e-9)


def test_white_only_gives_no_flicker():
    rms, coefficient = modelblocks.dac_spectrum(figures_of(2e-14, 0.0, 10e-6))
    assert coefficient == pytest.approx(0.0, abs=1e-20)
    assert rms == pytest.approx(math.sqrt(2e-14 * 8000 + 1e-10), rel=1e-9)


def test_flicker_only_gives_no_white():
    rms, coefficient = modelblocks.dac_spectrum(figures_of(0.0, 5e-10, 0.0))
    assert coefficient == pytest.approx(5e-10, rel=1e-9)
    assert rms == pytest.approx(0.0, abs=1e-12)
