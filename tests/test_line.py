# =============================================================================
# test_line.py -- line bench codes, band rule and delay measurement
# =============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

from chosenedge import line, loop, spice, waves
from chosenedge.line import Code, LineError
from loopmodel import bands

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

def test_band_notes_give_every_band_and_the_ladder_margins():
    notes = line.band_notes([10.0, 13.4, 17.9, 24.0])
    assert len(notes) == 5
    assert notes[2].startswith("band 2 steps 17.90 ps, -6.9 % from the 19.23 ps boundary, 83.8 fine positions")
    assert notes[3].startswith("band 3 steps 24.00 ps, +24.8 %")
    assert notes[4] == ("band 3 is kept at +24.8 % and band 2 below it lies at -6.9 %, against the 5 % that "
                        "the ladder must keep.")


def test_band_notes_name_a_band_inside_the_margin_in_both_orders():
    kept_short = line.band_notes([15.0, 19.5, 26.0, 35.0])[-1]
    assert kept_short.startswith("band 1 is kept at +1.4 % and band 0 below it lies at -22.0 %")
    assert kept_short.endswith("Band 1 lies inside it.")
    below_short = line.band_notes([18.5, 25.0, 26.0, 35.0])[-1]
    assert below_short.startswith("band 1 is kept at +30.0 % and band 0 below it lies at -3.8 %")
    assert below_short.endswith("Band 0 lies inside it.")
    both = line.band_notes([19.0, 19.5, 26.0, 35.0])[-1]
    assert both.startswith("band 1 is kept at +1.4 % and band 0 below it lies at -1.2 %")
    assert both.endswith("Bands 1 and 0 lie inside it.")


def test_band_notes_of_band_0_have_no_band_below():
    last = line.band_notes([22.0, 29.5, 39.5, 53.0])[-1]
    assert last.startswith("band 0 is kept at +14.4 %, with no band below it")
    assert "inside" not in last


@pytest.mark.parametrize("steps", [[10.0, 11.0, 12.0, 13.0], [16.0, 20.0], [float("nan"), 20.0, 25.0, 30.0],
                                   [-20.0, 20.0, 25.0, 30.0]])
def test_band_notes_reject_bad_steps(steps):
    with pytest.raises(bands.BandError):
        line.band_notes(steps)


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


def order_segments(codes, glitch=None):
    """Segments of 3 periods a code, with a 10 ps glitch code between the first two when given."""
    period = line.PERIOD_PS * PS
    segments, time = [], 0.0
    for k, code in enumerate(codes):
        segments.append((time, time + 3 * period, code))
        time += 3 * period
        if k == 0 and glitch is not None:
            segments.append((time, time + 10 * PS, glitch))
            time += 10 * PS
    return segments


def test_code_order_merges_repeats_and_drops_glitches():
    codes = [Code(1, 7, 7), Code(1, 7, 8), Code(1, 7, 9)]
    segments = order_segments(codes, glitch=Code(1, 7, 15))
    segments.insert(1, (segments[0][1], segments[0][1] + 200 * PS, Code(1, 7, 7)))
    assert line.code_order(segments) == codes
    line.check_order(segments, codes)


@pytest.mark.parametrize("held", [
    [Code(0, 4, 0), Code(0, 6, 0)],                  # a lost load
    [Code(0, 5, 0), Code(0, 4, 0), Code(0, 6, 0)],   # two loads swapped
    [Code(0, 4, 0), Code(0, 5, 0), Code(0, 6, 0), Code(0, 7, 0)],
])
def test_check_order_rejects_a_lost_swapped_or_extra_code(held):
    with pytest.raises(line.LineError, match="the flops held"):
        line.check_order(order_segments(held), [Code(0, 4, 0), Code(0, 5, 0), Code(0, 6, 0)])


def test_check_order_rejects_an_empty_run():
    with pytest.raises(line.LineError, match="held 0 codes"):
        line.check_order([], [Code(0, 4, 0)])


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


@pytest.fixture
def runt_runs(tmp_path):
    """Root and leaf of six periods in the waveform format of a run, and a copy with one garbled row.

    The root has a runt to 40 % of vdd in the low phase from 727 to 850 ps
    and a dip to 70 % in the high phase from 852 to 975 ps. The leaf has a
    20 ps pulse across mid-supply from 531 to 551 ps."""
    vdd = 0.7
    t = np.arange(0.0, 1700.0, 1.0)

    def square():
        v = np.zeros_like(t)
        for k in range(6):
            rise = 100.0 + 250.0 * k
            v += vdd * (np.clip((t - rise) / 2, 0, 1) - np.clip((t - rise - 125.0) / 2, 0, 1))
        return v

    def triangle(centre, half, height):
        return height * np.clip(1 - np.abs(t - centre) / half, 0, None)

    root = square() + triangle(787.0, 10.0, 0.4 * vdd) - triangle(912.0, 10.0, 0.3 * vdd)
    leaf = square() + vdd * (np.clip((t - 530.0) / 2, 0, 1) - np.clip((t - 550.0) / 2, 0, 1))
    clean = tmp_path / "runts.dat"
    np.savetxt(clean, np.column_stack([t * 1e-12, root, leaf]), fmt="%.6e", header="time v(clk_out) v(leaf)",
               comments="")
    rows = clean.read_text().splitlines()
    rows[800] = rows[800].split()[0] + " 3.5e-01 garbled"
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(rows) + "\n")
    return clean, garbled


def test_runt_below_mid_supply_is_an_excursion_and_one_across_it_a_narrow_pulse(runt_runs):
    signals = waves.read_wrdata(runt_runs[0], ["v(clk_out)", "v(leaf)"])
    root, leaf = signals["v(clk_out)"], signals["v(leaf)"]
    # the root's runt rises to 40 % of vdd in a low phase without crossing mid-supply
    assert line.narrowest_pulse(*root, 0.7, 0.0, 1.7e-9) == pytest.approx(125 * PS, abs=1 * PS)
    assert line.phase_excursion(*root, 0.7, 0.0, 1.7e-9) == pytest.approx(0.40, abs=0.01)
    # the leaf's runt crosses it, so it is a 20 ps pulse with clean phases around it
    assert line.narrowest_pulse(*leaf, 0.7, 0.0, 1.7e-9) == pytest.approx(20 * PS, abs=1 * PS)
    assert line.phase_excursion(*leaf, 0.7, 0.0, 1.7e-9) < 0.01


def test_excursion_of_a_dip_in_a_high_phase(runt_runs):
    signals = waves.read_wrdata(runt_runs[0], ["v(clk_out)"])
    # only the phases after the runt: the dip to 70 % of vdd leaves its rail by 30 %
    assert line.phase_excursion(*signals["v(clk_out)"], 0.7, 840 * PS, 1.7e-9) == pytest.approx(0.30, abs=0.01)


def test_garbled_runt_case_fails(runt_runs):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(runt_runs[1], ["v(clk_out)", "v(leaf)"])
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(runt_runs[0], ["v(clk_out)", "v(tap)"])


def glitched(first, second, vdd=0.7):
    """Square wave with a bump of first then second (shares of vdd) away from the rail, in low then high phases."""
    t = np.arange(0, 1500) * PS
    v = ramp(t, [100 * PS + k * 125 * PS for k in range(10)], vdd=vdd, width=2 * PS)
    for centre, share in ((440, first), (690, second)):
        bump = share * vdd * np.clip(1 - np.abs(t / PS - centre) / 10, 0, None)
        v = v + bump if v[centre] < vdd / 2 else v - bump
    return t, v


def test_phase_excursion_takes_the_largest_in_both_orders():
    assert line.phase_excursion(*glitched(0.35, 0.15), 0.7, 0.0, 1.4e-9) == pytest.approx(0.35, abs=0.01)
    assert line.phase_excursion(*glitched(0.15, 0.35), 0.7, 0.0, 1.4e-9) == pytest.approx(0.35, abs=0.01)
    assert line.phase_excursion(*glitched(0.0, 0.0), 0.7, 0.0, 1.4e-9) == pytest.approx(0.0, abs=0.005)


def test_phase_excursion_counts_a_phase_that_never_reaches_its_rail():
    t = np.arange(0, 1000) * PS
    v = 0.42 * (ramp(t, [100 * PS, 300 * PS, 500 * PS, 700 * PS], vdd=1.0, width=2 * PS))
    # highs reach 0.42 V of 0.7 V only: 40 % short of the rail
    assert line.phase_excursion(t, v, 0.7, 0.0, 1e-9) == pytest.approx(0.40, abs=0.005)


def test_phase_excursion_rejects_empty_windows():
    t, v = glitched(0.3, 0.0)
    with pytest.raises(LineError):
        line.phase_excursion(t, v, 0.7, 5e-9, 6e-9)
    with pytest.raises(LineError):
        line.phase_excursion(t, np.zeros_like(v), 0.7, 0.0, t[-1])


# -----------------------------------------------------------------------------
# Leaf phases at a coarse change
# -----------------------------------------------------------------------------

def phase_edges(step, index=4, count=10, high=125.0, low=125.0, shifts=None):
    """Rises and falls (s) of a clock whose edges from rise index on move by step (ps).

    shifts maps an edge name ("r3", "f2") to an extra move (ps)."""
    rises = 1000.0 + 250.0 * np.arange(count)
    falls = rises + high
    rises[index:] += step
    falls[index:] += step
    for name, extra in (shifts or {}).items():
        (rises if name[0] == "r" else falls)[int(name[1:])] += extra
    return rises * PS, falls * PS


@pytest.mark.parametrize("step", [20.0, -20.0, 45.0, -45.0])
def test_change_phases_pass_a_clean_change_of_either_sign(step):
    rises, falls = phase_edges(step)
    changed, others = line.change_phases(rises, falls, rises[4], step * PS)
    assert changed == pytest.approx(0.0, abs=1e-15)
    assert others == pytest.approx([0.0] * 4, abs=1e-15)


def test_change_phases_catch_a_swapped_step_sign():
    rises, falls = phase_edges(-20.0)
    assert line.change_phases(rises, falls, rises[4], 20 * PS)[0] == pytest.approx(-40 * PS)
    rises, falls = phase_edges(20.0)
    assert line.change_phases(rises, falls, rises[4], -20 * PS)[0] == pytest.approx(40 * PS)


