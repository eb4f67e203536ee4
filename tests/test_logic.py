"""tubhold/logic.py: chain delays from the SDF, Icarus's SDF messages and the printed figures."""
import pytest

from tubhold import logic
from tests.conftest import ROOT

SDF = ROOT / "tests" / "cases" / "logic" / "chains.sdf"


def test_chain_delay_is_the_sum_of_four_cells():
    delays = logic.chain_delays(SDF.read_text())
    assert delays["trk"]["rise"] == pytest.approx(1.0508 + 0.9159 + 0.8857 + 0.9502)
    assert delays["hld"]["rise"] == pytest.approx(1.0090 + 0.8608 + 0.8559 + 0.9339)
    assert delays["trk"]["fall"] == pytest.approx(0.8811 + 0.7783 + 0.7574 + 0.8036)


def test_rise_and_fall_are_not_swapped():
    delays = logic.chain_delays(SDF.read_text())
    assert delays["trk"]["rise"] > delays["trk"]["fall"]


def test_a_missing_delay_cell_fails():
    text = SDF.read_text().replace("(INSTANCE xdlyhld3)", "(INSTANCE xother)")
    with pytest.raises(logic.LogicError, match="xdlyhld3"):
        logic.chain_delays(text)


def test_a_delay_without_a_typical_value_fails():
    text = SDF.read_text().replace("(1.0508:1.0508:1.0508)", "(1.0508::1.0508)")
    with pytest.raises(logic.LogicError, match="no typical value"):
        logic.chain_delays(text)


def test_sdf_errors_are_allowed_only_on_the_header():
    header = "SDF ERROR: x.sdf:8: Chosen value not defined.\nSDF ERROR: x.sdf:10: Chosen value not defined.\n"
    logic.check_sdf_messages(header, SDF)
    line = next(number for number, text in enumerate(SDF.read_text().splitlines(), 1) if "IOPATH" in text)
    with pytest.raises(logic.LogicError, match="annotation failed"):
        logic.check_sdf_messages(f"SDF ERROR: x.sdf:{line}: Chosen value not defined.\n", SDF)


def test_figure_must_be_printed_once():
    assert logic.figure("tracks = 18\nfailures = 3\n", "failures") == 3
    with pytest.raises(logic.LogicError):
        logic.figure("failures = 3\nfailures = 0\n", "failures")
    with pytest.raises(logic.LogicError):
        logic.figure("failures = none\n", "failures")
    with pytest.raises(logic.LogicError):
        logic.figure("", "reset_unknowns")


def test_a_missing_sdf_fails_without_writing_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert logic.main(["--sdf-dir", str(tmp_path / "none"), "--out", str(tmp_path / "out")]) == 1
    captured = capsys.readouterr()
    assert "failures =" not in captured.out
    assert "missing" in captured.err
