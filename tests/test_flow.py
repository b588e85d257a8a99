import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases" / "flow"
SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "flow.py"

spec = importlib.util.spec_from_file_location("flow_script", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def test_slacks_of_routed_report():
    setup, hold = flow.worst_slacks(CASES / "timing_slow.rpt")
    assert setup == pytest.approx(497.4333)
    assert hold == pytest.approx(0.4864)


def test_missing_timing_report_raises():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(CASES / "timing_absent.rpt")


def test_garbled_slack_raises():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(CASES / "timing_garbled.rpt")


def test_untimed_design_raises():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(CASES / "timing_untimed.rpt")


def test_missing_hold_slack_raises():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(CASES / "timing_setup_only.rpt")


def test_doubled_report_raises(tmp_path):
    text = (CASES / "timing_slow.rpt").read_text()
    doubled = tmp_path / "timing_doubled.rpt"
    doubled.write_text(text + text)
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(doubled)


def test_route_violations_counted():
    assert flow.route_violations(CASES / "route_drc_three.rpt", CASES / "route_metrics_three.json") == 3


def test_clean_route_reads_zero():
    assert flow.route_violations(CASES / "route_drc_clean.rpt", CASES / "route_metrics_clean.json") == 0


def test_route_report_and_metrics_disagree():
    with pytest.raises(flow.FlowError):
        flow.route_violations(CASES / "route_drc_three.rpt", CASES / "route_metrics_clean.json")


def test_missing_route_report_raises():
    with pytest.raises(flow.FlowError):
        flow.route_violations(CASES / "route_drc_absent.rpt", CASES / "route_metrics_clean.json")


def test_garbled_route_metrics_raise():
    with pytest.raises(flow.FlowError):
        flow.route_violations(CASES / "route_drc_clean.rpt", CASES / "route_metrics_garbled.json")


def test_derate_read_back():
    assert flow.derate_pct(CASES / "constraints_derated.sdc") == pytest.approx(5.0)


def test_smallest_derate_wins():
    # the late data derate on cells is 4%; the check derate on cells is not a delay derate
    assert flow.derate_pct(CASES / "constraints_split.sdc") == pytest.approx(4.0)


def test_derate_on_cells_alone_raises():
    with pytest.raises(flow.FlowError):
        flow.derate_pct(CASES / "constraints_cells_only.sdc")


def test_garbled_derate_raises():
    with pytest.raises(flow.FlowError):
        flow.derate_pct(CASES / "constraints_garbled.sdc")


def test_missing_constraints_raise():
    with pytest.raises(flow.FlowError):
        flow.derate_pct(CASES / "constraints_absent.sdc")


def test_design_size():
    size = flow.design_size(CASES / "report_metrics.json")
    assert size["die_area_um2"] == pytest.approx(5583.83)
    assert size["instances"] == 360


def test_design_size_needs_its_metrics():
    with pytest.raises(flow.FlowError):
        flow.design_size(CASES / "route_metrics_clean.json")