def test_change_phases_catch_a_change_in_the_high_phase():
    # the fall before the first new rise moves too, so the high phase takes the step and the low keeps its width
    rises, falls = phase_edges(-20.0, shifts={"f3": -20.0})
    changed, others = line.change_phases(rises, falls, rises[4], -20 * PS)
    assert changed == pytest.approx(20 * PS)
    assert others == pytest.approx([-20 * PS, 0.0, 0.0, 0.0], abs=1e-15)


def test_change_phases_known_cut_and_stretched_high():
    # the fall before the changed low comes 10 ps late: low cut by 10 ps, high before it 10 ps long
    rises, falls = phase_edges(-20.0, shifts={"f3": 10.0})
    changed, others = line.change_phases(rises, falls, rises[4], -20 * PS)
    assert changed == pytest.approx(-10 * PS)
    assert others == pytest.approx([10 * PS, 0.0, 0.0, 0.0], abs=1e-15)


def test_change_phases_against_the_mean_of_both_neighbours():
    # the low after the change is 4 ps longer: the reference low is 2 ps longer
    rises, falls = phase_edges(20.0, shifts={"r5": 4.0, "f5": 4.0, "f6": 4.0, "r6": 4.0})
    changed, others = line.change_phases(rises, falls, rises[4], 20 * PS)
    assert changed == pytest.approx(-2 * PS)
    assert others[2] == pytest.approx(4 * PS)


def test_change_phases_reject_a_missing_rise_or_too_few_phases():
    rises, falls = phase_edges(20.0)
    with pytest.raises(LineError, match="no rise"):
        line.change_phases(rises, falls, falls[4], 20 * PS)
    with pytest.raises(LineError, match="too few"):
        line.change_phases(rises, falls, rises[1], 20 * PS)
    with pytest.raises(LineError, match="too few"):
        line.change_phases(rises, falls, rises[9], 20 * PS)
    with pytest.raises(LineError):
        line.change_phases([], [], rises[4], 20 * PS)


def test_first_rise_at_the_new_delay_in_both_directions():
    line_rises = (1000.0 + 250.0 * np.arange(12)) * PS
    for old, new in ((300.0, 280.0), (280.0, 300.0)):
        # line edges from 2000 ps on go through the new tap
        out = np.array([edge + (new if edge >= 2000 * PS else old) * PS for edge in line_rises])
        found = line.first_rise_at(line_rises, out, 1900 * PS, new * PS, old * PS)
        assert found == pytest.approx(2000 * PS + new * PS)


def test_first_rise_at_fails_without_a_rise_at_the_new_delay():
    line_rises = (1000.0 + 250.0 * np.arange(12)) * PS
    with pytest.raises(LineError, match="no output rise"):
        line.first_rise_at(line_rises, line_rises + 300 * PS, 1900 * PS, 280 * PS, 300 * PS)
    with pytest.raises(LineError):
        line.first_rise_at(line_rises, line_rises + 300 * PS, 1900 * PS, 300 * PS, 300 * PS)
    with pytest.raises(LineError):
        line.first_rise_at([], line_rises + 300 * PS, 1900 * PS, 280 * PS, 300 * PS)


def change_run(coarse_codes, delays_ps, extra_ps=None, tree_ps=60.0, hold=3):
    """Segments, line, root and leaf edges of a clock whose codes change every hold periods.

    A rise takes the code held at its tap edge, 100 ps after its line input
    edge, and a fall the code held 225 ps after it. The changes come 5 ps
    after a line input edge, while the taps are low, so each splits one low
    phase. extra_ps maps a change index to a shift of the rise that ends it."""
    line_rises = 1000.0 + 250.0 * np.arange(hold * len(coarse_codes) + 6)
    changes = [1000.0 + 250.0 * hold * (k + 1) + 5.0 for k in range(len(coarse_codes) - 1)]
    segments, start = [], 0.0
    for code, stop in zip(coarse_codes, changes + [1e6]):
        segments.append((start * PS, stop * PS, Code(0, code, 0)))
        start = stop
    held = lambda time: sum(time > change for change in changes)
    root_rises, root_falls = [], []
    for edge in line_rises:
        index = held(edge + 100.0)
        rise = edge + delays_ps[coarse_codes[index]]
        if extra_ps and index > 0 and held(edge - 25.0) < index:
            rise += extra_ps.get(index - 1, 0.0)
        root_rises.append(rise)
        root_falls.append(edge + 125.0 + delays_ps[coarse_codes[held(edge + 225.0)]])
    delays = {Code(0, code, 0): value * PS for code, value in delays_ps.items()}
    root_rises, root_falls = np.array(root_rises) * PS, np.array(root_falls) * PS
    return (segments, delays, line_rises * PS, root_rises, root_rises + tree_ps * PS,
            root_falls + tree_ps * PS)


def test_change_phase_errors_known_run():
    run = change_run([4, 5, 4, 3], {3: 260.0, 4: 280.0, 5: 301.0})
    changes = line.change_phase_errors(*run)
    assert [(item.old.coarse, item.new.coarse, item.kind) for item in changes] == [(4, 5, "up"), (5, 4, "down"),
                                                                                   (4, 3, "down")]
    assert [item.step / PS for item in changes] == pytest.approx([21.0, -21.0, -20.0])
    for item in changes:
        assert item.changed == pytest.approx(0.0, abs=1e-3 * PS)
        assert item.other == pytest.approx(0.0, abs=1e-3 * PS)


def test_change_phase_errors_find_a_cut_low_phase():
    # the first rise at coarse 4 after 5 to 4 comes 9 ps early, so the high after it is 9 ps long
    run = change_run([4, 5, 4, 3], {3: 260.0, 4: 280.0, 5: 301.0}, extra_ps={1: -9.0})
    changes = line.change_phase_errors(*run)
    assert [item.changed / PS for item in changes] == pytest.approx([0.0, -9.0, 0.0], abs=1e-3)
    assert [item.other / PS for item in changes] == pytest.approx([0.0, 9.0, 0.0], abs=1e-3)


def test_change_phase_errors_skip_before_begin_and_fail_without_delays():
    run = change_run([4, 5, 4], {4: 280.0, 5: 301.0})
    segments, delays, *edges = run
    assert len(line.change_phase_errors(segments, delays, *edges, begin=segments[2][0])) == 1
    with pytest.raises(LineError, match="no coarse change"):
        line.change_phase_errors(segments, delays, *edges, begin=segments[2][0] + PS)
    with pytest.raises(LineError, match="no delay"):
        line.change_phase_errors(segments, {Code(0, 4, 0): 280 * PS}, *edges)
    with pytest.raises(LineError, match="no leaf rise"):
        line.change_phase_errors(segments, delays, *edges[:2], edges[2] + 200 * PS, edges[3] + 200 * PS)


def test_signed_worst_in_both_orders():
    assert line.signed_worst([3.0, -5.0, 4.0]) == -5.0
    assert line.signed_worst([-3.0, 5.0, -4.0]) == 5.0
    assert line.signed_worst([-5.0, 3.0]) == line.signed_worst([3.0, -5.0]) == -5.0
    with pytest.raises(LineError):
        line.signed_worst([])
    with pytest.raises(LineError):
        line.signed_worst([1.0, float("nan")])


def phase_item(old, new, changed, other):
    return line.ChangePhases(Code(0, old, 0), Code(0, new, 0), 0.0, (new - old) * 20 * PS, changed * PS, other * PS)


def test_worst_phases_pick_each_kind_in_both_orders():
    items = [phase_item(3, 2, -12.0, 6.0), phase_item(2, 1, -4.0, -8.0), phase_item(1, 2, 0.5, 1.0),
             phase_item(2, 3, -1.5, 0.0)]
    for order in (items, items[::-1]):
        picks = line.worst_phases(order)
        assert picks["down"][0] == pytest.approx(-12 * PS) and picks["down"][1].old.coarse == 3
        assert picks["up"][0] == pytest.approx(-1.5 * PS) and picks["up"][1].new.coarse == 3
        assert picks["other"][0] == pytest.approx(-8 * PS) and picks["other"][1].old.coarse == 2
    # a run of up changes only has no down pick
    assert set(line.worst_phases(items[2:])) == {"up", "other"}
    with pytest.raises(LineError):
        line.worst_phases([])


# -----------------------------------------------------------------------------
# Fine linearity
# -----------------------------------------------------------------------------

def test_fine_step_ratio_known_answer_in_both_orders():
    steps = [2.0] * 14 + [4.0]
    # 32 ps over 15 steps: the 4 ps step is 1.875 times the mean
    assert line.fine_step_ratio(np.concatenate([[0.0], np.cumsum(steps)])) == pytest.approx(1.875)
    assert line.fine_step_ratio(np.concatenate([[0.0], np.cumsum(steps[::-1])])) == pytest.approx(1.875)
    assert line.fine_step_ratio(np.arange(16) * 1.9) == pytest.approx(1.0)


def test_fine_step_ratio_takes_a_backward_step_by_its_size():
    delays = np.arange(16) * 2.0
    delays[8:] -= 6.0
    # a step of -4 ps among 2 ps steps, against a mean of 24 ps over 15 steps
    assert line.fine_step_ratio(delays) == pytest.approx(2.5)


@pytest.mark.parametrize("delays", [np.arange(15) * 2.0, np.r_[np.arange(15) * 2.0, np.nan], np.arange(16) * -2.0,
                                    np.zeros(16)])
def test_fine_step_ratio_rejects_short_garbled_or_falling_delays(delays):
    with pytest.raises(LineError):
        line.fine_step_ratio(delays)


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
    assert len(line.select_edges(t, select, complement, 0.7, end=400 * PS)) == 1


def test_select_edges_take_a_complement_that_crosses_first():
    t = np.arange(0, 1000) * PS
    select = ramp(t, [230 * PS])
    complement = 0.7 - ramp(t, [200 * PS])
    (start, stop, crossing), = line.select_edges(t, select, complement, 0.7)
    assert crossing == pytest.approx(235 * PS, abs=0.5 * PS)
    assert start == pytest.approx(201 * PS, abs=1.5 * PS)
    assert stop == pytest.approx(239 * PS, abs=1.5 * PS)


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


def test_level_margin_high_window():
    rises = np.array([0.0, 250.0, 500.0]) * PS
    falls = np.array([125.0, 375.0]) * PS
    assert line.level_margin(rises, falls, 280 * PS, 300 * PS, high=True) == pytest.approx(30 * PS)
    assert line.level_margin(rises, falls, 280 * PS, 300 * PS, high=False) == pytest.approx(-(375 - 280) * PS)
    assert line.level_margin(rises, falls, 160 * PS, 200 * PS, high=False) == pytest.approx(35 * PS)


