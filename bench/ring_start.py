"""Ring start-up bench: the ring from rest with no initial condition, started three ways, over named seeds."""

import argparse
import re
import sys
from dataclasses import dataclass

import numpy as np

from . import common, measure, spice

TEMPLATE = common.ROOT / "bench/ring_start_tb.sp"
TOP = common.ROOT / "ip/mist_quad.sp"
OPEN_LOOP = {"pfd", "cp", "lf"}
CELLS = ["ring_stage", "outbuf", "refbuf", "divider", "tapbuf"]
SEEDS = (41, 42, 43)
SIGMA_VT = 0.01
BANDS = range(16)
LATCH_RATIO = 2.0

# start ways, numbered as the deck's `way` parameter
ENABLE, SUPPLY, RELEASE = 1, 2, 3
WAYS = (ENABLE, SUPPLY, RELEASE)
WAY_NAMES = {ENABLE: "ring_en", SUPPLY: "supply ramp", RELEASE: "forced window"}

# stimulus times (s)
RAMP = 0.2e-9
SUPPLY_RAMP = 2e-9
ENABLE_AT = 0.6e-9
RELEASE_AT = 1.6e-9

# First reference rise of each start. The divider's restart flops power up with the window forced open,
# which holds the ring on the reference until a rising edge clears them. The edge comes before ring_en, as
# in the logic's reset, and late in the supply ramp, near 0.65 vdd, so those two ways start the ring itself.
REF_RISE = {ENABLE: 0.3e-9, SUPPLY: 0.6 * SUPPLY_RAMP, RELEASE: RELEASE_AT}

# Run lengths after the trigger. The first holds the start and enough settled cycles in every band at
# vctrl = vdd/2 and latch ratio 2, the second a slower ring (ratio 1 runs near 450 ps at ss). A ring that
# has not started by the end of the last is reported at its run length, past the 10 ns of the start row.
# A deck ends sooner once its last cycles pass the start rule, so each length is only an upper bound.
RUNS = (2e-9, 4e-9, 12e-9)

# Decks run at 2.5 ps with the OSDI Newton limiter, and again at 1 ps where ngspice stops with "timestep too
# small" (without the limiter, the first deck at ss did, and moved the rest to 1 ps).
STEPS = ("2.5p", "1p")

# time the first reference edge takes to close a window forced at power-up
WINDOW_CLEAR = 0.1e-9

# settled period from the last periods of a run
SETTLED_PERIODS = 4
SETTLED_SPREAD = 0.02
SAVED = ["v(ck0)", "v(ck90)", "v(ring_en)", "v(refp)", "v(sel)"]

# Under the sign-off tool this bench queues three decks at once for cores (bench/spice.py, core_slot).
# Its 144 or more decks stop once measured, at about 0.78 of their run lengths, and took 41 CPU-minutes
# at ss on a loaded machine.
SIGNOFF_WORKERS = 3

@dataclass
class Start:
    band: int
    seed: int
    way: int
    t_start: float
    started: bool
    period: float
    sims: int


# measurements

def settled_period(rises, count=SETTLED_PERIODS, spread=SETTLED_SPREAD):
    """Median of the last `count` periods of a rising-edge train, or None if they have not settled.

    All but one of those periods must lie within `spread` of the median, so a single injected cycle
    does not count as unsettled.
    """
    edges = measure._edges(rises, "rising edges", least=0)
    count = measure._count(count, "count", least=2)
    spread = measure._positive(spread, "spread")
    if edges.size < count + 1:
        return None
    last = measure.periods(edges[-count - 1:])
    median = float(np.median(last))
    if np.count_nonzero(np.abs(last - median) > spread * median) > 1:
        return None
    return median


def quadrature_lag(ck0_rises, ck90_rises, period, count=4):
    """Mean lag of ck90 behind ck0 as a fraction of the period, over the last `count` ck0 edges.

    The fundamental mode gives a quarter period. A ring running in its third harmonic gives three
    quarters, with every cycle full swing and steady.
    """
    first = measure._edges(ck0_rises, "ck0 rising edges", least=count)
    second = measure._edges(ck90_rises, "ck90 rising edges", least=1)
    period = measure._positive(period, "period")
    lags = []
    for edge in first[-count:]:
        later = second[second > edge]
        if later.size:
            lags.append((later[0] - edge) / period)
    if not lags:
        raise measure.MeasureError("ck90 has no rising edge after the last ck0 edges")
    return float(np.mean(lags))


