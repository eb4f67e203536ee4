#!/usr/bin/env python3
"""Types the inverter chains of clock_phases for cells/clock_phases.sp and rtl/clock_phases.sv.

python3 cells/chains.py spice|rtl prints the lines; --check compares them with both files.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__inv_1"

# name, first input, stages, output names that differ from name_N
CHAINS = (
    ("trk", "trk", 23, {13: "trk_d1"}),
    ("hld", "hld", 25, {}),
    ("stop", "run_n", 16, {16: "stop"}),
)


def stages(chain):
    name, source, count, renamed = chain
    previous = source
    for index in range(1, count + 1):
        output = renamed.get(index, f"{name}_{index}")
        yield f"xdly{name}{index}", previous, output
        previous = output


def spice_lines(chain):
    return [f"{instance} {net_in} vss vss vdd vdd {net_out} {CELL}" for instance, net_in, net_out in stages(chain)]


def rtl_lines(chain):
    return [f"    {CELL} {instance} (.A({net_in}), .Y({net_out}));" for instance, net_in, net_out in stages(chain)]


def missing(path, lines):
    text = path.read_text().splitlines()
    return [line for line in lines if line not in text]


def main(argv):
    if argv == ["spice"] or argv == ["rtl"]:
        typer = spice_lines if argv[0] == "spice" else rtl_lines
        for chain in CHAINS:
            print("\n".join(typer(chain)))
        return 0
    if argv == ["--check"]:
        problems = 0
        for path, typer in ((ROOT / "cells/clock_phases.sp", spice_lines), (ROOT / "rtl/clock_phases.sv", rtl_lines)):
            for chain in CHAINS:
                for line in missing(path, typer(chain)):
                    print(f"{path.relative_to(ROOT)}: missing chain line: {line.strip()}", file=sys.stderr)
                    problems += 1
        return 1 if problems else 0
    print("usage: chains.py spice|rtl|--check", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