# -----------------------------------------------------------------------------
# Select latches of the tap mux
# -----------------------------------------------------------------------------

def test_changed_level_known_values():
    assert line.changed_level(0, 1) == 0
    assert line.changed_level(2, 1) == 1
    assert line.changed_level(3, 4) == 2
    assert line.changed_level(8, 7) == 3
    assert line.changed_level(14, 13) == 1
    with pytest.raises(LineError):
        line.changed_level(3, 5)
    with pytest.raises(LineError):
        line.changed_level(6, 6)


def test_path_pair_and_inputs_carry_the_old_and_new_taps():
    assert line.path_pair(14, 1) == 2
    assert line.pair_inputs(1, 2) == ("xmux.m0_4", "xmux.m0_5")
    assert line.path_pair(7, 3) == 0
    assert line.pair_inputs(3, 0) == ("xmux.m2_0", "xmux.m2_1")
    assert line.pair_inputs(0, 0) == ("line_in", "t1")
    assert line.pair_inputs(0, 1) == ("t3", "t2")
    assert line.pair_inputs(0, 7) == ("t11", "t10")
    for old in range(15):
        level = line.changed_level(old, old + 1)
        if level == 0:
            taps = set(line.pair_inputs(0, line.path_pair(old, 0)))
            assert taps == {"line_in" if old == 0 else f"t{old}", f"t{old + 1}"}
        assert line.path_pair(old, level) == line.path_pair(old + 1, level)
    with pytest.raises(LineError):
        line.pair_inputs(2, 2)
    with pytest.raises(LineError):
        line.pair_selects(3, 1)
    with pytest.raises(LineError):
        line.pair_inputs(4, 0)
    with pytest.raises(LineError):
        line.path_pair(5, 4)


def test_pair_inputs_match_the_select_latches_of_the_netlist():
    inputs = {}
    for row in spice.circuit("ce_tap_mux").read_text().splitlines():
        words = row.split()
        if words and words[0].startswith("Xl"):
            inputs[words[0][2:]] = words[1:3]
    for level, count in enumerate(line.PAIR_COUNTS):
        for pair in range(count):
            first, second = line.pair_inputs(level, pair)
            wanted = [net.removeprefix("xmux.") for net in (first, second)]
            wanted = ["t0" if net == "line_in" else net for net in wanted]
            assert inputs[f"{level}_{pair}"] == wanted
    assert len(inputs) == sum(line.PAIR_COUNTS)


def test_latch_probes_name_every_select_and_stage_output():
    probes = line.latch_probes()
    assert len(probes) == len(set(probes)) == 2 * 15 + 15
    assert "xmux.s2b_1" in probes and "xmux.m1_3" in probes and "xmux.m3" in probes and "t3" not in probes
    for level, count in enumerate(line.PAIR_COUNTS[:-1]):
        for pair in range(count):
            assert line.stage_output(level, pair) in probes
            assert line.stage_output(level, pair) in line.pair_inputs(level + 1, pair // 2)


def test_stage_output_names():
    assert line.stage_output(0, 5) == "xmux.m0_5"
    assert line.stage_output(2, 1) == "xmux.m2_1"
    assert line.stage_output(3, 0) == "xmux.m3"
    with pytest.raises(LineError):
        line.stage_output(3, 1)
    with pytest.raises(LineError):
        line.stage_output(1, 4)


def latch_case(select_at, safe_from, safe_to, other_from, other_to, high=False, level=0, change=500.0,
               settled=(520.0, 720.0), output_high=None):
    """Segments, latched select waves, stage output and pair input edges for one coarse change.

    The change is 4 to 5 (level 0, pair 3, taps t4 and t5) or 5 to 6 (level 1,
    pair 1). Each input is at its safe level from safe_from to safe_to and
    from other_from to other_to (ps), one interval per input. The stage output
    is within 10 % of its rail from settled[0] to settled[1] (ps): the high
    rail at even levels unless output_high says otherwise."""
    old, new = (4, 5) if level == 0 else (5, 6)
    pair = line.path_pair(old, level)
    t = np.arange(0, 2000) * PS
    select = ramp(t, [select_at * PS])
    complement = 0.7 - ramp(t, [(select_at + 4) * PS])
    output = ramp(t, [(settled[0] - 9) * PS, (settled[1] - 1) * PS])
    if not (level % 2 == 0 if output_high is None else output_high):
        output = 0.7 - output
    segments = [(0.0, change * PS, Code(0, old, 0)), (change * PS, 2000 * PS, Code(0, new, 0))]
    edges = {}
    for net, (enter, leave) in zip(line.pair_inputs(level, pair), ((safe_from, safe_to), (other_from, other_to))):
        into = np.array([enter - 250.0, enter, enter + 250.0]) * PS
        out_of = np.array([leave - 250.0, leave, leave + 250.0]) * PS
        edges[net] = (out_of, into) if not high else (into, out_of)
    return {(level, pair): (t, select, complement)}, {(level, pair): (t, output)}, segments, edges


def test_select_margins_known_answer():
    selects, outputs, segments, edges = latch_case(600.0, 560.0, 680.0, 570.0, 690.0)
    move, = line.select_margins(selects, outputs, segments, edges, 0.7)
    # moves from 601 to 613 ps: 31 ps after the later entry, 67 ps before the earlier exit
    assert move.margin == pytest.approx(31 * PS, abs=1.5 * PS)
    assert move.inputs == pytest.approx(31 * PS, abs=1.5 * PS)
    # 81 ps after the output settled at 520 ps
    assert move.output == pytest.approx(81 * PS, abs=1.5 * PS)
    assert move.settled == pytest.approx(520 * PS, abs=0.5 * PS)
    assert move.crossing == pytest.approx(605 * PS, abs=0.5 * PS)
    assert (move.old.coarse, move.new.coarse, move.level, move.pair) == (4, 5, 0, 3)
    assert move.arrival == pytest.approx(500 * PS)
    # the code arrived in the shut window of 320 to 430 ps and moved in the one from 570 to 680 ps
    assert np.array(move.arrival_window) / PS == pytest.approx([320.0, 430.0])
    assert np.array(move.move_window) / PS == pytest.approx([570.0, 680.0])
    assert not move.open_at_arrival


def test_select_margins_take_the_worse_input_in_both_orders():
    selects, outputs, segments, edges = latch_case(600.0, 590.0, 700.0, 560.0, 640.0)
    first, = line.select_margins(selects, outputs, segments, edges, 0.7)
    selects, outputs, segments, edges = latch_case(600.0, 560.0, 640.0, 590.0, 700.0)
    second, = line.select_margins(selects, outputs, segments, edges, 0.7)
    # the input entering at 590 ps leaves 10 ps, the one leaving at 640 ps 27 ps
    assert first.margin == pytest.approx(10 * PS, abs=1.5 * PS)
    assert second.margin == pytest.approx(first.margin, abs=0.1 * PS)


def test_select_margins_high_window_at_odd_levels():
    selects, outputs, segments, edges = latch_case(600.0, 570.0, 690.0, 580.0, 700.0, high=True, level=1)
    move, = line.select_margins(selects, outputs, segments, edges, 0.7)
    assert move.margin == pytest.approx(20 * PS, abs=1.5 * PS)
    assert (move.old.coarse, move.new.coarse, move.level, move.pair) == (5, 6, 1, 1)
    # the same edges read as low windows put the select outside them
    selects, outputs, segments, edges = latch_case(600.0, 570.0, 690.0, 580.0, 700.0, high=False, level=1)
    move, = line.select_margins(selects, outputs, segments, edges, 0.7)
    assert move.margin < 0


def test_select_margins_negative_when_the_select_moves_late():
    selects, outputs, segments, edges = latch_case(675.0, 560.0, 680.0, 570.0, 690.0)
    move, = line.select_margins(selects, outputs, segments, edges, 0.7)
    assert move.margin == pytest.approx(-8 * PS, abs=1.5 * PS)


def test_select_margins_negative_when_written_before_the_output_settles():
    # inputs safe from 570 ps, output settled only at 620 ps: the move at 601 ps is 19 ps early
    selects, outputs, segments, edges = latch_case(600.0, 560.0, 680.0, 570.0, 690.0, settled=(620.0, 720.0))
    move, = line.select_margins(selects, outputs, segments, edges, 0.7)
    assert move.output == pytest.approx(-19 * PS, abs=1.5 * PS)
    assert move.margin == pytest.approx(move.output)
    assert move.inputs == pytest.approx(31 * PS, abs=1.5 * PS)
    assert move.settled == pytest.approx(620 * PS, abs=0.5 * PS)


def test_select_margins_take_the_worse_of_inputs_and_output_in_both_orders():
    # output 11 ps, inputs 31 ps
    selects, outputs, segments, edges = latch_case(600.0, 560.0, 680.0, 570.0, 690.0, settled=(590.0, 720.0))
    move, = line.select_margins(selects, outputs, segments, edges, 0.7)
    assert move.margin == pytest.approx(11 * PS, abs=1.5 * PS)
    # inputs 11 ps, output 31 ps
    selects, outputs, segments, edges = latch_case(600.0, 560.0, 680.0, 590.0, 690.0, settled=(570.0, 720.0))
    move, = line.select_margins(selects, outputs, segments, edges, 0.7)
    assert move.margin == pytest.approx(11 * PS, abs=1.5 * PS)
    assert move.output == pytest.approx(31 * PS, abs=1.5 * PS)


def test_select_margins_negative_when_the_output_leaves_during_the_move():
    # the output leaves its rail at 608 ps, 5 ps before the move ends at 613 ps
    selects, outputs, segments, edges = latch_case(600.0, 560.0, 680.0, 570.0, 690.0, settled=(520.0, 608.0))
    move, = line.select_margins(selects, outputs, segments, edges, 0.7)
    assert move.output == pytest.approx(-5 * PS, abs=1.5 * PS)


def test_select_margins_hold_the_output_to_its_own_rail():
    # at level 1 the stage output settles low; a high one never settles there
    selects, outputs, segments, edges = latch_case(600.0, 570.0, 690.0, 580.0, 700.0, high=True, level=1)
    move, = line.select_margins(selects, outputs, segments, edges, 0.7)
    assert move.output == pytest.approx(81 * PS, abs=1.5 * PS)
    selects, outputs, segments, edges = latch_case(600.0, 570.0, 690.0, 580.0, 700.0, high=True, level=1,
                                                   output_high=True)
    move, = line.select_margins(selects, outputs, segments, edges, 0.7)
    # low again only from 728 ps, 127 ps after the move started
    assert move.output == pytest.approx(-127 * PS, abs=1.5 * PS)


def test_select_margins_reject_a_missing_or_unsettled_output():
    selects, outputs, segments, edges = latch_case(600.0, 560.0, 680.0, 570.0, 690.0)
    with pytest.raises(LineError, match="no stage output"):
        line.select_margins(selects, {}, segments, edges, 0.7)
    (t, _), = outputs.values()
    flat = {key: (t, np.zeros_like(t)) for key in outputs}
    with pytest.raises(LineError, match="never settles"):
        line.select_margins(selects, flat, segments, edges, 0.7)


def test_select_margins_skip_changes_before_begin_and_band_changes():
    selects, outputs, segments, edges = latch_case(600.0, 560.0, 680.0, 570.0, 690.0)
    with pytest.raises(LineError, match="no coarse change"):
        line.select_margins(selects, outputs, segments, edges, 0.7, begin=550 * PS)
    band = [(0.0, 500 * PS, Code(0, 4, 0)), (500 * PS, 2000 * PS, Code(1, 4, 0))]
    with pytest.raises(LineError, match="no coarse change"):
        line.select_margins(selects, outputs, band, edges, 0.7)


def test_select_margins_reject_a_missing_or_doubled_edge():
    selects, outputs, segments, edges = latch_case(600.0, 560.0, 680.0, 570.0, 690.0)
    # latched edge later than the limit after the code change
    late, _, _, _ = latch_case(500.0 + line.LATCH_LIMIT / PS + 20, 560.0, 680.0, 570.0, 690.0)
    with pytest.raises(LineError, match="0 latched"):
        line.select_margins(late, outputs, segments, edges, 0.7)
    # the select flips and flips back
    (t, select, complement), = selects.values()
    twice = {key: (t, ramp(t, [600 * PS, 700 * PS]), 0.7 - ramp(t, [604 * PS, 704 * PS])) for key in selects}
    with pytest.raises(LineError, match="2 latched"):
        line.select_margins(twice, outputs, segments, edges, 0.7)
    # no waves of the pair on the path, or no edges of one of its inputs
    with pytest.raises(LineError):
        line.select_margins({(0, 2): (t, select, complement)}, outputs, segments, edges, 0.7)
    with pytest.raises(LineError):
        line.select_margins(selects, outputs, segments, {"t4": edges["t4"]}, 0.7)
    # an input that is never at its safe level
    with pytest.raises(LineError):
        line.select_margins(selects, outputs, segments, {"t4": (np.array([]), np.array([])), "t5": edges["t5"]},
                            0.7)


def test_select_margins_mark_a_code_that_arrives_in_an_open_window():
    # windows 570 to 680 ps; the code arrives at 590 ps, 20 ps after the window opened
    selects, outputs, segments, edges = latch_case(600.0, 560.0, 680.0, 570.0, 690.0, change=590.0)
    move, = line.select_margins(selects, outputs, segments, edges, 0.7)
    assert move.open_at_arrival
    assert np.array(move.arrival_window) / PS == pytest.approx([570.0, 680.0])


def test_pair_windows_known_answer_in_both_orders():
    first = (np.array([100.0, 350.0]) * PS, np.array([200.0, 450.0]) * PS)     # low from 200 to 350 ps
    second = (np.array([120.0, 380.0]) * PS, np.array([230.0, 470.0]) * PS)    # low from 230 to 380 ps
    assert np.array(line.pair_windows(first, second, high=False)) / PS == pytest.approx(np.array([[230.0, 350.0]]))
    assert np.array(line.pair_windows(second, first, high=False)) / PS == pytest.approx(np.array([[230.0, 350.0]]))
    # high from 100 to 200 and 350 to 450 ps against 120 to 230 and 380 to 470 ps
    assert np.array(line.pair_windows(first, second, high=True)) / PS == pytest.approx(np.array([[120.0, 200.0],
                                                                                                  [380.0, 450.0]]))
    assert line.pair_windows((np.array([]), np.array([])), second, high=False) == []


def test_rail_intervals_known_answer():
    t = np.arange(0, 400) * PS
    v = ramp(t, [100 * PS, 300 * PS], width=20 * PS)
    # 0.63 V is reached 18 ps into the rise and left 2 ps into the fall
    (enter, leave), = line.rail_intervals(t, v, 0.7, high=True)
    assert enter == pytest.approx(118 * PS, abs=0.1 * PS)
    assert leave == pytest.approx(302 * PS, abs=0.1 * PS)
    low = line.rail_intervals(t, v, 0.7, high=False)
    assert np.array(low) / PS == pytest.approx(np.array([[0.0, 102.0], [318.0, 399.0]]), abs=0.1)
    with pytest.raises(LineError):
        line.rail_intervals(t, v[:-1], 0.7, high=True)


def test_settle_margin_known_answers():
    intervals = [(100 * PS, 200 * PS), (350 * PS, 450 * PS)]
    assert line.settle_margin(intervals, 130 * PS, 150 * PS) == pytest.approx((30 * PS, 100 * PS))
    assert line.settle_margin(intervals, 180 * PS, 210 * PS) == pytest.approx((-10 * PS, 100 * PS))
    assert line.settle_margin(intervals, 300 * PS, 320 * PS) == pytest.approx((-50 * PS, 350 * PS))
    with pytest.raises(LineError):
        line.settle_margin(intervals, 460 * PS, 470 * PS)
    with pytest.raises(LineError):
        line.settle_margin([], 100 * PS, 120 * PS)


def test_arrival_notes_place_each_code_in_its_window():
    selects, outputs, segments, edges = latch_case(600.0, 560.0, 680.0, 570.0, 690.0, change=590.0)
    inside, = line.select_margins(selects, outputs, segments, edges, 0.7)
    selects, outputs, segments, edges = latch_case(600.0, 560.0, 680.0, 570.0, 690.0, settled=(620.0, 720.0))
    early, = line.select_margins(selects, outputs, segments, edges, 0.7)
    notes = line.arrival_notes([inside, early])
    assert len(notes) == 3
    assert notes[0].startswith("coarse  4 to  5 L0 p3: code   20.0 ps into a 110.0 ps window, open; select   31.")
    assert "+81.0 ps after the output settled,  +66.0 ps before" in notes[0]
    assert notes[1].startswith("coarse  4 to  5 L0 p3: code  180.0 ps into a 110.0 ps window, shut; select  281.")
    assert "-19.0 ps after the output settled" in notes[1]
    assert notes[2] == "1 of 2 coarse codes arrived inside an open window of their pair"


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def corner_files(tmp_path, monkeypatch, cells):
    """A stand-in corner header and leaf netlist holding cells, as signoff would name them."""
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("".join(f".subckt {cell} a\n.ends\n" for cell in cells))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))


