"""Figures of the pedestal, mismatch, function, thd, settling, droop and startup benches."""

from dataclasses import dataclass, field

import numpy as np

from tubhold import MeasurementError
from tubhold.held import (
    DROOP_END,
    HOLD_DELAY,
    SETTLE_DELAY,
    crossings,
    edges,
    held_samples,
    held_times,
    midpoint,
    value_at,
)


@dataclass
class Result:
    figures: list = field(default_factory=list)
    notes: list = field(default_factory=list)


def pedestal(record, skip):
    _, held, vin = held_samples(record, skip)
    if len(held) < 2:
        raise MeasurementError(
            f"{record.path}: {len(held)} held samples after skipping {skip} falling edges, need 2 or more"
        )
    pedestals = (held - vin) * 1e3

    result = Result()
    result.figures.append(("variation_mv", float(pedestals.max() - pedestals.min())))
    result.figures.append(("constant_mv", float(pedestals.mean())))
    for index, value in enumerate(pedestals):
        result.figures.append((f"pedestal_{index}_mv", float(value)))
    low = int(np.argmin(pedestals))
    high = int(np.argmax(pedestals))
    result.notes.append(f"held samples: {len(held)}, falling edges skipped: {skip}")
    result.notes.append(
        f"lowest pedestal at sample {low} (vin {vin[low]:.4f} V), highest at sample {high} (vin {vin[high]:.4f} V)"
    )
    return result


def mismatch(record, skip):
    times, held, vin = held_samples(record, skip)
    if len(held) < 1:
        raise MeasurementError(f"{record.path}: no held sample after skipping {skip} falling edges")

    result = Result()
    result.figures.append(("pedestal_mv", float((held[0] - vin[0]) * 1e3)))
    result.notes.append(f"sample after falling edge {skip}, t {times[0]:.6g} s, vin {vin[0]:.4f} V")
    return result


def table(record, skip):
    """Text lines of every held sample, for reading by eye. They carry no figure."""
    times, held, vin = held_samples(record, skip)
    if len(held) < 1:
        raise MeasurementError(f"{record.path}: no held sample after skipping {skip} falling edges")
    errors = (held - vin) * 1e3

    # The signoff tool takes any 'name = number' line for a figure, so no line here may hold '='.
    result = Result()
    result.notes.append(f"{'index':>5} {'time_ns':>12} {'vin_v':>10} {'held_v':>10} {'error_mv':>10}")
    for index, (time, level, sample, error) in enumerate(zip(times, vin, held, errors)):
        result.notes.append(f"{index:>5} {time * 1e9:>12.4f} {level:>10.6f} {sample:>10.6f} {error:>10.4f}")
    return result


def function(record, skip):
    times, held, vin = held_samples(record, skip)
    if len(held) < 1:
        raise MeasurementError(f"{record.path}: no held samples after skipping {skip} falling edges")
    errors = np.abs(held - vin) * 1e3
    worst = int(np.argmax(errors))

    result = Result()
    result.figures.append(("error_mv", float(errors[worst])))
    result.notes.append(f"held samples: {len(held)}, falling edges skipped: {skip}")
    result.notes.append(f"worst at sample {worst}, t {times[worst]:.6g} s, vin {vin[worst]:.4f} V")
    return result


def harmonic_bins(samples, fundamental, count=9):
    """Bins of harmonics 2 to count of the fundamental bin, folded into 0 to samples/2."""
    bins = []
    for order in range(2, count + 1):
        folded = (order * fundamental) % samples
        if folded > samples // 2:
            folded = samples - folded
        # A harmonic on DC would need the one below it on the fundamental, so this check covers both.
        if folded == fundamental:
            raise MeasurementError(
                f"harmonic {order} of bin {fundamental} folds onto the fundamental in {samples} samples"
            )
        bins.append((order, folded))
    return bins


