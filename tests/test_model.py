"""Loop model: transfer, settling, offsets, clamp and start."""

import math
from dataclasses import replace
from pathlib import Path

import pytest

from model import (Codes, Mdll, N_BY_NSEL, Params, bandwidth_hz, beta, bw_range, choose_band, choose_icp,
                   corner_params, decay, lock_vctrl, operating_point)

NSEL_16 = 2


def quiet(params):
    """The corner without the pump's and the PFD's own offsets: up and down both at their mean."""
    mean = tuple(tuple((up + down) / 2 for up, down in zip(ups, downs)) for ups, downs in zip(params.iup_a, params.idn_a))
    return replace(params, iup_a=mean, idn_a=mean, pfd_width_offset_ps=0.0)


def codes(band, icp=2, nsel=NSEL_16, trim=0, **levels):
    flags = dict(ring_en=True, preset=True, psel=False, cp_en=False, inj_en=False)
    flags.update(levels)
    return Codes(band=band, icp=icp, trim=trim, nsel=nsel, **flags)


def start(mdll, band, icp=2, nsel=NSEL_16, trim=0, preset_cycles=20):
    """Preset, restart on ref, then close the loop, as the logic's sequence does."""
    for _ in range(preset_cycles):
        mdll.step(codes(band, icp, nsel, trim))
    release = mdll.step(codes(band, icp, nsel, trim, inj_en=True))
    closed = codes(band, icp, nsel, trim, inj_en=True, cp_en=True, preset=False)
    return release, closed


# transfer

def test_beta_and_bandwidth_known_answer():
    # Kvco/f = 3 /V at 4 GHz, 15 uA, 1 pF: beta 0.18 and -ln(0.82) 250 MHz / 2 pi
    assert beta(12e9, 15e-6, 16, 1e-12, 250e6) == pytest.approx(0.18, rel=1e-9)
    assert bandwidth_hz(0.18, 250e6) == pytest.approx(7.897e6, rel=1e-3)

    # the same Kvco/f at 3 GHz gives the same beta, so Icp need not follow N
    assert beta(9e9, 15e-6, 12, 1e-12, 250e6) == pytest.approx(0.18, rel=1e-9)
    assert beta(12e9, 30e-6, 16, 1e-12, 250e6) == pytest.approx(0.36, rel=1e-9)
    assert beta(12e9, 15e-6, 16, 2e-12, 250e6) == pytest.approx(0.09, rel=1e-9)


@pytest.mark.parametrize("value", [0.0, 1.0, 1.3, -0.1, math.nan])
def test_bandwidth_rejects_beta_outside_0_to_1(value):
    with pytest.raises(ValueError):
        bandwidth_hz(value, 250e6)


def test_beta_rejects_bad_inputs():
    with pytest.raises(ValueError):
        beta(-12e9, 15e-6, 16, 1e-12, 250e6)
    with pytest.raises(ValueError):
        beta(12e9, 15e-6, 16, math.nan, 250e6)


def test_decay_with_a_partial_injection():
    assert decay(0.3) == pytest.approx(0.7)
    assert decay(0.3, 1.0) == pytest.approx(0.7)

    # s = 0.95: z^2 - 0.75 z + 0.05, roots 0.6760 and 0.0740
    assert decay(0.3, 0.95) == pytest.approx((0.75 + math.sqrt(0.75**2 - 0.2)) / 2, rel=1e-9)
    assert bandwidth_hz(0.3, 250e6, 0.95) == pytest.approx(-math.log(decay(0.3, 0.95)) * 250e6 / (2 * math.pi))
    assert bandwidth_hz(0.3, 250e6, 0.95) > bandwidth_hz(0.3, 250e6)

    # complex roots decay by their magnitude, sqrt(1 - s)
    assert decay(0.9, 0.8) == pytest.approx(math.sqrt(0.2), rel=1e-9)
    for share in (0.0, 1.2, -0.1):
        with pytest.raises(ValueError):
            decay(0.3, share)


def test_bw_range_covers_every_n():
    low, high, points = bw_range(corner_params("tt"))
    assert [point.n for point in points] == [12, 14, 16]
    assert low == min(point.bandwidth_hz for point in points) < high == max(point.bandwidth_hz for point in points)
    for point in points:
        assert corner_params("tt").ring.frequency(point.band, point.vctrl) == pytest.approx(point.n * 250e6)


