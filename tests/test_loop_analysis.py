"""The loop bench's figures from synthetic waveforms with known answers."""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench import loop, spice  # noqa: E402
from bench.measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

VDD = 0.7
EDGE = 10e-12
SETTLED = 28
STEP_CYCLE = loop.INJ_CYCLE + 2 + SETTLED + loop.HOLD_CYCLES
STOP = loop.cycle_time(STEP_CYCLE + loop.STEP_CYCLES + 1)
INJ_EXTRA = 3e-12
REF_LAG = 35e-12
FB_LAG = 38e-12


def square(time, rises, width):
    """Rail-to-rail pulses with 10 ps linear edges, rising at `rises` and `width` long."""
    corners = [(0.0, 0.0)]
    for rise in sorted(rises):
        corners += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (rise + width - EDGE / 2, VDD), (rise + width + EDGE / 2, 0.0)]
    x, y = zip(*corners)
    return np.interp(time, x, y)


def errors_by_cycle():
    """Phase-detector error of every compared cycle: a decay, 16 held cycles alternating +-0.4 ps, a step."""
    first = loop.INJ_CYCLE + 2
    errors = {}
    for cycle in range(first, STEP_CYCLE + loop.STEP_CYCLES + 1):
        if cycle < STEP_CYCLE - loop.HOLD_CYCLES:
            errors[cycle] = -60e-12 * 0.7 ** (cycle - first)
        elif cycle < STEP_CYCLE:
            errors[cycle] = 0.4e-12 if cycle % 2 else -0.4e-12
        else:
            errors[cycle] = -20e-12 * 0.6 ** (cycle - STEP_CYCLE)
    return errors


def waveform(extra_edge_cycle=None, drop_fb_cycle=None, sign=1.0):
    time = np.arange(0.0, STOP, 1e-12)
    ref_rises = [loop.cycle_time(cycle) for cycle in range(int(STOP / loop.T_REF) + 1) if loop.cycle_time(cycle) < STOP - 1e-9]
    errors = errors_by_cycle()
    fb_rises = [loop.cycle_time(cycle) + sign * error for cycle, error in errors.items() if cycle != drop_fb_cycle]

    period = loop.T_REF / loop.N
    ck0_rises = []
    for cycle, start in enumerate(ref_rises):
        # the forced edge, after the mux and the output buffer, ends the injected period
        edge = start + 100e-12
        rest = (loop.T_REF - period - INJ_EXTRA) / (loop.N - 1)
        ck0_rises += [edge + rest * step for step in range(loop.N)]
        if cycle == extra_edge_cycle:
            ck0_rises.append(edge + period / 2)
    ck0_rises = sorted(rise for rise in ck0_rises if 0 < rise < STOP - 1e-9)

    return {
        "time": time,
        "v(xdut.ref)": square(time, ref_rises, loop.T_REF / 2),
        "v(xdut.fb)": square(time, fb_rises, 80e-12),
        "v(ck0)": square(time, ck0_rises, 100e-12),
        "v(xdut.refp)": square(time, [rise - REF_LAG for rise in ref_rises], loop.T_REF / 2),
        "v(xdut.s4n)": square(time, [rise - FB_LAG for rise in fb_rises], 100e-12),
        "i(vdd)": np.full_like(time, -1.5e-3),
    }


SETUP = SimpleNamespace(vdd=VDD)


def test_known_figures():
    result = loop.analyse(SETUP, waveform(), STEP_CYCLE)
    assert result["lock_pp_ps"] == pytest.approx(0.8, abs=0.02)
    assert result["start_err_ps"] == pytest.approx(60.0, abs=0.05)
    assert result["slips"] == 0
    assert result["inj_err_ps"] == pytest.approx(INJ_EXTRA * loop.N / (loop.N - 1) * 1e12, abs=0.05)
    assert result["power_mw"] == pytest.approx(1.05, rel=1e-3)
    assert len(result["after"]) == loop.STEP_CYCLES
    assert result["after"][0] == pytest.approx(-20e-12, abs=0.05e-12)
    assert result["path_residual_ps"] == pytest.approx((REF_LAG - FB_LAG) * 1e12, abs=0.05)
    for name, lag in (("ref_lag", REF_LAG), ("fb_lag", FB_LAG)):
        for stat in ("", "_min", "_max"):
            assert result[f"{name}{stat}_ps"] == pytest.approx(lag * 1e12, abs=0.05)


