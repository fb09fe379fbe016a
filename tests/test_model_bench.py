# Model bench tests

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "numpix_model.sv"
BENCH = ROOT / "model" / "numpix_model_tb.sv"

# Round figures to work the answers by hand: 10 pA reset, 20 ns lag, 40 ns delay, 5 ns steps, trip at 100 mV and
# release at 10 mV on tables of 0.5 mV/e- up to 1200 e-. The trip is then 200 e-, the release 20 e-, and 1200 e- stays
# high for about 1180 e- x 1.602e-19 C / 10 pA = 18.9 us. The peak table goes on rising to 5000 e-, because the model
# refuses a flat peak row.
PARAMS = ROOT / "tests" / "cases" / "model_params.txt"

CHECKS = 15
CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run_bench(folder, params, model=MODEL):
    binary = folder / "numpix_model_tb.vvp"
    built = subprocess.run([tool("iverilog"), "-g2012", "-s", "numpix_model_tb", "-o", str(binary), str(model),
                            str(BENCH)], capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stderr
    return subprocess.run([tool("vvp"), "-n", str(binary), f"+numpix_params={params}"], cwd=folder,
                          capture_output=True, text=True, timeout=300)


def closing(done):
    found = CLOSING.findall(done.stdout)
    assert len(found) == 1, done.stdout + done.stderr
    return tuple(map(int, found[0]))


def edited(path, old, new, folder):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {path.name}"
    copy = folder / path.name
    copy.write_text(text.replace(old, new))
    return copy


@pytest.mark.parametrize("droop", [None, "2"], ids=["as_made", "droop_2_mv_per_us"])
def test_bench_passes(tmp_path, droop):
    params = PARAMS if droop is None else edited(PARAMS, "droop_mv_per_us 0\n", f"droop_mv_per_us {droop}\n",
                                                  tmp_path)
    done = run_bench(tmp_path, params)
    assert closing(done) == (CHECKS, 0), done.stdout + done.stderr
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("old, new", [
    ("reset_pa 10\n", "reset_pa ten\n"),
    ("tau_ns 20\n", ""),
    ("transfer 1200 600\n", "transfer 1200 6OO\n"),
    ("peak 5000 2500\n", "peak 5000 600\n"),
], ids=["word_for_number", "missing_tau", "garbled_table", "flat_peak"])
def test_model_refuses_bad_file(tmp_path, old, new):
    done = run_bench(tmp_path, edited(PARAMS, old, new, tmp_path))
    assert done.returncode != 0, done.stdout
    assert "FATAL" in done.stdout + done.stderr and "numpix_model: " in done.stdout + done.stderr, done.stdout
    assert not CLOSING.search(done.stdout), done.stdout


@pytest.mark.parametrize("old, new, failing", [
    ("hit ? outa_mv < level", "hit ? outa_mv > level", "1200 e-: time over threshold"),
    ("(reset_pa - leakage_pa)", "(2.0 * reset_pa - leakage_pa)", "1200 e-: time over threshold"),
    ("(hit ? outa_mv", "(!hit ? outa_mv", "150.0 e- (trip 200.0 e- less 50 e-) stays silent"),
], ids=["release_inverted", "reset_doubled", "edges_swapped"])
def test_bench_catches_broken_model(tmp_path, old, new, failing):
    broken = edited(MODEL, old, new, tmp_path)
    broken.write_text(f"// Deliberate test bug: {old} made {new}\n" + broken.read_text())
    done = run_bench(tmp_path, PARAMS, broken)
    passed, failed = closing(done)
    assert failed > 0 and passed + failed == CHECKS, done.stdout
    assert f"numpix_model_tb: FAIL {failing}" in done.stdout, done.stdout
    assert done.returncode != 0, done.stdout
