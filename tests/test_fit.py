import sys

import numpy as np
import pytest

from conftest import ROOT
from tubhold import MeasurementError
from tubhold.raw import Record

sys.path.insert(0, str(ROOT / "model"))

import decks  # noqa: E402
import fit  # noqa: E402

VDD = 1.8

# known answers, near the tt fit but each one apart from it
KNOWN = {
    "c_hold": 1.1e-12, "tau": 0.4, "i_leak": 2e-11, "g_leak": 3e-11, "c_vin": 3e-15,
    "c_channel": 18e-15, "c_dummy": 9e-15, "v_th": 0.6, "f": 0.6, "c_ov_main": 4e-15, "c_ov_dummy": 2.5e-15,
    "q_hold_edges": -3e-15, "beta1": 0.97, "beta2": 0.985, "copy_offset": -3e-3, "copy_slope": -1e-3,
    "epsilon": 0.025, "copy_loss": 5e-3, "c_well_main": 7e-15, "c_well_dummy": 5e-15,
    "v_release": 0.8e-3, "v_rel_dummy": -0.15e-3, "t_fall": 1.5, "slew": 7.0, "slew_gain": 0.9,
}


def synthetic(known=KNOWN):
    """Inputs of fit.fit made with the model's own equations from the known parameters."""
    p = known
    vin = np.linspace(0.1, 1.7, 9)
    hold = p["c_hold"]
    gate = p["beta1"] * (VDD + vin)
    released = vin + p["v_rel_dummy"] - (p["f"] * p["c_channel"] * (gate - vin - p["v_th"])
                                        + p["c_ov_main"] * (vin + p["v_th"])) / hold
    held = released - p["c_well_main"] * fit.junction_charge(released, vin) / hold + p["v_release"]
    rate = p["slew"] + p["slew_gain"] * (vin + p["v_th"])
    copy = vin + p["copy_offset"] + p["copy_slope"] * vin
    steps = np.array([-0.8, 0.2, 0.2, -0.6, 0.4])
    main = {
        "vin": vin, "gate": gate, "released": released, "held": held, "copy": copy,
        "leak_level": held, "leak_slope": -(p["i_leak"] + p["g_leak"] * held) / hold,
        "step_vin": steps, "step_vout": p["c_vin"] / hold * steps,
        "probe_step": fit.PROBE_CHARGE / hold, "settling": np.full(8, 1e9 / p["tau"]),
        "rel_dummy_step": p["v_rel_dummy"], "open_slope": rate * 1e9,
        "open_time": (p["t_fall"] + (gate - vin - p["v_th"]) / rate) * 1e-9,
    }

    rows = []
    for level, vout, sampled in zip(vin, held, copy):
        before = sampled
        for pulse in range(fit.PULSES):
            # later pulses meet a lower copy and a vout a little off the first
            vout_before = vout - 3e-3 * pulse
            after = (1 - p["epsilon"]) * before - p["copy_loss"]
            gate_dummy = p["beta2"] * (VDD + after)
            step = (p["c_dummy"] * (gate_dummy - vout_before - p["v_th"]) + p["c_ov_dummy"] * gate_dummy
                    + p["c_well_dummy"] * fit.junction_charge(vout_before, after) + p["q_hold_edges"]) / hold
            rows.append((pulse, level, vout_before, step, before, after, gate_dummy))
            before = after - 8e-3
    return main, np.array(rows)


def run_fit(main, dummy, known=KNOWN, vdd=VDD):
    return fit.fit(main, dummy, known["v_th"], vdd, (known["c_channel"], known["c_dummy"]))


def test_every_parameter_comes_back():
    parameters, notes = run_fit(*synthetic())
    assert list(parameters) == list(fit.PARAMETERS)
    for name, value in KNOWN.items():
        assert parameters[name] == pytest.approx(value, rel=1e-6, abs=1e-20), name
    assert any("dummy step residual" in note for note in notes)