def test_settling_run_lags_come_from_the_held_cycles():
    wave = waveform()
    time = wave["time"]
    first_held = loop.cycle_time(STEP_CYCLE - loop.HOLD_CYCLES)
    ref_rises = [loop.cycle_time(cycle) for cycle in range(int(STOP / loop.T_REF) + 1)
                 if loop.cycle_time(cycle) < STOP - 1e-9]
    # ref's path slows by 14 ps in the held cycles, and by more before them, which must not count
    lags = [REF_LAG + (14e-12 if rise >= first_held else 30e-12) for rise in ref_rises]
    lags[STEP_CYCLE - 4] += 2e-12
    wave["v(xdut.refp)"] = square(time, [rise - lag for rise, lag in zip(ref_rises, lags)], loop.T_REF / 2)
    wave["v(xdut.vctrl)"] = np.full_like(time, 0.334)
    result = loop.analyse_settle(SETUP, wave, STEP_CYCLE)
    held = REF_LAG + 14e-12
    assert result["ref_lag_min_ps"] == pytest.approx(held * 1e12, abs=0.05)
    assert result["ref_lag_max_ps"] == pytest.approx((held + 2e-12) * 1e12, abs=0.05)
    assert result["ref_lag_ps"] == pytest.approx((held + 2e-12 / loop.HOLD_CYCLES) * 1e12, abs=0.05)
    assert result["fb_lag_ps"] == pytest.approx(FB_LAG * 1e12, abs=0.05)


def test_settling_run_with_a_missing_ring_edge_gives_no_lags():
    wave = waveform()
    time = wave["time"]
    errors = errors_by_cycle()
    ring_rises = [loop.cycle_time(cycle) + error - FB_LAG for cycle, error in errors.items()
                  if cycle != STEP_CYCLE - 5]
    wave["v(xdut.s4n)"] = square(time, ring_rises, 100e-12)
    wave["v(xdut.vctrl)"] = np.full_like(time, 0.334)
    result = loop.analyse_settle(SETUP, wave, STEP_CYCLE)
    assert not any(name in result for name in loop.LAG_FIGURES)


def test_sign_of_the_error_follows_the_feedback_edge():
    result = loop.analyse(SETUP, waveform(sign=-1.0), STEP_CYCLE)
    assert result["after"][0] == pytest.approx(20e-12, abs=0.05e-12)
    assert result["start_err_ps"] == pytest.approx(60.0, abs=0.05)


def test_an_extra_output_edge_is_a_slip():
    result = loop.analyse(SETUP, waveform(extra_edge_cycle=10), STEP_CYCLE)
    assert result["slips"] == 1


def test_a_missing_feedback_edge_fails():
    with pytest.raises(MeasureError):
        loop.analyse(SETUP, waveform(drop_fb_cycle=STEP_CYCLE - 3), STEP_CYCLE)


def test_a_run_cut_short_fails():
    wave = waveform()
    keep = wave["time"] < loop.cycle_time(STEP_CYCLE + 4)
    with pytest.raises(MeasureError):
        loop.analyse(SETUP, {name: values[keep] for name, values in wave.items()}, STEP_CYCLE)


def test_a_run_without_the_step_gives_the_held_figures():
    wave = waveform()
    keep = wave["time"] < loop.cycle_time(STEP_CYCLE) - loop.T_REF / 4
    result = loop.analyse(SETUP, {name: values[keep] for name, values in wave.items()}, STEP_CYCLE, step_cycles=0)
    assert result["lock_pp_ps"] == pytest.approx(0.8, abs=0.02)
    assert len(result["after"]) == 0


def test_a_run_without_the_step_still_needs_the_held_cycles():
    wave = waveform()
    keep = wave["time"] < loop.cycle_time(STEP_CYCLE - 3) - loop.T_REF / 4
    with pytest.raises(MeasureError):
        loop.analyse(SETUP, {name: values[keep] for name, values in wave.items()}, STEP_CYCLE, step_cycles=0)


# calibration lines of the loop deck's log

LOG = """cal_decision cycle 15 ones 2 trim 0 ask -1
cal_step cycle 15 trim -1
cal_decision cycle 19 ones 2 trim -1 ask -1
cal_step cycle 19 trim -2
cal_decision cycle 23 ones 0 trim -2 ask 1
cal_end reversed
cal_trim -2
step_at 1.44e-07
"""


