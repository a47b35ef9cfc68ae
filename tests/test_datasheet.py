import pytest

from bench import datasheet

SPECS = [
    {"name": "quad", "figure": "quad.phase_err_deg", "max": 5, "unit": "deg"},
    {"name": "bw_low", "figure": "model.bw_min_mhz", "min": 4, "unit": "MHz"},
    {"name": "inj_stretch", "figure": "loop.inj_err_ps", "max": 2, "stretch": True},
    {"name": "start", "figure": "ring_start.t_start_ns", "max": 10, "unit": "ns"},
]


def test_margin_has_the_sign_of_the_row():
    assert datasheet.margin({"max": 5}, 3.0) == pytest.approx(2.0)
    assert datasheet.margin({"max": 5}, 7.0) == pytest.approx(-2.0)
    assert datasheet.margin({"min": 4}, 6.0) == pytest.approx(2.0)
    assert datasheet.margin({"min": 4}, 1.0) == pytest.approx(-3.0)


def test_table_takes_the_worst_corner_in_either_order():
    for order in ([("tt", 3.0), ("ss", 8.0)], [("ss", 8.0), ("tt", 3.0)]):
        text = datasheet.table(SPECS, {"quad": order, "bw_low": [("ff", 9.0), ("ss", 5.0)]}, "run 1")
        quad = next(line for line in text.splitlines() if line.startswith("| quad "))
        assert "| 8 deg, not met | ss | -3 |" in quad
    bw = next(line for line in text.splitlines() if line.startswith("| bw_low "))
    assert "| 5 MHz | ss | +1 |" in bw


def test_stretch_rows_are_left_out_and_missing_rows_say_so():
    text = datasheet.table(SPECS, {}, "run 1")
    assert "inj_stretch" not in text
    assert "| start | ≤ 10 ns | not measured |" in text


def test_a_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nquad,tt,abc,deg,configured\n")
    with pytest.raises(ValueError):
        datasheet.read_values(path)
