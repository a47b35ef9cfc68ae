"""Block figures of the loop model at a corner."""

import json
import math
from dataclasses import asdict, dataclass, fields, replace

import numpy as np

from .fit import RingFit, fit_preset, fit_pfd, fit_pump, fit_ring, fit_window

CODES = 4

# Ring points at tt (schematic, seed 11): vctrl 0.15 and 0.55 V from the ring bench run by hand at tt,
# the other voltages of bands 0, 7 and 15 from bench.ring.measure_band in a second run by hand at tt.
RING_TT_GHZ = {
    0.15: (1.850, 1.858, 1.869, 1.876, 1.878, 1.886, 1.897, 1.904,
           1.913, 1.920, 1.932, 1.939, 1.941, 1.948, 1.959, 1.966),
    0.55: (5.786, 5.926, 6.064, 6.163, 6.270, 6.346, 6.426, 6.489,
           6.568, 6.616, 6.670, 6.711, 6.759, 6.793, 6.833, 6.865),
}
RING_TT_SHAPE_GHZ = {
    0: {0.05: 1.7917, 0.25: 2.5902, 0.35: 4.3609, 0.45: 5.4800},
    7: {0.05: 1.7926, 0.25: 3.2420, 0.35: 5.5040, 0.45: 6.2710},
    15: {0.05: 1.7937, 0.25: 3.8406, 0.35: 6.1662, 0.45: 6.7087},
}


def ring_points_tt():
    points = [(band, vctrl, ghz[band] * 1e9) for vctrl, ghz in RING_TT_GHZ.items() for band in range(16)]
    points += [(band, vctrl, ghz * 1e9) for band, curve in RING_TT_SHAPE_GHZ.items() for vctrl, ghz in curve.items()]
    return points


def _table(rows, width, what):
    """rows as a tuple of tuples of finite floats, every row `width` long."""
    try:
        table = tuple(tuple(float(value) for value in row) for row in rows)
    except (TypeError, ValueError):
        raise ValueError(f"{what} must be rows of numbers, got {rows!r}") from None
    if len(table) != CODES or any(len(row) != width for row in table) \
            or not all(math.isfinite(value) for row in table for value in row):
        raise ValueError(f"{what} must be {CODES} rows of {width} finite values")
    return table


