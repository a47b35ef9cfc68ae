import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import common, mux  # noqa: E402
from bench.measure import MeasureError  # noqa: E402

VDD = 0.7
PS = 1e-12


def ramp_train(t, edges, width, rise=20 * PS, vdd=VDD):
    """Pulses of the given width, rising through vdd/2 at each edge, with linear edges."""
    level = np.zeros_like(t)
    for edge in edges:
        up = np.clip((t - edge) / rise + 0.5, 0, 1)
        down = np.clip((t - edge - width) / rise + 0.5, 0, 1)
        level += up - down
    return vdd * level


def synthetic_run(offsets_ps, ref_delay_ps=33.0, ring_delay_ps=30.0, threshold_ps=0.0):
    """A deck's four waveforms: s4n every ring period, refp shifted by each offset, s1p falling after
    whichever input the mux passes, bb set from the offset against a threshold."""
    centres = mux.FIRST + mux.CYCLE * np.arange(len(offsets_ps))
    t = np.arange(0, centres[-1] + mux.CYCLE, 0.25 * PS)
    ring_edges = np.arange(mux.FIRST - mux.CYCLE, t[-1], (mux.CYCLE / 2))
    s4n = ramp_train(t, ring_edges, (mux.CYCLE / 2) / 2)
    ref_edges = centres + np.array(offsets_ps) * PS
    refp = ramp_train(t, ref_edges, mux.CYCLE / 2)
    falls = [edge + ring_delay_ps * PS for edge in ring_edges if np.min(np.abs(edge - centres)) > 1 * PS]
    falls += list(ref_edges + ref_delay_ps * PS)
    s1p = VDD - ramp_train(t, sorted(falls), (mux.CYCLE / 2) / 2 - 10 * PS)
    bb = np.zeros_like(t)
    for centre, offset in zip(centres, offsets_ps):
        bb[t > centre + 60 * PS] = VDD if offset > threshold_ps else 0.0
    return t, s4n, refp, s1p, bb, centres


def test_cycle_figures_known_answer():
    offsets = [-12.0, -1.0, 0.5, 7.0]
    t, s4n, refp, s1p, bb, centres = synthetic_run(offsets)
    result = mux.cycle_figures(t, s4n, refp, s1p, bb, VDD, centres)
    assert result["delta_ps"] == pytest.approx(offsets, abs=0.01)
    assert list(result["bb"]) == [0, 0, 1, 1]
    assert result["ref_delay_ps"] == pytest.approx([33.0] * 4, abs=0.01)
    assert result["ring_delay_ps"] == pytest.approx([30.0] * 4, abs=0.01)


def test_cycle_figures_rejects_an_undecided_bb():
    t, s4n, refp, s1p, bb, centres = synthetic_run([1.0, 2.0])
    with pytest.raises(MeasureError, match="undecided"):
        mux.cycle_figures(t, s4n, refp, s1p, bb * 0 + VDD / 2, VDD, centres)


def test_cycle_figures_needs_a_refp_edge():
    t, s4n, refp, s1p, bb, centres = synthetic_run([1.0, 2.0])
    with pytest.raises(MeasureError, match="refp rising"):
        mux.cycle_figures(t, s4n, refp * 0, s1p, bb, VDD, centres)


@pytest.mark.parametrize("delta, levels, bracket", [
    ([-3, -1, 1, 3], [0, 0, 1, 1], (-1, 1)),
    ([3, 1, -1, -3], [1, 1, 0, 0], (-1, 1)),
    ([-3, -2, 2.5, 4], [0, 0, 1, 1], (-2, 2.5)),
    ([-2, -0.5, 0.2, 2], [0, 1, 0, 1], (0.2, -0.5)),
])
def test_flip_bracket(delta, levels, bracket):
    assert mux.flip_bracket(delta, levels) == pytest.approx(bracket)


@pytest.mark.parametrize("delta, levels, message", [
    ([-3, -1, 1, 3], [1, 1, 0, 0], "sign"),
    ([-3, -1, 1, 3], [1, 1, 1, 1], "outside"),
    ([-3, -1, 1], [0, 0, 1, 1], "decisions"),
    ([-3, -1, 1, 3], [0, 0, 0.5, 1], "0 or 1"),
    ([-3, float("nan"), 1, 3], [0, 0, 1, 1], "NaN"),
])
def test_flip_bracket_rejects(delta, levels, message):
    with pytest.raises(MeasureError, match=message):
        mux.flip_bracket(delta, levels)


def test_next_offsets_fill_the_bracket_in_commanded_terms():
    assert mux.next_offsets(1.0, 2.0, shift_ps=0.5, count=4) == pytest.approx([0.7, 0.9, 1.1, 1.3])
    with pytest.raises(MeasureError):
        mux.next_offsets(2.0, 1.0, shift_ps=0.0)


