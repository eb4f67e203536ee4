"""Pedestal terms: the pedestal bench rerun with one term of the extracted core taken out.

A run folder of `signoff sim CONFIG pedestal --corner C --out DIR` holds the deck that the
run simulated (DIR/spec/pedestal/C/run.sp), the cells with the extracted core
(cells.spice) and ngspice's start-up file (DIR/spice/.spiceinit). Each edit below copies
the deck, changes only the core's netlist in cells.spice, reruns ngspice with the same
start-up file and measures the pedestals as the bench's post does. The difference between
the full run and an edit is that term's share of the pedestal.
"""
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tubhold import MeasurementError, figures
from tubhold.raw import read_raw

CORE = ".subckt core "
MIM = "sky130_fd_pr__cap_mim_m3_1"


def _fet(words):
    """(drain, gate, source, body) of a transistor line of Magic's netlist, or None."""
    if len(words) > 5 and words[0][:1] in "Xx" and "fet" in words[5]:
        return words[1:5]
    return None


def _mim(words):
    if len(words) > 3 and words[0][:1] in "Xx" and words[3] == MIM:
        return words[1:3]
    return None


def _wire(words):
    if len(words) == 4 and words[0][:2] == "Cw":
        return words[1:3]
    return None


def _drop_dummy(words):
    fet = _fet(words)
    return fet is not None and fet[1] == "g_dummy" and fet[0] == fet[2] == "vout"


def _drop_dummy_tie(words):
    fet = _fet(words)
    return fet is not None and fet[1] == "g_dummy" and {fet[0], fet[2]} == {"vcopy", "pw_dummy"}


def _drop_main_release(words):
    fet = _fet(words)
    return fet is not None and fet[1] == "rel_main" and {fet[0], fet[2]} == {"pw_main", "vss"}


def _drop_gate_wiring(words):
    wire = _wire(words)
    return wire is not None and set(wire) in ({"g_main", "vout"}, {"g_dummy", "vout"})


def _drop_wiring(words):
    return _wire(words) is not None


def _scale_copy(words):
    mim = _mim(words)
    if mim is not None and set(mim) == {"vcopy", "vss"}:
        return words + ["m=10"]
    return None


# name: (what the edit takes out, kind, rule)
EDITS = {
    "no_dummy": ("the dummy, with its channel charge, feedthrough and junctions on vout", "drop", _drop_dummy),
    "dummy_well_low": ("the dummy p-well's step: its tie to vcopy is removed, so it stays at vss",
                       "drop", _drop_dummy_tie),
    "main_well_kept": ("the main p-well's step: its pull-down is removed, so it keeps vin in hold",
                       "drop", _drop_main_release),
    "ideal_copy": ("the copy loss: C_C ten times larger", "scale", _scale_copy),
    "no_gate_wiring": ("the wiring capacitance from g_main and from g_dummy to vout", "drop", _drop_gate_wiring),
    "no_wiring": ("every wiring capacitance of the extracted core", "drop", _drop_wiring),
}


def edit_cells(text, name):
    """cells.spice with the edit applied inside the core's subcircuit only."""
    if name not in EDITS:
        raise MeasurementError(f"no edit named {name!r}; the edits are {', '.join(EDITS)}")
    _, kind, rule = EDITS[name]
    lines = text.splitlines()
    inside = False
    found = False
    changed = 0
    out = []
    for line in lines:
        words = line.split()
        if line.startswith(CORE):
            inside, found = True, True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside:
            if kind == "drop" and rule(words):
                changed += 1
                continue
            if kind == "scale":
                scaled = rule(words)
                if scaled is not None:
                    line = " ".join(scaled)
                    changed += 1
        out.append(line)
    if not found:
        raise MeasurementError("the cells hold no subcircuit core")
    if changed == 0:
        raise MeasurementError(f"edit {name}: nothing in the core matches it")
    return "\n".join(out) + "\n", changed


def run_folder(folder):
    """The corner folder and the start-up folder of a signoff sim output of the pedestal bench."""
    folder = Path(folder)
    corners = sorted(path for path in (folder / "spec" / "pedestal").glob("*") if path.is_dir())
    if len(corners) != 1:
        raise MeasurementError(f"{folder}: need one corner folder under spec/pedestal, found {len(corners)}")
    corner = corners[0].resolve()
    for needed in (corner / "run.sp", corner / "cells.spice", folder / "spice" / ".spiceinit"):
        if not needed.is_file():
            raise MeasurementError(f"{folder}: {needed.relative_to(folder)} is missing")
    return corner, folder / "spice"


def simulate(corner, init, target, name):
    """Copy the run, apply one edit (or none for 'full'), run ngspice, return the pedestal figures."""
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    shutil.copy(corner / "run.sp", target / "run.sp")
    text = (corner / "cells.spice").read_text()
    changed = 0
    if name != "full":
        text, changed = edit_cells(text, name)
    (target / "cells.spice").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(Path(init).resolve()))
    with open(target / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, stdout=log, stderr=subprocess.STDOUT,
                              env=environment).returncode
    raws = list(target.glob("*.raw"))
    if code != 0 or len(raws) != 1:
        raise MeasurementError(f"{name}: ngspice failed (exit {code}); see {target / 'run.log'}")
    result = figures.pedestal(read_raw(raws[0]), skip=1)
    values = dict(result.figures)
    pedestals = [values[key] for key in sorted(values) if key.startswith("pedestal_")]
    return {"name": name, "changed": changed, "variation_mv": values["variation_mv"],
            "constant_mv": values["constant_mv"], "end_to_end_mv": pedestals[-1] - pedestals[0]}


def terms(folder, out, names, jobs):
    corner, init = run_folder(folder)
    for name in names:
        if name != "full" and name not in EDITS:
            raise MeasurementError(f"no edit named {name!r}; the edits are {', '.join(EDITS)}")
    out = Path(out)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda name: simulate(corner, init, out / name, name), ["full"] + names))
    return corner.name, results


def table(corner, results):
    """Rows of the terms table, each term as the full run less the edit."""
    full = results[0]
    lines = [f"pedestal terms at {corner} (pedestal bench, extracted core)",
             f"{'run':16} {'lines':>5} {'variation':>9} {'0.1->1.7 V':>10} {'constant':>9} {'term 0.1->1.7 V':>15}"]
    for row in results:
        term = full["end_to_end_mv"] - row["end_to_end_mv"]
        lines.append(f"{row['name']:16} {row['changed']:5d} {row['variation_mv']:9.3f} {row['end_to_end_mv']:10.3f} "
                     f"{row['constant_mv']:9.3f} {'' if row is full else f'{term:15.3f}'}")
    lines.append("figures in mV; 'term' is the full run's change from 0.1 to 1.7 V less the edit's")
    for name, (about, _, _) in EDITS.items():
        lines.append(f"{name}: takes out {about}")
    return lines
