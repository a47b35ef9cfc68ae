"""Closed-loop bench at N = 16: the settling run and one run on transistors, or the whole loop (--whole)."""

import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from types import SimpleNamespace

import numpy as np

from . import common, divider, measure, model, presets, spice

T_REF = 4e-9
REF_HZ = 1 / T_REF
FIRST_EDGE = 1e-9
N = 16
SEED = 21
TEMPLATE = common.ROOT / "bench/loop_tb.sp"
PRERUN_TEMPLATE = common.ROOT / "bench/loop_prerun_tb.sp"
LOOP_SIDE = "bench/behavioural/loop_side.sp"
WHOLE_TOP = ("ip/ring.sp", "ip/mist_quad.sp")
SETTLE_TOP = ("bench/behavioural/oscillator.sp", "bench/behavioural/mist_quad.sp")

# Reference cycles: injection on at INJ_CYCLE, pump on and preset off one cycle later. The calibration
# starts CAL_FIRST cycles in, near the end of the pull-in, and its decisions come from the deck's control
# section, which stops once a cycle to read bb and set trim.
INJ_CYCLE = 1
CAL_FIRST = 12
CAL_BLANK = 1
CAL_SPAN = 1
CAL_DECISIONS = 8
CAL_SETTLE = 4
SETTLE_MIN = INJ_CYCLE + 1 + 28
HOLD_CYCLES = 16
STEP_PS = 20.0
STEP_CYCLES = 16
MODEL_SETTLE_CYCLES = 200

# The whole loop takes over an hour a corner (bench/loop.py --whole, make lock), so CI runs the two
# shorter runs in its place: the settling run with the behavioural oscillator fitted to the ring's deck at
# the run's corner, and one run of the whole deck on transistors started near lock.
SETTLE_STEPS = ("2p", "1p")

# Both runs start from the pump and filter settled in a pre-run with the loop open, as the logic's
# sequence has them after its band search. The pump needs up to 192 ns from power-up (its bench, ss).
PRERUN_NS = 300
PRERUN_KEEP = re.compile(r"^\.ic\s+v\((xdut\.(?:xcp\.|xlf\.)[^)]+|xdut\.vssr)\)\s*=\s*(\S+)\s*$",
                         re.IGNORECASE | re.MULTILINE)

# The settling run pulls in from START_ERROR_PS, then runs the calibration's rule with a decision every
# reference cycle until bb toggles, settles 16 cycles and holds 16 before the step.
SETTLE_CAL = {"cal_first": 20, "cal_blank": 0, "cal_span": 1, "cal_decisions": 31, "cal_until_toggle": 1,
              "cal_settle": 16, "settle_min": 0, "preset_on": 0}

# The transistor run takes the settling run's code as soon as its rule has toggled: the deck writes the code
# to a file and goes on to its held cycles and step. A short deck that ran the rule from the first compared
# edge toggled 9 codes lower at tt, because its decisions fell in the pump's recovery from the release.
HANDED_FILE = "cal_trim.txt"
HANDED_POLL_S = 5

# The settling run starts with vctrl set where the fitted ring's first edge misses by START_ERROR_PS, late
# at some corners and early at others, so that the runs start from both signs of vctrl offset.
START_ERROR_PS = 50.0
START_SIGN = {"tt": 1, "ss": -1, "ff": 1}
TABLE_STEP_V = 0.005

# The transistor run is held at the code where the settling run's rule toggled, started where the whole
# deck's first compared edge meets the reference (TRANSISTOR_START_PS from it). It settles TRANSISTOR_LEAD
# cycles and holds HOLD_CYCLES at its code with no decision. The release of the preset and the pump's enable
# move the error by 5 to 8 ps in the second compared cycle, whatever the start, and the loop takes about seven
# cycles to settle from it (runs b7/loop_tt and loop_ss of the design notes). The lead of five keeps the
# longest deck within CI, so the first held cycles still carry about a ps of that recovery. Outside CI,
# --transistor-step adds a TRANSISTOR_STEP_PS reference step for TRANSISTOR_STEP_CYCLES cycles after the held
# ones, for the whole deck's beta (design review, case B8), and --pair a second run side by side at the other
# code between which the rule toggled, where bb reading opposite ways in the two would put the transistors'
# own null between them (case B7). CI holds neither: the step adds 7.6 CPU-minutes to the longest deck of
# every point and the pair 26.
#
# Three probes of the same deck up to its first compared edge, side by side, where the fitted curve puts
# that edge PROBE_ERRORS_PS from the reference (the first at the fit's lock vctrl), give the whole deck's own
# error against vctrl, and the runs start where the parabola through them puts -TRANSISTOR_START_PS. The
# whole deck runs 40 to 175 ps slower than the ring's own deck at the fit's lock vctrl, as the mismatch draws
# fall, and its error is far from linear in vctrl over that span: at tt a line through two probes missed the
# start by 6 ps, where the parabola through three misses by about 1. Where that parabola reaches the aim
# nowhere near the probes, a fourth probe runs beyond them.
TRANSISTOR_START_PS = 0.0
PROBE_ERRORS_PS = (0.0, -60.0, -120.0)
TRANSISTOR_LEAD = 5
TRANSISTOR_STEP_PS = 15.0
TRANSISTOR_STEP_CYCLES = 5
# The whole deck runs at 2.5 ps with the OSDI limiter and a charge tolerance down at the devices' sub-fC
# charges, so that the truncation test sets the step at the edges. A run that still stops runs at 1 ps.
# (At tt a probe took 261 CPU-seconds at 2.5 ps, 379 at 5 ps, where the limiter clamps 13 times as often,
# and longer at 2 and 1.5 ps; run speed/ of the design notes.)
TRANSISTOR_STEPS = (("2.5p", ".option chgtol=1e-16\n"), ("1p", ""))
WHOLE_LOOP_CORNERS = ("tt",)
PRESETS_FILE = common.ROOT / "bench/presets.json"
NSEL = (1, 0)

# cycles whose error is smaller than this say nothing about the sign of the pump's correction
SIGN_FLOOR_PS = 2.0

SAVED = ["v(xdut.ref)", "v(xdut.fb)", "v(ck0)", "v(xdut.vctrl)", "i(vdd)", "v(bb)", "v(near)", "v(xdut.refp)",
         "v(xdut.s4n)"]

# ref lags refp and fb lags the ring node by tens of ps, well inside half a ring period
PATH_LAG_MAX = 100e-12
LAG_FIGURES = [f"{path}_lag{stat}_ps" for path in ("ref", "fb") for stat in ("", "_min", "_max")]

# plateaus either side of the fitted lock point (V)
LOCK_PLATEAU_V = 0.02

