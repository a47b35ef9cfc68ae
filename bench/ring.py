"""Ring bench: every band at vctrl 0.15 and 0.55 V, free-running, with its real loads."""

import argparse
import os
import re
import sys
import threading
from dataclasses import replace
from typing import NamedTuple

import numpy as np

from . import common, measure, spice

TEMPLATE = common.ROOT / "bench/ring_tb.sp"
BANDS = range(16)
VCTRL = (0.15, 0.55)
TARGETS_HZ = (3.0e9, 3.5e9, 4.0e9)
SEED = 11
CELLS = ["ring_stage", "outbuf"]
ENABLE_S = 350e-12

# settled frequency from the last periods, once the ring has started
SETTLED_PERIODS = 4
MIN_RISES = 6
SETTLED_SPREAD = 0.02

# Band 0 is the slowest band, so it runs the full stop times, and the other bands stop half a period after
# band 0's rise that the measure needs. The low end runs near 1.1 GHz at the slow corner with doubled wires.
# A band that comes up short runs again with the full stop time, and one still short then runs for
# LONG_STOP times the full stop.
PILOT_BAND = 0
STOP_LOW_S, STOP_HIGH_S = 5e-9, 2.5e-9
STOP_MARGIN_PERIODS = 0.5
LONG_STOP = 2

# A deck runs with a 2.5 ps step and the OSDI Newton limiter, and again with 1 ps where ngspice stops with
# "timestep too small". Without the limiter every deck at ff and -40 C stopped at 2.5 ps; with it none does.
# Where most decks of a run need 1 ps, the rest start there, because the coarse attempt then costs more than
# it saves. A few failures leave the coarse step first.
COARSE, FINE = "2.5p", "1p"
FINE_AFTER = 2
FINE_SHARE = 0.75

TEMP_LINE = re.compile(r"^\.temp\s+\S+[ \t]*$", re.IGNORECASE | re.MULTILINE)


class Point(NamedTuple):
    frequency: float
    start: float
    rises: np.ndarray


class Runs:
    """ngspice runs of one bench run, shared by its decks, and the step the next deck starts with."""

    def __init__(self):
        self.coarse = 0
        self.fine = 0
        self.retries = 0
        self.reruns = 0
        self.lock = threading.Lock()

    @property
    def total(self):
        return self.coarse + self.fine

    def first_step(self):
        with self.lock:
            if self.retries >= FINE_AFTER and self.retries >= FINE_SHARE * self.coarse:
                return FINE
            return COARSE

    def count(self, step):
        with self.lock:
            if step == COARSE:
                self.coarse += 1
            else:
                self.fine += 1


def full_stop(vctrl):
    return STOP_LOW_S if vctrl < 0.3 else STOP_HIGH_S


def short_stop(rises, period, full):
    """Stop time (s) for a band faster than the pilot, from the pilot's rising edges and settled period."""
    if len(rises) < MIN_RISES:
        return full
    return min(float(rises[MIN_RISES - 1]) + STOP_MARGIN_PERIODS * period, full)


def settled_frequency(time, wave, level):
    """Frequency (Hz) over the last SETTLED_PERIODS periods, and every rising crossing of level."""
    rises = measure.crossings(time, wave, level, "rise")
    if len(rises) < MIN_RISES:
        raise measure.MeasureError(f"{len(rises)} rising edges, fewer than {MIN_RISES}")
    last = measure.periods(rises[-SETTLED_PERIODS - 1:])
    if np.ptp(last) > SETTLED_SPREAD * np.mean(last):
        raise measure.MeasureError(f"not settled: periods {np.round(last * 1e12, 2)} ps")
    return 1.0 / float(np.mean(last)), rises


def run_deck(setup, folder, params, runs):
    """Run the deck at the run's first step, and at 1 ps if ngspice stops with "timestep too small"."""
    steps = [COARSE, FINE] if runs.first_step() == COARSE else [FINE]
    for step in steps:
        text = common.fill_deck(TEMPLATE, setup.header + common.kit_buffer(folder), {**params, "tstep": step})
        runs.count(step)
        try:
            spice.run_ngspice(text, folder, "ring", limit=True)
            return
        except spice.SimulationError as error:
            if step == FINE or "timestep too small" not in str(error).lower():
                raise
            with runs.lock:
                runs.retries += 1


