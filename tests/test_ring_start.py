import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import latch_sweep, ring_start  # noqa: E402
from bench.measure import MeasureError  # noqa: E402
from bench.ring_start import ENABLE, RELEASE, SUPPLY, Start  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 0.665
T = 300 * PS


def square(edges, period, t_stop, step=1 * PS, delay=0.0, swing=VDD):
    """Rail-to-rail wave with 20 ps ramps, high for the first half of each period from each rising edge."""
    time = np.arange(0, t_stop, step)
    value = np.zeros_like(time)
    for edge in np.asarray(edges) + delay:
        rise = np.clip((time - edge) / (20 * PS) + 0.5, 0, 1)
        fall = np.clip((time - edge - period / 2) / (20 * PS) + 0.5, 0, 1)
        value = np.maximum(value, swing * (rise - fall))
    return time, value


def ring(start, period, t_stop, lag=0.25, small=0):
    """ck0 and ck90 of a ring that turns on at `start`, after `small` cycles of half swing."""
    edges = start + period * np.arange(int((t_stop - start) / period))
    time, ck0 = square(edges[small:], period, t_stop)
    _, early = square(edges[:small], period, t_stop, swing=VDD / 2 + 0.05)
    _, ck90 = square(edges, period, t_stop, delay=lag * period)
    return time, np.maximum(ck0, early), ck90


# settled period

def test_settled_period_takes_the_median_of_the_last_periods():
    edges = np.cumsum([0.5 * NS, 400 * PS, 350 * PS] + [T] * 6)
    assert ring_start.settled_period(edges) == pytest.approx(T, rel=1e-9)


def test_settled_period_allows_one_injected_cycle():
    edges = np.cumsum([0.5 * NS] + [T] * 3 + [0.8 * T] + [T] * 2)
    assert ring_start.settled_period(edges) == pytest.approx(T, rel=1e-9)


def test_settled_period_rejects_a_drifting_train():
    edges = np.cumsum([0.5 * NS] + [T, 1.05 * T] * 4)
    assert ring_start.settled_period(edges) is None
    assert ring_start.settled_period(edges[:5]) is None


def test_settled_period_rejects_garbled_edges():
    with pytest.raises(MeasureError):
        ring_start.settled_period([3 * NS, 2 * NS, 4 * NS])
    with pytest.raises(MeasureError):
        ring_start.settled_period(None)


# mode of the ring

def test_quadrature_lag_fundamental_and_third_harmonic():
    first = 1 * NS + T * np.arange(8)
    assert ring_start.quadrature_lag(first, first + 0.25 * T, T) == pytest.approx(0.25)
    assert ring_start.quadrature_lag(first, first + 0.75 * T, T) == pytest.approx(0.75)


def test_quadrature_lag_needs_ck90():
    first = 1 * NS + T * np.arange(8)
    with pytest.raises(MeasureError, match="ck90"):
        ring_start.quadrature_lag(first, [0.5 * NS], T)
    with pytest.raises(MeasureError):
        ring_start.quadrature_lag(first[:2], first, T)


# start time

def test_start_after_counts_from_the_trigger_to_the_first_full_cycle():
    time, ck0, ck90 = ring(1.2 * NS, T, 6 * NS, small=3)
    t_start, period = ring_start.start_after(time, ck0, ck90, VDD, 1.0 * NS)
    assert period == pytest.approx(T, rel=1e-3)
    assert t_start == pytest.approx(0.2 * NS + 3 * T, abs=2 * PS)


def test_start_after_rejects_the_third_harmonic():
    time, ck0, ck90 = ring(1.2 * NS, T, 6 * NS, lag=0.75)
    assert ring_start.start_after(time, ck0, ck90, VDD, 1.0 * NS) == (None, pytest.approx(T, rel=1e-3))


def test_start_after_a_ring_that_stays_still():
    time = np.arange(0, 4 * NS, 1 * PS)
    still = np.full_like(time, VDD)
    assert ring_start.start_after(time, still, still, VDD, 1.0 * NS) == (None, None)


def test_start_after_rejects_a_trigger_outside_the_run():
    time, ck0, ck90 = ring(1.2 * NS, T, 6 * NS)
    with pytest.raises(MeasureError, match="trigger"):
        ring_start.start_after(time, ck0, ck90, VDD, 7 * NS)
    with pytest.raises(MeasureError):
        ring_start.start_after(time, ck0, ck90[:-1], VDD, 1 * NS)


# trigger

