import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import quad  # noqa: E402
from bench.measure import MeasureError  # noqa: E402

PS = 1e-12
PERIOD = 250 * PS


def square(high, period=PERIOD, delay=0.0, cycles=6, rise=10 * PS, fall=40 * PS, step=0.25 * PS):
    """A clock that starts rising at delay + k * period, stays high for `high` (mid-swing to mid-swing)."""
    corners = [(0.0, 0.0)]
    for k in range(cycles):
        start = delay + k * period + PS
        corners += [(start, 0.0), (start + rise, 1.0), (start + rise / 2 + high - fall / 2, 1.0),
                    (start + rise / 2 + high + fall / 2, 0.0)]
    corners.append((delay + cycles * period + 2 * PS, 0.0))
    times = np.array([time for time, _ in corners])
    values = np.array([value for _, value in corners])
    grid = np.union1d(np.arange(0, times[-1], step), times)
    return grid, np.interp(grid, times, values)


# duty

def test_duty_of_slow_fall_clock():
    # 60 % high with a fall four times slower than the rise; a swapped edge would read 40 %
    t, v = square(150 * PS)
    duty = quad.duty_cycles(t, v, 0.5)
    assert duty.size == 5
    assert duty == pytest.approx(60.0, abs=0.01)


def test_duty_ignores_cycles_before_t0():
    t, v = square(125 * PS)
    assert quad.duty_cycles(t, v, 0.5, t0=2 * PERIOD).size == 3
    assert quad.duty_cycles(t, v, 0.5, t0=2 * PERIOD) == pytest.approx(50.0, abs=0.01)


def test_duty_rejects_glitch_and_short_record():
    t, v = square(125 * PS)
    glitch = (t > 3.1 * PERIOD) & (t < 3.12 * PERIOD)
    v = v.copy()
    v[glitch] = 0.0
    with pytest.raises(MeasureError):
        quad.duty_cycles(t, v, 0.5)
    with pytest.raises(MeasureError):
        quad.duty_cycles(t, v, 0.5, t0=5 * PERIOD)
    with pytest.raises(MeasureError):
        quad.duty_cycles(t[:10], np.array(["x"] * 10), 0.5)


# spacing

def quadrature(delays, cycles=6):
    return [np.arange(cycles) * PERIOD + delay for delay in delays]


def test_spacing_of_ideal_quadrature_is_zero():
    errors = quad.spacing_errors(quadrature([0, 62.5 * PS, 125 * PS, 187.5 * PS]))
    assert errors.shape == (5, 4)
    assert errors == pytest.approx(0.0, abs=1e-9)


def test_spacing_names_the_late_output():
    # ck90 7 ps late: +10.08 degrees into it, -10.08 out of it, sign and place both checked
    late = 7 * PS * 360 / PERIOD
    errors = quad.spacing_errors(quadrature([0, 69.5 * PS, 125 * PS, 187.5 * PS]))
    assert np.mean(errors, axis=0) == pytest.approx([0.0, late, -late, 0.0], abs=1e-9)


def test_spacing_wraps_from_the_last_output():
    late = 5 * PS * 360 / PERIOD
    errors = quad.spacing_errors(quadrature([0, 62.5 * PS, 125 * PS, 192.5 * PS]))
    assert np.mean(errors, axis=0) == pytest.approx([-late, 0.0, 0.0, late], abs=1e-9)


def test_spacing_skips_the_cycle_without_all_outputs():
    rises = quadrature([0, 62.5 * PS, 125 * PS, 187.5 * PS])
    rises[3] = rises[3][:-2]
    assert quad.spacing_errors(rises).shape == (4, 4)


def test_spacing_fails_on_missing_or_garbled_edges():
    with pytest.raises(MeasureError):
        quad.spacing_errors([np.arange(6) * PERIOD, np.array([])] + quadrature([125 * PS, 187.5 * PS]))
    with pytest.raises(MeasureError):
        quad.spacing_errors(quadrature([0, 62.5 * PS]) + [None, np.arange(4) * PERIOD])
    with pytest.raises(MeasureError):
        quad.spacing_errors([np.array([3, 2, 1]) * PERIOD] + quadrature([62.5 * PS, 125 * PS, 187.5 * PS]))
    with pytest.raises(MeasureError):
        quad.spacing_errors(quadrature([0]))


# worst and search

def test_worst_abs_in_both_orders():
    assert quad.worst_abs([1.5, -2.5]) == (-2.5, 1)
    assert quad.worst_abs([-2.5, 1.5]) == (-2.5, 0)
    assert quad.worst_abs([0.5, 3.0, -1.0]) == (3.0, 1)
    with pytest.raises(MeasureError):
        quad.worst_abs([])
    with pytest.raises(MeasureError):
        quad.worst_abs([1.0, math.nan])


def test_next_vctrl_lands_on_an_exponential_curve():
    def curve(v):
        return 2e9 * math.exp(3 * v)
    target = curve(0.4)
    assert quad.next_vctrl([(0.25, curve(0.25)), (0.45, curve(0.45))], target) == pytest.approx(0.4, abs=1e-9)
    assert quad.next_vctrl([(0.45, curve(0.45)), (0.25, curve(0.25))], target) == pytest.approx(0.4, abs=1e-9)


def test_next_vctrl_fails_without_slope_or_points():
    with pytest.raises(MeasureError):
        quad.next_vctrl([(0.3, 4e9)], 4e9)
    with pytest.raises(MeasureError):
        quad.next_vctrl([(0.3, 4e9), (0.4, 4e9)], 4.1e9)
    with pytest.raises(MeasureError):
        quad.next_vctrl([(0.3, 3e9), (0.4, -4e9)], 4e9)
    with pytest.raises(MeasureError):
        quad.next_vctrl([(0.3, 3e9), ("x", 4e9)], 4e9)