def test_step_deck_feeds_the_line_through_receiver_and_buffer(tmp_path, monkeypatch):
    corner_files(tmp_path, monkeypatch, ["ce_tap_mux"])
    deck = line.step_deck(0, "step0.dat").splitlines()
    instances = {row.split()[0]: row.split() for row in deck if row[:1] == "X"}
    assert instances["Xrx"][1:3] == ["ref", "ref_rx"]
    assert instances["Xclkbuf"][1:3] == ["ref_rx", "ref_buf"]
    assert instances["Xline_gate"][1:4] == ["ref_buf", "vdd", "line_in"]
    assert instances["Xref_tree"][2] == "ref"
    assert any(row.startswith(".include") and row.endswith("ce_rx.sp") for row in deck)


def mux_ports(deck):
    """Ports of the tap mux instance by name, in the order of ce_tap_mux's port list."""
    names = [f"t{k}" for k in range(16)] + [f"s{k}" for k in range(4)] + ["en", "out", "vdd", "vss"]
    words = next(row.split() for row in deck.splitlines() if row.startswith("Xmux "))
    assert words[-1] == "ce_tap_mux" and len(words) == len(names) + 2
    return dict(zip(names, words[1:-1]))


def test_every_deck_wires_the_tap_mux_alike(tmp_path, monkeypatch):
    corner_files(tmp_path, monkeypatch, ["ce_rx", "ce_clkbuf", "ce_line_gate"])
    step = mux_ports(line.step_deck(0, "step0.dat"))
    retime = mux_ports(line.retime_deck([Code(0, 3, 0), Code(0, 4, 0)], "run.dat", "en", 0.7)[0])
    powerup = mux_ports(line.powerup_deck("powerup.dat", 0.7)[0])
    for ports in (step, retime, powerup):
        assert (ports["t0"], ports["t15"], ports["out"], ports["vdd"], ports["vss"]) == ("line_in", "t15", "tap",
                                                                                        "vdd", "0")
    assert (retime["s0"], retime["s3"], step["s0"]) == ("q_s0", "q_s3", "c_s0")
    # static codes pass both latches, running codes wait for the windows
    assert (step["en"], retime["en"], powerup["en"]) == ("0", "vdd", "en")


def test_step_deck_needs_the_corner_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_HEADER"):
        line.step_deck(0, "step0.dat")


def test_retime_deck_probes_the_latched_selects_and_pair_inputs(tmp_path, monkeypatch):
    corner_files(tmp_path, monkeypatch, ["ce_rx", "ce_clkbuf"])
    deck, _, _ = line.retime_deck([Code(0, 3, 0), Code(0, 4, 0)], "run.dat", "latches", 0.7)
    written = next(row for row in deck.splitlines() if row.startswith("wrdata")).split()[2:]
    for level, count in enumerate(line.PAIR_COUNTS):
        for pair in range(count):
            for net in line.pair_selects(level, pair) + line.pair_inputs(level, pair):
                assert f"v({net})" in written


def test_retime_deck_changes_each_code_between_two_gate_pulses(tmp_path, monkeypatch):
    corner_files(tmp_path, monkeypatch, ["ce_rx", "ce_clkbuf"])
    codes = [Code(0, 7, 0), Code(0, 7, 1), Code(0, 7, 0)]
    deck, toggles, stop = line.retime_deck(codes, "run.dat", "lag", 0.7)
    assert len(toggles) == 2
    assert toggles[1] - toggles[0] == pytest.approx(line.LOAD_CYCLES * line.PERIOD_PS)
    source = next(row for row in deck.splitlines() if row.startswith("Vf0 "))
    lag = line.CODE_LAG_CYCLES * line.PERIOD_PS
    assert f"{toggles[0] + lag:g}p 0 " in source and f"{toggles[1] + lag:g}p {{vdd}} " in source
    # the previous pulse ends 3.5 cycles after its toggle, the next starts 2 cycles after its own
    assert line.LOAD_CYCLES * line.PERIOD_PS + lag > 3.5 * line.PERIOD_PS + line.CODE_EDGE_PS
    assert lag + line.CODE_EDGE_PS < 2 * line.PERIOD_PS


