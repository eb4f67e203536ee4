import numpy as np
import pytest

from tubhold import MeasurementError, figures

SAMPLES = 1024
BIN = 495


def sine(hd3_db):
    phase = 2 * np.pi * BIN * np.arange(SAMPLES) / SAMPLES
    return 0.9 + 0.8 * np.sin(phase) + 0.8 * 10 ** (hd3_db / 20) * np.sin(3 * phase + 0.4)


def test_levels_relative_to_the_fundamental():
    levels, thd_db = figures.spectrum_levels(sine(-70), BIN)
    assert len(levels) == SAMPLES // 2 + 1
    assert levels[BIN] == pytest.approx(0.0)
    hd3 = dict(figures.harmonic_bins(SAMPLES, BIN))[3]
    assert levels[hd3] == pytest.approx(-70.0, abs=0.01)
    assert thd_db == pytest.approx(-70.0, abs=0.01)
    # an empty bin reads as the floor, not minus infinity
    assert np.all(np.isfinite(levels))


def test_twice_the_harmonic_shows_in_its_bin():
    low, _ = figures.spectrum_levels(sine(-70), BIN)
    high, _ = figures.spectrum_levels(sine(-70 + 20 * np.log10(2)), BIN)
    hd3 = dict(figures.harmonic_bins(SAMPLES, BIN))[3]
    assert high[hd3] - low[hd3] == pytest.approx(6.02, abs=0.01)


def test_garbled_samples_fail():
    values = sine(-70)
    values[5] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        figures.spectrum_levels(values, BIN)
    with pytest.raises(MeasurementError, match="fundamental bin"):
        figures.spectrum_levels(sine(-70), SAMPLES // 2)
