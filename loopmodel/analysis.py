# =============================================================================
# analysis.py -- lock, relock, first period and jitter transfer
# =============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from loopmodel import chip as chipmodel
from loopmodel import logic
from loopmodel.chip import Chip, Plant
from loopmodel.plant import ErfDetector, MeasuredLine

PAIR_PS          = 2 * chipmodel.DIVIDE * chipmodel.PERIOD_PS
LOCK_READS       = 1000       # status reads before a cold start is called failed (10 us)
HOLD_PAIRS       = 64         # pairs after lock that must show it held
LOSS_PS          = 1.0e6
RELOCK_READS     = 100        # status reads after the reference's return (1 us)
SETTLE_PAIRS     = 300
SETTLE_TAUS      = 8          # loop time constants (1 / gain pairs) before a transfer is read
MEASURE_PAIRS    = 600
MEASURE_PERIODS  = 4
AMPLITUDE_SIGMA  = 0.25       # small-signal phase amplitude, in sigma_T
HALF_POWER       = 1.0 / math.sqrt(2.0)
SPAN_BELOW       = 4.0        # bandwidth search from the closed form over this
SPAN_ABOVE       = 4.0        # to the closed form times this
REST_PAIRS       = 64         # detections at the end of a step run that give its rest


class ModelError(RuntimeError):
    pass


def plant_from_fit(fit):
    line = MeasuredLine(fit.value("taps_ps"), fit.value("fine_ps"))
    detector = ErfDetector(float(fit.value("sigma_t_ps")), float(fit.value("skew_ps")),
                           float(fit.value("split_ps")))
    return Plant(line=line, detector=detector, free_ps=float(fit.value("free_ps")),
                 logic_ps=float(fit.value("logic_ps")), window_edge=int(fit.value("window_edge")))


def worst(values):
    """Index and value of the largest entry; a missing or non-finite entry fails."""
    values = list(values)
    if not values:
        raise ModelError("no values to pick a worst from")
    if not all(value is not None and math.isfinite(value) for value in values):
        raise ModelError("a value to pick the worst from is missing or not finite")
    index = max(range(len(values)), key=lambda k: values[k])
    return index, values[index]


# =============================================================================
# First period
# =============================================================================

def first_alignment(plant, band, base_ps, lowest_coarse):
    """Line delay that puts the tree end on the detector's rest point, in the first period whose flat
    centre reaches coarse lowest_coarse, fine 0.

    An alignment just under that code still counts when the code lies in its flat centre, because
    E is zero there and the loop parks at the code."""
    start = plant.line.delay_ps(band, lowest_coarse, 0)
    zero = plant.detector.rest_ps() - base_ps
    reach = max(plant.detector.flat_ps()[1] - plant.detector.rest_ps(), 0.0)
    return start + (zero + reach - start) % chipmodel.PERIOD_PS - reach


# =============================================================================
# Cold start
# =============================================================================

@dataclass
class ColdStart:
    base_ps: float
    locked: bool
    lock_us: float
    band: int
    half_period: int
    codes: object
    delay_ps: float
    first_ps: float
    below_code1: bool           # first alignment between code 0 and code 1, which must lock at code 0
    held: bool
    cause: int

    @property
    def miss(self):
        return not (self.locked and self.held and abs(self.delay_ps - self.first_ps) < chipmodel.PERIOD_PS / 2)


def cold_start(plant, base_ps, seed=1, bus_phase_ps=3300.0):
    """Power-up with the reference present, then ENABLE | SEARCH as the bring-up writes it."""
    chip = Chip(plant, ctrl_reset=0, base_ps=base_ps, seed=seed, bus_phase_ps=bus_phase_ps)
    chip.write(chipmodel.CTRL, chipmodel.ENABLE | chipmodel.SEARCH)
    status = 0
    for _ in range(LOCK_READS):
        status = chip.read(chipmodel.STATUS)
        if status & (chipmodel.LOCKED | chipmodel.CAL_FAIL):
            break
    sequencer = chip.sequencer
    locked = bool(status & chipmodel.LOCKED)
    lock_us = chip.locked_rises[0] * 1e-6 if locked else math.inf

    held = False
    if locked:
        chip.run_until(chip.time + HOLD_PAIRS * PAIR_PS)
        held = sequencer.lock.locked and not sequencer.lock.lol
    codes = sequencer.codes
    band = codes.band
    delay = chip.line_delay(codes, logic.HALF)
    first = first_alignment(plant, band, base_ps, 0)
    below = first < plant.line.delay_ps(band, 1, 0)
    return ColdStart(base_ps=base_ps, locked=locked, lock_us=lock_us, band=band,
                     half_period=sequencer.half_period, codes=codes, delay_ps=delay, first_ps=first,
                     below_code1=below, held=held, cause=sequencer.cause), chip


