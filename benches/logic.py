# Logic bench

import argparse
import ast
import os
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import cosim  # noqa: E402
from model.params import Params  # noqa: E402

LOGIC = ROOT / "tests" / "logic"
CASES = LOGIC / "cases.py"
RESET_SOURCES = [ROOT / "rtl" / "rq_ctrl.sv", LOGIC / "rq_ctrl_reset_tb.sv"]

# Cases known to fail, with the reason. They stay in and run, and count in listed_misses rather
# than in failed_cases.
LISTED_MISSES = {
    "amp_search_chosen_band": "the measured set gives band 010, chosen at 100 MHz, the start-up band's amplitude "
                              "code 0110, so the case cannot tell the two searches apart; "
                              "amp_search_chosen_band_98mhz makes the same checks in band 011",
}


# cosim.PARAMS was written by `signoff sim signoff/rhizo_quad.toml model --corner tt --out
# build/sim_model_tt` on commit f7eeeed (the drawn core's merged extraction from `make layout`,
# the kit's cells as laid out from `make cells`).
def read_params(path=cosim.PARAMS):
    """The cases' parameters; raises RuntimeError naming the file when it is missing or garbled."""
    try:
        return Params.from_json(path)
    except (OSError, ValueError, TypeError) as error:
        raise RuntimeError(f"the parameter file {path} is missing or garbled: {error}") from None


def case_names(text):
    """Names of the cocotb cases (async functions under @cocotb.test) in a module's text."""
    names = []
    for node in ast.parse(text).body:
        if isinstance(node, ast.AsyncFunctionDef) and any(_is_cocotb_test(d) for d in node.decorator_list):
            names.append(node.name)
    if not names:
        raise RuntimeError("no cocotb cases in the module")
    return names


def _is_cocotb_test(decorator):
    if isinstance(decorator, ast.Call):
        decorator = decorator.func
    return (isinstance(decorator, ast.Attribute) and decorator.attr == "test"
            and isinstance(decorator.value, ast.Name) and decorator.value.id == "cocotb")


def unknown_outputs(text):
    """The count that the reset test prints, from its output; raises unless printed exactly once."""
    found = re.findall(r"^unknown_outputs = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"the reset test printed unknown_outputs {len(found)} times")
    if not found[0].isdigit():
        raise RuntimeError(f"the reset test printed unknown_outputs = {found[0]}")
    return int(found[0])


def story_line(line):
    """A case's start, its own messages, its failure and its verdict, from a simulator log line."""
    started = re.search(r"running cases\.(\w+) \(\d+/\d+\)", line)
    if started:
        return f"{started.group(1)}"
    verdict = re.search(r"cocotb\.regression\s+cases\.(\w+) (passed|failed)", line)
    if verdict:
        return f"    {verdict.group(2)}"
    if "cocotb.rq_ctrl_harness" in line:
        return "    " + line.split("cocotb.rq_ctrl_harness", 1)[1].strip()
    if re.search(r"\b\w+Error: ", line):
        return "    " + line.strip()
    return None


def follow(path, done):
    """Print the story of a growing simulator log until done is set."""
    position = 0
    pending = ""
    while True:
        finished = done.wait(0.5)
        if path.exists():
            with open(path) as log:
                log.seek(position)
                pending += log.read()
                position = log.tell()
            *lines, pending = pending.split("\n")
            for line in lines:
                shown = story_line(line)
                if shown is not None:
                    print(f"logic: {shown}", flush=True)
        if finished:
            return


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def reset_test(folder, sources=RESET_SOURCES):
    """Icarus reset test: returns the number of output bits found unknown."""
    binary = folder / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in sources], check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    (folder / "reset_tb.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if line.startswith("unknown output"):
            print(f"logic: reset test: {line}", flush=True)
    return unknown_outputs(run.stdout)


def main():
    parser = argparse.ArgumentParser(description="rq_ctrl's cases against the loop model and its reset test")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/logic/bench"))
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    args = parser.parse_args()
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    names = case_names(CASES.read_text())
    if args.case:
        unknown = sorted(set(args.case) - set(names))
        if unknown:
            sys.exit(f"logic: no such case {', '.join(unknown)}")
        names = [name for name in names if name in args.case]
    print(f"logic: {len(names)} cases of rq_ctrl against the loop model, in Icarus under cocotb", flush=True)

    try:
        params = read_params()
        print(f"logic: parameters {cosim.PARAMS.relative_to(ROOT)}: {params.source}", flush=True)
        runner = cosim.build(folder, params.rising)
        done = threading.Event()
        outcome = {}

        def simulate():
            try:
                outcome.update(cosim.run_cases("cases", runner, folder, names))
            except Exception as error:  # reported below, after the log has been followed
                outcome["error"] = error
            finally:
                done.set()

        (folder / "cases.log").unlink(missing_ok=True)
        thread = threading.Thread(target=simulate)
        thread.start()
        follow(folder / "cases.log", done)
        thread.join()
        if "error" in outcome:
            raise RuntimeError(outcome["error"])

        failed = misses = 0
        for name in names:
            listed = LISTED_MISSES.get(name)
            if listed and outcome[name]:
                print(f"logic: {name} is a listed miss ({listed}) and passes now", flush=True)
            elif listed:
                print(f"logic: {name} failed, a listed miss: {listed}", flush=True)
                misses += 1
            else:
                failed += not outcome[name]

        print("logic: reset test in Icarus", flush=True)
        unknown = reset_test(folder)
    except (RuntimeError, OSError, subprocess.CalledProcessError) as error:
        print(f"logic: a simulation could not run: {error}", flush=True)
        sys.exit(1)

    print(f"logic: {child_cpu():.0f} s CPU in the simulators", flush=True)
    print(f"failed_cases = {failed}")
    print(f"listed_misses = {misses}")
    print(f"cases = {len(names)}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
