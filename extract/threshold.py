# Threshold from a bisection record

import argparse
import sys

import waveform
from waveform import ExtractError

SCRIPT = "threshold"


def read_record(path):
    """(charge in e-, fired) pairs in the order tried."""
    record = []
    for line, words in waveform.read_lines(path):
        if len(words) != 2:
            raise ExtractError(f"{path}:{line}: expected 'charge_e fired', found {len(words)} words")
        charge, fired = (waveform.number(word, path, line) for word in words)
        if charge < 0:
            raise ExtractError(f"{path}:{line}: negative charge {charge:g} e-")
        if fired not in (0, 1):
            raise ExtractError(f"{path}:{line}: fired must be 0 or 1, found {words[1]}")
        record.append((charge, bool(fired)))
    return record


def threshold(record, min_steps=9):
    if len(record) < min_steps:
        raise ExtractError(f"only {len(record)} steps, need at least {min_steps}")
    fired = [charge for charge, hit in record if hit]
    silent = [charge for charge, hit in record if not hit]
    if not fired:
        raise ExtractError(f"no charge fired (highest tried {max(silent):g} e-)")
    if not silent:
        raise ExtractError(f"every charge fired (lowest tried {min(fired):g} e-)")

    # Bracket between highest silent and lowest fired
    low, high = max(silent), min(fired)
    if low >= high:
        raise ExtractError(f"not monotone: {low:g} e- stayed silent but {high:g} e- fired")
    return {"thr_e": (low + high) / 2, "thr_lo_e": low, "thr_hi_e": high, "thr_steps": len(record)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="threshold from bisect.txt")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--min-steps", type=int, default=9, help="fewest bisection steps accepted")
    parser.add_argument("--record", default="bisect.txt", help="bisection record in the run folder")
    args = parser.parse_args(argv)
    try:
        record = read_record(waveform.run_folder(args.dir) / args.record)
        figures = threshold(record, args.min_steps)
        low, high = figures["thr_lo_e"], figures["thr_hi_e"]
        waveform.progress(SCRIPT, f"{len(record)} steps, silent at {low:g} e-, fired at {high:g} e-")
        waveform.print_figures(figures)
    except ExtractError as error:
        waveform.fail(SCRIPT, error)


if __name__ == "__main__":
    sys.exit(main())