def test_calibration_reads_the_codes_visited_and_the_step():
    cal = loop.calibration(LOG)
    assert cal["steps"] == [(15, -1), (19, -2)]
    assert cal["end"] == "reversed"
    assert cal["trim"] == -2
    assert cal["step_at"] == pytest.approx(144e-9)
    assert loop.step_cycle_of(cal["step_at"]) == 36


def test_calibration_without_a_result_fails():
    with pytest.raises(MeasureError):
        loop.calibration(LOG.replace("cal_trim -2\n", ""))


def test_calibration_with_a_garbled_step_fails():
    with pytest.raises(MeasureError):
        loop.calibration(LOG.replace("cal_step cycle 19 trim -2", "cal_step cycle 19 code -2"))


def test_calibration_with_two_steps_in_time_fails():
    with pytest.raises(MeasureError):
        loop.calibration(LOG + "step_at 2e-07\n")


def test_a_step_off_the_low_phase_fails():
    with pytest.raises(MeasureError):
        loop.step_cycle_of(144e-9 + 0.5e-9)


# settling run

def test_settling_run_figures():
    wave = waveform()
    wave["v(xdut.vctrl)"] = np.full_like(wave["time"], 0.334)
    result = loop.analyse_settle(SETUP, wave, STEP_CYCLE)
    assert result["lock_pp_ps"] == pytest.approx(0.8, abs=0.02)
    assert result["start_err_ps"] == pytest.approx(60.0, abs=0.05)
    assert result["vctrl_v"] == pytest.approx(0.334)
    assert result["after"][0] == pytest.approx(-20e-12, abs=0.05e-12)
    assert result["path_residual_ps"] == pytest.approx((REF_LAG - FB_LAG) * 1e12, abs=0.05)
    for name, lag in (("ref_lag", REF_LAG), ("fb_lag", FB_LAG)):
        for stat in ("", "_min", "_max"):
            assert result[f"{name}{stat}_ps"] == pytest.approx(lag * 1e12, abs=0.05)


def test_tracking_codes_after_a_toggle():
    assert loop.tracking_codes("-3 -1 1 0") == (-3, -2)
    assert loop.tracking_codes("1 1 1 0\n") == (1, 0)


def test_tracking_codes_without_a_toggle_go_on():
    assert loop.tracking_codes("2 1 0 0") == (2, 3)
    for words in ("0 0 0 0", "31 1 0 0", "0 -1 0 1", "2 1 0", "x 1 0 0"):
        with pytest.raises(MeasureError):
            loop.tracking_codes(words)


def test_handed_codes_wait_for_the_file_and_fail_without_it(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "HANDED_POLL_S", 0)
    looks = []

    class Running:
        def done(self):
            looks.append(1)
            if len(looks) == 3:
                (tmp_path / loop.HANDED_FILE).write_text("4 1 1 0\n")
            return False

    assert loop.handed_codes(tmp_path, Running()) == (4, 3)
    assert len(looks) == 3
    (tmp_path / loop.HANDED_FILE).unlink()

    class Failed:
        def done(self):
            return True

        def result(self):
            raise spice.SimulationError("stopped")

    with pytest.raises(spice.SimulationError):
        loop.handed_codes(tmp_path, Failed())

    class Ended(Failed):
        def result(self):
            return None

    with pytest.raises(MeasureError):
        loop.handed_codes(tmp_path, Ended())


def test_rise_times_of_ramps_between_the_levels():
    time = np.arange(0, 1000e-12, 1e-12)
    wave = np.zeros_like(time)
    for start in (100e-12, 500e-12):
        ramp = (time >= start) & (time < start + 50e-12)
        wave[ramp] = (time[ramp] - start) / 50e-12
        wave[(time >= start + 50e-12) & (time < start + 250e-12)] = 1.0
    rises = loop.rise_times(time, wave, 0.2, 0.8)
    assert rises == pytest.approx([30e-12, 30e-12], abs=0.01e-12)


def test_rise_times_skip_a_rise_that_falls_back_and_a_cut_edge():
    time = np.arange(0, 300e-12, 1e-12)
    wave = np.interp(time, [0, 20e-12, 40e-12, 60e-12, 100e-12, 280e-12, 299e-12], [0, 0.5, 0.1, 0.1, 1.0, 1.0, 0.5])
    assert loop.rise_times(time, wave, 0.2, 0.8) == pytest.approx([40e-12 * 0.6 / 0.9], abs=0.01e-12)
    assert loop.rise_times(time[:90], wave[:90], 0.2, 0.8).size == 0