# settling

def settled(params, cycles):
    """A quiet loop at N = 16, pump code 2, run closed for cycles, with its operating point."""
    band = choose_band(params, 16)
    mdll = Mdll(params, seed=3)
    _, closed = start(mdll, band)
    for _ in range(cycles):
        mdll.step(closed)
    return mdll, closed, operating_point(params, 16, band, 2)


def test_error_decays_as_one_minus_beta():
    mdll, closed, point = settled(quiet(corner_params("tt")), 150)

    # a 2 ps later reference finds the ring 2 ps early. The injection takes up the phase at once, so what
    # follows is the pump's kick, -beta of the step, which then decays by (1 - beta) a cycle.
    mdll.phase_jump(2.0)
    errors = [mdll.step(closed).error_ps for _ in range(7)]
    assert errors[0] == pytest.approx(-2.0, abs=0.02)
    assert errors[1] / errors[0] == pytest.approx(-point.beta, abs=0.01)
    for before, after in zip(errors[1:], errors[2:]):
        assert after / before == pytest.approx(1 - point.beta, abs=0.01)


def test_pump_delivery_scales_the_kick_and_the_loop_gain():
    full = quiet(corner_params("tt"))
    scaled = replace(full, pump_delivery=0.8)
    band = choose_band(full, 16)
    assert operating_point(scaled, 16, band, 2).beta == pytest.approx(0.8 * operating_point(full, 16, band, 2).beta)

    point = operating_point(scaled, 16, band, 2)
    mdll = Mdll(scaled, static_error_ps=5.0, seed=3)
    _, closed = start(mdll, band)
    for _ in range(200):
        held = mdll.step(closed).error_ps

    # the static error is made up by extra width, at the delivered share of the current
    assert held == pytest.approx(-5.0 / (scaled.pfd_gain * 0.8), abs=0.01)
    mdll.phase_jump(2.0)
    errors = [mdll.step(closed).error_ps - held for _ in range(5)]
    assert errors[1] / errors[0] == pytest.approx(-point.beta, abs=0.01)
    for before, after in zip(errors[1:], errors[2:]):
        assert after / before == pytest.approx(1 - point.beta, abs=0.01)


def test_trim_adds_its_current_to_its_own_side():
    params = quiet(corner_params("tt"))
    band = choose_band(params, 16)
    trim = 32 + 12
    share = 12 * params.trim_step_ps / params.reset_overlap_ps
    up, down = params.pump_currents(2, 0.3)
    assert params.switched_currents(2, 0.3, trim) == pytest.approx((up, down + share * params.icp(2)))
    assert params.switched_currents(2, 0.3, 12) == pytest.approx((up + share * params.icp(2), down))

    # with the trim on the down side, a step that widens down pulls harder and one that widens up does not
    kicks = {}
    for code in (0, trim):
        for step_ps in (2.0, -2.0):
            mdll = Mdll(params, static_error_ps=-params.trim_ps(code), seed=3)
            _, closed = start(mdll, band, trim=code)
            for _ in range(200):
                held = mdll.step(closed).error_ps
            mdll.phase_jump(step_ps)
            errors = [mdll.step(closed).error_ps - held for _ in range(2)]
            kicks[code, step_ps] = errors[1] / errors[0]
    assert kicks[trim, 2.0] == pytest.approx(kicks[0, 2.0] * (1 + share), rel=0.02)
    assert kicks[trim, -2.0] == pytest.approx(kicks[0, -2.0], rel=0.02)


@pytest.mark.parametrize("step_ps", [2.0, -2.0])
def test_injection_share_leaves_part_of_the_error(step_ps):
    share = 0.9
    mdll, closed, point = settled(replace(quiet(corner_params("tt")), injection_share=share), 200)

    # e1 = (1 - s - beta) e0, then e(k+1) = (2 - s - beta) e(k) - (1 - s) e(k - 1), early and late alike
    mdll.phase_jump(step_ps)
    errors = [mdll.step(closed).error_ps for _ in range(8)]
    assert errors[0] == pytest.approx(-step_ps, abs=0.02)
    assert errors[1] == pytest.approx((1 - share - point.beta) * errors[0], abs=0.02)
    for before, now, after in zip(errors, errors[1:], errors[2:]):
        assert after == pytest.approx((2 - share - point.beta) * now - (1 - share) * before, abs=0.02)


