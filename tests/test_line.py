# =============================================================================
# test_line.py -- line bench codes, band rule and delay measurement
# =============================================================================

import math

import numpy as np
import pytest

from chosenedge import line, spice
from chosenedge.line import Code, LineError

PS = 1e-12
PERIOD = line.PERIOD_PS * PS


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def square(highs, lows, start=0.0, step=1 * PS, vdd=0.7):
    """Waveform of alternating high and low pulses (s), with 1 ps edges."""
    times, values = [0.0], [0.0]
    t = start
    for high, low in zip(highs, lows):
        times += [t, t + step, t + high, t + high + step]
        values += [0.0, vdd, vdd, 0.0]
        t += high + low
    times.append(t + 10 * step)
    values.append(0.0)
    return np.array(times), np.array(values)


def bit_waves(t, schedule):
    """Code net waveforms from (start_s, Code) pairs."""
    waves = {bit: np.zeros_like(t) for bit in line.CODE_BITS}
    for index, (start, code) in enumerate(schedule):
        stop = schedule[index + 1][0] if index + 1 < len(schedule) else np.inf
        inside = (t >= start) & (t < stop)
        for bit, value in code.bits().items():
            waves[bit][inside] = 0.7 * value
    return waves


# -----------------------------------------------------------------------------
# Codes
# -----------------------------------------------------------------------------

def test_gray_known_values():
    assert [line.gray(v) for v in range(6)] == [0, 1, 3, 2, 6, 7]
    assert line.gray(15) == 8
    assert [line.from_gray(line.gray(v)) for v in range(16)] == list(range(16))


def test_gray_rejects_out_of_range():
    with pytest.raises(LineError):
        line.gray(16)
    with pytest.raises(LineError):
        line.from_gray(-1)


def test_code_bits():
    bits = Code(2, 5, 9).bits()
    assert (bits["b0"], bits["b1"]) == (0, 1)
    assert [bits[f"s{k}"] for k in range(4)] == [1, 1, 1, 0]
    assert [bits[f"f{k}"] for k in range(4)] == [1, 0, 0, 1]


# -----------------------------------------------------------------------------
# Band rule
# -----------------------------------------------------------------------------

def test_half_period_count():
    assert line.half_period_count(20.0) == 6
    assert line.half_period_count(17.9) == 6
    assert line.half_period_count(17.8) == 7
    assert line.half_period_count(41.0) == 3


def test_choose_band_takes_lightest_qualifying():
    assert line.choose_band([16.5, 21.2, 26.0, 32.1]) == 1
    assert line.choose_band([22.0, 29.0, 34.0, 44.0]) == 0
    assert line.choose_band([10.0, 13.0, 16.0, 19.0]) == 3


def test_choose_band_in_both_orders():
    assert line.choose_band([25.0, 15.0, 15.0, 15.0]) == 0
    assert line.choose_band([15.0, 25.0, 15.0, 15.0]) == 1


@pytest.mark.parametrize("steps", [[10.0, 11.0, 12.0, 13.0], [16.0, 20.0], [float("nan"), 20.0, 25.0, 30.0],
                                   [-20.0, 20.0, 25.0, 30.0]])
def test_choose_band_rejects_bad_steps(steps):
    with pytest.raises(LineError):
        line.choose_band(steps)


# -----------------------------------------------------------------------------
# Code sequences
# -----------------------------------------------------------------------------

def test_coarse_sequence_covers_every_transition():
    codes = line.coarse_sequence(1)
    line.check_steps(codes)
    moves = {(a.coarse, b.coarse) for a, b in zip(codes, codes[1:]) if a.band == b.band}
    assert all((k, k + 1) in moves and (k + 1, k) in moves for k in range(15))
    assert Code(2, 0, 0) in codes and codes[-1] == Code(1, 0, 0)


def test_coarse_sequence_band_three_steps_down():
    assert Code(2, 0, 0) in line.coarse_sequence(3)


def test_fine_sequence_covers_every_transition_and_the_carry():
    codes = line.fine_sequence(0)
    line.check_steps(codes)
    moves = {(a.fine, b.fine) for a, b in zip(codes, codes[1:]) if a.coarse == b.coarse}
    assert all((k, k + 1) in moves and (k + 1, k) in moves for k in range(15))
    carry = Code(0, line.CARRY_COARSE + 1, 16 - line.CARRY_FINE_CODES)
    assert carry in codes


@pytest.mark.parametrize("pair", [(Code(0, 3, 0), Code(0, 5, 0)), (Code(0, 2, 0), Code(1, 2, 0)),
                                  (Code(0, 0, 3), Code(1, 0, 3))])
