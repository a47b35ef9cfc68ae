"""Mux and sampler bench: live-mux input skew and bb decision offset at ring stage 1, over eight named seeds."""

import sys
from concurrent.futures import FIRST_COMPLETED, Future, ThreadPoolExecutor, wait

import numpy as np

from . import common, measure, spice

TEMPLATE = common.ROOT / "bench/mux_tb.sp"
CELLS = ["refbuf", "ring_stage", "pfd", "outbuf", "tapbuf"]
SEEDS = range(1, 9)
# decks at once under the sign-off tool (its inner seeds are independent)
SIGNOFF_WORKERS = 2

# deck timing, as in bench/mux_tb.sp
WARMUP = 3
DECISIONS = 16
FIRST = 1.5e-9
CYCLE = 500e-12

# Refining runs start their injections after a shorter lead-in. Each injection keeps only about 5 % of the
# ring's phase error, so the three warm-up injections erase whatever phase the ring reached before them:
# against 1.5 ns the first decision moved by 0.002 to 0.008 ps at tt, ss and ff, and the others by under
# 0.001 ps. The first run keeps the full lead-in, because whether a free-running edge falls just after it
# decides which edges the transition medians take.
REFINE_FIRST = 0.5e-9

# vctrl near the 4 GHz point of band 0 at each corner
VCTRL = {"tt": 0.345, "ss": 0.38, "ff": 0.30}

# refp offsets of the first run (ps), dense near zero where the decision flips
SPREAD_PS = [-30, -18, -10, -6, -4, -2.5, -1.5, -0.5, 0.5, 1.5, 2.5, 4, 6, 10, 18, 30]
RESOLUTION_PS = 0.2
MAX_RUNS = 3

# A refining run spaces its offsets this share of the resolution apart, so one run usually reaches it.
REFINE_SHARE = 0.7

# edges at the mux inputs whose 10 to 90 % times are printed, ring node against its reference twin
EDGES = [("s4n", "rise"), ("refp", "rise"), ("s4p", "fall"), ("refn", "fall")]

# d_ref cycles within this distance of the flip count towards the skew
NEAR_FLIP_PS = 3.0


def cycle_figures(t, s4n, refp, s1p, bb, vdd, centres, ring_period=CYCLE / 2):
    """Per decision cycle: refp minus ring edge, bb, mux delay from refp and from the ring node (all in ps).

    centres are the nominal replaced edges. The refp and s4n rising edges of a cycle must lie within half a
    ring period of its centre. The ring delay is taken on the s4n edge one ring period earlier, with the
    select low. bb is read 0.4 cycle after the centre and must sit within 20 % of a rail.
    """
    vdd = measure._positive(vdd, "vdd")
    half = vdd / 2
    centres = measure._increasing(centres, "decision centres")
    ring_rise = measure.crossings(t, s4n, half, "rise")
    refp_rise = measure.crossings(t, refp, half, "rise")
    out_fall = measure.crossings(t, s1p, half, "fall")
    time, level = measure._waveform(t, bb)
    spacing = np.diff(centres).min() if centres.size > 1 else 2 * ring_period

    def one(edges, centre, what):
        found = edges[np.abs(edges - centre) < ring_period / 2]
        if found.size != 1:
            raise measure.MeasureError(f"{found.size} {what} edges within half a ring period of {centre * 1e9:.3f} ns")
        return float(found[0])

    def delay(start):
        after = out_fall[(out_fall > start) & (out_fall < start + ring_period / 2)]
        if after.size == 0:
            raise measure.MeasureError(f"s1p does not fall within half a ring period of {start * 1e9:.4f} ns")
        return float(after[0] - start)

    rows = []
    for centre in centres:
        ring = one(ring_rise, centre, "s4n rising")
        ref = one(refp_rise, centre, "refp rising")
        ring_before = one(ring_rise, centre - ring_period, "s4n rising")
        read_at = centre + 0.4 * spacing
        if read_at > time[-1]:
            raise measure.MeasureError(f"the run ends before bb is read at {read_at * 1e9:.3f} ns")
        value = float(np.interp(read_at, time, level))
        if 0.2 * vdd < value < 0.8 * vdd:
            raise measure.MeasureError(f"bb is undecided ({value:.3f} V) at {read_at * 1e9:.3f} ns")
        rows.append((1e12 * (ref - ring), int(value > half), 1e12 * delay(ref), 1e12 * delay(ring_before)))
    delta, decision, ref_delay, ring_delay = (np.array(column) for column in zip(*rows))
    return {"delta_ps": delta, "bb": decision, "ref_delay_ps": ref_delay, "ring_delay_ps": ring_delay}


