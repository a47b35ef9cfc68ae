"""Block figures of the loop model at each corner."""

import math
from dataclasses import dataclass, fields, replace

from .fit import RingFit, fit_ring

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


@dataclass(frozen=True)
class Params:
    corner: str
    vdd: float                          # V
    fref_hz: float
    ring: RingFit

    # pump
    icp_a: float                        # code 2, mean of up and down at 0.35 V
    icp_fins: tuple                     # reference fins of codes 0 to 3
    pump_mismatch: float                # (Iup - Idn) / Icp at pump_mid_v
    pump_mismatch_slope_per_v: float
    pump_mid_v: float
    trim_step_ps: float                 # of Icp, one LSB at the corner's reset overlap
    trim_magnitude_max: int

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

    # filter and preset
    capacitance_f: float
    preset_fraction: float
    preset_psel_fraction: float
    preset_rise_tau_s: float            # amplifier, vctrl below the tap
    preset_psel_rise_tau_s: float
    preset_fall_tau_s: float            # divider alone, vctrl above the tap
    preset_psel_fall_tau_s: float

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name in ("corner", "ring", "icp_fins"):
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{self.corner}: {item.name} must be a finite number, got {value!r}")
        if not isinstance(self.ring, RingFit):
            raise ValueError(f"{self.corner}: ring must be a RingFit, got {type(self.ring).__name__}")
        fins = self.icp_fins
        if (not isinstance(fins, tuple) or len(fins) != 4 or any(not isinstance(f, int) or f <= 0 for f in fins)
                or list(fins) != sorted(set(fins))):
            raise ValueError(f"{self.corner}: icp_fins must be four increasing fin counts, got {fins!r}")
        positive = ("vdd", "fref_hz", "icp_a", "trim_step_ps", "trim_magnitude_max", "reset_overlap_ps", "pfd_gain",
                    "capacitance_f", "preset_rise_tau_s", "preset_psel_rise_tau_s", "preset_fall_tau_s",
                    "preset_psel_fall_tau_s")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ValueError(f"{self.corner}: {name} must be positive, got {getattr(self, name)!r}")
        if not self.near_low_ps < 0 < self.near_high_ps:
            raise ValueError(f"{self.corner}: the near window must straddle zero, got "
                             f"{self.near_low_ps} to {self.near_high_ps} ps")
        if not 0 < self.preset_fraction < self.preset_psel_fraction < 1:
            raise ValueError(f"{self.corner}: preset taps must rise within (0, 1) of vdd")
        if self.window_open_delay_ps < 0 or self.window_close_delay_ps < 0:
            raise ValueError(f"{self.corner}: window delays must not be negative")

    def icp(self, code):
        """Nominal pump current of a code (A)."""
        if isinstance(code, bool) or code not in range(4):
            raise ValueError(f"icp code must be 0 to 3, got {code!r}")
        return self.icp_a * self.icp_fins[code] / self.icp_fins[2]

    def pump_currents(self, code, vctrl):
        """Up and down currents (A) at vctrl."""
        mismatch = self.pump_mismatch + self.pump_mismatch_slope_per_v * (vctrl - self.pump_mid_v)
        icp = self.icp(code)
        return icp * (1 + mismatch / 2), icp * (1 - mismatch / 2)

    def trim_ps(self, trim):
        """Signed trim in ps of Icp: bit 5 clear adds up charge."""
        if isinstance(trim, bool) or trim not in range(64):
            raise ValueError(f"trim must be 0 to 63, got {trim!r}")
        magnitude = min(trim & 31, self.trim_magnitude_max)
        return (-magnitude if trim & 32 else magnitude) * self.trim_step_ps

    def window_ps(self, period_s):
        """Window opening and closing at the ring node against the replaced edge (ps)."""
        quarter = period_s * 1e12 / 4
        return -quarter + self.window_open_delay_ps, quarter + self.window_close_delay_ps


def _tt():
    return Params(
        corner="tt",
        vdd=0.7,
        fref_hz=250e6,
        ring=fit_ring(ring_points_tt()),                    # ring bench and extra points, tt, seed 11

        icp_a=15.01e-6,                                     # pump bench, code 10 fins: 14.99 / 15.03 uA
        icp_fins=(5, 7, 10, 14),                            # pump netlist, reference copy
        pump_mismatch=0.4 / 35,                             # pump bench: +0.4 ps of a 35 ps pulse at 0.35 V
        pump_mismatch_slope_per_v=(-3.0 - 3.8) / 35 / 0.4,  # pump bench: +3.8 / -3.0 ps at 0.15 / 0.55 V
        pump_mid_v=0.35,
        trim_step_ps=0.80 * 38.0 / 35,                      # pump bench step at 35 ps, scaled to the overlap
        trim_magnitude_max=31,

        reset_overlap_ps=38.0,                              # PFD bench
        pfd_gain=1.04,                                      # PFD bench: slope 1.02 to 1.06 at every corner
        pfd_width_offset_ps=-0.55,                          # PFD bench
        near_low_ps=-30.0,                                  # PFD bench
        near_high_ps=31.1,                                  # PFD bench
        bb_offset_ps=-0.01,                                 # PFD bench, nominal devices
        path_skew_ps=0.0,                                   # not measured yet

        window_open_delay_ps=-47.4 + 62.5 + 15.0,           # divider bench at the pins, plus 15 ps of tap buffer
        window_close_delay_ps=73.1 - 62.5 + 15.0,           # same, closing edge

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
    return replace(
        tt,
        corner="ss",
        vdd=0.665,
        ring=tt.ring.scaled(1.4 / 1.9),                     # tt curves scaled by band 0 at 0.15 V (design notes)

        icp_a=10.42e-6,                                     # pump bench: 10.47 / 10.37 uA
        pump_mismatch=1.2 / 35,                             # pump bench
        pump_mismatch_slope_per_v=(-2.7 - 4.7) / 35 / 0.4,  # pump bench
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
    return replace(
        tt,
        corner="ff",
        vdd=0.735,
        ring=tt.ring.scaled(2.6 / 1.9),                     # tt curves scaled by band 0 at 0.15 V (design notes)

        icp_a=22.52e-6,                                     # pump bench: 22.31 / 22.72 uA
        pump_mismatch=-0.5 / 35,                            # pump bench
        pump_mismatch_slope_per_v=(-3.5 - 3.3) / 35 / 0.4,  # pump bench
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
    """Provisional parameters of a corner: "tt", "ss" or "ff"."""
    if name not in CORNERS:
        raise ValueError(f"corner must be one of {', '.join(CORNERS)}, got {name!r}")
    return CORNERS[name]()
