import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import measure  # noqa: E402
from bench.measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9


def trapezoid_wave(corners, step=1 * PS):
    """Samples of a piecewise-linear wave through (time, value) corners, corners included."""
    times = np.array([time for time, _ in corners])
    values = np.array([value for _, value in corners])
    grid = np.union1d(np.arange(times[0], times[-1], step), times)
    return grid, np.interp(grid, times, values)


def wave_of_cycles(cycles, start, lo=0.0):
    """Triangle-like cycles (period, low, high), each from one mid-swing rising point to the next."""
    corners = [(0.0, lo), (start - 50 * PS, lo)]
    time = start
    for period, low, high in cycles:
        middle = (low + high) / 2
        corners += [(time, middle), (time + period / 4, high), (time + 3 * period / 4, low)]
        time += period
    corners += [(time, middle), (time + 50 * PS, middle)]
    return trapezoid_wave(corners)


# crossings

def test_crossings_trapezoid_rise_and_fall_differ():
    # slow fall, fast rise, so a swapped edge lands far from the answer
    t, v = trapezoid_wave([(0, 0), (1 * NS, 0), (1.2 * NS, 1), (2 * NS, 1), (2.4 * NS, 0), (3 * NS, 0),
                           (3.2 * NS, 1), (4 * NS, 1)])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([1.1 * NS, 3.1 * NS], abs=1e-18)
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([2.2 * NS], abs=1e-18)
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([2.3 * NS], abs=1e-18)


def test_crossings_interpolate_between_coarse_samples():
    t = np.array([0.0, 10.0, 20.0, 30.0])
    v = np.array([0.0, 1.0, 0.0, 0.0])
    assert measure.crossings(t, v, 0.2, "rise") == pytest.approx([2.0])
    assert measure.crossings(t, v, 0.2, "fall") == pytest.approx([18.0])


def test_crossings_of_sine():
    period = 250 * PS
    t = np.arange(0, 4 * period, 0.05 * PS)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * t / period)
    rising = measure.crossings(t, v, 0.525, "rise")
    falling = measure.crossings(t, v, 0.525, "fall")
    assert rising == pytest.approx(period / 12 + np.arange(4) * period, abs=0.01 * PS)
    assert falling == pytest.approx(5 * period / 12 + np.arange(4) * period, abs=0.01 * PS)


def test_crossings_touching_level_alternate():
    t = np.arange(6.0)
    v = np.array([0.0, 1.0, 0.0, 1.0, 2.0, 0.0])
    rising = measure.crossings(t, v, 1.0, "rise")
    falling = measure.crossings(t, v, 1.0, "fall")
    assert len(rising) == len(falling) == 2
    assert np.all(rising <= falling)


def test_crossings_none_is_empty():
    t = np.linspace(0, 1, 11)
    assert measure.crossings(t, np.zeros(11), 0.5, "rise").size == 0


@pytest.mark.parametrize("t, v, edge", [
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
    ([0, 1, 1], [0, 1, 0], "rise"),
    ([0, 1, 2], [0, np.nan, 0], "rise"),
    ([0, np.inf, 2], [0, 1, 0], "rise"),
    ([], [], "rise"),
    ([0, 1, 2], [0, 1, 0], "up"),
    (None, [0, 1, 0], "rise"),
    ([0, 1, "x"], [0, 1, 0], "rise"),
])
def test_crossings_rejects_garbled_input(t, v, edge):
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.5, edge)


def test_crossings_rejects_nan_level():
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, 1, 0], float("nan"), "rise")


# periods and frequency

def test_periods():
    assert measure.periods([0.0, 1.0, 3.0, 6.0]) == pytest.approx([1.0, 2.0, 3.0])


@pytest.mark.parametrize("edges", [[1.0], [], [0.0, 2.0, 1.0], [0.0, 1.0, 1.0], [0.0, np.nan]])
def test_periods_rejects_garbled_edges(edges):
    with pytest.raises(MeasureError):
        measure.periods(edges)


def test_frequency_of_sine():
    t = np.arange(0, 5 * NS, 0.1 * PS)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * 4e9 * t + 0.3)
    assert measure.frequency(t, v, 0.35) == pytest.approx(4e9, rel=1e-5)


