"""Closed-loop bench at N = 16: the settling run and ten cycles on transistors, or the whole loop (--whole)."""

import json
import re
import sys
from types import SimpleNamespace

import numpy as np

from . import common, divider, measure, model, presets, spice

T_REF = 4e-9
REF_HZ = 1 / T_REF
FIRST_EDGE = 1e-9
N = 16
SEED = 21
TEMPLATE = common.ROOT / "bench/loop_tb.sp"
WHOLE_TOP = ("ip/ring.sp", "ip/mist_quad.sp")
SETTLE_TOP = ("bench/behavioural/oscillator.sp", "bench/behavioural/mist_quad.sp")

# Reference cycles: injection on at INJ_CYCLE, pump on and preset off one cycle later. The calibration
# starts CAL_FIRST cycles in, near the end of the pull-in, and its decisions come from the deck's control
# section, which stops once a cycle to read bb and set trim.
INJ_CYCLE = 2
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
# the run's corner, and ten reference cycles on transistors started from the settled vctrl and trim.
SETTLE_STEPS = ("2p", "1p")

# The pump takes about 20 reference cycles after release to settle at tt (its first cycles drive vctrl up
# whatever the error), so the settling run calibrates after the pull-in, one decision every two cycles,
# and settles 16 cycles before the held ones.
SETTLE_CAL = {"cal_first": 24, "cal_blank": 1, "cal_span": 1, "cal_decisions": 20, "cal_settle": 16,
              "settle_min": 0, "preset_on": 0}

# The settling run starts with vctrl set where the fitted ring's first edge misses by START_ERROR_PS, late
# at some corners and early at others, so that the runs start from both signs of vctrl offset.
START_ERROR_PS = 50.0
START_SIGN = {"tt": 1, "ss": -1, "ff": 1}
TABLE_STEP_V = 0.005
CYCLES = 10
CYCLES_STEP = "1p"
WHOLE_LOOP_CORNERS = ("tt",)
PRESETS_FILE = common.ROOT / "bench/presets.json"
NSEL = (1, 0)

# cycles whose error is smaller than this say nothing about the sign of the pump's correction
SIGN_FLOOR_PS = 2.0

SAVED = ["v(xdut.ref)", "v(xdut.fb)", "v(ck0)", "v(xdut.vctrl)", "i(vdd)", "v(bb)", "v(near)"]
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
    """The injected-cycle error in ps, anchored half an output period after the launched edge.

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

def ring_fit(setup, band):
    """The ring's frequency against vctrl in the preset band at the run's corner, from its own deck."""
    folder = setup.folder / "ring"
    spice.spiceinit(folder)
    params, voltages, windows = model.ring_schedule(model.SHAPE_BANDS[0], setup.vdd)
    params.update({f"band{bit}_bit": (band >> bit) & 1 for bit in range(4)})
    for attempt, step in enumerate(model.RING_TIME_STEPS):
        params["tstep"] = step
        text = common.fill_deck(model.RING_TEMPLATE, setup.header + common.kit_buffer(folder), params)
        try:
            spice.run_ngspice(text, folder, "ring")
            break
        except spice.SimulationError as error:
            if attempt == len(model.RING_TIME_STEPS) - 1 or "timestep too small" not in str(error).lower():
                raise
    wave = spice.read_wrdata(folder / "ring.txt", ["v(ck0)"])
    return voltages, model.plateau_frequencies(wave["time"], wave["v(ck0)"], setup.vdd / 2, windows)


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
    return {"errors": errors, "used": used, "before": before, "after": after,
            "start_err_ps": abs(errors[0]) * 1e12,
            "lock_pp_ps": measure.peak_to_peak(before) * 1e12,
            "vctrl_v": float(np.mean(wave["v(xdut.vctrl)"][inside]))}


def divider_timing(setup, band, vctrl):
    """fb's delay after the ring node and the window's early reach, in ring cycles, from the divider's deck."""
    values = divider.run_point(setup, N, band, vctrl)
    period = values["period_ps"]
    sides = divider.window_sides(values["open_before_ps"], values["close_after_ps"], period)
    return {"fb_delay": (values["tap_lag_ps"] + values["fb_delay_ps"]) / period,
            "window_open": sides["early_ps"] / period, "period_ps": period,
            "window": {"window_open_ps": -values["open_before_ps"], "window_close_ps": values["close_after_ps"],
                       "ring_period_ps": period}}


