"""The MDLL stepped one reference cycle at a time, in continuous time inside each step."""

import math
from dataclasses import dataclass

import numpy as np

from .params import Params

N_BY_NSEL = (12, 14, 16, 16)

# vctrl moves within a step only while preset is high, so the ring's phase is integrated in short pieces then
PRESET_PIECE_S = 100e-12
PRESET_SETTLED_V = 1e-5
EVENTS_PER_STEP = 64
INITIAL_COUNT_CYCLES = 8 * 16


@dataclass
class Codes:
    ring_en: bool
    preset: bool
    psel: bool
    cp_en: bool
    inj_en: bool
    band: int
    icp: int
    trim: int
    nsel: int


@dataclass
class Outputs:
    fb_slow: bool
    near: bool
    bb: bool
    error_ps: float
    vctrl: float
    inj_err_ps: float
    slipped: bool


def _flag(codes, name):
    value = getattr(codes, name)
    if isinstance(value, (bool, np.bool_)) or (isinstance(value, (int, np.integer)) and value in (0, 1)):
        return bool(value)
    raise ValueError(f"code {name} must be a bool, got {value!r}")


def _field(codes, name, top):
    value = getattr(codes, name)
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
        raise ValueError(f"code {name} must be an integer 0 to {top}, got {value!r}")
    return int(value)


def checked_codes(codes):
    try:
        return Codes(
            ring_en=_flag(codes, "ring_en"), preset=_flag(codes, "preset"), psel=_flag(codes, "psel"),
            cp_en=_flag(codes, "cp_en"), inj_en=_flag(codes, "inj_en"), band=_field(codes, "band", 15),
            icp=_field(codes, "icp", 3), trim=_field(codes, "trim", 63), nsel=_field(codes, "nsel", 3))
    except AttributeError as error:
        raise ValueError(f"codes lack a field: {error}") from None


