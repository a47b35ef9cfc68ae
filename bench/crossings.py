"""Each block's shortest bench at the crossings of supply, temperature and spread, run once outside CI."""

import argparse
import hashlib
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import common, spice

CONFIG = common.ROOT / "signoff/mist_quad.toml"
CORNERS = tuple(spice.CROSSINGS)
RUNS_AT_ONCE = 2
FIGURE = re.compile(r"^([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Block:
    name: str
    bench: str
    arguments: tuple = ()
    files: tuple = ()


# Each block's shortest bench that still shows whether it works. The start-up bench runs its end bands
# (0 and 15), which its own --scope option allows. The others run as CI runs them.
BLOCKS = {
    "ring": Block("ring", "bench.ring", (), ("ip/ring.sp", "ip/ring_stage.sp", "ip/outbuf.sp", "bench/ring.py",
                                            "bench/ring_tb.sp", "bench/ring_loads.sp", "bench/nextstage.sp")),
    "ring_start": Block("ring_start", "bench.ring_start", ("--scope", "ends"),
                        ("ip/mist_quad.sp", "ip/ring_stage.sp", "ip/outbuf.sp", "ip/divider.sp", "ip/refbuf.sp",
                         "bench/ring_start.py", "bench/ring_start_tb.sp")),
    "quad": Block("quad", "bench.quad", (), ("ip/ring_stage.sp", "ip/outbuf.sp", "bench/quad.py", "bench/quad_tb.sp")),
    "cp": Block("cp", "bench.cp", (), ("ip/cp.sp", "bench/cp.py", "bench/cp_tb.sp")),
    "pfd": Block("pfd", "bench/pfd_tb.sp", (), ("ip/pfd.sp", "bench/pfd_tb.sp")),
    "refbuf": Block("refbuf", "bench/refbuf_tb.sp", (), ("ip/refbuf.sp", "bench/refbuf_tb.sp")),
    "divider": Block("divider", "bench.divider", (),
                     ("ip/divider.sp", "ip/ring_stage.sp", "bench/divider.py", "bench/divider_tb.sp")),
    "mux": Block("mux", "bench.mux", (), ("ip/refbuf.sp", "ip/ring_stage.sp", "ip/pfd.sp", "ip/outbuf.sp",
                                          "bench/mux.py", "bench/mux_tb.sp")),
}

# Checks for the two plain decks, which have no CI row: (figure, lowest, highest)
DECK_CHECKS = {
    "pfd": [("meas_failures", 0, 0), ("updn_monotonic", 1, 1), ("bb_wrong_decisions", 0, 0),
            ("edges_found", 1, 1), ("pulse_swing_pct", 90, None)],
    "refbuf": [("refbuf.ref_lag_rise_ps", 0, None), ("refbuf.skew_refp_rise_ps", None, 0)],
}
DECK_FIGURES = {
    "pfd": ["meas_failures", "updn_monotonic", "updn_gain_at_zero", "updn_offset_ps", "updn_worst_err_ps",
            "reset_ps", "bb_wrong_decisions", "edges_found", "pulse_swing_pct", "pair_skew_ps",
            "idle_updn_max_mv", "near_lo_ps", "near_hi_ps", "bb_offset_ps"],
    "refbuf": ["refbuf.skew_refp_rise_ps", "refbuf.ref_lag_rise_ps", "refbuf.ref_lag_fall_ps",
               "refbuf.delay_refp_ps", "refbuf.slew_refp_rise_ps", "refbuf.supply_ua"],
}

# figures shown in the table beside the rows
SHOWN = {
    "ring": ["sims", "retries_at_1ps"],
    "ring_start": ["worst_band", "worst_seed", "worst_way", "never_started"],
    "quad": ["band", "vctrl_v", "f_nominal_ghz", "ring_phase_err_deg", "ring_duty_err_pct"],
    "cp": ["icp_ua", "static_err_ps", "trim_range_ps", "mismatch_pct"],
    "divider": ["open_before_ps", "close_after_ps", "early_reach_ps"],
    "mux": ["skew_ps", "bb_offset_ps", "ring_ghz"],
    "pfd": ["reset_ps", "updn_worst_err_ps", "near_lo_ps", "near_hi_ps", "bb_offset_ps"],
    "refbuf": ["refbuf.ref_lag_rise_ps", "refbuf.skew_refp_rise_ps", "refbuf.delay_refp_ps"],
}


# corner inputs

def nearest_corner(corner):
    """The tt, ss or ff corner of the same process, for bench inputs that exist only there."""
    if corner in ("tt", "ss", "ff"):
        return corner
    if corner not in spice.CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    return spice.CORNERS[corner]["process"].lower()


def corner_tables(module):
    """The module's per-corner inputs: dicts keyed by exactly tt, ss and ff (a pump overlap, a vctrl)."""
    return [(name, value) for name, value in vars(module).items()
            if isinstance(value, dict) and set(value) == {"tt", "ss", "ff"}]


# rows

def rows_for(bench, config=CONFIG):
    """The CI rows judged on one bench's figures: name, figure, min, max.

    Stretch rows and the doubled-load rows are left out, because the crossings run at the plain wire load.
    """
    config = Path(config)
    data = tomllib.loads(config.read_text())
    specs = list(data.get("spec", []))
    included = data.get("include")
    if included:
        specs += tomllib.loads((common.ROOT / included).read_text()).get("spec", [])
    rows = []
    for spec in specs:
        if spec.get("stretch") or "wire_ff" in spec.get("at", {}):
            continue
        if spec["figure"].split(".", 1)[0] == bench:
            rows.append((spec["name"], spec["figure"].split(".", 1)[1], spec.get("min"), spec.get("max")))
    return rows


def parse_figures(text):
    """The `name = value` lines a bench printed, last value kept."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if not found:
            continue
        try:
            value = float(found[2])
        except ValueError:
            continue
        if math.isfinite(value):
            figures[found[1]] = value
    return figures


def judge(figures, checks):
    """(name, figure, value, met) for each (name, figure, min, max); a missing figure counts as missed."""
    verdicts = []
    for name, figure, low, high in checks:
        value = figures.get(figure)
        met = value is not None and (low is None or value >= low) and (high is None or value <= high)
        verdicts.append((name, figure, value, met))
    return verdicts


# one run, in its own process

def fixed_pool(decks):
    """run_pool with a fixed number of decks at once, one when two benches run side by side."""
    def pool(jobs, workers=None):
        return POOL(jobs, workers=decks)
    return pool


POOL = common.run_pool


def run_deck(name, corner, folder):
    cell = common.ROOT / "ip" / f"{name}.sp"
    folder = Path(folder)
    spice.spiceinit(folder)
    header = spice.local_header(corner, netlist=[cell], seed=1)
    log = spice.run_ngspice(common.fill_deck(common.ROOT / BLOCKS[name].bench, header), folder, name)
    required = [figure for figure, _, _ in DECK_CHECKS[name]]
    figures = spice.read_measures(log, required)
    for figure in DECK_FIGURES[name]:
        if figure not in figures:
            try:
                figures.update(spice.read_measures(log, [figure]))
            except spice.SimulationError as error:
                print(error, file=sys.stderr)
    for figure, value in figures.items():
        spice.emit(figure, value)
    return 0


def run_one(name, corner, folder, decks=1):
    block = BLOCKS[name]
    if block.bench.endswith(".sp"):
        return run_deck(name, corner, folder)

    common.run_pool = fixed_pool(decks)
    module = __import__(block.bench, fromlist=["main"])
    for table_name, values in corner_tables(module):
        values[corner] = values[nearest_corner(corner)]
        print(f"{table_name} taken from {nearest_corner(corner)}", file=sys.stderr)
    if name == "mux":
        module.WORKERS = decks
    return module.main(["--corner", corner, "--folder", str(folder), *block.arguments])


# the set of runs

def versions(block):
    """Short hash of the files the block's run reads, to tell which edit of a shared file was run."""
    digest = hashlib.sha1()
    for path in block.files:
        digest.update((common.ROOT / path).read_bytes())
    return digest.hexdigest()[:10]


def launch(name, corner, root, decks=1):
    folder = Path(root) / f"{name}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    block = BLOCKS[name]
    changed = subprocess.run(["git", "status", "--short", "--", *block.files], cwd=common.ROOT,
                             capture_output=True, text=True).stdout.split("\n")
    record = {"block": name, "corner": corner, "version": versions(block),
              "uncommitted": [line.strip() for line in changed if line.strip()],
              "command": f".venv/bin/python -m bench.crossings one {name} --corner {corner} --folder {folder} --decks {decks}"}
    started = time.monotonic()
    with open(folder / "stdout.txt", "w") as out, open(folder / "stderr.txt", "w") as err:
        done = subprocess.run([sys.executable, "-m", "bench.crossings", "one", name, "--corner", corner,
                               "--folder", str(folder), "--decks", str(decks)], cwd=common.ROOT, stdout=out, stderr=err,
                              stdin=subprocess.DEVNULL)
    record["minutes"] = (time.monotonic() - started) / 60
    record["returncode"] = done.returncode
    record["figures"] = parse_figures((folder / "stdout.txt").read_text())
    if done.returncode:
        lines = [line for line in (folder / "stderr.txt").read_text().splitlines() if line.strip()]
        record["error"] = lines[-1] if lines else f"exit code {done.returncode}"
    (folder / "result.json").write_text(json.dumps(record, indent=1))
    return record


def checks_for(name):
    if name in DECK_CHECKS:
        return [(figure, figure, low, high) for figure, low, high in DECK_CHECKS[name]]
    return rows_for(name)


def number(value):
    return f"{value:.4g}" if isinstance(value, float) else str(value)


def table(root, names, corners):
    """Markdown table of every run found under root, one line per block and corner."""
    lines = ["| Block | Bench | Corner | Figures | Rows | Minutes |", "|---|---|---|---|---|---|"]
    for name in names:
        block = BLOCKS[name]
        bench = " ".join([block.bench, *block.arguments])
        for corner in corners:
            path = Path(root) / f"{name}_{corner}" / "result.json"
            if not path.is_file():
                lines.append(f"| {name} | {bench} | {corner} | not run | | |")
                continue
            record = json.loads(path.read_text())
            figures = record["figures"]
            shown = ", ".join(f"{key} {number(figures[key])}" for key in SHOWN.get(name, []) if key in figures)
            if record["returncode"]:
                rows = "error: " + record.get("error", "").replace("|", "/")[:300]
            else:
                rows = "; ".join(f"{row} {number(value) if value is not None else 'absent'} "
                                 f"{'met' if met else 'MISSED'}"
                                 for row, _, value, met in judge(figures, checks_for(name)))
            lines.append(f"| {name} | {bench} | {corner} | {shown} | {rows} | {record['minutes']:.1f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["one"]:
        parser = argparse.ArgumentParser(description="one block bench at one corner")
        parser.add_argument("block", choices=sorted(BLOCKS))
        parser.add_argument("--corner", required=True, choices=sorted(spice.CORNERS))
        parser.add_argument("--folder", required=True)
        parser.add_argument("--decks", type=int, default=1)
        options = parser.parse_args(argv[1:])
        return run_one(options.block, options.corner, Path(options.folder).resolve(), options.decks)

    parser = argparse.ArgumentParser(description="MIST-QUAD block benches at the crossing corners")
    parser.add_argument("table", help="file the table is written to")
    parser.add_argument("--folder", default=str(common.ROOT / "build/run/crossings"))
    parser.add_argument("--blocks", default=",".join(BLOCKS))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--again", action="store_true", help="run again where a result is already recorded")
    parser.add_argument("--one-at-a-time", action="store_true",
                        help="one bench at a time with two decks each, for a long bench run alone")
    options = parser.parse_args(argv)
    names = [name for name in options.blocks.split(",") if name]
    corners = [corner for corner in options.corners.split(",") if corner]
    unknown = sorted(set(names) - set(BLOCKS)) + sorted(set(corners) - set(spice.CORNERS))
    if unknown:
        parser.error(f"unknown block or corner: {', '.join(unknown)}")
    root = Path(options.folder).resolve()

    jobs = [(name, corner) for name in names for corner in corners
            if options.again or not (root / f"{name}_{corner}" / "result.json").is_file()]
    runs, decks = (1, RUNS_AT_ONCE) if options.one_at_a_time else (RUNS_AT_ONCE, 1)
    with ThreadPoolExecutor(max_workers=runs) as pool:
        for record in pool.map(lambda job: launch(*job, root, decks), jobs):
            state = record.get("error", "done")
            print(f"{record['block']} {record['corner']}: {state}, {record['minutes']:.1f} min", flush=True)

    text = table(root, names, corners)
    Path(options.table).parent.mkdir(parents=True, exist_ok=True)
    Path(options.table).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