@pytest.mark.parametrize("name, factor", [("f", 2.0), ("epsilon", 2.0), ("beta2", 0.98), ("c_well_dummy", -1.0),
                                          ("q_hold_edges", -1.0), ("v_rel_dummy", -1.0), ("slew_gain", 2.0),
                                          ("t_fall", 0.5), ("c_ov_dummy", 2.0)])
def test_a_changed_parameter_is_seen(name, factor):
    known = dict(KNOWN, **{name: KNOWN[name] * factor})
    parameters, _ = run_fit(*synthetic(known), known)
    assert parameters[name] == pytest.approx(known[name], rel=1e-6)


def test_a_wrong_threshold_leaves_a_residual():
    # the runs made with 0.6 V and fitted with 0.3 V: the opening instants no longer line up
    main, dummy = synthetic()
    _, notes = run_fit(main, dummy, dict(KNOWN, v_th=0.3))
    residual = next(note for note in notes if "opening instant residual" in note)
    assert float(residual.split("residual")[-1].split()[0]) > 1.0


def test_junction_charge_of_a_known_swing():
    # zero swing moves no charge; a small swing at zero bias moves the zero-bias capacitance's share
    assert fit.junction_charge(0.9, 0.0) == pytest.approx(0.0)
    assert fit.junction_charge(0.0, 1e-6) == pytest.approx(1e-6, rel=1e-5)
    # at 1 V reverse bias a 1 mV swing moves less, by the kit's grading
    expected = 1e-3 * (1 + 1 / fit.JUNCTION_POTENTIAL) ** -fit.JUNCTION_GRADING
    assert fit.junction_charge(1.0, 1e-3) == pytest.approx(expected, rel=1e-3)


def test_non_finite_input_fails():
    main, dummy = synthetic()
    main["released"] = main["released"].copy()
    main["released"][3] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        run_fit(main, dummy)


def test_a_single_level_cannot_separate_the_main_step():
    main, dummy = synthetic()
    main = {key: (value[:2] if key in ("vin", "gate", "released", "held", "copy", "open_time", "open_slope")
                  else value) for key, value in main.items()}
    with pytest.raises(MeasurementError, match="points"):
        run_fit(main, dummy)


@pytest.mark.parametrize("channels", [(-18e-15, 9e-15), (18e-15, 0.0)])
def test_a_channel_that_is_not_positive_fails(channels):
    with pytest.raises(MeasurementError, match="channel"):
        fit.fit(*synthetic(), KNOWN["v_th"], VDD, channels)


@pytest.mark.parametrize("v_th", [0.0, 2.0, float("nan")])
def test_a_threshold_outside_the_supply_fails(v_th):
    with pytest.raises(MeasurementError, match="threshold"):
        fit.fit(*synthetic(), v_th, VDD, (18e-15, 9e-15))


def test_a_gate_that_rises_fails():
    main, dummy = synthetic()
    main["open_slope"] = -main["open_slope"]
    with pytest.raises(MeasurementError, match="not a fall"):
        run_fit(main, dummy)


def test_probe_that_moved_vout_down_fails():
    main, dummy = synthetic()
    main["probe_step"] = -main["probe_step"]
    with pytest.raises(MeasurementError, match="not upward"):
        run_fit(main, dummy)


def test_bad_supply_fails():
    with pytest.raises(MeasurementError, match="vdd"):
        run_fit(*synthetic(), vdd=float("nan"))


def test_record_without_rel_main_fails():
    time = np.linspace(0, 1e-6, 11)
    names = ["time", "v(clk_src)", "v(vin_src)", "v(vout)", "v(xcore.g_main)", "v(xcore.vcopy)"]
    record = Record("main.raw", "tran", names, np.column_stack([time] + [time * 0] * 5))
    with pytest.raises(MeasurementError, match="rel_main"):
        fit.read_main(record, 0.6)