def test_frequency_skips_start_up_cycles():
    # two slow cycles of 500 ps, then 250 ps cycles
    cycles = [(500 * PS, 0.0, 0.7)] * 2 + [(250 * PS, 0.0, 0.7)] * 6
    t, v = wave_of_cycles(cycles, start=100 * PS)
    assert measure.frequency(t, v, 0.35, skip=2) == pytest.approx(4e9, rel=1e-9)
    assert measure.frequency(t, v, 0.35, skip=0) < 3.5e9


def test_frequency_needs_three_edges():
    cycles = [(250 * PS, 0.0, 0.7)] * 3
    t, v = wave_of_cycles(cycles, start=100 * PS)
    assert measure.crossings(t, v, 0.35, "rise").size == 4
    with pytest.raises(MeasureError, match="at least 3"):
        measure.frequency(t, v, 0.35, skip=2)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.35, skip=-1)


# phase detector

REF = np.arange(10) * 4 * NS + 1 * NS


def test_pd_errors_sign_and_values():
    offsets = np.array([5, -3, 2, 0, -7, 1, 4, -2, 3, -1]) * PS
    fb = REF + offsets
    used, errors = measure.pd_errors(REF, fb, 50 * PS)
    assert used == pytest.approx(REF)
    assert errors == pytest.approx(offsets, abs=1e-18)
    assert errors[0] > 0


def test_pd_errors_leaves_out_missing_feedback():
    fb = np.delete(REF + 5 * PS, 3)
    fb[6] = REF[7] + 300 * PS
    used, errors = measure.pd_errors(REF, fb, 50 * PS)
    assert len(used) == len(errors) == 8
    assert REF[3] not in used and REF[7] not in used
    assert errors == pytest.approx(np.full(8, 5 * PS), abs=1e-18)


def test_pd_errors_picks_nearest_feedback_edge():
    fb = np.sort(np.concatenate([REF - 10 * PS, REF + 2000 * PS - 30 * PS]))
    used, errors = measure.pd_errors(REF, fb, 100 * PS)
    assert errors == pytest.approx(np.full(10, -10 * PS), abs=1e-18)


def test_pd_errors_without_feedback_is_empty():
    used, errors = measure.pd_errors(REF, [], 50 * PS)
    assert used.size == 0 and errors.size == 0


def test_pd_errors_strict():
    fb = np.delete(REF + 5 * PS, 3)
    with pytest.raises(MeasureError, match="1 of 10"):
        measure.pd_errors_strict(REF, fb, 50 * PS)
    used, errors = measure.pd_errors_strict(REF, fb, 50 * PS, t0=REF[4], t1=REF[9])
    assert used == pytest.approx(REF[4:])
    assert errors == pytest.approx(np.full(6, 5 * PS), abs=1e-18)


@pytest.mark.parametrize("ref, fb, max_offset", [
    ([], [1.0], 0.1),
    ([1.0, 2.0], [1.0], 0),
    ([1.0, 2.0], [1.0], 0.6),
    ([2.0, 1.0], [1.0], 0.1),
    ([1.0, np.nan], [1.0], 0.1),
    ([1.0, 2.0], [1.0, 0.5], 0.1),
])
def test_pd_errors_rejects_garbled_input(ref, fb, max_offset):
    with pytest.raises(MeasureError):
        measure.pd_errors(ref, fb, max_offset)


def test_peak_to_peak():
    assert measure.peak_to_peak([1.0, -2.0, 3.0, 0.5]) == pytest.approx(5.0)
    for values in ([], [1.0], [1.0, np.nan], None):
        with pytest.raises(MeasureError):
            measure.peak_to_peak(values)


# output cycles per reference cycle

def output_edges(extra_ps, n=16, t_ref=4 * NS, delay=15 * PS):
    """Rising output edges whose first period after each reference edge is longer by extra_ps[k]."""
    edges = []
    for k, extra in enumerate(extra_ps):
        injected = t_ref / n + extra * PS * (n - 1) / n
        other = (t_ref - injected) / (n - 1)
        start = k * t_ref + delay
        edges += [start] + list(start + injected + other * np.arange(n - 1))
    edges.append(len(extra_ps) * t_ref + delay)
    return np.array(edges)


