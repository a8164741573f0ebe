# ----------------------------------------------------------------------------
# test_flow_reports.py   Parsers of the OpenROAD flow's final reports
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from cqc import activity
from cqc.benches import flow

CASES = Path(__file__).parent / "cases" / "flow"


# ----------------------------------------------------------------------------
# Detailed routing
# ----------------------------------------------------------------------------

def test_route_good():
    assert flow.route_violations(CASES / "route_good.log", CASES / "route_good_drc.rpt") == 0


def test_route_one_left():
    assert flow.route_violations(CASES / "route_one_left.log", CASES / "route_one_left_drc.rpt") == 1


def test_route_unfinished():
    with pytest.raises(flow.FlowReportError, match="never completed"):
        flow.route_violations(CASES / "route_unfinished.log", CASES / "route_good_drc.rpt")


def test_route_garbled():
    with pytest.raises(flow.FlowReportError, match="cannot be read"):
        flow.route_violations(CASES / "route_garbled.log", CASES / "route_good_drc.rpt")


def test_route_report_disagrees():
    with pytest.raises(flow.FlowReportError, match="lists 1 violations"):
        flow.route_violations(CASES / "route_good.log", CASES / "route_one_left_drc.rpt")


def test_route_report_missing(tmp_path):
    with pytest.raises(flow.FlowReportError, match="is missing"):
        flow.route_violations(CASES / "route_good.log", tmp_path / "5_route_drc.rpt")


# ----------------------------------------------------------------------------
# Corner timing
# ----------------------------------------------------------------------------

def test_corner_good():
    assert flow.corner_slacks(CASES / "finish_slow_good.rpt", "slow") == (1.2635, 0.3284)


def test_corner_named_wrong():
    with pytest.raises(flow.FlowReportError, match="not fast"):
        flow.corner_slacks(CASES / "finish_slow_good.rpt", "fast")


@pytest.mark.parametrize("case, message", [
    ("finish_slow_no_hold.rpt", "worst slack min"),
    ("finish_slow_garbled.rpt", "not a number"),
    ("finish_slow_untimed.rpt", "nothing was timed"),
    ("finish_slow_no_paths.rpt", "no max path report"),
])
def test_corner_bad(case, message):
    with pytest.raises(flow.FlowReportError, match=message):
        flow.corner_slacks(CASES / case, "slow")


# ----------------------------------------------------------------------------
# Power, cells and area
# ----------------------------------------------------------------------------

def test_power_good():
    power = flow.lock_power(CASES / "power_good.rpt", ("slow", "fast"))
    assert power == pytest.approx({"slow": 2.45111, "fast": 3.758326})


@pytest.mark.parametrize("case, message", [
    ("power_no_fast.rpt", "no power section for corner fast"),
    ("power_garbled.rpt", "cannot be read"),
])
def test_power_bad(case, message):
    with pytest.raises(flow.FlowReportError, match=message):
        flow.lock_power(CASES / case, ("slow", "fast"))


def test_cells_good():
    assert flow.cells_and_area(CASES / "cells_good.rpt") == (4919, pytest.approx(65447.22))


def test_cells_garbled():
    with pytest.raises(flow.FlowReportError, match="not a number"):
        flow.cells_and_area(CASES / "cells_garbled.rpt")


# ----------------------------------------------------------------------------
# Power in lock and the simulated window
# ----------------------------------------------------------------------------

def test_lock_power_simulated_good():
    assert flow.power_report(CASES / "lock_power_good.rpt") == pytest.approx(2.695483)


def test_lock_power_simulated_no_flops():
    with pytest.raises(flow.FlowReportError, match="no flop"):
        flow.power_report(CASES / "lock_power_no_flops.rpt")


# fb and a two-bit timer, dumped from 1 ns to 2 ns with edges at 1.25 and 1.5 ns
WINDOW = """$timescale 1ps $end
$scope module logic_harness $end
$scope module logic_under_test $end
$var wire 1 ! fb $end
$scope module window $end
$var reg 2 " timer [1:0] $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
b0 "
$end
$dumpoff
x!
bx "
$end
#1000
$dumpon
0!
b0 "
$end
#1250
1!
b1 "
#1500
0!
b10 "
#2000
$dumpoff
x!
bx "
$end
"""


def window_file(folder, text=WINDOW):
    path = folder / "window.vcd"
    path.write_text(text)
    return path


def test_window_activity(tmp_path):
    table, seconds = activity.read_window(window_file(tmp_path), "logic_harness.logic_under_test")
    assert seconds == pytest.approx(1e-9)
    assert table["fb"] == pytest.approx((2e9, 0.25))
    assert table["window.timer[0]"] == pytest.approx((2e9, 0.25))
    assert table["window.timer[1]"] == pytest.approx((1e9, 0.5))


def test_window_never_closed(tmp_path):
    path = window_file(tmp_path, WINDOW.rsplit("#2000", 1)[0])
    with pytest.raises(activity.ActivityError, match="no closed"):
        activity.read_window(path, "logic_harness.logic_under_test")
