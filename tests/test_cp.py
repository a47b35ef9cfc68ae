import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import common, cp  # noqa: E402
from bench.measure import MeasureError  # noqa: E402


# up/down mismatch

def test_mismatch_known_answer_and_sign():
    # 16 against 12 uA: 4 over a mean of 14
    assert cp.mismatch_pct(16.0, 12.0) == pytest.approx(100 * 4 / 14)
    assert cp.mismatch_pct(12.0, 16.0) == pytest.approx(-100 * 4 / 14)


def test_mismatch_rejects_dead_or_garbled_current():
    with pytest.raises(MeasureError):
        cp.mismatch_pct(0.0, 15.0)
    with pytest.raises(MeasureError):
        cp.mismatch_pct(15.0, -1.0)
    with pytest.raises(MeasureError):
        cp.mismatch_pct("nan", 15.0)


# charge in ps of Icp

def test_charge_ps_known_answer():
    # 0.15 fC at 15 uA is 10 ps, a factor of 1e3 off would read 0.01 or 1e4
    assert cp.charge_ps(0.15, 15.0) == pytest.approx(10.0)
    assert cp.charge_ps(-0.15, 15.0) == pytest.approx(-10.0)


def test_charge_ps_rejects_bad_input():
    with pytest.raises(MeasureError):
        cp.charge_ps(0.1, 0.0)
    with pytest.raises(MeasureError):
        cp.charge_ps(None, 15.0)
    with pytest.raises(MeasureError):
        cp.charge_ps(float("inf"), 15.0)


# trim

def test_trim_figures_known_answer():
    # +-31 codes of 0.8 ps at 15 uA: 0.372 fC each way, with a 0.03 fC offset on both
    plus = 31 * 0.8 * 15.0 / 1e3 + 0.03
    minus = -31 * 0.8 * 15.0 / 1e3 + 0.03
    figures = cp.trim_figures(plus, minus, 15.0)
    assert figures["step_ps"] == pytest.approx(0.8)
    assert figures["range_ps"] == pytest.approx(24.8)


def test_trim_figures_swapped_ends_fail():
    plus = 31 * 0.8 * 15.0 / 1e3
    with pytest.raises(MeasureError):
        cp.trim_figures(-plus, plus, 15.0)
    with pytest.raises(MeasureError):
        cp.trim_figures(plus, plus, 15.0)


# worst case over seeds

def test_worst_abs_keeps_sign_in_both_orders():
    assert cp.worst_abs({1: 3.0, 2: -5.0}) == (2, -5.0)
    assert cp.worst_abs({2: -5.0, 1: 3.0}) == (2, -5.0)
    assert cp.worst_abs({1: 5.0, 2: -3.0}) == (1, 5.0)


def test_worst_abs_rejects_empty_or_garbled():
    with pytest.raises(MeasureError):
        cp.worst_abs({})
    with pytest.raises(MeasureError):
        cp.worst_abs({1: 2.0, 2: float("nan")})
    with pytest.raises(MeasureError):
        cp.worst_abs({1: "2.0"})


# one seed's figures from its measures

def seed_values(up, down, charge_fc):
    values = {f"iup_{point}_ua": up for point in cp.POINTS}
    values.update({f"idn_{point}_ua": down for point in cp.POINTS})
    values.update({f"charge_{point}_fc": charge_fc for point in cp.CHARGE_POINTS})
    return values


def test_seed_figures_known_answer():
    values = seed_values(16.0, 14.0, 0.075)
    values["idn_0p55_ua"] = 12.0
    mismatch, static = cp.seed_figures(values)
    assert mismatch[cp.MIDDLE] == pytest.approx(100 * 2 / 15)
    assert mismatch["0p55"] == pytest.approx(100 * 4 / 14)
    # 0.075 fC at the 15 uA mean of 0.35 V
    assert static[cp.MIDDLE] == pytest.approx(5.0)


def test_seed_figures_missing_measure_fails():
    values = seed_values(16.0, 14.0, 0.075)
    del values["charge_0p35_fc"]
    with pytest.raises(KeyError):
        cp.seed_figures(values)


# the deck and its corner table

def test_deck_fills_with_its_params():
    header = "* corner tt, test\n.option seed=3\n"
    text = common.fill_deck(cp.TEMPLATE, header, {"sigma_vt": 0.01, "overlap": "47.3p", "nominal": 0})
    assert ".param overlap=47.3p" in text
    assert ".param nominal=0" in text
    assert "7nm_TT.pm" not in text


def test_overlap_for_every_corner():
    assert set(cp.OVERLAP_PS) == {"tt", "ss", "ff"}
    assert cp.OVERLAP_PS["ss"] > cp.OVERLAP_PS["tt"] > cp.OVERLAP_PS["ff"]
