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


def test_unmeasured_bands_come_from_the_shape_bands():
    points = [(band, vctrl, known_frequency(band, vctrl)) for band in SHAPE_BANDS for vctrl in GRID]
    fit = fit_ring(points)
    for band in (1, 3, 8, 11, 14):
        for vctrl in GRID:
            assert fit.frequency(band, vctrl) == pytest.approx(known_frequency(band, vctrl), rel=2e-3)

    # bands follow their index, so an order swap of two shape bands shows
    swapped = [(7 if band == 15 else 15 if band == 7 else band, vctrl, f) for band, vctrl, f in points]
    assert fit_ring(swapped).frequency(11, 0.35) != pytest.approx(known_frequency(11, 0.35), rel=2e-3)


def test_unmeasured_band_needs_a_rising_interpolation():
    points = [(band, vctrl, known_frequency(band, vctrl)) for band in (0, 15) for vctrl in GRID]
    points += [(7, vctrl, known_frequency(7, 0.3) * (1 + 0.01 * k)) for k, vctrl in enumerate(GRID)]
    points = [(band, vctrl, f if band != 0 or vctrl > 0.4 else f * 3) for band, vctrl, f in points]
    with pytest.raises(ValueError):
        fit_ring(points)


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
        # band 0 gone, so bands 0 to 6 lie below every fully measured band
        points = [point for point in points if point[0] != 0]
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


# block figures

from model import Params, fitted_params  # noqa: E402
from model.fit import (PUMP_POINTS_MV, filter_capacitance, fit_delivery, fit_pfd, fit_preset,  # noqa: E402
                       fit_pump, fit_window)

CODE_UA = (7.5, 10.5, 15.0, 21.0)


def pump_values(up_slope=-2.0, down_slope=1.0):
    """Known DC currents: up falls and down rises with vctrl, trim adds 1/44 of Icp per LSB."""
    values = {}
    for code, icp in enumerate(CODE_UA):
        for mv in PUMP_POINTS_MV:
            v = mv / 1000
            values[f"iup_c{code}_v{mv // 10}_ua"] = icp * (1 + up_slope * (v - 0.35) / 10) + 0.1
            values[f"idn_c{code}_v{mv // 10}_ua"] = icp * (1 + down_slope * (v - 0.35) / 10) - 0.1
    values["iup_trim_plus_ua"] = 15.1 + 31 * 15.0 / 44
    values["idn_trim_minus_ua"] = 14.9 + 31 * 15.0 / 44
    return values


def test_pump_fit_known_answer():
    fitted = fit_pump(pump_values(), reset_overlap_ps=40.0)
    assert fitted["pump_grid_v"] == (0.15, 0.25, 0.35, 0.45, 0.55)
    assert fitted["iup_a"][2][2] == pytest.approx(15.1e-6)
    assert fitted["idn_a"][2][2] == pytest.approx(14.9e-6)
    assert fitted["iup_a"][0][0] == pytest.approx((7.5 * 1.04 + 0.1) * 1e-6)
    assert fitted["idn_a"][3][4] == pytest.approx((21.0 * 1.02 - 0.1) * 1e-6)
    # one LSB is 1/44 of Icp for 40 ps, so 0.909 ps
    assert fitted["trim_step_ps"] == pytest.approx(40.0 / 44, rel=1e-6)


@pytest.mark.parametrize("case", ["missing", "nan", "text", "negative", "trim backwards", "bad overlap"])
def test_pump_fit_rejects_garbled_values(case):
    values, overlap = pump_values(), 40.0
    if case == "missing":
        del values["idn_c3_v45_ua"]
    elif case == "nan":
        values["iup_c1_v25_ua"] = math.nan
    elif case == "text":
        values["iup_c1_v25_ua"] = "12.0"
    elif case == "negative":
        values["idn_c0_v15_ua"] = -3.0
    elif case == "trim backwards":
        values["iup_trim_plus_ua"] = 14.0
    elif case == "bad overlap":
        overlap = 0.0
    with pytest.raises(ValueError):
        fit_pump(values, overlap)


PFD = {"reset_ps": 38.0, "updn_gain_at_zero": 1.04, "updn_offset_ps": -0.5, "near_lo_ps": -30.0, "near_hi_ps": 31.0,
       "bb_offset_ps": 0.4}