def run_settle(setup, preset, tuning, timing, start):
    folder = setup.folder / "settle"
    spice.spiceinit(folder)
    extra = (f".param osc_n={N} osc_fb_delay={timing['fb_delay']:.5f} osc_window_open={timing['window_open']:.5f}\n"
             f".ic v(xdut.vctrl)={start:.6f}\n" + tuning)
    for attempt, step in enumerate(SETTLE_STEPS):
        text = deck(setup, folder, preset, STEP_CYCLES, top=SETTLE_TOP, extra=extra, tstep=step, **SETTLE_CAL)
        try:
            log = spice.run_ngspice(text, folder, "loop")
            break
        except spice.SimulationError as error:
            if attempt == len(SETTLE_STEPS) - 1 or "timestep too small" not in str(error).lower():
                raise
    cal = calibration(log)
    wave = spice.read_wrdata(folder / "loop.txt", SAVED)
    return cal, analyse_settle(setup, wave, step_cycle_of(cal["step_at"]))


# the loop model around the same step

def model_params(setup, voltages, frequencies, timing):
    """The loop model fitted to this corner's pump, filter, detector, ring and divider decks."""
    from model.fit import BANDS, filter_capacitance
    from model.params import fitted_params

    pump = model.run_block(setup, model.CP_TEMPLATE, "cp", {}, model.pump_names())
    preset = model.run_block(setup, model.LF_TEMPLATE, "lf", {}, model.PRESET_NAMES)
    pfd = model.run_block(setup, model.PFD_TEMPLATE, "pfd", {"sigma_vt": 0}, model.PFD_NAMES)
    points = [(band, vctrl, frequency) for band in range(BANDS) for vctrl, frequency in zip(voltages, frequencies)]
    capacitance = filter_capacitance(model.netlist_text(setup), model.cspread(setup), setup.wire_ff)
    return fitted_params(setup.corner, setup.vdd, points, pump, pfd, {N: timing["window"]}, preset, capacitance)


def model_step(params, preset, trim, settle=MODEL_SETTLE_CYCLES):
    """Per-cycle errors (ps) of the model over HOLD_CYCLES before and STEP_CYCLES after the 20 ps step.

    The model runs the bench's own sequence: injection with the restart at INJ_CYCLE, pump on and preset off
    one cycle later, the settled trim throughout, and `settle` cycles before the held ones.
    """
    from model import Mdll

    mdll = Mdll(params, seed=SEED)
    code = (32 if trim < 0 else 0) | abs(trim)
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


# ten cycles on transistors