# The behavioural ring node's tanh edge spans 2 atanh(0.6) widths from 20 to 80 %.
TANH_20_80 = 2 * np.arctanh(0.6)
RISE_LEAST = 4
CAL_LINE = re.compile(r"^cal_(decision|step|end|trim)\b(.*)$", re.MULTILINE)
STEP_LINE = re.compile(r"^step_at\s+(\S+)\s*$", re.MULTILINE)


def cycle_time(cycle):
    return FIRST_EDGE + cycle * T_REF


def trim_bits(trim):
    """Sign and magnitude bits trim5 to trim0 of a signed trim code."""
    if isinstance(trim, bool) or not isinstance(trim, (int, np.integer)) or not -31 <= trim <= 31:
        raise ValueError(f"trim must be an integer from -31 to 31, got {trim!r}")
    magnitude = abs(int(trim))
    bits = {"trim5": int(trim < 0)}
    bits.update({f"trim{bit}": (magnitude >> bit) & 1 for bit in range(5)})
    return bits


def deck(setup, folder, preset, step_cycles=STEP_CYCLES, top=WHOLE_TOP, extra="", **overrides):
    band = preset["band"]
    icp = preset["icp"]
    params = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    params.update({"icp1": icp >> 1, "icp0": icp & 1, "nsel1": NSEL[0], "nsel0": NSEL[1]})
    params.update({"tref": T_REF, "first_edge": FIRST_EDGE, "step": f"{STEP_PS:g}p",
                   "t_inj": cycle_time(INJ_CYCLE) + 0.5e-9, "t_release": cycle_time(INJ_CYCLE + 1) + 0.5e-9,
                   "cal_first": CAL_FIRST, "cal_blank": CAL_BLANK, "cal_span": CAL_SPAN,
                   "cal_decisions": CAL_DECISIONS, "cal_settle": CAL_SETTLE, "settle_min": SETTLE_MIN,
                   "hold": HOLD_CYCLES, "after": step_cycles})
    params.update(overrides)
    header = setup.header + common.kit_buffer(folder) + extra + common.include(*top)
    return common.fill_deck(TEMPLATE, header, params)


def calibration(log_text):
    """The trim codes the deck's calibration visited, its end and the reference step's time, from the log."""
    steps = []
    ends = []
    final = None
    for kind, rest in CAL_LINE.findall(log_text):
        words = rest.split()
        if kind == "step":
            fields = dict(zip(words[::2], words[1::2]))
            if set(fields) != {"cycle", "trim"}:
                raise measure.MeasureError(f"garbled calibration step line: cal_step{rest}")
            steps.append((int(float(fields["cycle"])), int(float(fields["trim"]))))
        elif kind == "end":
            ends.append(rest.strip())
        elif kind == "trim":
            final = int(float(words[0])) if len(words) == 1 else None
            if final is None:
                raise measure.MeasureError(f"garbled calibration result line: cal_trim{rest}")
    step_times = STEP_LINE.findall(log_text)
    if final is None or len(step_times) != 1:
        raise measure.MeasureError("the loop log holds no calibration result or no single step time")
    if len(ends) != 1:
        raise measure.MeasureError(f"the loop log holds {len(ends)} calibration end lines, expected one")
    return {"steps": steps, "end": ends[0], "trim": final, "step_at": float(step_times[0])}


def rising_edges(setup, wave, names):
    """Rising vdd/2 crossings of each named vector."""
    return [measure.crossings(wave["time"], wave[name], setup.vdd / 2, "rise") for name in names]


def injected_cycle(out_edges, ref_edges):
    """The injected-cycle error in ps, anchored in the middle of the output period that holds the forced edge.

    A run whose launched edges wander too far for one anchor gives no figure, and says why, so that the
    rows that need it fail while the rest of the run is still reported.
    """
    try:
        offset = measure.launch_anchor_offset(out_edges, ref_edges, N)
        error = measure.injected_cycle_error(out_edges, ref_edges, N, phase_offset=offset)[1]
    except measure.MeasureError as reason:
        print(f"loop bench: no injected-cycle figure: {reason}", file=sys.stderr)
        return {}
    return {"inj_err_ps": error * 1e12, "launch_offset_ps": offset * 1e12}


def analyse(setup, wave, step_cycle, step_cycles=STEP_CYCLES):
    vdd = setup.vdd
    time = wave["time"]
    ref, fb, ck0 = rising_edges(setup, wave, ("v(xdut.ref)", "v(xdut.fb)", "v(ck0)"))

    first = cycle_time(INJ_CYCLE + 2) - 0.5e-9
    step_at = cycle_time(step_cycle) - 0.5e-9
    ref_run = ref[(ref > first)]
    used, errors = measure.pd_errors_strict(ref_run, fb, T_REF / 4)
    before = errors[used < step_at][-HOLD_CYCLES:]
    after = errors[used >= step_at][:step_cycles]
    if len(before) < HOLD_CYCLES or len(after) < step_cycles:
        raise measure.MeasureError(f"the run holds {len(before)} cycles before the step and {len(after)} after it")
    last_held = used[used < step_at][-1]
    if abs(last_held - cycle_time(step_cycle - 1)) > T_REF / 2:
        raise measure.MeasureError(f"the held cycles end at {last_held:.4e} s, not at the cycle before the step")

    hold_refs = used[used < step_at][-(HOLD_CYCLES + 1):]
    slips = measure.count_slips(ref_run, ck0[ck0 > ref_run[0]], N)
    hold_slips = measure.count_slips(hold_refs, ck0[ck0 > hold_refs[0]], N)
    result = {
        "errors": errors, "used": used, "before": before, "after": after,
        "start_err_ps": abs(errors[0]) * 1e12,
        "lock_pp_ps": measure.peak_to_peak(before) * 1e12,
        "slips": slips,
        "hold_slips": hold_slips,
    }

    # The injected cycle and the power at 4 GHz need exactly N output cycles in every held reference cycle.
    if hold_slips == 0:
        hold_ck0 = ck0[(ck0 > hold_refs[0] - T_REF) & (ck0 < hold_refs[-1] + T_REF)]
        result.update(injected_cycle(hold_ck0, hold_refs))
        result["power_mw"] = measure.power(time, wave["i(vdd)"], vdd, hold_refs[0], hold_refs[-1]) * 1e3
        residual = path_residual(setup, wave, hold_refs[0] - T_REF / 4, hold_refs[-1])
        if residual is not None:
            result["path_residual_ps"] = residual
    result.update(path_lags(setup, wave, hold_refs[0] - T_REF / 4, hold_refs[-1] + T_REF / 4))
    return result


def step_cycle_of(step_at):
    """The reference cycle whose rising edge first carries the step taken at step_at."""
    cycle = (step_at - FIRST_EDGE + T_REF / 4) / T_REF
    if abs(cycle - round(cycle)) > 0.01:
        raise measure.MeasureError(f"the step at {step_at:.4e} s is not in the middle of a low phase")
    return int(round(cycle))


