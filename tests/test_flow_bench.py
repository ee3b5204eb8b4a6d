"""Flow bench tests

The cases in tests/cases/flow are excerpts of one run's reports. In both corner files the worst
setup slack is slow's 1.3883 ns and the worst hold slack fast's -0.0312 ns, in either order;
finish.rpt's worst setup slack (1.39) agrees. route.log's router left 3 violations after larger
counts. corners_garbled.rpt has one number that can't be read.
"""

import pathlib
import shutil
import subprocess
import sys

import pytest

import flow

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
BENCH = ROOT / "benches" / "flow.py"


def run_tree(folder, corners="corners_slow_first.rpt", finish="finish.rpt", route="route.log"):
    """A finished run's folders in folder, with the named case files (None leaves one out)."""
    reports = folder / "reports" / flow.PART
    logs = folder / "logs" / flow.PART
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for case, target in ((corners, reports / "6_corners.rpt"), (finish, reports / "6_finish.rpt"),
                         (route, logs / "5_2_route.log")):
        if case is not None:
            shutil.copy(CASES / case, target)
    return folder


def read_bench(folder):
    return subprocess.run([sys.executable, str(BENCH), "--read", str(folder)],
                          capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("case", ["corners_slow_first.rpt", "corners_fast_first.rpt"])
def test_corners_known_answer(case):
    slacks = flow.corner_slacks((CASES / case).read_text())
    assert slacks == {"slow": {"setup": 1.3883, "hold": 0.2447}, "fast": {"setup": 2.9670, "hold": -0.0312}}
    assert flow.worst(slacks, "setup") == 1.3883
    assert flow.worst(slacks, "hold") == -0.0312


def test_finish_known_answer():
    assert flow.finish_setup_slack((CASES / "finish.rpt").read_text()) == 1.39


def test_violations_known_answer():
    assert flow.violations((CASES / "route.log").read_text()) == 3


@pytest.mark.parametrize("case", ["corners_slow_first.rpt", "corners_fast_first.rpt"])
def test_bench_prints_figures(tmp_path, case):
    result = read_bench(run_tree(tmp_path, corners=case))
    assert result.returncode == 0, result.stderr
    printed = [line for line in result.stdout.splitlines() if " = " in line]
    assert printed == ["setup_slack_ns = 1.3883", "hold_slack_ns = -0.0312", "violations = 3"]


@pytest.mark.parametrize("missing", ["corners", "finish", "route"])
def test_bench_missing_report_fails(tmp_path, missing):
    result = read_bench(run_tree(tmp_path, **{missing: None}))
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "can't read" in result.stderr


def test_bench_garbled_corner_fails(tmp_path):
    result = read_bench(run_tree(tmp_path, corners="corners_garbled.rpt"))
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "2.96.70" in result.stderr


@pytest.mark.parametrize("text", [
    "slow setup 1.3883\nslow hold 0.2447\nfast setup 2.9670\n",
    "slow setup 1.3883\nslow hold 0.2447\nslow hold 0.2447\nfast setup 2.9670\nfast hold 0.1\n",
    "slow setup 1.3883\nslow hold 0.2447\nfast setup 2.9670\nfast hold 0.1\nnokit setup 1.0\n",
    "slow setup 1.3883\nslow hold 0.2447\nfast setup 1000000000000000019884624838656.0000\nfast hold 0.1\n",
    "slow setup 1.3883\nslow hold 0.2447\nfast setup -\nfast hold 0.1\n",
    "slow setup 1.3883 ns\nslow hold 0.2447\nfast setup 2.9670\nfast hold 0.1\n",
    "",
])
def test_corners_garbled_or_incomplete(text):
    with pytest.raises(RuntimeError):
        flow.corner_slacks(text)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 1.39\nworst slack max 1.40\n",
    "worst slack max INF?\n",
])
def test_finish_garbled(text):
    with pytest.raises(RuntimeError):
        flow.finish_setup_slack(text)


@pytest.mark.parametrize("text", [
    "",
    "[INFO DRT-0199]   Number of violations = 3.\n",
    "[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0198] Complete detail routing.\n"
    "[INFO DRT-0199]   Number of violations = 5.\n",
    "[INFO DRT-0199]   Number of violations = 7.\n[INFO DRT-0199]   Number of violations = x.\n"
    "[INFO DRT-0198] Complete detail routing.\n",
])
def test_violations_garbled_or_unfinished(text):
    with pytest.raises(RuntimeError):
        flow.violations(text)


def test_corners_and_final_report_disagree(tmp_path):
    run_tree(tmp_path)
    finish = tmp_path / "reports" / flow.PART / "6_finish.rpt"
    finish.write_text(finish.read_text().replace("worst slack max 1.39", "worst slack max 2.97"))
    with pytest.raises(RuntimeError):
        flow.figures(tmp_path)


def test_failed_flow_fails(monkeypatch, tmp_path, capsys):
    def failed_run(work):
        work.mkdir(parents=True, exist_ok=True)
        (work / "run.log").write_text("make: *** [do-floorplan] Error 1\n")
        return 2
    monkeypatch.setattr(flow, "WORK", tmp_path / "work")
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setattr(flow, "RUN", tmp_path / "run.sh")
    monkeypatch.setattr(flow, "run_flow", failed_run)
    with pytest.raises(SystemExit) as stop:
        flow.main([])
    assert stop.value.code not in (0, None)
    assert " = " not in capsys.readouterr().out
