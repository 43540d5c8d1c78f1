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


def test_time_text_keeps_every_digit_past_a_microsecond():
    assert div.time_text(1030112.5) == "1030112.5p"
    assert div.time_text(2090025.0) == "2090025p"
    assert div.time_text(100.0000004) == "100p"


def test_clock_pwl_times_past_a_microsecond_are_exact():
    text = div.clock_pwl(1030150, 1030500)
    assert text == "pwl(0 0 1030150p 0 1030165p {vdd} 1030275p {vdd} 1030290p 0)"


def test_clock_pwl_holds_high_in_a_high_gap():
    text = div.clock_pwl(0, 2000, high_gaps=[(500, 1500)])
    pairs = text[4:-1].split()
    times = [float(item[:-1]) for item in pairs[2::2]]
    levels = pairs[3::2]
    assert len(times) == 4 * 4
    # the pulse at 250 ps rises and falls half a period before the edge at 1500 ps
    assert times[4:8] == [250, 265, 1375, 1390]
    assert levels[4:8] == ["0", "{vdd}", "{vdd}", "0"]
    assert times[8] == 1500


def test_clock_pwl_rejects_an_empty_gap():
    with pytest.raises(div.FrameError):
        div.clock_pwl(0, 2000, gaps=[(500, 500)])
    with pytest.raises(div.FrameError):
        div.clock_pwl(0, 2000, high_gaps=[(900, 600)])


# -----------------------------------------------------------------------------
# Stops and power-up
# -----------------------------------------------------------------------------

def stopped_clock(stop_edge=20, gap=400, edges=60):
    """Reference rises with no edge for gap periods after edge stop_edge."""
    index = np.arange(edges)
    return np.where(index < stop_edge, index, index + gap) * T + 100e-12


def test_count_through_a_stop_with_the_state_held():
    clock = stopped_clock()
    free = clock[3::8] + 40e-12
    stop, restart = clock[19] + T, clock[20] - T / 2
    assert div.count_through_stop(clock, free, stop, restart) == 8


def test_count_through_a_stop_that_lost_the_state():
    clock = stopped_clock()
    free = np.concatenate([clock[3:20:8], clock[22::8]]) + 40e-12
    stop, restart = clock[19] + T, clock[20] - T / 2
    assert div.count_through_stop(clock, free, stop, restart) == 3


def test_count_through_a_stop_needs_edges_on_both_sides():
    clock = stopped_clock()
    free = clock[3:20:8] + 40e-12
    with pytest.raises(div.FrameError):
        div.count_through_stop(clock, free, clock[19] + T, clock[20] - T / 2)
    with pytest.raises(div.FrameError):
        div.count_through_stop(clock, free + 100 * T, 0.5 * T, 99 * T)


def test_stays_low_catches_a_pulse_at_either_end():
    t = np.linspace(0, 10e-9, 1001)
    flat = np.full_like(t, 0.02)
    early = np.where((t > 1e-9) & (t < 1.3e-9), VDD, 0.02)
    late = np.where((t > 8e-9) & (t < 8.3e-9), VDD, 0.02)
    assert div.stays_low(t, flat, 0, 10e-9, VDD / 2)
    assert not div.stays_low(t, early, 0, 10e-9, VDD / 2)
    assert not div.stays_low(t, late, 0, 10e-9, VDD / 2)
    assert div.stays_low(t, late, 0, 7e-9, VDD / 2)


def test_stays_low_without_samples_raises():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(div.FrameError):
        div.stays_low(t, np.zeros_like(t), 20e-9, 30e-9, VDD / 2)
    with pytest.raises(div.FrameError):
        div.stays_low(t, np.zeros_like(t), 5e-9, 5e-9, VDD / 2)


# -----------------------------------------------------------------------------
# Deck text
# -----------------------------------------------------------------------------

def test_bench_devices_carry_the_junction_rule():
    devices = [line for line in div.BENCH_PARTS.splitlines() if line.startswith("N")]
    assert len(devices) == 6
    for line in devices:
        for key in ("asej=", "adej=", "psej=", "pdej="):
            assert key in line


def test_deck_probes_the_divider_supply(tmp_path, monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{key}.sp"
        path.write_text("* empty\n")
        monkeypatch.setenv(key, str(path))
    text = div.deck("title", div.clock_pwl(400, 1000), div.level_pwl([500]), 1, 50, "x.dat",
                    probes=["i(vdd_div)"])
    assert text.startswith("* title\n")
    assert "ce_div8\n" in text and "vdd_div 0 ce_div8" in text
    assert "Vdd_div vdd_div 0" in text
    assert "tran 50p 1n 0 50p uic" in text
    assert ".options method=trap trtol=1 reltol=1e-4\n" in text
    assert "wrdata x.dat v(clk) v(clk_free) v(clk_logic) v(win) i(vdd_div)\n" in text


def test_deck_without_the_signoff_header_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(Exception):
        div.deck("title", div.clock_pwl(400, 1000), div.level_pwl([500]), 1, 50, "x.dat")


def test_read_of_a_garbled_wave_file_raises(tmp_path):
    path = tmp_path / "div.dat"
    path.write_text(" time v(clk)\n 0.0 0.0\n 1e-12 garbled\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path, ["v(clk)"])
