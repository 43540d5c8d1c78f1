# =============================================================================
# test_bands.py -- band rule of the band search
# =============================================================================

import math

import numpy as np
import pytest

from loopmodel import bands
from loopmodel.bands import BandError

TYPICAL = [15.1, 20.3, 27.2, 36.4]
FAST    = [10.0, 13.4, 17.9, 24.0]
SLOW    = [22.0, 29.5, 39.5, 53.0]


# -----------------------------------------------------------------------------
# Half period in fine positions
# -----------------------------------------------------------------------------

def test_boundary_is_six_and_a_half_coarse_steps():
    assert bands.BOUNDARY_PS == pytest.approx(19.2308, abs=1e-4)
    assert 6.5 * bands.BOUNDARY_PS == pytest.approx(125.0)
    assert bands.half_period_positions(bands.BOUNDARY_PS) == pytest.approx(78.0)


def test_half_period_positions_known_answers():
    assert bands.half_period_positions(25.0) == pytest.approx(60.0)
    assert bands.half_period_positions(20.0) == pytest.approx(75.0)
    assert bands.half_period_positions(12.5) == pytest.approx(120.0)
    assert bands.half_period_positions(25.0, period_ps=500.0) == pytest.approx(120.0)


def test_preset_half_period_rounds_to_a_position():
    assert bands.preset_half_period(20.3) == 74
    assert bands.preset_half_period(17.9) == 84
    assert bands.preset_half_period(25.0) == 60
    assert bands.preset_half_period(50.0) == 30
    assert bands.preset_half_period(bands.BOUNDARY_PS) == 78
    assert bands.preset_half_period(24.0) == 63             # 62.5 rounds up
    assert bands.preset_half_period(1500.0 / 61.5) == 62    # 61.5 too


def test_preset_half_period_outside_its_field_fails():
    with pytest.raises(BandError):
        bands.preset_half_period(11.0)          # 136 positions
    with pytest.raises(BandError):
        bands.preset_half_period(4000.0)        # under half a position


@pytest.mark.parametrize("step", [0.0, -20.0, math.nan, math.inf, None, "20", True, [20.0]])
def test_garbled_step_fails(step):
    with pytest.raises(BandError):
        bands.half_period_positions(step)
    with pytest.raises(BandError):
        bands.qualifies(step)
    with pytest.raises(BandError):
        bands.boundary_distance(step)


def test_garbled_period_fails():
    with pytest.raises(BandError):
        bands.half_period_positions(20.0, period_ps=0.0)


# -----------------------------------------------------------------------------
# The rule at and around the boundary
# -----------------------------------------------------------------------------

def test_qualifies_at_and_around_the_boundary():
    assert bands.qualifies(bands.BOUNDARY_PS)
    assert bands.qualifies(bands.BOUNDARY_PS * (1 + 1e-6))
    assert not bands.qualifies(bands.BOUNDARY_PS * (1 - 1e-6))
    assert bands.qualifies(19.24)
    assert not bands.qualifies(19.22)
    assert not bands.qualifies(17.9)
    assert bands.qualifies(np.float64(20.3))


def test_boundary_distance_is_signed():
    assert bands.boundary_distance(bands.BOUNDARY_PS) == pytest.approx(0.0)
    assert bands.boundary_distance(20.3) == pytest.approx(0.0556, abs=1e-4)
    assert bands.boundary_distance(17.9) == pytest.approx(-0.0692, abs=1e-4)
    assert bands.boundary_distance(2 * bands.BOUNDARY_PS) == pytest.approx(1.0)


# -----------------------------------------------------------------------------
# Kept band
# -----------------------------------------------------------------------------

def test_kept_band_at_the_corners():
    assert bands.kept_band(TYPICAL) == 1
    assert bands.kept_band(FAST) == 3
    assert bands.kept_band(SLOW) == 0


def test_kept_band_takes_the_lightest_that_qualifies_in_both_orders():
    assert bands.kept_band([25.0, 15.0, 15.0, 15.0]) == 0
    assert bands.kept_band([15.0, 25.0, 15.0, 15.0]) == 1
    assert bands.kept_band([15.0, 15.0, 25.0, 20.0]) == 2
    assert bands.kept_band([15.0, 15.0, 20.0, 25.0]) == 2
    assert bands.kept_band([15.0, 19.22, 19.24, 25.0]) == 2
    assert bands.kept_band([15.0, 19.24, 19.22, 25.0]) == 1


def test_kept_band_takes_any_sequence():
    assert bands.kept_band(np.array(TYPICAL)) == 1
    assert bands.kept_band(step for step in FAST) == 3


def test_kept_band_with_no_band_fails():
    with pytest.raises(BandError):
        bands.kept_band([10.0, 12.0, 15.0, 19.2])


@pytest.mark.parametrize("steps", [
    [20.0, 25.0, 30.0],
    [15.0, 20.0, 25.0, 30.0, 35.0],
    [],
    None,
    20.0,
    [20.0, math.nan, 30.0, 40.0],
    [15.0, 20.0, -25.0, 30.0],
    [15.0, 20.0, 25.0, "30"],
])
def test_kept_band_with_garbled_steps_fails(steps):
    with pytest.raises(BandError):
        bands.kept_band(steps)