def test_runs_start_at_their_first_code():
    assert line.coarse_sequence(0)[:3] == [Code(0, 0, 0), Code(0, 1, 0), Code(0, 2, 0)]
    fine = line.fine_sequence(2)
    assert fine[:2] == [Code(2, line.CARRY_COARSE, 0), Code(2, line.CARRY_COARSE, 1)]
    assert line.fine_sequence(1, coarse=1)[0] == Code(1, 1, 0)


def test_retime_deck_starts_the_flops_and_latches_at_the_first_code(tmp_path, monkeypatch):
    corner_files(tmp_path, monkeypatch, ["ce_rx", "ce_clkbuf"])
    deck, _, _ = line.retime_deck([Code(2, 7, 5), Code(2, 7, 6)], "run.dat", "start", 0.7)
    states = " ".join(row for row in deck.splitlines() if row.startswith(".ic"))
    # coarse 7 is Gray 0100: level 2 selects high, the others low
    assert "v(xmux.s2_0)=0.7" in states and "v(xmux.s2b_1)=0" in states
    assert "v(xmux.s0_3)=0 " in states and "v(xmux.s3b_0)=0.7" in states
    # band 2 and fine 5 in the code flops
    assert "v(xretime.x_b1)=0.7" in states and "v(xretime.x_b0)=0 " in states
    assert "v(xretime.x_f0)=0.7" in states and "v(xretime.x_f1)=0 " in states
    assert "v(xretime.xb_f2)=0" in states and "v(xretime.x_s2)=0.7" in states


# -----------------------------------------------------------------------------
# Power-up run
# -----------------------------------------------------------------------------

def reset_states(vdd=0.7, code=line.RESET_CODE):
    """Select and complement voltages of every latch holding code."""
    gray_code = line.gray(code.coarse)
    states = {}
    for level, count in enumerate(line.PAIR_COUNTS):
        bit = gray_code >> level & 1
        for pair in range(count):
            states[(level, pair)] = (bit * vdd, (1 - bit) * vdd)
    return states


def test_latches_at_the_reset_codes_pass():
    assert line.latch_errors(reset_states(), line.RESET_CODE, 0.7) == []


def test_a_latch_at_the_other_select_is_found():
    states = reset_states()
    states[(2, 0)] = (0.7, 0.0)
    assert [(level, pair) for level, pair, _, _ in line.latch_errors(states, line.RESET_CODE, 0.7)] == [(2, 0)]


def test_latch_state_follows_the_code_it_is_judged_against():
    # coarse 1 is Gray 0001: every level-0 latch selects 1
    states = reset_states(code=Code(0, 1, 0))
    assert line.latch_errors(states, Code(0, 1, 0), 0.7) == []
    assert len(line.latch_errors(states, line.RESET_CODE, 0.7)) == 8


def test_swapped_select_and_complement_are_found():
    states = reset_states()
    select, complement = states[(3, 0)]
    states[(3, 0)] = (complement, select)
    assert len(line.latch_errors(states, line.RESET_CODE, 0.7)) == 1


def test_a_latch_between_the_rails_is_found():
    states = reset_states()
    states[(1, 3)] = (0.2, 0.7)
    assert len(line.latch_errors(states, line.RESET_CODE, 0.7)) == 1


def test_latch_state_missing_or_garbled_fails():
    states = reset_states()
    del states[(0, 5)]
    with pytest.raises(LineError):
        line.latch_errors(states, line.RESET_CODE, 0.7)
    states = reset_states()
    states[(0, 5)] = (float("nan"), 0.7)
    with pytest.raises(LineError):
        line.latch_errors(states, line.RESET_CODE, 0.7)


def test_paired_delays_known_answer():
    line_edges = np.array([1000.0, 1250.0, 1500.0, 1750.0]) * PS
    out_edges = line_edges + np.array([152.5, 150.0, 150.1, 149.9]) * PS
    delays = line.paired_delays(line_edges, out_edges, 900 * PS, 1600 * PS)
    assert delays / PS == pytest.approx([152.5, 150.0, 150.1])


def test_paired_delays_skip_edges_before_the_start():
    line_edges = np.array([600.0, 1000.0, 1250.0]) * PS
    out_edges = np.array([750.0, 1150.0, 1400.0]) * PS
    assert line.paired_delays(line_edges, out_edges, 900 * PS, 2000 * PS) / PS == pytest.approx([150.0, 150.0])


def test_paired_delays_with_a_lost_output_edge_fail():
    line_edges = np.array([1000.0, 1250.0, 1500.0]) * PS
    with pytest.raises(LineError):
        line.paired_delays(line_edges, np.array([1150.0, 1400.0]) * PS, 900 * PS, 2000 * PS)


def test_paired_delays_with_swapped_edges_fail():
    line_edges = np.array([1000.0, 1250.0]) * PS
    with pytest.raises(LineError):
        line.paired_delays(line_edges + 150 * PS, line_edges, 900 * PS, 2000 * PS)


def test_paired_delays_with_an_extra_output_edge_fail():
    # a runt out of the first pulse shifts every later pairing by one edge
    line_edges = np.array([1000.0, 1250.0, 1500.0]) * PS
    out_edges = np.array([1030.0, 1150.0, 1400.0, 1650.0]) * PS
    with pytest.raises(LineError):
        line.paired_delays(line_edges, out_edges, 900 * PS, 2000 * PS)


def test_paired_delays_without_line_edges_fail():
    with pytest.raises(LineError):
        line.paired_delays(np.array([]), np.array([1150.0]) * PS, 900 * PS, 2000 * PS)


def test_delay_departure_takes_the_largest_either_way():
    assert line.delay_departure([152.0, 149.0], [150.0, 150.0]) == pytest.approx(2.0)
    assert line.delay_departure([149.0, 152.0], [150.0, 150.0]) == pytest.approx(2.0)
    assert line.delay_departure([147.0, 151.0], [149.0, 151.0]) == pytest.approx(3.0)


def test_delay_departure_without_edges_fails():
    with pytest.raises(LineError):
        line.delay_departure([], [150.0])
    with pytest.raises(LineError):
        line.delay_departure([150.0], [])


def test_code_edge_delays_keep_their_window():
    # tap k rises k x 20 ps after the line input; the output 100 ps after tap 1
    starts = [1000 + 250 * k for k in range(8)]
    taps = [np.array([s + 20.0 * k for s in starts]) * PS for k in range(16)]
    out = np.array([s + 120.0 for s in starts]) * PS
    segments = [(0.0, 1400 * PS, Code(0, 0, 0)), (1400 * PS, 4000 * PS, Code(0, 1, 0))]
    delays = line.code_edge_delays(segments, taps, out, Code(0, 1, 0), 1400 * PS, 2300 * PS)
    # settled half a period after the change, and out before the window ends
    assert delays / PS == pytest.approx([120.0, 120.0])
    with pytest.raises(LineError):
        line.code_edge_delays(segments, taps, out, Code(0, 2, 0), 0.0, 4000 * PS)


def test_wrong_states_start_every_latch_away_from_reset():
    terms = dict(term.split("=") for term in line.wrong_states(0.7).split()[1:])
    values = {node[2:-1]: float(value) for node, value in terms.items()}
    gray_code = line.gray(line.RESET_CODE.coarse)
    for level, count in enumerate(line.PAIR_COUNTS):
        for pair in range(count):
            for select, complement in (line.pair_selects(level, pair), loop.shadow_nodes(level, pair)):
                assert values[select] == pytest.approx(0.7 * (1 - (gray_code >> level & 1)))
                assert values[complement] == pytest.approx(0.7 * (gray_code >> level & 1))
    assert all(values[f"xretime.x_{bit}"] == pytest.approx(0.7) for bit in line.CODE_BITS)
    assert values["xretime.q2"] != values["xretime.q3"]


def test_wrong_states_name_nodes_of_the_cells():
    text = "".join((spice.ROOT / "circuits" / name).read_text() for name in ("ce_tap_mux.sp", "ce_code_retime.sp"))
    for term in line.wrong_states(0.7).split()[1:]:
        node = term.split("=")[0][2:-1].split(".")[-1]
        assert f" {node} " in text


def test_powerup_plan_releases_reset_before_en_and_loads_one_step():
    plan = line.powerup_plan()
    assert plan.release < plan.en_rise < plan.toggle < plan.en_drop < plan.en_return < plan.stop
    assert plan.toggle + line.RETIME_CYCLES * line.PERIOD_PS < plan.en_drop
    line.check_steps([line.RESET_CODE, plan.code])
    assert plan.code != line.RESET_CODE


def test_powerup_deck_drives_en_and_rst_n_and_probes_the_flops(tmp_path, monkeypatch):
    corner_files(tmp_path, monkeypatch, ["ce_rx", "ce_clkbuf", "ce_line_gate"])
    deck, plan = line.powerup_deck("powerup.dat", 0.7)
    rows = deck.splitlines()
    instances = {row.split()[0]: row.split() for row in rows if row[:1] == "X"}
    assert instances["Xline_gate"][1:4] == ["ref_buf", "en", "line_in"]
    retime = instances["Xretime"]
    assert retime[retime.index("load") + 1] == "rst_n"
    assert any(row.startswith(".ic ") for row in rows)
    written = next(row for row in rows if row.startswith("wrdata")).split()[2:]
    for net in ("en", "xretime.gclk", "leaf", "clk_out") + tuple(line.latch_probes()):
        assert f"v({net})" in written
    assert plan == line.powerup_plan()


def test_judge_powerup_without_its_waveforms_fails(tmp_path):
    with pytest.raises(Exception):
        line.judge_powerup(tmp_path / "powerup.dat", line.powerup_plan(), 0.7, 8 * PS)
    (tmp_path / "powerup.dat").write_text("time v(line_in)\n0 0\n1e-12 zero\n")
    with pytest.raises(Exception):
        line.judge_powerup(tmp_path / "powerup.dat", line.powerup_plan(), 0.7, 8 * PS)