def test_ring_node_rise_needs_full_rises(tmp_path):
    setup = SimpleNamespace(vdd=1.0, folder=tmp_path)
    (tmp_path / "ring_lock").mkdir()
    (tmp_path / "ring_lock" / "ring.txt").write_text("time v(s4n)\n0 0\n1e-9 0\n")
    with pytest.raises(MeasureError):
        loop.ring_node_rise(setup)


def test_bracket_needs_opposite_majorities():
    assert loop.bracket([{"bb_early_pct": 80.0}, {"bb_early_pct": 10.0}]) == 1
    assert loop.bracket([{"bb_early_pct": 80.0}, {"bb_early_pct": 60.0}]) == 0
    assert loop.bracket([{"bb_early_pct": 50.0}, {"bb_early_pct": 0.0}]) == 0
    assert loop.bracket([{}, {"bb_early_pct": 0.0}]) == 0


def test_step_beta_of_a_first_order_loop():
    beta = 0.3
    after = [-20.0] + [5.0 + 12.0 * (1 - beta) ** k for k in range(4)]
    assert loop.step_beta(after) == pytest.approx(beta)
    with pytest.raises(MeasureError):
        loop.step_beta([-20.0, 3.0, 3.0, 2.0])
    with pytest.raises(MeasureError):
        loop.step_beta([-20.0, 3.0, 2.0])


def test_settling_run_without_feedback_fails():
    wave = waveform(drop_fb_cycle=STEP_CYCLE - 5)
    wave["v(xdut.vctrl)"] = np.full_like(wave["time"], 0.334)
    with pytest.raises(MeasureError):
        loop.analyse_settle(SETUP, wave, STEP_CYCLE)


def test_trim_bits_are_sign_and_magnitude():
    assert loop.trim_bits(-5) == {"trim5": 1, "trim4": 0, "trim3": 0, "trim2": 1, "trim1": 0, "trim0": 1}
    assert loop.trim_bits(18) == {"trim5": 0, "trim4": 1, "trim3": 0, "trim2": 0, "trim1": 1, "trim0": 0}
    for bad in (32, -32, 1.5, True):
        with pytest.raises(ValueError):
            loop.trim_bits(bad)


def test_tuning_table_passes_through_the_points():
    voltages = (0.15, 0.25, 0.35, 0.45, 0.55)
    frequencies = [2e9 * np.exp(3.0 * (v - 0.15)) for v in voltages]
    text, curve = loop.tuning_subckt(voltages, frequencies, 0.7)
    vctrl = loop.vctrl_for(curve, 0.0)
    numbers = [float(word) for word in text.replace("(", " ").replace(")", " ").replace(",", " ").split()
               if word.replace(".", "", 1).isdigit()]
    table = dict(zip(numbers[0::2], numbers[1::2]))
    assert table[0.25] == pytest.approx(frequencies[1] / 1e9, rel=1e-5)
    assert table[0.55] == pytest.approx(frequencies[4] / 1e9, rel=1e-5)
    assert min(table) == 0.0 and max(table) == pytest.approx(0.7)
    assert vctrl == pytest.approx(0.15 + np.log(4e9 / 2e9) / 3.0, abs=1e-6)


def test_tuning_table_needs_positive_points():
    with pytest.raises(MeasureError):
        loop.tuning_subckt((0.15, 0.55), (2e9, -1.0), 0.7)


# one run on transistors

