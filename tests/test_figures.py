import numpy as np
import pytest

import synthetic
from tubhold import MeasurementError, figures
from tubhold.held import crossings, edges, held_samples
from tubhold.raw import read_raw

LEVELS = [0.1, 0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5, 1.7]


def record(tmp_path, columns, binary=True, wrap=True):
    return read_raw(synthetic.write(tmp_path / "bench.raw", columns, binary=binary, wrap=wrap))


def figure(result, name):
    values = dict(result.figures)
    return values[name]


# edges and held samples


def test_crossings_interpolate_linearly():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.4, 1.6, 1.6, 0.0])
    assert crossings(time, values, 1.0, rising=True).tolist() == pytest.approx([1.5])
    assert crossings(time, values, 1.0, rising=False).tolist() == pytest.approx([3.375])


def test_threshold_is_half_the_clock_range(tmp_path):
    # A 0.4 to 1.8 V clock puts the 50% point at 1.1 V, which a fixed 0.9 V would miss by 29 ps
    columns = synthetic.bench([0.5, 0.5])
    columns["clk_src"] = 0.4 + columns["clk_src"] * (1.4 / 1.8)
    found = edges(record(tmp_path, columns), "clk_src", rising=False)
    assert found == pytest.approx([synthetic.falling(0), synthetic.falling(1)], abs=1e-15)


def test_held_samples_are_8ns_after_falling_edges(tmp_path):
    columns = synthetic.bench([0.5, 0.5, 0.5], slopes=[1e4, 1e4, 1e4])
    times, held, vin = held_samples(record(tmp_path, columns))
    assert times == pytest.approx([synthetic.falling(k) + 8e-9 for k in range(3)], abs=1e-15)
    assert held == pytest.approx([0.5 + 1e4 * 8e-9] * 3, abs=1e-12)


def test_edge_without_room_for_a_sample_is_dropped(tmp_path):
    columns = synthetic.bench([0.5, 0.5, 0.5], end=synthetic.falling(2) + 5e-9)
    times, _, _ = held_samples(record(tmp_path, columns))
    assert len(times) == 2


def test_flat_clock_has_no_edges(tmp_path):
    columns = synthetic.bench([0.5, 0.5])
    columns["clk_src"] = np.full_like(columns["time"], 1.8)
    with pytest.raises(MeasurementError, match="clk_src swings only"):
        figures.pedestal(record(tmp_path, columns), 0)


# pedestal


def test_pedestal_known_answer(tmp_path):
    # Two warm-up periods are skipped, and track errors and droop make a wrong edge or delay visible
    pedestals_mv = [0.2, -0.3, 0.5, 0.1, -0.1, 0.0, 0.3, -0.2, 0.4]
    columns = synthetic.bench(
        [0.9, 0.9] + LEVELS,
        pedestals=[0.02, 0.02] + [value * 1e-3 for value in pedestals_mv],
        slopes=[0, 0] + [-2.5e3] * 9,
        track_errors=[0.005] * 11,
    )
    result = figures.pedestal(record(tmp_path, columns), skip=2)
    droop_mv = -2.5e3 * 8e-9 * 1e3
    expected = [value + droop_mv for value in pedestals_mv]
    assert figure(result, "variation_mv") == pytest.approx(0.8, abs=1e-9)
    assert figure(result, "constant_mv") == pytest.approx(np.mean(expected), abs=1e-9)
    for index, value in enumerate(expected):
        assert figure(result, f"pedestal_{index}_mv") == pytest.approx(value, abs=1e-9)
    assert len(result.figures) == 2 + 9


def test_pedestal_needs_two_samples(tmp_path):
    with pytest.raises(MeasurementError, match="1 held samples after skipping 2"):
        figures.pedestal(record(tmp_path, synthetic.bench([0.5, 0.5, 0.5])), skip=2)
    with pytest.raises(MeasurementError, match="cannot skip 5"):
        figures.pedestal(record(tmp_path, synthetic.bench([0.5, 0.5, 0.5])), skip=5)


def test_pedestal_needs_its_vectors(tmp_path):
    columns = synthetic.bench([0.5, 0.5, 0.5])
    del columns["vin_src"]
    with pytest.raises(MeasurementError, match="vin_src"):
        figures.pedestal(record(tmp_path, columns), skip=0)


