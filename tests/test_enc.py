# ENC extraction tests

import numpy as np
import pytest

import enc
from waveform import ExtractError

HIT = 1e-6
TAU = 200e-9
PEAKS = {10: 0.5e-3, 100: 4.8e-3, 300: 13.5e-3}


def pulse(peak, base=0.6, sign=-1):
    """Baseline with two outliers, then a CR-RC fall of the given peak at exactly t = HIT + TAU."""
    t = np.arange(0, 3e-6, 1e-9)
    shape = np.where(t > HIT, (t - HIT) / TAU * np.exp(1 - (t - HIT) / TAU), 0.0)
    v = base + sign * peak * shape
    v[0], v[100] = base - 0.02, base + 0.05
    return t, v


def write_folder(folder, wrdata, density=50e-9, sign=-1, name="outb", scale=1.0):
    frequency = np.logspace(3, 8, 51)
    wrdata(folder / f"noise_{name}.txt", frequency, np.full_like(frequency, density))
    for charge, peak in PEAKS.items():
        wrdata(folder / f"gain_{name}_{charge}.txt", *pulse(peak * scale, sign=sign))
    return folder


def test_white_noise_over_band(tmp_path, wrdata):
    write_folder(tmp_path, wrdata)
    noise = 50e-9 * np.sqrt(1e8 - 1e3)
    figures = enc.measure(tmp_path, HIT, [("outb", -1)])
    assert figures["noise_uv_rms"] == pytest.approx(noise * 1e6, rel=1e-6)
    assert figures["gain_uv_per_e"] == pytest.approx(50, rel=1e-6)
    assert figures["gain100_uv_per_e"] == pytest.approx(48, rel=1e-6)
    assert figures["gain300_uv_per_e"] == pytest.approx(45, rel=1e-6)
    assert figures["enc_e"] == pytest.approx(noise / 50e-6, rel=1e-6)


def test_ngspice_rc_spectrum(cases):
    # ngspice .noise of 10 kOhm into 1 pF at 27 C, 20 points a decade from 1 kHz to 1 GHz
    corner = 1 / (2 * np.pi * 1e4 * 1e-12)
    white = 4 * 1.380649e-23 * 300.15 * 1e4
    expected = np.sqrt(white * corner * (np.arctan(1e9 / corner) - np.arctan(1e3 / corner)))
    assert enc.noise_rms(cases / "rc_noise_10k_1p.txt") == pytest.approx(expected, rel=5e-3)


def test_charge_from_name(tmp_path):
    assert enc.charge_of(tmp_path / "gain_300.txt") == 300
    assert enc.charge_of(tmp_path / "gain_outa_10.txt") == 10
    for name in ("gain_x.txt", "gain_outa_0.txt", "gain_outa.txt"):
        with pytest.raises(ExtractError):
            enc.charge_of(tmp_path / name)


@pytest.mark.parametrize("sign", [1, 0])
def test_wrong_sign_or_flat_pulse(tmp_path, wrdata, sign):
    path = wrdata(tmp_path / "gain_10.txt", *pulse(1e-3, sign=sign))
    with pytest.raises(ExtractError, match="no fall"):
        enc.gain(path, HIT)
    if sign:
        assert enc.gain(path, HIT, sign=1) == pytest.approx(1e-4, rel=1e-6)
    else:
        with pytest.raises(ExtractError, match="no rise"):
            enc.gain(path, HIT, sign=1)


@pytest.mark.parametrize("sign", [1, -1])
def test_pulse_past_a_dip_the_wrong_way(tmp_path, wrdata, sign):
    t, v = pulse(1e-3, sign=sign)
    v[-1] -= sign * 0.2e-3
    path = wrdata(tmp_path / "gain_10.txt", t, v)
    with pytest.raises(ExtractError, match="wrong way"):
        enc.gain(path, HIT, sign=-sign)


def test_negative_density(tmp_path, wrdata):
    path = wrdata(tmp_path / "noise_spectrum.txt", np.array([1e3, 1e4]), np.array([1e-8, -1e-8]))
    with pytest.raises(ExtractError, match="negative"):
        enc.noise_rms(path)