def measure_band(setup, band, vctrl, stop=None, runs=None):
    """Settled frequency and start time of one band at one vctrl."""
    runs = runs or Runs()
    folder = setup.folder / f"b{band:02d}_v{int(vctrl * 100):02d}"
    spice.spiceinit(folder)
    params = {"vctrl_set": vctrl, **{f"band{bit}_bit": (band >> bit) & 1 for bit in range(4)}}
    full = full_stop(vctrl)
    stops = ([full] if stop is None or stop >= full else [stop, full]) + [LONG_STOP * full]

    for index, length in enumerate(stops):
        run_deck(setup, folder, {**params, "tstop": f"{round(length * 1e12)}p"}, runs)
        wave = spice.read_wrdata(folder / "ring.txt", ["v(ck0)"])
        time, ck0 = wave["time"], wave["v(ck0)"]
        try:
            frequency, rises = settled_frequency(time, ck0, setup.vdd / 2)
            break
        except measure.MeasureError as error:
            if index == len(stops) - 1:
                raise measure.MeasureError(f"band {band} at {vctrl} V: {error}") from None
            with runs.lock:
                runs.reruns += 1

    start = measure.start_time(time, ck0, setup.vdd / 2, ENABLE_S, 1.0 / frequency, 0.0, setup.vdd)
    return Point(frequency, start, rises)


def sweep(setup, runs):
    """Every band at both vctrl ends, the pilot band first; points by (band, vctrl)."""
    pilot = common.run_pool([(measure_band, (setup, PILOT_BAND, vctrl, None, runs)) for vctrl in VCTRL])
    points = {(PILOT_BAND, vctrl): point for vctrl, point in zip(VCTRL, pilot)}
    stops = {vctrl: short_stop(point.rises, 1.0 / point.frequency, full_stop(vctrl))
             for vctrl, point in zip(VCTRL, pilot)}

    keys = [(band, vctrl) for band in BANDS if band != PILOT_BAND for vctrl in VCTRL]
    rest = common.run_pool([(measure_band, (setup, band, vctrl, stops[vctrl], runs)) for band, vctrl in keys])
    points.update(zip(keys, rest))
    return points


def figures(f_lo, f_hi):
    """The bench's band figures by name, from f_lo and f_hi (Hz) in band order."""
    table = measure.band_figures(f_lo, f_hi, TARGETS_HZ)
    result = {}
    for band, (low, high) in enumerate(zip(f_lo, f_hi)):
        slope, relative = measure.kvco(low, high, *VCTRL)
        result[f"band{band:02d}_f_lo_ghz"] = low / 1e9
        result[f"band{band:02d}_f_hi_ghz"] = high / 1e9
        result[f"band{band:02d}_kvco_ghz_per_v"] = slope / 1e9
        result[f"band{band:02d}_kvco_per_f"] = relative
    for target, best, margin in zip(TARGETS_HZ, table["best_band"], table["target_margin_pct"]):
        result[f"band_for_{int(target / 1e8):02d}00mhz"] = best
        result[f"margin_{int(target / 1e8):02d}00mhz_pct"] = margin
    result["cover_margin_pct"] = table["cover_margin_pct"]
    result["overlap_min_pct"] = table["overlap_min_pct"]
    return result


# corner, and a temperature of its own for development runs

def with_temperature(header, temp):
    text, count = TEMP_LINE.subn(f".temp {temp:g}", header)
    if count != 1:
        raise spice.SimulationError(f"the corner header holds {count} .temp lines, expected one")
    return text


def setup_run(argv=None):
    """The run's setup; --temp sets another temperature than the corner's in a development run."""
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--temp", type=float, default=None)
    args, rest = parser.parse_known_args(argv)
    if args.temp is None:
        return common.setup("ring", rest, seed=SEED, cells=CELLS)
    if os.environ.get("SIGNOFF_HEADER"):
        raise SystemExit("ring bench: --temp is for development runs, the sign-off header sets the temperature")

    named = argparse.ArgumentParser(add_help=False)
    named.add_argument("--corner", default="tt")
    named.add_argument("--wire-ff", type=float, default=spice.WIRE_FF)
    named.add_argument("--folder", default=None)
    place, _ = named.parse_known_args(rest)
    if place.folder is None:
        name = f"ring_{place.corner}" + ("" if place.wire_ff == spice.WIRE_FF else f"_w{place.wire_ff:g}")
        rest += ["--folder", str(common.ROOT / "build" / "run" / f"{name}_t{args.temp:g}")]
    setup = common.setup("ring", rest, seed=SEED, cells=CELLS)
    return replace(setup, header=with_temperature(setup.header, args.temp))


def main(argv=None):
    setup = setup_run(argv)
    runs = Runs()
    points = sweep(setup, runs)
    f_lo = [points[band, VCTRL[0]].frequency for band in BANDS]
    f_hi = [points[band, VCTRL[1]].frequency for band in BANDS]

    results = figures(f_lo, f_hi)
    cover = results.pop("cover_margin_pct")
    overlap = results.pop("overlap_min_pct")
    for name, value in results.items():
        spice.emit(name, value)
    spice.emit("start_ns", max(point.start for point in points.values()) * 1e9)
    spice.emit("sims", runs.total)
    spice.emit("runs_at_1ps", runs.fine)
    spice.emit("retries_at_1ps", runs.retries)
    spice.emit("full_stop_reruns", runs.reruns)
    spice.emit("cover_margin_pct", cover)
    spice.emit("overlap_min_pct", overlap)
    return 0


if __name__ == "__main__":
    sys.exit(main())
