"""Generates the datasheet plots in doc/ from the outputs of runs already built: python3 -m tubhold.plots."""

import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

from tubhold import MeasurementError, datasheet, figures
from tubhold.held import held_samples
from tubhold.raw import read_raw

SAMPLE_RATE = 5e6
CORNERS = ("tt", "slow_cold", "fast_hot")

# about 600 x 400 px
SIZE = (6.0, 4.0)
DPI = 100
MAX_BYTES = 60_000

# what writes each input, for the message when it is missing
MAKERS = {
    "compare": "make compare",
    "pedestal": "make plots (signoff sim signoff/tubhold.toml pedestal --corner CORNER)",
    "thd": "make plots (signoff sim signoff/tubhold.toml thd --corner tt)",
    "droop_levels": "make droop-levels",
    "model_spectrum": "make model-spectrum",
    "model_sweeps": "the model's THD sweep targets",
}


def inputs(build):
    build = Path(build)
    return {
        "compare": [("compare", build / "compare/compare.csv")],
        "pedestal": [
            ("pedestal", build / f"plots/pedestal_{corner}/spec/pedestal/{corner}/pedestal.raw") for corner in CORNERS
        ],
        "spectrum": [
            ("thd", build / "plots/thd_tt/spec/thd/tt/thd.raw"),
            ("model_spectrum", build / "model/spectrum.csv"),
        ],
        "thd_sweeps": [
            ("model_sweeps", build / "model/thd_amplitude.csv"),
            ("model_sweeps", build / "model/thd_frequency.csv"),
        ],
        "droop_levels": [("droop_levels", build / "datasheet/droop_levels_tt/spec/droop_levels/tt/droop_levels.raw")],
    }


# data, without matplotlib


