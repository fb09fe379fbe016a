# Leakage shift tests

import pytest

import leakage
from waveform import ExtractError


def record(threshold_e):
    """A nine-step bisection of 0 to 1024 e- around a threshold, with both ends repeated."""
    low, high, steps = 0.0, 1024.0, []
    for _ in range(9):
        charge = (low + high) / 2
        fired = charge > threshold_e
        steps.append((charge, fired))
        low, high = (low, charge) if fired else (charge, high)
    return steps + [(low, False), (high, True)]


@pytest.mark.parametrize("quiet, leaky", [(300, 281), (281, 300)])
def test_shift_is_size_of_change_either_way(quiet, leaky):
    figures = leakage.shift(record(quiet), record(leaky))
    assert figures["shift_e"] == pytest.approx(19, abs=2)
    assert figures["thr_noleak_e"] == pytest.approx(quiet, abs=1)
    assert figures["thr_leak_e"] == pytest.approx(leaky, abs=1)


def test_contradicting_repeat_fails():
    steps = record(300)
    steps[-1] = (steps[-1][0], False)
    with pytest.raises(ExtractError, match="not monotone"):
        leakage.shift(record(300), steps)


def test_missing_record_fails(tmp_path, script, refused):
    (tmp_path / "bisect_0.txt").write_text("".join(f"{charge} {int(fired)}\n" for charge, fired in record(300)))
    refused(script("leakage", folder=tmp_path), "bisect_3.txt is missing")


def test_script_prints_shift(tmp_path, script, parse):
    for name, threshold_e in (("bisect_0.txt", 300), ("bisect_3.txt", 285)):
        (tmp_path / name).write_text("".join(f"{charge} {int(fired)}\n" for charge, fired in record(threshold_e)))
    done = script("leakage", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    assert parse(done.stdout)["shift_e"] == pytest.approx(15, abs=2)
