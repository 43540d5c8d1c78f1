# =============================================================================
# test_model.py -- phase-domain loop model
# =============================================================================

import json
import math
from pathlib import Path

import numpy as np
import pytest

from chosenedge import model_fit
from loopmodel import analysis, logic
from loopmodel import chip as chipmodel
from loopmodel.chip import Chip, Plant
from loopmodel.plant import ErfDetector, MeasuredLine, encoder_error

CASES = Path(__file__).resolve().parent / "cases"


def typical_plant(split=0.0):
    """The synthetic case's plant with a split added to its record."""
    data = json.loads((CASES / "model_fit_typical.json").read_text())
    data["parameters"]["split_ps"] = {"value": split, "unit": "ps", "run": "stdc_seed1"}
    return analysis.plant_from_fit(model_fit.fit_from_record(data))


def uniform_plant(steps, sigma=2.6, fine_over_coarse=1.27, skew=0.0, split=0.0):
    taps = [[k * step for k in range(16)] for step in steps]
    fine = [[k * fine_over_coarse * step / 15 for k in range(16)] for step in steps]
    return Plant(MeasuredLine(taps, fine), ErfDetector(sigma, skew, split), 30.0, 40.0, 4)


def pair_error(detector, late):
    return encoder_error(detector.decide(late, 0), detector.decide(late, 1))


def smooth_error(detector, late):
    return 2 * (detector.expected_count(late, 0) - detector.expected_count(late, 1))


class StuckDetector(ErfDetector):
    """Every arbiter answers 1 in both orientations, as with no feedback."""

    def count(self, late_ps, swap):
        return 8


# -----------------------------------------------------------------------------
# Detector
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("sigma", [2.0, 4.0])
def test_erf_detector_slope_against_formula(sigma):
    detector = ErfDetector(sigma)
    formula = 16 * math.sqrt(2 / math.pi) / sigma
    assert detector.slope() == pytest.approx(formula)
    assert detector.resolution_ps() == pytest.approx(math.sqrt(2 * math.pi) * sigma / 16)

    # smooth transfer
    h = 1e-4 * sigma
    smooth = (2 * (detector.expected_count(h, 0) - detector.expected_count(h, 1))
              - 2 * (detector.expected_count(-h, 0) - detector.expected_count(-h, 1))) / (2 * h)
    assert smooth == pytest.approx(formula, rel=1e-4)

    # staircase: the mean slope over the centre sigma follows the formula within one step
    span = np.linspace(-0.5 * sigma, 0.5 * sigma, 2001)
    errors = [encoder_error(detector.decide(x, 0), detector.decide(x, 1)) for x in span]
    mean_slope = (errors[-1] - errors[0]) / (span[-1] - span[0])
    assert mean_slope == pytest.approx(formula, rel=0.12)


def test_erf_detector_sign_and_thresholds():
    detector = ErfDetector(2.0, skew_ps=0.5)
    assert encoder_error(detector.decide(10.0, 0), detector.decide(10.0, 1)) == 16
    assert encoder_error(detector.decide(-10.0, 0), detector.decide(-10.0, 1)) == -16
    assert encoder_error(detector.decide(0.5, 0), detector.decide(0.5, 1)) == 0
    thresholds = sorted([-x for x in detector.offsets_ps] + list(detector.offsets_ps))
    assert len(set(np.round(thresholds, 9))) == 16


# -----------------------------------------------------------------------------
# Detector with the orientations' split
# -----------------------------------------------------------------------------

def test_split_transfer_by_hand():
    # sigma_T 1 ps, skew 0.5 ps, split 6 ps: swap 0 flips at 3.5 ps plus the odd sixteenths
    # (-1.318 -0.776 -0.402 -0.078 0.237 0.579 1.010 1.863), swap 1 at -2.5 ps plus the even ones
    # (-1.863 -1.010 -0.579 -0.237 0.078 0.402 0.776 1.318); E = 2 x (flips below the delay) - 16
    detector = ErfDetector(1.0, skew_ps=0.5, split_ps=6.0)
    by_hand = {0.5: 0, 2.5: 2, -1.5: -2, 4.0: 10, 6.0: 16, -5.0: -16}
    assert {late: pair_error(detector, late) for late in by_hand} == by_hand

    # each orientation on its own side: at 2.5 ps one swap-0 arbiter and no swap-1 arbiter answer 1
    assert (detector.count(2.5, 0), detector.count(2.5, 1)) == (1, 0)
    assert detector.centre_ps(0) == 3.5 and detector.centre_ps(1) == -2.5
    assert detector.expected_count(3.5, 0) == pytest.approx(4.0, abs=1e-12)
    assert detector.expected_count(-2.5, 1) == pytest.approx(4.0, abs=1e-12)
    assert detector.expected_count(4.5, 0) == pytest.approx(6.730758, abs=1e-6)

    # smooth E = 8 erf((x - 3) / sqrt 2) + 8 erf((x + 3) / sqrt 2) with x = late - 0.5
    assert smooth_error(detector, 2.5) == pytest.approx(2.538479, abs=1e-6)
    assert smooth_error(detector, 0.5) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("split", [3.0, 12.0, -6.0])