def start_after(time, ck0, ck90, vdd, trigger):
    """Start time (s) of the ring after `trigger`, and its settled period (s).

    The time runs from the trigger to the first of four successive full-swing ck0 cycles within 10 %
    of the settled period. The start time is None when the run ends before the ring has settled, or
    when it has settled in a mode other than the fundamental.
    """
    time, ck0 = measure._waveform(time, ck0)
    _, ck90 = measure._waveform(time, ck90)
    vdd = measure._positive(vdd, "vdd")
    trigger = measure._number(trigger, "trigger")
    if not time[0] <= trigger < time[-1]:
        raise measure.MeasureError(f"the trigger at {trigger:.6g} s lies outside the run")

    rises = measure.crossings(time, ck0, vdd / 2, "rise")
    rises = rises[rises >= trigger]
    period = settled_period(rises)
    if period is None:
        return None, None
    lag = quadrature_lag(rises, measure.crossings(time, ck90, vdd / 2, "rise"), period)
    if not 0.125 < lag < 0.375:
        return None, period
    try:
        return measure.start_time(time, ck0, vdd / 2, trigger, period, 0.0, vdd), period
    except measure.MeasureError:
        return None, period


def worst(starts):
    """The start with the longest time, a ring that never started counting as longest."""
    if not starts:
        raise measure.MeasureError("no start-up runs to compare")
    for start in starts:
        measure._number(start.t_start, f"start time of band {start.band}, seed {start.seed}")
    return max(starts, key=lambda start: (not start.started, start.t_start))


def trigger_time(way, wave, vdd):
    """Time (s) from which a way's start is counted: ring_en's edge, the ramp's end or refp's release edge."""
    time = wave["time"]
    if way in (ENABLE, SUPPLY):
        if way == SUPPLY:
            trigger = SUPPLY_RAMP
        else:
            edges = measure.crossings(time, wave["v(ring_en)"], vdd / 2, "rise")
            if edges.size == 0:
                raise measure.MeasureError("ring_en never rises")
            trigger = float(edges[0])
        after = time > trigger + WINDOW_CLEAR
        if np.any(wave["v(sel)"][after] > vdd / 2):
            raise measure.MeasureError(f"the divider's window opened with injection off, at "
                                       f"t = {time[after][np.argmax(wave['v(sel)'][after] > vdd / 2)]:.4g} s")
        return trigger
    if way == RELEASE:
        edges = measure.crossings(time, wave["v(refp)"], vdd / 2, "rise")
        edges = edges[edges > RELEASE_AT - 0.3e-9]
        if edges.size == 0:
            raise measure.MeasureError("refp has no rising edge at the release")
        held = (time > RELEASE_AT - 0.5e-9) & (time < edges[0] - 20e-12)
        if not np.any(held) or np.max(wave["v(sel)"][held]) < 0.9 * vdd:
            raise measure.MeasureError("the divider did not hold its window open before the release")
        return float(edges[0])
    raise measure.MeasureError(f"unknown start way {way!r}")


# decks

def ring_core(top_text):
    """Lines of the top level for a start-up deck: its reference buffer, ring, buffers and divider.

    The detector, pump and filter are left out, so the bench holds vctrl, and the ring takes the deck's
    latch ratio. The lines keep the top level's net names.
    """
    text = re.sub(r"\n\+", " ", top_text)
    body = re.search(r"^\.subckt\s+mist_quad\b[^\n]*\n(.*?)^\.ends\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise measure.MeasureError("the top level holds no subcircuit mist_quad")
    lines, cells = [], []
    for line in body[1].splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0] in "xX":
            cell = [word for word in words[1:] if "=" not in word][-1].lower()
            cells.append(cell)
            if cell in OPEN_LOOP:
                continue
            if cell == "ring":
                line = " ".join(words) + " ratio={ratio}"
        lines.append(line)
    missing = sorted({"ring", "divider", "refbuf"} - set(cells))
    if missing or cells.count("ring") != 1:
        raise measure.MeasureError(f"the top level must hold one ring, a divider and a reference buffer, "
                                   f"missing {', '.join(missing) or 'none'}, {cells.count('ring')} rings")
    return "* the top level's ring, buffers and divider, loop open\n" + "\n".join(lines) + "\n"


def band_params(band):
    return {f"band{bit}_bit": (band >> bit) & 1 for bit in range(4)}


def nominal_trigger(way):
    return {ENABLE: ENABLE_AT, SUPPLY: SUPPLY_RAMP, RELEASE: RELEASE_AT}[way]


# Run folders whose decks have needed the finer step. Once one deck at a corner has, the rest start at it,
# because the coarse attempt mostly fails there again and costs a deck each time.
FINE = set()