def test_dummy_record_with_a_missing_pulse_fails():
    # two samples of trk_src, but only two hld_src pulses after the second
    time = np.arange(0, 900e-9, 0.5e-9)
    trk = np.where((time % 300e-9) < 90e-9, VDD, 0.0)
    hld = np.where(((time % 300e-9) > 105e-9) & ((time % 300e-9) < 130e-9), VDD, 0.0)
    zeros = np.zeros_like(time)
    names = ["time", "v(trk_src)", "v(hld_src)", "v(vin_src)", "v(vout)", "v(xcore.g_dummy)", "v(xcore.vcopy)"]
    record = Record("dummy.raw", "tran", names, np.column_stack([time, trk, hld, zeros + 0.9, zeros, zeros, zeros]))
    with pytest.raises(MeasurementError, match="expected 3"):
        fit.read_dummy(record)


def threshold_record(threshold, points=361):
    """A square-law device above threshold at 50 mV drain, with a soft corner below it."""
    gate = np.linspace(0, VDD, points)
    overdrive = 0.05 * np.log1p(np.exp((gate - threshold - fit.THRESHOLD_DRAIN / 2) / 0.05))
    current = 1e-3 * overdrive / (1 + 0.5 * overdrive)
    return Record("threshold.raw", "tran", ["time", "v(gate)", "i(vd)"],
                  np.column_stack([gate * 1e-6, gate, -current]))


@pytest.mark.parametrize("threshold", [0.45, 0.7])
def test_threshold_of_a_known_device(threshold):
    # mobility roll-off moves the extrapolated threshold a little above the square-law one
    assert fit.read_threshold(threshold_record(threshold)) == pytest.approx(threshold, abs=0.03)


def test_threshold_of_a_dead_device_fails():
    record = threshold_record(0.5)
    record = Record("threshold.raw", "tran", ["time", "v(gate)", "i(vd)"],
                    np.column_stack([record.time, record.vector("gate"), np.zeros_like(record.time)]))
    with pytest.raises(MeasurementError, match="never conducts"):
        fit.read_threshold(record)


def test_drawn_channels_from_the_switch_pair(tmp_path):
    main, dummy = fit.drawn_channels()
    assert main == pytest.approx(2 * dummy)
    assert main == pytest.approx(14e-6 * 0.15e-6 * fit.OXIDE)
    cell = tmp_path / "switch_pair.sp"
    cell.write_text("xmain vin g vout pw sky130_fd_pr__nfet_01v8 w=14 l=0.15\n")
    with pytest.raises(MeasurementError, match="xdummy"):
        fit.drawn_channels(cell)
    with pytest.raises(MeasurementError, match="cannot read"):
        fit.drawn_channels(tmp_path / "none.sp")


def test_missing_raw_file_fails(tmp_path, capsys):
    assert fit.main([str(tmp_path / "main.raw"), str(tmp_path / "dummy.raw"), str(tmp_path / "threshold.raw"),
                     "--vdd", "1.8"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_deck_is_composed_with_header_and_netlist(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "part.sp").write_text("* part\nr1 a b 1k\n")
    (tmp_path / "bench").mkdir()
    deck = tmp_path / "bench" / "run.sp"
    deck.write_text("* title\n.include ../cells/part.sp\n.end\n")
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("")
    netlist.write_text("")
    lines = decks.compose(deck, header, netlist).splitlines()
    assert lines[:3] == ["* title", f'.include "{header}"', f'.include "{netlist}"']
    assert "r1 a b 1k" in lines


def test_deck_without_title_or_include_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("")
    deck = tmp_path / "run.sp"
    deck.write_text(".include missing.sp\n")
    with pytest.raises(MeasurementError, match="cannot read"):
        decks.compose(deck, header, header)
    deck.write_text("r1 a b 1k\n")
    with pytest.raises(MeasurementError, match="title"):
        decks.compose(deck, header, header)
    deck.write_text("* title\n")
    with pytest.raises(MeasurementError, match="missing"):
        decks.compose(deck, header, tmp_path / "cells.spice")
