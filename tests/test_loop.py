# =============================================================================
# test_loop.py -- closed-loop measurements
# =============================================================================

import re
import subprocess

import numpy as np
import pytest

from chosenedge import loop
from chosenedge.spice import ROOT

import bench_module

T = loop.PERIOD_PS


def write_vcd(path, body, timescale="1fs"):
    path.write_text(f"""$timescale
	{timescale}
$end
$scope module top $end
$scope module u_logic $end
$var wire 1 ! locked $end
$var wire 1 " lol $end
$var reg 4 # fine [3:0] $end
$upscope $end
$var wire 1 ! locked_copy $end
$upscope $end
$enddefinitions $end
{body}""")
    return path


def signal(pairs):
    times, values = zip(*pairs)
    return np.array(times, dtype=float), list(values)


def reference_edges(count, start=0.0):
    return start + T * np.arange(count)


# -----------------------------------------------------------------------------
# VCD reading
# -----------------------------------------------------------------------------

def test_vcd_reads_scalars_vectors_and_aliases(tmp_path):
    path = write_vcd(tmp_path / "a.vcd", "#0\n0!\n0\"\nb0011 #\n#2000\n1!\n#5000\nb1100 #\n")
    signals = loop.read_vcd(path)
    times, values = loop.vcd_signal(signals, "u_logic.locked")
    assert list(times) == [0.0, 2.0]
    assert values == ["0", "1"]
    assert loop.vcd_signal(signals, "top.locked_copy")[1] == ["0", "1"]
    assert loop.vcd_integers(loop.vcd_signal(signals, "fine")[1]) == [3, 12]
    assert loop.vcd_integers(["1100"], signed=True, width=4) == [-4]


def test_vcd_timescale_is_applied(tmp_path):
    signals = loop.read_vcd(write_vcd(tmp_path / "b.vcd", "#0\n0!\n#3\n1!\n", timescale="1ns"))
    assert list(loop.vcd_signal(signals, "u_logic.locked")[0]) == [0.0, 3000.0]


def test_vcd_edges_keep_direction():
    wave = signal([(0, "0"), (10, "1"), (20, "0"), (30, "x"), (40, "1")])
    assert list(loop.vcd_edges(wave, "rise")) == [10.0]
    assert list(loop.vcd_edges(wave, "fall")) == [20.0]


def test_vcd_unknown_bits_give_none():
    assert loop.vcd_integers(["1x01", "0101"]) == [None, 5]


def test_vcd_missing_file_fails(tmp_path):
    with pytest.raises(loop.LoopError):
        loop.read_vcd(tmp_path / "none.vcd")


def test_vcd_cut_header_fails(tmp_path):
    path = tmp_path / "c.vcd"
    path.write_text("$timescale 1fs $end\n$scope module top $end\n$var wire 1 ! a $end\n")
    with pytest.raises(loop.LoopError):
        loop.read_vcd(path)


def test_vcd_undeclared_code_fails(tmp_path):
    with pytest.raises(loop.LoopError):
        loop.read_vcd(write_vcd(tmp_path / "d.vcd", "#0\n0!\n1%\n"))


def test_vcd_ambiguous_name_fails(tmp_path):
    signals = loop.read_vcd(write_vcd(tmp_path / "e.vcd", "#0\n0!\n"))
    with pytest.raises(loop.LoopError):
        loop.vcd_signal(signals, "nothing")


# -----------------------------------------------------------------------------
# Lock and hold
# -----------------------------------------------------------------------------

def test_lock_found_and_held():
    locked = signal([(0, "0"), (100e3, "1")])
    lol = signal([(0, "0")])
    assert loop.lock_and_hold(locked, lol, 200e3) == 100e3


def test_lock_dropped_is_not_held():
    locked = signal([(0, "0"), (100e3, "1"), (150e3, "0"), (160e3, "1")])
    lol = signal([(0, "0")])
    assert loop.lock_and_hold(locked, lol, 200e3) is None


def test_loss_of_lock_after_lock_is_not_held():
    locked = signal([(0, "0"), (100e3, "1")])
    lol = signal([(0, "0"), (120e3, "1")])
    assert loop.lock_and_hold(locked, lol, 200e3) is None


def test_lock_never_declared():
    assert loop.lock_and_hold(signal([(0, "0")]), signal([(0, "0")]), 200e3) is None


def test_lock_without_values_fails():
    with pytest.raises(loop.LoopError):
        loop.lock_and_hold((np.array([]), []), signal([(0, "0")]), 200e3)


# -----------------------------------------------------------------------------
# Phase error and dither
# -----------------------------------------------------------------------------

def test_static_error_late_feedback_is_positive():
    reference = reference_edges(40)
    assert loop.static_error(reference, reference + 3.0, 0, 1e6) == pytest.approx(3.0, abs=1e-9)
    assert loop.static_error(reference, reference - 2.0, 0, 1e6) == pytest.approx(-2.0, abs=1e-9)


def test_dither_takes_out_each_edge_error():
    offsets = np.array([1.0, 2.5, 4.0, 2.0])
    errors = np.array([0.5, 0.0, 1.5, 0.0])
    assert loop.dither_pp(offsets, errors) == pytest.approx(2.0, abs=1e-12)
    assert loop.dither_pp(offsets[::-1], errors[::-1]) == pytest.approx(2.0, abs=1e-12)
    assert loop.dither_pp(offsets, np.zeros(4)) == pytest.approx(3.0, abs=1e-12)


def test_dither_refuses_short_or_garbled_input():
    with pytest.raises(loop.LoopError):
        loop.dither_pp([1.0], [0.0])
    with pytest.raises(loop.LoopError):
        loop.dither_pp([1.0, 2.0], [0.0])
    with pytest.raises(loop.LoopError):
        loop.dither_pp([1.0, float("nan")], [0.0, 0.0])


def test_static_error_uses_only_its_window():
    reference = reference_edges(40)
    feedback = reference + np.where(np.arange(40) < 20, 10.0, 1.0)
    assert loop.static_error(reference, feedback, 20 * T, 1e6) == pytest.approx(1.0, abs=1e-9)


def test_static_error_without_edges_fails():
    with pytest.raises(loop.LoopError):
        loop.static_error(reference_edges(10), reference_edges(10), 1e6, 2e6)


# -----------------------------------------------------------------------------
# Divider count
# -----------------------------------------------------------------------------

def divider_edges(cycles=6, clk_to_q=30.0):
    reference = reference_edges(8 * cycles + 8, start=100.0)
    logic = reference[::8][:cycles] + clk_to_q
    win_rise = reference[4::8][:cycles] + clk_to_q
    win_fall = reference[5::8][:cycles] + clk_to_q
    return reference, logic, win_rise, win_fall


def test_divider_count_of_eight_passes():
    reference, logic, win_rise, win_fall = divider_edges()
    assert loop.divider_count(reference, logic, logic, win_rise, win_fall, 0) == []