def run_loop(setup, preset, step_cycles=STEP_CYCLES):
    folder = setup.folder / "loop"
    spice.spiceinit(folder)
    log = spice.run_ngspice(deck(setup, folder, preset, step_cycles), folder, "loop")
    cal = calibration(log)
    wave = spice.read_wrdata(folder / "loop.txt", SAVED)
    return wave, cal, analyse(setup, wave, step_cycle_of(cal["step_at"]), step_cycles)


# settling run

def ring_plateaus(setup, folder, band, params, windows):
    """Frequencies of the ring's own deck on the plateaus of one vctrl schedule, in the preset band."""
    spice.spiceinit(folder)
    params = dict(params, **{f"band{bit}_bit": (band >> bit) & 1 for bit in range(4)})
    for attempt, step in enumerate(model.RING_TIME_STEPS):
        params["tstep"] = step
        text = common.fill_deck(model.RING_TEMPLATE, setup.header + common.kit_buffer(folder), params)
        try:
            spice.run_ngspice(text, folder, "ring", limit=True, urgent=True)
            break
        except spice.SimulationError as error:
            if attempt == len(model.RING_TIME_STEPS) - 1 or "timestep too small" not in str(error).lower():
                raise
    wave = spice.read_wrdata(folder / "ring.txt", ["v(ck0)"])
    return model.plateau_frequencies(wave["time"], wave["v(ck0)"], setup.vdd / 2, windows)


def ring_fit(setup, band):
    """The ring's frequency against vctrl in the preset band at the run's corner, from its own deck.

    The lock point falls between two of the shape plateaus, where their spline can miss the ring's local
    gain by a third, so a second deck adds a plateau LOCK_PLATEAU_V either side of it.
    """
    params, voltages, windows = model.ring_schedule(model.SHAPE_BANDS[0], setup.vdd)
    frequencies = ring_plateaus(setup, setup.folder / "ring", band, params, windows)
    _, curve = tuning_subckt(voltages, frequencies, setup.vdd)
    lock = vctrl_for(curve, 0.0)
    sides = (round(lock - LOCK_PLATEAU_V, 4), round(lock + LOCK_PLATEAU_V, 4))
    params, _, windows = model.two_plateau_schedule(*sides)
    near = ring_plateaus(setup, setup.folder / "ring_lock", band, params, windows)
    points = sorted(zip(voltages, frequencies)) + [point for point in zip(sides, near)
                                                   if all(abs(point[0] - v) > 1e-3 for v in voltages)]
    points.sort()
    return tuple(v for v, _ in points), [f for _, f in points]


def rise_times(time, wave, low, high):
    """20 to 80 % rise time of every full rising edge between low and high, by linear interpolation."""
    rises = []
    above_low = np.flatnonzero((wave[:-1] < low) & (wave[1:] >= low))
    above_high = np.flatnonzero((wave[:-1] < high) & (wave[1:] >= high))
    for start in above_low:
        later = above_high[above_high >= start]
        if not later.size:
            break
        end = later[0]
        if np.any((wave[start + 1:end + 1] < low)):
            continue
        t_low = time[start] + (low - wave[start]) * (time[start + 1] - time[start]) / (wave[start + 1] - wave[start])
        t_high = time[end] + (high - wave[end]) * (time[end + 1] - time[end]) / (wave[end + 1] - wave[end])
        rises.append(t_high - t_low)
    return np.array(rises)


def ring_node_rise(setup):
    """Median 20 to 80 % rise of s4n in the ring deck around the lock point, for the behavioural ring node."""
    wave = spice.read_wrdata(setup.folder / "ring_lock" / "ring.txt", ["v(s4n)"])
    _, _, windows = model.two_plateau_schedule(0.0, 0.0)
    inside = np.zeros(wave["time"].size, dtype=bool)
    for start, end in windows:
        inside |= (wave["time"] >= start) & (wave["time"] <= end)
    rises = rise_times(wave["time"][inside], wave["v(s4n)"][inside], 0.2 * setup.vdd, 0.8 * setup.vdd)
    if rises.size < RISE_LEAST:
        raise measure.MeasureError(f"the ring deck holds {rises.size} full s4n rises near the lock point, "
                                   f"fewer than {RISE_LEAST}")
    return float(np.median(rises))


def tuning_subckt(voltages, frequencies, vdd, step=TABLE_STEP_V):
    """Subcircuit tuning, the model's monotone curve through the measured points tabulated in GHz, and the curve.

    The table runs from 0 V to vdd, so the oscillator's gain changes smoothly wherever vctrl goes.
    """
    from model.fit import BANDS, RingFit

    frequencies = np.asarray(frequencies, dtype=float)
    if len(voltages) < 2 or len(voltages) != len(frequencies) or np.any(frequencies <= 0):
        raise measure.MeasureError(f"a tuning table needs two or more positive points, got {len(voltages)}")
    curve = RingFit(tuple(voltages), (tuple(np.log(frequencies)),) * BANDS)
    grid = np.round(np.arange(0.0, vdd + step / 2, step), 6)
    pairs = [f"{v:g}, {curve.frequency(0, v) / 1e9:.6f}" for v in grid]
    rows = [", ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    text = (".subckt tuning vctrl freq vss\n"
            "btable freq vss v = pwl(v(vctrl),\n" + ",\n".join(f"+ {row}" for row in rows) + ")\n"
            ".ends tuning\n")
    return text, curve


def vctrl_for(curve, error_s, low=0.0, high=None):
    """vctrl at which the fitted ring's Nth edge comes error_s after the next reference edge."""
    high = curve.grid_v[-1] if high is None else high
    return curve.vctrl_at(0, N / (T_REF + error_s), low, high)


def path_residual(setup, wave, t0, t1):
    """ref's lag behind refp minus fb's lag behind the ring node s4n (ps), over edges from t0 to t1 (s).

    The figure is printed, not judged, so a run whose edges give none says why and goes on.
    """
    ref, refp, fb, ring = [edges[(edges >= t0) & (edges <= t1)] for edges in
                           rising_edges(setup, wave, ("v(xdut.ref)", "v(xdut.refp)", "v(xdut.fb)", "v(xdut.s4n)"))]
    try:
        return measure.lag_residual(ref, refp, fb, ring, PATH_LAG_MAX) * 1e12
    except measure.MeasureError as reason:
        print(f"loop bench: no path residual: {reason}", file=sys.stderr)
        return None