def test_check_steps_rejects_illegal_changes(pair):
    with pytest.raises(LineError):
        line.check_steps(list(pair))


def test_check_steps_accepts_one_step_and_carry():
    line.check_steps([Code(0, 7, 0), Code(0, 8, 0), Code(0, 0, 0)][:2])
    line.check_steps([Code(0, 0, 0), Code(1, 0, 0)])
    line.check_steps([Code(0, 7, 15), Code(0, 8, 4), Code(0, 7, 15)])


def test_level_pwl():
    text = line.level_pwl([(0, 0), (100.0, 1), (300.0, 1), (500.0, 0)])
    assert text == "pwl(0 0 100p 0 115p {vdd} 500p {vdd} 515p 0)"
    with pytest.raises(LineError):
        line.level_pwl([(0, 0), (100.0, 1), (105.0, 0)])
    with pytest.raises(LineError):
        line.level_pwl([])


# -----------------------------------------------------------------------------
# Tap delays
# -----------------------------------------------------------------------------

def test_previous_edge_known_answer():
    rises = np.array([300.0, 550.0, 800.0]) * PS
    assert line.previous_edge(rises, 620 * PS) == pytest.approx(550 * PS)
    assert line.previous_edge(rises, 801 * PS) == pytest.approx(800 * PS)


def test_previous_edge_rejects_missing_and_far_edges():
    rises = np.array([300.0, 550.0]) * PS
    with pytest.raises(LineError):
        line.previous_edge(rises, 290 * PS)
    with pytest.raises(LineError):
        line.previous_edge(rises, 700 * PS)
    with pytest.raises(LineError):
        line.previous_edge(np.array([]), 700 * PS)


def ideal_taps(step_ps=20.0, edges=6, first=300.0):
    reference = first * PS + np.arange(edges) * PERIOD
    return [reference + k * step_ps * PS for k in range(16)]


def test_trace_back_across_several_periods():
    taps = ideal_taps(step_ps=45.0)
    edge = taps[15][1]
    assert line.trace_back(taps, 15, edge) == pytest.approx(taps[0][1])
    assert line.trace_back(taps, 0, edge) == edge


def test_trace_back_survives_a_lost_first_edge():
    taps = ideal_taps(step_ps=45.0)
    taps[15] = taps[15][1:]
    assert line.trace_back(taps, 15, taps[15][0]) == pytest.approx(taps[0][1])


def test_tap_steps_known_answer():
    taps = ideal_taps()
    taps[8] = taps[8] + 3 * PS
    delays, steps = line.tap_steps(taps)
    assert delays[15] == pytest.approx(300 * PS)
    assert steps[7] == pytest.approx(23 * PS)
    assert steps[8] == pytest.approx(17 * PS)


def test_tap_steps_rejects_missing_taps():
    with pytest.raises(LineError):
        line.tap_steps(ideal_taps()[:15])
    taps = ideal_taps()
    taps[4] = np.array([])
    with pytest.raises(LineError):
        line.tap_steps(taps)


# -----------------------------------------------------------------------------
# Code segments and delays
# -----------------------------------------------------------------------------

def test_code_segments_decode_gray_and_band():
    t = np.arange(0, 2000) * PS
    schedule = [(0.0, Code(1, 5, 3)), (1000 * PS, Code(2, 0, 12))]
    segments = line.code_segments(t, bit_waves(t, schedule), 0.7)
    assert [segment[2] for segment in segments] == [Code(1, 5, 3), Code(2, 0, 12)]
    assert segments[1][0] == pytest.approx(1000 * PS)


def test_code_segments_rejects_missing_bit():
    t = np.arange(0, 100) * PS
    waves = bit_waves(t, [(0.0, Code(0, 0, 0))])
    del waves["s2"]
    with pytest.raises(LineError):
        line.code_segments(t, waves, 0.7)


def synthetic_run(codes, cycles=4, step_ps=20.0, fine_ps=2.0, path_ps=50.0):
    """Edges of an ideal line: tap c at c steps, output path plus fine code times fine_ps."""
    taps = ideal_taps(step_ps=step_ps, edges=cycles * len(codes) + 4)
    segments, out = [], []
    for index, code in enumerate(codes):
        start = index * cycles * PERIOD
        stop = start + cycles * PERIOD
        segments.append((start, stop, code))
    for index, code in enumerate(codes):
        start, stop, _ = segments[index]
        for edge in taps[code.coarse]:
            if start <= edge - 1 * PS < stop:
                out.append(edge + (path_ps + fine_ps * code.fine) * PS)
    return segments, taps, np.sort(np.array(out))


