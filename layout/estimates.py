"""Wire estimates of the core's schematic, read off the drawn core's extraction.

The schematic of the core (cells/core.sp) carries no wiring, and ideal capacitors can't go
into it because LVS refuses them. This script writes the core's schematic as it is simulated
(make layout writes build/estimates/core_schematic.sp): the same subcircuit with the wiring capacitance that Magic extracts between the core's own nets (its
ports and the nets between its blocks) as plain capacitors. Capacitance to a net inside a
block (the boost caps' top plates, gp, g_bi) is left out, since the schematic can't reach it
from outside the block. Most of it is the boost caps' plate wiring, which adds to C_B1 and
C_B2.

usage: python3 layout/estimates.py EXTRACTED_NETLIST CORE_SCHEMATIC OUT
"""
import re
import sys
from collections import defaultdict

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
VALUE = re.compile(r"^([0-9.]+(?:e[+-]?\d+)?)([afpn]?)$", re.IGNORECASE)
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "": 1e15}
SUPPLIES = {"vdd", "vss"}
# smallest pair kept, in fF
FLOOR = 0.1


def femtofarads(text, line):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"capacitor value {text!r} not understood: {line}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def core_body(text):
    """Header line and body lines of .subckt core ... .ends in the schematic, continuations joined."""
    text = re.sub(r"\n\+", " ", text)
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt core ")]
    if len(starts) != 1:
        raise ValueError("the schematic must define .subckt core exactly once")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            body = [tidy(line) for line in lines[start + 1:end] if line.strip() and not line.startswith("*")]
            return tidy(lines[start]), body
    raise ValueError(".subckt core has no .ends")


def tidy(line):
    return " ".join(line.split())


def core_nets(header, body):
    """Ports and the nets between the blocks, the nets that the schematic's top can reach."""
    nets = set(header.split()[2:])
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words[0].lower().startswith("x"):
            nets.update(words[1:-1])
    return {net.lower() for net in nets}


def pairs(extracted, nets):
    """Summed capacitance of each pair of the core's nets, in fF, supplies together."""
    total = defaultdict(float)
    found = 0
    for line in extracted.splitlines():
        if not line[:1].upper() == "C":
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise ValueError(f"capacitor line not understood: {line}")
        first, second = match.group(1).lower(), match.group(2).lower()
        found += 1
        if first not in nets or second not in nets:
            continue
        if first in SUPPLIES and second in SUPPLIES:
            continue
        total[tuple(sorted((first, second)))] += femtofarads(match.group(3), line)
    if found == 0:
        raise ValueError("no capacitor in the extracted netlist: was it extracted with parasitics?")
    return total


def write(header, body, total, source):
    lines = [
        "* core as a schematic: the blocks of cells/core.sp with the drawn core's wiring as estimates",
        f"* written by layout/estimates.py from {source}",
        "* Wiring to nets inside a block (the boost caps' top plates, gp, g_bi) is left out.",
        header,
    ] + body + ["", "* wiring (estimate)"]
    index = 0
    for (first, second), value in sorted(total.items()):
        if value < FLOOR:
            continue
        index += 1
        lines.append(f"cw{index} {first} {second} {value:.2f}f")
    lines.append(".ends core")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__.strip().splitlines()[-1])
    source, schematic, target = argv[1:]
    try:
        extracted = open(source).read()
        text = open(schematic).read()
    except OSError as error:
        sys.exit(f"estimates.py: cannot read {error.filename}: {error.strerror}")
    try:
        header, body = core_body(text)
        total = pairs(extracted, core_nets(header, body))
        out = write(header, body, total, source)
    except ValueError as error:
        sys.exit(f"estimates.py: {error}")
    with open(target, "w") as handle:
        handle.write(out)
    kept = sum(1 for value in total.values() if value >= FLOOR)
    print(f"wrote {target} ({kept} wiring estimates, {sum(total.values()):.1f} fF)")


if __name__ == "__main__":
    main(sys.argv)
