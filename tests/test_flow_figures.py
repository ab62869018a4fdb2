import os
import subprocess
from pathlib import Path

import pytest

from flow import flow_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ROUTE = CASES / "flow_route.json"
SLOW = CASES / "flow_sta_slow.rpt"
FAST = CASES / "flow_sta_fast.rpt"


def test_final_route_count_is_read():
    assert flow_figures.route_violations(ROUTE.read_text()) == 2


def test_hold_worse_than_setup():
    assert flow_figures.corner_slack(SLOW.read_text(), "slow") == pytest.approx(0.2218, abs=1e-6)


def test_setup_worse_than_hold():
    assert flow_figures.corner_slack(FAST.read_text(), "fast") == pytest.approx(-0.0870, abs=1e-6)


def test_three_lines_printed(capsys):
    assert flow_figures.main([str(ROUTE), str(SLOW), str(FAST)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["route_violations = 2", "slack_slow_ns = 0.2218", "slack_fast_ns = -0.0870"]


def test_missing_report_prints_nothing(tmp_path, capsys):
    assert flow_figures.main([str(ROUTE), str(tmp_path / "sta_slow.log"), str(FAST)]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_route_metrics_refused():
    with pytest.raises(flow_figures.Refused, match="not JSON"):
        flow_figures.route_violations((CASES / "flow_route_garbled.json").read_text())


def test_route_metrics_without_the_final_count_refused():
    text = ROUTE.read_text().replace('"detailedroute__route__drc_errors":', '"detailedroute__route__drc_errors__iter:3":')
    with pytest.raises(flow_figures.Refused, match="no detailedroute__route__drc_errors"):
        flow_figures.route_violations(text)


def test_truncated_corner_report_refused():
    with pytest.raises(flow_figures.Refused, match="worst max slack"):
        flow_figures.corner_slack((CASES / "flow_sta_truncated.rpt").read_text(), "slow")


@pytest.mark.parametrize("old, new, message", [
    ("worst slack max 1.1908", "worst slack max INF", "worst max slack"),
    ("worst slack min 0.2218", "worst slack min 0.2218\nworst slack min 0.5000", "worst min slack"),
    ("clocked 17", "clocked 0", "0 of 17 registers"),
    ("corner slow", "corner fast", "expected slow"),
])
def test_garbled_corner_report_refused(old, new, message):
    text = SLOW.read_text()
    assert old in text
    with pytest.raises(flow_figures.Refused, match=message):
        flow_figures.corner_slack(text.replace(old, new), "slow")


def test_failed_flow_prints_no_figure(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "no_flow"))
    run = subprocess.run(["bash", str(ROOT / "flow" / "run_flow.sh"), str(tmp_path / "work")],
                         cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert run.stdout == ""