def test_count_slips():
    ref = np.arange(6) * 4 * NS
    out = output_edges([0] * 5)
    assert measure.count_slips(ref, out, 16) == 0
    assert measure.count_slips(ref, out, 8) == 5

    one_short = np.delete(out, 2 * 16 + 5)
    assert measure.count_slips(ref, one_short, 16) == 1

    # one cycle lost in interval 1, one gained in interval 3, either order
    lost = np.delete(out, 16 + 5)
    both = np.sort(np.append(lost, 3 * 4 * NS + 100 * PS))
    assert measure.count_slips(ref, both, 16) == 2
    lost = np.delete(out, 3 * 16 + 5)
    both = np.sort(np.append(lost, 1 * 4 * NS + 100 * PS))
    assert measure.count_slips(ref, both, 16) == 2


def test_count_slips_edge_on_reference_edge_counts_for_the_interval_it_starts():
    ref = np.array([0.0, 4.0, 8.0])
    out = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0])
    assert measure.count_slips(ref, out, 4) == 0
    assert measure.count_slips(ref, out[:-1], 4) == 1


@pytest.mark.parametrize("ref, out, n", [
    ([0.0], [0.1, 0.2], 1),
    ([0.0, 1.0], [], 1),
    ([0.0, 1.0], [0.5], 0),
    ([1.0, 0.0], [0.5], 1),
    ([0.0, 1.0], [0.5, np.nan], 1),
    ([0.0, 1.0], [0.5], 1.5),
])
def test_count_slips_rejects_garbled_input(ref, out, n):
    with pytest.raises(MeasureError):
        measure.count_slips(ref, out, n)


def test_injected_cycle_error_three_ps():
    ref = np.arange(7) * 4 * NS
    out = output_edges([3] * 6)
    errors, worst = measure.injected_cycle_error(out, ref, 16, phase_offset=15 * PS + 125 * PS)
    assert errors == pytest.approx(np.full(6, 3 * PS), abs=1e-16)
    assert worst == pytest.approx(3 * PS, abs=1e-16)


@pytest.mark.parametrize("extra", [[1, 3, -4, 2], [2, -4, 3, 1]])
def test_injected_cycle_error_worst_in_either_order(extra):
    ref = np.arange(5) * 4 * NS
    out = output_edges(extra)
    errors, worst = measure.injected_cycle_error(out, ref, 16, phase_offset=140 * PS)
    assert errors == pytest.approx(np.abs(extra) * PS, abs=1e-16)
    assert worst == pytest.approx(4 * PS, abs=1e-16)


def test_injected_cycle_error_anchor_picks_the_cycle():
    # an anchor before the launched edge takes the cycle before it, whose error is smaller
    ref = np.arange(5) * 4 * NS
    out = output_edges([3] * 4)
    errors, _ = measure.injected_cycle_error(out[1:], ref[1:], 16, phase_offset=0.0)
    assert np.all(errors < 0.5 * PS)


def test_injected_cycle_error_rejects_a_slip():
    ref = np.arange(5) * 4 * NS
    out = np.delete(output_edges([3] * 4), 2 * 16 + 7)
    with pytest.raises(MeasureError, match="interval 2"):
        measure.injected_cycle_error(out, ref, 16, phase_offset=140 * PS)


def test_injected_cycle_error_rejects_garbled_input():
    ref = np.arange(5) * 4 * NS
    out = output_edges([3] * 4)
    with pytest.raises(MeasureError, match="no output edge"):
        measure.injected_cycle_error(out, ref - 1 * NS, 16, phase_offset=140 * PS)
    with pytest.raises(MeasureError):
        measure.injected_cycle_error(out, ref[:1], 16)
    with pytest.raises(MeasureError):
        measure.injected_cycle_error(out[::-1], ref, 16)
    with pytest.raises(MeasureError):
        measure.injected_cycle_error(out, ref, 1)
    with pytest.raises(MeasureError):
        measure.injected_cycle_error(out, ref, 16, phase_offset=np.nan)


# anchor from the launch delay