def path_lags(setup, wave, t0, t1):
    """ref's lag behind refp and fb's lag behind the ring node s4n, each as mean, least and greatest (ps),
    over the edges of ref and fb from t0 to t1 (s).

    The figures are printed, not judged, so a run whose edges give none says why and goes on.
    """
    ref, refp, fb, ring = rising_edges(setup, wave, ("v(xdut.ref)", "v(xdut.refp)", "v(xdut.fb)", "v(xdut.s4n)"))
    ref, fb = [edges[(edges >= t0) & (edges <= t1)] for edges in (ref, fb)]
    if ref.size != fb.size:
        print(f"loop bench: no path lags: {ref.size} ref edges and {fb.size} fb edges in the held cycles",
              file=sys.stderr)
        return {}
    try:
        spreads = {"ref_lag": measure.lag_spread(ref, refp, PATH_LAG_MAX),
                   "fb_lag": measure.lag_spread(fb, ring, PATH_LAG_MAX)}
    except measure.MeasureError as reason:
        print(f"loop bench: no path lags: {reason}", file=sys.stderr)
        return {}
    lags = {}
    for name, (mean, least, greatest) in spreads.items():
        lags.update({f"{name}_ps": mean * 1e12, f"{name}_min_ps": least * 1e12, f"{name}_max_ps": greatest * 1e12})
    return lags


def analyse_settle(setup, wave, step_cycle, step_cycles=STEP_CYCLES):
    """Figures of the settling run: first error, held peak-to-peak, vctrl held, errors around the step."""
    time = wave["time"]
    ref, fb = rising_edges(setup, wave, ("v(xdut.ref)", "v(xdut.fb)"))
    first = cycle_time(INJ_CYCLE + 2) - 0.5e-9
    step_at = cycle_time(step_cycle) - 0.5e-9
    used, errors = measure.pd_errors_strict(ref[ref > first], fb, T_REF / 4)
    before = errors[used < step_at][-HOLD_CYCLES:]
    after = errors[used >= step_at][:step_cycles]
    if len(before) < HOLD_CYCLES or len(after) < step_cycles:
        raise measure.MeasureError(f"the run holds {len(before)} cycles before the step and {len(after)} after it")
    held = used[used < step_at][-HOLD_CYCLES:]
    inside = (time >= held[0]) & (time <= held[-1])
    result = {"errors": errors, "used": used, "before": before, "after": after,
              "start_err_ps": abs(errors[0]) * 1e12,
              "lock_pp_ps": measure.peak_to_peak(before) * 1e12,
              "vctrl_v": float(np.mean(wave["v(xdut.vctrl)"][inside])),
              "path_residual_ps": path_residual(setup, wave, held[0] - T_REF / 4, held[-1])}
    result.update(path_lags(setup, wave, held[0] - T_REF / 4, held[-1] + T_REF / 4))
    return result


def divider_timing(setup, band, vctrl):
    """fb's delay after the ring node and the window's early reach, in ring cycles, from the divider's deck."""
    values = divider.run_point(setup, N, band, vctrl)
    period = values["period_ps"]
    sides = divider.window_sides(values["open_before_ps"], values["close_after_ps"], period)
    return {"fb_delay": (values["tap_lag_ps"] + values["fb_delay_ps"]) / period,
            "window_open": sides["early_ps"] / period, "period_ps": period,
            "window": {"window_open_ps": -values["open_before_ps"], "window_close_ps": values["close_after_ps"],
                       "ring_period_ps": period}}


def settle_deck(setup, folder, preset, tuning, timing, settled, vctrl, step_cycles, overrides, urgent=False):
    """Run the settling run's circuit (behavioural oscillator and divider) at the first of SETTLE_STEPS that
    gets through, and return its log."""
    spice.spiceinit(folder)
    width = timing["node_rise"] * N * REF_HZ / TANH_20_80
    extra = (f".param osc_n={N} osc_fb_delay={timing['fb_delay']:.5f} osc_window_open={timing['window_open']:.5f}"
             f" osc_node_width={width:.5f}\n" + tuning)
    for attempt, step in enumerate(SETTLE_STEPS):
        text = settled_deck(setup, folder, preset, settled, vctrl, step_cycles, top=SETTLE_TOP, extra=extra,
                            tstep=step, **overrides)
        try:
            return spice.run_ngspice(text, folder, "loop", urgent=urgent)
        except spice.SimulationError as error:
            if attempt == len(SETTLE_STEPS) - 1 or "timestep too small" not in str(error).lower():
                raise


def run_settle(setup, preset, tuning, timing, start, settled):
    folder = setup.folder / "settle"
    log = settle_deck(setup, folder, preset, tuning, timing, settled, start, STEP_CYCLES, SETTLE_CAL, urgent=True)
    cal = calibration(log)
    wave = spice.read_wrdata(folder / "loop.txt", SAVED)
    return cal, analyse_settle(setup, wave, step_cycle_of(cal["step_at"]))


# the loop model around the same step

def model_params(setup, voltages, frequencies, timing):
    """The loop model fitted to this corner's pump, filter, detector, ring and divider decks.

    The settling run's oscillator starts each cycle at the reference edge, so the injection's share stays 1.
    """
    from model.fit import BANDS, filter_capacitance
    from model.params import fitted_params

    pump = model.run_block(setup, model.CP_TEMPLATE, "cp", {}, model.pump_names())
    preset = model.run_block(setup, model.LF_TEMPLATE, "lf", {}, model.PRESET_NAMES)
    pfd = model.run_block(setup, model.PFD_TEMPLATE, "pfd", model.PFD_SETTINGS, model.PFD_NAMES)
    points = [(band, vctrl, frequency) for band in range(BANDS) for vctrl, frequency in zip(voltages, frequencies)]
    capacitance = filter_capacitance(model.netlist_text(setup), model.cspread(setup), setup.wire_ff)
    return fitted_params(setup.corner, setup.vdd, points, pump, pfd, {N: timing["window"]}, preset, capacitance)


def trim_code(trim):
    """The logic's sign-and-magnitude trim register for a signed code."""
    return (32 if trim < 0 else 0) | abs(trim)


def delivered(setup, modelling, icp, vctrl, trim):
    """The fitted model with the pump's delivery from the gain deck at the preset code, the fitted lock vctrl
    and the settling run's trim code (signed)."""
    return model.with_delivery(setup, modelling.result(), icp, vctrl, trim_code(trim))[0]


