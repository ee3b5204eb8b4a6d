"""QVCO mode bench known answer"""

# A copy of the QVCO with its quadrature coupling reversed favours Q leading I, so the
# mode bench must find I leading Q in none of its eight starts. One hand run at tt takes
# about three minutes of CPU.

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "qvco_reversed_coupling.patch"


def copy_project(target):
    for folder in ("spice", "benches"):
        shutil.copytree(ROOT / folder, target / folder, ignore=shutil.ignore_patterns("__pycache__"))


def run_modes(root):
    result = subprocess.run([sys.executable, "benches/qvco_modes.py"], cwd=root,
                            capture_output=True, text=True, timeout=1800)
    print(result.stdout[-3000:], result.stderr[-2000:])
    assert result.returncode == 0, "the mode bench failed to run"
    counts = re.findall(r"^i_leads_q = (\d+)$", result.stdout, re.MULTILINE)
    assert len(counts) == 1, "the mode bench printed no i_leads_q"
    return int(counts[0])


def test_patch_says_it_is_deliberate():
    head = PATCH.read_text().splitlines()[:3]
    assert any("deliberate test bug" in line for line in head)


@pytest.mark.slow
def test_reversed_coupling_scores_none(tmp_path):
    copy_project(tmp_path)
    applied = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, f"the patch no longer fits spice/rq_qvco.spice\n{applied.stdout}"
    assert run_modes(tmp_path) == 0