def free_period(t, s4n, refp, vdd, start):
    """Median spacing (s) of s4n rising edges after start that have no refp rising edge between them, which
    is the ring's own period between injections."""
    half = measure._positive(vdd, "vdd") / 2
    ring = measure.crossings(t, s4n, half, "rise")
    ring = ring[ring > measure._number(start, "start")]
    refp_rise = measure.crossings(t, refp, half, "rise")
    spacings = [later - earlier for earlier, later in zip(ring[:-1], ring[1:])
                if not np.any((refp_rise > earlier) & (refp_rise <= later))]
    if len(spacings) < 3:
        raise measure.MeasureError(f"only {len(spacings)} free ring periods between injections")
    return float(np.median(spacings))


def transition_ps(t, v, vdd, edge, start=0.0):
    """Median 10 to 90 % transition time (ps) of the given edges after start."""
    vdd = measure._positive(vdd, "vdd")
    low, high = (0.1 * vdd, 0.9 * vdd) if edge == "rise" else (0.9 * vdd, 0.1 * vdd)
    first = measure.crossings(t, v, low, edge)
    last = measure.crossings(t, v, high, edge)
    first = first[first > measure._number(start, "start")]
    times = [float(last[last > begin][0] - begin) for begin in first if np.any(last > begin)]
    if not times:
        raise measure.MeasureError(f"no complete {edge} edge after {start} s")
    return 1e12 * float(np.median(times))


def flip_bracket(delta_ps, decisions):
    """Bracket (low, high) in ps of the refp offset at which bb turns from 0 (ring late) to 1 (ring early).

    delta_ps is refp minus the ring edge, so bb must be 1 for large positive values. low is the largest
    offset read as 0 and high the smallest read as 1. Where decisions overlap, low > high and the overlap
    is the comparator's own uncertainty.
    """
    delta = measure._array(delta_ps, "refp offsets", least=2)
    levels = measure._array(decisions, "bb decisions", least=2)
    if levels.size != delta.size:
        raise measure.MeasureError(f"{delta.size} offsets but {levels.size} decisions")
    if not np.all((levels == 0) | (levels == 1)):
        raise measure.MeasureError("bb decisions must be 0 or 1")
    late, early = delta[levels == 0], delta[levels == 1]
    if late.size == 0 or early.size == 0:
        raise measure.MeasureError(f"bb reads {int(levels[0])} over the whole span {delta.min():.2f} to "
                                   f"{delta.max():.2f} ps, so the flip is outside it")
    if early.mean() <= late.mean():
        raise measure.MeasureError("bb reads 1 for a late ring edge: the sampler's sign is swapped")
    return float(late.max()), float(early.min())


def next_offsets(low, high, shift_ps, count=DECISIONS):
    """Commanded offsets (ps) that put count decisions evenly inside the bracket, shift_ps being measured
    minus commanded offset."""
    low = measure._number(low, "bracket low")
    high = measure._number(high, "bracket high")
    if high <= low:
        raise measure.MeasureError(f"bracket {low} to {high} ps is empty")
    count = measure._count(count, "decision count", least=1)
    step = (high - low) / (count + 1)
    return [low + step * (index + 1) - measure._number(shift_ps, "offset shift") for index in range(count)]


def refine_count(low, high, resolution=RESOLUTION_PS, share=REFINE_SHARE, most=DECISIONS):
    """Decisions a refining run needs to narrow the bracket (low, high) to the resolution, at least two."""
    width = abs(measure._number(high, "bracket high") - measure._number(low, "bracket low"))
    step = measure._positive(resolution, "resolution") * measure._positive(share, "share")
    return int(min(max(np.ceil(width / step) - 1, 2), measure._count(most, "decision count", least=2)))


def refit_intercept(commanded_ps, delta_ps, gain):
    """Intercept (ps) of the offset map at a gain fitted before, from a run too narrow to fit the gain."""
    commanded = measure._array(commanded_ps, "commanded offsets", least=1)
    delta = measure._array(delta_ps, "measured offsets", least=1)
    if commanded.size != delta.size:
        raise measure.MeasureError(f"{commanded.size} commanded offsets but {delta.size} measured")
    return float(np.mean(delta - measure._positive(gain, "gain") * commanded))


