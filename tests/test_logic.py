"""The logic bench's parsing and summary, from records with known answers."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench import logic  # noqa: E402


def cold(name, lock_us, cal_us, failures=0, completed=True):
    return {"case": name, "completed": completed, "checks": 8, "failures": failures,
            "lock_us": lock_us, "cal_us": cal_us}


def test_parse_reset_reads_the_count():
    text = "reset samples = 6017\nreset_locked = 1\nreset_x = 3\nvvp: $finish\n"
    assert logic.parse_reset(text) == 3


@pytest.mark.parametrize("text", ["", "reset samples = 6017\n", "reset_x = \n", "reset_x = 0\nreset_x = 0\n"])
def test_parse_reset_refuses_missing_or_garbled_output(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


def test_summary_takes_the_worst_cold_start_in_either_order():
    records = [cold("cold_start_n12", 3.1, 2.0), cold("cold_start_n14", 3.4, 1.5), cold("cold_start_n16", 3.2, 2.6)]
    for order in (records, records[::-1]):
        summary = logic.summarize(order)
        assert summary["lock_us"] == pytest.approx(3.4)
        assert summary["cal_us"] == pytest.approx(2.6)
        assert summary["cases"] == 3
        assert summary["failures"] == 0


def test_summary_counts_a_stopped_case_as_a_failure_and_gives_no_times():
    records = [cold("cold_start_n12", 3.1, 2.0, failures=2), cold("cold_start_n14", None, None, completed=False),
               cold("cold_start_n16", 3.2, 2.6), {"case": "invalid_n_code", "completed": True, "failures": 1}]
    summary = logic.summarize(records)
    assert summary["failures"] == 4
    assert summary["cases"] == 3
    assert "lock_us" not in summary and "cal_us" not in summary


def test_summary_gives_no_times_without_every_cold_start():
    summary = logic.summarize([cold("cold_start_n12", 3.1, 2.0), cold("cold_start_n16", 3.2, 2.6)])
    assert "lock_us" not in summary


def test_read_results_refuses_missing_empty_and_garbled_files(tmp_path):
    path = tmp_path / "cases.jsonl"
    with pytest.raises(logic.BenchError):
        logic.read_results(path)
    path.write_text("\n")
    with pytest.raises(logic.BenchError):
        logic.read_results(path)
    path.write_text(json.dumps(cold("cold_start_n12", 3.0, 2.0)) + "\n{\"case\": \"half\"\n")
    with pytest.raises(logic.BenchError):
        logic.read_results(path)
    path.write_text(json.dumps({"case": "no_tally", "completed": True}) + "\n")
    with pytest.raises(logic.BenchError):
        logic.read_results(path)


def test_read_results_keeps_every_record(tmp_path):
    path = tmp_path / "cases.jsonl"
    lines = [json.dumps(cold("cold_start_n12", 3.0, 2.0)), json.dumps(cold("cold_start_n14", 3.3, 1.0, failures=1))]
    path.write_text("\n".join(lines) + "\n")
    records = logic.read_results(path)
    assert [r["case"] for r in records] == ["cold_start_n12", "cold_start_n14"]
    assert [r["failures"] for r in records] == [0, 1]


def test_count_testcases(tmp_path):
    path = tmp_path / "results.xml"
    with pytest.raises(logic.BenchError):
        logic.count_testcases(path)
    path.write_text('<testsuites><testsuite><testcase name="a"/><testcase name="b"/></testsuite></testsuites>')
    assert logic.count_testcases(path) == 2
    path.write_text("<testsuites><testsuite>")
    with pytest.raises(logic.BenchError):
        logic.count_testcases(path)