# mismatch


@pytest.mark.parametrize("skip, expected_mv", [(1, -0.32), (2, 0.68)])
def test_mismatch_takes_the_first_sample_after_the_skip(tmp_path, skip, expected_mv):
    # 2.5 mV/us of droop over the 8 ns to the sample takes 0.02 mV off each pedestal
    columns = synthetic.bench([0.9, 0.9, 0.5, 1.7], pedestals=[0.02, -0.3e-3, 0.7e-3, -0.9e-3],
                              slopes=[0, -2.5e3, -2.5e3, 0], track_errors=[0.005] * 4)
    result = figures.mismatch(record(tmp_path, columns), skip)
    assert result.figures == [("pedestal_mv", pytest.approx(expected_mv, abs=1e-9))]


def test_mismatch_needs_a_sample(tmp_path):
    columns = synthetic.bench([0.9, 0.9], end=synthetic.falling(1) + 5e-9)
    with pytest.raises(MeasurementError, match="no held sample after skipping 1 falling edges"):
        figures.mismatch(record(tmp_path, columns), 1)
    with pytest.raises(MeasurementError, match="cannot skip 3"):
        figures.mismatch(record(tmp_path, columns), 3)


# table


def test_table_lists_every_sample(tmp_path):
    columns = synthetic.bench([0.9, 0.1, 1.7, 0.5], pedestals=[0.05, 1.25e-3, -0.5e-3, 0.0],
                              slopes=[0, 0, 0, 1e4])
    result = figures.table(record(tmp_path, columns), skip=1)
    assert result.figures == []
    assert result.notes[0].split() == ["index", "time_ns", "vin_v", "held_v", "error_mv"]
    assert len({len(line) for line in result.notes}) == 1
    assert not any("=" in line for line in result.notes)
    rows = [[float(cell) for cell in line.split()] for line in result.notes[1:]]
    expected = [
        [0, synthetic.falling(1) * 1e9 + 8, 0.1, 0.10125, 1.25],
        [1, synthetic.falling(2) * 1e9 + 8, 1.7, 1.6995, -0.5],
        [2, synthetic.falling(3) * 1e9 + 8, 0.5, 0.50008, 0.08],
    ]
    assert np.array(rows) == pytest.approx(np.array(expected), abs=1e-6)


def test_table_needs_a_sample(tmp_path):
    columns = synthetic.bench([0.9, 0.9], end=synthetic.falling(1) + 5e-9)
    with pytest.raises(MeasurementError, match="no held sample after skipping 1 falling edges"):
        figures.table(record(tmp_path, columns), 1)


# function


@pytest.mark.parametrize("pedestals", [[-0.9e-3, 0.1e-3], [0.1e-3, -0.9e-3]])
def test_function_takes_the_largest_magnitude(tmp_path, pedestals):
    columns = synthetic.bench([0.9, 1.7, 0.1], pedestals=[0.05] + pedestals)
    result = figures.function(record(tmp_path, columns, binary=False, wrap=False), skip=1)
    assert figure(result, "error_mv") == pytest.approx(0.9, abs=1e-9)


# settling


@pytest.mark.parametrize("errors", [[0.1e-3, 0.9e-3], [0.9e-3, 0.1e-3], [-0.9e-3, 0.1e-3]])
def test_settling_takes_the_worst_period(tmp_path, errors):
    columns = synthetic.bench([0.1, 1.7, 0.1, 1.7], track_errors=[0.05, errors[0], 0.05, errors[1]])
    result = figures.settling(record(tmp_path, columns), [1, 3])
    assert figure(result, "error_mv") == pytest.approx(0.9, abs=1e-9)
    assert figure(result, "error_1_mv") == pytest.approx(abs(errors[0]) * 1e3, abs=1e-9)
    assert figure(result, "error_3_mv") == pytest.approx(abs(errors[1]) * 1e3, abs=1e-9)


def test_settling_period_out_of_range(tmp_path):
    with pytest.raises(MeasurementError, match="rising clk_src edge 4 asked for, the record has 2"):
        figures.settling(record(tmp_path, synthetic.bench([0.1, 1.7])), [0, 4])


# droop


