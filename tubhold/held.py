"""Clock edges and held samples of a bench record."""

import numpy as np

from tubhold import MeasurementError

HOLD_DELAY = 8e-9
SETTLE_DELAY = 80e-9
DROOP_END = 108e-9

# The bench pulses swing 0 to vdd, so anything much smaller is a wrong or dead vector.
MIN_SWING = 0.1


def midpoint(record, name):
    """Half-way level between the smallest and largest value of a vector."""
    values = record.vector(name)
    low = float(values.min())
    high = float(values.max())
    if high - low < MIN_SWING:
        raise MeasurementError(
            f"{record.path}: {name} swings only {high - low:.3g} V, so it has no edges"
        )
    return (low + high) / 2


def crossings(time, values, level, rising):
    """Times at which values cross level, by linear interpolation between points."""
    before = values[:-1]
    after = values[1:]
    if rising:
        found = np.flatnonzero((before < level) & (after >= level))
    else:
        found = np.flatnonzero((before > level) & (after <= level))
    fraction = (level - before[found]) / (after[found] - before[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def edges(record, name, rising):
    return crossings(record.time, record.vector(name), midpoint(record, name), rising)


def value_at(record, name, times):
    """Values of a vector at the given times, by linear interpolation."""
    times = np.asarray(times, dtype=float)
    outside = times[(times < record.time[0]) | (times > record.end)]
    if outside.size:
        raise MeasurementError(
            f"{record.path}: {name} is wanted at {outside[0]:.6g} s, "
            f"outside the record ({record.time[0]:.6g} to {record.end:.6g} s)"
        )
    return np.interp(times, record.time, record.vector(name))


def held_times(record, falling, skip=0):
    """Sample times 8 ns after each falling edge, after skipping the first edges."""
    if skip < 0:
        raise MeasurementError(f"cannot skip {skip} edges")
    if skip > len(falling):
        raise MeasurementError(
            f"{record.path}: only {len(falling)} falling clk_src edges, cannot skip {skip}"
        )
    times = np.asarray(falling[skip:]) + HOLD_DELAY
    return times[times <= record.end]


def held_samples(record, skip=0):
    """(sample times, held vout, vin_src at the same times) for every usable falling edge."""
    falling = edges(record, "clk_src", rising=False)
    times = held_times(record, falling, skip)
    return times, value_at(record, "vout", times), value_at(record, "vin_src", times)