def test_code_delays_known_answer():
    codes = [Code(0, 0, 0), Code(0, 1, 0), Code(0, 1, 7), Code(0, 12, 0)]
    segments, taps, out = synthetic_run(codes)
    delays = line.code_delays(segments, taps, out)
    assert delays[Code(0, 0, 0)] == pytest.approx(50 * PS)
    assert delays[Code(0, 1, 0)] == pytest.approx(70 * PS)
    assert delays[Code(0, 1, 7)] == pytest.approx(84 * PS)
    assert delays[Code(0, 12, 0)] == pytest.approx(290 * PS)


def test_code_delays_skips_edges_before_begin_and_unsettled():
    codes = [Code(0, 3, 0), Code(0, 4, 0)]
    segments, taps, out = synthetic_run(codes)
    delays = line.code_delays(segments, taps, out, begin=segments[1][0])
    assert Code(0, 3, 0) not in delays
    assert delays[Code(0, 4, 0)] == pytest.approx(130 * PS)


def test_code_delays_ignores_a_late_output():
    codes = [Code(0, 2, 0)]
    segments, taps, out = synthetic_run(codes, path_ps=285.0)
    assert line.code_delays(segments, taps, out) == {}


def test_code_delays_takes_a_path_longer_than_two_hundred_ps():
    codes = [Code(0, 2, 0)]
    segments, taps, out = synthetic_run(codes, path_ps=235.0)
    assert line.code_delays(segments, taps, out)[Code(0, 2, 0)] == pytest.approx(275 * PS)


# -----------------------------------------------------------------------------
# Pulse widths
# -----------------------------------------------------------------------------

def test_narrowest_pulse_known_answer():
    t, v = square([125 * PS] * 4, [125 * PS] * 4)
    assert line.narrowest_pulse(t, v, 0.7, 0.0, t[-1]) == pytest.approx(125 * PS, abs=1 * PS)


def test_narrowest_pulse_in_both_orders():
    t, v = square([125 * PS, 90 * PS, 125 * PS], [125 * PS, 125 * PS, 125 * PS])
    assert line.narrowest_pulse(t, v, 0.7, 0.0, t[-1]) == pytest.approx(90 * PS, abs=1 * PS)
    t, v = square([125 * PS, 125 * PS, 125 * PS], [125 * PS, 80 * PS, 125 * PS])
    assert line.narrowest_pulse(t, v, 0.7, 0.0, t[-1]) == pytest.approx(80 * PS, abs=1 * PS)


def test_narrowest_pulse_rejects_empty_window():
    t, v = square([125 * PS] * 2, [125 * PS] * 2)
    with pytest.raises(LineError):
        line.narrowest_pulse(t, v, 0.7, 5e-9, 6e-9)
    with pytest.raises(LineError):
        line.narrowest_pulse(t, np.zeros_like(v), 0.7, 0.0, t[-1])


# -----------------------------------------------------------------------------
# Select edges against the taps' low windows
# -----------------------------------------------------------------------------

def ramp(t, edges, vdd=0.7, width=10 * PS):
    """Level that starts low and flips at each edge time with a linear ramp of width."""
    v = np.zeros_like(t)
    level = 0.0
    for edge in edges:
        target = vdd - level
        share = np.clip((t - edge) / width, 0.0, 1.0)
        v = np.where(t >= edge, level + (target - level) * share, v)
        level = target
    return v


def test_transit_known_answer():
    t = np.arange(0, 400) * PS
    v = ramp(t, [100 * PS], width=20 * PS)
    (start, stop), = line.transit(t, v, 0.7)
    assert start == pytest.approx(101 * PS, abs=1.5 * PS)
    assert stop == pytest.approx(118 * PS, abs=1.5 * PS)


def test_select_edges_span_select_and_complement():
    t = np.arange(0, 1000) * PS
    select = ramp(t, [200 * PS, 600 * PS])
    complement = 0.7 - ramp(t, [215 * PS, 615 * PS])
    windows = line.select_edges(t, select, complement, 0.7)
    assert len(windows) == 2
    start, stop, crossing = windows[0]
    assert crossing == pytest.approx(205 * PS, abs=0.5 * PS)
    assert start == pytest.approx(201 * PS, abs=1.5 * PS)
    assert stop == pytest.approx(224 * PS, abs=1.5 * PS)
    assert line.select_edges(t, select, complement, 0.7, begin=400 * PS)[0][2] == pytest.approx(605 * PS, abs=0.5 * PS)


