# ----------------------------------------------------------------------------
# test_flow_figures.py  Figures of the register flow from its reports
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DESIGN = Path("sky130hd") / "sopla_ctrl" / "base"
CLEAN_METRIC = '"detailedroute__route__drc_errors": 0,'


def flow(tmp_path: Path, drc_report: str | None = "", metrics=lambda text: text):
    """Runs flow/run.sh on a stand-in flow that leaves the given reports, and
    returns its exit code and output."""
    tree = tmp_path / "tree"
    for folder in ("logs", "reports", "results"):
        (tree / folder / DESIGN).mkdir(parents=True)
    route = (CASES / "flow_route.json").read_text()
    (tree / "logs" / DESIGN / "5_2_route.json").write_text(metrics(route))
    if drc_report is not None:
        (tree / "reports" / DESIGN / "5_route_drc.rpt").write_text(drc_report)
    shutil.copy(CASES / "flow_finish.rpt", tree / "reports" / DESIGN / "6_finish.rpt")
    for name in ("6_final.odb", "6_final.spef"):
        (tree / "results" / DESIGN / name).write_text("")

    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text("finish:\n\tcp -R $(STAND_IN_TREE)/. $(WORK_HOME)/\n")
    tools = tmp_path / "bin"
    tools.mkdir()
    openroad = tools / "openroad"
    openroad.write_text(f"#!/bin/sh\ncat {CASES / 'flow_slack.log'}\n")
    openroad.chmod(0o755)

    env = dict(os.environ, FLOW_HOME=str(home), PDK_ROOT=str(tmp_path / "pdk"),
               SIGNOFF_DIR=str(tmp_path / "work"), STAND_IN_TREE=str(tree),
               PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")
    result = subprocess.run(["sh", str(ROOT / "flow" / "run.sh")], env=env, capture_output=True,
                            text=True, check=False, timeout=60)
    return result.returncode, result.stdout, result.stderr


def figures(stdout: str) -> dict[str, str]:
    return dict(line.split(" = ") for line in stdout.splitlines())


def test_clean_route_reads_zero(tmp_path):
    status, stdout, _ = flow(tmp_path)
    assert status == 0
    # the case's finish report holds one slew violation
    assert figures(stdout) == {"violations": "1", "setup_slack_ns": "0.6227", "hold_slack_ns": "0.2314"}


def test_report_and_metrics_agree_on_violations(tmp_path):
    report = (CASES / "flow_route_drc.rpt").read_text()
    status, stdout, _ = flow(tmp_path, report,
                             lambda text: text.replace(CLEAN_METRIC, CLEAN_METRIC.replace("0", "2")))
    assert status == 0
    assert figures(stdout)["violations"] == "3"


@pytest.mark.parametrize("report, metric", [("", "3"), ("report", "0"), ("report", "1")])
def test_report_and_metrics_disagreeing_fail(tmp_path, report, metric):
    text = (CASES / "flow_route_drc.rpt").read_text() if report else ""
    status, stdout, stderr = flow(tmp_path, text,
                                  lambda route: route.replace(CLEAN_METRIC, CLEAN_METRIC.replace("0", metric)))
    assert status != 0
    assert stdout == ""
    assert "DRC violations" in stderr


def test_missing_drc_report_fails(tmp_path):
    status, stdout, stderr = flow(tmp_path, None)
    assert status != 0 and stdout == ""
    assert "5_route_drc.rpt" in stderr


@pytest.mark.parametrize("change", [
    lambda route: route.replace(CLEAN_METRIC + "\n", ""),
    lambda route: route.replace(CLEAN_METRIC, '"detailedroute__route__drc_errors": "",'),
    lambda route: route.replace(CLEAN_METRIC, '"detailedroute__route__drc_errors": -1,'),
    lambda route: route.replace(CLEAN_METRIC, CLEAN_METRIC + "\n" + CLEAN_METRIC),
])
def test_missing_or_garbled_drc_metric_fails(tmp_path, change):
    status, stdout, stderr = flow(tmp_path, "", change)
    assert status != 0 and stdout == ""
    assert "detailedroute__route__drc_errors" in stderr