@dataclass(frozen=True)
class Params:
    corner: str
    vdd: float                          # V
    fref_hz: float
    ring: RingFit

    # pump, up and down current (A) of each code at each vctrl of the grid, switch held on
    pump_grid_v: tuple
    iup_a: tuple
    idn_a: tuple
    pump_mid_v: float                   # where a code's nominal current is read
    trim_step_ps: float                 # one LSB, in ps of the code's current
    trim_magnitude_max: int
    pump_delivery: float                # charge per ps of extra pulse width over the code's DC current

    # PFD
    reset_overlap_ps: float
    pfd_gain: float                     # d(up - down width) / d(error)
    pfd_width_offset_ps: float          # up minus down width at zero error
    near_low_ps: float
    near_high_ps: float
    bb_offset_ps: float                 # error at the mux where bb changes
    path_skew_ps: float                 # PFD's view minus the mux's view of the same error

    # divider window at the ring node, against -T/4 and +T/4 of the replaced edge
    window_open_delay_ps: float
    window_close_delay_ps: float
    injection_share: float              # share of the ring's phase error that an injection removes

    # filter and preset
    capacitance_f: float
    preset_fraction: float
    preset_psel_fraction: float
    preset_rise_tau_s: float            # assist amplifier, vctrl below the tap
    preset_psel_rise_tau_s: float
    preset_fall_tau_s: float            # divider alone, vctrl above the tap
    preset_psel_fall_tau_s: float

    def __post_init__(self):
        tables = ("ring", "corner", "pump_grid_v", "iup_a", "idn_a")
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name in tables:
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{self.corner}: {item.name} must be a finite number, got {value!r}")
        if not isinstance(self.ring, RingFit):
            raise ValueError(f"{self.corner}: ring must be a RingFit, got {type(self.ring).__name__}")

        try:
            grid = tuple(float(value) for value in self.pump_grid_v)
        except (TypeError, ValueError):
            raise ValueError(f"{self.corner}: pump_grid_v must be voltages, got {self.pump_grid_v!r}") from None
        if len(grid) < 2 or not all(math.isfinite(v) for v in grid) or np.any(np.diff(grid) <= 0):
            raise ValueError(f"{self.corner}: pump_grid_v must hold two or more increasing voltages")
        object.__setattr__(self, "pump_grid_v", grid)
        for name in ("iup_a", "idn_a"):
            table = _table(getattr(self, name), len(grid), f"{self.corner}: {name}")
            if any(value <= 0 for row in table for value in row):
                raise ValueError(f"{self.corner}: {name} must be positive everywhere")
            object.__setattr__(self, name, table)
        means = [self.icp(code) for code in range(CODES)]
        if any(b <= a for a, b in zip(means, means[1:])):
            raise ValueError(f"{self.corner}: pump codes must rise, got {[f'{m * 1e6:.2f}' for m in means]} uA")

        positive = ("vdd", "fref_hz", "trim_step_ps", "trim_magnitude_max", "pump_delivery", "reset_overlap_ps", "pfd_gain",
                    "capacitance_f", "preset_rise_tau_s", "preset_psel_rise_tau_s", "preset_fall_tau_s",
                    "preset_psel_fall_tau_s")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ValueError(f"{self.corner}: {name} must be positive, got {getattr(self, name)!r}")
        if not 0 < self.injection_share <= 1:
            raise ValueError(f"{self.corner}: injection_share must lie in (0, 1], got {self.injection_share!r}")
        if not self.near_low_ps < 0 < self.near_high_ps:
            raise ValueError(f"{self.corner}: the near window must straddle zero, got "
                             f"{self.near_low_ps} to {self.near_high_ps} ps")
        if not 0 < self.preset_fraction < self.preset_psel_fraction < 1:
            raise ValueError(f"{self.corner}: preset taps must rise within (0, 1) of vdd")
        quarter_ps = 1e12 / (4 * 16 * self.fref_hz)
        if not self.window_open_delay_ps < quarter_ps or not self.window_close_delay_ps > -quarter_ps:
            raise ValueError(f"{self.corner}: a window of {self.window_open_delay_ps} and "
                             f"{self.window_close_delay_ps} ps misses the replaced edge at 4 GHz")

    def _interpolate(self, row, vctrl):
        return float(np.interp(vctrl, self.pump_grid_v, row))

    def icp(self, code):
        """Nominal current of a code (A), the mean of up and down at pump_mid_v."""
        if isinstance(code, bool) or code not in range(CODES):
            raise ValueError(f"icp code must be 0 to 3, got {code!r}")
        return (self._interpolate(self.iup_a[code], self.pump_mid_v)
                + self._interpolate(self.idn_a[code], self.pump_mid_v)) / 2

    def pump_currents(self, code, vctrl):
        """Up and down currents (A) at vctrl, held at the grid's end values beyond it."""
        if isinstance(code, bool) or code not in range(CODES):
            raise ValueError(f"icp code must be 0 to 3, got {code!r}")
        return self._interpolate(self.iup_a[code], vctrl), self._interpolate(self.idn_a[code], vctrl)

    def trim_ps(self, trim):
        """Signed trim in ps of Icp: bit 5 clear adds up charge."""
        if isinstance(trim, bool) or trim not in range(64):
            raise ValueError(f"trim must be 0 to 63, got {trim!r}")
        magnitude = min(trim & 31, self.trim_magnitude_max)
        return (-magnitude if trim & 32 else magnitude) * self.trim_step_ps

    def switched_currents(self, code, vctrl, trim):
        """Up and down currents (A) while each switch is on, the trim's current on its own side.

        The trim's fingers are switched with the main current, so a trim of t ps of Icp over the reset
        overlap adds t / overlap of Icp to one side.
        """
        up, down = self.pump_currents(code, vctrl)
        added = self.icp(code) * self.trim_ps(trim) / self.reset_overlap_ps
        return up + max(added, 0.0), down + max(-added, 0.0)

    def window_ps(self, period_s):
        """Window opening and closing at the ring node against the replaced edge (ps)."""
        quarter = period_s * 1e12 / 4
        return -quarter + self.window_open_delay_ps, quarter + self.window_close_delay_ps

    # files

    def to_json(self):
        data = asdict(self)
        data["ring"] = {"grid_v": list(self.ring.grid_v), "log_frequency": [list(row) for row in self.ring.log_frequency]}
        return json.dumps(data, indent=1)

    @classmethod
    def from_json(cls, text):
        """Parameters written by to_json; a missing, extra or garbled field raises ValueError."""
        try:
            data = json.loads(text)
            ring = data.pop("ring")
            ring = RingFit(tuple(ring["grid_v"]), tuple(tuple(row) for row in ring["log_frequency"]))
        except (ValueError, TypeError, KeyError, AttributeError) as error:
            raise ValueError(f"model parameters are garbled: {error}") from None
        names = {item.name for item in fields(cls)} - {"ring"}
        if set(data) != names:
            raise ValueError(f"model parameters lack {sorted(names - set(data))} or hold unknown "
                             f"{sorted(set(data) - names)}")
        return cls(ring=ring, **data)


