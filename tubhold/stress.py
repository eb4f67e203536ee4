"""Terminal-pair voltages of the 1.8 V devices and p-well forward bias."""

import csv
from pathlib import Path

import numpy as np

from tubhold import MeasurementError
from tubhold.figures import Result
from tubhold.held import edges

DEVICE_COLUMNS = ["name", "model", "d", "g", "s", "b"]
PWELL_COLUMNS = ["name", "pwell", "dnw"]
BLOCK_COLUMNS = ["block", "prefix"]
PAIRS = [("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b")]
GROUND = {"0", "gnd"}

# the harness's source resistor, and how long after en falls a disable is watched
SOURCE_OHMS = 100.0
DISABLE_WINDOW = 20e-9
COPY = "xdut.xcore.vcopy"


def read_table(path, columns):
    """Rows of a probe table as (line number, dict), skipping lines that start with '#'."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    lines = [
        (number, line)
        for number, line in enumerate(text.splitlines(), start=1)
        if line.strip() and not line.startswith("#")
    ]
    if not lines:
        raise MeasurementError(f"{path}: table is empty")
    header = [cell.strip().lower() for cell in next(csv.reader([lines[0][1]]))]
    if header != columns:
        raise MeasurementError(f"{path}: header is {','.join(header)}, expected {','.join(columns)}")

    rows = []
    for number, line in lines[1:]:
        cells = [cell.strip() for cell in next(csv.reader([line]))]
        if len(cells) != len(columns) or not all(cells):
            raise MeasurementError(f"{path} line {number}: expected {len(columns)} filled columns, got {line!r}")
        rows.append((number, dict(zip(columns, cells))))
    if not rows:
        raise MeasurementError(f"{path}: table has a header and no rows")
    return rows


class _Nodes:
    def __init__(self, record, table):
        self.record = record
        self.table = table
        self.cache = {}
        self.missing = []

    def check(self, rows, columns):
        for number, row in rows:
            for column in columns:
                node = row[column]
                if node.lower() not in GROUND and not self.record.has(node):
                    where = f", line {number}" if number is not None else ""
                    self.missing.append(f"{node} ({row['name']}{where})")
        if self.missing:
            shown = ", ".join(self.missing[:10])
            more = f" and {len(self.missing) - 10} more" if len(self.missing) > 10 else ""
            raise MeasurementError(
                f"{self.table}: {len(self.missing)} nodes are not in {self.record.path}: {shown}{more}"
            )

    def voltage(self, node):
        key = node.lower()
        if key not in self.cache:
            if key in GROUND:
                self.cache[key] = np.zeros_like(self.record.time)
            else:
                self.cache[key] = self.record.vector(node)
        return self.cache[key]


def read_blocks(path):
    """Block rules as (line number, block, prefix), in the order that they are tried."""
    return [(number, row["block"], row["prefix"].lower()) for number, row in read_table(path, BLOCK_COLUMNS)]


def _under(node, prefix):
    return node == prefix or node.startswith(prefix + ".") or node.startswith(prefix + "_")


def block_of(row, rules):
    """The first block whose prefix starts the device's name or one of its nets."""
    names = [row["name"].lower()] + [row[column].lower() for column in DEVICE_COLUMNS[2:]]
    for _, block, prefix in rules:
        if any(_under(name, prefix) for name in names):
            return block
    raise MeasurementError(f"device {row['name']} matches no block rule")


def _disables(record, count):
    """Times of the falls of en_src, which must be exactly count, each with DISABLE_WINDOW of record after it."""
    falls = [time for time in edges(record, "en_src", rising=False) if time + DISABLE_WINDOW <= record.end]
    if len(falls) != count:
        raise MeasurementError(
            f"{record.path}: {len(falls)} falls of en_src with {DISABLE_WINDOW * 1e9:g} ns of record after them, "
            f"expected {count}"
        )
    return falls


def stress(record, devices, pwells_path, blocks_path, disables=0):
    pwells = read_table(pwells_path, PWELL_COLUMNS)
    rules = read_blocks(blocks_path)
    devices = [(None, dict(zip(DEVICE_COLUMNS, row))) for row in devices]
    if not devices:
        raise MeasurementError("the device table is empty")
    nodes = _Nodes(record, "the device table")
    nodes.check(devices, DEVICE_COLUMNS[2:])
    nodes.table = pwells_path
    nodes.check(pwells, PWELL_COLUMNS[1:])

    # largest pair voltage, overall and in each block
    worst = {block: None for _, block, _ in rules}
    for _, row in devices:
        block = block_of(row, rules)
        for first, second in PAIRS:
            difference = np.abs(nodes.voltage(row[first]) - nodes.voltage(row[second]))
            index = int(np.argmax(difference))
            if worst[block] is None or difference[index] > worst[block][0]:
                worst[block] = (float(difference[index]), row, f"{first}-{second}", float(record.time[index]))
    found = [entry for entry in worst.values() if entry is not None]
    worst_pair = max(found, key=lambda entry: entry[0])

    # largest p-well forward bias
    worst_well = None
    for _, row in pwells:
        forward = nodes.voltage(row["pwell"]) - nodes.voltage(row["dnw"])
        index = int(np.argmax(forward))
        if worst_well is None or forward[index] > worst_well[0]:
            worst_well = (float(forward[index]), row, float(record.time[index]))

    result = Result()
    result.figures.append(("max_pair_v", worst_pair[0]))
    result.figures.append(("pwell_forward_v", worst_well[0]))
    for block, entry in worst.items():
        if entry is None:
            raise MeasurementError(f"{blocks_path}: block {block} has no 1.8 V device in the table")
        result.figures.append((f"max_pair_{block}_v", entry[0]))

    # current from the source and loss of vcopy just after each disable
    if disables:
        source = (record.vector("vin_src") - record.vector("vin")) / SOURCE_OHMS
        copy = record.vector(COPY)
        currents, drops = [], []
        for start in _disables(record, disables):
            window = (record.time >= start) & (record.time <= start + DISABLE_WINDOW)
            currents.append(float(np.abs(source[window]).max()))
            drops.append(float(copy[window][0] - copy[window].min()))
        result.figures.append(("disable_source_ua", max(currents) * 1e6))
        result.figures.append(("disable_vcopy_drop_mv", max(drops) * 1e3))

    value, row, pair, time = worst_pair
    result.notes.append(f"worst device: {row['name']} ({row['model']}) pair {pair} at {time:.6g} s")
    value, row, time = worst_well
    result.notes.append(
        f"worst p-well: {row['name']} ({row['pwell']} over {row['dnw']}) at {time:.6g} s"
    )
    for block, (value, row, pair, time) in worst.items():
        result.notes.append(f"worst in {block}: {row['name']} pair {pair} at {time:.6g} s")
    result.notes.append(f"checked {len(devices)} devices and {len(pwells)} p-wells over {len(record.time)} points")
    return result