def test_divider_count_counts_from_the_launching_edge():
    # clk_logic 135 ps after its reference edge, more than half a period, as at the slow corner
    reference, logic, win_rise, win_fall = divider_edges(clk_to_q=135.0)
    assert loop.divider_count(reference, logic, logic, win_rise, win_fall, 0, launch_ps=135.0) == []
    assert loop.divider_count(reference, logic, logic, win_rise, win_fall, 0)
    early_rise, early_fall = win_rise - T, win_fall - T
    assert loop.divider_count(reference, logic, logic, early_rise, early_fall, 0, launch_ps=135.0)


def test_divider_count_of_seven_fails():
    reference, logic, win_rise, win_fall = divider_edges()
    short = logic.copy()
    short[3:] -= T
    assert loop.divider_count(reference, short, logic, win_rise, win_fall, 0)


def test_divider_two_windows_in_a_cycle_fail():
    reference, logic, win_rise, win_fall = divider_edges()
    extra_rise = np.sort(np.append(win_rise, win_rise[2] + 2 * T))
    extra_fall = np.sort(np.append(win_fall, win_fall[2] + 2 * T))
    assert loop.divider_count(reference, logic, logic, extra_rise, extra_fall, 0)


def test_divider_window_two_periods_wide_fails():
    reference, logic, win_rise, win_fall = divider_edges()
    assert loop.divider_count(reference, logic, logic, win_rise, win_fall + T, 0)


def test_divider_window_on_the_wrong_edge_fails():
    reference, logic, win_rise, win_fall = divider_edges()
    assert loop.divider_count(reference, logic, logic, win_rise - T, win_fall - T, 0)


def test_divider_without_edges_fails():
    reference, logic, win_rise, win_fall = divider_edges()
    assert loop.divider_count(reference, logic[:1], logic, win_rise, win_fall, 0)


# -----------------------------------------------------------------------------
# Filter updates
# -----------------------------------------------------------------------------

def signs(judged):
    return [(item.step, item.correcting) for item in judged]


def test_update_against_late_feedback_must_be_negative():
    detections = np.array([0.0, 2000.0])
    late = np.array([5.0, 4.0])
    assert signs(loop.judged_updates([2800.0], [-48], detections, late, 0.0)) == [(-48, True)]
    assert signs(loop.judged_updates([2800.0], [48], detections, late, 0.0)) == [(48, False)]
    assert signs(loop.judged_updates([2800.0], [48], detections, -late, 0.0)) == [(48, True)]
    assert signs(loop.judged_updates([2800.0], [-48], detections, -late, 0.0)) == [(-48, False)]


def test_update_inside_the_dead_band_is_not_judged():
    detections = np.array([0.0, 2000.0])
    assert loop.judged_updates([2800.0], [48], detections, np.array([0.5, -0.5]), 0.0) == []
    assert loop.judged_updates([2800.0], [48], detections, np.array([5.0, -5.0]), 0.0) == []
    assert loop.judged_updates([2800.0], [0], detections, np.array([5.0, 5.0]), 0.0) == []


def test_update_is_judged_from_the_balance():
    detections = np.array([0.0, 2000.0])
    # 1.8 ps late at the pins is 0.3 ps from a balance of 1.5 ps
    assert loop.judged_updates([2800.0], [48], detections, np.array([1.8, 1.8]), 1.5) == []
    # 0.2 ps late at the pins is 1.3 ps early of the same balance, so a rise corrects
    judged = loop.judged_updates([2800.0], [48], detections, np.array([0.2, 0.2]), 1.5)
    assert signs(judged) == [(48, True)]
    assert judged[0].errors == pytest.approx((-1.3, -1.3))
    assert signs(loop.judged_updates([2800.0], [-48], detections, np.array([0.2, 0.2]), 1.5)) == [(-48, False)]


def test_update_uses_the_pair_before_it():
    detections = np.array([0.0, 2000.0, 4000.0, 6000.0])
    errors = np.array([5.0, 5.0, -5.0, -5.0])
    assert signs(loop.judged_updates([2800.0], [-1], detections, errors, 0.0)) == [(-1, True)]
    assert signs(loop.judged_updates([6800.0], [1], detections, errors, 0.0)) == [(1, True)]
    assert signs(loop.judged_updates([2800.0, 6800.0], [-1, -1], detections, errors, 0.0)) == [(-1, True),
                                                                                               (-1, False)]


def test_update_inputs_of_unequal_length_fail():
    with pytest.raises(loop.LoopError):
        loop.judged_updates([1.0], [1, 2], [0.0], [1.0], 0.0)
    with pytest.raises(loop.LoopError):
        loop.judged_updates([1.0], [1], [0.0, 1.0], [1.0], 0.0)


# -----------------------------------------------------------------------------
# Leaf error by code
# -----------------------------------------------------------------------------

def code_signals():
    band = signal([(0.0, "x"), (50.0, "1")])
    coarse = signal([(0.0, "x"), (50.0, "101"), (9000.0, "111")])      # Gray 101 is 6, 111 is 5
    fine = signal([(0.0, "x"), (50.0, "1000"), (5000.0, "111")])
    return band, coarse, fine


def test_code_record_follows_every_field():
    times, codes = loop.code_record(*code_signals())
    assert list(times) == [0.0, 50.0, 5000.0, 9000.0]
    assert codes == [None, (1, 6, 8), (1, 6, 7), (1, 5, 7)]


def test_code_record_without_values_fails():
    empty = (np.array([]), [])
    with pytest.raises(loop.LoopError):
        loop.code_record(empty, empty, empty)


def test_code_runs_leave_out_edges_near_a_change():
    times, codes = np.array([0.0, 5000.0]), [(1, 6, 8), (1, 6, 7)]
    edges = [1000.0, 2500.0, 4900.0, 6000.0, 7500.0]
    assert loop.code_runs(times, codes, edges, 2000.0) == [None, (1, 6, 8), (1, 6, 8), None, (1, 6, 7)]


def test_code_runs_refuse_a_garbled_record():
    with pytest.raises(loop.LoopError):
        loop.code_runs([0.0, 10.0], [(1, 6, 8)], [100.0], 50.0)
    with pytest.raises(loop.LoopError):
        loop.code_runs([], [], [100.0], 50.0)


def test_means_by_code_group_the_edges():
    means = loop.means_by_code([(1, 6, 8), None, (1, 6, 7), (1, 6, 8)], [1.0, 9.0, -2.0, 3.0])
    assert means == {(1, 6, 8): (2.0, 2), (1, 6, 7): (-2.0, 1)}
    with pytest.raises(loop.LoopError):
        loop.means_by_code([(1, 6, 8)], [1.0, 2.0])


def test_stand_in_bias_takes_transistor_less_stand_in():
    transistor = {(1, 6, 8): (1.2, 20), (1, 6, 9): (3.0, 20)}
    stand_in = {(1, 6, 8): (0.9, 40), (1, 6, 7): (-1.0, 40)}
    bias = loop.stand_in_bias(transistor, stand_in)
    assert bias == {(1, 6, 8): pytest.approx(0.3)}
    assert loop.stand_in_bias(stand_in, transistor) == {(1, 6, 8): pytest.approx(-0.3)}


