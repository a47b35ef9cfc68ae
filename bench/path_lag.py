"""Path lag bench: ref behind refp and fb behind s4n, segment by segment, on the ring with the top level's loads."""

import argparse
import re
import sys
from pathlib import Path

from . import common, ring_mux, spice

TEMPLATE = common.ROOT / "bench/path_lag_tb.sp"
DIVIDER = common.ROOT / "ip/divider.sp"
RING_LOADS = common.ROOT / "bench/ring_loads.sp"
CELLS = ["refbuf", "ring_stage", "outbuf", "pfd", "tapbuf"]

REF_FLOPS = ("Nrequest_", "Narmed_")
FB_PATH = ("Nck_bar_", "Nhold_", "Ndone_", "Nfb_")
# a window every six ring periods, so the checked one follows a settled injection
N = 6

SEGMENTS = ["refp_delay_ps", "tap_b_ps", "tap_c_ps", "tap_d_ps", "tap_n_ps", "ref_bar_ps", "ref_ps",
            "b4_b_ps", "b4_c_ps", "b4_d_ps", "t4n_ps", "fb_bar_ps", "fb_ps"]
EDGES = ["refn_after_refp_ps", "s4p_after_s4n_ps", "refp_rise_ps", "refn_fall_ps", "ref_rise_ps", "s4n_rise_ps",
         "s4p_fall_ps", "fb_rise_ps", "s4n_edge_at_ps", "refp_at_ps"]
PROBE = ["s4n_first_ns", "s4n_period_ps"]
MEASURES = ["ref_lag_ps", "fb_lag_ps", "s4n_first_ns", "s4n_period_ps"] + SEGMENTS + EDGES


class PathLagError(Exception):
    pass


def devices(text, prefixes, skip=("Narmed_bar",)):
    """Device lines of a netlist whose names start with one of prefixes."""
    return [line for line in text.splitlines()
            if line.startswith(prefixes) and not line.startswith(skip)]


def wire_loads(text, nets):
    """The netlist's wire capacitors on any of nets."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Cw_") and fields[1] in nets:
            found.append(line)
    return found


def subcircuit(name, ports, lines):
    return "\n".join([f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}"]) + "\n"


def divider_cells(divider_text, loads_text):
    """The divider's ref flops and fb path as subcircuits of their own, and the ring loads without the
    sampler copy on s4n, which the detector's own sampler replaces here."""
    ref = devices(divider_text, REF_FLOPS)
    fb = devices(divider_text, FB_PATH)
    if not ref or not fb:
        raise PathLagError("the divider has no ref flops or no fb path under the expected device names")
    ports = {"ref", "inj_en", "ck", "window_enable", "fb", "vdd", "vss"}

    def inner(lines):
        nets = {net for line in lines for net in line.split()[1:5]}
        return nets - ports

    ref_cell = subcircuit("divider_ref_flops", ["ref", "inj_en", "vdd", "vss"], ref + wire_loads(divider_text, inner(ref)))
    fb_cell = subcircuit("divider_fb_path", ["ck", "window_enable", "fb", "vdd", "vss"],
                         fb + wire_loads(divider_text, inner(fb) | {"fb"}))

    loads = [line for line in loads_text.splitlines() if "sampler_s4n" not in line]
    loads = [re.sub(r"\bring_loads\b", "ring_loads_no_s4n", line) for line in loads]
    if sum(line.startswith(".subckt ring_loads_no_s4n") for line in loads) != 1:
        raise PathLagError("the ring loads have no single ring_loads subcircuit")
    return ref_cell + fb_cell + "\n".join(loads) + "\n"


def residual(values):
    """(ref - refp) - (fb - s4n), and the segment sums checked against both lags."""
    for name in ("ref_lag_ps", "fb_lag_ps"):
        if name not in values:
            raise PathLagError(f"{name} is missing")
    ref_sum = sum(values[name] for name in SEGMENTS[1:7])
    fb_sum = sum(values[name] for name in SEGMENTS[7:])
    for lag, total in (("ref_lag_ps", ref_sum), ("fb_lag_ps", fb_sum)):
        if abs(values[lag] - total) > 0.01:
            raise PathLagError(f"{lag} = {values[lag]:.3f} ps, but its segments add up to {total:.3f} ps")
    return values["ref_lag_ps"] - values["fb_lag_ps"]


def run(setup, name, params, refbuf=None, names=MEASURES):
    folder = setup.folder / name
    spice.spiceinit(folder)
    (folder / "divider_cells.sp").write_text(divider_cells(DIVIDER.read_text(), RING_LOADS.read_text()))
    header = setup.header
    if refbuf:
        header = header.replace(f'"{common.ROOT / "ip/refbuf.sp"}"', f'"{Path(refbuf).resolve()}"')
    text = common.fill_deck(TEMPLATE, header + common.kit_buffer(folder), params)
    text = text.replace(f'"{common.ROOT / "bench/divider_cells.sp"}"', f'"{folder / "divider_cells.sp"}"')
    log = spice.run_ngspice(text, folder, "path_lag")
    return spice.read_measures(log, names)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--refbuf", default=None)
    args, rest = parser.parse_known_args(argv)
    setup = common.setup("path_lag", rest, cells=CELLS)
    band, vctrl = ring_mux.OPERATING_POINT[setup.corner]
    base = {"band": band, "vctrl_set": vctrl, "n": N}

    probe = run(setup, "probe", {**base, "select": 0, "measure": 0, "period": f"{ring_mux.PERIOD_GUESS_S * 1e12:.0f}p",
                                 "first_edge": f"{ring_mux.FIRST_EDGE_S * 1e9:g}n"}, args.refbuf, PROBE)
    placed = {**base, "period": f"{probe['s4n_period_ps']:.4f}p", "first_edge": f"{probe['s4n_first_ns']:.6f}n"}
    held, toggling = common.run_pool([(run, (setup, name, {**placed, "select": select}, args.refbuf))
                                      for name, select in (("held", 0), ("toggling", 1))])
    for label, values in (("held", held), ("window", toggling)):
        spice.emit(f"residual_{label}_ps", residual(values))
        for name in ["ref_lag_ps", "fb_lag_ps"] + SEGMENTS + EDGES:
            if name in values:
                spice.emit(f"{label}_{name}", values[name])
    spice.emit("period_ps", probe["s4n_period_ps"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
