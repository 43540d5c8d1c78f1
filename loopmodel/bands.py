# =============================================================================
# bands.py -- band rule shared by the logic, the model and the benches
# =============================================================================
"""The band search keeps the lightest band whose half period is at most 6.5
coarse steps. The logic measures the half period in fine positions
(12 x coarse + fine) between two sign changes, each placed by a fine search,
and the benches, which know each band's coarse step, apply the same rule to it.
"""

import bisect
import math
import numbers

PERIOD_PS         = 250.0
POSITIONS         = 12                     # fine positions a coarse step, as the carry re-centres
HALF_PERIOD_LIMIT = 78                     # fine positions, 6.5 coarse steps
BOUNDARY_PS       = PERIOD_PS / 2 / (HALF_PERIOD_LIMIT / POSITIONS)
MARGIN            = 0.05                   # every corner's bands keep this far from the boundary
NEAR_POSITIONS    = 2                      # measured half periods can stray this far from the step's
HALF_PERIOD_TOP   = 127                    # CTRL.HALF_PERIOD is 7 bits
BANDS             = 4
TAPS              = 16

# A step exactly on the boundary gives 78 positions, which the logic keeps,
# so the comparison allows for the rounding of the division.
_ROUNDING = 1e-9


class BandError(ValueError):
    pass


def _step(step_ps):
    if isinstance(step_ps, bool) or not isinstance(step_ps, numbers.Real) or not math.isfinite(step_ps) \
            or step_ps <= 0:
        raise BandError(f"coarse step {step_ps!r} ps is not a positive number")
    return float(step_ps)


def _per_band(values, what):
    """One entry for each band, as a list."""
    try:
        entries = list(values)
    except TypeError:
        raise BandError(f"the band rule needs {what} of {BANDS} bands, got {values!r}") from None
    if len(entries) != BANDS:
        raise BandError(f"the band rule needs {what} of {BANDS} bands, got {len(entries)}")
    return entries


def _steps(steps_ps):
    return [_step(step) for step in _per_band(steps_ps, "the steps")]


def half_period_positions(step_ps, period_ps=PERIOD_PS):
    """Half a period in fine positions for a coarse step, before rounding."""
    return _step(period_ps) / 2 / _step(step_ps) * POSITIONS


def preset_half_period(step_ps, period_ps=PERIOD_PS):
    """CTRL.HALF_PERIOD for a band whose coarse step is known: the count rounded to a whole position, halves up."""
    count = math.floor(half_period_positions(step_ps, period_ps) + 0.5)
    if not 1 <= count <= HALF_PERIOD_TOP:
        raise BandError(f"a half period of {count} positions does not fit CTRL.HALF_PERIOD")
    return count


def qualifies(step_ps):
    return half_period_positions(step_ps) <= HALF_PERIOD_LIMIT + _ROUNDING


def kept_band(steps_ps):
    """Lightest band whose half period is at most HALF_PERIOD_LIMIT positions."""
    steps = _steps(steps_ps)
    for band, step in enumerate(steps):
        if qualifies(step):
            return band
    raise BandError(f"no band steps {BOUNDARY_PS:.2f} ps or more: {steps}")


def boundary_distance(step_ps):
    """Signed distance of a coarse step from the band rule's boundary, as a share of the boundary."""
    return _step(step_ps) / BOUNDARY_PS - 1.0


def ladder_margins(steps_ps):
    """Distance from the boundary of the kept band and of the band below it (None for band 0)."""
    steps = _steps(steps_ps)
    band = kept_band(steps)
    below = boundary_distance(steps[band - 1]) if band > 0 else None
    return band, boundary_distance(steps[band]), below


def _length(value, name, top=math.inf):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) \
            or not 0.0 <= value < top:
        raise BandError(f"{name} {value!r} ps is not a length" + (" under half a period" if top < math.inf else ""))
    return float(value)


def _taps(taps_ps):
    try:
        taps = [_length(tap, "tap delay") for tap in taps_ps]
    except TypeError:
        raise BandError(f"taps {taps_ps!r} are not a list of delays") from None
    if len(taps) != TAPS or any(later <= earlier for earlier, later in zip(taps, taps[1:])):
        raise BandError(f"a band needs {TAPS} rising tap delays, got {taps}")
    return taps


def half_periods(taps_ps, reach_ps=0.0, grid_ps=0.25):
    """Half periods in fine positions that a band search can measure on one band's taps, over every phase.

    Each change is placed between the taps around it in proportion to its
    delay, as the fine search at the lower code places it. A flat centre moves
    the rising zero up to reach_ps past the rest point, because E = 0 counts
    as negative, so the two changes lie up to reach_ps less or more than half
    a period apart. None stands for a walk that reaches code 15 before its
    second change."""
    taps = _taps(taps_ps)
    reach_ps = _length(reach_ps, "reach", PERIOD_PS / 2)

    def position(zero):
        code = bisect.bisect_right(taps, zero)
        return POSITIONS * (code - 1 + (zero - taps[code - 1]) / (taps[code] - taps[code - 1]))

    found = []
    for index in range(int(round(PERIOD_PS / grid_ps))):
        rising = taps[0] + index * grid_ps
        zeros = sorted(zero for k in (-1, 0, 1, 2)
                       for zero in (rising + k * PERIOD_PS, rising + (k + 0.5) * PERIOD_PS - reach_ps)
                       if zero >= taps[0])
        first, second = zeros[:2]
        found.append(position(second) - position(first) if second < taps[-1] else None)
    return found


def possible_bands(tap_table, reach_ps=0.0):
    """Bands that a band search can keep, lightest first, from every band's taps.

    A measured half period can stray NEAR_POSITIONS from the taps' own, with
    the fine step against a twelfth of the coarse step, so a band is taken
    where it can pass and the search ends at the first band that always does."""
    table = [_taps(taps) for taps in _per_band(tap_table, "the taps")]
    found = []
    for band, taps in enumerate(table):
        measured = half_periods(taps, reach_ps)
        if any(value is not None and value - NEAR_POSITIONS <= HALF_PERIOD_LIMIT + _ROUNDING for value in measured):
            found.append(band)
        if all(value is not None and value + NEAR_POSITIONS <= HALF_PERIOD_LIMIT + _ROUNDING for value in measured):
            break
    if not found:
        raise BandError(f"no band can step {BOUNDARY_PS:.2f} ps or more")
    return found