def pulses(rises, high, t, vdd=0.7, edge=2.0):
    """Waveform (s) of pulses of width high (ps) rising at rises (ps), with 2 ps edges."""
    v = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t / PS - rise) / edge, 0, 1)
        down = np.clip((t / PS - rise - high) / edge, 0, 1)
        v += vdd * (up - down)
    return v


def powerup_waves(tmp_path, first_late=0.0, wrong_latch=False, early_pulse=False, drop=None, short=None,
                  early_output=False):
    """A power-up run's waveform file: the line opens on en, walks to coarse 1 and stops while en is low."""
    vdd = 0.7
    plan = line.powerup_plan()
    t = np.arange(0.0, plan.stop + 1.0, 0.5) * PS
    starts = [1000.0 + 250.0 * k for k in range(10)] + [4250.0 + 250.0 * k for k in range(4)]
    change = 2330.0
    columns = {"line_in": pulses(starts, 125.0, t)}
    for k in range(1, 16):
        columns[f"t{k}"] = pulses([s + 15.0 * k for s in starts], 125.0, t)
    outs = [s + (100.0 if s < change else 115.0) for s in starts]
    outs[0] += first_late
    columns["clk_out"] = pulses(outs, 125.0, t)
    columns["leaf"] = pulses([o + 50.0 for o in outs], 125.0, t)
    if short:
        # one 60 ps high pulse at the root or the leaf
        edges = [o + (50.0 if short == "leaf" else 0.0) for o in outs]
        columns[short] = pulses(edges[:5] + edges[6:], 125.0, t) + pulses([edges[5]], 60.0, t)
    for bit in line.CODE_BITS:
        columns[f"q_{bit}"] = pulses([change], 1e6, t) if bit == "s0" else np.zeros_like(t)
    for net in line.latch_probes():
        columns[net] = np.zeros_like(t)
    # the level-0 pair 0 stage output inverts line_in 5 ps later, or 60 ps later when early_output is set
    columns["xmux.m0_0"] = 0.7 - pulses([s + (60.0 if early_output else 5.0) for s in starts], 125.0, t)
    for level, count in enumerate(line.PAIR_COUNTS):
        for pair in range(count):
            select, complement = line.pair_selects(level, pair)
            columns[complement] = np.full_like(t, vdd)
    # level-0 pair 0 takes coarse 1 while line_in and t1 are both low
    columns["xmux.s0_0"] = pulses([2420.0], 1e6, t, edge=20.0)
    columns["xmux.s0b_0"] = vdd - columns["xmux.s0_0"]
    if wrong_latch:
        columns["xmux.s2_1"] = np.full_like(t, vdd)
        columns["xmux.s2b_1"] = np.zeros_like(t)
    columns["en"] = pulses([plan.en_rise, plan.en_return], 1e6, t, edge=15.0) - pulses(
        [plan.en_drop], 1e6, t, edge=15.0) * (t / PS > plan.en_drop)
    columns["en"] = np.clip(columns["en"], 0, vdd)
    columns["xretime.gclk"] = pulses([2250.0] + ([1200.0] if early_pulse else []), 60.0, t)
    if drop:
        del columns[drop]
    names = list(columns)
    data = np.column_stack([t] + [columns[name] for name in names])
    path = tmp_path / "powerup.dat"
    np.savetxt(path, data, header="time " + " ".join(f"v({name})" for name in names), comments="")
    return path, plan


def test_judge_powerup_known_run(tmp_path):
    path, plan = powerup_waves(tmp_path)
    result = line.judge_powerup(path, plan, 0.7, 8 * PS)
    assert result.failures == []
    assert result.narrowest / PS == pytest.approx(125.0, abs=0.1)
    assert result.first / PS == pytest.approx(0.0, abs=0.01)
    assert result.resume / PS == pytest.approx(0.0, abs=0.01)
    assert result.reset_delay / PS == pytest.approx(100.0, abs=0.01)
    assert result.held_delay / PS == pytest.approx(115.0, abs=0.01)
    assert result.excursion == pytest.approx(0.0, abs=1e-6)
    move, = result.margins
    assert (move.old.coarse, move.new.coarse, move.level, move.pair) == (0, 1, 0, 0)
    # the move starts near 2421 ps, 30 ps after t1 fell and 39 ps after the stage output settled
    assert move.margin == pytest.approx(move.inputs)
    assert 25 * PS < move.margin < 35 * PS
    assert 35 * PS < move.output < 45 * PS


@pytest.mark.parametrize("net", ["clk_out", "leaf"])
def test_judge_powerup_takes_the_narrower_of_root_and_leaf(tmp_path, net):
    path, plan = powerup_waves(tmp_path, short=net)
    assert line.judge_powerup(path, plan, 0.7, 8 * PS).narrowest / PS == pytest.approx(60.0, abs=0.1)


def test_judge_powerup_finds_a_select_written_before_its_stage_output_settled(tmp_path):
    # the stage output reaches its rail near 2437 ps, 16 ps after the move started
    path, plan = powerup_waves(tmp_path, early_output=True)
    move, = line.judge_powerup(path, plan, 0.7, 8 * PS).margins
    assert move.margin == pytest.approx(move.output)
    assert -20 * PS < move.output < -12 * PS


def test_judge_powerup_finds_a_late_first_edge(tmp_path):
    path, plan = powerup_waves(tmp_path, first_late=20.0)
    result = line.judge_powerup(path, plan, 0.7, 8 * PS)
    assert result.first / PS == pytest.approx(20.0, abs=0.01)
    assert any("first edges" in failure for failure in result.failures)


def test_judge_powerup_finds_a_wrong_latch_and_an_early_load(tmp_path):
    path, plan = powerup_waves(tmp_path, wrong_latch=True, early_pulse=True)
    failures = line.judge_powerup(path, plan, 0.7, 8 * PS).failures
    assert any("select latches" in failure for failure in failures)
    assert any("clock pulses" in failure for failure in failures)


@pytest.mark.parametrize("net", ["xretime.gclk", "xmux.m3", "xmux.m0_0", "clk_out"])
def test_judge_powerup_with_a_missing_net_fails(tmp_path, net):
    path, plan = powerup_waves(tmp_path, drop=net)
    with pytest.raises(Exception, match=net.replace(".", r"\.")):
        line.judge_powerup(path, plan, 0.7, 8 * PS)


# -----------------------------------------------------------------------------
# Strapped start
# -----------------------------------------------------------------------------

def test_strap_ctrl_holds_enable_hold_band_codes_and_half_period():
    # the two-Gray-bit preset of the logic's reset tests, at band 0
    assert line.strap_start(0).ctrl == 0x00476603
    assert line.strap_start(2).ctrl == 0x00476623
    assert line.strap_code(3) == Code(3, 6, 6)


def walk_log(codes, modes=None, done=True, done_mode=3, start=43001, spacing=4000):
    """Lines of a strap run that loads codes, then finishes."""
    modes = modes or [4] * len(codes)
    rows = ["VCD info: nothing"]
    for k, (code, mode) in enumerate(zip(codes, modes)):
        rows.append(f"strap-load {k + 1} at {start + k * spacing} band {code.band} coarse {line.gray(code.coarse)} "
                    f"fine {code.fine} mode {mode}")
    if done:
        rows.append(f"strap-done after {len(codes)} loads mode {done_mode}")
    rows.append("/tmp/run/strap_logic_top.v:80: $finish called at 77002000 (1fs)")
    return "\n".join(rows) + "\n"


WALK = [Code(0, 0, 0)] + [Code(0, c, 0) for c in range(1, 7)] + [Code(0, 6, 4), Code(0, 6, 6)]


def test_parse_strap_log_known_walk():
    sequence = line.parse_strap_log(walk_log(WALK), Code(0, 6, 6))
    assert sequence.loads == WALK
    assert sequence.modes == [4] * 9
    assert sequence.times == [43001 + 4000 * k for k in range(9)]
    assert line.strap_step_failure(sequence.loads) is None


def test_parse_strap_log_decodes_gray_coarse():
    # coarse 6 is Gray 5 and coarse 5 is Gray 7
    text = "strap-load 1 at 10 band 1 coarse 7 fine 3 mode 4\nstrap-load 2 at 20 band 1 coarse 5 fine 6 mode 3\n" \
           "strap-done after 2 loads mode 3\n"
    assert line.parse_strap_log(text, Code(1, 6, 6)).loads == [Code(1, 5, 3), Code(1, 6, 6)]


def test_one_jump_to_the_strap_breaks_the_step_rule():
    sequence = line.parse_strap_log(walk_log([Code(0, 6, 6)], modes=[3]), Code(0, 6, 6))
    assert sequence.loads == [Code(0, 6, 6)]
    assert "coarse moves more than one code" in line.strap_step_failure(sequence.loads)
    assert "band change away from code 0" in line.strap_step_failure([Code(1, 6, 6)])
    assert line.strap_step_failure([Code(0, 0, 0), Code(1, 0, 0), Code(1, 1, 0)]) is None


@pytest.mark.parametrize("text, message", [
    (walk_log(WALK, done=False), "did not finish"),
    (walk_log(WALK).replace("strap-load 4 ", "strap-load 5 "), "printed load 5 after 3"),
    (walk_log(WALK).replace("band 0 coarse 2 fine 0", "band 0 coarse x fine 0"), "unreadable"),
    (walk_log(WALK).replace("strap-load 3 at 51001 band 0", "strap-load 3 at 51001 band"), "unreadable"),
    (walk_log(WALK).replace("after 9 loads", "after 8 loads"), "finished after 8 loads but printed 9"),
    (walk_log(WALK, done_mode=4), "not tracking"),
    (walk_log(WALK[:-1]), "not tracking"),
    (walk_log(WALK).replace("fine 4 mode", "fine 16 mode"), "out of range"),
    (walk_log(WALK, spacing=0), "does not follow"),
    (walk_log(WALK) + "strap-load 10 at 90000 band 0 coarse 5 fine 7 mode 3\n", "after it was done"),
    (walk_log(WALK, done=False) + "strap-timeout after 9 loads\n", "unreadable"),
    (walk_log([Code(0, 1, 0)] * 40, done=False) + "strap-limit 40 loads without tracking at the strap\n",
     "unreadable"),
    (walk_log([Code(0, 1, 0)] * 40 + [Code(0, 6, 6)]), "more than 40"),
    ("", "did not finish"),
    ("strap-done after 0 loads mode 3\n", "finished after 0 loads"),
])
def test_parse_strap_log_rejects_a_garbled_or_unfinished_run(text, message):
    with pytest.raises(LineError, match=message):
        line.parse_strap_log(text, Code(0, 6, 6))


