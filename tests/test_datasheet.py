import numpy as np
import pytest

import synthetic
from tubhold import MeasurementError, datasheet
from tubhold.__main__ import main
from tubhold.raw import read_raw, write_raw

LEVELS = [0.1, 0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5, 1.7]
BOLTZMANN = 1.380649e-23


def record(tmp_path, columns):
    return read_raw(synthetic.write(tmp_path / "bench.raw", columns))


def figure(result, name):
    return dict(result.figures)[name]


def with_current(columns, name, pulses):
    """Add a current vector of triangular pulses (start, length, mean amps) with its corners on the grid."""
    end = columns["time"][-1]
    corners = [time for start, length, _ in pulses for time in (start, start + length / 2, start + length)]
    time = np.unique(np.round(np.concatenate([columns["time"], np.arange(0, end, 0.05e-9), corners, [end]]), 15))
    time = time[time <= end]
    fine = {key: np.interp(time, columns["time"], values) for key, values in columns.items()}
    current = np.zeros_like(time)
    for start, length, amps in pulses:
        current += np.interp(time, [start, start + length / 2, start + length], [0.0, 2 * amps, 0.0], left=0, right=0)
    fine[name] = current
    return fine


def write_currents(tmp_path, columns):
    names = ["time"] + [name if name.startswith("i(") else f"v({name})" for name in columns if name != "time"]
    values = [columns["time"]] + [values for name, values in columns.items() if name != "time"]
    path = tmp_path / "bench.raw"
    write_raw(path, names, values)
    return read_raw(path)


# compare


def compare_columns(ip, low, gate):
    columns = synthetic.bench([0.9] + LEVELS, pedestals=[ip[0]] + ip)
    shifted = synthetic.bench([0.9] + LEVELS, pedestals=[low[0]] + low)
    gated = synthetic.bench([0.9] + LEVELS, pedestals=[gate[0]] + gate)
    columns["vout_low"] = shifted["vout"]
    columns["vout_gate"] = gated["vout"]
    return columns


def test_compare_gives_each_circuit_its_own_pedestals(tmp_path):
    ip = [-3e-3 + 1e-5 * k for k in range(9)]
    low = [-17e-3 - 1.5e-3 * k for k in range(9)]
    gate = [-9e-3 + 6.5e-3 * k for k in range(9)]
    result, table = datasheet.compare(record(tmp_path, compare_columns(ip, low, gate)), skip=1)
    assert figure(result, "variation_ip_mv") == pytest.approx(0.08, abs=1e-6)
    assert figure(result, "variation_hld_low_mv") == pytest.approx(12.0, abs=1e-6)
    assert figure(result, "variation_gate_mv") == pytest.approx(52.0, abs=1e-6)
    assert figure(result, "constant_hld_low_mv") == pytest.approx(-23.0, abs=1e-6)
    assert table.header == ["vin_v", "pedestal_ip_mv", "pedestal_hld_low_mv", "pedestal_gate_mv"]
    assert [row[0] for row in table.rows] == pytest.approx(LEVELS)
    assert table.rows[-1][3] == pytest.approx(43.0, abs=1e-6)


def test_compare_needs_every_hold_node(tmp_path):
    columns = compare_columns([0.0] * 9, [0.0] * 9, [0.0] * 9)
    del columns["vout_gate"]
    with pytest.raises(MeasurementError, match="vout_gate"):
        datasheet.compare(record(tmp_path, columns), skip=1)


def test_compare_csv_is_written_and_a_failure_leaves_the_old_one(tmp_path):
    columns = compare_columns([-3e-3] * 9, [-20e-3] * 9, [1e-3] * 9)
    raw = synthetic.write(tmp_path / "compare.raw", columns)
    out = tmp_path / "out" / "compare.csv"
    assert main(["compare", str(raw), "--skip", "1", "--csv", str(out)]) == 0
    first = out.read_text()
    assert first.splitlines()[0] == "vin_v,pedestal_ip_mv,pedestal_hld_low_mv,pedestal_gate_mv"
    assert len(first.splitlines()) == 10

    (tmp_path / "broken.raw").write_text("Title: x\nnot a raw file\n")
    assert main(["compare", str(tmp_path / "broken.raw"), "--csv", str(out)]) == 1
    assert out.read_text() == first


