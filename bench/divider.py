"""Divider bench: the select window against the replaced edge at the ring node, for N = 12, 14 and 16."""

import math
import sys

import numpy as np

from . import common, measure, spice

TEMPLATE = common.ROOT / "bench/divider_tb.sp"
CELLS = ["ring_stage", "divider", "outbuf", "tapbuf"]
SEED = 1

# N by nsel code (nsel1, nsel0), and the ring frequency it locks to
CODES = {12: (0, 0), 14: (0, 1), 16: (1, 0)}
REF_HZ = 250e6

# The vctrl staircase: nine levels from 0.15 V in 50 mV steps, 1.5 ns each, in band 0 and then band 15
# if band 0 misses a target. Each level is measured from 0.3 ns after its step.
STAIR_START, STAIR_STEP, STAIR_LEVELS, STAIR = 0.15, 0.05, 9, 1.5e-9
SETTLE = 0.3e-9
BANDS = (0, 15)

# Band and vctrl near lock at each N, from earlier runs of this bench at the nominal wire load. A listed corner
# takes a short staircase over these values instead of the full one, with steps of 20 mV at most, from 20 mV
# below the lowest (room for the slowed runs) to 15 mV above the highest. It starts after the first reference
# edge, and its 1.2 ns levels still hold two edges of a 2.3 GHz ring. A target it misses falls back to the
# full staircase, so a stale entry costs one deck and never a figure.
KNOWN = {
    "tt_w0.15": {12: (0, 0.2837), 14: (0, 0.3118), 16: (0, 0.3353)},
    "ss_w0.15": {12: (0, 0.3289), 14: (0, 0.3498), 16: (0, 0.3675)},
    "ff_w0.15": {12: (0, 0.2223), 14: (0, 0.2590), 16: (0, 0.2925)},
}
FINE_BELOW, FINE_ABOVE, FINE_STEP, FINE_STAIR = 0.02, 0.015, 0.02, 1.2e-9
FINE_FROM = 1e-9

# timeline of the deck: ref rises at 1, 5, 9 and 13 ns, inj_en at 2 ns, the handover at 6 ns
IDLE = (1.5e-9, 2.9e-9)
FREE = (6.5e-9, 8.5e-9)
# A point more than 1 % off its frequency runs once more with vctrl moved along the staircase's slope.
RETUNE = 0.01
PERIOD_TOLERANCE = 0.03
WINDOWS = 2

# Restart runs with the ring slowed, so that the reference leads the ring's own edge in the first window by
# about 4 ns times the offset (40 and 100 ps). The reference stays at the mux, and the run ends one ring
# period after that window opens.
SLOW = {"slow_1pc": -0.01, "slow_2p5pc": -0.025}
SLOW_TOLERANCE = 0.004
SLOW_STOP = "9.6n"
VECTORS = ["v(s4n)", "v(t4n)", "v(sel)", "v(seln)", "v(ref)", "v(fb)", "v(vctrl)", "i(vmeter)"]


def level_frequencies(time, node, level, stair=STAIR, levels=STAIR_LEVELS, settle=SETTLE, start=0.0):
    """Ring frequency on each step of a vctrl staircase, from the rising edges of one node.

    Step k is read from start + k stair + settle to start + (k + 1) stair. A step with fewer than two
    edges, a ring too slow to matter here, reads NaN.
    """
    rises = measure.crossings(time, node, level, "rise")
    frequencies = []
    for step in range(levels):
        begin = start + step * stair
        inside = rises[(rises >= begin + settle) & (rises < begin + stair)]
        frequencies.append(1.0 / float(np.mean(np.diff(inside))) if len(inside) >= 2 else math.nan)
    return np.array(frequencies)


