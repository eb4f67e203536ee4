"""Device table of the stress bench, and wiring capacitance between two nets, from the netlist that
the run simulated."""

import re
from pathlib import Path

from tubhold import MeasurementError

DEVICES_18V = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__pfet_01v8_lvt",
    # The kit's flip-flops and latches use these thin-oxide variants, so they are held to the same rule.
    "sky130_fd_pr__special_nfet_01v8",
    "sky130_fd_pr__special_pfet_01v8_hvt",
}
DEVICES_5V = {
    "sky130_fd_pr__nfet_g5v0d10v5",
    "sky130_fd_pr__pfet_g5v0d10v5",
}
PASSIVE_WORDS = ("cap_", "res_", "diode_")
GROUND = {"0", "gnd"}


class Subcircuit:
    def __init__(self, name, ports, source):
        self.name = name
        self.ports = ports
        self.source = source
        self.elements = []
        self.capacitors = []


def _logical_lines(path, text):
    """(line number, text) of each statement, with '+' continuations joined and comments removed."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        for marker in (";", " $", "\t$"):
            cut = line.find(marker)
            if cut >= 0:
                line = line[:cut].rstrip()
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"{path} line {number}: continuation line with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line:
            lines.append((number, line))
    return lines


def _tokens(line):
    """Split a statement, keeping {...} expressions and name=value pairs in one token."""
    tokens = []
    current = ""
    depth = 0
    for character in line.replace("\t", " "):
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        if character == " " and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += character
    if current:
        tokens.append(current)

    joined = []
    for token in tokens:
        if joined and (token.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += token
        else:
            joined.append(token)
    return joined


def _positional(tokens):
    kept = []
    for token in tokens:
        if token.lower() == "params:":
            break
        if "=" in token:
            continue
        kept.append(token.lower())
    return kept


def _include_path(tokens, base, where):
    if len(tokens) < 2:
        raise MeasurementError(f"{where}: .include without a file")
    return (base / tokens[1].strip("'\"")).resolve()


def read_netlist(path, library, globals_, top, seen=None):
    """Add every .subckt of a SPICE file and of the files it includes to library, and the
    elements outside any .subckt to top.

    As in ngspice, the first definition of a subcircuit is the one kept. Files of the kit's
    device models are not read, because their subcircuits carry the devices' own names and
    the devices must stay leaves of the table.
    """
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return
    seen.add(path.resolve())
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error.strerror})") from None

    current = None
    for number, line in _logical_lines(path, text):
        tokens = _tokens(line)
        keyword = tokens[0].lower()
        where = f"{path} line {number}"
        if keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f"{where}: nested .subckt inside {current.name}")
            fields = _positional(tokens[1:])
            if not fields:
                raise MeasurementError(f"{where}: .subckt without a name")
            current = Subcircuit(fields[0], fields[1:], where)
            library.setdefault(current.name, current)
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(f"{where}: .ends without .subckt")
            current = None
        elif keyword == ".global":
            globals_.update(token.lower() for token in tokens[1:])
        elif keyword in (".include", ".inc"):
            if current is not None:
                raise MeasurementError(f"{where}: .include inside {current.name}")
            included = _include_path(tokens, path.parent, where)
            if "libs.tech" not in included.parts:
                read_netlist(included, library, globals_, top, seen)
        elif keyword.startswith("."):
            continue
        elif current is not None:
            if keyword[0] in "xm":
                current.elements.append((where, tokens))
            elif keyword[0] == "c":
                current.capacitors.append((where, tokens))
        elif keyword[0] == "x":
            top.elements.append((where, tokens))
    if current is not None:
        raise MeasurementError(f"{path}: .subckt {current.name} has no .ends")


def _kit_kind(model):
    if model in DEVICES_18V:
        return "device"
    if model in DEVICES_5V:
        return "skip"
    if "fet" in model:
        return "unknown"
    if model.startswith("sky130_fd_pr__") and any(word in model for word in PASSIVE_WORDS):
        return "skip"
    return "undefined"


def flatten(library, top, instance, nets, globals_):
    """Rows (name, model, d, g, s, b) of every 1.8 V MOSFET under one instance of top."""
    subcircuit = library[top]
    if len(nets) != len(subcircuit.ports):
        raise MeasurementError(
            f"instance {instance} gives {len(nets)} nets, {top} has {len(subcircuit.ports)} ports "
            f"({' '.join(subcircuit.ports)})"
        )
    rows = []
    _expand(library, subcircuit, instance.lower(), dict(zip(subcircuit.ports, nets)), globals_, rows, [top])
    return rows


def _expand(library, subcircuit, prefix, ports, globals_, rows, stack):
    def net(name):
        if name in ports:
            return ports[name]
        if name in GROUND or name in globals_:
            return name
        return f"{prefix}.{name}"

    for where, tokens in subcircuit.elements:
        fields = _positional(tokens)
        name = fields[0]
        path = f"{prefix}.{name}"

        if name.startswith("m"):
            if len(fields) < 6:
                raise MeasurementError(f"{where}: MOSFET {name} needs four nodes and a model")
            nodes, model = fields[1:5], fields[5]
        else:
            if len(fields) < 2:
                raise MeasurementError(f"{where}: instance {name} has no subcircuit name")
            nodes, model = fields[1:-1], fields[-1]

        if model in library and not name.startswith("m"):
            child = library[model]
            if model in stack:
                raise MeasurementError(f"{where}: {model} instantiates itself through {' -> '.join(stack)}")
            if len(nodes) != len(child.ports):
                raise MeasurementError(
                    f"{where}: {name} connects {len(nodes)} nodes, {model} has {len(child.ports)} ports"
                )
            mapping = {port: net(node) for port, node in zip(child.ports, nodes)}
            _expand(library, child, path, mapping, globals_, rows, stack + [model])
            continue

        kind = _kit_kind(model)
        if kind == "unknown":
            raise MeasurementError(f"{where}: {name} uses {model}, which is not a known 1.8 V or 5 V MOSFET")
        if kind == "undefined":
            raise MeasurementError(f"{where}: {name} uses {model}, which no file defines")
        if kind == "skip":
            continue
        if len(nodes) != 4:
            raise MeasurementError(f"{where}: MOSFET {name} has {len(nodes)} nodes, expected d g s b")
        rows.append((path, model) + tuple(net(node) for node in nodes))


def device_table(deck, instance):
    """Rows (name, model, d, g, s, b) of every 1.8 V MOSFET under one instance of the deck
    that a run simulated, with its nets as the raw file names them."""
    library = {}
    globals_ = set()
    top = Subcircuit("", [], str(deck))
    read_netlist(deck, library, globals_, top)

    for where, tokens in top.elements:
        fields = _positional(tokens)
        if fields[0] != instance.lower():
            continue
        model = fields[-1]
        if model not in library:
            raise MeasurementError(f"{where}: {instance} is an instance of {model}, which no file defines")
        rows = flatten(library, model, fields[0], fields[1:-1], globals_)
        if not rows:
            raise MeasurementError(f"{model} contains no 1.8 V MOSFET")
        return rows
    raise MeasurementError(f"{deck}: no instance {instance} at the top level")


NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumkgt])?[a-z]*$")
SCALE = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise MeasurementError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def coupling(deck, cell, first, second):
    """(farads, count) of the plain capacitors between two nets of one subcircuit of the deck.

    The subcircuit must carry wiring capacitance at all, so that a schematic never reads as a
    coupling of zero.
    """
    library = {}
    read_netlist(deck, library, set(), Subcircuit("", [], str(deck)))
    cell, first, second = cell.lower(), first.lower(), second.lower()
    if cell not in library:
        raise MeasurementError(f"{deck}: no subcircuit {cell}")
    subcircuit = library[cell]
    if not subcircuit.capacitors:
        raise MeasurementError(f"{subcircuit.source}: {cell} carries no wiring capacitance, so it is not an extraction")
    total, count = 0.0, 0
    for where, tokens in subcircuit.capacitors:
        fields = _positional(tokens)
        if len(fields) < 4:
            raise MeasurementError(f"{where}: capacitor {fields[0]} needs two nodes and a value")
        if {fields[1], fields[2]} == {first, second}:
            total += spice_number(fields[3], where)
            count += 1
    return total, count
