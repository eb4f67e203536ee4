import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "cells" / "chains.py"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def test_committed_chains_match_the_typer():
    result = run("--check")
    assert result.returncode == 0, result.stderr


def test_chain_lengths_agree_with_the_logic_bench():
    from tubhold.logic import CHAINS

    spice = run("spice").stdout.splitlines()
    for chain, cells in CHAINS.items():
        typed = [line.split()[0] for line in spice if line.startswith(f"xdly{chain}")]
        assert typed == cells[:-1]


def test_bad_argument_is_refused():
    result = run("nokit")
    assert result.returncode == 2
    assert "usage" in result.stderr