def ramp(time, at):
    return VDD * np.clip((time - at) / (20 * PS), 0, 1)


def start_wave():
    time = np.arange(0, 4 * NS, 1 * PS)
    release = ring_start.RELEASE_AT
    refp = ramp(time, 0.3 * NS) - ramp(time, release - 0.7 * NS) + ramp(time, release)
    sel = VDD * ((time > release - 0.6 * NS) & (time < release + 0.04 * NS))
    return {"time": time, "v(ring_en)": ramp(time, 0.6 * NS), "v(refp)": refp, "v(sel)": sel}


def test_trigger_time_of_each_way():
    wave = start_wave()
    assert ring_start.trigger_time(RELEASE, wave, VDD) == pytest.approx(ring_start.RELEASE_AT + 10 * PS, abs=0.1 * PS)
    wave["v(sel)"] = np.zeros_like(wave["time"])
    assert ring_start.trigger_time(ENABLE, wave, VDD) == pytest.approx(0.61 * NS, abs=0.1 * PS)
    assert ring_start.trigger_time(SUPPLY, wave, VDD) == ring_start.SUPPLY_RAMP


def test_trigger_time_rejects_a_window_open_without_injection():
    wave = start_wave()
    with pytest.raises(MeasureError, match="injection off"):
        ring_start.trigger_time(ENABLE, wave, VDD)