def model_step(params, preset, trim, settle=MODEL_SETTLE_CYCLES):
    """Per-cycle errors (ps) of the model over HOLD_CYCLES before and STEP_CYCLES after the 20 ps step.

    The model runs the bench's own sequence: injection with the restart at INJ_CYCLE, pump on and preset off
    one cycle later, the settled trim throughout, and `settle` cycles before the held ones.
    """
    from model import Mdll

    mdll = Mdll(params, seed=SEED)
    code = trim_code(trim)
    errors = []
    for cycle in range(INJ_CYCLE + 1 + settle + HOLD_CYCLES + STEP_CYCLES):
        if cycle == INJ_CYCLE + 1 + settle + HOLD_CYCLES:
            mdll.phase_jump(STEP_PS)
        codes = SimpleNamespace(ring_en=True, preset=cycle <= INJ_CYCLE, psel=False, cp_en=cycle > INJ_CYCLE,
                                inj_en=cycle >= INJ_CYCLE, band=preset["band"], icp=preset["icp"], trim=code,
                                nsel=NSEL[0] * 2 + NSEL[1])
        errors.append(mdll.step(codes).error_ps)
    errors = np.array(errors[-(HOLD_CYCLES + STEP_CYCLES):])
    if not np.all(np.isfinite(errors)):
        raise measure.MeasureError("the model compared no edge in some of the cycles around the step")
    return errors


# pre-run of the pump and filter, and the probe of the first compared edge

def prerun(setup, preset, vctrl):
    """.ic lines of the pump's and filter's nodes, settled from power-up with the loop open at vctrl."""
    folder = setup.folder / "prerun"
    spice.spiceinit(folder)
    params = {"icp1": preset["icp"] >> 1, "icp0": preset["icp"] & 1, "vctrl_start": f"{vctrl:.6f}",
              "tstop": f"{PRERUN_NS}n", **trim_bits(0)}
    header = setup.header + common.include(LOOP_SIDE)
    log = spice.run_ngspice(common.fill_deck(PRERUN_TEMPLATE, header, params), folder, "prerun", urgent=True)
    drift = spice.read_measures(log, ["prerun_vctrl_end"])["prerun_vctrl_end"] - vctrl
    lines = initial_conditions((folder / "prerun.ic").read_text())
    print(f"loop bench: pre-run kept {len(lines)} pump and filter nodes, vctrl moved {drift * 1e3:+.2f} mV "
          f"in {PRERUN_NS} ns", file=sys.stderr)
    return lines


def initial_conditions(text):
    """The pump's and filter's .ic lines from a pre-run's node file; vctrl is left to each run."""
    lines = [f".ic v({node})={value}" for node, value in PRERUN_KEEP.findall(text)]
    if not any(".xcp." in line for line in lines) or not any(".xlf." in line for line in lines):
        raise measure.MeasureError("the pre-run wrote no node of the pump or of the filter")
    return lines


def settled_deck(setup, folder, preset, settled, vctrl, step_cycles=0, top=WHOLE_TOP, extra="", **overrides):
    """A loop deck that starts with the supply up and the pump and filter as the pre-run left them."""
    text = "\n".join(settled + [f".ic v(xdut.vctrl)={vctrl:.6f}"]) + "\n" + extra
    return deck(setup, folder, preset, step_cycles, top=top, extra=text, vdd_start=setup.vdd, **overrides)


def run_whole_deck(setup, folder, preset, settled, vctrl, overrides):
    """Run a settled whole-deck run at the first of TRANSISTOR_STEPS that gets through; returns its log."""
    for attempt, (step, options) in enumerate(TRANSISTOR_STEPS):
        text = settled_deck(setup, folder, preset, settled, vctrl, extra=options, tstep=step, **overrides)
        try:
            return spice.run_ngspice(text, folder, "loop", limit=True, urgent=True)
        except spice.SimulationError as error:
            if attempt == len(TRANSISTOR_STEPS) - 1 or "timestep too small" not in str(error).lower():
                raise
            print(f"loop bench: {folder.name} stopped at {step}, running again at {TRANSISTOR_STEPS[attempt + 1][0]}",
                  file=sys.stderr)


def probe(setup, preset, settled, vctrl, name="probe"):
    """Phase-detector error (s) of the transistor deck's first compared edge, started at vctrl."""
    folder = setup.folder / name
    spice.spiceinit(folder)
    first = INJ_CYCLE + 2
    overrides = {"cal_first": 1, "cal_decisions": 0, "cal_settle": 0, "settle_min": first + 1, "hold": 0,
                 "preset_on": 0}
    run_whole_deck(setup, folder, preset, settled, vctrl, overrides)
    wave = spice.read_wrdata(folder / "loop.txt", SAVED)
    ref, fb = rising_edges(setup, wave, ("v(xdut.ref)", "v(xdut.fb)"))
    edge = ref[np.abs(ref - cycle_time(first)) < T_REF / 4]
    used, errors = measure.pd_errors(edge, fb, T_REF / 4)
    if len(used) != 1:
        raise measure.MeasureError(f"the probe's first compared reference edge has {len(used)} fb edges near it")
    return float(errors[0])


# one run on transistors

def analyse_transistor(setup, wave, step_cycle, held=HOLD_CYCLES, after=0):
    """Figures of the transistor run: count and correction over the run, injected cycle and power held.

    The compared cycles run from cycle INJ_CYCLE + 2 to the last before step_cycle. The count comes from
    ck0 alone, so a cycle whose fb is missing still counts, and runs from the restart edge. vctrl is read a
    quarter reference period either side of each edge, outside the pump's pulses, and the correction is the
    slope of its change against the phase-detector error (positive: a late ring speeds up). The injected
    cycle, the power and bb's readings come from the last `held` reference cycles. With `after` above zero
    the run took its reference step at step_cycle, and the first `after` cycles give the step's shares.
    """
    vdd = setup.vdd
    time = wave["time"]
    ref, fb, ck0 = rising_edges(setup, wave, ("v(xdut.ref)", "v(xdut.fb)", "v(ck0)"))

    cycles = step_cycle - (INJ_CYCLE + 2)
    first = cycle_time(INJ_CYCLE + 2) - 0.5e-9
    compared = ref[ref > first][:cycles]
    if cycles < held or len(compared) < cycles or compared[-1] + T_REF / 4 > time[-1]:
        raise measure.MeasureError(f"the run holds {len(compared)} compared reference edges, expected {cycles}"
                                   f" with {held} held")

    released = ref[(ref > cycle_time(INJ_CYCLE + 1) - 0.5e-9) & (ref <= compared[-1])]
    slips = measure.count_slips(released, ck0[ck0 > released[0] - T_REF / 2], N)
    result = {"slips": slips}
    hold_refs = compared[-(held + 1):]
    hold_slips = measure.count_slips(hold_refs, ck0[ck0 > hold_refs[0] - T_REF / 2], N)
    if hold_slips == 0:
        window = ck0[(ck0 > hold_refs[0] - T_REF) & (ck0 < hold_refs[-1] + T_REF)]
        result.update(injected_cycle(window, hold_refs))
        result["power_mw"] = measure.power(time, wave["i(vdd)"], vdd, hold_refs[0], hold_refs[-1]) * 1e3
        residual = path_residual(setup, wave, hold_refs[0] - T_REF / 4, hold_refs[-1])
        if residual is not None:
            result["path_residual_ps"] = residual
    result.update(path_lags(setup, wave, hold_refs[0] - T_REF / 4, hold_refs[-1] + T_REF / 4))

    used, errors = measure.pd_errors(compared, fb, T_REF / 4)
    result.update({"errors": errors, "used": used, "missing_fb": len(compared) - len(used)})
    result.update(held_bb(setup, wave, hold_refs[1:]))
    held_errors = errors[used >= hold_refs[1] - T_REF / 4]
    if held_errors.size:
        result["held_mean_ps"] = float(np.mean(held_errors)) * 1e12
    if after:
        result.update(step_share(ref, fb, cycle_time(step_cycle) - 0.5e-9, after, result.get("held_mean_ps")))
    if len(used) < 2:
        return result
    vctrl = wave["v(xdut.vctrl)"]
    change = np.interp(used + T_REF / 4, time, vctrl) - np.interp(used - T_REF / 4, time, vctrl)
    telling = np.abs(errors - errors[-1]) * 1e12 >= SIGN_FLOOR_PS
    result.update({"change": change, "first_ps": errors[0] * 1e12, "telling": int(np.count_nonzero(telling)),
                   "held_pp_ps": measure.peak_to_peak(held_errors) * 1e12})
    # The pump balances where its static error is cancelled, so the correction is the fitted line's slope
    # and the balance is where that line crosses zero change.
    if result["telling"] >= 2:
        slope, intercept = np.polyfit(errors[telling] * 1e12, change[telling] * 1e3, 1)
        result["correction_mv_per_ps"] = float(slope)
        if slope != 0:
            result["balance_ps"] = float(-intercept / slope)
    return result


