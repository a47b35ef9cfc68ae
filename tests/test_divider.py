import math
from types import SimpleNamespace

import numpy as np
import pytest

from bench import divider
from bench.measure import MeasureError


def edges(time, rises, width):
    """A 0 to 1 V waveform with 2 ps ramps, high for `width` after each rising crossing."""
    wave = np.zeros_like(time)
    for start in rises:
        wave = np.maximum(wave, np.clip((time - start) / 2e-12 + 0.5, 0, 1) * np.clip((start + width - time) / 2e-12 + 0.5, 0, 1))
    return wave


# reach of the phase reset

def test_window_sides_centred_window():
    sides = divider.window_sides(60.0, 66.0, 252.0)
    assert sides["early_ps"] == pytest.approx(60.0)
    assert sides["late_ps"] == pytest.approx(66.0)
    assert sides["margin_t5_ps"] == pytest.approx(60.0 - 50.4)


def test_window_sides_takes_the_short_side_in_either_order():
    assert divider.window_sides(40.0, 70.0, 250.0)["margin_t5_ps"] == pytest.approx(-10.0)
    assert divider.window_sides(70.0, 40.0, 250.0)["margin_t5_ps"] == pytest.approx(-10.0)
    assert divider.window_sides(70.0, 40.0, 250.0)["early_ps"] == pytest.approx(70.0)


def test_window_sides_early_reach_ends_half_a_period_before_the_close():
    sides = divider.window_sides(80.0, 90.0, 250.0)
    assert sides["early_ps"] == pytest.approx(35.0)
    assert sides["margin_t5_ps"] == pytest.approx(-15.0)


@pytest.mark.parametrize("values", [(None, 60.0, 250.0), (60.0, "late", 250.0), (60.0, math.nan, 250.0),
                                    (60.0, 60.0, 0.0), (60.0, 60.0, -250.0), (True, 60.0, 250.0)])
def test_window_sides_refuses_garbled_input(values):
    with pytest.raises(MeasureError):
        divider.window_sides(*values)


def test_worst_picks_the_least_in_any_order():
    assert divider.worst({12: 5.0, 14: -3.0, 16: 2.0}, "margin") == (14, -3.0)
    assert divider.worst({16: 2.0, 14: -3.0, 12: 5.0}, "margin") == (14, -3.0)


@pytest.mark.parametrize("values", [{}, {12: math.nan}, {12: 1.0, 14: None}])
def test_worst_refuses_empty_or_garbled(values):
    with pytest.raises(MeasureError):
        divider.worst(values, "margin")


# vctrl for a target frequency

LEVELS = 0.15 + 0.05 * np.arange(9)


def test_vctrl_for_a_quadratic_tuning_curve():
    frequencies = 1e9 + 20e9 * LEVELS ** 2
    assert divider.vctrl_for(3e9, LEVELS, frequencies) == pytest.approx(math.sqrt(0.1), abs=1e-3)
    assert divider.vctrl_for(4e9, LEVELS, frequencies) == pytest.approx(math.sqrt(0.15), abs=1e-3)


def test_vctrl_for_outside_the_staircase_is_none():
    frequencies = 1e9 + 10e9 * LEVELS
    assert divider.vctrl_for(7e9, LEVELS, frequencies) is None
    assert divider.vctrl_for(2e9, LEVELS, frequencies) is None


def test_vctrl_for_refuses_a_falling_curve_or_unpaired_data():
    with pytest.raises(MeasureError):
        divider.vctrl_for(3e9, LEVELS, (1e9 + 10e9 * LEVELS)[::-1])
    with pytest.raises(MeasureError):
        divider.vctrl_for(3e9, LEVELS, (1e9 + 10e9 * LEVELS)[:-1])


def test_retuned_follows_the_local_slope():
    frequencies = 1e9 + 20e9 * LEVELS ** 2
    moved = divider.retuned(0.40, 4.0e9, 4.2e9, LEVELS, frequencies)
    assert moved == pytest.approx(0.40 + 0.2e9 / 16e9, abs=1e-4)
    assert divider.retuned(0.40, 4.2e9, 4.0e9, LEVELS, frequencies) < 0.40


def test_retuned_refuses_a_flat_staircase():
    with pytest.raises(MeasureError):
        divider.retuned(0.40, 4.0e9, 4.2e9, LEVELS, np.full(len(LEVELS), 4e9))