def transistor_wave(errors, gain_v_per_s=5e7, extra_edge_cycle=None):
    """Compared cycles after the restart: fb off by `errors`, vctrl stepping by gain x error at each edge."""
    stop = loop.cycle_time(loop.INJ_CYCLE + 2 + len(errors)) - loop.T_REF / 4
    time = np.arange(0.0, stop, 1e-12)
    ref_rises = [loop.cycle_time(cycle) for cycle in range(int(stop / loop.T_REF) + 1)
                 if loop.cycle_time(cycle) < stop - 1e-9]
    first = loop.INJ_CYCLE + 2
    fb_rises = [loop.cycle_time(first + k) + error for k, error in enumerate(errors)]

    vctrl = np.full_like(time, 0.33)
    for k, error in enumerate(errors):
        vctrl[time > loop.cycle_time(first + k) + 0.2e-9] += gain_v_per_s * error

    period = loop.T_REF / loop.N
    ck0_rises = []
    for cycle, start in enumerate(ref_rises):
        ck0_rises += [start + 50e-12 + period * step + (2e-12 if step == 0 else 0.0) for step in range(loop.N)]
        if cycle == extra_edge_cycle:
            ck0_rises.append(start + 50e-12 + period / 2)
    ck0_rises = sorted(rise for rise in ck0_rises if 0 < rise < stop - 1e-9)
    return {"time": time, "v(xdut.ref)": square(time, ref_rises, loop.T_REF / 2),
            "v(xdut.fb)": square(time, fb_rises, 80e-12), "v(ck0)": square(time, ck0_rises, 100e-12),
            "v(xdut.vctrl)": vctrl, "i(vdd)": np.full_like(time, -2e-3),
            "v(bb)": np.interp(time, [loop.cycle_time(first + k) + 0.1e-9 for k in range(len(errors))],
                               [0.0 if error > 0 else 0.7 for error in errors]),
            "v(xdut.refp)": square(time, [rise - REF_LAG for rise in ref_rises], loop.T_REF / 2),
            "v(xdut.s4n)": square(time, [rise - FB_LAG for rise in fb_rises], 100e-12)}


ERRORS = [12e-12 * 0.7 ** k for k in range(22)]
STEP = loop.INJ_CYCLE + 2 + len(ERRORS)


def test_transistor_run_shows_the_count_and_the_correction():
    result = loop.analyse_transistor(SETUP, transistor_wave(ERRORS), STEP)
    assert result["slips"] == 0
    assert result["first_ps"] == pytest.approx(12.0, abs=0.05)
    assert result["correction_mv_per_ps"] == pytest.approx(0.05, rel=0.02)
    assert result["balance_ps"] == pytest.approx(0.0, abs=0.05)
    assert result["power_mw"] == pytest.approx(1.4, rel=1e-3)
    assert result["inj_err_ps"] == pytest.approx(2.0 * loop.N / (loop.N - 1) + 0.0, abs=0.3)
    held = ERRORS[-loop.HOLD_CYCLES:]
    assert result["held_pp_ps"] == pytest.approx((max(held) - min(held)) * 1e12, abs=0.05)
    assert result["path_residual_ps"] == pytest.approx((REF_LAG - FB_LAG) * 1e12, abs=0.05)
    assert result["ref_lag_ps"] == pytest.approx(REF_LAG * 1e12, abs=0.05)
    assert result["fb_lag_max_ps"] == pytest.approx(FB_LAG * 1e12, abs=0.05)


def test_transistor_run_with_a_pump_of_the_wrong_sign():
    result = loop.analyse_transistor(SETUP, transistor_wave(ERRORS, gain_v_per_s=-5e7), STEP)
    assert result["correction_mv_per_ps"] == pytest.approx(-0.05, rel=0.02)


def test_transistor_run_finds_the_pump_balance():
    # a pump whose static error holds the loop 6 ps early moves vctrl by gain x (error + 6 ps)
    errors = [-6e-12 + 18e-12 * 0.7 ** k for k in range(22)]
    wave = transistor_wave(errors)
    first = loop.INJ_CYCLE + 2
    wave["v(xdut.vctrl)"] = np.full_like(wave["time"], 0.33)
    for k, error in enumerate(errors):
        wave["v(xdut.vctrl)"][wave["time"] > loop.cycle_time(first + k) + 0.2e-9] += 5e7 * (error + 6e-12)
    result = loop.analyse_transistor(SETUP, wave, STEP)
    assert result["correction_mv_per_ps"] == pytest.approx(0.05, rel=0.02)
    assert result["balance_ps"] == pytest.approx(-6.0, abs=0.05)


def test_a_slip_in_the_held_cycles_gives_no_injected_cycle():
    result = loop.analyse_transistor(SETUP, transistor_wave(ERRORS, extra_edge_cycle=STEP - 4), STEP)
    assert result["slips"] == 1
    assert "inj_err_ps" not in result and "power_mw" not in result


