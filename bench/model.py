"""Model bench: block decks at the run's corner, the loop model fitted to them, and cold starts of the logic."""

import json
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import cocotb
import numpy as np

from . import common, measure, spice

SEED = 1
NS = (12, 14, 16)
REF_HZ = 250e6
VCTRL_MIDDLE = 0.35
PARAMS_VARIABLE = "MIST_QUAD_MODEL_PARAMS"
PARAMS_FILE = "model_params.json"
PRESETS_FILE = "presets.json"

# Three block decks at a time, each waiting in the queue for cores (bench/spice.py, core_slot).
# Development runs keep to MIST_QUAD_WORKERS when it is smaller.
BLOCK_WORKERS = 3 if os.environ.get("SIGNOFF_HEADER") else min(3, common.LOCAL_WORKERS)

# The specification states jitter at the slow corner.
JITTER_CORNERS = ("ss",)

RING_TEMPLATE = common.ROOT / "bench/model_ring_tb.sp"
CP_TEMPLATE = common.ROOT / "bench/model_cp_tb.sp"
LF_TEMPLATE = common.ROOT / "bench/model_lf_tb.sp"
PFD_TEMPLATE = common.ROOT / "bench/pfd_tb.sp"
GAIN_TEMPLATE = common.ROOT / "bench/model_gain_tb.sp"

# Ring plateaus. The model bench runs only the shape bands, at vctrl 0.15 and 0.25 V, the two preset
# taps and 0.55 V. A deck for any other band runs only the taps (the loop bench's tuning table).
# Each window starts once the ring has followed its step and ends before the next one. The first
# allows for start-up, and the low end runs near 1.4 GHz at the slow corner, so it is the longest.
SHAPE_BANDS = (0, 5, 10, 15)
RING_STEPS_NS = (4.3, 6.7, 8.5, 9.8)
RING_STOP_NS = 11.1
TAPS_STEP_NS, TAPS_STOP_NS = 2.8, 4.0
# the lock decks' plateaus hold at least four periods at 3 GHz (N = 12)
LOCK_STEP_NS, LOCK_STOP_NS = 3.6, 5.6
RING_FIRST_NS = 1.5
RING_SETTLE_NS = 0.35
RING_GUARD_NS = 0.05
RING_MIN_RISES = 3
RING_TIME_STEPS = ("2.5p", "1p")
LOCK_PLATEAU_V = 0.02


def ring_voltages(vdd):
    return (0.15, 0.25, round(0.5 * vdd, 6), round(0.65 * vdd, 6), 0.55)


def tap_voltages(vdd):
    return (round(0.5 * vdd, 6), round(0.65 * vdd, 6))


def ring_windows(steps=RING_STEPS_NS, stop=RING_STOP_NS):
    starts = (RING_FIRST_NS,) + tuple(step + RING_SETTLE_NS for step in steps)
    ends = tuple(step - RING_GUARD_NS for step in steps) + (stop - RING_GUARD_NS,)
    return [(start * 1e-9, end * 1e-9) for start, end in zip(starts, ends)]


def ring_schedule(band, vdd):
    """Deck parameters, plateau voltages and measuring windows of one band."""
    if band in SHAPE_BANDS:
        voltages = levels = ring_voltages(vdd)
        steps = times = RING_STEPS_NS
        stop = RING_STOP_NS
    else:
        return two_plateau_schedule(*tap_voltages(vdd))
    params = {f"v{k + 1}": value for k, value in enumerate(levels)}
    params.update({f"t{k + 1}": f"{value}n" for k, value in enumerate(times)})
    params["tstop"] = f"{stop}n"
    return params, voltages, ring_windows(steps, stop)


def two_plateau_schedule(low, high, step=TAPS_STEP_NS, stop=TAPS_STOP_NS):
    """Deck parameters, plateau voltages and measuring windows of a deck that holds low and then high."""
    levels = (low, low, low, high, high)
    # only the third step has any height
    times = (1.0, 2.0, step, stop + 1.0)
    params = {f"v{k + 1}": value for k, value in enumerate(levels)}
    params.update({f"t{k + 1}": f"{value}n" for k, value in enumerate(times)})
    params["tstop"] = f"{stop}n"
    return params, (low, high), ring_windows((step,), stop)