def launched_edges(extra_ps, delays, n=16, t_ref=4 * NS, lead=4):
    """Output edges whose first rising edge after reference edge k lies delays[k] after it.

    The forced edge makes the period that ends there longer than the other n - 1 periods of its interval by
    extra_ps[k]. delays holds one value per reference edge, one more than extra_ps. `lead` plain periods run
    before the first interval and after the last.
    """
    count = len(extra_ps)
    delays = np.broadcast_to(np.asarray(delays, dtype=float), (count + 1,))
    launched = np.arange(count + 1) * t_ref + delays
    injected = np.empty(count + 1)
    other = np.empty(count)
    injected[count] = t_ref / n
    for k in range(count - 1, -1, -1):
        other[k] = (launched[k + 1] - injected[k + 1] - launched[k]) / (n - 1)
        injected[k] = other[k] + extra_ps[k] * PS
    edges = []
    for k in range(count):
        edges += [launched[k] - injected[k]] + list(launched[k] + other[k] * np.arange(n - 1))
    period = t_ref / n
    before = edges[0] - period * np.arange(lead, 0, -1)
    after = launched[count] - injected[count] + period * np.arange(lead + 2)
    return np.concatenate((before, edges, after))


@pytest.mark.parametrize("fraction, naive_right", [(0.3, False), (0.7, True)])
def test_launch_anchor_offset_picks_the_injected_cycle(fraction, naive_right):
    # The forced edge may be the rising edge itself (a short delay) or the falling edge half a period before
    # it (the circuit's ck0 falls on the injection, so its first rise comes about 0.7 of a period late).
    period = 250 * PS
    ref = np.arange(7) * 4 * NS
    out = launched_edges([3] * 6, fraction * period)

    offset = measure.launch_anchor_offset(out, ref, 16)
    assert offset == pytest.approx((fraction - 0.5) * period, abs=0.01 * PS)
    errors, worst = measure.injected_cycle_error(out, ref, 16, phase_offset=offset)
    assert errors == pytest.approx(np.full(6, 3 * PS), abs=1e-15)
    assert worst == pytest.approx(3 * PS, abs=1e-15)

    # Half a period after the reference edge finds it only for the late rise, and half a period after the
    # first rise never does: both read a plain cycle.
    naive, _ = measure.injected_cycle_error(out, ref, 16, phase_offset=period / 2)
    assert np.all(naive > 2.9 * PS) == naive_right
    assert np.all(naive < 0.5 * PS) != naive_right
    after_rise, _ = measure.injected_cycle_error(out, ref, 16, phase_offset=(fraction + 0.5) * period)
    assert np.all(after_rise < 0.5 * PS)


@pytest.mark.parametrize("delays, extra", [
    ([80, 70, 90, 75, 80], [1, 3, -4, 2]),
    ([80, 75, 90, 70, 80], [2, -4, 3, 1]),
])
def test_launch_anchor_offset_unequal_delays_in_either_order(delays, extra):
    ref = np.arange(5) * 4 * NS
    out = launched_edges(extra, np.array(delays) * PS)
    offset = measure.launch_anchor_offset(out, ref, 16)
    assert offset == pytest.approx(80 * PS - 125 * PS, abs=0.01 * PS)
    errors, worst = measure.injected_cycle_error(out, ref, 16, phase_offset=offset)
    assert errors == pytest.approx(np.abs(extra) * PS, abs=1e-15)
    assert worst == pytest.approx(4 * PS, abs=1e-15)


def test_launch_anchor_offset_rejects_swapped_edges():
    # n says how many output periods make a reference period, so swapped edges can't pass
    ref = np.arange(5) * 4 * NS
    out = launched_edges([3] * 4, 75 * PS)
    with pytest.raises(MeasureError):
        measure.launch_anchor_offset(ref, out, 16)
    inside = out[(out >= ref[0]) & (out <= ref[-1])]
    with pytest.raises(MeasureError, match="swapped"):
        measure.launch_anchor_offset(ref, inside, 16)
    with pytest.raises(MeasureError, match="swapped"):
        measure.launch_anchor_offset(out, ref, 8)


