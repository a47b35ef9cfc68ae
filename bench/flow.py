"""Flow bench: the stock ORFS asap7 flow on mist_quad_ctrl, with its slack and router figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import common, spice

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = "mist_quad_ctrl"
STAGE_FOLDERS = ("logs", "objects", "reports", "results")

SLACK_LINE = re.compile(r"^(\w+)\s+(\w+)\s+(-?\d+(?:\.\d+)?)\s+(\S+)$")
VIOLATIONS_LINE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


class FlowError(Exception):
    pass


def run_folder(argv=None):
    parser = argparse.ArgumentParser(description="MIST-QUAD logic flow bench")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    return common.command_folder("flow", args.folder)


def stage_path(work, kind, name):
    return work / kind / "asap7" / DESIGN / "base" / name


def read_report(path):
    if not path.is_file():
        raise FlowError(f"the flow left no {path}")
    return path.read_text()


def parse_corner_slack(text, checks=(("setup", "slow"), ("hold", "fast"))):
    """Worst slack in ns of each (check, corner) asked for, from flow/corner_slack.tcl's report.

    Every line other than a comment must read 'check corner slack endpoint'. A check asked for must
    appear exactly once, at its own corner.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"unreadable slack line {number}: {line!r}")
        check, corner, slack, endpoint = match.groups()
        if check in found:
            raise FlowError(f"slack of {check} given twice")
        found[check] = (corner, float(slack), endpoint)

    slacks = {}
    for check, corner in checks:
        if check not in found:
            raise FlowError(f"no {check} slack in the report")
        if found[check][0] != corner:
            raise FlowError(f"{check} slack is at corner {found[check][0]}, expected {corner}")
        slacks[check] = found[check][1:]
    return slacks


def parse_route_violations(text):
    """The detailed router's violations after its last iteration, from its log."""
    if ROUTE_DONE not in text:
        raise FlowError("the detailed router did not complete")
    counts = []
    for line in text.splitlines():
        if "Number of violations" not in line:
            continue
        match = VIOLATIONS_LINE.match(line.strip())
        if not match:
            raise FlowError(f"unreadable violation count: {line.strip()!r}")
        counts.append(int(match[1]))
    if not counts:
        raise FlowError("the router's log gives no violation count")
    return counts[-1]


def read_figures(work):
    """Slack at each check's own corner and the router's violations, from a finished run's folder."""
    # The final report falls back to estimated parasitics when extraction is off, so the SPEF must exist.
    if not stage_path(work, "results", "6_final.spef").is_file():
        raise FlowError("the flow extracted no parasitics (6_final.spef)")
    slacks = parse_corner_slack(read_report(stage_path(work, "reports", "6_corner_slack.rpt")))
    violations = parse_route_violations(read_report(stage_path(work, "logs", "5_2_route.log")))
    return slacks, violations


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME must name the ORFS flow folder")

    # Each run starts from the RTL, because make would otherwise keep any stage that is still up to date.
    for name in STAGE_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)

    # Under the sign-off tool the flow runs on one core, and holds a core slot like a simulation.
    environment = dict(os.environ)
    if os.environ.get("SIGNOFF_DIR") and not os.environ.get("FLOW_CORES"):
        environment["FLOW_CORES"] = "1"
    log = work / "flow.log"
    with log.open("w") as stream, spice.core_slot():
        run = subprocess.run([str(FLOW_SCRIPT), str(work)], stdout=stream, stderr=subprocess.STDOUT,
                             stdin=subprocess.DEVNULL, env=environment)
    if run.returncode != 0:
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise FlowError(f"the flow stopped (exit {run.returncode}), see {log}:\n{tail}")


def main(argv=None):
    work = run_folder(argv)
    start = time.monotonic()
    try:
        run_flow(work)
        slacks, violations = read_figures(work)
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 2
    minutes = (time.monotonic() - start) / 60

    for check, corner in (("setup", "SS"), ("hold", "FF")):
        slack, endpoint = slacks[check]
        print(f"# worst {check} at {corner}, 5 % derate, extracted: {slack:.4f} ns at {endpoint}")
    print(f"# flow wall time {minutes:.1f} min in {work}")
    spice.emit("setup_slack_ns", slacks["setup"][0])
    spice.emit("hold_slack_ns", slacks["hold"][0])
    spice.emit("route_violations", violations, "{:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
