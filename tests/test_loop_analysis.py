"""The loop bench's figures from synthetic waveforms with known answers."""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench import loop  # noqa: E402
from bench.measure import MeasureError  # noqa: E402

VDD = 0.7
EDGE = 10e-12
SETTLED = 28
STEP_CYCLE = loop.INJ_CYCLE + 2 + SETTLED + loop.HOLD_CYCLES
STOP = loop.cycle_time(STEP_CYCLE + loop.STEP_CYCLES + 1)
INJ_EXTRA = 3e-12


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
        edge = start - 100e-12
        ck0_rises.append(edge)
        ck0_rises.append(edge + period + INJ_EXTRA)
        rest = (loop.T_REF - period - INJ_EXTRA) / (loop.N - 1)
        ck0_rises += [edge + period + INJ_EXTRA + rest * step for step in range(1, loop.N - 1)]
        if cycle == extra_edge_cycle:
            ck0_rises.append(edge + period / 2)
    ck0_rises = sorted(rise for rise in ck0_rises if 0 < rise < STOP - 1e-9)

    return {
        "time": time,
        "v(xdut.ref)": square(time, ref_rises, loop.T_REF / 2),
        "v(xdut.fb)": square(time, fb_rises, 80e-12),
        "v(ck0)": square(time, ck0_rises, 100e-12),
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
