"""Collect the loop bench's preset codes from model bench runs into bench/presets.json.

Each run folder is one `python -m bench.model --corner C --folder DIR` run, whose band search and gain count
on the fitted model wrote DIR/presets.json. Usage: python -m bench.presets DIR [DIR ...]
"""

import json
import sys
from pathlib import Path

from . import common

OUTPUT = common.ROOT / "bench/presets.json"
GENERATOR = ("bench/presets.py, from the band search and gain count of the logic on the model fitted at each corner "
             "(python -m bench.model --corner C --folder DIR, then python -m bench.presets DIR ...)")


def collect(folders):
    table = {}
    for folder in folders:
        record = json.loads((Path(folder) / "presets.json").read_text())
        key = f"{record['corner']}_w{float(record['wire_ff']):g}"
        if key in table:
            raise ValueError(f"two model runs for {key}")
        presets = {n: {"band": int(pick["band"]), "icp": int(pick["icp"])} for n, pick in record["presets"].items()}
        for n, pick in presets.items():
            if not (0 <= pick["band"] <= 15 and 0 <= pick["icp"] <= 3):
                raise ValueError(f"{key} N = {n}: band {pick['band']} or icp {pick['icp']} out of range")
        table[key] = presets
    return {"generated_by": GENERATOR, "presets": dict(sorted(table.items()))}


def lookup(table, corner, wire_ff, n):
    """The preset codes for one corner, wire load and N, or None where no model run gave them."""
    return table["presets"].get(f"{corner}_w{float(wire_ff):g}", {}).get(str(n))


def main(argv=None):
    folders = sys.argv[1:] if argv is None else argv
    if not folders:
        print(__doc__, file=sys.stderr)
        return 2
    OUTPUT.write_text(json.dumps(collect(folders), indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
