"""Closed-loop bench on transistors at N = 16: release from preset codes, calibrate, settle and hold."""

import json
import re
import sys

import numpy as np

from . import common, measure, presets, spice

T_REF = 4e-9
FIRST_EDGE = 1e-9
N = 16
SEED = 21
TEMPLATE = common.ROOT / "bench/loop_tb.sp"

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

# The reference step and the 16 cycles after it are the model comparison's. They cost a third of the run,
# which CI can't hold with the reworked pump, so they run only with --step (make lock).
STEP_CYCLES = 16

# The whole loop takes over an hour a corner, so it runs at tt alone; ss and ff wait for the two shorter
# runs. Its band and pump code come from the band search and gain count on the model fitted at tt
# (bench/presets.json and its generator).
WHOLE_LOOP_CORNERS = ("tt",)
PRESETS_FILE = common.ROOT / "bench/presets.json"
NSEL = (1, 0)

SAVED = ["v(xdut.ref)", "v(xdut.fb)", "v(ck0)", "v(xdut.vctrl)", "i(vdd)", "v(bb)", "v(near)"]
CAL_LINE = re.compile(r"^cal_(decision|step|end|trim)\b(.*)$", re.MULTILINE)
STEP_LINE = re.compile(r"^step_at\s+(\S+)\s*$", re.MULTILINE)


def cycle_time(cycle):
    return FIRST_EDGE + cycle * T_REF


def deck(setup, folder, preset, step_cycles=STEP_CYCLES):
    band = preset["band"]
    icp = preset["icp"]
    params = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    params.update({"icp1": icp >> 1, "icp0": icp & 1, "nsel1": NSEL[0], "nsel0": NSEL[1]})
    params.update({"tref": T_REF, "first_edge": FIRST_EDGE, "step": f"{STEP_PS:g}p",
                   "t_inj": cycle_time(INJ_CYCLE) + 0.5e-9, "t_release": cycle_time(INJ_CYCLE + 1) + 0.5e-9,
                   "cal_first": CAL_FIRST, "cal_blank": CAL_BLANK, "cal_span": CAL_SPAN,
                   "cal_decisions": CAL_DECISIONS, "cal_settle": CAL_SETTLE, "settle_min": SETTLE_MIN,
                   "hold": HOLD_CYCLES, "after": step_cycles})
    header = setup.header + common.kit_buffer(folder)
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


def analyse(setup, wave, step_cycle, step_cycles=STEP_CYCLES):
    vdd = setup.vdd
    time = wave["time"]
    ref = measure.crossings(time, wave["v(xdut.ref)"], vdd / 2, "rise")
    fb = measure.crossings(time, wave["v(xdut.fb)"], vdd / 2, "rise")
    ck0 = measure.crossings(time, wave["v(ck0)"], vdd / 2, "rise")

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
        result["inj_err_ps"] = measure.injected_cycle_error(hold_ck0, hold_refs, N)[1] * 1e12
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


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    step_cycles = 0
    if "--step" in argv:
        argv.remove("--step")
        step_cycles = STEP_CYCLES
    setup = common.setup("loop", argv, seed=SEED)
    preset = presets.lookup(json.loads(PRESETS_FILE.read_text()), setup.corner, setup.wire_ff, N)
    if setup.corner not in WHOLE_LOOP_CORNERS or setup.wire_ff != spice.WIRE_FF or preset is None:
        print(f"loop bench: the whole loop runs at tt with {spice.WIRE_FF} fF of wire load only; corner "
              f"{setup.corner} with {setup.wire_ff} fF waits for the two shorter runs", file=sys.stderr)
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


if __name__ == "__main__":
    sys.exit(main())
