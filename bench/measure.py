"""Waveform and edge measurements for the MIST-QUAD benches."""

import math

import numpy as np


class MeasureError(ValueError):
    """A figure could not be measured from the data given."""


# input checks

def _number(value, what):
    if isinstance(value, bool):
        raise MeasureError(f"{what} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{what} must be a finite number, got {value!r}")
    return number


def _positive(value, what):
    number = _number(value, what)
    if number <= 0:
        raise MeasureError(f"{what} must be positive, got {value!r}")
    return number


def _count(value, what, least=1):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise MeasureError(f"{what} must be an integer of at least {least}, got {value!r}")
    return int(value)


def _array(values, what, least=1):
    if values is None:
        raise MeasureError(f"{what} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} holds something that is not a number") from None
    if array.ndim != 1:
        raise MeasureError(f"{what} must be one-dimensional, got shape {array.shape}")
    if array.size < least:
        raise MeasureError(f"{what} needs at least {least} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} contains NaN or infinite values")
    return array


def _increasing(values, what, least=1):
    array = _array(values, what, least)
    if np.any(np.diff(array) <= 0):
        index = int(np.argmax(np.diff(array) <= 0))
        raise MeasureError(f"{what} is not strictly increasing (at index {index + 1})")
    return array


def _waveform(t, v):
    time = _increasing(t, "time", least=2)
    value = _array(v, "signal", least=2)
    if time.size != value.size:
        raise MeasureError(f"time has {time.size} points but the signal has {value.size}")
    return time, value


def _edges(edges, what, least=1):
    # An empty edge list is a valid answer of crossings, so only callers that can use it pass least=0.
    return _increasing(edges, what, least)


# edges and periods

def crossings(t, v, level, edge):
    """Times (s) at which v crosses level on the given edge ("rise" or "fall").

    Each crossing is interpolated linearly between the two samples around it.
    A sample exactly at the level counts as above it, so rising and falling
    crossings always alternate. The array is empty if v never crosses.
    """
    time, value = _waveform(t, v)
    level = _number(level, "level")
    if edge not in ("rise", "fall"):
        raise MeasureError(f'edge must be "rise" or "fall", got {edge!r}')

    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def periods(edges):
    """Successive differences of an edge train (s)."""
    return np.diff(_edges(edges, "edges", least=2))


def frequency(t, v, level, skip=2):
    """Mean frequency (Hz) from the rising crossings of level, the first `skip` left out."""
    skip = _count(skip, "skip", least=0)
    rising = crossings(t, v, level, "rise")[skip:]
    if rising.size < 3:
        raise MeasureError(f"frequency needs at least 3 rising edges after skipping {skip}, found {rising.size}")
    return float((rising.size - 1) / (rising[-1] - rising[0]))


# phase detector

def pd_errors(ref_edges, fb_edges, max_offset):
    """Per-cycle phase-detector error e = t_fb - t_ref (s) for each reference edge.

    For every reference edge the nearest feedback edge is taken. If it lies
    farther than max_offset, that reference edge is left out, so the caller
    sees missing cycles as shorter arrays. A positive error means the ring's
    edge came late (ring slow). Returns (reference times used, errors).
    """
    reference = _edges(ref_edges, "reference edges")
    feedback = _edges(fb_edges, "feedback edges", least=0)
    max_offset = _positive(max_offset, "max_offset")
    if reference.size > 1 and 2 * max_offset > np.min(np.diff(reference)):
        raise MeasureError("max_offset exceeds half the reference spacing, so one feedback edge could serve two cycles")
    if feedback.size == 0:
        return np.empty(0), np.empty(0)

    after = np.searchsorted(feedback, reference)
    before = np.clip(after - 1, 0, feedback.size - 1)
    after = np.clip(after, 0, feedback.size - 1)
    closer = np.abs(feedback[before] - reference) <= np.abs(feedback[after] - reference)
    nearest = np.where(closer, before, after)

    error = feedback[nearest] - reference
    kept = np.abs(error) <= max_offset
    return reference[kept], error[kept]


def lag_after(edges, sources, max_lag):
    """Lag (s) of each edge behind the last source edge before it; edges with none within max_lag are left out."""
    edges = _edges(edges, "edges")
    sources = _edges(sources, "source edges")
    max_lag = _positive(max_lag, "max_lag")
    before = np.searchsorted(sources, edges, side="right") - 1
    found = before >= 0
    lag = edges[found] - sources[before[found]]
    return lag[lag <= max_lag]