def test_static_offset_and_trim_set_the_steady_error():
    params = quiet(corner_params("tt"))
    band = choose_band(params, 16)
    for static, trim in ((13.0, 0), (13.0, 5), (-6.0, 32 + 9)):
        mdll = Mdll(params, static_error_ps=static, seed=1)
        _, closed = start(mdll, band, trim=trim)
        for _ in range(200):
            out = mdll.step(closed)
        expected = -(static + params.trim_ps(trim)) / params.pfd_gain
        assert out.error_ps == pytest.approx(expected, abs=0.01)
        assert out.inj_err_ps == pytest.approx(-expected, abs=0.01)
        assert out.bb is (expected < params.bb_offset_ps)
        assert out.near and not out.slipped
    assert params.trim_ps(5) == pytest.approx(5 * params.trim_step_ps)
    assert params.trim_ps(32 + 9) == pytest.approx(-9 * params.trim_step_ps)


def test_corner_offsets_add_to_the_static_error():
    params = corner_params("tt")
    band = choose_band(params, 16)
    mdll = Mdll(params, seed=1)
    _, closed = start(mdll, band)
    for _ in range(200):
        out = mdll.step(closed)
    up, down = params.pump_currents(2, out.vctrl)
    mismatch = (up - down) / params.icp(2)
    intrinsic = mismatch * params.reset_overlap_ps + params.pfd_width_offset_ps
    assert out.error_ps == pytest.approx(-intrinsic / params.pfd_gain, abs=0.02)


def test_bb_toggles_around_the_right_trim():
    params = quiet(corner_params("tt"))
    band = choose_band(params, 16)
    static = 4.0 * params.trim_step_ps + 0.3
    answers = {}
    for trim in (32 + 4, 32 + 5):
        mdll = Mdll(params, static_error_ps=static, seed=2)
        _, closed = start(mdll, band, trim=trim)
        for _ in range(200):
            out = mdll.step(closed)
        answers[trim] = out.bb
    # trim -4 leaves the ring early (bb True, asking for less trim), trim -5 leaves it late
    assert answers == {32 + 4: True, 32 + 5: False}


def test_bb_stuck_forces_bb():
    params = corner_params("ff")
    for stuck in (True, False):
        mdll = Mdll(params, bb_stuck=stuck, seed=1)
        _, closed = start(mdll, choose_band(params, 16))
        assert all(mdll.step(closed).bb is stuck for _ in range(50))


# start

def test_restart_centres_the_first_window_on_a_reference_edge():
    params = corner_params("tt")
    band = choose_band(params, 16)
    mdll = Mdll(params, seed=7)
    release, closed = start(mdll, band)
    assert math.isnan(release.error_ps) and not release.slipped

    # the PFD takes cp_en at the falling edge, so the first comparison is at the next rising edge
    first = mdll.step(closed)
    period = 16 / params.ring.frequency(band, params.vdd * params.preset_fraction)
    assert first.error_ps == pytest.approx((period - 4e-9) * 1e12, abs=0.1)


@pytest.mark.parametrize("nsel", [0, 1, 2])
def test_random_ring_phase_at_release_stays_in_range(nsel):
    # review case DR1: 200 seeds of the ring's phase, the logic's own band and pump code
    params = corner_params("tt")
    n = N_BY_NSEL[nsel]
    band = choose_band(params, n)
    icp = choose_icp(params, n, band)
    errors = set()
    for seed in range(200):
        mdll = Mdll(params, seed=seed)
        _, closed = start(mdll, band, icp, nsel, preset_cycles=3 + seed % 5)
        for cycle in range(120):
            out = mdll.step(closed)
            assert 0.15 <= out.vctrl <= 0.55, (seed, cycle, out)
            if cycle >= n:
                assert not out.slipped, (seed, cycle, out)
        errors.add(round(out.error_ps, 6))
    assert len(errors) == 1


