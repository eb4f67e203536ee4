import pytest

from tubhold import MeasurementError
from tubhold.probes import coupling, spice_number

CORE = """* extracted core
.subckt core vin vout vss
X0 vin g vout vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 vin vout 40a
C1 vout vin 0.02f
C2 vin vss 3.5e-15
C3 mid vout 1.6f
.ends
"""


def deck(tmp_path, cell=CORE):
    (tmp_path / "cells.spice").write_text(cell)
    path = tmp_path / "run.sp"
    path.write_text("* bench\n.include cells.spice\nxcore a b 0 core\n.end\n")
    return path


def test_both_orders_add_up(tmp_path):
    farads, count = coupling(deck(tmp_path), "core", "vin", "vout")
    assert farads == pytest.approx(60e-18, rel=1e-9)
    assert count == 2
    assert coupling(deck(tmp_path), "core", "vout", "vin")[0] == pytest.approx(60e-18, rel=1e-9)


def test_other_pairs_are_left_out(tmp_path):
    assert coupling(deck(tmp_path), "core", "vin", "vss")[0] == pytest.approx(3.5e-15, rel=1e-9)
    assert coupling(deck(tmp_path), "core", "vss", "vout") == (0.0, 0)


def test_schematic_without_wiring_fails(tmp_path):
    schematic = CORE.replace("C0 vin vout 40a\nC1 vout vin 0.02f\nC2 vin vss 3.5e-15\nC3 mid vout 1.6f\n", "")
    with pytest.raises(MeasurementError, match="not an extraction"):
        coupling(deck(tmp_path, schematic), "core", "vin", "vout")


def test_missing_cell_and_garbled_value_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no subcircuit tubhold"):
        coupling(deck(tmp_path), "tubhold", "vin", "vout")
    with pytest.raises(MeasurementError, match="is not a number"):
        coupling(deck(tmp_path, CORE.replace("40a", "forty")), "core", "vin", "vout")
    with pytest.raises(MeasurementError, match="needs two nodes and a value"):
        coupling(deck(tmp_path, CORE.replace("C0 vin vout 40a", "C0 vin vout")), "core", "vin", "vout")


@pytest.mark.parametrize("text, value", [("40a", 40e-18), ("1.5f", 1.5e-15), ("2e-15", 2e-15), ("3meg", 3e6),
                                         ("0.1pF", 0.1e-12)])
def test_spice_numbers(text, value):
    assert spice_number(text, "here") == pytest.approx(value, rel=1e-12)
