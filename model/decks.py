"""ngspice runs of the model bench: decks from benches/model/ with the corner's header and netlist."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tubhold import MeasurementError

INCLUDE = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)


def inline(path, seen=()):
    """Lines of a deck or include file with every relative .include expanded in place."""
    path = Path(path).resolve()
    if path in seen:
        raise MeasurementError(f"{path} includes itself")
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    out = []
    for line in lines:
        match = INCLUDE.match(line.strip())
        if match and not os.path.isabs(match.group(1)):
            out.append(f"* from {match.group(1)}")
            out.extend(inline(path.parent / match.group(1), seen + (path,)))
        else:
            out.append(line)
    return out


def compose(deck, header, netlist):
    """The deck as run: its title line, the corner's header and netlist, then its own lines."""
    lines = inline(deck)
    if not lines or not lines[0].startswith("*"):
        raise MeasurementError(f"{deck}: the first line must be the deck's title, a comment")
    for needed in (header, netlist):
        if not Path(needed).is_file():
            raise MeasurementError(f"{needed} is missing")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"'] + lines[1:]) + "\n"


def simulate(decks, folder, header, netlist, jobs=2):
    """Run each deck in its own folder under folder; {name: raw path}. Any failure raises."""
    folder = Path(folder)

    def run(deck):
        name = Path(deck).stem
        target = folder / name
        target.mkdir(parents=True, exist_ok=True)
        for old in target.glob("*.raw"):
            old.unlink()
        (target / "run.sp").write_text(compose(deck, header, netlist))
        with open(target / "run.log", "w") as log:
            code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, stdout=log,
                                  stderr=subprocess.STDOUT).returncode
        raw = target / f"{name}.raw"
        text = (target / "run.log").read_text(errors="replace")
        if code != 0 or not raw.is_file():
            raise MeasurementError(f"ngspice failed on {deck} (exit {code}); see {target / 'run.log'}")
        # ngspice can carry on past a bad line and still write a record
        for line in text.splitlines():
            if line.lower().startswith("error"):
                raise MeasurementError(f"{deck}: ngspice reported '{line.strip()}'; see {target / 'run.log'}")
        return name, raw

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(run, decks))
