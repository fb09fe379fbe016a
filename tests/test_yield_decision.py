# Yield decision tests

import pytest

import yield_decision
from waveform import ExtractError

GOOD = {"vsd_m1_mv": 140.0, "temp_c": 27.0, "quiet_pulses": 0.0, "t_fire_ns": 420.0}


def write(path, pairs):
    path.write_text("".join(f"{name} {value}\n" for name, value in pairs))
    return path


def test_limit_is_five_thermal_voltages():
    assert yield_decision.saturation_limit_mv(27) == pytest.approx(129.33, abs=0.01)
    assert yield_decision.saturation_limit_mv(70) == pytest.approx(147.86, abs=0.01)


@pytest.mark.parametrize("change, ok, margin", [
    ({}, 1, 10.67),
    ({"temp_c": 70.0}, 0, -7.86),
    ({"vsd_m1_mv": 129.4}, 1, 0.07),
    ({"quiet_pulses": 1.0}, 0, 10.67),
    ({"t_fire_ns": -1.0}, 0, 10.67),
    ({"t_fire_ns": 1000.0}, 1, 10.67),
    ({"t_fire_ns": 1000.5}, 0, 10.67),
])
def test_decision(change, ok, margin):
    figures = yield_decision.decide(GOOD | change)
    assert figures["ok"] == ok
    assert figures["vsd_margin_mv"] == pytest.approx(margin, abs=0.01)


@pytest.mark.parametrize("pairs, cause", [
    ([*GOOD.items()][:3], "t_fire_ns missing"),
    ([*GOOD.items(), ("temp_c", 70)], "temp_c given twice"),
    ([*GOOD.items(), ("vsd_m2_mv", 70)], "unknown name"),
    ([*GOOD.items()][:3] + [("t_fire_ns", -2)], "never fired"),
    ([*GOOD.items()][1:] + [("vsd_m1_mv", "nan")], "not finite"),
    ([*GOOD.items()][:2] + [("quiet_pulses", 0.5), ("t_fire_ns", 1)], "count"),
])
def test_rejects_bad_record(tmp_path, pairs, cause):
    with pytest.raises(ExtractError, match=cause):
        yield_decision.read_sample(write(tmp_path / "yield.txt", pairs))


def test_script_prints_figures(tmp_path, script, parse):
    write(tmp_path / "yield.txt", [*GOOD.items()][::-1])
    done = script("yield_decision", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    figures = parse(done.stdout)
    assert figures["ok"] == 1 and figures["vsd_margin_mv"] == pytest.approx(10.67, abs=0.01)


@pytest.mark.parametrize("text, cause", [(None, "missing"), ("", "empty"), ("vsd_m1_mv = 140\n", "words")])
def test_script_fails_on_bad_file(tmp_path, script, refused, text, cause):
    if text is not None:
        (tmp_path / "yield.txt").write_text(text)
    refused(script("yield_decision", "--dir", tmp_path), cause)
