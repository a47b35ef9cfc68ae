"""Ring tuning curves fitted from measured (band, vctrl, frequency) points."""

import math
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

    Bands measured at every vctrl of the grid (the union of all measured voltages) set the curve's shape.
    A band measured at fewer voltages takes the shape of its neighbours, interpolated by band index, and
    an offset and a scale in ln f fitted to its own points.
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

    missing = [band for band in range(BANDS) if len(by_band.get(band, {})) < 2]
    if missing:
        raise ValueError(f"bands {missing} have fewer than two measured points")

    grid = sorted({vctrl for measured in by_band.values() for vctrl in measured})
    shape_bands = [band for band in range(BANDS) if len(by_band[band]) == len(grid)]
    if not shape_bands:
        raise ValueError("no band is measured at every vctrl of the grid, so the curve has no shape")

    # shape of each measured band, 0 at the grid's first point and 1 at its last
    shapes = {}
    for band in shape_bands:
        row = np.array([by_band[band][vctrl] for vctrl in grid])
        span = row[-1] - row[0]
        if span <= 0:
            raise ValueError(f"band {band} does not rise from {grid[0]} to {grid[-1]} V")
        shapes[band] = (row - row[0]) / span

    table = []
    for band in range(BANDS):
        if band in shapes:
            table.append(tuple(by_band[band][vctrl] for vctrl in grid))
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
