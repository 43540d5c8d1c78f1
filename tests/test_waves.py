# =============================================================================
# test_waves.py -- edge, pulse and offset measurements
# =============================================================================

import numpy as np
import pytest

from chosenedge import waves


def clock(period, high, delay, cycles, rise=10e-12, step=0.5e-12):
    """A trapezoid clock of 0 to 1 with linear edges."""
    t = np.arange(0, cycles * period, step)
    phase = (t - delay) % period
    v = np.clip(phase / rise, 0, 1)
    v = np.where(phase > high, np.clip(1 - (phase - high) / rise, 0, 1), v)
    v = np.where(t < delay, 0.0, v)
    return t, v


# Edges
def test_rising_edges_at_half_swing():
    t, v = clock(250e-12, 125e-12, 20e-12, 4)
    rises = waves.crossings(t, v, 0.5, "rise")
    assert np.allclose(rises, 20e-12 + 5e-12 + 250e-12 * np.arange(4), atol=1e-15)


def test_falling_edges_are_not_rising_edges():
    t, v = clock(250e-12, 100e-12, 20e-12, 3)
    falls = waves.crossings(t, v, 0.5, "fall")
    assert np.allclose(falls, 20e-12 + 100e-12 + 5e-12 + 250e-12 * np.arange(3), atol=1e-15)


def test_edges_reject_bad_input():
    with pytest.raises(waves.WaveError):
        waves.crossings([0, 1], [0, 1, 2], 0.5, "rise")
    with pytest.raises(waves.WaveError):
        waves.crossings([0, 1], [0, np.nan], 0.5, "rise")
    with pytest.raises(waves.WaveError):
        waves.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(waves.WaveError):
        waves.crossings([1, 0], [0, 1], 0.5, "rise")


# Pulses
def test_pulse_widths_unequal_high_and_low():
    t, v = clock(250e-12, 90e-12, 20e-12, 4)
    highs, lows = waves.pulse_widths(t, v, 0.5)
    assert np.allclose(highs, 90e-12, atol=1e-15)
    assert np.allclose(lows, 160e-12, atol=1e-15)
    assert len(highs) == 4 and len(lows) == 3


# Offsets
def test_offsets_sign_and_wrap():
    reference = 250e-12 * np.arange(5)
    late = waves.offsets(reference, reference[1:4] + 3e-12, 250e-12)
    early = waves.offsets(reference, reference[1:4] - 7e-12, 250e-12)
    assert np.allclose(late, 3e-12) and np.allclose(early, -7e-12)
    far = waves.offsets(reference, [250e-12 + 200e-12], 250e-12)
    assert np.allclose(far, -50e-12)


def test_offsets_reject_missing_edges():
    with pytest.raises(waves.WaveError):
        waves.offsets([], [1e-12], 250e-12)
    with pytest.raises(waves.WaveError):
        waves.offsets([0.0], [1e-12], 0)


# Waveform files
def test_read_wrdata(tmp_path):
    path = tmp_path / "w.data"
    path.write_text("time v(a) v(b)\n0 0 1\n1e-12 0.5 0.25\n2e-12 0.7 0.1\n")
    data = waves.read_wrdata(path, ["v(b)", "v(a)"])
    assert np.allclose(data["v(b)"][1], [1, 0.25, 0.1])
    assert np.allclose(data["v(a)"][0], [0, 1e-12, 2e-12])


def test_read_wrdata_rejects_garbled(tmp_path):
    path = tmp_path / "w.data"
    path.write_text("time v(a)\n0 0\n1e-12 zz\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path, ["v(a)"])
    path.write_text("time v(a)\n0 0\n1e-12 0.3\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path, ["v(c)"])
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "absent.data", ["v(a)"])
