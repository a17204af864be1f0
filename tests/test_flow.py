# ============================================================================
# test_flow.py : known answers for the flow script's report parsing
# ============================================================================

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import flow  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return flow.read_report(os.path.join(CASES, name))


def reverse_rows(text):
    """The same report with the rows of every table in the opposite order."""
    lines = text.splitlines()
    result = []
    rows = []
    for line in lines + [""]:
        if flow.ENDPOINT.match(line):
            rows.append(line)
            continue
        result += reversed(rows)
        rows = []
        result.append(line)
    return "\n".join(result[:-1]) + "\n"


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_met_corner_slacks():
    slacks = flow.worst_slacks(case("flow_timing_slow.log"))
    assert slacks["setup"] == pytest.approx(72.202, abs=1e-6)
    assert slacks["hold"] == pytest.approx(0.477, abs=1e-6)


def test_negative_slacks_keep_their_sign():
    slacks = flow.worst_slacks(case("flow_timing_violated.log"))
    assert slacks["setup"] == pytest.approx(-1.350, abs=1e-6)
    assert slacks["hold"] == pytest.approx(-0.042, abs=1e-6)


@pytest.mark.parametrize("name", ["flow_timing_slow.log", "flow_timing_violated.log"])
def test_worst_path_in_both_orders(name):
    text = case(name)
    reversed_text = reverse_rows(text)
    assert reversed_text != text
    assert flow.worst_slacks(reversed_text) == flow.worst_slacks(text)


def test_worst_path_across_groups():
    text = case("flow_timing_slow.log")
    slacks = flow.endpoint_slacks(text)
    assert len(slacks["max"]) == 18
    assert len(slacks["min"]) == 18
    assert max(slacks["max"]) == pytest.approx(74.375, abs=1e-6)


def test_garbled_row_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(case("flow_timing_garbled.log"))


def test_missing_report_fails():
    with pytest.raises(flow.FlowError):
        case("flow_timing_none.log")


def test_missing_hold_tables_fail():
    text = case("flow_timing_slow.log")
    setup_only = text.split("min_delay/hold group asynchronous")[0]
    setup_only += "No paths found.\nworst slack min 0.477\n"
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(setup_only)


def test_missing_worst_line_fails():
    text = case("flow_timing_slow.log").replace("worst slack min 0.477\n", "")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_worst_line_that_disagrees_fails():
    text = case("flow_timing_slow.log").replace("worst slack max 72.202",
                                                 "worst slack max 36.101")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_state_that_disagrees_fails():
    text = case("flow_timing_slow.log").replace("0.477 (MET)", "0.477 (VIOLATED)")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_electrical_violations():
    assert flow.electrical_violations(case("flow_timing_slow.log")) == 0
    assert flow.electrical_violations(case("flow_timing_violated.log")) == 3


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def test_clean_layout():
    kinds = flow.layout_violations(case("flow_layout_clean.log"), "")
    assert kinds == {"drc": 0, "antenna": 0, "placement": 0, "unrouted": 0}


def test_layout_faults_by_kind():
    kinds = flow.layout_violations(case("flow_layout_faults.log"),
                                   case("flow_drc_markers.rpt"))
    assert kinds == {"drc": 9, "antenna": 2, "placement": 4, "unrouted": 1}


def test_garbled_drc_report_fails():
    text = case("flow_drc_markers.rpt").replace("violation type: Short",
                                                "violation tpye: Short", 1)
    with pytest.raises(flow.FlowError):
        flow.drc_count(text)


def test_unfinished_check_session_fails():
    text = case("flow_layout_clean.log").replace("final checks done\n", "")
    with pytest.raises(flow.FlowError):
        flow.layout_violations(text, "")


def test_missing_antenna_line_fails():
    text = case("flow_layout_clean.log").replace(
        "[INFO ANT-0002] Found 0 net violations.\n", "")
    with pytest.raises(flow.FlowError):
        flow.layout_violations(text, "")


def test_placement_error_without_count_fails():
    text = case("flow_layout_clean.log").replace(
        "unrouted nets: 0", "check_placement: DPL-0033\nunrouted nets: 0")
    with pytest.raises(flow.FlowError):
        flow.layout_violations(text, "")
