"""Check that cells/wells.sp holds the p-well areas and perimeters that layout/core.py draws.

usage: python layout/wells.py cells/wells.sp

cells/wells.sp completes each isolated p-well's junction from the drawn well's area and
perimeter, written there by hand. This draws the core again (the script is deterministic),
measures each p-well's hole in its deep n-well, and fails when a figure in cells/wells.sp is
missing or differs by more than 0.5%, so the estimate can't fall behind the layout.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import core  # noqa: E402

# net of each p-well and the suffix of its parameters in cells/wells.sp
PARAMS = {"pw_main": "main", "pw_dummy": "dummy", "pw_copy": "copy", "bot_main": "bmain", "bot_dummy": "bdummy"}
TOLERANCE = 0.005


def read_params(text):
    """The .param assignments of a SPICE file, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", line):
                values[name.lower()] = float(value)
    return values


def drawn_wells():
    """{net: (area in m2, perimeter in m)} of the p-wells of the core as drawn."""
    drawing = core.core()
    return {net: (hole.width() * hole.height() * 1e-12, 2 * (hole.width() + hole.height()) * 1e-6)
            for net, hole in drawing.wells.items()}


def compare(params, wells):
    """Lines describing every disagreement; empty when cells/wells.sp follows the layout."""
    problems = []
    if set(wells) != set(PARAMS):
        problems.append(f"the core draws p-wells {sorted(wells)}, expected {sorted(PARAMS)}")
    for net, suffix in PARAMS.items():
        if net not in wells:
            continue
        for kind, drawn, unit in (("area", wells[net][0], "um2"), ("perim", wells[net][1], "um")):
            name = f"{kind}_{suffix}"
            scale = 1e12 if kind == "area" else 1e6
            if name not in params:
                problems.append(f"{name} is not set (drawn: {drawn * scale:.2f} {unit})")
            elif abs(params[name] - drawn) > TOLERANCE * drawn:
                problems.append(f"{name} is {params[name] * scale:.2f} {unit}, drawn {drawn * scale:.2f} {unit}")
    return problems


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__.splitlines()[2])
    path = Path(argv[1])
    try:
        text = path.read_text()
    except OSError as error:
        sys.exit(f"wells.py: cannot read {path}: {error.strerror}")
    problems = compare(read_params(text), drawn_wells())
    if problems:
        sys.exit(f"wells.py: {path} does not follow the drawn p-wells:\n  " + "\n  ".join(problems))
    print(f"{path}: the five p-well areas and perimeters follow the layout")


if __name__ == "__main__":
    main(sys.argv)