def test_a_slip_before_the_held_cycles_still_counts():
    result = loop.analyse_transistor(SETUP, transistor_wave(ERRORS, extra_edge_cycle=loop.INJ_CYCLE + 3), STEP)
    assert result["slips"] == 1
    assert "inj_err_ps" in result and "power_mw" in result


def test_transistor_run_with_a_missing_fb_still_counts():
    wave = transistor_wave(ERRORS)
    late = wave["time"] > loop.cycle_time(loop.INJ_CYCLE + 2) + 0.5e-9
    wave["v(xdut.fb)"] = np.where(late, wave["v(xdut.fb)"], 0.0)
    result = loop.analyse_transistor(SETUP, wave, STEP)
    assert result["missing_fb"] == 1
    assert result["slips"] == 0
    assert result["first_ps"] == pytest.approx(12.0 * 0.7, abs=0.05)


def test_transistor_run_cut_short_fails():
    with pytest.raises(MeasureError):
        loop.analyse_transistor(SETUP, transistor_wave(ERRORS[:10]), loop.INJ_CYCLE + 2 + 10)
    wave = transistor_wave(ERRORS)
    keep = wave["time"] < loop.cycle_time(STEP - 3)
    with pytest.raises(MeasureError):
        loop.analyse_transistor(SETUP, {name: values[keep] for name, values in wave.items()}, STEP)


# the pre-run's nodes and the tops' order

NODES = """* Intermediate Transient Solution
* Recorded at simulation time: 3e-07
.ic v(vdd) = 0.665
.ic v(xdut.xcp.bias_n) = 0.330083
.ic v(xdut.vctrl) = 0.400174
.ic v(xdut.xlf.tap) = 0.3325
.ic v(xdut.vssr) = 1.2e-09
.ic v(xdut.up) = 0
"""


def test_initial_conditions_keep_the_pump_and_filter_alone():
    lines = loop.initial_conditions(NODES)
    assert lines == [".ic v(xdut.xcp.bias_n)=0.330083", ".ic v(xdut.xlf.tap)=0.3325", ".ic v(xdut.vssr)=1.2e-09"]


def test_initial_conditions_without_the_pump_fail():
    with pytest.raises(MeasureError):
        loop.initial_conditions(NODES.replace("xdut.xcp.bias_n", "xdut.bias_n"))


def first_lines(path, count):
    lines = [line.split("$")[0].split() for line in (ROOT / path).read_text().splitlines()]
    return [words for words in lines if words and words[0][0] in "xXrRcCnN" and not words[0].startswith("*")][:count]


def test_pre_run_and_settling_tops_draw_as_the_top_level():
    # ngspice draws each instance's mismatch in netlist order, so the blocks the three tops share come
    # first in each, in one order
    top = first_lines("ip/mist_quad.sp", 6)
    assert [words[0] for words in top] == ["xcp", "xlf", "rgnd", "Cw_vssr", "xrefbuf", "xpfd"]
    assert first_lines("bench/behavioural/loop_side.sp", 4) == top[:4]
    settle = first_lines("bench/behavioural/mist_quad.sp", 6)
    assert settle[:5] == top[:5]
    assert settle[5][0] == "xpfd" and settle[5][-1] == "pfd"


# the transistor run's start from three probes

def test_start_vctrl_follows_the_parabola_through_the_probes():
    # probe errors of the whole deck at tt (seed 21) at three vctrl values, and a fourth point between
    voltages, errors = [0.3527, 0.3561, 0.3584], [98.06e-12, 24.09e-12, -16.27e-12]
    start = loop.start_vctrl(voltages, errors, -15e-12)
    assert start == pytest.approx(0.35832, abs=2e-5)
    # the order of the probes does not matter
    assert loop.start_vctrl(voltages[::-1], errors[::-1], -15e-12) == pytest.approx(start, abs=1e-9)


def test_start_vctrl_of_an_exact_parabola():
    v = np.array([0.30, 0.31, 0.32])
    error = lambda x: (-4000 * (x - 0.30) + 50000 * (x - 0.30) ** 2) * 1e-12 + 20e-12
    start = loop.start_vctrl(v, error(v), -15e-12)
    assert error(start) == pytest.approx(-15e-12, abs=1e-16)
    assert 0.30 < start < 0.32


