# =============================================================================
# test_loop.py -- closed-loop measurements
# =============================================================================

import numpy as np
import pytest

from chosenedge import loop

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


def test_static_error_uses_only_its_window():
    reference = reference_edges(40)
    feedback = reference + np.where(np.arange(40) < 20, 10.0, 1.0)
    assert loop.static_error(reference, feedback, 20 * T, 1e6) == pytest.approx(1.0, abs=1e-9)


def test_static_error_without_edges_fails():
    with pytest.raises(loop.LoopError):
        loop.static_error(reference_edges(10), reference_edges(10), 1e6, 2e6)


def test_dither_is_peak_to_peak_in_either_order():
    reference = reference_edges(8)
    offsets = np.array([1.0, -2.0, 0.5, 0.0, 1.0, -2.0, 0.5, 0.0])
    assert loop.dither_pp(reference, reference + offsets, 0, 1e6) == pytest.approx(3.0, abs=1e-9)
    assert loop.dither_pp(reference, reference + offsets[::-1], 0, 1e6) == pytest.approx(3.0, abs=1e-9)


def test_dither_needs_two_edges():
    with pytest.raises(loop.LoopError):
        loop.dither_pp(reference_edges(8), np.array([10.0]), 0, 1e6)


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

def test_accumulator_change_includes_the_carry():
    fraction = signal([(0, "1000000000"), (2000, "1001011000"), (4000, "0000011000"), (6000, "1111101000")])
    step = signal([(0, "00"), (3000, "01"), (4000, "00"), (5000, "11"), (6000, "00")])
    times, changes = loop.accumulator_updates(fraction, step, 10)
    assert list(times) == [2000, 4000, 6000]
    assert list(changes) == [88, 24 - 600 + 1024, 1000 - 24 - 1024]


def test_accumulator_with_unknown_step_fails():
    fraction = signal([(0, "0000000000"), (2000, "0000000001")])
    with pytest.raises(loop.LoopError):
        loop.accumulator_updates(fraction, signal([(0, "xx")]), 10)


def test_update_against_late_feedback_must_be_negative():
    detections = np.array([0.0, 2000.0])
    late = np.array([5.0, 4.0])
    assert loop.update_signs([2800.0], [-48], detections, late) == (1, 0)
    assert loop.update_signs([2800.0], [48], detections, late) == (1, 1)
    assert loop.update_signs([2800.0], [48], detections, -late) == (1, 0)
    assert loop.update_signs([2800.0], [-48], detections, -late) == (1, 1)


def test_update_inside_the_dead_band_is_not_judged():
    detections = np.array([0.0, 2000.0])
    assert loop.update_signs([2800.0], [48], detections, np.array([0.5, -0.5])) == (0, 0)
    assert loop.update_signs([2800.0], [48], detections, np.array([5.0, -5.0])) == (0, 0)


def test_update_uses_the_pair_before_it():
    detections = np.array([0.0, 2000.0, 4000.0, 6000.0])
    errors = np.array([5.0, 5.0, -5.0, -5.0])
    assert loop.update_signs([2800.0], [-1], detections, errors) == (1, 0)
    assert loop.update_signs([6800.0], [1], detections, errors) == (1, 0)


def test_update_inputs_of_unequal_length_fail():
    with pytest.raises(loop.LoopError):
        loop.update_signs([1.0], [1, 2], [0.0], [1.0])
    with pytest.raises(loop.LoopError):
        loop.update_signs([1.0], [1], [0.0, 1.0], [1.0])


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


def line_waves(tap_of, fine_of, buffer_of=lambda code: 9.0):
    stop = loop.FIT_START_PS + 16 * loop.FIT_WINDOW_PS + T
    entries = np.arange(430.0, stop, T)
    code = np.clip(((entries - loop.FIT_START_PS) // loop.FIT_WINDOW_PS).astype(int), 0, 15)
    data = {"line_in": square(entries, stop)}
    for k in range(1, 16):
        data[f"t{k}"] = square(entries + 20.0 * k, stop)
    taps = entries + np.array([tap_of(c) for c in code])
    data["tap"] = square(taps, stop)
    outs = taps + np.array([fine_of(c) for c in code])
    data["line_out"] = square(outs, stop)
    data["clk_out"] = square(outs + np.array([buffer_of(c) for c in code]), stop)
    return data


def test_line_fit_reads_each_code():
    fit = loop.line_fit(line_waves(lambda c: 20.0 * c + 25.0, lambda c: 18.0 + 1.5 * c), 1, VDD, "test")
    assert fit.tap_ps == pytest.approx([20.0 * c + 25.0 for c in range(16)], abs=0.05)
    assert fit.fine_ps == pytest.approx([18.0 + 1.5 * c for c in range(16)], abs=0.05)
    assert fit.coarse_step_ps == pytest.approx(20.0, abs=0.05)
    assert fit.slew_ps == pytest.approx(0.6 * RAMP_PS, abs=0.05)


def test_line_fit_counts_the_buffer_share():
    fit = loop.line_fit(line_waves(lambda c: 20.0 * c + 25.0, lambda c: 10.0 + 1.0 * c, lambda c: 9.0 + 0.5 * c),
                        1, VDD, "test")
    assert fit.fine_ps == pytest.approx([10.0 + 1.5 * c for c in range(16)], abs=0.05)
    assert fit.fine_ps[15] - fit.fine_ps[0] == pytest.approx(22.5, abs=0.05)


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


def test_accumulator_update_across_a_code_step():
    # Fraction 960 + 128 overflows into one fine code: the VCD writes step 01 as "1".
    fraction = (np.array([0.0, 2000.0]), ["1111000000", "1000000"])
    step = (np.array([0.0, 1000.0, 2000.0]), ["0", "1", "0"])
    times, changes = loop.accumulator_updates(fraction, step, 10)
    assert list(changes) == [128]