def test_split_transfer_catches_a_wrong_split(split):
    right = ErfDetector(1.0, skew_ps=0.5, split_ps=6.0)
    wrong = ErfDetector(1.0, skew_ps=0.5, split_ps=split)
    seen = [(pair_error(d, 2.5), d.count(2.5, 0), d.count(2.5, 1)) for d in (right, wrong)]
    assert seen[0] != seen[1]


def test_zero_split_is_the_single_erf():
    from scipy.special import erf

    def old_lead(detector, late, swap):
        lead = late - detector.skew_ps
        return -lead if swap else lead

    for sigma, skew in ((2.6, 0.15), (4.19, -1.3)):
        detector = ErfDetector(sigma, skew)
        assert detector.split_ps == 0.0
        for late in np.linspace(-3 * sigma, 3 * sigma, 301):
            for swap in (0, 1):
                lead = old_lead(detector, late, swap)
                bits = (lead + np.asarray(detector.offsets_ps)) > 0
                assert detector.decide(late, swap) == sum(int(bit) << k for k, bit in enumerate(bits))
                assert detector.expected_count(late, swap) == float(4 * (1.0 + erf(lead / (np.sqrt(2.0) * sigma))))
        assert detector.slope() == 2 * 8 * np.sqrt(2.0 / np.pi) / sigma
        assert detector.rest_ps() == skew


def test_split_sign_leaves_e_and_moves_orientations():
    plus = ErfDetector(1.5, skew_ps=0.3, split_ps=4.0)
    minus = ErfDetector(1.5, skew_ps=0.3, split_ps=-4.0)
    for late in np.linspace(-8.0, 8.0, 401):
        assert pair_error(plus, late) == pair_error(minus, late)

    # swap 0's signed count crosses zero near skew + split / 2
    for detector, centre in ((plus, 2.3), (minus, -1.7)):
        grid = np.linspace(centre - 3.0, centre + 3.0, 6001)
        signed = np.array([2 * detector.count(late, 0) - 8 for late in grid])
        crossing = 0.5 * (grid[signed < 0].max() + grid[signed > 0].min())
        assert crossing == pytest.approx(centre, abs=0.15)


@pytest.mark.parametrize("sigma, split", [(1.0, 2.0), (2.6, 6.0), (4.0, -11.0)])
def test_split_slope_at_the_rest_point(sigma, split):
    detector = ErfDetector(sigma, skew_ps=0.4, split_ps=split)
    h = 1e-4 * sigma
    numeric = (smooth_error(detector, 0.4 + h) - smooth_error(detector, 0.4 - h)) / (2 * h)
    assert detector.slope() == pytest.approx(numeric, rel=1e-5)
    single = ErfDetector(sigma, skew_ps=0.4).slope()
    assert detector.slope() / single == pytest.approx(math.exp(-split ** 2 / (8 * sigma ** 2)), rel=1e-12)


def test_flat_centre_of_a_wide_split():
    # swap 1's highest flip at -2.5 + 1.318, swap 0's lowest at 3.5 - 1.318
    detector = ErfDetector(1.0, skew_ps=0.5, split_ps=6.0)
    low, high = detector.flat_ps()
    assert (low, high) == pytest.approx((-1.1820, 2.1820), abs=1e-4)
    assert all(pair_error(detector, late) == 0 for late in np.linspace(low + 1e-6, high - 1e-6, 50))
    assert pair_error(detector, low - 1e-3) < 0 < pair_error(detector, high + 1e-3)
    narrow = ErfDetector(1.0, skew_ps=0.5).flat_ps()
    assert narrow[1] - narrow[0] == pytest.approx(0.1569, abs=1e-4)


