# Bisection bracket agreement tests

import pytest

import brackets
from waveform import ExtractError


def write_run(folder, thresholds, low, bisection):
    for number, threshold_e in enumerate(thresholds, 1):
        sample = folder / f"tt_bracket_low_{low:.1f}_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "bisect.txt").write_text("".join(f"{q} {int(f)}\n" for q, f in bisection(threshold_e, low)))
    return folder


def test_same_samples_agree(tmp_path, bisection):
    first = brackets.thresholds(write_run(tmp_path / "a", [271.3, 300.6, 344.9], 0, bisection))
    second = brackets.thresholds(write_run(tmp_path / "b", [271.3, 300.6, 344.9], 37, bisection))
    assert first != second
    assert brackets.compare(first, second, 2) <= 2


@pytest.mark.parametrize("order", [1, -1])
def test_redrawn_sample_is_caught(tmp_path, order, bisection):
    runs = [write_run(tmp_path / "a", [300.0, 310.0], 0, bisection), write_run(tmp_path / "b", [300.0, 322.0], 37, bisection)][::order]
    with pytest.raises(ExtractError, match="sample_2"):
        brackets.compare(brackets.thresholds(runs[0]), brackets.thresholds(runs[1]), 2)


def test_missing_sample_fails(tmp_path, script, refused, bisection):
    write_run(tmp_path / "a", [300.0, 310.0], 0, bisection)
    write_run(tmp_path / "b", [300.0], 37, bisection)
    refused(script("brackets", tmp_path / "a", tmp_path / "b"), "different samples")


def test_empty_folder_fails(tmp_path, script, refused, bisection):
    (tmp_path / "a").mkdir()
    write_run(tmp_path / "b", [300.0], 37, bisection)
    refused(script("brackets", tmp_path / "a", tmp_path / "b"), "no sample folders")
