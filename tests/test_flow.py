import os
import subprocess
import sys
from pathlib import Path

import pytest

import flow
from flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"
SLOW = (CASES / "flow_timing_slow.rpt").read_text()
FAST = (CASES / "flow_timing_fast.rpt").read_text()
ROUTE = (CASES / "flow_route.json").read_text()
FINISH = (CASES / "flow_finish.json").read_text()


# ONE CORNER
def test_corner_report_gives_its_slacks():
    result = flow.corner_timing(SLOW, "slow")
    assert result["setup_slack_ns"] == pytest.approx(48.8974, abs=1e-4)
    assert result["hold_slack_ns"] == pytest.approx(1.1280, abs=1e-4)
    assert result["fall_setup_slack_ns"] == pytest.approx(248.3694, abs=1e-4)


def test_negative_slack_stays_negative():
    text = SLOW.replace("setup_slack_ns 48.8974", "setup_slack_ns -0.3125")
    text = text.replace("hold_slack_ns 1.1280", "hold_slack_ns -0.0420")
    result = flow.corner_timing(text, "slow")
    assert result["setup_slack_ns"] == pytest.approx(-0.3125, abs=1e-6)
    assert result["hold_slack_ns"] == pytest.approx(-0.042, abs=1e-6)


def test_report_of_another_corner_fails():
    with pytest.raises(FlowError, match="corner fast"):
        flow.corner_timing(SLOW, "fast")


@pytest.mark.parametrize("line", ["corner slow", "setup_slack_ns 48.8974", "hold_slack_ns 1.1280",
                                  "fall_setup_slack_ns 248.3694"])
def test_missing_line_fails(line):
    with pytest.raises(FlowError):
        flow.corner_timing(SLOW.replace(line + "\n", ""), "slow")


@pytest.mark.parametrize("value", ["1.1x80", "nan", "inf", "-", "1e30"])
def test_garbled_slack_fails(value):
    with pytest.raises(FlowError):
        flow.corner_timing(SLOW.replace("hold_slack_ns 1.1280", f"hold_slack_ns {value}"), "slow")


def test_slack_given_twice_fails():
    with pytest.raises(FlowError, match="twice"):
        flow.corner_timing(SLOW + "hold_slack_ns 2.0\n", "slow")


def test_error_in_report_fails():
    text = SLOW + "Error 562: final_timing.tcl line 1, all_registers -x is not a known keyword or flag.\n"
    with pytest.raises(FlowError, match="error"):
        flow.corner_timing(text, "slow")


# WORST OF THE CORNERS
def test_worst_of_two_corners_in_both_orders():
    slow = flow.corner_timing(SLOW, "slow")
    fast = flow.corner_timing(FAST, "fast")
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        worst = flow.worst_timing(corners)
        assert worst["setup_slack_ns"] == pytest.approx(48.8974, abs=1e-4)
        assert worst["hold_slack_ns"] == pytest.approx(0.0971, abs=1e-4)
        assert worst["fall_setup_slack_ns"] == pytest.approx(248.3694, abs=1e-4)


def test_negative_corner_is_the_worst():
    slow = flow.corner_timing(SLOW, "slow")
    fast = flow.corner_timing(FAST.replace("hold_slack_ns 0.0971", "hold_slack_ns -0.0971"), "fast")
    assert flow.worst_timing({"slow": slow, "fast": fast})["hold_slack_ns"] == pytest.approx(-0.0971)
    assert flow.worst_timing({"fast": fast, "slow": slow})["hold_slack_ns"] == pytest.approx(-0.0971)


def test_no_corner_fails():
    with pytest.raises(FlowError):
        flow.worst_timing({})


# ROUTING AND SIZE
def test_route_violations_after_the_last_iteration():
    assert flow.route_violations(ROUTE) == 3


def test_missing_route_count_fails():
    with pytest.raises(FlowError, match="drc_errors"):
        flow.route_violations(ROUTE.replace('"detailedroute__route__drc_errors": 3,', ""))


@pytest.mark.parametrize("value", ['"3"', "2.5", "-1", "true", "null"])
def test_garbled_route_count_fails(value):
    with pytest.raises(FlowError):
        flow.route_violations(ROUTE.replace('"detailedroute__route__drc_errors": 3', f'"detailedroute__route__drc_errors": {value}'))


def test_metrics_that_are_not_json_fail():
    with pytest.raises(FlowError, match="JSON"):
        flow.route_violations(ROUTE[:-20])


def test_design_size_leaves_out_taps():
    cells, die_um2 = flow.design_size(FINISH)
    assert cells == 319
    assert die_um2 == pytest.approx(8100.0)


def test_missing_die_area_fails():
    with pytest.raises(FlowError, match="die__area"):
        flow.design_size(FINISH.replace('"finish__design__die__area": 8100,', ""))


# THE BENCH
def test_bench_without_a_run_folder_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(flow.ROOT / "benches" / "flow.py")], env=env,
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert "setup_slack_ns" not in result.stdout


def test_bench_without_the_flow_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), FLOW_HOME=str(tmp_path / "nothing"))
    result = subprocess.run([sys.executable, str(flow.ROOT / "benches" / "flow.py")], env=env,
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert "setup_slack_ns" not in result.stdout


# NETLIST
def test_dont_touch_lines_are_dropped_and_nothing_else():
    netlist = """  (* hdlname = "power clock_gate" *)
  (* keep =  1  *)
  (* dont_touch = "true" *)
  sky130_fd_sc_hd__and2b_4 \\power.clock_gate  (
    .A_N(pd),
"""
    cleaned = flow.DONT_TOUCH.sub("", netlist)
    assert "dont_touch" not in cleaned
    assert cleaned == netlist.replace('  (* dont_touch = "true" *)\n', "")
