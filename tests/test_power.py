# =============================================================================
# test_power.py -- lock codes of the power bench
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

from chosenedge.line import LineError

BENCH = Path(__file__).resolve().parents[1] / "benches" / "power.py"


@pytest.fixture(scope="module")
def power():
    spec = importlib.util.spec_from_file_location("power_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_lock_codes_band_one(power):
    codes = power.lock_codes(1)
    assert (codes["band0"], codes["band1"]) == (1, 0)
    assert [codes[f"coarse{k}"] for k in range(4)] == [0, 0, 1, 1]
    assert [codes[f"fine{k}"] for k in range(4)] == [1, 1, 1, 0]
    assert (codes["en"], codes["swap"], codes["rst_n"]) == (1, 0, 1)


def test_lock_codes_follow_the_band(power):
    assert (power.lock_codes(2)["band0"], power.lock_codes(2)["band1"]) == (0, 1)
    assert (power.lock_codes(0)["band0"], power.lock_codes(0)["band1"]) == (0, 0)


def test_lock_codes_reject_a_bad_band(power):
    with pytest.raises(LineError):
        power.lock_codes(4)
