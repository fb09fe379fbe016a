# Threshold S-curves on the model

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import characterise
from characterise import ROOT

sys.path.insert(0, str(ROOT / "extract"))

import scurve  # noqa: E402
import waveform  # noqa: E402
from waveform import ExtractError  # noqa: E402

SCRIPT = "scurves"
SPAN_SIGMAS = 4
CHARGES = 17


def figure(log, name):
    """One figure of a bench's log."""
    found = characterise.bench_figures(log)
    if name not in found:
        raise ExtractError(f"{log}: no figure {name}")
    return found[name]


def sample_thresholds(folder, count):
    logs = sorted(folder.glob("tt_sample_*/post.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if len(logs) != count:
        raise ExtractError(f"{folder}: {len(logs)} threshold samples, expected {count}")
    return np.array([figure(log, "thr_e") for log in logs])


def noiseless_threshold(folder, parameters, centre):
    """The model's own threshold to 0.5 e-, from a fine scan around the bench's figure."""
    charges = np.arange(centre - 20, centre + 20.5, 0.5)
    rows = characterise.run_model(folder, parameters, [f"0 0 0 {q:g} 1" for q in charges])
    return characterise.first_firing(charges, rows) - 0.25


def main(argv=None):
    parser = argparse.ArgumentParser(description="S-curves of the model's pixels, fitted and checked")
    parser.add_argument("--threshold", type=Path, required=True, help="signoff sim folder of the threshold samples")
    parser.add_argument("--nominal", type=Path, required=True, help="signoff sim folder of the noise and model benches")
    parser.add_argument("--out", type=Path, required=True, help="work folder")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--trials", type=int, default=50)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        nominal = args.nominal / "spec"
        parameters = nominal / "model" / "tt" / "numpix_params.txt"
        enc_e = figure(nominal / "noise" / "tt" / "post.log", "enc_e")
        thresholds = sample_thresholds(args.threshold / "spec" / "threshold", args.samples)
        model_thr_e = figure(nominal / "model" / "tt" / "command.log", "thr_model_e")
        args.out.mkdir(parents=True, exist_ok=True)
        waveform.progress(SCRIPT, f"{len(thresholds)} pixels, sigma {np.std(thresholds):.1f} e-, ENC {enc_e:.1f} e-")

        # Give each pixel its sample's offset from the mean around the model's own threshold
        centre = noiseless_threshold(args.out, parameters, model_thr_e)
        shifts = thresholds - thresholds.mean()
        truth = centre + shifts

        # Scan each pixel over its threshold plus and minus four ENC
        stimulus = []
        for pixel, shift in enumerate(shifts):
            for charge in np.linspace(-SPAN_SIGMAS * enc_e, SPAN_SIGMAS * enc_e, CHARGES) + truth[pixel]:
                stimulus.append((pixel, f"{shift:.4f} {enc_e:.4f} 0 {charge:.4f} {args.trials}"))

        # Run the pixels in chunks side by side, one Icarus each
        chunks = np.array_split(np.arange(len(stimulus)), args.jobs)

        def run(index):
            folder = args.out / f"chunk_{index}"
            folder.mkdir(exist_ok=True)
            return characterise.run_model(folder, parameters, [stimulus[row][1] for row in chunks[index]])
        with ThreadPoolExecutor(args.jobs) as pool:
            results = np.vstack(list(pool.map(run, range(args.jobs))))

        # Write the scan and the inputs, then fit
        scan_path, truth_path, fits_path = args.out / "scan.txt", args.out / "truth.txt", args.out / "fits.txt"
        scan_path.write_text("# pixel charge_e fired trials\n" + "".join(
            f"{stimulus[row][0]} {result[3]:.4f} {int(result[5])} {int(result[4])}\n"
            for row, result in enumerate(results)))
        truth_path.write_text("# pixel threshold_e noise_e\n" + "".join(
            f"{pixel} {value:.4f} {enc_e:.4f}\n" for pixel, value in enumerate(truth)))
        fits = {pixel: scurve.fit(*curve) for pixel, curve in scurve.read_scan(scan_path).items()}
        scurve.write_fits(fits_path, fits)
        errors = scurve.compare(fits, scurve.read_truth(truth_path))
        figures = scurve.summary(fits, errors)
        figures |= {"enc_input_e": enc_e, "thr_sigma_input_e": float(np.std(truth)),
                    "model_thr_e": centre, "trials": args.trials}
        waveform.print_figures(figures)
    except ExtractError as error:
        waveform.fail(SCRIPT, error)


if __name__ == "__main__":
    sys.exit(main())