def analyse_cycles(setup, wave, cycles=CYCLES):
    """Figures of the transistor run started in lock: count, correction, injected cycle and power.

    The compared cycles are the `cycles` reference edges from cycle INJ_CYCLE + 2. The count comes from ck0
    alone, so a cycle whose fb is missing still counts. vctrl is read a quarter reference period either side
    of each edge, outside the pump's pulses, and the correction is the slope of its change against the
    phase-detector error (positive: a late ring speeds up).
    """
    vdd = setup.vdd
    time = wave["time"]
    ref, fb, ck0 = rising_edges(setup, wave, ("v(xdut.ref)", "v(xdut.fb)", "v(ck0)"))

    first = cycle_time(INJ_CYCLE + 2) - 0.5e-9
    compared = ref[ref > first][:cycles]
    if len(compared) < cycles or compared[-1] + T_REF / 4 > time[-1]:
        raise measure.MeasureError(f"the run holds {len(compared)} compared reference edges, expected {cycles}")

    # intervals from the restart edge to the last compared edge
    released = ref[(ref > cycle_time(INJ_CYCLE + 1) - 0.5e-9) & (ref <= compared[-1])]
    slips = measure.count_slips(released, ck0[ck0 > released[0] - T_REF / 2], N)
    result = {"slips": slips}
    if slips == 0:
        window = ck0[(ck0 > released[0] - T_REF) & (ck0 < released[-1] + T_REF)]
        result.update(injected_cycle(window, released))
        result["power_mw"] = measure.power(time, wave["i(vdd)"], vdd, compared[0], compared[-1]) * 1e3

    used, errors = measure.pd_errors(compared, fb, T_REF / 4)
    result.update({"errors": errors, "used": used, "missing_fb": len(compared) - len(used)})
    if len(used) < 2:
        return result
    vctrl = wave["v(xdut.vctrl)"]
    change = np.interp(used + T_REF / 4, time, vctrl) - np.interp(used - T_REF / 4, time, vctrl)
    telling = np.abs(errors) * 1e12 >= SIGN_FLOOR_PS
    result.update({"change": change, "pp_ps": measure.peak_to_peak(errors) * 1e12, "first_ps": errors[0] * 1e12,
                   "telling": int(np.count_nonzero(telling))})
    if result["telling"] >= 2:
        slope = np.polyfit(errors[telling] * 1e12, change[telling] * 1e3, 1)[0]
        result["correction_mv_per_ps"] = float(slope)
        result["wrong_sign"] = int(np.count_nonzero(np.sign(change[telling]) != np.sign(errors[telling])))
    return result


def run_cycles(setup, preset, vctrl, trim):
    folder = setup.folder / "cycles"
    spice.spiceinit(folder)
    overrides = {"cal_first": INJ_CYCLE + 1, "cal_decisions": 0, "cal_settle": 0, "settle_min": INJ_CYCLE + 2,
                 "hold": CYCLES, "trim_start": trim, "preset_on": 0, "tstep": CYCLES_STEP}
    overrides.update(trim_bits(trim))
    extra = f".ic v(xdut.vctrl)={vctrl:.6f}\n"
    log = spice.run_ngspice(deck(setup, folder, preset, 0, extra=extra, **overrides), folder, "loop")
    cal = calibration(log)
    if cal["trim"] != trim:
        raise measure.MeasureError(f"the transistor run held trim {cal['trim']}, not the {trim} it was given")
    wave = spice.read_wrdata(folder / "loop.txt", SAVED)
    return analyse_cycles(setup, wave)