def plateau_frequencies(time, wave, level, windows, least=RING_MIN_RISES):
    """Mean frequency (Hz) of the rising crossings of level inside each (start, end) window."""
    rises = measure.crossings(time, wave, level, "rise")
    result = []
    for start, end in windows:
        inside = rises[(rises >= start) & (rises <= end)]
        if len(inside) < least:
            raise measure.MeasureError(f"{len(inside)} rising edges from {start * 1e9:.2f} to {end * 1e9:.2f} ns, "
                                       f"fewer than {least}")
        periods = np.diff(inside)
        if np.ptp(periods) > 0.03 * np.mean(periods):
            raise measure.MeasureError(f"the ring did not settle from {start * 1e9:.2f} to {end * 1e9:.2f} ns: "
                                       f"periods {np.round(periods * 1e12, 1)} ps")
        result.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return result


def ring_deck(setup, folder, band, params, windows, first=0):
    """Plateau frequencies of the ring's deck in band, and the index of the time step that ran."""
    spice.spiceinit(folder)
    params = dict(params, **{f"band{bit}_bit": (band >> bit) & 1 for bit in range(4)})
    for attempt in range(first, len(RING_TIME_STEPS)):
        params["tstep"] = RING_TIME_STEPS[attempt]
        text = common.fill_deck(RING_TEMPLATE, setup.header + common.kit_buffer(folder), params)
        try:
            spice.run_ngspice(text, folder, "ring", limit=True)
            break
        except spice.SimulationError as error:
            if attempt == len(RING_TIME_STEPS) - 1 or "timestep too small" not in str(error).lower():
                raise
    wave = spice.read_wrdata(folder / "ring.txt", ["v(ck0)"])
    return plateau_frequencies(wave["time"], wave["v(ck0)"], setup.vdd / 2, windows), attempt


def ring_band(setup, band, first=0):
    """The band's ring points, the index of the time step that ran, and the decks run for them."""
    params, voltages, windows = ring_schedule(band, setup.vdd)
    frequencies, attempt = ring_deck(setup, setup.folder / f"ring_b{band:02d}", band, params, windows, first)
    points = [(band, vctrl, frequency) for vctrl, frequency in zip(voltages, frequencies)]
    return points, attempt, attempt - first + 1


def lock_kvco(setup, params, n, band, first=0):
    """Kvco (Hz/V) at the fitted lock point of N in band, the secant of two plateaus LOCK_PLATEAU_V either side,
    and the decks run for it.

    The shape plateaus lie 85 to 100 mV apart, and between them the spline can miss the ring's local gain
    by a quarter, so the bandwidths take Kvco from this deck.
    """
    from model import lock_vctrl

    lock = lock_vctrl(params, n, band)
    sides = (round(lock - LOCK_PLATEAU_V, 4), round(lock + LOCK_PLATEAU_V, 4))
    schedule, _, windows = two_plateau_schedule(*sides, LOCK_STEP_NS, LOCK_STOP_NS)
    (low, high), attempt = ring_deck(setup, setup.folder / f"ring_lock_n{n}", band, schedule, windows, first)
    return (high - low) / (sides[1] - sides[0]), attempt - first + 1


def ring_points(setup, bands=SHAPE_BANDS, side_by_side=None):
    """The shape bands, with the number of decks run and of bands that needed the finer step.

    The fit takes the other bands across band index from these (model.fit.fit_ring). Once a band has
    needed the finer step the rest start with it, because at such a corner the coarse attempt mostly
    fails again and costs a deck each time. side_by_side, a function that runs a list of (function,
    arguments) jobs at once, lets the bands after the first run together from the step it ended on.
    """
    def one(band, first):
        return side_by_side([(ring_band, (setup, band, first))])[0] if side_by_side else ring_band(setup, band, first)

    found, first, decks = one(bands[0], 0)
    runs = [(0, found, first, decks)]
    if side_by_side:
        runs += [(first, *run) for run in side_by_side([(ring_band, (setup, band, first)) for band in bands[1:]])]

    # A band that started coarser than the step its predecessor ended on runs again from that step, so
    # the points are those of the bands in turn. None of the sign-off corners needs this.
    points, total, fine = [], 0, 0
    for index, band in enumerate(bands):
        if index == len(runs):
            runs.append((runs[-1][2], *one(band, runs[-1][2])))
        started, found, last, decks = runs[index]
        if index and started != runs[index - 1][2]:
            started = runs[index - 1][2]
            found, last, more = one(band, started)
            runs[index] = (started, found, last, decks + more)
        points += runs[index][1]
        total += runs[index][3]
        fine += runs[index][2] > 0
    return points, total, fine


