# =============================================================================
# logic.py -- filter, sequencer and lock detect, one pair at a time
# =============================================================================

import math
from dataclasses import dataclass

# -----------------------------------------------------------------------------
# Constants of the logic
# -----------------------------------------------------------------------------
FRAC_BITS      = 10
ONE            = 1 << FRAC_BITS
HALF           = ONE // 2
SATURATED      = 16
GEAR_PAIRS     = 4
RECENTRE       = 12
BAND_COUNT_MAX = 6
RETURN_FINE    = 4
LOCK_PAIRS     = 32
RELOCK_PAIRS   = 16
LOSS_PAIRS     = 256
LOCK_WINDOW    = 2
DISCARD_PAIRS  = 2
COARSE_TOP     = 15
FINE_TOP       = 15

# Modes as CODES.MODE reads them
BAND_SEARCH, WALK, FINE_SEARCH, TRACK, RETURN, PARK, FAIL = range(7)
MODE_NAMES = ("band search", "walk", "fine search", "track", "return", "park", "fail")

# ERROR.CAUSE
CAUSE_NONE, CAUSE_NO_BAND, CAUSE_NO_CHANGES, CAUSE_NO_REFERENCE = range(4)


class LogicError(RuntimeError):
    pass


@dataclass(frozen=True)
class Codes:
    band: int
    coarse: int
    fine: int

    @property
    def position(self):
        return RECENTRE * self.coarse + self.fine


def check_load(old, new):
    """Every load moves the line by one coarse step at most, and the band only at code 0."""
    if new.band != old.band and (old.coarse, old.fine, new.coarse, new.fine) != (0, 0, 0, 0):
        raise LogicError(f"band changed away from code 0: {old} to {new}")
    if abs(RECENTRE * (new.coarse - old.coarse) + new.fine - old.fine) > RECENTRE:
        raise LogicError(f"load moves more than one coarse step: {old} to {new}")
    if abs(new.coarse - old.coarse) > 1:
        raise LogicError(f"coarse moves by more than one code: {old} to {new}")


def sign(value):
    return int(value > 0) - int(value < 0)


# =============================================================================
# Filter
# =============================================================================

class Filter:
    """Integrator with a 10-bit fraction, and the gear.

    gain is in 2^-10 fine codes per unit of E. A late feedback (E > 0)
    lowers the code. The gear steps one fine code a pair after a saturated
    one-sign run: 4 pairs before lock, more than two code steps' worth of
    pairs (2 x 1024 / (16 x gain)) in lock.
    """

    def __init__(self, gain=1):
        self.gain = gain
        self.fraction = HALF
        self.clear()

    def clear(self):
        self.fraction = HALF
        self.clear_gear()

    def clear_gear(self):
        self.active = False
        self.down = False
        self.run = 0
        self.run_sign = 0

    def gear_pairs(self, locked):
        if not locked:
            return GEAR_PAIRS
        return 2 * ONE // (SATURATED * self.gain) + 1

    def step(self, error, locked):
        """Fine-code step of one pair: -1, 0 or +1."""
        if self.active:
            onward = error > 0 if self.down else error < 0
            if onward:
                return -1 if self.down else 1
            # the code runs one past the crossing because of the latency
            self.active = False
            self.fraction = HALF
            self.run = 0
            return 1 if self.down else -1

        if abs(error) >= SATURATED:
            self.run = self.run + 1 if sign(error) == self.run_sign else 1
            self.run_sign = sign(error)
        else:
            self.run = 0
            self.run_sign = 0
        if self.run >= self.gear_pairs(locked):
            self.active = True
            self.down = error > 0
            self.run = 0
            return -1 if self.down else 1

        total = self.fraction - error * self.gain
        whole = math.floor(total / ONE)
        self.fraction = total - whole * ONE
        return int(whole)


# =============================================================================
# Lock detect
# =============================================================================

class LockDetect:
    def __init__(self):
        self.locked = False
        self.lol = False
        self.relock = False
        self.restart()

    def restart(self):
        self.count = 0
        self.low = self.high = 0
        self.run = 0
        self.run_sign = 0

    def update(self, codes, error, range_end):
        """One tracking pair; returns True when lock is lost."""
        position = codes.position
        low, high = min(self.low, position), max(self.high, position)
        if self.count == 0 or high - low > LOCK_WINDOW:
            self.low = self.high = position
            self.count = 1
        else:
            self.low, self.high = low, high
            self.count += 1
        needed = RELOCK_PAIRS if self.relock else LOCK_PAIRS
        if self.count >= needed and not self.locked:
            self.locked = True
            self.lol = False

        # E is even, so |E| < 1 is zero; the small-signal model's fractional E counts alike
        now = sign(error) if abs(error) >= 1 else 0
        if now and now == self.run_sign:
            self.run += 1
        else:
            self.run = 1 if now else 0
        self.run_sign = now

        if self.run >= LOSS_PAIRS or range_end:
            self.lol = self.lol or self.locked
            self.locked = False
            self.relock = False
            self.restart()
            return True
        return False


# =============================================================================
# Sequencer
# =============================================================================

@dataclass
class Control:
    """CTRL fields as the sequencer reads them."""
    enable: bool = False
    hold: bool = False
    search: bool = False
    band: int = 0
    coarse: int = 0
    fine: int = 0
    half_period: int = 0


