"""Boost ratio, copy error, copy loss and sampling instant of the two bootstrap generators, and the pair's budgets."""

import numpy as np

from tubhold import MeasurementError
from tubhold.figures import Result
from tubhold.held import HOLD_DELAY, MIN_SWING, crossings, edges, held_times, value_at

MAIN_GATE = "xdut.xcore.g_main"
COPY = "xdut.xcore.vcopy"

TRACK_LEAD = 2e-9
COPY_START = 1.5e-9
COPY_END = 8e-9
CROSSING_ABOVE_VIN = 0.5
CROSSING_WINDOW = 10e-9

# A copy below 10 mV is refused, because epsilon is a ratio to it and would mean nothing.
MIN_COPY = 0.01


def _delays(record, starts, skip):
    """Delay from each falling clock edge to the first fall of g_main through vin_src + 0.5 V."""
    time = record.time
    gate = record.vector(MAIN_GATE)
    levels = value_at(record, "vin_src", starts) + CROSSING_ABOVE_VIN

    delays = []
    for index, (start, level) in enumerate(zip(starts, levels)):
        first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
        last = int(np.searchsorted(time, start + CROSSING_WINDOW, side="right")) + 1
        found = crossings(time[first:last], gate[first:last], level, rising=False)
        found = found[(found >= start) & (found <= start + CROSSING_WINDOW)]
        if not found.size:
            cut = f", and the record ends at {record.end:.6g} s" if start + CROSSING_WINDOW > record.end else ""
            raise MeasurementError(
                f"{record.path}: {MAIN_GATE} does not fall through {level:.4f} V (vin_src + 0.5 V) within "
                f"10 ns of falling clk_src edge {skip + index} at {start:.6g} s{cut}"
            )
        delays.append(found[0] - start)
    return np.array(delays)


def _sampled_edges(record, skip):
    """Falling clk_src edges with a held sample in the record, after skipping the first."""
    falling = edges(record, "clk_src", rising=False)
    count = len(held_times(record, falling, skip))
    if not count:
        raise MeasurementError(
            f"{record.path}: no falling clk_src edge with 8 ns of record after it, after skipping {skip}"
        )
    return np.asarray(falling[skip:skip + count])


def generator(record, vdd, skip):
    if not vdd > 0:
        raise MeasurementError(f"vdd must be positive, not {vdd} V")
    starts = _sampled_edges(record, skip)
    count = len(starts)

    # boost ratio while tracking, as Vgs / VDD (the stricter reading, below g_main / (vdd + vin))
    lead = starts - TRACK_LEAD
    betas = (value_at(record, MAIN_GATE, lead) - value_at(record, "vin_src", lead)) / vdd

    # copy at the edge and its loss in hold
    copies = (value_at(record, COPY, starts) - value_at(record, "vout", starts)) * 1e3
    held = value_at(record, COPY, starts + COPY_START)
    small = np.flatnonzero(np.abs(held) < MIN_COPY)
    if small.size:
        index = int(small[0])
        raise MeasurementError(
            f"{record.path}: {COPY} is {held[index]:.4g} V 1.5 ns after falling clk_src edge "
            f"{skip + index}, too near 0 V for a copy loss"
        )
    losses = (held - value_at(record, COPY, starts + COPY_END)) / held

    delays = _delays(record, starts, skip)

    lowest = int(np.argmin(betas))
    copy_worst = int(np.argmax(np.abs(copies)))
    loss_worst = int(np.argmax(np.abs(losses)))
    early = int(np.argmin(delays))
    late = int(np.argmax(delays))

    result = Result()
    result.figures.append(("beta1", float(betas[lowest])))
    result.figures.append(("copy_error_mv", float(abs(copies[copy_worst]))))
    result.figures.append(("epsilon", float(abs(losses[loss_worst]))))
    result.figures.append(("sample_spread_ps", float((delays[late] - delays[early]) * 1e12)))
    result.figures.append(("sample_delay_ns", float(delays.mean() * 1e9)))
    result.notes.append(f"falling edges used: {count}, skipped: {skip}")
    result.notes.append(f"lowest beta1 at edge {skip + lowest}, t {starts[lowest]:.6g} s")
    result.notes.append(f"largest copy error at edge {skip + copy_worst}, {copies[copy_worst]:+.3f} mV")
    result.notes.append(f"largest copy loss at edge {skip + loss_worst}, vcopy {held[loss_worst]:.4f} V")
    result.notes.append(
        f"earliest g_main crossing at edge {skip + early}, latest at edge {skip + late}"
    )
    return result


# pair budgets of the pedestal bench: a test current drawn from vout in each track phase
RON_OFF_LEAD = 55e-9
RON_ON_LEAD = 32e-9
PIN = "vin"
MIDDLE = "xdut.xcore.mid"


def pair_budgets(record, skip, current, hold_cap):
    """Ron of the main pair at each level, its delay term, and the middle node against vcopy in hold.

    The bench draws current from vout between RON_OFF_LEAD and RON_ON_LEAD before each falling
    edge, so Ron is the change of vin - vout (at the IP's pin) over that step, divided by current.
    """
    if not current > 0:
        raise MeasurementError(f"the test current must be positive, not {current} A")
    if not hold_cap > 0:
        raise MeasurementError(f"the hold capacitance must be positive, not {hold_cap} F")
    starts = _sampled_edges(record, skip)

    def across(times):
        return value_at(record, PIN, times) - value_at(record, "vout", times)

    resistances = (across(starts - RON_ON_LEAD) - across(starts - RON_OFF_LEAD)) / current
    if np.any(resistances <= 0):
        index = int(np.flatnonzero(resistances <= 0)[0])
        raise MeasurementError(
            f"{record.path}: vin - vout does not grow with the test current before falling clk_src edge "
            f"{skip + index}, so no Ron can be read"
        )
    levels = value_at(record, "vin_src", starts - RON_ON_LEAD)
    low, high = int(np.argmin(levels)), int(np.argmax(levels))
    if levels[high] - levels[low] < MIN_SWING:
        raise MeasurementError(f"{record.path}: the levels span only {levels[high] - levels[low]:.3g} V")
    ron_term = (resistances.max() - resistances.min()) * hold_cap

    held = starts + HOLD_DELAY
    offsets = (value_at(record, MIDDLE, held) - value_at(record, COPY, held)) * 1e3
    worst = int(np.argmax(np.abs(offsets)))

    result = Result()
    result.figures.append(("ron_low_ohm", float(resistances[low])))
    result.figures.append(("ron_high_ohm", float(resistances[high])))
    result.figures.append(("ron_term_ps", float(ron_term * 1e12)))
    result.figures.append(("mid_offset_mv", float(abs(offsets[worst]))))
    result.notes.append(f"Ron at {levels[low]:.3f} V and {levels[high]:.3f} V, largest {resistances.max():.1f} ohm")
    result.notes.append(f"largest mid - vcopy at edge {skip + worst}, {offsets[worst]:+.3f} mV")
    return result