def hold_trace(plant, offset_ps, pairs=200, band=1, coarse=7, fine=8):
    ctrl = chipmodel.ctrl_word(enable=True, hold=True, band=band, coarse=coarse, fine=fine, half_period=72)
    base = plant.detector.rest_ps() + offset_ps - plant.line.delay_ps(band, coarse, fine)
    chip = Chip(plant, ctrl_reset=ctrl, base_ps=base)
    chip.deposit_track()
    chip.record = True
    chip.run_until(pairs * analysis.PAIR_PS)
    return chip.trace


@pytest.mark.parametrize("band, coarse, fine", [(0, 6, 6), (2, 9, 13), (3, 15, 15)])
def test_held_strap_walks_from_the_reset_codes(band, coarse, fine):
    plant = typical_plant()
    ctrl = chipmodel.ctrl_word(enable=True, hold=True, band=band, coarse=coarse, fine=fine, half_period=72)
    chip = Chip(plant, ctrl_reset=ctrl, base_ps=plant.detector.rest_ps() - plant.line.delay_ps(band, coarse, fine))
    assert chip.sequencer.codes == logic.RESET_CODES
    assert chip.sequencer.mode == logic.RETURN
    chip.record = True

    # every load is checked by the sequencer; the walk ends at the preset codes
    walk = (band != 0) + coarse + math.ceil(fine / logic.RETURN_FINE) + 1
    chip.run_until((walk + 40) * analysis.PAIR_PS)
    modes = [mode for _, _, _, _, mode, _ in chip.trace]
    first = modes.index(logic.TRACK)
    assert walk - 1 <= first <= walk + 1
    assert chip.sequencer.codes.band == band
    assert abs(chip.sequencer.codes.position - logic.Codes(band, coarse, fine).position) <= 1


def test_tracking_deposit_starts_at_the_preset_codes():
    ctrl = chipmodel.ctrl_word(enable=True, hold=True, band=1, coarse=7, fine=8, half_period=72)
    chip = Chip(typical_plant(), ctrl_reset=ctrl)
    chip.deposit_track()
    assert chip.sequencer.codes == logic.Codes(1, 7, 8)
    assert chip.sequencer.mode == logic.TRACK
    assert chip.history[0][0] == logic.Codes(1, 7, 8)


@pytest.mark.parametrize("ctrl", [chipmodel.ENABLE, chipmodel.HOLD, chipmodel.ENABLE | chipmodel.HOLD | chipmodel.SEARCH])
def test_tracking_deposit_needs_a_held_start(ctrl):
    chip = Chip(typical_plant(), ctrl_reset=ctrl)
    with pytest.raises(logic.LogicError):
        chip.deposit_track()


def test_loop_parks_in_the_flat_centre():
    steps = [15.9, 21.3, 28.5, 38.0]
    parked = hold_trace(uniform_plant(steps, sigma=2.6, split=15.0), offset_ps=2.0)
    assert len(parked) > 150
    assert {delay for _, _, delay, _, _, _ in parked} == {parked[0][2]}
    assert all(error == 0 for _, _, _, error, _, _ in parked)

    # without the split the same 2 ps is corrected
    moving = hold_trace(uniform_plant(steps, sigma=2.6), offset_ps=2.0)
    assert moving[-1][2] < moving[0][2] - 1.5
    assert abs(moving[-1][1] - 0.0) < 1.0


def test_plant_carries_the_fitted_split():
    plant = typical_plant(split=-5.0)
    assert plant.detector.split_ps == -5.0
    assert plant.detector.centre_ps(0) == pytest.approx(0.15 - 2.5)
    assert plant.detector.centre_ps(1) == pytest.approx(0.15 + 2.5)


def test_cold_start_parks_at_code_one_in_the_flat_centre():
    # the rest point aligns 1.6 ps under code 1, inside the flat centre of a 15 ps split, so the walk from
    # code 0 sees no positive E until code 2 and parks at code 1 in the first period
    plant = typical_plant(split=15.0)
    result, _ = analysis.cold_start(plant, base_ps=230.46875, seed=64, bus_phase_ps=1000.0 + 137.0 * 63)
    assert result.locked and result.held
    assert result.codes.coarse == 1
    assert result.first_ps == pytest.approx(19.68125)
    reach = plant.detector.flat_ps()[1] - plant.detector.rest_ps()
    assert 0.0 < result.delay_ps - result.first_ps < reach
    assert result.below_code1 and not result.miss


# -----------------------------------------------------------------------------
# Filter and lock detect
# -----------------------------------------------------------------------------

