import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_the_five_faults_are_there():
    assert [patch.stem for patch in PATCHES] == [
        "copy_cap",
        "dummy_width",
        "logic_feedback",
        "main_pwell_tie",
        "middle_node_vss",
    ]


# signoff applies each patch to a copy; one that no longer applies to the tree plants nothing
@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.stem)
def test_fault_applies_to_the_tree(patch):
    result = subprocess.run(
        ["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.stem)
def test_fault_says_it_is_deliberate(patch):
    assert patch.read_text().startswith("deliberate test bug")