# -----------------------------------------------------------------------------
# Ladder margins
# -----------------------------------------------------------------------------

def test_ladder_margins_of_the_kept_band_and_the_one_below():
    band, kept, below = bands.ladder_margins(TYPICAL)
    assert band == 1
    assert kept == pytest.approx(20.3 / bands.BOUNDARY_PS - 1)
    assert below == pytest.approx(15.1 / bands.BOUNDARY_PS - 1)
    assert kept > bands.MARGIN and below < -bands.MARGIN


def test_ladder_margins_at_the_fast_corner():
    band, kept, below = bands.ladder_margins(FAST)
    assert band == 3
    assert kept == pytest.approx(0.248, abs=1e-3)
    assert below == pytest.approx(-0.0692, abs=1e-4)


def test_ladder_margins_of_band_0_have_none_below():
    assert bands.ladder_margins(SLOW)[2] is None


def test_ladder_margins_with_garbled_steps_fail():
    with pytest.raises(BandError):
        bands.ladder_margins([15.0, 20.0])


# -----------------------------------------------------------------------------
# Bands a search can keep
# -----------------------------------------------------------------------------

def uniform(steps):
    return [[k * step for k in range(16)] for step in steps]


def test_half_periods_of_uniform_taps():
    assert bands.half_periods([k * 20.0 for k in range(16)]) == [pytest.approx(75.0)] * 1000
    assert bands.half_periods([30.0 + k * 25.0 for k in range(16)]) == [pytest.approx(60.0)] * 1000
    # 15 x 15 ps does not reach past every second change
    short = bands.half_periods([k * 15.0 for k in range(16)])
    assert None in short and pytest.approx(100.0) in short


def test_half_periods_with_a_flat_centre():
    found = bands.half_periods([k * 20.0 for k in range(16)], reach_ps=10.0)
    assert min(found) == pytest.approx(69.0) and max(found) == pytest.approx(81.0)


def test_possible_bands_far_from_the_boundary_is_the_kept_band():
    assert bands.possible_bands(uniform(TYPICAL)) == [1]
    assert bands.possible_bands(uniform(FAST)) == [3]
    assert bands.possible_bands(uniform(SLOW)) == [0]


def test_possible_bands_near_the_boundary_take_a_neighbour():
    # 76.9 positions: two more reach past 78, so band 2 can be kept too
    assert bands.possible_bands(uniform([15.0, 19.5, 26.0, 35.0])) == [1, 2]
    # 79.0 positions: two fewer pass, so band 0 can be kept
    assert bands.possible_bands(uniform([19.0, 25.0, 33.0, 44.0])) == [0, 1]
    # 75.9 and 80.1 positions stay out
    assert bands.possible_bands(uniform([15.0, 19.75, 26.0, 35.0])) == [1]
    assert bands.possible_bands(uniform([18.72, 25.0, 33.0, 44.0])) == [1]


def test_possible_bands_widen_with_the_reach():
    # 17.9 ps steps: 125 - 5 ps is 80.4 positions, 125 - 6 ps is 79.8
    assert bands.possible_bands(uniform([17.9, 24.0, 32.0, 43.0]), reach_ps=5.0) == [1]
    assert bands.possible_bands(uniform([17.9, 24.0, 32.0, 43.0]), reach_ps=6.0) == [0, 1]


def test_possible_bands_follow_uneven_taps_in_both_orders():
    # Both lines step 21.27 ps on average, 70.5 positions. Short steps first
    # put the first change among them, up to 86.9 positions.
    table = uniform([15.0, 21.0, 28.0, 37.0])
    table[1] = [float(value) for value in np.cumsum([0.0] + [17.0] * 7 + [25.0] * 8)]
    assert bands.possible_bands(table) == [1, 2]
    table[1] = [float(value) for value in np.cumsum([0.0] + [25.0] * 8 + [17.0] * 7)]
    assert bands.possible_bands(table) == [1]


def test_possible_bands_with_none_that_can_pass_fail():
    with pytest.raises(BandError):
        bands.possible_bands(uniform([10.0, 12.0, 14.0, 17.0]))
    assert bands.possible_bands(uniform([10.0, 12.0, 14.0, 19.0])) == [3]


@pytest.mark.parametrize("reach", [-1.0, math.nan, 125.0, None])
def test_possible_bands_with_a_garbled_reach_fail(reach):
    with pytest.raises(BandError):
        bands.possible_bands(uniform(TYPICAL), reach_ps=reach)


def garbled_tables():
    short = uniform(TYPICAL)
    short[2] = short[2][:15]
    falling = uniform(TYPICAL)
    falling[1][5], falling[1][6] = falling[1][6], falling[1][5]
    missing = uniform(TYPICAL)
    missing[0][3] = math.nan
    return [uniform(TYPICAL)[:3], short, falling, missing, None, [None] * 4]


@pytest.mark.parametrize("table", garbled_tables())
def test_possible_bands_with_garbled_taps_fail(table):
    with pytest.raises(BandError):
        bands.possible_bands(table)