SETTLED_LINE = re.compile(r"^settled_at\s+(\S+)\s*$", re.MULTILINE)


def settled_at(log):
    """Time (s) at which the deck stopped on settled cycles, or None if it ran to its stop time."""
    found = SETTLED_LINE.findall(log)
    if len(found) > 1:
        raise measure.MeasureError(f"the deck stopped on settled cycles {len(found)} times")
    return measure._number(float(found[0]), "settled stop") if found else None


def simulate(setup, band, seed, way, ratio, length, early=True):
    """Waveform of one start, the number of ngspice runs it took and whether it stopped on settled cycles."""
    folder = setup.folder / f"r{ratio:g}_b{band:02d}_s{seed}_w{way}"
    spice.spiceinit(folder)
    core = folder / "ring_core.sp"
    core.write_text(ring_core(TOP.read_text()))
    header = setup.header_for(seed) + common.kit_buffer(folder) + f'.include "{core}"\n'
    params = {"way": way, "sigma_vt": SIGMA_VT, "ratio": repr(float(ratio)),
              "ramp": SUPPLY_RAMP if way == SUPPLY else RAMP, "enable_at": ENABLE_AT, "release_at": RELEASE_AT,
              "ref_rise": REF_RISE[way],
              "stop": nominal_trigger(way) + length, "stop_settled": int(early), "swing": repr(float(setup.vdd)),
              **band_params(band)}
    first = len(STEPS) - 1 if str(setup.folder) in FINE else 0
    for attempt, step in enumerate(STEPS[first:], start=first):
        params["step"] = step
        try:
            log = spice.run_ngspice(common.fill_deck(TEMPLATE, header, params), folder, "start", limit=True)
            break
        except spice.SimulationError as error:
            if attempt == len(STEPS) - 1 or "timestep too small" not in str(error).lower():
                raise
            FINE.add(str(setup.folder))
    return spice.read_wrdata(folder / "start.txt", SAVED), attempt - first + 1, settled_at(log) is not None


def run_start(setup, band, seed, way, ratio):
    sims = 0
    for length in RUNS:
        early = True
        while True:
            wave, runs, stopped = simulate(setup, band, seed, way, ratio, length, early)
            sims += runs
            trigger = trigger_time(way, wave, setup.vdd)
            t_start, period = start_after(wave["time"], wave["v(ck0)"], wave["v(ck90)"], setup.vdd, trigger)
            # The deck's check follows start_after. If rounding ever lets it stop on cycles the rule rejects,
            # the same length runs again to its end.
            if t_start is not None or not stopped:
                break
            early = False
        if t_start is not None:
            return Start(band, seed, way, t_start, True, period, sims)
    return Start(band, seed, way, float(wave["time"][-1] - trigger), False, period or 0.0, sims)


def plan(scope):
    """(band, seed, way) points: every band, or the end bands alone for sweeps."""
    if scope == "full":
        bands = BANDS
    elif scope == "ends":
        bands = (BANDS[0], BANDS[-1])
    else:
        raise ValueError(f"unknown scope {scope!r}")
    return [(band, seed, way) for way in WAYS for band in bands for seed in SEEDS]


def run_bench(setup, ratio=LATCH_RATIO, scope="full", workers=None):
    if workers is None and setup.signoff:
        workers = SIGNOFF_WORKERS
    jobs = [(run_start, (setup, band, seed, way, ratio)) for band, seed, way in plan(scope)]
    return common.run_pool(jobs, workers=workers)


def main(argv=None):
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--ratio", type=float, default=LATCH_RATIO)
    parser.add_argument("--scope", default="full", choices=["full", "ends"])
    parser.add_argument("--workers", type=int, default=None)
    options, rest = parser.parse_known_args(argv)
    setup = common.setup("ring_start", rest, seed=SEEDS[0], cells=CELLS)

    starts = run_bench(setup, options.ratio, options.scope, options.workers)
    for start in starts:
        state = "" if start.started else ", never started"
        print(f"band {start.band:2d} seed {start.seed} {WAY_NAMES[start.way]:13s} t_start {start.t_start * 1e9:.3f} ns, "
              f"period {start.period * 1e12:.1f} ps{state}", file=sys.stderr)

    slowest = worst(starts)
    spice.emit("t_start_ns", slowest.t_start * 1e9)
    spice.emit("worst_band", slowest.band)
    spice.emit("worst_seed", slowest.seed)
    spice.emit("worst_way", slowest.way)
    spice.emit("never_started", sum(not start.started for start in starts))
    spice.emit("sims", sum(start.sims for start in starts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