def test_launch_anchor_offset_rejects_an_inconsistent_launch():
    ref = np.arange(5) * 4 * NS
    spread = launched_edges([3] * 4, np.array([75, 75, 150, 75, 75]) * PS)
    with pytest.raises(MeasureError, match="spread"):
        measure.launch_anchor_offset(spread, ref, 16)

    out = launched_edges([3] * 4, 75 * PS)
    launched = np.searchsorted(out, ref[2])
    with pytest.raises(MeasureError, match="within one output period"):
        measure.launch_anchor_offset(np.delete(out, launched), ref, 16)
    with pytest.raises(MeasureError, match="no output edge follows"):
        measure.launch_anchor_offset(out[out < ref[-1]], ref, 16)
    with pytest.raises(MeasureError, match="within one output period"):
        measure.launch_anchor_offset(out[out > ref[0] + 1 * NS], ref, 16)


def test_launch_anchor_offset_rejects_garbled_input():
    ref = np.arange(5) * 4 * NS
    out = launched_edges([3] * 4, 75 * PS)
    for bad_out, bad_ref, n in [(None, ref, 16), (out, None, 16), ([], ref, 16), (out, ref[:1], 16),
                                (out[::-1], ref, 16), (out, ref[::-1], 16), (np.append(out, np.nan), ref, 16),
                                (out, ref, 1), (out, ref, 16.0), (out, ref, True)]:
        with pytest.raises(MeasureError):
            measure.launch_anchor_offset(bad_out, bad_ref, n)


# supply power

def test_power_constant_current_sign():
    t = np.linspace(0, 10 * NS, 101)
    drawn = measure.power(t, np.full(101, -1e-3), 0.7, 2 * NS, 8 * NS)
    assert drawn == pytest.approx(0.7e-3)
    assert measure.power(t, np.full(101, 1e-3), 0.7, 2 * NS, 8 * NS) == pytest.approx(-0.7e-3)


def test_power_ramp_window_between_samples():
    t = np.arange(0, 2.05 * NS, 0.1 * NS)
    i = -t / NS * 1e-3
    assert measure.power(t, i, 0.7, 0.25 * NS, 1.35 * NS) == pytest.approx(0.7 * 0.8e-3)


def test_power_of_pulses():
    # 1 mA for 25 % of each cycle
    t, i = trapezoid_wave([(0, 0), (0.5 * PS, -1e-3), (250 * PS, -1e-3), (250.5 * PS, 0), (1 * NS, 0)], step=0.5 * PS)
    t = np.concatenate([t, t[1:] + 1 * NS])
    i = np.concatenate([i, i[1:]])
    assert measure.power(t, i, 0.7, 0, 2 * NS) == pytest.approx(0.7 * 0.25e-3, rel=1e-3)


@pytest.mark.parametrize("t0, t1", [(-1 * NS, 5 * NS), (5 * NS, 11 * NS), (5 * NS, 5 * NS), (6 * NS, 5 * NS)])
def test_power_rejects_window_outside_data(t0, t1):
    t = np.linspace(0, 10 * NS, 101)
    with pytest.raises(MeasureError):
        measure.power(t, np.full(101, -1e-3), 0.7, t0, t1)


def test_power_rejects_garbled_input():
    t = np.linspace(0, 10 * NS, 101)
    i = np.full(101, -1e-3)
    with pytest.raises(MeasureError):
        measure.power(t, i[:-1], 0.7, 1 * NS, 2 * NS)
    with pytest.raises(MeasureError):
        measure.power(t, np.where(t > 5 * NS, np.nan, i), 0.7, 1 * NS, 2 * NS)
    with pytest.raises(MeasureError):
        measure.power(t, i, 0, 1 * NS, 2 * NS)


# ring bands

BANDS_LO = [2.6, 3.1, 3.75]
BANDS_HI = [3.3, 3.9, 4.4]
TARGETS = [3.0, 3.5, 4.0]


def test_band_figures():
    figures = measure.band_figures(BANDS_LO, BANDS_HI, TARGETS)
    assert figures["best_band"] == [0, 1, 2]
    assert figures["target_margin_pct"] == pytest.approx([10.0, 40 / 3.5, 6.25])
    assert figures["cover_margin_pct"] == pytest.approx(6.25)
    # overlaps 0.2 / 0.7 and 0.15 / 0.65, each over the narrower band
    assert figures["overlap_min_pct"] == pytest.approx(15 / 0.65)


