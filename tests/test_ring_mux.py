"""Ring mux load bench: the ring swap, the window check and the shifts between the two runs."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import common, ring_mux  # noqa: E402

HEADER = "* corner tt, test\n.option seed=1\n.temp 25\n.param vdd=0.7\n"


def runs(held_period=250.0, toggling_period=250.0, held_delay=17.0, toggling_delay=17.0, before=(250.0, 250.0)):
    held = {"s4n_period_ps": held_period, "s4n_period_before_ps": before[0], "refp_delay_ps": held_delay}
    toggling = {"s4n_period_ps": toggling_period, "s4n_period_before_ps": before[1], "refp_delay_ps": toggling_delay}
    return held, toggling


# shifts

def test_shifts_are_toggling_minus_held():
    shifts = ring_mux.compare(*runs(toggling_period=246.0, toggling_delay=21.5, before=(250.0, 250.1)))
    assert shifts["s4n_period_shift_ps"] == pytest.approx(-4.0)
    assert shifts["refp_delay_shift_ps"] == pytest.approx(4.5)
    assert shifts["s4n_period_before_shift_ps"] == pytest.approx(0.1)


@pytest.mark.parametrize("period, delay, worst", [(249.7, 17.2, 0.3), (250.2, 16.6, 0.4)])
def test_worst_shift_takes_the_larger_magnitude_either_way(period, delay, worst):
    shifts = ring_mux.compare(*runs(toggling_period=period, toggling_delay=delay))
    assert shifts["worst_shift_ps"] == pytest.approx(worst)


def test_worst_shift_ignores_the_control_period():
    shifts = ring_mux.compare(*runs(before=(250.0, 253.0)))
    assert shifts["worst_shift_ps"] == pytest.approx(0.0)


@pytest.mark.parametrize("which", [0, 1])
def test_missing_measure_fails(which):
    pair = list(runs())
    del pair[which]["refp_delay_ps"]
    with pytest.raises(ring_mux.MuxLoadError):
        ring_mux.compare(*pair)


# window

def test_window_that_holds_the_edge_passes():
    ring_mux.check_window({"window_open_ps": 50.0, "window_close_ps": 60.0}, 250.0)


@pytest.mark.parametrize("open_ps, close_ps", [(10.0, 60.0), (60.0, 10.0), (-5.0, 120.0)])
def test_window_too_close_to_the_edge_fails(open_ps, close_ps):
    with pytest.raises(ring_mux.MuxLoadError):
        ring_mux.check_window({"window_open_ps": open_ps, "window_close_ps": close_ps}, 250.0)


def test_window_without_its_measures_fails():
    with pytest.raises(ring_mux.MuxLoadError):
        ring_mux.check_window({"window_open_ps": 50.0}, 250.0)


# ring swap

def test_ring_include_is_swapped(tmp_path):
    text = common.fill_deck(ring_mux.TEMPLATE, HEADER)
    other = tmp_path / "ring_other.sp"
    swapped = ring_mux.with_ring(text, other)
    assert f'.include "{other.resolve()}"' in swapped
    assert str(ring_mux.RING) not in swapped


def test_deck_without_the_ring_fails():
    with pytest.raises(ring_mux.MuxLoadError):
        ring_mux.with_ring("* no ring here\n.end\n", "ring.sp")


def test_deck_sets_its_parameters():
    text = common.fill_deck(ring_mux.TEMPLATE, HEADER, {"select": 0, "period": "258p", "first_edge": "1.4n"})
    assert ".param select=0" in text and ".param period=258p" in text and ".param first_edge=1.4n" in text


def test_starved_falls_are_shifted_but_left_out_of_the_worst():
    held, toggling = runs()
    held.update(s4p_period_ps=250.0, refn_delay_ps=40.0)
    toggling.update(s4p_period_ps=255.8, refn_delay_ps=33.5)
    shifts = ring_mux.compare(held, toggling)
    assert shifts["s4p_period_shift_ps"] == pytest.approx(5.8)
    assert shifts["refn_delay_shift_ps"] == pytest.approx(-6.5)
    assert shifts["worst_shift_ps"] == pytest.approx(0.0)


# neighbouring rises

def test_neighbouring_periods_pass():
    ring_mux.check_periods({"s4n_period_ps": 246.0, "s4n_period_before_ps": 250.0}, "held")


@pytest.mark.parametrize("now, before", [(500.0, 250.0), (250.0, 500.0), (250.0, 0.0)])
def test_a_skipped_rise_fails(now, before):
    with pytest.raises(ring_mux.MuxLoadError):
        ring_mux.check_periods({"s4n_period_ps": now, "s4n_period_before_ps": before}, "probe")


def test_periods_without_their_measures_fail():
    with pytest.raises(ring_mux.MuxLoadError):
        ring_mux.check_periods({"s4n_period_ps": 250.0}, "probe")
