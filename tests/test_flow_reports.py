import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
from reports import (ReportError, cell_figures, route_violations, total_power_mw,  # noqa: E402
                     worst_slacks)

# the lines the readers use, typed in from one run of flow/flow.py
CASES = {
    "sta_slow": """check_setup clean
worst slack max 1.0781
worst slack min 0.5246
""",
    "power_typical": """check_setup clean
annotated flip-flops: edges 10 timer 7
Group                   Internal   Switching     Leakage       Total
                           Power       Power       Power       Power (Watts)
--------------------------------------------------------------------
Sequential           1.68756e-04 2.63012e-05 6.96917e-10 1.95058e-04  45.4%
Combinational        2.04399e-05 1.90752e-05 1.87791e-09 3.95170e-05   9.2%
Clock                1.40451e-04 5.50243e-05 1.15467e-10 1.95475e-04  45.5%
--------------------------------------------------------------------
Total                3.29647e-04 1.00401e-04 2.69029e-09 4.30050e-04 100.0%
""",
    "route": """{"detailedroute__route__drc_errors__iter:0": 243,
 "detailedroute__route__drc_errors__iter:1": 85,
 "detailedroute__route__drc_errors__iter:2": 67,
 "detailedroute__route__drc_errors__iter:3": 0,
 "detailedroute__route__drc_errors": 0}
""",
    "report": """{"finish__design__instance__count__class:fill_cell": 1493,
 "finish__design__instance__count": 906,
 "finish__design__instance__area": 6433.67,
 "finish__design__instance__count__stdcell": 906,
 "finish__design__instance__area__stdcell": 6433.67}
""",
}


def case(name):
    return CASES[name]


def test_slacks_of_the_slow_corner():
    assert worst_slacks(case("sta_slow")) == (1.0781, 0.5246)


def test_negative_slack_keeps_its_sign():
    text = case("sta_slow").replace("worst slack min 0.5246", "worst slack min -0.0312")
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
    text = case("sta_slow").replace(*edit)
    assert text != case("sta_slow")
    with pytest.raises(ReportError):
        worst_slacks(text)


def test_empty_timing_log_fails():
    with pytest.raises(ReportError):
        worst_slacks("")


def test_power_at_typical_in_mw():
    # report_power's Total column, 4.30050e-04 W
    assert total_power_mw(case("power_typical")) == pytest.approx(0.430050, rel=1e-6)


@pytest.mark.parametrize("edit", [
    ("4.30050e-04 100.0%", "8.60100e-04 100.0%"),             # parts no longer add up
    ("Total                3.29647e-04", "Totl                3.29647e-04"),
    ("Group ", "Groups "),                                    # no table
    ("annotated flip-flops: edges 10 timer 7", "annotated flip-flops: edges 0 timer 7"),
])
def test_broken_power_log_fails(edit):
    text = case("power_typical").replace(*edit)
    assert text != case("power_typical")
    with pytest.raises(ReportError):
        total_power_mw(text)


def test_route_violations_after_the_last_iteration():
    # 243, 85 and 67 after the first iterations, none after the last
    assert route_violations(case("route")) == 0
    text = case("route").replace('"detailedroute__route__drc_errors": 0',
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
    assert cell_figures(case("report")) == (906, pytest.approx(6433.67))


def test_cells_without_area_fail():
    text = case("report").replace('"finish__design__instance__area__stdcell"', '"area"')
    with pytest.raises(ReportError):
        cell_figures(text)


def test_flow_without_its_tools_fails_and_prints_no_figure(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    command = [sys.executable, os.path.join(ROOT, "flow", "flow.py"), "--out", str(tmp_path / "run")]
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing tools" in result.stderr
    assert " = " not in result.stdout
