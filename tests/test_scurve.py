# S-curve fit tests

import math

import numpy as np
import pytest

import scurve
from waveform import ExtractError

CHARGES = np.arange(100.0, 801.0, 10.0)
HEADER = "# pixel charge_e fired trials\n"


def probabilities(charges, threshold, noise):
    return np.array([0.5 * (1 + math.erf((charge - threshold) / (math.sqrt(2) * noise))) for charge in charges])


def exact(threshold, noise, charges=CHARGES, trials=1_000_000):
    """Points of a pixel with fired counts at the exact probabilities."""
    return charges, np.round(probabilities(charges, threshold, noise) * trials), np.full(charges.size, trials)


def rows(pixel, charges, fired, trials):
    return [f"{pixel} {charge:g} {count:g} {total:g}\n" for charge, count, total in zip(charges, fired, trials)]


def write(path, lines, header=HEADER):
    path.write_text(header + "".join(lines))
    return path


def standard_errors(charges, trials, threshold, noise):
    """Threshold and noise errors expected from binomial counts, from the Fisher information."""
    z = (charges - threshold) / noise
    p = probabilities(charges, threshold, noise)
    slopes = np.exp(-z * z / 2) / math.sqrt(2 * math.pi) / noise * np.array([np.ones_like(z), z])
    information = (slopes[:, None, :] * slopes[None, :, :] * trials / (p * (1 - p))).sum(axis=-1)
    return np.sqrt(np.diag(np.linalg.inv(information)))


@pytest.mark.parametrize("threshold, noise", [(300, 30), (300, 15), (150, 30), (600, 30)])
def test_exact_probabilities(threshold, noise):
    fitted_threshold, fitted_noise = scurve.fit(*exact(threshold, noise))
    assert fitted_threshold == pytest.approx(threshold, abs=0.5)
    assert fitted_noise == pytest.approx(noise, rel=0.02)


def test_noise_factor_of_two_apart():
    narrow, wide = scurve.fit(*exact(300, 15))[1], scurve.fit(*exact(300, 30))[1]
    assert wide / narrow == pytest.approx(2, rel=0.03)


def test_binomial_draw_within_three_standard_errors():
    charges, trials = np.linspace(200, 400, 41), np.full(41, 200)
    fired = np.random.default_rng(1).binomial(trials, probabilities(charges, 300, 30))
    threshold_error, noise_error = standard_errors(charges, trials, 300, 30)
    threshold, noise = scurve.fit(charges, fired, trials)
    assert abs(threshold - 300) < 3 * threshold_error, f"{threshold:.3f} e-, standard error {threshold_error:.3f} e-"
    assert abs(noise - 30) < 3 * noise_error, f"{noise:.3f} e-, standard error {noise_error:.3f} e-"


@pytest.mark.parametrize("order", ["rising", "falling", "shuffled"])
def test_row_order_gives_same_fit(tmp_path, order):
    lines = rows(0, *exact(320, 25, trials=500))
    lines = {"rising": lines, "falling": lines[::-1], "shuffled": lines[1::2] + lines[::2]}[order]
    scan = scurve.read_scan(write(tmp_path / "scan.txt", lines))
    assert list(scan[0][0]) == sorted(CHARGES)
    reference = scurve.fit(*exact(320, 25, trials=500))
    assert scurve.fit(*scan[0]) == pytest.approx(reference, rel=1e-9)