# kickback


def kickback_record(tmp_path, charges, tail=0.0):
    """Pulses of 1 ns, 3 ns after each rising edge, that draw the given charges (C) from vin."""
    columns = synthetic.bench([0.5] * len(charges))
    pulses = [(synthetic.rising(k) + 3e-9, 1e-9, -charge / 1e-9) for k, charge in enumerate(charges)]
    pulses += [(synthetic.rising(k) + 50e-9, 1e-9, -tail / 1e-9) for k in range(len(charges))]
    return write_currents(tmp_path, with_current(columns, "i(vsrc)", pulses))


def test_kickback_integrates_the_charge_with_its_sign(tmp_path):
    result, table = datasheet.kickback(kickback_record(tmp_path, [200e-15, 500e-15, -100e-15]), [0, 1, 2])
    assert figure(result, "charge_0_fc") == pytest.approx(200, rel=1e-3)
    assert figure(result, "charge_1_fc") == pytest.approx(500, rel=1e-3)
    assert figure(result, "charge_2_fc") == pytest.approx(-100, rel=1e-3)
    assert figure(result, "charge_max_fc") == pytest.approx(500, rel=1e-3)
    assert figure(result, "tail_max_fc") == pytest.approx(0, abs=1e-6)
    assert table.rows[0][0] == pytest.approx(0.5)


@pytest.mark.parametrize("charges", [[100e-15, 300e-15], [300e-15, 100e-15]])
def test_kickback_picks_the_largest_in_either_order(tmp_path, charges):
    result, _ = datasheet.kickback(kickback_record(tmp_path, charges), [0, 1])
    assert figure(result, "charge_max_fc") == pytest.approx(300, rel=1e-3)


def test_kickback_reports_charge_after_the_window(tmp_path):
    result, _ = datasheet.kickback(kickback_record(tmp_path, [100e-15, 100e-15], tail=7e-15), [0, 1])
    assert figure(result, "charge_max_fc") == pytest.approx(100, rel=1e-3)
    assert figure(result, "tail_max_fc") == pytest.approx(7, rel=1e-3)


def test_kickback_window_must_end_before_the_falling_edge(tmp_path):
    with pytest.raises(MeasurementError, match="falling edge"):
        datasheet.kickback(kickback_record(tmp_path, [1e-13, 1e-13]), [0], window=60e-9)


def test_kickback_needs_the_source_current(tmp_path):
    with pytest.raises(MeasurementError, match="i\\(vsrc\\)"):
        datasheet.kickback(record(tmp_path, synthetic.bench([0.5, 0.5])), [0])


def test_kickback_edge_out_of_range(tmp_path):
    with pytest.raises(MeasurementError, match="edge 5"):
        datasheet.kickback(kickback_record(tmp_path, [1e-13, 1e-13]), [5])


# energy


def energy_record(tmp_path, extra):
    """10 uA from vsup throughout, and extra[k] coulombs more in period k."""
    columns = synthetic.bench([0.5] * (len(extra) + 1))
    pulses = [(synthetic.rising(k) + 20e-9, 1e-9, -charge / 1e-9) for k, charge in enumerate(extra)]
    columns = with_current(columns, "i(vsup)", pulses)
    columns["i(vsup)"] -= 10e-6
    return write_currents(tmp_path, columns)


def test_energy_per_period(tmp_path):
    # 1.8 V x 10 uA x 200 ns = 3.6 pJ, plus 1.8 V x 1 pC = 1.8 pJ in the second period
    result, table = datasheet.energy(energy_record(tmp_path, [0.0, 1e-12, 0.0]), 1.8, 0, 3)
    assert [row[1] for row in table.rows] == pytest.approx([3.6, 5.4, 3.6], rel=1e-3)
    assert figure(result, "energy_pj") == pytest.approx(4.2, rel=1e-3)
    assert figure(result, "energy_max_pj") == pytest.approx(5.4, rel=1e-3)
    assert figure(result, "energy_min_pj") == pytest.approx(3.6, rel=1e-3)
    assert figure(result, "power_uw") == pytest.approx(21.0, rel=1e-3)


