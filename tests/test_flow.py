"""flow/flow.py: the figures read from the stock flow's reports."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
spec = importlib.util.spec_from_file_location("flow", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

RTL = """
    sky130_fd_sc_hd__clkbuf_1 xclkbuf (.A(clk), .X(clk_in));
    sky130_fd_sc_hd__nand2_2 xnandtrk (.A(trk_gate), .B(hld_fb), .Y(trk_n));
"""


def test_worst_slack_is_taken_over_both_corners():
    worst = flow.slacks((CASES / "sta.log").read_text())
    assert worst == {"setup": pytest.approx(0.4328), "hold": pytest.approx(0.3674)}


def test_worst_slack_in_either_order_of_corners():
    text = (CASES / "sta.log").read_text()
    swapped = text.replace("slack slow", "slack tmp").replace("slack fast", "slack slow").replace("slack tmp", "slack fast")
    assert flow.slacks(swapped) == {"setup": pytest.approx(0.4328), "hold": pytest.approx(0.3674)}


def test_negative_slack_is_kept_with_its_sign():
    text = (CASES / "sta.log").read_text().replace("slack fast hold 0.3674", "slack fast hold -0.2500")
    assert flow.slacks(text)["hold"] == pytest.approx(-0.25)


def test_a_missing_corner_fails():
    text = "\n".join(line for line in (CASES / "sta.log").read_text().splitlines() if "fast hold" not in line)
    with pytest.raises(flow.FlowError, match="hold slack at the fast corner"):
        flow.slacks(text)


def test_a_corner_with_no_timed_path_fails():
    text = (CASES / "sta.log").read_text().replace("paths fast setup 9", "paths fast setup 0")
    with pytest.raises(flow.FlowError, match="no timed setup path"):
        flow.slacks(text)


def test_a_garbled_slack_fails():
    text = (CASES / "sta.log").read_text().replace("slack slow setup 0.4328", "slack slow setup INF?")
    with pytest.raises(flow.FlowError):
        flow.slacks(text)


def test_route_count_is_the_last_iteration():
    assert flow.route_violations((CASES / "route.log").read_text()) == 0


def test_antenna_count_adds_nets_and_pins():
    assert flow.antenna_violations((CASES / "route.log").read_text()) == 7


def test_a_route_log_without_counts_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("[INFO ANT-0002] Found 2 net violations.\n")


def test_drc_count_must_be_one_number():
    assert flow.drc_count("12\n") == 12
    for text in ("", "12 3", "none"):
        with pytest.raises(flow.FlowError):
            flow.drc_count(text)


def test_routed_netlist_with_taps_and_fill_matches_the_rtl():
    assert flow.netlist_changes(RTL, (CASES / "routed.v").read_text()) == []


def test_a_resized_or_added_cell_is_a_change():
    routed = (CASES / "routed.v").read_text()
    resized = routed.replace("sky130_fd_sc_hd__nand2_2 xnandtrk", "sky130_fd_sc_hd__nand2_4 xnandtrk")
    assert flow.netlist_changes(RTL, resized) == ["xnandtrk: sky130_fd_sc_hd__nand2_2 -> sky130_fd_sc_hd__nand2_4"]
    buffered = routed.replace("endmodule", " sky130_fd_sc_hd__buf_2 rebuffer1 (.A(clk), .X(n1));\nendmodule")
    assert flow.netlist_changes(RTL, buffered) == ["rebuffer1: absent -> sky130_fd_sc_hd__buf_2"]
    decap = routed.replace("endmodule", " sky130_fd_sc_hd__decap_4 FILLER_9 ();\nendmodule")
    assert flow.netlist_changes(RTL, decap) == ["FILLER_9: absent -> sky130_fd_sc_hd__decap_4"]


def test_a_dropped_cell_is_a_change():
    routed = (CASES / "routed.v").read_text().replace("sky130_fd_sc_hd__clkbuf_1 xclkbuf", "// removed")
    assert flow.netlist_changes(RTL, routed) == ["xclkbuf: sky130_fd_sc_hd__clkbuf_1 -> absent"]


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.read(tmp_path / "5_2_route.log")


def test_the_rtl_and_the_schematic_have_the_same_cells():
    rtl = flow.instances((ROOT / "rtl" / "clock_phases.sv").read_text())
    schematic = {}
    for line in (ROOT / "cells" / "clock_phases.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("x") and len(words) > 1:
            cell = next(word for word in words if word.startswith("sky130_fd_sc_hd__"))
            schematic[words[0]] = cell
    assert rtl == schematic
    assert len(rtl) == 91
