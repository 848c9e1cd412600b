"""Flow bench report reading"""

import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
BENCH = Path(__file__).resolve().parents[1] / "benches" / "flow.py"


@pytest.fixture(scope="module")
def flow():
    spec = importlib.util.spec_from_file_location("flow_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read(name):
    return (CASES / name).read_text()


def test_clean_route_reads_last_count(flow):
    assert flow.route_violations(read("flow_route_clean.log"), "") == 0


def test_dirty_route_counts_report(flow):
    assert flow.route_violations(read("flow_route_dirty.log"), read("flow_route_dirty.rpt")) == 3


def test_route_report_must_agree_with_log(flow):
    with pytest.raises(flow.FlowError, match="report lists 3"):
        flow.route_violations(read("flow_route_clean.log"), read("flow_route_dirty.rpt"))


def test_unfinished_route_fails(flow):
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(read("flow_route_stopped.log"), "")


def test_clean_timing_reads_slacks(flow):
    figures = flow.corner_figures(read("flow_timing_clean.log"))
    assert figures["setup_slack_ns"] == pytest.approx(3.9075, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.1581, abs=1e-4)


def test_timing_problems_fail(flow):
    with pytest.raises(flow.FlowError) as raised:
        flow.corner_figures(read("flow_timing_problems.log"))
    for text in ("STA-0349", "unclocked", "unannotated: _0412_/X"):
        assert text in str(raised.value)


def test_untimed_design_fails(flow):
    with pytest.raises(flow.FlowError, match="nothing was timed"):
        flow.corner_figures(read("flow_timing_untimed.log"))


def test_crashed_session_fails(flow):
    with pytest.raises(flow.FlowError, match="no hold_slack_ns"):
        flow.corner_figures(read("flow_timing_crashed.log"))
