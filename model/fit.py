"""Parameters of model/tubhold.sv from three block runs at one corner.

usage: python3 model/fit.py MAIN_RAW DUMMY_RAW THRESHOLD_RAW --vdd VDD --netlist NETLIST

MAIN_RAW is benches/model/main.sp: clock_phases drives the main side and rel_dummy, the dummy
generator is held idle (hld at vss, hld_b at vdd), nine DC levels after a settling period and a
last period at 0.9 V with rel_dummy held at vdd. NETLIST is the one that the runs simulated,
for the extracted mid-to-vout capacitance. DUMMY_RAW is benches/model/dummy.sp: phases
from kit buffers, three hld pulses in each hold. THRESHOLD_RAW is benches/model/threshold.sp,
the switches' device alone. None of them is the pedestal that the model is compared with.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tubhold import MeasurementError  # noqa: E402
from tubhold.held import HOLD_DELAY, crossings, edges, value_at  # noqa: E402
from tubhold.probes import coupling  # noqa: E402
from tubhold.raw import read_raw  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SWITCHES = ROOT / "cells" / "switch_pair.sp"

# The n+ diffusions on vout meet their p-wells mostly along the gate edge. The kit's nfet_01v8
# bins at L = 0.15 um (W of 7 um and up) grade that junction with mjswgs 0.8 and pbswgs 0.956 V;
# the area part (mjs 0.44) and a linear part added nothing but a negative capacitance.
JUNCTION_GRADING = 0.8
JUNCTION_POTENTIAL = 0.95578

# gate oxide of every nfet_01v8 bin at every corner (epsrox 3.9, toxe 4.148 nm)
OXIDE = 3.9 * 8.8541878128e-12 / 4.148e-9

# threshold run: drain at 50 mV, the gate ramped
THRESHOLD_DRAIN = 0.05

# main run: known charge put on vout in the first hold (iprobe, 1 uA for 10 ns)
PROBE_CHARGE = 10e-15
PROBE_BEFORE = 119e-9
PROBE_AFTER = 132e-9

# main run: windows after each falling clk edge; the last period is the rel_dummy reference
TRACK_LEAD = 2e-9
OPEN_WINDOW = 10e-9
SLOPE_SPAN = 20e-12
# g_main's level where its fall starts: its highest in this span before the crossing, which
# holds smp_b's kick on the gate and none of the slow drift before it
START_SPAN = 0.5e-9
LEAK_START = 10e-9
LEAK_END = 45e-9
STEP_BEFORE = 49e-9
STEP_AFTER = 54e-9
RELEASE_LEVEL = 0.1

# main run: track settling, the error between these shares of the level step
SETTLE_HIGH = 0.3
SETTLE_LOW = 0.01

# dummy run: times around each hld_src rise
PULSE_BEFORE = 0.3e-9
PULSE_AFTER = 15e-9
PULSES = 3

MAIN_VECTORS = ("clk_src", "vin_src", "vout", "rel_main", "xcore.g_main", "xcore.vcopy", "xcore.mid")
THRESHOLD_VECTORS = ("gate", "i(vd)")
DUMMY_VECTORS = ("trk_src", "hld_src", "vin_src", "vout", "xcore.g_dummy", "xcore.vcopy", "xcore.mid")

# every parameter of the model that the fit sets, in the order printed
PARAMETERS = (
    "c_hold", "tau", "i_leak", "g_leak", "c_vin", "c_channel", "c_dummy", "v_th", "f", "c_ov_main",
    "c_ov_dummy", "q_hold_edges", "beta1", "beta2", "copy_offset", "copy_slope", "epsilon", "copy_loss",
    "c_well_main", "c_well_dummy", "v_release", "v_rel_dummy", "t_fall", "slew", "slew_gain",
    "c_mid_vout", "mid_offset", "mid_slope", "mid_release", "mid_well", "mid_share",
    "drift_offset", "drift_slope", "drift_step", "drift_centre", "drift_width", "f_drift",
)

# a capacitor line of the flat netlist: name, two nodes, value with an optional SPICE scale


def drawn_channels(path=SWITCHES):
    """(inner, dummy) W L Cox of the switches as drawn in cells/switch_pair.sp.

    The outer device must be drawn too, because the mid terms of the model stand for it.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    result = {}
    for name in ("xouter", "xinner", "xdummy"):
        line = re.search(rf"^{name}\s.*$", text, re.MULTILINE | re.IGNORECASE)
        width = line and re.search(r"\bw=([0-9.]+)", line.group(0))
        length = line and re.search(r"\bl=([0-9.]+)", line.group(0))
        if not (width and length):
            raise MeasurementError(f"{path}: no {name} with w= and l= in um")
        result[name] = float(width.group(1)) * 1e-6 * float(length.group(1)) * 1e-6 * OXIDE
    return result["xinner"], result["xdummy"]


