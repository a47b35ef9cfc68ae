"""Latch-ratio sweep: the ring start-up bench at every corner for each latch ratio with a whole fin count."""

import argparse
import re
import shlex
import sys
from pathlib import Path

from . import common, measure, ring_start, spice

STAGE = common.ROOT / "ip/ring_stage.sp"
LATCH_FINS = re.compile(r"^N\w+\s.*\bnfin=\{(\d+)/ratio\}", re.MULTILINE)
CORNERS = ("ss", "tt", "ff")
LEAST, MOST = 1.0, 4.0


def latch_ratios(stage=STAGE):
    """(latch fins, ratio) for every ratio from 1 to 4 that gives each latch device a whole number of fins.

    Each of the stage's four latch transistors is drawn as one or more equal parts sized nfin={fins/ratio},
    so the delay inverters' fin count is a part's fins times the parts of one transistor. The latch fins
    given are those of one transistor.
    """
    found = LATCH_FINS.findall(Path(stage).read_text())
    if len(set(found)) != 1 or len(found) % 4:
        raise measure.MeasureError(f"{stage} must size every latch device as nfin={{fins/ratio}}, with the four "
                                   f"latch transistors in equal parts, found {found}")
    parts = len(found) // 4
    part_fins = int(found[0])
    delay_fins = part_fins * parts
    return [(fins * parts, delay_fins / (fins * parts)) for fins in range(part_fins, 0, -1)
            if LEAST <= delay_fins / (fins * parts) <= MOST]


def cell(result):
    """Table text for one corner and ratio: the worst start, the rings that never started, or the failure."""
    if isinstance(result, Exception):
        return "failed: " + " ".join(str(result).split())
    slowest = ring_start.worst(result)
    where = f"band {slowest.band}, seed {slowest.seed}, {ring_start.WAY_NAMES[slowest.way]}"
    if slowest.started:
        return f"{slowest.t_start * 1e9:.2f} ns ({where})"
    stuck = sum(not start.started for start in result)
    return f"no start in {stuck} of {len(result)} ({where}, {slowest.t_start * 1e9:.3g} ns run)"


def table(ratios, corners, results):
    lines = ["| Latch fins | Ratio | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    for fins, ratio in ratios:
        cells = [cell(results[corner, fins]) if (corner, fins) in results else "not run" for corner in corners]
        lines.append(f"| {fins} | {ratio:.2f} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def run_point(setup, band, seed, way, ratio):
    try:
        return ring_start.run_start(setup, band, seed, way, ratio)
    except (spice.SimulationError, measure.MeasureError) as error:
        return error


def main(argv=None):
    parser = argparse.ArgumentParser(description="MIST-QUAD latch-ratio sweep of the ring start-up bench")
    parser.add_argument("output", help="markdown file for the table")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--fins", default="", help="comma-separated latch fin counts, every whole count when empty")
    parser.add_argument("--scope", default="full", choices=["full", "ends"])
    parser.add_argument("--wire-ff", type=float, default=spice.WIRE_FF)
    parser.add_argument("--workers", type=int, default=common.LOCAL_WORKERS)
    parser.add_argument("--folder", default=str(common.ROOT / "build/run/latch_sweep"))
    options = parser.parse_args(argv)

    corners = [corner for corner in options.corners.split(",") if corner]
    unknown = sorted(set(corners) - set(spice.CORNERS))
    if unknown:
        parser.error(f"no such corner: {', '.join(unknown)}")
    ratios = latch_ratios()
    if options.fins:
        wanted = {int(fins) for fins in options.fins.split(",")}
        if wanted - {fins for fins, _ in ratios}:
            parser.error(f"latch fins must be among {[fins for fins, _ in ratios]}")
        ratios = [(fins, ratio) for fins, ratio in ratios if fins in wanted]

    command = "python -m bench.latch_sweep " + " ".join(shlex.quote(word) for word in (argv or sys.argv[1:]))
    heading = (f"Start-up time of the ring against its latch ratio (schematic, {options.scope} scope, wire load "
               f"{options.wire_ff:g} fF, seeds {', '.join(map(str, ring_start.SEEDS))}), from `{command}`. "
               "Each cell is the worst start over bands, seeds and start ways.\n\n")
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)

    # One pool a corner holds every deck of its ratios, and the table is rewritten after each corner.
    results = {}
    for corner in corners:
        jobs, keys = [], []
        for fins, ratio in ratios:
            folder = Path(options.folder) / f"{corner}_fins{fins}"
            setup = common.setup("ring_start", ["--corner", corner, "--wire-ff", str(options.wire_ff),
                                                "--folder", str(folder)], seed=ring_start.SEEDS[0],
                                 cells=ring_start.CELLS)
            for band, seed, way in ring_start.plan(options.scope):
                jobs.append((run_point, (setup, band, seed, way, ratio)))
                keys.append((corner, fins))
        for key, outcome in zip(keys, common.run_pool(jobs, workers=options.workers)):
            if isinstance(results.get(key), Exception):
                continue
            results[key] = outcome if isinstance(outcome, Exception) else results.get(key, []) + [outcome]
        output.write_text(heading + table(ratios, corners, results))
    print(output.read_text())

    failed = [key for key, result in results.items() if isinstance(result, Exception)]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