def test_fb_slow_counts_ring_over_8n():
    params = corner_params("tt")
    band = 6
    for nsel in (0, 2):
        n = N_BY_NSEL[nsel]
        mdll = Mdll(params, seed=5)
        rises, last = 0, mdll.step(codes(band, nsel=nsel)).fb_slow
        for _ in range(1000):
            level = mdll.step(codes(band, nsel=nsel)).fb_slow
            rises += level and not last
            last = level
        expected = params.ring.frequency(band, 0.35) * 4e-6 / (8 * n)
        assert abs(rises - expected) <= 1


# clamp and hold

def locked(params, band, seed=4):
    mdll = Mdll(quiet(params), seed=seed)
    _, closed = start(mdll, band)
    for _ in range(150):
        mdll.step(closed)
    return mdll, closed


def test_late_reference_holds_the_ring():
    # review cases R3 and C5: the window's close is timed from the injected edge, so the ring waits
    params = corner_params("tt")
    mdll, closed = locked(params, choose_band(params, 16))
    mdll.phase_jump(100.0)
    out = mdll.step(closed)
    assert out.error_ps == pytest.approx(-100.0, abs=0.05)
    assert out.inj_err_ps == pytest.approx(100.0, abs=0.05)
    assert out.bb and not out.slipped


def test_early_reference_is_clamped_at_the_window_opening():
    params = corner_params("tt")
    band = choose_band(params, 16)
    mdll, closed = locked(params, band)
    mdll.phase_jump(-100.0)
    out = mdll.step(closed)
    opening_ps, _ = params.window_ps(4e-9 / 16)
    assert out.error_ps == pytest.approx(100.0, abs=0.05)
    assert out.inj_err_ps == pytest.approx(opening_ps, abs=0.2)
    assert -40 < opening_ps < -25
    assert not out.bb and not out.slipped

    # the clamped remainder is seen again in the next cycle, less the pump's kick
    following = mdll.step(closed)
    point = operating_point(quiet(params), 16, band, 2)
    assert following.error_ps == pytest.approx(100.0 + opening_ps - point.beta * 100.0, abs=2.0)


def test_slow_ring_slips_and_fast_ring_waits():
    slow = corner_params("ss")
    mdll = Mdll(slow, seed=1)
    for _ in range(3):
        mdll.step(codes(0))
    outs = [mdll.step(codes(0, inj_en=True)) for _ in range(12)]
    assert any(out.slipped for out in outs[1:])

    # 6.2 GHz against 4 GHz: the ring waits about 1.4 ns for every reference edge
    fast = corner_params("tt")
    mdll = Mdll(fast, seed=1)
    for _ in range(3):
        mdll.step(codes(15, nsel=2))
    outs = [mdll.step(codes(15, nsel=2, inj_en=True)) for _ in range(12)]
    assert not any(out.slipped for out in outs)
    waited = 4e-9 - 16 / fast.ring.frequency(15, 0.35)
    assert all(out.inj_err_ps == pytest.approx(waited * 1e12, abs=1.0) for out in outs[2:])


def test_preset_pulls_vctrl_to_the_tap():
    params = corner_params("tt")
    mdll = Mdll(params, seed=1)
    vctrl = [mdll.step(codes(3, psel=True)).vctrl for _ in range(8)]
    assert vctrl[6] == pytest.approx(0.65 * params.vdd, abs=0.002)
    vctrl = [mdll.step(codes(3)).vctrl for _ in range(60)]
    assert vctrl[0] > 0.36 and vctrl[-1] == pytest.approx(0.5 * params.vdd, abs=0.002)


def test_time_counts_reference_cycles():
    mdll = Mdll(corner_params("tt"))
    for _ in range(250):
        mdll.step(codes(0))
    assert mdll.time_us == pytest.approx(1.0, rel=1e-9)
    mdll.phase_jump(300.0)
    mdll.step(codes(0))
    assert mdll.time_us == pytest.approx(1.0043, rel=1e-9)


# garbled input

def test_corners_and_their_parameters():
    for name in ("tt", "ss", "ff"):
        params = corner_params(name)
        assert isinstance(params, Params) and params.corner == name
    with pytest.raises(ValueError):
        corner_params("typ")