def two_runs(setup, preset):
    voltages, frequencies = ring_fit(setup, preset["band"])
    tuning, curve = tuning_subckt(voltages, frequencies, setup.vdd)
    timing = divider_timing(setup, preset["band"], vctrl_for(curve, 0.0))
    start = vctrl_for(curve, START_SIGN.get(setup.corner, 1) * START_ERROR_PS * 1e-12)

    # The behavioural loop locks where the fitted ring runs at N f_ref, so the ten cycles start there and
    # run beside the settling run to halve the bench's time. Their trim stays at zero, because the
    # calibration's code is known only when the settling run ends.
    (cal, settle), cycles = common.run_pool(
        [(run_settle, (setup, preset, tuning, timing, start)),
         (run_cycles, (setup, preset, vctrl_for(curve, 0.0), 0))], workers=2)
    transistor = np.concatenate([settle["before"], settle["after"]]) * 1e12
    modelled = model_step(model_params(setup, voltages, frequencies, timing), preset, cal["trim"])
    model_err = measure.step_response_error(transistor, modelled, HOLD_CYCLES)
    np.savetxt(setup.folder / "step_errors.txt", np.column_stack([transistor, modelled]),
               header="16 cycles before and 16 after the 20 ps step: settling run (ps), model (ps)")
    np.savetxt(setup.folder / "pd_errors_settle.txt", np.column_stack([settle["used"], settle["errors"]]),
               header="settling run: reference edge (s), phase-detector error (s)")
    if "change" in cycles:
        np.savetxt(setup.folder / "pd_errors_cycles.txt",
                   np.column_stack([cycles["used"], cycles["errors"], cycles["change"]]),
                   header="transistor run: reference edge (s), phase-detector error (s), vctrl change (V)")
    visited = " ".join(f"{trim:+d}@{cycle}" for cycle, trim in cal["steps"]) or "none"
    print(f"loop bench: settling run calibration steps (trim@cycle) {visited}, ended by {cal['end']}, "
          f"trim {cal['trim']:+d}")

    # settling run
    spice.emit("band", preset["band"])
    spice.emit("icp_code", preset["icp"])
    for vctrl, frequency in zip(voltages, frequencies):
        spice.emit(f"ring_ghz_at_{round(vctrl * 1000)}mv", frequency / 1e9)
    spice.emit("fb_delay_cycles", timing["fb_delay"])
    spice.emit("window_open_cycles", timing["window_open"])
    spice.emit("cal_trim", cal["trim"])
    spice.emit("cal_steps", len(cal["steps"]))
    spice.emit("start_vctrl_v", start)
    spice.emit("settle_vctrl_v", settle["vctrl_v"])
    spice.emit("start_err_ps", settle["start_err_ps"])
    spice.emit("lock_pp_ps", settle["lock_pp_ps"])
    spice.emit("model_err_pct", model_err)

    # ten cycles on transistors; a figure that can't be measured is left out, so its row fails
    spice.emit("slips", cycles["slips"])
    spice.emit("cycles_missing_fb", cycles["missing_fb"])
    for name, label in (("first_ps", "cycles_first_err_ps"), ("pp_ps", "cycles_pp_ps"), ("telling", "cycles_telling"),
                        ("correction_mv_per_ps", "correction_mv_per_ps"), ("wrong_sign", "wrong_sign"),
                        ("inj_err_ps", "inj_err_ps"), ("power_mw", "power_mw")):
        if name in cycles:
            spice.emit(label, cycles[name])
        else:
            print(f"loop bench: {label} is not measured in the transistor run ({cycles['slips']} slips, "
                  f"{cycles['missing_fb']} reference edges without fb)", file=sys.stderr)
    spice.emit("sims", 7)
    return 0


def whole(setup, preset, step_cycles):
    if setup.corner not in WHOLE_LOOP_CORNERS:
        print(f"loop bench: the whole loop runs at {', '.join(WHOLE_LOOP_CORNERS)} only", file=sys.stderr)
        return 1
    wave, cal, result = run_loop(setup, preset, step_cycles)
    np.savetxt(setup.folder / "pd_errors.txt", np.column_stack([result["used"], result["errors"]]),
               header="reference edge (s), phase-detector error (s)")
    visited = " ".join(f"{trim:+d}@{cycle}" for cycle, trim in cal["steps"]) or "none"
    print(f"loop bench: calibration steps (trim@cycle) {visited}, ended by {cal['end']}, trim {cal['trim']:+d}")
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
    return 0


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    whole_loop = "--whole" in argv
    step_cycles = STEP_CYCLES if "--step" in argv else 0
    argv = [word for word in argv if word not in ("--whole", "--step")]
    setup = common.setup("loop", argv, seed=SEED)
    preset = presets.lookup(json.loads(PRESETS_FILE.read_text()), setup.corner, setup.wire_ff, N)
    if preset is None:
        print(f"loop bench: bench/presets.json holds no preset codes for corner {setup.corner} with "
              f"{setup.wire_ff} fF of wire load", file=sys.stderr)
        return 1
    if whole_loop:
        return whole(setup, preset, step_cycles)
    return two_runs(setup, preset)


if __name__ == "__main__":
    sys.exit(main())
