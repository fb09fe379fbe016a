# Threshold against the threshold current

import argparse
import sys

import threshold
import waveform
from waveform import ExtractError

SCRIPT = "threshold_setting"
SCALES = ("0.5", "1", "2")
NAMES = ("half", "default", "twice")


def scan(records, min_steps=9):
    """Thresholds at half, once and twice the default current, and the smaller of the two rises, in e-."""
    levels = [threshold.threshold(record, min_steps)["thr_e"] for record in records]
    figures = {f"thr_{name}_e": level for name, level in zip(NAMES, levels)}
    figures["rise_e"] = min(levels[1] - levels[0], levels[2] - levels[1])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="threshold rise from bisect_0.5.txt, bisect_1.txt and bisect_2.txt")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--min-steps", type=int, default=9, help="fewest bisection steps accepted")
    args = parser.parse_args(argv)
    try:
        folder = waveform.run_folder(args.dir)
        records = [threshold.read_record(folder / f"bisect_{scale}.txt") for scale in SCALES]
        figures = scan(records, args.min_steps)
        levels = ", ".join(f"{figures[f'thr_{name}_e']:g}" for name in NAMES)
        waveform.progress(SCRIPT, f"{levels} e- at half, once and twice the default")
        waveform.print_figures(figures)
    except ExtractError as error:
        waveform.fail(SCRIPT, error)


if __name__ == "__main__":
    sys.exit(main())
