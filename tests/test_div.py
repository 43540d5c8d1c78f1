# =============================================================================
# test_div.py -- divider frame, pulse and power measurements
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np
import pytest

from chosenedge import div, waves

T = div.PERIOD_PS * 1e-12
VDD = 0.7


# -----------------------------------------------------------------------------
# Synthetic waveforms
# -----------------------------------------------------------------------------

def square(rises, falls, stop, step=1e-12, edge=10e-12):
    """A 0 to VDD waveform with linear edges starting at the given times."""
    t = np.arange(0.0, stop, step)
    v = np.zeros_like(t)
    events = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    level = 0.0
    last = 0.0
    for time, high in events:
        v[(t >= last) & (t < time)] = level
        ramp = (t >= time) & (t < time + edge)
        target = VDD if high else 0.0
        v[ramp] = level + (target - level) * (t[ramp] - time) / edge
        level, last = target, time + edge
    v[t >= last] = level
    return t, v


def divider_edges(cycles, delay=40e-12, window_edge=4, window_length=1, divide=8):
    """Reference edges and ideal divider outputs for a number of logic cycles."""
    clock = np.arange(0, (cycles + 1) * divide) * T + 100e-12
    starts = clock[::divide][:cycles]
    logic_rises = starts + delay
    win_rises = starts + window_edge * T + delay
    win_falls = starts + (window_edge + window_length) * T + delay
    return clock, logic_rises, win_rises, win_falls


# -----------------------------------------------------------------------------
# Counts and frame
# -----------------------------------------------------------------------------

def test_counts_divide_by_eight():
    clock, logic, _, _ = divider_edges(5)
    assert list(div.cycle_counts(clock, logic)) == [8, 8, 8, 8]


def test_counts_catch_divide_by_four():
    clock = np.arange(40) * T
    rises = clock[::4] + 30e-12
    assert list(div.cycle_counts(clock, rises)) == [4] * (rises.size - 1)


def test_counts_need_two_edges():
    with pytest.raises(div.FrameError):
        div.cycle_counts(np.arange(10) * T, [3e-12])


def test_edge_before_first_reference_raises():
    with pytest.raises(div.FrameError):
        div.edge_index(np.arange(10) * T + 1e-9, [0.5e-9])


def test_garbled_reference_raises():
    with pytest.raises(div.FrameError):
        div.edge_index(np.array([2 * T, T, 3 * T]), [2.5 * T])
    with pytest.raises(div.FrameError):
        div.edge_index([], [T])


def test_frame_accepts_the_window_at_edge_four():
    clock, logic, win_rises, win_falls = divider_edges(4)
    assert div.window_places(clock, logic, win_rises, win_falls) == [(4, 1)] * 4
    assert div.frame_ok(clock, logic, win_rises, win_falls)


def test_frame_rejects_a_window_two_periods_long():
    clock, logic, win_rises, win_falls = divider_edges(4, window_length=2)
    assert not div.frame_ok(clock, logic, win_rises, win_falls)


def test_frame_rejects_a_window_at_edge_five():
    clock, logic, win_rises, win_falls = divider_edges(4, window_edge=5)
    assert not div.frame_ok(clock, logic, win_rises, win_falls)


def test_frame_rejects_a_missing_window():
    clock, logic, win_rises, win_falls = divider_edges(4)
    assert not div.frame_ok(clock, logic, win_rises[[0, 1, 3]], win_falls[[0, 1, 3]])


def test_frame_rejects_swapped_window_edges():
    clock, logic, win_rises, win_falls = divider_edges(4)
    assert not div.frame_ok(clock, logic, win_falls, win_rises + 8 * T)


def test_frame_rejects_a_window_before_the_logic_clock():
    clock, logic, win_rises, win_falls = divider_edges(4)
    with pytest.raises(div.FrameError):
        div.window_places(clock, logic[1:], win_rises, win_falls)


# -----------------------------------------------------------------------------
# Narrowest pulse
# -----------------------------------------------------------------------------

def test_narrowest_pulse_known_widths():
    wide = square([0.2e-9, 2.2e-9], [1.2e-9, 3.2e-9], 4e-9)
    runt = square([0.2e-9, 2.0e-9], [1.5e-9, 2.06e-9], 4e-9)
    assert div.narrowest_pulse([wide], 0, 4e-9, VDD / 2) == pytest.approx(1.0e-9, abs=2e-12)
    assert div.narrowest_pulse([wide, runt], 0, 4e-9, VDD / 2) == pytest.approx(60e-12, abs=2e-12)
    assert div.narrowest_pulse([runt, wide], 0, 4e-9, VDD / 2) == pytest.approx(60e-12, abs=2e-12)


