import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import synthetic
from tubhold.__main__ import main
from tubhold.raw import write_raw

ROOT = Path(__file__).resolve().parent.parent
FIGURE_LINE = re.compile(r"^[a-z0-9_]+ = -?[0-9.]+(e[-+][0-9]+)?$")


def run(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "tubhold", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def figures_of(stdout):
    values = {}
    for line in stdout.splitlines():
        if "=" in line:
            assert FIGURE_LINE.match(line), line
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


@pytest.fixture
def pedestal_raw(tmp_path):
    columns = synthetic.bench([0.9, 0.1, 0.9, 1.7], pedestals=[0.01, 0.4e-3, -0.2e-3, 0.1e-3])
    return synthetic.write(tmp_path / "pedestal.raw", columns)


def test_pedestal_command(pedestal_raw):
    result = run("pedestal", pedestal_raw, "--skip", "1")
    assert result.returncode == 0, result.stderr
    values = figures_of(result.stdout)
    assert values["variation_mv"] == pytest.approx(0.6, abs=1e-6)
    assert values["constant_mv"] == pytest.approx(0.1, abs=1e-6)
    assert values["pedestal_1_mv"] == pytest.approx(-0.2, abs=1e-6)
    assert any("=" not in line for line in result.stdout.splitlines())


def test_every_command_prints_figures(tmp_path, capsys):
    columns = synthetic.bench(
        [0.9] * 8, pedestals=[0.1, 0.1, 0.03, 0.002, 0.001, 0.0, 0.0, 0.0],
        slopes=[0, 2e3, 0, 0, 0, 0, 0, 0], track_errors=[0, 0.3e-3, 0, 0, 0, 0, 0, 0],
        enable_at=synthetic.falling(0) + 20e-9,
    )
    path = synthetic.write(tmp_path / "bench.raw", columns, binary=False)
    expected = {
        ("function", "--skip", "2"): {"error_mv": 30.0},
        ("settling", "--periods", "1,3"): {"error_mv": 0.3, "error_1_mv": 0.3, "error_3_mv": 0.0},
        ("droop", "--periods", "0,1"): {"droop_mv": 0.2, "droop_0_mv": 0.0, "droop_1_mv": 0.2},
        ("startup", "--tolerance-mv", "20", "--min-after", "5"): {"cycles": 3},
    }
    for arguments, figures in expected.items():
        assert main([arguments[0], str(path), *arguments[1:]]) == 0
        values = figures_of(capsys.readouterr().out)
        assert values == pytest.approx(figures, abs=1e-6)


def test_mismatch_command(pedestal_raw):
    result = run("mismatch", pedestal_raw, "--skip", "2")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == pytest.approx({"pedestal_mv": -0.2}, abs=1e-6)


def test_generator_command(tmp_path):
    edges = {"betas": [0.5, 0.97, 0.955], "copies": [0.05, -3e-3, 1e-3], "losses": [0.2, 0.01, -0.02],
             "lags": [3e-9, 0.2e-9, 0.4e-9]}
    path = synthetic.write(tmp_path / "generator.raw", synthetic.generator_bench([0.9, 0.1, 1.7], **edges))
    result = run("generator", path, "--vdd", "1.8", "--skip", "1")
    assert result.returncode == 0, result.stderr
    delays = [lag + (beta * 1.8 - 0.51) / 4e9 for beta, lag in [(0.97, 0.2e-9), (0.955, 0.4e-9)]]
    assert figures_of(result.stdout) == pytest.approx({
        "beta1": 0.955, "copy_error_mv": 3.0, "epsilon": 0.02,
        "sample_spread_ps": (delays[1] - delays[0]) * 1e12, "sample_delay_ns": sum(delays) / 2 * 1e9,
    }, abs=1e-6)


def test_table_command_has_no_figure(pedestal_raw):
    result = run("table", pedestal_raw, "--skip", "1")
    assert result.returncode == 0, result.stderr
    assert "=" not in result.stdout
    lines = result.stdout.splitlines()
    assert lines[0].split() == ["index", "time_ns", "vin_v", "held_v", "error_mv"]
    assert [line.split()[4] for line in lines[1:]] == ["0.4000", "-0.2000", "0.1000"]


def test_thd_command(tmp_path):
    phase = 2 * np.pi * 31 * np.arange(64) / 64
    held = 0.9 + 0.8 * np.sin(phase) + 0.8e-3 * np.sin(3 * phase)
    path = synthetic.write(tmp_path / "thd.raw", synthetic.bench(np.concatenate([[0.9, 0.9], held])))
    result = run("thd", path, "--skip", "2", "--samples", "64", "--bin", "31")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["thd_db"] == pytest.approx(-60.0, abs=0.05)


def test_stress_command(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "stress.raw", ["time", "v(a)", "v(b)"], [time, np.full(11, 2.0), np.full(11, -0.1)])
    (tmp_path / "run.sp").write_text("* deck\nxdut a b tub\n.subckt tub p q\nx1 p q 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    (tmp_path / "pwells.csv").write_text("name,pwell,dnw\np1,b,a\n")
    (tmp_path / "blocks.csv").write_text("block,prefix\nswitch,xdut\n")
    result = run("stress", tmp_path / "stress.raw", "--netlist", tmp_path / "run.sp",
                 "--pwells", tmp_path / "pwells.csv", "--blocks", tmp_path / "blocks.csv")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == pytest.approx(
        {"max_pair_v": 2.1, "pwell_forward_v": -2.1, "max_pair_switch_v": 2.1}
    )
    assert "worst device: xdut.x1 (sky130_fd_pr__nfet_01v8) pair d-g at 0 s" in result.stdout


def _broken(tmp_path, pedestal_raw):
    truncated = tmp_path / "truncated.raw"
    truncated.write_bytes(pedestal_raw.read_bytes()[:-100])
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\n\x8f\x00\xff not a header\n")
    no_vout = tmp_path / "no_vout.raw"
    columns = synthetic.bench([0.9, 0.1, 0.9])
    del columns["vout"]
    synthetic.write(no_vout, columns)
    with_nan = tmp_path / "nan.raw"
    columns = synthetic.bench([0.9, 0.1, 0.9])
    columns["vout"][100] = np.nan
    synthetic.write(with_nan, columns)
    return {
        "missing": (tmp_path / "absent.raw", "no such file"),
        "empty": (empty, "file is empty"),
        "truncated": (truncated, "truncated"),
        "garbled": (garbled, "non-text bytes"),
        "no vout": (no_vout, "'vout' is not in the file"),
        "nan": (with_nan, "non-finite"),
    }


def test_bad_inputs_exit_non_zero(tmp_path, pedestal_raw):
    for label, (path, message) in _broken(tmp_path, pedestal_raw).items():
        result = run("pedestal", path)
        assert result.returncode == 1, label
        assert result.stdout == "", label
        assert message in result.stderr, (label, result.stderr)
        assert result.stderr.startswith("tubhold pedestal: error:"), label


@pytest.mark.parametrize("command", [["mismatch"], ["table"], ["generator", "--vdd", "1.8"]])
def test_bad_inputs_to_other_commands(tmp_path, capsys, pedestal_raw, command):
    broken = _broken(tmp_path, pedestal_raw)
    if command[0] == "generator":
        # The pedestal record has no generator nodes, so the first one read is named
        broken["no vout"] = (pedestal_raw, "'xdut.xcore.g_main' is not in the file")
        del broken["nan"]
    for label, (path, message) in broken.items():
        assert main([command[0], str(path), *command[1:]]) == 1, label
        output = capsys.readouterr()
        assert output.out == "", label
        assert message in output.err, (label, output.err)
        assert output.err.startswith(f"tubhold {command[0]}: error:"), label


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["settling", "--periods", "1,x"], "not a comma-separated list"),
        (["droop", "--periods", "1,1"], "names an edge twice"),
        (["droop", "--periods", "-1"], "negative edge number"),
        (["pedestal", "--skip", "-2"], "is negative"),
        (["settling"], "--periods"),
        (["stress"], "--netlist"),
        (["mismatch", "--skip", "x"], "not a whole number"),
        (["generator"], "--vdd"),
        (["generator", "--vdd", "0"], "not a positive number"),
        (["generator", "--vdd", "-1.8"], "not a positive number"),
        (["generator", "--vdd", "nan"], "not a positive number"),
        (["generator", "--vdd", "1.8V"], "not a number"),
    ],
)
def test_bad_options(pedestal_raw, arguments, message):
    result = run(arguments[0], pedestal_raw, *arguments[1:])
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr


@pytest.mark.parametrize(
    "command, message",
    [
        (["pedestal", "--skip", "3"], "need 2 or more"),
        (["mismatch", "--skip", "4"], "no held sample after skipping 4"),
        (["table", "--skip", "4"], "no held sample after skipping 4"),
    ],
)
def test_too_few_samples_prints_nothing(pedestal_raw, command, message):
    result = run(command[0], pedestal_raw, *command[1:])
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr
