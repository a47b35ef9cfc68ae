"""Ring tuning curves fitted from measured (band, vctrl, frequency) points."""

import math
import re
from dataclasses import dataclass

import numpy as np

BANDS = 16


@dataclass(frozen=True)
class RingFit:
    """ln f over vctrl for every band, a monotone cubic through the grid points."""

    grid_v: tuple
    log_frequency: tuple  # one tuple per band, ln(Hz) at grid_v

    def __post_init__(self):
        grid = np.asarray(self.grid_v, dtype=float)
        table = np.asarray(self.log_frequency, dtype=float)
        if grid.ndim != 1 or len(grid) < 2 or not np.all(np.isfinite(grid)) or np.any(np.diff(grid) <= 0):
            raise ValueError(f"grid_v must hold two or more increasing voltages, got {self.grid_v!r}")
        if table.shape != (BANDS, len(grid)) or not np.all(np.isfinite(table)):
            raise ValueError(f"log_frequency must be {BANDS} rows of {len(grid)} finite values")
        object.__setattr__(self, "_grid", grid)
        object.__setattr__(self, "_table", table)
        object.__setattr__(self, "_slopes", np.array([_pchip_slopes(grid, row) for row in table]))

    def _log_and_slope(self, band, vctrl):
        if not 0 <= band < BANDS:
            raise ValueError(f"band must be 0 to {BANDS - 1}, got {band}")
        x, y, d = self._grid, self._table[band], self._slopes[band]

        # straight in ln f beyond the grid
        if vctrl <= x[0]:
            return y[0] + d[0] * (vctrl - x[0]), d[0]
        if vctrl >= x[-1]:
            return y[-1] + d[-1] * (vctrl - x[-1]), d[-1]

        k = min(int(np.searchsorted(x, vctrl)) - 1, len(x) - 2)
        h = x[k + 1] - x[k]
        s = (vctrl - x[k]) / h
        h00, h10, h01, h11 = 2 * s**3 - 3 * s**2 + 1, s**3 - 2 * s**2 + s, -2 * s**3 + 3 * s**2, s**3 - s**2
        value = h00 * y[k] + h10 * h * d[k] + h01 * y[k + 1] + h11 * h * d[k + 1]
        dh00, dh10, dh01, dh11 = 6 * s**2 - 6 * s, 3 * s**2 - 4 * s + 1, -6 * s**2 + 6 * s, 3 * s**2 - 2 * s
        slope = (dh00 * y[k] + dh01 * y[k + 1]) / h + dh10 * d[k] + dh11 * d[k + 1]
        return value, slope

    def frequency(self, band, vctrl):
        """Free-running ring frequency (Hz)."""
        return math.exp(self._log_and_slope(band, vctrl)[0])

    def kvco(self, band, vctrl):
        """Local tuning gain df/dvctrl (Hz/V)."""
        value, slope = self._log_and_slope(band, vctrl)
        return math.exp(value) * slope

    def vctrl_at(self, band, frequency, low, high):
        """vctrl between low and high at which the band runs at frequency, by bisection."""
        if not self.frequency(band, low) <= frequency <= self.frequency(band, high):
            raise ValueError(f"band {band} does not reach {frequency / 1e9:.3f} GHz within {low} to {high} V")
        for _ in range(60):
            middle = (low + high) / 2
            if self.frequency(band, middle) < frequency:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def scaled(self, factor):
        """The same curves with every frequency multiplied by factor."""
        if not factor > 0 or not math.isfinite(factor):
            raise ValueError(f"scale factor must be positive, got {factor!r}")
        shift = math.log(factor)
        return RingFit(self.grid_v, tuple(tuple(value + shift for value in row) for row in self.log_frequency))


def _pchip_slopes(x, y):
    """Fritsch-Carlson slopes, so the curve never overshoots between points."""
    h = np.diff(x)
    delta = np.diff(y) / h
    if len(x) == 2:
        return np.array([delta[0], delta[0]])

    d = np.zeros_like(y)
    for k in range(1, len(x) - 1):
        if delta[k - 1] * delta[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            d[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])

    # end slopes are the end secants, so the curve keeps rising when it is extended past the grid
    d[0], d[-1] = delta[0], delta[-1]
    return d


def fit_ring(points):
    """Fit every band from measured points (band, vctrl in V, frequency in Hz).

    Bands measured at every vctrl of the grid (the union of all measured voltages) are taken as they are.
    A band measured at a few voltages takes the shape of its neighbours, interpolated by band index, and
    an offset and a scale in ln f fitted to its own points. A band with no points at all, between two
    measured ones, takes ln f at each grid voltage from a polynomial in band index (cubic at most) through
    the fully measured bands, because the finger width and so ln f move smoothly from band to band.
    """
    by_band = {}
    for point in points:
        try:
            band, vctrl, frequency = point
        except (TypeError, ValueError):
            raise ValueError(f"a ring point must be (band, vctrl, frequency), got {point!r}") from None
        if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < BANDS:
            raise ValueError(f"band must be an integer 0 to {BANDS - 1}, got {band!r}")
        vctrl, frequency = float(vctrl), float(frequency)
        if not math.isfinite(vctrl) or not math.isfinite(frequency) or frequency <= 0:
            raise ValueError(f"band {band}: vctrl {vctrl!r} and frequency {frequency!r} must be finite, f > 0")
        if vctrl in by_band.setdefault(int(band), {}):
            raise ValueError(f"band {band} has two points at {vctrl} V")
        by_band[int(band)][vctrl] = math.log(frequency)

    single = [band for band, measured in by_band.items() if len(measured) == 1]
    if single:
        raise ValueError(f"bands {sorted(single)} have a single measured point")
    if not by_band:
        raise ValueError("no ring points")

    grid = sorted({vctrl for measured in by_band.values() for vctrl in measured})
    shape_bands = [band for band in range(BANDS) if len(by_band.get(band, {})) == len(grid)]
    if not shape_bands:
        raise ValueError("no band is measured at every vctrl of the grid, so the curve has no shape")
    outside = [band for band in range(BANDS)
               if band not in by_band and not shape_bands[0] < band < shape_bands[-1]]
    if outside:
        raise ValueError(f"bands {outside} have no points and lie outside the fully measured bands")

    # shape of each measured band, 0 at the grid's first point and 1 at its last
    shapes = {}
    for band in shape_bands:
        row = np.array([by_band[band][vctrl] for vctrl in grid])
        span = row[-1] - row[0]
        if span <= 0:
            raise ValueError(f"band {band} does not rise from {grid[0]} to {grid[-1]} V")
        shapes[band] = (row - row[0]) / span

    # unmeasured bands, across band index
    measured_rows = np.array([[by_band[band][vctrl] for vctrl in grid] for band in shape_bands])
    degree = min(3, len(shape_bands) - 1)
    across = [np.polyfit(shape_bands, measured_rows[:, k], degree) for k in range(len(grid))]

    table = []
    for band in range(BANDS):
        if band in shapes:
            table.append(tuple(by_band[band][vctrl] for vctrl in grid))
            continue
        if band not in by_band:
            row = tuple(float(np.polyval(coefficients, band)) for coefficients in across)
            if np.any(np.diff(row) <= 0):
                raise ValueError(f"band {band}, interpolated across bands, does not rise with vctrl")
            table.append(row)
            continue
        below = max((b for b in shape_bands if b < band), default=None)
        above = min((b for b in shape_bands if b > band), default=None)
        if below is None or above is None:
            shape = shapes[above if below is None else below]
        else:
            weight = (band - below) / (above - below)
            shape = (1 - weight) * shapes[below] + weight * shapes[above]
        measured = sorted(by_band[band])
        s = np.array([shape[grid.index(vctrl)] for vctrl in measured])
        y = np.array([by_band[band][vctrl] for vctrl in measured])
        if np.ptp(s) == 0:
            raise ValueError(f"band {band}'s points sit where the shape is flat, so its scale is unknown")
        scale, offset = np.polyfit(s, y, 1)
        table.append(tuple(offset + scale * shape))
    return RingFit(tuple(grid), tuple(table))


# block figures

def _finite(values, what):
    """values as a dict of finite floats; a missing or non-numeric one raises ValueError."""
    result = {}
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise ValueError(f"{what} {name} must be a number, got {value!r}")
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"{what} {name} is {number}")
        result[name] = number
    return result


def _require(values, names, what):
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{what} lacks {', '.join(missing)}")
    return _finite({name: values[name] for name in names}, what)


PUMP_POINTS_MV = (150, 250, 350, 450, 550)


