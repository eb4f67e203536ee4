"""Figures of the datasheet's own runs."""

import csv
import os
from pathlib import Path

import numpy as np

from tubhold import MeasurementError
from tubhold.figures import Result, chosen_edges
from tubhold.held import DROOP_END, HOLD_DELAY, edges, held_times, value_at

# hold node of each circuit in the compare bench, and its name in figures and tables
VARIANTS = (("vout", "ip"), ("vout_low", "hld_low"), ("vout_gate", "gate"))

KICKBACK_WINDOW = 40e-9
KICKBACK_TAIL = 40e-9

# The last decade of a noise spectrum may hold at most this share of its integral.
NOISE_TOP_SHARE = 0.05

PAIR_TOLERANCE = 0.05


class Table:
    def __init__(self, header, rows):
        self.header = list(header)
        self.rows = [list(row) for row in rows]


def write_csv(path, table):
    """Write a table through a temporary file, so a failure leaves any old file as it was."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    with open(temporary, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(table.header)
        for row in table.rows:
            writer.writerow([f"{value:.9g}" if isinstance(value, float) else value for value in row])
    os.replace(temporary, path)


def integral(record, name, start, stop):
    """Integral of a vector from start to stop, trapezoids on the record's own points."""
    if stop <= start:
        raise MeasurementError(f"empty interval {start:.6g} to {stop:.6g} s")
    if start < record.time[0] or stop > record.end:
        raise MeasurementError(
            f"{record.path}: {name} is wanted from {start:.6g} to {stop:.6g} s, "
            f"outside the record ({record.time[0]:.6g} to {record.end:.6g} s)"
        )
    values = record.vector(name)
    inside = (record.time > start) & (record.time < stop)
    times = np.concatenate([[start], record.time[inside], [stop]])
    points = np.concatenate([
        [np.interp(start, record.time, values)], values[inside], [np.interp(stop, record.time, values)]
    ])
    return float(np.sum((points[1:] + points[:-1]) / 2 * np.diff(times)))


# pedestal of the three circuits


def compare(record, skip):
    falling = edges(record, "clk_src", rising=False)
    times = held_times(record, falling, skip)
    if len(times) < 2:
        raise MeasurementError(
            f"{record.path}: {len(times)} held samples after skipping {skip} falling edges, need 2 or more"
        )
    vin = value_at(record, "vin_src", times)

    result = Result()
    columns = [vin]
    for node, name in VARIANTS:
        pedestals = (value_at(record, node, times) - vin) * 1e3
        columns.append(pedestals)
        result.figures.append((f"variation_{name}_mv", float(pedestals.max() - pedestals.min())))
        result.figures.append((f"constant_{name}_mv", float(pedestals.mean())))
    result.notes.append(f"held samples: {len(times)}, falling edges skipped: {skip}")
    header = ["vin_v"] + [f"pedestal_{name}_mv" for _, name in VARIANTS]
    return result, Table(header, [[float(value) for value in row] for row in zip(*columns)])


# charge drawn from vin at the start of track


def kickback(record, periods, window=KICKBACK_WINDOW, tail=KICKBACK_TAIL):
    """Charge out of the source vsrc from each listed rising clk_src edge to window after it.

    ngspice counts a source's current into its positive terminal, so the charge that vsrc
    delivers is minus the integral of i(vsrc). The charge in the tail that follows the window
    shows whether the window was long enough.
    """
    if window <= 0 or tail <= 0:
        raise MeasurementError("the window and its tail must be positive")
    rising = edges(record, "clk_src", rising=True)
    starts = chosen_edges(record, rising, periods, "rising")
    falling = edges(record, "clk_src", rising=False)
    for start in starts:
        later = falling[falling > start]
        if later.size and later[0] < start + window + tail:
            raise MeasurementError(
                f"{record.path}: the window and tail after {start:.6g} s reach the falling edge at {later[0]:.6g} s"
            )

    charges = np.array([-integral(record, "i(vsrc)", start, start + window) for start in starts]) * 1e15
    tails = np.array([
        -integral(record, "i(vsrc)", start + window, start + window + tail) for start in starts
    ]) * 1e15
    levels = value_at(record, "vin_src", starts)
    worst = int(np.argmax(np.abs(charges)))

    result = Result()
    result.figures.append(("charge_max_fc", float(charges[worst])))
    result.figures.append(("tail_max_fc", float(tails[np.argmax(np.abs(tails))])))
    for index, value in zip(periods, charges):
        result.figures.append((f"charge_{index}_fc", float(value)))
    result.notes.append(
        f"window {window * 1e9:g} ns from each rising edge, tail {tail * 1e9:g} ns after it; "
        f"largest at vin {levels[worst]:.4f} V"
    )
    rows = [[float(level), float(charge), float(rest)] for level, charge, rest in zip(levels, charges, tails)]
    return result, Table(["vin_v", "charge_fc", "tail_fc"], rows)