def mid_to_vout(path):
    """Capacitance from mid to vout in the core of a flat netlist, the sum of its C lines."""
    total, found = coupling(path, "core", "mid", "vout")
    if not found:
        raise MeasurementError(f"{path}: no capacitor from mid to vout in the core")
    if not total > 0:
        raise MeasurementError(f"{path}: mid to vout adds up to {total:.3g} F, not a positive capacitance")
    return total


def read_threshold(record):
    """Threshold of the device by linear extrapolation at its largest transconductance."""
    _check(record, THRESHOLD_VECTORS)
    gate = record.vector("gate")
    current = -record.vector("i(vd)")
    if gate.size < 20 or np.ptp(gate) < 0.5:
        raise MeasurementError(f"{record.path}: the gate sweeps {np.ptp(gate):.3g} V in {gate.size} points")
    if current.max() <= 0:
        raise MeasurementError(f"{record.path}: the device never conducts")
    slope = np.gradient(current, gate)
    peak = int(np.argmax(slope))
    if peak in (0, gate.size - 1):
        raise MeasurementError(f"{record.path}: the transconductance peaks at the end of the sweep")
    return float(gate[peak] - current[peak] / slope[peak] - THRESHOLD_DRAIN / 2)


def junction_charge(vout, swing):
    """Charge per farad of zero-bias junction when a p-well under vout moves from vout - swing to 0.

    The reverse bias goes from vout - swing to vout, along the kit's area grading.
    """
    def integral(bias):
        bias = np.asarray(bias, dtype=float)
        if np.any(bias <= -JUNCTION_POTENTIAL):
            raise MeasurementError(f"junction forward biased past its potential ({bias.min():.3f} V)")
        exponent = 1 - JUNCTION_GRADING
        return JUNCTION_POTENTIAL / exponent * ((1 + bias / JUNCTION_POTENTIAL) ** exponent - 1)

    vout = np.asarray(vout, dtype=float)
    return integral(vout) - integral(vout - np.asarray(swing, dtype=float))


def least_squares(columns, target, what):
    """Coefficients of target on the columns, and the largest residual."""
    matrix = np.column_stack([np.broadcast_to(np.asarray(column, dtype=float), np.shape(target))
                              for column in columns])
    target = np.asarray(target, dtype=float)
    if matrix.shape[0] < matrix.shape[1] + 1:
        raise MeasurementError(f"{what}: {matrix.shape[0]} points for {matrix.shape[1]} coefficients")
    if not (np.all(np.isfinite(matrix)) and np.all(np.isfinite(target))):
        raise MeasurementError(f"{what}: the points hold non-finite values")
    # columns scaled to unit length, so that farads and volts can share one matrix
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0) or np.linalg.matrix_rank(matrix / scale) < matrix.shape[1]:
        raise MeasurementError(f"{what}: the points cannot separate the coefficients")
    coefficients = np.linalg.lstsq(matrix / scale, target, rcond=None)[0] / scale
    return coefficients, float(np.abs(matrix @ coefficients - target).max())