def test_trigger_time_needs_the_forced_window_and_its_edges():
    wave = start_wave()
    wave["v(sel)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError, match="window"):
        ring_start.trigger_time(RELEASE, wave, VDD)
    wave["v(refp)"] = ramp(wave["time"], 0.3 * NS)
    with pytest.raises(MeasureError, match="refp"):
        ring_start.trigger_time(RELEASE, wave, VDD)
    wave["v(ring_en)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError, match="ring_en"):
        ring_start.trigger_time(ENABLE, wave, VDD)


# deck

TOP = """* top
.subckt mist_quad vdd vss refin ck0
+ ring_en inj_en
xrefbuf refin ref refp refn clk_ref vdd vss refbuf
xring refp refn sel seln vctrl band3 band2 band1 band0 ring_en s1p s1n s2p s2n s3p s3n s4p s4n vdd vss vssr ring $ the ring
rgnd vssr vss {1*rspread}
xb1p s1p ck0 vdd vss outbuf
xdiv t4n t2n t2p ref nsel1 nsel0 inj_en sel seln fb fb_slow vdd vss divider
xpfd ref fb cp_en up upb dn dnb bb near vdd vss pfd
xcp up upb dn dnb cp_en icp1 icp0 trim5 trim4 trim3 trim2 trim1 trim0 vctrl vdd vss cp
xlf vctrl preset psel vdd vssr lf
.ends mist_quad
"""


def test_ring_core_opens_the_loop_and_sets_the_ratio():
    core = ring_start.ring_core(TOP)
    names = [line.split()[0] for line in core.splitlines() if line and not line.startswith("*")]
    assert names == ["xrefbuf", "xring", "rgnd", "xb1p", "xdiv"]
    ring_line = next(line for line in core.splitlines() if line.startswith("xring"))
    assert ring_line.endswith("vdd vss vssr ring ratio={ratio}")
    assert ".subckt" not in core and ".ends" not in core


def test_ring_core_needs_the_top_level_blocks():
    with pytest.raises(MeasureError, match="mist_quad"):
        ring_start.ring_core(TOP.replace("mist_quad", "top"))
    with pytest.raises(MeasureError, match="divider"):
        ring_start.ring_core(TOP.replace(" divider\n", " counter\n"))
    with pytest.raises(MeasureError, match="2 rings"):
        ring_start.ring_core(TOP.replace("xb1p s1p ck0 vdd vss outbuf", "xb1p s1p ck0 vdd vss outbuf\nxring2 a b ring"))


# worst case

def test_worst_picks_the_longest_in_either_order():
    early = Start(band=3, seed=41, way=ENABLE, t_start=0.2 * NS, started=True, period=T, sims=1)
    late = Start(band=12, seed=43, way=RELEASE, t_start=0.5 * NS, started=True, period=T, sims=1)
    assert ring_start.worst([early, late]) is late
    assert ring_start.worst([late, early]) is late


def test_worst_puts_a_ring_that_never_started_first():
    stuck = Start(band=0, seed=42, way=SUPPLY, t_start=0.1 * NS, started=False, period=0.0, sims=2)
    late = Start(band=12, seed=43, way=RELEASE, t_start=5 * NS, started=True, period=T, sims=1)
    assert ring_start.worst([late, stuck]) is stuck
    assert ring_start.worst([stuck, late]) is stuck


def test_worst_of_nothing_or_garbage_fails():
    with pytest.raises(MeasureError):
        ring_start.worst([])
    with pytest.raises(MeasureError):
        ring_start.worst([Start(0, 41, ENABLE, float("nan"), True, T, 1)])


def test_plan_covers_every_band_seed_and_way():
    points = ring_start.plan("full")
    assert len(points) == 16 * 3 * 3 == len(set(points))
    assert {way for _, _, way in points} == {ENABLE, SUPPLY, RELEASE}
    assert {band for band, _, _ in ring_start.plan("ends")} == {0, 15}
    with pytest.raises(ValueError):
        ring_start.plan("some")


# latch-ratio sweep

LATCH = ("Npl{part} outp outn vs vss nmos_lvt l=40n nfin={{{fins}/ratio}}\n"
         "Nppl{part} outp outn vdd vdd pmos_lvt l=40n nfin={{{fins}/ratio}}\n"
         "Nnl{part} outn outp vs vss nmos_lvt l=40n nfin={{{fins}/ratio}}\n"
         "Npnl{part} outn outp vdd vdd pmos_lvt l=40n nfin={{{fins}/ratio}}\n")


def test_latch_ratios_give_whole_fin_counts(tmp_path):
    stage = tmp_path / "ring_stage.sp"
    stage.write_text(LATCH.format(part="", fins=8))
    ratios = latch_sweep.latch_ratios(stage)
    assert [fins for fins, _ in ratios] == [8, 7, 6, 5, 4, 3, 2]
    assert [ratio for _, ratio in ratios] == pytest.approx([1, 8 / 7, 4 / 3, 1.6, 2, 8 / 3, 4])

    stage.write_text("Npl outp outn vs vss nmos_lvt l=40n nfin=4\n")
    with pytest.raises(MeasureError, match="ratio"):
        latch_sweep.latch_ratios(stage)


def test_latch_ratios_of_a_latch_in_halves(tmp_path):
    stage = tmp_path / "ring_stage.sp"
    stage.write_text(LATCH.format(part=1, fins=4) + LATCH.format(part=2, fins=4))
    ratios = latch_sweep.latch_ratios(stage)
    assert [fins for fins, _ in ratios] == [8, 6, 4, 2]
    assert [ratio for _, ratio in ratios] == pytest.approx([1, 4 / 3, 2, 4])

    stage.write_text(LATCH.format(part=1, fins=4) + LATCH.format(part=2, fins=2))
    with pytest.raises(MeasureError, match="equal parts"):
        latch_sweep.latch_ratios(stage)
    stage.write_text(LATCH.format(part=1, fins=4) + "Npl2 outp outn vs vss nmos_lvt l=40n nfin={4/ratio}\n")
    with pytest.raises(MeasureError, match="equal parts"):
        latch_sweep.latch_ratios(stage)


def test_sweep_cell_texts():
    starts = [Start(0, 41, ENABLE, 0.21 * NS, True, T, 1), Start(15, 43, RELEASE, 0.34 * NS, True, T, 1)]
    assert latch_sweep.cell(starts) == "0.34 ns (band 15, seed 43, forced window)"
    starts.append(Start(15, 42, SUPPLY, 12 * NS, False, 0.0, 2))
    assert latch_sweep.cell(starts) == "no start in 1 of 3 (band 15, seed 42, supply ramp, 12 ns run)"
    assert latch_sweep.cell(MeasureError("refp has no rising edge")) == "failed: refp has no rising edge"


def test_sweep_table_rows_and_missing_points():
    ratios = [(8, 1.0), (2, 4.0)]
    results = {("ss", 8): [Start(3, 41, ENABLE, 0.5 * NS, True, T, 1)], ("ss", 2): MeasureError("no log")}
    lines = latch_sweep.table(ratios, ["ss", "ff"], results).splitlines()
    assert lines[0] == "| Latch fins | Ratio | ss | ff |"
    assert lines[2] == "| 8 | 1.00 | 0.50 ns (band 3, seed 41, ring_en) | not run |"
    assert lines[3] == "| 2 | 4.00 | failed: no log | not run |"


# step choice

def test_a_deck_that_needed_the_finer_step_moves_the_rest_to_it(tmp_path, monkeypatch):
    from types import SimpleNamespace
    from bench import spice

    steps = []

    def run(text, folder, name, limit=False):
        step = re.search(r"^\.param step=(\S+)$", text, re.MULTILINE)[1]
        steps.append(step)
        if step == ring_start.STEPS[0]:
            raise spice.SimulationError("doAnalyses: TRAN:  Timestep too small")
        return "ok"

    monkeypatch.setattr(spice, "run_ngspice", run)
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: {})
    monkeypatch.setattr(ring_start, "FINE", set())
    setup = SimpleNamespace(folder=tmp_path, vdd=VDD, header_for=lambda seed: f".option seed={seed}\n")
    assert ring_start.simulate(setup, 0, 41, ENABLE, 2.0, 2 * NS)[1] == 2
    assert ring_start.simulate(setup, 1, 41, ENABLE, 2.0, 2 * NS)[1] == 1
    assert steps == ["2.5p", "1p", "1p"]


# early stop

def test_settled_at_reads_the_deck_line():
    assert ring_start.settled_at("Note: ...\nsettled_at 1.67528E-09\n") == pytest.approx(1.67528 * NS)
    assert ring_start.settled_at("No. of Data Rows : 2608\n") is None
    with pytest.raises(MeasureError, match="2 times"):
        ring_start.settled_at("settled_at 1e-9\nsettled_at 2e-9\n")


def test_simulate_turns_the_early_stop_on_and_off(tmp_path, monkeypatch):
    from types import SimpleNamespace
    from bench import spice

    decks = []

    def run(text, folder, name, limit=False):
        decks.append(text)
        return "settled_at 1.5e-09\n" if "stop_settled=1" in text else "ok"

    monkeypatch.setattr(spice, "run_ngspice", run)
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: {})
    monkeypatch.setattr(ring_start, "FINE", set())
    setup = SimpleNamespace(folder=tmp_path, vdd=VDD, header_for=lambda seed: f".option seed={seed}\n")
    assert ring_start.simulate(setup, 0, 41, ENABLE, 2.0, 2 * NS)[2] is True
    assert ring_start.simulate(setup, 0, 41, ENABLE, 2.0, 2 * NS, early=False)[2] is False
    assert re.search(r"^\.param stop_settled=1$", decks[0], re.MULTILINE)
    assert re.search(r"^\.param stop_settled=0$", decks[1], re.MULTILINE)
    assert re.search(rf"^\.param swing={VDD}$", decks[0], re.MULTILINE)
    assert re.search(r"^\.option noopiter gminsteps=0 srcsteps=0$", decks[0], re.MULTILINE)


