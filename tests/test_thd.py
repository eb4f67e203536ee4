import numpy as np
import pytest

import synthetic
from tubhold import MeasurementError, figures
from tubhold.raw import read_raw

SAMPLES = 64
BIN = 31


def sampled_sine(harmonics_db, amplitude=0.8, samples=SAMPLES, fundamental=BIN):
    """Held samples of a 1.6 Vpp sine around 0.9 V with harmonics at the given levels (dBc)."""
    phase = 2 * np.pi * fundamental * np.arange(samples) / samples
    values = 0.9 + amplitude * np.sin(phase + 0.3)
    for order, level_db in harmonics_db.items():
        values += amplitude * 10 ** (level_db / 20) * np.sin(order * (phase + 0.3) + 0.7 * order)
    return values


def test_folded_harmonic_bins():
    assert figures.harmonic_bins(64, 31) == [
        (2, 2), (3, 29), (4, 4), (5, 27), (6, 6), (7, 25), (8, 8), (9, 23),
    ]


def test_harmonic_on_the_fundamental_is_an_error():
    with pytest.raises(MeasurementError, match="harmonic 3 of bin 2 folds onto the fundamental"):
        figures.harmonic_bins(8, 2)


def test_hd3_at_minus_60():
    thd_db, sfdr_db, _, spur = figures.spectrum(sampled_sine({3: -60}), BIN)
    assert thd_db == pytest.approx(-60.0, abs=0.05)
    assert sfdr_db == pytest.approx(60.0, abs=0.05)
    assert spur == 29


def test_hd2_and_hd3_add_in_power():
    thd_db, _, _, _ = figures.spectrum(sampled_sine({2: -66, 3: -66}), BIN)
    assert thd_db == pytest.approx(-63.0, abs=0.05)


def test_twice_the_harmonic_amplitude_shows():
    thd_db, _, _, _ = figures.spectrum(sampled_sine({3: -60 + 20 * np.log10(2)}), BIN)
    assert thd_db == pytest.approx(-53.98, abs=0.05)


def test_spur_outside_the_harmonics_sets_sfdr_only():
    values = sampled_sine({3: -70}) + 0.8 * 10 ** (-50 / 20) * np.sin(2 * np.pi * 13 * np.arange(SAMPLES) / SAMPLES)
    thd_db, sfdr_db, _, spur = figures.spectrum(values, BIN)
    assert thd_db == pytest.approx(-70.0, abs=0.05)
    assert sfdr_db == pytest.approx(50.0, abs=0.05)
    assert spur == 13


def test_flat_input_has_no_figure():
    with pytest.raises(MeasurementError, match="no power in the fundamental bin 31"):
        figures.spectrum(np.full(SAMPLES, 0.9), BIN)
    with pytest.raises(MeasurementError, match="not between 1 and 31"):
        figures.spectrum(sampled_sine({}), 32)


def test_thd_from_a_bench_record(tmp_path):
    # Two warm-up periods are skipped, then 64 held samples
    held = sampled_sine({3: -60})
    levels = np.concatenate([[0.9, 0.9], held, [0.9]])
    pedestals = np.concatenate([[0.3, -0.3], np.zeros(65)])
    path = synthetic.write(tmp_path / "thd.raw", synthetic.bench(levels, pedestals=pedestals))
    result = figures.thd(read_raw(path), skip=2, samples=SAMPLES, fundamental=BIN)
    values = dict(result.figures)
    assert values["thd_db"] == pytest.approx(-60.0, abs=0.05)
    assert values["sfdr_db"] == pytest.approx(60.0, abs=0.05)

    with pytest.raises(MeasurementError, match="63 held samples after skipping 4 falling edges, need 65"):
        figures.thd(read_raw(path), skip=4, samples=65, fundamental=BIN)
