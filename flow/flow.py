#!/usr/bin/env python3
"""Stock OpenROAD flow on clock_phases: routed GDS with port labels, an SDF at the slow and
the fast corner, and the flow's figures."""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
RTL = ROOT / "rtl" / "clock_phases.sv"
SCHEMATIC = ROOT / "cells" / "clock_phases.sp"
CORNERS = ("slow", "fast")
# physical-only cells that the flow may add
PHYSICAL = re.compile(r"sky130_fd_sc_hd__(tapvpwrvgnd_1|fill_\d+)$")


class FlowError(Exception):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def route_violations(log_text):
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    return int(counts[-1])


def antenna_violations(log_text):
    nets = re.findall(r"Found (\d+) net violations", log_text)
    pins = re.findall(r"Found (\d+) pin violations", log_text)
    if not nets or not pins:
        raise FlowError("the antenna report gives no net or pin count")
    return int(nets[-1]) + int(pins[-1])


def drc_count(text):
    words = text.split()
    if len(words) != 1 or not words[0].isdigit():
        raise FlowError(f"the KLayout DRC count is not a number: {text.strip()!r}")
    return int(words[0])


def slacks(text):
    """Worst setup and hold slack over the corners, from sta.tcl's output."""
    found = {}
    for corner, check, value in re.findall(r"^slack (\w+) (setup|hold) (\S+)$", text, re.M):
        try:
            found[corner, check] = float(value)
        except ValueError:
            raise FlowError(f"slack {corner} {check} is not a number: {value}") from None
    paths = {(corner, check): int(count)
             for corner, check, count in re.findall(r"^paths (\w+) (setup|hold) (\d+)$", text, re.M)}
    worst = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (corner, check) not in found:
                raise FlowError(f"no {check} slack at the {corner} corner")
            if paths.get((corner, check), 0) == 0:
                raise FlowError(f"no timed {check} path at the {corner} corner")
        worst[check] = min(found[corner, check] for corner in CORNERS)
    return worst


def instances(verilog_text):
    """Instance name to kit cell, for every kit cell instance of a Verilog netlist."""
    pattern = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(?:#\(.*?\)\s*)?\\?(\w+)\s*\(", re.M)
    return {name: cell for cell, name in pattern.findall(verilog_text)}


def netlist_changes(rtl_text, routed_text):
    """Instances added, dropped or changed between the RTL and the routed netlist."""
    written = instances(rtl_text)
    if not written:
        raise FlowError("no kit cell instance found in the RTL")
    routed = {name: cell for name, cell in instances(routed_text).items()
              if not PHYSICAL.match(cell)}
    changes = []
    for name in sorted(set(written) | set(routed)):
        if written.get(name) != routed.get(name):
            changes.append(f"{name}: {written.get(name, 'absent')} -> {routed.get(name, 'absent')}")
    return changes


def run(command, log, **kwargs):
    print("+", " ".join(str(word) for word in command), flush=True)
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, **kwargs).returncode
    if status:
        tail = pathlib.Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} failed ({status}), see {log}:\n" + "\n".join(tail))


def make_variable(make, name, cwd):
    output = subprocess.run(make + [f"print-{name}"], cwd=cwd, capture_output=True, text=True)
    match = re.search(rf"^{name}: (.*)$", output.stdout, re.M)
    if output.returncode or not match:
        raise FlowError(f"the flow does not give {name}")
    return match.group(1).strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build"),
                        help="folder for flow/, sdf/ and gds/ (default: the project's build/)")
    args = parser.parse_args(argv)

    try:
        for name in ("FLOW_HOME", "PDK_ROOT", "PYTHON_EXE"):
            if not os.environ.get(name):
                raise FlowError(f"{name} is not set")
        out = pathlib.Path(args.out).resolve()
        work = out / "flow"
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        make = ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
                f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2"]

        # place and route, then the flow's KLayout DRC
        run(make + ["finish"], work / "make_finish.log", cwd=work)
        run(make + ["drc"], work / "make_drc.log", cwd=work)
        results = work / "results/sky130hd/clock_phases/base"
        reports = work / "reports/sky130hd/clock_phases/base"
        logs = work / "logs/sky130hd/clock_phases/base"

        # sign-off timing and SDF on the routed design
        sta = work / "sta"
        sta.mkdir()
        environment = dict(os.environ, RESULTS=str(results), OUT=str(sta),
                           CLOCK_PHASES_SDC=str(ROOT / "flow" / "clock_phases.sdc"))
        for name in ("SLOW_LIB_FILES", "FAST_LIB_FILES"):
            environment[name] = make_variable(make, name, work)
        run(["openroad", "-exit", "-no_init", str(ROOT / "flow" / "sta.tcl")],
            sta / "sta.log", env=environment)
        worst = slacks(read(sta / "sta.log"))
        sdf = out / "sdf"
        sdf.mkdir(parents=True, exist_ok=True)
        for corner in CORNERS:
            shutil.copyfile(sta / f"clock_phases_{corner}.sdf", sdf / f"clock_phases_{corner}.sdf")

        # routed GDS with every port labelled
        gds = out / "gds" / "clock_phases.gds"
        run([os.environ["PYTHON_EXE"], str(ROOT / "flow" / "label.py"), str(results / "6_final.gds"),
             str(sta / "pins.txt"), str(SCHEMATIC), str(gds)], sta / "label.log")

        changes = netlist_changes(read(RTL), read(results / "6_final.v"))
        for change in changes:
            print(f"changed instance {change}")
        routing = route_violations(read(logs / "5_2_route.log"))
        # check_antennas prints its counts to the route log; its report file lists only nets that fail
        antennas = antenna_violations(read(logs / "5_2_route.log"))
        klayout = drc_count(read(reports / "6_drc_count.rpt"))
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {routing}")
    print(f"antenna_violations = {antennas}")
    print(f"klayout_drc = {klayout}")
    print(f"netlist_changes = {len(changes)}")
    print(f"violations = {routing + antennas + klayout}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"wrote {gds} and {sdf}/clock_phases_{{slow,fast}}.sdf")
    if changes:
        print("error: the flow changed the netlist", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
