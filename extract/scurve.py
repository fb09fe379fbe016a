# Threshold S-curve fit

import argparse
import math
import sys
from pathlib import Path

import numpy as np

import waveform
from waveform import ExtractError

SCRIPT = "scurve"
MIN_CHARGES = 5
TOLERANCE = 1e-9
FAR = -30
REACH = 3
ERFC = np.vectorize(math.erfc, otypes=[float])


def data_rows(path, width, header):
    """Rows of numbers of a table file, skipping '#' comment lines, with their line numbers."""
    rows = []
    for line, words in waveform.read_lines(path):
        if words[0].startswith("#"):
            continue
        if len(words) != width:
            raise ExtractError(f"{path}:{line}: expected '{header}', found {len(words)} words")
        rows.append((line, [waveform.number(word, path, line) for word in words]))
    if not rows:
        raise ExtractError(f"{path}: no data rows, only comments")
    return rows


def pixel_of(value, path, line):
    if value < 0 or value != int(value):
        raise ExtractError(f"{path}:{line}: pixel must be a non-negative integer, found {value:g}")
    return int(value)


def read_scan(path):
    """Charges, fired counts and trials per pixel, each sorted by charge."""
    points = {}
    for line, (pixel, charge, fired, trials) in data_rows(path, 4, "pixel charge_e fired trials"):
        pixel = pixel_of(pixel, path, line)
        if charge < 0:
            raise ExtractError(f"{path}:{line}: negative charge {charge:g} e-")
        if trials < 1 or trials != int(trials):
            raise ExtractError(f"{path}:{line}: trials must be a positive integer, found {trials:g}")
        if fired != int(fired) or not 0 <= fired <= trials:
            raise ExtractError(f"{path}:{line}: fired {fired:g} is not a count from 0 to {trials:g} trials")
        rows = points.setdefault(pixel, {})
        if charge in rows:
            raise ExtractError(f"{path}:{line}: pixel {pixel} at {charge:g} e- given twice (first on line "
                               f"{rows[charge][0]})")
        rows[charge] = (line, fired, trials)

    # Sort each pixel by charge
    scan = {}
    for pixel, rows in sorted(points.items()):
        if len(rows) < MIN_CHARGES:
            raise ExtractError(f"{path}: pixel {pixel} has {len(rows)} charges, need at least {MIN_CHARGES}")
        charges = np.array(sorted(rows))
        scan[pixel] = (charges, np.array([rows[charge][1] for charge in charges]),
                       np.array([rows[charge][2] for charge in charges]))
    return scan


def probability(z):
    """Firing probability z noise sigmas above the threshold."""
    return 0.5 * ERFC(-np.asarray(z) / math.sqrt(2))


def series(z):
    """Phi(z) |z| / phi(z) far below the threshold, from its asymptotic series."""
    return 1 - z ** -2 + 3 * z ** -4 - 15 * z ** -6


def log_probability(z):
    # Use the series far below the threshold: erfc underflows there, and a clipped log would cap the penalty
    # for a miss, which lets the fit run off to a step
    z = np.asarray(z, dtype=float)
    value, far = np.empty_like(z), z < FAR
    value[~far] = np.log(probability(z[~far]))
    tail = z[far]
    value[far] = -tail ** 2 / 2 - np.log(-tail) - math.log(2 * math.pi) / 2 + np.log(series(tail))
    return value


def mills(z):
    """phi(z) / Phi(z), the slope of log Phi(z)."""
    z = np.asarray(z, dtype=float)
    value, far = np.empty_like(z), z < FAR
    near = z[~far]
    value[~far] = np.exp(-near ** 2 / 2) / math.sqrt(2 * math.pi) / probability(near)
    value[far] = -z[far] / series(z[far])
    return value


def log_likelihood(z, fired, trials):
    return float(np.sum(fired * log_probability(z) + (trials - fired) * log_probability(-z)))


