"""The logic's RTL against the loop model"""

import contextlib
import json
import math
import os
import pathlib
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent import futures

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOGIC = ROOT / "tests" / "logic"
# The logic bench's parameters: params_tt.json as the model bench writes it in its run folder
# (spec/model/tt/) at tt, copied unchanged; its source field names the generator, and
# benches/logic.py names the run.
PARAMS = ROOT / "tests" / "cases" / "params_tt.json"
SOURCES = (ROOT / "rtl" / "rq_ctrl.sv", LOGIC / "rq_ctrl_harness.sv")
TOPLEVEL = "rq_ctrl_harness"
SEED = 1

# settled phase error: the loop rows' wander limit
SETTLED_S = 20e-12
FINAL_CYCLES = 64


def settled_time(times, errors, tolerance=SETTLED_S, final_cycles=FINAL_CYCLES):
    """First time after which the phase error stays within tolerance of its final value.

    times and errors: the reference edges and the divided minus reference edge at each.
    The final value is the mean of the last final_cycles errors, which must lie within
    tolerance of it. Raises ValueError on too few or unequal points or an unsettled end."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or len(errors) < 2 * final_cycles:
        raise ValueError(f"{len(errors)} phase errors against {len(times)} times, too few to judge settling")
    if not np.all(np.isfinite(errors)) or np.any(np.diff(times) <= 0):
        raise ValueError("phase errors not finite or times not rising")
    final = np.mean(errors[-final_cycles:])
    outside = np.flatnonzero(np.abs(errors - final) > tolerance)
    if len(outside) == 0:
        return times[0]
    if outside[-1] >= len(errors) - final_cycles:
        raise ValueError("phase error not settled at the end of the run")
    return times[outside[-1] + 1]


def read_results(path):
    """Each case's name and whether it passed, from a cocotb results file (JUnit XML).

    A skipped case has not passed. A missing, unreadable or empty file raises RuntimeError."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: no results, the simulation did not finish")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise RuntimeError(f"{path}: unreadable results ({error})") from error
    results = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise RuntimeError(f"{path}: a case without a name")
        if name in results:
            raise RuntimeError(f"{path}: case {name} twice")
        results[name] = all(case.find(tag) is None for tag in ("failure", "error", "skipped"))
    if not results:
        raise RuntimeError(f"{path}: no cases")
    return results


@contextlib.contextmanager
def _simulation_environment():
    """Python path for the simulator's interpreter, outside any pytest run's view."""
    saved_path = list(sys.path)
    # The runner changes its result file and exits when it sees a pytest test running.
    saved_test = os.environ.pop("PYTEST_CURRENT_TEST", None)
    sys.path[:0] = [str(ROOT), str(LOGIC)]
    try:
        yield
    finally:
        sys.path[:] = saved_path
        if saved_test is not None:
            os.environ["PYTEST_CURRENT_TEST"] = saved_test


def build(folder, rising=True):
    """Compile rq_ctrl and its harness for Icarus; returns the runner that runs them.

    rising: the oscillator's frequency rises with VCTRL (Params.rising)."""
    from cocotb_tools.runner import get_runner

    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    with _simulation_environment():
        runner.build(
            sources=list(SOURCES), hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build",
            timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log",
            parameters={"KVCO_POSITIVE": int(bool(rising))},
        )
    return runner


def run_cases(module, runner, folder, cases=None, environment=None):
    """Run cocotb cases of a module in tests/logic; returns read_results of them.

    The simulator's output goes to MODULE.log in folder. Raises RuntimeError when the
    simulation cannot run or reports other cases than those asked for."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / f"{module}.xml"
    results.unlink(missing_ok=True)
    extra = {"COCOTB_RANDOM_SEED": str(SEED), "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}
    extra.update(environment or {})
    with _simulation_environment():
        try:
            runner.test(
                hdl_toplevel=TOPLEVEL, test_module=module, testcase=cases, build_dir=runner.build_dir,
                test_dir=folder, results_xml=str(results), extra_env=extra, log_file=folder / f"{module}.log",
            )
        except SystemExit as stop:
            raise RuntimeError(f"the simulation of {module} failed (exit {stop.code})") from None
    outcome = read_results(results)
    if cases is not None and sorted(outcome) != sorted(cases):
        raise RuntimeError(f"{module}: ran {sorted(outcome)}, not {sorted(cases)}")
    return outcome


def read_cold_start(path, params):
    """Lock time (us), band and settled VCTRL (V) from a cold start's result file.

    Raises RuntimeError on a missing or garbled file, a band the parameters lack, or a lock time
    or VCTRL that is not a finite number in range (VCTRL within the supply)."""
    path = pathlib.Path(path)
    try:
        result = json.loads(path.read_text())
        lock_s, band, vctrl = result["lock_s"], result["band"], result["vctrl_v"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RuntimeError(f"{path}: no lock time, band and VCTRL ({error})") from error
    for name, value in (("lock time", lock_s), ("VCTRL", vctrl)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RuntimeError(f"{path}: {name} {value!r}")
    if not lock_s > 0:
        raise RuntimeError(f"{path}: lock time {lock_s!r}")
    if isinstance(band, bool) or not isinstance(band, int) or band not in params.bands:
        raise RuntimeError(f"{path}: band {band!r} is not one of the parameters' bands")
    if not 0 <= vctrl <= params.vdd:
        raise RuntimeError(f"{path}: VCTRL {vctrl!r} V lies outside 0 to {params.vdd:g} V")
    return {"lock_us": float(lock_s) * 1e6, "band": band, "vctrl": float(vctrl)}


def cold_start(params, folder):
    """Lock time (us), band and settled VCTRL (V) of a cold start, RTL against the model.

    Runs rq_ctrl from reset in Icarus under cocotb with the model at params. Raises
    RuntimeError when the case cannot run, does not lock, or ends in cal_fail or lol."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params_file = folder / "cold_start_params.json"
    result_file = folder / "cold_start.json"
    result_file.unlink(missing_ok=True)
    params.to_json(params_file)
    outcome = run_cases(
        "cold_start", build(folder, params.rising), folder,
        environment={"RQ_PARAMS": str(params_file), "RQ_RESULT": str(result_file)},
    )
    if not all(outcome.values()):
        raise RuntimeError(f"cold start failed at {params.corner}, {params.fref / 1e6:g} MHz: see "
                           f"{folder / 'cold_start.xml'}")
    return read_cold_start(result_file, params)


def cold_start_lock_us(params, folder):
    """Time from reset release to locked with the phase error settled (us), RTL against the model."""
    return cold_start(params, folder)["lock_us"]


def _timed_cold_start(params, folder):
    began = time.monotonic()
    result = cold_start(params, folder)
    return dict(result, wall_s=time.monotonic() - began)


def cold_starts(runs, processes):
    """cold_start of each (params, folder) in runs, at most `processes` side by side, each in a
    process of its own (the simulator's runner changes the process's paths and environment).

    Returns, in the order of runs, each result or the exception that its run raised."""
    if processes < 1:
        raise ValueError(f"{processes} processes")
    with futures.ProcessPoolExecutor(max_workers=processes) as pool:
        jobs = [pool.submit(_timed_cold_start, params, str(folder)) for params, folder in runs]
        futures.wait(jobs)
    return [job.exception() or job.result() for job in jobs]