def spectrum(values, fundamental):
    """THD and SFDR in dB of coherently sampled values with the fundamental in the given bin."""
    values = np.asarray(values, dtype=float)
    samples = len(values)
    if samples < 8:
        raise MeasurementError(f"{samples} samples are too few for a spectrum")
    if not 1 <= fundamental < samples / 2:
        raise MeasurementError(f"fundamental bin {fundamental} is not between 1 and {samples // 2 - 1}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("samples contain non-finite values")

    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    harmonics = harmonic_bins(samples, fundamental)
    harmonic_power = sum(power[index] for index in {index for _, index in harmonics})
    if power[fundamental] <= 0:
        raise MeasurementError(f"no power in the fundamental bin {fundamental}")
    if harmonic_power <= 0:
        raise MeasurementError("no power in the harmonic bins, THD cannot be computed")
    spurs = power.copy()
    spurs[0] = 0
    spurs[fundamental] = 0
    spur = int(np.argmax(spurs))
    if spurs[spur] <= 0:
        raise MeasurementError("no power outside the fundamental, SFDR cannot be computed")

    thd_db = 10 * np.log10(harmonic_power / power[fundamental])
    sfdr_db = 10 * np.log10(power[fundamental] / spurs[spur])
    return float(thd_db), float(sfdr_db), harmonics, spur


def spectrum_levels(values, fundamental):
    """Level in dBc of every bin from 0 to samples/2 of coherently sampled values, DC removed."""
    thd_db, _, _, _ = spectrum(values, fundamental)
    values = np.asarray(values, dtype=float)
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    with np.errstate(divide="ignore"):
        levels = 10 * np.log10(power / power[fundamental])
    # an empty bin (DC after its removal, or an exact zero) reads as -400 dBc, not -inf
    return np.maximum(levels, -400.0), thd_db


def thd(record, skip, samples, fundamental):
    times, held, _ = held_samples(record, skip)
    if len(held) < samples:
        raise MeasurementError(
            f"{record.path}: {len(held)} held samples after skipping {skip} falling edges, need {samples}"
        )
    thd_db, sfdr_db, harmonics, spur = spectrum(held[:samples], fundamental)

    result = Result()
    result.figures.append(("thd_db", thd_db))
    result.figures.append(("sfdr_db", sfdr_db))
    listing = ", ".join(f"H{order} in bin {index}" for order, index in harmonics)
    result.notes.append(f"fundamental in bin {fundamental} of {samples}: {listing}")
    result.notes.append(f"largest spur in bin {spur}")
    result.notes.append(f"first sample at {times[0]:.6g} s, last at {times[samples - 1]:.6g} s")
    return result


def chosen_edges(record, edge_times, periods, kind):
    """The clk_src edges of the given periods, an error for one that the record lacks."""
    for index in periods:
        if index < 0 or index >= len(edge_times):
            raise MeasurementError(
                f"{record.path}: {kind} clk_src edge {index} asked for, the record has {len(edge_times)}"
            )
    return np.array([edge_times[index] for index in periods])


def settling(record, periods):
    rising = edges(record, "clk_src", rising=True)
    starts = chosen_edges(record, rising, periods, "rising")
    times = starts + SETTLE_DELAY
    errors = np.abs(value_at(record, "vout", times) - value_at(record, "vin_src", times)) * 1e3
    worst = int(np.argmax(errors))

    result = Result()
    result.figures.append(("error_mv", float(errors[worst])))
    for index, value in zip(periods, errors):
        result.figures.append((f"error_{index}_mv", float(value)))
    result.notes.append(f"worst after rising edge {periods[worst]} at {starts[worst]:.6g} s")
    return result


# leakage window of the droop bench, after vin's step and the middle node's restore
LEAK_START = 30e-9


def droop(record, periods, hold_cap=None):
    falling = edges(record, "clk_src", rising=False)
    starts = chosen_edges(record, falling, periods, "falling")
    early = value_at(record, "vout", starts + HOLD_DELAY)
    late = value_at(record, "vout", starts + DROOP_END)
    changes = np.abs(late - early) * 1e3
    worst = int(np.argmax(changes))

    result = Result()
    result.figures.append(("droop_mv", float(changes[worst])))
    for index, value in zip(periods, changes):
        result.figures.append((f"droop_{index}_mv", float(value)))
    result.notes.append(
        f"worst after falling edge {periods[worst]} at {starts[worst]:.6g} s, held {early[worst]:.4f} V"
    )

    # hold-node leakage, from vout's slope once vin's step has passed
    if hold_cap is not None:
        if not hold_cap > 0:
            raise MeasurementError(f"the hold capacitance must be positive, not {hold_cap} F")
        settled = value_at(record, "vout", starts + LEAK_START)
        currents = np.abs(late - settled) * hold_cap / (DROOP_END - LEAK_START)
        result.figures.append(("leakage_na", float(currents.max() * 1e9)))
    return result


def startup(record, tolerance_mv, min_after):
    if tolerance_mv <= 0:
        raise MeasurementError(f"tolerance {tolerance_mv} mV must be positive")
    if min_after < 1:
        raise MeasurementError(f"at least one sample must follow, not {min_after}")

    enable = crossings(record.time, record.vector("en_src"), midpoint(record, "en_src"), rising=True)
    if not len(enable):
        raise MeasurementError(f"{record.path}: en_src never rises")
    rising = edges(record, "clk_src", rising=True)
    rising = rising[rising > enable[0]]
    if not len(rising):
        raise MeasurementError(f"{record.path}: no rising clk_src edge after en_src rises at {enable[0]:.6g} s")
    falling = edges(record, "clk_src", rising=False)
    falling = falling[falling > rising[0]]
    times = held_times(record, falling)
    if not len(times):
        raise MeasurementError(f"{record.path}: no held sample after en_src rises")
    errors = np.abs(value_at(record, "vout", times) - value_at(record, "vin_src", times)) * 1e3

    # smallest k with every later sample inside the tolerance
    outside = np.flatnonzero(errors > tolerance_mv)
    first = int(outside[-1]) + 1 if outside.size else 0
    remaining = len(errors) - first
    if remaining < min_after:
        raise MeasurementError(
            f"{record.path}: only {remaining} held samples within {tolerance_mv:g} mV at the end of "
            f"the record ({len(errors)} after en_src rises), need {min_after}"
        )

    result = Result()
    result.figures.append(("cycles", first + 1))
    result.notes.append(
        f"en_src rises at {enable[0]:.6g} s, period 1 starts at {rising[0]:.6g} s, "
        f"{len(errors)} held samples follow"
    )
    if outside.size:
        result.notes.append(f"last sample outside {tolerance_mv:g} mV is {first}, at {errors[first - 1]:.3f} mV")
    result.notes.append(f"worst from period {first + 1} on: {errors[first:].max():.3f} mV")
    return result