def test_seed_figures_offset_and_skew():
    delta = [-4, -1, -0.2, 0.4, 2, 5]
    levels = [0, 0, 0, 1, 1, 1]
    ref_delay = [40, 33, 33, 33, 33, 20]
    ring_delay = [30.0] * 6
    figures = mux.seed_figures(delta, levels, ref_delay, ring_delay, near_ps=3)
    assert figures["offset_ps"] == pytest.approx(0.1)
    assert figures["width_ps"] == pytest.approx(0.6)
    assert figures["skew_ps"] == pytest.approx(3.0)
    assert figures["residual_ps"] == pytest.approx(3.1)
    swapped = mux.seed_figures(delta, levels, ring_delay, ref_delay, near_ps=3)
    assert swapped["skew_ps"] < 0


def test_seed_figures_from_a_synthetic_run():
    offsets = [-6, -2, -1, -0.5, 0.5, 1, 2, 6]
    t, s4n, refp, s1p, bb, centres = synthetic_run(offsets, ref_delay_ps=34.5, ring_delay_ps=31.0,
                                                   threshold_ps=1.5)
    result = mux.cycle_figures(t, s4n, refp, s1p, bb, VDD, centres)
    figures = mux.seed_figures(result["delta_ps"], result["bb"], result["ref_delay_ps"], result["ring_delay_ps"])
    assert figures["offset_ps"] == pytest.approx(1.5, abs=0.01)
    assert figures["skew_ps"] == pytest.approx(3.5, abs=0.01)


@pytest.mark.parametrize("values, key", [({1: 0.5, 2: -2.0, 3: 1.0}, 2), ({1: -2.0, 2: 0.5, 3: 1.0}, 1),
                                         ({1: 1.0, 2: 0.5, 3: -2.5}, 3)])
def test_worst_abs_keeps_the_sign(values, key):
    assert mux.worst_abs(values) == (key, values[key])


def test_worst_abs_rejects_garbage():
    with pytest.raises(MeasureError):
        mux.worst_abs({})
    with pytest.raises(MeasureError):
        mux.worst_abs({1: "x"})


def test_deck_takes_the_corner_header_and_offsets():
    count = mux.WARMUP + mux.DECISIONS
    params = {f"d{index}": index / 4 for index in range(1, count + 1)}
    text = common.fill_deck(mux.TEMPLATE, "* corner ss\n.include /models/ss.pm\n.temp -40\n", params)
    assert "7nm_TT" not in text and ".temp 25" not in text and "ip/pfd.sp" not in text
    assert f".param d{count}={count / 4}\n" in text
    assert re.search(r"^Xpfd ref vss s4n refp vss up upb dn dnb bb near vdd vss pfd$", text, re.MULTILINE)
    assert re.search(r"^xring refp refn sel seln vctrl ", text, re.MULTILINE)
    for name in ["FIRST", "CYCLE"]:
        found = re.search(rf"^\.param {name.lower()}=(\S+)$", text, re.MULTILINE)
        assert found, name
        number = float(found[1].replace("n", "e-9").replace("p", "e-12"))
        assert number == pytest.approx(getattr(mux, name))


def test_placements_and_order():
    assert mux.placements([2.0, -1.0]) == pytest.approx([0.0] * mux.WARMUP + [2.0, 1.0])
    assert mux.interleave([-3, 1, 2, -1]) == [2, -3, 1, -1]
    order = mux.interleave(mux.SPREAD_PS)
    assert sorted(order) == sorted(mux.SPREAD_PS)
    assert max(abs(value) for value in np.cumsum(order)) <= max(abs(value) for value in mux.SPREAD_PS)
    with pytest.raises(MeasureError):
        mux.placements([1.0, "x"])


def test_free_period_skips_spacings_with_an_injection():
    t = np.arange(0, 6e-9, 0.25 * PS)
    refp_edges = 1e-9 + 0.5e-9 * np.arange(9)
    ring_edges = sorted([edge + 30 * PS for edge in refp_edges] + [edge + 290 * PS for edge in refp_edges])
    s4n = ramp_train(t, ring_edges, 120 * PS)
    refp = ramp_train(t, refp_edges, 250 * PS)
    assert mux.free_period(t, s4n, refp, VDD, start=0.5e-9) == pytest.approx(260 * PS, abs=0.01 * PS)
    with pytest.raises(MeasureError, match="free ring periods"):
        mux.free_period(t, s4n, refp, VDD, start=5.2e-9)


