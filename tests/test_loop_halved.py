"""Loop bench command and its halved-step check"""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop as bench  # noqa: E402


def pair_figures(share, agree, bandwidth, damping, charge, steps):
    return {"correction_share": share, "agree_pct": agree, "bw_fit_mhz": bandwidth, "damping_fit": damping,
            "charge_difference_fc": charge, "steps": steps}


NORMAL = pair_figures(0.80, 6.2, 2.10, 0.62, 104.0, 50)
HALVED = pair_figures(0.79, 6.9, 2.05, 0.60, 102.7, 100)


def run_bench(arguments, environment=None):
    """benches/loop.py with the given arguments; its exit status and output."""
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py"), *arguments], capture_output=True,
                          text=True, env=environment, cwd=ROOT, timeout=120)
    print(done.stdout + done.stderr)
    return done.returncode, done.stdout + done.stderr


def signoff_environment(folder):
    """A corner set as signoff sets it, with empty header and netlist files."""
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_FREF_MHZ="100",
                SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder / "run"))


# change of each figure
def test_change_is_halved_minus_normal():
    figures = bench.halving_change(NORMAL, HALVED)
    assert figures["correction_share_normal"] == 0.80
    assert figures["correction_share_halved"] == 0.79
    assert figures["correction_share_change"] == pytest.approx(-0.01, abs=1e-12)
    assert figures["agree_pct_change"] == pytest.approx(0.7, abs=1e-12)
    assert figures["bw_fit_mhz_change"] == pytest.approx(-0.05, abs=1e-12)
    assert figures["charge_difference_fc_change"] == pytest.approx(-1.3, abs=1e-12)


def test_change_changes_sign_with_the_runs_figures():
    rising = pair_figures(0.85, 5.0, 2.30, 0.70, 110.0, 100)
    figures = bench.halving_change(NORMAL, rising)
    assert figures["correction_share_change"] == pytest.approx(0.05, abs=1e-12)
    assert figures["agree_pct_change"] == pytest.approx(-1.2, abs=1e-12)


# the runs' time steps
def test_runs_given_in_the_wrong_order_fail():
    with pytest.raises(ValueError, match="not twice"):
        bench.halving_change(HALVED, NORMAL)


@pytest.mark.parametrize("steps", [50, 75, 200])
def test_steps_that_are_not_twice_fail(steps):
    with pytest.raises(ValueError, match="not twice"):
        bench.halving_change(NORMAL, dict(HALVED, steps=steps))


# missing or garbled figures
@pytest.mark.parametrize("key", list(bench.HALVED_FIGURES) + ["steps"])
def test_a_missing_figure_fails(key):
    short = {name: value for name, value in HALVED.items() if name != key}
    with pytest.raises(ValueError, match=f"halved runs: no {key}"):
        bench.halving_change(NORMAL, short)
    with pytest.raises(ValueError, match=f"normal runs: no {key}"):
        bench.halving_change({name: value for name, value in NORMAL.items() if name != key}, HALVED)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "0.8", True])
def test_a_garbled_figure_fails(value):
    with pytest.raises(ValueError, match="correction_share is"):
        bench.halving_change(NORMAL, dict(HALVED, correction_share=value))


# the command
def test_bench_outside_signoff_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    status, output = run_bench([], environment)
    assert status == 1
    assert "run through signoff" in output


def test_halved_without_its_parameters_fails(tmp_path):
    status, output = run_bench(["--halved", str(tmp_path / "params_tt.json")], signoff_environment(tmp_path))
    assert status == 1
    assert "failed" in output and "params_tt.json" in output


def test_halved_with_garbled_parameters_fails(tmp_path):
    path = tmp_path / "params_tt.json"
    path.write_text('{"corner": "tt", "fref": ')
    status, output = run_bench(["--halved", str(path)], signoff_environment(tmp_path))
    assert status == 1
    assert "not JSON" in output


def test_halved_with_another_corners_parameters_fails(tmp_path):
    data = json.loads((ROOT / "tests" / "cases" / "model_params_tt.json").read_text())
    data["corner"] = "ss"
    path = tmp_path / "params_ss.json"
    path.write_text(json.dumps(data))
    status, output = run_bench(["--halved", str(path)], signoff_environment(tmp_path))
    assert status == 1
    assert "fitted at ss" in output


def test_model_bench_has_no_loop_mode(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "pll.py"), "loop"], capture_output=True,
                          text=True, env=signoff_environment(tmp_path), cwd=ROOT, timeout=120)
    assert done.returncode == 2