def test_stand_in_bias_needs_enough_edges_in_both_runs():
    with pytest.raises(loop.LoopError):
        loop.stand_in_bias({(1, 6, 8): (1.2, 4)}, {(1, 6, 8): (0.9, 40)})
    with pytest.raises(loop.LoopError):
        loop.stand_in_bias({(1, 6, 8): (1.2, 20)}, {(1, 6, 7): (0.9, 40)})


def test_weighted_bias_follows_the_edge_counts():
    transistor = {(1, 6, 8): (0.0, 30), (1, 6, 9): (0.0, 10)}
    assert loop.weighted_bias({(1, 6, 8): 0.4, (1, 6, 9): -0.4}, transistor) == pytest.approx(0.2)
    assert loop.weighted_bias({(1, 6, 9): -0.4, (1, 6, 8): 0.4}, transistor) == pytest.approx(0.2)


# -----------------------------------------------------------------------------
# Ambiguous point
# -----------------------------------------------------------------------------

def test_window_delays_pair_each_reference_edge_with_its_late_feedback():
    reference = reference_edges(10)
    feedback = reference + 126.0 + 0.5 * np.arange(10)
    delays = loop.window_delays(reference, feedback, [reference[2] + 60.0, reference[6] + 60.0])
    assert delays == pytest.approx([127.0, 129.0])