def test_filter_integrates_with_gain():
    filt = logic.Filter(gain=72)
    steps = [filt.step(16, locked=False) if k < 3 else filt.step(4, locked=False) for k in range(40)]
    # 3 x 1152 + 37 x 288 = 14112 counts down from the half-way fraction of 6144: one code, 4320 left
    assert sum(steps) == -1
    assert filt.fraction == 4320
    assert all(step in (-1, 0) for step in steps)


# ceil(1536 / gain) saturated pairs make two code steps, and the gear fires on the pair after them
@pytest.mark.parametrize("gain, pairs", [(72, 23), (60, 27), (64, 25)])
def test_gear_in_lock_waits_two_code_steps(gain, pairs):
    filt = logic.Filter(gain=gain)
    # integrator steps are taken out so that only the gear's first step shows
    fired = None
    for k in range(1, 60):
        filt.fraction = logic.HALF
        if filt.step(-16, locked=True) and filt.active:
            fired = k
            break
    assert fired == pairs


def test_gear_before_lock_after_four_pairs():
    # an integrator step arms the gear, and it fires at the fourth saturated pair after it
    filt = logic.Filter(gain=72)
    filt.fraction = 100
    steps = [filt.step(16, locked=False)]
    for _ in range(5):
        filt.fraction = logic.HALF
        steps.append(filt.step(16, locked=False))
    assert steps[:4] == [-1, 0, 0, 0] and steps[4] == -1 and filt.active


def test_gear_waits_for_an_integrator_step():
    filt = logic.Filter(gain=72)
    steps = []
    for _ in range(8):
        filt.fraction = logic.HALF
        steps.append(filt.step(-16, locked=False))
    assert steps == [0] * 8 and not filt.active and not filt.armed


def test_integrator_step_restarts_the_gear_count():
    filt = logic.Filter(gain=72)
    steps = []
    for k in range(7):
        filt.fraction = 100 if k in (0, 2) else logic.HALF
        steps.append(filt.step(16, locked=False))
    # steps at pairs 0 and 2, so the count starts again at pair 3 and fires at pair 6
    assert steps == [-1, 0, -1, 0, 0, 0, -1] and filt.active


