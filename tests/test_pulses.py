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
    assert pulses.first_width(t, v, VDD) == pytest.approx(first, abs=1e-12)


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
    assert pulses.judge(t, v, VDD, expect=EXPECT[:1])["pulses"] == 1
    assert pulses.first_width(t, v, VDD) == pytest.approx(1.5e-6, abs=1e-12)


def test_incomplete_pulse_and_window_outside():
    t, v = train((2e-6, 30e-6, VDD))
    with pytest.raises(ExtractError, match="no complete pulse"):
        pulses.first_width(t, v, VDD)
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


def test_case_windows():
    name, windows = pulses.case("hit_low.txt quiet=0.2u:5u expect=5u:40u rest=39u")
    assert name == "hit_low.txt"
    assert windows["quiet"] == [pytest.approx((0.2e-6, 5e-6))]
    assert windows["expect"] == [pytest.approx((5e-6, 40e-6))]
    assert windows["rest"] == pytest.approx(39e-6)
    for words in ("hit.txt", "hit.txt rest=3u", "hit.txt expect=1u:2u rest=3u rest=4u", "hit.txt during=1u:2u"):
        with pytest.raises(argparse.ArgumentTypeError):
            pulses.case(words)


@pytest.mark.parametrize("order", [1, -1])
def test_script_cases_each_with_own_windows(tmp_path, wrdata, script, parse, order):
    wrdata(tmp_path / "hit_pair.txt", *train((2e-6, 3e-6, VDD), (10e-6, 1e-6, VDD)))
    wrdata(tmp_path / "hit_long.txt", *train((2e-6, 12e-6, VDD)))
    cases = ["hit_pair.txt quiet=0:1u expect=1u:6u expect=9u:15u rest=19u",
             "hit_long.txt quiet=0:1u expect=1u:19u rest=19u"][::order]
    done = script("pulses", "--case", cases[0], "--case", cases[1], "--vdd", VDD, folder=tmp_path)
    assert done.returncode == 0, done.stderr
    assert parse(done.stdout) == pytest.approx({"hit_ok": 1, "pulses": 2 if order == 1 else 1,
                                                 "tot_us": 3 if order == 1 else 12})

    # The long pulse judged on the pair's windows fails
    done = script("pulses", "--case", "hit_long.txt quiet=0:1u expect=1u:6u expect=9u:15u rest=19u",
                  "--case", cases[0], "--vdd", VDD, folder=tmp_path)
    assert parse(done.stdout)["hit_ok"] == 0


def test_script_transient_operating_point_fails(tmp_path, wrdata, script, parse):
    wrdata(tmp_path / "hit.txt", *train((2e-6, 3e-6, VDD)))
    args = ["--expect", "1u:6u", "--vdd", VDD, "--log", "run.log"]
    (tmp_path / "run.log").write_text("Note: Starting source stepping\nNote: Source stepping completed\n")
    done = script("pulses", *args, folder=tmp_path)
    assert parse(done.stdout) == pytest.approx({"hit_ok": 1, "pulses": 1, "tot_us": 3, "op_fallbacks": 0})
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nTransient op started\n"
                                      "Transient op finished successfully\n")
    done = script("pulses", *args, folder=tmp_path)
    assert parse(done.stdout) == pytest.approx({"hit_ok": 0, "pulses": 1, "tot_us": 3, "op_fallbacks": 1})
    (tmp_path / "run.log").unlink()
    refused = script("pulses", *args, folder=tmp_path)
    assert refused.returncode != 0 and "run.log" in refused.stderr


def test_script_missed_later_case_is_a_miss_not_an_error(tmp_path, wrdata, script, parse):
    wrdata(tmp_path / "hit_first.txt", *train((2e-6, 3e-6, VDD)))
    wrdata(tmp_path / "hit_silent.txt", *train())
    done = script("pulses", "--case", "hit_first.txt expect=1u:6u", "--case", "hit_silent.txt expect=1u:6u",
                  "--vdd", VDD, folder=tmp_path)
    assert done.returncode == 0, done.stderr
    assert parse(done.stdout) == pytest.approx({"hit_ok": 0, "pulses": 1, "tot_us": 3})


@pytest.mark.parametrize("order", [1, -1])
def test_script_extra_cases_judged_apart(tmp_path, wrdata, script, parse, order):
    wrdata(tmp_path / "hit_pair.txt", *train((2e-6, 3e-6, VDD), (10e-6, 1e-6, VDD)))
    wrdata(tmp_path / "hit_twice.txt", *train((2e-6, 3e-6, VDD), (6e-6, 0.5e-6, VDD)))
    main = ["--case", "hit_pair.txt quiet=0:1u expect=1u:6u expect=9u:15u rest=19u"]
    extras = ["hit_twice.txt quiet=0:1u expect=1u:9u rest=19u", "hit_pair.txt expect=1u:6u"][::order]
    done = script("pulses", *main, "--extra-case", extras[0], "--extra-case", extras[1], "--vdd", VDD,
                  folder=tmp_path)
    assert done.returncode == 0, done.stderr
    assert parse(done.stdout) == pytest.approx({"hit_ok": 1, "pulses": 2, "tot_us": 3, "cases_ok": 0})


def test_script_transient_operating_point_fails_the_extra_cases_only(tmp_path, wrdata, script, parse):
    wrdata(tmp_path / "hit.txt", *train((2e-6, 3e-6, VDD)))
    (tmp_path / "run.log").write_text("Transient op started\nTransient op finished successfully\n")
    done = script("pulses", "--case", "hit.txt expect=1u:6u", "--extra-case", "hit.txt expect=1u:6u",
                  "--vdd", VDD, "--log", "run.log", folder=tmp_path)
    assert parse(done.stdout) == pytest.approx({"hit_ok": 1, "pulses": 1, "tot_us": 3, "cases_ok": 0,
                                                 "op_fallbacks": 1})