def _check(record, names):
    for name in names:
        record.vector(name)


def read_main(record, v_th):
    """Per-level quantities of the main run, the settling period and the reference left out."""
    _check(record, MAIN_VECTORS)
    falling = edges(record, "clk_src", rising=False)
    rising = edges(record, "clk_src", rising=True)
    if len(falling) < 4:
        raise MeasurementError(f"{record.path}: {len(falling)} falling clk_src edges, need 4 or more")
    releases = crossings(record.time, record.vector("rel_main"),
                         RELEASE_LEVEL * record.vector("rel_main").max(), rising=True)

    levels = falling[1:]
    levels = levels[levels + LEAK_END <= record.end]
    if len(levels) < 3:
        raise MeasurementError(f"{record.path}: {len(levels)} periods after the settling one, need 3 or more")
    levels, reference = levels[:-1], levels[-1]
    release = []
    for edge in levels:
        after = releases[(releases > edge) & (releases < edge + HOLD_DELAY)]
        if not after.size:
            raise MeasurementError(f"{record.path}: rel_main does not rise within 8 ns of the edge at {edge:.6g} s")
        release.append(after[0])
    release = np.array(release)
    reference_release = releases[(releases > reference) & (releases < reference + HOLD_DELAY)]
    if not reference_release.size:
        raise MeasurementError(f"{record.path}: rel_main does not rise in the reference period")

    # rel_dummy's fall: the same level with and without it
    vin = value_at(record, "vin_src", levels)
    reference_vin = value_at(record, "vin_src", [reference])[0]
    same = np.flatnonzero(np.abs(vin - reference_vin) < 1e-6)
    if not same.size:
        raise MeasurementError(f"{record.path}: no level at the reference's {reference_vin:.4g} V")
    reference_held = value_at(record, "vout", reference_release[:1])[0]
    rel_dummy_step = value_at(record, "vout", release[same[:1]])[0] - reference_held

    # g_main's fall through vin + V_TH, timed from the clk_src edge
    gate = record.vector("xcore.g_main")
    opened, slopes, crossed, started = [], [], [], []
    for edge, level in zip(levels, vin + v_th):
        found = crossings(record.time, gate, level, rising=False)
        found = found[(found > edge) & (found < edge + OPEN_WINDOW)]
        if not found.size:
            raise MeasurementError(f"{record.path}: g_main does not fall through {level:.4f} V within 10 ns "
                                   f"of the edge at {edge:.6g} s")
        around = value_at(record, "xcore.g_main", [found[0] - SLOPE_SPAN, found[0] + SLOPE_SPAN])
        opened.append(found[0] - edge)
        started.append(start_level(record, found[0]))
        crossed.append(found[0])
        slopes.append((around[0] - around[1]) / (2 * SLOPE_SPAN))
    main = {
        "vin": vin,
        "gate": value_at(record, "xcore.g_main", levels - TRACK_LEAD),
        "gate_start": np.array(started),
        "released": value_at(record, "vout", release),
        "held": value_at(record, "vout", levels + HOLD_DELAY),
        "copy": value_at(record, "xcore.vcopy", levels + HOLD_DELAY),
        "rel_dummy_step": float(rel_dummy_step),
        "open_time": np.array(opened),
        "open_slope": np.array(slopes),
        "mid_open": value_at(record, "xcore.mid", crossed),
        "mid_released": value_at(record, "xcore.mid", release),
        "mid_held": value_at(record, "xcore.mid", levels + HOLD_DELAY),
    }
    early = value_at(record, "vout", levels + LEAK_START)
    late = value_at(record, "vout", levels + LEAK_END)
    main["leak_level"] = (early + late) / 2
    main["leak_slope"] = (late - early) / (LEAK_END - LEAK_START)

    # vin moves 50 ns into every hold but the last
    steps = falling[falling + STEP_AFTER <= record.end]
    main["step_vin"] = value_at(record, "vin_src", steps + STEP_AFTER) - value_at(record, "vin_src", steps + STEP_BEFORE)
    main["step_vout"] = value_at(record, "vout", steps + STEP_AFTER) - value_at(record, "vout", steps + STEP_BEFORE)
    moved = np.abs(main["step_vin"]) > 0.05
    if moved.sum() < 2:
        raise MeasurementError(f"{record.path}: vin moves in {moved.sum()} holds, need 2 or more")
    main["step_vin"] = main["step_vin"][moved]
    main["step_vout"] = main["step_vout"][moved]

    probe = value_at(record, "vout", [PROBE_BEFORE, PROBE_AFTER])
    main["probe_step"] = float(probe[1] - probe[0])

    main["settling"] = _settling(record, rising)
    return main


