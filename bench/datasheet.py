"""Write the rows table and the wire-load table of doc/datasheet.md from a sign-off run's values.

Usage: python -m bench.datasheet build/signoff/mist_quad/spec/values.csv RUN_NAME
Each table lies between its two marker lines of doc/datasheet.md; the rest of the file is written by hand.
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
WIRE_BEGIN = "<!-- wire loads: written by bench/datasheet.py from the sign-off run's values -->"
WIRE_END = "<!-- end of wire loads -->"
DOUBLED = " wire_ff=0.3"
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


def wire_table(specs, values, run):
    """Each _w2 row's worst margin next to its single-load row's worst margin at the same corners."""
    by_name = {spec["name"]: spec for spec in specs}
    lines = ["| Row | Limit | Margin, 0.15 fF | Margin, 0.30 fF | Change | Run |", "|---|---|---|---|---|---|"]
    for spec in specs:
        if spec.get("stretch") or not spec["name"].endswith("_w2"):
            continue
        base = by_name.get(spec["name"][:-3])
        if base is None:
            raise ValueError(f"row {spec['name']} has no single-load row")
        limit = " and ".join(f"{'≤' if key == 'max' else '≥'} {spec[key]:g}" for key in ("min", "max") if key in spec)
        doubled = dict(values.get(spec["name"], []))
        single = dict(values.get(base["name"], []))
        wheres = [where for where in doubled if where.replace(DOUBLED, "") in single]
        name = base["name"]
        if not wheres:
            lines.append(f"| {name} | {limit} {spec.get('unit', '')} | not measured at the same corners | | | {run} |")
            continue
        worst_doubled = min(margin(spec, doubled[where]) for where in wheres)
        worst_single = min(margin(base, single[where.replace(DOUBLED, '')]) for where in wheres)
        lines.append(f"| {name} | {limit} {spec.get('unit', '')} | {worst_single:+.3g} | {worst_doubled:+.3g} |"
                     f" {worst_doubled - worst_single:+.3g} | {run} |")
    return "\n".join(lines) + "\n"


def replace_between(text, begin, end, body):
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ValueError(f"{DATASHEET} must hold each marker line once")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + body + end + tail


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    values = read_values(Path(argv[0]))
    text = replace_between(DATASHEET.read_text(), BEGIN, END, table(specs, values, argv[1]))
    text = replace_between(text, WIRE_BEGIN, WIRE_END, wire_table(specs, values, argv[1]))
    DATASHEET.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
