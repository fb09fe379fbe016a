# Waveform helper tests

import numpy as np
import pytest

import waveform
from waveform import ExtractError


def test_reads_two_vectors(tmp_path, wrdata):
    t = np.linspace(0, 1e-6, 11)
    path = wrdata(tmp_path / "two.txt", t, t * 2, -t)
    scale, first, second = waveform.read_wrdata(path, vectors=2)
    assert np.allclose(scale, t) and np.allclose(first, 2 * t) and np.allclose(second, -t)


@pytest.mark.parametrize("text, cause", [
    ("", "empty"),
    ("\n  \n", "empty"),
    ("0 1\n", "at least 2"),
    ("0 1\n1 2 3\n", "columns"),
    ("0 1\n1 volts\n", "not a number"),
    ("0 1\n1 nan\n", "not finite"),
    ("0 1\n1 inf\n", "not finite"),
    ("0 1\n0 2\n", "does not increase"),
    ("0 1\n2 1\n1 1\n", "does not increase"),
])
def test_rejects_bad_file(tmp_path, text, cause):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ExtractError, match=cause):
        waveform.read_wrdata(path)


def test_rejects_missing_file_and_split_scale(tmp_path):
    with pytest.raises(ExtractError, match="missing"):
        waveform.read_wrdata(tmp_path / "none.txt")
    path = tmp_path / "split.txt"
    path.write_text("0 1 0 1\n1 2 1.5 2\n")
    with pytest.raises(ExtractError, match="differs"):
        waveform.read_wrdata(path, vectors=2)


def test_baseline_is_median_before_time():
    t = np.arange(10.0)
    v = np.array([1.0, 1.0, 9.0, 1.2, 1.1, -5, -5, -5, -5, -5])
    assert waveform.baseline(t, v, 4.5) == pytest.approx(1.1)
    with pytest.raises(ExtractError):
        waveform.baseline(t, v, 0)


def test_crossings_and_edges():
    # Triangle 0 -> 1 -> 0 -> 1 -> 0 on a 1 s step: half level at 0.5, 1.5, 2.5, 3.5 s
    t = np.arange(5.0)
    v = np.array([0.0, 1, 0, 1, 0])
    assert np.allclose(waveform.crossings(t, v, 0.5), [0.5, 2.5])
    assert np.allclose(waveform.crossings(t, v, 0.5, rising=False), [1.5, 3.5])
    assert waveform.rising_edges(t, v, 1.0) == 2
    assert waveform.rising_edges(t, v, 1.0, 1.0, 3.0) == 1
    assert waveform.rising_edges(t, v, 1.0, 0.6, 2.4) == 0


def test_level_and_window():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 3.0])
    assert waveform.level_at(t, v, 1.5) == pytest.approx(2.0)
    assert np.allclose(waveform.window(t, v, 0.5, 1.5), [0.5, 1.0, 2.0])
    with pytest.raises(ExtractError, match="outside"):
        waveform.level_at(t, v, 2.5)
