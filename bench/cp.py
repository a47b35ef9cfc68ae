"""Charge pump bench: up/down match and static charge error over eight named seeds, trim, Icp and settling at nominal."""

import math
import sys

import numpy as np

from . import common, measure, spice

TEMPLATE = common.ROOT / "bench/cp_tb.sp"
SETTLE_TEMPLATE = common.ROOT / "bench/cp_settle_tb.sp"
CELLS = ["cp", "lf"]
SEEDS = range(1, 9)
SIGMA_VT = 0.01
POINTS = ("0p15", "0p25", "0p35", "0p45", "0p55")
CHARGE_POINTS = ("0p15", "0p35", "0p55")
MIDDLE = "0p35"
TRIM_MAGNITUDE = 31

# settling from power-up
# The replica amplifier slews bias_n across Ccomp for about 110 ns at tt. A 20 ps maximum step offsets
# every cycle's charge by about 0.3 ps, the same in the power-up and the reference run, so it drops out
# of the difference. At 50 ps a run of every third cycle reads 0.4 ps high, more than the tolerance.
PERIOD_NS = 4.0
CYCLE_START_NS = 0.3
SETTLE_STOP_NS = 400
SETTLE_MAX_STEP_PS = 20
SETTLE_TOLERANCE_STEPS = 0.25
SETTLED_CYCLES = 20
REFERENCE_CYCLES = 10

# PFD reset overlap at zero error by corner, from the PFD table of the block notes (bench/pfd_tb.sp)
OVERLAP_PS = {"tt": 38.0, "ss": 47.3, "ff": 31.5}

SEED_MEASURES = ([f"iup_{point}_ua" for point in POINTS] + [f"idn_{point}_ua" for point in POINTS]
                 + [f"charge_{point}_fc" for point in CHARGE_POINTS]
                 + [f"leak_{point}_pa" for point in CHARGE_POINTS] + ["supply_ua"])
NOMINAL_MEASURES = SEED_MEASURES + [f"{side}_code{code}_ua" for side in ("iup", "idn") for code in (0, 1, 3)] + [
    "charge_plus31_fc", "charge_minus31_fc", "charge_plus1_fc", "charge_minus1_fc"]


def mismatch_pct(up_ua, down_ua):
    """Up minus down current as a percentage of their mean."""
    up = measure._positive(up_ua, "up current")
    down = measure._positive(down_ua, "down current")
    return 100.0 * (up - down) / (0.5 * (up + down))


def charge_ps(charge_fc, icp_ua):
    """Net charge of one cycle as the time the pump current takes to deliver it, in ps."""
    charge = measure._number(charge_fc, "charge")
    return 1e3 * charge / measure._positive(icp_ua, "pump current")


def trim_figures(plus_fc, minus_fc, icp_ua, magnitude=TRIM_MAGNITUDE):
    """Trim step and one-sided range in ps of Icp, from the charge at +magnitude and -magnitude.

    The positive code must add up charge, so a trim that runs backwards or does nothing raises.
    """
    plus = charge_ps(plus_fc, icp_ua)
    minus = charge_ps(minus_fc, icp_ua)
    if plus <= minus:
        raise measure.MeasureError(f"trim +{magnitude} gives {plus:.3g} ps, not more than {minus:.3g} ps at -{magnitude}")
    step = (plus - minus) / (2 * magnitude)
    return {"step_ps": step, "range_ps": magnitude * step}


def worst_abs(values):
    """The entry of largest magnitude, with its key, so that the sign of the worst case is kept."""
    if not values:
        raise measure.MeasureError("no values to compare")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise measure.MeasureError(f"value for {key} is {value!r}, not a finite number")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def cycle_charges(time_s, current_a, period_ns=PERIOD_NS, start_ns=CYCLE_START_NS):
    """Net charge in fC of every whole reference cycle, with the start time of each cycle in ns.

    The current is integrated by the trapezoid rule over the simulator's own time points.
    """
    time, current = measure._waveform(time_s, current_a)
    period = measure._positive(period_ns, "period") * 1e-9
    start = measure._number(start_ns, "cycle start") * 1e-9
    if start < time[0]:
        raise measure.MeasureError(f"the first cycle starts at {start_ns} ns, before the run at {time[0] * 1e9:.3g} ns")
    count = int((time[-1] - start) / period + 1e-9)
    if count < 1:
        raise measure.MeasureError("the run holds no whole reference cycle")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (current[1:] + current[:-1]))])
    bounds = start + period * np.arange(count + 1)
    totals = np.interp(bounds, time, charge)
    return 1e9 * bounds[:-1], 1e15 * np.diff(totals)