def start_level(record, crossing):
    """g_main's highest level at the record's own points in the START_SPAN before its crossing."""
    inside = (record.time >= crossing - START_SPAN) & (record.time <= crossing)
    if inside.sum() < 3:
        raise MeasurementError(f"{record.path}: {inside.sum()} points in the {START_SPAN * 1e9:g} ns before "
                               f"g_main's crossing at {crossing:.6g} s, too few to find where its fall starts")
    return float(record.vector("xcore.g_main")[inside].max())


def drift(vin, offset, slope, step, centre, width):
    """g_main's move from its track level to where its fall starts, at each vin."""
    return offset + slope * vin - step / (1.0 + np.exp(-(vin - centre) / width))


def fit_drift(vin, moved):
    """(offset, slope, step, centre, width) of drift() on the points, and the largest residual.

    The centre and width are searched on a grid that narrows around the best point, and the
    rest is linear at each of them.
    """
    low, high = float(np.min(vin)), float(np.max(vin))
    centres, widths = (low, high), (0.02, 0.5)
    best = None
    for _ in range(14):
        for centre in np.linspace(*centres, 21):
            for width in np.linspace(*widths, 21):
                columns = [1.0, vin, -1.0 / (1.0 + np.exp(-(vin - centre) / width))]
                try:
                    coefficients, worst = least_squares(columns, moved, "g_main drift")
                except MeasurementError:
                    continue
                if best is None or worst < best[0]:
                    best = (worst, centre, width, coefficients)
        if best is None:
            raise MeasurementError("g_main drift: no centre and width separate the points")
        centre_step = (centres[1] - centres[0]) / 20
        width_step = (widths[1] - widths[0]) / 20
        centres = (best[1] - 2 * centre_step, best[1] + 2 * centre_step)
        widths = (max(best[2] - 2 * width_step, 1e-3), best[2] + 2 * width_step)
    worst, centre, width, (offset, slope, step) = best
    return (float(offset), float(slope), float(step), float(centre), float(width)), worst


def _settling(record, rising):
    """1/tau of each track start after a level change, from the log of the error."""
    time = record.time
    vout = record.vector("vout")
    vin = record.vector("vin_src")
    rates = []
    for edge in rising[1:]:
        window = (time > edge) & (time < edge + 20e-9)
        error = np.abs(vout[window] - vin[window])
        if not error.size or error.max() < 0.05:
            continue
        start = error.max()
        inside = (error < SETTLE_HIGH * start) & (error > SETTLE_LOW * start)
        first = np.argmax(error < SETTLE_HIGH * start)
        inside[:first] = False
        if inside.sum() < 3:
            continue
        (slope, _), _ = least_squares([time[window][inside], 1.0], np.log(error[inside]), "track settling")
        rates.append(-slope)
    if not rates:
        raise MeasurementError(f"{record.path}: no track start with a level change to settle")
    return np.array(rates)


