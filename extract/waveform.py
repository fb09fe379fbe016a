# Waveform helpers for bench post scripts

import math
import os
import sys
from pathlib import Path

import numpy as np


class ExtractError(Exception):
    pass


def run_folder(override=None):
    name = override or os.environ.get("SIGNOFF_DIR")
    if not name:
        raise ExtractError("no run folder: give --dir or set SIGNOFF_DIR")
    folder = Path(name)
    if not folder.is_dir():
        raise ExtractError(f"run folder {folder} does not exist")
    return folder


def read_lines(path):
    """The non-blank lines of a text file, split into words, with their line numbers."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path} is missing")
    rows = [(number, line.split()) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
            if line.strip()]
    if not rows:
        raise ExtractError(f"{path} is empty")
    return rows


def number(word, path, line):
    try:
        value = float(word)
    except ValueError:
        raise ExtractError(f"{path}:{line}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise ExtractError(f"{path}:{line}: value {word} is not finite")
    return value


def read_wrdata(path, vectors=1):
    """Scale and one value array per vector from a wrdata file of `scale value` column pairs."""
    width = 2 * vectors
    table = []
    for line, words in read_lines(path):
        if len(words) != width:
            raise ExtractError(f"{path}:{line}: {len(words)} columns, expected {width}")
        table.append([number(word, path, line) for word in words])
    table = np.array(table)
    if len(table) < 2:
        raise ExtractError(f"{path}: only {len(table)} row, need at least 2")

    # Check every vector shares the first scale
    scale = table[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(table[:, column], scale):
            raise ExtractError(f"{path}: scale of vector {column // 2 + 1} differs from the first")
    steps = np.diff(scale)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise ExtractError(f"{path}: scale does not increase at data row {row}")
    return (scale, *(table[:, column] for column in range(1, width, 2)))


def baseline(t, v, t_before):
    before = v[t < t_before]
    if before.size == 0:
        raise ExtractError(f"no samples before {t_before:g} s for the baseline")
    return float(np.median(before))


def level_at(t, v, time):
    if not t[0] <= time <= t[-1]:
        raise ExtractError(f"time {time:g} s is outside the record ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(time, t, v))


def crossings(t, v, level, rising=True):
    """Times where v passes level upwards (or downwards), linearly interpolated."""
    above = v >= level
    edges = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1]) + 1
    before, after = edges - 1, edges
    fraction = (level - v[before]) / (v[after] - v[before])
    return t[before] + fraction * (t[after] - t[before])


def rising_edges(t, v, vdd, t0=-math.inf, t1=math.inf):
    times = crossings(t, v, vdd / 2)
    return int(np.count_nonzero((times >= t0) & (times <= t1)))


def window(t, v, t0, t1):
    """Samples within [t0, t1], with the levels at both ends interpolated."""
    if not t0 < t1:
        raise ExtractError(f"window {t0:g} to {t1:g} s is empty")
    inside = (t > t0) & (t < t1)
    return np.concatenate(([level_at(t, v, t0)], v[inside], [level_at(t, v, t1)]))


def print_figures(figures):
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise ExtractError(f"figure {bad[0]} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def fail(script, error):
    print(f"{script}: error: {error}", file=sys.stderr)
    sys.exit(1)


def progress(script, message):
    print(f"{script}: {message}", file=sys.stderr)
