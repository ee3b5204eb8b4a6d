"""Settling run's halved-step check"""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pll  # noqa: E402

PS = 1e-12


def run_figures(wander, frequency, offset, step, cpu):
    return {"wander_ps": wander, "freq_err_ppm": frequency, "locked_offset_ps": offset, "max_step_s": step,
            "cpu_s": cpu, "times": [0.0], "errors": [0.0]}


NORMAL = run_figures(0.013, 0.062, 14.0, 500 * PS, 500.0)
HALVED = run_figures(0.011, 0.010, 15.5, 250 * PS, 900.0)


def run_bench(arguments, environment=None):
    """benches/pll.py with the given arguments; its exit status and output."""
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "pll.py"), *arguments], capture_output=True,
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
    figures = pll.halving_change(NORMAL, HALVED)
    assert figures["wander_ps_normal"] == 0.013
    assert figures["wander_ps_halved"] == 0.011
    assert figures["wander_ps_change"] == pytest.approx(-0.002, abs=1e-12)
    assert figures["freq_err_ppm_change"] == pytest.approx(-0.052, abs=1e-12)
    assert figures["locked_offset_ps_change"] == pytest.approx(1.5, abs=1e-12)
    assert figures["cpu_s_normal"] == 500.0
    assert figures["cpu_s_halved"] == 900.0


def test_change_changes_sign_with_the_runs_figures():
    rising = run_figures(0.020, 0.100, 12.0, 250 * PS, 900.0)
    figures = pll.halving_change(NORMAL, rising)
    assert figures["wander_ps_change"] == pytest.approx(0.007, abs=1e-12)
    assert figures["locked_offset_ps_change"] == pytest.approx(-2.0, abs=1e-12)


# the runs' time steps
def test_runs_given_in_the_wrong_order_fail():
    with pytest.raises(ValueError, match="not half"):
        pll.halving_change(HALVED, NORMAL)


@pytest.mark.parametrize("step", [500 * PS, 125 * PS, 240 * PS])
def test_a_step_that_is_not_half_fails(step):
    with pytest.raises(ValueError, match="not half"):
        pll.halving_change(NORMAL, dict(HALVED, max_step_s=step))


# missing or garbled figures
@pytest.mark.parametrize("key", ["wander_ps", "freq_err_ppm", "locked_offset_ps", "max_step_s", "cpu_s"])
def test_a_missing_figure_fails(key):
    short = {name: value for name, value in HALVED.items() if name != key}
    with pytest.raises(ValueError, match=f"halved run: no {key}"):
        pll.halving_change(NORMAL, short)
    with pytest.raises(ValueError, match=f"normal run: no {key}"):
        pll.halving_change({name: value for name, value in NORMAL.items() if name != key}, HALVED)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "0.01"])
def test_a_garbled_figure_fails(value):
    with pytest.raises(ValueError, match="wander_ps is"):
        pll.halving_change(NORMAL, dict(HALVED, wander_ps=value))


# the command
def test_halved_belongs_to_the_loop_mode(tmp_path):
    status, output = run_bench(["model", "--halved", str(tmp_path / "params_tt.json")],
                               signoff_environment(tmp_path))
    assert status == 2
    assert "--halved belongs to the loop mode" in output


def test_halved_without_its_parameters_fails(tmp_path):
    status, output = run_bench(["loop", "--halved", str(tmp_path / "params_tt.json")],
                               signoff_environment(tmp_path))
    assert status == 1
    assert "failed" in output and "params_tt.json" in output


def test_halved_with_garbled_parameters_fails(tmp_path):
    path = tmp_path / "params_tt.json"
    path.write_text('{"corner": "tt", "fref": ')
    status, output = run_bench(["loop", "--halved", str(path)], signoff_environment(tmp_path))
    assert status == 1
    assert "not JSON" in output


def test_halved_with_another_corners_parameters_fails(tmp_path):
    data = json.loads((ROOT / "tests" / "cases" / "model_params_tt.json").read_text())
    data["corner"] = "ss"
    path = tmp_path / "params_ss.json"
    path.write_text(json.dumps(data))
    status, output = run_bench(["loop", "--halved", str(path)], signoff_environment(tmp_path))
    assert status == 1
    assert "fitted at ss" in output