def read_dummy(record):
    """Rows (pulse, vin, vout before, step, vcopy before, vcopy after, g_dummy, mid before) of the dummy run."""
    _check(record, DUMMY_VECTORS)
    samples = edges(record, "trk_src", rising=False)
    pulses = edges(record, "hld_src", rising=True)
    rows = []
    for start, stop in zip(samples[1:], list(samples[2:]) + [record.end]):
        inside = pulses[(pulses > start) & (pulses < stop)]
        inside = inside[inside + PULSE_AFTER <= record.end]
        if len(inside) != PULSES:
            raise MeasurementError(
                f"{record.path}: {len(inside)} hld_src pulses after the sample at {start:.6g} s, expected {PULSES}"
            )
        vin = value_at(record, "vin_src", [start])[0]
        for index, pulse in enumerate(inside):
            before, after = pulse - PULSE_BEFORE, pulse + PULSE_AFTER
            vout = value_at(record, "vout", [before, after])
            copy = value_at(record, "xcore.vcopy", [before, after])
            rows.append((index, vin, vout[0], vout[1] - vout[0], copy[0], copy[1],
                         value_at(record, "xcore.g_dummy", [after])[0], value_at(record, "xcore.mid", [before])[0]))
    if len(rows) < 4 * PULSES:
        raise MeasurementError(f"{record.path}: {len(rows) // PULSES} sampled levels, need 4 or more")
    return np.array(rows)