def stand_in_logic(folder, codes, endless=False, ports=True):
    """A stand-in ce_logic that loads codes one a clk_logic edge after en rises, then tracks.

    With endless set it goes on loading the last code without tracking."""
    table = " ".join(f"codes[{k}] = 10'h{c.band << 8 | line.gray(c.coarse) << 4 | c.fine:03x};"
                     for k, c in enumerate(codes))
    extra = "    input  logic       bus_valid,\n" if ports else ""
    text = f"""`timescale 1ps/1fs
module stand_in_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       done,
    output logic [2:0] mode
);
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) mode <= 3'd4;
        else if (done) mode <= 3'd3;
endmodule

module ce_logic #(
    parameter logic [31:0] CTRL_RESET = 32'd0
) (
    input  logic       clk_logic,
    input  logic       rst_n,
    input  logic       clk_free,
    input  logic [7:0] arb,
    output logic       swap,
    output logic [1:0] band,
    output logic [3:0] coarse,
    output logic [3:0] fine,
    output logic       load,
    output logic       en,
{extra}    input  logic       clk_bus
);
    logic [9:0] codes [0:{len(codes) - 1}];
    int step;
    int wait_count;
    initial begin {table} end
    assign swap = 1'b0;
    stand_in_sequencer sequencer (.clk(clk_logic), .rst_n(rst_n), .done(step == {len(codes)} && !{int(endless)}),
                                  .mode());
    always_ff @(posedge clk_free or negedge rst_n)
        if (!rst_n) begin en <= 1'b0; wait_count <= 0; end
        else if (wait_count == 4) en <= 1'b1;
        else wait_count <= wait_count + 1;
    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n) begin
            {{band, coarse, fine}} <= 10'd0;
            load <= 1'b0;
            step <= 0;
        end else if (step < {len(codes)}) begin
            {{band, coarse, fine}} <= codes[step];
            load <= ~load;
            step <= step + 1;
        end else if ({int(endless)}) begin
            load <= ~load;
        end
endmodule
"""
    path = Path(folder) / "stand_in_logic.sv"
    path.write_text(text)
    inputs, outputs = loop._ports(text, "ce_logic")
    return loop.Logic("ce_logic", [str(path)], inputs, outputs)


def test_strap_sequence_of_a_stand_in_walk(tmp_path):
    codes = [Code(1, 0, 0), Code(1, 1, 0), Code(1, 2, 5), Code(1, 6, 6)]
    sequence = line.strap_sequence(tmp_path, 1, stand_in_logic(tmp_path, codes))
    assert sequence.loads == codes
    assert sequence.modes == [4] * 4
    # one load a clk_logic edge, 2 ns apart, printed 1 ps after the toggle
    assert np.diff(sequence.times).tolist() == [2000] * 3
    assert all(time % 1000 == 1 for time in sequence.times)
    assert sequence.cpu_s > 0
    assert "CTRL_RESET(32'h00476613)" in (tmp_path / "strap_logic_top.v").read_text()


def test_strap_sequence_of_a_walk_that_misses_the_strap_fails(tmp_path):
    logic = stand_in_logic(tmp_path, [Code(0, 1, 0), Code(0, 1, 1)])
    with pytest.raises(LineError, match="strap-timeout after 2 loads"):
        line.strap_sequence(tmp_path, 0, logic)


def test_strap_sequence_stops_after_its_load_limit(tmp_path):
    logic = stand_in_logic(tmp_path, [Code(0, 1, 0)], endless=True)
    with pytest.raises(LineError, match=f"strap-limit {line.STRAP_LOAD_LIMIT} loads"):
        line.strap_sequence(tmp_path, 0, logic)


def test_strap_sequence_needs_the_bus_and_a_compiled_logic(tmp_path):
    with pytest.raises(LineError, match="no register bus"):
        line.strap_sequence(tmp_path, 0, stand_in_logic(tmp_path, [Code(0, 6, 6)], ports=False))
    logic = stand_in_logic(tmp_path, [Code(0, 6, 6)])
    Path(logic.sources[0]).write_text(Path(logic.sources[0]).read_text().replace("endmodule", "endmodul", 1))
    with pytest.raises(LineError, match="iverilog failed"):
        line.strap_sequence(tmp_path, 0, logic)


def test_strap_sequence_of_the_logic_ends_tracking_at_the_strap(tmp_path):
    sequence = line.strap_sequence(tmp_path, 0)
    assert sequence.loads[-1] == Code(0, 6, 6)
    assert 1 <= len(sequence.loads) <= line.STRAP_LOAD_LIMIT


def test_strap_plan_starts_as_the_power_up_run_and_loads_every_load_cycles():
    plan = line.strap_plan(WALK)
    powerup = line.powerup_plan()
    assert (plan.release, plan.en_rise) == (powerup.release, powerup.en_rise)
    assert plan.en_rise < plan.toggles[0]
    assert np.diff(plan.toggles) == pytest.approx([line.LOAD_CYCLES * line.PERIOD_PS] * 8)
    assert plan.codes == [line.RESET_CODE] + WALK
    assert plan.stop == pytest.approx(plan.toggles[-1] + line.STRAP_TAIL_CYCLES * line.PERIOD_PS)
    # short: the walk of nine loads stays under 12 ns
    assert 9000 < plan.stop < 12000
    with pytest.raises(LineError):
        line.strap_plan([])


def test_strap_deck_drives_reset_en_and_the_logic_s_own_jump(tmp_path, monkeypatch):
    corner_files(tmp_path, monkeypatch, ["ce_rx", "ce_clkbuf", "ce_line_gate"])
    deck, plan = line.strap_deck([Code(0, 6, 6)], "strap.dat", 0.7)
    rows = deck.splitlines()
    instances = {row.split()[0]: row.split() for row in rows if row[:1] == "X"}
    assert instances["Xline_gate"][1:4] == ["ref_buf", "en", "line_in"]
    assert mux_ports(deck)["en"] == "en"
    retime = instances["Xretime"]
    assert retime[retime.index("load") + 1] == "rst_n"
    sources = {row.split()[0]: row for row in rows if row.startswith("V")}
    assert sources["Vrst"].endswith(f"pwl(0 0 {plan.release:g}p 0 {plan.release + 15:g}p {{vdd}})")
    assert sources["Ven"].endswith(f"pwl(0 0 {plan.en_rise:g}p 0 {plan.en_rise + 15:g}p {{vdd}})")
    # coarse 6 is Gray 0101: s0 and s2 rise together, a lag after the one toggle
    change = plan.toggles[0] + line.CODE_LAG_CYCLES * line.PERIOD_PS
    for bit in ("s0", "s2", "f1", "f2"):
        assert f"{change:g}p 0 {change + 15:g}p {{vdd}}" in sources[f"V{bit}"]
    for bit in ("s1", "s3", "f0", "b0"):
        assert sources[f"V{bit}"].endswith("pwl(0 0)")
    assert f"{plan.toggles[0]:g}p 0 " in sources["Vload"]
    # every latch and flop starts at the reset codes
    states = " ".join(row for row in rows if row.startswith(".ic"))
    assert "v(xmux.s2_0)=0 " in states and "v(xmux.s2b_0)=0.7" in states and "v(xretime.x_s0)=0 " in states
    terms = dict(term.split("=") for term in states.replace(".ic ", "").split())
    complements = [name for name in terms if re.search(r"(s\db_\d+|\.xb_?\w*)\)$", name)]
    assert len(complements) == len(terms) / 2
    assert all(float(value) == (0.7 if name in complements else 0.0) for name, value in terms.items())
    written = next(row for row in rows if row.startswith("wrdata")).split()[2:]
    for net in ("en", "clk_out", "leaf", "q_s2", "xmux.s2_0"):
        assert f"v({net})" in written


def test_load_sources_need_a_toggle_for_every_code_after_the_first():
    with pytest.raises(LineError):
        line._load_sources([Code(0, 0, 0), Code(0, 1, 0)], [])


def test_next_edge_and_trace_forward_known_answers():
    taps = ideal_taps(step_ps=45.0)
    assert line.next_edge(taps[1], taps[0][1]) == pytest.approx(taps[1][1])
    assert line.trace_forward(taps, 15, taps[0][1]) == pytest.approx(taps[15][1])
    assert line.trace_forward(taps, 0, taps[0][2]) == taps[0][2]
    assert line.trace_back(taps, 15, line.trace_forward(taps, 15, taps[0][1])) == pytest.approx(taps[0][1])


def test_next_edge_rejects_missing_and_far_edges():
    rises = np.array([300.0, 550.0]) * PS
    with pytest.raises(LineError):
        line.next_edge(rises, 560 * PS)
    with pytest.raises(LineError):
        line.next_edge(rises, 100 * PS)
    with pytest.raises(LineError):
        line.next_edge(np.array([]), 100 * PS)


def strap_edges(held_ps, change=2500.0, first=1000.0, count=9, step_ps=15.0, lost=None):
    """Taps, outputs and segments of a line that holds code 0/0/0, then 0/6/6 from change (ps).

    held_ps gives the delay of the edges at each code; an output edge is
    taken out at index lost."""
    starts = first + 250.0 * np.arange(count)
    taps = [(starts + k * step_ps) * PS for k in range(16)]
    out = [s + (held_ps[0] if s + held_ps[0] < change else held_ps[1]) for s in starts]
    if lost is not None:
        del out[lost]
    segments = [(0.0, change * PS, Code(0, 0, 0)), (change * PS, 5000 * PS, Code(0, 6, 6))]
    return segments, taps, np.array(out) * PS


def test_held_edge_delays_known_answer():
    segments, taps, out = strap_edges((100.0, 202.0))
    samples = line.held_edge_delays(segments, taps, out, 900 * PS, 3200 * PS)
    # the edge at 1000 ps comes before start plus half a period, and the one at
    # 2500 ps reaches tap 6 only 90 ps after the change, before it settled
    assert np.array(samples[Code(0, 0, 0)]) / PS == pytest.approx([100.0] * 5)
    assert np.array(samples[Code(0, 6, 6)]) / PS == pytest.approx([202.0, 202.0])