def lag_residual(ref_edges, refp_edges, fb_edges, ring_edges, max_lag):
    """Median lag of ref behind refp minus median lag of fb behind the ring node (s).

    The detector balances at the injected cycle's null when the two paths lag alike, so a positive
    residual means ref's path is the slower one.
    """
    ref_lag = lag_after(ref_edges, refp_edges, max_lag)
    fb_lag = lag_after(fb_edges, ring_edges, max_lag)
    if ref_lag.size == 0 or fb_lag.size == 0:
        raise MeasureError("no ref or fb edge follows its source within max_lag")
    return float(np.median(ref_lag) - np.median(fb_lag))


def lag_spread(edges, sources, max_lag):
    """Mean, least and greatest lag (s) of each edge behind the last source edge before it.

    Every edge must find a source edge within max_lag before it, so a path whose edge went missing
    fails rather than leaving a shorter list.
    """
    edges = _edges(edges, "edges")
    sources = _edges(sources, "source edges")
    max_lag = _positive(max_lag, "max_lag")
    before = np.searchsorted(sources, edges, side="right") - 1
    if before[0] < 0:
        raise MeasureError(f"the edge at t = {edges[0]:.6g} s has no source edge before it")
    lag = edges - sources[before]
    late = lag > max_lag
    if np.any(late):
        raise MeasureError(f"{np.count_nonzero(late)} of {lag.size} edges lag their last source edge by more than "
                           f"{max_lag} s, the first at t = {edges[late][0]:.6g} s")
    return float(np.mean(lag)), float(np.min(lag)), float(np.max(lag))


def pd_errors_strict(ref_edges, fb_edges, max_offset, t0=None, t1=None):
    """As pd_errors, but every reference edge in [t0, t1] must find its feedback edge.

    Reference edges outside [t0, t1] are ignored (no bound when None).
    Raises MeasureError naming the first reference edge without feedback.
    """
    reference = _edges(ref_edges, "reference edges")
    start = -math.inf if t0 is None else _number(t0, "t0")
    stop = math.inf if t1 is None else _number(t1, "t1")
    if start > stop:
        raise MeasureError(f"t0 = {start!r} lies after t1 = {stop!r}")
    span = reference[(reference >= start) & (reference <= stop)]
    if span.size == 0:
        raise MeasureError(f"no reference edge lies in [{start}, {stop}]")

    used, error = pd_errors(span, fb_edges, max_offset)
    if used.size != span.size:
        missing = span[~np.isin(span, used)]
        raise MeasureError(f"{missing.size} of {span.size} reference edges have no feedback edge within "
                           f"{max_offset} s, the first at t = {missing[0]:.6g} s")
    return used, error


def peak_to_peak(values):
    """Largest minus smallest value (same unit as the values); needs two values at least."""
    array = _array(values, "values", least=2)
    return float(np.max(array) - np.min(array))


# output cycles per reference cycle

def count_slips(ref_edges, out_edges, n):
    """Number of reference intervals [t_ref_k, t_ref_k+1) holding other than n rising output edges."""
    reference = _edges(ref_edges, "reference edges", least=2)
    output = _edges(out_edges, "output edges")
    n = _count(n, "n")
    position = np.searchsorted(output, reference, side="left")
    return int(np.count_nonzero(np.diff(position) != n))


def injected_cycle_error(out_edges, ref_edges, n, phase_offset=0.0):
    """Period error (s) of the injected output cycle in each complete reference interval.

    The anchor of reference edge k is a_k = t_ref_k + phase_offset, and j_k is
    the index of the last rising output edge at or before a_k. Interval k runs
    from output edge j_k to output edge j_k+1 and must hold exactly n output
    periods (j_k+1 - j_k = n), or MeasureError is raised because the loop
    slipped there. Its first period, out[j_k+1] - out[j_k], is the injected
    cycle, and the error is |injected period - mean of the other n - 1|.

    Choose phase_offset so that the anchor falls in the middle of the output
    period that holds the forced edge, which ends at the first rising output
    edge after the reference edge. An anchor near an output edge would pick
    the neighbouring cycle whenever that edge moves a little.
    launch_anchor_offset finds that offset from the same edges.

    Returns (array of errors, one per interval between successive reference
    edges, and the worst of them).
    """
    output = _edges(out_edges, "output edges", least=2)
    reference = _edges(ref_edges, "reference edges", least=2)
    n = _count(n, "n", least=2)
    phase_offset = _number(phase_offset, "phase_offset")

    anchor = reference + phase_offset
    last = np.searchsorted(output, anchor, side="right") - 1
    if last[0] < 0:
        raise MeasureError(f"no output edge lies at or before the first anchor, t = {anchor[0]:.6g} s")

    errors = []
    for k in range(reference.size - 1):
        held = last[k + 1] - last[k]
        if held != n:
            raise MeasureError(f"reference interval {k} at t = {reference[k]:.6g} s holds {held} output periods, not {n}")
        cycle = np.diff(output[last[k]:last[k + 1] + 1])
        errors.append(abs(cycle[0] - np.mean(cycle[1:])))

    errors = np.array(errors)
    return errors, float(np.max(errors))


