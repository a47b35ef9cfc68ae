import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import crossings  # noqa: E402


# figures a bench printed

def test_figures_known_answer_last_value_kept():
    text = "phase_err_deg = 3.2\nnoise line\nduty_err_pct = 1.5\nphase_err_deg = 7.25\n"
    assert crossings.parse_figures(text) == {"phase_err_deg": 7.25, "duty_err_pct": 1.5}


def test_figures_skip_garbled_and_non_finite_values():
    text = "a = nan\nb = 1.2.3\nc = inf\nband for 3000 = 2\nrefbuf.supply_ua = 42\n"
    assert crossings.parse_figures(text) == {"refbuf.supply_ua": 42.0}


# judging

def test_judge_limits_and_sign():
    checks = [("quad", "phase_err_deg", None, 5), ("cover", "cover_margin_pct", 0, None)]
    verdicts = crossings.judge({"phase_err_deg": 4.9, "cover_margin_pct": -0.1}, checks)
    assert [(name, met) for name, _, _, met in verdicts] == [("quad", True), ("cover", False)]
    verdicts = crossings.judge({"phase_err_deg": 9.8, "cover_margin_pct": 0.1}, checks)
    assert [(name, met) for name, _, _, met in verdicts] == [("quad", False), ("cover", True)]


def test_judge_missing_figure_is_missed():
    (verdict,) = crossings.judge({"other": 1.0}, [("trim", "trim_room", 3, None)])
    assert verdict == ("trim", "trim_room", None, False)


# rows and corners

def test_rows_come_from_the_ci_config():
    assert crossings.rows_for("quad") == [("quad", "phase_err_deg", None, 5), ("duty", "duty_err_pct", None, 2)]
    assert crossings.rows_for("cp") == [("pump_trim_room", "trim_room", 3, None), ("pump_settle", "settle_ns", None, 3300)]
    assert crossings.rows_for("nokit") == []


def test_nearest_corner_follows_the_process():
    assert crossings.nearest_corner("ss_cold_high") == "ss"
    assert crossings.nearest_corner("ff_passives_high") == "ff"
    assert crossings.nearest_corner("tt") == "tt"
    with pytest.raises(ValueError):
        crossings.nearest_corner("nokit_corner")


# table

def test_table_marks_met_missed_error_and_absent(tmp_path):
    runs = {
        "quad_ff_hot_low": {"figures": {"phase_err_deg": 7.5, "duty_err_pct": 1.2}, "returncode": 0},
        "cp_ff_hot_low": {"figures": {}, "returncode": 1, "error": "SimulationError: timestep too small"},
    }
    for name, record in runs.items():
        (tmp_path / name).mkdir()
        (tmp_path / name / "result.json").write_text(json.dumps({**record, "minutes": 2.0}))
    text = crossings.table(tmp_path, ["quad", "cp"], ["ff_hot_low", "ss_cold_high"])
    lines = text.splitlines()
    assert "quad 7.5 MISSED; duty 1.2 met" in lines[2]
    assert "not run" in lines[3]
    assert "error: SimulationError: timestep too small" in lines[4]
    assert len(lines) == 6
