import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from moolark import flow  # noqa: E402
from moolark.flow import FlowReportError  # noqa: E402


# routing violations

def test_clean_route():
    assert flow.route_violations(CASES / "flow_route.json", CASES / "flow_route_drc_empty.rpt") == 0


def test_violations_counted():
    count = flow.route_violations(CASES / "flow_route_violations.json", CASES / "flow_route_drc_markers.rpt")
    assert count == 3


@pytest.mark.parametrize("metrics, report, message", [
    ("flow_route_missing.json", "flow_route_drc_empty.rpt", "no such file"),
    ("flow_route_cut.json", "flow_route_drc_empty.rpt", "not JSON"),
    ("flow_route_no_count.json", "flow_route_drc_empty.rpt", "no detailedroute__route__drc_errors"),
    ("flow_route_text_count.json", "flow_route_drc_empty.rpt", "not a count"),
    ("flow_route.json", "flow_route_drc_missing.rpt", "no such file"),
    ("flow_route.json", "flow_route_drc_markers.rpt", "router counts none"),
])
def test_bad_route_report_fails(metrics, report, message):
    with pytest.raises(FlowReportError, match=message):
        flow.route_violations(CASES / metrics, CASES / report)


# slack at both corners

def test_slacks_read():
    slacks = flow.corner_slacks(CASES / "flow_slack.rpt")
    assert slacks == pytest.approx({"setup_slow": 299.4124570801644, "hold_slow": 0.29459768791607693,
                                    "setup_fast": 299.76366415352874, "hold_fast": 0.12439591375742892})


def test_negative_slack_kept():
    assert flow.corner_slacks(CASES / "flow_slack_negative.rpt")["hold_slow"] == pytest.approx(-0.031)


@pytest.mark.parametrize("name, message", [
    ("flow_slack_absent.rpt", "no such file"),
    ("flow_slack_missing.rpt", "no hold_fast"),
    ("flow_slack_garbled.rpt", "cannot read 'Warning: no paths found'"),
    ("flow_slack_not_a_number.rpt", "not finite"),
    ("flow_slack_twice.rpt", "given twice"),
    ("flow_slack_empty_value.rpt", "cannot read 'hold_fast'"),
    ("flow_slack_no_path.rpt", "no path was timed"),
])
def test_bad_slack_report_fails(name, message):
    with pytest.raises(FlowReportError, match=message):
        flow.corner_slacks(CASES / name)


# figures of a whole run

def flow_run(tmp_path, slack="flow_slack.rpt", metrics="flow_route.json", drc="flow_route_drc_empty.rpt"):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / "6_corner_slack.rpt").write_text((CASES / slack).read_text())
    (reports / "5_route_drc.rpt").write_text((CASES / drc).read_text())
    (logs / "5_2_route.json").write_text((CASES / metrics).read_text())
    return reports, logs


def test_figures_take_the_worse_check(tmp_path):
    result = flow.figures(*flow_run(tmp_path))
    assert result == pytest.approx({"drc_violations": 0, "worst_slack_slow_ns": 0.29459768791607693,
                                    "worst_slack_fast_ns": 0.12439591375742892})


def test_command_prints_figures(tmp_path):
    reports, logs = flow_run(tmp_path, slack="flow_slack_negative.rpt")
    done = subprocess.run([sys.executable, "-m", "moolark.flow", str(reports), str(logs)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["drc_violations = 0", "worst_slack_slow_ns = -0.0310",
                                        "worst_slack_fast_ns = 0.1240"]


def test_command_fails_on_a_missing_report(tmp_path):
    reports, logs = flow_run(tmp_path)
    (reports / "6_corner_slack.rpt").unlink()
    done = subprocess.run([sys.executable, "-m", "moolark.flow", str(reports), str(logs)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "6_corner_slack.rpt: no such file" in done.stderr


def test_tiny_miss_never_prints_as_zero(tmp_path):
    reports, logs = flow_run(tmp_path, slack="flow_slack_tiny_miss.rpt")
    done = subprocess.run([sys.executable, "-m", "moolark.flow", str(reports), str(logs)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.splitlines()[1:] == ["worst_slack_slow_ns = -0.0001", "worst_slack_fast_ns = 0.0000"]
