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


WIRE_SPECS = [
    {"name": "quad", "figure": "quad.phase_err_deg", "max": 5, "unit": "deg"},
    {"name": "quad_w2", "figure": "quad.phase_err_deg", "max": 5, "unit": "deg"},
    {"name": "start", "figure": "ring_start.t_start_ns", "max": 10, "unit": "ns"},
    {"name": "start_w2", "figure": "ring_start.t_start_ns", "max": 10, "unit": "ns"},
]


def test_wire_table_compares_the_same_corners_in_either_order():
    for order in ([("tt", 3.0), ("ss", 4.0)], [("ss", 4.0), ("tt", 3.0)]):
        values = {"quad": order + [("ff", 1.0)], "quad_w2": [("tt wire_ff=0.3", 2.0), ("ss wire_ff=0.3", 4.5)]}
        line = next(row for row in datasheet.wire_table(WIRE_SPECS, values, "run 1").splitlines()
                    if row.startswith("| quad "))
        assert "| +1 | +0.5 | -0.5 | run 1 |" in line


def test_wire_table_says_when_the_corners_differ():
    values = {"start": [("tt", 1.0)], "start_w2": [("ss wire_ff=0.3", 1.0)]}
    text = datasheet.wire_table(WIRE_SPECS, values, "run 1")
    assert "| start | ≤ 10 ns | not measured at the same corners |" in text


def test_a_doubled_row_without_its_single_row_fails():
    with pytest.raises(ValueError):
        datasheet.wire_table(WIRE_SPECS[1:2], {}, "run 1")
