import re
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
    "c_mid_vout": 2e-15, "mid_offset": -12e-3, "mid_slope": -15e-3, "mid_release": 2e-3, "mid_well": 0.02,
    "mid_share": 0.07, "drift_offset": 0.12, "drift_slope": -0.02, "drift_step": 0.15, "drift_centre": 1.2,
    "drift_width": 0.2, "f_drift": 0.5,
}


def synthetic(known=KNOWN, later_boost=0.0, later_charge=0.0):
    """Inputs of fit.fit made with the model's own equations from the known parameters."""
    p = known
    vin = np.linspace(0.1, 1.7, 9)
    hold = p["c_hold"]
    gate = p["beta1"] * (VDD + vin)
    moved = fit.drift(vin, p["drift_offset"], p["drift_slope"], p["drift_step"], p["drift_centre"],
                      p["drift_width"])
    released = vin + p["v_rel_dummy"] - (p["f"] * p["c_channel"] * (gate - vin - p["v_th"])
                                        + p["f_drift"] * p["c_channel"] * moved
                                        + p["c_ov_main"] * (vin + p["v_th"])) / hold
    held = released - p["c_well_main"] * fit.junction_charge(released, vin) / hold + p["v_release"]

    # untied mid, as in the main run: its moves after the opening reach vout
    mid_open = vin + 2e-3
    mid_released = mid_open + p["mid_offset"] + p["mid_slope"] * vin
    mid_held = mid_released - p["mid_well"] * fit.junction_charge(mid_released, vin) + p["mid_release"]
    share = p["c_mid_vout"] / hold

    rate = p["slew"] + p["slew_gain"] * (vin + p["v_th"])
    copy = vin + p["copy_offset"] + p["copy_slope"] * vin
    steps = np.array([-0.8, 0.2, 0.2, -0.6, 0.4])
    main = {
        "vin": vin, "gate": gate, "gate_start": gate + moved, "copy": copy,
        "released": released + share * (mid_released - mid_open),
        "held": held + share * (mid_held - mid_open),
        "mid_open": mid_open, "mid_released": mid_released, "mid_held": mid_held,
        "leak_level": held, "leak_slope": -(p["i_leak"] + p["g_leak"] * held) / hold,
        "step_vin": steps, "step_vout": p["c_vin"] / hold * steps,
        "probe_step": fit.PROBE_CHARGE / hold, "settling": np.full(8, 1e9 / p["tau"]),
        "rel_dummy_step": p["v_rel_dummy"], "open_slope": rate * 1e9,
        "open_time": (p["t_fall"] + (gate + moved - vin - p["v_th"]) / rate) * 1e-9,
    }

    rows = []
    for level, vout, sampled, mid in zip(vin, held, copy, mid_held):
        before = sampled
        for pulse in range(fit.PULSES):
            # later pulses meet a lower copy, a vout a little off the first and mid near vcopy
            vout_before = vout - 3e-3 * pulse
            after = (1 - p["epsilon"]) * before - p["copy_loss"] + p["mid_share"] * (mid - before)
            gate_dummy = p["beta2"] * (VDD + after) - (later_boost if pulse else 0.0)
            step = (p["c_dummy"] * (gate_dummy - vout_before - p["v_th"]) + p["c_ov_dummy"] * gate_dummy
                    + p["c_well_dummy"] * fit.junction_charge(vout_before, after) + p["q_hold_edges"]
                    + p["c_mid_vout"] * (after - mid) + (later_charge if pulse else 0.0)) / hold
            rows.append((pulse, level, vout_before, step, before, after, gate_dummy, mid))
            before = after - 8e-3
            mid = after - 6e-3 - 1e-3 * pulse
    return main, np.array(rows)


def test_the_boost_comes_from_the_first_pulse_of_each_hold():
    # later pulses boost 20 mV less, as in the dummy runs
    parameters, _ = run_fit(*synthetic(later_boost=0.02))
    for name in ("beta2", "c_ov_dummy", "c_well_dummy", "q_hold_edges"):
        assert parameters[name] == pytest.approx(KNOWN[name], rel=1e-6), name


def test_the_dummy_step_comes_from_the_first_pulse_of_each_hold():
    # later pulses carry 2 fC that the first ones do not
    parameters, notes = run_fit(*synthetic(later_charge=2e-15))
    for name in ("c_ov_dummy", "c_well_dummy", "q_hold_edges"):
        assert parameters[name] == pytest.approx(KNOWN[name], rel=1e-6), name
    residual = next(note for note in notes if note.startswith("dummy step residual"))
    later = float(re.search(r"([-0-9.e+]+) mV on the later ones", residual).group(1))
    assert later == pytest.approx(2e-15 / KNOWN["c_hold"] * 1e3, rel=1e-2)


def run_fit(main, dummy, known=KNOWN, vdd=VDD):
    return fit.fit(main, dummy, known["v_th"], vdd, (known["c_channel"], known["c_dummy"]), known["c_mid_vout"])


