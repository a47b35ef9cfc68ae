"""Corner set-up, deck pieces and a small run pool shared by the bench scripts."""

import argparse
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parent.parent
LEAF_BLOCKS = ["refbuf", "ring_stage", "divider", "pfd", "cp", "lf", "outbuf", "tapbuf"]
KIT_CDL = spice.PDK_ROOT / "asap7/netlist/asap7sc7p5t_28_R.cdl"
KIT_BUFFER = "BUFx2_ASAP7_75t_R"

# Under the sign-off tool a bench runs its decks one at a time, since the tool already runs a point a core.
# Development runs use a small pool, one deck at a time with MIST_QUAD_WORKERS=1 when runs share the machine.
SIGNOFF_WORKERS = 1
LOCAL_WORKERS = int(os.environ.get("MIST_QUAD_WORKERS", "4"))


@dataclass
class Setup:
    corner: str
    vdd: float
    wire_ff: float
    folder: Path
    header: str
    signoff: bool
    stand_ins: tuple = ()
    netlist: tuple = ()

    def header_for(self, seed):
        """The same corner header with another named mismatch seed, for benches that loop over seeds."""
        if self.signoff:
            return spice.deck_header(seed)
        return spice.local_header(self.corner, self.wire_ff, self.netlist, seed)

    @property
    def method(self):
        """trap, but gear where XSPICE stand-ins are in the deck, because trap rings on their event edges."""
        return "gear" if self.stand_ins else "trap"


def setup(bench, argv=None, seed=1, cells=LEAF_BLOCKS):
    """The corner header and run folder, from the sign-off tool or from the command line."""
    if os.environ.get("SIGNOFF_HEADER"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        spice.QUEUE_CLASS = spice.queue_class(bench)
        return Setup(corner=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                     wire_ff=float(os.environ["SIGNOFF_WIRE_FF"]), folder=folder,
                     header=spice.deck_header(seed), signoff=True)

    parser = argparse.ArgumentParser(description=f"MIST-QUAD {bench} bench, development run")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--wire-ff", type=float, default=spice.WIRE_FF)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--behavioural", default="", metavar="BLOCKS",
                        help="comma-separated blocks replaced by their bench-only stand-ins in bench/behavioural")
    args = parser.parse_args(argv)
    stand_ins = [block for block in args.behavioural.split(",") if block]
    unknown = sorted(set(stand_ins) - set(cells))
    if unknown:
        parser.error(f"no such block: {', '.join(unknown)}")
    name = f"{bench}_{args.corner}" + ("" if args.wire_ff == spice.WIRE_FF else f"_w{args.wire_ff:g}")
    folder = Path(args.folder).resolve() if args.folder else ROOT / "build" / "run" / name
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    netlist = [ROOT / ("bench/behavioural" if block in stand_ins else "ip") / f"{block}.sp" for block in cells]
    return Setup(corner=args.corner, vdd=spice.CORNERS[args.corner]["vdd"], wire_ff=args.wire_ff,
                 folder=folder, header=spice.local_header(args.corner, args.wire_ff, netlist, seed), signoff=False,
                 stand_ins=tuple(stand_ins), netlist=tuple(netlist))


def command_folder(bench, folder=None):
    """Run folder of a command bench: --folder, else its own under the sign-off run, else build/run."""
    if folder:
        path = Path(folder)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / bench
    else:
        path = ROOT / "build" / "run" / bench
    path = path.resolve()
    path.mkdir(parents=True, exist_ok=True)
    return path


def include(*paths):
    return "".join(f'.include "{ROOT / path}"\n' for path in paths)


def kit_buffer(folder):
    """Copy the kit's BUFx2 schematic into the run folder with N device names, and return its include line."""
    text = KIT_CDL.read_text()
    found = re.search(rf"^\.SUBCKT {KIT_BUFFER} .*?^\.ENDS", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise spice.SimulationError(f"{KIT_BUFFER} is not in {KIT_CDL}")
    lines = []
    for line in found.group(0).splitlines():
        if line.upper().startswith("MM"):
            line = "N" + line[1:]
            line = re.sub(r"\s+w=\S+", "", line)
        lines.append(line)
    Path(folder).mkdir(parents=True, exist_ok=True)
    path = Path(folder) / "kit_buffer.sp"
    path.write_text("* kit buffer, copied from the PDK's cell schematic at run time\n" + "\n".join(lines) + "\n")
    return f'.include "{path}"\n'


def static_code(name, value):
    """A static code bit as a DC level at a rail."""
    return f"v{name} {name} 0 {'{vdd}' if value else 0}\n"


def run_pool(jobs, workers=None):
    """Run (function, arguments) jobs in a fixed-size pool and return their results in order."""
    if workers is None:
        workers = SIGNOFF_WORKERS if os.environ.get("SIGNOFF_HEADER") else LOCAL_WORKERS
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


# block decks

CORNER_START = "* corner"
CORNER_END = "* end of corner"
INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def fill_deck(template, header, params=None):
    """Text of a plain block deck with its corner lines swapped for `header`.

    The deck marks its corner with a line starting "* corner" and a line "* end of corner"; everything
    between them (models, temperature, corner parameters, the block's own include) is replaced by the
    run's header. Relative includes elsewhere are made absolute against the deck's folder, so the filled
    deck runs from any folder. params sets `.param name=value` lines that the deck defines exactly once.
    """
    template = Path(template)
    lines = template.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(CORNER_START)]
    ends = [index for index, line in enumerate(lines) if line.strip() == CORNER_END]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise spice.SimulationError(f"{template} must hold one '{CORNER_START}' line followed by one '{CORNER_END}' line")
    body = "\n".join(lines[:starts[0]] + [header.rstrip("\n")] + lines[ends[0] + 1:]) + "\n"

    def absolute(found):
        path = found[2].strip("\"'")
        if path.startswith(("/", "$")):
            return found[0]
        return f'{found[1]}"{(template.parent / path).resolve()}"'

    head, separator, tail = body.partition(header.rstrip("\n"))
    text = INCLUDE.sub(absolute, head) + separator + INCLUDE.sub(absolute, tail)
    for name, value in (params or {}).items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=\s*\S+[ \t]*$", re.IGNORECASE | re.MULTILINE)
        text, count = pattern.subn(f".param {name}={value}", text)
        if count != 1:
            raise spice.SimulationError(f"{template} defines .param {name} on {count} lines of its own, expected one")
    return text
