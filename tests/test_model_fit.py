"""Ring fit of the loop model."""

import math

import numpy as np
import pytest

from model import fit_ring

GRID = (0.05, 0.15, 0.25, 0.35, 0.45, 0.55)
SHAPE_BANDS = (0, 7, 15)


def known_frequency(band, vctrl):
    # separable in ln f, so every band has exactly the same normalised shape
    return 1.8e9 * (1 + 0.02 * band) * (1 + 2.5 / (1 + math.exp(-(vctrl - 0.3) / 0.05)))


def known_points(grid=GRID):
    points = [(band, vctrl, known_frequency(band, vctrl)) for band in range(16) for vctrl in (0.15, 0.55)]
    points += [(band, vctrl, known_frequency(band, vctrl)) for band in SHAPE_BANDS for vctrl in grid
               if vctrl not in (0.15, 0.55)]
    return points


def test_fit_passes_through_every_measured_point():
    fit = fit_ring(known_points())
    for band, vctrl, frequency in known_points():
        assert fit.frequency(band, vctrl) == pytest.approx(frequency, rel=1e-9)


def test_two_point_band_takes_its_neighbours_shape():
    fit = fit_ring(known_points())
    for band in (3, 11):
        for vctrl in (0.25, 0.35, 0.45):
            assert fit.frequency(band, vctrl) == pytest.approx(known_frequency(band, vctrl), rel=1e-9)


def test_fit_between_points_and_kvco():
    fit = fit_ring(known_points())
    for vctrl in (0.2, 0.3, 0.4):
        assert fit.frequency(5, vctrl) == pytest.approx(known_frequency(5, vctrl), rel=0.05)

    # kvco is the fitted curve's own slope, positive and of the right size
    for vctrl in (0.1, 0.27, 0.33, 0.5, 0.6):
        step = 1e-6
        numeric = (fit.frequency(9, vctrl + step) - fit.frequency(9, vctrl - step)) / (2 * step)
        assert fit.kvco(9, vctrl) == pytest.approx(numeric, rel=1e-4)
    analytic = (known_frequency(9, 0.3 + 1e-6) - known_frequency(9, 0.3 - 1e-6)) / 2e-6
    assert fit.kvco(9, 0.3) == pytest.approx(analytic, rel=0.25)


def test_fit_is_monotonic():
    fit = fit_ring(known_points())
    sweep = [fit.frequency(band, vctrl) for band in (0, 8) for vctrl in np.linspace(0.0, 0.7, 141)]
    assert np.all(np.diff(sweep[:141]) > 0) and np.all(np.diff(sweep[141:]) > 0)


def test_scaled_fit():
    fit = fit_ring(known_points())
    assert fit.scaled(0.5).frequency(4, 0.33) == pytest.approx(0.5 * fit.frequency(4, 0.33), rel=1e-12)
    with pytest.raises(ValueError):
        fit.scaled(0.0)


@pytest.mark.parametrize("case", ["missing band", "one point", "negative", "nan", "duplicate", "no shape",
                                  "bad band", "short tuple", "falling"])
def test_fit_rejects_bad_points(case):
    points = known_points()
    if case == "missing band":
        points = [point for point in points if point[0] != 4]
    elif case == "one point":
        points = [point for point in points if not (point[0] == 4 and point[1] == 0.55)]
    elif case == "negative":
        points[5] = (points[5][0], points[5][1], -1e9)
    elif case == "nan":
        points[5] = (points[5][0], math.nan, points[5][2])
    elif case == "duplicate":
        points.append(points[0])
    elif case == "no shape":
        points = [point for point in points if point[1] in (0.15, 0.55)] + [(0, 0.35, 3e9), (1, 0.25, 2e9)]
    elif case == "bad band":
        points.append((16, 0.35, 3e9))
    elif case == "short tuple":
        points.append((3, 0.35))
    elif case == "falling":
        points = [(band, vctrl, 1e10 - frequency if band == 7 else frequency) for band, vctrl, frequency in points]
    with pytest.raises(ValueError):
        fit_ring(points)


def test_ring_lookup_rejects_a_bad_band():
    with pytest.raises(ValueError):
        fit_ring(known_points()).frequency(16, 0.3)