def held_bb(setup, wave, edges):
    """bb's readings over held cycles: each read where the calibration reads it, a quarter reference period
    before the next edge; bb high means the ring came early. Returns the count and the share early (%)."""
    time = wave["time"]
    at = np.minimum(np.asarray(edges) + 3 * T_REF / 4, time[-1])
    early = np.interp(at, time, wave["v(bb)"]) > setup.vdd / 2
    if early.size == 0:
        return {}
    return {"bb_reads": int(early.size), "bb_early_pct": 100.0 * np.count_nonzero(early) / early.size}


def step_share(ref, fb, step_at, after, held_mean_ps):
    """Errors of the first cycles after a reference step taken at step_at, less the held mean (ps), and the
    loop's beta from the first three of them."""
    compared = ref[ref > step_at][:after]
    used, errors = measure.pd_errors(compared, fb, T_REF / 4)
    if len(used) < 4 or held_mean_ps is None or len(used) != len(compared):
        print("loop bench: the transistor run's step gives fewer than four compared cycles", file=sys.stderr)
        return {}
    errors = errors * 1e12 - held_mean_ps
    result = {"step_errors_ps": errors, "step_first_ps": float(errors[0]), "step_second_ps": float(errors[1])}
    try:
        result["step_beta"] = step_beta(errors)
    except measure.MeasureError as reason:
        print(f"loop bench: {reason}", file=sys.stderr)
    return result


def step_beta(after_ps):
    """The loop's beta from three compared errors after a step, 1 - (e3 - e2)/(e2 - e1): the share of the
    error that each cycle takes off, whatever the held offset. The first cycle after the step (e0) carries
    the step before the injection's reset takes most of it out, so the three start at the second."""
    after_ps = np.asarray(after_ps, dtype=float)
    if after_ps.size < 4:
        raise measure.MeasureError(f"a beta needs four compared cycles after the step, got {after_ps.size}")
    e1, e2, e3 = after_ps[1:4]
    if e2 == e1:
        raise measure.MeasureError("the second and third errors after the step are equal, so they give no beta")
    return float(1 - (e3 - e2) / (e2 - e1))


def run_transistor(setup, preset, settled, vctrl, code, name, step_cycles=0):
    """One whole-deck run held at trim `code` from its start: TRANSISTOR_LEAD cycles, HOLD_CYCLES held, and
    with step_cycles the TRANSISTOR_STEP_PS reference step for that many cycles."""
    folder = setup.folder / name
    spice.spiceinit(folder)
    overrides = {"cal_first": 1, "cal_blank": 0, "cal_span": 1, "cal_decisions": 0, "cal_until_toggle": 0,
                 "cal_settle": 0, "settle_min": INJ_CYCLE + 2 + TRANSISTOR_LEAD, "hold": HOLD_CYCLES,
                 "after": step_cycles, "step": f"{TRANSISTOR_STEP_PS:g}p", "trim_start": code, "preset_on": 0}
    overrides.update(trim_bits(code))
    log = run_whole_deck(setup, folder, preset, settled, vctrl, overrides)
    cal = calibration(log)
    if cal["trim"] != code:
        raise measure.MeasureError(f"the transistor run at code {code:+d} ended at {cal['trim']:+d}")
    wave = spice.read_wrdata(folder / "loop.txt", SAVED)
    result = analyse_transistor(setup, wave, step_cycle_of(cal["step_at"]), after=step_cycles)
    result["code"] = code
    return result


class FarTarget(measure.MeasureError):
    """The probes' parabola reaches the target nowhere near them."""


def start_vctrl(voltages, errors, target):
    """vctrl where the parabola through the probes' (vctrl, error) points reaches target, between them.

    The errors must fall as vctrl rises, and the root is taken within the probes' span widened by half of
    it, so that a start beyond the probes is found only near them.
    """
    order = np.argsort(voltages)
    v = np.asarray(voltages, dtype=float)[order]
    e = np.asarray(errors, dtype=float)[order]
    if len(v) != 3 or np.any(np.diff(v) <= 0) or np.any(np.diff(e) >= 0):
        listed = ", ".join(f"{error * 1e12:+.1f} ps at {vctrl:.4f} V" for vctrl, error in zip(v, e))
        raise measure.MeasureError(f"the probes' error does not fall as vctrl rises ({listed})")
    scale = v[-1] - v[0]
    x = (v - v[0]) / scale
    coefficients = np.polyfit(x, e, 2)
    roots = np.roots(coefficients - np.array([0.0, 0.0, target]))
    found = [root.real for root in roots if abs(root.imag) < 1e-9 and -0.5 <= root.real <= 1.5
             and np.polyval(np.polyder(coefficients), root.real) < 0]
    if len(found) != 1:
        raise FarTarget(f"the probes' parabola reaches {target * 1e12:+.1f} ps {len(found)} times near them")
    return float(v[0] + found[0] * scale)


