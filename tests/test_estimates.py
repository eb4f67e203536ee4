"""layout/estimates.py: the drawn core's wiring as estimates on the core's schematic."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "estimates"
spec = importlib.util.spec_from_file_location("estimates", ROOT / "layout" / "estimates.py")
estimates = importlib.util.module_from_spec(spec)
spec.loader.exec_module(estimates)


def run(tmp_path, extracted, schematic):
    out = tmp_path / "core_schematic.sp"
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "estimates.py"), str(extracted), str(schematic),
                           str(out)], capture_output=True, text=True)
    return done, out


def capacitors(text):
    return {tuple(line.split()[1:3]): line.split()[3] for line in text.splitlines() if line.startswith("cw")}


def test_pairs_are_summed_in_either_order_and_inner_nets_left_out(tmp_path):
    done, out = run(tmp_path, CASES / "extracted.spice", CASES / "core.sp")
    assert done.returncode == 0, done.stderr
    # g_main to vss is 2 fF and 1.5 fF written either way round; xbm_top is inside a block,
    # mid to vout is under the 0.1 fF floor, and vdd to vss is a supply pair
    assert capacitors(out.read_text()) == {("g_main", "vss"): "3.50f", ("g_main", "vin"): "0.30f",
                                           ("vout", "vss"): "20.00f"}


def test_the_schematic_body_is_kept(tmp_path):
    done, out = run(tmp_path, CASES / "extracted.spice", CASES / "core.sp")
    text = out.read_text()
    assert ".subckt core vin vout vdd vss" in text
    assert "xbm vin g_main mid vss block" in text
    assert text.rstrip().endswith(".ends core")


@pytest.mark.parametrize("text, says", [
    ("Cw0 g_main vss twelve\n", "not understood"),
    (".subckt core vin vss\nX0 vin g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n", "no capacitor"),
], ids=["garbled capacitor", "no wiring"])
def test_bad_netlist_fails_and_writes_nothing(tmp_path, text, says):
    bad = tmp_path / "bad.spice"
    bad.write_text(text)
    done, out = run(tmp_path, bad, CASES / "core.sp")
    assert done.returncode != 0 and says in done.stderr
    assert not out.exists()


def test_schematic_without_core_fails(tmp_path):
    other = tmp_path / "other.sp"
    other.write_text(".subckt switch_pair a b\n.ends\n")
    done, out = run(tmp_path, CASES / "extracted.spice", other)
    assert done.returncode != 0 and "exactly once" in done.stderr


def test_missing_file_fails(tmp_path):
    done, out = run(tmp_path, tmp_path / "none.spice", CASES / "core.sp")
    assert done.returncode != 0 and "cannot read" in done.stderr


@pytest.mark.parametrize("text", ["1.5e-15", "1.5f", "0.0015p", "1500a"])
def test_values_in_any_unit(text):
    assert estimates.femtofarads(text, "line") == pytest.approx(1.5)
