"""Logic bench of the model and its clock_phases in Icarus, with the routed macro's SDF at the
slow and fast corners: python3 -m tubhold.logic [--sdf-dir build/sdf] [--out DIR]."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
MODEL = ROOT / "model" / "tubhold.sv"
CORNERS = ("slow", "fast")
CHAINS = {"trk": [f"xdlytrk{n}" for n in range(1, 24)] + ["xfbtrk"],
          "hld": [f"xdlyhld{n}" for n in range(1, 26)] + ["xfbhld"]}
# SDF header fields whose min::max triples Icarus refuses without effect on any delay
HEADER_FIELDS = ("VOLTAGE", "PROCESS", "TEMPERATURE")


class LogicError(Exception):
    pass


def _typical(triple, where):
    values = triple.split(":")
    if len(values) != 3 or not values[1]:
        raise LogicError(f"{where}: delay {triple!r} has no typical value")
    try:
        return float(values[1])
    except ValueError:
        raise LogicError(f"{where}: delay {triple!r} is not a number") from None


def chain_delays(sdf_text):
    """Delay of each feedback chain from its phase's edge to the rising ("rise") and falling
    ("fall") edge at its end. An inverter (output Y) turns the edge over, so its falling delay
    counts where its input rises; a gate with output X keeps the edge."""
    paths = {}
    for block in re.split(r"\(CELL\b", sdf_text)[1:]:
        instance = re.search(r"\(INSTANCE\s+([\w/]+)\)", block)
        iopath = re.search(r"\(IOPATH\s+A\s+([XY])\s+\(([^()]*)\)\s+\(([^()]*)\)\)", block)
        if instance and iopath:
            name = instance.group(1)
            paths[name] = (iopath.group(1) == "Y",
                           _typical(iopath.group(2), name), _typical(iopath.group(3), name))
    delays = {}
    for chain, cells in CHAINS.items():
        missing = [cell for cell in cells if cell not in paths]
        if missing:
            raise LogicError(f"the SDF has no A to X or A to Y delay for {', '.join(missing)}")
        delays[chain] = {}
        for start in ("rise", "fall"):
            edge, total = start, 0.0
            for cell in cells:
                inverting, rise, fall = paths[cell]
                if inverting:
                    edge = "fall" if edge == "rise" else "rise"
                total += rise if edge == "rise" else fall
            delays[chain][edge] = total
    return delays


def check_sdf_messages(log_text, sdf_path):
    """Icarus's SDF errors are allowed only on the header's operating conditions."""
    lines = pathlib.Path(sdf_path).read_text().splitlines()
    for match in re.finditer(r"^SDF ERROR: (.*?):(\d+): (.*)$", log_text, re.M):
        number = int(match.group(2))
        line = lines[number - 1] if 0 < number <= len(lines) else ""
        if not line.strip().startswith(tuple(f"({field}" for field in HEADER_FIELDS)):
            raise LogicError(f"SDF annotation failed at line {number} ({line.strip()!r}): {match.group(3)}")


def figure(log_text, name):
    values = re.findall(rf"^{name} = (-?\d+)$", log_text, re.M)
    if len(values) != 1:
        raise LogicError(f"the run printed {name} {len(values)} times, not once")
    return int(values[0])


def _run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    pathlib.Path(log).write_text(result.stdout + result.stderr)
    if result.returncode:
        raise LogicError(f"{command[0]} failed ({result.returncode}), see {log}")
    return result.stdout + result.stderr


def compile_bench(top, out, rtl, specify=True):
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    sources = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v", rtl]
    sources += [BENCH / name for name in ("stimulus.sv", "phase_checks.sv", f"{top}.sv")]
    sources.append(MODEL)
    image = out / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    if specify:
        command += ["-gspecify", "-ginterconnect"]
    _run(command + [str(source) for source in sources], out / f"{top}.compile.log")
    return image


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sdf-dir", default=str(ROOT / "build" / "sdf"))
    parser.add_argument("--out", default=str(ROOT / "build" / "logic"))
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "clock_phases.sv"))
    parser.add_argument("--plain", action="store_true",
                        help="no -gspecify and no SDF: the kit models' zero delays (gap limits still from the SDF)")
    args = parser.parse_args(argv)

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        if not os.environ.get("PDK_ROOT"):
            raise LogicError("PDK_ROOT is not set")
        sdf = {corner: pathlib.Path(args.sdf_dir) / f"clock_phases_{corner}.sdf" for corner in CORNERS}
        for path in sdf.values():
            if not path.is_file():
                raise LogicError(f"missing {path} (make flow writes it)")
        if not MODEL.is_file():
            raise LogicError(f"missing {MODEL}")
        images = {top: compile_bench(top, out, args.rtl, specify=not args.plain)
                  for top in ("logic_tb", "reset_tb")}

        failures = unknowns = 0
        for corner in CORNERS:
            chains = chain_delays(sdf[corner].read_text())
            print(f"trk_chain_{corner}_ns = {chains['trk']['rise']:.4f}")
            print(f"hld_chain_{corner}_ns = {chains['hld']['rise']:.4f}")
            plusargs = [f"+trk_chain_ns={chains['trk']['rise']}", f"+hld_chain_ns={chains['hld']['rise']}"]
            if not args.plain:
                plusargs.append(f"+sdf={sdf[corner]}")
            for top, name in (("logic_tb", "failures"), ("reset_tb", "reset_unknowns")):
                log = out / f"{top}_{corner}.log"
                text = _run(["vvp", "-n", str(images[top])] + plusargs, log)
                if not args.plain:
                    check_sdf_messages(text, sdf[corner])
                value = figure(text, name)
                for line in text.splitlines():
                    if line.startswith(("FAIL", "unknown")):
                        print(f"{corner}: {line}")
                print(f"{name}_{corner} = {value}")
                if name == "failures":
                    failures += value
                else:
                    unknowns += value
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
