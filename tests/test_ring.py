"""Ring bench: settled frequency, stop times, time-step retries and the band figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import common, ring, spice  # noqa: E402
from bench.measure import MeasureError  # noqa: E402

NS = 1e-9
PS = 1e-12
HEADER = "* corner tt, test\n.option seed=11\n.temp 25\n.param vdd=0.7\n"


def clock(rises, highs, stop, step=1 * PS, edge=10 * PS):
    """A 0 to 1 clock that rises at each time in rises and stays high for the matching time in highs."""
    corners = [(0.0, 0.0)]
    for rise, high in zip(rises, highs):
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, 1.0),
                    (rise + high - edge / 2, 1.0), (rise + high + edge / 2, 0.0)]
    corners.append((stop, 0.0))
    times = np.array([time for time, _ in corners])
    values = np.array([value for _, value in corners])
    grid = np.unique(np.round(np.union1d(np.arange(0, stop, step), times), 18))
    return grid, np.interp(grid, times, values)


def ring_wave(period, stop, first=0.8 * NS, startup=1.3):
    """Supply-ramp rise at 0.16 ns, then a ring whose first period is `startup` times the settled one."""
    rises = [0.16 * NS, first]
    time = first + startup * period
    while time + 0.4 * period + 10 * PS < stop:
        rises.append(time)
        time += period
    return clock(rises, [0.4 * period] * len(rises), stop)


# settled frequency

def test_settled_frequency_known_answer():
    time, wave = ring_wave(500 * PS, 5 * NS)
    frequency, rises = ring.settled_frequency(time, wave, 0.5)
    assert frequency == pytest.approx(2e9, rel=1e-6)
    assert rises[0] == pytest.approx(0.16 * NS, abs=0.1 * PS)

    fast, _ = ring.settled_frequency(*ring_wave(250 * PS, 3 * NS), 0.5)
    assert fast == pytest.approx(4e9, rel=1e-6)


def test_settled_frequency_reads_rising_edges():
    # steady rises every 500 ps, high times wandering from 150 to 350 ps, so falling edges are not settled
    rises = [0.16 * NS] + [(0.8 + 0.5 * k) * NS for k in range(8)]
    highs = [80 * PS, 250 * PS, 150 * PS, 350 * PS, 150 * PS, 350 * PS, 150 * PS, 350 * PS, 250 * PS]
    time, wave = clock(rises, highs, 5 * NS)
    frequency, _ = ring.settled_frequency(time, wave, 0.5)
    assert frequency == pytest.approx(2e9, rel=1e-6)


def test_settled_frequency_fails_short_unsettled_or_garbled():
    time, wave = ring_wave(500 * PS, 5 * NS)
    with pytest.raises(MeasureError, match="fewer than 6"):
        ring.settled_frequency(time[time < 2.9 * NS], wave[time < 2.9 * NS], 0.5)

    rises = [0.16 * NS, 0.8 * NS, 1.3 * NS, 1.8 * NS, 2.3 * NS, 2.82 * NS, 3.36 * NS]
    with pytest.raises(MeasureError, match="not settled"):
        ring.settled_frequency(*clock(rises, [200 * PS] * len(rises), 4 * NS), 0.5)

    with pytest.raises(MeasureError):
        ring.settled_frequency(time, np.where(time > 2 * NS, np.nan, wave), 0.5)
    with pytest.raises(MeasureError):
        ring.settled_frequency(time, np.zeros_like(time), 0.5)


# stop times

def test_short_stop_from_the_pilot():
    rises = np.array([0.16, 0.8, 1.3, 1.8, 2.3, 2.8, 3.3, 3.8, 4.3]) * NS
    # half a period past the sixth rise, which is what the measure needs
    assert ring.short_stop(rises, 500 * PS, 5 * NS) == pytest.approx(3.05 * NS)
    assert ring.short_stop(rises, 500 * PS, 3 * NS) == pytest.approx(3 * NS)
    assert ring.short_stop(rises[:5], 500 * PS, 5 * NS) == pytest.approx(5 * NS)


def test_full_stop_by_vctrl():
    assert ring.full_stop(0.15) == pytest.approx(5 * NS)
    assert ring.full_stop(0.55) == pytest.approx(2.5 * NS)


# decks

def test_deck_takes_every_parameter():
    params = {"vctrl_set": 0.55, "band0_bit": 1, "band1_bit": 0, "band2_bit": 1, "band3_bit": 0,
              "tstep": "1p", "tstop": "1555p"}
    text = common.fill_deck(ring.TEMPLATE, HEADER, params)
    for name, value in params.items():
        assert f".param {name}={value}\n" in text
    assert ".tran {tstep} {tstop}" in text
    assert "7nm_TT.pm" not in text


class FakeSpice:
    """Stands in for ngspice: fails "timestep too small" at the steps given, else writes a ring wave."""

    def __init__(self, failing_steps=(), periods=(500 * PS, 200 * PS), startup=1.3,
                 message="doAnalyses: TRAN: Timestep too small"):
        self.failing_steps = set(failing_steps)
        self.periods = dict(zip(("0.15", "0.55"), periods))
        self.startup = startup
        self.message = message
        self.decks = []

    def __call__(self, text, folder, name, limit=False):
        step = next(line.split("=")[1] for line in text.splitlines() if line.startswith(".param tstep="))
        stop = next(line.split("=")[1] for line in text.splitlines() if line.startswith(".param tstop="))
        vctrl = next(line.split("=")[1] for line in text.splitlines() if line.startswith(".param vctrl_set="))
        self.decks.append((step, stop))
        if step in self.failing_steps:
            raise spice.SimulationError(f"ngspice reported errors on {folder}/{name}.sp: {self.message}")
        time, wave = ring_wave(self.periods[vctrl], float(stop.rstrip("p")) * PS, startup=self.startup)
        rows = "".join(f" {t:.15e} {v * 0.7:.15e}\n" for t, v in zip(time, wave))
        (Path(folder) / "ring.txt").write_text(" time v(ck0)\n" + rows)
        return "log"


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "kit_buffer", lambda folder: "")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    return common.Setup(corner="tt", vdd=0.7, wire_ff=0.15, folder=tmp_path, header=HEADER, signoff=False)


def test_fine_step_first_once_most_decks_needed_it(bench, monkeypatch):
    fake = FakeSpice(failing_steps={"2.5p"})
    monkeypatch.setattr(spice, "run_ngspice", fake)
    runs = ring.Runs()
    points = [ring.measure_band(bench, band, 0.15, runs=runs) for band in range(3)]
    assert [step for step, _ in fake.decks] == ["2.5p", "1p", "2.5p", "1p", "1p"]
    assert (runs.coarse, runs.fine, runs.retries, runs.total) == (2, 3, 2, 5)
    assert [point.frequency for point in points] == pytest.approx([2e9] * 3, rel=1e-6)


def test_few_failures_keep_the_coarse_step_first(bench, monkeypatch):
    runs = ring.Runs()
    runs.coarse, runs.retries = 8, 2
    fake = FakeSpice()
    monkeypatch.setattr(spice, "run_ngspice", fake)
    ring.measure_band(bench, 4, 0.55, runs=runs)
    assert [step for step, _ in fake.decks] == ["2.5p"]
    assert (runs.coarse, runs.fine, runs.retries) == (9, 0, 2)


def test_other_errors_and_a_failing_fine_step_are_raised(bench, monkeypatch):
    monkeypatch.setattr(spice, "run_ngspice", FakeSpice(failing_steps={"2.5p"}, message="Error: no such model"))
    with pytest.raises(spice.SimulationError, match="no such model"):
        ring.measure_band(bench, 0, 0.15)
    monkeypatch.setattr(spice, "run_ngspice", FakeSpice(failing_steps={"2.5p", "1p"}))
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        ring.measure_band(bench, 0, 0.15)


def test_short_band_runs_again_at_the_full_stop(bench, monkeypatch):
    fake = FakeSpice()
    monkeypatch.setattr(spice, "run_ngspice", fake)
    runs = ring.Runs()
    point = ring.measure_band(bench, 3, 0.15, stop=2 * NS, runs=runs)
    assert fake.decks == [("2.5p", "2000p"), ("2.5p", "5000p")]
    assert runs.reruns == 1 and runs.total == 2
    assert point.frequency == pytest.approx(2e9, rel=1e-6)
    # the first cycle after enable is 30 % long, so the start is the second rise
    assert point.start == pytest.approx(1.45 * NS - ring.ENABLE_S, abs=1 * PS)


def test_band_short_at_the_full_stop_runs_again_for_twice_as_long(bench, monkeypatch):
    # a 940 ps ring has five rises in 5 ns, one fewer than the measure needs
    fake = FakeSpice(periods=(940 * PS, 200 * PS))
    monkeypatch.setattr(spice, "run_ngspice", fake)
    runs = ring.Runs()
    point = ring.measure_band(bench, 0, 0.15, runs=runs)
    assert fake.decks == [("2.5p", "5000p"), ("2.5p", "10000p")]
    assert runs.reruns == 1 and runs.total == 2
    assert point.frequency == pytest.approx(1 / (940 * PS), rel=1e-6)


def test_band_too_slow_for_the_long_stop_fails(bench, monkeypatch):
    fake = FakeSpice(periods=(3 * NS, 200 * PS))
    monkeypatch.setattr(spice, "run_ngspice", fake)
    with pytest.raises(MeasureError, match="band 2 at 0.15 V"):
        ring.measure_band(bench, 2, 0.15, stop=2 * NS)
    assert [stop for _, stop in fake.decks] == ["2000p", "5000p", "10000p"]


def test_sweep_sets_short_stops_from_the_pilot(bench, monkeypatch):
    fake = FakeSpice(startup=1.01)
    monkeypatch.setattr(spice, "run_ngspice", fake)
    runs = ring.Runs()
    points = ring.sweep(bench, runs)
    assert sorted(points) == [(band, vctrl) for band in range(16) for vctrl in ring.VCTRL]
    stops = [stop for _, stop in fake.decks]
    assert sorted(stops[:2]) == ["2500p", "5000p"]
    # the pilot's sixth rise is at 2.805 ns at 0.15 V (period 500 ps) and at 1.602 ns at 0.55 V (200 ps)
    assert sorted(stops[2:]) == ["1702p"] * 15 + ["3055p"] * 15
    assert (runs.total, runs.reruns) == (32, 0)
    # six rises, so the last four periods still hold the first one, 1 % long
    assert points[7, 0.55].frequency == pytest.approx(1 / (200.5 * PS), rel=1e-6)


# figures

def test_band_figures_known_answer():
    f_lo = [(2.0 + 0.1 * band) * 1e9 for band in range(16)]
    f_hi = [(4.0 + 0.1 * band) * 1e9 for band in range(16)]
    results = ring.figures(f_lo, f_hi)
    assert results["band07_f_lo_ghz"] == pytest.approx(2.7)
    assert results["band07_f_hi_ghz"] == pytest.approx(4.7)
    assert results["band07_kvco_ghz_per_v"] == pytest.approx(5.0)
    assert results["band07_kvco_per_f"] == pytest.approx(5.0 / 3.7)
    assert [results[f"band_for_{mhz}mhz"] for mhz in (3000, 3500, 4000)] == [0, 5, 10]
    assert results["margin_3000mhz_pct"] == pytest.approx(100 / 3)
    assert results["margin_3500mhz_pct"] == pytest.approx(100 / 3.5)
    assert results["margin_4000mhz_pct"] == pytest.approx(25.0)
    assert results["cover_margin_pct"] == pytest.approx(25.0)
    # every neighbour shares 1.9 GHz of its 2 GHz span
    assert results["overlap_min_pct"] == pytest.approx(95.0)


def test_band_figures_reject_swapped_ends_and_missing_bands():
    f_lo = [(2.0 + 0.1 * band) * 1e9 for band in range(16)]
    f_hi = [(4.0 + 0.1 * band) * 1e9 for band in range(16)]
    with pytest.raises(MeasureError):
        ring.figures(f_hi, f_lo)
    with pytest.raises(MeasureError):
        ring.figures(f_lo[:15], f_hi)
    with pytest.raises(MeasureError):
        ring.figures(f_lo[:15] + [float("nan")], f_hi)


# temperature of a development run

def test_with_temperature():
    assert ".temp -40\n" in ring.with_temperature(HEADER, -40)
    assert ".temp 25" not in ring.with_temperature(HEADER, -40)
    with pytest.raises(spice.SimulationError):
        ring.with_temperature(HEADER.replace(".temp 25\n", ""), -40)
    with pytest.raises(spice.SimulationError):
        ring.with_temperature(HEADER + ".temp 105\n", -40)


def test_temperature_option_is_refused_under_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nonexistent/header.sp")
    with pytest.raises(SystemExit):
        ring.setup_run(["--temp", "-40"])