def test_narrowest_pulse_counts_low_pulses():
    dip = square([0.2e-9, 1.3e-9], [1.2e-9, 3.0e-9], 4e-9)
    assert div.narrowest_pulse([dip], 0, 4e-9, VDD / 2) == pytest.approx(100e-12, abs=2e-12)


def test_narrowest_pulse_ignores_pulses_outside_the_window():
    early_runt = square([0.2e-9, 1.0e-9], [0.25e-9, 2.0e-9], 4e-9)
    assert div.narrowest_pulse([early_runt], 0.5e-9, 4e-9, VDD / 2) == pytest.approx(1.0e-9, abs=2e-12)


def test_narrowest_pulse_without_pulses_raises():
    flat = (np.linspace(0, 4e-9, 100), np.zeros(100))
    with pytest.raises(div.FrameError):
        div.narrowest_pulse([flat], 0, 4e-9, VDD / 2)
    with pytest.raises(div.FrameError):
        div.narrowest_pulse([flat], 3e-9, 1e-9, VDD / 2)


# -----------------------------------------------------------------------------
# Delays
# -----------------------------------------------------------------------------

def test_output_delays_known_values():
    clock, logic, win_rises, win_falls = divider_edges(3, delay=45e-12)
    found = div.output_delays(clock, win_rises, win_falls + 10e-12)
    assert found["rise"] == pytest.approx(45e-12, abs=1e-15)
    assert found["fall"] == pytest.approx(55e-12, abs=1e-15)


def test_output_delay_of_a_period_or_more_raises():
    clock, logic, _, _ = divider_edges(3)
    with pytest.raises(div.FrameError):
        div.output_delays(clock, logic + T, [])


def test_edges_from_a_waveform():
    t, v = square([0.3e-9], [0.8e-9], 2e-9)
    rises, falls = div.edges(t, v, VDD)
    assert rises == pytest.approx([0.305e-9], abs=1e-13)
    assert falls == pytest.approx([0.805e-9], abs=1e-13)
    with pytest.raises(div.FrameError):
        div.edges(t, v, 0.0)


# -----------------------------------------------------------------------------
# Power average
# -----------------------------------------------------------------------------

def test_average_power_of_a_pulsed_current():
    t = np.arange(0, 4e-9, 1e-12)
    current = np.where((t % 1e-9) < 0.25e-9, -40e-6, 0.0)
    assert div.average_power(t, current, 0.7, 0, 4e-9) == pytest.approx(7e-6, rel=0.01)


def test_average_power_window():
    t = np.arange(0, 4e-9, 1e-12)
    current = np.where(t < 2e-9, -10e-6, -30e-6)
    assert div.average_power(t, current, 0.7, 2e-9, 3e-9) == pytest.approx(21e-6, rel=1e-3)
    assert div.average_power(t, current, 0.7, 0, 1e-9) == pytest.approx(7e-6, rel=1e-3)


def test_average_power_bad_input_raises():
    t = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(div.FrameError):
        div.average_power(t, np.zeros(3), 0.7, 0, 1e-9)
    with pytest.raises(div.FrameError):
        div.average_power(t, np.zeros_like(t), 0.7, 0, 5e-9)
    with pytest.raises(div.FrameError):
        div.average_power(t, np.full_like(t, np.nan), 0.7, 0, 1e-9)


# -----------------------------------------------------------------------------
# Source waveforms
# -----------------------------------------------------------------------------

def test_clock_pwl_holds_low_in_a_gap():
    text = div.clock_pwl(0, 2000, gaps=[(500, 1500)])
    times = [float(item[:-1]) for item in text[4:-1].split()[2::2]]
    assert len(times) == 4 * 4
    assert not any(500 <= time < 1500 for time in times[::4])


def test_level_pwl_toggles():
    assert div.level_pwl([100, 300]) == "pwl(0 0 100p 0 120p {vdd} 300p {vdd} 320p 0)"


def test_read_of_a_missing_wave_file_raises(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "div.dat", ["v(clk)"])