def phase_sweep(plant, starts=64, seed=1):
    """Cold starts at initial phases spread evenly over one period."""
    results = []
    for k in range(starts):
        base = k * chipmodel.PERIOD_PS / starts
        result, _ = cold_start(plant, base, seed=seed + k, bus_phase_ps=1000.0 + 137.0 * k)
        results.append(result)
    return results


# =============================================================================
# Relock
# =============================================================================

def relock(plant, base_ps, seed=1, bus_phase_ps=3300.0, loss_ps=LOSS_PS, offset_ps=0.0):
    """Reference stopped for loss_ps after lock; time (us) from its return to LOCKED in the bus domain.

    offset_ps moves the loss against the bus clock."""
    start, chip = cold_start(plant, base_ps, seed=seed, bus_phase_ps=bus_phase_ps)
    if not start.locked:
        raise ModelError(f"no lock before the reference loss at an initial phase of {base_ps:.1f} ps")
    chip.run_until(chip.time + offset_ps)
    codes = chip.sequencer.codes
    chip.reference_off()
    chip.run_until(chip.time + loss_ps)
    if not chip.ref_lost:
        raise ModelError("the watchdog did not flag the reference loss")
    back = chip.time
    chip.reference_on(back)
    for _ in range(RELOCK_READS):
        status = chip.read(chipmodel.STATUS)
        if status & chipmodel.LOCKED:
            break
    rises = [time for time in chip.locked_rises if time > back]
    if not rises:
        return math.inf, codes, chip.sequencer.codes
    return (rises[0] - back) * 1e-6, codes, chip.sequencer.codes


# =============================================================================
# Jitter transfer
# =============================================================================

def loop_gain(plant, band, half_period):
    """Loop gain per update: detector slope at its rest point x gain / counts a code x fine step."""
    return plant.detector.slope() * max(half_period, 1) / logic.CODE * plant.line.fine_step_ps(band)


def small_signal_ps(detector):
    """Phase amplitude that keeps the split transfer linear.

    Away from the rest point the slope grows as cosh(x split / (2 sigma_T^2)),
    so with a split the amplitude shrinks to keep that within a few percent."""
    sigma = detector.sigma_t_ps
    return AMPLITUDE_SIGMA * sigma * min(1.0, 2.0 * sigma / max(abs(detector.split_ps), 1e-12))


def closed_loop(gain, frequency_hz, latency_pairs=chipmodel.CODE_LAG_EDGES, pair_ps=PAIR_PS):
    """G z^-L / (1 - z^-1 + G z^-L) at the pair rate: the integrator with L pairs of code latency."""
    z = np.exp(2j * np.pi * np.asarray(frequency_hz, dtype=float) * pair_ps * 1e-12)
    return gain * z ** -latency_pairs / (1.0 - 1.0 / z + gain * z ** -latency_pairs)


def closed_form_bandwidth(gain, latency_pairs=chipmodel.CODE_LAG_EDGES, pair_ps=PAIR_PS):
    """Frequency (Hz) at which the closed form falls to half power."""
    nyquist = 0.5e12 / pair_ps

    def excess(frequency):
        return abs(closed_loop(gain, frequency, latency_pairs, pair_ps)) - HALF_POWER

    grid = np.geomspace(1e3, nyquist * 0.999, 400)
    values = [excess(f) for f in grid]
    for low, high, a, b in zip(grid, grid[1:], values, values[1:]):
        if a > 0 >= b:
            return brentq(excess, low, high, xtol=1.0)
    raise ModelError("the closed form never falls to half power")


