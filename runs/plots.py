# Datasheet plots

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "extract"))
sys.path.insert(0, str(ROOT / "model"))

import scurve  # noqa: E402
import scurves  # noqa: E402
import waveform  # noqa: E402
from waveform import ExtractError  # noqa: E402

SCRIPT = "plots"


def footer(figure, text):
    figure.text(0.01, 0.005, text, fontsize=6, color="0.4", va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=100)
    plt.close(figure)
    waveform.progress(SCRIPT, f"wrote {path}")


def transient(folder, run, path):
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(6, 6))
    for charge, colour in (("600", "tab:blue"), ("1200", "tab:red")):
        t, v_in, outa, outb, hit = waveform.read_wrdata(folder / f"transient_{charge}.txt", 4)
        for axis, value in zip(axes, (v_in, outa, outb, hit)):
            axis.plot(t * 1e6, value, color=colour, linewidth=1, label=f"{charge} e-")
    for axis, name in zip(axes, ("in (V)", "outa (V)", "outb (V)", "hit (V)")):
        axis.set_ylabel(name)
        axis.grid(alpha=0.3)
    axes[0].legend(loc="lower right", fontsize=8)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title("Hit of 600 and 1200 e-, extracted core, tt, 10 pA")
    footer(figure, run)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(figure, path)


def tot_against_charge(folder, run, path):
    figure, axis = plt.subplots(figsize=(6, 4))
    table = [line.split() for line in (folder / "map.txt").read_text().splitlines() if not line.startswith("#")]
    for corner in dict.fromkeys(row[0] for row in table):
        rows = np.array([[float(value) for value in row[1:]] for row in table if row[0] == corner])
        fired = rows[:, 1] > 0
        axis.plot(rows[fired, 0], rows[fired, 2], linewidth=1, label=f"model, {corner}")
    compared = [line.split() for line in (folder / "compared.txt").read_text().splitlines()
                if not line.startswith("#")]
    for corner, marker, colour in (("tt", "o", "tab:blue"), ("ss_hot", "s", "tab:orange"), ("ff_hot", "^", "tab:green")):
        points = np.array([[float(row[1]), float(row[3])] for row in compared if row[0].startswith(corner)])
        if points.size == 0:
            raise ExtractError(f"{folder / 'compared.txt'} has no transistor run at {corner}")
        axis.plot(points[:, 0], points[:, 1], marker, color=colour, markeredgecolor="black", markersize=5,
                  label=f"extracted core, {corner}")
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlabel("charge (e-)")
    axis.set_ylabel("time over threshold (us)")
    axis.set_title("Time over threshold at 10 pA")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    footer(figure, run)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)


def threshold_histogram(folder, run, path):
    thresholds = scurves.sample_thresholds(folder / "threshold" / "spec" / "threshold", 200)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.hist(thresholds, bins=25, color="tab:blue", edgecolor="white")
    axis.set_xlabel("threshold (e-)")
    axis.set_ylabel("samples")
    axis.set_title(f"Threshold of 200 mismatch samples, extracted core, tt\nmean {thresholds.mean():.0f} e-, "
                   f"sigma {thresholds.std():.1f} e-", fontsize=9)
    footer(figure, run)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)


def scurve_plot(folder, run, path):
    scan = scurve.read_scan(folder / "scan.txt")
    fits = {int(row[0]): (float(row[1]), float(row[2])) for row in
            (line.split() for line in (folder / "fits.txt").read_text().splitlines() if not line.startswith("#"))}
    figure, axis = plt.subplots(figsize=(6, 4))
    for pixel, (charges, fired, trials) in list(scan.items())[::10]:
        threshold, noise = fits[pixel]
        line, = axis.plot(charges, fired / trials, ".", markersize=3)
        grid = np.linspace(charges[0], charges[-1], 100)
        axis.plot(grid, scurve.probability((grid - threshold) / noise), color=line.get_color(), linewidth=0.8)
    axis.set_xlabel("charge (e-)")
    axis.set_ylabel("firing probability")
    axis.set_title(f"S-curves on the model, every tenth of {len(scan)} pixels, tt", fontsize=9)
    axis.grid(alpha=0.3)
    footer(figure, run)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from the recorded runs")
    parser.add_argument("--transient", type=Path, required=True, help="run folder of the transient bench")
    parser.add_argument("--map", type=Path, required=True, help="work folder of make map")
    parser.add_argument("--scurves", type=Path, required=True, help="work folder of make scurves")
    parser.add_argument("--run", required=True, help="the run that made the data, printed on each plot")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    try:
        transient(args.transient, f"transient bench of make plots, plotted at {args.run}", args.out / "transient.png")
        tot_against_charge(args.map, f"runs of make map, plotted at {args.run}", args.out / "tot_charge.png")
        threshold_histogram(args.scurves, f"runs of make scurves, plotted at {args.run}",
                            args.out / "threshold_histogram.png")
        scurve_plot(args.scurves, f"runs of make scurves, plotted at {args.run}", args.out / "scurves.png")
    except (ExtractError, OSError) as error:
        waveform.fail(SCRIPT, error)


if __name__ == "__main__":
    sys.exit(main())
