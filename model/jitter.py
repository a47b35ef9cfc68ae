"""Random jitter estimate of the MDLL from the ring's impulse sensitivity and device noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an
estimate: the ring's sensitivity comes from charge kicks in one transient, its noise from .noise at frozen
points of the cycle (Hajimiri's model), and the MDLL's transfer is written out in closed form below.
Timing is in seconds throughout, later edges positive. Spectra are one-sided unless a name says otherwise.
"""

import math

import numpy as np

F_LOW_HZ = 10e3
F_HIGH_HZ = 125e6
FREF_HZ = 250e6
ALIASES = 2000


class JitterError(ValueError):
    """Input that the estimate can't use."""


# input checks

def _positive(value, what):
    if isinstance(value, bool):
        raise JitterError(f"{what} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise JitterError(f"{what} must be a number, got {value!r}") from None
    if not 0 < number < math.inf:
        raise JitterError(f"{what} must be positive and finite, got {value!r}")
    return number


def _array(values, what, least=1, ndim=1):
    if values is None:
        raise JitterError(f"{what} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise JitterError(f"{what} holds something that is not a number") from None
    if array.ndim != ndim:
        raise JitterError(f"{what} must have {ndim} dimension(s), got shape {array.shape}")
    if array.size < least:
        raise JitterError(f"{what} needs at least {least} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise JitterError(f"{what} holds NaN or infinite values")
    return array


def _frequencies(f):
    f = _array(f, "frequency")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise JitterError("frequencies must be positive and increasing")
    return f


def _beta(beta):
    if isinstance(beta, bool) or not isinstance(beta, (int, float)) or not 0 <= beta < 2:
        raise JitterError(f"beta must lie in [0, 2), got {beta!r}")
    return float(beta)


# impulse sensitivity from kicks

def kick_shifts(edge_trains, kick_times, period, guard, settle):
    """Phase shift (s) that each kick leaves on the ring, and the ring's period (s).

    edge_trains holds one array of crossing times per node and direction. Every train is fitted at once as
    t = t0 + i T + the sum of the shifts of the kicks before it. Edges from guard before a kick to settle
    after it are left out, because the kick is still moving them. period is a first guess (within 10 %), which
    the median interval replaces before the cycles are counted.
    """
    period = _positive(period, "period")
    guard = _positive(guard, "guard")
    settle = _positive(settle, "settle")
    kicks = _array(kick_times, "kick times")
    if np.any(np.diff(kicks) <= settle + guard):
        raise JitterError("kicks must lie further apart than guard and settle together")
    if not isinstance(edge_trains, (list, tuple)) or not edge_trains:
        raise JitterError("edge trains are missing")

    trains = []
    for index, train in enumerate(edge_trains):
        edges = _array(train, f"edge train {index}", least=4)
        if np.any(np.diff(edges) <= 0):
            raise JitterError(f"edge train {index} is not increasing")
        if np.any(np.abs(np.diff(edges) / period - 1) > 0.1):
            raise JitterError(f"edge train {index} has an interval more than 10 % off the period")
        trains.append(edges)
    period = float(np.median(np.concatenate([np.diff(edges) for edges in trains])))

    rows, times = [], []
    count = len(trains)
    for index, edges in enumerate(trains):
        cycle = np.round((edges - edges[0]) / period)
        for edge, number in zip(edges, cycle):
            if np.any((edge > kicks - guard) & (edge < kicks + settle)):
                continue
            row = np.zeros(count + 1 + kicks.size)
            row[index] = 1.0
            row[count] = number
            row[count + 1:] = edge >= kicks + settle
            rows.append(row)
            times.append(edge)
    design = np.array(rows)
    for number in range(kicks.size):
        after = design[:, count + 1 + number] > 0
        before = design[:, count + 1 + number - 1] > 0 if number else np.ones(len(rows), bool)
        if not np.any(after) or not np.any(before & ~after):
            raise JitterError(f"kick {number} at {kicks[number] * 1e9:.3f} ns has no settled edge on one side")
    solution, *_ = np.linalg.lstsq(design, np.array(times), rcond=None)
    return solution[count + 1:], float(solution[count])


def kick_phases(kick_times, reference_edges, period):
    """Phase of each kick in [0, 1), measured from the last reference edge before it."""
    period = _positive(period, "period")
    kicks = _array(kick_times, "kick times")
    reference = _array(reference_edges, "reference edges")
    index = np.searchsorted(reference, kicks) - 1
    if np.any(index < 0):
        raise JitterError("a kick comes before the first reference edge")
    return np.mod((kicks - reference[index]) / period, 1.0)


def kick_linearity(phases, sensitivity, single_count):
    """Relative change of the ISF (s/C) between the doubled kicks and the single ones at the same phases.

    The first single_count kicks are single, in increasing phase, and the rest doubled. The difference is
    summed over the doubled kicks, so that the interpolation across a narrow lobe of the ISF cancels.
    """
    phases = _array(phases, "phases", least=3)
    sensitivity = _array(sensitivity, "sensitivity", least=3)
    if phases.size != sensitivity.size or not 2 <= single_count < phases.size:
        raise JitterError(f"{phases.size} phases, {sensitivity.size} sensitivities and {single_count} single kicks")
    expected = periodic_interp(phases[:single_count], sensitivity[:single_count], phases[single_count:])
    scale = np.sum(np.abs(expected))
    if not scale > 0:
        raise JitterError("the single kicks leave no sensitivity at the doubled kicks' phases")
    return float(abs(np.sum(sensitivity[single_count:] - expected)) / scale)


def periodic_interp(phases, values, grid):
    """Values at grid phases, interpolated around the cycle."""
    phases = np.mod(_array(phases, "phases", least=2), 1.0)
    values = _array(values, "values", least=2)
    if phases.size != values.size:
        raise JitterError(f"{phases.size} phases but {values.size} values")
    return np.interp(np.mod(grid, 1.0), phases, values, period=1.0)


# ring phase noise (Hajimiri)

def rate_white(weighted_white):
    """White PSD (1/Hz) of the rate of timing drift, from the ISF-weighted white noise at each phase."""
    values = _array(weighted_white, "white noise per phase", least=2)
    if np.any(values < 0):
        raise JitterError("a white noise density is negative")
    return float(np.mean(values))


def rate_flicker(weighted_flicker):
    """Flicker PSD (1/Hz, per frequency) of the rate of timing drift.

    weighted_flicker maps each device to its ISF-weighted flicker PSD, phases by frequencies. A device's own
    flicker is one slow source whose strength follows the bias, so its effect is the cycle mean of the
    amplitude. The signs of the amplitudes are not known, so this is an upper bound.
    """
    return _sum_by_device(weighted_flicker, lambda amplitude: np.mean(amplitude, axis=0) ** 2)


def _sum_by_device(flicker, combine):
    """Sum over devices of combine(amplitudes), each device's table holding PSDs, rows by frequencies."""
    if not isinstance(flicker, dict) or not flicker:
        raise JitterError("flicker noise by device is missing")
    total = None
    for name, table in flicker.items():
        table = _array(table, f"flicker of {name}", least=2, ndim=2)
        if np.any(table < 0):
            raise JitterError(f"flicker of {name} is negative")
        part = combine(np.sqrt(table))
        if total is not None and part.shape != total.shape:
            raise JitterError(f"flicker of {name} has {part.size} frequencies, others {total.size}")
        total = part if total is None else total + part
    return total


def fit_power_law(f, psd, f_low, f_high):
    """(k, gamma) of psd = k f^-gamma, fitted in log-log over [f_low, f_high]."""
    f = _frequencies(f)
    psd = _array(psd, "spectrum")
    if psd.size != f.size or np.any(psd <= 0):
        raise JitterError("the spectrum must be positive at every frequency")
    inside = (f >= f_low) & (f <= f_high)
    if np.count_nonzero(inside) < 3:
        raise JitterError(f"fewer than 3 points between {f_low:g} and {f_high:g} Hz")
    slope, intercept = np.polyfit(np.log(f[inside]), np.log(psd[inside]), 1)
    return float(math.exp(intercept)), float(-slope)


def reference_timing(white, flicker, step):
    """White jitter of each injected edge (s^2) and the slow delay spectrum (s^2/Hz) of the reference path.

    white holds the weighted white noise density at each offset, and flicker maps each device to its weighted
    flicker PSD, offsets by frequencies, the offsets being `step` seconds apart. A device's flicker is one
    slow source, so its amplitudes add across the offsets before they are squared.
    """
    white = _array(white, "white noise per offset", least=2)
    step = _positive(step, "offset step")
    if np.any(white < 0):
        raise JitterError("a white noise density is negative")
    delay = _sum_by_device(flicker, lambda amplitude: (np.sum(amplitude, axis=0) * step) ** 2)
    return float(np.sum(white) / 2 * step), delay


# MDLL transfer

def _shapes(f, beta, fref):
    """Hold, ramp and loop responses at f.

    Each reference edge restarts the ring (hold of height 1 over Tref), and the frequency loop's correction
    u adds a ramp from 0 to u over the cycle. u follows u(k+1) = u(k) - beta e(k) + g q(k), where e is the
    timing error of the last ring edge before injection and q the pump's noise charge.
    """
    period = 1.0 / fref
    z = np.exp(2j * np.pi * f * period)
    hold = np.sinc(f * period) * np.exp(-1j * np.pi * f * period)
    a = 2j * np.pi * f * period
    ramp = (1 - np.exp(-a) * (1 + a)) / a**2
    loop = beta * (z - 1) / (z - 1 + beta)
    return hold, ramp, loop, z


def ring_output_psd(f, white, flicker_k=0.0, flicker_gamma=1.0, beta=0.18, fref=FREF_HZ, aliases=ALIASES):
    """Two-sided PSD (s^2/Hz) of the output timing from the ring's own noise.

    The ring's free-running timing X has PSD S_r / (2 pi f)^2, with S_r = white + k f^-gamma the rate PSD.
    The output is X less the sampled and held X, with the loop's ramp: x = X - A X_sampled, so
    S = |1 - A|^2 S_X(f) + |A|^2 sum over l != 0 of S_X(f - l fref).
    """
    f = _frequencies(f)
    fref = _positive(fref, "fref")
    beta = _beta(beta)
    if white < 0 or flicker_k < 0:
        raise JitterError("rate spectra must not be negative")
    hold, ramp, loop, _ = _shapes(f, beta, fref)
    gain = hold + ramp * loop

    def timing(offset):
        offset = np.abs(offset)
        return (white + flicker_k * offset ** -flicker_gamma) / 2 / (2 * np.pi * offset) ** 2

    shifts = np.concatenate([np.arange(-aliases, 0), np.arange(1, aliases + 1)]) * fref
    folded = np.sum(timing(f[:, None] - shifts[None, :]), axis=1)
    return np.abs(1 - gain) ** 2 * timing(f) + np.abs(gain) ** 2 * folded


def reference_output_psd(f, edge_variance, delay_psd=None, beta=0.18, fref=FREF_HZ):
    """Two-sided PSD (s^2/Hz) of the output timing from the reference path.

    edge_variance (s^2) is white jitter, new at every edge, and delay_psd (s^2/Hz, one-sided, at f) a slow
    delay modulation. The injected edge carries both, and the ring holds it for one reference cycle.
    """
    f = _frequencies(f)
    fref = _positive(fref, "fref")
    if edge_variance < 0:
        raise JitterError("edge variance must not be negative")
    slow = np.zeros_like(f) if delay_psd is None else _array(delay_psd, "delay spectrum")
    if slow.shape != f.shape or np.any(slow < 0):
        raise JitterError("the delay spectrum must match the frequencies and not be negative")
    hold, ramp, loop, _ = _shapes(f, _beta(beta), fref)
    sequence = edge_variance + fref * slow / 2
    return np.abs(hold + ramp * loop) ** 2 * sequence / fref


def pump_output_psd(f, charge_variance, charge_psd=None, gain_s_per_c=0.0, beta=0.18, fref=FREF_HZ):
    """Two-sided PSD (s^2/Hz) of the output timing from the pump's noise charge.

    charge_variance (C^2) is new every cycle, charge_psd (C^2/Hz, one-sided) is slow. gain_s_per_c is the
    timing that one coulomb on the filter adds over a reference cycle, Kvco Tref / (f C).
    """
    f = _frequencies(f)
    fref = _positive(fref, "fref")
    beta = _beta(beta)
    if beta == 0:
        raise JitterError("the pump's noise needs a closed loop, beta > 0")
    if charge_variance < 0 or gain_s_per_c < 0:
        raise JitterError("charge variance and gain must not be negative")
    slow = np.zeros_like(f) if charge_psd is None else _array(charge_psd, "charge spectrum")
    if slow.shape != f.shape or np.any(slow < 0):
        raise JitterError("the charge spectrum must match the frequencies and not be negative")
    _, ramp, _, z = _shapes(f, beta, fref)
    sequence = charge_variance + fref * slow / 2
    return np.abs(ramp * gain_s_per_c / (z - 1 + beta)) ** 2 * sequence / fref


def window_charge(f, psd, window, fref=FREF_HZ, top=1e12):
    """Charge noise of a current gated for `window` seconds once a reference cycle.

    Returns the variance (C^2) of the part above fref/2, which is new every cycle, and the flat level
    (C^2/Hz) of the part below, which is slow. The PSD is held at its last value up to `top`.
    """
    f = _frequencies(f)
    psd = _array(psd, "current spectrum")
    window = _positive(window, "window")
    fref = _positive(fref, "fref")
    if psd.size != f.size or np.any(psd < 0):
        raise JitterError("the current spectrum must match the frequencies and not be negative")
    half = fref / 2
    if f[0] >= half or f[-1] <= half:
        raise JitterError(f"the current spectrum must reach both sides of {half:g} Hz")
    grid = np.geomspace(half, top, 4000)
    level = np.interp(np.log(grid), np.log(f), psd)
    variance = float(np.trapezoid(level * (window * np.sinc(grid * window)) ** 2, grid))
    floor = float(window**2 * np.max(psd[f <= half]))
    return variance, floor


def integrated_rms(f, psd_two_sided, f_low=F_LOW_HZ, f_high=F_HIGH_HZ):
    """rms (s) of a two-sided timing PSD integrated over both sidebands from f_low to f_high."""
    f = _frequencies(f)
    psd = _array(psd_two_sided, "spectrum")
    if psd.size != f.size:
        raise JitterError(f"{f.size} frequencies but {psd.size} spectrum values")
    if np.any(psd < 0):
        raise JitterError("the spectrum is negative somewhere")
    if f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
        raise JitterError(f"the spectrum covers {f[0]:g} to {f[-1]:g} Hz, not {f_low:g} to {f_high:g} Hz")
    inside = (f >= f_low * (1 - 1e-9)) & (f <= f_high * (1 + 1e-9))
    return math.sqrt(2 * np.trapezoid(psd[inside], f[inside]))


def band_frequencies(points=400, f_low=F_LOW_HZ, f_high=F_HIGH_HZ):
    return np.geomspace(f_low, f_high, points)


def loop_beta(kvco_hz_per_v, icp_a, capacitance_f, f_out_hz, fref=FREF_HZ):
    """beta = (Kvco / f) Icp Tref / C, as the architecture's loop design has it."""
    return (_positive(kvco_hz_per_v, "Kvco") / _positive(f_out_hz, "f") * _positive(icp_a, "Icp")
            / _positive(fref, "fref") / _positive(capacitance_f, "C"))


def pump_gain(kvco_hz_per_v, capacitance_f, f_out_hz, fref=FREF_HZ):
    """Timing (s) that one coulomb on the filter adds over a reference cycle, Kvco Tref / (f C)."""
    return (_positive(kvco_hz_per_v, "Kvco") / _positive(fref, "fref")
            / (_positive(f_out_hz, "f") * _positive(capacitance_f, "C")))


# estimate

def combine(figures, f=None):
    """Output spectra by source and the integrated jitter (ps) from measured figures.

    figures holds: ring_white, ring_flicker_k, ring_flicker_gamma (rate PSD of the whole ring), beta,
    ref_edge_variance and ref_delay_k, ref_delay_gamma (reference path), pump_charge_variance,
    pump_charge_floor, pump_charge_k, pump_charge_gamma and pump_gain_s_per_c (pump), and fref.
    """
    needed = ("ring_white", "ring_flicker_k", "ring_flicker_gamma", "beta", "ref_edge_variance", "ref_delay_k",
              "ref_delay_gamma", "pump_charge_variance", "pump_charge_floor", "pump_charge_k", "pump_charge_gamma",
              "pump_gain_s_per_c", "fref")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise JitterError(f"figures lack {', '.join(missing)}")
    for name in needed:
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise JitterError(f"{name} must be a finite number of at least 0, got {value!r}")
    f = band_frequencies() if f is None else _frequencies(f)
    fref, beta = figures["fref"], figures["beta"]
    spectra = {
        "ring": ring_output_psd(f, figures["ring_white"], figures["ring_flicker_k"], figures["ring_flicker_gamma"],
                                beta, fref),
        "ref": reference_output_psd(f, figures["ref_edge_variance"],
                                    figures["ref_delay_k"] * f ** -figures["ref_delay_gamma"], beta, fref),
        "pump": pump_output_psd(f, figures["pump_charge_variance"],
                                figures["pump_charge_floor"] + figures["pump_charge_k"] * f ** -figures["pump_charge_gamma"],
                                figures["pump_gain_s_per_c"], beta, fref),
    }
    parts = {name: integrated_rms(f, psd) * 1e12 for name, psd in spectra.items()}
    total = math.sqrt(sum(value**2 for value in parts.values()))
    return f, spectra, {"total_ps": total, **{f"{name}_ps": value for name, value in parts.items()}}
