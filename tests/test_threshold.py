# Threshold extraction tests

import pytest

import threshold
from waveform import ExtractError

# Bisection of 0 to 1024 e-: silent up to 300, fired from 302 on
BISECTION = [(512, 1), (256, 0), (384, 1), (320, 1), (288, 0), (304, 1), (296, 0), (300, 0), (302, 1)]


def write(path, record):
    path.write_text("".join(f"{charge} {fired}\n" for charge, fired in record))
    return path


def test_bisection_midpoint(tmp_path):
    record = threshold.read_record(write(tmp_path / "bisect.txt", BISECTION))
    assert threshold.threshold(record) == {"thr_e": 301, "thr_lo_e": 300, "thr_hi_e": 302, "thr_steps": 9}


@pytest.mark.parametrize("order", [1, -1])
def test_picks_highest_silent_and_lowest_fired(order):
    record = [(250.0, False), (290.0, False), (330.0, True), (310.0, True), (200.0, False), (400.0, True)][::order]
    figures = threshold.threshold(record, min_steps=6)
    assert (figures["thr_lo_e"], figures["thr_hi_e"], figures["thr_e"]) == (290, 310, 300)


@pytest.mark.parametrize("record, cause", [
    ([(100.0 * step, False) for step in range(1, 10)], "no charge fired"),
    ([(100.0 * step, True) for step in range(1, 10)], "every charge fired"),
    ([(100.0 * step, step != 5) for step in range(1, 10)], "not monotone"),
    ([(100.0 * step, step > 4) for step in range(1, 9)], "only 8 steps"),
])
def test_rejects_bad_record(record, cause):
    with pytest.raises(ExtractError, match=cause):
        threshold.threshold(record)


@pytest.mark.parametrize("text, cause", [("300 2\n", "0 or 1"), ("300\n", "words"), ("-3 1\n", "negative"),
                                         ("3OO 1\n", "not a number")])
def test_rejects_bad_line(tmp_path, text, cause):
    path = write(tmp_path / "bisect.txt", BISECTION[:4])
    path.write_text(path.read_text() + text)
    with pytest.raises(ExtractError, match=cause):
        threshold.read_record(path)


def test_script_prints_figures(tmp_path, script, parse):
    write(tmp_path / "bisect.txt", BISECTION)
    done = script("threshold", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    assert parse(done.stdout) == {"thr_e": 301, "thr_lo_e": 300, "thr_hi_e": 302, "thr_steps": 9}


def test_script_min_steps(tmp_path, script, refused):
    write(tmp_path / "bisect.txt", BISECTION)
    refused(script("threshold", "--min-steps", 10, folder=tmp_path), "only 9 steps")


@pytest.mark.parametrize("text", [None, "", "512 1\n256 O\n"])
def test_script_fails_on_bad_file(tmp_path, script, refused, text):
    if text is not None:
        (tmp_path / "bisect.txt").write_text(text)
    refused(script("threshold", "--dir", tmp_path), "bisect.txt")