def test_pfd_fit_known_answer():
    fitted = fit_pfd(PFD)
    assert fitted == {"reset_overlap_ps": 38.0, "pfd_gain": 1.04, "pfd_width_offset_ps": -0.5, "near_low_ps": -30.0,
                      "near_high_ps": 31.0, "bb_offset_ps": 0.4}


@pytest.mark.parametrize("change", [{"reset_ps": None}, {"near_lo_ps": 2.0}, {"near_hi_ps": -1.0},
                                    {"updn_gain_at_zero": 0.0}, {"bb_offset_ps": math.inf}])
def test_pfd_fit_rejects_garbled_values(change):
    values = {**PFD, **change}
    values = {name: value for name, value in values.items() if value is not None}
    with pytest.raises(ValueError):
        fit_pfd(values)


def window(open_delay, close_delay, n):
    period = 4000.0 / n
    return {"window_open_ps": -period / 4 + open_delay, "window_close_ps": period / 4 + close_delay,
            "ring_period_ps": period}


def test_window_fit_takes_the_delays_against_a_quarter_period():
    by_n = {12: window(20.0, 10.0, 12), 14: window(22.0, 12.0, 14), 16: window(24.0, 14.0, 16)}
    fitted = fit_window(by_n)
    assert fitted["window_open_delay_ps"] == pytest.approx(22.0)
    assert fitted["window_close_delay_ps"] == pytest.approx(12.0)

    # a swapped window, or one that misses the replaced edge, is refused
    swapped = {16: {"window_open_ps": 70.0, "window_close_ps": -60.0, "ring_period_ps": 250.0}}
    with pytest.raises(ValueError):
        fit_window(swapped)
    with pytest.raises(ValueError):
        fit_window({16: window(80.0, 10.0, 16)})
    with pytest.raises(ValueError):
        fit_window({})


PRESET = {"tap_psel0_v": 0.35, "rise_psel0_ns": 13.0, "fall_tau_psel0_ns": 36.0,
          "tap_psel1_v": 0.455, "rise_psel1_ns": 26.0, "fall_tau_psel1_ns": 25.2}


def test_preset_fit_known_answer():
    fitted = fit_preset(PRESET, 0.7)
    assert fitted["preset_fraction"] == pytest.approx(0.5)
    assert fitted["preset_psel_fraction"] == pytest.approx(0.65)
    assert fitted["preset_rise_tau_s"] == pytest.approx(13e-9 / math.log(175))
    assert fitted["preset_psel_rise_tau_s"] == pytest.approx(26e-9 / math.log(227.5))
    assert fitted["preset_fall_tau_s"] == pytest.approx(36e-9)
    assert fitted["preset_psel_fall_tau_s"] == pytest.approx(25.2e-9)
    with pytest.raises(ValueError):
        fit_preset({**PRESET, "tap_psel1_v": 0.8}, 0.7)
    with pytest.raises(ValueError):
        fit_preset({name: value for name, value in PRESET.items() if name != "rise_psel1_ns"}, 0.7)


LF = """* filter
.subckt lf vctrl preset psel vdd vssr
C1 vctrl vssr {1p*cspread}
Cw_tap tap vssr {wire_ff*cspread*1e-15}
Cw_vctrl vctrl vssr {wire_ff*cspread*1e-15}
.ends lf
.subckt other a vssr
C9 vctrl vssr {5p*cspread}
.ends other
"""


def test_filter_capacitance_from_the_netlist():
    assert filter_capacitance(LF, 1.2, 0.15) == pytest.approx(1.2e-12 + 0.18e-15)
    assert filter_capacitance(LF.replace("{1p*cspread}", "{750f*cspread}"), 0.8, 0.0) == pytest.approx(0.6e-12)
    with pytest.raises(ValueError):
        filter_capacitance(LF.replace("{1p*cspread}", "1p"), 1.0, 0.15)
    with pytest.raises(ValueError):
        filter_capacitance(LF.replace(".subckt lf", ".subckt lf_old"), 1.0, 0.15)
    with pytest.raises(ValueError):
        filter_capacitance(LF.replace("C1 vctrl vssr {1p*cspread}\n", "").replace("Cw_vctrl", "Cw_other")
                           .replace("vctrl vssr {wire", "other vssr {wire"), 1.0, 0.15)


