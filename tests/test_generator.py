import numpy as np
import pytest

import synthetic
from tubhold import MeasurementError
from tubhold.generator import generator
from tubhold.raw import read_raw

VDD = synthetic.VDD


def record(tmp_path, columns):
    return read_raw(synthetic.write(tmp_path / "generator.raw", columns))


# The first period is a warm-up with values far off, so a missed --skip shows
LEVELS = [0.9, 0.1, 1.7, 0.9]
WARM_UP = {"betas": 0.5, "copies": 0.05, "losses": 0.2, "lags": 3e-9}
EDGES = {
    "betas": [0.97, 0.955, 0.96],
    "copies": [2e-3, -4e-3, 1e-3],
    "losses": [0.015, -0.025, 0.02],
    "lags": [0.2e-9, 0.35e-9, 0.25e-9],
}


def columns_of(edges, last=None, end=None):
    values = {name: [WARM_UP[name]] + list(edges[name]) for name in edges}
    if last is not None:
        for name in values:
            values[name][-1] = last[name]
    return synthetic.generator_bench(LEVELS, **values, end=end)


def delay(beta, lag):
    return lag + (beta * VDD - synthetic.GATE_SAG - 0.5) / synthetic.FALL_RATE


@pytest.mark.parametrize("reverse", [False, True])
def test_known_answer_in_either_order(tmp_path, reverse):
    edges = {name: values[::-1] if reverse else values for name, values in EDGES.items()}
    values = dict(generator(record(tmp_path, columns_of(edges)), VDD, skip=1).figures)
    delays = [delay(beta, lag) for beta, lag in zip(EDGES["betas"], EDGES["lags"])]
    assert values["beta1"] == pytest.approx(0.955, abs=1e-9)
    assert values["copy_error_mv"] == pytest.approx(4.0, abs=1e-6)
    assert values["epsilon"] == pytest.approx(0.025, abs=1e-9)
    assert values["sample_spread_ps"] == pytest.approx(143.25, abs=1e-3)
    assert values["sample_spread_ps"] == pytest.approx((max(delays) - min(delays)) * 1e12, abs=1e-3)
    assert values["sample_delay_ns"] == pytest.approx(0.5719167, abs=1e-6)


def test_first_crossing_counts(tmp_path):
    # g_main rises back above the level 4 ns after each edge and falls through it again
    columns = columns_of(EDGES)
    for period in range(1, 4):
        bump = np.clip(1 - np.abs(columns["time"] - synthetic.falling(period) - 4e-9) / 1e-9, 0, None)
        columns["xdut.xcore.g_main"] += 2.5 * bump
    values = dict(generator(record(tmp_path, columns), VDD, skip=1).figures)
    assert values["sample_spread_ps"] == pytest.approx(143.25, abs=1e-3)
    assert values["sample_delay_ns"] == pytest.approx(0.5719167, abs=1e-6)


def test_ratio_follows_the_supply(tmp_path):
    values = dict(generator(record(tmp_path, columns_of(EDGES)), 2 * VDD, skip=1).figures)
    assert values["beta1"] == pytest.approx(0.4775, abs=1e-9)


def test_edge_without_8ns_of_record_is_dropped(tmp_path):
    # The cut edge has far-off values, which would show if it were used
    columns = columns_of(EDGES, last={"betas": 0.5, "copies": 0.05, "losses": 0.2, "lags": 3e-9},
                         end=synthetic.falling(3) + 5e-9)
    values = dict(generator(record(tmp_path, columns), VDD, skip=1).figures)
    assert values["beta1"] == pytest.approx(0.955, abs=1e-9)
    assert values["copy_error_mv"] == pytest.approx(4.0, abs=1e-6)
    assert values["epsilon"] == pytest.approx(0.025, abs=1e-9)
    assert values["sample_spread_ps"] == pytest.approx((delay(0.955, 0.35e-9) - delay(0.97, 0.2e-9)) * 1e12, abs=1e-3)


def test_warm_up_edge_counts_when_not_skipped(tmp_path):
    values = dict(generator(record(tmp_path, columns_of(EDGES)), VDD, skip=0).figures)
    assert values["beta1"] == pytest.approx(0.5, abs=1e-9)
    assert values["copy_error_mv"] == pytest.approx(50.0, abs=1e-6)


def test_gate_that_does_not_fall_in_10ns(tmp_path):
    edges = dict(EDGES, lags=[0.2e-9, 10.5e-9, 0.25e-9])
    with pytest.raises(MeasurementError, match=r"does not fall through 2\.2000 V .* edge 2 at"):
        generator(record(tmp_path, columns_of(edges)), VDD, skip=1)


