import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench import jitter as bench_jitter  # noqa: E402
from bench.spice import SimulationError  # noqa: E402
from model import jitter  # noqa: E402
from model.jitter import JitterError  # noqa: E402

T_REF = 1 / jitter.FREF_HZ
LOW = np.array([2e3, 5e3])


# transfer

def test_ring_reset_alone_passes_a_third_of_the_walk():
    # A random walk of rate PSD S restarted every Tref has a low-frequency two-sided PSD of S Tref^2 / 6.
    psd = jitter.ring_output_psd(LOW, 2.0, beta=0.0)
    assert psd == pytest.approx(2.0 * T_REF**2 / 6, rel=2e-3)


def test_loop_takes_three_quarters_of_the_ring_at_low_frequency():
    # The ramp of the frequency loop cancels the mean of each restarted walk, leaving a quarter.
    alone = jitter.ring_output_psd(LOW, 1.0, beta=0.0)
    locked = jitter.ring_output_psd(LOW, 1.0, beta=0.18)
    assert locked / alone == pytest.approx(0.25, rel=5e-3)


def test_loop_tracks_ring_flicker():
    f = np.array([1e4, 1e5])
    alone = jitter.ring_output_psd(f, 0.0, 1e-9, 1.0, beta=0.0)
    locked = jitter.ring_output_psd(f, 0.0, 1e-9, 1.0, beta=0.18)
    assert np.all(locked < alone / 30)
    assert alone[0] / alone[1] == pytest.approx(10, rel=0.05)


