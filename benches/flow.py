# Flow bench: rq_ctrl through OpenROAD-flow-scripts for sky130hd (flow/run.sh), from a clean
# build/flow, then the routed design's worst slack over the slow and fast corners and the router's
# violations, each read from the flow's own reports and logs. The installed flow's lvs target
# fails, so this bench runs no LVS: that is for Magic and Netgen.

import argparse
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RUN = ROOT / "flow" / "run.sh"
# the flow's folders below its work folder: platform, design, variant
PART = Path("sky130hd") / "rq_ctrl" / "base"
CORNERS = ("slow", "fast")

# flow/corners.tcl, run in the final report's session (extracted parasitics, the SDC's 5 % derate),
# writes one line for each corner and check, "slow setup 1.3883"; lines starting with # are notes.
CORNER_LINE = re.compile(r"^(\S+) (setup|hold) (-?\d+\.\d+)$")
# the stock final report, section "finish report_worst_slack": "worst slack max 1.39", the worst
# setup slack over all corners, printed to two decimals
FINISH_LINE = re.compile(r"^worst slack max (\S+)$", re.MULTILINE)
# the detailed router's log prints "[INFO DRT-0199]   Number of violations = 7." after each
# iteration; the last one is what the router left, and "[INFO DRT-0198] Complete detail routing."
# follows it when the router has finished
VIOLATIONS_LINE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
DONE_LINE = "[INFO DRT-0198] Complete detail routing."

# A slack this large means that nothing was timed at that corner (OpenSTA's infinity).
NO_PATH_NS = 1000.0
# the final report prints two decimals
FINISH_DIGITS_NS = 0.006


def read(path):
    """A report's text; raises if it is missing."""
    try:
        return Path(path).read_text()
    except OSError as error:
        raise RuntimeError(f"can't read {path}: {error.strerror}") from None


def corner_slacks(text, corners=CORNERS):
    """{corner: {"setup": ns, "hold": ns}} from flow/corners.tcl's report; raises on a garbled,
    repeated or missing line, or on a corner with nothing timed."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise RuntimeError(f"line {number} of the corners' report can't be read: {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if corner not in corners:
            raise RuntimeError(f"line {number} names corner {corner}, not one of {', '.join(corners)}")
        if check in found.get(corner, {}):
            raise RuntimeError(f"the corners' report gives {corner} {check} twice")
        if abs(value) >= NO_PATH_NS:
            raise RuntimeError(f"{corner} {check} slack is {value} ns: nothing was timed there")
        found.setdefault(corner, {})[check] = value
    for corner in corners:
        for check in ("setup", "hold"):
            if check not in found.get(corner, {}):
                raise RuntimeError(f"the corners' report has no {check} slack at {corner}")
    return found


def worst(slacks, check):
    """The worst (least) slack of one check over the corners."""
    return min(by_check[check] for by_check in slacks.values())


def finish_setup_slack(text):
    """The stock final report's worst setup slack over all corners; raises unless it is printed
    exactly once as a number."""
    found = FINISH_LINE.findall(text)
    if len(found) != 1:
        raise RuntimeError(f"the final report gives its worst setup slack {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise RuntimeError(f"the final report's worst setup slack reads {found[0]!r}") from None


def violations(text):
    """Violations left by the detailed router: its last count, which must come before its end."""
    count = None
    done = False
    for line in text.splitlines():
        line = line.rstrip()
        if "DRT-0199" in line:
            match = VIOLATIONS_LINE.match(line)
            if not match:
                raise RuntimeError(f"the router's violation count can't be read: {line!r}")
            count = int(match.group(1))
            done = False
        elif line == DONE_LINE:
            done = True
    if count is None:
        raise RuntimeError("the router's log gives no violation count")
    if not done:
        raise RuntimeError("the router's log does not end its detailed routing after its last count")
    return count


def figures(work):
    """The three figures and the slack at each corner from a finished run in work."""
    reports = Path(work) / "reports" / PART
    logs = Path(work) / "logs" / PART
    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    setup = worst(slacks, "setup")
    stock = finish_setup_slack(read(reports / "6_finish.rpt"))
    if abs(stock - setup) > FINISH_DIGITS_NS:
        raise RuntimeError(f"the corners give a worst setup slack of {setup} ns, the final report {stock}")
    left = violations(read(logs / "5_2_route.log"))
    return {"setup_slack_ns": setup, "hold_slack_ns": worst(slacks, "hold"), "violations": left}, slacks


def run_flow(work):
    """The whole flow from an empty work folder, its output in work/run.log; returns its exit code."""
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    with open(work / "run.log", "w") as log:
        return subprocess.run([str(RUN)], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description="rq_ctrl's OpenROAD flow and its routed figures")
    parser.add_argument("--read", nargs="?", const=str(WORK), metavar="WORK",
                        help=f"only read the reports of a finished run (default {WORK.relative_to(ROOT)})")
    args = parser.parse_args(argv)

    if args.read is None:
        work = WORK
        print(f"flow: rq_ctrl through {RUN.relative_to(ROOT)} in {work.relative_to(ROOT)}", flush=True)
        start = time.monotonic()
        code = run_flow(work)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"flow: {time.monotonic() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU",
              flush=True)
        if code != 0:
            tail = (work / "run.log").read_text(errors="replace").splitlines()[-15:]
            for line in tail:
                print(f"flow: {line}")
            sys.exit(f"flow: the flow failed (exit {code}); its log is {work / 'run.log'}")
    else:
        work = Path(args.read)

    try:
        found, slacks = figures(work)
    except RuntimeError as error:
        sys.exit(f"flow: {error}")
    for corner, by_check in slacks.items():
        print(f"flow: {corner}: setup slack {by_check['setup']:.4f} ns, hold slack {by_check['hold']:.4f} ns")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"violations = {found['violations']}")


if __name__ == "__main__":
    main()