def test_held_edge_delays_pair_an_edge_through_a_wrong_tap_with_its_own_line_edge():
    # through tap 1 instead of tap 6 the output comes before tap 6's edge plus PATH_MIN_PS
    segments, taps, out = strap_edges((100.0, 127.0))
    samples = line.held_edge_delays(segments, taps, out, 900 * PS, 3200 * PS)
    assert np.array(samples[Code(0, 6, 6)]) / PS == pytest.approx([127.0, 127.0])
    reference = {Code(0, 6, 6): 202 * PS}
    worst, = line.strap_departures(samples, [Code(0, 6, 6)], reference)
    assert worst.departure / PS == pytest.approx(75.0)


def test_held_edge_delays_take_a_path_longer_than_path_limit_after_the_line_input():
    # 217 ps at code 0 and 351 ps at coarse 6, 126 ps of it along the line
    segments, taps, out = strap_edges((217.0, 351.0), step_ps=21.0)
    samples = line.held_edge_delays(segments, taps, out, 900 * PS, 3000 * PS)
    assert np.array(samples[Code(0, 6, 6)]) / PS == pytest.approx([351.0, 351.0])
    assert np.array(samples[Code(0, 0, 0)]) / PS == pytest.approx([217.0] * 5)


@pytest.mark.parametrize("held_ps", [(30.0, 202.0), (100.0, 90.0 + line.PATH_LIMIT_PS + 5.0)])
def test_held_edge_delays_reject_an_output_too_soon_or_too_late_for_the_held_taps(held_ps):
    segments, taps, out = strap_edges(held_ps)
    with pytest.raises(LineError, match="outside"):
        line.held_edge_delays(segments, taps, out, 900 * PS, 3000 * PS)


def test_held_edge_delays_with_a_lost_output_edge_fail():
    segments, taps, out = strap_edges((100.0, 202.0), lost=3)
    with pytest.raises(LineError):
        line.held_edge_delays(segments, taps, out, 900 * PS, 3200 * PS)


def test_code_reference_direct_composite_and_measured():
    delays = {Code(0, 6, 0): 200 * PS, Code(0, 7, 0): 220 * PS, Code(0, 7, 6): 229 * PS}
    # coarse 6 at fine 0 plus the fine run's rise to fine 6
    assert line.code_reference(Code(0, 6, 6), delays) / PS == pytest.approx(209.0)
    assert line.code_reference(Code(0, 7, 6), delays) / PS == pytest.approx(229.0)
    delays[Code(0, 6, 6)] = 211 * PS
    assert line.code_reference(Code(0, 6, 6), delays) / PS == pytest.approx(211.0)
    measured = {line.RESET_CODE: 101 * PS}
    assert line.code_reference(line.RESET_CODE, delays, measured) / PS == pytest.approx(101.0)
    assert line.code_reference(Code(0, 6, 0), delays, {Code(0, 6, 0): 1 * PS}) / PS == pytest.approx(200.0)


@pytest.mark.parametrize("code", [Code(0, 0, 0), Code(0, 5, 6), Code(1, 6, 6), Code(0, 6, 3)])
def test_code_reference_without_its_delays_fails(code):
    delays = {Code(0, 6, 0): 200 * PS, Code(0, 7, 0): 220 * PS, Code(0, 7, 6): 229 * PS}
    with pytest.raises(LineError):
        line.code_reference(code, delays)


def test_strap_departures_take_the_worst_code_in_both_orders():
    delays = {Code(0, 0, 0): 100 * PS, Code(0, 1, 0): 120 * PS}
    first = {Code(0, 0, 0): [103 * PS, 99 * PS], Code(0, 1, 0): [118 * PS, 121 * PS]}
    second = {Code(0, 0, 0): [101 * PS], Code(0, 1, 0): [120 * PS, 125 * PS]}
    for samples, code, departure in ((first, Code(0, 0, 0), 3.0), (second, Code(0, 1, 0), 5.0)):
        results = line.strap_departures(samples, [Code(0, 0, 0), Code(0, 1, 0)], delays)
        worst = max(results, key=lambda item: item.departure)
        assert (worst.code, worst.departure / PS) == (code, pytest.approx(departure))
    with pytest.raises(LineError, match="no clean output edge"):
        line.strap_departures({Code(0, 0, 0): [100 * PS]}, [Code(0, 0, 0), Code(0, 1, 0)], delays)
    with pytest.raises(LineError):
        line.strap_departures({}, [], delays)


STRAP_DELAYS = {Code(0, 0, 0): 100 * PS, Code(0, 6, 0): 190 * PS, Code(0, 7, 0): 205 * PS, Code(0, 7, 6): 217 * PS}


def strap_waves(tmp_path, held_ps=202.0, change=2500.0, load_taken=True, drop=None, en_rises=(875.0,)):
    """A strap run's waveform file: reset codes from en's rise, then 0/6/6 with held_ps of delay."""
    plan = line.strap_plan([Code(0, 6, 6)])
    t = np.arange(0.0, plan.stop + 1.0, 0.5) * PS
    starts = [1000.0 + 250.0 * k for k in range(10)]
    columns = {"line_in": pulses(starts, 125.0, t)}
    for k in range(1, 16):
        columns[f"t{k}"] = pulses([s + 15.0 * k for s in starts], 125.0, t)
    outs = [s + (100.0 if s + 100.0 < change or not load_taken else held_ps) for s in starts]
    columns["clk_out"] = pulses(outs, 125.0, t)
    columns["leaf"] = pulses([o + 50.0 for o in outs], 125.0, t)
    held = Code(0, 6, 6).bits()
    for bit in line.CODE_BITS:
        columns[f"q_{bit}"] = pulses([change], 1e6, t) if held[bit] and load_taken else np.zeros_like(t)
    columns["en"] = np.clip(pulses(list(en_rises), 1e6, t, edge=15.0), 0, 0.7)
    if drop:
        del columns[drop]
    names = list(columns)
    data = np.column_stack([t] + [columns[name] for name in names])
    path = tmp_path / "strap.dat"
    np.savetxt(path, data, header="time " + " ".join(f"v({name})" for name in names), comments="")
    return path, plan


def test_judge_strap_known_run(tmp_path):
    path, plan = strap_waves(tmp_path)
    strap = line.judge_strap(path, plan, STRAP_DELAYS, 0.7, 10 * PS)
    assert strap.failures == []
    assert [item.code for item in strap.held] == [Code(0, 0, 0), Code(0, 6, 6)]
    assert strap.held[1].reference / PS == pytest.approx(202.0)
    # edges from 2750 ps on are clean at 0/6/6, up to 280 ps plus tap 6's 90 ps before the end
    assert strap.held[0].delays.size == 5 and strap.held[1].delays.size == 3
    assert strap.worst.departure / PS == pytest.approx(0.0, abs=0.05)


def test_judge_strap_finds_a_line_a_tap_group_short(tmp_path):
    # the line still runs through tap 1 at code 0/6/6
    path, plan = strap_waves(tmp_path, held_ps=127.0)
    strap = line.judge_strap(path, plan, STRAP_DELAYS, 0.7, 10 * PS)
    assert strap.worst.code == Code(0, 6, 6)
    assert strap.worst.departure / PS == pytest.approx(75.0, abs=0.05)
    assert any("depart 75.00 ps" in failure for failure in strap.failures)


def test_judge_strap_finds_a_lost_load_and_uses_a_measured_reset_delay(tmp_path):
    path, plan = strap_waves(tmp_path, load_taken=False)
    delays = {code: value for code, value in STRAP_DELAYS.items() if code != line.RESET_CODE}
    strap = line.judge_strap(path, plan, delays, 0.7, 10 * PS, measured={line.RESET_CODE: 96 * PS})
    assert [item.code for item in strap.held] == [Code(0, 0, 0)]
    assert strap.worst.departure / PS == pytest.approx(4.0, abs=0.05)
    assert any("flops held 1 codes" in failure for failure in strap.failures)
    with pytest.raises(LineError, match="no delay of the line"):
        line.judge_strap(path, plan, delays, 0.7, 10 * PS)


@pytest.mark.parametrize("drop", ["en", "clk_out", "q_s2", "t6"])
def test_judge_strap_with_a_missing_net_fails(tmp_path, drop):
    path, plan = strap_waves(tmp_path, drop=drop)
    with pytest.raises(Exception, match=re.escape(f"v({drop})")):
        line.judge_strap(path, plan, STRAP_DELAYS, 0.7, 10 * PS)


def test_judge_strap_without_en_rising_once_or_with_garbled_data_fails(tmp_path):
    path, plan = strap_waves(tmp_path, en_rises=(1500.0,))
    with pytest.raises(LineError, match="en rose"):
        line.judge_strap(path, plan, STRAP_DELAYS, 0.7, 10 * PS)
    with pytest.raises(Exception):
        line.judge_strap(tmp_path / "none.dat", plan, STRAP_DELAYS, 0.7, 10 * PS)
    (tmp_path / "garbled.dat").write_text("time v(line_in)\n0 0\n1e-12 zero\n")
    with pytest.raises(Exception):
        line.judge_strap(tmp_path / "garbled.dat", plan, STRAP_DELAYS, 0.7, 10 * PS)


def test_judge_strap_of_a_run_cut_short_fails(tmp_path):
    path, plan = strap_waves(tmp_path)
    longer = line.StrapPlan(plan.release, plan.en_rise, plan.toggles, plan.stop + 1000.0, plan.codes)
    with pytest.raises(LineError, match="ends at"):
        line.judge_strap(path, longer, STRAP_DELAYS, 0.7, 10 * PS)


def test_run_then_starts_the_later_jobs_once_the_needed_ones_have_ended(monkeypatch):
    ended = []

    def fake_run(deck, folder, name):
        ended.append(name)
        return spice.Result(log="", cpu_s=float(len(name)))

    def then():
        assert {"b", "cc"} <= set(ended)
        return [("deck", "folder", "dddd")]

    monkeypatch.setattr(line.spice, "run", fake_run)
    first, later = line.run_then([("d", "f", "a"), ("d", "f", "b"), ("d", "f", "cc")], [1, 2], then)
    assert [result.cpu_s for result in first] == [1.0, 1.0, 2.0]
    assert [result.cpu_s for result in later] == [4.0]


def test_run_then_passes_a_failure_of_the_later_jobs_on(monkeypatch):
    monkeypatch.setattr(line.spice, "run", lambda deck, folder, name: spice.Result(log="", cpu_s=1.0))

    def then():
        raise LineError("no strap")

    with pytest.raises(LineError, match="no strap"):
        line.run_then([("d", "f", "a")], [0], then)