def test_delivery_from_the_gain_deck():
    windows = {n: window(20.0, 10.0, n) for n in (12, 14, 16)}
    params = fitted_params("tt", 0.7, known_points(), pump_values(), PFD, windows, PRESET, 1e-12)
    assert params.pump_delivery == 1.0 and params.injection_share == 1.0

    # code 3 at 0.25 V: up 21 (1 + 0.02) + 0.1, down 21 (1 - 0.01) - 0.1 uA, mean 21.105 uA
    mean = 21.105e-6
    assert sum(params.pump_currents(3, 0.25)) / 2 == pytest.approx(mean)
    gain = 0.83 * params.pfd_gain * mean * 1e6
    assert fit_delivery({"charge_gain_ua": gain}, params, 3, 0.25) == pytest.approx(0.83)

    # trim -8 adds 8 LSB of code 3's current to the down side, so the mean switched current rises by half of it
    added = 8 * params.trim_step_ps / params.reset_overlap_ps * params.icp(3)
    trimmed = 0.83 * params.pfd_gain * (mean + added / 2) * 1e6
    assert fit_delivery({"charge_gain_ua": trimmed}, params, 3, 0.25, 32 + 8) == pytest.approx(0.83)
    with pytest.raises(ValueError):
        fit_delivery({"charge_gain_ua": -gain}, params, 3, 0.25)
    with pytest.raises(ValueError):
        fit_delivery({"charge_gain_ua": 3 * gain}, params, 3, 0.25)
    with pytest.raises(ValueError):
        fit_delivery({"charge_zero_fc": 0.1}, params, 3, 0.25)


def test_fitted_params_round_trip():
    windows = {n: window(20.0, 10.0, n) for n in (12, 14, 16)}
    params = fitted_params("ss", 0.665, known_points(), pump_values(), PFD, windows, PRESET, 1.2e-12)
    assert params.corner == "ss" and params.capacitance_f == 1.2e-12
    assert params.icp(2) == pytest.approx(15.0e-6)
    assert params.pump_currents(1, 0.15) == pytest.approx(((10.5 * 1.04 + 0.1) * 1e-6, (10.5 * 0.98 - 0.1) * 1e-6))
    assert params.pump_currents(1, 0.7) == params.pump_currents(1, 0.55)
    assert params.window_ps(250e-12) == pytest.approx((-42.5, 72.5))
    again = Params.from_json(params.to_json())
    assert again == params
    assert again.ring.frequency(6, 0.31) == params.ring.frequency(6, 0.31)

    with pytest.raises(ValueError):
        Params.from_json(params.to_json().replace('"trim_step_ps"', '"trim_ps"'))
    with pytest.raises(ValueError):
        Params.from_json(params.to_json()[:-20])


# ring plateaus

def square(frequencies, bounds, step=0.2e-12):
    """A 0 to 1 V wave with steep edges whose frequency changes at each bound."""
    time = np.arange(0.0, bounds[-1], step)
    phase = np.zeros_like(time)
    for k in range(1, len(time)):
        index = np.searchsorted(bounds, time[k], side="right")
        phase[k] = phase[k - 1] + frequencies[min(index, len(frequencies) - 1)] * step
    wave = np.clip(0.5 + 80 * np.sin(2 * np.pi * phase), 0.0, 1.0)
    return time, wave


def test_plateau_frequencies_known_answer():
    from bench.measure import MeasureError
    from bench.model import plateau_frequencies

    time, wave = square((2.0e9, 5.0e9), (2e-9, 4e-9))
    found = plateau_frequencies(time, wave, 0.5, [(0.3e-9, 1.95e-9), (2.35e-9, 3.95e-9)])
    assert found == pytest.approx([2.0e9, 5.0e9], rel=2e-3)

    # a window with too few edges, or one across the change, is refused
    with pytest.raises(MeasureError):
        plateau_frequencies(time, wave, 0.5, [(0.3e-9, 0.9e-9)])
    with pytest.raises(MeasureError):
        plateau_frequencies(time, wave, 0.5, [(1.0e-9, 3.0e-9)])
