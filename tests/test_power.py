# =============================================================================
# test_power.py -- lock codes, deck and checks of the power bench
# =============================================================================

import re

import numpy as np
import pytest

from chosenedge.div import FrameError
from chosenedge.line import Code, LineError

import bench_module

VDD = 0.7


@pytest.fixture(scope="module")
def power():
    return bench_module.load("power")


@pytest.fixture
def kit(tmp_path, monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{key.lower()}.spice"
        path.write_text("* stand-in\n")
        monkeypatch.setenv(key, str(path))


def square(period, stop, step=1e-12, delay=0.0):
    t = np.arange(0.0, stop + step / 2, step)
    v = np.where(((t - delay) % period) < period / 2, VDD, 0.0)
    v[t < delay] = 0.0
    return t, v


# -----------------------------------------------------------------------------
# Lock codes and deck
# -----------------------------------------------------------------------------

def test_lock_band_is_the_band_rule(power):
    assert power.lock_band([15.1, 20.3, 27.2, 36.4])[0] == 1
    band, text = power.lock_band([10.0, 13.4, 17.9, 24.0])
    assert band == 3
    assert text == "band 3 of steps 10.00, 13.40, 17.90, 24.00 ps; lock codes coarse 8, fine 7"
    assert power.lock_band([24.0, 13.4, 17.9, 10.0])[0] == 0


@pytest.mark.parametrize("steps", [[10.0, 12.0, 14.0, 17.0], [20.0, 25.0], [float("nan"), 20.0, 25.0, 30.0]])
def test_lock_band_with_bad_steps_fails(power, steps):
    with pytest.raises(ValueError):
        power.lock_band(steps)


def test_lock_codes_band_one(power):
    codes = power.lock_codes(1)
    assert (codes["band0"], codes["band1"]) == (1, 0)
    assert [codes[f"coarse{k}"] for k in range(4)] == [0, 0, 1, 1]
    assert [codes[f"fine{k}"] for k in range(4)] == [1, 1, 1, 0]
    assert (codes["en"], codes["swap"], codes["rst_n"], codes["load"]) == (1, 0, 1, 0)


def test_lock_codes_follow_the_band(power):
    assert (power.lock_codes(2)["band0"], power.lock_codes(2)["band1"]) == (0, 1)
    assert (power.lock_codes(0)["band0"], power.lock_codes(0)["band1"]) == (0, 0)


def test_lock_codes_reject_a_bad_band(power):
    with pytest.raises(LineError):
        power.lock_codes(4)


def test_code_sources_are_static_levels(power):
    text = power.code_sources({"band0": 1, "load": 0})
    assert "Vband0 band0_src 0 {vdd}" in text
    assert "Vload load_src 0 0" in text
    assert "Xload_drive load_src load vdd_bench 0 div_bench_driver" in text
    assert "pwl" not in text


def test_start_states_hold_the_lock_codes(power):
    text = power.start_states(1, VDD)
    flops, latches = text.strip().splitlines()
    # band 1, coarse 8 is Gray 1100, fine 7
    for bit, value in {"b0": 1, "b1": 0, "s0": 0, "s1": 0, "s2": 1, "s3": 1,
                       "f0": 1, "f1": 1, "f2": 1, "f3": 0}.items():
        assert f"v(xdll.xretime.x_{bit})={value * VDD:g}" in flops
        assert f"v(xdll.xretime.xb_{bit})={(1 - value) * VDD:g}" in flops
    assert "v(xdll.xmux.s0_7)=0 v(xdll.xmux.s0b_7)=0.7" in latches
    assert "v(xdll.xmux.s3_0)=0.7 v(xdll.xmux.s3b_0)=0" in latches
    # shadow latches as well
    assert "v(xdll.xmux.xl3_0.x)=0.7 v(xdll.xmux.xl3_0.xb)=0" in latches
    assert latches.count("v(") == 4 * 15


def test_deck_starts_at_the_lock_codes_without_a_load(power, kit):
    deck = power.build_deck(8.0, 1, VDD)
    assert "tran 1p 8n 0 1p uic" in deck
    assert "v(xdll.xretime.x_s3)=0.7" in deck and "v(xdll.xmux.s2_1)=0.7" in deck
    assert "Vload load_src 0 0\n" in deck
    assert re.search(r"^Xdll ref fb en rst_n .* load vdd 0 ce_dll$", deck, re.MULTILINE)


def test_deck_clock_runs_past_the_stop(power, kit):
    deck = power.build_deck(8.0, 1, VDD)
    source = re.search(r"^Vref_src ref_src 0 pwl\((.*)\)$", deck, re.MULTILINE).group(1)
    times = [float(word[:-1]) for word in source.split() if word.endswith("p")]
    assert max(times) > 8000.0 + 250.0


def test_probes_cover_codes_and_latches(power):
    names = power.probes()
    assert names[:3] == ["i(vdd)", "v(fb)", "v(clk_logic)"]
    assert "v(xdll.qs3)" in names and "v(xdll.qf0)" in names
    assert "v(xdll.xmux.s1b_3)" in names
    assert len(names) == 3 + 10 + 30


# -----------------------------------------------------------------------------
# Edge counts
# -----------------------------------------------------------------------------

def test_rate_of_a_reference_clock(power):
    t, v = square(250e-12, 9e-9, delay=100e-12)
    power.check_rate("fb", t, v, VDD, 4e-9, 8e-9, 16)
    with pytest.raises(power.PowerError):
        power.check_rate("fb", t, v, VDD, 4e-9, 8e-9, 8)
    with pytest.raises(power.PowerError):
        power.check_rate("fb", t, v, VDD, 4e-9, 8e-9, 32)


def test_rate_of_a_stopped_clock_fails(power):
    t = np.linspace(0.0, 9e-9, 901)
    with pytest.raises(power.PowerError):
        power.check_rate("clk_logic", t, np.zeros_like(t), VDD, 4e-9, 8e-9, 2)


def test_count_rises_is_half_open(power):
    assert power.count_rises([1.0, 2.0, 3.0], 1.0, 3.0) == 2


# -----------------------------------------------------------------------------
# Codes held
# -----------------------------------------------------------------------------

def code_waves(t, code):
    return {bit: np.full_like(t, value * VDD) for bit, value in code.bits().items()}


def latch_waves(t, coarse):
    gray = coarse ^ (coarse >> 1)
    result = {}
    for level, count in enumerate((8, 4, 2, 1)):
        bit = gray >> level & 1
        for pair in range(count):
            result[(level, pair)] = (np.full_like(t, bit * VDD), np.full_like(t, (1 - bit) * VDD))
    return result


def test_codes_held(power):
    t = np.linspace(0.0, 8e-9, 801)
    code = Code(1, 8, 7)
    power.check_codes(t, code_waves(t, code), latch_waves(t, 8), code, VDD, 4e-9, 8e-9)


def test_a_fine_bit_that_moves_in_the_window_fails(power):
    t = np.linspace(0.0, 8e-9, 801)
    code = Code(1, 8, 7)
    waves = code_waves(t, code)
    waves["f3"] = np.where(t > 6e-9, VDD, 0.0)
    with pytest.raises(power.PowerError):
        power.check_codes(t, waves, latch_waves(t, 8), code, VDD, 4e-9, 8e-9)


def test_other_codes_fail(power):
    t = np.linspace(0.0, 8e-9, 801)
    code = Code(1, 8, 7)
    with pytest.raises(power.PowerError):
        power.check_codes(t, code_waves(t, Code(0, 8, 7)), latch_waves(t, 8), code, VDD, 4e-9, 8e-9)
    with pytest.raises(power.PowerError):
        power.check_codes(t, code_waves(t, code), latch_waves(t, 7), code, VDD, 4e-9, 8e-9)


def test_a_latch_that_flips_by_the_end_fails(power):
    t = np.linspace(0.0, 8e-9, 801)
    code = Code(1, 8, 7)
    latches = latch_waves(t, 8)
    select, complement = latches[(3, 0)]
    latches[(3, 0)] = (np.where(t > 7e-9, 0.0, select), np.where(t > 7e-9, VDD, complement))
    with pytest.raises(power.PowerError):
        power.check_codes(t, code_waves(t, code), latches, code, VDD, 4e-9, 8e-9)


def test_missing_or_garbled_code_nets_fail(power):
    t = np.linspace(0.0, 8e-9, 801)
    code = Code(1, 8, 7)
    waves = code_waves(t, code)
    del waves["s2"]
    with pytest.raises(LineError):
        power.check_codes(t, waves, latch_waves(t, 8), code, VDD, 4e-9, 8e-9)
    latches = latch_waves(t, 8)
    del latches[(1, 2)]
    with pytest.raises(LineError):
        power.check_codes(t, code_waves(t, code), latches, code, VDD, 4e-9, 8e-9)
    latches = latch_waves(t, 8)
    latches[(0, 0)] = (np.full_like(t, np.nan), latches[(0, 0)][1])
    with pytest.raises(LineError):
        power.check_codes(t, code_waves(t, code), latches, code, VDD, 4e-9, 8e-9)


def test_window_outside_the_run_fails(power):
    t = np.linspace(0.0, 6e-9, 601)
    code = Code(1, 8, 7)
    with pytest.raises(power.PowerError):
        power.check_codes(t, code_waves(t, code), latch_waves(t, 8), code, VDD, 7e-9, 8e-9)


# -----------------------------------------------------------------------------
# Average and settling
# -----------------------------------------------------------------------------

def pulse_current(stop, first_half=1.0, second_half=1.0, middle=6e-9):
    """1 mA drawn for half of every 250 ps period, scaled in each half of the window."""
    index = np.arange(round(stop / 1e-12) + 1)
    t = index * 1e-12
    current = np.where(index % 250 < 125, -1e-3, 0.0)
    return t, current * np.where(t < middle, first_half, second_half)


def test_average_of_a_known_current(power):
    t, current = pulse_current(8e-9)
    total, halves = power.settled_power(t, current, VDD, 4e-9, 8e-9)
    assert total == pytest.approx(350e-6, rel=1e-3)
    assert halves[0] == pytest.approx(350e-6, rel=1e-3) and halves[1] == pytest.approx(350e-6, rel=1e-3)


def test_unsettled_halves_fail_in_both_orders(power):
    for first, second in ((1.01, 1.0), (1.0, 1.01)):
        t, current = pulse_current(8e-9, first, second)
        with pytest.raises(power.PowerError):
            power.settled_power(t, current, VDD, 4e-9, 8e-9)


def test_small_difference_of_the_halves_passes(power):
    t, current = pulse_current(8e-9, 1.0, 1.0005)
    total, _ = power.settled_power(t, current, VDD, 4e-9, 8e-9)
    assert total == pytest.approx(350e-6 * 1.00025, rel=1e-4)


def test_window_past_the_run_fails(power):
    t, current = pulse_current(7e-9)
    with pytest.raises(FrameError):
        power.settled_power(t, current, VDD, 4e-9, 8e-9)


def test_no_current_fails(power):
    t = np.linspace(0.0, 8e-9, 801)
    with pytest.raises(power.PowerError):
        power.settled_power(t, np.zeros_like(t), VDD, 4e-9, 8e-9)
