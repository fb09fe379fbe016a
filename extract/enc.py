# Equivalent noise charge

import argparse
import re
import sys
from pathlib import Path

import numpy as np

import waveform
from waveform import ExtractError

SCRIPT = "enc"
CHARGES = (10, 100, 300)


def noise_rms(path):
    frequency, density = waveform.read_wrdata(path)
    if frequency[0] <= 0:
        raise ExtractError(f"{path}: frequency must be positive, found {frequency[0]:g} Hz")
    if np.any(density < 0):
        raise ExtractError(f"{path}: negative noise density at {frequency[np.argmax(density < 0)]:g} Hz")
    waveform.progress(SCRIPT, f"{Path(path).name}: {len(frequency)} points, {frequency[0]:g} to {frequency[-1]:g} Hz")

    # Integrate power density, linear in frequency
    power = density ** 2
    return float(np.sqrt(np.sum(np.diff(frequency) * (power[1:] + power[:-1]) / 2)))


def charge_of(path):
    match = re.fullmatch(r"gain_(\d+)\.txt", Path(path).name)
    if not match or int(match[1]) == 0:
        raise ExtractError(f"{path}: no charge in the file name (expected gain_N.txt)")
    return int(match[1])


def gain(path, hit_s):
    """Peak fall from the baseline per electron, in V/e-."""
    t, v = waveform.read_wrdata(path)
    level = waveform.baseline(t, v, hit_s)
    after = v[t >= hit_s] - level
    if after.size == 0:
        raise ExtractError(f"{path}: no samples after the hit at {hit_s:g} s")

    # Reject a pulse that rises, or one that does not move
    fall, rise = float(after.min()), float(after.max())
    if fall >= 0:
        raise ExtractError(f"{path}: no fall below the baseline after the hit (largest move {rise:+.3g} V)")
    if rise > -fall:
        raise ExtractError(f"{path}: the pulse rises {rise:.3g} V, more than it falls ({-fall:.3g} V)")
    charge = charge_of(path)
    waveform.progress(SCRIPT, f"{Path(path).name}: baseline {level:.6g} V, peak {-fall * 1e3:.4g} mV for {charge} e-")
    return -fall / charge


def measure(folder, hit_s):
    noise = noise_rms(folder / "noise_spectrum.txt")
    gains = {charge: gain(folder / f"gain_{charge}.txt", hit_s) for charge in CHARGES}
    return {
        "enc_e": noise / gains[10],
        "noise_uv_rms": noise * 1e6,
        "gain_uv_per_e": gains[10] * 1e6,
        "gain100_uv_per_e": gains[100] * 1e6,
        "gain300_uv_per_e": gains[300] * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="ENC from .noise and transient charge gain")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--hit-ns", type=float, required=True, help="hit start time in ns")
    args = parser.parse_args(argv)
    try:
        waveform.print_figures(measure(waveform.run_folder(args.dir), args.hit_ns * 1e-9))
    except ExtractError as error:
        waveform.fail(SCRIPT, error)


if __name__ == "__main__":
    sys.exit(main())
