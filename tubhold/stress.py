"""Terminal-pair voltages of the 1.8 V devices and p-well forward bias."""

import csv
from pathlib import Path

import numpy as np

from tubhold import MeasurementError
from tubhold.figures import Result

DEVICE_COLUMNS = ["name", "model", "d", "g", "s", "b"]
PWELL_COLUMNS = ["name", "pwell", "dnw"]
PAIRS = [("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b")]
GROUND = {"0", "gnd"}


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
                    self.missing.append(f"{node} ({row['name']}, line {number})")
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


def stress(record, devices_path, pwells_path):
    devices = read_table(devices_path, DEVICE_COLUMNS)
    pwells = read_table(pwells_path, PWELL_COLUMNS)
    nodes = _Nodes(record, devices_path)
    nodes.check(devices, DEVICE_COLUMNS[2:])
    nodes.table = pwells_path
    nodes.check(pwells, PWELL_COLUMNS[1:])

    # largest pair voltage
    worst_pair = None
    for _, row in devices:
        for first, second in PAIRS:
            difference = np.abs(nodes.voltage(row[first]) - nodes.voltage(row[second]))
            index = int(np.argmax(difference))
            if worst_pair is None or difference[index] > worst_pair[0]:
                worst_pair = (float(difference[index]), row, f"{first}-{second}", float(record.time[index]))

    # largest p-well forward bias
    worst_well = None
    for _, row in pwells:
        forward = nodes.voltage(row["pwell"]) - nodes.voltage(row["dnw"])
        index = int(np.argmax(forward))
        if worst_well is None or forward[index] > worst_well[0]:
            worst_well = (float(forward[index]), row, float(record.time[index]))

    value, row, pair, time = worst_pair
    result = Result()
    result.figures.append(("max_pair_v", value))
    result.figures.append(("pwell_forward_v", worst_well[0]))
    result.notes.append(f"worst device: {row['name']} ({row['model']}) pair {pair} at {time:.6g} s")
    value, row, time = worst_well
    result.notes.append(
        f"worst p-well: {row['name']} ({row['pwell']} over {row['dnw']}) at {time:.6g} s"
    )
    result.notes.append(f"checked {len(devices)} devices and {len(pwells)} p-wells over {len(record.time)} points")
    return result
