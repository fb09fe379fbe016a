# Shared test fixtures

import os
import subprocess
import sys
from pathlib import Path

# Keep numpy to one thread here and in each script run: the machine's cores are shared.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "extract"))


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture
def wrdata():
    """Write columns as ngspice wrdata does: scale and value for each vector."""
    def write(path, scale, *values):
        table = np.column_stack([column for value in values for column in (scale, value)])
        np.savetxt(path, table, fmt="% .8e")
        return path
    return write


@pytest.fixture
def script():
    """Run an extract script from the project root, as the sign-off tool does."""
    def run(name, *args, folder=None, env=None):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        environment |= {"SIGNOFF_DIR": str(folder)} if folder else {}
        environment |= env or {}
        return subprocess.run([sys.executable, f"extract/{name}.py", *map(str, args)], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=60)
    return run


def figures(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


@pytest.fixture
def parse():
    return figures


@pytest.fixture
def refused():
    """Check a run failed with no figure and an error line naming the cause."""
    def check(done, cause):
        assert done.returncode != 0
        assert done.stdout == ""
        last = done.stderr.strip().splitlines()[-1]
        assert "error" in last and cause in last, done.stderr
    return check


@pytest.fixture
def bisection():
    """Nine steps over low to low + 1024 e- with both ends repeated, as the threshold benches run them."""
    def record(threshold_e, low=0.0):
        high, steps = low + 1024.0, []
        for _ in range(9):
            charge = (low + high) / 2
            fired = charge > threshold_e
            steps.append((charge, fired))
            low, high = (low, charge) if fired else (charge, high)
        return steps + [(low, False), (high, True)]
    return record
