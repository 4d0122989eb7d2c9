"""Flow report reading"""

import json
from pathlib import Path

import pytest

import flow.run
from flow.reports import ReportError, route_violations, slacks, worst

CASES = Path(__file__).parent / "cases"
MARKER = "violation type: Short\n\tsrcs: net:_12_ net:_31_\n\tbbox = ( 40.1, 52.3 ) - ( 40.3, 52.5 ) on Layer Metal2\n"


def metrics(drc, antenna):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 33,
                       "detailedroute__route__drc_errors": drc,
                       "detailedroute__antenna__violating__nets": antenna})


def timing(slow_setup, slow_hold, fast_setup, fast_hold):
    return "\n".join([f"worst_slack slow setup {slow_setup}", f"worst_slack slow hold {slow_hold}",
                      f"worst_slack fast setup {fast_setup}", f"worst_slack fast hold {fast_hold}",
                      "timing done"]) + "\n"


def test_routed_case_is_clean():
    print("reading the routed case's metrics")
    assert route_violations((CASES / "flow_route_metrics.json").read_text(), "") == {"drc": 0, "antenna": 0, "total": 0}


def test_markers_and_antenna_nets_add_up():
    found = route_violations(metrics(3, 2), MARKER * 3)
    assert found == {"drc": 3, "antenna": 2, "total": 5}


def test_report_and_metric_must_agree():
    with pytest.raises(ReportError, match="lists 2 violations"):
        route_violations(metrics(3, 0), MARKER * 2)
    with pytest.raises(ReportError, match="lists 1 violations and the metrics 0"):
        route_violations(metrics(0, 0), MARKER)


@pytest.mark.parametrize("text", ["", "{\"detailedroute__route__drc_errors\": 0", "[1, 2]",
                                  json.dumps({"detailedroute__route__drc_errors": 0}),
                                  json.dumps({"detailedroute__route__drc_errors": "0",
                                              "detailedroute__antenna__violating__nets": 0}),
                                  json.dumps({"detailedroute__route__drc_errors": 0,
                                              "detailedroute__antenna__violating__nets": -1})])
def test_garbled_metrics_fail(text):
    with pytest.raises(ReportError):
        route_violations(text, "")


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError, match="unexpected line"):
        route_violations(metrics(0, 0), "Error: could not write the report\n")


def test_routed_case_slacks():
    print("reading the routed case's timing log")
    found = slacks((CASES / "flow_timing.log").read_text())
    assert found[("slow", "setup")] == pytest.approx(1.7099)
    assert worst(found, "slow") == pytest.approx(0.3747)
    assert worst(found, "fast") == pytest.approx(0.0951)


def test_worst_check_in_either_order():
    found = slacks(timing(0.8, 0.2, -0.3, 0.4))
    assert worst(found, "slow") == pytest.approx(0.2)
    assert worst(found, "fast") == pytest.approx(-0.3)
    found = slacks(timing(0.2, 0.8, 0.4, -0.3))
    assert worst(found, "slow") == pytest.approx(0.2)
    assert worst(found, "fast") == pytest.approx(-0.3)


def test_corners_stay_apart():
    found = slacks(timing(1.5, 0.6, 1.9, 0.05))
    assert (worst(found, "slow"), worst(found, "fast")) == pytest.approx((0.6, 0.05))


@pytest.mark.parametrize("text", [
    timing(1.0, 0.5, 1.0, 0.5).replace("worst_slack fast hold 0.5\n", ""),
    timing(1.0, 0.5, 1.0, 0.5).replace("timing done\n", ""),
    timing(1.0, 0.5, 1.0, "nan"),
    timing(1.0, 0.5, 1.0, "0.5ns"),
    timing(1.0, 0.5, 1.0, 1e30),
    timing(1.0, 0.5, 1.0, 0.5).replace("fast setup", "typ setup"),
    timing(1.0, 0.5, 1.0, 0.5) + "worst_slack slow hold 0.4\n",
    "",
])
def test_missing_or_garbled_timing_fails(text):
    with pytest.raises(ReportError):
        slacks(text)


def test_unconstrained_paths_fail():
    with pytest.raises(ReportError, match="leave paths out"):
        slacks("Warning: There are 6 unconstrained endpoints.\n  d_meta[0]$_DFF_PN0_/D\n" + timing(1.0, 0.5, 1.0, 0.5))
    with pytest.raises(ReportError, match="leave paths out"):
        slacks(timing(1.0, 0.5, 1.0, 0.5) + "Warning: There is 1 input port missing set_input_delay.\n")


def test_flow_without_its_scripts_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        flow.run.main()
    assert stop.value.code == 1