def read_columns(path, names):
    """Named columns of a CSV file as float arrays, every row filled and finite."""
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            rows = list(csv.reader(stream))
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None
    if not rows:
        raise MeasurementError(f"{path}: file is empty")
    header = [name.strip() for name in rows[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} (header: {','.join(header)})")
    body = [row for row in rows[1:] if any(field.strip() for field in row)]
    if len(body) < 2:
        raise MeasurementError(f"{path}: {len(body)} rows of data, need 2 or more")

    columns = {name: [] for name in names}
    for number, row in enumerate(body, start=2):
        if len(row) != len(header):
            raise MeasurementError(f"{path}: row {number} has {len(row)} fields, the header {len(header)}")
        for name in names:
            field = row[header.index(name)].strip()
            try:
                value = float(field)
            except ValueError:
                raise MeasurementError(f"{path}: row {number}, {name} is {field!r}, not a number") from None
            if not np.isfinite(value):
                raise MeasurementError(f"{path}: row {number}, {name} is {field}")
            columns[name].append(value)
    return {name: np.array(values) for name, values in columns.items()}


def compare_curves(path):
    """(vin, [(label, pedestals in mV)]) of the compare table, each label with its variation."""
    names = ["vin_v"] + [f"pedestal_{name}_mv" for _, name in datasheet.VARIANTS]
    columns = read_columns(path, names)
    labels = {"ip": "tubhold", "hld_low": "tubhold, hld held low", "gate": "transmission gate"}
    curves = []
    for _, name in datasheet.VARIANTS:
        values = columns[f"pedestal_{name}_mv"]
        curves.append((f"{labels[name]} (variation {values.max() - values.min():.2f} mV)", values))
    return columns["vin_v"], curves


def pedestal_curve(path):
    """(vin, pedestal in mV) of a pedestal bench record, first period skipped as its post does."""
    _, held, vin = held_samples(read_raw(path), skip=1)
    if len(held) < 2:
        raise MeasurementError(f"{path}: {len(held)} held samples, need 2 or more")
    return vin, (held - vin) * 1e3


def held_spectrum(path, skip=2, samples=64, fundamental=31):
    """(frequency, level in dBc, THD in dB) of the thd bench's held samples, as its post reads them."""
    _, held, _ = held_samples(read_raw(path), skip)
    if len(held) < samples:
        raise MeasurementError(f"{path}: {len(held)} held samples after skipping {skip}, need {samples}")
    values = held[:samples]
    thd_db, _, _, _ = figures.spectrum(values, fundamental)
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    levels = 10 * np.log10(np.maximum(power / power[fundamental], 1e-30))
    frequency = np.arange(len(power)) * SAMPLE_RATE / samples
    return frequency[1:], levels[1:], thd_db


def model_spectrum(path):
    columns = read_columns(path, ["bin", "frequency_hz", "level_dbc"])
    return columns["frequency_hz"], columns["level_dbc"]


def thd_sweep(path, along):
    columns = read_columns(path, ["amplitude_vpp", "frequency_hz", "thd_db"])
    order = np.argsort(columns[along])
    return columns[along][order], columns["thd_db"][order]


def droop_curves(path):
    """(held, droop with vin kept, [(label, held, droop)] with vin stepped up and down), mV."""
    _, table = datasheet.droop_levels(read_raw(path), skip=1, count=9)
    rows = np.array(table.rows)
    up = rows[:, 3] > rows[:, 2]
    stepped = [
        (label, rows[chosen, 2], rows[chosen, 4])
        for label, chosen in (("vin stepped up to 1.7 V", up), ("vin stepped down to 0.1 V", ~up))
        if chosen.any()
    ]
    return rows[:, 0], rows[:, 1], stepped


def load(name, paths):
    """Data of one plot from its input paths."""
    if name == "compare":
        return compare_curves(paths[0])
    if name == "pedestal":
        return [(corner, pedestal_curve(path)) for corner, path in zip(CORNERS, paths)]
    if name == "spectrum":
        return held_spectrum(paths[0]), model_spectrum(paths[1])
    if name == "thd_sweeps":
        return thd_sweep(paths[0], "amplitude_vpp"), thd_sweep(paths[1], "frequency_hz")
    if name == "droop_levels":
        return droop_curves(paths[0])
    raise MeasurementError(f"no plot named {name}")


# drawing


def draw(name, data, pyplot):
    if name in ("spectrum", "thd_sweeps"):
        figure, (left, right) = pyplot.subplots(1, 2, figsize=SIZE, dpi=DPI)
    else:
        figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)

    if name == "compare":
        vin, curves = data
        for label, values in curves:
            axes.plot(vin, values, marker="o", markersize=3, label=label)
        axes.set_xlabel("vin (V)")
        axes.set_ylabel("pedestal (mV)")
        axes.set_title("Pedestal, tt, one run")
        axes.legend(fontsize=8)
    elif name == "pedestal":
        for corner, (vin, values) in data:
            axes.plot(vin, values, marker="o", markersize=3,
                      label=f"{corner} (variation {values.max() - values.min():.3f} mV)")
        axes.set_xlabel("vin (V)")
        axes.set_ylabel("pedestal (mV)")
        axes.set_title("Pedestal against input, extracted core")
        # room under the lowest curve, so the legend covers none
        low, high = axes.get_ylim()
        axes.set_ylim(low - 0.45 * (high - low), high)
        axes.legend(fontsize=8, loc="lower right")
    elif name == "spectrum":
        (frequency, levels, thd_db), (model_frequency, model_levels) = data
        left.stem(frequency / 1e6, levels, bottom=-160, basefmt=" ", markerfmt=".")
        left.set_title(f"Extracted, 64 samples\nTHD {thd_db:.1f} dB", fontsize=9)
        right.plot(model_frequency / 1e6, model_levels, linewidth=0.8)
        right.set_title("Model, 1024 samples", fontsize=9)
        for axes in (left, right):
            axes.set_xlabel("frequency (MHz)")
            axes.set_xlim(0, SAMPLE_RATE / 2e6)
            axes.set_ylim(-160, 10)
        left.set_ylabel("level (dBc)")
    elif name == "thd_sweeps":
        (amplitude, amplitude_thd), (frequency, frequency_thd) = data
        left.plot(amplitude, amplitude_thd, marker="o", markersize=3)
        left.set_xlabel("amplitude (Vpp)")
        left.set_ylabel("THD (dB)")
        right.plot(frequency / 1e6, frequency_thd, marker="o", markersize=3)
        right.set_xlabel("input frequency (MHz)")
        figure.suptitle("THD of the model", fontsize=10)
    elif name == "droop_levels":
        held, kept, stepped = data
        axes.plot(held, kept, marker="o", markersize=3, label="vin kept at the level")
        for label, levels, values in stepped:
            axes.plot(levels, values, marker="o", markersize=3, label=label)
        axes.set_xlabel("held level (V)")
        axes.set_ylabel("change 8 to 108 ns after the edge (mV)")
        axes.set_title("Droop against held level, tt, extracted core")
        axes.legend(fontsize=8)

    for axes in figure.axes:
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tubhold.plots", description=__doc__)
    parser.add_argument("--only", help="plots to draw, with commas between them (default: all)")
    parser.add_argument("--build", default="build", help="folder of the built runs")
    parser.add_argument("--doc", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    table = inputs(arguments.build)
    names = list(table) if arguments.only is None else [name for name in arguments.only.split(",") if name]
    unknown = [name for name in names if name not in table]
    if unknown or not names:
        print(f"tubhold plots: error: unknown plot {', '.join(unknown) or '(none)'}; plots: {', '.join(table)}", file=sys.stderr)
        return 1

    # every input first, so that a missing one stops the run before any file changes
    missing = [(path, maker) for name in names for maker, path in table[name] if not path.is_file()]
    if missing:
        for path, maker in missing:
            print(f"tubhold plots: error: {path} is missing (written by {MAKERS[maker]})", file=sys.stderr)
        return 1
    try:
        data = {name: load(name, [path for _, path in table[name]]) for name in names}
    except MeasurementError as error:
        print(f"tubhold plots: error: {error}", file=sys.stderr)
        return 1

    try:
        import matplotlib
    except ImportError:
        print("tubhold plots: error: matplotlib is not installed (pip install '.[plot]')", file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # no date in the PNG, so an unchanged run draws an unchanged file
    folder = Path(arguments.doc)
    for name in names:
        figure = draw(name, data[name], pyplot)
        path = folder / f"{name}.png"
        temporary = path.with_name(path.name + ".part")
        figure.savefig(temporary, format="png", metadata={"Software": None, "Description": "generated by tubhold/plots.py"})
        pyplot.close(figure)
        size = temporary.stat().st_size
        if size > MAX_BYTES:
            temporary.unlink()
            print(f"tubhold plots: error: {path} would be {size} bytes, over {MAX_BYTES}", file=sys.stderr)
            return 1
        os.replace(temporary, path)
        print(f"wrote {path} ({size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
