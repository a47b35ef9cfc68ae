"""Plots for the datasheet: the typical lock transient and the tuning curves."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import common, measure, ring, spice  # noqa: E402

TUNING_VCTRL = (0.15, 0.25, 0.35, 0.45, 0.55)
TUNING_BANDS = (0, 5, 10, 15)


RUNS = {
    "lock": ("loop/loop.txt", "pd_errors.txt",
             "Whole loop on transistors at tt, N = 16, 4 GHz, seed 21 (schematic, loop bench --whole)"),
    "settle": ("settle/loop.txt", "pd_errors_settle.txt",
               "Settling run at tt: transistor reference buffer, detector, pump and filter around the\n"
               "behavioural oscillator fitted at tt, N = 16, seed 21 (loop bench)"),
}


def lock(folder, output, run="lock"):
    """vctrl and the per-cycle phase-detector error of a loop bench run."""
    folder = Path(folder)
    wave_file, errors_file, title = RUNS[run]
    wave = spice.read_wrdata(folder / wave_file, ["v(xdut.vctrl)"])
    errors = np.loadtxt(folder / errors_file, ndmin=2)
    if errors.shape[1] < 2 or len(errors) < 2:
        raise measure.MeasureError(f"{folder / errors_file} holds no per-cycle errors")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(wave["time"] * 1e9, wave["v(xdut.vctrl)"] * 1e3, lw=0.8)
    top.set_ylabel("vctrl (mV)")
    top.grid(alpha=0.3)
    bottom.plot(errors[:, 0] * 1e9, errors[:, 1] * 1e12, "o-", ms=3, lw=0.8)
    bottom.set_ylabel("phase-detector error (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def tuning(folder, output, corner="tt"):
    """Frequency against vctrl for four bands, from ring bench decks at a few vctrl points."""
    setup = common.setup("tuning", ["--corner", corner, "--folder", str(folder)], seed=ring.SEED, cells=ring.CELLS)
    jobs = []
    for band in TUNING_BANDS:
        for vctrl in TUNING_VCTRL:
            jobs.append((ring.measure_band, (setup, band, vctrl)))
    results = common.run_pool(jobs, workers=2)

    figure, axes = plt.subplots(figsize=(7, 4.5))
    for index, band in enumerate(TUNING_BANDS):
        frequencies = [results[index * len(TUNING_VCTRL) + point][0] / 1e9 for point in range(len(TUNING_VCTRL))]
        axes.plot(TUNING_VCTRL, frequencies, "o-", ms=3, lw=0.8, label=f"{band}")
    for target in ring.TARGETS_HZ:
        axes.axhline(target / 1e9, color="grey", lw=0.6, ls="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"Ring tuning curves, {corner}, bands 0, 5, 10 and 15 (schematic, ring bench decks)", fontsize=10)
    axes.legend(title="band", fontsize=6, ncol=2, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description="MIST-QUAD datasheet plots")
    parser.add_argument("plot", choices=["lock", "settle", "tuning"])
    parser.add_argument("folder")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    if args.plot in RUNS:
        lock(args.folder, args.output, args.plot)
    else:
        tuning(args.folder, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