def test_lock_after_32_pairs_in_a_window_of_two():
    detect = logic.LockDetect()
    positions = [80, 81, 82, 81] * 8
    for k, position in enumerate(positions):
        detect.update(logic.Codes(1, position // 12, position % 12), 2 * (-1) ** k, False)
        assert detect.locked == (k + 1 >= 32)
    detect = logic.LockDetect()
    for k in range(40):
        position = 80 + (3 if k == 20 else 0)
        detect.update(logic.Codes(1, position // 12, position % 12), 2 * (-1) ** k, False)
    assert not detect.locked


def test_loss_after_256_one_sign_pairs():
    detect = logic.LockDetect()
    lost = [detect.update(logic.Codes(1, 6, 8), 4, False) for _ in range(256)]
    assert lost.index(True) == 255


def test_one_step_loads():
    logic.check_load(logic.Codes(1, 5, 15), logic.Codes(1, 6, 4))
    logic.check_load(logic.Codes(0, 0, 0), logic.Codes(1, 0, 0))
    with pytest.raises(logic.LogicError):
        logic.check_load(logic.Codes(1, 5, 5), logic.Codes(1, 4, 0))
    with pytest.raises(logic.LogicError):
        logic.check_load(logic.Codes(0, 1, 0), logic.Codes(1, 0, 0))


# -----------------------------------------------------------------------------
# Sequences
# -----------------------------------------------------------------------------

def test_cold_start_locks_to_first_period():
    plant = typical_plant()
    result, chip = analysis.cold_start(plant, base_ps=90.0)
    assert result.locked and result.held and not result.miss
    step = plant.line.coarse_step_ps(1)
    assert result.band == 1 and abs(result.half_period - 125.0 / step * 12) <= 1.5
    assert result.lock_us < 2.0
    assert chip.read(chipmodel.CONFIG) & 0x7F == result.half_period
    assert chip.read(chipmodel.CONFIG) >> 8 & 0x7F == result.half_period
    assert chip.read(chipmodel.CODES) >> 12 & 7 == logic.TRACK


def test_band_search_rejects_one_change_bands():
    # bands 0 and 1 see one sign change in 16 codes, band 2 qualifies
    plant = uniform_plant([6.0, 7.5, 21.0, 30.0])
    result, chip = analysis.cold_start(plant, base_ps=100.0)
    assert result.locked and result.band == 2


def test_cal_fail_no_band():
    plant = uniform_plant([13.0, 13.0, 13.0, 13.0])
    _, chip = analysis.cold_start(plant, base_ps=-20.0)
    assert chip.read(chipmodel.STATUS) & chipmodel.CAL_FAIL
    assert chip.read(chipmodel.ERROR) & 0xF == logic.CAUSE_NO_BAND


def test_cal_fail_stuck_detector():
    plant = uniform_plant([22.0, 27.0, 32.0, 39.0])
    plant.detector = StuckDetector(2.6)
    _, chip = analysis.cold_start(plant, base_ps=0.0)
    assert chip.read(chipmodel.STATUS) & chipmodel.CAL_FAIL
    assert chip.read(chipmodel.ERROR) & 0xF == logic.CAUSE_NO_CHANGES


def test_reference_never_arrives():
    chip = Chip(typical_plant(), reference=False)
    chip.write(chipmodel.CTRL, chipmodel.ENABLE | chipmodel.SEARCH)
    reads = 0
    while not chip.read(chipmodel.STATUS) & chipmodel.REF_LOST:
        reads += 1
        assert reads < 10
    assert chip.read(chipmodel.ERROR) & 0xF == logic.CAUSE_NO_REFERENCE
    assert not chip.en


def test_relock_holds_codes():
    plant = typical_plant()
    relock_us, before, after = analysis.relock(plant, base_ps=90.0)
    assert 0.05 < relock_us < 0.2
    assert abs(before.position - after.position) <= 1


def test_disable_parks_at_code_one():
    plant = typical_plant()
    _, chip = analysis.cold_start(plant, base_ps=90.0)
    chip.write(chipmodel.CTRL, 0)
    for _ in range(100):
        chip.read(chipmodel.STATUS)
    codes = chip.read(chipmodel.CODES)
    assert codes >> 12 & 7 == logic.PARK
    assert (codes >> 4 & 15, codes >> 8 & 15) == (1, 0)


def test_registers():
    chip = Chip(typical_plant())
    chip.write(chipmodel.WATCHDOG, 1)
    assert chip.read(chipmodel.WATCHDOG) == 3
    chip.write(chipmodel.WATCHDOG, 7)
    assert chip.read(chipmodel.WATCHDOG) == 7
    chip.events = chipmodel.LOL_EVENT | chipmodel.REF_LOST_EVENT
    chip.write(chipmodel.STATUS, chipmodel.LOL_EVENT)
    assert chip.read(chipmodel.STATUS) & (chipmodel.LOL_EVENT | chipmodel.REF_LOST_EVENT) == chipmodel.REF_LOST_EVENT
    word = chipmodel.ctrl_word(enable=True, hold=True, band=2, coarse=9, fine=5, half_period=6)
    chip.write(chipmodel.CTRL, word)
    assert chip.read(chipmodel.CTRL) == word
    assert chip.read(0x40) == 0


def test_first_alignment_below_code_one():
    plant = uniform_plant([21.0, 21.0, 21.0, 21.0], skew=0.0)
    # the tree end aligns at a line delay of 10 ps, under code 1 (21 ps)
    assert analysis.first_alignment(plant, 1, -10.0, 0) == pytest.approx(10.0)
    assert analysis.first_alignment(plant, 1, -10.0, 1) == pytest.approx(260.0)
    result, _ = analysis.cold_start(plant, base_ps=-10.0)
    assert result.below_code1 and not result.miss
    assert result.codes.coarse == 0


# -----------------------------------------------------------------------------
# Worst of several
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("values, index", [([0.3, 0.9, 0.5], 1), ([0.5, 0.9, 0.3], 1), ([0.9, 0.3], 0),
                                           ([0.3, 0.9], 1)])
def test_worst_both_orders(values, index):
    assert analysis.worst(values) == (index, 0.9)


@pytest.mark.parametrize("values", [[], [0.3, None], [0.3, float("nan")]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(analysis.ModelError):
        analysis.worst(values)


# -----------------------------------------------------------------------------
# Jitter transfer
# -----------------------------------------------------------------------------

def test_closed_form_small_gain():
    # for a small gain the loop is first order: f = G / (2 pi T)
    gain = 0.01
    assert analysis.closed_form_bandwidth(gain) == pytest.approx(gain / (2 * math.pi * 4e-9), rel=0.02)


def test_bandwidth_against_closed_form():
    plant = typical_plant()
    gain = analysis.loop_gain(plant, 1, 72)
    assert gain == pytest.approx(16 * math.sqrt(2 / math.pi) / 2.6 * 6 / 1024 * 1.27 * 21.3 / 15, rel=1e-6)
    width, _ = analysis.bandwidth(plant, 1, 72)
    assert width == pytest.approx(analysis.closed_form_bandwidth(gain), rel=0.03)


@pytest.mark.parametrize("split", [6.0, -9.0])
def test_loop_gain_from_the_split_slope(split):
    plant = typical_plant(split=split)
    single = typical_plant()
    ratio = math.exp(-split ** 2 / (8 * 2.6 ** 2))
    gain = analysis.loop_gain(plant, 1, 72)
    assert gain == pytest.approx(ratio * analysis.loop_gain(single, 1, 72), rel=1e-9)
    width, _ = analysis.bandwidth(plant, 1, 72)
    assert width == pytest.approx(analysis.closed_form_bandwidth(gain), rel=0.03)


def test_step_settles_to_the_edge_of_a_wide_flat_centre():
    plant = typical_plant(split=18.0)
    low, high = plant.detector.flat_ps()
    settled, held, rest = analysis.step_settling(plant, 1, 72, step_ps=20.0)
    assert held and 0.0 < settled < 0.4
    # a late step is corrected from below, so the loop stops past the flat centre's lower end
    assert low - plant.detector.rest_ps() < rest < -3.0


def test_doubled_line_gain_is_caught():
    plant = uniform_plant([15.9, 21.3, 28.5, 38.0])
    doubled = uniform_plant([15.9, 21.3, 28.5, 38.0], fine_over_coarse=2 * 1.27)
    assert analysis.loop_gain(doubled, 1, 72) == pytest.approx(2 * analysis.loop_gain(plant, 1, 72))
    single, _ = analysis.bandwidth(plant, 1, 72)
    double, _ = analysis.bandwidth(doubled, 1, 72)
    assert double / single > 1.7


# -----------------------------------------------------------------------------
# Band rule, failed walks and the status snapshot
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("steps, band", [([18.6, 24.9, 33.4, 44.7], 1), ([19.9, 26.7, 35.7, 47.9], 0)])
def test_band_rule_either_side_of_the_boundary(steps, band):
    # 78 fine positions in half a period put the boundary at 19.23 ps; 18.6 ps is 80.6 positions, 19.9 ps 75.4
    for base in (-10.0, 40.0, 95.0, 160.0):
        result, _ = analysis.cold_start(uniform_plant(steps), base_ps=base)
        assert result.locked and result.band == band
        assert abs(result.half_period - 125.0 / steps[band] * 12) <= 1.5


def first_cal_fail(chip, reads=400):
    for _ in range(reads):
        status = chip.read(chipmodel.STATUS)
        if status & chipmodel.CAL_FAIL:
            return chip.read(chipmodel.ERROR) & 0xF
    return None


def test_walk_to_code_15_fails_with_a_preset_band():
    plant = uniform_plant([22.0, 27.0, 32.0, 39.0])
    plant.detector = StuckDetector(2.6)
    chip = Chip(plant)
    chip.write(chipmodel.CTRL, chipmodel.ctrl_word(enable=True, band=1, half_period=72))
    assert first_cal_fail(chip) == logic.CAUSE_NO_CHANGES
    modes = [chip.read(chipmodel.CODES) >> 12 & 7 for _ in range(60)]
    assert modes[-1] == logic.FAIL and set(modes) <= {logic.RETURN, logic.FAIL}
    assert not chip.read(chipmodel.STATUS) & chipmodel.CAL_DONE


def test_cause_reads_with_the_first_cal_fail():
    chip = Chip(uniform_plant([13.0, 13.0, 13.0, 13.0]), base_ps=-20.0)
    chip.write(chipmodel.CTRL, chipmodel.ENABLE | chipmodel.SEARCH)
    assert first_cal_fail(chip) == logic.CAUSE_NO_BAND


def test_range_end_before_lock_sets_lol():
    detect = logic.LockDetect()
    assert detect.update(logic.Codes(1, 0, 0), -16, True)
    assert detect.lol and not detect.locked


def test_no_reference_loss_at_power_up():
    chip = Chip(typical_plant())
    chip.write(chipmodel.CTRL, chipmodel.ENABLE | chipmodel.SEARCH)
    for _ in range(40):
        assert not chip.read(chipmodel.STATUS) & (chipmodel.REF_LOST | chipmodel.REF_LOST_EVENT)
    assert not chip.ref_lost_times
