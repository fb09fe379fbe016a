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
SIGNS = {"rise": 1, "fall": -1}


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
    match = re.fullmatch(r"gain_(?:\w+_)?(\d+)\.txt", Path(path).name)
    if not match or int(match[1]) == 0:
        raise ExtractError(f"{path}: no charge in the file name (expected gain_N.txt or gain_NODE_N.txt)")
    return int(match[1])


def gain(path, hit_s, sign=-1):
    """Peak move from the baseline per electron in the pulse's expected direction, in V/e-."""
    t, v = waveform.read_wrdata(path)
    level = waveform.baseline(t, v, hit_s)
    after = sign * (v[t >= hit_s] - level)
    if after.size == 0:
        raise ExtractError(f"{path}: no samples after the hit at {hit_s:g} s")

    # Reject a pulse of the wrong sign, or one that does not move
    word = "rise" if sign > 0 else "fall"
    peak, wrong = float(after.max()), float(after.min())
    if peak <= 0:
        raise ExtractError(f"{path}: no {word} from the baseline after the hit (largest move {-wrong:.3g} V)")
    if -wrong > peak:
        raise ExtractError(f"{path}: the pulse moves {-wrong:.3g} V the wrong way, more than its {word} ({peak:.3g} V)")
    charge = charge_of(path)
    waveform.progress(SCRIPT, f"{Path(path).name}: baseline {level:.6g} V, peak {peak * 1e3:.4g} mV for {charge} e-")
    return peak / charge


def node(word):
    name, _, direction = word.partition(":")
    if not re.fullmatch(r"\w+", name) or direction not in SIGNS:
        raise argparse.ArgumentTypeError(f"'{word}' is not NODE:rise or NODE:fall")
    return name, SIGNS[direction]


def contributors(path, count=5):
    """The largest integrated output noise sources, from ngspice's `print all` of the noise summary plot."""
    totals = {}
    for line, words in waveform.read_lines(path):
        if len(words) == 3 and words[1] == "=" and words[0].startswith("onoise_total"):
            totals[words[0]] = waveform.number(words[2], path, line)
    if "onoise_total" not in totals:
        raise ExtractError(f"{path}: no onoise_total line")

    # Keep whole devices: a key that extends another key by '_' is one of its noise sources
    devices = {key[len("onoise_total_"):]: value for key, value in totals.items()
               if key != "onoise_total" and not any(key.startswith(other + "_") for other in totals
                                                    if other not in ("onoise_total", key))}
    if not devices:
        raise ExtractError(f"{path}: no device noise lines")
    ranked = sorted(devices.items(), key=lambda item: -item[1])[:count]
    figures = {}
    for device, value in ranked:
        # Drop the element letter, the core's instance and the kit's inner device name
        parts = [part for part in device.split(".") if part != "xcore"]
        if len(parts) > 1 and len(parts[0]) == 1:
            parts = parts[1:]
        if len(parts) > 1 and "sg13" in parts[-1]:
            parts = parts[:-1]
        label = "_".join(parts)
        waveform.progress(SCRIPT, f"{label}: {value * 1e6:.4g} uV rms ({(value / totals['onoise_total']) ** 2:.1%} of the power)")
        figures[f"noise_{label}_uv"] = value * 1e6
    return figures


def measure(folder, hit_s, nodes, summary=None):
    figures = {}
    for index, (name, sign) in enumerate(nodes):
        noise = noise_rms(folder / f"noise_{name}.txt")
        gains = {charge: gain(folder / f"gain_{name}_{charge}.txt", hit_s, sign) for charge in CHARGES}

        # The first node is the discriminator input; the others are printed beside it
        if index == 0:
            figures |= {
                "enc_e": noise / gains[10],
                "noise_uv_rms": noise * 1e6,
                "gain_uv_per_e": gains[10] * 1e6,
                "gain100_uv_per_e": gains[100] * 1e6,
                "gain300_uv_per_e": gains[300] * 1e6,
            }
        else:
            figures |= {f"enc_{name}_e": noise / gains[10], f"gain_{name}_uv_per_e": gains[10] * 1e6}
    if summary:
        figures |= contributors(folder / summary)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="ENC from .noise and transient charge gain")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--hit-ns", type=float, required=True, help="hit start time in ns")
    parser.add_argument("--node", type=node, action="append", required=True,
                        help="NODE:rise or NODE:fall, reading noise_NODE.txt and gain_NODE_N.txt; the first "
                             "is the discriminator input, repeatable")
    parser.add_argument("--contributors", help="ngspice `print all` of the first node's noise summary")
    args = parser.parse_args(argv)
    try:
        folder = waveform.run_folder(args.dir)
        waveform.print_figures(measure(folder, args.hit_ns * 1e-9, args.node, args.contributors))
    except ExtractError as error:
        waveform.fail(SCRIPT, error)


if __name__ == "__main__":
    sys.exit(main())
