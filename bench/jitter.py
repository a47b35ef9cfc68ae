"""Jitter estimate at 4 GHz: the decks for the ring's kicks and .noise, the reference buffer and the pump."""

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import common, measure, spice

SEED = 1
CELLS = ["refbuf", "ring_stage", "outbuf", "cp", "tapbuf"]
TARGET_HZ = 4.0e9
FREF_HZ = 250e6
STAGES = 4
NODES = ("s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "s4p", "s4n")

ISF_TEMPLATE = common.ROOT / "bench/isf_tb.sp"
NOISE_TEMPLATE = common.ROOT / "bench/noise_tb.sp"

# search for the band and vctrl of 4 GHz, as the logic picks them: the band nearest at the vdd/2 preset
SEARCH_STOP = "3n"
SEARCH_STEPS = ("2.5p", "1p")
SEARCH_SETTLED = 4
SEARCH_TOLERANCE = 0.003
SEARCH_PROBE_V = 0.02
SEARCH_ITERATIONS = 5

# kicks: 20 aC is about 1 % of a ring node's charge swing, and the doubled ones check that it is small
KICK_CHARGE = 20e-18
KICK_WIDTH = 4e-12
KICK_START = 3e-9
KICK_CYCLES = 3
EDGES_FROM = 1.5e-9
LINEARITY_LIMIT = 0.1

# Kick phases, as fractions of a cycle from the s2p edge they surround. The ISF is narrow around each edge
# of s2p and small elsewhere, so most kicks go there: 16 within each window, 8 over the rest of the cycle,
# and the doubled kicks at the centres of the windows.
RISE_WINDOW = (-0.12, 0.08)
FALL_WINDOW = (-0.14, 0.16)
WINDOW_KICKS = 16
SPARSE_KICKS = 8
DOUBLED_OFFSETS = (-0.06, -0.03, 0.0, 0.03)

# frozen points of the cycle for .noise
BIAS_POINTS = 64
NOISE_WHITE_BAND = (1e8, 1e9)
FLICKER_FIT_BAND = (1e4, 1e7)
OUTLIER_RATIO = 30

# PFD bench: reset overlap, the time both pump sources drive vctrl in lock
RESET_OVERLAP_S = {"tt": 38.0e-12, "ss": 47.3e-12, "ff": 31.5e-12}
LOOP_CAPACITANCE_F = 1e-12
KVCO_PER_F_NOMINAL = 3.0


# deck helpers

def _band_bits(band):
    return {f"band{bit}_bit": (band >> bit) & 1 for bit in range(4)}


def _cspread(setup):
    found = re.search(r"cspread\s*=\s*([0-9.eE+-]+)", setup.header)
    if not found:
        raise spice.SimulationError("the corner header sets no cspread")
    return float(found[1])


def _process(setup):
    found = [name for name in RESET_OVERLAP_S if name in setup.corner.lower()]
    if len(found) != 1:
        raise spice.SimulationError(f"corner {setup.corner!r} names none of {', '.join(RESET_OVERLAP_S)}")
    return found[0]


def _run_with_retry(text_for_step, folder, name, steps):
    for attempt, step in enumerate(steps):
        try:
            return spice.run_ngspice(text_for_step(step), folder, name), attempt
        except spice.SimulationError as error:
            if attempt == len(steps) - 1 or "timestep too small" not in str(error).lower():
                raise


# band and vctrl

def ring_frequency(setup, band, vctrl):
    folder = setup.folder / "search" / f"b{band:02d}_v{vctrl * 1e4:05.0f}"
    spice.spiceinit(folder)
    header = setup.header_for(SEED) + common.kit_buffer(folder)

    def text(step):
        params = dict(vctrl_level=f"{vctrl:.5f}", stop=SEARCH_STOP, step=step, **_band_bits(band))
        return common.fill_deck(ISF_TEMPLATE, header, params)

    _run_with_retry(text, folder, "isf", SEARCH_STEPS)
    wave = spice.read_wrdata(folder / "isf.txt", ["v(s2p)"])
    rises = measure.crossings(wave["time"], wave["v(s2p)"], setup.vdd / 2, "rise")
    if rises.size < SEARCH_SETTLED + 2:
        raise measure.MeasureError(f"band {band} at {vctrl:.4f} V gave {rises.size} rising edges")
    last = np.diff(rises[-SEARCH_SETTLED - 1:])
    if np.ptp(last) > 0.01 * np.mean(last):
        raise measure.MeasureError(f"band {band} at {vctrl:.4f} V has not settled: periods {last}")
    return 1.0 / float(np.mean(last))


def search(setup, target=TARGET_HZ):
    """Band nearest the target at the vdd/2 preset, then vctrl for the target by secant steps, and Kvco there."""
    preset = round(setup.vdd / 2, 5)
    runs = {}

    def at(band, vctrl):
        key = (band, round(vctrl, 5))
        if key not in runs:
            runs[key] = ring_frequency(setup, band, vctrl)
        return runs[key]

    low, high = 0, 15
    if at(low, preset) >= target:
        band = low
    elif at(high, preset) <= target:
        band = high
    else:
        while high - low > 1:
            middle = (low + high) // 2
            if at(middle, preset) < target:
                low = middle
            else:
                high = middle
        band = min((low, high), key=lambda code: abs(math.log(at(code, preset) / target)))

    points = [(preset, at(band, preset))]
    step = SEARCH_PROBE_V if points[0][1] < target else -SEARCH_PROBE_V
    points.append((preset + step, at(band, preset + step)))
    for _ in range(SEARCH_ITERATIONS):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            raise measure.MeasureError(f"band {band}: the frequency does not move between {v0:.4f} and {v1:.4f} V")
        vctrl = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
        if not 0.15 <= vctrl <= 0.55:
            raise measure.MeasureError(f"band {band} reaches {target / 1e9:g} GHz only at {vctrl:.3f} V")
        points.append((vctrl, at(band, vctrl)))
        if abs(points[-1][1] / target - 1) < SEARCH_TOLERANCE:
            break
    else:
        raise measure.MeasureError(f"band {band}: no vctrl within {SEARCH_TOLERANCE:.1%} of {target / 1e9:g} GHz")
    (v0, f0), (v1, f1) = sorted(points[-2:])
    return {"band": band, "vctrl": points[-1][0], "frequency": points[-1][1],
            "kvco": (f1 - f0) / (v1 - v0), "runs": len(runs)}


# kicks

def kick_phases_plan(fall_phase):
    """Single and doubled kick phases in one cycle from an s2p rise, given where s2p falls."""
    rise = np.linspace(*RISE_WINDOW, WINDOW_KICKS, endpoint=False)
    fall = fall_phase + np.linspace(*FALL_WINDOW, WINDOW_KICKS, endpoint=False)
    dense = np.concatenate([rise, fall])
    candidates = (np.arange(4 * SPARSE_KICKS) + 0.5) / (4 * SPARSE_KICKS)
    outside = np.ones(candidates.size, bool)
    for centre, (low, high) in ((0.0, RISE_WINDOW), (fall_phase, FALL_WINDOW)):
        distance = np.mod(candidates - centre + 0.5, 1.0) - 0.5
        outside &= (distance < low) | (distance >= high)
    sparse = candidates[outside][np.linspace(0, np.count_nonzero(outside) - 1, SPARSE_KICKS).round().astype(int)]
    doubled = np.concatenate([np.array(DOUBLED_OFFSETS) - 0.02, fall_phase + np.array(DOUBLED_OFFSETS)])
    return np.mod(np.concatenate([dense, sparse]), 1.0), np.mod(doubled, 1.0)


def _kick_deck(setup, folder, band, vctrl, stop, kicks=(), charges=()):
    params = dict(vctrl_level=f"{vctrl:.5f}", stop=f"{stop:.6e}", step="1p", **_band_bits(band))
    text = common.fill_deck(ISF_TEMPLATE, setup.header_for(SEED) + common.kit_buffer(folder), params)
    if len(kicks):
        amplitude = 1 / (KICK_WIDTH * math.sqrt(math.pi))
        terms = "\n".join(f"+ + {charge:.4e}*exp(-((time - {kick:.6e})/{KICK_WIDTH:g})^2)"
                          for kick, charge in zip(kicks, charges))
        # Gaussian in time, because the breakpoints of PWL corners stop ASAP7 ring runs
        source = f"bkick 0 s2p I = {amplitude:.6e}*(0\n{terms})\n"
        text = text.replace(".save v(s1p)", source + ".save v(s1p)")
    return text


def kick_run(setup, band, vctrl, period):
    """Edges of a short run up to the first kick place the kicks, then one transient holds them all."""
    folder = setup.folder / "isf"
    spice.spiceinit(folder)
    spice.run_ngspice(_kick_deck(setup, folder, band, vctrl, KICK_START), folder, "isf")
    wave = spice.read_wrdata(folder / "isf.txt", ["v(s2p)"])
    rises = measure.crossings(wave["time"], wave["v(s2p)"], setup.vdd / 2, "rise")
    falls = measure.crossings(wave["time"], wave["v(s2p)"], setup.vdd / 2, "fall")
    rises, falls = rises[rises > EDGES_FROM], falls[falls > EDGES_FROM]
    if rises.size < 3 or falls.size < 3:
        raise measure.MeasureError("the ring gave too few edges before the first kick")
    period = float(np.mean(np.diff(rises)))
    fall_phase = float(np.mod((falls[-1] - rises[-1]) / period, 1.0))
    singles, doubled = kick_phases_plan(fall_phase)

    phases = np.concatenate([singles, doubled])
    first = rises[-1] + period * np.ceil((KICK_START - rises[-1]) / period)
    kicks = first + period * (KICK_CYCLES * np.arange(phases.size) + phases)
    charges = np.where(np.arange(phases.size) < singles.size, KICK_CHARGE, 2 * KICK_CHARGE)
    stop = kicks[-1] + KICK_CYCLES * period
    spice.run_ngspice(_kick_deck(setup, folder, band, vctrl, stop, kicks, charges), folder, "isf")
    wave = spice.read_wrdata(folder / "isf.txt", [f"v({node})" for node in NODES])
    return wave, kicks, charges, singles.size


def isf(setup, wave, kicks, charges, period, single_count):
    """ISF of s2p (s/C) at the phases of the single kicks, from an s2p rising edge, and its checks."""
    from model import jitter as model

    time = wave["time"]
    trains, reference = [], None
    for node in NODES:
        for edge in ("rise", "fall"):
            edges = measure.crossings(time, wave[f"v({node})"], setup.vdd / 2, edge)
            edges = edges[edges > EDGES_FROM]
            trains.append(edges)
            if node == "s2p" and edge == "rise":
                reference = edges
    shifts, fitted_period = model.kick_shifts(trains, kicks, period, guard=3 * KICK_WIDTH, settle=period)
    phases = model.kick_phases(kicks, reference, fitted_period)
    sensitivity = shifts / charges

    single = slice(0, single_count)
    order = np.argsort(phases[single])
    linearity = model.kick_linearity(np.concatenate([phases[single][order], phases[single_count:]]),
                                     np.concatenate([sensitivity[single][order], sensitivity[single_count:]]),
                                     single_count)
    if linearity > LINEARITY_LIMIT:
        raise measure.MeasureError(f"doubled kicks move the ring {linearity:.0%} more or less for each coulomb than "
                                   "single ones, so the kicks are not small")
    return {"phases": phases[single][order], "isf": sensitivity[single][order], "period": fitted_period,
            "reference": reference, "linearity": linearity}


# ring stage noise

def _read_noise(path):
    """Frequencies, total output noise (1/sqrt(Hz)) and each device's flicker from a .noise wrdata of all vectors."""
    text = Path(path).read_text(errors="replace") if Path(path).is_file() else ""
    lines = text.strip().splitlines()
    if len(lines) < 3:
        raise spice.SimulationError(f"{path} holds no noise spectrum")
    header = lines[0].split()
    try:
        data = np.array([line.split() for line in lines[1:]], dtype=float)
    except ValueError:
        raise spice.SimulationError(f"{path} holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise spice.SimulationError(f"{path} is garbled")
    if "onoise_spectrum" not in header:
        raise spice.SimulationError(f"{path} has no onoise_spectrum")
    flicker = {name[len("onoise_"):-len("_1overf")]: data[:, index] for index, name in enumerate(header)
               if name.startswith("onoise_") and name.endswith("_1overf")}
    if not flicker:
        raise spice.SimulationError(f"{path} has no device flicker vectors")
    return data[:, 0], data[:, header.index("onoise_spectrum")], flicker


def _check_points(white, what):
    """Raise when one frozen point's white noise dwarfs every other, the mark of a broken operating point."""
    ordered = np.sort(np.asarray(white, dtype=float))
    if ordered.size > 2 and ordered[-1] > OUTLIER_RATIO * ordered[-2]:
        index = int(np.argmax(white))
        raise spice.SimulationError(f"{what} noise point {index} is {ordered[-1] / ordered[-2]:.3g} times the next, "
                                    "so its operating point is suspect")


def noise_point(setup, folder, params):
    spice.spiceinit(folder)
    spice.run_ngspice(common.fill_deck(NOISE_TEMPLATE, setup.header_for(SEED), params), folder, "noise")
    return _read_noise(folder / "noise.txt")


def ring_noise(setup, wave, shape, band, vctrl):
    """Rate PSD of the whole ring: white (1/Hz), and flicker k f^-gamma, from frozen points of stage 2."""
    from model import jitter as model

    period = shape["period"]
    start = shape["reference"][shape["reference"] < KICK_START - period][-1]
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    times = start + phases * period
    voltages = {node: np.interp(times, wave["time"], wave[f"v({node})"]) for node in ("s1p", "s1n", "s2p", "s2n")}
    weight_p = model.periodic_interp(shape["phases"], shape["isf"], phases)
    weight_n = model.periodic_interp(shape["phases"], shape["isf"], phases + 0.5)

    white, flicker, frequency = [], {}, None
    for index in range(BIAS_POINTS):
        params = dict(v_inp=f"{voltages['s1p'][index]:.6f}", v_inn=f"{voltages['s1n'][index]:.6f}",
                      v_outp=f"{voltages['s2p'][index]:.6f}", v_outn=f"{voltages['s2n'][index]:.6f}",
                      vctrl_level=f"{vctrl:.5f}", weight_p=f"{weight_p[index]:.6e}",
                      weight_n=f"{weight_n[index]:.6e}", **_band_bits(band))
        f, total, devices = noise_point(setup, setup.folder / "noise" / f"p{index:02d}", params)
        if frequency is None:
            frequency = f
        elif f.shape != frequency.shape or np.any(f != frequency):
            raise spice.SimulationError("noise points disagree on their frequencies")
        flicker_total = sum(value**2 for value in devices.values())
        band_mask = (f >= NOISE_WHITE_BAND[0]) & (f <= NOISE_WHITE_BAND[1])
        white.append(float(np.mean(total[band_mask] ** 2 - flicker_total[band_mask])))
        for name, value in devices.items():
            flicker.setdefault(name, []).append(value**2)
    if set(len(rows) for rows in flicker.values()) != {BIAS_POINTS}:
        raise spice.SimulationError("a device's flicker is missing at some noise points")

    _check_points(white, "ring stage")
    rate_white = STAGES * model.rate_white(np.array(white))
    rate_flicker = STAGES * model.rate_flicker({name: np.array(rows) for name, rows in flicker.items()})
    k, gamma = model.fit_power_law(frequency, rate_flicker, *FLICKER_FIT_BAND)
    return {"ring_white": rate_white, "ring_flicker_k": k, "ring_flicker_gamma": gamma,
            "ring_noise_frequency": frequency, "ring_flicker_rate": rate_flicker, "ring_white_by_phase": white}


# reference path

REF_NODES = ("refin", "refin_n", "refp_mid", "refp", "refn_mid", "refn")
REF_HELD = ("tap_p", "tap_n", "ref_bar", "ref", "clk_ref")
REF_KICK_HZ = 1e9
REF_EDGE_S = 50e-12
REF_KICK_CHARGE = 10e-18
REF_KICK_WIDTH = 3e-12
REF_OFFSETS = np.arange(-40e-12, 81e-12, 5e-12)
REF_CLEAN_CYCLES = 3


def _subckt(setup, name):
    """Body lines of a cell's subcircuit from the run's netlist, to be placed at the top level."""
    paths = list(setup.netlist) if setup.netlist else [os.environ.get("SIGNOFF_NETLIST", "")]
    pattern = re.compile(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", re.IGNORECASE | re.MULTILINE | re.DOTALL)
    for path in paths:
        if path and Path(path).is_file():
            found = pattern.search(Path(path).read_text())
            if found:
                return found[1].split(), found[2]
    raise spice.SimulationError(f"the netlist holds no subcircuit {name}")


def _reference_deck(setup, body, analysis):
    ports, lines = body
    if ports[:7] != ["refin", "ref", "refp", "refn", "clk_ref", "vdd", "vss"]:
        raise spice.SimulationError(f"refbuf ports are {ports}, not the ones the reference decks wire")
    return (f"* MIST-QUAD reference path, jitter estimate\n{setup.header_for(SEED)}.param sigma_vt=0\n"
            f"{common.include('ip/ring.sp')}"
            "vdd vdd 0 {vdd}\nvss vss 0 0\n"
            f"* reference buffer, placed flat so that its inner nodes can be kicked and held\n{lines}"
            """
* loads: the live mux of stage 1 passing ref, the PFD and divider on ref, the logic on clk_ref
xlive vss vdd refp refn vdd vss live_p live_n vctrl vdd vdd vdd vdd vdd vdd vss vss ring_stage
vctrl vctrl 0 0.35
Nref_load_p ref_load ref vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)}
Nref_load_n ref_load ref vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)}
Nclock_load_p clock_load clk_ref vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nclock_load_n clock_load clk_ref vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Cw_ref_load ref_load vss {wire_ff*cspread*1e-15}
Cw_clock_load clock_load vss {wire_ff*cspread*1e-15}
""" + analysis + ".end\n")


def reference_kicks(setup, body):
    """Timing sensitivity (s/C) of the injected edge to charge on each node of the reference path, by offset.

    The injected edge is taken as the mean of the refp rise and the refn fall. Each kick has a cycle of its own,
    at an offset from the source's mid-crossing, and the first cycles stay clean as the baseline.
    """
    folder = setup.folder / "reference_kicks"
    spice.spiceinit(folder)
    period = 1 / REF_KICK_HZ
    sharpness = 2 * math.atanh(0.8) / (2 * math.pi * REF_KICK_HZ * REF_EDGE_S)
    first = REF_CLEAN_CYCLES
    per_node = len(REF_OFFSETS)
    cycles = first + per_node * len(REF_NODES) + 1
    kicks = []
    for index, node in enumerate(REF_NODES):
        start = first + index * per_node
        cycle = f"floor(time*{REF_KICK_HZ:g} + 0.5)"
        offset = f"({REF_OFFSETS[0]:.4e} + ({cycle} - {start})*{REF_OFFSETS[1] - REF_OFFSETS[0]:.4e})"
        kicks.append(f"bkick_{node} 0 {node} I = ({cycle} >= {start} && {cycle} < {start + per_node}) ? "
                     f"{REF_KICK_CHARGE / (REF_KICK_WIDTH * math.sqrt(math.pi)):.6e}"
                     f"*exp(-((time - {cycle}*{period:g} - {offset})/{REF_KICK_WIDTH:g})^2) : 0\n")
    analysis = (f"* source: tanh of a sine, {REF_EDGE_S * 1e12:g} ps from 10 to 90 %, through 50 ohm\n"
                f"bsource source 0 V = {{vdd}}*(1 + tanh({sharpness:.6f}*sin(2*pi*{REF_KICK_HZ:g}*time)))/2\n"
                "rsource source refin {50*rspread}\n" + "".join(kicks) +
                ".save " + " ".join(f"v({node})" for node in REF_NODES + REF_HELD)
                + f"\n.option method=trap\n.tran 1p {cycles * period + 0.5 * period:.6e} 0 1p\n"
                ".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata reference.txt "
                + " ".join(f"v({node})" for node in REF_NODES + REF_HELD) + "\n.endc\n")
    spice.run_ngspice(_reference_deck(setup, body, analysis), folder, "reference")
    wave = spice.read_wrdata(folder / "reference.txt", [f"v({node})" for node in REF_NODES + REF_HELD])
    level = setup.vdd / 2
    rises = measure.crossings(wave["time"], wave["v(refp)"], level, "rise")
    falls = measure.crossings(wave["time"], wave["v(refn)"], level, "fall")

    def by_cycle(edges):
        cycle = np.round(edges * REF_KICK_HZ).astype(int)
        return {int(c): edge - c * period for c, edge in zip(cycle, edges)}

    rise, fall = by_cycle(rises), by_cycle(falls)
    missing = [c for c in range(1, cycles) if c not in rise or c not in fall]
    if missing:
        raise measure.MeasureError(f"reference cycles {missing[:5]} have no refp rise or refn fall")
    baseline = np.mean([(rise[c] + fall[c]) / 2 for c in range(1, first)])
    sensitivity = np.array([[((rise[c] + fall[c]) / 2 - baseline) / REF_KICK_CHARGE
                             for c in range(first + index * per_node, first + (index + 1) * per_node)]
                            for index in range(len(REF_NODES))])
    clean = {node: np.interp(1 * period + REF_OFFSETS, wave["time"], wave[f"v({node})"])
             for node in REF_NODES + REF_HELD}
    return sensitivity, clean


def reference_noise(setup):
    """White jitter of each injected edge (s^2) and slow delay noise k f^-gamma (s^2/Hz) of the reference path."""
    from model import jitter as model

    body = _subckt(setup, "refbuf")
    sensitivity, clean = reference_kicks(setup, body)
    white, flicker, frequency = [], {}, None
    for number in range(len(REF_OFFSETS)):
        folder = setup.folder / "reference_noise" / f"o{number:02d}"
        spice.spiceinit(folder)
        holds = "".join(f"vhold_{node} hold_{node} 0 {'dc ' if node == 'refin' else ''}{clean[node][number]:.6f}"
                        f"{' ac 1' if node == 'refin' else ''}\nvsense_{node} {node} hold_{node} 0\n"
                        for node in REF_NODES)
        # The branches to ref and clk_ref are held too, because their long-channel inverters near mid-rail
        # gave one point at tt an operating point whose noise was 1e6 times its neighbours'.
        holds += "".join(f"vhold_{node} hold_{node} 0 {clean[node][number]:.6f}\nvsense_{node} {node} hold_{node} 0\n"
                         for node in REF_HELD)
        chain, previous = "", "0"
        for index, node in enumerate(REF_NODES):
            output = "rate" if index == len(REF_NODES) - 1 else f"rate_{index}"
            chain += f"hweight_{node} {output} {previous} vsense_{node} {sensitivity[index, number]:.6e}\n"
            previous = output
        analysis = ("* every node of the path held at its voltage at this offset\n" + holds + chain +
                    "rsource source refin {50*rspread}\nvsource source 0 0\n"
                    ".option sparse\n.noise v(rate) vhold_refin dec 10 1k 10g 1\n"
                    ".control\nset wr_singlescale\nset wr_vecnames\nrun\nsetplot noise1\nwrdata noise.txt all\n.endc\n")
        spice.run_ngspice(_reference_deck(setup, body, analysis), folder, "noise")
        f, total, devices = _read_noise(folder / "noise.txt")
        frequency = f if frequency is None else frequency
        flicker_total = sum(value**2 for value in devices.values())
        band_mask = (f >= NOISE_WHITE_BAND[0]) & (f <= NOISE_WHITE_BAND[1])
        white.append(max(float(np.mean(total[band_mask] ** 2 - flicker_total[band_mask])), 0.0))
        for name, value in devices.items():
            flicker.setdefault(name, []).append(value**2)

    _check_points(white, "reference path")
    edge_variance, delay = model.reference_timing(white, {name: np.array(rows) for name, rows in flicker.items()},
                                                  REF_OFFSETS[1] - REF_OFFSETS[0])
    k, gamma = model.fit_power_law(frequency, delay, *FLICKER_FIT_BAND)
    return {"ref_edge_variance": edge_variance, "ref_delay_k": k, "ref_delay_gamma": gamma,
            "ref_sensitivity": sensitivity}


# pump

PUMP_CODES = 4


def _pump_deck(setup, vctrl, code, up, down, analysis):
    levels = {"up": up, "upb": not up, "dn": down, "dnb": not down, "en": True,
              "icp1": bool(code & 2), "icp0": bool(code & 1), **{f"trim{bit}": False for bit in range(6)}}
    return (f"* MIST-QUAD pump noise, jitter estimate\n{setup.header_for(SEED)}.param sigma_vt=0\n"
            "* The kit's BSIM-CMG adds no gmin, so the operating point at -40 C needs a shunt on every node.\n"
            ".option rshunt=1e10\n"
            "vdd vdd 0 {vdd}\n"
            + "".join(common.static_code(name, value) for name, value in levels.items()) +
            "xcp up upb dn dnb en icp1 icp0 trim5 trim4 trim3 trim2 trim1 trim0 vctrl vdd 0 cp\n"
            f"* vctrl held at the lock point, its source's current being the pump's output\n"
            f"vhold hold 0 dc {vctrl:.5f} ac 1\nvsense vctrl hold 0\nhcurrent current 0 vsense 1\n"
            + analysis + ".end\n")


def pump_currents(setup, vctrl):
    """Up and down currents (A) of every pump code at vctrl, each source on alone."""
    folder = setup.folder / "pump_currents"
    spice.spiceinit(folder)
    currents = []
    for code in range(PUMP_CODES):
        pair = []
        for up, down in ((True, False), (False, True)):
            name = f"code{code}_{'up' if up else 'dn'}"
            log = spice.run_ngspice(_pump_deck(setup, vctrl, code, up, down,
                                               ".control\nop\nlet pumped = i(vsense)\necho \"pumped = $&pumped\"\n"
                                               ".endc\n"), folder, name)
            pair.append(abs(spice.read_measures(log, ["pumped"])["pumped"]))
        currents.append(tuple(pair))
    return currents


def choose_code(currents, kvco_per_f):
    """The logic's pump code: (Kvco/f) Icp nearest its design value at code 2."""
    mean = [(up + down) / 2 for up, down in currents]
    return min(range(PUMP_CODES), key=lambda code: abs(math.log(kvco_per_f / KVCO_PER_F_NOMINAL
                                                                * mean[code] / mean[2])))


def pump_noise(setup, vctrl, kvco_per_f):
    """Charge noise of the pump in lock: the variance new every cycle (C^2), a slow floor and flicker (C^2/Hz)."""
    from model import jitter as model

    currents = pump_currents(setup, vctrl)
    code = choose_code(currents, kvco_per_f)
    folder = setup.folder / "pump_noise"
    spice.spiceinit(folder)
    analysis = (".option sparse\n.noise v(current) vhold dec 10 1k 10g 1\n"
                ".control\nset wr_singlescale\nset wr_vecnames\nrun\nsetplot noise1\nwrdata noise.txt all\n.endc\n")
    spice.run_ngspice(_pump_deck(setup, vctrl, code, True, True, analysis), folder, "noise")
    f, total, devices = _read_noise(folder / "noise.txt")
    flicker = sum(value**2 for value in devices.values())

    # The pump's bias loops shape its noise below a few hundred MHz, so it is not white over the overlap.
    overlap = RESET_OVERLAP_S[_process(setup)]
    variance, floor = model.window_charge(f, np.maximum(total**2 - flicker, 0.0), overlap, FREF_HZ)
    k, gamma = model.fit_power_law(f, overlap**2 * flicker, *FLICKER_FIT_BAND)
    return {"pump_charge_variance": variance, "pump_charge_floor": floor, "pump_charge_k": k,
            "pump_charge_gamma": gamma,
            "pump_code": code, "icp": sum(currents[code]) / 2, "pump_currents": currents}


# the whole estimate

def simulate(setup):
    """Every figure the jitter estimate needs at the setup's corner (model.jitter.combine takes them)."""
    from model import jitter as model

    point = search(setup)
    period = 1.0 / point["frequency"]
    wave, kicks, charges, single_count = kick_run(setup, point["band"], point["vctrl"], period)
    shape = isf(setup, wave, kicks, charges, period, single_count)
    ring = ring_noise(setup, wave, shape, point["band"], point["vctrl"])
    reference = reference_noise(setup)
    pump = pump_noise(setup, point["vctrl"], point["kvco"] / point["frequency"])

    f_out = point["frequency"]
    capacitance = LOOP_CAPACITANCE_F * _cspread(setup)
    beta = model.loop_beta(point["kvco"], pump["icp"], capacitance, f_out, FREF_HZ)
    gain = model.pump_gain(point["kvco"], capacitance, f_out, FREF_HZ)
    return {
        "band": point["band"], "vctrl": point["vctrl"], "frequency": f_out, "kvco": point["kvco"],
        "isf_linearity": shape["linearity"], "isf_phases": shape["phases"], "isf": shape["isf"],
        **ring, **reference, **pump, "beta": beta, "pump_gain_s_per_c": gain, "fref": FREF_HZ,
        "sims": point["runs"] + 2 + BIAS_POINTS + 1 + len(REF_OFFSETS) + 2 * PUMP_CODES + 1,
    }


def estimate(setup):
    """Integrated random jitter (ps) at 4 GHz, 10 kHz to 125 MHz, at the setup's corner, by source.

    Returns total_ps, ring_ps, ref_ps and pump_ps, and the figures behind them.
    """
    from model import jitter as model

    figures = simulate(setup)
    _, _, result = model.combine(figures)
    return {**result, "figures": figures}


def plot(f, spectra, f_out, output, title):
    """Phase noise of the output by source, 10 log10((2 pi f)^2 S) with S the two-sided timing PSD."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    total = sum(spectra.values())
    for name, psd in [*spectra.items(), ("total", total)]:
        axes.semilogx(f, 10 * np.log10((2 * np.pi * f_out) ** 2 * psd), lw=1.6 if name == "total" else 1.0,
                      label=name)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main(argv=None):
    from model import jitter as model

    setup = common.setup("jitter", argv, seed=SEED, cells=CELLS)
    result = estimate(setup)
    figures = result["figures"]
    f, spectra, _ = model.combine(figures)
    summary = {name: value for name, value in figures.items() if np.ndim(value) == 0}
    summary.update({name: value for name, value in result.items() if name != "figures"})
    (setup.folder / "jitter_figures.json").write_text(json.dumps(summary, indent=1) + "\n")
    plot(f, spectra, figures["frequency"], setup.folder / "phase_noise.png",
         f"Output phase noise by source, an estimate at {setup.corner}, 4 GHz, N = 16 (schematic, ISF and .noise)")

    spice.emit("jitter_ps", result["total_ps"])
    spice.emit("jitter_ring_ps", result["ring_ps"])
    spice.emit("jitter_ref_ps", result["ref_ps"])
    spice.emit("jitter_pump_ps", result["pump_ps"])
    spice.emit("band", figures["band"])
    spice.emit("vctrl_v", figures["vctrl"])
    spice.emit("kvco_ghz_per_v", figures["kvco"] / 1e9)
    spice.emit("pump_code", figures["pump_code"])
    spice.emit("beta", figures["beta"])
    spice.emit("ring_cycle_jitter_fs", 1e15 * math.sqrt(figures["ring_white"] / 2 / figures["frequency"]))
    spice.emit("ref_edge_jitter_fs", 1e15 * math.sqrt(figures["ref_edge_variance"]))
    spice.emit("isf_linearity_pct", 100 * figures["isf_linearity"])
    spice.emit("sims", figures["sims"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