def fake_runs(monkeypatch, stopped, accepted):
    """run_start on stand-in decks: `stopped(length, early)` and `accepted(length, early)` per run."""
    calls = []

    def simulate(setup, band, seed, way, ratio, length, early=True):
        calls.append((length, early))
        end = ring_start.nominal_trigger(way) + length
        wave = {"time": np.array([0.0, end]), "v(ck0)": None, "v(ck90)": None}
        return wave, 1, stopped(length, early)

    def start_after(time, ck0, ck90, vdd, trigger):
        length, early = calls[-1]
        return (0.3 * NS, T) if accepted(length, early) else (None, None)

    monkeypatch.setattr(ring_start, "simulate", simulate)
    monkeypatch.setattr(ring_start, "trigger_time", lambda way, wave, vdd: ring_start.nominal_trigger(way))
    monkeypatch.setattr(ring_start, "start_after", start_after)
    return calls


def test_a_deck_that_stopped_on_cycles_the_rule_rejects_runs_again_to_its_end(monkeypatch):
    from types import SimpleNamespace

    calls = fake_runs(monkeypatch, stopped=lambda length, early: early, accepted=lambda length, early: not early)
    start = ring_start.run_start(SimpleNamespace(vdd=VDD), 0, 41, ENABLE, 2.0)
    assert calls == [(ring_start.RUNS[0], True), (ring_start.RUNS[0], False)]
    assert start.started and start.sims == 2


def test_a_ring_that_never_settles_runs_every_length_to_its_end(monkeypatch):
    from types import SimpleNamespace

    calls = fake_runs(monkeypatch, stopped=lambda length, early: False, accepted=lambda length, early: False)
    start = ring_start.run_start(SimpleNamespace(vdd=VDD), 0, 41, SUPPLY, 2.0)
    assert calls == [(length, True) for length in ring_start.RUNS]
    assert not start.started and start.sims == len(ring_start.RUNS)
    assert start.t_start == pytest.approx(ring_start.RUNS[-1])
