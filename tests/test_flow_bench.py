#------------------------------------------------------------------------------
# test_flow_bench.py  tests of the routed sequencer's figures
#------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import flow_bench  # noqa: E402


# router report

def test_empty_report_has_no_markers():
    assert flow_bench.count_drc_markers("") == 0
    assert flow_bench.count_drc_markers("\n\n") == 0


def test_markers_are_counted():
    assert flow_bench.count_drc_markers((CASES / "route_drc_two.rpt").read_text()) == 2


def test_garbled_report_fails():
    with pytest.raises(flow_bench.FlowError, match="line 3"):
        flow_bench.count_drc_markers((CASES / "route_drc_garbled.rpt").read_text())


def test_detail_before_any_marker_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.count_drc_markers("\tsrcs: net1 net2\n")


# figures of one corner

def test_figures_are_read():
    text = "[INFO ORD-0030] Using 1 thread(s).\nsetup_slack_ns = 1.25\nhold_slack_ns = -0.031\n"
    assert flow_bench.read_figures(text, ("setup_slack_ns", "hold_slack_ns")) == {
        "setup_slack_ns": 1.25, "hold_slack_ns": -0.031}


@pytest.mark.parametrize("text, message", [
    ("setup_slack_ns = 1.25\n", "missing figures: hold_slack_ns"),
    ("setup_slack_ns = 1.25\nhold_slack_ns = -nan\n", "no measured value"),
    ("setup_slack_ns = 1.25\nhold_slack_ns = 1e+30\n", "no measured value"),
    ("setup_slack_ns = 1.25\nhold_slack_ns = slack\n", "not a number"),
    ("setup_slack_ns = 1.25\nsetup_slack_ns = 1.5\nhold_slack_ns = 0.2\n", "printed twice"),
])
def test_bad_figures_fail(text, message):
    with pytest.raises(flow_bench.FlowError, match=message):
        flow_bench.read_figures(text, ("setup_slack_ns", "hold_slack_ns"))


# worst over the corners

def test_least_slack_in_either_order():
    slow = {"setup_slack_ns": -0.2, "antenna_nets": 0}
    fast = {"setup_slack_ns": 0.4, "antenna_nets": 3}
    assert flow_bench.worst({"slow": slow, "fast": fast}, "setup_slack_ns") == -0.2
    assert flow_bench.worst({"fast": fast, "slow": slow}, "setup_slack_ns") == -0.2


def test_largest_count_in_either_order():
    slow = {"antenna_nets": 0}
    fast = {"antenna_nets": 3}
    assert flow_bench.worst({"slow": slow, "fast": fast}, "antenna_nets", largest=True) == 3
    assert flow_bench.worst({"fast": fast, "slow": slow}, "antenna_nets", largest=True) == 3


def test_no_corner_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.worst({}, "setup_slack_ns")


# missing flow results

def test_missing_results_fail(tmp_path, capsys):
    assert flow_bench.main(["--results", str(tmp_path), "--reports", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert "6_final.odb is missing" in printed.err
    assert "violations" not in printed.out