def seed_figures(delta_ps, decisions, ref_delay_ps, ring_delay_ps, near_ps=NEAR_FLIP_PS):
    """Decision offset, its bracket width, and the mux skew (delay from refp minus delay from the ring node)
    taken at decisions within near_ps of the flip. Their sum is the injected edge's error after a trim that
    nulls bb."""
    low, high = flip_bracket(delta_ps, decisions)
    offset = (low + high) / 2
    delta = measure._array(delta_ps, "refp offsets")
    ref_delay = measure._array(ref_delay_ps, "delays from refp")
    ring_delay = measure._array(ring_delay_ps, "delays from the ring node")
    if ref_delay.size != delta.size or ring_delay.size != delta.size:
        raise measure.MeasureError("offsets and delays must have one value per decision")
    close = np.abs(delta - offset) <= near_ps
    if not np.any(close):
        raise measure.MeasureError(f"no decision within {near_ps} ps of the flip at {offset:.2f} ps")
    skew = float(ref_delay[close].mean() - ring_delay.mean())
    return {"offset_ps": offset, "width_ps": abs(high - low), "skew_ps": skew,
            "residual_ps": offset + skew, "ring_delay_ps": float(ring_delay.mean())}


def worst_abs(values):
    """Key and value of the entry largest in magnitude, sign kept."""
    if not values:
        raise measure.MeasureError("no values to compare")
    checked = {key: measure._number(value, f"value for {key}") for key, value in values.items()}
    key = max(checked, key=lambda name: abs(checked[name]))
    return key, checked[key]


def interleave(values):
    """The values reordered largest, smallest, next largest and so on, which keeps the running sum of the
    refp placements, and so the run's length, small."""
    ordered = sorted(values)
    result = []
    while ordered:
        result.append(ordered.pop())
        if ordered:
            result.append(ordered.pop(0))
    return result


def placements(offsets_ps):
    """refp placement of every injection (ps): the warm-up ones at their nominal place, then each decision
    offset from the one before by its own refp offset."""
    return list(np.cumsum([0.0] * WARMUP + [measure._number(value, "refp offset") for value in offsets_ps]))


def run_once(setup, seed, offsets, cycle, index, first=FIRST):
    places = placements(offsets)
    params = {f"d{number + 1}": f"{value:.4f}" for number, value in enumerate(places)}
    params["vctrl_set"] = VCTRL.get(setup.corner, VCTRL["tt"])
    params["cycle"] = f"{cycle * 1e12:.4f}p"
    params["first"] = f"{first * 1e9:.4f}n"
    params["stop_time"] = f"{(first + (len(places) - 1 + 0.6) * cycle + max(places) * 1e-12) * 1e9:.4f}n"
    folder = setup.folder / f"seed{seed}"
    spice.spiceinit(folder)
    name = f"mux_{index}"
    text = common.fill_deck(TEMPLATE, setup.header_for(seed), params).replace("mux.txt", f"{name}.txt")
    spice.run_ngspice(text, folder, name)
    data = spice.read_wrdata(folder / f"{name}.txt", ["s4n", "refp", "s1p", "bb", "s4p", "refn"])
    data["first"] = first
    data["centres"] = (first + cycle * np.arange(len(places)) + np.array(places) * 1e-12)[WARMUP:]
    return data


def offset_map(commanded_ps, delta_ps):
    """Fit of the measured refp offset to the commanded one and the one before it,
    delta[k] = a c[k] + b c[k - 1] + r, which returns (a + b, r): the steady-state gain and intercept.

    The first commanded offset follows a warm-up injection at offset 0. The previous offset counts because
    an injection does not reset the ring's phase exactly, so the next replaced edge remembers it.
    """
    commanded = measure._array(commanded_ps, "commanded offsets", least=3)
    delta = measure._array(delta_ps, "measured offsets", least=3)
    if commanded.size != delta.size:
        raise measure.MeasureError(f"{commanded.size} commanded offsets but {delta.size} measured")
    before = np.concatenate([[0.0], commanded[:-1]])
    rows = np.column_stack([commanded, before, np.ones_like(commanded)])
    if np.linalg.matrix_rank(rows) < 3:
        (gain, intercept), *_ = np.linalg.lstsq(rows[:, [0, 2]], delta, rcond=None)
    else:
        (now, previous, intercept), *_ = np.linalg.lstsq(rows, delta, rcond=None)
        gain = now + previous
    if not 0.3 < gain < 3:
        raise measure.MeasureError(f"measured refp offset moves {gain:.2f} ps for each commanded ps")
    return float(gain), float(intercept)


