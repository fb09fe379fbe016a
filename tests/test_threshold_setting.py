# Threshold setting scan tests

import pytest

import threshold_setting
from waveform import ExtractError


def write(folder, bisection, levels):
    for scale, level in zip(threshold_setting.SCALES, levels):
        (folder / f"bisect_{scale}.txt").write_text(
            "".join(f"{charge} {int(fired)}\n" for charge, fired in bisection(level)))


def test_rising_scan_gives_smaller_rise(bisection):
    figures = threshold_setting.scan([bisection(level) for level in (180, 300, 480)])
    assert figures["thr_default_e"] == pytest.approx(300, abs=2)
    assert figures["rise_e"] == pytest.approx(120, abs=3)


def test_falling_scan_gives_negative_rise(bisection):
    figures = threshold_setting.scan([bisection(level) for level in (317, 300, 289)])
    assert figures["rise_e"] < -5


def test_contradicting_record_fails(bisection):
    steps = bisection(300)
    steps[-1] = (steps[-1][0], not steps[-1][1])
    with pytest.raises(ExtractError):
        threshold_setting.scan([bisection(200), steps, bisection(400)])


def test_missing_record_fails(tmp_path, script, refused, bisection):
    write(tmp_path, bisection, (200, 300, 400))
    (tmp_path / "bisect_2.txt").unlink()
    refused(script("threshold_setting", folder=tmp_path), "bisect_2.txt is missing")


def test_script_prints_scan(tmp_path, script, parse, bisection):
    write(tmp_path, bisection, (200, 300, 450))
    done = script("threshold_setting", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    figures = parse(done.stdout)
    assert figures["thr_twice_e"] == pytest.approx(450, abs=2)
    assert figures["rise_e"] == pytest.approx(100, abs=3)
