"""Write the rows table of doc/datasheet.md from a sign-off run's values.

Usage: python -m bench.datasheet build/signoff/mist_quad/spec/values.csv RUN_NAME
The table lies between the two marker lines of doc/datasheet.md; the rest of the file is written by hand.
"""

import csv
import sys
import tomllib
from pathlib import Path

from . import common

LIMITS = common.ROOT / "signoff/mist_quad.limits.toml"
DATASHEET = common.ROOT / "doc/datasheet.md"
BEGIN = "<!-- rows: written by bench/datasheet.py from the sign-off run's values -->"
END = "<!-- end of rows -->"
SOURCES = {"ring": "schematic", "ring_start": "schematic", "quad": "schematic", "loop": "schematic",
           "model": "model", "logic": "RTL", "flow": "routed logic"}


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                raise ValueError(f"{path}: row {record['row']} at {record['where']} has no number") from None
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def margin(spec, value):
    """Distance to the limit, positive when the row is met."""
    if "max" in spec and "min" in spec:
        return min(spec["max"] - value, value - spec["min"])
    return spec["max"] - value if "max" in spec else value - spec["min"]


def table(specs, values, run):
    lines = ["| Row | Limit | Figure | Where | Margin | Source | Run |", "|---|---|---|---|---|---|---|"]
    for spec in specs:
        if spec.get("stretch"):
            continue
        limit = " and ".join(f"{'≤' if key == 'max' else '≥'} {spec[key]:g}" for key in ("min", "max") if key in spec)
        unit = spec.get("unit", "")
        bench = spec["figure"].split(".")[0]
        found = values.get(spec["name"], [])
        if not found:
            lines.append(f"| {spec['name']} | {limit} {unit} | not measured | | | {SOURCES.get(bench, '')} | {run} |")
            continue
        where, value = min(found, key=lambda item: margin(spec, item[1]))
        worst = margin(spec, value)
        state = "" if worst >= 0 else ", not met"
        lines.append(f"| {spec['name']} | {limit} {unit} | {value:.4g} {unit}{state} | {where} | {worst:+.3g} |"
                     f" {SOURCES.get(bench, '')} | {run} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    text = DATASHEET.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise ValueError(f"{DATASHEET} must hold each marker line once")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    DATASHEET.write_text(head + BEGIN + "\n" + table(specs, read_values(Path(argv[0])), argv[1]) + END + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