@pytest.mark.parametrize("change", [
    {"capacitance_f": 0.0}, {"near_low_ps": 5.0}, {"preset_psel_fraction": 0.4}, {"ring": None}, {"vdd": "0.7"},
    {"window_open_delay_ps": 63.0}, {"window_close_delay_ps": -70.0}, {"pump_grid_v": (0.35, 0.15)}, {"pump_grid_v": (0.15,)},
    {"iup_a": ((1e-6,) * 5,) * 3}, {"idn_a": ((math.nan,) * 5,) * 4}, {"iup_a": ((-1e-6,) * 5,) * 4},
    {"iup_a": tuple((k * 1e-6,) * 5 for k in (4, 3, 2, 1)), "idn_a": tuple((k * 1e-6,) * 5 for k in (4, 3, 2, 1))},
    {"pump_delivery": 0.0}, {"pump_delivery": math.nan}, {"injection_share": 0.0}, {"injection_share": 1.1},
])
def test_garbled_parameters_raise(change):
    with pytest.raises(ValueError):
        replace(corner_params("tt"), **change)


@pytest.mark.parametrize("change", [{"band": 16}, {"icp": -1}, {"trim": 64}, {"nsel": 4}, {"band": 2.0},
                                    {"cp_en": 2}, {"preset": None}])
def test_garbled_codes_raise(change):
    good = codes(3)
    mdll = Mdll(corner_params("tt"))
    with pytest.raises(ValueError):
        mdll.step(replace(good, **change))


def test_garbled_model_arguments_raise():
    params = corner_params("tt")
    with pytest.raises(ValueError):
        Mdll(params, static_error_ps=math.nan)
    with pytest.raises(ValueError):
        Mdll(params, bb_stuck=1)
    with pytest.raises(ValueError):
        Mdll({"corner": "tt"})
    with pytest.raises(ValueError):
        Mdll(params).step(object())
    with pytest.raises(ValueError):
        Mdll(params).phase_jump(math.inf)


# model bench decks

HEADER = "* corner tt\n.include /models/tt.pm\n.temp 25\n"


def deck_parameters(text):
    found = {}
    for line in text.splitlines():
        if line.startswith(".param ") and line.count("=") == 1:
            name, value = line[len(".param "):].split("=")
            found[name.strip()] = value.strip()
    return found


def test_pfd_deck_keeps_its_full_refining_runs_by_default():
    from bench import common, model

    plain = deck_parameters(common.fill_deck(model.PFD_TEMPLATE, HEADER, {"sigma_vt": 0}))
    assert plain["refine_shared"] == "0" and plain["refine_stop"] == "60.6n"
    assert plain["sweep_stop"] == "60.6n" and plain["read_after"] == "3.5n"
    assert ".tran 1p 60.6n 0 1p uic" in model.PFD_TEMPLATE.read_text()


def test_model_pfd_settings_stop_after_the_last_shared_cycle():
    from bench import common, model

    filled = deck_parameters(common.fill_deck(model.PFD_TEMPLATE, HEADER, model.PFD_SETTINGS))
    assert filled["refine_shared"] == "1" and filled["sigma_vt"] == "0"

    # the shared runs leave out cycle 1 and read cycle 10 last, its reference edge at 1 ns + 9 periods
    read_ns = float(filled["read_after"].rstrip("n"))
    last_read_ns = 1 + 9 * 4 + read_ns
    stop_ns = float(filled["refine_stop"].rstrip("n"))
    assert last_read_ns < stop_ns < last_read_ns + 0.5

    # the sweep reads cycle 15 last, and the latches are read once they have settled
    sweep_read_ns = 1 + 14 * 4 + read_ns
    assert sweep_read_ns < float(filled["sweep_stop"].rstrip("n")) < sweep_read_ns + 0.5
    assert 1 <= read_ns <= 3.5


def test_divider_stop_lies_between_the_first_and_second_window():
    from bench import model

    # at tt the windows after the restart hold the ring edge at 8.7 to 8.75 ns and 12.4 to 12.5 ns
    stop_ns = float(model.DIVIDER_STOP.rstrip("n"))
    assert 9.2 < stop_ns < 12.0


