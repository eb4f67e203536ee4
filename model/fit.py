"""Parameters of model/tubhold.sv from two block runs of the extracted core at one corner.

usage: python3 model/fit.py MAIN_RAW DUMMY_RAW --vdd VDD

MAIN_RAW is benches/model/main.sp: clock_phases drives the main side, the dummy generator is
held idle (hld at vss, hld_b and rel_dummy at vdd), nine DC levels after a settling period.
DUMMY_RAW is benches/model/dummy.sp: phases from kit buffers, three hld pulses in each hold.
Neither run is the pedestal that the model is compared with.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tubhold import MeasurementError  # noqa: E402
from tubhold.held import HOLD_DELAY, crossings, edges, value_at  # noqa: E402
from tubhold.raw import read_raw  # noqa: E402

# area junction of the switches' n+ diffusion in their p-wells, the kit's nfet_01v8 card (mjs, pbs)
JUNCTION_GRADING = 0.295
JUNCTION_POTENTIAL = 0.72468

# main run: known charge put on vout in the first hold (iprobe, 1 uA for 10 ns)
PROBE_CHARGE = 10e-15
PROBE_BEFORE = 119e-9
PROBE_AFTER = 132e-9

# main run: windows after each falling clk edge
TRACK_LEAD = 2e-9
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

MAIN_VECTORS = ("clk_src", "vin_src", "vout", "rel_main", "xcore.g_main", "xcore.vcopy")
DUMMY_VECTORS = ("trk_src", "hld_src", "vin_src", "vout", "xcore.g_dummy", "xcore.vcopy")

# every parameter of the model that the fit sets, in the order printed
PARAMETERS = (
    "c_hold", "tau", "i_leak", "g_leak", "c_vin", "c_channel", "v_th", "f", "c_ov_main",
    "c_ov_dummy", "beta1", "beta2", "copy_offset", "copy_slope", "epsilon", "copy_loss",
    "c_well_main", "c_well_linear", "c_well_dummy", "v_release",
)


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


def read_main(record):
    """Per-level quantities of the main run, the settling period left out."""
    _check(record, MAIN_VECTORS)
    falling = edges(record, "clk_src", rising=False)
    rising = edges(record, "clk_src", rising=True)
    if len(falling) < 4:
        raise MeasurementError(f"{record.path}: {len(falling)} falling clk_src edges, need 4 or more")
    releases = crossings(record.time, record.vector("rel_main"),
                         RELEASE_LEVEL * record.vector("rel_main").max(), rising=True)

    levels = falling[1:]
    levels = levels[levels + LEAK_END <= record.end]
    release = []
    for edge in levels:
        after = releases[(releases > edge) & (releases < edge + HOLD_DELAY)]
        if not after.size:
            raise MeasurementError(f"{record.path}: rel_main does not rise within 8 ns of the edge at {edge:.6g} s")
        release.append(after[0])
    release = np.array(release)

    vin = value_at(record, "vin_src", levels)
    main = {
        "vin": vin,
        "gate": value_at(record, "xcore.g_main", levels - TRACK_LEAD),
        "released": value_at(record, "vout", release),
        "held": value_at(record, "vout", levels + HOLD_DELAY),
        "copy": value_at(record, "xcore.vcopy", levels + HOLD_DELAY),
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
    """Rows (pulse, vin, vout before, step, vcopy before, vcopy after, g_dummy) of the dummy run."""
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
                         value_at(record, "xcore.g_dummy", [after])[0]))
    if len(rows) < 4 * PULSES:
        raise MeasurementError(f"{record.path}: {len(rows) // PULSES} sampled levels, need 4 or more")
    return np.array(rows)


def fit(main, dummy, vdd):
    """(parameters, notes): every parameter of PARAMETERS, and the residual of each fit."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"vdd must be a positive number, not {vdd}")
    notes = []
    result = {}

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

    # copy after the sample, before the dummy generator takes its share
    (offset, slope), worst = least_squares([1.0, vin], main["copy"] - vin, "copy")
    result["copy_offset"], result["copy_slope"] = offset, slope
    notes.append(f"copy residual {worst * 1e3:.3g} mV")

    # dummy run: each pulse shares vcopy with the emptied bottom plate
    pulse, _, vout_before, step, copy_before, copy_after, gate = dummy.T
    (keep, loss), worst = least_squares([copy_before, -1.0], copy_after, "copy loss")
    result["epsilon"], result["copy_loss"] = 1 - keep, loss
    notes.append(f"copy loss residual {worst * 1e3:.3g} mV")

    (beta2,), worst = least_squares([vdd + copy_after], gate, "beta2")
    result["beta2"] = beta2
    notes.append(f"beta2 residual {worst * 1e3:.3g} mV")

    # Dummy step, equations 2 and 5 with the dummy's p-well junction:
    # c_hold step = c_channel/2 (g_dummy - vout - v_th) + c_ov_dummy g_dummy + c_well_dummy J
    # with g_dummy = beta2 (vdd + vcopy), linear in its four coefficients. The first pulse of
    # each hold is left out, so the fit sees only the lowered copies of the later pulses.
    later = pulse > 0
    junction = junction_charge(vout_before, copy_after)
    (constant, per_copy, per_vout, per_junction), worst = least_squares(
        [1.0, copy_after[later], vout_before[later], junction[later]], step[later], "dummy step")
    half = -per_vout * c_hold
    if half <= 0:
        raise MeasurementError(f"the dummy step grows with vout ({per_vout:.4g}), so no channel charge can be read")
    result["c_channel"] = 2 * half
    result["c_ov_dummy"] = per_copy * c_hold / beta2 - half
    result["v_th"] = (per_copy * vdd - constant) * c_hold / half
    result["c_well_dummy"] = per_junction * c_hold
    first = ~later
    predicted = constant + per_copy * copy_after + per_vout * vout_before + per_junction * junction
    notes.append(f"dummy step residual {worst * 1e3:.3g} mV on the later pulses, "
                 f"{np.abs(predicted - step)[first].max() * 1e3:.3g} mV on the first, which the fit left out")

    # main switch at the sampling instant, equations 1 and 4 with the split fraction f:
    # c_hold (vout - vin) = -f c_channel (g_main - vin - v_th) - c_ov_main (vin + v_th)
    overdrive = beta1 * (vdd + vin) - vin - result["v_th"]
    (f, c_ov_main), worst = least_squares(
        [-result["c_channel"] * overdrive / c_hold, -(vin + result["v_th"]) / c_hold],
        main["released"] - vin, "main step")
    result["f"], result["c_ov_main"] = f, c_ov_main
    notes.append(f"main step residual {worst * 1e3:.3g} mV")

    # main p-well from vin to vss: its junction along the kit's grading, a linear part
    # (wiring and what the well drags with it) and the constant feedthrough of rel_main
    junction = junction_charge(main["released"], vin)
    (release, well, linear), worst = least_squares(
        [1.0, -junction / c_hold, -vin / c_hold], main["held"] - main["released"], "main p-well step")
    result["v_release"], result["c_well_main"], result["c_well_linear"] = release, well, linear
    notes.append(f"main p-well step residual {worst * 1e3:.3g} mV")

    missing = set(PARAMETERS) - set(result)
    if missing:
        raise MeasurementError(f"the fit left {', '.join(sorted(missing))} unset")
    for name, value in result.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} came out as {value}")
    return {name: float(result[name]) for name in PARAMETERS}, notes


def fit_records(main_raw, dummy_raw, vdd):
    return fit(read_main(read_raw(main_raw)), read_dummy(read_raw(dummy_raw)), vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 model/fit.py", description=__doc__.splitlines()[0])
    parser.add_argument("main_raw")
    parser.add_argument("dummy_raw")
    parser.add_argument("--vdd", type=float, required=True)
    arguments = parser.parse_args(argv)
    try:
        parameters, notes = fit_records(arguments.main_raw, arguments.dummy_raw, arguments.vdd)
    except MeasurementError as error:
        print(f"fit.py: error: {error}", file=sys.stderr)
        return 1
    print("\n".join([f"{name} = {value:.6g}" for name, value in parameters.items()] + notes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