def test_start_vctrl_fails_when_the_error_rises_or_the_target_is_far():
    with pytest.raises(MeasureError, match="does not fall"):
        loop.start_vctrl([0.35, 0.36, 0.37], [10e-12, 20e-12, -30e-12], -15e-12)
    with pytest.raises(MeasureError, match="times near them"):
        loop.start_vctrl([0.35, 0.36, 0.37], [100e-12, 80e-12, 60e-12], -15e-12)
    with pytest.raises(MeasureError, match="does not fall"):
        loop.start_vctrl([0.35, 0.36], [10e-12, -20e-12], -15e-12)


def test_start_vctrl_far_beyond_the_probes_needs_a_further_probe():
    # probe errors of the whole deck at tt (seed 21) with a ring whose draws run it slow: the aim lies 56 ps
    # beyond the last probe, and the line through the two nearest puts it at 0.36443 V
    voltages, errors = [0.353526, 0.357007, 0.360606], [173.0e-12, 108.66e-12, 55.95e-12]
    with pytest.raises(loop.FarTarget, match="times near them"):
        loop.start_vctrl(voltages, errors, 0.0)
    beyond = loop.further_probe(voltages, errors, 0.0)
    assert beyond == pytest.approx(0.360606 + 55.95 * (0.360606 - 0.357007) / (108.66 - 55.95), abs=1e-9)
    assert beyond == pytest.approx(0.36443, abs=1e-5)
    assert loop.further_probe(voltages[::-1], errors[::-1], 0.0) == pytest.approx(beyond, abs=1e-12)

    # the same deck read from the other side of the aim goes the other way
    early = [-55.95e-12, -108.66e-12, -173.0e-12]
    assert loop.further_probe(voltages, early, 0.0) < voltages[0]

    # with the fourth probe the three nearest the aim set the start between them
    errors4 = errors + [-4.0e-12]
    chosen_v, chosen_e = loop.nearest_probes(voltages + [0.3646], errors4, 0.0)
    assert chosen_v == [0.3646, 0.360606, 0.357007]
    assert chosen_e == [-4.0e-12, 55.95e-12, 108.66e-12]
    start = loop.start_vctrl(chosen_v, chosen_e, 0.0)
    assert 0.360606 < start < 0.3646


def test_further_probe_refuses_probes_that_reach_the_aim_or_rise():
    with pytest.raises(MeasureError, match="already reach"):
        loop.further_probe([0.35, 0.36, 0.37], [40e-12, 5e-12, -30e-12], 0.0)
    with pytest.raises(MeasureError, match="does not fall"):
        loop.further_probe([0.35, 0.36, 0.37], [20e-12, 30e-12, 40e-12], 0.0)
    with pytest.raises(MeasureError, match="two probes"):
        loop.further_probe([0.35], [20e-12], 0.0)
    with pytest.raises(MeasureError, match="two probes"):
        loop.further_probe([0.35, 0.36], [20e-12], 0.0)


def test_trim_bits_reach_the_pump_through_kit_buffers():
    # a code that changes during a run goes through a kit buffer from a smooth source, starting at its level
    lines = [line.split() for line in (ROOT / "bench/loop_tb.sp").read_text().splitlines() if line.strip()]
    for bit in range(6):
        pin = f"trim{bit}"
        drivers = [words for words in lines if (words[0][0] in "vVbB" and words[1] == pin)
                   or (words[0][0] in "xX" and words[0] != "xdut" and pin in words[1:-1])]
        assert [words[0] for words in drivers] == [f"xtrim{bit}"]
        assert drivers[0][1:] == [f"{pin}_src", "vdd", "vss", pin, "BUFx2_ASAP7_75t_R"]
        source = [words for words in lines if words[0] == f"btrim{bit}"]
        assert len(source) == 1 and "tanh(" in "".join(source[0]) and source[0][1] == f"{pin}_src"
        starts = [words for words in lines if words[0] == ".ic" and f"v({pin})={{{pin}*vdd_start}}" in words]
        assert len(starts) == 1 and f"v(xtrim{bit}.an)={{(1" in " ".join(starts[0])


def test_transistor_run_reads_bb_over_the_held_cycles():
    result = loop.analyse_transistor(SETUP, transistor_wave(ERRORS), STEP)
    assert result["bb_reads"] == loop.HOLD_CYCLES
    assert result["bb_early_pct"] == 0.0
    early = loop.analyse_transistor(SETUP, transistor_wave([-error for error in ERRORS], gain_v_per_s=-5e7), STEP)
    assert early["bb_early_pct"] == 100.0
    assert result["held_mean_ps"] == pytest.approx(np.mean(ERRORS[-loop.HOLD_CYCLES:]) * 1e12, abs=0.05)