# supply energy per clock period


def energy(record, vdd, first, count):
    """Energy from vsup in each of count periods between rising clk_src edges, from edge first."""
    if vdd <= 0:
        raise MeasurementError(f"supply {vdd} V must be positive")
    if count < 1:
        raise MeasurementError("at least one period is needed")
    rising = edges(record, "clk_src", rising=True)
    starts = chosen_edges(record, rising, range(first, first + count + 1), "rising")

    energies = np.array([
        -vdd * integral(record, "i(vsup)", start, stop) for start, stop in zip(starts[:-1], starts[1:])
    ]) * 1e12
    power = energies.sum() * 1e-12 / (starts[-1] - starts[0])

    result = Result()
    result.figures.append(("energy_pj", float(energies.mean())))
    result.figures.append(("energy_min_pj", float(energies.min())))
    result.figures.append(("energy_max_pj", float(energies.max())))
    result.figures.append(("power_uw", float(power * 1e6)))
    result.notes.append(f"{count} periods from rising edge {first}, {starts[0]:.6g} to {starts[-1]:.6g} s")
    rows = [[index, float(value)] for index, value in enumerate(energies, start=first)]
    return result, Table(["period", "energy_pj"], rows)


# droop against the held level


def droop_levels(record, skip, count):
    """Signed change of vout from 8 ns to 108 ns after falling edges, level by level.

    From edge skip on, each level takes two periods: the first holds with vin kept at the
    level, the second with vin stepped to the far end of the range.
    """
    if count < 1:
        raise MeasurementError("at least one level is needed")
    falling = edges(record, "clk_src", rising=False)
    kept = chosen_edges(record, falling, range(skip, skip + 2 * count, 2), "falling")
    stepped = chosen_edges(record, falling, range(skip + 1, skip + 2 * count, 2), "falling")

    columns = []
    for starts in (kept, stepped):
        early = value_at(record, "vout", starts + HOLD_DELAY)
        late = value_at(record, "vout", starts + DROOP_END)
        columns.append((early, (late - early) * 1e3, value_at(record, "vin_src", starts + DROOP_END)))

    result = Result()
    for (_, changes, _), name in zip(columns, ("kept", "stepped")):
        worst = int(np.argmax(np.abs(changes)))
        result.figures.append((f"droop_{name}_mv", float(changes[worst])))
    # Both holds of a level start from the same track, so their held samples must agree.
    levels = columns[0][0]
    apart = np.abs(columns[1][0] - levels).max()
    if apart > PAIR_TOLERANCE:
        raise MeasurementError(
            f"{record.path}: a stepped hold starts {apart * 1e3:.1f} mV from its kept one, so the periods are not paired"
        )
    result.notes.append(f"{count} levels from falling edge {skip}, held {levels.min():.4f} to {levels.max():.4f} V")
    header = ["held_v", "droop_kept_mv", "held_stepped_v", "vin_stepped_v", "droop_stepped_mv"]
    rows = [
        [float(a), float(b), float(c), float(d), float(e)]
        for a, b, c, d, e in zip(columns[0][0], columns[0][1], columns[1][0], columns[1][2], columns[1][1])
    ]
    return result, Table(header, rows)


# integrated output noise


def read_spectrum(path):
    """(frequency, density) of a two-column text file, as ngspice's wrdata writes one vector."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    rows = []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise MeasurementError(f"{path}: line {number} has {len(fields)} fields, expected 2")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}: line {number} is not two numbers: {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} points, need 2 or more")
    data = np.array(rows)
    frequency, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequencies must be positive and increasing")
    if np.any(density < 0):
        raise MeasurementError(f"{path}: negative noise density, a device with negative noise is in the run")
    return frequency, density


def noise(paths):
    """rms of each output noise density (V/sqrt(Hz)) over its band, in uV."""
    if not paths:
        raise MeasurementError("no noise spectrum given")
    result = Result()
    totals = []
    for path in paths:
        frequency, density = read_spectrum(path)
        power = density ** 2
        steps = (power[1:] + power[:-1]) / 2 * np.diff(frequency)
        total = steps.sum()
        if total <= 0:
            raise MeasurementError(f"{path}: no noise in the band")
        top = steps[frequency[1:] > frequency[-1] / 10].sum() / total
        if top > NOISE_TOP_SHARE:
            raise MeasurementError(
                f"{path}: {top:.1%} of the noise lies in the last decade, so the band ends too early"
            )
        totals.append(np.sqrt(total) * 1e6)
        result.notes.append(
            f"{Path(path).name}: {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, last decade {top:.2%}"
        )
    result.figures.append(("noise_uv", float(max(totals))))
    for index, value in enumerate(totals):
        result.figures.append((f"noise_{index}_uv", float(value)))
    return result
