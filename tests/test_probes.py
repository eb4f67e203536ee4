import shutil
from pathlib import Path

import pytest

from tubhold import MeasurementError
from tubhold.probes import device_table
from tubhold.stress import DEVICE_COLUMNS, read_table

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "probes"


def expected():
    return [tuple(row[column] for column in DEVICE_COLUMNS) for _, row in read_table(CASE / "expected_devices.csv", DEVICE_COLUMNS)]


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    return folder


def _edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_table_matches_the_hand_labelled_one():
    assert device_table(CASE / "run.sp", "xdut") == expected()


def test_first_definition_wins_as_in_ngspice(case):
    copy = (case / "cells" / "blocks.sp").read_text().replace("w = {10 * 1}", "w=20").replace("xmain a gate b", "xother a gate b")
    (case / "cells" / "later.sp").write_text(copy)
    _edit(case / "run.sp", ".include cells/tubhold.sp", ".include cells/tubhold.sp\n.include cells/later.sp")
    assert device_table(case / "run.sp", "xdut") == expected()


def test_kit_model_files_are_not_read(case):
    assert device_table(case / "run.sp", "xdut") == expected()

    # The same stand-in outside a libs.tech folder is read, and breaks every nfet_01v8.
    (case / "models.spice").write_text((case / "libs.tech" / "models.spice").read_text())
    _edit(case / "run.sp", ".include libs.tech/models.spice", ".include models.spice")
    with pytest.raises(MeasurementError, match="m0 uses nmos_model"):
        device_table(case / "run.sp", "xdut")


@pytest.mark.parametrize(
    "file, old, new, message",
    [
        ("cells/blocks.sp", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_03v3_nvt", "not a known 1.8 V or 5 V MOSFET"),
        ("cells/blocks.sp", "kit_buf", "kit_inverter", "kit_inverter, which no file defines"),
        ("cells/blocks.sp", "xtie pw vss vss vss", "xtie pw vss vss", "has 3 nodes, expected d g s b"),
        ("cells/tubhold.sp", "xsw vin vout g_main vss switch", "xsw vin vout g_main switch", "connects 3 nodes, switch has 4 ports"),
        ("cells/blocks.sp", ".ends\n", "\n", "has no .ends"),
        ("cells/blocks.sp", "* probe table case", "+ probe table case", "continuation line with nothing before it"),
        ("cells/tubhold.sp", "xsw vin vout g_main vss switch", "xsw vin vout g_main vss tubhold", "instantiates itself"),
        ("run.sp", "xdut vin vout clk_ip en_ip vdd_ip 0 tubhold", "xdut vin vout clk_ip en_ip vdd_ip tubhold", "gives 5 nets, tubhold has 6 ports"),
        ("run.sp", "xdut vin vout clk_ip en_ip vdd_ip 0 tubhold", "xdut vin vout clk_ip en_ip vdd_ip 0 tub", "tub, which no file defines"),
        ("run.sp", "xdut vin", "xip vin", "no instance xdut at the top level"),
        ("run.sp", '.include "kit.spice"', '.include "absent.spice"', "absent.spice: no such file"),
        ("run.sp", '.include "kit.spice"', ".include", "without a file"),
    ],
)
def test_netlist_faults_fail(case, file, old, new, message):
    _edit(case / file, old, new)
    with pytest.raises(MeasurementError, match=message):
        device_table(case / "run.sp", "xdut")


def test_missing_deck(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        device_table(tmp_path / "run.sp", "xdut")