def fit(charges, fired, trials, iterations=100):
    """Threshold (50 % point) and noise (sigma) in e- of the binomial maximum-likelihood error-function fit."""
    charges, fired, trials = (np.asarray(values, dtype=float) for values in (charges, fired, trials))
    order = np.argsort(charges)
    charges, fired, trials = charges[order], fired[order], trials[order]
    fraction = fired / trials

    # Refuse a curve that misses 50 % or falls
    if fraction.max() <= 0.5:
        raise ExtractError(f"never fires above 50 % (at most {fraction.max():.1%} up to {charges[-1]:g} e-)")
    if fraction.min() >= 0.5:
        raise ExtractError(f"never fires below 50 % (at least {fraction.min():.1%} from {charges[0]:g} e-)")
    if fraction[0] > fraction[-1]:
        raise ExtractError(f"firing falls with charge: {fraction[0]:.1%} at {charges[0]:g} e-, "
                           f"{fraction[-1]:.1%} at {charges[-1]:g} e-")

    # Refuse a step with at most one charge firing part of the time: its likelihood rises without end as the
    # noise shrinks to zero
    partial = np.count_nonzero((fraction > 0) & (fraction < 1))
    if partial <= 1 and np.all(np.diff(fraction) >= 0):
        edge = charges[np.argmax(fraction > 0)]
        raise ExtractError(f"fit does not converge: the curve is a step at {edge:g} e- with {partial} charge "
                           f"firing part of the time, too coarse a scan for the noise")

    # Start from the 50 % crossing and the 16-84 % spread
    middle = float(np.mean(waveform.crossings(charges, fraction, 0.5)))
    low, high = waveform.crossings(charges, fraction, 0.16), waveform.crossings(charges, fraction, 0.84)
    spread = (high.mean() - low.mean()) / 2 if low.size and high.size else 0.0
    if not spread > 0:
        spread = (charges[-1] - charges[0]) / 4

    # Newton on slope and offset of z, where the log-likelihood is concave
    offsets = charges - middle
    slope, offset = 1 / spread, 0.0
    current = log_likelihood(slope * offsets + offset, fired, trials)
    for _ in range(iterations):
        z = slope * offsets + offset
        rise, fall = mills(z), mills(-z)
        score = fired * rise - (trials - fired) * fall

        # Clip each curvature term to its bounds of 0 and 1: far from the threshold z + rise cancels to rounding
        curvature = (fired * np.clip(rise * (z + rise), 0, 1)
                     + (trials - fired) * np.clip(fall * (fall - z), 0, 1))
        gradient = np.array([np.sum(score * offsets), np.sum(score)])
        information = np.array([[np.sum(curvature * offsets ** 2), np.sum(curvature * offsets)],
                                [np.sum(curvature * offsets), np.sum(curvature)]])
        try:
            step = np.linalg.solve(information, gradient)
        except np.linalg.LinAlgError:
            raise ExtractError("fit does not converge: singular information matrix") from None

        # Move z by at most a few sigma at any charge, so a step cannot jump to where the curvature vanishes
        reach = np.max(np.abs(step[0] * offsets + step[1]))
        if reach > REACH:
            step *= REACH / reach

        # Halve the step until the likelihood does not drop
        for _ in range(60):
            candidate = log_likelihood((slope + step[0]) * offsets + offset + step[1], fired, trials)
            if candidate >= current - 1e-12 * abs(current):
                break
            step /= 2
        else:
            raise ExtractError("fit does not converge: no step raises the likelihood")
        slope, offset, current = slope + step[0], offset + step[1], candidate
        if abs(step[0]) <= TOLERANCE * abs(slope) and abs(step[1]) <= TOLERANCE:
            break
    else:
        raise ExtractError(f"fit does not converge in {iterations} iterations")

    # Check the fitted curve rises
    if not (math.isfinite(slope) and math.isfinite(offset)):
        raise ExtractError("fit gives a non-finite threshold or noise")
    if slope <= 0:
        raise ExtractError(f"firing falls with charge: fitted slope {slope:.3g} per e-, noise not positive")
    return middle - offset / slope, 1 / slope


