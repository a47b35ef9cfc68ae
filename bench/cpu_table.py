"""CPU and wall time of every ngspice run under a folder, by bench and point, from the runs' .cpu records.

    python -m bench.cpu_table build/signoff/mist_quad/spec

Each run of bench/spice.py leaves NAME.cpu beside its deck ("cpu_s wall_s", the run's own rusage). The
table sums them by bench (the first folder level) and point (the second), and gives each point's span
from its first deck's start to its last deck's end, from the decks' and records' file times.
"""

import sys
from collections import defaultdict
from pathlib import Path


def read_records(root):
    """(bench, point, cpu_s, wall_s, started, ended) of each run record under root."""
    root = Path(root)
    records = []
    for record in sorted(root.rglob("*.cpu")):
        parts = record.relative_to(root).parts
        if len(parts) < 3:
            continue
        words = record.read_text().split()
        if len(words) != 2:
            raise ValueError(f"{record} holds {record.read_text()!r}, not 'cpu_s wall_s'")
        cpu, wall = float(words[0]), float(words[1])
        ended = record.stat().st_mtime
        records.append((parts[0], parts[1], cpu, wall, ended - wall, ended))
    return records


def table(records):
    points = defaultdict(lambda: [0.0, 0.0, 0, float("inf"), 0.0])
    for bench, point, cpu, wall, started, ended in records:
        row = points[(bench, point)]
        row[0] += cpu
        row[1] += wall
        row[2] += 1
        row[3] = min(row[3], started)
        row[4] = max(row[4], ended)
    lines = ["| bench | point | runs | CPU min | span min |", "|---|---|---|---|---|"]
    benches = defaultdict(lambda: [0.0, 0])
    for (bench, point), (cpu, _, runs, started, ended) in sorted(points.items()):
        lines.append(f"| {bench} | {point} | {runs} | {cpu / 60:.1f} | {(ended - started) / 60:.1f} |")
        benches[bench][0] += cpu
        benches[bench][1] += runs
    lines += ["", "| bench | runs | CPU min |", "|---|---|---|"]
    for bench, (cpu, runs) in sorted(benches.items(), key=lambda item: -item[1][0]):
        lines.append(f"| {bench} | {runs} | {cpu / 60:.1f} |")
    total = sum(cpu for cpu, _ in benches.values())
    lines.append(f"| all | {sum(runs for _, runs in benches.values())} | {total / 60:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    records = read_records(argv[0])
    if not records:
        print(f"cpu table: no run records under {argv[0]}", file=sys.stderr)
        return 1
    print(table(records))
    return 0


if __name__ == "__main__":
    sys.exit(main())
