"""Ring bench: every band at vctrl 0.15 and 0.55 V, free-running, with its real loads."""

import sys

import numpy as np

from . import common, measure, spice

BANDS = range(16)
VCTRL = (0.15, 0.55)
TARGETS_HZ = (3.0e9, 3.5e9, 4.0e9)
SEED = 11
CELLS = ["ring_stage", "outbuf"]

# settled frequency from the last periods, once the ring has started
SETTLED_PERIODS = 4
MIN_RISES = 6

# Stop time by vctrl: the low end runs near 1.4 GHz at the slow corner. A deck runs with a 2.5 ps step
# and again with 1 ps where ngspice stops with "timestep too small", which some ASAP7 decks do at 2.5 ps.
STOP_LOW, STOP_HIGH = "5n", "2.5n"
STEPS = ("2.5p", "1p")


def deck(setup, folder, band, vctrl, step):
    stop = STOP_LOW if vctrl < 0.3 else STOP_HIGH
    bits = [(band >> bit) & 1 for bit in range(4)]
    text = f"* MIST-QUAD ring bench, band {band}, vctrl {vctrl} V\n"
    text += setup.header
    text += common.include("ip/ring.sp", "bench/nextstage.sp", "bench/ring_loads.sp")
    text += common.kit_buffer(folder)
    text += ".param sigma_vt=0.01\n"
    text += """
* supplies ramped from zero, and the ring ground
vdd vdd 0 pwl(0 0 200p {vdd})
vss vss 0 0
rgnd vssr vss {1*rspread}
cw_vssr vssr vss {wire_ff*cspread*1e-15}
vctrl vctrl_source vssr %g
rctrl vctrl_source vctrl 100

* codes
%s
ven en_src 0 pwl(0 0 300p 0 350p {vdd})
xen en_src vdd vss en BUFx2_ASAP7_75t_R

* ring with the mux idle, every node buffered
xring vss vdd vss vdd vctrl band3 band2 band1 band0 en s1p s1n s2p s2n s3p s3n s4p s4n vdd vss vssr ring
xb1 s1p s1n ck0 ck180 vdd vss outbuf
xb3 s3p s3n ck90 ck270 vdd vss outbuf
xb2 s2p s2n t2p t2n vdd vss outbuf
xb4 s4p s4n t4p t4n vdd vss outbuf
xloads s1p s1n s2p s2n s3p s3n s4p s4n vdd vss ring_loads

* loads, with a next stage on each divider tap in place of the divider's clock inputs
xl0 ck0 vdd vss nextstage
xl90 ck90 vdd vss nextstage
xl180 ck180 vdd vss nextstage
xl270 ck270 vdd vss nextstage
xl2p t2p vdd vss nextstage
xl2n t2n vdd vss nextstage
xl4n t4n vdd vss nextstage

.option method=trap
.tran %s %s
.control
set wr_singlescale
set wr_vecnames
run
wrdata ring.txt v(ck0)
.endc
.end
""" % (vctrl, "".join(common.static_code(f"band{bit}", bits[bit]) for bit in range(4)), step, stop)
    return text


def measure_band(setup, band, vctrl):
    folder = setup.folder / f"b{band:02d}_v{int(vctrl * 100):02d}"
    spice.spiceinit(folder)
    for attempt, step in enumerate(STEPS):
        try:
            spice.run_ngspice(deck(setup, folder, band, vctrl, step), folder, "ring")
            break
        except spice.SimulationError as error:
            if attempt == len(STEPS) - 1 or "timestep too small" not in str(error).lower():
                raise
    wave = spice.read_wrdata(folder / "ring.txt", ["v(ck0)"])
    time, ck0 = wave["time"], wave["v(ck0)"]
    rises = measure.crossings(time, ck0, setup.vdd / 2, "rise")
    if len(rises) < MIN_RISES:
        raise measure.MeasureError(f"band {band} at {vctrl} V gave {len(rises)} rising edges, fewer than {MIN_RISES}")
    last = measure.periods(rises[-SETTLED_PERIODS - 1:])
    if np.ptp(last) > 0.02 * np.mean(last):
        raise measure.MeasureError(f"band {band} at {vctrl} V has not settled: periods {last}")
    start = measure.start_time(time, ck0, setup.vdd / 2, 350e-12, float(np.mean(last)), 0.0, setup.vdd)
    return 1.0 / float(np.mean(last)), start, attempt


def main(argv=None):
    setup = common.setup("ring", argv, seed=SEED, cells=CELLS)
    jobs = [(measure_band, (setup, band, vctrl)) for band in BANDS for vctrl in VCTRL]
    results = common.run_pool(jobs)
    f_lo = [results[2 * band][0] for band in BANDS]
    f_hi = [results[2 * band + 1][0] for band in BANDS]
    starts = [start for _, start, _ in results]
    retries = sum(attempt for _, _, attempt in results)

    figures = measure.band_figures(f_lo, f_hi, TARGETS_HZ)
    for band in BANDS:
        slope, relative = measure.kvco(f_lo[band], f_hi[band], *VCTRL)
        spice.emit(f"band{band:02d}_f_lo_ghz", f_lo[band] / 1e9)
        spice.emit(f"band{band:02d}_f_hi_ghz", f_hi[band] / 1e9)
        spice.emit(f"band{band:02d}_kvco_ghz_per_v", slope / 1e9)
        spice.emit(f"band{band:02d}_kvco_per_f", relative)
    for target, best, margin in zip(TARGETS_HZ, figures["best_band"], figures["target_margin_pct"]):
        spice.emit(f"band_for_{int(target / 1e8):02d}00mhz", best)
        spice.emit(f"margin_{int(target / 1e8):02d}00mhz_pct", margin)
    spice.emit("start_ns", max(starts) * 1e9)
    spice.emit("sims", len(jobs) + retries)
    spice.emit("retries_at_1ps", retries)
    spice.emit("cover_margin_pct", figures["cover_margin_pct"])
    spice.emit("overlap_min_pct", figures["overlap_min_pct"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