def test_band_figures_order_does_not_matter():
    backwards = measure.band_figures(BANDS_LO[::-1], BANDS_HI[::-1], TARGETS[::-1])
    assert backwards["best_band"] == [0, 1, 2]
    assert backwards["cover_margin_pct"] == pytest.approx(6.25)
    assert backwards["overlap_min_pct"] == pytest.approx(15 / 0.65)

    shuffled = measure.band_figures([3.1, 3.75, 2.6], [3.9, 4.4, 3.3], [4.0, 3.0, 3.5])
    assert shuffled["best_band"] == [1, 2, 0]
    assert shuffled["cover_margin_pct"] == pytest.approx(6.25)
    assert shuffled["overlap_min_pct"] == pytest.approx(15 / 0.65)


def test_band_figures_worst_overlap_in_either_position():
    low_first = measure.band_figures([2.6, 3.2, 3.7], [3.3, 3.9, 4.4], TARGETS)
    low_last = measure.band_figures([2.6, 3.1, 3.8], [3.4, 3.9, 4.4], TARGETS)
    assert low_first["overlap_min_pct"] == pytest.approx(10 / 0.7)
    assert low_last["overlap_min_pct"] == pytest.approx(10 / 0.6)


def test_band_figures_target_outside_every_band():
    figures = measure.band_figures(BANDS_LO, BANDS_HI, TARGETS + [5.0])
    assert figures["best_band"][-1] == 2
    assert figures["cover_margin_pct"] == pytest.approx(-12.0)


def test_band_figures_gap_gives_negative_overlap():
    figures = measure.band_figures([2.6, 3.1, 3.75], [3.3, 3.6, 4.4], TARGETS)
    assert figures["overlap_min_pct"] == pytest.approx(-30.0)


@pytest.mark.parametrize("low, high, targets", [
    ([2.6, 3.1], [3.3, 3.9, 4.4], TARGETS),
    ([2.6], [3.3], TARGETS),
    ([2.6, 4.0], [3.3, 3.9], TARGETS),
    ([2.6, 3.1], [3.3, np.nan], TARGETS),
    ([2.6, 3.1], [3.3, 3.9], []),
    ([-2.6, 3.1], [3.3, 3.9], TARGETS),
])
def test_band_figures_rejects_garbled_input(low, high, targets):
    with pytest.raises(MeasureError):
        measure.band_figures(low, high, targets)


def test_kvco():
    gain, relative = measure.kvco(3e9, 4e9, 0.15, 0.55)
    assert gain == pytest.approx(2.5e9)
    assert relative == pytest.approx(2.5e9 / 3.5e9)
    assert measure.kvco(4e9, 3e9, 0.55, 0.15) == pytest.approx((2.5e9, 2.5e9 / 3.5e9))
    for bad in [(3e9, 4e9, 0.3, 0.3), (3e9, np.nan, 0.15, 0.55), (0, 4e9, 0.15, 0.55)]:
        with pytest.raises(MeasureError):
            measure.kvco(*bad)


# start-up

T = 250 * PS
SMALL = (T, 0.2, 0.5)
FULL = (T, 0.0, 0.7)


def start_of(cycles, index, start):
    return start + sum(period for period, _, _ in cycles[:index])


def test_start_time():
    cycles = [SMALL] * 3 + [FULL, (1.2 * T, 0.0, 0.7), FULL, FULL, (T, 0.15, 0.55)] + [FULL] * 6
    t, v = wave_of_cycles(cycles, start=1.3 * NS)
    found = measure.start_time(t, v, 0.35, 1 * NS, T, 0.0, 0.7)
    assert found == pytest.approx(start_of(cycles, 8, 1.3 * NS) - 1 * NS, abs=1e-15)


def test_start_time_needs_both_rails():
    cycles = [FULL] * 2 + [(T, 0.1, 0.7)] + [FULL] * 5
    t, v = wave_of_cycles(cycles, start=1.3 * NS)
    found = measure.start_time(t, v, 0.35, 1 * NS, T, 0.0, 0.7)
    assert found == pytest.approx(start_of(cycles, 3, 1.3 * NS) - 1 * NS, abs=1e-15)


