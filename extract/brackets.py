# Threshold agreement between two bisection brackets

import argparse
import re
import sys
from pathlib import Path

import threshold
import waveform
from waveform import ExtractError

SCRIPT = "brackets"


def thresholds(folder):
    """Threshold of each mismatch sample below a bench folder, keyed sample_N."""
    folder = Path(folder)
    found = {}
    for sample in sorted(folder.glob("*_sample_*")):
        # Name samples by number alone: the run folder's name also carries the swept bracket
        name = re.search(r"sample_\d+$", sample.name)
        if not name:
            raise ExtractError(f"{sample} is not a sample folder")
        record = threshold.read_record(sample / "bisect.txt")
        found[name[0]] = threshold.threshold(record, min_steps=9)["thr_e"]
    if not found:
        raise ExtractError(f"no sample folders in {folder}")
    return found


def compare(first, second, tolerance):
    """Largest difference between the two searches, in e-, over samples present in both."""
    if set(first) != set(second):
        raise ExtractError(f"the runs hold different samples: {sorted(set(first) ^ set(second))}")
    differences = {name: abs(first[name] - second[name]) for name in first}
    worst = max(differences.values())
    if worst > tolerance:
        name = max(differences, key=differences.get)
        raise ExtractError(f"{name}: {first[name]:g} e- against {second[name]:g} e-, more than {tolerance:g} e- apart")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare per-sample thresholds from two bisection brackets")
    parser.add_argument("first")
    parser.add_argument("second")
    parser.add_argument("--tolerance", type=float, default=2, help="allowed difference in e- (two resolutions)")
    args = parser.parse_args(argv)
    try:
        first, second = thresholds(args.first), thresholds(args.second)
        for name in sorted(first):
            waveform.progress(SCRIPT, f"{name}: {first[name]:g} e- and {second.get(name, float('nan')):g} e-")
        waveform.print_figures({"bracket_max_diff_e": compare(first, second, args.tolerance),
                                "bracket_samples": len(first)})
    except ExtractError as error:
        waveform.fail(SCRIPT, error)


if __name__ == "__main__":
    sys.exit(main())