def _pump_table(icp_a, ratios, mismatch, slope, mid_v, grid):
    """Up and down tables from a code-2 current, code ratios and a linear mismatch (first-cut figures)."""
    up, down = [], []
    for ratio in ratios:
        relative = [mismatch + slope * (v - mid_v) for v in grid]
        up.append(tuple(icp_a * ratio * (1 + m / 2) for m in relative))
        down.append(tuple(icp_a * ratio * (1 - m / 2) for m in relative))
    return tuple(up), tuple(down)


PUMP_GRID_V = (0.15, 0.25, 0.35, 0.45, 0.55)
FIRST_CUT_RATIOS = (0.5, 0.7, 1.0, 1.4)    # reference fins 5, 7, 10 and 14 of the pump netlist


def _tt():
    iup, idn = _pump_table(15.01e-6, FIRST_CUT_RATIOS, 0.4 / 35, (-3.0 - 3.8) / 35 / 0.4, 0.35, PUMP_GRID_V)
    return Params(
        corner="tt",
        vdd=0.7,
        fref_hz=250e6,
        ring=fit_ring(ring_points_tt()),                    # ring bench and extra points, tt, seed 11

        pump_grid_v=PUMP_GRID_V,                            # pump bench: 14.99 / 15.03 uA at code 2,
        iup_a=iup,                                          # charge error +3.8, +0.4, -3.0 ps of 35 ps
        idn_a=idn,                                          # at 0.15, 0.35, 0.55 V
        pump_mid_v=0.35,
        trim_step_ps=0.80 * 38.0 / 35,                      # pump bench step at 35 ps, scaled to the overlap
        trim_magnitude_max=31,
        pump_delivery=1.0,                                  # DC currents as they are, first cut

        reset_overlap_ps=38.0,                              # PFD bench
        pfd_gain=1.04,                                      # PFD bench: slope 1.02 to 1.06 at every corner
        pfd_width_offset_ps=-0.55,                          # PFD bench
        near_low_ps=-30.0,                                  # PFD bench
        near_high_ps=31.1,                                  # PFD bench
        bb_offset_ps=-0.01,                                 # PFD bench, nominal devices
        path_skew_ps=0.0,                                   # not measured yet

        window_open_delay_ps=-47.4 + 62.5 + 15.0,           # divider bench at the pins, plus 15 ps of tap buffer
        window_close_delay_ps=73.1 - 62.5 + 15.0,           # same, closing edge
        injection_share=1.0,                                # full reset, first cut

        capacitance_f=1e-12,                                # filter netlist, cspread 1.0
        preset_fraction=0.5,                                # filter netlist
        preset_psel_fraction=0.65,                          # filter netlist
        preset_rise_tau_s=13e-9 / math.log(350 / 2),        # filter bench: 0 V to 2 mV of the tap in 13 ns
        preset_psel_rise_tau_s=26e-9 / math.log(455 / 2),   # filter bench: 26 ns with psel
        preset_fall_tau_s=36e3 * 1e-12,                     # 72 kOhm / 72 kOhm divider on C
        preset_psel_fall_tau_s=25.2e3 * 1e-12,              # with the 84 kOhm psel leg
    )


