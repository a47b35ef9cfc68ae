"""Running ngspice for the benches and reading what it writes."""

import fcntl
import math
import os
import re
import shutil
import subprocess
import tempfile
import threading
import time
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from .measure import MeasureError


class SimulationError(MeasureError):
    """An ngspice run failed or left output that can't be trusted."""


PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "PDK_ROOT-is-not-set")

# Newton limiting for the OSDI model (bench/osdi_limit.c, built by `make limiter`), for decks that run
# above a 1 ps step
OSDI_LIMIT = Path(__file__).resolve().parents[1] / "build/osdi_limit.so"
OSDI_LIMIT_LOADED = re.compile(r"^osdi_limit: .* iterates clamped to", re.MULTILINE)
PDK_MODELS = str(PDK_ROOT / "asap7/models/ngspice/7nm_{}.pm")
BSIMCMG = str(PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi")

CORNERS = {
    "tt": {"process": "TT", "vdd": 0.7, "temp": 25, "rspread": 1.0, "cspread": 1.0},
    "ss": {"process": "SS", "vdd": 0.665, "temp": -40, "rspread": 1.2, "cspread": 1.2},
    "ff": {"process": "FF", "vdd": 0.735, "temp": 105, "rspread": 0.8, "cspread": 0.8},
}

# crossings of the ranges, run once outside CI
CROSSINGS = {
    "ss_cold_high": {"process": "SS", "vdd": 0.735, "temp": -40, "rspread": 1.2, "cspread": 1.2},
    "ff_hot_low": {"process": "FF", "vdd": 0.665, "temp": 105, "rspread": 0.8, "cspread": 0.8},
    "ss_passives_low": {"process": "SS", "vdd": 0.665, "temp": -40, "rspread": 0.8, "cspread": 0.8},
    "ff_passives_high": {"process": "FF", "vdd": 0.735, "temp": 105, "rspread": 1.2, "cspread": 1.2},
}
CORNERS.update(CROSSINGS)
WIRE_FF = 0.15

# Every ngspice run holds one of a machine-wide set of core slots (locked files in SLOT_FOLDER) while it
# runs, under the sign-off tool and outside it, so the simulations at once never outnumber the cores. The
# runs waiting for a slot form one machine-wide queue, served by class and then in the order they asked
# (design notes, The queue for cores).
SLOT_FOLDER = Path(os.environ.get("MIST_QUAD_SLOTS") or Path(tempfile.gettempdir()) / "mist_quad_slots")
SLOT_POLL_S = 0.2


def core_count():
    """Cores this process may run on, or MIST_QUAD_CORES where it is set."""
    setting = os.environ.get("MIST_QUAD_CORES", "")
    if setting:
        if not setting.isdigit() or int(setting) < 1:
            raise ValueError(f"MIST_QUAD_CORES must be a positive whole number, got {setting!r}")
        return int(setting)
    return len(os.sched_getaffinity(0))


def _try_slot(folder, slots):
    """A locked handle on one free slot file of folder, or None when all are held."""
    folder.mkdir(parents=True, exist_ok=True)
    for index in range(slots):
        handle = open(folder / f"slot{index}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


def _free_slot(handle):
    fcntl.flock(handle, fcntl.LOCK_UN)
    handle.close()


# Queue classes: the loop bench's decks come first, because its points are CI's longest chains, then the
# benches whose points run long chains of decks, then the rest. Within its class a deck that a bench marks
# urgent (the loop's transistor chain) goes ahead. common.setup sets QUEUE_CLASS for the bench it runs.
BENCH_CLASSES = {"loop": 0, "ring_start": 1, "model": 1, "mux": 1, "divider": 1}
OTHER_CLASS = 2
QUEUE_CLASS = OTHER_CLASS
_TICKETS = iter(range(1, 1 << 62))
_TICKETS_LOCK = threading.Lock()


def queue_class(bench):
    return BENCH_CLASSES.get(bench, OTHER_CLASS)


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        pass
    return True


def _queue_head(queue):
    """Name of the first live ticket in queue; tickets of processes that have ended are removed."""
    live = []
    for ticket in queue.iterdir():
        fields = ticket.name.split("-")
        if len(fields) != 4 or not fields[2].isdigit():
            continue
        if _alive(int(fields[2])):
            live.append(ticket.name)
        else:
            ticket.unlink(missing_ok=True)
    return min(live) if live else None


@contextmanager
def core_slot(folder=None, slots=None, urgent=False, priority=None):
    """Hold one core slot (a locked file in folder) for the duration of the block.

    The caller waits in folder's queue until its ticket is the first there and a slot is free. A ticket
    names its class (priority, else QUEUE_CLASS), urgency, the time it was taken, its process and its own
    number, so the queue's order is the tickets' names in order.
    """
    folder = Path(folder or SLOT_FOLDER)
    slots = core_count() if slots is None else slots
    rank = QUEUE_CLASS if priority is None else priority
    queue = folder / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    with _TICKETS_LOCK:
        number = next(_TICKETS)
    ticket = queue / f"{rank}{0 if urgent else 1}-{time.time_ns():020d}-{os.getpid()}-{number:012d}"
    ticket.touch()
    handle = None
    try:
        while handle is None:
            if _queue_head(queue) == ticket.name:
                handle = _try_slot(folder, slots)
            if handle is None:
                time.sleep(SLOT_POLL_S)
    finally:
        ticket.unlink(missing_ok=True)
    try:
        yield
    finally:
        _free_slot(handle)


# "Error = 1" is a figure a deck printed, not an error, hence the look-ahead.
LOG_ERROR = re.compile(
    r"^\s*(Error\b(?!\s*=)|error:|fatal\b(?!\s*=))"
    r"|doAnalyses: TRAN|timestep too small|simulation\(s\) aborted",
    re.IGNORECASE,
)
DATA_ROWS = re.compile(r"^\s*No\. of Data Rows\s*:\s*(\d+)", re.MULTILINE)
OUTPUT_COMMAND = re.compile(r"^\s*(?:wrdata|write|wrnodev)\s+(\S+)", re.MULTILINE | re.IGNORECASE)
NAME = re.compile(r"[A-Za-z_][\w.]*")
SEED = re.compile(r"^\.option\s+seed\s*=\s*\S+[ \t]*$", re.MULTILINE | re.IGNORECASE)


# headers and start-up file

def deck_header(seed=None):
    """Corner header for a run under the sign-off tool.

    The header's cards are copied in with its seed replaced by the bench's
    named seed, because ngspice keeps the first `.option seed` it reads.
    The cells are included from SIGNOFF_NETLIST.
    """
    paths = {}
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable, "")
        if not path:
            raise SimulationError(f"{variable} is not set; use local_header() outside the sign-off tool")
        if not Path(path).is_file():
            raise SimulationError(f"{variable} names {path}, which does not exist")
        paths[variable] = path
    header = Path(paths["SIGNOFF_HEADER"]).read_text()
    if seed is not None:
        header = _with_seed(header, seed)
    return header.rstrip("\n") + f'\n.include "{paths["SIGNOFF_NETLIST"]}"\n'


def _with_seed(header, seed):
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise ValueError(f"seed must be a positive integer, got {seed!r}")
    text, count = SEED.subn(f".option seed={seed}", header)
    if count != 1:
        raise SimulationError(f"the corner header holds {count} seed options, expected one")
    return text


def local_header(corner, wire_ff=None, netlist=(), seed=None):
    """Corner header for a development run, the same cards the sign-off tool writes.

    netlist lists block files to include after the corner cards, standing in
    for SIGNOFF_NETLIST.
    """
    if corner not in CORNERS:
        raise ValueError(f"corner must be one of {', '.join(CORNERS)}, got {corner!r}")
    setting = CORNERS[corner]
    if wire_ff is None:
        wire_ff = WIRE_FF
    elif isinstance(wire_ff, bool) or not isinstance(wire_ff, (int, float)) or not 0 < wire_ff < math.inf:
        raise ValueError(f"wire_ff must be a positive number of fF, got {wire_ff!r}")

    models = PDK_MODELS.format(setting["process"])
    if not Path(models).is_file():
        raise SimulationError(f"model file {models} does not exist")
    lines = [
        f"* corner {corner}, local run",
        f".include {models}",
        ".option seed=1",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
        f".param rspread={setting['rspread']} cspread={setting['cspread']} wire_ff={wire_ff}",
    ]

    for path in [netlist] if isinstance(netlist, (str, Path)) else netlist:
        if not Path(path).is_file():
            raise SimulationError(f"netlist file {path} does not exist")
        lines.append(f'.include "{Path(path).resolve()}"')
    text = "\n".join(lines) + "\n"
    return _with_seed(text, seed) if seed is not None else text


def spiceinit(folder):
    """Write folder/.spiceinit for a one-thread run with BSIM-CMG; returns its path.

    Under the sign-off tool SPICE_USERINIT_DIR points ngspice at the tool's own
    start-up file, which already loads the model. A second one would load it
    twice, so only the folder is made then and None is returned.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SPICE_USERINIT_DIR"):
        return None
    path = folder / ".spiceinit"
    path.write_text(f"set num_threads=1\nosdi {BSIMCMG}\n")
    return path


# running

def _log_errors(text):
    return [line.strip() for line in text.splitlines() if LOG_ERROR.search(line)]


def check_log(log_text):
    """Raise SimulationError if an ngspice log holds an error, abort or time-step failure line."""
    if not isinstance(log_text, str) or not log_text.strip():
        raise SimulationError("the log is empty")
    errors = _log_errors(log_text)
    if errors:
        raise SimulationError(f"ngspice reported {len(errors)} error lines, the first: {'; '.join(errors[:3])}")


def _expected_outputs(deck_text, folder):
    # Paths built from ngspice variables are only known inside the run, so they are not checked.
    return [folder / path.strip("\"'") for path in OUTPUT_COMMAND.findall(deck_text) if "$" not in path]


def _run_timed(argv, folder, environment, record):
    """Run argv in folder with its output captured, and write its CPU and wall seconds to record.

    The record ("cpu_s wall_s") is the child's own rusage, so runs side by side in threads don't mix.
    """
    start = time.monotonic()
    with tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        process = subprocess.Popen(argv, cwd=folder, env=environment, stdin=subprocess.DEVNULL, stdout=out,
                                   stderr=err)
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
        process.returncode = os.waitstatus_to_exitcode(status)
        wall = time.monotonic() - start
        out.seek(0)
        err.seek(0)
        stdout = out.read().decode(errors="replace")
        stderr = err.read().decode(errors="replace")
    Path(record).write_text(f"{usage.ru_utime + usage.ru_stime:.1f} {wall:.1f}\n")
    return subprocess.CompletedProcess(argv, process.returncode, stdout, stderr)


def run_ngspice(deck_text, folder, name, timeout_steps=None, limit=False, urgent=False):
    """Write folder/name.sp, run it in batch with ngspice and return the log text.

    Old copies of the log and of every file the deck writes with wrdata or
    write are removed first, so nothing read afterwards can come from an
    earlier run. Raises SimulationError when ngspice exits non-zero, when the
    log holds an error line, or when an output file is missing. No wall-clock
    limit applies. timeout_steps, when given, bounds the transient data rows
    ngspice reports, which catches a run whose time step collapsed. With limit, ngspice runs with the OSDI
    limiter preloaded, and a run that did not load it fails. An urgent run goes ahead of its class in the
    queue for cores.
    """
    if not isinstance(deck_text, str) or not deck_text.strip():
        raise ValueError("the deck is empty")
    if not isinstance(name, str) or not re.fullmatch(r"[\w.-]+", name):
        raise ValueError(f"run name must be a plain file name, got {name!r}")
    if timeout_steps is not None and (isinstance(timeout_steps, bool) or not isinstance(timeout_steps, int) or timeout_steps < 1):
        raise ValueError(f"timeout_steps must be a positive integer, got {timeout_steps!r}")
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    outputs = _expected_outputs(deck_text, folder)
    for path in [log, *outputs]:
        path.unlink(missing_ok=True)
    deck.write_text(deck_text if deck_text.endswith("\n") else deck_text + "\n")

    environment = None
    if limit:
        if not OSDI_LIMIT.is_file():
            raise SimulationError(f"the OSDI limiter {OSDI_LIMIT} is not built (make limiter)")
        environment = os.environ | {"LD_PRELOAD": str(OSDI_LIMIT)}
    with core_slot(urgent=urgent):
        done = _run_timed(["ngspice", "-b", "-o", log.name, deck.name], folder, environment, folder / f"{name}.cpu")

    if not log.is_file():
        raise SimulationError(f"ngspice wrote no log {log} (exit code {done.returncode}): {done.stderr.strip()[-500:]}")
    text = log.read_text(errors="replace")
    if limit and not OSDI_LIMIT_LOADED.search(done.stderr + "\n" + text):
        raise SimulationError(f"ngspice ran {deck} without the OSDI limiter")

    errors = _log_errors(text) + _log_errors(done.stdout + "\n" + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with code {done.returncode} on {deck}: {'; '.join(errors[:3])}")
    if errors:
        raise SimulationError(f"ngspice reported errors on {deck}: {'; '.join(errors[:3])}")
    missing = [str(path) for path in outputs if not path.is_file()]
    if missing:
        raise SimulationError(f"the run of {deck} did not write {', '.join(missing)}")

    if timeout_steps is not None:
        rows = [int(count) for count in DATA_ROWS.findall(text)]
        if rows and max(rows) > timeout_steps:
            raise SimulationError(f"the run of {deck} took {max(rows)} time points, more than the {timeout_steps} allowed")
    return text


# reading results

def _vector_key(name):
    key = name.strip().lower()
    voltage = re.fullmatch(r"v\(([^,()]+)\)", key)
    if voltage:
        return voltage[1]
    current = re.fullmatch(r"i\(([^,()]+)\)", key)
    if current:
        return current[1] + "#branch"
    return key


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays under 'time' and under each requested name.
    A name matches its column regardless of case, and v(x) matches x, i(v1)
    matches v1#branch.
    """
    path = Path(path)
    names = [names] if isinstance(names, str) else list(names)
    if not path.is_file():
        raise SimulationError(f"wrdata file {path} does not exist")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise SimulationError(f"wrdata file {path} is empty")
    if not text.endswith("\n"):
        raise SimulationError(f"wrdata file {path} ends in the middle of a line, so it was cut short")

    lines = text.rstrip().split("\n")
    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise SimulationError(f"wrdata file {path} does not start with a time column (set wr_singlescale and wr_vecnames)")
    rows = [line.split() for line in lines[1:]]
    if not rows:
        raise SimulationError(f"wrdata file {path} holds no data")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise SimulationError(f"{path} line {number} has {len(row)} values, the header names {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for number, row in enumerate(rows, start=2):
            for value in row:
                try:
                    float(value)
                except ValueError:
                    raise SimulationError(f"{path} line {number} holds {value!r}, which is not a number") from None
        raise
    if not np.all(np.isfinite(data)):
        number = int(np.argmax(~np.all(np.isfinite(data), axis=1))) + 2
        raise SimulationError(f"{path} line {number} holds NaN or an infinite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        number = int(np.argmax(np.diff(data[:, 0]) <= 0)) + 3
        raise SimulationError(f"{path} line {number}: time does not increase")

    keys = [_vector_key(column) for column in header]
    result = {"time": data[:, 0]}
    for name in names:
        found = [index for index, key in enumerate(keys) if index > 0 and key == _vector_key(name)]
        if not found:
            raise SimulationError(f"{path} has no column {name!r} (it has {', '.join(header[1:])})")
        if len(found) > 1:
            raise SimulationError(f"{path} has {len(found)} columns that match {name!r}")
        result[name] = data[:, found[0]]
    return result


def read_measures(log_text, names):
    """Values of `name = value` lines that a deck printed (meas, print, echo).

    The last value printed under each name is taken. A name that is missing,
    that ngspice reports as a failed measure anywhere in the log, or whose
    value is not a finite number raises SimulationError, and so does a log
    that check_log rejects.
    """
    names = [names] if isinstance(names, str) else list(names)
    if not names:
        raise ValueError("no measure names given")
    if not isinstance(log_text, str) or not log_text.strip():
        raise SimulationError("the log is empty")

    for name in names:
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise ValueError(f"measure name must be a plain word, got {name!r}")
        word = re.escape(name)
        failed = re.search(rf"^\s*(?:error:\s*measure\s+{word}\b|\.?meas(?:ure)?\s+\w+\s+{word}\b.*failed)",
                           log_text, re.IGNORECASE | re.MULTILINE)
        if failed:
            raise SimulationError(f"measure {name} failed: {failed[0].strip()}")
    check_log(log_text)

    result = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log_text, re.IGNORECASE | re.MULTILINE)
        if not values:
            raise SimulationError(f"measure {name} is not in the log")
        try:
            value = float(values[-1])
        except ValueError:
            raise SimulationError(f"measure {name} = {values[-1]!r} is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"measure {name} = {values[-1]} is not finite")
        result[name] = value
    return result


# figures

def emit(name, value, fmt="{:.4g}"):
    """Print `name = value` on stdout for the sign-off tool."""
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise ValueError(f"figure name must be a plain word, got {name!r}")
    if isinstance(value, (bool, str, bytes)):
        raise ValueError(f"figure {name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"figure {name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"figure {name} is {number}, which the sign-off tool can't judge")
    print(f"{name} = {fmt.format(number)}", flush=True)
