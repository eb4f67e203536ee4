import numpy as np
import pytest

from tubhold import MeasurementError
from tubhold.raw import read_raw, write_raw
from tubhold.stress import stress

TIME = np.linspace(0, 1e-6, 1001)
STEP = TIME[1]


def _spike(time, peak, height):
    return height * np.clip(1 - np.abs(time - peak) / 50e-9, 0, None)


NODES = {
    "vdd_ip": np.full_like(TIME, 1.8),
    "vout": np.full_like(TIME, 0.9),
    "xdut.xcore.g_main": _spike(TIME, 400e-9, 2.1),
    "xdut.x1.a_27_47#": np.full_like(TIME, -0.15),
    "xdut.xsw.pw_main": np.full_like(TIME, 0.25),
    "xdut.dnw": 1.8 - _spike(TIME, 700e-9, 1.8),
}

DEVICES = {
    "main": ("xdut.xsw.xmain", "sky130_fd_pr__nfet_01v8", "xdut.xcore.g_main", "vout", "0", "GND"),
    "buffer": ("xdut.x1.x3", "sky130_fd_pr__pfet_01v8_hvt", "vdd_ip", "xdut.x1.a_27_47#", "gnd", "vout"),
}
BLOCKS = ["clock,xdut.x1", "switch,xdut.xsw"]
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


@pytest.fixture
def blocks(tmp_path):
    return table(tmp_path, "blocks.csv", "block,prefix", BLOCKS)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_in_either_order(tmp_path, raw, blocks, reverse):
    device_rows = [DEVICES["main"], DEVICES["buffer"]]
    pwell_rows = [PWELLS["main"], PWELLS["dummy"]]
    if reverse:
        device_rows.reverse()
        pwell_rows.reverse()
    pwells = table(tmp_path, "pwells.csv", "name,pwell,dnw", pwell_rows)
    result = stress(raw, device_rows, pwells, blocks)
    values = dict(result.figures)
    assert values["max_pair_v"] == pytest.approx(2.1, abs=1e-12)
    assert values["pwell_forward_v"] == pytest.approx(0.25, abs=1e-12)
    assert values["max_pair_switch_v"] == pytest.approx(2.1, abs=1e-12)
    assert values["max_pair_clock_v"] == pytest.approx(1.95, abs=1e-12)
    assert "disable_source_ua" not in values
    assert result.notes[0] == "worst device: xdut.xsw.xmain (sky130_fd_pr__nfet_01v8) pair d-s at 4e-07 s"
    assert result.notes[1] == "worst p-well: xdut.xsw.main (xdut.xsw.pw_main over xdut.dnw) at 7e-07 s"
    assert "worst in clock: xdut.x1.x3 pair d-g at 0 s" in result.notes


def test_second_device_and_negative_forward_bias(tmp_path, raw):
    pwells = table(tmp_path, "pwells.csv", "name,pwell,dnw", [PWELLS["dummy"]])
    blocks = table(tmp_path, "blocks.csv", "block,prefix", ["clock,xdut.x1"])
    values = dict(stress(raw, [DEVICES["buffer"]], pwells, blocks).figures)
    assert values["max_pair_v"] == pytest.approx(1.95, abs=1e-12)
    assert values["pwell_forward_v"] == pytest.approx(-0.9, abs=1e-12)


@pytest.mark.parametrize(
    "rules, block",
    [
        (["clock,xdut.x1", "switch,xdut.xsw"], "switch"),
        (["wells,xdut.xsw.pw_main", "switch,xdut.xsw"], "wells"),
        (["gates,xdut.xcore.g_main", "switch,xdut.xsw"], "gates"),
        (["switch,xdut.xs", "clock,xdut.xsw"], "clock"),
    ],
)
def test_block_is_the_first_rule_on_name_or_net(rules, block):
    row = dict(zip(["name", "model", "d", "g", "s", "b"], DEVICES["main"]))
    row["b"] = "xdut.xsw.pw_main"
    from tubhold.stress import block_of
    numbered = [(number, *rule.split(",")) for number, rule in enumerate(rules, start=1)]
    assert block_of(row, numbered) == block


def test_device_outside_every_block(tmp_path, raw):
    pwells = table(tmp_path, "pwells.csv", "name,pwell,dnw", [PWELLS["main"]])
    blocks = table(tmp_path, "blocks.csv", "block,prefix", ["clock,xdut.x1"])
    with pytest.raises(MeasurementError, match="xdut.xsw.xmain matches no block rule"):
        stress(raw, [DEVICES["main"], DEVICES["buffer"]], pwells, blocks)


