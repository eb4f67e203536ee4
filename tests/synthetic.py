"""Bench records with known answers, shaped like the testbenches' clock and hold."""

import numpy as np

from tubhold.raw import write_raw

VDD = 1.8
PERIOD = 200e-9
DELAY = 10e-9
EDGE = 0.2e-9
HIGH = 90e-9
STEP = 0.5e-9


def rising(period):
    """50% point of the rising clk_src edge that starts a period."""
    return DELAY + EDGE / 2 + period * PERIOD


def falling(period):
    return DELAY + EDGE + HIGH + EDGE / 2 + period * PERIOD


def _pulse_corners(periods):
    times = []
    values = []
    for period in range(periods):
        start = DELAY + period * PERIOD
        times += [start, start + EDGE, start + EDGE + HIGH, start + 2 * EDGE + HIGH]
        values += [0.0, VDD, VDD, 0.0]
    return np.array(times), np.array(values)


def bench(levels, pedestals=None, slopes=None, track_errors=None, enable_at=None, end=None):
    """Columns of a bench record, one period per entry of levels (V).

    In hold after falling edge k, vout starts at levels[k] + pedestals[k] and moves by slopes[k]
    (V/s). In track, vout - vin_src grows linearly and reaches track_errors[k] 80 ns after the
    rising edge. vin_src moves to the next level 55 ns into each hold.
    """
    count = len(levels)
    levels = np.asarray(levels, dtype=float)
    pedestals = np.zeros(count) if pedestals is None else np.asarray(pedestals, dtype=float)
    slopes = np.zeros(count) if slopes is None else np.asarray(slopes, dtype=float)
    track_errors = np.zeros(count) if track_errors is None else np.asarray(track_errors, dtype=float)
    end = DELAY + count * PERIOD if end is None else end

    corners, corner_values = _pulse_corners(count + 1)
    time = np.unique(np.round(np.concatenate([np.arange(0, end, STEP), corners[corners < end], [end]]), 15))
    clock = np.interp(time, corners, corner_values)

    vin = np.full_like(time, levels[0])
    vout = np.full_like(time, levels[0])
    for period in range(count):
        change = falling(period) + 55e-9
        following = levels[period + 1] if period + 1 < count else levels[period]
        vin[time >= change] = following

        track = (time >= rising(period)) & (time < falling(period))
        vout[track] = levels[period] + track_errors[period] * (time[track] - rising(period)) / 80e-9
        hold = (time >= falling(period)) & (time < rising(period + 1))
        vout[hold] = levels[period] + pedestals[period] + slopes[period] * (time[hold] - falling(period))

    columns = {"time": time, "clk_src": clock, "vin_src": vin, "vout": vout}
    if enable_at is not None:
        columns["en_src"] = np.interp(time, [enable_at, enable_at + EDGE], [0.0, VDD])
    return columns


def write(path, columns, binary=True, wrap=True):
    """Write columns as a raw file, naming nodes v(...) when wrap is set, as ngspice does."""
    names = [name if name == "time" or not wrap else f"v({name})" for name in columns]
    write_raw(path, names, list(columns.values()), binary=binary, title="synthetic tubhold bench")
    return path


# generator nodes
FINE_STEP = 0.05e-9
FALL_RATE = 4e9
GATE_SAG = 0.01
VIN_DRIFT = 0.02
COPY_KICK = 0.005
HOLD_STEP = 0.004


def generator_bench(levels, betas, copies, losses, lags, end=None):
    """Bench columns with xdut.xcore.g_main and xdut.xcore.vcopy, one period per entry of levels.

    g_main climbs 10 mV while tracking to vin + betas[k] VDD 2 ns before the falling edge, sags
    back 10 mV at the edge and falls at 4 V/ns from lags[k] after it. At the edge vcopy is
    vin + copies[k] and vout is vin. vcopy then rises 5 mV by 1.5 ns and loses losses[k] of
    itself by 3 ns, vout steps 4 mV, and vin_src drifts up 20 mV over 20 ns of hold, so a wrong
    sampling time shows in every figure.
    """
    coarse = bench(levels, end=end)
    end = coarse["time"][-1]
    time = np.unique(np.round(np.concatenate([np.arange(0, end, FINE_STEP), [end]]), 15))

    gate = [(0.0, 0.0)]
    copy = [(0.0, levels[0])]
    out = [(0.0, levels[0])]
    for period, level in enumerate(levels):
        start = rising(period)
        edge = falling(period)
        boosted = level + betas[period] * VDD
        sagged = boosted - GATE_SAG
        tracked = level + copies[period]
        kicked = tracked + COPY_KICK
        gate += [(start + 1e-9, 0.0), (start + 5e-9, sagged), (edge - 2e-9, boosted), (edge, sagged),
                 (edge + lags[period], sagged), (edge + lags[period] + sagged / FALL_RATE, 0.0)]
        copy += [(start + 1e-9, copy[-1][1]), (start + 10e-9, tracked), (edge, tracked),
                 (edge + 1.5e-9, kicked), (edge + 3e-9, kicked * (1 - losses[period]))]
        out += [(start + 1e-9, out[-1][1]), (start + 10e-9, level), (edge, level), (edge + 2e-9, level + HOLD_STEP)]

    columns = {"time": time}
    for name in ("clk_src", "vin_src"):
        columns[name] = np.interp(time, coarse["time"], coarse[name])
    for period in range(len(levels)):
        since = time - falling(period)
        columns["vin_src"] += VIN_DRIFT * np.clip(since / 20e-9, 0, 1) * (since < 55e-9)
    for name, corners in (("vout", out), ("xdut.xcore.g_main", gate), ("xdut.xcore.vcopy", copy)):
        corner_times, corner_values = zip(*corners)
        columns[name] = np.interp(time, corner_times, corner_values)
    return columns