def test_reset_matches_a_cycle_by_cycle_walk():
    rng = np.random.default_rng(3)
    n, cycles, rate = 16, 1 << 14, 1e-15
    period = T_REF / n
    steps = rng.normal(0, math.sqrt(rate / 2 * period), (cycles, n))
    walk = np.concatenate([np.zeros((cycles, 1)), np.cumsum(steps, axis=1)[:, :-1]], axis=1).ravel()
    length = 256 * n
    blocks = walk[: (walk.size // length) * length].reshape(-1, length)
    psd = np.mean(np.abs(np.fft.rfft(blocks - blocks.mean(axis=1, keepdims=True), axis=1)) ** 2, axis=0) * period / length
    f = np.fft.rfftfreq(length, period)
    inside = (f >= 2e6) & (f <= 125e6)
    simulated = math.sqrt(2 * np.trapezoid(psd[inside], f[inside]))
    grid = np.geomspace(2e6, 125e6, 300)
    estimated = jitter.integrated_rms(grid, jitter.ring_output_psd(grid, rate, beta=0.0), 2e6, 125e6)
    assert estimated == pytest.approx(simulated, rel=0.15)


def test_reference_passes_at_low_frequency():
    psd = jitter.reference_output_psd(LOW, 1e-24, None, beta=0.18)
    assert psd == pytest.approx(T_REF * 1e-24, rel=1e-3)


def test_pump_charge_becomes_a_static_ramp():
    # A steady charge error q leaves u = g q / beta, and the ramp's mean is half of it.
    gain, beta = 2e5, 0.2
    psd = jitter.pump_output_psd(LOW, 1e-34, None, gain, beta)
    assert psd == pytest.approx((gain / (2 * beta)) ** 2 * T_REF * 1e-34, rel=1e-3)


def test_pump_needs_a_closed_loop():
    with pytest.raises(JitterError):
        jitter.pump_output_psd(LOW, 1e-34, None, 1e5, 0.0)


def test_beta_as_the_loop_design_has_it():
    # Kvco/f = 3 /V, 15 uA and 1 pF give beta = 0.18.
    assert jitter.loop_beta(12e9, 15e-6, 1e-12, 4e9) == pytest.approx(0.18)


def test_window_charge_of_a_white_current():
    variance, floor = jitter.window_charge(np.geomspace(1e3, 1e10, 200), np.full(200, 1e-24), 50e-12)
    assert variance == pytest.approx(1e-24 * 50e-12 / 2 * (1 - 250e6 * 50e-12), rel=0.01)
    assert floor == pytest.approx(50e-12**2 * 1e-24)


def test_window_charge_needs_both_sides_of_half_the_reference():
    with pytest.raises(JitterError):
        jitter.window_charge(np.geomspace(1e3, 1e8, 50), np.full(50, 1e-24), 50e-12)
    with pytest.raises(JitterError):
        jitter.window_charge(np.geomspace(1e3, 1e10, 50), np.full(49, 1e-24), 50e-12)


# integration

def test_flat_spectrum_integrates_over_both_sidebands():
    f = np.linspace(1e4, 1.25e8, 101)
    rms = jitter.integrated_rms(f, np.full(f.size, 1e-30), 1e4, 1.25e8)
    assert rms == pytest.approx(math.sqrt(2 * 1e-30 * (1.25e8 - 1e4)), rel=1e-9)


def test_integration_keeps_to_the_band():
    f = np.unique(np.concatenate([np.geomspace(1e3, 1e9, 601), [jitter.F_LOW_HZ, jitter.F_HIGH_HZ]]))
    psd = np.where((f >= jitter.F_LOW_HZ) & (f <= jitter.F_HIGH_HZ), 1e-30, 1e-20)
    expected = math.sqrt(2 * 1e-30 * (jitter.F_HIGH_HZ - jitter.F_LOW_HZ))
    assert jitter.integrated_rms(f, psd) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("psd", [[1e-30, float("nan"), 1e-30], [1e-30, -1e-30, 1e-30], [1e-30, 1e-30]])
def test_garbled_spectrum_fails(psd):
    with pytest.raises(JitterError):
        jitter.integrated_rms([1e4, 1e6, 1.25e8], psd)


def test_spectrum_short_of_the_band_fails():
    with pytest.raises(JitterError):
        jitter.integrated_rms([1e5, 1e6, 1.25e8], [1e-30] * 3)


# kicks

def trains(shifts, kicks, period=250e-12, offsets=(0.0, 40e-12, 125e-12), count=120):
    result = []
    for offset in offsets:
        edges = offset + period * np.arange(count) + 0.2e-9
        for kick, shift in zip(kicks, shifts):
            edges = edges + np.where(edges > kick + 30e-12, shift, 0.0)
        result.append(edges)
    return result


@pytest.mark.parametrize("shifts", [(0.5e-12, -0.2e-12, 0.1e-12), (-0.2e-12, 0.5e-12, 0.0)])
def test_kick_shifts_recover_each_step(shifts):
    kicks = np.array([3e-9, 3.76e-9, 4.52e-9])
    found, period = jitter.kick_shifts(trains(shifts, kicks), kicks, 240e-12, guard=12e-12, settle=250e-12)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert period == pytest.approx(250e-12, rel=1e-9)


def test_kick_without_settled_edges_fails():
    kicks = np.array([3e-9, 3.76e-9, 40e-9])
    with pytest.raises(JitterError):
        jitter.kick_shifts(trains((0, 0, 0), kicks), kicks, 250e-12, guard=12e-12, settle=250e-12)


def test_kick_phases_from_the_last_reference_edge():
    phases = jitter.kick_phases([1.05e-9, 1.2e-9], [0.75e-9, 1.0e-9, 1.25e-9], 250e-12)
    assert phases == pytest.approx([0.2, 0.8])


# noise combination

def test_flicker_adds_devices_and_averages_each_amplitude():
    table = {"one": [[4.0, 1.0], [0.0, 0.0]], "two": [[1.0, 1.0], [1.0, 1.0]]}
    assert jitter.rate_flicker(table) == pytest.approx([1.0 + 1.0, 0.25 + 1.0])


def test_flicker_table_with_a_hole_fails():
    with pytest.raises(JitterError):
        jitter.rate_flicker({"one": [[1.0, float("nan")], [1.0, 1.0]]})


def test_power_law_fit():
    f = np.geomspace(1e3, 1e9, 61)
    k, gamma = jitter.fit_power_law(f, 3e-12 * f**-1.1, 1e4, 1e7)
    assert (k, gamma) == pytest.approx((3e-12, 1.1), rel=1e-6)


def figures(**changes):
    base = {"ring_white": 3e-15, "ring_flicker_k": 3e-10, "ring_flicker_gamma": 1.0, "beta": 0.18,
            "ref_edge_variance": 1e-26, "ref_delay_k": 1e-30, "ref_delay_gamma": 1.0, "pump_charge_variance": 1e-33, "pump_charge_floor": 1e-44,
            "pump_charge_k": 1e-40, "pump_charge_gamma": 1.0, "pump_gain_s_per_c": 1e5, "fref": 250e6}
    base.update(changes)
    return base


def test_total_is_the_root_sum_of_squares():
    _, _, result = jitter.combine(figures())
    assert result["total_ps"] == pytest.approx(math.sqrt(result["ring_ps"]**2 + result["ref_ps"]**2
                                                         + result["pump_ps"]**2))
    assert result["ring_ps"] > result["ref_ps"] > 0


def test_missing_or_garbled_figure_fails():
    broken = figures()
    del broken["beta"]
    with pytest.raises(JitterError):
        jitter.combine(broken)
    with pytest.raises(JitterError):
        jitter.combine(figures(ring_white=float("nan")))
    with pytest.raises(JitterError):
        jitter.combine(figures(ref_edge_variance="1e-26"))


# bench readers

def test_noise_file_with_garbage_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum onoise_n.x.n1_1overf\n 1e3 1e-12 2e-12\n 1e4 oops 1e-12\n 1e5 1e-12 1e-13\n")
    with pytest.raises(SimulationError):
        bench_jitter._read_noise(path)
    with pytest.raises(SimulationError):
        bench_jitter._read_noise(tmp_path / "absent.txt")


def test_noise_file_is_read_by_device(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum onoise_n.x.n1_1overf onoise_n.x.n1_id\n"
                    " 1e3 3e-12 2e-12 1e-12\n 1e4 2e-12 1e-12 1e-12\n 1e5 1e-12 1e-13 1e-12\n")
    f, total, flicker = bench_jitter._read_noise(path)
    assert list(flicker) == ["n.x.n1"]
    assert flicker["n.x.n1"] == pytest.approx([2e-12, 1e-12, 1e-13])
    assert total[0] == pytest.approx(3e-12)


@pytest.mark.parametrize("kvco_per_f, code", [(6.0, 0), (1.5, 3), (3.0, 2)])
def test_pump_code_follows_the_gain(kvco_per_f, code):
    currents = [(5e-6, 5e-6), (7e-6, 7e-6), (10e-6, 10e-6), (14e-6, 14e-6)]
    assert bench_jitter.choose_code(currents, kvco_per_f) == code


@pytest.mark.parametrize("fall", [0.47, 0.53])
def test_kicks_crowd_around_both_edges(fall):
    singles, doubled = bench_jitter.kick_phases_plan(fall)
    assert singles.size == 40 and np.unique(np.round(singles, 6)).size == 40
    assert np.all((singles >= 0) & (singles < 1)) and np.all((doubled >= 0) & (doubled < 1))
    near_rise = np.abs(np.mod(singles + 0.5, 1) - 0.5) < 0.12
    near_fall = (singles - fall >= -0.14) & (singles - fall < 0.16)
    assert np.count_nonzero(near_rise) >= 16 and np.count_nonzero(near_fall) >= 16
    assert np.all(np.abs(np.mod(doubled - fall + 0.5, 1) - 0.5)[4:] < 0.07)


def test_a_broken_noise_point_fails():
    bench_jitter._check_points([1e-15, 2e-15, 3e-15], "ring stage")
    with pytest.raises(SimulationError):
        bench_jitter._check_points([1e-15, 1e-9, 3e-15], "reference path")


# arithmetic moved from the bench

def test_kick_linearity_known_answer():
    phases = np.linspace(0, 1, 8, endpoint=False)
    single = 1e6 * (1 + np.sin(2 * np.pi * phases))
    doubled_phases = np.array([0.125, 0.375])
    expected = jitter.periodic_interp(phases, single, doubled_phases)
    doubled = expected * 1.2
    linearity = jitter.kick_linearity(np.concatenate([phases, doubled_phases]), np.concatenate([single, doubled]), 8)
    assert linearity == pytest.approx(0.2, rel=1e-9)
    smaller = jitter.kick_linearity(np.concatenate([phases, doubled_phases]),
                                    np.concatenate([single, expected * 0.9]), 8)
    assert smaller == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("case", ["nan", "count", "no doubled"])
def test_kick_linearity_rejects_garbled_input(case):
    phases, values, count = np.linspace(0, 1, 10, endpoint=False), np.ones(10), 8
    if case == "nan":
        values[3] = math.nan
    elif case == "count":
        values = values[:9]
    else:
        count = 10
    with pytest.raises(JitterError):
        jitter.kick_linearity(phases, values, count)


def test_reference_timing_known_answer():
    # two offsets 5 ps apart, one device whose amplitudes add before squaring
    white = [2e-24, 4e-24]
    flicker = {"m1": np.array([[1e-22, 4e-22], [4e-22, 16e-22]])}
    variance, delay = jitter.reference_timing(white, flicker, 5e-12)
    assert variance == pytest.approx(6e-24 / 2 * 5e-12, rel=1e-12)
    assert delay == pytest.approx([(3e-11 * 5e-12) ** 2, (6e-11 * 5e-12) ** 2], rel=1e-12)


@pytest.mark.parametrize("case", ["negative", "empty flicker", "step"])
def test_reference_timing_rejects_garbled_input(case):
    white, flicker, step = [1e-24, 1e-24], {"m1": np.ones((2, 3))}, 5e-12
    if case == "negative":
        white = [1e-24, -1e-24]
    elif case == "empty flicker":
        flicker = {}
    else:
        step = 0.0
    with pytest.raises(JitterError):
        jitter.reference_timing(white, flicker, step)


def test_pump_gain_known_answer():
    # 12 GHz/V at 4 GHz on 1 pF: Kvco Tref / (f C) = 12e9 * 4e-9 / (4e9 * 1e-12) = 1.2e4 s/C
    assert jitter.pump_gain(12e9, 1e-12, 4e9, 250e6) == pytest.approx(1.2e4, rel=1e-12)
    with pytest.raises(JitterError):
        jitter.pump_gain(12e9, 0.0, 4e9)
