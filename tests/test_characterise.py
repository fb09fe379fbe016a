# Model characterisation tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import characterise  # noqa: E402
from waveform import ExtractError  # noqa: E402

HIT = characterise.HIT_TIME
BASE_V = 0.15
GAIN_MV = 0.5
PEAK_CHARGES = [25, 50, 100, 150, 200, 250, 300, 350, 400, 500, 600, 800, 1000, 1200, 1600, 2000]
NETLIST = """.subckt numpix_core in outa vdd vss
XM1 xamp_s1 in vss vss sg13_lv_nmos w=1u l=0.13u
XM2 outa xamp_s1 vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends
"""


def linear(charge):
    return GAIN_MV * charge


def hit(charge_e, reset_pa, transfer=linear, end=60e-6):
    """outa of a hit at HIT discharged at reset_pa, with a sample at each transfer charge."""
    rate = reset_pa * 1e-12 / characterise.ELECTRON
    back = HIT + charge_e / rate
    marks = HIT + (charge_e - np.array(characterise.TRANSFER_CHARGES, float)) / rate
    corners = [0.0, HIT - 10e-9, HIT, back]

    # Round the scale so that no two samples print alike
    t = np.unique(np.round(np.concatenate([np.arange(0, end, 20e-9), corners, marks[marks > HIT]]), 12))
    t = t[t <= end]
    held = np.interp(t, corners, [0.0, 0.0, charge_e, 0.0])
    return t, BASE_V + transfer(held) / 1000


def write_pair(folder, wrdata, transfer_e, discharge_e, reset_pa):
    wrdata(folder / "transfer.txt", *hit(transfer_e, reset_pa))
    wrdata(folder / "discharge.txt", *hit(discharge_e, reset_pa))
    return folder


# Known answers

def test_transfer_of_linear_discharge(tmp_path, wrdata):
    record = wrdata(tmp_path / "transfer.txt", *hit(3000, 10))
    charges, volts_mv = characterise.transfer_table(record, BASE_V, 3000, 10)
    assert list(charges) == [q for q in characterise.TRANSFER_CHARGES if q < 2937]
    assert volts_mv == pytest.approx(GAIN_MV * charges, abs=1e-3)


@pytest.mark.parametrize("reset_pa", [10, 20])
def test_reset_current_from_lag(tmp_path, wrdata, reset_pa):
    write_pair(tmp_path, wrdata, 3000, 2000, reset_pa)
    assert characterise.reset_current(tmp_path, BASE_V, 2000, 3000) == pytest.approx(reset_pa, rel=1e-3)


def test_discharge_time_at_level(tmp_path, wrdata):
    record = wrdata(tmp_path / "transfer.txt", *hit(3000, 10))
    expected = HIT + (3000 - 100 / GAIN_MV) * characterise.ELECTRON / 10e-12
    assert characterise.discharge_time(record, BASE_V, 100) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("tau_ns, charge_e, reset_pa", [(52.7, 100, 10), (20.0, 500, 25)])
def test_time_constant_round_trip(tau_ns, charge_e, reset_pa):
    rate_per_ns = reset_pa * 1e-12 / characterise.ELECTRON * 1e-9
    peaking_ns = tau_ns * math.log(1 + charge_e / (rate_per_ns * tau_ns))
    assert characterise.time_constant(peaking_ns, charge_e, reset_pa) == pytest.approx(tau_ns, rel=1e-9)


def test_peak_table_sorted():
    figures = {f"peak_{q}_mv": 0.8 * q for q in PEAK_CHARGES[::3] + PEAK_CHARGES[1::3] + PEAK_CHARGES[2::3]}
    figures |= {"peaking_ns": 52.7, "ireset_pa": 10.0}
    charges, volts_mv = characterise.peak_table(figures)
    assert list(charges) == PEAK_CHARGES
    assert list(volts_mv) == pytest.approx([0.8 * q for q in PEAK_CHARGES])


def test_netlist_names():
    text = ".nodeset v(xcore.xamp.s1)=0.8\n.nodeset v(xcore.outa)=0.15\n.nodeset v(xcore.xbias.gate_p)=0.43\n"
    assert characterise.local_netlist_names(NETLIST, text) == (
        ".nodeset v(xcore.xamp_s1)=0.8\n.nodeset v(xcore.outa)=0.15\n.nodeset v(xcore.xbias.gate_p)=0.43\n")


# Both orders and repeated crossings

def test_reset_current_refuses_swapped_records(tmp_path, wrdata):
    write_pair(tmp_path, wrdata, 2000, 3000, 10)
    with pytest.raises(ExtractError, match="no later"):
        characterise.reset_current(tmp_path, BASE_V, 2000, 3000)