def test_script_prints_figures(tmp_path, wrdata, script, parse):
    write_folder(tmp_path, wrdata, density=20e-9)
    write_folder(tmp_path, wrdata, density=10e-9, sign=1, name="outa", scale=0.25)
    done = script("enc", "--hit-ns", 1000, "--node", "outb:fall", "--node", "outa:rise", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    figures = parse(done.stdout)
    assert list(figures) == ["enc_e", "noise_uv_rms", "gain_uv_per_e", "gain100_uv_per_e", "gain300_uv_per_e",
                             "enc_outa_e", "gain_outa_uv_per_e"]
    assert figures["enc_e"] == pytest.approx(20e-9 * np.sqrt(1e8 - 1e3) / 50e-6, rel=1e-5)
    assert figures["enc_outa_e"] == pytest.approx(10e-9 * np.sqrt(1e8 - 1e3) / 12.5e-6, rel=1e-5)
    assert figures["gain_outa_uv_per_e"] == pytest.approx(12.5, rel=1e-5)


def test_script_fails_on_missing_gain(tmp_path, wrdata, script, refused):
    write_folder(tmp_path, wrdata)
    (tmp_path / "gain_outb_300.txt").unlink()
    refused(script("enc", "--dir", tmp_path, "--hit-ns", 1000, "--node", "outb:fall"), "gain_outb_300.txt")
    refused(script("enc", "--dir", tmp_path, "--hit-ns", 1000, "--node", "outb:up"), "outb:up")


def test_script_fails_on_garbled_spectrum(tmp_path, wrdata, script, refused):
    write_folder(tmp_path, wrdata)
    (tmp_path / "noise_outb.txt").write_text("1e3 1e-8\n1e4 -nan(ind)\n")
    refused(script("enc", "--dir", tmp_path, "--hit-ns", 1000, "--node", "outb:fall"), "noise_outb.txt")


SUMMARY = """onoise_total = 4.809694e-02
onoise_total_n.xcore.xbias.xmpb.nsg13_lv_pmos = 3.113927e-02
inoise_total_n.xcore.xbias.xmpb.nsg13_lv_pmos_idid = 3.113927e-02
onoise_total_n.xcore.xbias.xmpb.nsg13_lv_pmos_idid = 2.630925e-02
onoise_total_n.xcore.xbias.xmpb.nsg13_lv_pmos_igig = 1.531767e-02
onoise_total_n.xcore.xamp.xm1.nsg13_lv_pmos = 5.990716e-03
onoise_total_n.xcore.xamp.xm8.nsg13_lv_nmos = 5.544120e-03
onoise_total_n.xcore.xamp.xmib.nsg13_lv_pmos = 1.340386e-02
onoise_total_r.xcore.xbias.xrf.rsg13_rppd = 2.0e-03
onoise_total_n.xcore.xamp.xm2.nsg13_lv_nmos = 4.0e-03
onoise_total_r.xcore.xbias.rfilter = 1.0e-03
"""


def test_contributors_ranked_by_device(tmp_path):
    path = tmp_path / "contributors.txt"
    path.write_text(SUMMARY)
    figures = enc.contributors(path)
    assert list(figures) == ["noise_xbias_xmpb_uv", "noise_xamp_xmib_uv", "noise_xamp_xm1_uv",
                             "noise_xamp_xm8_uv", "noise_xamp_xm2_uv"]
    assert figures["noise_xbias_xmpb_uv"] == pytest.approx(31139.27)
    everything = enc.contributors(path, count=10)
    assert everything["noise_xbias_xrf_uv"] == pytest.approx(2000)
    assert everything["noise_xbias_rfilter_uv"] == pytest.approx(1000)


@pytest.mark.parametrize("text, cause", [
    ("", "empty"),
    ("onoise_total_n.xcore.xamp.xm1.nsg13_lv_pmos = 1e-3\n", "no onoise_total"),
    ("onoise_total = 1e-3\n", "no device"),
    ("onoise_total = 1e-3\nonoise_total_n.x.xm1.n = oops\n", "not a number"),
])
def test_contributors_refuse_garbled_summary(tmp_path, text, cause):
    path = tmp_path / "contributors.txt"
    path.write_text(text)
    with pytest.raises(ExtractError, match=cause):
        enc.contributors(path)