def vctrl_for(target_hz, vctrl_levels, frequencies):
    """vctrl for a target frequency, from a parabola through the three staircase levels nearest to it.

    Returns None when the target lies outside the staircase's range.
    """
    vctrl_levels = np.asarray(vctrl_levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(vctrl_levels) != len(frequencies):
        raise measure.MeasureError("vctrl levels and frequencies must pair up")
    valid = np.isfinite(frequencies)
    vctrl_levels, frequencies = vctrl_levels[valid], frequencies[valid]
    if len(frequencies) < 3:
        raise measure.MeasureError(f"{len(frequencies)} staircase levels with a frequency, fewer than 3")
    if np.any(np.diff(frequencies) <= 0):
        raise measure.MeasureError(f"ring frequency does not rise with vctrl: {frequencies}")
    if not frequencies[0] <= target_hz <= frequencies[-1]:
        return None
    nearest = np.sort(np.argsort(np.abs(frequencies - target_hz))[:3])
    fit = np.polyfit(frequencies[nearest] / target_hz, vctrl_levels[nearest], 2)
    return float(np.polyval(fit, 1.0))


def fine_staircase(vctrls):
    """First level, step and level count of the short staircase over known vctrl values."""
    values = [measure._number(vctrl, "known vctrl") for vctrl in vctrls]
    if not values:
        raise measure.MeasureError("no known vctrl to span")
    low = min(values) - FINE_BELOW
    span = max(values) + FINE_ABOVE - low
    steps = max(2, math.ceil(span / FINE_STEP - 1e-9))
    if steps >= STAIR_LEVELS:
        raise measure.MeasureError(f"the known vctrl values spread over {span * 1e3:.0f} mV, too far for one "
                                   f"staircase of {STAIR_LEVELS} levels")
    return low, span / steps, steps + 1


def retuned(vctrl, measured_hz, target_hz, vctrl_levels, frequencies):
    """vctrl moved by the frequency error over the staircase's slope at vctrl."""
    vctrl_levels = np.asarray(vctrl_levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    valid = np.isfinite(frequencies)
    vctrl_levels, frequencies = vctrl_levels[valid], frequencies[valid]
    if len(frequencies) < 2:
        raise measure.MeasureError("fewer than two staircase levels with a frequency")
    slopes = np.diff(frequencies) / np.diff(vctrl_levels)
    slope = float(np.interp(vctrl, (vctrl_levels[1:] + vctrl_levels[:-1]) / 2, slopes))
    if slope <= 0:
        raise measure.MeasureError(f"the staircase does not rise near {vctrl:.3f} V")
    return vctrl + (measure._positive(target_hz, "target") - measure._positive(measured_hz, "frequency")) / slope


def window_sides(open_before_ps, close_after_ps, period_ps):
    """The reach of the phase reset on either side of the replaced edge, and its margin over T/5.

    open_before_ps and close_after_ps are the sel crossings before and after the replaced edge, both
    positive when the window holds it. A reference early by more than T/2 less the closing side finds
    the mux handing back to a s4n that has already fallen, so the reset lands on the close; the early
    reach is therefore the smaller of the opening side and T/2 less the closing side.
    """
    open_before = measure._number(open_before_ps, "window opening")
    close_after = measure._number(close_after_ps, "window closing")
    period = measure._positive(period_ps, "ring period")
    early = min(open_before, period / 2 - close_after)
    late = close_after
    return {"early_ps": early, "late_ps": late, "margin_t5_ps": min(early, late) - period / 5}


def worst(values, what):
    """The smallest of a figure over the N settings, with its N."""
    if not values:
        raise measure.MeasureError(f"no {what} to compare")
    checked = {key: measure._number(value, f"{what} for N = {key}") for key, value in values.items()}
    key = min(checked, key=checked.get)
    return key, checked[key]


def windows(time, sel, node, pin, fb, level, after):
    """Each normal window after `after`: sel's edges and the replaced edge at the ring node and at the pin.

    A window must hold exactly one rising edge of the ring node, of the divider's ck pin and of fb.
    """
    opens = measure.crossings(time, sel, level, "rise")
    closes = measure.crossings(time, sel, level, "fall")
    node_rises = measure.crossings(time, node, level, "rise")
    pin_rises = measure.crossings(time, pin, level, "rise")
    fb_rises = measure.crossings(time, fb, level, "rise")
    found = []
    for t_open in opens[opens > after]:
        later = closes[closes > t_open]
        if not len(later):
            break
        t_close = later[0]
        edges = {}
        for name, rises in (("node", node_rises), ("pin", pin_rises), ("fb", fb_rises)):
            inside = rises[(rises > t_open) & (rises < t_close + (50e-12 if name == "fb" else 0))]
            if len(inside) != 1:
                raise measure.MeasureError(f"the window at {t_open * 1e9:.3f} ns holds {len(inside)} {name} edges")
            edges[name] = inside[0]
        found.append({"open": t_open, "close": t_close, **edges})
    return found


def first_pulse(time, sel, node, fb, level, after, period):
    """fb in the first window after `after`: its peak over one ring period from the opening, and its lag.

    lag is fb's rising crossing less the ring node's first rising crossing within half a period of the
    opening. An early reference closes the window before that edge, so the close is not used. lag is NaN
    when either crossing is missing, as when the injection swallows the node's own edge; after_open, fb's
    crossing less the opening, is NaN only without fb.
    """
    period = measure._positive(period, "ring period")
    opens = measure.crossings(time, sel, level, "rise")
    closes = measure.crossings(time, sel, level, "fall")
    opens = opens[opens > after]
    if not len(opens):
        raise measure.MeasureError(f"no window opens after {after * 1e9:.3f} ns")
    t_open = opens[0]
    if not np.any(closes > t_open) or t_open + period > time[-1]:
        raise measure.MeasureError(f"the run ends inside the window at {t_open * 1e9:.3f} ns")

    node_rises = measure.crossings(time, node, level, "rise")
    node_rises = node_rises[(node_rises > t_open) & (node_rises < t_open + period / 2)]
    fb_rises = measure.crossings(time, fb, level, "rise")
    fb_rises = fb_rises[(fb_rises > t_open) & (fb_rises < t_open + period)]
    span = (time >= t_open) & (time <= t_open + period)
    height = float(np.max(np.asarray(fb, dtype=float)[span]))
    lag = fb_rises[0] - node_rises[0] if len(node_rises) == 1 and len(fb_rises) == 1 else math.nan
    after_open = fb_rises[0] - t_open if len(fb_rises) == 1 else math.nan
    return {"open": t_open, "height": height, "lag": lag, "after_open": after_open}


def run_deck(setup, folder, params):
    spice.spiceinit(folder)
    header = setup.header_for(SEED) + common.kit_buffer(folder)
    spice.run_ngspice(common.fill_deck(TEMPLATE, header, params), folder, "divider")
    return spice.read_wrdata(folder / "divider.txt", VECTORS)


def calibrate(setup, band):
    folder = setup.folder / f"stair_b{band:02d}"
    params = {"band": band, "vctrl_start": STAIR_START, "vctrl_step": STAIR_STEP, "t_inj": "100n",
              "nsel1_bit": 1, "nsel0_bit": 0}
    wave = run_deck(setup, folder, params)
    frequencies = level_frequencies(wave["time"], wave["v(s4n)"], setup.vdd / 2)
    levels = STAIR_START + STAIR_STEP * np.arange(STAIR_LEVELS)
    return levels, frequencies


def calibrate_fine(setup, band, vctrls):
    """The short staircase over known vctrl values, ended after its last level."""
    start, step, count = fine_staircase(vctrls)
    folder = setup.folder / f"fine_b{band:02d}"
    params = {"band": band, "vctrl_start": f"{start:.5f}", "vctrl_step": f"{step:.5f}", "t_inj": "100n",
              "nsel1_bit": 1, "nsel0_bit": 0, "stair": f"{FINE_STAIR * 1e9:g}n",
              "stair_start": f"{FINE_FROM * 1e9:g}n", "t_stop": f"{(FINE_FROM + count * FINE_STAIR) * 1e9:g}n"}
    wave = run_deck(setup, folder, params)
    frequencies = level_frequencies(wave["time"], wave["v(s4n)"], setup.vdd / 2, stair=FINE_STAIR, levels=count,
                                    start=FINE_FROM)
    levels = round(start, 5) + round(step, 5) * np.arange(count)
    return levels, frequencies


def restart_times(time, sel, fb, ref, vdd, n):
    """The forced window's start and end and r0, after checking that sel and fb keep still around it."""
    mid = vdd / 2
    idle = (time > IDLE[0]) & (time < IDLE[1])
    if max(sel[idle].max(), fb[idle].max()) > 0.2 * vdd:
        raise measure.MeasureError(f"N = {n}: sel or fb moved before inj_en")

    t_force = measure.crossings(time, sel, mid, "rise")
    t_force = t_force[t_force > IDLE[1]][0]
    ref_falls = measure.crossings(time, ref, mid, "fall")
    ref_rises = measure.crossings(time, ref, mid, "rise")
    t_request = ref_falls[ref_falls < t_force][-1]
    t_r0 = ref_rises[ref_rises > t_force][0]
    sel_falls = measure.crossings(time, sel, mid, "fall")
    t_release = sel_falls[sel_falls > t_force][0]
    forced = (time > t_force) & (time < t_release)
    if fb[forced].max() > 0.2 * vdd:
        raise measure.MeasureError(f"N = {n}: fb pulsed in the forced window")
    return t_request, t_force, t_r0, t_release


def run_point(setup, n, band, vctrl):
    nsel1, nsel0 = CODES[n]
    folder = setup.folder / f"n{n}"
    wave = run_deck(setup, folder, {"band": band, "vctrl_start": f"{vctrl:.5f}", "nsel1_bit": nsel1,
                                    "nsel0_bit": nsel0})
    time, mid = wave["time"], setup.vdd / 2
    sel, fb, ref, node = wave["v(sel)"], wave["v(fb)"], wave["v(ref)"], wave["v(s4n)"]

    rises = measure.crossings(time, node, mid, "rise")
    free = rises[(rises > FREE[0]) & (rises < FREE[1])]
    period = float(np.mean(np.diff(free)))

    t_request, t_force, t_r0, t_release = restart_times(time, sel, fb, ref, setup.vdd, n)

    found = windows(time, sel, node, wave["v(t4n)"], fb, mid, t_release)
    if len(found) < WINDOWS:
        raise measure.MeasureError(f"N = {n}: {len(found)} windows after the restart, expected {WINDOWS}")
    fb_rises = measure.crossings(time, fb, mid, "rise")
    if len(fb_rises[fb_rises > t_release]) != len(found):
        raise measure.MeasureError(f"N = {n}: fb pulsed outside the windows")
    restart = (found[0]["node"] - t_r0) / period
    spacing = (found[1]["node"] - found[0]["node"]) / period
    if abs(restart - n) > 0.5 or abs(spacing - n) > 0.1:
        raise measure.MeasureError(f"N = {n}: first window {restart:.2f} cycles after r0, "
                                   f"windows {spacing:.2f} cycles apart")

    first = first_pulse(time, sel, node, fb, mid, t_release, period)
    power = measure.power(time, -wave["i(vmeter)"], setup.vdd, found[0]["node"], found[1]["node"])
    ps = 1e12
    return {
        "period_ps": period * ps,
        "open_before_ps": min(w["node"] - w["open"] for w in found) * ps,
        "close_after_ps": min(w["close"] - w["node"] for w in found) * ps,
        "close_after_max_ps": max(w["close"] - w["node"] for w in found) * ps,
        "pin_open_before_ps": min(w["pin"] - w["open"] for w in found) * ps,
        "pin_close_after_ps": min(w["close"] - w["pin"] for w in found) * ps,
        "tap_lag_ps": np.mean([w["pin"] - w["node"] for w in found]) * ps,
        "fb_delay_ps": np.mean([w["fb"] - w["pin"] for w in found]) * ps,
        "force_ps": (t_force - t_request) * ps,
        "release_ps": (t_release - t_r0) * ps,
        "restart_cycles": restart,
        "first_fb_pct": 100 * first["height"] / setup.vdd,
        "first_fb_lag_ps": first["lag"] * ps,
        "power_uw": power * 1e6,
    }


def run_slow(setup, n, band, vctrl, name):
    """The restart with the ring slowed and the reference kept at the mux: fb in the first window."""
    nsel1, nsel0 = CODES[n]
    folder = setup.folder / f"n{n}_{name}"
    wave = run_deck(setup, folder, {"band": band, "vctrl_start": f"{vctrl:.5f}", "nsel1_bit": nsel1,
                                    "nsel0_bit": nsel0, "t_handover": "100n", "t_stop": SLOW_STOP})
    time, mid = wave["time"], setup.vdd / 2
    sel, fb, node = wave["v(sel)"], wave["v(fb)"], wave["v(s4n)"]
    t_request, t_force, t_r0, t_release = restart_times(time, sel, fb, wave["v(ref)"], setup.vdd, n)

    rises = measure.crossings(time, node, mid, "rise")
    free = rises[(rises > t_release + 1e-9) & (rises < t_release + 3e-9)]
    period = float(np.mean(np.diff(free)))
    first = first_pulse(time, sel, node, fb, mid, t_release, period)
    fb_rises = measure.crossings(time, fb, mid, "rise")
    if np.any((fb_rises > t_release) & (fb_rises < first["open"])):
        raise measure.MeasureError(f"N = {n}, {name}: fb pulsed before the first window")
    ps = 1e12
    return {
        "period_ps": period * ps,
        "ref_lead_ps": (n * period - 1 / REF_HZ) * ps,
        "first_fb_pct": 100 * first["height"] / setup.vdd,
        "first_fb_lag_ps": first["lag"] * ps,
        "first_fb_after_open_ps": first["after_open"] * ps,
    }


def settle_codes(setup, points):
    """Band, vctrl and the staircase behind it for each N, and the decks run to find them.

    The short staircase serves where the corner's band and vctrl are known and it holds both the target
    and the 2.5 % slowed one. The other N take the full staircase, in band 0 and then band 15.
    """
    settings, curves, sims = {}, {}, 0
    slowest = min(SLOW.values())
    known = KNOWN.get(f"{setup.corner}_w{setup.wire_ff:g}", {})
    for band in sorted({known[n][0] for n in points if n in known}):
        chosen = [n for n in points if n in known and known[n][0] == band]
        levels, frequencies = calibrate_fine(setup, band, [known[n][1] for n in chosen])
        sims += 1
        if np.count_nonzero(np.isfinite(frequencies)) < 3:
            continue
        for n in chosen:
            vctrl = vctrl_for(n * REF_HZ, levels, frequencies)
            if vctrl is not None and vctrl_for(n * REF_HZ * (1 + slowest), levels, frequencies) is not None:
                settings[n] = (band, vctrl)
                curves[n] = (levels, frequencies)

    missing = [n for n in points if n not in settings]
    if missing and known:
        print(f"divider: N = {missing} outside the short staircase, running the full one", file=sys.stderr)
    for band in BANDS if missing else ():
        levels, frequencies = calibrate(setup, band)
        sims += 1
        for n in missing:
            if n not in settings:
                vctrl = vctrl_for(n * REF_HZ, levels, frequencies)
                if vctrl is not None:
                    settings[n] = (band, vctrl)
                    curves[n] = (levels, frequencies)
        if all(n in settings for n in missing):
            break
    missing = [n for n in points if n not in settings]
    if missing:
        raise measure.MeasureError(f"no band reaches the ring frequency for N = {missing}")
    return settings, curves, sims


def locked_point(setup, n, band, vctrl, curve):
    """run_point at N, run once more with vctrl retuned when the ring is more than 1 % off."""
    target = n * REF_HZ
    values = run_point(setup, n, band, vctrl)
    sims = 1
    measured = 1e12 / values["period_ps"]
    if abs(measured / target - 1) > RETUNE:
        vctrl = retuned(vctrl, measured, target, *curve)
        values = run_point(setup, n, band, vctrl)
        sims += 1
        measured = 1e12 / values["period_ps"]
    if abs(measured / target - 1) > PERIOD_TOLERANCE:
        raise measure.MeasureError(f"N = {n}: the ring ran at {measured / 1e9:.3f} GHz, not {target / 1e9:.3f} GHz")
    return vctrl, values, sims


def slowed_point(setup, n, name, band, vctrl, locked_hz, curve):
    """run_slow at N with the ring slowed by SLOW[name], run once more when it lands off."""
    offset = SLOW[name]
    target = n * REF_HZ * (1 + offset)
    slow_vctrl = retuned(vctrl, locked_hz, target, *curve)
    values = run_slow(setup, n, band, slow_vctrl, name)
    sims = 1
    if abs(1e12 / values["period_ps"] / (n * REF_HZ) - 1 - offset) > SLOW_TOLERANCE:
        slow_vctrl = retuned(slow_vctrl, 1e12 / values["period_ps"], target, *curve)
        values = run_slow(setup, n, band, slow_vctrl, name)
        sims += 1
    error = 1e12 / values["period_ps"] / (n * REF_HZ) - 1
    if abs(error - offset) > 2 * SLOW_TOLERANCE:
        raise measure.MeasureError(f"N = {n}, {name}: the ring ran {100 * error:+.2f} % off, "
                                   f"not {100 * offset:+.1f} %")
    return values, sims


def main(argv=None):
    setup = common.setup("divider", argv, seed=SEED, cells=CELLS)
    points = sorted(CODES)
    settings, curves, sims = settle_codes(setup, points)

    # locked points, then the slowed restarts around them
    found = common.run_pool([(locked_point, (setup, n, *settings[n], curves[n])) for n in points])
    results = {}
    for n, (vctrl, values, count) in zip(points, found):
        settings[n] = (settings[n][0], vctrl)
        results[n] = values
        sims += count

    cases = [(n, name) for n in points for name in SLOW]
    found = common.run_pool([(slowed_point, (setup, n, name, *settings[n], 1e12 / results[n]["period_ps"], curves[n]))
                             for n, name in cases])
    slow = {}
    for case, (values, count) in zip(cases, found):
        slow[case] = values
        sims += count

    sides = {}
    for n in points:
        values = results[n]
        sides[n] = window_sides(values["open_before_ps"], values["close_after_max_ps"], 1e12 / (n * REF_HZ))
        spice.emit(f"n{n}_band", settings[n][0])
        spice.emit(f"n{n}_vctrl", settings[n][1])
        for name, value in values.items():
            spice.emit(f"n{n}_{name}", value)
        spice.emit(f"n{n}_early_reach_ps", sides[n]["early_ps"])
        spice.emit(f"n{n}_margin_t5_ps", sides[n]["margin_t5_ps"])
        for name in SLOW:
            for key, value in slow[n, name].items():
                if math.isfinite(value):
                    spice.emit(f"n{n}_{name}_{key}", value)

    spice.emit("open_before_ps", worst({n: results[n]["open_before_ps"] for n in points}, "opening side")[1])
    spice.emit("close_after_ps", worst({n: results[n]["close_after_ps"] for n in points}, "closing side")[1])
    spice.emit("early_reach_ps", worst({n: sides[n]["early_ps"] for n in points}, "early reach")[1])
    spice.emit("margin_t5_ps", worst({n: sides[n]["margin_t5_ps"] for n in points}, "margin")[1])
    spice.emit("pin_open_before_ps", worst({n: results[n]["pin_open_before_ps"] for n in points}, "pin opening")[1])
    spice.emit("pin_close_after_ps", worst({n: results[n]["pin_close_after_ps"] for n in points}, "pin closing")[1])
    heights = {f"n{n}": results[n]["first_fb_pct"] for n in points}
    heights.update({f"n{n}_{name}": slow[n, name]["first_fb_pct"] for n in points for name in SLOW})
    spice.emit("first_fb_locked_pct", worst({n: results[n]["first_fb_pct"] for n in points}, "first fb")[1])
    for name in SLOW:
        spice.emit(f"first_fb_{name}_pct", worst({n: slow[n, name]["first_fb_pct"] for n in points}, "first fb")[1])
    spice.emit("first_fb_pct", worst(heights, "first fb")[1])
    lags = [results[n]["first_fb_lag_ps"] for n in points]
    lags += [slow[n, name]["first_fb_lag_ps"] for n in points for name in SLOW]
    spice.emit("first_fb_lag_ps", max(lag for lag in lags if math.isfinite(lag)))
    spice.emit("sims", sims)
    return 0


if __name__ == "__main__":
    sys.exit(main())
