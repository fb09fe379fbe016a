# Non-quasi-static switch on the extracted core

import subprocess
import sys

from conftest import ROOT

SCRIPT = ROOT / "layout" / "extracted_nqs.py"

NETLIST = """.subckt numpix_core vdd vss in inj hit iref_bias iref_db iref_rst
X0 xamp_m xamp_s1 xamp_n3a vss sg13_lv_nmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.15u l=8u pre_layout=0
X1 xbias_mrn7 iref_bias xbias_mrn6 vss sg13_lv_nmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.15u l=4u pre_layout=0
X2 outd iref_db xdisc_n15 vss sg13_lv_nmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.5u l=8u pre_layout=0
X3 xamp_s1 xbias_vbp vdd vdd sg13_lv_pmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.2u l=2u pre_layout=0
X4 in vfb outa vss sg13_lv_nmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.15u l=1u pre_layout=0
Cw0 hit hitb 9.859e-17
.ends
"""


def run(tmp_path, text):
    source, target = tmp_path / "core.spice", tmp_path / "core_nqs.spice"
    source.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)
    return result, target


def test_switches_long_signal_devices_only(tmp_path):
    result, target = run(tmp_path, NETLIST)
    assert result.returncode == 0, result.stderr
    switched = [line.split()[0] for line in target.read_text().splitlines() if "rfmode={nqs}" in line]

    # X1 is long but on bias nets only, X3 is exactly 2 um, X4 is short
    assert switched == ["X0", "X2"]


def test_keeps_every_other_line(tmp_path):
    result, target = run(tmp_path, NETLIST)
    assert result.returncode == 0
    assert target.read_text().replace(" rfmode={nqs}", "") == NETLIST


def test_no_long_signal_device_fails(tmp_path):
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith(("X0", "X2"))) + "\n"
    result, _ = run(tmp_path, text)
    assert result.returncode != 0
    assert "no long signal-path device" in result.stderr


def test_device_without_length_fails(tmp_path):
    result, _ = run(tmp_path, NETLIST.replace(" l=1u", ""))
    assert result.returncode != 0
    assert "no length on X4" in result.stderr