@pytest.mark.parametrize("slopes", [[1e3, 9e3], [9e3, 1e3], [-9e3, 1e3]])
def test_droop_takes_the_worst_hold(tmp_path, slopes):
    columns = synthetic.bench([0.1, 1.7, 0.1], slopes=[1e5, slopes[0], slopes[1]])
    result = figures.droop(record(tmp_path, columns), [1, 2])
    assert figure(result, "droop_mv") == pytest.approx(0.9, abs=1e-9)
    assert figure(result, "droop_1_mv") == pytest.approx(abs(slopes[0]) * 1e-4, abs=1e-9)
    assert figure(result, "droop_2_mv") == pytest.approx(abs(slopes[1]) * 1e-4, abs=1e-9)


def test_droop_needs_108ns_of_hold(tmp_path):
    columns = synthetic.bench([0.1, 1.7], end=synthetic.falling(1) + 50e-9)
    with pytest.raises(MeasurementError, match="outside the record"):
        figures.droop(record(tmp_path, columns), [1])


# startup


def _startup(tmp_path, errors_mv, enable_period=2):
    """Held errors of 100 mV before enabling, then errors_mv from period 1 on."""
    count = enable_period + len(errors_mv)
    pedestals = [0.1] * enable_period + [value * 1e-3 for value in errors_mv]
    # en rises in mid-hold, so the next rising edge starts period 1
    enable_at = synthetic.falling(enable_period - 1) + 30e-9
    columns = synthetic.bench([0.9] * count, pedestals=pedestals, enable_at=enable_at)
    return record(tmp_path, columns)


def test_startup_counts_from_the_first_edge_after_enable(tmp_path):
    result = figures.startup(_startup(tmp_path, [50, -30, 10, 5, -3, 2, 1]), 20, 5)
    assert figure(result, "cycles") == 3


def test_startup_late_excursion_moves_the_count(tmp_path):
    result = figures.startup(_startup(tmp_path, [50, 10, -25, 5, 5, 5, 5, 5]), 20, 5)
    assert figure(result, "cycles") == 4


def test_startup_settled_at_once(tmp_path):
    result = figures.startup(_startup(tmp_path, [1, 2, 3, 4, 5]), 20, 5)
    assert figure(result, "cycles") == 1


def test_startup_needs_enough_settled_samples(tmp_path):
    with pytest.raises(MeasurementError, match="only 4 held samples within 20 mV"):
        figures.startup(_startup(tmp_path, [50, 50, 1, 1, 1, 1]), 20, 5)
    with pytest.raises(MeasurementError, match="only 0 held samples"):
        figures.startup(_startup(tmp_path, [1, 1, 1, 1, 1, 30]), 20, 5)


def test_startup_needs_an_enable_edge(tmp_path):
    columns = synthetic.bench([0.9] * 6, enable_at=synthetic.falling(2))
    columns["en_src"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasurementError, match="en_src swings only"):
        figures.startup(record(tmp_path, columns), 20, 5)
    del columns["en_src"]
    with pytest.raises(MeasurementError, match="en_src"):
        figures.startup(record(tmp_path, columns), 20, 5)


# hold leakage, from the slope between 30 and 108 ns of hold


@pytest.mark.parametrize("slopes", [(2e4, -6e4), (-6e4, 2e4)])
def test_leakage_takes_the_steepest_hold(tmp_path, slopes):
    columns = synthetic.bench([0.1, 1.7, 0.1], slopes=[1e6, slopes[0], slopes[1]])
    result = figures.droop(record(tmp_path, columns), [1, 2], hold_cap=1e-12)
    # 60 kV/s on 1 pF is 60 nA; the unused first hold's 1 MV/s would read 1000 nA
    assert figure(result, "leakage_na") == pytest.approx(60.0, rel=1e-6)
    doubled = figures.droop(record(tmp_path, columns), [1, 2], hold_cap=2e-12)
    assert figure(doubled, "leakage_na") == pytest.approx(120.0, rel=1e-6)


def test_leakage_needs_a_positive_cap(tmp_path):
    columns = synthetic.bench([0.1, 1.7])
    with pytest.raises(MeasurementError, match="must be positive"):
        figures.droop(record(tmp_path, columns), [1], hold_cap=0.0)


def test_droop_without_cap_has_no_leakage(tmp_path):
    columns = synthetic.bench([0.1, 1.7])
    assert "leakage_na" not in dict(figures.droop(record(tmp_path, columns), [1]).figures)