def stub_two_runs(monkeypatch, tmp_path, runs_made):
    """two_runs with every deck replaced by a stand-in that returns fixed figures."""
    setup = SimpleNamespace(vdd=VDD, folder=tmp_path, corner="tt")
    voltages, frequencies = (0.15, 0.35, 0.55), (2e9, 4e9, 5e9)
    monkeypatch.setattr(loop, "ring_fit", lambda setup, band: (voltages, frequencies))
    monkeypatch.setattr(loop, "prerun", lambda setup, preset, vctrl: [".ic v(xdut.xcp.a)=0.3"])
    monkeypatch.setattr(loop, "divider_timing", lambda setup, band, vctrl: {"fb_delay": 0.15, "window_open": 0.22})
    monkeypatch.setattr(loop, "ring_node_rise", lambda setup: 25e-12)
    monkeypatch.setattr(loop, "probe", lambda setup, preset, settled, vctrl, name: (0.35 - vctrl) * 2e-8)

    def run_transistor(setup, preset, settled, vctrl, code, name, step_cycles=0):
        runs_made.append((name, code, step_cycles))
        result = {"code": code, "slips": 0, "missing_fb": 0, "inj_err_ps": 10.0 + code, "power_mw": 0.3,
                  "bb_early_pct": 0.0 if code < -1 else 100.0, "bb_reads": 16, "held_mean_ps": 1.0}
        if step_cycles:
            result.update({"step_errors_ps": np.array([-14.0, -10.0, -7.0, -4.75]), "step_first_ps": -14.0,
                           "step_second_ps": -10.0, "step_beta": 0.25})
        return result

    monkeypatch.setattr(loop, "run_transistor", run_transistor)
    settle_errors = np.array([0.0] * 16 + [-20.0, 12.0, 9.0, 6.75] + [0.0] * 12) * 1e-12
    settle = {"before": settle_errors[:16], "after": settle_errors[16:], "used": np.arange(32.0),
              "errors": settle_errors, "start_err_ps": 40.0, "lock_pp_ps": 0.01, "vctrl_v": 0.35,
              "path_residual_ps": 2.8}

    def run_settle(*args):
        (tmp_path / "settle").mkdir(exist_ok=True)
        (tmp_path / "settle" / loop.HANDED_FILE).write_text("-2 -1 1 0\n")
        return {"steps": [(20, -1), (21, -2)], "end": "toggled", "trim": -2}, settle

    monkeypatch.setattr(loop, "run_settle", run_settle)
    def delivered(setup, modelling, icp, vctrl, trim):
        setup.gain_decks.append((icp, trim))
        return modelling.result()

    monkeypatch.setattr(loop, "model_params", lambda *args: {})
    monkeypatch.setattr(loop, "delivered", delivered)
    monkeypatch.setattr(loop, "model_step", lambda params, preset, trim: settle_errors * 1e12 * 1.1)
    setup.gain_decks = []
    return setup


def test_two_runs_holds_one_transistor_run_in_ci(monkeypatch, tmp_path, capsys):
    runs_made = []
    setup = stub_two_runs(monkeypatch, tmp_path, runs_made)
    assert loop.two_runs(setup, {"band": 0, "icp": 3}) == 0
    assert runs_made == [("run_a", -2, 0)]
    assert setup.gain_decks == [(3, -2)]
    out = capsys.readouterr().out
    assert "inj_err_ps = 8" in out
    assert "transistor_beta" not in out
    assert "settle_beta = 0.25" in out
    assert "transistor_bracket" not in out


def test_two_runs_with_the_pair_prints_the_bracket(monkeypatch, tmp_path, capsys):
    runs_made = []
    setup = stub_two_runs(monkeypatch, tmp_path, runs_made)
    assert loop.two_runs(setup, {"band": 0, "icp": 3}, pair=True, step=True) == 0
    assert sorted(runs_made) == [("run_a", -2, loop.TRANSISTOR_STEP_CYCLES), ("run_b", -1, 0)]
    out = capsys.readouterr().out
    assert "transistor_bracket = 1" in out
    assert "transistor_beta = 0.25" in out
    assert "inj_err_ps = 9" in out
