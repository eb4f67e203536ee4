"""layout/extracted.py: the shorted dummy's junctions in Magic's netlist."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "extracted" / "core.spice"
spec = importlib.util.spec_from_file_location("extracted", ROOT / "layout" / "extracted.py")
extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extracted)


def sizes(line):
    return dict(item.split("=") for item in line.split() if "=" in item)


def test_shorted_fingers_get_their_drain_junction_on_the_source():
    out, mended = extracted.mend(CASE.read_text().splitlines())
    assert mended == 2
    dummy = [sizes(line) for line in out if line.startswith("X") and " g_dummy " in line]
    assert [(d["as"], d["ps"]) for d in dummy] == [("0.3", "2.6"), ("0.3", "2.6")]
    # total on vout: each finger's drain share counted once on either side
    assert sum(float(d["ad"]) + float(d["as"]) for d in dummy) == pytest.approx(1.2)


def test_other_lines_are_copied_unchanged():
    lines = CASE.read_text().splitlines()
    out, _ = extracted.mend(lines)
    for before, after in zip(lines, out):
        if " g_dummy " not in before:
            assert before == after


def test_a_netlist_without_a_shorted_transistor_is_refused():
    lines = [line for line in CASE.read_text().splitlines() if not (line.startswith("X") and " g_dummy " in line)]
    with pytest.raises(ValueError, match="no shorted transistor"):
        extracted.mend(lines)


def test_a_shorted_transistor_without_junctions_is_refused():
    lines = ["X0 vout g_dummy vout pw_dummy sky130_fd_pr__nfet_01v8 w=1 l=0.15"]
    with pytest.raises(ValueError, match="without ad"):
        extracted.mend(lines)


def test_the_command_writes_nothing_on_bad_input(tmp_path):
    target = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "extracted.py"),
                             str(tmp_path / "missing.spice"), str(target)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not target.exists()


def test_the_command_writes_the_mended_netlist(tmp_path):
    target = tmp_path / "out.spice"
    subprocess.run([sys.executable, str(ROOT / "layout" / "extracted.py"), str(CASE), str(target)],
                   check=True, capture_output=True, text=True)
    text = target.read_text()
    assert text.startswith("* written by layout/extracted.py")
    assert "as=0.3 ps=2.6 w=1 l=0.15" in text
