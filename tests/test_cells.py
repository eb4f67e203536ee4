"""The IP's netlists hold kit devices only, with junctions and no multipliers."""

import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
IP_CELLS = ["clock_phases", "bootstrap_main", "bootstrap_dummy", "switch_pair", "core", "tubhold", "wells"]
KIT_DEVICE = re.compile(r"sky130_(fd_pr__\w+|fd_sc_hd__\w+)$")
OWN_CELLS = {"clock_phases", "bootstrap_main", "bootstrap_dummy", "switch_pair", "core", "wells"}


def elements(name):
    text = (CELLS / f"{name}.sp").read_text()
    text = re.sub(r"\n\+", " ", text)
    for line in text.split("\n"):
        line = re.sub(r"\s+\$\s.*", "", line).strip()
        if line and not line.startswith("*") and not line.startswith("."):
            yield line.split()


@pytest.mark.parametrize("name", IP_CELLS)
def test_only_kit_devices_and_own_cells(name):
    for words in elements(name):
        kind = words[0][0].lower()
        if kind == "x":
            model = next(word for word in reversed(words) if "=" not in word)
            assert KIT_DEVICE.match(model) or model in OWN_CELLS, f"{name}: {words[0]} is {model}"
            assert not any(word.lower().startswith("m=") for word in words), f"{name}: {words[0]} has m="
        else:
            # Plain C and D are the top level's estimates of wiring and wells, nothing else.
            assert name in ("tubhold", "wells") and kind in "cd", f"{name}: {words[0]} is not a kit device"


@pytest.mark.parametrize("name", IP_CELLS[1:4])
def test_every_mosfet_has_junctions(name):
    for words in elements(name):
        if any("fet" in word for word in words):
            given = {word.split("=")[0] for word in words if "=" in word}
            assert {"ad", "as", "pd", "ps"} <= given, f"{name}: {words[0]} lacks junction areas"


@pytest.mark.parametrize("name", ["tubhold", "wells"])
def test_top_level_estimates_are_named_so(name):
    text = (CELLS / f"{name}.sp").read_text()
    assert "estimate" in text or "extraction leaves out" in text