@pytest.mark.parametrize("extra", [[0.0, 2e-12], [2e-12, 0.0]])
def test_energy_extremes_in_either_order(tmp_path, extra):
    result, _ = datasheet.energy(energy_record(tmp_path, extra), 1.8, 0, 2)
    assert figure(result, "energy_max_pj") == pytest.approx(7.2, rel=1e-3)
    assert figure(result, "energy_min_pj") == pytest.approx(3.6, rel=1e-3)


def test_energy_needs_whole_periods(tmp_path):
    with pytest.raises(MeasurementError, match="rising clk_src edge"):
        datasheet.energy(energy_record(tmp_path, [0.0, 0.0]), 1.8, 1, 5)


# droop against the held level


def droop_columns(levels, kept, stepped):
    """A first period, then two periods a level: slopes kept[k] and stepped[k] (V/s) in their holds."""
    paired = [levels[0]] + [level for level in levels for _ in range(2)]
    slopes = [0.0] + [slope for pair in zip(kept, stepped) for slope in pair]
    return synthetic.bench(paired, slopes=slopes)


def test_droop_levels_keeps_the_sign_and_pairs_the_holds(tmp_path):
    kept = [1e3, -2e3, 0.0]
    stepped = [40e3, 10e3, -43e3]
    result, table = datasheet.droop_levels(record(tmp_path, droop_columns([0.1, 0.9, 1.7], kept, stepped)), 1, 3)
    # 100 ns of slope: 1e3 V/s gives 0.1 mV
    assert [row[1] for row in table.rows] == pytest.approx([0.1, -0.2, 0.0], abs=1e-9)
    assert [row[4] for row in table.rows] == pytest.approx([4.0, 1.0, -4.3], abs=1e-9)
    assert [row[0] for row in table.rows] == pytest.approx([level + 8e-9 * slope for level, slope in zip([0.1, 0.9, 1.7], kept)], abs=1e-12)
    assert figure(result, "droop_kept_mv") == pytest.approx(-0.2, abs=1e-9)
    assert figure(result, "droop_stepped_mv") == pytest.approx(-4.3, abs=1e-9)


def test_droop_levels_refuses_unpaired_periods(tmp_path):
    # no first period: each stepped hold then follows the next level's track
    columns = synthetic.bench([0.1, 0.1, 0.9, 0.9, 1.7, 1.7])
    with pytest.raises(MeasurementError, match="not paired"):
        datasheet.droop_levels(record(tmp_path, columns), 1, 2)


# noise


def single_pole(path, resistance, capacitance, top, temperature=300.0, points=40):
    pole = 1 / (2 * np.pi * resistance * capacitance)
    frequency = np.logspace(3, np.log10(top), int(points * (np.log10(top) - 3)) + 1)
    density = np.sqrt(4 * BOLTZMANN * temperature * resistance / (1 + (frequency / pole) ** 2))
    path.write_text("".join(f" {f:.10e}  {d:.10e} \n" for f, d in zip(frequency, density)))
    return path


def test_noise_of_a_single_pole_is_kt_over_c(tmp_path):
    low = single_pole(tmp_path / "a", 150, 1e-12, 1e13)
    high = single_pole(tmp_path / "b", 150, 4e-12, 1e13)
    result = datasheet.noise([low, high])
    expected = np.sqrt(BOLTZMANN * 300 / 1e-12) * 1e6
    assert figure(result, "noise_0_uv") == pytest.approx(expected, rel=0.01)
    assert figure(result, "noise_1_uv") == pytest.approx(expected / 2, rel=0.01)
    assert figure(result, "noise_uv") == pytest.approx(expected, rel=0.01)


def test_noise_band_that_stops_at_the_pole_fails(tmp_path):
    with pytest.raises(MeasurementError, match="band ends too early"):
        datasheet.noise([single_pole(tmp_path / "a", 150, 1e-12, 1e9)])


def test_negative_noise_fails(tmp_path):
    path = tmp_path / "a"
    path.write_text("1e3 1e-9\n1e4 -1e-9\n")
    with pytest.raises(MeasurementError, match="negative"):
        datasheet.noise([path])


@pytest.mark.parametrize("text", ["1e3 1e-9\n1e4\n", "1e3 1e-9\n1e4 nope\n", "", "1e4 1e-9\n1e3 1e-9\n"])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "a"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        datasheet.noise([path])


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        datasheet.noise([tmp_path / "absent"])