def _ss():
    tt = _tt()
    iup, idn = _pump_table(10.42e-6, FIRST_CUT_RATIOS, 1.2 / 35, (-2.7 - 4.7) / 35 / 0.4, 0.35, PUMP_GRID_V)
    return replace(
        tt,
        corner="ss",
        vdd=0.665,
        ring=tt.ring.scaled(1.4 / 1.9),                     # tt curves scaled by band 0 at 0.15 V (design notes)

        iup_a=iup,                                          # pump bench: 10.47 / 10.37 uA at code 2
        idn_a=idn,
        trim_step_ps=0.78 * 47.3 / 35,                      # pump bench, scaled to the overlap

        reset_overlap_ps=47.3,                              # PFD bench
        pfd_width_offset_ps=-2.23,                          # PFD bench
        near_low_ps=-32.4,                                  # PFD bench
        near_high_ps=36.8,                                  # PFD bench
        bb_offset_ps=1.81,                                  # PFD bench, 50 ps ref ramps against 20 ps fb ramps

        window_open_delay_ps=-44.4 + 62.5 + 20.0,           # divider bench, plus 20 ps of tap buffer
        window_close_delay_ps=76.3 - 62.5 + 20.0,           # same, closing edge

        capacitance_f=1.2e-12,                              # cspread 1.2
        preset_rise_tau_s=tt.preset_rise_tau_s,             # tt figure, not measured at ss
        preset_psel_rise_tau_s=tt.preset_psel_rise_tau_s,   # tt figure, not measured at ss
        preset_fall_tau_s=1.2 * 36e3 * 1.2e-12,             # rspread and cspread 1.2
        preset_psel_fall_tau_s=1.2 * 25.2e3 * 1.2e-12,
    )


def _ff():
    tt = _tt()
    iup, idn = _pump_table(22.52e-6, FIRST_CUT_RATIOS, -0.5 / 35, (-3.5 - 3.3) / 35 / 0.4, 0.35, PUMP_GRID_V)
    return replace(
        tt,
        corner="ff",
        vdd=0.735,
        ring=tt.ring.scaled(2.6 / 1.9),                     # tt curves scaled by band 0 at 0.15 V (design notes)

        iup_a=iup,                                          # pump bench: 22.31 / 22.72 uA at code 2
        idn_a=idn,
        trim_step_ps=0.81 * 31.5 / 35,                      # pump bench, scaled to the overlap

        reset_overlap_ps=31.5,                              # PFD bench
        pfd_width_offset_ps=1.06,                           # PFD bench
        near_low_ps=-29.6,                                  # PFD bench
        near_high_ps=27.2,                                  # PFD bench
        bb_offset_ps=-1.72,                                 # PFD bench

        window_open_delay_ps=-49.6 + 62.5 + 10.0,           # divider bench, plus 10 ps of tap buffer
        window_close_delay_ps=70.5 - 62.5 + 10.0,           # same, closing edge

        capacitance_f=0.8e-12,                              # cspread 0.8
        preset_rise_tau_s=tt.preset_rise_tau_s,             # tt figure, not measured at ff
        preset_psel_rise_tau_s=tt.preset_psel_rise_tau_s,   # tt figure, not measured at ff
        preset_fall_tau_s=0.8 * 36e3 * 0.8e-12,             # rspread and cspread 0.8
        preset_psel_fall_tau_s=0.8 * 25.2e3 * 0.8e-12,
    )


CORNERS = {"tt": _tt, "ss": _ss, "ff": _ff}


def corner_params(name):
    """First-cut parameters of a corner: "tt", "ss" or "ff", typed in from hand runs.

    The model bench fits its own at the run's corner (fit.fit_corner) and writes them with to_json.
    """
    if name not in CORNERS:
        raise ValueError(f"corner must be one of {', '.join(CORNERS)}, got {name!r}")
    return CORNERS[name]()


def fitted_params(corner, vdd, ring_points, pump, pfd, windows, preset, capacitance_f, fref_hz=250e6,
                  pump_delivery=1.0, injection_share=1.0):
    """Parameters of a corner from its block figures, as the fit functions in model.fit read them.

    pump, pfd, windows (by N) and preset are the decks' printed values. The sampler is taken at the mux,
    so path_skew_ps stays 0 until the skew between the PFD's and the mux's views is measured. The pump's
    delivery comes from the gain deck, which runs at a code and vctrl picked on these parameters, so it
    is put in afterwards with fit.fit_delivery.
    """
    pfd_figures = fit_pfd(pfd)
    return Params(
        corner=corner, vdd=float(vdd), fref_hz=fref_hz, ring=fit_ring(ring_points),
        **fit_pump(pump, pfd_figures["reset_overlap_ps"]), trim_magnitude_max=31, pump_delivery=pump_delivery,
        **pfd_figures, path_skew_ps=0.0,
        **fit_window(windows), injection_share=injection_share,
        capacitance_f=capacitance_f, **fit_preset(preset, vdd))