def fit_pump(values, reset_overlap_ps, mid_v=0.35):
    """Pump tables and trim step from the pump deck's DC currents (uA).

    values holds iup_c{code}_v{mV/10}_ua and idn_c{code}_v{mV/10}_ua for codes 0 to 3 at 0.15 to 0.55 V,
    iup_trim_plus_ua (code 2, trim +31, up on) and idn_trim_minus_ua (code 2, trim -31, down on), both at
    0.35 V. The trim step is the mean of the two per-LSB currents over Icp, times the reset overlap,
    because a locked PFD holds each switch on for about that long.
    """
    names = [f"{side}_c{code}_v{mv // 10}_ua" for side in ("iup", "idn") for code in range(4) for mv in PUMP_POINTS_MV]
    measured = _require(values, names + ["iup_trim_plus_ua", "idn_trim_minus_ua"], "pump deck")
    if not reset_overlap_ps > 0:
        raise ValueError(f"the reset overlap must be positive, got {reset_overlap_ps!r}")
    grid = tuple(mv / 1000 for mv in PUMP_POINTS_MV)
    if not grid[0] <= mid_v <= grid[-1]:
        raise ValueError(f"mid_v {mid_v} lies outside the pump grid")
    tables = {}
    for side in ("iup", "idn"):
        tables[side] = tuple(tuple(measured[f"{side}_c{code}_v{mv // 10}_ua"] * 1e-6 for mv in PUMP_POINTS_MV)
                             for code in range(4))
        if any(value <= 0 for row in tables[side] for value in row):
            raise ValueError(f"pump deck: {side} has a current of zero or of the wrong sign")

    up_mid = float(np.interp(mid_v, grid, tables["iup"][2]))
    down_mid = float(np.interp(mid_v, grid, tables["idn"][2]))
    icp = (up_mid + down_mid) / 2
    up_step = (measured["iup_trim_plus_ua"] * 1e-6 - up_mid) / 31
    down_step = (measured["idn_trim_minus_ua"] * 1e-6 - down_mid) / 31
    if up_step <= 0 or down_step <= 0:
        raise ValueError(f"full trim must add current on its own side, got {up_step * 1e9:.1f} and "
                         f"{down_step * 1e9:.1f} nA per LSB")
    return {"pump_grid_v": grid, "iup_a": tables["iup"], "idn_a": tables["idn"], "pump_mid_v": mid_v,
            "trim_step_ps": (up_step + down_step) / 2 / icp * reset_overlap_ps}


GAIN_NAMES = ("charge_gain_ua",)


def fit_delivery(values, params, code, vctrl, trim=0):
    """The pump's delivery from the gain deck, run at pump code `code` and trim code `trim` (0 to 63) with
    vctrl held at `vctrl`.

    The deck drives the detector and the pump together, so its charge per ps of error holds the detector's
    gain, the reset overlap and the pump's switching. Over the detector's gain times the mean of the
    switched DC currents at that vctrl, it gives the share of the DC current that each ps of extra pulse
    width delivers.
    """
    measured = _require(values, GAIN_NAMES, "gain deck")
    up, down = params.switched_currents(code, vctrl, trim)
    delivery = measured["charge_gain_ua"] * 1e-6 / (params.pfd_gain * (up + down) / 2)
    if not 0.3 < delivery < 1.5:
        raise ValueError(f"gain deck: {measured['charge_gain_ua']:.2f} uA per ps against "
                         f"{(up + down) / 2 * 1e6:.2f} uA DC at code {code} is a delivery of {delivery:.3f}")
    return delivery


PFD_NAMES = ("reset_ps", "updn_gain_at_zero", "updn_offset_ps", "near_lo_ps", "near_hi_ps", "bb_offset_ps")


def fit_pfd(values):
    """Reset overlap, gain, width offset, near window and sampler offset from the PFD block deck."""
    measured = _require(values, PFD_NAMES, "PFD deck")
    if not measured["reset_ps"] > 0 or not measured["updn_gain_at_zero"] > 0:
        raise ValueError(f"PFD deck: reset {measured['reset_ps']} ps and gain {measured['updn_gain_at_zero']} "
                         "must be positive")
    if not measured["near_lo_ps"] < 0 < measured["near_hi_ps"]:
        raise ValueError(f"PFD deck: near window {measured['near_lo_ps']} to {measured['near_hi_ps']} ps "
                         "does not straddle zero")
    return {"reset_overlap_ps": measured["reset_ps"], "pfd_gain": measured["updn_gain_at_zero"],
            "pfd_width_offset_ps": measured["updn_offset_ps"], "near_low_ps": measured["near_lo_ps"],
            "near_high_ps": measured["near_hi_ps"], "bb_offset_ps": measured["bb_offset_ps"]}


