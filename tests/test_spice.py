import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import spice  # noqa: E402
from bench.measure import MeasureError  # noqa: E402
from bench.spice import SimulationError  # noqa: E402

# log lines as ngspice-45 prints them
GOOD_LOG = """
Note: No compatibility mode selected!

Circuit: rc test

No. of Data Rows : 2032

  Measurements for Transient Analysis

tdelay              =  2.841597e-11 targ=  5.284160e-10 trig=  5.000000e-10
tdelay_ps = 28.41597
vout = 3.500000e-01
"""

FAILED_MEASURE_LOG = """
No. of Data Rows : 2032

  Measurements for Transient Analysis

Error: measure  tfall  trig(TRIG) : out of interval
 .meas tran tfall trig v(out) val=0.9 fall=1 targ v(out) val=0.35 fall=1 failed!

tdelay              =  2.841597e-11 targ=  5.284160e-10 trig=  5.000000e-10
"""

TIMESTEP_LOG = """
Note: Transient op finished successfully

doAnalyses: TRAN:  Timestep too small; time = 1.23456e-09, timestep = 1.25e-22: trouble with node "xring.s1p"

tran simulation(s) aborted
tdelay = 2.841597e-11
"""

WRDATA = (
    " time            out             v(in)           i(V1)          \n"
    " 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
    " 1.00000000e-12  1.00000000e-03  7.00000000e-01 -7.00000000e-04 \n"
    " 2.00000000e-12  3.00000000e-03  7.00000000e-01 -6.90000000e-04 \n"
    " 3.00000000e-12  6.00000000e-03  7.00000000e-01 -6.80000000e-04 \n"
)


# logs and measures

def test_read_measures():
    values = spice.read_measures(GOOD_LOG, ["tdelay", "tdelay_ps", "vout"])
    assert values == {"tdelay": pytest.approx(2.841597e-11), "tdelay_ps": pytest.approx(28.41597), "vout": pytest.approx(0.35)}


def test_read_measures_takes_the_last_value():
    log = GOOD_LOG + "\nvout = 4.000000e-01\n"
    assert spice.read_measures(log, "vout") == {"vout": pytest.approx(0.4)}


def test_read_measures_failed_measure_raises():
    with pytest.raises(SimulationError, match="tfall"):
        spice.read_measures(FAILED_MEASURE_LOG, ["tfall"])


def test_read_measures_failed_line_alone_raises():
    log = GOOD_LOG + "\n meas tran vout when v(out)=2 failed!\n"
    with pytest.raises(SimulationError, match="vout failed"):
        spice.read_measures(log, ["vout"])


def test_read_measures_failed_neighbour_voids_the_log():
    with pytest.raises(SimulationError):
        spice.read_measures(FAILED_MEASURE_LOG, ["tdelay"])


@pytest.mark.parametrize("log, name", [
    (GOOD_LOG, "tpulse"),
    (GOOD_LOG, "tdelay_p"),
    (GOOD_LOG + "\nvbad = nan\n", "vbad"),
    (GOOD_LOG + "\nvbad = inf\n", "vbad"),
    (GOOD_LOG + "\nvbad = 1.2.3\n", "vbad"),
    (GOOD_LOG + "\nvbad =\n", "vbad"),
    ("", "vout"),
])
def test_read_measures_missing_or_garbled_raises(log, name):
    with pytest.raises(SimulationError):
        spice.read_measures(log, [name])


def test_read_measures_rejects_bad_names():
    with pytest.raises(ValueError):
        spice.read_measures(GOOD_LOG, [])
    with pytest.raises(ValueError):
        spice.read_measures(GOOD_LOG, ["v(out)"])


def test_timestep_too_small_log_raises():
    with pytest.raises(SimulationError, match="Timestep too small"):
        spice.check_log(TIMESTEP_LOG)
    with pytest.raises(SimulationError):
        spice.read_measures(TIMESTEP_LOG, ["tdelay"])


@pytest.mark.parametrize("line", [
    "Error: incomplete or empty netlist",
    "error: no such vector vout",
    "fatal error in model setup",
    "run simulation(s) aborted",
    "Error on line 12 : r1 a b",
])
def test_check_log_error_markers(line):
    with pytest.raises(SimulationError):
        spice.check_log(GOOD_LOG + line + "\n")


