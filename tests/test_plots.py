import shutil
from pathlib import Path

import numpy as np
import pytest

import synthetic
from tubhold import MeasurementError, plots

CASES = Path(__file__).resolve().parent / "cases" / "plots"


def test_model_spectrum_columns():
    frequency, levels = plots.model_spectrum(CASES / "spectrum.csv")
    assert frequency[3] == pytest.approx(19531.25)
    assert levels.tolist() == [-140, -135, -130, -20, -80]


def test_thd_sweeps_come_sorted_along_their_axis():
    amplitude, thd = plots.thd_sweep(CASES / "thd_amplitude.csv", "amplitude_vpp")
    assert amplitude.tolist() == [0.4, 0.8, 1.6]
    assert thd.tolist() == [-90, -84, -74]
    frequency, thd = plots.thd_sweep(CASES / "thd_frequency.csv", "frequency_hz")
    assert frequency.tolist() == [97656.25, 1220703.125, 2421875]
    assert thd.tolist() == [-88, -80, -74]


def test_compare_labels_carry_each_variation():
    vin, curves = plots.compare_curves(CASES / "compare.csv")
    assert vin.tolist() == [0.1, 0.9, 1.7]
    assert [label for label, _ in curves] == [
        "tubhold (variation 0.50 mV)",
        "tubhold, hld held low (variation 13.00 mV)",
        "transmission gate (variation 53.00 mV)",
    ]


def test_garbled_csv_fails():
    with pytest.raises(MeasurementError, match="row 3, thd_db is 'minus ninety'"):
        plots.thd_sweep(CASES / "garbled.csv", "amplitude_vpp")


def test_csv_without_a_column_fails():
    with pytest.raises(MeasurementError, match="no column bin, level_dbc"):
        plots.model_spectrum(CASES / "thd_amplitude.csv")


def test_missing_csv_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        plots.model_spectrum(tmp_path / "spectrum.csv")


def test_pedestal_curve_skips_the_first_period(tmp_path):
    pedestals = [-5e-3] + [-3e-3 + 1e-4 * k for k in range(9)]
    path = synthetic.write(tmp_path / "pedestal.raw", synthetic.bench([0.9] + [0.1 + 0.2 * k for k in range(9)], pedestals=pedestals))
    vin, values = plots.pedestal_curve(path)
    assert vin == pytest.approx([0.1 + 0.2 * k for k in range(9)])
    assert values == pytest.approx([-3.0 + 0.1 * k for k in range(9)], abs=1e-9)


def test_held_spectrum_finds_a_third_harmonic(tmp_path):
    # 66 periods: two skipped, then 64 samples of a sine in bin 31 with H3 at -60 dBc, folded to bin 29
    index = np.arange(66) - 2
    phase = 2 * np.pi * 31 * index / 64
    levels = 0.9 + 0.8 * np.sin(phase) + 0.8e-3 * np.sin(3 * phase)
    path = synthetic.write(tmp_path / "thd.raw", synthetic.bench(levels.tolist()))
    frequency, level_dbc, thd_db = plots.held_spectrum(path)
    assert thd_db == pytest.approx(-60.0, abs=0.01)
    assert frequency[28] == pytest.approx(29 * 5e6 / 64)
    assert level_dbc[28] == pytest.approx(-60.0, abs=0.01)
    assert level_dbc[30] == pytest.approx(0.0, abs=1e-9)


def test_held_spectrum_needs_64_samples(tmp_path):
    path = synthetic.write(tmp_path / "thd.raw", synthetic.bench([0.9] * 40))
    with pytest.raises(MeasurementError, match="need 64"):
        plots.held_spectrum(path)


def test_missing_input_stops_before_any_file_is_written(tmp_path, capsys):
    build = tmp_path / "build"
    (build / "model").mkdir(parents=True)
    shutil.copy(CASES / "thd_amplitude.csv", build / "model")
    doc = tmp_path / "doc"
    doc.mkdir()
    assert plots.main(["--only", "thd_sweeps", "--build", str(build), "--doc", str(doc)]) == 1
    message = capsys.readouterr().err
    assert "thd_frequency.csv is missing" in message
    assert "thd_amplitude.csv" not in message
    assert list(doc.iterdir()) == []


def test_garbled_input_stops_before_any_file_is_written(tmp_path, capsys):
    build = tmp_path / "build"
    (build / "model").mkdir(parents=True)
    shutil.copy(CASES / "thd_amplitude.csv", build / "model")
    shutil.copy(CASES / "garbled.csv", build / "model" / "thd_frequency.csv")
    doc = tmp_path / "doc"
    doc.mkdir()
    assert plots.main(["--only", "thd_sweeps", "--build", str(build), "--doc", str(doc)]) == 1
    assert "not a number" in capsys.readouterr().err
    assert list(doc.iterdir()) == []


def test_unknown_plot_fails(tmp_path, capsys):
    assert plots.main(["--only", "bode", "--build", str(tmp_path), "--doc", str(tmp_path)]) == 1
    assert "unknown plot bode" in capsys.readouterr().err


def test_droop_curves_split_the_steps_by_direction(tmp_path):
    levels = [0.1 + 0.2 * k for k in range(9)]
    paired = [levels[0]] + [level for level in levels for _ in range(2)]
    columns = synthetic.bench(paired, slopes=[0.0] + [0.0, 1e4] * 9)
    # vin_src of the stepped holds goes to the far end, 1.7 V up to 0.9 V and 0.1 V above
    for k, level in enumerate(levels):
        start = synthetic.falling(2 * k + 2)
        during = (columns["time"] > start + 10e-9) & (columns["time"] < start + 110e-9)
        columns["vin_src"][during] = 1.7 if level <= 0.9 else 0.1
    held, kept, stepped = plots.droop_curves(synthetic.write(tmp_path / "droop.raw", columns))
    assert kept == pytest.approx([0.0] * 9, abs=1e-9)
    assert [label for label, _, _ in stepped] == ["vin stepped up to 1.7 V", "vin stepped down to 0.1 V"]
    assert stepped[0][1] == pytest.approx(levels[:5], abs=1e-3)
    assert stepped[1][1] == pytest.approx(levels[5:], abs=1e-3)
    assert stepped[0][2] == pytest.approx([1.0] * 5, abs=1e-9)