@pytest.mark.parametrize("needs_fine", [(), (0,), (5,), (10,), (5, 15), (0, 10)])
def test_ring_bands_side_by_side_give_the_points_of_the_bands_in_turn(monkeypatch, needs_fine):
    from bench import model

    def ring_band(setup, band, first=0):
        # a band in needs_fine fails at the coarse step, and its points carry the step it ended on
        last = max(first, 1 if band in needs_fine else 0)
        runs.append(last - first + 1)
        return [(band, 0.0, last)], last, last - first + 1

    def side_by_side(jobs):
        return [function(*arguments) for function, arguments in jobs]

    monkeypatch.setattr(model, "ring_band", ring_band)
    runs = []
    in_turn = model.ring_points(None)
    assert in_turn[1] == sum(runs)
    runs = []
    together = model.ring_points(None, side_by_side=side_by_side)
    assert together[0] == in_turn[0] and together[2] == in_turn[2]
    assert together[1] == sum(runs)

    # the sign-off corners run every band at the coarse step, or need the fine one from band 0
    if not needs_fine or needs_fine[0] == 0:
        assert together[1] == in_turn[1]


def test_lock_kvco_is_the_secant_of_two_plateaus_around_the_lock(monkeypatch):
    from types import SimpleNamespace

    from bench import model

    params = corner_params("tt")
    band = choose_band(params, 16)
    seen = {}

    def ring_deck(setup, folder, band_run, schedule, windows, first=0):
        seen.update(folder=folder.name, band=band_run, low=schedule["v1"], high=schedule["v4"], first=first)
        return [params.ring.frequency(band_run, schedule["v1"]), params.ring.frequency(band_run, schedule["v4"])], 1

    monkeypatch.setattr(model, "ring_deck", ring_deck)
    kvco, decks = model.lock_kvco(SimpleNamespace(folder=Path("/run")), params, 16, band, first=1)
    lock = lock_vctrl(params, 16, band)
    assert seen == {"folder": "ring_lock_n16", "band": band, "low": round(lock - 0.02, 4), "high": round(lock + 0.02, 4),
                    "first": 1}
    assert decks == 1
    secant = (params.ring.frequency(band, seen["high"]) - params.ring.frequency(band, seen["low"])) / (seen["high"] - seen["low"])
    assert kvco == pytest.approx(secant, rel=1e-9)
    assert kvco == pytest.approx(params.ring.kvco(band, lock), rel=0.05)

    point = operating_point(params, 16, band, 2, kvco_hz_per_v=2 * kvco)
    assert point.kvco_hz_per_v == 2 * kvco
    assert point.beta == pytest.approx(2 * kvco / params.ring.kvco(band, lock)
                                       * operating_point(params, 16, band, 2).beta)


def test_gain_deck_reads_five_errors_at_the_code_and_vctrl():
    from bench import common, model

    filled = common.fill_deck(model.GAIN_TEMPLATE, HEADER, model.gain_settings(3, 0.3551234))
    found = deck_parameters(filled)
    assert found["vctrl"] == "0.35512" and found["icp1_bit"] == "1" and found["icp0_bit"] == "1"
    assert all(found[f"trim{bit}_bit"] == "0" for bit in range(6))
    assert "7nm_TT" not in filled and ".tran 1p 5.75n 0 1p" in filled

    # cycles 1 to 5 carry the errors that the control section reads under its tags
    errors = dict(word.split("=") for word in next(line for line in filled.splitlines()
                                                   if line.startswith(".param e1=")).split()[1:])
    tags = {"0": 0, "m20": -20, "p20": 20, "m10": -10, "p10": 10}
    order = next(line for line in filled.splitlines() if line.startswith("foreach tag")).split()[2:]
    assert [float(errors[f"e{cycle}"]) for cycle in range(1, 6)] == [tags[tag] for tag in order]
    settings = model.gain_settings(0, 0.2, 32 + 5)
    assert settings["vctrl"] == "0.20000" and settings["icp1_bit"] == settings["icp0_bit"] == 0
    assert [settings[f"trim{bit}_bit"] for bit in range(6)] == [1, 0, 1, 0, 0, 1]
