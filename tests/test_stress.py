import numpy as np
import pytest

from tubhold import MeasurementError
from tubhold.raw import read_raw, write_raw
from tubhold.stress import stress

TIME = np.linspace(0, 1e-6, 1001)


def _spike(time, peak, height):
    return height * np.clip(1 - np.abs(time - peak) / 50e-9, 0, None)


NODES = {
    "vdd_ip": np.full_like(TIME, 1.8),
    "vout": np.full_like(TIME, 0.9),
    "xdut.g_main": _spike(TIME, 400e-9, 2.1),
    "xdut.x1.a_27_47#": np.full_like(TIME, -0.15),
    "xdut.xsw.pw_main": np.full_like(TIME, 0.25),
    "xdut.dnw": 1.8 - _spike(TIME, 700e-9, 1.8),
}

DEVICES = {
    "main": "xdut.xsw.xmain,sky130_fd_pr__nfet_01v8,xdut.g_main,vout,0,GND",
    "buffer": "xdut.x1.x3,sky130_fd_pr__pfet_01v8_hvt,vdd_ip,xdut.x1.a_27_47#,gnd,vout",
}
PWELLS = {
    "dummy": "xdut.xsw.dummy,vout,vdd_ip",
    "main": "xdut.xsw.main,xdut.xsw.pw_main,xdut.dnw",
}


@pytest.fixture
def raw(tmp_path):
    path = tmp_path / "stress.raw"
    write_raw(path, ["time"] + [f"v({name})" for name in NODES], [TIME] + list(NODES.values()))
    return read_raw(path)


def table(tmp_path, name, header, rows):
    path = tmp_path / name
    path.write_text("# written by the test\n" + header + "\n" + "".join(row + "\n" for row in rows))
    return path


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_in_either_order(tmp_path, raw, reverse):
    device_rows = [DEVICES["main"], DEVICES["buffer"]]
    pwell_rows = [PWELLS["main"], PWELLS["dummy"]]
    if reverse:
        device_rows.reverse()
        pwell_rows.reverse()
    devices = table(tmp_path, "devices.csv", "name,model,d,g,s,b", device_rows)
    pwells = table(tmp_path, "pwells.csv", "name,pwell,dnw", pwell_rows)
    result = stress(raw, devices, pwells)
    values = dict(result.figures)
    assert values["max_pair_v"] == pytest.approx(2.1, abs=1e-12)
    assert values["pwell_forward_v"] == pytest.approx(0.25, abs=1e-12)
    assert result.notes[0] == "worst device: xdut.xsw.xmain (sky130_fd_pr__nfet_01v8) pair d-s at 4e-07 s"
    assert result.notes[1] == "worst p-well: xdut.xsw.main (xdut.xsw.pw_main over xdut.dnw) at 7e-07 s"


def test_second_device_and_negative_forward_bias(tmp_path, raw):
    devices = table(tmp_path, "devices.csv", "name,model,d,g,s,b", [DEVICES["buffer"]])
    pwells = table(tmp_path, "pwells.csv", "name,pwell,dnw", [PWELLS["dummy"]])
    values = dict(stress(raw, devices, pwells).figures)
    assert values["max_pair_v"] == pytest.approx(1.95, abs=1e-12)
    assert values["pwell_forward_v"] == pytest.approx(-0.9, abs=1e-12)


def test_missing_node_is_named(tmp_path, raw):
    devices = table(
        tmp_path, "devices.csv", "name,model,d,g,s,b",
        [DEVICES["main"], "xdut.x2,sky130_fd_pr__nfet_01v8,xdut.x2.q,vout,0,0"],
    )
    pwells = table(tmp_path, "pwells.csv", "name,pwell,dnw", [PWELLS["main"]])
    with pytest.raises(MeasurementError, match=r"1 nodes are not in .*xdut\.x2\.q \(xdut\.x2, line 4\)"):
        stress(raw, devices, pwells)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "table is empty"),
        ("# only a comment\n", "table is empty"),
        ("name,model,d,g,s,b\n", "no rows"),
        ("name,model,d,s,g,b\nx,m,a,b,c,d\n", "expected name,model,d,g,s,b"),
        ("name,model,d,g,s,b\nx,m,vout,vout,0\n", "line 2: expected 6 filled columns"),
        ("name,model,d,g,s,b\nx,m,vout,,0,0\n", "line 2: expected 6 filled columns"),
    ],
)
def test_bad_device_table(tmp_path, raw, text, message):
    devices = tmp_path / "devices.csv"
    devices.write_text(text)
    pwells = table(tmp_path, "pwells.csv", "name,pwell,dnw", [PWELLS["main"]])
    with pytest.raises(MeasurementError, match=message):
        stress(raw, devices, pwells)


def test_missing_table(tmp_path, raw):
    pwells = table(tmp_path, "pwells.csv", "name,pwell,dnw", [PWELLS["main"]])
    with pytest.raises(MeasurementError, match="no such file"):
        stress(raw, tmp_path / "absent.csv", pwells)