def test_every_parameter_comes_back():
    parameters, notes = run_fit(*synthetic())
    assert list(parameters) == list(fit.PARAMETERS)
    for name, value in KNOWN.items():
        assert parameters[name] == pytest.approx(value, rel=1e-6, abs=1e-20), name
    assert any("dummy step residual" in note for note in notes)


@pytest.mark.parametrize("name, factor", [("f", 2.0), ("epsilon", 2.0), ("beta2", 0.98), ("c_well_dummy", -1.0),
                                          ("q_hold_edges", -1.0), ("v_rel_dummy", -1.0), ("slew_gain", 2.0),
                                          ("t_fall", 0.5), ("c_ov_dummy", 2.0), ("mid_slope", -1.0),
                                          ("mid_offset", 2.0), ("mid_well", 2.0), ("mid_release", -1.0),
                                          ("mid_share", 2.0), ("c_mid_vout", 2.0), ("f_drift", -1.0),
                                          ("drift_step", 0.5), ("drift_centre", 0.8), ("drift_width", 1.5)])
def test_a_changed_parameter_is_seen(name, factor):
    known = dict(KNOWN, **{name: KNOWN[name] * factor})
    parameters, _ = run_fit(*synthetic(known), known)
    assert parameters[name] == pytest.approx(known[name], rel=1e-6)


def main_step(parameters, vin):
    """vout less vin before rel_main, with mid tied, from the model's equation."""
    p = parameters
    overdrive = p["beta1"] * (VDD + vin) - vin - p["v_th"]
    moved = fit.drift(vin, p["drift_offset"], p["drift_slope"], p["drift_step"], p["drift_centre"], p["drift_width"])
    return p["v_rel_dummy"] - (p["f"] * p["c_channel"] * overdrive + p["f_drift"] * p["c_channel"] * moved
                               + p["c_ov_main"] * (vin + p["v_th"])) / p["c_hold"]


def test_the_untied_mid_is_taken_out_of_the_main_step():
    # mid moves 10 to 40 mV after the opening, 20 to 70 uV on vout through 2 fF; a fit that takes
    # out half of it, or adds it, leaves a main step off by half of that or more
    main, dummy = synthetic()
    vin = main["vin"]
    parameters, _ = run_fit(main, dummy)
    assert main_step(parameters, vin) == pytest.approx(main_step(KNOWN, vin), abs=1e-9)
    for scale in (0.5, 2.0):
        wrong, _ = run_fit(main, dummy, dict(KNOWN, c_mid_vout=scale * KNOWN["c_mid_vout"]))
        assert np.abs(main_step(wrong, vin) - main_step(KNOWN, vin)).max() > 8e-6
    mirrored = dict(main, mid_released=2 * main["mid_open"] - main["mid_released"])
    wrong, _ = run_fit(mirrored, dummy)
    assert np.abs(main_step(wrong, vin) - main_step(KNOWN, vin)).max() > 16e-6


def test_the_restore_is_taken_out_of_the_dummy_step():
    main, dummy = synthetic()
    swapped = dummy.copy()
    swapped[:, 7] = 2 * swapped[:, 5] - swapped[:, 7]
    parameters, _ = run_fit(main, swapped)
    assert abs(parameters["mid_share"] - KNOWN["mid_share"]) > 0.5 * KNOWN["mid_share"]


@pytest.mark.parametrize("c_mid_vout", [0.0, -2e-15, float("nan")])
def test_a_mid_to_vout_that_is_not_positive_fails(c_mid_vout):
    with pytest.raises(MeasurementError, match="mid to vout"):
        fit.fit(*synthetic(), KNOWN["v_th"], VDD, (18e-15, 9e-15), c_mid_vout)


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


def test_two_levels_cannot_separate_the_gate_drift_or_the_main_step():
    main, dummy = synthetic()
    main = {key: (value[:2] if key in ("vin", "gate", "gate_start", "released", "held", "copy", "open_time",
                                       "open_slope")
                  else value) for key, value in main.items()}
    with pytest.raises(MeasurementError, match="points"):
        run_fit(main, dummy)


@pytest.mark.parametrize("channels", [(-18e-15, 9e-15), (18e-15, 0.0)])
def test_a_channel_that_is_not_positive_fails(channels):
    with pytest.raises(MeasurementError, match="channel"):
        fit.fit(*synthetic(), KNOWN["v_th"], VDD, channels, KNOWN["c_mid_vout"])


@pytest.mark.parametrize("v_th", [0.0, 2.0, float("nan")])
def test_a_threshold_outside_the_supply_fails(v_th):
    with pytest.raises(MeasurementError, match="threshold"):
        fit.fit(*synthetic(), v_th, VDD, (18e-15, 9e-15), KNOWN["c_mid_vout"])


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


@pytest.mark.parametrize("left_out", ["rel_main", "xcore.mid"])
def test_main_record_without_a_vector_fails(left_out):
    time = np.linspace(0, 1e-6, 11)
    names = ["time"] + [f"v({name})" for name in fit.MAIN_VECTORS if name != left_out]
    record = Record("main.raw", "tran", names, np.column_stack([time] + [time * 0] * (len(names) - 1)))
    with pytest.raises(MeasurementError, match=left_out):
        fit.read_main(record, 0.6)