def test_copy_near_zero_has_no_loss(tmp_path):
    columns = columns_of(EDGES)
    columns["xdut.xcore.vcopy"] = np.full_like(columns["time"], 0.002)
    with pytest.raises(MeasurementError, match="too near 0 V for a copy loss"):
        generator(record(tmp_path, columns), VDD, skip=1)


@pytest.mark.parametrize("name", ["xdut.xcore.g_main", "xdut.xcore.vcopy", "vout", "vin_src"])
def test_missing_vector(tmp_path, name):
    columns = columns_of(EDGES)
    del columns[name]
    with pytest.raises(MeasurementError, match=f"'{name}' is not in the file"):
        generator(record(tmp_path, columns), VDD, skip=1)


def test_no_edges_left(tmp_path):
    bench_record = record(tmp_path, columns_of(EDGES))
    with pytest.raises(MeasurementError, match="no falling clk_src edge with 8 ns of record after it"):
        generator(bench_record, VDD, skip=4)
    with pytest.raises(MeasurementError, match="cannot skip 5"):
        generator(bench_record, VDD, skip=5)
    with pytest.raises(MeasurementError, match="must be positive"):
        generator(bench_record, 0.0, skip=1)


# the pair's budgets: Ron from a test current in track, and mid against vcopy in hold

from tubhold.generator import pair_budgets  # noqa: E402

CURRENT = 100e-6
RESISTANCES = [500.0, 210.0, 230.0, 220.0]
MID_OFFSETS = [0.05, 0.001, -0.003, 0.002]


def pair_columns(resistances=RESISTANCES, offsets=MID_OFFSETS):
    columns = columns_of(EDGES)
    time = columns["time"]
    # vin stands 1 mV above vout throughout, and the current's drop comes on top in its window
    drop = np.full_like(time, 1e-3)
    mid = columns["xdut.xcore.vcopy"].copy()
    for period, (resistance, offset) in enumerate(zip(resistances, offsets)):
        edge = synthetic.falling(period)
        window = np.interp(time, [edge - 50e-9, edge - 49.8e-9, edge - 28.2e-9, edge - 28e-9], [0, 1, 1, 0])
        drop += CURRENT * resistance * window
        mid += offset * ((time >= edge) & (time < synthetic.rising(period + 1)))
    columns["vin"] = columns["vout"] + drop
    columns["xdut.xcore.mid"] = mid
    return columns


@pytest.mark.parametrize("reverse", [False, True])
def test_pair_known_answer(tmp_path, reverse):
    resistances = [RESISTANCES[0]] + (RESISTANCES[1:][::-1] if reverse else RESISTANCES[1:])
    offsets = [MID_OFFSETS[0]] + (MID_OFFSETS[1:][::-1] if reverse else MID_OFFSETS[1:])
    values = dict(pair_budgets(record(tmp_path, pair_columns(resistances, offsets)), 1, CURRENT, 1e-12).figures)
    # levels 0.1, 1.7 and 0.9 V after the warm-up
    assert values["ron_low_ohm"] == pytest.approx(resistances[1], rel=1e-6)
    assert values["ron_high_ohm"] == pytest.approx(resistances[2], rel=1e-6)
    assert values["ron_term_ps"] == pytest.approx(20.0, rel=1e-6)
    assert values["mid_offset_mv"] == pytest.approx(3.0, rel=1e-6)


def test_pair_figures_scale_with_current_and_cap(tmp_path):
    bench_record = record(tmp_path, pair_columns())
    values = dict(pair_budgets(bench_record, 1, 2 * CURRENT, 2e-12).figures)
    assert values["ron_low_ohm"] == pytest.approx(105.0, rel=1e-6)
    assert values["ron_term_ps"] == pytest.approx(20.0, rel=1e-6)


def test_pair_without_current_step_fails(tmp_path):
    columns = pair_columns()
    columns["vin"] = columns["vout"] + 1e-3
    with pytest.raises(MeasurementError, match="does not grow with the test current"):
        pair_budgets(record(tmp_path, columns), 1, CURRENT, 1e-12)


@pytest.mark.parametrize("name", ["vin", "xdut.xcore.mid"])
def test_pair_missing_vector(tmp_path, name):
    columns = pair_columns()
    del columns[name]
    with pytest.raises(MeasurementError, match=f"'{name}' is not in the file"):
        pair_budgets(record(tmp_path, columns), 1, CURRENT, 1e-12)


def test_pair_bad_arguments(tmp_path):
    bench_record = record(tmp_path, pair_columns())
    with pytest.raises(MeasurementError, match="test current must be positive"):
        pair_budgets(bench_record, 1, 0.0, 1e-12)
    with pytest.raises(MeasurementError, match="hold capacitance must be positive"):
        pair_budgets(bench_record, 1, CURRENT, -1e-12)