def test_discharge_time_takes_last_fall(tmp_path, wrdata):
    t = np.round(np.arange(0, 8e-6, 10e-9), 12)
    outa_mv = np.interp(t, [0, 1e-6, 3e-6, 4e-6, 6e-6, 8e-6], [0, 300, 0, 200, 0, 0])
    record = wrdata(tmp_path / "discharge.txt", t, BASE_V + outa_mv / 1000)
    assert characterise.discharge_time(record, BASE_V, 100) == pytest.approx(5e-6, rel=1e-6)


# Transfer shape

def test_transfer_drops_charges_at_baseline(tmp_path, wrdata):
    record = wrdata(tmp_path / "transfer.txt", *hit(3000, 10, lambda q: GAIN_MV * np.maximum(q - 22, 0)))
    charges, volts_mv = characterise.transfer_table(record, BASE_V, 3000, 10)
    assert charges[0] == 25
    assert volts_mv[0] == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("knee_e, above", [(1950, 10), (2050, 9)])
def test_transfer_needs_ten_charges(tmp_path, wrdata, knee_e, above):
    record = wrdata(tmp_path / "transfer.txt", *hit(3000, 10, lambda q: GAIN_MV * np.maximum(q - knee_e, 0)))
    if above >= 10:
        charges, _ = characterise.transfer_table(record, BASE_V, 3000, 10)
        assert len(charges) == above
    else:
        with pytest.raises(ExtractError, match=f"at only {above} charges"):
            characterise.transfer_table(record, BASE_V, 3000, 10)


def saturating(bump_mv):
    """Transfer flat from 2000 e- on, with a bump at its knee."""
    return lambda q: GAIN_MV * np.minimum(q, 2000) + bump_mv * np.isclose(q, 2000, atol=0.01)


def test_transfer_flattens_small_wobble(tmp_path, wrdata):
    record = wrdata(tmp_path / "transfer.txt", *hit(3000, 10, saturating(1.0)))
    charges, volts_mv = characterise.transfer_table(record, BASE_V, 3000, 10)
    assert volts_mv[charges >= 2000] == pytest.approx(1001, abs=1e-3)
    assert volts_mv[charges < 2000] == pytest.approx(GAIN_MV * charges[charges < 2000], abs=1e-3)


# Refused inputs

def test_missing_record(tmp_path, wrdata):
    wrdata(tmp_path / "transfer.txt", *hit(3000, 10))
    with pytest.raises(ExtractError, match="discharge.txt is missing"):
        characterise.reset_current(tmp_path, BASE_V, 2000, 3000)


def test_record_with_non_number(tmp_path, wrdata):
    record = wrdata(tmp_path / "transfer.txt", *hit(3000, 10))
    record.write_text(record.read_text() + " 6.00000000e-05  1.5OOOOOOOe-01\n")
    with pytest.raises(ExtractError, match="'1.5OOOOOOOe-01' is not a number"):
        characterise.transfer_table(record, BASE_V, 3000, 10)


def test_record_ends_early(tmp_path, wrdata):
    record = wrdata(tmp_path / "transfer.txt", *hit(3000, 10, end=30e-6))
    with pytest.raises(ExtractError, match="before the charge is back"):
        characterise.transfer_table(record, BASE_V, 3000, 10)


def test_outa_never_above_baseline(tmp_path, wrdata):
    record = wrdata(tmp_path / "transfer.txt", *hit(3000, 10, lambda q: 0 * q))
    with pytest.raises(ExtractError, match="above its baseline at only 0 charges"):
        characterise.transfer_table(record, BASE_V, 3000, 10)
    with pytest.raises(ExtractError, match="never falls through 100 mV"):
        characterise.discharge_time(record, BASE_V, 100)


def test_transfer_falls_too_far(tmp_path, wrdata):
    record = wrdata(tmp_path / "transfer.txt", *hit(3000, 10, saturating(3.0)))
    with pytest.raises(ExtractError, match="falls by 3 mV"):
        characterise.transfer_table(record, BASE_V, 3000, 10)


def test_hit_smaller_than_settling_discharge(tmp_path, wrdata):
    record = wrdata(tmp_path / "transfer.txt", *hit(50, 10))
    with pytest.raises(ExtractError, match="within the microsecond"):
        characterise.transfer_table(record, BASE_V, 50, 10)


@pytest.mark.parametrize("count, cause", [(7, "only 7 peak figures"), (16, "do not rise")])
def test_peak_table_refuses(count, cause):
    figures = {f"peak_{q}_mv": 0.8 * q for q in PEAK_CHARGES[:count]}
    if count == 16:
        figures["peak_600_mv"] = figures["peak_500_mv"] - 1
    with pytest.raises(ExtractError, match=cause):
        characterise.peak_table(figures)