LAUNCH_SPREAD = 0.25


def launch_anchor_offset(out_edges, ref_edges, n):
    """phase_offset (s) for injected_cycle_error, found from the run's own edges.

    The injection forces one ring edge, so the output period that ends at the first rising output edge at or
    after each reference edge holds it, whether the forced edge is that rising edge or the falling edge half a
    period before it. The offset is the median delay of that rising edge after the reference edge less half
    the mean output period, which puts the anchor in the middle of the injected period. The period is taken
    between the first and the last of those edges. Raises MeasureError when n output periods do not make one
    reference period (the edges swapped or n wrong), when a reference edge finds no output edge within one
    output period, or when the delays spread over more than LAUNCH_SPREAD of an output period, since the
    anchor then can't sit in the same cycle for every reference edge.
    """
    output = _edges(out_edges, "output edges", least=2)
    reference = _edges(ref_edges, "reference edges", least=2)
    n = _count(n, "n", least=2)

    launched = np.searchsorted(output, reference, side="left")
    if launched[-1] >= output.size:
        late = reference[launched >= output.size][0]
        raise MeasureError(f"no output edge follows the reference edge at t = {late:.6g} s")
    if launched[-1] == launched[0]:
        raise MeasureError("every reference edge launches the same output edge")

    period = (output[launched[-1]] - output[launched[0]]) / (launched[-1] - launched[0])
    ratio = n * period * (reference.size - 1) / (reference[-1] - reference[0])
    if abs(ratio - 1) > 0.1:
        raise MeasureError(f"{n} output periods last {ratio:.4g} reference periods instead of one, "
                           "so the edges may be swapped or n wrong")

    delays = output[launched] - reference
    if np.any(delays >= period):
        late = reference[delays >= period][0]
        raise MeasureError(f"no output edge lies within one output period after the reference edge at t = {late:.6g} s")
    spread = float(np.max(delays) - np.min(delays))
    if spread > LAUNCH_SPREAD * period:
        raise MeasureError(f"the launch delays spread over {spread:.4g} s, more than {LAUNCH_SPREAD} of "
                           f"the {period:.4g} s output period")
    return float(np.median(delays) - period / 2)


# supply power

def _trapezoid(x, y):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def power(t, i, vdd, t0, t1):
    """Mean power (W) drawn from a supply of vdd volts over [t0, t1].

    i is the current into the source's positive terminal as ngspice reports it
    (negative while the source delivers power), so it is negated here. The
    mean current is the trapezoidal integral over the window, ends
    interpolated, divided by its length.
    """
    time, current = _waveform(t, i)
    vdd = _positive(vdd, "vdd")
    start = _number(t0, "t0")
    stop = _number(t1, "t1")
    if start >= stop:
        raise MeasureError(f"the window [{start}, {stop}] is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window [{start:.6g}, {stop:.6g}] s lies outside the data [{time[0]:.6g}, {time[-1]:.6g}] s")

    inside = (time > start) & (time < stop)
    x = np.concatenate(([start], time[inside], [stop]))
    y = -np.interp(x, time, current)
    return vdd * _trapezoid(x, y) / (stop - start)


# ring bands

