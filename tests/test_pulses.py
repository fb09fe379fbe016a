# Hit pulse tests

import argparse

import numpy as np
import pytest

import pulses
from waveform import ExtractError

VDD = 1.2
EDGE = 10e-9
QUIET = [(0, 1e-6), (6e-6, 9e-6), (15e-6, 20e-6)]
EXPECT = [(1e-6, 6e-6), (9e-6, 15e-6)]


def train(*shapes, start_high=False):
    """Trapezoids (start, width at half level, height) on a 1 ns grid from 0 to 20 us."""
    corners = [(0.0, VDD if start_high else 0.0)]
    for start, width, height in shapes:
        corners += [(start, 0.0), (start + EDGE, height), (start + width, height), (start + width + EDGE, 0.0)]
    t = np.round(np.arange(0, 20e-6 + 1e-12, 1e-9), 15)
    time, level = zip(*corners, (20e-6, 0.0))
    return t, np.interp(t, time, level)


@pytest.mark.parametrize("first, second", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_two_hits_either_order(first, second):
    t, v = train((2e-6, first, VDD), (10e-6, second, VDD))
    figures = pulses.judge(t, v, VDD, QUIET, EXPECT, rest=19e-6)
    assert figures["hit_ok"] == 1 and figures["pulses"] == 2
    assert figures["tot_us"] == pytest.approx(first * 1e6, abs=1e-6)


@pytest.mark.parametrize("extra, ok", [
    ((7e-6, 0.2e-6, VDD), 0),
    ((7e-6, 0.2e-6, 0.5), 1),
    ((3.5e-6, 0.2e-6, VDD), 0),
])
def test_extra_pulse(extra, ok):
    t, v = train((2e-6, 1e-6, VDD), extra, (10e-6, 1e-6, VDD))
    assert pulses.judge(t, v, VDD, QUIET, EXPECT, rest=19e-6)["hit_ok"] == ok


def test_quiet_window_inside_a_pulse_fails():
    t, v = train((2e-6, 1e-6, VDD))
    assert pulses.judge(t, v, VDD, quiet=[(2.2e-6, 2.8e-6)])["hit_ok"] == 0
    assert pulses.judge(t, v, VDD, quiet=[(3.2e-6, 3.8e-6)])["hit_ok"] == 1


def test_missed_hit_and_late_rest():
    t, v = train((2e-6, 1e-6, VDD))
    assert pulses.judge(t, v, VDD, expect=EXPECT)["hit_ok"] == 0
    assert pulses.judge(t, v, VDD, expect=EXPECT[:1], rest=2.5e-6)["hit_ok"] == 0
    assert pulses.judge(t, v, VDD, expect=EXPECT[:1], rest=3.5e-6)["hit_ok"] == 1


def test_width_skips_leading_high_part():
    t, v = train((0.5e-6, 0.0, 0.0), (2e-6, 1.5e-6, VDD), start_high=True)
    figures = pulses.judge(t, v, VDD, expect=EXPECT[:1])
    assert figures["tot_us"] == pytest.approx(1.5, abs=1e-6) and figures["pulses"] == 1


def test_incomplete_pulse_and_window_outside():
    t, v = train((2e-6, 30e-6, VDD))
    with pytest.raises(ExtractError, match="no complete pulse"):
        pulses.judge(t, v, VDD, expect=EXPECT[:1])
    t, v = train((2e-6, 1e-6, VDD))
    with pytest.raises(ExtractError, match="outside"):
        pulses.judge(t, v, VDD, quiet=[(15e-6, 25e-6)])


def test_times_and_windows():
    assert pulses.seconds("2u") == pytest.approx(2e-6)
    assert pulses.seconds("2us") == pytest.approx(2e-6)
    assert pulses.seconds("500n") == pytest.approx(5e-7)
    assert pulses.seconds("1.5e-6") == pytest.approx(1.5e-6)
    assert pulses.span("1u:3u") == pytest.approx((1e-6, 3e-6))
    for word in ("2x", "3u:1u", "1u"):
        with pytest.raises(argparse.ArgumentTypeError):
            pulses.span(word)


def test_script_prints_figures(tmp_path, wrdata, script, parse):
    wrdata(tmp_path / "hit.txt", *train((2e-6, 3e-6, VDD), (10e-6, 1e-6, VDD)))
    windows = [word for flag, spans in (("--quiet", QUIET), ("--expect", EXPECT))
               for start, end in spans for word in (flag, f"{start}:{end}")]
    done = script("pulses", *windows, "--rest", "19u", folder=tmp_path, env={"SIGNOFF_VDD": "1.2"})
    assert done.returncode == 0, done.stderr
    assert parse(done.stdout) == pytest.approx({"hit_ok": 1, "pulses": 2, "tot_us": 3})


def test_script_fails_without_input(tmp_path, wrdata, script, refused):
    refused(script("pulses", "--vdd", VDD, "--expect", "1u:5u", folder=tmp_path), "hit.txt")
    wrdata(tmp_path / "hit.txt", *train((2e-6, 1e-6, VDD)))
    refused(script("pulses", "--expect", "1u:5u", folder=tmp_path), "SIGNOFF_VDD")
    (tmp_path / "hit.txt").write_text("0 0\n1e-6 0 1\n")
    refused(script("pulses", "--vdd", VDD, "--expect", "1u:5u", folder=tmp_path), "columns")


@pytest.mark.parametrize("order", [1, -1])
def test_script_takes_worst_file(tmp_path, wrdata, script, parse, order):
    good, missed = train((2e-6, 3e-6, VDD), (10e-6, 1e-6, VDD)), train((2e-6, 2e-6, VDD))
    names = ["hit_2.txt", "hit_0.5.txt"][::order]
    wrdata(tmp_path / names[0], *good)
    wrdata(tmp_path / names[1], *missed)
    windows = [word for flag, spans in (("--quiet", QUIET), ("--expect", EXPECT))
               for start, end in spans for word in (flag, f"{start}:{end}")]
    done = script("pulses", *windows, "--file", "hit_2.txt", "--file", "hit_0.5.txt", "--vdd", VDD, folder=tmp_path)
    assert done.returncode == 0, done.stderr
    figures = parse(done.stdout)
    assert figures["hit_ok"] == 0
    assert figures["tot_us"] == pytest.approx(3 if order == 1 else 2)