def test_offset_map_known_line():
    commanded = [-3.0, 2.0, -1.0, 4.0, 0.5, -2.0]
    before = [0.0] + commanded[:-1]
    delta = [1.2 * now - 0.2 * previous - 2.5 for now, previous in zip(commanded, before)]
    assert mux.offset_map(commanded, delta) == pytest.approx((1.0, -2.5))
    ramp = [1.0, 2.0, 3.0, 4.0]
    assert mux.offset_map(ramp, [value + 0.5 for value in ramp]) == pytest.approx((1.0, 0.5))
    with pytest.raises(MeasureError, match="moves"):
        mux.offset_map(commanded, [-value for value in commanded])
    with pytest.raises(MeasureError):
        mux.offset_map(commanded, [1.0, 2.0])


def test_transition_times():
    t = np.arange(0, 3e-9, 0.25 * PS)
    fast_rise = ramp_train(t, [1e-9, 2e-9], 400 * PS, rise=25 * PS)
    assert mux.transition_ps(t, fast_rise, VDD, "rise") == pytest.approx(20.0, abs=0.05)
    assert mux.transition_ps(t, fast_rise, VDD, "fall") == pytest.approx(20.0, abs=0.05)
    slow = ramp_train(t, [1e-9], 400 * PS, rise=50 * PS)
    assert mux.transition_ps(t, slow, VDD, "rise") == pytest.approx(40.0, abs=0.05)
    with pytest.raises(MeasureError, match="complete"):
        mux.transition_ps(t, slow, VDD, "rise", start=1.5e-9)


def test_refine_count_reaches_the_resolution():
    assert mux.refine_count(-0.5, 0.5) == 7
    assert mux.refine_count(0.5, -0.5) == 7
    assert mux.refine_count(1.0, 3.0) == 14
    assert mux.refine_count(0.0, 0.1) == 2
    assert mux.refine_count(-30.0, 30.0) == mux.DECISIONS
    with pytest.raises(MeasureError):
        mux.refine_count(0.0, float("nan"))


def test_refit_intercept_at_a_known_gain():
    commanded = [0.9, 1.0, 1.1, 1.2]
    delta = [1.25 * value - 2.0 for value in commanded]
    assert mux.refit_intercept(commanded, delta, 1.25) == pytest.approx(-2.0)
    assert mux.refit_intercept(commanded, delta, 1.0) == pytest.approx(-2.0 + 0.25 * 1.05)
    with pytest.raises(MeasureError):
        mux.refit_intercept(commanded, delta[:-1], 1.25)
    with pytest.raises(MeasureError):
        mux.refit_intercept(commanded, delta, -1.0)


def test_main_starts_other_seeds_from_the_first_run_cycle(monkeypatch, capsys):
    class Setup:
        signoff = False
        corner = "tt"

    calls = []

    def fake_seed(setup, seed, cycle, on_cycle=None):
        calls.append((seed, cycle))
        found = cycle - 10 * PS
        if on_cycle is not None:
            on_cycle(found)
        figures = {"offset_ps": -seed, "skew_ps": 0.5 * seed, "residual_ps": -0.5 * seed, "width_ps": 0.1,
                   "ring_delay_ps": 30.0}
        figures.update({f"{node}_{edge}_ps": 25.0 for node, edge in mux.EDGES})
        return figures, 2, found

    monkeypatch.setattr(mux.common, "setup", lambda *args, **kwargs: Setup())
    monkeypatch.setattr(mux, "measure_seed", fake_seed)
    monkeypatch.setattr(mux.common, "LOCAL_WORKERS", 2)
    assert mux.main(["--seeds", "3"]) == 0
    assert sorted(calls) == [(1, mux.CYCLE), (2, mux.CYCLE - 10 * PS), (3, mux.CYCLE - 10 * PS)]
    out = capsys.readouterr().out
    assert "bb_offset_ps = 3\n" in out and "sims = 6\n" in out
    assert f"ring_ghz = {2e-9 / (mux.CYCLE - 10 * PS):.4g}\n" in out


def test_main_stops_when_the_first_seed_fails(monkeypatch):
    class Setup:
        signoff = False

    def failing_seed(setup, seed, cycle, on_cycle=None):
        raise MeasureError("no flip")

    monkeypatch.setattr(mux.common, "setup", lambda *args, **kwargs: Setup())
    monkeypatch.setattr(mux, "measure_seed", failing_seed)
    with pytest.raises(MeasureError, match="no flip"):
        mux.main(["--seeds", "2"])


def test_refining_runs_take_a_shorter_lead_in():
    assert mux.REFINE_FIRST < mux.FIRST
    text = common.fill_deck(mux.TEMPLATE, "* corner tt\n.temp 25\n", {"first": f"{mux.REFINE_FIRST * 1e9:.4f}n"})
    assert len(re.findall(r"^\.param first=", text, re.MULTILINE)) == 1
    assert ".param first=0.5000n\n" in text
