"""Quadrature bench: the free-running ring at 4 GHz with its output buffers, over fixed mismatch seeds."""

import math
import sys

import numpy as np

from . import common, measure, spice

TEMPLATE = common.ROOT / "bench/quad_tb.sp"
CELLS = ["ring_stage", "outbuf", "tapbuf"]
OUTPUTS = ["v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)"]
# the ring node pair behind each output, p side first, to tell the ring's share from the buffers'
PAIRS = [("v(s1p)", "v(s1n)"), ("v(s3p)", "v(s3n)"), ("v(s1n)", "v(s1p)"), ("v(s3n)", "v(s3p)")]
NODES = ["v(s1p)", "v(s1n)", "v(s3p)", "v(s3n)"]
SUPPLY = "i(vbuffers)"

TARGET_HZ = 4.0e9
# Seed 32 stays beside the first eight as a case of its own: it draws the worst duty error of seeds 1 to 72
# at ss with doubled wires.
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8, 32)
SIGMA_VT = 0.01

# vctrl search on the circuit without mismatch, in band 0 and then band 15 if 4 GHz lies outside band 0
BANDS = (0, 15)
VCTRL_RANGE = (0.15, 0.55)
VCTRL_START = (0.3, 0.4)
SEARCH_TOLERANCE = 0.01
SEARCH_STEPS = 6

# The ring starts at about 0.4 ns and settles within a nanosecond at every corner, so the figures come
# from the last 2 ns of the 3.5 ns run (eight cycles at 4 GHz).
T_SETTLED = 1.5e-9
T_STOP = 3.5e-9
MIN_CYCLES = 5
MIN_CYCLES_SEARCH = 2


# measurements

def duty_cycles(t, v, level, t0=0.0):
    """Duty (%) of each whole cycle after t0, a cycle running from one rising crossing of level to the next.

    A cycle more than 10 % longer or shorter than the median, as a glitch makes, raises MeasureError.
    """
    rising = measure.crossings(t, v, level, "rise")
    falling = measure.crossings(t, v, level, "fall")
    rising = rising[rising >= measure._number(t0, "t0")]
    if rising.size < 2:
        raise measure.MeasureError(f"duty needs two rising edges after t0 = {t0:.6g} s, found {rising.size}")
    period = np.diff(rising)
    if np.any(np.abs(period / np.median(period) - 1) > 0.1):
        raise measure.MeasureError(f"cycle lengths after t0 = {t0:.6g} s differ by more than 10 %: {period}")
    duties = []
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > begin) & (falling < end)]
        if inside.size != 1:
            raise measure.MeasureError(f"the cycle from {begin:.6g} s to {end:.6g} s holds {inside.size} falling edges")
        duties.append(100 * (inside[0] - begin) / (end - begin))
    return np.array(duties)


def spacing_errors(rises):
    """Spacing error (degrees) of each rising edge from the one before it, for outputs in phase order.

    rises holds the rising edge times of the outputs in the order they should follow each other (ck0,
    ck90, ck180, ck270). Each cycle starts on a rising edge of the first output that is followed by a
    whole cycle of the others, and is measured against its own period to the next edge of the first
    output. Returns an array of shape (cycles, outputs): entry k is the spacing from output k-1 to output k
    less 360/outputs, entry 0 the spacing from the last output back to the first.
    """
    trains = [measure._edges(edges, f"rising edges of output {index}") for index, edges in enumerate(rises)]
    count = len(trains)
    if count < 2:
        raise measure.MeasureError(f"spacing needs two outputs at least, got {count}")
    first = trains[0]
    rows = []
    for begin, end in zip(first[:-1], first[1:]):
        times = [begin]
        for train in trains[1:]:
            later = train[train > times[-1]]
            if later.size == 0:
                break
            times.append(later[0])
        if len(times) < count or times[-1] >= end:
            continue
        steps = np.diff(times + [end]) / (end - begin) * 360 - 360 / count
        rows.append(np.roll(steps, 1))
    if not rows:
        raise measure.MeasureError("no whole cycle of every output lies between two edges of the first")
    return np.array(rows)


def worst_abs(values):
    """The entry of largest magnitude, sign kept, and its index."""
    array = measure._array(values, "values")
    index = int(np.argmax(np.abs(array)))
    return float(array[index]), index


def next_vctrl(points, target):
    """Next vctrl (V) of a secant search on log f through the last two (vctrl, f) points of the list."""
    if len(points) < 2:
        raise measure.MeasureError(f"the search needs two points, got {len(points)}")
    (v1, f1), (v2, f2) = points[-2], points[-1]
    v1 = measure._number(v1, "vctrl")
    v2 = measure._number(v2, "vctrl")
    f1 = measure._positive(f1, "frequency")
    f2 = measure._positive(f2, "frequency")
    target = measure._positive(target, "target")
    if f1 == f2 or v1 == v2:
        raise measure.MeasureError(f"the points ({v1}, {f1}) and ({v2}, {f2}) give no slope")
    slope = (math.log(f2) - math.log(f1)) / (v2 - v1)
    return v2 + (math.log(target) - math.log(f2)) / slope


# runs

def deck(setup, seed, vctrl, band, sigma):
    params = {"sigma_vt": sigma, "vctrl_set": f"{vctrl:.5f}"}
    params.update({f"band{bit}_bit": (band >> bit) & 1 for bit in range(4)})
    return common.fill_deck(TEMPLATE, setup.header_for(seed), params)


