"""Ring mux load bench: s4n's period and refp's edge with the select window toggling against held low."""

import argparse
import sys
from pathlib import Path

from . import common, spice

TEMPLATE = common.ROOT / "bench/ring_mux_tb.sp"
RING = common.ROOT / "ip/ring.sp"
CELLS = ["refbuf", "ring_stage", "outbuf", "tapbuf"]
N = 12
LIMIT_PS = 0.5

# band and vctrl near 4 GHz, from the loop's presets at N = 16
OPERATING_POINT = {"tt": (0, 0.345), "ss": (4, 0.35), "ff": (0, 0.30)}
# first guess of the first window's place, before the held-low run gives the s4n rise nearest it
FIRST_EDGE_S = 1.5e-9
PERIOD_GUESS_S = 250e-12

MEASURES = ["s4n_first_ns", "s4n_period_ps", "s4n_period_before_ps", "s4n_edge_at_ps", "s4p_period_ps", "refp_delay_ps",
            "refn_delay_ps", "refp_rise_ps"]
WINDOW = ["window_open_ps", "window_close_ps"]
PERIOD_SPREAD = 0.1
# the window must hold the s4n rise by a quarter of its half width on either side
WINDOW_MARGIN = 0.25


class MuxLoadError(Exception):
    pass


def with_ring(text, ring):
    """Deck text with the ring's include pointed at another copy of the ring."""
    line = f'.include "{RING}"'
    if text.count(line) != 1:
        raise MuxLoadError(f"the deck includes {RING} {text.count(line)} times, expected once")
    return text.replace(line, f'.include "{Path(ring).resolve()}"')


def check_window(values, period_ps):
    """Raise MuxLoadError unless the select window opens and closes well clear of the s4n rise."""
    margin = WINDOW_MARGIN * period_ps / 4
    for name in WINDOW:
        if name not in values:
            raise MuxLoadError(f"{name} is missing")
        if not values[name] > margin:
            raise MuxLoadError(f"{name} = {values[name]:.1f} ps, the window must clear the s4n rise by {margin:.1f} ps")


def check_periods(values, run):
    """Raise MuxLoadError unless the period ending at the checked rise and the one before it agree within 10 %,
    as they must if both measures found neighbouring rises."""
    for name in ("s4n_period_ps", "s4n_period_before_ps"):
        if name not in values:
            raise MuxLoadError(f"{name} is missing from the {run} run")
    now, before = values["s4n_period_ps"], values["s4n_period_before_ps"]
    if not (before > 0 and abs(now / before - 1) < PERIOD_SPREAD):
        raise MuxLoadError(f"the {run} run's s4n periods {now:.2f} and {before:.2f} ps are not neighbours")


def compare(held, toggling):
    """Shifts (ps) of the toggling run against the held-low run, and the worst of the two that matter."""
    for name in ("s4n_period_ps", "s4n_period_before_ps", "refp_delay_ps"):
        for run, values in (("held", held), ("toggling", toggling)):
            if name not in values:
                raise MuxLoadError(f"{name} is missing from the {run} run")
    shifts = {
        "s4n_period_shift_ps": toggling["s4n_period_ps"] - held["s4n_period_ps"],
        "s4n_period_before_shift_ps": toggling["s4n_period_before_ps"] - held["s4n_period_before_ps"],
        "refp_delay_shift_ps": toggling["refp_delay_ps"] - held["refp_delay_ps"],
    }
    # s4p's and refn's starved falls are printed too, but neither sets fb or ref
    for name, shift in (("s4p_period_ps", "s4p_period_shift_ps"), ("refn_delay_ps", "refn_delay_shift_ps")):
        if name in held and name in toggling:
            shifts[shift] = toggling[name] - held[name]
    shifts["worst_shift_ps"] = max(abs(shifts["s4n_period_shift_ps"]), abs(shifts["refp_delay_shift_ps"]))
    return shifts


def run(setup, ring, name, params):
    folder = setup.folder / name
    spice.spiceinit(folder)
    text = common.fill_deck(TEMPLATE, setup.header + common.kit_buffer(folder), params)
    log = spice.run_ngspice(with_ring(text, ring), folder, "ring_mux")
    return spice.read_measures(log, MEASURES + (WINDOW if params.get("select") == 1 else []))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--ring", default=str(RING))
    args, rest = parser.parse_known_args(argv)
    setup = common.setup("ring_mux", rest, cells=CELLS)
    if setup.corner not in OPERATING_POINT:
        raise SystemExit(f"ring mux load bench: no operating point for corner {setup.corner}")
    band, vctrl = OPERATING_POINT[setup.corner]
    base = {"band": band, "vctrl_set": vctrl, "n": N}

    # The probe finds the free-running period and the s4n rise nearest FIRST_EDGE_S. Both runs then place
    # their reference edges on s4n's rises, as in lock, so that stage 1's two muxes switch at the same
    # moments in both and only the window differs.
    probe = run(setup, args.ring, "probe", {**base, "select": 0, "period": f"{PERIOD_GUESS_S * 1e12:.0f}p",
                                               "first_edge": f"{FIRST_EDGE_S * 1e9:g}n"})
    check_periods(probe, "probe")
    period = probe["s4n_period_ps"]
    placed = {**base, "period": f"{period:.4f}p", "first_edge": f"{probe['s4n_first_ns']:.6f}n"}
    held, toggling = common.run_pool([(run, (setup, args.ring, name, {**placed, "select": select}))
                                      for name, select in (("held", 0), ("toggling", 1))])
    check_periods(held, "held")
    check_periods(toggling, "toggling")
    check_window(toggling, period)

    shifts = compare(held, toggling)
    for name, value in shifts.items():
        spice.emit(name, value)
    spice.emit("period_ps", period)
    spice.emit("s4n_edge_held_at_ps", held["s4n_edge_at_ps"])
    spice.emit("s4n_edge_window_at_ps", toggling["s4n_edge_at_ps"])
    spice.emit("refp_rise_held_ps", held["refp_rise_ps"])
    spice.emit("refp_rise_window_ps", toggling["refp_rise_ps"])
    spice.emit("refp_delay_held_ps", held["refp_delay_ps"])
    spice.emit("refp_delay_window_ps", toggling["refp_delay_ps"])
    worst = shifts["worst_shift_ps"]
    if worst > LIMIT_PS:
        print(f"ring mux load: the window moves an edge by {worst:.3f} ps, more than {LIMIT_PS} ps", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