def test_start_time_period_tolerance():
    cycles = [SMALL] + [(1.05 * T, 0.0, 0.7)] * 5
    t, v = wave_of_cycles(cycles, start=1.3 * NS)
    assert measure.start_time(t, v, 0.35, 1 * NS, T, 0.0, 0.7) == pytest.approx(0.3 * NS + T, abs=1e-15)
    with pytest.raises(MeasureError, match="no four"):
        measure.start_time(t, v, 0.35, 1 * NS, 2 * T, 0.0, 0.7)


def test_start_time_ignores_edges_before_enable():
    t, v = wave_of_cycles([FULL] * 12, start=0.5 * NS)
    assert measure.start_time(t, v, 0.35, 0.9 * NS, T, 0.0, 0.7) == pytest.approx(0.1 * NS, abs=1e-15)


def test_start_time_never_starts():
    t, v = wave_of_cycles([SMALL] * 10 + [FULL] * 3, start=1.3 * NS)
    with pytest.raises(MeasureError, match="no four"):
        measure.start_time(t, v, 0.35, 1 * NS, T, 0.0, 0.7)


def test_start_time_rejects_garbled_input():
    t, v = wave_of_cycles([FULL] * 6, start=1.3 * NS)
    with pytest.raises(MeasureError):
        measure.start_time(t, v, 0.8, 1 * NS, T, 0.0, 0.7)
    with pytest.raises(MeasureError):
        measure.start_time(t, v, 0.35, 10 * NS, T, 0.0, 0.7)
    with pytest.raises(MeasureError):
        measure.start_time(t, v, 0.35, 1 * NS, -T, 0.0, 0.7)
    with pytest.raises(MeasureError):
        measure.start_time(t[::-1], v, 0.35, 1 * NS, T, 0.0, 0.7)


# model agreement

def settling(shape, size=16, step=20 * PS, beta=0.18):
    k = np.arange(size)
    if shape == "decay":
        return step * (1 - beta) ** k
    return step * (1 - (1 - beta) ** (k + 1))


def test_step_response_error_offset_only():
    after = settling("decay")
    wobble = np.tile([1, -1], 8) * PS
    e_tr = np.concatenate([3 * PS + wobble, 3 * PS + after])
    e_model = np.concatenate([-5 * PS - wobble, -5 * PS + after])
    assert measure.step_response_error(e_tr, e_model) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("gain", [0.7, 1.3])
def test_step_response_error_gain(gain):
    rng = np.random.default_rng(7)
    before = rng.normal(0, 0.1 * PS, 16)
    after = settling("rise")
    e_tr = np.concatenate([before, after]) + 2 * PS
    e_model = np.concatenate([before, gain * after])
    # offset and noise before the step cancel, so only the gain error is left
    assert measure.step_response_error(e_tr, e_model) == pytest.approx(30.0, abs=0.5)


def test_step_response_error_first_cycle_is_left_out_of_the_scale():
    after = settling("decay")
    e_tr = np.concatenate([np.zeros(16), after])
    e_model = np.concatenate([np.zeros(16), 0.7 * after])
    expected = 100 * 0.3 * after[0] / after[1]
    assert measure.step_response_error(e_tr, e_model) == pytest.approx(expected)


def test_step_response_error_rejects_garbled_input():
    after = settling("decay")
    e_tr = np.concatenate([np.zeros(16), after])
    with pytest.raises(MeasureError):
        measure.step_response_error(e_tr, e_tr[:-1])
    with pytest.raises(MeasureError):
        measure.step_response_error(e_tr[:17], e_tr[:17])
    with pytest.raises(MeasureError):
        measure.step_response_error(np.zeros(32), np.zeros(32))
    with pytest.raises(MeasureError):
        measure.step_response_error(np.where(np.arange(32) == 20, np.nan, e_tr), e_tr)
    with pytest.raises(MeasureError):
        measure.step_response_error(e_tr, e_tr, pre=0)


# lag residual between the reference and feedback paths

def test_lag_residual_known_answer():
    refp = np.arange(10) * 4 * NS + 1 * NS
    ring = refp - 3 * PS
    ref = refp + 40 * PS
    fb = ring + 36 * PS
    assert measure.lag_residual(ref, refp, fb, ring, 100 * PS) == pytest.approx(4 * PS, abs=1e-15)


