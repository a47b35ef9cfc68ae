import re
import sys
from pathlib import Path

import numpy as np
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


# charge of each reference cycle

def test_cycle_charges_known_answer():
    # 15 uA for 40 ps in every 4 ns cycle: 0.6 fC a cycle, three whole cycles from 0.3 ns
    time = [0.0]
    current = [0.0]
    for cycle in range(3):
        start = 0.3e-9 + 4e-9 * cycle + 1e-9
        time += [start, start + 1e-12, start + 40e-12, start + 41e-12]
        current += [0.0, 15e-6, 15e-6, 0.0]
    time.append(12.5e-9)
    current.append(0.0)
    starts, charges = cp.cycle_charges(time, current)
    assert starts == pytest.approx([0.3, 4.3, 8.3])
    assert charges == pytest.approx([0.6] * 3, rel=0.03)


def test_cycle_charges_keeps_sign():
    time = [0.0, 1e-9, 1.001e-9, 1.04e-9, 1.041e-9, 5e-9]
    _, charges = cp.cycle_charges(time, [0.0, 0.0, -15e-6, -15e-6, 0.0, 0.0])
    assert charges[0] == pytest.approx(-0.6, rel=0.03)


def test_cycle_charges_rejects_bad_input():
    with pytest.raises(MeasureError):
        cp.cycle_charges([0.0, 2e-9], [0.0, 1e-6])
    with pytest.raises(MeasureError):
        cp.cycle_charges([0.0, 5e-9, 4e-9], [0.0, 0.0, 0.0])
    with pytest.raises(MeasureError):
        cp.cycle_charges([0.0, 5e-9], [0.0, float("nan")])
    with pytest.raises(MeasureError):
        cp.cycle_charges([0.0, 5e-9], [0.0])


# settling time

def settling(first_ps, tau_cycles, count=100):
    starts = 0.3 + 4.0 * np.arange(count)
    return starts, -0.3 + first_ps * np.exp(-np.arange(count) / tau_cycles)


def test_settle_time_known_answer():
    # 100 ps decaying with 5 cycles: inside 0.2 ps once exp(-k/5) < 0.002, so from cycle 32
    starts, charges = settling(100.0, 5.0)
    assert cp.settle_time(starts, charges, -0.3, 0.2) == pytest.approx(0.3 + 4.0 * 32)
    # a twice slower decay takes twice as long
    starts, charges = settling(100.0, 10.0)
    assert cp.settle_time(starts, charges, -0.3, 0.2) == pytest.approx(0.3 + 4.0 * 63)


def test_settle_time_from_below_and_last_excursion():
    starts, charges = settling(-100.0, 5.0)
    assert cp.settle_time(starts, charges, -0.3, 0.2) == pytest.approx(0.3 + 4.0 * 32)
    charges[50] += 0.5
    assert cp.settle_time(starts, charges, -0.3, 0.2) == pytest.approx(0.3 + 4.0 * 51)


def test_settle_time_already_settled():
    starts, charges = settling(0.1, 5.0)
    assert cp.settle_time(starts, charges, -0.3, 0.2) == pytest.approx(0.3)


def test_settle_time_never_settling_fails():
    # a steady drift of 0.05 ps a cycle passes the reference but leaves it within 8 cycles
    starts = 0.3 + 4.0 * np.arange(100)
    with pytest.raises(MeasureError):
        cp.settle_time(starts, -2.0 + 0.05 * np.arange(100), 0.0, 0.2)
    # a settled value away from the reference
    starts, charges = settling(100.0, 5.0)
    with pytest.raises(MeasureError):
        cp.settle_time(starts, charges, 0.3, 0.2)
    # settling only in the last cycles of the run
    starts, charges = settling(100.0, 20.0)
    with pytest.raises(MeasureError):
        cp.settle_time(starts, charges, -0.3, 0.2)


