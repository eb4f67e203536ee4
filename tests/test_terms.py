"""tubhold.terms: each edit changes only its own lines of the core's netlist."""
from pathlib import Path

import pytest

from tubhold import MeasurementError
from tubhold.__main__ import main
from tubhold.terms import EDITS, edit_cells, run_folder

CASE = Path(__file__).resolve().parent / "cases" / "terms" / "cells.spice"


def removed(name):
    before = CASE.read_text().splitlines()
    after, changed = edit_cells(CASE.read_text(), name)
    gone = [line for line in before if line not in after.splitlines()]
    return gone, changed, after


@pytest.mark.parametrize(
    "name, first_word",
    [("no_dummy", "X0"), ("dummy_well_low", "X2"), ("main_well_kept", "X3")],
)
def test_each_drop_takes_out_one_device_of_the_core(name, first_word):
    gone, changed, _ = removed(name)
    assert changed == 1
    assert [line.split()[0] for line in gone] == [first_word]


def test_gate_wiring_drops_both_gates_to_vout_only():
    gone, changed, after = removed("no_gate_wiring")
    assert changed == 2
    assert "Cw2 vin vout 3.0e-15" in after


def test_all_wiring_leaves_other_subcircuits_alone():
    _, changed, after = removed("no_wiring")
    assert changed == 3
    assert "Cw0 a b 1e-15" in after
    assert "X0 vout g_dummy vout b sky130_fd_pr__nfet_01v8 w=1 l=0.15" in after


def test_ideal_copy_scales_only_the_copy_cap():
    after, changed = edit_cells(CASE.read_text(), "ideal_copy")
    assert changed == 1
    assert "X4 vcopy vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=10" in after
    assert "X5 vout vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n" in after


def test_every_edit_has_a_description():
    assert all(about for about, _, _ in EDITS.values())


def test_an_unknown_edit_is_refused():
    with pytest.raises(MeasurementError, match="no edit named"):
        edit_cells(CASE.read_text(), "no_such_edit")


def test_an_edit_that_matches_nothing_is_refused():
    text = CASE.read_text().replace("rel_main", "rel_other")
    with pytest.raises(MeasurementError, match="nothing in the core matches"):
        edit_cells(text, "main_well_kept")


def test_cells_without_the_core_are_refused():
    text = CASE.read_text().replace(".subckt core ", ".subckt kernel ")
    with pytest.raises(MeasurementError, match="no subcircuit core"):
        edit_cells(text, "no_dummy")


def test_a_folder_without_a_pedestal_run_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="one corner folder"):
        run_folder(tmp_path)


def test_a_run_without_its_start_up_file_is_refused(tmp_path):
    corner = tmp_path / "spec" / "pedestal" / "fast_hot"
    corner.mkdir(parents=True)
    (corner / "run.sp").write_text("* deck\n")
    (corner / "cells.spice").write_text(CASE.read_text())
    with pytest.raises(MeasurementError, match="spice/.spiceinit is missing"):
        run_folder(tmp_path)


def test_the_command_refuses_bad_input_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "edits"
    assert main(["terms", str(tmp_path), "--out", str(out)]) == 1
    assert "one corner folder" in capsys.readouterr().err
    assert not out.exists()


def test_the_command_refuses_an_unknown_edit_before_any_run(tmp_path, capsys):
    corner = tmp_path / "spec" / "pedestal" / "tt"
    corner.mkdir(parents=True)
    for name in ("run.sp", "cells.spice"):
        (corner / name).write_text("*\n")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("*\n")
    out = tmp_path / "edits"
    assert main(["terms", str(tmp_path), "--out", str(out), "--edits", "bogus"]) == 1
    assert "no edit named 'bogus'" in capsys.readouterr().err
    assert not out.exists()