@pytest.mark.parametrize("order", ["low first", "high first", "interleaved"])
def test_two_pixels_any_order(tmp_path, order):
    low, high = rows(4, *exact(250, 20)), rows(9, *exact(350, 30))
    lines = {"low first": low + high, "high first": high + low,
             "interleaved": [line for pair in zip(high, low) for line in pair]}[order]
    scan = scurve.read_scan(write(tmp_path / "scan.txt", lines))
    fits = {pixel: scurve.fit(*points) for pixel, points in scan.items()}
    assert fits[4] == pytest.approx((250, 20), rel=2e-3)
    assert fits[9] == pytest.approx((350, 30), rel=2e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_pixel_error_in_either_order(tmp_path, script, parse, swap):
    scan = rows(3, *exact(250, 20)) + rows(8, *exact(350, 30))
    truth = ["3 248 18.1818\n", "8 355 31.25\n"]
    if swap:
        scan, truth = rows(8, *exact(350, 30)) + rows(3, *exact(250, 20)), truth[::-1]
    write(tmp_path / "scan.txt", scan)
    write(tmp_path / "truth.txt", truth, header="# pixel threshold_e noise_e\n")
    done = script("scurve", "--scan", tmp_path / "scan.txt", "--truth", tmp_path / "truth.txt")
    assert done.returncode == 0, done.stderr
    figures = parse(done.stdout)
    assert figures["thr_error_max_e"] == pytest.approx(5, abs=0.05)
    assert figures["noise_error_max_pct"] == pytest.approx(10, abs=0.2)
    assert figures["thr_error_rms_e"] == pytest.approx(math.sqrt((2 ** 2 + 5 ** 2) / 2), abs=0.05)


@pytest.mark.parametrize("fraction, cause", [
    (probabilities(CHARGES, 300, 30)[::-1], "falls"),
    (np.concatenate(([0.0], probabilities(CHARGES[1:], 300, 30)[::-1])), "falls"),
    (probabilities(CHARGES, 1000, 30), "never fires above 50 %"),
    (probabilities(CHARGES, 50, 30), "never fires below 50 %"),
    (np.where(CHARGES > 300, 1.0, 0.0), "does not converge: the curve is a step at 310 e- with 0 charge"),
    (np.select([CHARGES > 300, CHARGES == 300], [1.0, 0.3]), "step at 300 e- with 1 charge"),
])
def test_rejects_bad_curve(fraction, cause):
    with pytest.raises(ExtractError, match=cause):
        scurve.fit(CHARGES, np.round(fraction * 1000), np.full(CHARGES.size, 1000))


def test_rejects_unconverged_fit():
    with pytest.raises(ExtractError, match="does not converge in 1 iterations"):
        scurve.fit(*exact(300, 30, trials=200), iterations=1)


@pytest.mark.parametrize("text, cause", [
    ("0 3OO 5 10\n", "not a number"),
    ("0 500 11 10\n", "fired 11 is not a count"),
    ("0 500 2.5 10\n", "fired 2.5 is not a count"),
    ("0 500 10\n", "found 3 words"),
    ("0 -5 1 10\n", "negative charge"),
    ("0 500 1 0\n", "trials must be a positive integer"),
    ("-1 500 1 10\n", "pixel must be a non-negative integer"),
    ("0 150 1 10\n", "given twice"),
    ("7 500 1 10\n", "pixel 7 has 1 charges"),
])
def test_rejects_bad_scan_line(tmp_path, text, cause):
    path = write(tmp_path / "scan.txt", rows(0, *exact(300, 30, trials=10)) + [text])
    with pytest.raises(ExtractError, match=cause):
        scurve.read_scan(path)


@pytest.mark.parametrize("text, cause", [(None, "missing"), ("", "empty"), (HEADER, "no data rows")])
def test_rejects_missing_or_empty_scan(tmp_path, text, cause):
    path = tmp_path / "scan.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ExtractError, match=cause):
        scurve.read_scan(path)


@pytest.mark.parametrize("truth, cause", [
    ("3 250 20\n", "pixel 8 is in the scan but not in the truth file"),
    ("3 250 20\n8 350 30\n5 300 30\n", "pixel 5 is in the truth file but not in the scan"),
    ("3 250 20\n8 350 0\n", "noise must be positive"),
    ("3 250 20\n3 250 20\n8 350 30\n", "pixel 3 given twice"),
    ("3 250 20\n8 350\n", "found 2 words"),
])
def test_rejects_bad_truth(tmp_path, truth, cause):
    fits = {3: (250.0, 20.0), 8: (350.0, 30.0)}
    with pytest.raises(ExtractError, match=cause):
        scurve.compare(fits, scurve.read_truth(write(tmp_path / "truth.txt", [truth])))


def test_script_prints_figures_and_fits(tmp_path, script, parse):
    write(tmp_path / "scan.txt", rows(3, *exact(250, 20)) + rows(8, *exact(350, 30)))
    write(tmp_path / "truth.txt", ["3 250 20\n", "8 350 30\n"])
    output = tmp_path / "fits.txt"
    done = script("scurve", "--scan", tmp_path / "scan.txt", "--truth", tmp_path / "truth.txt", "--fits", output)
    assert done.returncode == 0, done.stderr
    figures = parse(done.stdout)
    assert list(figures) == ["pixels", "thr_mean_e", "thr_sigma_e", "noise_mean_e", "thr_error_max_e",
                             "noise_error_max_pct", "thr_error_rms_e"]
    assert figures["pixels"] == 2
    assert figures["thr_mean_e"] == pytest.approx(300, abs=0.05)
    assert figures["thr_sigma_e"] == pytest.approx(50, abs=0.05)
    assert figures["noise_mean_e"] == pytest.approx(25, rel=2e-3)
    assert figures["thr_error_max_e"] < 0.05 and figures["noise_error_max_pct"] < 0.2

    # Read the fits back as a truth file
    fits = scurve.read_truth(output)
    assert fits[3] == pytest.approx((250, 20), rel=2e-3) and fits[8] == pytest.approx((350, 30), rel=2e-3)


def test_script_without_truth(tmp_path, script, parse):
    write(tmp_path / "scan.txt", rows(0, *exact(300, 30)))
    done = script("scurve", "--scan", tmp_path / "scan.txt")
    assert done.returncode == 0, done.stderr
    assert list(parse(done.stdout)) == ["pixels", "thr_mean_e", "thr_sigma_e", "noise_mean_e"]


@pytest.mark.parametrize("text", [None, "", "0 150 1 10\n0 16O 2 10\n"])
def test_script_fails_on_bad_file(tmp_path, script, refused, text):
    if text is not None:
        (tmp_path / "scan.txt").write_text(text)
    refused(script("scurve", "--scan", tmp_path / "scan.txt"), "scan.txt")


def test_script_fails_on_falling_pixel_and_unknown_pixel(tmp_path, script, refused):
    charges, fired, trials = exact(300, 30)
    write(tmp_path / "scan.txt", rows(0, *exact(300, 30)) + rows(1, charges, fired[::-1], trials))
    refused(script("scurve", "--scan", tmp_path / "scan.txt"), "pixel 1: firing falls with charge")

    # A pixel missing from the truth writes no fits
    write(tmp_path / "scan.txt", rows(0, *exact(300, 30)))
    write(tmp_path / "truth.txt", ["1 300 30\n"])
    output = tmp_path / "fits.txt"
    done = script("scurve", "--scan", tmp_path / "scan.txt", "--truth", tmp_path / "truth.txt", "--fits", output)
    refused(done, "pixel 0 is in the scan but not in the truth file")
    assert not output.exists()