def settle_time(starts_ns, charges_ps, reference_ps, tolerance_ps, least=SETTLED_CYCLES):
    """Start of the first cycle after which every cycle's charge stays within tolerance of the reference.

    A run that ends with fewer than `least` cycles inside the band has not shown that it settled, so it raises.
    """
    starts = measure._increasing(starts_ns, "cycle starts")
    charges = measure._array(charges_ps, "cycle charges")
    if starts.size != charges.size:
        raise measure.MeasureError(f"{starts.size} cycle starts but {charges.size} cycle charges")
    reference = measure._number(reference_ps, "reference charge")
    tolerance = measure._positive(tolerance_ps, "tolerance")
    least = measure._count(least, "settled cycles")
    outside = np.flatnonzero(np.abs(charges - reference) > tolerance)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if charges.size - first < least:
        raise measure.MeasureError(f"only the last {charges.size - first} cycles are within {tolerance:.3g} ps of "
                                   f"{reference:.3g} ps, {least} are needed")
    return float(starts[first])


def run_settle(setup, overlap_ps):
    folder = setup.folder / "settle"
    spice.spiceinit(folder)
    params = {"overlap": f"{overlap_ps:g}p", "stop": f"{SETTLE_STOP_NS}n", "max_step": f"{SETTLE_MAX_STEP_PS}p",
              "reference_stop": f"{CYCLE_START_NS + REFERENCE_CYCLES * PERIOD_NS:g}n"}
    spice.run_ngspice(common.fill_deck(SETTLE_TEMPLATE, setup.header_for(1), params), folder, "cp_settle")
    runs = {}
    for name in ("powerup", "reference"):
        data = spice.read_wrdata(folder / f"cp_settle_{name}.txt", ["i(vsense)"])
        runs[name] = cycle_charges(data["time"], data["i(vsense)"])
    return runs


def settle_figures(runs, icp_ua, step_ps, stop_ns=SETTLE_STOP_NS):
    """Settling time from power-up, the reference charge and the tolerance, all from the charge of each cycle."""
    converted = {}
    for name, (starts, charges) in runs.items():
        converted[name] = (starts, np.array([charge_ps(charge, icp_ua) for charge in charges]))
    starts, charges = converted["powerup"]
    if starts[-1] + PERIOD_NS < 0.9 * stop_ns:
        raise measure.MeasureError(f"the power-up run ends at {starts[-1] + PERIOD_NS:.4g} ns, short of {stop_ns} ns")
    reference = converted["reference"][1]
    if reference.size < 3:
        raise measure.MeasureError(f"the reference run holds {reference.size} cycles, too few to average")
    # The first cycle of the reference run follows the operating point, so it is left out.
    reference_ps = float(np.mean(reference[1:]))
    tolerance = SETTLE_TOLERANCE_STEPS * measure._positive(step_ps, "trim step")
    return {"settle_ns": settle_time(starts, charges, reference_ps, tolerance), "reference_ps": reference_ps,
            "tolerance_ps": tolerance, "first_ps": float(charges[0] - reference_ps)}


def run_seed(setup, seed, overlap_ps):
    nominal = seed is None
    params = {"sigma_vt": 0 if nominal else SIGMA_VT, "overlap": f"{overlap_ps:g}p", "nominal": int(nominal)}
    name = "nominal" if nominal else f"seed{seed}"
    folder = setup.folder / name
    spice.spiceinit(folder)
    log = spice.run_ngspice(common.fill_deck(TEMPLATE, setup.header_for(seed or 1), params), folder, "cp")
    return spice.read_measures(log, NOMINAL_MEASURES if nominal else SEED_MEASURES)


