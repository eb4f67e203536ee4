"""Netlist of the drawn core that the benches simulate: Magic's, with the dummy's junctions mended.

Magic's extraction (signoff extract) gives a transistor whose source and drain are one net
the junction of that whole net: one finger of the shorted dummy gets as = 4.8 um2 and
ps = 41.6 um, the diffusion of every vout strip of the main switch and of the dummy
together, while the other six fingers get as = 0. The dummy's drawn vout diffusion is
2.4 um2, as large as the main switch's vout diffusion, which is what cancels the p-well
steps on vout. Each finger of the dummy is symmetric (a strip of the row on either side), so
its source gets the area and perimeter that Magic gave its drain, and the rest of the netlist
is copied unchanged.

usage: python3 layout/extracted.py MAGIC_NETLIST OUT_NETLIST
"""
import re
import sys

FET = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_\S+) (.*)$")


def mend(lines):
    """Return the netlist lines with every shorted transistor's source given its drain's junction."""
    out = []
    mended = 0
    for line in lines:
        match = FET.match(line)
        if match and match.group(2) == match.group(4):
            values = dict(item.split("=", 1) for item in match.group(7).split())
            missing = {"ad", "pd", "as", "ps"} - set(values)
            if missing:
                raise ValueError(f"shorted transistor without {', '.join(sorted(missing))}: {line}")
            values["as"], values["ps"] = values["ad"], values["pd"]
            sizes = " ".join(f"{key}={value}" for key, value in values.items())
            line = " ".join(match.group(1, 2, 3, 4, 5, 6)) + " " + sizes
            mended += 1
        out.append(line)
    if mended == 0:
        raise ValueError("no shorted transistor found: is this the core's netlist?")
    return out, mended


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    source, target = argv[1], argv[2]
    try:
        with open(source) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        sys.exit(f"extracted.py: cannot read {source}: {error.strerror}")
    try:
        out, mended = mend(lines)
    except ValueError as error:
        sys.exit(f"extracted.py: {source}: {error}")
    header = [f"* written by layout/extracted.py from {source}: {mended} shorted transistors given"
              " their drain's junction on the source"]
    with open(target, "w") as handle:
        handle.write("\n".join(header + out) + "\n")
    print(f"wrote {target} ({mended} shorted transistors mended)")


if __name__ == "__main__":
    main(sys.argv)
