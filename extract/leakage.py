# Threshold shift from sensor leakage

import argparse
import sys

import threshold
import waveform
from waveform import ExtractError

SCRIPT = "leakage"


def shift(quiet_record, leaky_record, min_steps=9):
    """Threshold without and with leakage, and the size of the shift, in e-."""
    quiet = threshold.threshold(quiet_record, min_steps)["thr_e"]
    leaky = threshold.threshold(leaky_record, min_steps)["thr_e"]
    return {"shift_e": abs(leaky - quiet), "thr_noleak_e": quiet, "thr_leak_e": leaky}


def main(argv=None):
    parser = argparse.ArgumentParser(description="threshold shift from bisect_0.txt and bisect_3.txt")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--min-steps", type=int, default=9, help="fewest bisection steps accepted")
    args = parser.parse_args(argv)
    try:
        folder = waveform.run_folder(args.dir)
        records = [threshold.read_record(folder / f"bisect_{leakage}.txt") for leakage in (0, 3)]
        figures = shift(*records, args.min_steps)
        waveform.progress(SCRIPT, f"{figures['thr_noleak_e']:g} e- without leakage, {figures['thr_leak_e']:g} e- with 3 pA")
        waveform.print_figures(figures)
    except ExtractError as error:
        waveform.fail(SCRIPT, error)


if __name__ == "__main__":
    sys.exit(main())