def fit(main, dummy, v_th, vdd, channels, c_mid_vout):
    """(parameters, notes): every parameter of PARAMETERS, and the residual of each fit.

    channels is (inner, dummy) W L Cox, as drawn_channels gives it, and c_mid_vout the extracted
    capacitance from mid to vout, as mid_to_vout gives it.
    """
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"vdd must be a positive number, not {vdd}")
    if not (math.isfinite(v_th) and 0 < v_th < vdd):
        raise MeasurementError(f"the threshold must lie between 0 and vdd, not {v_th}")
    c_channel, c_dummy = channels
    if not (c_channel > 0 and c_dummy > 0):
        raise MeasurementError(f"channel capacitances must be positive, not {c_channel} and {c_dummy}")
    if not (math.isfinite(c_mid_vout) and c_mid_vout > 0):
        raise MeasurementError(f"the mid to vout capacitance must be positive, not {c_mid_vout}")
    notes = []
    result = {"c_channel": c_channel, "c_dummy": c_dummy, "v_th": v_th, "c_mid_vout": c_mid_vout}

    # hold capacitance: a known charge on vout in hold
    if main["probe_step"] <= 0:
        raise MeasurementError(f"the probe charge moved vout by {main['probe_step']:.4g} V, not upward")
    c_hold = PROBE_CHARGE / main["probe_step"]
    result["c_hold"] = c_hold

    # track: vout - vin decays as exp(-t / tau)
    result["tau"] = float(1e9 / np.mean(main["settling"]))

    # leakage out of vout, linear in its level
    (i_leak, g_leak), worst = least_squares([1.0, main["leak_level"]], -c_hold * main["leak_slope"], "leakage")
    result["i_leak"], result["g_leak"] = i_leak, g_leak
    notes.append(f"leakage residual {worst:.3g} A")

    # vin to vout through the open switch: vout moves by c_vin / c_hold of a vin step
    (ratio,), worst = least_squares([main["step_vin"]], main["step_vout"], "hold coupling")
    result["c_vin"] = ratio * c_hold
    notes.append(f"hold coupling residual {worst * 1e3:.3g} mV")

    # main gate while tracking: g_main = beta1 (vdd + vin)
    vin = main["vin"]
    (beta1,), worst = least_squares([vdd + vin], main["gate"], "beta1")
    result["beta1"] = beta1
    notes.append(f"beta1 residual {worst * 1e3:.3g} mV")

    # g_main where its fall starts: smp_b's edge and gp's rise lift the floating gate, and at the
    # top of the range the gate drive, still on, lets the top plate and g_main down with g_bi
    names = ("drift_offset", "drift_slope", "drift_step", "drift_centre", "drift_width")
    values, worst = fit_drift(vin, main["gate_start"] - beta1 * (vdd + vin))
    result.update(zip(names, values))
    moved = drift(vin, *values)
    notes.append(f"g_main drift residual {worst * 1e3:.3g} mV")

    # copy after the sample, before the dummy generator takes its share
    (offset, slope), worst = least_squares([1.0, vin], main["copy"] - vin, "copy")
    result["copy_offset"], result["copy_slope"] = offset, slope
    notes.append(f"copy residual {worst * 1e3:.3g} mV")

    # Dummy run: each pulse shares vcopy with the emptied bottom plate and, through the
    # middle-node switch, with mid. The first pulse of a hold meets mid where the pair's charge
    # and the main p-well left it, the later ones near vcopy.
    pulse, _, vout_before, step, copy_before, copy_after, gate, mid_before = dummy.T
    (keep, loss, mid_share), worst = least_squares([copy_before, -1.0, mid_before - copy_before], copy_after,
                                                   "copy loss")
    result["epsilon"], result["copy_loss"], result["mid_share"] = 1 - keep, loss, mid_share
    notes.append(f"copy loss residual {worst * 1e3:.3g} mV")

    # The IP fires the dummy once a hold, so its boost is the first pulse's. The later pulses
    # of the dummy run boost up to 20 mV less.
    first = pulse == 0
    (beta2,), worst = least_squares([vdd + copy_after[first]], gate[first], "beta2")
    result["beta2"] = beta2
    notes.append(f"beta2 residual {worst * 1e3:.3g} mV on the first pulses")

    # Dummy step, equations 2 and 5 with the dummy's p-well junction and the hld edges:
    # c_hold step = c_dummy (g_dummy - vout - v_th) + c_ov_dummy g_dummy + c_well_dummy J + q_hold_edges
    #   + c_mid_vout (vcopy - mid)
    # with g_dummy = beta2 (vdd + vcopy), the last term being mid's restore. The channel, the
    # threshold and c_mid_vout are known, so the rest is linear in three coefficients. They come
    # from the first pulse of each hold, the one that the IP fires, and the later pulses check them.
    junction = junction_charge(vout_before, copy_after)
    rest = (c_hold * step - c_dummy * (gate - vout_before - v_th)
            - c_mid_vout * (copy_after - mid_before))
    (c_ov_dummy, c_well_dummy, q_edges), worst = least_squares(
        [gate[first], junction[first], 1.0], rest[first], "dummy step")
    result["c_ov_dummy"], result["c_well_dummy"], result["q_hold_edges"] = c_ov_dummy, c_well_dummy, q_edges
    predicted = c_ov_dummy * gate + c_well_dummy * junction + q_edges
    notes.append(f"dummy step residual {worst / c_hold * 1e3:.3g} mV on the first pulses, "
                 f"{np.abs(predicted - rest)[~first].max() / c_hold * 1e3:.3g} mV on the later ones, which the fit left out")

    # Untied mid. hld is low in the main run, so the middle-node switch never closes and what
    # mid does after the pair opens reaches vout through c_mid_vout. The IP's tie to vcopy
    # undoes it before the held sample, so we take it out of both vout steps here and let the
    # model's restore put the net charge back.
    share = c_mid_vout / c_hold
    released = main["released"] - share * (main["mid_released"] - main["mid_open"])
    held = main["held"] - share * (main["mid_held"] - main["mid_open"])
    notes.append(f"untied mid moved vout by {share * np.abs(main['mid_held'] - main['mid_open']).max() * 1e3:.3g} mV "
                 f"at most in the main run")

    # mid's own steps: the pair's charge at the opening, then its junction to the main p-well
    (mid_offset, mid_slope), worst = least_squares([1.0, vin], main["mid_released"] - main["mid_open"], "mid opening")
    result["mid_offset"], result["mid_slope"] = mid_offset, mid_slope
    notes.append(f"mid opening residual {worst * 1e3:.3g} mV")
    junction = junction_charge(main["mid_released"], vin)
    (mid_release, mid_well), worst = least_squares([1.0, -junction], main["mid_held"] - main["mid_released"],
                                                   "mid p-well step")
    result["mid_release"], result["mid_well"] = mid_release, mid_well
    notes.append(f"mid p-well step residual {worst * 1e3:.3g} mV")

    # main switch at the sampling instant, equations 1 and 4 with the split fraction f, less
    # the step that rel_dummy's fall leaves, and with the drift's own share f_drift:
    # c_hold (vout - vin - v_rel_dummy) = -f c_channel (g_main - vin - v_th)
    #     - f_drift c_channel drift - c_ov_main (vin + v_th)
    result["v_rel_dummy"] = main["rel_dummy_step"]
    overdrive = beta1 * (vdd + vin) - vin - v_th
    (f, f_drift, c_ov_main), worst = least_squares(
        [-c_channel * overdrive / c_hold, -c_channel * moved / c_hold, -(vin + v_th) / c_hold],
        released - vin - main["rel_dummy_step"], "main step")
    result["f"], result["f_drift"], result["c_ov_main"] = f, f_drift, c_ov_main
    notes.append(f"main step residual {worst * 1e3:.3g} mV")

    # main p-well from vin to vss: its junction to vout and the constant feedthrough of rel_main
    junction = junction_charge(released, vin)
    (release, well), worst = least_squares([1.0, -junction / c_hold], held - released,
                                           "main p-well step")
    result["v_release"], result["c_well_main"] = release, well
    notes.append(f"main p-well step residual {worst * 1e3:.3g} mV")

    # g_main's fall: a ramp from its level after the drift, t_fall after the clk edge, at the
    # slope that it has where it crosses vin + v_th; that slope grows with the crossing level
    level = vin + v_th
    (slew, gain), worst = least_squares([1.0, level], main["open_slope"] * 1e-9, "g_main slope")
    rate = slew + gain * level
    if np.any(rate <= 0):
        raise MeasurementError("g_main's fitted slope is not a fall at every level")
    ramp = (beta1 * (vdd + vin) + moved - level) / rate * 1e-9
    result["t_fall"] = float(np.mean(main["open_time"] - ramp) * 1e9)
    result["slew"], result["slew_gain"] = slew, gain
    model_open = result["t_fall"] * 1e-9 + ramp
    notes.append(f"g_main slope residual {worst:.3g} V/ns, opening instant residual "
                 f"{np.abs(model_open - main['open_time']).max() * 1e12:.3g} ps")
    notes.append(f"sampling spread {np.ptp(main['open_time']) * 1e12:.3g} ps in the main run, "
                 f"{np.ptp(model_open) * 1e12:.3g} ps in the model")

    missing = set(PARAMETERS) - set(result)
    if missing:
        raise MeasurementError(f"the fit left {', '.join(sorted(missing))} unset")
    for name, value in result.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} came out as {value}")
    return {name: float(result[name]) for name in PARAMETERS}, notes


def fit_records(main_raw, dummy_raw, threshold_raw, vdd, netlist):
    v_th = read_threshold(read_raw(threshold_raw))
    return fit(read_main(read_raw(main_raw), v_th), read_dummy(read_raw(dummy_raw)), v_th, vdd, drawn_channels(),
               mid_to_vout(netlist))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 model/fit.py", description=__doc__.splitlines()[0])
    parser.add_argument("main_raw")
    parser.add_argument("dummy_raw")
    parser.add_argument("threshold_raw")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--netlist", required=True)
    arguments = parser.parse_args(argv)
    try:
        parameters, notes = fit_records(arguments.main_raw, arguments.dummy_raw, arguments.threshold_raw,
                                       arguments.vdd, arguments.netlist)
    except MeasurementError as error:
        print(f"fit.py: error: {error}", file=sys.stderr)
        return 1
    print("\n".join([f"{name} = {value:.6g}" for name, value in parameters.items()] + notes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
