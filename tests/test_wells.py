"""layout/wells.py: the p-well estimates of cells/wells.sp against the drawn core."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("wells", ROOT / "layout" / "wells.py")
wells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wells)

DRAWN = {"pw_main": (43.19e-12, 28.69e-6), "pw_dummy": (29.65e-12, 22.39e-6), "pw_copy": (31.58e-12, 23.29e-6),
         "bot_main": (46.07e-12, 31.85e-6), "bot_dummy": (29.53e-12, 22.04e-6)}
TEXT = """* case
.param area_main=43.19e-12 perim_main=28.69e-6 area_dummy=29.65e-12 perim_dummy=22.39e-6
+ area_copy=31.58e-12 perim_copy=23.29e-6 area_bmain=46.07e-12 perim_bmain=31.85e-6
+ area_bdummy=29.53e-12 perim_bdummy=22.04e-6
.param cext_pw=1.2e-4
"""


def test_parameters_on_continuation_lines_are_read():
    params = wells.read_params(TEXT)
    assert params["area_bdummy"] == pytest.approx(29.53e-12)
    assert params["cext_pw"] == pytest.approx(1.2e-4)


def test_matching_figures_pass():
    assert wells.compare(wells.read_params(TEXT), DRAWN) == []


def test_a_stale_area_is_named():
    text = TEXT.replace("area_dummy=29.65e-12", "area_dummy=20.0e-12")
    problems = wells.compare(wells.read_params(text), DRAWN)
    assert problems == ["area_dummy is 20.00 um2, drawn 29.65 um2"]


def test_a_missing_parameter_is_named():
    text = TEXT.replace(" perim_copy=23.29e-6", "")
    assert wells.compare(wells.read_params(text), DRAWN) == ["perim_copy is not set (drawn: 23.29 um)"]


def test_a_well_the_layout_lacks_is_named():
    drawn = {net: value for net, value in DRAWN.items() if net != "pw_copy"}
    problems = wells.compare(wells.read_params(TEXT), drawn)
    assert problems and "expected" in problems[0]


def test_the_committed_estimate_follows_the_drawn_core():
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "wells.py"), str(ROOT / "cells" / "wells.sp")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