def test_lag_residual_sign_follows_the_slower_path():
    refp = np.arange(8) * 4 * NS
    faster = measure.lag_residual(refp + 30 * PS, refp, refp + 45 * PS, refp, 100 * PS)
    slower = measure.lag_residual(refp + 45 * PS, refp, refp + 30 * PS, refp, 100 * PS)
    assert faster == pytest.approx(-15 * PS, abs=1e-15)
    assert slower == pytest.approx(15 * PS, abs=1e-15)


def test_lag_after_takes_the_last_source_edge_before():
    sources = np.array([0.0, 250 * PS, 500 * PS])
    edges = np.array([290 * PS, 520 * PS])
    assert measure.lag_after(edges, sources, 100 * PS) == pytest.approx([40 * PS, 20 * PS], abs=1e-15)


def test_lag_after_leaves_out_edges_beyond_max_lag():
    assert measure.lag_after(np.array([1 * NS]), np.array([0.5 * NS]), 100 * PS).size == 0


def test_lag_residual_without_edges_fails():
    refp = np.arange(4) * 4 * NS
    with pytest.raises(MeasureError):
        measure.lag_residual(refp + 300 * PS, refp, refp + 30 * PS, refp, 100 * PS)
    with pytest.raises(MeasureError):
        measure.lag_residual(np.array([]), refp, refp + 30 * PS, refp, 100 * PS)
    with pytest.raises(MeasureError):
        measure.lag_residual(refp + 30 * PS, refp, refp + 30 * PS, refp, -1 * PS)


# spread of one path's lag

def test_lag_spread_known_answer():
    refp = np.arange(6) * 4 * NS + 1 * NS
    lags = np.array([35.6, 35.8, 48.4, 51.1, 49.0, 50.2]) * PS
    mean, least, greatest = measure.lag_spread(refp + lags, refp, 100 * PS)
    assert mean == pytest.approx(np.mean(lags), abs=1e-15)
    assert least == pytest.approx(35.6 * PS, abs=1e-15)
    assert greatest == pytest.approx(51.1 * PS, abs=1e-15)


def test_lag_spread_picks_the_extremes_in_either_order():
    refp = np.arange(4) * 4 * NS
    for lags in ([30.0, 40.0, 45.0, 60.0], [60.0, 45.0, 40.0, 30.0]):
        _, least, greatest = measure.lag_spread(refp + np.array(lags) * PS, refp, 100 * PS)
        assert (least, greatest) == pytest.approx((30 * PS, 60 * PS), abs=1e-15)


def test_lag_spread_takes_the_last_ring_edge_before():
    ring = np.arange(40) * 250 * PS
    fb = ring[[3, 19, 35]] + 36 * PS
    assert measure.lag_spread(fb, ring, 100 * PS) == pytest.approx((36 * PS,) * 3, abs=1e-15)


def test_lag_spread_with_swapped_inputs_fails():
    refp = np.arange(5) * 4 * NS + 1 * NS
    with pytest.raises(MeasureError):
        measure.lag_spread(refp, refp + 40 * PS, 100 * PS)
    with pytest.raises(MeasureError):
        measure.lag_spread(refp[1:], refp[:-1] + 40 * PS, 100 * PS)


def test_lag_spread_with_a_missing_edge_fails():
    refp = np.arange(5) * 4 * NS + 1 * NS
    ref = refp + 40 * PS
    with pytest.raises(MeasureError):
        measure.lag_spread(ref, np.delete(refp, 2), 100 * PS)
    with pytest.raises(MeasureError):
        measure.lag_spread(np.array([]), refp, 100 * PS)
    with pytest.raises(MeasureError):
        measure.lag_spread(ref, np.array([]), 100 * PS)


def test_lag_spread_rejects_garbled_input():
    refp = np.arange(5) * 4 * NS + 1 * NS
    with pytest.raises(MeasureError):
        measure.lag_spread(np.where(np.arange(5) == 2, np.nan, refp + 40 * PS), refp, 100 * PS)
    with pytest.raises(MeasureError):
        measure.lag_spread(refp[::-1] + 40 * PS, refp, 100 * PS)
    with pytest.raises(MeasureError):
        measure.lag_spread(refp + 40 * PS, refp, -1 * PS)
