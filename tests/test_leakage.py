# Leakage shift tests

import pytest

import leakage
from waveform import ExtractError


@pytest.mark.parametrize("quiet, leaky", [(300, 281), (281, 300)])
def test_shift_is_size_of_change_either_way(quiet, leaky, bisection):
    figures = leakage.shift(bisection(quiet), bisection(leaky))
    assert figures["shift_e"] == pytest.approx(19, abs=2)
    assert figures["thr_noleak_e"] == pytest.approx(quiet, abs=1)
    assert figures["thr_leak_e"] == pytest.approx(leaky, abs=1)


def test_contradicting_repeat_fails(bisection):
    steps = bisection(300)
    steps[-1] = (steps[-1][0], False)
    with pytest.raises(ExtractError, match="not monotone"):
        leakage.shift(bisection(300), steps)


def test_missing_record_fails(tmp_path, script, refused, bisection):
    (tmp_path / "bisect_0.txt").write_text("".join(f"{charge} {int(fired)}\n" for charge, fired in bisection(300)))
    refused(script("leakage", folder=tmp_path), "bisect_3.txt is missing")


def test_script_prints_shift(tmp_path, script, parse, bisection):
    for name, threshold_e in (("bisect_0.txt", 300), ("bisect_3.txt", 285)):
        (tmp_path / name).write_text("".join(f"{charge} {int(fired)}\n" for charge, fired in bisection(threshold_e)))
    done = script("leakage", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    assert parse(done.stdout)["shift_e"] == pytest.approx(15, abs=2)