def further_probe(voltages, errors, target):
    """vctrl where the line through the two probes nearest target reaches it, for a probe beyond them all.

    Every probe's error must lie on the same side of target and fall as vctrl rises.
    """
    v = np.asarray(voltages, dtype=float)
    e = np.asarray(errors, dtype=float)
    if len(v) < 2 or len(v) != len(e):
        raise measure.MeasureError(f"a further probe needs two probes at least, got {len(v)} vctrl and {len(e)} errors")
    if not (np.all(e > target) or np.all(e < target)):
        raise measure.MeasureError(f"the probes' errors already reach {target * 1e12:+.1f} ps")
    nearest = np.argsort(np.abs(e - target))[:2]
    (v1, v2), (e1, e2) = v[nearest], e[nearest]
    if v1 == v2 or (e2 - e1) / (v2 - v1) >= 0:
        raise measure.MeasureError("the probes' error does not fall as vctrl rises")
    return float(v1 + (target - e1) * (v2 - v1) / (e2 - e1))


def nearest_probes(voltages, errors, target, count=3):
    """The count probes whose errors lie nearest target, as (voltages, errors)."""
    order = np.argsort(np.abs(np.asarray(errors, dtype=float) - target), kind="stable")[:count]
    return [voltages[index] for index in order], [errors[index] for index in order]


def tracking_codes(handed):
    """The two codes between which the settling run's rule toggled, from the words of its handed file (code,
    last step's sign, toggled, railed): the code it had stepped to and the one before. A rule that ended
    without a toggle gives its last code and the next one on."""
    try:
        trim, direction, toggled, railed = (int(float(word)) for word in handed.split())
    except ValueError:
        raise measure.MeasureError(f"garbled handed code: {handed!r}") from None
    if railed:
        raise measure.MeasureError("the settling run's rule ended at the rail")
    if direction not in (-1, 1):
        raise measure.MeasureError(f"the settling run's rule took no step (handed {handed!r})")
    if toggled:
        return trim, trim - direction
    onward = trim + direction
    if not -31 <= onward <= 31:
        raise measure.MeasureError(f"the settling run's rule ended at {trim:+d}, next to the rail")
    return trim, onward


def handed_codes(folder, settling):
    """The settling run's tracking codes, read from the file its deck writes once the rule ends, while the run
    goes on. A run that ends without the file fails here with its own error."""
    path = folder / HANDED_FILE
    while True:
        ended = settling.done()
        words = path.read_text() if path.is_file() else ""
        if len(words.split()) == 4:
            return tracking_codes(words)
        if ended:
            settling.result()
            raise measure.MeasureError(f"the settling run ended without writing {path}")
        time.sleep(HANDED_POLL_S)


def transistor_pair(setup, preset, settled, start, codes, pool, step=False):
    """The transistor runs side by side, one a code, the first with the reference step where asked; returns
    their futures."""
    names = ("run_a", "run_b")
    return [pool.submit(run_transistor, setup, preset, settled, start, code, name,
                        TRANSISTOR_STEP_CYCLES if step and index == 0 else 0)
            for index, (code, name) in enumerate(zip(codes, names))]


def bracket(runs):
    """1 when bb reads opposite ways in the two runs' held cycles (a majority each way), else 0."""
    shares = [run.get("bb_early_pct") for run in runs]
    if any(share is None or share == 50.0 for share in shares):
        return 0
    return int((shares[0] > 50.0) != (shares[1] > 50.0))


def codes_visited(cal):
    return " ".join(f"{trim:+d}@{cycle}" for cycle, trim in cal["steps"]) or "none"


