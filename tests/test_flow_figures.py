import json
import subprocess
import sys
from pathlib import Path

import pytest

from flow.figures import FlowError, route_violations, worst_slack

ROOT = Path(__file__).resolve().parents[1]


def route_reports(folder, drc=0, antenna=0, markers=None, metrics=None):
    reports = folder / "reports"
    logs = folder / "logs"
    reports.mkdir()
    logs.mkdir()
    markers = drc if markers is None else markers
    (reports / "5_route_drc.rpt").write_text(
        "".join(f"violation type: Short\n\tsrcs: net{index} net{index + 1}\n" for index in range(markers)))
    if metrics is None:
        # the flow writes the antenna figure twice, the last after the final repair
        metrics = ('{"detailedroute__route__drc_errors": %d, "detailedroute__antenna__violating__nets": 9, '
                   '"detailedroute__antenna__violating__nets": %d}' % (drc, antenna))
    (logs / "5_2_route.json").write_text(metrics)
    return reports, logs


def slack_log(folder, text, name="slack_slow.log"):
    path = folder / name
    path.write_text(text)
    return path


def test_clean_route_counts_zero(tmp_path):
    assert route_violations(*route_reports(tmp_path)) == 0


def test_route_adds_markers_and_antenna_nets(tmp_path):
    assert route_violations(*route_reports(tmp_path, drc=2, antenna=1)) == 3


def test_route_report_against_metrics_fails(tmp_path):
    with pytest.raises(FlowError, match="lists 1 violations against 2"):
        route_violations(*route_reports(tmp_path, drc=2, markers=1))


def test_route_without_report_fails(tmp_path):
    reports, logs = route_reports(tmp_path)
    (reports / "5_route_drc.rpt").unlink()
    with pytest.raises(FlowError, match="missing"):
        route_violations(reports, logs)


@pytest.mark.parametrize("metrics", ['{"detailedroute__route__drc_errors": 0}', "{not json", ""])
def test_route_with_garbled_metrics_fails(tmp_path, metrics):
    with pytest.raises(FlowError, match="no routing figures"):
        route_violations(*route_reports(tmp_path, metrics=metrics))


@pytest.mark.parametrize("setup, hold, worst", [(5.0, 0.16, 0.16), (0.16, 5.0, 0.16), (2.5, -0.3, -0.3), (-1.2, 0.4, -1.2)])
def test_slack_is_worst_of_setup_and_hold(tmp_path, setup, hold, worst):
    log = slack_log(tmp_path, f"report\nsetup_ns = {setup:.4f}\nhold_ns = {hold:.4f}\n")
    assert worst_slack(log) == pytest.approx(worst)


@pytest.mark.parametrize("text, message", [
    ("setup_ns = 1.0\n", "found 0"),
    ("setup_ns = 1.0\nhold_ns = 0.2\nhold_ns = 0.3\n", "found 2"),
    ("setup_ns = 1.0\nhold_ns = 0,2\n", "unreadable"),
    ("setup_ns = 1000000000000000019884624838656.0000\nhold_ns = 0.2\n", "no path was timed"),
    ("setup_ns = nan\nhold_ns = 0.2\n", "no path was timed"),
    ("", "found 0"),
])
def test_garbled_slack_log_fails(tmp_path, text, message):
    with pytest.raises(FlowError, match=message):
        worst_slack(slack_log(tmp_path, text))


def test_missing_slack_log_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        worst_slack(tmp_path / "slack_fast.log")


def test_script_prints_figures_and_fails_on_a_gap(tmp_path):
    reports, logs = route_reports(tmp_path)
    slack_log(tmp_path, "setup_ns = 20.0\nhold_ns = 0.6\n", "slack_slow.log")
    slack_log(tmp_path, "setup_ns = 25.0\nhold_ns = 0.15\n", "slack_fast.log")
    command = [sys.executable, str(ROOT / "flow" / "figures.py"), str(reports), str(logs), str(tmp_path)]
    run = subprocess.run(command, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["route_violations = 0", "slack_slow_ns = 0.6000", "slack_fast_ns = 0.1500"]

    (tmp_path / "slack_fast.log").unlink()
    run = subprocess.run(command, capture_output=True, text=True)
    assert run.returncode != 0
    assert "slack_fast.log is missing" in run.stderr
    assert "slack_fast_ns" not in run.stdout
