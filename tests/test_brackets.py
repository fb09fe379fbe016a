# Bisection bracket agreement tests

import pytest

import brackets
from waveform import ExtractError


def bisect(threshold_e, low):
    """Nine steps over low to low + 1024 e-, with both ends repeated, as the threshold bench runs them."""
    high, steps = low + 1024.0, []
    for _ in range(9):
        charge = (low + high) / 2
        fired = charge > threshold_e
        steps.append((charge, fired))
        low, high = (low, charge) if fired else (charge, high)
    return steps + [(low, False), (high, True)]


def write_run(folder, thresholds, low):
    for number, threshold_e in enumerate(thresholds, 1):
        sample = folder / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "bisect.txt").write_text("".join(f"{q} {int(f)}\n" for q, f in bisect(threshold_e, low)))
    return folder


def test_same_samples_agree(tmp_path):
    first = brackets.thresholds(write_run(tmp_path / "a", [271.3, 300.6, 344.9], 0))
    second = brackets.thresholds(write_run(tmp_path / "b", [271.3, 300.6, 344.9], 37))
    assert first != second
    assert brackets.compare(first, second, 2) <= 2


@pytest.mark.parametrize("order", [1, -1])
def test_redrawn_sample_is_caught(tmp_path, order):
    runs = [write_run(tmp_path / "a", [300.0, 310.0], 0), write_run(tmp_path / "b", [300.0, 322.0], 37)][::order]
    with pytest.raises(ExtractError, match="tt_sample_2"):
        brackets.compare(brackets.thresholds(runs[0]), brackets.thresholds(runs[1]), 2)


def test_missing_sample_fails(tmp_path, script, refused):
    write_run(tmp_path / "a", [300.0, 310.0], 0)
    write_run(tmp_path / "b", [300.0], 37)
    refused(script("brackets", tmp_path / "a", tmp_path / "b"), "different samples")


def test_empty_folder_fails(tmp_path, script, refused):
    (tmp_path / "a").mkdir()
    write_run(tmp_path / "b", [300.0], 37)
    refused(script("brackets", tmp_path / "a", tmp_path / "b"), "no sample folders")
