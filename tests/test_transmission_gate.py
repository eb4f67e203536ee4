"""The transmission gate of the compare bench holds kit devices with junctions, as the IP's cells do."""

import re
from pathlib import Path

CELL = Path(__file__).resolve().parent.parent / "cells" / "transmission_gate.sp"


def devices():
    text = re.sub(r"\n\+", " ", CELL.read_text())
    return [line.split() for line in text.split("\n") if line.strip() and line.strip()[0] in "xX"]


def test_kit_devices_without_multipliers():
    found = devices()
    assert len(found) == 7
    for words in found:
        model = next(word for word in reversed(words) if "=" not in word)
        assert model.startswith("sky130_fd_pr__"), words[0]
        assert not any(word.lower().startswith("m=") for word in words), words[0]


def test_every_mosfet_has_junctions():
    mosfets = [words for words in devices() if any("fet" in word for word in words)]
    assert len(mosfets) == 2
    for words in mosfets:
        given = {word.split("=")[0] for word in words if "=" in word}
        assert {"ad", "as", "pd", "ps"} <= given, words[0]