def band_figures(f_lo, f_hi, targets):
    """Cover and overlap of the ring's bands.

    f_lo[b] and f_hi[b] are band b's frequencies at vctrl 0.15 V and 0.55 V,
    bands in increasing code order, in any one frequency unit.

    A target's margin in band b is min(f_hi - f, f - f_lo) / f, and its best
    band is the one with the largest margin. cover_margin_pct is the smallest
    best margin over the targets, negative when a target lies outside every
    band. Bands are then sorted by centre frequency, and for each adjacent
    pair the overlap (min of the two f_hi - max of the two f_lo) is divided
    by the narrower band's span. overlap_min_pct is the smallest of these,
    negative for a gap.

    Returns a dict with cover_margin_pct, overlap_min_pct, best_band (band
    index per target) and target_margin_pct (per target).
    """
    low = _array(f_lo, "f_lo", least=2)
    high = _array(f_hi, "f_hi", least=2)
    wanted = _array(targets, "targets")
    if low.size != high.size:
        raise MeasureError(f"f_lo has {low.size} bands but f_hi has {high.size}")
    if np.any(low <= 0) or np.any(wanted <= 0):
        raise MeasureError("band and target frequencies must be positive")
    if np.any(high <= low):
        band = int(np.argmax(high <= low))
        raise MeasureError(f"band {band} has f_hi = {high[band]:.6g} not above f_lo = {low[band]:.6g}")

    margin = np.minimum(high[None, :] - wanted[:, None], wanted[:, None] - low[None, :]) / wanted[:, None]
    best = np.argmax(margin, axis=1)
    target_margin = margin[np.arange(wanted.size), best] * 100

    order = np.argsort((low + high) / 2, kind="stable")
    low, high = low[order], high[order]
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    overlap = shared / narrower * 100

    return {
        "cover_margin_pct": float(np.min(target_margin)),
        "overlap_min_pct": float(np.min(overlap)),
        "best_band": [int(band) for band in best],
        "target_margin_pct": [float(value) for value in target_margin],
    }


def kvco(f1, f2, v1, v2):
    """Tuning gain between two points: (Hz/V, and the same over the mean frequency in 1/V)."""
    f1 = _positive(f1, "f1")
    f2 = _positive(f2, "f2")
    v1 = _number(v1, "v1")
    v2 = _number(v2, "v2")
    if v1 == v2:
        raise MeasureError("v1 and v2 are equal, so there is no slope")
    gain = (f2 - f1) / (v2 - v1)
    return gain, gain / ((f1 + f2) / 2)


# start-up

def start_time(t, v, level, t_enable, settled_period, lo, hi):
    """Time (s) from t_enable to the first of four successive good cycles.

    Cycles run from one rising crossing of level to the next, counting only
    crossings at or after t_enable. A cycle is good when its period is within
    10 % of settled_period and, between its two edges, v comes within 10 % of
    the swing (hi - lo) of both lo and hi. Raises MeasureError if no four
    good cycles follow each other.
    """
    time, value = _waveform(t, v)
    level = _number(level, "level")
    t_enable = _number(t_enable, "t_enable")
    settled = _positive(settled_period, "settled_period")
    lo = _number(lo, "lo")
    hi = _number(hi, "hi")
    if not lo < level < hi:
        raise MeasureError(f"level {level} must lie between the rails {lo} and {hi}")
    if not time[0] <= t_enable < time[-1]:
        raise MeasureError(f"t_enable = {t_enable:.6g} s lies outside the data")

    rising = crossings(time, value, level, "rise")
    rising = rising[rising >= t_enable]
    swing = hi - lo
    good = []
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = (time >= begin) & (time <= end)
        full = np.max(value[inside]) >= hi - 0.1 * swing and np.min(value[inside]) <= lo + 0.1 * swing
        good.append(full and abs(end - begin - settled) <= 0.1 * settled)

    for k in range(len(good) - 3):
        if all(good[k:k + 4]):
            return float(rising[k] - t_enable)
    raise MeasureError(f"no four successive full-swing cycles within 10 % of {settled:.6g} s after t_enable")


# model agreement

def step_response_error(e_tr, e_model, pre=16):
    """Model-to-transistor difference (%) of the per-cycle error after a phase step.

    Both arrays hold the phase-detector errors of the same cycles, the first
    `pre` before the step. Each run's mean over its first `pre` cycles is
    taken off, giving d. The result is 100 * max |d_tr - d_model| over the
    cycles after the step, divided by max |d_tr| over the cycles after the
    step less the first one.
    """
    pre = _count(pre, "pre")
    transistor = _array(e_tr, "e_tr", least=pre + 2)
    model = _array(e_model, "e_model", least=pre + 2)
    if transistor.size != model.size:
        raise MeasureError(f"e_tr has {transistor.size} cycles but e_model has {model.size}")

    transistor = transistor - np.mean(transistor[:pre])
    model = model - np.mean(model[:pre])
    difference = np.max(np.abs(transistor[pre:] - model[pre:]))
    scale = np.max(np.abs(transistor[pre + 1:]))
    if scale == 0:
        raise MeasureError("the transistor run shows no response after the step")
    return float(100 * difference / scale)