def read_truth(path):
    """Threshold and noise in e- per pixel as the model was given them."""
    truth = {}
    for line, (pixel, threshold, noise) in data_rows(path, 3, "pixel threshold_e noise_e"):
        pixel = pixel_of(pixel, path, line)
        if pixel in truth:
            raise ExtractError(f"{path}:{line}: pixel {pixel} given twice")
        if noise <= 0:
            raise ExtractError(f"{path}:{line}: noise must be positive, found {noise:g} e-")
        truth[pixel] = (threshold, noise)
    return truth


def compare(fits, truth):
    """Threshold error in e- and noise error in % of the truth per pixel, fit minus truth."""
    for pixel in sorted(fits):
        if pixel not in truth:
            raise ExtractError(f"pixel {pixel} is in the scan but not in the truth file")
    for pixel in sorted(truth):
        if pixel not in fits:
            raise ExtractError(f"pixel {pixel} is in the truth file but not in the scan")
    return {pixel: (fits[pixel][0] - truth[pixel][0], 100 * (fits[pixel][1] / truth[pixel][1] - 1))
            for pixel in sorted(fits)}


def summary(fits, errors=None):
    # The scan covers every pixel, so the spread is of the whole population
    thresholds = np.array([fits[pixel][0] for pixel in sorted(fits)])
    noises = np.array([fits[pixel][1] for pixel in sorted(fits)])
    figures = {"pixels": len(fits), "thr_mean_e": float(thresholds.mean()), "thr_sigma_e": float(thresholds.std()),
               "noise_mean_e": float(noises.mean())}
    if errors is not None:
        threshold_errors = np.array([errors[pixel][0] for pixel in sorted(errors)])
        noise_errors = np.array([errors[pixel][1] for pixel in sorted(errors)])
        figures |= {"thr_error_max_e": float(np.abs(threshold_errors).max()),
                    "noise_error_max_pct": float(np.abs(noise_errors).max()),
                    "thr_error_rms_e": float(np.sqrt(np.mean(threshold_errors ** 2)))}
    return figures


def write_fits(path, fits):
    lines = [f"{pixel} {threshold:.6f} {noise:.6f}\n" for pixel, (threshold, noise) in sorted(fits.items())]
    try:
        Path(path).write_text("# pixel threshold_e noise_e\n" + "".join(lines))
    except OSError as error:
        raise ExtractError(f"{path}: cannot write: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="threshold and noise per pixel from a threshold scan")
    parser.add_argument("--scan", required=True, help="scan file of 'pixel charge_e fired trials' rows")
    parser.add_argument("--truth", help="the model's inputs, 'pixel threshold_e noise_e' rows")
    parser.add_argument("--fits", help="write the fits here as 'pixel threshold_e noise_e' rows")
    args = parser.parse_args(argv)
    try:
        scan = read_scan(args.scan)
        truth = read_truth(args.truth) if args.truth else None
        points = sum(len(charges) for charges, _, _ in scan.values())
        waveform.progress(SCRIPT, f"{args.scan}: {len(scan)} pixels, {points} points")

        # Fit each pixel
        fits = {}
        for pixel, (charges, fired, trials) in scan.items():
            try:
                fits[pixel] = fit(charges, fired, trials)
            except ExtractError as error:
                raise ExtractError(f"{args.scan}: pixel {pixel}: {error}") from None
        thresholds = [threshold for threshold, _ in fits.values()]
        waveform.progress(SCRIPT, f"fitted {len(fits)} pixels, thresholds {min(thresholds):.4g} to "
                                  f"{max(thresholds):.4g} e-")

        # Compare with the model's inputs
        errors = None
        if truth is not None:
            errors = compare(fits, truth)
            worst = max(errors, key=lambda pixel: abs(errors[pixel][0]))
            waveform.progress(SCRIPT, f"largest threshold error {errors[worst][0]:+.3g} e- at pixel {worst}")

        figures = summary(fits, errors)
        if args.fits:
            write_fits(args.fits, fits)
        waveform.print_figures(figures)
    except ExtractError as error:
        waveform.fail(SCRIPT, error)


if __name__ == "__main__":
    sys.exit(main())