def test_block_without_devices(tmp_path, raw):
    pwells = table(tmp_path, "pwells.csv", "name,pwell,dnw", [PWELLS["main"]])
    blocks = table(tmp_path, "blocks.csv", "block,prefix", BLOCKS + ["spare,xdut.xspare"])
    with pytest.raises(MeasurementError, match="block spare has no 1.8 V device"):
        stress(raw, [DEVICES["main"], DEVICES["buffer"]], pwells, blocks)


def test_missing_node_is_named(tmp_path, raw, blocks):
    devices = [DEVICES["main"], ("xdut.x2", "sky130_fd_pr__nfet_01v8", "xdut.x2.q", "vout", "0", "0")]
    pwells = table(tmp_path, "pwells.csv", "name,pwell,dnw", [PWELLS["main"]])
    with pytest.raises(MeasurementError, match=r"1 nodes are not in .*xdut\.x2\.q \(xdut\.x2\)"):
        stress(raw, devices, pwells, blocks)


def test_empty_device_table(tmp_path, raw, blocks):
    pwells = table(tmp_path, "pwells.csv", "name,pwell,dnw", [PWELLS["main"]])
    with pytest.raises(MeasurementError, match="device table is empty"):
        stress(raw, [], pwells, blocks)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "table is empty"),
        ("# only a comment\n", "table is empty"),
        ("name,pwell,dnw\n", "no rows"),
        ("name,dnw,pwell\nx,a,b\n", "expected name,pwell,dnw"),
        ("name,pwell,dnw\nx,vout\n", "line 2: expected 3 filled columns"),
    ],
)
def test_bad_pwell_table(tmp_path, raw, blocks, text, message):
    pwells = tmp_path / "pwells.csv"
    pwells.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        stress(raw, [DEVICES["main"]], pwells, blocks)


def test_missing_tables(tmp_path, raw, blocks):
    pwells = table(tmp_path, "pwells.csv", "name,pwell,dnw", [PWELLS["main"]])
    with pytest.raises(MeasurementError, match="no such file"):
        stress(raw, [DEVICES["main"]], tmp_path / "absent.csv", blocks)
    with pytest.raises(MeasurementError, match="no such file"):
        stress(raw, [DEVICES["main"]], pwells, tmp_path / "absent.csv")


def _disable_record(tmp_path, falls, pull_ua, drops_mv):
    """en_src falls at each time; vin sits below vin_src and vcopy sinks just after each fall."""
    en = np.full_like(TIME, 1.8)
    vin = np.full_like(TIME, 1.7)
    copy = np.full_like(TIME, 1.7)
    for fall, pull, drop in zip(falls, pull_ua, drops_mv):
        en[TIME >= fall] = 0.0
        en[TIME >= fall + 100e-9] = 1.8
        vin -= 100 * pull * 1e-6 * ((TIME > fall + 5e-9) & (TIME < fall + 10e-9))
        copy -= drop * 1e-3 * ((TIME > fall + 5e-9) & (TIME < fall + 60e-9))
    columns = dict(NODES, en_src=en, vin_src=np.full_like(TIME, 1.7), vin=vin)
    columns["xdut.xcore.vcopy"] = copy
    path = tmp_path / "disable.raw"
    write_raw(path, ["time"] + [f"v({name})" for name in columns], [TIME] + list(columns.values()))
    return read_raw(path)


@pytest.mark.parametrize("order", [1, -1])
def test_disable_figures_take_the_worst_window(tmp_path, blocks, order):
    pulls, drops = [150.0, 400.0][::order], [30.0, 12.0][::order]
    record = _disable_record(tmp_path, [300e-9, 600e-9], pulls, drops)
    pwells = table(tmp_path, "pwells.csv", "name,pwell,dnw", [PWELLS["main"]])
    values = dict(stress(record, [DEVICES["main"], DEVICES["buffer"]], pwells, blocks, disables=2).figures)
    assert values["disable_source_ua"] == pytest.approx(400.0, rel=1e-9)
    assert values["disable_vcopy_drop_mv"] == pytest.approx(30.0, rel=1e-9)


def test_disable_count_must_match(tmp_path, blocks):
    record = _disable_record(tmp_path, [300e-9], [100.0], [5.0])
    pwells = table(tmp_path, "pwells.csv", "name,pwell,dnw", [PWELLS["main"]])
    with pytest.raises(MeasurementError, match="1 falls of en_src .* expected 2"):
        stress(record, [DEVICES["main"], DEVICES["buffer"]], pwells, blocks, disables=2)