def simulate(setup, name, seed, vctrl, band, sigma):
    folder = setup.folder / name
    spice.spiceinit(folder)
    spice.run_ngspice(deck(setup, seed, vctrl, band, sigma), folder, "quad")
    wave = spice.read_wrdata(folder / "quad.txt", OUTPUTS + NODES + [SUPPLY])
    if wave["time"][-1] < T_STOP * 0.999:
        raise spice.SimulationError(f"{folder} stopped at {wave['time'][-1]:.6g} s, before {T_STOP:.6g} s")
    return wave


def settled_frequency(setup, wave, cycles=MIN_CYCLES):
    rising = measure.crossings(wave["time"], wave["v(ck0)"], setup.vdd / 2, "rise")
    rising = rising[rising >= T_SETTLED]
    if rising.size < cycles + 1:
        raise measure.MeasureError(f"ck0 has {rising.size} rising edges after {T_SETTLED:.3g} s, fewer than {cycles + 1}")
    period = measure.periods(rising)
    if np.ptp(period) > 0.02 * np.mean(period):
        raise measure.MeasureError(f"the ring has not settled: periods {period}")
    return 1 / float(np.mean(period))


def find_operating_point(setup):
    """Band and vctrl that run the nominal circuit at 4 GHz, and the number of runs taken."""
    runs = 0
    for band in BANDS:
        points = []
        vctrl = VCTRL_START[0]
        for step in range(SEARCH_STEPS):
            wave = simulate(setup, f"search_b{band:02d}_{step}", SEEDS[0], vctrl, band, 0)
            runs += 1
            points.append((vctrl, settled_frequency(setup, wave, MIN_CYCLES_SEARCH)))
            if abs(points[-1][1] / TARGET_HZ - 1) <= SEARCH_TOLERANCE:
                return band, vctrl, points[-1][1], runs
            if len(points) == 1:
                vctrl = VCTRL_START[1]
                continue
            # the two points nearest 4 GHz go last
            closest = sorted(points, key=lambda point: abs(math.log(point[1] / TARGET_HZ)), reverse=True)
            wanted = next_vctrl(closest, TARGET_HZ)
            vctrl = min(max(wanted, VCTRL_RANGE[0]), VCTRL_RANGE[1])
            if wanted != vctrl and vctrl == points[-1][0]:
                break
    raise measure.MeasureError(f"no band in {BANDS} reaches {TARGET_HZ / 1e9:g} GHz within {VCTRL_RANGE} V "
                               f"(last points {points})")


def phase_figures(time, signals, level):
    """Mean duty (%) and mean spacing error (degrees) of four signals in phase order, after T_SETTLED."""
    duty = [float(np.mean(duty_cycles(time, signal, level, T_SETTLED))) for signal in signals]
    rises = [measure.crossings(time, signal, level, "rise") for signal in signals]
    spacing = np.mean(spacing_errors([edges[edges >= T_SETTLED] for edges in rises]), axis=0)
    return duty, spacing


def measure_seed(setup, seed, vctrl, band):
    wave = simulate(setup, f"seed{seed:02d}", seed, vctrl, band, SIGMA_VT)
    time = wave["time"]
    frequency = settled_frequency(setup, wave)
    outputs = phase_figures(time, [wave[name] for name in OUTPUTS], setup.vdd / 2)
    ring = phase_figures(time, [wave[p] - wave[n] for p, n in PAIRS], 0.0)
    power = measure.power(time, -wave[SUPPLY], setup.vdd, T_SETTLED, T_STOP)
    return frequency, outputs, ring, power


def worst_errors(figures):
    """Worst |duty - 50 %| and worst spacing error of one seed, signs kept."""
    duty, spacing = figures
    return worst_abs(np.array(duty) - 50)[0], worst_abs(spacing)[0]


def main(argv=None):
    setup = common.setup("quad", argv, seed=SEEDS[0], cells=CELLS)
    band, vctrl, frequency, searches = find_operating_point(setup)
    jobs = [(measure_seed, (setup, seed, vctrl, band)) for seed in SEEDS]
    results = common.run_pool(jobs, workers=1 if setup.signoff else 2)

    duty_error, phase_error, ring_duty_error, ring_phase_error = [], [], [], []
    for seed, (seed_frequency, outputs, ring, _) in zip(SEEDS, results):
        duty, phase = worst_errors(outputs)
        ring_duty, ring_phase = worst_errors(ring)
        duty_error.append(duty)
        phase_error.append(phase)
        ring_duty_error.append(ring_duty)
        ring_phase_error.append(ring_phase)
        spice.emit(f"seed{seed}_f_ghz", seed_frequency / 1e9)
        spice.emit(f"seed{seed}_phase_err_deg", phase)
        spice.emit(f"seed{seed}_duty_err_pct", duty)
        spice.emit(f"seed{seed}_ring_phase_err_deg", ring_phase)
        spice.emit(f"seed{seed}_ring_duty_err_pct", ring_duty)

    spice.emit("band", band)
    spice.emit("vctrl_v", vctrl)
    spice.emit("f_nominal_ghz", frequency / 1e9)
    spice.emit("outputs_power_uw", np.mean([power for *_, power in results]) * 1e6)
    spice.emit("sims", searches + len(jobs))
    spice.emit("ring_phase_err_deg", abs(worst_abs(ring_phase_error)[0]))
    spice.emit("ring_duty_err_pct", abs(worst_abs(ring_duty_error)[0]))
    spice.emit("phase_err_deg", abs(worst_abs(phase_error)[0]))
    spice.emit("duty_err_pct", abs(worst_abs(duty_error)[0]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