def transfer_at(plant, band, half_period, frequency_hz, coarse=7, fine=8):
    """Simulated jitter transfer at one frequency: line delay over a small reference phase sine."""
    amplitude = small_signal_ps(plant.detector)
    omega = 2 * np.pi * frequency_hz * 1e-12
    gain = loop_gain(plant, band, half_period)
    if not gain > 0:
        raise ModelError(f"no loop gain in band {band} (detector slope {plant.detector.slope():.3g} per ps)")
    settle = max(SETTLE_PAIRS, int(SETTLE_TAUS / gain))

    def phase(time):
        return amplitude * math.sin(omega * time)

    ctrl = chipmodel.ctrl_word(enable=True, hold=True, band=band, coarse=coarse, fine=fine,
                               half_period=half_period)
    base = plant.detector.rest_ps() - plant.line.delay_ps(band, coarse, fine)
    chip = Chip(plant, ctrl_reset=ctrl, base_ps=base, phase=phase, linear=True)
    chip.deposit_track()
    chip.record = True
    pairs = settle + max(MEASURE_PAIRS, int(MEASURE_PERIODS / (frequency_hz * PAIR_PS * 1e-12)))
    chip.run_until(pairs * PAIR_PS + 100e3)
    if len(chip.trace) < pairs:
        raise ModelError(f"the transfer run made {len(chip.trace)} detections of {pairs}")
    trace = np.array([(time, delay) for time, _, delay, _, _, _ in chip.trace[settle:]])
    time, delay = trace[:, 0], trace[:, 1]
    basis = np.column_stack([np.sin(omega * time), np.cos(omega * time), np.ones_like(time)])
    (s, c, _), *_ = np.linalg.lstsq(basis, delay, rcond=None)
    return complex(s, c) / amplitude


def bandwidth(plant, band, half_period, points=8, steps=6):
    """Half-power frequency (Hz) of the simulated jitter transfer, and the transfer's peak.

    The search is centred on the closed form of the same gain, because a split
    can take the gain far below that of a single erf."""
    closed = closed_form_bandwidth(loop_gain(plant, band, half_period))
    low_hz = closed / SPAN_BELOW
    high_hz = min(closed * SPAN_ABOVE, 0.45e12 / PAIR_PS)
    grid = np.geomspace(low_hz, high_hz, points)
    magnitude = [abs(transfer_at(plant, band, half_period, f)) for f in grid]
    if magnitude[0] < HALF_POWER:
        raise ModelError(f"the transfer is under half power at {low_hz / 1e6:.3f} MHz already")
    for k in range(points - 1):
        if magnitude[k] >= HALF_POWER > magnitude[k + 1]:
            low, high = grid[k], grid[k + 1]
            break
    else:
        raise ModelError(f"the transfer stays above half power up to {high_hz / 1e6:.2f} MHz")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if abs(transfer_at(plant, band, half_period, middle)) >= HALF_POWER:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high), max(magnitude)


# =============================================================================
# Phase step
# =============================================================================

def step_settling(plant, band, half_period, step_ps=20.0, within_ps=3.0, coarse=7, fine=8, lead_pairs=200,
                  pairs=400):
    """Time (us) from a reference phase step in lock until the tree end stays within within_ps of where
    it comes to rest, with the loss-of-lock flag checked; returns the time, whether lock held, and the
    rest (ps) from the detector's rest point.

    The rest is the median of the last detections. It is not the rest point itself, because a loop
    that meets a flat centre wider than within_ps parks at its near edge."""
    ctrl = chipmodel.ctrl_word(enable=True, hold=True, band=band, coarse=coarse, fine=fine,
                               half_period=half_period)
    base = plant.detector.rest_ps() - plant.line.delay_ps(band, coarse, fine)
    step_at = lead_pairs * PAIR_PS

    def phase(time):
        return step_ps if time >= step_at else 0.0

    chip = Chip(plant, ctrl_reset=ctrl, base_ps=base, phase=phase)
    chip.deposit_track()
    chip.record = True
    chip.run_until(step_at + pairs * PAIR_PS)
    after = [(time, late) for time, late, _, _, _, _ in chip.trace if time >= step_at]
    if len(after) < 2 * REST_PAIRS:
        raise ModelError(f"{len(after)} detections after the phase step, too few to find its rest")
    rest = float(np.median([late for _, late in after[-REST_PAIRS:]]))
    outside = [time for time, late in after if abs(late - rest) > within_ps]
    settled = (outside[-1] - step_at) * 1e-6 if outside else 0.0
    if outside and outside[-1] >= after[-REST_PAIRS][0]:
        raise ModelError(f"the loop did not settle within {pairs} pairs of the phase step")
    held = not chip.sequencer.lock.lol and chip.sequencer.lock.locked
    return settled, held, rest - plant.detector.rest_ps()