# pump, filter, PFD and divider

def run_block(setup, template, name, params, names):
    folder = setup.folder / name
    spice.spiceinit(folder)
    log = spice.run_ngspice(common.fill_deck(template, setup.header, params), folder, name)
    return spice.read_measures(log, names)


def pump_names():
    from model.fit import PUMP_POINTS_MV
    names = [f"{side}_c{code}_v{mv // 10}_ua" for side in ("iup", "idn") for code in range(4) for mv in PUMP_POINTS_MV]
    return names + ["iup_trim_plus_ua", "idn_trim_minus_ua"]


PRESET_NAMES = [f"{name}_psel{select}_{unit}" for select in (0, 1)
                for name, unit in (("tap", "v"), ("rise", "ns"), ("fall_tau", "ns"))]
PFD_NAMES = ["reset_ps", "updn_gain_at_zero", "updn_offset_ps", "near_lo_ps", "near_hi_ps", "bb_offset_ps"]

GAIN_N = 16


def gain_settings(icp, vctrl, trim=0):
    """The gain deck's pump code, held vctrl and trim code (0 to 63, bit 5 the sign)."""
    settings = {"vctrl": f"{vctrl:.5f}", "icp1_bit": icp >> 1, "icp0_bit": icp & 1}
    settings.update({f"trim{bit}_bit": (trim >> bit) & 1 for bit in range(6)})
    return settings


def with_delivery(setup, params, icp, vctrl, trim=0, slot=lambda function, *arguments: function(*arguments)):
    """params with the pump's delivery from the gain deck run at code icp, vctrl and trim, and the deck's
    figures."""
    from dataclasses import replace

    from model.fit import GAIN_NAMES, fit_delivery

    values = slot(run_block, setup, GAIN_TEMPLATE, "gain", gain_settings(icp, vctrl, trim), GAIN_NAMES)
    return replace(params, pump_delivery=fit_delivery(values, params, icp, vctrl, trim)), values


# The fit reads only the sweep and the three edges, so the refining runs share cycles, leave out cycle 1
# and stop after their last cycle is read (37 ns plus read_after). The sweep stops once cycle 15 is read
# at 58 ns. The deck's own defaults keep the full runs for its other users.
PFD_SETTINGS = {"sigma_vt": 0, "refine_shared": 1, "read_after": "1n", "sweep_stop": "58.1n", "refine_stop": "38.1n"}


def window_setting(ring, n, vdd):
    """Band and vctrl at which the fitted ring runs at N fref, with vctrl nearest the middle of its range."""
    target, best = n * REF_HZ, None
    for band in range(16):
        if not ring.frequency(band, 0.0) <= target <= ring.frequency(band, vdd):
            continue
        vctrl = ring.vctrl_at(band, target, 0.0, vdd)
        if best is None or abs(vctrl - VCTRL_MIDDLE) < abs(best[1] - VCTRL_MIDDLE):
            best = (band, vctrl)
    if best is None:
        raise measure.MeasureError(f"no band of the fitted ring reaches {target / 1e9:.2f} GHz")
    return best


# The divider deck stops after the first window that follows the restart (near 8.7 ns), where the divider
# bench runs on to a second one at 12.4 ns. Both windows gave the same edges to within 0.02 ps at tt and ss.
DIVIDER_STOP = "9.4n"