def test_select_edges_reject_a_missing_complement():
    t = np.arange(0, 1000) * PS
    select = ramp(t, [200 * PS])
    with pytest.raises(LineError):
        line.select_edges(t, select, np.full_like(t, 0.7), 0.7)
    late = 0.7 - ramp(t, [400 * PS])
    with pytest.raises(LineError):
        line.select_edges(t, select, late, 0.7)


def test_low_margin_known_answer():
    rises = np.array([0.0, 250.0, 500.0]) * PS
    falls = np.array([125.0, 375.0]) * PS
    assert line.low_margin(rises, falls, 160 * PS, 200 * PS) == pytest.approx(35 * PS)
    assert line.low_margin(rises, falls, 140 * PS, 240 * PS) == pytest.approx(10 * PS)


def test_low_margin_is_negative_outside_the_window():
    rises = np.array([0.0, 250.0, 500.0]) * PS
    falls = np.array([125.0, 375.0]) * PS
    assert line.low_margin(rises, falls, 230 * PS, 270 * PS) == pytest.approx(-20 * PS)
    assert line.low_margin(rises, falls, 100 * PS, 140 * PS) == pytest.approx(-25 * PS)


def test_low_margin_rejects_missing_edges():
    with pytest.raises(LineError):
        line.low_margin(np.array([]), np.array([]), 100 * PS, 120 * PS)
    with pytest.raises(LineError):
        line.low_margin(np.array([0.0]), np.array([]), 100 * PS, 120 * PS)
    with pytest.raises(LineError):
        line.low_margin(np.array([0.0]), np.array([50 * PS]), 100 * PS, 120 * PS)


def tap_pair(old_fall, new_fall, high=125.0):
    """Rises and falls (s) of two taps over three periods, each with a given first fall."""
    edges = {}
    for tap, fall in ((3, old_fall), (4, new_fall)):
        falls = np.array([fall + k * PERIOD / PS for k in range(3)]) * PS
        edges[tap] = (falls - high * PS, falls)
    return edges


def test_select_margins_take_the_worse_tap_in_both_orders():
    segments = [(0.0, 500 * PS, Code(0, 3, 0)), (500 * PS, 1000 * PS, Code(0, 4, 0))]
    window = [(480 * PS, 500 * PS, 490 * PS)]
    # old tap falls at 400 ps (80 ps before the window), new tap at 470 ps (10 ps before)
    (margin, crossing, old, new), = line.select_margins(window, segments, tap_pair(150.0, 220.0))
    assert margin == pytest.approx(10 * PS)
    assert (old.coarse, new.coarse) == (3, 4)
    # same taps swapped: the old tap is now the late one
    (margin, _, _, _), = line.select_margins(window, segments, tap_pair(220.0, 150.0))
    assert margin == pytest.approx(10 * PS)
    # new tap rises again 5 ps inside the window
    (margin, _, _, _), = line.select_margins(window, segments, tap_pair(150.0, 370.0, high=135.0))
    assert margin == pytest.approx(-15 * PS)


def test_select_margins_reject_edges_without_codes():
    segments = [(0.0, 500 * PS, Code(0, 3, 0))]
    with pytest.raises(LineError):
        line.select_margins([(480 * PS, 500 * PS, 490 * PS)], segments, tap_pair(150.0, 220.0))
    with pytest.raises(LineError):
        line.select_margins([], segments, tap_pair(150.0, 220.0))
    same = [(0.0, 500 * PS, Code(0, 3, 0)), (500 * PS, 1000 * PS, Code(0, 3, 5))]
    with pytest.raises(LineError):
        line.select_margins([(480 * PS, 500 * PS, 490 * PS)], same, tap_pair(150.0, 220.0))


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def test_step_deck_feeds_the_line_through_receiver_and_buffer(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt ce_tap_mux a\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    deck = line.step_deck(0, "step0.dat").splitlines()
    instances = {row.split()[0]: row.split() for row in deck if row[:1] == "X"}
    assert instances["Xrx"][1:3] == ["ref", "ref_rx"]
    assert instances["Xclkbuf"][1:3] == ["ref_rx", "line_in"]
    assert instances["Xref_tree"][2] == "ref"
    assert any(row.startswith(".include") and row.endswith("ce_rx.sp") for row in deck)


def test_step_deck_needs_the_corner_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_HEADER"):
        line.step_deck(0, "step0.dat")