def ramp_data(windows, turn_ps, stop_ps, step_ps=0.25):
    """Ambiguous-run waveforms (seconds): window j passes reference edge 8j + 1, late below turn_ps."""
    reference = T * np.arange(int(stop_ps // T) + 4)
    feedback = reference + 120.0 + step_ps * np.arange(reference.size)
    starts = 2000.0 * np.arange(windows) + 100.0
    g1 = reference[8 * np.arange(windows) + 1] + 60.0
    late = feedback[8 * np.arange(windows) + 1] - reference[8 * np.arange(windows) + 1] < turn_ps
    g2 = np.where(late, feedback[8 * np.arange(windows) + 1], feedback[8 * np.arange(windows)]) + 60.0
    t = np.arange(0.0, stop_ps, 1.0)
    bits = np.zeros_like(t)
    for start, high in zip(starts, late):
        bits[t >= start] = VDD if high else 0.0
    data = {"v(ref)": square(reference, stop_ps), "v(fb)": square(feedback, stop_ps),
            "v(win)": square(starts, stop_ps), "v(g1)": square(g1, stop_ps), "v(g2)": square(g2, stop_ps)}
    data.update({f"v(q{k})": (t, bits) for k in range(8)})
    return {name: (time * 1e-12, value) for name, (time, value) in data.items()}


def test_ambiguous_point_brackets_the_turn():
    centre, half = loop.ambiguous_point(ramp_data(8, 126.0, 16300.0), VDD)
    assert centre == pytest.approx(125.25, abs=0.05)
    assert half == pytest.approx(1.0, abs=0.05)


def test_ambiguous_point_leaves_out_a_window_cut_by_the_end():
    # The last window's edges come 60 to 185 ps after its reference edge, and the run ends before its decision
    centre, half = loop.ambiguous_point(ramp_data(8, 126.0, 14000.0 + 250.0 + 200.0), VDD)
    assert centre == pytest.approx(125.25, abs=0.05)


def test_ambiguous_point_without_a_turn_fails():
    with pytest.raises(loop.LoopError):
        loop.ambiguous_point(ramp_data(8, 200.0, 16300.0), VDD)


def test_window_delays_without_a_reference_edge_before_fail():
    reference = reference_edges(4, start=1000.0)
    with pytest.raises(loop.LoopError):
        loop.window_delays(reference, reference + 126.0, [900.0])
    with pytest.raises(loop.LoopError):
        loop.window_delays(reference, reference + 126.0, [reference[-1] + 260.0])


def test_window_delays_without_a_feedback_edge_fail():
    reference = reference_edges(4)
    with pytest.raises(loop.LoopError):
        loop.window_delays(reference, reference[:1] + 126.0, [reference[2] + 60.0])


def test_detection_takes_the_edge_inside_the_window():
    reference = reference_edges(16)
    feedback = reference + 3.0
    feedback[5] = reference[5] - 7.0
    times, errors = loop.detection_errors(reference, feedback, [5 * T + 30.0])
    assert list(times) == [5 * T]
    assert errors[0] == pytest.approx(-7.0)


def test_detection_without_feedback_fails():
    with pytest.raises(loop.LoopError):
        loop.detection_errors(reference_edges(16), np.array([]), [5 * T + 30.0])


# -----------------------------------------------------------------------------
# Netlist inventory
# -----------------------------------------------------------------------------

def test_device_count_follows_instances(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(""".subckt inv a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=2
Np y a vdd vdd pmos_rvt l=20n nfin=2
C1 y vss {cwire}
.ends inv
.subckt pair a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
Nk m vss vss vss nmos_rvt l=20n nfin=1
.ends pair
""")
    library = loop.subcircuits([path])
    assert loop.device_count(library, "inv") == 2
    assert loop.device_count(library, "pair") == 5
    with pytest.raises(loop.LoopError):
        loop.device_count(library, "missing")


# -----------------------------------------------------------------------------
# Line fit
# -----------------------------------------------------------------------------

VDD = 0.7
RAMP_PS = 10.0


def square(rises, stop_ps):
    """0 to VDD square wave, half a period high, with linear 10 ps edges, on a 1 ps grid."""
    t = np.arange(0.0, stop_ps, 1.0)
    v = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise) / RAMP_PS, 0, 1)
        down = np.clip((t - rise - T / 2) / RAMP_PS, 0, 1)
        v += VDD * (up - down)
    return t, v


def line_waves(tap_of, fine_of, buffer_of=lambda code: 9.0, codes=tuple(range(16)), periods=None):
    starts, stop = loop.fit_starts(periods or [loop.FIT_PERIODS] * len(codes))
    stop += T
    entries = np.arange(430.0, stop, T)
    window = np.clip(np.searchsorted(starts, entries, side="right") - 1, 0, len(codes) - 1)
    code = np.array(codes)[window]
    data = {"line_in": square(entries, stop)}
    for k in range(1, 16):
        data[f"t{k}"] = square(entries + 20.0 * k, stop)
    taps = entries + np.array([tap_of(c) for c in code])
    data["tap"] = square(taps, stop)
    outs = taps + np.array([fine_of(c) for c in code])
    data["line_out"] = square(outs, stop)
    buffered = outs + np.array([buffer_of(c) for c in code])
    data["clk_out"] = square(buffered, stop)
    data["fb"] = square(buffered + 40.0, stop)
    data["leaf"] = square(buffered + 42.0, stop)
    return data


def test_fit_windows_follow_the_band_step():
    assert loop.fit_periods([0, 7, 15], 150.0, 20.0, 40.0) == [2, 3, 4]
    assert loop.fit_periods([0, 15], 188.0, 21.8, 40.0) == [3, 4]
    with pytest.raises(loop.LoopError):
        loop.fit_periods([0], 150.0, -20.0, 40.0)


def test_fit_starts_add_whole_periods():
    starts, stop = loop.fit_starts([2, 3, 4])
    assert starts == [loop.FIT_START_PS, loop.FIT_START_PS + 2 * T, loop.FIT_START_PS + 5 * T]
    assert stop == loop.FIT_START_PS + 9 * T
    with pytest.raises(loop.LoopError):
        loop.fit_starts([2, 0])
    with pytest.raises(loop.LoopError):
        loop.fit_starts([])


def test_line_fit_reads_windows_sized_by_code():
    codes, periods = list(range(8)), [2, 2, 3, 3, 3, 3, 3, 3]
    data = line_waves(lambda c: 20.0 * c + 25.0, lambda c: 18.0 + 1.5 * c, codes=codes, periods=periods)
    windows = loop.line_windows(data, VDD, codes, periods)
    assert windows.tap_ps == pytest.approx([20.0 * c + 25.0 for c in codes], abs=0.05)
    with pytest.raises(loop.LoopError):
        loop.line_windows(data, VDD, codes, periods[:-1])


def test_line_fit_reads_each_code():
    fit = loop.line_fit(line_waves(lambda c: 20.0 * c + 25.0, lambda c: 18.0 + 1.5 * c), 1, VDD, "test")
    assert fit.tap_ps == pytest.approx([20.0 * c + 25.0 for c in range(16)], abs=0.05)
    assert fit.fine_ps == pytest.approx([18.0 + 1.5 * c for c in range(16)], abs=0.05)
    assert fit.coarse_step_ps == pytest.approx(20.0, abs=0.05)
    assert fit.slew_ps == pytest.approx(0.6 * RAMP_PS, abs=0.05)
    assert fit.feedback_ps == pytest.approx(49.0, abs=0.05)
    assert fit.leaf_ps == pytest.approx(51.0, abs=0.05)


def test_line_fit_counts_the_buffer_share():
    fit = loop.line_fit(line_waves(lambda c: 20.0 * c + 25.0, lambda c: 10.0 + 1.0 * c, lambda c: 9.0 + 0.5 * c),
                        1, VDD, "test")
    assert fit.fine_ps == pytest.approx([10.0 + 1.5 * c for c in range(16)], abs=0.05)
    assert fit.fine_ps[15] - fit.fine_ps[0] == pytest.approx(22.5, abs=0.05)


def test_line_fit_joins_two_runs_as_one():
    tap_of, fine_of, buffer_of = lambda c: 20.0 * c + 25.0, lambda c: 10.0 + 1.0 * c, lambda c: 9.0 + 0.5 * c
    whole = loop.line_fit(line_waves(tap_of, fine_of, buffer_of), 1, VDD, "test")
    low = loop.line_windows(line_waves(tap_of, fine_of, buffer_of, range(8)), VDD, range(8))
    high = loop.line_windows(line_waves(tap_of, fine_of, buffer_of, range(8, 16)), VDD, range(8, 16))
    joined = loop.line_fit_from([low, high], 1, "test")
    assert joined.tap_ps == pytest.approx(whole.tap_ps, abs=0.05)
    assert joined.fine_ps == pytest.approx([10.0 + 1.5 * c for c in range(16)], abs=0.05)
    assert joined.feedback_ps == pytest.approx(whole.feedback_ps, abs=0.05)
    assert joined.leaf_ps == pytest.approx(51.0, abs=0.05)


def test_line_fit_refuses_runs_out_of_code_order():
    tap_of, fine_of = lambda c: 20.0 * c + 25.0, lambda c: 18.0
    low = loop.line_windows(line_waves(tap_of, fine_of, codes=range(8)), VDD, range(8))
    high = loop.line_windows(line_waves(tap_of, fine_of, codes=range(8, 16)), VDD, range(8, 16))
    with pytest.raises(loop.LoopError):
        loop.line_fit_from([high, low], 1, "test")
    with pytest.raises(loop.LoopError):
        loop.line_fit_from([low, low], 1, "test")
    with pytest.raises(loop.LoopError):
        loop.line_fit_from([], 1, "test")


def test_line_fit_of_a_part_has_no_tails():
    fit = loop.line_fit(line_waves(lambda c: 20.0 * c + 25.0, lambda c: 18.0, codes=(0, 15)), 1, VDD, "test", (0, 15))
    assert (fit.tap_ps[1] - fit.tap_ps[0]) / 15 == pytest.approx(20.0, abs=0.05)
    assert np.isnan(fit.feedback_ps) and np.isnan(fit.leaf_ps)


def test_line_fit_without_tap_edges_fails():
    data = line_waves(lambda c: 20.0 * c + 25.0, lambda c: 18.0)
    data["tap"] = (data["tap"][0], np.zeros_like(data["tap"][1]))
    with pytest.raises(loop.LoopError):
        loop.line_fit(data, 1, VDD, "test")


def test_line_fit_with_a_missing_node_fails():
    data = line_waves(lambda c: 20.0 * c + 25.0, lambda c: 18.0)
    del data["t7"]
    with pytest.raises(KeyError):
        loop.line_fit(data, 1, VDD, "test")


def test_device_count_follows_nested_quoted_includes(tmp_path):
    (tmp_path / "inv.sp").write_text(".subckt inv a y vdd vss\nNn y a vss vss nmos_rvt l=20n nfin=2\n"
                                     "Np y a vdd vdd pmos_rvt l=20n nfin=2\n.ends inv\n")
    (tmp_path / "cells.spice").write_text(f'* cells\n.include "{tmp_path / "inv.sp"}"\n')
    deck = f".include {tmp_path / 'cells.spice'}\nX1 a b vdd 0 inv\nX2 b c vdd 0 inv\n"
    assert loop.deck_devices(deck) == 4


def test_arbiter_thresholds_are_symmetric_quantiles():
    thresholds = loop.arbiter_thresholds(3.0)
    assert thresholds[0] == pytest.approx(-4.60, abs=0.01)
    assert thresholds[4] == pytest.approx(0.47, abs=0.01)
    assert thresholds == sorted(thresholds)
    assert sum(thresholds) == pytest.approx(0.0, abs=1e-9)
    assert loop.arbiter_thresholds(6.0)[7] == pytest.approx(2 * thresholds[7])


def test_signed_vcd_values_take_their_width():
    assert loop.vcd_integers(["1", "11", "10", "0"], signed=True, width=2) == [1, -1, -2, 0]
    assert loop.vcd_integers(["x1"], signed=True, width=3) == [None]
    with pytest.raises(loop.LoopError):
        loop.vcd_integers(["1"], signed=True)


def test_update_without_detections_before_it_fails():
    with pytest.raises(loop.LoopError):
        loop.judged_updates([1000.0], [48], np.array([0.0, 2000.0]), np.array([5.0, 5.0]), 0.0)


# -----------------------------------------------------------------------------
# Records of the logic
# -----------------------------------------------------------------------------

def clocked(values, period=2000.0):
    """A signal that takes each value 500 ps before a clock edge at period, 2 period, ..."""
    times = [period * (k + 1) - 500.0 for k in range(len(values))]
    return np.array(times), list(values)


def test_pair_error_is_positive_for_a_late_feedback():
    clock = 2000.0 * np.arange(1, 7)
    arb = clocked(["11111111", "00000000"] * 3)
    swap = clocked(["0", "1"] * 3)
    times, errors = loop.pair_errors(clock, arb, swap)
    assert list(errors) == [16, 16, 16]
    assert list(times) == [4000.0, 8000.0, 12000.0]
    _, errors = loop.pair_errors(clock, clocked(["00000000", "11111111"] * 3), swap)
    assert list(errors) == [-16, -16, -16]


def test_pair_error_counts_each_arbiter():
    clock = 2000.0 * np.arange(1, 3)
    _, errors = loop.pair_errors(clock, clocked(["111", "1"]), clocked(["0", "1"]))
    assert list(errors) == [(2 * 3 - 8) - (2 * 1 - 8)]
    _, errors = loop.pair_errors(clock, clocked(["1", "111"]), clocked(["0", "1"]))
    assert list(errors) == [-4]


def test_pair_error_with_an_unknown_byte_fails():
    clock = 2000.0 * np.arange(1, 3)
    with pytest.raises(loop.LoopError):
        loop.pair_errors(clock, clocked(["xxxxxxxx", "0"]), clocked(["0", "1"]))


def analog_levels(byte, times):
    t = np.array([0.0, 1e6])
    return {k: (t, np.full(2, 0.7 if byte >> k & 1 else 0.0)) for k in range(8)}


def test_arbiters_that_match_the_logic_pass():
    clock = np.array([2000.0, 4000.0])
    assert loop.arbiter_mismatches(clock, clocked(["10100101", "10100101"]), analog_levels(0xA5, clock), 0.7) == []


def test_a_lost_arbiter_decision_is_found():
    clock = np.array([2000.0, 4000.0])
    found = loop.arbiter_mismatches(clock, clocked(["10100101", "11111111"]), analog_levels(0xA5, clock), 0.7)
    assert found == [(4000.0, 0xA5, 0xFF)]
    found = loop.arbiter_mismatches(clock, clocked(["11111111", "10100101"]), analog_levels(0xA5, clock), 0.7)
    assert found == [(2000.0, 0xA5, 0xFF)]


def test_arbiters_without_samples_fail():
    clock = np.array([2000.0])
    short = {k: (np.array([0.0, 100.0]), np.zeros(2)) for k in range(8)}
    with pytest.raises(loop.LoopError):
        loop.arbiter_mismatches(clock, clocked(["0"]), short, 0.7)


def test_gray_codes_decode():
    assert [loop.gray_to_binary(k ^ (k >> 1)) for k in range(16)] == list(range(16))


def test_fraction_units_are_twelve_codes_of_1024():
    assert loop.FRACTION_UNITS == 12288
    assert (loop.FRACTION_UNITS - 1).bit_length() == 14


def test_accumulator_counts_codes_and_fraction_through_a_carry():
    # coarse 5, fine 15 is position 75; the carry to coarse 6, fine 4 is position 76
    clock = np.array([2000.0, 4000.0, 6000.0])
    fraction = (np.array([0.0, 4000.0, 6000.0]), [format(12000, "014b"), format(600, "014b"), format(0, "014b")])
    coarse = (np.array([0.0, 6000.0]), [format(5 ^ 2, "04b"), format(6 ^ 3, "04b")])
    fine = (np.array([0.0, 4000.0, 6000.0]), ["1111", "1111", "0100"])
    times, values = loop.accumulator(clock, fraction, coarse, fine)
    assert list(values) == [75 * 12288 + 12000, 75 * 12288 + 600, 76 * 12288]
    update_times, changes = loop.filter_updates(times, values)
    assert list(update_times) == [4000.0, 6000.0]
    assert list(changes) == [600 - 12000, 12288 - 600]


def test_accumulator_with_a_fraction_past_a_code_fails():
    clock = np.array([2000.0])
    with pytest.raises(loop.LoopError):
        loop.accumulator(clock, (np.array([0.0]), [format(12288, "014b")]), (np.array([0.0]), ["0"]),
                         (np.array([0.0]), ["0"]))


def test_accumulator_with_unknown_state_fails():
    clock = np.array([2000.0])
    with pytest.raises(loop.LoopError):
        loop.accumulator(clock, (np.array([0.0]), ["x"]), (np.array([0.0]), ["0"]), (np.array([0.0]), ["0"]))


def test_filter_without_change_has_no_update():
    times, changes = loop.filter_updates(np.array([1.0, 2.0, 3.0]), np.array([5, 5, 5]))
    assert times.size == 0 and changes.size == 0


def test_code_step_pairs_from_the_gain():
    # gain 72: a saturated pair moves 1152 counts, so a code takes 10.67 pairs
    assert loop.code_step_pairs([1152, -1152, 1152], [16, -16, 16]) == pytest.approx(12288 / 1152)
    assert loop.code_step_pairs([2304, -2304], [-16, 16]) == pytest.approx(12288 / 2304)
    assert loop.code_step_pairs([1152, 12288, -1152], [16, 16, -16]) == pytest.approx(12288 / 1152)
    assert loop.code_step_pairs([96, -96], [16, -16], units=1024) == pytest.approx(1024 / 96)
    with pytest.raises(loop.LoopError):
        loop.code_step_pairs([], [16])


def test_vcd_width_is_read(tmp_path):
    signals = loop.read_vcd(write_vcd(tmp_path / "w.vcd", "#0\n0!\nb0 #\n"))
    assert loop.vcd_width(signals, "u_logic.fine") == 4
    assert loop.vcd_width(signals, "u_logic.locked") == 1
    with pytest.raises(loop.LoopError):
        loop.vcd_width(signals, "missing")


# -----------------------------------------------------------------------------
# Start codes and stand-in tables
# -----------------------------------------------------------------------------

def plain_line(step=20.0, fine_step=1.7):
    return loop.LineFit(band=1, tap_ps=[30.0 + step * k for k in range(16)],
                        fine_ps=[20.0 + fine_step * k for k in range(16)], slew_ps=12.0, tap_slew_ps=12.0,
                        source="test", feedback_ps=60.0, leaf_ps=61.0)


def test_ctrl_reset_fields():
    start = loop.Start(band=2, coarse=11, fine=5, half_period=74, hold=True)
    assert start.ctrl == 0x1 | 0x2 | 2 << 4 | 11 << 8 | 5 << 12 | 74 << 16
    assert loop.Start(band=1, coarse=3, fine=0, half_period=78, hold=False).ctrl == 0x4e0311
    assert loop.Start(band=3, coarse=15, fine=15, half_period=127, hold=True).ctrl == 0x7fff33
    assert loop.Start(band=3, coarse=15, fine=15, half_period=127, hold=True).ctrl & ~0x007FFF37 == 0
    for bad in (dict(band=4, half_period=60), dict(band=0, half_period=128), dict(band=0, half_period=-1)):
        with pytest.raises(loop.LoopError):
            _ = loop.Start(coarse=0, fine=0, hold=False, **bad).ctrl


def test_start_codes_put_the_feedback_half_a_period_off():
    line = plain_line()
    coarse, fine, offset = loop.start_codes(line, 40.0)
    assert coarse >= 1
    assert abs(abs(offset) - 125.0) <= line.fine_step_ps / 2
    assert abs(abs(loop.loop_offset(line, 40.0, coarse, fine)) - 125.0) <= line.fine_step_ps / 2


def test_start_codes_reach_the_ambiguous_point_on_either_side_of_half_a_period():
    line = plain_line()
    for target in (126.5, 123.4):
        coarse, fine, offset = loop.start_codes(line, 40.0, target)
        assert abs(loop.wrap(offset - target)) <= line.fine_step_ps / 2
    late = loop.start_codes(line, 40.0, 127.0)[2]
    early = loop.start_codes(line, 40.0, 123.0)[2]
    assert loop.wrap(late - early) == pytest.approx(4.0, abs=line.fine_step_ps)


def test_first_alignment_is_the_lowest_on_time_code():
    line = plain_line()
    coarse, fine = loop.first_alignment(line, 40.0)
    assert (coarse, fine) == (5, 0)
    assert loop.loop_offset(line, 40.0, coarse, fine) == pytest.approx(0.0)
    assert loop.loop_offset(line, 40.0, 4, 11) < 0


def test_first_alignment_counts_from_coarse_0():
    # 9 ps early at coarse 0, fine 0, so the first alignment lies in coarse 0
    line = plain_line()
    early = 250.0 - (30.0 + 20.0 + 60.0) - 9.0
    coarse, fine = loop.first_alignment(line, early)
    assert coarse == 0
    assert loop.loop_offset(line, early, coarse, fine) >= 0 > loop.loop_offset(line, early, 0, fine - 1)


def test_first_alignment_at_coarse_0_fine_0_takes_the_next_period():
    line = plain_line()
    on_time = 250.0 - (30.0 + 20.0 + 60.0)
    assert loop.loop_offset(line, on_time, 0, 0) == pytest.approx(0.0)
    coarse, fine = loop.first_alignment(line, on_time)
    assert 20.0 * coarse + 1.7 * fine == pytest.approx(250.0, abs=1.7)


def test_half_period_count_is_fine_positions():
    assert loop.half_period_count(plain_line(step=19.6)) == 77
    assert loop.half_period_count(plain_line(step=24.0)) == 63
    assert loop.half_period_count(plain_line(step=20.3)) == 74


def test_half_period_count_outside_its_field_fails():
    with pytest.raises(loop.LoopError):
        loop.half_period_count(plain_line(step=10.0))


def test_line_tables_take_out_the_bridge_chain():
    line = plain_line()
    tap, fine = loop.line_tables(line, 0.5)
    chain = 0.5 + 1.0 + 1.0 + 12.0 / 0.6 / 2
    assert tap[3] == pytest.approx(line.tap_ps[3] - 1.5)
    assert tap[3] + fine[7] == pytest.approx(line.delay_ps(3, 7) - chain)


def test_divider_delays_take_out_the_bridge_chain():
    divider = loop.DividerFit(free_ps=30.0, logic_ps=35.0, win_rise_ps=40.0, win_fall_ps=42.0, slew_ps=12.0,
                              source="test")
    delays = loop.divider_delays(divider, 0.0)
    assert delays["win_rise_ps"] == pytest.approx(40.0 - 2.0 - 10.0)
    assert delays["logic_ps"] == pytest.approx(34.0)
    with pytest.raises(loop.LoopError):
        loop.divider_delays(loop.DividerFit(1.0, 1.0, 1.0, 1.0, 12.0, "test"), 0.0)


def test_line_delays_pair_edges_longer_than_a_period():
    line_in = 250.0 * np.arange(20)
    line_out = line_in[:16] + 312.5
    assert loop.line_delays(line_in, line_out, 310.0) == pytest.approx(np.full(16, 312.5))
    with pytest.raises(loop.LoopError):
        loop.line_delays(line_in, np.array([]), 310.0)


def bridge_waves(delay_ps, chain_ps):
    t = np.arange(0.0, 2000.0, 0.5)
    def square(shift):
        phase = (t - 100.0 - shift) % 250.0
        return 0.7 * np.clip(np.minimum(phase / 15.0, (125.0 - phase) / 15.0 + 1.0), 0, 1) * (t >= 100.0 + shift)
    return {"in": (t, square(0.0)), "out": (t, square(delay_ps + chain_ps))}


def test_bridge_check_recovers_a_known_delay():
    chain = loop.bridge_delay_ps(loop.CHECK_RAMP_PS)
    assert loop.bridge_check_recover(bridge_waves(37.25, chain)) == pytest.approx(37.25, abs=0.05)
    assert loop.bridge_check_recover(bridge_waves(12.0, chain)) == pytest.approx(12.0, abs=0.05)


def test_bridge_check_without_output_fails():
    data = bridge_waves(37.25, 12.0)
    data["out"] = (data["out"][0], np.zeros_like(data["out"][1]))
    with pytest.raises(loop.LoopError):
        loop.bridge_check_recover(data)


def test_bridge_chain_in_plain_xspice(tmp_path):
    """The known delay through real bridges and d_cosim, no kit device (a fraction of a second)."""
    from chosenedge import spice, waves
    vvp = loop.compile_verilog([loop.MODELS / "ce_delay_model.v"], loop.bridge_check_verilog(), tmp_path,
                               "bridge_check")
    spice.run(loop.bridge_check_deck(vvp.name), tmp_path, "bridge_check")
    data = waves.read_wrdata(tmp_path / "bridge_check.dat", ["v(in)", "v(out)"])
    data = {key[2:-1]: (t * 1e12, v) for key, (t, v) in data.items()}
    assert loop.bridge_check_recover(data) == pytest.approx(loop.CHECK_DELAY_PS, abs=0.5)


def pick_waits(tmp_path, pick):
    from chosenedge import spice, waves
    name = "pick_check" if pick else "plain_check"
    vvp = loop.compile_verilog([loop.MODELS / "ce_delay_model.v"], loop.bridge_check_verilog(name), tmp_path,
                               name)
    spice.run(loop.bridge_check_deck(vvp.name, loop.SETTLE_STEP_PS, f"{name}.dat", pick=pick,
                                     options=loop.TIGHT_OPTIONS), tmp_path, name)
    data = waves.read_wrdata(tmp_path / f"{name}.dat", ["v(in)", "v(out)"])
    data = {key[2:-1]: (t * 1e12, v) for key, (t, v) in data.items()}
    return loop.bridge_check_edges(data, ("rise",)) - loop.CHECK_DELAY_PS


def test_rise_pick_brings_the_adc_wait_under_a_third_of_a_picosecond(tmp_path):
    """At the settling run's step the plain adc waits most of a step; through the pick, a fraction of one."""
    plain = pick_waits(tmp_path, pick=False)
    picked = pick_waits(tmp_path, pick=True)
    assert np.max(np.abs(plain)) > 0.5
    assert np.all(picked >= 0.0) and np.all(picked <= 0.3)


# -----------------------------------------------------------------------------
# Logic wrapper
# -----------------------------------------------------------------------------

def fake_logic(tmp_path, watchdog=True):
    top = tmp_path / "top.sv"
    top.write_text("module ce_logic #(parameter logic [31:0] CTRL_RESET = 0) (\n"
                   "    input logic clk_logic, input logic rst_n, input logic clk_free, input logic [7:0] arb,\n"
                   "    output logic swap, output logic [1:0] band, output logic [3:0] coarse,\n"
                   "    output logic [3:0] fine, output logic load, output logic en,\n"
                   "    input logic clk_bus, input logic bus_valid, output logic [31:0] bus_rdata);\n"
                   + ("    ce_watchdog watchdog (.clk_free(clk_free));\n" if watchdog else "")
                   + "endmodule\n")
    dog = tmp_path / "dog.sv"
    dog.write_text("module ce_watchdog (input logic clk_free);\n    logic [2:0] gate_count;\n"
                   "    ce_sync gate_reset (.clk(clk_free));\nendmodule\n")
    inputs, outputs = loop._ports(top.read_text(), "ce_logic")
    return loop.Logic("ce_logic", [str(top), str(dog)], inputs, outputs)


def test_wrapper_straps_the_start_and_idles_the_bus(tmp_path):
    logic = fake_logic(tmp_path)
    assert logic.has_bus
    start = loop.Start(band=1, coarse=13, fine=2, half_period=6, hold=True, fraction=700,
                       deposits=loop.warm_start(logic))
    text = loop._logic_common(logic, start, "t")
    assert "#(.CTRL_RESET(32'h00062d13))" in text
    assert ".bus_valid('0)" in text and ".clk_bus(clk_bus)" in text and ".bus_rdata()" in text
    assert "force u_logic.filter.fraction = 700;" in text
    assert "force u_logic.watchdog.gate_count = 7;" in text
    assert "force u_logic.watchdog.gate_reset.q = 1;" in text
    assert text.index("release u_logic.filter.fraction") > text.index("force u_logic.filter.fraction")


def test_wrapper_deposits_the_start_codes(tmp_path):
    text = loop._logic_common(fake_logic(tmp_path), loop.Start(band=1, coarse=13, fine=2, half_period=6, hold=True), "t")
    for path, value in (("band_code", 1), ("coarse_code", 13), ("fine_code", 2), ("mode", 3)):
        assert f"force u_logic.sequencer.{path} = {value};" in text
    walk = loop._logic_common(fake_logic(tmp_path), loop.Start(band=1, coarse=13, fine=2, half_period=6, hold=False),
                              "t")
    assert "force u_logic.sequencer.coarse_code = 13;" in walk
    assert "u_logic.sequencer.mode" not in walk


WRAPPER_RUN = """`timescale 1ps/1fs
module t_top;
    reg  rst_n = 1'b1, clk_bus = 1'b0, clk_free = 1'b0, gate = 1'b0;
    wire swap, load, en, clk_logic;
{common}
    assign arb = 8'h0f;
    always #1000 clk_free = ~clk_free;
    always #5000 clk_bus = ~clk_bus;
    always @(clk_free or en) if (!clk_free) gate = en;
    assign clk_logic = clk_free & gate;

    integer loads = 0;
    always @(load) if (rst_n) loads = loads + 1;
    initial begin
        #500 rst_n = 1'b0;
        #5000 $display("reset %0d %0d %0d", band, coarse, fine);
        #5000 rst_n = 1'b1;
        @(posedge en);
        @(posedge clk_logic);
        #1 $display("first %0d %0d %0d %0d %0d", u_logic.sequencer.mode, band, coarse, fine, loads);
        repeat (4) @(posedge clk_logic);
        #1 $display("later %0d %0d %0d %0d %0d", u_logic.sequencer.mode, band, coarse, fine, loads);
        $finish;
    end
endmodule
"""


@pytest.mark.parametrize("hold, later_mode", [(True, 3), (False, 4)])
def test_wrapper_starts_the_logic_at_the_start_codes(tmp_path, hold, later_mode):
    logic = loop.logic_sources()
    start = loop.Start(band=2, coarse=9, fine=5, half_period=72, hold=hold, deposits=loop.warm_start(logic))
    vvp = loop.compile_verilog(logic.sources, WRAPPER_RUN.format(common=loop._logic_common(logic, start, "t")),
                               tmp_path, "t")
    result = subprocess.run(["vvp", "-n", str(vvp)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    printed = (line.split() for line in result.stdout.splitlines())
    lines = {fields[0]: [int(v) for v in fields[1:]] for fields in printed
             if fields and fields[0] in ("reset", "first", "later")}
    gray = 9 ^ (9 >> 1)
    # the code flops hold the start codes through reset, so the logic drives them there too
    assert lines["reset"] == [2, gray, 5]
    # the first load carries the start codes, which the code flops already hold
    assert lines["first"] == [3 if hold else 4, 2, gray, 5, 1]
    assert lines["later"][0] == later_mode
    if hold:
        assert lines["later"][1:4] == [2, gray, 5]
    else:
        assert lines["later"][1:3] == [2, gray] and lines["later"][3] in (0, 1)


def test_no_warm_start_without_the_count(tmp_path):
    assert loop.warm_start(fake_logic(tmp_path, watchdog=False)) == {}


def test_wrapper_without_a_needed_port_fails(tmp_path):
    logic = fake_logic(tmp_path)
    logic.outputs.remove("load")
    with pytest.raises(loop.LoopError):
        loop._logic_common(logic, loop.Start(band=1, coarse=1, fine=0, half_period=6, hold=False), "t")


def test_stand_in_errors_follow_each_edge_to_its_code():
    line_in = reference_edges(40)
    delays = {4: 150.0, 5: 151.6}
    codes_times, codes = [0.0, 20 * T - 30.0], [4, 5]
    wobble = np.where(np.arange(40) % 3 == 0, 0.0, 1.5)
    code_of = np.where(line_in < 20 * T - 30.0, 4, 5)
    line_out = line_in + np.array([delays[c] for c in code_of]) + wobble
    leaf = line_out + 60.0
    errors = loop.stand_in_errors(leaf, line_in, line_out, codes_times, codes, delays.get, 60.0)
    assert errors == pytest.approx(wobble, abs=1e-9)
    late = loop.stand_in_errors(leaf, line_in, line_out + 0.7, codes_times, codes, delays.get, 60.0)
    assert late == pytest.approx(wobble + 0.7, abs=1e-9)


def test_stand_in_errors_without_a_code_fail():
    line_in = reference_edges(10)
    with pytest.raises(loop.LoopError):
        loop.stand_in_errors(line_in + 210.0, line_in, line_in + 150.0, [5000.0], [4], {4: 150.0}.get, 60.0)


# -----------------------------------------------------------------------------
# Select latches
# -----------------------------------------------------------------------------

def latch_values(line):
    terms = dict(term.split("=") for term in line.split()[1:])
    return {node[2:-1]: float(value) for node, value in terms.items()}


def test_latch_states_follow_the_gray_code():
    # coarse 4 is Gray 0110: s0 0, s1 1, s2 1, s3 0
    values = latch_values(loop.latch_states(4, 0.7))
    assert len(values) == 60
    for level, bit in enumerate((0, 1, 1, 0)):
        for pair in range(8 >> level):
            assert values[f"xdll.xmux.s{level}_{pair}"] == pytest.approx(0.7 * bit)
            assert values[f"xdll.xmux.s{level}b_{pair}"] == pytest.approx(0.7 * (1 - bit))
            assert values[f"xdll.xmux.xl{level}_{pair}.x"] == pytest.approx(0.7 * bit)
            assert values[f"xdll.xmux.xl{level}_{pair}.xb"] == pytest.approx(0.7 * (1 - bit))


def test_latch_states_differ_between_neighbour_codes_in_one_level():
    low, high = latch_values(loop.latch_states(7, 0.665)), latch_values(loop.latch_states(8, 0.665))
    changed = {node for node in low if low[node] != high[node]}
    assert changed == {"xdll.xmux.s3_0", "xdll.xmux.s3b_0", "xdll.xmux.xl3_0.x", "xdll.xmux.xl3_0.xb"}


def test_latch_states_name_nodes_of_the_mux():
    text = (ROOT / "circuits" / "ce_tap_mux.sp").read_text()
    for node in latch_values(loop.latch_states(0, 0.7)):
        assert re.search(rf"\s{re.escape(node.split('.')[-1])}\s", text)


def test_latch_states_refuse_a_code_out_of_range():
    for coarse in (-1, 16):
        with pytest.raises(loop.LoopError):
            loop.latch_states(coarse, 0.7)


# -----------------------------------------------------------------------------
# Code flops and line gate in the loop decks
# -----------------------------------------------------------------------------

def test_retime_states_hold_the_start_codes():
    # band 2, coarse 5 (Gray 0111), fine 9 (1001)
    values = latch_values(loop.retime_states(loop.Start(2, 5, 9, 6, True), 0.7))
    expected = {"b0": 0, "b1": 1, "s0": 1, "s1": 1, "s2": 1, "s3": 0, "f0": 1, "f1": 0, "f2": 0, "f3": 1}
    for bit, level in expected.items():
        assert values[f"xdll.xretime.x_{bit}"] == pytest.approx(0.7 * level)
        assert values[f"xdll.xretime.xb_{bit}"] == pytest.approx(0.7 * (1 - level))
    # the load synchroniser is left to settle
    assert set(values) == {f"xdll.xretime.{side}_{bit}" for bit in expected for side in ("x", "xb")}


def test_retime_states_name_nodes_of_the_flops():
    text = (ROOT / "circuits" / "ce_code_retime.sp").read_text()
    for node in latch_values(loop.retime_states(loop.Start(0, 0, 0, 6, True), 0.7)):
        assert re.search(rf"\s{re.escape(node.split('.')[-1])}\s", text)


def test_retime_states_refuse_codes_out_of_range():
    for start in (loop.Start(4, 0, 0, 6, True), loop.Start(0, 16, 0, 6, True), loop.Start(0, 0, -1, 6, True)):
        with pytest.raises(loop.LoopError):
            loop.retime_states(start, 0.7)


def test_line_fit_counts_the_gate_into_the_tap_delays():
    _, deck = loop.line_fit_deck(1)
    rows = {row.split()[0]: row.split() for row in deck.splitlines() if row[:1] == "X"}
    assert rows["Xbuf"][2] == "line_in"
    assert rows["Xline_gate"][1:4] == ["line_in", "en", "line_gated"]
    assert rows["Xen_drive"][1:3] == ["en_src", "en"]
    # en stays low past the supply ramp and rises two periods before the first window
    source = next(row for row in deck.splitlines() if row.startswith("Ven_src"))
    assert source.split("pwl(")[1].split()[:4] == ["0", "0", "500p", "0"]
    assert loop.FIT_EN_PS + 2 * loop.PERIOD_PS == loop.FIT_START_PS
    assert rows["Xcoarse"][1:3] == ["line_gated", "line_gated"]
    assert rows["Xmux"][1] == "line_gated"
    assert rows["Xdiv_load"][1] == "line_in"


def test_front_fit_gates_the_line_load_and_leaves_reset_inactive():
    _, deck = loop.front_fit_deck()
    rows = {row.split()[0]: row.split() for row in deck.splitlines() if row[:1] == "X"}
    assert rows["Xline_gate"][1:4] == ["line_in", "en", "line_gated"]
    assert rows["Xline_ld"][1] == "line_gated"
    assert rows["Xdiv"][1] == "line_in"
    retime = rows["Xretime"]
    assert retime[retime.index("load") + 1] == "vdd"


# -----------------------------------------------------------------------------
# Bench helpers
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench():
    return bench_module.load("loop")


def test_probe_keeps_a_band_on_the_boundary_rule(bench):
    kept, text = bench.probe_verdict(3, 24.0)
    assert kept and text.endswith(", kept")
    assert "62.5 fine positions" in text and "+24.8 % from the 19.23 ps boundary" in text
    kept, text = bench.probe_verdict(2, 17.9)
    assert not kept and text.endswith(", over 78")
    assert "-6.9 %" in text


def test_probe_at_the_boundary(bench):
    assert bench.probe_verdict(1, 19.24)[0]
    assert not bench.probe_verdict(1, 19.22)[0]


@pytest.mark.parametrize("step", [float("nan"), -20.0, 0.0])
def test_probe_with_a_garbled_step_fails(bench, step):
    with pytest.raises(loop.LoopError):
        bench.probe_verdict(1, step)


def settled_at(fine, mean):
    return {"codes": (3, 6, fine), "by_code": {(3, 6, fine): (mean, 40)}}


def test_off_code_sides_and_fractions(bench):
    assert bench.off_code(settled_at(7, 2.0), 1.0, 62) == (8, 1, 24 * 62)
    assert bench.off_code(settled_at(7, 0.0), 1.0, 62) == (6, -1, 12288 - 24 * 62)
    assert bench.off_code(settled_at(15, 2.0), 1.0, 62) == (13, -1, 12288 - 24 * 62)
    assert bench.off_code(settled_at(0, 0.0), 1.0, 62) == (2, 1, 24 * 62)
    assert bench.off_code(settled_at(15, 0.0), 1.0, 62) == (14, -1, 12288 - 24 * 62)
    assert bench.off_code(settled_at(0, 2.0), 1.0, 62) == (1, 1, 24 * 62)


@pytest.mark.parametrize("gain", [1, 40, 62, 78, 127])
def test_off_code_fraction_carries_on_the_second_saturated_update(bench, gain):
    for mean, error in ((2.0, 16), (0.0, -16)):
        _, side, fraction = bench.off_code(settled_at(7, mean), 1.0, gain)
        carries = []
        for _ in range(2):
            fraction -= error * gain
            carries.append(fraction < 0 or fraction >= loop.FRACTION_UNITS)
        assert carries == [False, True], (gain, side)
