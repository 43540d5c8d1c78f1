# =============================================================================
# test_model.py -- phase-domain loop model
# =============================================================================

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


def typical_plant():
    return analysis.plant_from_fit(model_fit.load_fit(CASES / "model_fit_typical.json"))


def uniform_plant(steps, sigma=2.6, fine_over_coarse=1.27, skew=0.0):
    taps = [[k * step for k in range(16)] for step in steps]
    fine = [[k * fine_over_coarse * step / 15 for k in range(16)] for step in steps]
    return Plant(MeasuredLine(taps, fine), ErfDetector(sigma, skew), 30.0, 40.0, 4)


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
# Filter and lock detect
# -----------------------------------------------------------------------------

def test_filter_integrates_with_gain():
    filt = logic.Filter(gain=6)
    steps = [filt.step(16, locked=False) if k < 3 else filt.step(4, locked=False) for k in range(40)]
    # 3 x 96 + 37 x 24 = 1176 units down from the half-way fraction of 512: one code, 360 left
    assert sum(steps) == -1
    assert filt.fraction == 360
    assert all(step in (-1, 0) for step in steps)


@pytest.mark.parametrize("gain, pairs", [(6, 22), (5, 26)])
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
    filt = logic.Filter(gain=6)
    steps = []
    for _ in range(6):
        filt.fraction = logic.HALF
        steps.append(filt.step(16, locked=False))
    assert steps[:3] == [0, 0, 0] and steps[3] == -1 and filt.active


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
    assert result.band == 1 and result.half_period in (5, 6)
    assert result.lock_us < 2.0
    assert chip.read(chipmodel.CONFIG) & 0xF == result.half_period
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
    gain = analysis.loop_gain(plant, 1, 6)
    assert gain == pytest.approx(16 * math.sqrt(2 / math.pi) / 2.6 * 6 / 1024 * 1.27 * 21.3 / 15, rel=1e-6)
    width, _ = analysis.bandwidth(plant, 1, 6)
    assert width == pytest.approx(analysis.closed_form_bandwidth(gain), rel=0.03)


def test_doubled_line_gain_is_caught():
    plant = uniform_plant([15.9, 21.3, 28.5, 38.0])
    doubled = uniform_plant([15.9, 21.3, 28.5, 38.0], fine_over_coarse=2 * 1.27)
    assert analysis.loop_gain(doubled, 1, 6) == pytest.approx(2 * analysis.loop_gain(plant, 1, 6))
    single, _ = analysis.bandwidth(plant, 1, 6)
    double, _ = analysis.bandwidth(doubled, 1, 6)
    assert double / single > 1.7