def gate_record(time, gate):
    names = ["time"] + [f"v({name})" for name in fit.MAIN_VECTORS]
    columns = [time] + [gate if name == "xcore.g_main" else time * 0 for name in fit.MAIN_VECTORS]
    return Record("main.raw", "tran", names, np.column_stack(columns))


def test_the_start_level_is_the_peak_just_before_the_crossing():
    # a slow drift down from 3.2 V, smp_b's kick to 3.15 V 0.2 ns before the crossing, then the fall
    time = np.array([0.0, 1.0, 1.8, 1.9, 2.0, 2.1]) * 1e-9
    gate = np.array([3.2, 3.18, 3.12, 3.15, 2.47, 0.0])
    assert fit.start_level(gate_record(time, gate), 2.0e-9) == pytest.approx(3.15)


def test_a_record_too_coarse_for_the_start_level_fails():
    time = np.array([0.0, 2.0, 4.0]) * 1e-9
    gate = np.array([3.0, 2.0, 0.0])
    with pytest.raises(MeasurementError, match="too few"):
        fit.start_level(gate_record(time, gate), 2.0e-9)


def test_dummy_record_with_a_missing_pulse_fails():
    # two samples of trk_src, but only two hld_src pulses after the second
    time = np.arange(0, 900e-9, 0.5e-9)
    trk = np.where((time % 300e-9) < 90e-9, VDD, 0.0)
    hld = np.where(((time % 300e-9) > 105e-9) & ((time % 300e-9) < 130e-9), VDD, 0.0)
    zeros = np.zeros_like(time)
    names = ["time", "v(trk_src)", "v(hld_src)", "v(vin_src)", "v(vout)", "v(xcore.g_dummy)", "v(xcore.vcopy)",
             "v(xcore.mid)"]
    record = Record("dummy.raw", "tran", names,
                    np.column_stack([time, trk, hld, zeros + 0.9, zeros, zeros, zeros, zeros]))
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
    inner, dummy = fit.drawn_channels()
    assert inner == pytest.approx(2 * dummy)
    assert inner == pytest.approx(8e-6 * 0.15e-6 * fit.OXIDE)
    cell = tmp_path / "switch_pair.sp"
    pair = ("xouter vin g mid pw sky130_fd_pr__nfet_01v8 w=8 l=0.15\n"
            "xinner mid g vout pw sky130_fd_pr__nfet_01v8 w=6 l=0.15\n")
    cell.write_text(pair + "xdummy vout gd vout pwd sky130_fd_pr__nfet_01v8 w=3 l=0.15\n")
    assert fit.drawn_channels(cell) == pytest.approx((6e-6 * 0.15e-6 * fit.OXIDE, 3e-6 * 0.15e-6 * fit.OXIDE))
    cell.write_text(pair)
    with pytest.raises(MeasurementError, match="xdummy"):
        fit.drawn_channels(cell)
    cell.write_text("xmain vin g vout pw sky130_fd_pr__nfet_01v8 w=14 l=0.15\n"
                    "xdummy vout gd vout pwd sky130_fd_pr__nfet_01v8 w=7 l=0.15\n")
    with pytest.raises(MeasurementError, match="xouter"):
        fit.drawn_channels(cell)
    with pytest.raises(MeasurementError, match="cannot read"):
        fit.drawn_channels(tmp_path / "none.sp")


CORE = """* core
.subckt core vin vout mid vss
X1 mid g vout pw sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw70 mid vin 3.32e-15
{lines}
.ends
.subckt other mid vout
C9 mid vout 1p
.ends
"""


@pytest.mark.parametrize("lines, expected", [("Cw71 mid vout 2.0274e-15", 2.0274e-15),
                                             ("Cw71 vout mid 2f\nCw72 MID VOUT 0.5e-15", 2.5e-15)])
def test_mid_to_vout_from_the_netlist(tmp_path, lines, expected):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE.format(lines=lines))
    assert fit.mid_to_vout(netlist) == pytest.approx(expected)


@pytest.mark.parametrize("lines, message", [("Cw70 mid vss 1f", "no capacitor"),
                                            ("Cw71 mid vout", "needs two nodes and a value"),
                                            ("Cw71 mid vout two", "is not a number"),
                                            ("Cw71 mid vout -2e-15", "not a positive")])
def test_a_missing_or_garbled_mid_to_vout_fails(tmp_path, lines, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE.format(lines=lines))
    with pytest.raises(MeasurementError, match=message):
        fit.mid_to_vout(netlist)
    with pytest.raises(MeasurementError, match="no such file"):
        fit.mid_to_vout(tmp_path / "none.spice")


def test_missing_raw_file_fails(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE.format(lines="Cw71 mid vout 2e-15"))
    assert fit.main([str(tmp_path / "main.raw"), str(tmp_path / "dummy.raw"), str(tmp_path / "threshold.raw"),
                     "--vdd", "1.8", "--netlist", str(netlist)]) == 1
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