def fit_window(by_n):
    """Window delays against -T/4 and +T/4, the mean over N of the divider deck's edges at the ring node.

    by_n maps N to window_open_ps, window_close_ps and ring_period_ps, the edges being sel crossing
    vdd/2 against the replaced edge at the mux.
    """
    if not by_n:
        raise ValueError("no divider windows to fit")
    opens, closes = [], []
    for n, values in sorted(by_n.items()):
        measured = _require(values, ("window_open_ps", "window_close_ps", "ring_period_ps"), f"divider deck N = {n}")
        quarter = measured["ring_period_ps"] / 4
        if not quarter > 0 or not measured["window_open_ps"] < 0 < measured["window_close_ps"]:
            raise ValueError(f"divider deck N = {n}: window {measured['window_open_ps']} to "
                             f"{measured['window_close_ps']} ps does not hold the replaced edge")
        opens.append(measured["window_open_ps"] + quarter)
        closes.append(measured["window_close_ps"] - quarter)
    return {"window_open_delay_ps": float(np.mean(opens)), "window_close_delay_ps": float(np.mean(closes))}


PRESET_SETTLE_V = 2e-3


def fit_preset(values, vdd):
    """Preset taps and time constants from the filter deck.

    From below, the time to come within 2 mV of the tap from 0 V is read as an exponential's. From above,
    the deck gives the divider's time constant itself.
    """
    names = [f"{name}_psel{select}_{unit}" for select in (0, 1)
             for name, unit in (("tap", "v"), ("rise", "ns"), ("fall_tau", "ns"))]
    measured = _require(values, names, "filter deck")
    result = {}
    for select, prefix in ((0, "preset"), (1, "preset_psel")):
        tap = measured[f"tap_psel{select}_v"]
        rise, fall = measured[f"rise_psel{select}_ns"], measured[f"fall_tau_psel{select}_ns"]
        if not PRESET_SETTLE_V < tap < vdd or not rise > 0 or not fall > 0:
            raise ValueError(f"filter deck, psel {select}: tap {tap} V, rise {rise} ns, fall {fall} ns")
        result[f"{prefix}_rise_tau_s"] = rise * 1e-9 / math.log(tap / PRESET_SETTLE_V)
        result[f"{prefix}_fall_tau_s"] = fall * 1e-9
    result["preset_fraction"] = measured["tap_psel0_v"] / vdd
    result["preset_psel_fraction"] = measured["tap_psel1_v"] / vdd
    return result


CAPACITOR = re.compile(r"^\s*c\w*\s+(\S+)\s+(\S+)\s+\{\s*([0-9.]+(?:e-?\d+)?)\s*([fpn]?)\s*\*\s*cspread\s*\}",
                       re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}


WIRE_LOAD = re.compile(r"\{\s*wire_ff\s*\*\s*cspread\s*\*\s*1e-15\s*\}", re.IGNORECASE)


def filter_capacitance(netlist_text, cspread, wire_ff):
    """Capacitance (F) from vctrl to vssr in the lf subcircuit of a netlist at the corner's spreads.

    Every capacitor of lf between vctrl and vssr counts, a wire load included. One written in another
    form than {value*cspread}, or no capacitor at all, raises ValueError.
    """
    if not cspread > 0 or not wire_ff >= 0:
        raise ValueError(f"cspread must be positive and wire_ff not negative, got {cspread!r}, {wire_ff!r}")
    found = re.search(r"^\.subckt\s+lf\s+(.*?)^\.ends", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise ValueError("the netlist holds no lf subcircuit")
    total = 0.0
    for line in found.group(1).splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("c") or {w.lower() for w in words[1:3]} != {"vctrl", "vssr"}:
            continue
        if WIRE_LOAD.search(line):
            total += wire_ff * cspread * 1e-15
            continue
        value = CAPACITOR.match(line)
        if not value:
            raise ValueError(f"filter capacitor not in the form {{value*cspread}}: {line.strip()}")
        total += float(value[3]) * SCALE[value[4].lower()] * cspread
    if total <= 0:
        raise ValueError("lf has no capacitor from vctrl to vssr")
    return total