class Mdll:
    """Ring, divider, PFD, pump and filter as the logic sees them.

    Times are in seconds on the mux's view: the ring's own edge and refp as they reach the live mux. A step
    runs from one falling edge of the reference to the next, so it holds the comparison and the injection
    at the rising edge in its middle, which the logic samples.
    """

    def __init__(self, params, static_error_ps=0.0, bb_stuck=None, seed=1):
        if not isinstance(params, Params):
            raise ValueError(f"params must be a Params, got {type(params).__name__}")
        if isinstance(static_error_ps, bool) or not isinstance(static_error_ps, (int, float)) \
                or not math.isfinite(static_error_ps):
            raise ValueError(f"static_error_ps must be a finite number, got {static_error_ps!r}")
        if not (bb_stuck is None or bb_stuck is True or bb_stuck is False):
            raise ValueError(f"bb_stuck must be None, True or False, got {bb_stuck!r}")
        if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
            raise ValueError(f"seed must be an integer, got {seed!r}")
        self.params = params
        self.static_error_ps = float(static_error_ps)
        self.bb_stuck = bb_stuck

        # ring and divider
        self._time = 0.0
        self._count = float(np.random.default_rng(seed).uniform(0.0, INITIAL_COUNT_CYCLES))
        self._ahead = 0.0           # cycles an early ring would have run past the replaced edge
        self._last_injection = 0.0
        self._armed = False
        self._forced = False
        self._inj_en = False
        self._injection = None      # (time, fb time) of an injection decided by an open window
        self._vctrl = params.vdd * params.preset_fraction
        self._jump_s = 0.0

        # PFD
        self._pfd_enabled = False
        self._up_since = None
        self._up_delivered_s = 0.0
        self._dn_since = None
        self._fb_events = []

        self._codes = None
        self._n = 16

    @property
    def time_us(self):
        return self._time * 1e6

    @property
    def vctrl(self):
        return self._vctrl

    def phase_jump(self, ps):
        """Delay every reference edge from the next one on by ps (negative: earlier)."""
        if isinstance(ps, bool) or not isinstance(ps, (int, float)) or not math.isfinite(ps):
            raise ValueError(f"phase jump must be a finite number of ps, got {ps!r}")
        self._jump_s += ps * 1e-12

    # vctrl and ring phase

    def _tap(self):
        p, codes = self.params, self._codes
        return p.vdd * (p.preset_psel_fraction if codes.psel else p.preset_fraction)

    def _vctrl_after(self, vctrl, dt):
        if not self._codes.preset:
            return vctrl
        p, tap = self.params, self._tap()
        if vctrl < tap:
            tau = p.preset_psel_rise_tau_s if self._codes.psel else p.preset_rise_tau_s
        else:
            tau = p.preset_psel_fall_tau_s if self._codes.psel else p.preset_fall_tau_s
        return tap + (vctrl - tap) * math.exp(-dt / tau)

    def _settling(self, vctrl):
        return self._codes.preset and abs(vctrl - self._tap()) > PRESET_SETTLED_V

    def _frequency(self, vctrl):
        vctrl = min(max(vctrl, 0.0), self.params.vdd)
        return self.params.ring.frequency(self._codes.band, vctrl)

    def _running(self):
        return self._codes.ring_en and not self._forced

    def _cap(self):
        return self._last_injection + self._n if self._injection is not None else math.inf

    def _advance(self, target):
        """Run the ring and the preset from now to target."""
        while self._time < target:
            dt = target - self._time
            if self._settling(self._vctrl):
                dt = min(dt, PRESET_PIECE_S)
            middle = self._vctrl_after(self._vctrl, dt / 2)
            if self._running():
                free, cap = self._count + self._frequency(middle) * dt, self._cap()
                self._ahead += max(free - max(self._count, cap), 0.0)
                self._count = min(free, cap)
            self._vctrl = self._vctrl_after(self._vctrl, dt)
            self._time += dt

    def _time_at_count(self, target, horizon):
        """When the ring's count reaches target, with its vctrl then; None if not before horizon."""
        if not self._running():
            return None
        time, count, vctrl = self._time, self._count, self._vctrl
        while count < target:
            if not self._settling(vctrl):
                time += (target - count) / self._frequency(vctrl)
                break
            if time > horizon:
                return None
            middle = self._vctrl_after(vctrl, PRESET_PIECE_S / 2)
            gain = self._frequency(middle) * PRESET_PIECE_S
            if count + gain >= target:
                time += (target - count) / gain * PRESET_PIECE_S
                vctrl = middle
                break
            count += gain
            time += PRESET_PIECE_S
            vctrl = self._vctrl_after(vctrl, PRESET_PIECE_S)
        return (time, vctrl) if time <= horizon else None

    def _level(self):
        return math.floor(self._count / (4 * self._n)) % 2 == 1

    # pump

    def _charge(self, error_s):
        p, codes = self.params, self._codes
        up, down = p.pump_currents(codes.icp, self._vctrl)
        difference = p.pfd_gain * error_s + p.pfd_width_offset_ps * 1e-12
        overlap = p.reset_overlap_ps * 1e-12
        up_on, down_on = p.switched_currents(codes.icp, self._vctrl, codes.trim)
        extra = p.pump_delivery * (up_on * max(difference, 0.0) - down_on * max(-difference, 0.0))
        offset = p.icp(codes.icp) * (self.static_error_ps + p.trim_ps(codes.trim)) * 1e-12
        return (up - down) * overlap + extra + offset

    def _kick(self, charge):
        self._vctrl = min(max(self._vctrl + charge / self.params.capacitance_f, 0.0), self.params.vdd)

    def _compare(self, error_s, result):
        charge = self._charge(error_s)
        if self._up_since is not None:
            up, _ = self.params.pump_currents(self._codes.icp, self._vctrl)
            charge -= up * self._up_delivered_s
        self._kick(charge)
        self._up_since, self._dn_since, self._up_delivered_s = None, None, 0.0
        error_ps = error_s * 1e12
        result["error_ps"] = error_ps
        result["near"] = self.params.near_low_ps < error_ps < self.params.near_high_ps

    def _reset_pfd(self):
        self._up_since, self._dn_since, self._up_delivered_s = None, None, 0.0

    # one reference cycle

    def step(self, codes):
        """Advance one reference cycle with the logic's codes and return what the logic samples."""
        codes = checked_codes(codes)
        p = self.params
        tref = 1.0 / p.fref_hz
        start = self._time
        ref = start + tref / 2 + self._jump_s
        end = ref + tref / 2
        self._jump_s = 0.0
        if ref <= start:
            raise ValueError("a phase jump may not move the reference edge past the falling edge before it")

        # new codes from the falling edge on
        self._codes = codes
        self._n = N_BY_NSEL[codes.nsel]

        self._pfd_enabled = codes.cp_en
        if not codes.cp_en:
            self._reset_pfd()

        restart = codes.inj_en and not self._inj_en and codes.ring_en
        if not (codes.inj_en and codes.ring_en):
            self._armed = False
            self._injection = None
        self._inj_en = codes.inj_en
        if restart:
            # force holds sel high over the low reference, so the ring stops and waits for r0
            self._forced = True
            self._armed = False
            self._injection = None
        armed_whole_step = self._armed

        result = {"fb_slow": False, "near": False, "bb": False, "error_ps": math.nan,
                  "inj_err_ps": math.nan, "injections": 0}
        ref_done = False
        for _ in range(EVENTS_PER_STEP):
            events = [(end, 4, "end")]
            if not ref_done:
                events.append((ref, 0, "ref"))
            if self._fb_events:
                events.append((min(self._fb_events)[0], 1, "fb"))
            if self._injection is not None:
                events.append((self._injection[0], 2, "injection"))
            elif self._armed:
                window = self._next_window(end)
                if window is not None:
                    events.append((window[0], 3, "window", window))
            event = min(events, key=lambda item: (item[0], item[1]))
            time, kind = max(event[0], self._time), event[2]
            self._advance(time)

            if kind == "end":
                break

            if kind == "ref":
                ref_done = True
                result["fb_slow"] = self._level()
                if self._pfd_enabled:
                    if self._dn_since is not None:
                        self._compare(self._dn_since - ref, result)
                    elif self._up_since is None:
                        self._up_since, self._up_delivered_s = ref, 0.0
                if restart:
                    self._forced = False
                    self._count = 0.0
                    self._ahead = 0.0
                    self._last_injection = 0.0
                    self._armed = True

            elif kind == "fb":
                self._fb_events.remove(min(self._fb_events))
                if self._pfd_enabled:
                    if self._up_since is not None:
                        self._compare(time - self._up_since, result)
                    elif self._dn_since is None:
                        self._dn_since = time

            elif kind == "injection":
                # the share of the ring's own phase error that the injected edge leaves in place
                _, fb_time = self._injection
                replaced = self._last_injection + self._n
                kept = (1 - p.injection_share) * (self._count + self._ahead - replaced)
                self._count = replaced + kept
                self._ahead = 0.0
                self._last_injection = replaced
                self._injection = None
                result["inj_err_ps"] = (time - fb_time) * 1e12
                result["injections"] += 1

            elif kind == "window":
                fb_time = event[3][1]
                injection_time = time if ref_done else ref
                self._injection = (injection_time, fb_time)
                self._fb_events.append((fb_time + p.path_skew_ps * 1e-12,))
                result["bb"] = (fb_time - ref) * 1e12 < p.bb_offset_ps
        else:
            raise RuntimeError(f"more than {EVENTS_PER_STEP} events in one reference cycle at {self.time_us:.3f} us")

        # an up pulse left waiting for fb keeps charging
        if self._pfd_enabled and self._up_since is not None:
            up, _ = p.pump_currents(codes.icp, self._vctrl)
            waiting = end - self._up_since - self._up_delivered_s
            self._kick(up * waiting)
            self._up_delivered_s += waiting

        if self.bb_stuck is not None:
            result["bb"] = self.bb_stuck
        slipped = armed_whole_step and result["injections"] != 1
        return Outputs(fb_slow=result["fb_slow"], near=result["near"], bb=result["bb"],
                       error_ps=result["error_ps"], vctrl=self._vctrl, inj_err_ps=result["inj_err_ps"],
                       slipped=slipped)

    def _next_window(self, end):
        """Opening time of the next window and its replaced edge, if it opens before end."""
        period = 1.0 / self._frequency(self._vctrl)
        found = self._time_at_count(self._last_injection + self._n, end + period)
        if found is None:
            return None
        fb_time, vctrl = found
        opening_ps, _ = self.params.window_ps(1.0 / self._frequency(vctrl))
        opening = max(fb_time + opening_ps * 1e-12, self._time)
        return (opening, fb_time) if opening <= end else None