def test_settle_time_rejects_garbled_input():
    starts, charges = settling(100.0, 5.0)
    with pytest.raises(MeasureError):
        cp.settle_time(starts, charges[:-1], -0.3, 0.2)
    with pytest.raises(MeasureError):
        cp.settle_time(starts[::-1], charges, -0.3, 0.2)
    bad = charges.copy()
    bad[3] = float("nan")
    with pytest.raises(MeasureError):
        cp.settle_time(starts, bad, -0.3, 0.2)
    with pytest.raises(MeasureError):
        cp.settle_time(starts, charges, None, 0.2)
    with pytest.raises(MeasureError):
        cp.settle_time(starts, charges, -0.3, 0.0)
    with pytest.raises(MeasureError):
        cp.settle_time([], [], -0.3, 0.2)


def settle_runs(first_fc, reference_fc, count=100):
    starts = 0.3 + 4.0 * np.arange(count)
    powerup = reference_fc + first_fc * np.exp(-np.arange(count) / 5.0)
    return {"powerup": (starts, powerup), "reference": (starts[:10], np.full(10, reference_fc))}


def test_settle_figures_known_answer():
    # 1.5 fC at 15 uA is 100 ps, the reference -0.0045 fC is -0.3 ps, a quarter of a 0.8 ps step is 0.2 ps
    figures = cp.settle_figures(settle_runs(1.5, -0.0045), 15.0, 0.8, stop_ns=400)
    assert figures["reference_ps"] == pytest.approx(-0.3)
    assert figures["tolerance_ps"] == pytest.approx(0.2)
    assert figures["first_ps"] == pytest.approx(100.0)
    assert figures["settle_ns"] == pytest.approx(0.3 + 4.0 * 32)


def test_settle_figures_short_or_missing_run_fails():
    with pytest.raises(MeasureError):
        cp.settle_figures(settle_runs(1.5, -0.0045, count=50), 15.0, 0.8, stop_ns=400)
    runs = settle_runs(1.5, -0.0045)
    del runs["reference"]
    with pytest.raises(KeyError):
        cp.settle_figures(runs, 15.0, 0.8, stop_ns=400)
    with pytest.raises(MeasureError):
        cp.settle_figures(settle_runs(1.5, -0.0045), 15.0, -0.8, stop_ns=400)


def test_settle_deck_fills_with_its_params():
    header = "* corner ss, test\n.option seed=1\n"
    text = common.fill_deck(cp.SETTLE_TEMPLATE, header, {"overlap": "47.3p", "stop": "400n", "max_step": "50p",
                                                         "reference_stop": "40.3n"})
    assert ".param stop=400n" in text
    assert "7nm_TT.pm" not in text
    assert "uic" in text


# the pump's rows

PUMP = common.ROOT / "ip/cp.sp"
ROW_FINS = {"bias_ref": 10, "code0": 5, "code1": 2, "code2": 3, "code3": 4, "bias_p": 24, "replica_p": 24,
            "replica_n": 24, "up_source": 47, "dn_source": 47, **{f"{side}_trim{bit}": 2 ** bit
                                                                   for side in ("up", "dn") for bit in range(5)}}
MATCHED_ROWS = ("replica_p", "replica_n", "up_source", "dn_source")


def pump_rows(text):
    """Fins of each instance of every row, by row name."""
    rows = {}
    for found in re.finditer(r"^N(\w+?)_(\d\d) .*?nfin=(\d+)", text, re.MULTILINE):
        rows.setdefault(found[1], []).append(int(found[3]))
    return rows


def test_pump_rows_keep_their_currents():
    rows = pump_rows(PUMP.read_text())
    assert {name: sum(rows.get(name, [])) for name in ROW_FINS} == ROW_FINS


def test_matched_rows_take_one_draw_a_fin():
    rows = pump_rows(PUMP.read_text())
    assert all(rows[name] == [1] * ROW_FINS[name] for name in MATCHED_ROWS)


def test_every_pump_device_has_its_draw():
    devices = [line for line in PUMP.read_text().splitlines() if line.startswith("N")]
    assert devices and all("delvtrand={agauss(0,sigma_vt,1)}" in line for line in devices)