def measure_seed(setup, seed, cycle, on_cycle=None):
    """Narrow the flip by runs of DECISIONS offsets. Returns the seed's figures, its runs, and the injection
    cycle that centres the next seed's first run, which on_cycle also gets as soon as the first run gives it."""
    offsets = interleave(SPREAD_PS)
    columns = {"delta_ps": [], "bb": [], "ref_delay_ps": [], "ring_delay_ps": []}
    runs = 0
    retimed = False
    slope = None
    next_cycle = None
    edges = {}
    while True:
        data = run_once(setup, seed, offsets, cycle, runs, REFINE_FIRST if edges else FIRST)
        runs += 1
        try:
            result = cycle_figures(data["time"], data["s4n"], data["refp"], data["s1p"], data["bb"], setup.vdd,
                                   data["centres"], ring_period=cycle / 2)
        except measure.MeasureError:
            # The first run misses when the ring's own period is far from half a cycle: retime from the
            # free periods it shows and run again, once.
            if retimed:
                raise
            retimed = True
            cycle = 2 * free_period(data["time"], data["s4n"], data["refp"], setup.vdd, data["first"])
            continue
        for key in columns:
            columns[key].extend(result[key])
        if not edges:
            edges = {f"{node}_{edge}_ps": transition_ps(data["time"], data[node], setup.vdd, edge, data["first"])
                     for node, edge in EDGES}
        # Only the first, wide run can tell the gain from the intercept. Later runs are a fraction of a ps
        # wide, so they refit the intercept alone.
        if slope is None:
            slope, intercept = offset_map(offsets, result["delta_ps"])
        else:
            intercept = refit_intercept(offsets, result["delta_ps"], slope)
        if next_cycle is None:
            next_cycle = cycle - 1e-12 * intercept / slope
            if on_cycle is not None:
                on_cycle(next_cycle)
        try:
            low, high = flip_bracket(columns["delta_ps"], columns["bb"])
        except measure.MeasureError:
            if runs >= MAX_RUNS:
                raise
            offsets = interleave([(value - intercept) / slope for value in SPREAD_PS])
            continue
        if abs(high - low) <= RESOLUTION_PS or runs >= MAX_RUNS:
            break
        # The last run allowed takes every decision, as a short one could leave the bracket wider.
        count = DECISIONS if runs + 1 >= MAX_RUNS else refine_count(low, high)
        targets = next_offsets(min(low, high), max(low, high), 0.0, count)
        offsets = interleave([(target - intercept) / slope for target in targets])
    figures = seed_figures(columns["delta_ps"], columns["bb"], columns["ref_delay_ps"], columns["ring_delay_ps"])
    figures.update(edges)
    return figures, runs, next_cycle


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    seeds = list(SEEDS)
    if "--seeds" in argv:
        # development runs only: the first few named seeds
        index = argv.index("--seeds")
        seeds = seeds[:int(argv[index + 1])]
        del argv[index:index + 2]
    setup = common.setup("mux", argv, seed=seeds[0], cells=CELLS)
    sims = 0
    table = {}

    # The first seed's first run finds the ring period and the other seeds start from it while the first
    # seed refines, SIGNOFF_WORKERS decks at a time under the tool. The seeds are independent from there, so
    # the worker count does not change a figure.
    workers = SIGNOFF_WORKERS if setup.signoff else common.LOCAL_WORKERS
    centred = Future()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        first = pool.submit(measure_seed, setup, seeds[0], CYCLE, centred.set_result)
        wait([first, centred], return_when=FIRST_COMPLETED)
        if not centred.done():
            first.result()
            raise measure.MeasureError("the first seed ended without an injection cycle")
        cycle = centred.result()
        others = [pool.submit(measure_seed, setup, seed, cycle) for seed in seeds[1:]]
        results = [first.result()] + [future.result() for future in others]
    for seed, (figures, runs, _) in zip(seeds, results):
        sims += runs
        table[seed] = figures
        spice.emit(f"seed{seed}_offset_ps", figures["offset_ps"])
        spice.emit(f"seed{seed}_skew_ps", figures["skew_ps"])

    _, offset = worst_abs({seed: figures["offset_ps"] for seed, figures in table.items()})
    _, skew = worst_abs({seed: figures["skew_ps"] for seed, figures in table.items()})
    _, residual = worst_abs({seed: figures["residual_ps"] for seed, figures in table.items()})
    spice.emit("skew_ps", abs(skew))
    spice.emit("bb_offset_ps", abs(offset))
    spice.emit("residual_ps", abs(residual))
    spice.emit("resolution_ps", max(figures["width_ps"] for figures in table.values()))
    spice.emit("ring_delay_ps", float(np.mean([figures["ring_delay_ps"] for figures in table.values()])))
    spice.emit("ring_ghz", 2e-9 / cycle)
    for node, edge in EDGES:
        key = f"{node}_{edge}_ps"
        spice.emit(key, float(np.mean([figures[key] for figures in table.values()])))
    spice.emit("sims", sims)
    return 0


if __name__ == "__main__":
    sys.exit(main())
