"""Logic bench: the Icarus reset test and the cocotb cases of mist_quad_ctrl around the loop model."""

import argparse
import json
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from . import common

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "mist_quad_ctrl.sv"
CASES_DIR = ROOT / "bench" / "logic"
RESET_TB = CASES_DIR / "reset_tb.sv"
TOPLEVEL = "mist_quad_ctrl"
CASES_MODULE = "ctrl_cases"
COLD_STARTS = ("cold_start_n12", "cold_start_n14", "cold_start_n16")


class BenchError(Exception):
    pass


def run_folder(argv=None):
    parser = argparse.ArgumentParser(description="MIST-QUAD logic bench")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--case", default=None, help="run one cocotb case by name")
    parser.add_argument("--traces", action="store_true", help="write each case's cycle-by-cycle trace")
    args = parser.parse_args(argv)
    return common.command_folder("logic", args.folder), args.case, args.traces


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found on PATH")
    return path


def parse_reset(text):
    """The reset test's count of outputs seen unknown; the test must have reached its end."""
    found = re.findall(r"^reset_x = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("reset test printed no single reset_x line")
    return int(found[0])


def run_reset(folder):
    image = folder / "reset_tb.vvp"
    image.unlink(missing_ok=True)
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(RESET_TB), str(RTL)],
                           capture_output=True, text=True)
    (folder / "reset_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test:\n{build.stderr}")
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    (folder / "reset_run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed on the reset test (exit {run.returncode})")
    return parse_reset(run.stdout)


def read_results(path):
    """One JSON record a line, as the cases write them."""
    if not path.exists():
        raise BenchError(f"no case results in {path}")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
            records.append({"case": str(entry["case"]), "completed": bool(entry["completed"]),
                            "failures": int(entry["failures"]), **entry})
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError(f"garbled case record on line {number} of {path}: {error}") from error
    if not records:
        raise BenchError(f"no case results in {path}")
    return records


def count_testcases(path):
    """Test cases in cocotb's results file, to catch cases that left no record of their own."""
    if not path.exists():
        raise BenchError(f"no cocotb results file {path}")
    try:
        return len(ElementTree.parse(path).getroot().findall(".//testcase"))
    except ElementTree.ParseError as error:
        raise BenchError(f"garbled cocotb results file {path}: {error}") from error


def summarize(records, cold_starts=COLD_STARTS):
    """failures, cases run to their end, and the worst cold-start lock and calibration times.

    A case that stopped early counts as one failure on top of its own, because its remaining checks
    never ran. The times are given only when every cold start ran to its end with both of them.
    """
    failures = sum(r["failures"] + (0 if r["completed"] else 1) for r in records)
    cases = sum(r["completed"] for r in records)
    summary = {"failures": failures, "cases": cases}

    cold = {r["case"]: r for r in records if r["case"] in cold_starts}
    if all(name in cold and cold[name]["completed"] for name in cold_starts):
        for figure in ("lock_us", "cal_us"):
            values = [cold[name].get(figure) for name in cold_starts]
            if all(isinstance(v, (int, float)) for v in values):
                summary[figure] = max(values)
    return summary


def run_cases(folder, case=None, traces=False):
    from cocotb_tools.runner import get_runner

    tool("iverilog")
    results = folder / "cases.jsonl"
    results.unlink(missing_ok=True)
    for path in (str(ROOT), str(CASES_DIR)):
        if path not in sys.path:
            sys.path.insert(0, path)

    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build", always=True,
                     timescale=("1ns", "1ps"), log_file=folder / "cases_build.log")
        runner.test(test_module=CASES_MODULE, hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build",
                    test_dir=folder, testcase=case, results_xml="results.xml", log_file=folder / "cases_run.log",
                    extra_env={"LOGIC_RESULTS": str(results), "LOGIC_TRACES": str(folder) if traces else ""})
    except SystemExit as stop:
        raise BenchError(f"the cocotb simulation stopped (exit {stop.code}), see {folder / 'cases_run.log'}") from None
    except Exception as error:
        raise BenchError(f"the cocotb simulation could not run: {error}") from error

    records = read_results(results)
    expected = count_testcases(folder / "results.xml")
    if len(records) != expected:
        raise BenchError(f"{expected} cocotb cases ran but {len(records)} left a record")
    return records


def main(argv=None):
    folder, case, traces = run_folder(argv)
    try:
        reset_x = run_reset(folder)
        records = run_cases(folder, case, traces)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 2

    for r in records:
        state = "ran" if r["completed"] else "STOPPED"
        times = "  ".join(f"{k} {r[k]:.3f}" for k in ("lock_us", "cal_us", "relock_us")
                          if isinstance(r.get(k), (int, float)))
        print(f"# {r['case']:<22} {state:<8} {r['failures']} of {r.get('checks', 0)} checks failed  {times}")
        for note in r.get("notes", []):
            print(f"#   {note}")

    summary = summarize(records)
    print(f"failures = {summary['failures']}")
    print(f"cases = {summary['cases']}")
    print(f"reset_x = {reset_x}")
    for figure in ("lock_us", "cal_us"):
        if figure in summary:
            print(f"{figure} = {summary[figure]:.3f}")

    if not all(r["completed"] for r in records):
        return 1
    if case is None and not all(f in summary for f in ("lock_us", "cal_us")):
        print("logic bench: a cold start gave no lock or calibration time", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