# staircase frequencies

def staircase(frequencies, stair=1.5e-9, step=1e-12, start=0.0):
    time = np.arange(0, start + stair * len(frequencies), step)
    level = np.clip(((time - start) // stair).astype(int), 0, len(frequencies) - 1)
    rate = np.asarray(frequencies)[level]
    phase = np.cumsum(rate) * step
    return time, 0.5 + 0.5 * np.tanh(20 * np.sin(2 * np.pi * phase))


def test_level_frequencies_reads_each_step():
    wanted = [2e9, 2.5e9, 3e9, 3.5e9, 4e9]
    time, wave = staircase(wanted)
    found = divider.level_frequencies(time, wave, 0.5, levels=len(wanted))
    assert found == pytest.approx(wanted, rel=2e-3)


def test_level_frequencies_marks_a_step_with_one_edge():
    time, wave = staircase([3e9, 0.5e9, 3e9])
    found = divider.level_frequencies(time, wave, 0.5, levels=3)
    assert math.isnan(found[1])
    assert found[0] == pytest.approx(3e9, rel=2e-3)


def test_level_frequencies_after_a_late_start():
    wanted = [2.6e9, 3.1e9, 3.6e9, 4.1e9]
    time, wave = staircase(wanted, stair=1.2e-9, start=1e-9)
    found = divider.level_frequencies(time, wave, 0.5, stair=1.2e-9, levels=len(wanted), start=1e-9)
    assert found == pytest.approx(wanted, rel=2e-3)
    # read from time zero, every step would straddle two levels
    shifted = divider.level_frequencies(time, wave, 0.5, stair=1.2e-9, levels=len(wanted))
    assert not shifted[1:] == pytest.approx(wanted[1:], rel=2e-2)


# short staircase over known vctrl

def test_fine_staircase_spans_the_known_values_with_room_below():
    start, step, count = divider.fine_staircase([0.3353, 0.2837, 0.3118])
    levels = start + step * np.arange(count)
    assert start == pytest.approx(0.2837 - 0.02)
    assert levels[-1] == pytest.approx(0.3353 + 0.015)
    assert step <= 0.02 + 1e-12
    assert count == 6
    assert divider.fine_staircase([0.3118, 0.3353, 0.2837]) == pytest.approx((start, step, count))


def test_fine_staircase_of_one_value_has_three_levels():
    start, step, count = divider.fine_staircase([0.30])
    assert count == 3
    assert start + step * (count - 1) == pytest.approx(0.315)


@pytest.mark.parametrize("vctrls", [[], [0.3, math.nan], [0.3, None], [0.1, 0.5]])
def test_fine_staircase_refuses_garbled_or_spread_values(vctrls):
    with pytest.raises(MeasureError):
        divider.fine_staircase(vctrls)


def test_known_codes_are_complete():
    for corner, codes in divider.KNOWN.items():
        assert sorted(codes) == sorted(divider.CODES), corner
        for band, vctrl in codes.values():
            assert 0 <= band <= 15 and 0.15 <= vctrl <= 0.55
        divider.fine_staircase([vctrl for _, vctrl in codes.values()])


def test_vctrl_for_skips_unmeasured_levels_but_needs_three():
    frequencies = 1e9 + 10e9 * LEVELS
    frequencies[:2] = math.nan
    assert divider.vctrl_for(3.5e9, LEVELS, frequencies) == pytest.approx(0.25)
    frequencies[:-2] = math.nan
    with pytest.raises(MeasureError):
        divider.vctrl_for(6e9, LEVELS, frequencies)


# window edges

def window_case(node_at=9.000e-9, pin_lag=25e-12, extra_node=None):
    time = np.arange(8.5e-9, 9.5e-9, 0.5e-12)
    sel = edges(time, [node_at - 60e-12], 126e-12)
    node_rises = [node_at] + ([extra_node] if extra_node else [])
    node = edges(time, node_rises, 20e-12)
    pin = edges(time, [node_at + pin_lag], 100e-12)
    fb = edges(time, [node_at + pin_lag + 12e-12], 60e-12)
    return time, sel, node, pin, fb


def test_windows_refers_both_edges_to_the_node():
    found = divider.windows(*window_case(), 0.5, 8.6e-9)
    assert len(found) == 1
    window = found[0]
    assert (window["node"] - window["open"]) * 1e12 == pytest.approx(60.0, abs=0.1)
    assert (window["close"] - window["node"]) * 1e12 == pytest.approx(66.0, abs=0.1)
    assert (window["pin"] - window["node"]) * 1e12 == pytest.approx(25.0, abs=0.1)
    assert (window["fb"] - window["pin"]) * 1e12 == pytest.approx(12.0, abs=0.1)


def test_windows_refuses_a_node_edge_outside_or_doubled():
    time, sel, node, pin, fb = window_case()
    late_node = edges(time, [9.2e-9], 20e-12)
    with pytest.raises(MeasureError):
        divider.windows(time, sel, late_node, pin, fb, 0.5, 8.6e-9)
    with pytest.raises(MeasureError):
        divider.windows(*window_case(extra_node=9.04e-9), 0.5, 8.6e-9)


def test_windows_ignores_windows_before_the_start():
    assert divider.windows(*window_case(), 0.5, 9.2e-9) == []


# first fb after the restart

def first_case(windows, fb_pulses, period=250e-12):
    """sel windows as (opening, node edge or None), fb pulses as (start, height), on a 0 to 1 V scale."""
    time = np.arange(8.5e-9, 10.5e-9, 0.5e-12)
    sel = edges(time, [opening for opening, _ in windows], 126e-12)
    node = edges(time, [edge for _, edge in windows if edge is not None], 20e-12)
    fb = np.zeros_like(time)
    for start, height in fb_pulses:
        fb = np.maximum(fb, height * edges(time, [start], period / 2))
    return time, sel, node, fb


def test_first_pulse_full_height_and_lag():
    time, sel, node, fb = first_case([(9.0e-9, 9.06e-9)], [(9.097e-9, 1.0)])
    found = divider.first_pulse(time, sel, node, fb, 0.5, 8.6e-9, 250e-12)
    assert found["height"] == pytest.approx(1.0)
    assert found["lag"] * 1e12 == pytest.approx(37.0, abs=0.1)
    assert found["open"] == pytest.approx(9.0e-9, abs=1e-12)
    assert found["after_open"] * 1e12 == pytest.approx(97.0, abs=0.1)


def test_first_pulse_runt_has_its_height_and_no_lag():
    time, sel, node, fb = first_case([(9.0e-9, 9.06e-9)], [(9.097e-9, 0.33)])
    found = divider.first_pulse(time, sel, node, fb, 0.5, 8.6e-9, 250e-12)
    assert found["height"] == pytest.approx(0.33)
    assert math.isnan(found["lag"])
    assert math.isnan(found["after_open"])


def test_first_pulse_without_the_node_edge_has_no_lag():
    time, sel, node, fb = first_case([(9.0e-9, None)], [(9.097e-9, 1.0)])
    found = divider.first_pulse(time, sel, node, fb, 0.5, 8.6e-9, 250e-12)
    assert found["height"] == pytest.approx(1.0)
    assert math.isnan(found["lag"])


def test_first_pulse_reads_the_node_edge_after_an_early_close():
    time, sel, node, fb = first_case([(9.0e-9, 9.06e-9)], [(9.097e-9, 1.0)])
    early_close = edges(time, [9.0e-9], 50e-12)
    found = divider.first_pulse(time, early_close, node, fb, 0.5, 8.6e-9, 250e-12)
    assert found["lag"] * 1e12 == pytest.approx(37.0, abs=0.1)


def test_first_pulse_takes_no_node_edge_past_half_a_period():
    time, sel, node, fb = first_case([(9.0e-9, 9.2e-9)], [(9.237e-9, 1.0)])
    found = divider.first_pulse(time, sel, node, fb, 0.5, 8.6e-9, 250e-12)
    assert math.isnan(found["lag"])
    assert found["after_open"] * 1e12 == pytest.approx(237.0, abs=0.1)


def test_first_pulse_takes_the_first_window_in_either_order():
    windows = [(9.0e-9, 9.06e-9), (9.6e-9, 9.66e-9)]
    runt_first = first_case(windows, [(9.097e-9, 0.3), (9.697e-9, 1.0)])
    full_first = first_case(windows, [(9.097e-9, 1.0), (9.697e-9, 0.3)])
    assert divider.first_pulse(*runt_first, 0.5, 8.6e-9, 250e-12)["height"] == pytest.approx(0.3)
    assert divider.first_pulse(*full_first, 0.5, 8.6e-9, 250e-12)["height"] == pytest.approx(1.0)
    assert divider.first_pulse(*runt_first, 0.5, 9.3e-9, 250e-12)["height"] == pytest.approx(1.0)


def test_first_pulse_ignores_fb_a_period_after_the_opening():
    time, sel, node, fb = first_case([(9.0e-9, 9.06e-9)], [(9.097e-9, 0.2), (9.3e-9, 1.0)])
    assert divider.first_pulse(time, sel, node, fb, 0.5, 8.6e-9, 250e-12)["height"] == pytest.approx(0.2)


def test_first_pulse_refuses_a_missing_window_or_a_short_run():
    time, sel, node, fb = first_case([(9.0e-9, 9.06e-9)], [(9.097e-9, 1.0)])
    with pytest.raises(MeasureError):
        divider.first_pulse(time, sel, node, fb, 0.5, 9.5e-9, 250e-12)
    cut = time < 9.2e-9
    with pytest.raises(MeasureError):
        divider.first_pulse(time[cut], sel[cut], node[cut], fb[cut], 0.5, 8.6e-9, 250e-12)


@pytest.mark.parametrize("period", [0.0, -250e-12, math.nan, None, "T"])
def test_first_pulse_refuses_a_garbled_period(period):
    with pytest.raises(MeasureError):
        divider.first_pulse(*first_case([(9.0e-9, 9.06e-9)], [(9.097e-9, 1.0)]), 0.5, 8.6e-9, period)


def test_first_pulse_refuses_unpaired_samples():
    time, sel, node, fb = first_case([(9.0e-9, 9.06e-9)], [(9.097e-9, 1.0)])
    with pytest.raises(MeasureError):
        divider.first_pulse(time, sel[:-5], node, fb, 0.5, 8.6e-9, 250e-12)
    with pytest.raises(MeasureError):
        divider.first_pulse(time, sel, node, fb[:-5], 0.5, 8.6e-9, 250e-12)


# choice of staircase

def ring_curve(vctrl):
    """A smooth tuning curve through 3 GHz at 0.28 V and 4 GHz at 0.335 V."""
    return 3e9 + (np.asarray(vctrl) - 0.28) * 1e9 / 0.055


def fake_setup(corner):
    return SimpleNamespace(corner=corner, wire_ff=0.15)


def fake_staircases(monkeypatch, known_offset=0.0):
    runs = []

    def fine(setup, band, vctrls):
        start, step, count = divider.fine_staircase([vctrl + known_offset for vctrl in vctrls])
        levels = start + step * np.arange(count)
        runs.append(("fine", band))
        return levels, ring_curve(levels)

    def full(setup, band):
        levels = divider.STAIR_START + divider.STAIR_STEP * np.arange(divider.STAIR_LEVELS)
        runs.append(("full", band))
        return levels, ring_curve(levels)

    monkeypatch.setattr(divider, "calibrate_fine", fine)
    monkeypatch.setattr(divider, "calibrate", full)
    monkeypatch.setitem(divider.KNOWN, "xx_w0.15", {12: (0, 0.28), 14: (0, 0.3075), 16: (0, 0.335)})
    return runs


def test_settle_codes_takes_the_short_staircase_where_known(monkeypatch):
    runs = fake_staircases(monkeypatch)
    settings, curves, sims = divider.settle_codes(fake_setup("xx"), [12, 14, 16])
    assert runs == [("fine", 0)] and sims == 1
    for n, vctrl in ((12, 0.28), (14, 0.3075), (16, 0.335)):
        assert settings[n] == (0, pytest.approx(vctrl, abs=1e-4))
        assert len(curves[n][0]) == 6


def test_settle_codes_falls_back_when_the_known_values_are_stale(monkeypatch):
    runs = fake_staircases(monkeypatch, known_offset=0.04)
    settings, _, sims = divider.settle_codes(fake_setup("xx"), [12, 14, 16])
    assert runs == [("fine", 0), ("full", 0)] and sims == 2
    assert settings[12] == (0, pytest.approx(0.28, abs=1e-3))


def test_settle_codes_runs_the_full_staircase_at_an_unknown_corner(monkeypatch):
    runs = fake_staircases(monkeypatch)
    settings, _, sims = divider.settle_codes(fake_setup("ss_cold_high"), [12, 14, 16])
    assert runs == [("full", 0)] and sims == 1
    assert sorted(settings) == [12, 14, 16]
