# ============================================================================
# test_flow_figures.py        tests of the encoder flow figures
# ============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow_figures  # noqa: E402

# copies of the encoder flow's own timing report and route metrics
CASES = os.path.join(os.path.dirname(__file__), "cases")
TIMING = os.path.join(CASES, "encoder_timing.rpt")
ROUTE = os.path.join(CASES, "encoder_route.json")


def report(lines):
    return "\n".join(lines) + "\nStartpoint: therm[4] (input port clocked by clk)\n"


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_flow_report(capsys):
    assert flow_figures.main(["flow_figures", TIMING, ROUTE]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["setup_slack_ns = 4.9675", "hold_slack_ns = 0.2065", "recovery_slack_ns = 4.9675",
                       "removal_slack_ns = 4.0592", "route_violations = 0"]


def test_route_count():
    assert flow_figures.route_violations('{"detailedroute__route__drc_errors": 12}') == 12


# ----------------------------------------------------------------------------
# Worst of unequal values, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast", [(-0.25, 0.5), (0.5, -0.25)])
def test_worst_corner_is_taken(slow, fast):
    text = report([
        f"setup_slack_ns slow {slow}", f"hold_slack_ns  slow {fast}",
        f"recovery_slack_ns slow {slow}", f"removal_slack_ns slow {fast}",
        f"setup_slack_ns fast {fast}", f"hold_slack_ns  fast {slow}",
        f"recovery_slack_ns fast {fast}", f"removal_slack_ns fast {slow}",
    ])
    assert flow_figures.worst_slacks(text) == {figure: -0.25 for figure in flow_figures.FIGURES}


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

ASYNC = ["recovery_slack_ns slow 4.0", "removal_slack_ns slow 3.0",
         "recovery_slack_ns fast 4.5", "removal_slack_ns fast 3.5"]


def test_missing_corner_fails():
    text = report(["setup_slack_ns slow 1.0", "hold_slack_ns slow 0.2", "setup_slack_ns fast 1.2", *ASYNC])
    with pytest.raises(flow_figures.FlowError, match="no hold_slack_ns for corner fast"):
        flow_figures.worst_slacks(text)


def test_missing_removal_fails():
    text = report(["setup_slack_ns slow 1.0", "hold_slack_ns slow 0.2", "setup_slack_ns fast 1.2",
                   "hold_slack_ns fast 0.3", *ASYNC[:3]])
    with pytest.raises(flow_figures.FlowError, match="no removal_slack_ns for corner fast"):
        flow_figures.worst_slacks(text)


@pytest.mark.parametrize("line", ["hold_slack_ns fast 0.2x", "hold_slack_ns fast", "hold_slack_ns fast nan",
                                  "recovery_slack_ns fast none"])
def test_garbled_line_fails(line):
    text = report(["setup_slack_ns slow 1.0", "hold_slack_ns slow 0.2", "setup_slack_ns fast 1.2",
                   "hold_slack_ns fast 0.3", *ASYNC, line])
    with pytest.raises(flow_figures.FlowError):
        flow_figures.worst_slacks(text)


def test_repeated_corner_fails():
    text = report(["setup_slack_ns slow 1.0", "setup_slack_ns slow -1.0", "hold_slack_ns slow 0.2",
                   "setup_slack_ns fast 1.2", "hold_slack_ns fast 0.3", *ASYNC])
    with pytest.raises(flow_figures.FlowError, match="twice"):
        flow_figures.worst_slacks(text)


@pytest.mark.parametrize("text", ["{", "{}", '{"detailedroute__route__drc_errors": -1}',
                                  '{"detailedroute__route__drc_errors": "none"}', "[]"])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(flow_figures.FlowError):
        flow_figures.route_violations(text)


def test_missing_files_fail(tmp_path):
    assert flow_figures.main(["flow_figures", str(tmp_path / "none.rpt"), ROUTE]) == 1
    assert flow_figures.main(["flow_figures", TIMING, str(tmp_path / "none.json")]) == 1
    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    assert flow_figures.main(["flow_figures", str(empty), ROUTE]) == 1
