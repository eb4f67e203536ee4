"""Long records on the model at its tt fit: a 1024-sample spectrum and THD sweeps.

usage: python3 model/records.py spectrum|thd-amplitude|thd-frequency --out build/model
"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

from bench import icarus  # noqa: E402
from tubhold import MeasurementError, figures  # noqa: E402

RATE = 5e6
SAMPLES = 1024
WARMUP = 2
VDD = 1.8
FULL_SCALE = 1.6

# Bin 495 of 1024 is coprime with the record, so every sample falls on its own phase;
# 2.421875 MHz (bin 496) would repeat every 64 samples.
NEAR_NYQUIST = 495
AMPLITUDES = [0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6]
FREQUENCY_BINS = [21, 51, 103, 153, 205, 255, 307, 357, 409, 459, 495, 509]


def held(frequency, amplitude, folder):
    """Held samples of the model for one sine."""
    output = icarus("model/sine_tb.sv", "sine_tb", {}, folder, plusargs=[
        f"+vdd={VDD}", f"+frequency={frequency!r}", f"+amplitude={amplitude!r}",
        f"+samples={SAMPLES}", f"+warmup={WARMUP}"])
    values = [float(line.split()[3]) for line in output.splitlines() if line.startswith("held ")]
    if len(values) != SAMPLES:
        raise MeasurementError(f"the model gave {len(values)} held samples, expected {SAMPLES}")
    return np.array(values)


def spectrum(out):
    frequency = NEAR_NYQUIST * RATE / SAMPLES
    levels, thd_db = figures.spectrum_levels(held(frequency, FULL_SCALE, out / "icarus"), NEAR_NYQUIST)
    with open(out / "spectrum.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bin", "frequency_hz", "level_dbc"])
        for index, level in enumerate(levels):
            writer.writerow([index, index * RATE / SAMPLES, f"{level:.3f}"])
    return [f"thd_db = {thd_db:.2f} at {frequency:.10g} Hz, {FULL_SCALE} Vpp, {SAMPLES} samples"]


def sweep(out, name, points):
    rows = []
    for amplitude, index in points:
        frequency = index * RATE / SAMPLES
        thd_db, _, _, _ = figures.spectrum(held(frequency, amplitude, out / "icarus"), index)
        rows.append((amplitude, frequency, thd_db))
    with open(out / f"{name}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["amplitude_vpp", "frequency_hz", "thd_db"])
        for amplitude, frequency, thd_db in rows:
            writer.writerow([amplitude, frequency, f"{thd_db:.2f}"])
    return [f"{amplitude:.1f} Vpp {frequency:.10g} Hz thd_db {thd_db:.2f}" for amplitude, frequency, thd_db in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 model/records.py", description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=["spectrum", "thd-amplitude", "thd-frequency"])
    parser.add_argument("--out", default="build/model")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        if arguments.record == "spectrum":
            lines = spectrum(out)
        elif arguments.record == "thd-amplitude":
            lines = sweep(out, "thd_amplitude", [(amplitude, NEAR_NYQUIST) for amplitude in AMPLITUDES])
        else:
            lines = sweep(out, "thd_frequency", [(FULL_SCALE, index) for index in FREQUENCY_BINS])
    except MeasurementError as error:
        print(f"records.py: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
