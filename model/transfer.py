"""Loop gain and bandwidth at a locked operating point."""

import math
from dataclasses import dataclass

import numpy as np

from .loop import N_BY_NSEL

# design value of Kvco/f at the nominal pump code, which the gain count aims for
KVCO_PER_F_NOMINAL = 3.0


def beta(kvco_hz_per_v, icp_a, n, capacitance_f, fref_hz):
    """Fraction of the error removed per reference cycle, Kvco Icp Tref^2 / (N C)."""
    for name, value in (("kvco", kvco_hz_per_v), ("icp", icp_a), ("n", n), ("capacitance", capacitance_f),
                        ("fref", fref_hz)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise ValueError(f"{name} must be a positive number, got {value!r}")
    return kvco_hz_per_v * icp_a / (n * capacitance_f * fref_hz**2)


def decay(beta_value, share=1.0):
    """Largest root magnitude of z^2 - (2 - s - beta) z + (1 - s), the error's decay per reference cycle when
    the injection removes a share s of the phase error (1 - beta when it removes all of it)."""
    if not 0 < share <= 1:
        raise ValueError(f"the injection's share must lie in (0, 1], got {share!r}")
    roots = np.roots([1.0, -(2 - share - beta_value), 1 - share])
    return float(np.max(np.abs(roots)))


def bandwidth_hz(beta_value, fref_hz, share=1.0):
    """-ln(decay) fref / 2 pi, for 0 < beta < 1; with a full reset the decay is 1 - beta."""
    if not 0 < beta_value < 1:
        raise ValueError(f"beta must lie between 0 and 1 for a bandwidth, got {beta_value!r}")
    value = decay(beta_value, share)
    if not 0 < value < 1:
        raise ValueError(f"beta {beta_value} with an injection share of {share} does not settle")
    return -math.log(value) * fref_hz / (2 * math.pi)


@dataclass(frozen=True)
class LockPoint:
    n: int
    band: int
    icp: int
    vctrl: float
    kvco_hz_per_v: float
    icp_a: float        # small-signal pump current, mean of up and down times the PFD gain and delivery
    beta: float
    bandwidth_hz: float


def lock_vctrl(params, n, band):
    """vctrl at which the band runs at N fref."""
    try:
        return params.ring.vctrl_at(band, n * params.fref_hz, 0.0, params.vdd)
    except ValueError as error:
        raise ValueError(f"{params.corner}: {error}") from None


def operating_point(params, n, band, icp, kvco_hz_per_v=None):
    """Lock point of N in band at pump code icp, with Kvco from the ring fit unless it is given."""
    vctrl = lock_vctrl(params, n, band)
    kvco = params.ring.kvco(band, vctrl) if kvco_hz_per_v is None else kvco_hz_per_v
    up, down = params.pump_currents(icp, vctrl)
    current = (up + down) / 2 * params.pfd_gain * params.pump_delivery
    value = beta(kvco, current, n, params.capacitance_f, params.fref_hz)
    return LockPoint(n=n, band=band, icp=icp, vctrl=vctrl, kvco_hz_per_v=kvco, icp_a=current, beta=value,
                     bandwidth_hz=bandwidth_hz(value, params.fref_hz, params.injection_share))


def choose_band(params, n):
    """Band whose frequency at the vdd/2 preset lies nearest N fref."""
    vctrl = params.vdd * params.preset_fraction
    target = n * params.fref_hz
    return min(range(16), key=lambda band: abs(math.log(params.ring.frequency(band, vctrl) / target)))


def choose_icp(params, n, band):
    """Pump code from the two preset counts, so that (Kvco/f) Icp stays near its design value."""
    low = params.vdd * params.preset_fraction
    high = params.vdd * params.preset_psel_fraction
    gain = (params.ring.frequency(band, high) - params.ring.frequency(band, low)) / (high - low)
    relative = gain / (n * params.fref_hz)
    return min(range(4), key=lambda code: abs(math.log(relative / KVCO_PER_F_NOMINAL
                                                       * params.icp(code) / params.icp(2))))


def bw_range(params):
    """Lowest and highest bandwidth (Hz) over N = 12, 14, 16 at the logic's band and icp, with the points."""
    points = []
    for n in sorted(set(N_BY_NSEL)):
        band = choose_band(params, n)
        points.append(operating_point(params, n, band, choose_icp(params, n, band)))
    return min(point.bandwidth_hz for point in points), max(point.bandwidth_hz for point in points), points