def test_check_log_accepts_figures_named_error():
    spice.check_log(GOOD_LOG + "error_ps = 1.5\nError = 2\nWarning: singular matrix:  check node b\n")


# wrdata files

def test_read_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(WRDATA)
    data = spice.read_wrdata(path, ["v(out)", "in", "i(v1)"])
    assert data["time"] == pytest.approx([0, 1e-12, 2e-12, 3e-12])
    assert data["v(out)"] == pytest.approx([0, 1e-3, 3e-3, 6e-3])
    assert data["in"] == pytest.approx([0, 0.7, 0.7, 0.7])
    assert data["i(v1)"][1] == pytest.approx(-7e-4)


def test_read_wrdata_branch_name(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(WRDATA.replace("i(V1)", "v1#branch"))
    assert spice.read_wrdata(path, ["i(V1)"])["i(V1)"][2] == pytest.approx(-6.9e-4)


def garble(text, how):
    lines = text.split("\n")
    if how == "truncated":
        return text[:-30]
    if how == "cut in a number":
        return text[:-3]
    if how == "short line":
        lines[3] = " ".join(lines[3].split()[:3])
        return "\n".join(lines)
    if how == "long line":
        lines[2] += " 1.0"
        return "\n".join(lines)
    if how == "blank line":
        return "\n".join(lines[:3] + [""] + lines[3:])
    if how == "text":
        return text.replace("3.00000000e-03", "3.0000000xe-03")
    if how == "nan":
        return text.replace("3.00000000e-03", "nan")
    if how == "time back":
        return text.replace(" 3.00000000e-12", " 1.50000000e-12")
    if how == "time repeated":
        return text.replace(" 3.00000000e-12", " 2.00000000e-12")
    if how == "no header":
        return "\n".join(lines[1:])
    if how == "header only":
        return lines[0] + "\n"
    if how == "empty":
        return ""
    raise AssertionError(how)


@pytest.mark.parametrize("how", ["truncated", "cut in a number", "short line", "long line", "blank line", "text", "nan",
                                 "time back", "time repeated", "no header", "header only", "empty"])
def test_read_wrdata_garbled_file_raises(tmp_path, how):
    path = tmp_path / "run.txt"
    path.write_text(garble(WRDATA, how))
    with pytest.raises(SimulationError):
        spice.read_wrdata(path, ["out"])


def test_read_wrdata_missing_file_or_column_raises(tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        spice.read_wrdata(tmp_path / "absent.txt", ["out"])
    path = tmp_path / "run.txt"
    path.write_text(WRDATA)
    with pytest.raises(SimulationError, match="no column"):
        spice.read_wrdata(path, ["out", "s4n"])


def test_read_wrdata_ambiguous_column_raises(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(WRDATA.replace("v(in)", "v(out)"))
    with pytest.raises(SimulationError, match="2 columns"):
        spice.read_wrdata(path, ["out"])


# figures

def test_emit(capsys):
    spice.emit("lock_pp_ps", 0.123456)
    spice.emit("slips", 0)
    spice.emit("start_ns", 2.345, fmt="{:.1f}")
    spice.emit("power_mw", np.float64(4.56789))
    assert capsys.readouterr().out == "lock_pp_ps = 0.1235\nslips = 0\nstart_ns = 2.3\npower_mw = 4.568\n"


@pytest.mark.parametrize("name, value", [
    ("x", float("nan")), ("x", float("inf")), ("x", -np.inf), ("x", None), ("x", "1.0"), ("x", True),
    ("bad name", 1.0), ("", 1.0), ("x=y", 1.0),
])
def test_emit_refuses(capsys, name, value):
    with pytest.raises(ValueError):
        spice.emit(name, value)
    assert capsys.readouterr().out == ""


# headers and start-up file

def test_deck_header(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text("* header\n.option seed=1 \n.temp 25\n")
    cells.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    assert spice.deck_header() == f'* header\n.option seed=1 \n.temp 25\n.include "{cells}"\n'
    assert spice.deck_header(seed=23) == f'* header\n.option seed=23\n.temp 25\n.include "{cells}"\n'


def test_deck_header_seed_needs_one_seed_card(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    for text in ("* header\n.temp 25\n", "* header\n.option seed=1\n.option seed=2\n"):
        header.write_text(text)
        with pytest.raises(SimulationError, match="seed options"):
            spice.deck_header(seed=5)
    header.write_text("* header\n.option seed=1\n")
    with pytest.raises(ValueError, match="positive integer"):
        spice.deck_header(seed=0)


def test_deck_header_needs_both_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SimulationError, match="SIGNOFF_NETLIST"):
        spice.deck_header()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(SimulationError, match="does not exist"):
        spice.deck_header()


@pytest.mark.parametrize("corner, cards", [
    ("tt", ["7nm_TT.pm", ".temp 25", ".param vdd=0.7", ".param rspread=1.0 cspread=1.0 wire_ff=0.15"]),
    ("ss", ["7nm_SS.pm", ".temp -40", ".param vdd=0.665", ".param rspread=1.2 cspread=1.2 wire_ff=0.15"]),
    ("ff", ["7nm_FF.pm", ".temp 105", ".param vdd=0.735", ".param rspread=0.8 cspread=0.8 wire_ff=0.15"]),
])
def test_local_header(corner, cards):
    if not Path(spice.PDK_MODELS.format("TT")).is_file():
        pytest.fail("the ASAP7 models are not installed under $PDK_ROOT")
    lines = spice.local_header(corner).splitlines()
    assert lines[1] == ".include " + spice.PDK_MODELS.format(corner.upper())
    for card in cards[1:]:
        assert card in lines


def test_local_header_options(tmp_path):
    block = tmp_path / "ring.sp"
    block.write_text(".subckt ring a b\n.ends ring\n")
    text = spice.local_header("ss", wire_ff=0.3, netlist=[block])
    assert ".param rspread=1.2 cspread=1.2 wire_ff=0.3" in text
    assert text.endswith(f'.include "{block}"\n')
    for bad in [("nn", None), ("tt", 0), ("tt", float("nan")), ("tt", "0.3")]:
        with pytest.raises(ValueError):
            spice.local_header(*bad)
    with pytest.raises(SimulationError):
        spice.local_header("tt", netlist=[tmp_path / "absent.sp"])


def test_spiceinit(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    path = spice.spiceinit(tmp_path / "run")
    assert path.read_text() == f"set num_threads=1\nosdi {spice.BSIMCMG}\n"

    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    assert spice.spiceinit(tmp_path / "other") is None
    assert not (tmp_path / "other" / ".spiceinit").exists()
    assert (tmp_path / "other").is_dir()


# ngspice runs, each a few milliseconds of simulation

DIVIDER = """resistor divider
V1 top 0 0.7
R1 top mid 3k
R2 mid 0 4k
.control
op
print v(mid)
let vmid = v(mid)
print vmid
.endc
.end
"""

RC = """rc step
V1 in 0 pulse(0 0.7 10p 20p 20p 480p 1000p)
R1 in out 1k
C1 out 0 10f
.option method=trap
.tran 1p 200p
.control
set wr_singlescale
set wr_vecnames
run
wrdata rc.txt v(out) i(V1)
if 0
  wrdata never.txt v(out)
end
.endc
.end
"""


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    spice.spiceinit(tmp_path)
    return tmp_path


def test_run_ngspice_divider(run_folder):
    log = spice.run_ngspice(DIVIDER, run_folder, "divider")
    assert (run_folder / "divider.sp").read_text() == DIVIDER
    assert (run_folder / "divider.log").read_text() == log
    assert spice.read_measures(log, ["vmid"])["vmid"] == pytest.approx(0.4)


def test_run_ngspice_rc_wrdata(run_folder):
    deck = RC.replace("if 0\n  wrdata never.txt v(out)\nend\n", "")
    spice.run_ngspice(deck, run_folder, "rc", timeout_steps=10000)
    data = spice.read_wrdata(run_folder / "rc.txt", ["v(out)", "i(V1)"])
    assert data["time"][-1] == pytest.approx(200e-12)
    # the RC's charge current flows out of the source, so i(V1) is negative while v(out) rises
    rising = data["time"] > 40e-12
    assert np.all(np.diff(data["v(out)"][rising]) > 0)
    assert np.all(data["i(V1)"][rising] < 0)

    with pytest.raises(SimulationError, match="time points"):
        spice.run_ngspice(deck, run_folder, "rc", timeout_steps=20)


def test_run_ngspice_missing_output_raises_and_stale_copy_is_removed(run_folder):
    stale = run_folder / "never.txt"
    stale.write_text(WRDATA)
    with pytest.raises(SimulationError, match="never.txt"):
        spice.run_ngspice(RC, run_folder, "rc")
    assert not stale.exists()


def test_run_ngspice_timestep_too_small_raises(run_folder):
    deck = """hard switching
B1 out 0 V = v(c) > 0.5 ? 0 : 1
R1 out c 1
C1 c 0 1e-25
.tran 1p 1n
.control
run
.endc
.end
"""
    with pytest.raises(SimulationError):
        spice.run_ngspice(deck, run_folder, "hard")


def test_run_ngspice_failed_measure_raises(run_folder):
    deck = RC.replace(".control", ".meas tran tbad when v(out)=2\n.control")
    with pytest.raises(SimulationError, match="tbad"):
        spice.run_ngspice(deck, run_folder, "rc")


def test_run_ngspice_rejects_bad_arguments(run_folder):
    with pytest.raises(ValueError):
        spice.run_ngspice("", run_folder, "empty")
    with pytest.raises(ValueError):
        spice.run_ngspice(DIVIDER, run_folder, "../escape")
    with pytest.raises(ValueError):
        spice.run_ngspice(DIVIDER, run_folder, "divider", timeout_steps=0)


def test_errors_are_value_errors():
    assert issubclass(SimulationError, MeasureError)
    assert issubclass(MeasureError, ValueError)


# the OSDI limiter

INVERTERS = f"""kit inverters
.include {spice.PDK_ROOT}/asap7/models/ngspice/7nm_TT.pm
.temp 25
vdd vdd 0 0.7
vin in 0 pulse(0 0.7 20p 10p 10p 80p 200p)
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2
Nn1 mid in 0 0 nmos_lvt l=20n nfin=2
Np2 out mid vdd vdd pmos_lvt l=20n nfin=2
Nn2 out mid 0 0 nmos_lvt l=20n nfin=2
cload out 0 1f
.option method=trap
.tran 1p 400p
.control
set wr_singlescale
set wr_vecnames
run
wrdata inverters.txt v(out)
.endc
.end
"""


def test_limiter_leaves_a_converged_run_unchanged(run_folder):
    if not spice.OSDI_LIMIT.is_file():
        pytest.fail("the OSDI limiter is not built (make limiter)")
    plain = run_folder / "plain"
    limited = run_folder / "limited"
    for folder in (plain, limited):
        spice.spiceinit(folder)
    spice.run_ngspice(INVERTERS, plain, "inverters")
    log = spice.run_ngspice(INVERTERS, limited, "inverters", limit=True)
    assert "iterates clamped to" in log
    # Newton may take other iterates to the same solution, so the runs agree to within its tolerance
    first = spice.read_wrdata(plain / "inverters.txt", ["v(out)"])
    second = spice.read_wrdata(limited / "inverters.txt", ["v(out)"])
    assert np.array_equal(first["time"], second["time"])
    assert np.max(np.abs(first["v(out)"] - second["v(out)"])) < 1e-6


def test_limiter_missing_fails(run_folder, monkeypatch):
    monkeypatch.setattr(spice, "OSDI_LIMIT", run_folder / "missing.so")
    with pytest.raises(SimulationError, match="not built"):
        spice.run_ngspice(INVERTERS, run_folder, "inverters", limit=True)


# core slots

def held_at_once(holder, count, hold_s):
    """Most threads inside holder() at once over `count` threads, and what each one's holder gave."""
    import threading
    import time as clock

    running = []
    most = []
    given = []
    lock = threading.Lock()

    def job():
        with holder() as value:
            with lock:
                running.append(1)
                most.append(len(running))
                given.append(value)
            clock.sleep(hold_s)
            with lock:
                running.pop()

    threads = [threading.Thread(target=job) for _ in range(count)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(most) == count
    return max(most), given


def test_core_slot_holds_runs_to_the_slot_count(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOT_POLL_S", 0.01)
    most, _ = held_at_once(lambda: spice.core_slot(tmp_path, slots=2), 5, 0.1)
    assert most == 2


def test_core_slot_frees_its_slot_after_an_error(tmp_path):
    with pytest.raises(RuntimeError):
        with spice.core_slot(tmp_path, slots=1):
            raise RuntimeError("deck failed")
    with spice.core_slot(tmp_path, slots=1):
        pass


def test_core_slot_serves_classes_first_and_then_the_order_they_ask(tmp_path, monkeypatch):
    import threading
    import time as clock

    monkeypatch.setattr(spice, "SLOT_POLL_S", 0.01)
    order = []
    gate = threading.Event()

    def blocker():
        with spice.core_slot(tmp_path, slots=1):
            gate.wait()

    def job(name, priority, urgent):
        with spice.core_slot(tmp_path, slots=1, priority=priority, urgent=urgent):
            order.append(name)
            clock.sleep(0.02)

    first = threading.Thread(target=blocker)
    first.start()
    clock.sleep(0.05)
    threads = []
    for name, priority, urgent in (("ring", 2, False), ("start", 1, False), ("settle", 0, False),
                                   ("ring2", 2, False), ("run_a", 0, True), ("model", 1, False)):
        thread = threading.Thread(target=job, args=(name, priority, urgent))
        thread.start()
        threads.append(thread)
        clock.sleep(0.005)
    clock.sleep(0.1)
    gate.set()
    for thread in [first, *threads]:
        thread.join()
    assert order == ["run_a", "settle", "start", "model", "ring", "ring2"]


def test_core_slot_leaves_no_ticket_behind(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOT_POLL_S", 0.01)
    with pytest.raises(RuntimeError):
        with spice.core_slot(tmp_path, slots=1):
            raise RuntimeError("deck failed")
    most, _ = held_at_once(lambda: spice.core_slot(tmp_path, slots=3), 6, 0.05)
    assert most == 3
    assert list((tmp_path / "queue").iterdir()) == []


def test_core_slot_skips_tickets_of_ended_processes(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOT_POLL_S", 0.01)
    queue = tmp_path / "queue"
    queue.mkdir()
    # above the kernel's largest process number, so no process has it
    stale = queue / f"00-{0:020d}-{2 ** 22 + 17}-{1:012d}"
    stale.touch()
    with spice.core_slot(tmp_path, slots=1, priority=2):
        pass
    assert not stale.exists()


def test_queue_classes_put_the_loop_first():
    assert spice.queue_class("loop") < spice.queue_class("ring_start") == spice.queue_class("model")
    assert spice.queue_class("model") < spice.queue_class("ring") == spice.queue_class("quad")


def test_core_count_setting(monkeypatch):
    monkeypatch.setenv("MIST_QUAD_CORES", "3")
    assert spice.core_count() == 3
    for garbled in ("0", "two", "-1", "2.5"):
        monkeypatch.setenv("MIST_QUAD_CORES", garbled)
        with pytest.raises(ValueError):
            spice.core_count()
    monkeypatch.delenv("MIST_QUAD_CORES")
    assert spice.core_count() >= 1


def test_cpu_table_sums_records_by_bench_and_point(tmp_path):
    from bench import cpu_table

    for bench, point, run, text in (("loop", "tt", "probe", "60.0 70.0\n"), ("loop", "tt", "run_a", "120.0 130.0\n"),
                                    ("ring", "ss_temp_25", "b00_v15", "30.0 31.0\n")):
        folder = tmp_path / bench / point / run
        folder.mkdir(parents=True)
        (folder / "loop.cpu").write_text(text)
    records = cpu_table.read_records(tmp_path)
    assert len(records) == 3
    text = cpu_table.table(records)
    assert "| loop | tt | 2 | 3.0 |" in text
    assert "| all | 3 | 3.5 |" in text


def test_cpu_table_fails_on_a_garbled_record(tmp_path):
    from bench import cpu_table

    folder = tmp_path / "loop" / "tt" / "probe"
    folder.mkdir(parents=True)
    (folder / "loop.cpu").write_text("sixty\n")
    with pytest.raises(ValueError):
        cpu_table.read_records(tmp_path)