def divider_window(setup, n, band, vctrl):
    """The select window at the ring node in the divider block bench's deck, measured as that bench does."""
    from . import divider

    nsel1, nsel0 = divider.CODES[n]
    wave = divider.run_deck(setup, setup.folder / f"n{n}", {"band": band, "vctrl_start": f"{vctrl:.5f}",
                                                           "nsel1_bit": nsel1, "nsel0_bit": nsel0,
                                                           "t_stop": DIVIDER_STOP})
    time, mid = wave["time"], setup.vdd / 2
    sel, fb, node = wave["v(sel)"], wave["v(fb)"], wave["v(s4n)"]

    rises = measure.crossings(time, node, mid, "rise")
    free = rises[(rises > divider.FREE[0]) & (rises < divider.FREE[1])]
    period = float(np.mean(np.diff(free)))
    _, _, t_r0, t_release = divider.restart_times(time, sel, fb, wave["v(ref)"], setup.vdd, n)

    found = divider.windows(time, sel, node, wave["v(t4n)"], fb, mid, t_release)
    if len(found) != 1:
        raise measure.MeasureError(f"N = {n}: {len(found)} windows after the restart before "
                                   f"{DIVIDER_STOP}s, expected one")
    fb_rises = measure.crossings(time, fb, mid, "rise")
    if len(fb_rises[fb_rises > t_release]) != 1:
        raise measure.MeasureError(f"N = {n}: fb pulsed outside the window")
    window = found[0]
    restart = (window["node"] - t_r0) / period
    if abs(restart - n) > 0.5:
        raise measure.MeasureError(f"N = {n}: the window came {restart:.2f} cycles after r0")

    open_before_ps = (window["node"] - window["open"]) * 1e12
    close_after_ps = (window["close"] - window["node"]) * 1e12
    return {"window_open_ps": -open_before_ps, "window_close_ps": close_after_ps, "ring_period_ps": period * 1e12}


def netlist_text(setup):
    if setup.signoff:
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "\n".join(Path(path).read_text() for path in setup.netlist)


def cspread(setup):
    if setup.signoff:
        return float(os.environ["SIGNOFF_CSPREAD"])
    return spice.CORNERS[setup.corner]["cspread"]


# cold starts of the logic on the fitted model

def _fitted_loop(dut, name, static_error_ps):
    import ctrl_cases
    from model import Mdll, Params

    params = Params.from_json(Path(os.environ[PARAMS_VARIABLE]).read_text())
    loop = ctrl_cases.Loop(dut, name, static_error_ps=static_error_ps)
    loop.corner = params.corner
    loop.params = params
    loop.mdll = Mdll(params, static_error_ps=static_error_ps, seed=ctrl_cases.SEED)
    return loop


async def _cold_start(dut, name, n, static_error_ps=0.0):
    import ctrl_cases

    loop = _fitted_loop(dut, name, static_error_ps)
    completed = False
    try:
        await loop.start()
        await ctrl_cases.cold_start(loop, n)
        last = loop.samples[-1].codes
        loop.figures.update(n=n, static_error_ps=static_error_ps, band=last.band, icp=last.icp)
        completed = True
    finally:
        ctrl_cases.record(loop, completed)


# Each N starts with no offset and with the pump offset that the loop design expects before trim at
# its worst (13 ps at N = 12), either way, so that the calibration has something to settle.
STATIC_ERRORS_PS = {"": 0.0, "_offset_m13ps": -13.0, "_offset_p13ps": 13.0}


def _cold_start_case(name, n, static_error_ps):
    async def case(dut):
        await _cold_start(dut, name, n, static_error_ps)
    case.__name__ = case.__qualname__ = name
    return cocotb.test()(case)


COLD_STARTS = {}
for _n in NS:
    for _suffix, _error in STATIC_ERRORS_PS.items():
        _name = f"fitted_cold_start_n{_n}{_suffix}"
        COLD_STARTS[_name] = (_n, _error)
        globals()[_name] = _cold_start_case(_name, _n, _error)


