"""tubhold/logic.py: chain delays from the SDF, Icarus's SDF messages and the printed figures."""
import pytest

from tubhold import logic
from tests.conftest import ROOT

SDF = ROOT / "tests" / "cases" / "logic" / "chains.sdf"

# chains.sdf: odd inverters of each chain rise in 0.12 ns and fall in 0.05 ns, even ones rise
# in 0.09 ns and fall in 0.07 ns, and the closing AND gate takes 0.15 ns rising and 0.11 ns
# falling from A (less from B). The track chain has 23 inverters, so its end rises after its
# phase falls, in 12 x 0.12 + 11 x 0.07 + 0.15 ns, and falls in 12 x 0.05 + 11 x 0.09 + 0.11 ns.
# The hold chain has 25.


def test_the_end_rises_through_alternate_edges_of_the_inverters():
    delays = logic.chain_delays(SDF.read_text())
    assert delays["trk"]["rise"] == pytest.approx(12 * 0.12 + 11 * 0.07 + 0.15)
    assert delays["hld"]["rise"] == pytest.approx(13 * 0.12 + 12 * 0.07 + 0.15)


def test_rise_and_fall_are_not_swapped():
    delays = logic.chain_delays(SDF.read_text())
    assert delays["trk"]["fall"] == pytest.approx(12 * 0.05 + 11 * 0.09 + 0.11)
    assert delays["hld"]["fall"] == pytest.approx(13 * 0.05 + 12 * 0.09 + 0.11)


def test_a_gate_with_output_x_keeps_the_edge():
    first = SDF.read_text().index("(INSTANCE xdlytrk1)")
    text = SDF.read_text()
    text = text[:first] + text[first:].replace("(IOPATH A Y", "(IOPATH A X", 1)
    delays = logic.chain_delays(text)
    assert delays["trk"]["rise"] == pytest.approx(0.12 + 11 * 0.07 + 11 * 0.12 + 0.15)


def test_a_missing_delay_cell_fails():
    text = SDF.read_text().replace("(INSTANCE xdlyhld3)", "(INSTANCE xother)")
    with pytest.raises(logic.LogicError, match="xdlyhld3"):
        logic.chain_delays(text)


def test_a_delay_without_a_typical_value_fails():
    text = SDF.read_text().replace("(0.0900:0.0900:0.0900)", "(0.0900::0.0900)", 1)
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