class Sequencer:
    """Codes, band search, coarse walk, fine search, tracking, return and park, one pair at a time."""

    def __init__(self, control):
        self.control = control
        self.codes = Codes(control.band, control.coarse, control.fine)
        self.filter = Filter()
        self.lock = LockDetect()
        self.mode = PARK
        self.half_period = control.half_period
        self.cause = CAUSE_NONE
        self.cal_fail = False
        self.cal_done = False
        self.discard = 0
        self.target = 1
        self.after = PARK
        self.band_next = 0
        self.enabled = False

    # ---- entries ----

    def start(self):
        """ENABLE seen: start as CTRL says, from whatever codes the line holds."""
        control = self.control
        self.enabled = True
        self.cause = CAUSE_NONE
        self.cal_fail = False
        self.lock.relock = False
        self.cal_done = not control.search
        if control.search:
            self.band_next = 0
            self.go_return(0, BAND_SEARCH)
        elif control.hold:
            self.set_gain(control.half_period)
            self.lock.relock = True
            if self.codes == Codes(control.band, control.coarse, control.fine):
                self.enter(TRACK)
            else:
                self.go_return(0, TRACK, preset=True)
        else:
            self.set_gain(control.half_period)
            if self.codes.band != control.band:
                self.band_next = control.band
                self.go_return(0, WALK, band=True)
            else:
                self.go_return(1, WALK)

    def stop(self):
        """ENABLE cleared: back to coarse 1, fine 0 and park."""
        self.enabled = False
        self.go_return(1, PARK)

    def set_gain(self, half_period):
        self.half_period = half_period
        self.filter.gain = max(half_period, 1)

    def go_return(self, target, after, band=False, preset=False):
        self.mode = RETURN
        self.target = target
        self.after = after
        self.band_change = band
        self.preset = preset
        self.filter.clear()
        self.lock.restart()
        self.lock.locked = False

    def enter(self, mode):
        self.mode = mode
        if mode == TRACK:
            self.filter.clear()
            self.lock.restart()
        elif mode == WALK:
            self.below = False
        elif mode == BAND_SEARCH:
            self.codes = Codes(self.band_next, 0, 0)
            self.last_sign = 0
            self.changes = []

    def restart(self):
        """Reference lost: discard two pairs, clear the counts and the gear, keep the filter."""
        self.discard = DISCARD_PAIRS
        self.lock.locked = False
        self.lock.restart()
        self.lock.relock = self.mode == TRACK
        self.filter.clear_gear()

    # ---- one pair ----

    def pair(self, error):
        """Act on the error of one interchanged pair; returns the new codes."""
        old = self.codes
        if self.discard:
            self.discard -= 1
            return old

        mode = self.mode
        if mode == RETURN:
            self.step_return()
        elif mode == BAND_SEARCH:
            self.step_band(error)
        elif mode == WALK:
            self.step_walk(error)
        elif mode == FINE_SEARCH:
            self.step_fine(error)
        elif mode == TRACK:
            self.step_track(error)

        check_load(old, self.codes)
        if self.mode not in (TRACK, RETURN, PARK, FAIL) and self.codes != old:
            # the next pair is measured before the new code reaches the line
            self.discard = 1
        return self.codes

    def step_return(self):
        band, coarse, fine = self.codes.band, self.codes.coarse, self.codes.fine
        target = self.target
        if (coarse, fine) != (target, 0):
            if fine > 0:
                fine = max(fine - RETURN_FINE, 0)
            elif coarse > target:
                coarse -= 1
            else:
                coarse += 1
            self.codes = Codes(band, coarse, fine)
            return

        # arrived: one load for a band change at code 0, then the next mode
        if self.band_change:
            self.codes = Codes(self.band_next, coarse, fine)
            self.band_change = False
            self.target = 1
        elif self.preset:
            self.step_preset()
        else:
            self.enter(self.after)

    def step_preset(self):
        """Up from code 0 to the preset codes, one coarse step a load, then track."""
        control = self.control
        if self.codes.band != control.band:
            self.codes = Codes(control.band, 0, 0)
            return
        goal = Codes(control.band, control.coarse, control.fine)
        if self.codes.coarse < goal.coarse:
            self.codes = Codes(goal.band, self.codes.coarse + 1, 0)
        else:
            step = max(-RETURN_FINE, min(RETURN_FINE, goal.fine - self.codes.fine))
            self.codes = Codes(goal.band, goal.coarse, self.codes.fine + step)
        if self.codes == goal:
            self.preset = False
            self.enter(TRACK)

    def step_band(self, error):
        coarse = self.codes.coarse
        now = 1 if error > 0 else -1
        if self.last_sign and now != self.last_sign:
            self.changes.append(coarse)
        self.last_sign = now
        if len(self.changes) == 2:
            count = self.changes[1] - self.changes[0]
            if count <= BAND_COUNT_MAX:
                self.set_gain(count)
                self.cal_done = True
                self.go_return(1, WALK)
                return
            self.reject_band(enough=True)
        elif coarse == COARSE_TOP:
            self.reject_band(enough=False)
        else:
            self.codes = Codes(self.codes.band, coarse + 1, 0)

    def reject_band(self, enough):
        band = self.codes.band
        if band == 3:
            self.cal_fail = True
            self.cause = CAUSE_NO_BAND if enough else CAUSE_NO_CHANGES
            self.go_return(1, FAIL)
            return
        self.band_next = band + 1
        self.go_return(0, BAND_SEARCH)

    def step_walk(self, error):
        coarse = self.codes.coarse
        if error > 0 and self.below:
            self.codes = Codes(self.codes.band, coarse - 1, 8)
            self.bit = 3
            self.mode = FINE_SEARCH
        elif coarse == COARSE_TOP:
            self.go_return(1, WALK)
        else:
            self.below = error <= 0
            self.codes = Codes(self.codes.band, coarse + 1, 0)

    def step_fine(self, error):
        fine = self.codes.fine
        if error > 0:
            fine &= ~(1 << self.bit)
        if self.bit == 0:
            self.codes = Codes(self.codes.band, self.codes.coarse, fine)
            self.enter(TRACK)
            return
        self.bit -= 1
        fine |= 1 << self.bit
        self.codes = Codes(self.codes.band, self.codes.coarse, fine)

    def step_track(self, error):
        band, coarse, fine = self.codes.band, self.codes.coarse, self.codes.fine
        total = fine + self.filter.step(error, self.lock.locked)
        range_end = False
        if total > FINE_TOP:
            if coarse == COARSE_TOP:
                range_end = True
                total = FINE_TOP
            else:
                coarse, total = coarse + 1, total - RECENTRE
        elif total < 0:
            if coarse == 0:
                range_end = True
                total = 0
            else:
                coarse, total = coarse - 1, total + RECENTRE
        lost = self.lock.update(self.codes, error, range_end)
        self.codes = Codes(band, coarse, total)
        if lost:
            self.go_return(1, WALK)