def seed_figures(values):
    """Mismatch at each vctrl point and static error at each charge point, for one seed."""
    icp = 0.5 * (values[f"iup_{MIDDLE}_ua"] + values[f"idn_{MIDDLE}_ua"])
    mismatch = {point: mismatch_pct(values[f"iup_{point}_ua"], values[f"idn_{point}_ua"]) for point in POINTS}
    static = {point: charge_ps(values[f"charge_{point}_fc"], icp) for point in CHARGE_POINTS}
    return mismatch, static


def main(argv=None):
    setup = common.setup("cp", argv, seed=1, cells=CELLS)
    if setup.corner not in OVERLAP_PS:
        raise measure.MeasureError(f"no PFD reset overlap known for corner {setup.corner!r}")
    overlap = OVERLAP_PS[setup.corner]
    runs = [None, *SEEDS]
    results = common.run_pool([(run_seed, (setup, seed, overlap)) for seed in runs], workers=1)
    nominal, seeds = results[0], dict(zip(SEEDS, results[1:]))
    settle_runs = run_settle(setup, overlap)

    mismatch_mid, mismatch_all, static_mid, static_all, leak = {}, {}, {}, {}, {}
    for seed, values in seeds.items():
        mismatch, static = seed_figures(values)
        spice.emit(f"seed{seed}_iup_ua", values[f"iup_{MIDDLE}_ua"])
        spice.emit(f"seed{seed}_idn_ua", values[f"idn_{MIDDLE}_ua"])
        spice.emit(f"seed{seed}_mismatch_pct", mismatch[MIDDLE])
        spice.emit(f"seed{seed}_static_err_ps", static[MIDDLE])
        mismatch_mid[seed] = mismatch[MIDDLE]
        static_mid[seed] = static[MIDDLE]
        mismatch_all.update({(seed, point): value for point, value in mismatch.items()})
        static_all.update({(seed, point): value for point, value in static.items()})
        leak.update({(seed, point): values[f"leak_{point}_pa"] for point in CHARGE_POINTS})

    icp = 0.5 * (nominal[f"iup_{MIDDLE}_ua"] + nominal[f"idn_{MIDDLE}_ua"])
    trim = trim_figures(nominal["charge_plus31_fc"], nominal["charge_minus31_fc"], icp)
    lsb_ps = charge_ps(nominal["charge_plus1_fc"], icp) - charge_ps(nominal["charge_minus1_fc"], icp)
    nominal_mismatch, nominal_static = seed_figures(nominal)
    _, worst_static = worst_abs(static_mid)

    spice.emit("overlap_ps", overlap)
    spice.emit("mismatch_pct", abs(worst_abs(mismatch_mid)[1]))
    spice.emit("mismatch_range_pct", abs(worst_abs(mismatch_all)[1]))
    spice.emit("static_err_ps", abs(worst_static))
    spice.emit("static_err_range_ps", abs(worst_abs(static_all)[1]))
    spice.emit("static_err_nominal_ps", nominal_static[MIDDLE])
    spice.emit("mismatch_nominal_range_pct", abs(worst_abs(nominal_mismatch)[1]))
    spice.emit("trim_step_ps", trim["step_ps"])
    spice.emit("trim_range_ps", trim["range_ps"])
    spice.emit("trim_middle_step_ps", lsb_ps / 2)
    spice.emit("trim_room", trim["range_ps"] / abs(worst_static))
    spice.emit("icp_ua", icp)
    for code in (0, 1, 3):
        spice.emit(f"icp_code{code}_ua", 0.5 * (nominal[f"iup_code{code}_ua"] + nominal[f"idn_code{code}_ua"]))
    spice.emit("supply_ua", nominal["supply_ua"])
    spice.emit("leak_pa", abs(worst_abs(leak)[1]))

    settle = settle_figures(settle_runs, icp, trim["step_ps"])
    spice.emit("settle_ns", settle["settle_ns"])
    spice.emit("settle_reference_ps", settle["reference_ps"])
    spice.emit("settle_tolerance_ps", settle["tolerance_ps"])
    spice.emit("settle_first_cycle_ps", settle["first_ps"])
    spice.emit("sims", len(runs) + 1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
