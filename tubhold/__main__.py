"""Command line of the bench measurements: python3 -m tubhold COMMAND FILE [options]."""

import argparse
import math
import sys

from tubhold import MeasurementError, datasheet, figures
from tubhold.generator import generator, pair_budgets
from tubhold.probes import coupling, device_table
from tubhold.raw import read_raw
from tubhold.stress import stress
from tubhold.terms import EDITS, table, terms


DATASHEET = ("compare", "kickback", "energy", "droop-levels", "noise")


def _periods(text):
    try:
        values = [int(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of edge numbers") from None
    if any(value < 0 for value in values):
        raise argparse.ArgumentTypeError(f"{text!r} has a negative edge number")
    if len(set(values)) != len(values):
        raise argparse.ArgumentTypeError(f"{text!r} names an edge twice")
    return values


def _count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 0:
        raise argparse.ArgumentTypeError(f"{text!r} is negative")
    return value


def _positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive number")
    return value


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m tubhold", description="Figures of the tubhold benches, and a table of held samples.")
    commands = parser.add_subparsers(dest="figure", required=True)

    for name in ("pedestal", "mismatch", "function", "table"):
        command = commands.add_parser(name)
        command.add_argument("raw")
        command.add_argument("--skip", type=_count, default=0, help="falling edges to skip")

    command = commands.add_parser("generator")
    command.add_argument("raw")
    command.add_argument("--vdd", type=_positive, required=True, help="supply of the record, V")
    command.add_argument("--skip", type=_count, default=0, help="falling edges to skip")
    command.add_argument("--ron-current", type=_positive, help="test current drawn from vout in track, A: adds the pair's budgets")
    command.add_argument("--hold-cap", type=_positive, help="C_H and its load, F, for the Ron delay term")

    command = commands.add_parser("thd")
    command.add_argument("raw")
    command.add_argument("--skip", type=_count, default=0, help="falling edges to skip")
    command.add_argument("--samples", type=_count, default=64)
    command.add_argument("--bin", type=_count, default=31, help="bin of the fundamental")

    for name in ("settling", "droop"):
        command = commands.add_parser(name)
        command.add_argument("raw")
        command.add_argument("--periods", type=_periods, required=True, help="edge numbers, from 0")
        if name == "droop":
            command.add_argument("--hold-cap", type=_positive, help="C_H and its load, F: adds the hold-node leakage")
            command.add_argument("--netlist", help="the deck that the run simulated: adds the core's vin to vout capacitance")

    command = commands.add_parser("startup")
    command.add_argument("raw")
    command.add_argument("--tolerance-mv", type=float, default=20.0)
    command.add_argument("--min-after", type=_count, default=5)

    command = commands.add_parser("stress")
    command.add_argument("raw")
    command.add_argument("--netlist", required=True, help="the deck that the run simulated")
    command.add_argument("--instance", default="xdut", help="instance of the IP in that deck")
    command.add_argument("--pwells", required=True)
    command.add_argument("--blocks", required=True)
    command.add_argument("--disables", type=_count, default=0, help="falls of en_src to watch")

    command = commands.add_parser("compare", help="pedestals of the IP, the IP with hld low and a transmission gate")
    command.add_argument("raw")
    command.add_argument("--skip", type=_count, default=0, help="falling edges to skip")
    command.add_argument("--csv", help="also write the pedestals against vin here")

    command = commands.add_parser("kickback", help="charge out of vsrc after rising clk edges")
    command.add_argument("raw")
    command.add_argument("--periods", type=_periods, required=True, help="rising edge numbers, from 0")
    command.add_argument("--window-ns", type=_positive, default=datasheet.KICKBACK_WINDOW * 1e9)
    command.add_argument("--csv")

    command = commands.add_parser("energy", help="energy from vsup per clock period")
    command.add_argument("raw")
    command.add_argument("--vdd", type=_positive, required=True, help="supply of the record, V")
    command.add_argument("--first", type=_count, required=True, help="rising edge that starts the first period")
    command.add_argument("--count", type=_count, required=True, help="periods")
    command.add_argument("--csv")

    command = commands.add_parser("droop-levels", help="droop at each held level, vin kept and stepped")
    command.add_argument("raw")
    command.add_argument("--skip", type=_count, default=0, help="falling edges to skip")
    command.add_argument("--levels", type=_count, required=True)
    command.add_argument("--csv")

    command = commands.add_parser("noise", help="rms of output noise densities")
    command.add_argument("spectra", nargs="+", help="text files of frequency and density")

    command = commands.add_parser("terms", help="rerun a pedestal run with one term of the core taken out at a time")
    command.add_argument("run", help="the --out folder of signoff sim CONFIG pedestal --corner C")
    command.add_argument("--out", required=True, help="folder for the reruns, emptied per edit")
    command.add_argument("--edits", default=",".join(EDITS), help="edits, with commas between them")
    command.add_argument("--jobs", type=_count, default=1, help="ngspice runs at once")
    return parser


def measure_datasheet(arguments):
    """(result, table or None) of a datasheet figure."""
    if arguments.figure == "noise":
        return datasheet.noise(arguments.spectra), None
    record = read_raw(arguments.raw)
    if arguments.figure == "compare":
        return datasheet.compare(record, arguments.skip)
    if arguments.figure == "kickback":
        return datasheet.kickback(record, arguments.periods, arguments.window_ns * 1e-9)
    if arguments.figure == "energy":
        return datasheet.energy(record, arguments.vdd, arguments.first, arguments.count)
    return datasheet.droop_levels(record, arguments.skip, arguments.levels)


def measure(arguments):
    record = read_raw(arguments.raw)
    if arguments.figure == "pedestal":
        return figures.pedestal(record, arguments.skip)
    if arguments.figure == "mismatch":
        return figures.mismatch(record, arguments.skip)
    if arguments.figure == "table":
        return figures.table(record, arguments.skip)
    if arguments.figure == "generator":
        result = generator(record, arguments.vdd, arguments.skip)
        if (arguments.ron_current is None) != (arguments.hold_cap is None):
            raise MeasurementError("--ron-current and --hold-cap go together")
        if arguments.ron_current is not None:
            pair = pair_budgets(record, arguments.skip, arguments.ron_current, arguments.hold_cap)
            values = dict(result.figures + pair.figures)
            result.figures += pair.figures
            result.figures.append(("delay_ps", values["sample_spread_ps"] + values["ron_term_ps"]))
            result.notes += pair.notes
        return result
    if arguments.figure == "function":
        return figures.function(record, arguments.skip)
    if arguments.figure == "thd":
        return figures.thd(record, arguments.skip, arguments.samples, arguments.bin)
    if arguments.figure == "settling":
        return figures.settling(record, arguments.periods)
    if arguments.figure == "droop":
        result = figures.droop(record, arguments.periods, arguments.hold_cap)
        if arguments.netlist:
            farads, count = coupling(arguments.netlist, "core", "vin", "vout")
            result.figures.append(("vin_vout_ff", farads * 1e15))
            result.notes.append(f"vin to vout in core: {count} capacitors in {arguments.netlist}")
        return result
    if arguments.figure == "startup":
        return figures.startup(record, arguments.tolerance_mv, arguments.min_after)
    devices = device_table(arguments.netlist, arguments.instance)
    return stress(record, devices, arguments.pwells, arguments.blocks, arguments.disables)


def main(argv=None):
    arguments = _parser().parse_args(argv)
    if arguments.figure == "terms":
        try:
            if arguments.jobs < 1:
                raise MeasurementError("--jobs must be 1 or more")
            names = [name for name in arguments.edits.split(",") if name]
            corner, results = terms(arguments.run, arguments.out, names, arguments.jobs)
        except MeasurementError as error:
            print(f"tubhold terms: error: {error}", file=sys.stderr)
            return 1
        print("\n".join(table(corner, results)))
        return 0
    try:
        listing = None
        if arguments.figure in DATASHEET:
            result, listing = measure_datasheet(arguments)
        else:
            result = measure(arguments)
        for name, value in result.figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} came out as {value}")
        if listing is not None and getattr(arguments, "csv", None):
            datasheet.write_csv(arguments.csv, listing)
    except MeasurementError as error:
        print(f"tubhold {arguments.figure}: error: {error}", file=sys.stderr)
        return 1

    # Print only once every figure is known, so a failure never leaves part of a set behind.
    lines = []
    for name, value in result.figures:
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    for note in result.notes:
        lines.append(note.replace("=", ":"))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