def run_cold_starts(folder, params_path):
    """The logic bench's cold start at each N, on the fitted model; its records by name."""
    from cocotb_tools.runner import get_runner

    from . import logic

    logic.tool("iverilog")
    folder = folder / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "cases.jsonl"
    results.unlink(missing_ok=True)
    for path in (str(common.ROOT), str(logic.CASES_DIR)):
        if path not in sys.path:
            sys.path.insert(0, path)
    os.environ[PARAMS_VARIABLE] = str(params_path)

    runner = get_runner("icarus")
    try:
        runner.build(sources=[logic.RTL], hdl_toplevel=logic.TOPLEVEL, build_dir=folder / "sim_build", always=True,
                     timescale=("1ns", "1ps"), log_file=folder / "cases_build.log")
        runner.test(test_module="bench.model", hdl_toplevel=logic.TOPLEVEL, build_dir=folder / "sim_build",
                    test_dir=folder, testcase=list(COLD_STARTS), results_xml="results.xml",
                    log_file=folder / "cases_run.log", extra_env={"LOGIC_RESULTS": str(results), "LOGIC_TRACES": ""})
    except SystemExit as stop:
        raise logic.BenchError(f"the cocotb simulation stopped (exit {stop.code}), see {folder / 'cases_run.log'}") from None

    records = {record["case"]: record for record in logic.read_results(results)}
    missing = [name for name in COLD_STARTS if name not in records or not records[name]["completed"]]
    if missing:
        raise logic.BenchError(f"cold starts {', '.join(missing)} did not run to their end")
    return records


# figures

def bandwidths(params, picks, kvco):
    """Operating point at each N with the band and pump code that the logic picked, and Kvco (Hz/V) by N."""
    from model import operating_point

    return {n: operating_point(params, n, picks[n]["band"], picks[n]["icp"], kvco[n]) for n in sorted(picks)}


def report(params, records, points, picks, fine):
    """Print the fitted model's figures; False when a cold start gave no lock or calibration time."""
    for n in NS:
        point = points[n]
        spice.emit(f"n{n}_band", point.band)
        spice.emit(f"n{n}_icp", point.icp)
        spice.emit(f"n{n}_vctrl_v", point.vctrl)
        spice.emit(f"n{n}_kvco_per_f", point.kvco_hz_per_v / (n * params.fref_hz))
        spice.emit(f"n{n}_beta", point.beta)
        spice.emit(f"n{n}_bw_mhz", point.bandwidth_hz / 1e6)
        for figure in ("lock_us", "cal_us"):
            values = [records[name].get(figure) for name, (case_n, _) in COLD_STARTS.items() if case_n == n]
            if all(isinstance(value, (int, float)) for value in values):
                spice.emit(f"n{n}_{figure}", max(values))
    spice.emit("icp_code2_ua", params.icp(2) * 1e6)
    spice.emit("trim_step_ps", params.trim_step_ps)
    spice.emit("reset_overlap_ps", params.reset_overlap_ps)
    spice.emit("window_open_delay_ps", params.window_open_delay_ps)
    spice.emit("window_close_delay_ps", params.window_close_delay_ps)
    spice.emit("capacitance_pf", params.capacitance_f * 1e12)
    spice.emit("cold_start_failures", sum(records[name]["failures"] for name in COLD_STARTS))
    spice.emit("ring_bands_at_1ps", fine)

    spice.emit("band_n16", picks[16]["band"])
    spice.emit("icp_n16", picks[16]["icp"])
    spice.emit("bw_min_mhz", min(point.bandwidth_hz for point in points.values()) / 1e6)
    spice.emit("bw_max_mhz", max(point.bandwidth_hz for point in points.values()) / 1e6)
    for figure in ("lock_us", "cal_us"):
        values = [records[name].get(figure) for name in COLD_STARTS]
        if not all(isinstance(value, (int, float)) for value in values):
            print(f"model bench: a cold start gave no {figure}", file=sys.stderr)
            return False
        spice.emit(figure, max(values))
    return True


def jitter_estimate(setup):
    from dataclasses import replace

    from . import jitter

    return jitter.estimate(replace(setup, folder=setup.folder / "jitter"))