def two_runs(setup, preset, pair=False, step=False):
    voltages, frequencies = ring_fit(setup, preset["band"])
    tuning, curve = tuning_subckt(voltages, frequencies, setup.vdd)
    fit_vctrl = vctrl_for(curve, 0.0)
    start = vctrl_for(curve, START_SIGN.get(setup.corner, 1) * START_ERROR_PS * 1e-12)
    # The divider's deck does not need the pre-run, so the two run side by side.
    settled, timing = common.run_pool([(prerun, (setup, preset, fit_vctrl)),
                                       (divider_timing, (setup, preset["band"], fit_vctrl))], workers=2)
    timing["node_rise"] = ring_node_rise(setup)

    # The longest chain is the settling run up to its code, then the transistor run, so their decks and the
    # probes are urgent in the queue for cores, and the model's decks take the cores left over beside them.
    targets = [vctrl_for(curve, error * 1e-12) for error in PROBE_ERRORS_PS]
    names = ["probe"] + [f"probe{index + 1}" for index in range(1, len(targets))]
    (setup.folder / "settle" / HANDED_FILE).unlink(missing_ok=True)
    with ThreadPoolExecutor(max_workers=8) as pool:
        settling = pool.submit(run_settle, setup, preset, tuning, timing, start, settled)
        probe_runs = [pool.submit(probe, setup, preset, settled, vctrl, name) for vctrl, name in zip(targets, names)]
        modelling = pool.submit(model_params, setup, voltages, frequencies, timing)
        errors = [future.result() for future in probe_runs]
        aim = -TRANSISTOR_START_PS * 1e-12
        try:
            run_start = start_vctrl(targets, errors, aim)
        except FarTarget:
            # The ring's mismatch draws can leave the whole deck far slower or faster than the ring's deck at
            # the fit, so one more probe runs on the line through the two nearest the aim, and the three
            # nearest it set the start.
            beyond = further_probe(targets, errors, aim)
            targets, errors = targets + [beyond], errors + [probe(setup, preset, settled, beyond, "probe4")]
            run_start = start_vctrl(*nearest_probes(targets, errors, aim), aim)
        codes = handed_codes(setup.folder / "settle", settling)
        codes = codes if pair else codes[:1]
        transistor_runs = transistor_pair(setup, preset, settled, run_start, codes, pool, step)
        modelling = pool.submit(delivered, setup, modelling, preset["icp"], fit_vctrl, codes[0])
        runs = [future.result() for future in transistor_runs]
        cal, settle = settling.result()
        params = modelling.result()
    if cal["trim"] != codes[0]:
        raise measure.MeasureError(f"the settling run handed code {codes[0]:+d} and ended at {cal['trim']:+d}")
    transistor = np.concatenate([settle["before"], settle["after"]]) * 1e12
    modelled = model_step(params, preset, cal["trim"])
    model_err = measure.step_response_error(transistor, modelled, HOLD_CYCLES)
    np.savetxt(setup.folder / "step_errors.txt", np.column_stack([transistor, modelled]),
               header="16 cycles before and 16 after the 20 ps step: settling run (ps), model (ps)")
    np.savetxt(setup.folder / "pd_errors_settle.txt", np.column_stack([settle["used"], settle["errors"]]),
               header="settling run: reference edge (s), phase-detector error (s)")
    for run, name in zip(runs, ("a", "b")):
        if "change" in run:
            np.savetxt(setup.folder / f"pd_errors_run_{name}.txt",
                       np.column_stack([run["used"], run["errors"], run["change"]]),
                       header=f"transistor run {name} at trim {run['code']:+d}: reference edge (s), "
                              "phase-detector error (s), vctrl change (V)")
    print(f"loop bench: settling run calibration steps (trim@cycle) {codes_visited(cal)}, ended by {cal['end']}, "
          f"trim {cal['trim']:+d}")
    probes = ", ".join(f"{error * 1e12:+.1f} ps at {vctrl:.4f} V" for vctrl, error in zip(targets, errors))
    print(f"loop bench: probes {probes}; transistor runs start at {run_start:.4f} V")
    if "step_errors_ps" in runs[0]:
        print("loop bench: transistor run a after its step (ps, held mean off): "
              + " ".join(f"{error:+.2f}" for error in runs[0]["step_errors_ps"]))
    for run, name in zip(runs, ("a", "b")):
        print(f"loop bench: transistor run {name} at trim {run['code']:+d}: bb early in "
              f"{run.get('bb_early_pct', float('nan')):.0f} % of {run.get('bb_reads', 0)} held cycles, held mean "
              f"{run.get('held_mean_ps', float('nan')):+.2f} ps")
    worse = {}
    for name in ("inj_err_ps", "power_mw", "path_residual_ps", "held_pp_ps"):
        values = [run[name] for run in runs if name in run]
        if len(values) == len(runs):
            worse[name] = max(values, key=abs)

    # settling run
    spice.emit("band", preset["band"])
    spice.emit("icp_code", preset["icp"])
    for vctrl, frequency in zip(voltages, frequencies):
        spice.emit(f"ring_ghz_at_{round(vctrl * 1000)}mv", frequency / 1e9)
    spice.emit("fb_delay_cycles", timing["fb_delay"])
    spice.emit("window_open_cycles", timing["window_open"])
    spice.emit("ring_node_rise_ps", timing["node_rise"] * 1e12)
    spice.emit("cal_trim", cal["trim"])
    spice.emit("cal_steps", len(cal["steps"]))
    spice.emit("cal_toggled", int(cal["end"] == "toggled"))
    spice.emit("start_vctrl_v", start)
    spice.emit("settle_vctrl_v", settle["vctrl_v"])
    spice.emit("start_err_ps", settle["start_err_ps"])
    spice.emit("lock_pp_ps", settle["lock_pp_ps"])
    spice.emit("model_err_pct", model_err)
    if settle["path_residual_ps"] is not None:
        spice.emit("settle_path_residual_ps", settle["path_residual_ps"])
    for name in LAG_FIGURES:
        if name in settle:
            spice.emit(f"settle_{name}", settle[name])

    # the transistor runs; a figure that can't be measured is left out, so its row fails
    for index, error in enumerate(errors):
        spice.emit("probe_err_ps" if index == 0 else f"probe{index + 1}_err_ps", error * 1e12)
    spice.emit("transistor_start_vctrl_v", run_start)
    spice.emit("slips", sum(run["slips"] for run in runs))
    spice.emit("transistor_missing_fb", sum(run["missing_fb"] for run in runs))
    if pair:
        spice.emit("transistor_bracket", bracket(runs))
    for run, name in zip(runs, ("a", "b")):
        spice.emit(f"run_{name}_code", run["code"])
        for key in ("bb_early_pct", "held_mean_ps", "first_ps", "held_pp_ps", "inj_err_ps", "power_mw",
                    "path_residual_ps", "correction_mv_per_ps", "balance_ps"):
            if key in run:
                spice.emit(f"run_{name}_{key}", run[key])
    for name in ("inj_err_ps", "power_mw", "path_residual_ps"):
        if name in worse:
            spice.emit(name, worse[name])
        else:
            print(f"loop bench: {name} is not measured in every transistor run "
                  f"({', '.join(str(run['slips']) for run in runs)} slips, "
                  f"{', '.join(str(run['missing_fb']) for run in runs)} reference edges without fb)", file=sys.stderr)
    for name in LAG_FIGURES:
        if name in runs[0]:
            spice.emit(name, runs[0][name])
    if "step_second_ps" in runs[0]:
        spice.emit("transistor_step_first_ps", runs[0]["step_first_ps"])
        spice.emit("transistor_step_second_ps", runs[0]["step_second_ps"])
    if "step_beta" in runs[0]:
        spice.emit("transistor_beta", runs[0]["step_beta"])
    for name, errors in (("settle_beta", transistor), ("model_beta", modelled)):
        try:
            spice.emit(name, step_beta(errors[HOLD_CYCLES:]))
        except measure.MeasureError as reason:
            print(f"loop bench: no {name}: {reason}", file=sys.stderr)
    spice.emit("sims", 13 + int(pair))
    return 0


def whole(setup, preset, step_cycles):
    if setup.corner not in WHOLE_LOOP_CORNERS:
        print(f"loop bench: the whole loop runs at {', '.join(WHOLE_LOOP_CORNERS)} only", file=sys.stderr)
        return 1
    wave, cal, result = run_loop(setup, preset, step_cycles)
    np.savetxt(setup.folder / "pd_errors.txt", np.column_stack([result["used"], result["errors"]]),
               header="reference edge (s), phase-detector error (s)")
    print(f"loop bench: calibration steps (trim@cycle) {codes_visited(cal)}, ended by {cal['end']}, "
          f"trim {cal['trim']:+d}")
    spice.emit("band", preset["band"])
    spice.emit("icp_code", preset["icp"])
    spice.emit("cal_trim", cal["trim"])
    spice.emit("cal_steps", len(cal["steps"]))
    spice.emit("sims", 1)
    for name in ("start_err_ps", "lock_pp_ps", "slips", "hold_slips", "inj_err_ps", "power_mw"):
        if name in result:
            spice.emit(name, result[name])
        else:
            print(f"loop bench: {name} is not measured, because the output slipped "
                  f"{result['hold_slips']} times in the held cycles", file=sys.stderr)
    for name in LAG_FIGURES:
        if name in result:
            spice.emit(name, result[name])
    return 0


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    whole_loop = "--whole" in argv
    pair = "--pair" in argv
    transistor_step = "--transistor-step" in argv
    step_cycles = STEP_CYCLES if "--step" in argv else 0
    argv = [word for word in argv if word not in ("--whole", "--step", "--pair", "--transistor-step")]
    setup = common.setup("loop", argv, seed=SEED)
    preset = presets.lookup(json.loads(PRESETS_FILE.read_text()), setup.corner, setup.wire_ff, N)
    if preset is None:
        print(f"loop bench: bench/presets.json holds no preset codes for corner {setup.corner} with "
              f"{setup.wire_ff} fF of wire load", file=sys.stderr)
        return 1
    if whole_loop:
        return whole(setup, preset, step_cycles)
    return two_runs(setup, preset, pair, transistor_step)


if __name__ == "__main__":
    sys.exit(main())
