import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "flow"))
from reports import (ReportError, cell_figures, route_violations, total_power_mw,  # noqa: E402
                     worst_slacks)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_slacks_of_the_slow_corner():
    # excerpt of build/flow/sta_slow.log: setup 1.0781 ns on the edge counter, hold 0.5246 ns
    assert worst_slacks(case("flow_sta_slow.log")) == (1.0781, 0.5246)


def test_negative_slack_keeps_its_sign():
    text = case("flow_sta_slow.log").replace("worst slack min 0.5246", "worst slack min -0.0312")
    assert worst_slacks(text) == (1.0781, -0.0312)


@pytest.mark.parametrize("edit", [
    ("worst slack min 0.5246\n", ""),                         # cut short
    ("worst slack max 1.0781", "worst slack max INF"),        # no constrained path
    ("worst slack max 1.0781", "worst slack max 1.0000e+30"),
    ("worst slack max 1.0781", "worst slack max 1.07.81"),    # garbled
    ("check_setup clean\n", ""),                              # check_setup failed
    ("worst slack min 0.5246\n", "worst slack min 0.5246\nworst slack min 0.1\n"),
])
def test_broken_timing_log_fails(edit):
    text = case("flow_sta_slow.log").replace(*edit)
    assert text != case("flow_sta_slow.log")
    with pytest.raises(ReportError):
        worst_slacks(text)


def test_empty_timing_log_fails():
    with pytest.raises(ReportError):
        worst_slacks("")


def test_power_at_typical_in_mw():
    # report_power's Total column, 4.30050e-04 W
    assert total_power_mw(case("flow_power_typical.log")) == pytest.approx(0.430050, rel=1e-6)


@pytest.mark.parametrize("edit", [
    ("4.30050e-04 100.0%", "8.60100e-04 100.0%"),             # parts no longer add up
    ("Total                3.29647e-04", "Totl                3.29647e-04"),
    ("Group ", "Groups "),                                    # no table
    ("annotated flip-flops: edges 10 timer 7", "annotated flip-flops: edges 0 timer 7"),
])
def test_broken_power_log_fails(edit):
    text = case("flow_power_typical.log").replace(*edit)
    assert text != case("flow_power_typical.log")
    with pytest.raises(ReportError):
        total_power_mw(text)


def test_route_violations_after_the_last_iteration():
    # 243, 85 and 67 after the first iterations, none after the last
    assert route_violations(case("flow_5_2_route.json")) == 0
    text = case("flow_5_2_route.json").replace('"detailedroute__route__drc_errors": 0',
                                               '"detailedroute__route__drc_errors": 7')
    assert route_violations(text) == 7


@pytest.mark.parametrize("text", [
    "",
    "{",
    "[]",
    '{"detailedroute__route__drc_errors__iter:0": 243}',
    '{"detailedroute__route__drc_errors": "N/A"}',
    '{"detailedroute__route__drc_errors": -1}',
])
def test_broken_route_metrics_fail(text):
    with pytest.raises(ReportError):
        route_violations(text)


def test_cells_and_area():
    # standard cells with well taps, not the 1493 fill cells
    assert cell_figures(case("flow_6_report.json")) == (906, pytest.approx(6433.67))


def test_cells_without_area_fail():
    text = case("flow_6_report.json").replace('"finish__design__instance__area__stdcell"', '"area"')
    with pytest.raises(ReportError):
        cell_figures(text)


def test_flow_without_its_tools_fails_and_prints_no_figure(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    command = [sys.executable, os.path.join(ROOT, "flow", "flow.py"), "--out", str(tmp_path / "run")]
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing tools" in result.stderr
    assert " = " not in result.stdout