def main(argv=None):
    from model import choose_band, choose_icp, fit_ring, fitted_params, lock_vctrl
    from model.fit import filter_capacitance

    setup = common.setup("model", argv, seed=SEED)

    # Every simulation holds one of BLOCK_WORKERS slots, the cold starts included. After the rows the
    # sign-off tool runs the faults, so this bench's wall time sets the faults' length.
    slots = threading.BoundedSemaphore(BLOCK_WORKERS)

    def in_slot(function, *arguments):
        with slots:
            return function(*arguments)

    def side_by_side(jobs):
        return common.run_pool([(in_slot, (function, *arguments)) for function, arguments in jobs], workers=len(jobs))

    # The pump and filter decks queue behind the divider decks, because nothing needs them before the fit and
    # at ss the ring and divider decks share one slot until the PFD deck and the jitter estimate end.
    def fit_decks():
        tuning, ring_decks, fine = ring_points(setup, side_by_side=side_by_side)
        ring = fit_ring(tuning)
        *found, pump, preset = side_by_side(
            [(divider_window, (setup, n, *window_setting(ring, n, setup.vdd))) for n in NS]
            + [(run_block, (setup, CP_TEMPLATE, "cp", {}, pump_names())),
               (run_block, (setup, LF_TEMPLATE, "lf", {}, PRESET_NAMES))])
        return tuning, ring_decks, fine, dict(zip(NS, found)), pump, preset

    # The PFD deck and the jitter estimate are the longest chains, so they ask for their slots first. The
    # jitter estimate needs nothing from the fit and runs on beside the cold starts.
    with ThreadPoolExecutor(max_workers=2) as threads:
        pfd_run = threads.submit(in_slot, run_block, setup, PFD_TEMPLATE, "pfd", PFD_SETTINGS, PFD_NAMES)
        jitter_run = threads.submit(in_slot, jitter_estimate, setup) if setup.corner in JITTER_CORNERS else None
        tuning, ring_decks, fine, windows, pump, preset = fit_decks()
        for n in NS:
            spice.emit(f"n{n}_open_before_ps", -windows[n]["window_open_ps"])
            spice.emit(f"n{n}_close_after_ps", windows[n]["window_close_ps"])
        capacitance = filter_capacitance(netlist_text(setup), cspread(setup), setup.wire_ff)
        params = fitted_params(setup.corner, setup.vdd, tuning, pump, pfd_run.result(), windows, preset, capacitance)

        # pump delivery at the N = 16 pick of the fitted ring and pump
        band = choose_band(params, GAIN_N)
        gain_icp, gain_vctrl = choose_icp(params, GAIN_N, band), lock_vctrl(params, GAIN_N, band)
        params, gain = with_delivery(setup, params, gain_icp, gain_vctrl, slot=in_slot)
        spice.emit("gain_icp", gain_icp)
        spice.emit("gain_vctrl_v", gain_vctrl)
        spice.emit("charge_gain_ua", gain["charge_gain_ua"])
        spice.emit("pump_delivery", params.pump_delivery)
        params_path = setup.folder / PARAMS_FILE
        params_path.write_text(params.to_json())

        # cold starts and the picks they end on
        records = in_slot(run_cold_starts, setup.folder, params_path)
        picks = {n: {"band": records[f"fitted_cold_start_n{n}"]["band"],
                     "icp": records[f"fitted_cold_start_n{n}"]["icp"]} for n in NS}
        # a corner whose shape bands needed the finer step starts its lock decks there
        first = min(fine, 1)
        locks = dict(zip(NS, side_by_side([(lock_kvco, (setup, params, n, picks[n]["band"], first)) for n in NS])))
        points = bandwidths(params, picks, {n: kvco for n, (kvco, _) in locks.items()})
        (setup.folder / PRESETS_FILE).write_text(json.dumps(
            {"corner": setup.corner, "wire_ff": setup.wire_ff, "presets": {str(n): picks[n] for n in sorted(picks)}},
            indent=1) + "\n")
        if not report(params, records, points, picks, fine):
            return 1

        # jitter, where its rows stand
        sims = ring_decks + 4 + len(NS) + sum(decks for _, decks in locks.values())
        if jitter_run:
            estimate = jitter_run.result()
            spice.emit("jitter_ps", estimate["total_ps"])
            spice.emit("jitter_ring_ps", estimate["ring_ps"])
            spice.emit("jitter_ref_ps", estimate["ref_ps"])
            spice.emit("jitter_pump_ps", estimate["pump_ps"])
            sims += estimate["figures"]["sims"]
    spice.emit("sims", sims)
    return 0


if __name__ == "__main__":
    sys.exit(main())
