# =============================================================================
# logic.py -- filter, sequencer and lock detect, one pair at a time
# =============================================================================

import math
from dataclasses import dataclass

from loopmodel import bands

# -----------------------------------------------------------------------------
# Constants of the logic
# -----------------------------------------------------------------------------
FRAC_BITS      = 10
RECENTRE       = bands.POSITIONS
CODE           = RECENTRE << FRAC_BITS     # integrator counts a fine code
HALF           = CODE // 2
SATURATED      = 16
GEAR_PAIRS     = 4
LOCK_RUN       = 2 * CODE // SATURATED     # two code steps of saturated E, times the gain
RUN_TOP        = 255
HALF_LIMIT     = bands.HALF_PERIOD_LIMIT   # fine positions, 6.5 coarse steps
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


RESET_CODES = Codes(0, 0, 0)     # rst_n's codes in the code flops


def check_load(old, new):
    """Every load moves the line by one coarse step at most, the coarse code by one, and the band only at code 0."""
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
    """Integrator of CODE counts a fine code, and the gear, pair for pair as ce_filter.

    gain is the half period in fine positions, in counts per unit of E. A late
    feedback (E > 0) lowers the code. Out of lock the gear fires only once an
    integrator step has armed it, at the GEAR_PAIRS-th saturated pair of one
    sign with no integrator step in between; in lock it fires when a saturated
    one-sign run reaches ceil(LOCK_RUN / gain) + 1 pairs, through integrator
    steps. While active it steps a code a pair until E changes sign, then steps
    back once, because the code reaches the detector two pairs late.
    """

    def __init__(self, gain=1):
        self.gain = gain
        self.down = False
        self.run_positive = False
        self.clear()

    def clear(self):
        self.fraction = HALF
        self.clear_gear()

    def clear_gear(self):
        self.armed = False
        self.active = False
        self.run = 0

    def lock_pairs(self):
        return -(-LOCK_RUN // self.gain) + 1

    def step(self, error, locked):
        """Fine-code step of one pair: -1, 0 or +1."""
        positive = error > 0
        if abs(error) != SATURATED:
            run = 0
        elif self.run == 0 or self.run_positive != positive:
            run = 1
        else:
            run = min(self.run + 1, RUN_TOP)

        total = self.fraction - error * self.gain
        whole = -1 if total < 0 else 1 if total >= CODE else 0
        if locked:
            fire = run == self.lock_pairs()
        else:
            fire = self.armed and whole == 0 and run == GEAR_PAIRS

        if self.active:
            onward = positive if self.down else error < 0
            if not onward:
                self.active = False
                self.armed = False
                self.fraction = HALF
                self.run = 0
                return 1 if self.down else -1
            return -1 if self.down else 1
        if fire:
            self.active = True
            self.down = positive
            self.run = 0
            return -1 if positive else 1

        self.fraction = total - whole * CODE
        self.armed = self.armed or whole != 0
        self.run = run if (locked or whole == 0) else 0
        self.run_positive = positive
        return whole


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
            # a range end is flagged even before the first lock
            self.lol = self.lol or self.locked or range_end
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
    """Codes and modes, one interchanged pair at a time, as ce_sequencer acts on them."""

    def __init__(self, control):
        self.control = control
        self.enable = control.enable
        self.codes = RESET_CODES
        self.filter = Filter()
        self.lock = LockDetect()
        self.mode = PARK
        self.after = PARK
        self.target = Codes(control.band, 1, 0)
        self.half_period = control.half_period
        self.set_gain(control.half_period)
        self.cause = CAUSE_NONE
        self.cal_fail = False
        self.cal_done = False
        self.discard = True
        self.restarting = 0
        self.below = False
        self.bit = 3
        self.clear_sweep()

    def clear_sweep(self):
        self.sweep_started = False
        self.sweep_positive = False
        self.sweep_changes = 0
        self.sweep_fine = False
        self.sweep_first = 0

    # ---- entries ----

    def power_up(self):
        """State after rst_n: the code flops' reset codes, and a start as the CTRL reset value says."""
        control = self.control
        if control.enable:
            self.start()
        else:
            self.go_return(Codes(control.band, 1, 0), PARK)

    def deposit_track(self):
        """Tracking at the CTRL codes from the first pair, as a bench that deposits the code flops and the
        sequencer there; a HOLD strap alone walks there from the reset codes."""
        control = self.control
        if not (control.enable and control.hold and not control.search):
            raise LogicError("a tracking deposit needs ENABLE and HOLD without SEARCH")
        self.codes = Codes(control.band, control.coarse, control.fine)
        self.mode = TRACK

    def start(self):
        """ENABLE seen in park: start as CTRL says, from whatever codes the line holds."""
        control = self.control
        self.cause = CAUSE_NONE
        self.cal_fail = False
        self.lock.relock = False
        if control.search:
            self.cal_done = False
            self.go_return(Codes(0, 0, 0), BAND_SEARCH)
            return
        self.set_gain(control.half_period)
        self.cal_done = True
        if control.hold:
            self.lock.relock = True
            self.go_return(Codes(control.band, control.coarse, control.fine), TRACK)
        else:
            self.go_return(Codes(control.band, 0, 0), WALK)

    def stop(self):
        """ENABLE cleared: back to coarse 1, fine 0 and park."""
        self.lock.relock = False
        self.go_return(Codes(self.codes.band, 1, 0), PARK)

    def set_gain(self, half_period):
        self.half_period = half_period
        self.filter.gain = max(half_period, 1)

    def go_return(self, target, after):
        self.mode = RETURN
        self.target = target
        self.after = after
        self.filter.clear()
        self.lock.restart()
        self.lock.locked = False

    def fail(self, cause):
        self.cal_fail = True
        self.cal_done = False
        self.cause = cause
        self.go_return(Codes(self.codes.band, 1, 0), FAIL)

    def restart(self):
        """Reference lost: discard two pairs, clear the counts and the gear, keep the filter."""
        self.restarting = DISCARD_PAIRS
        self.lock.locked = False
        self.lock.restart()
        if self.mode == TRACK:
            self.lock.relock = True
        self.filter.clear_gear()

    # ---- one pair ----

    def pair(self, error):
        """Act on the error of one interchanged pair; returns the new codes."""
        old, mode = self.codes, self.mode
        usable = not self.discard and not self.restarting
        self.discard = False
        if self.restarting:
            self.restarting -= 1

        if not self.enable and mode != PARK and not (mode == RETURN and self.after == PARK):
            self.stop()
        elif mode == PARK:
            if self.enable:
                self.start()
        elif mode == RETURN:
            self.step_return()
        elif usable and mode == BAND_SEARCH:
            self.step_band(error)
        elif usable and mode == WALK:
            self.step_walk(error)
        elif usable and mode == FINE_SEARCH:
            self.step_fine(error)
        elif usable and mode == TRACK:
            self.step_track(error)

        check_load(old, self.codes)
        if mode != TRACK and self.codes != old:
            # the next pair is measured before the new code reaches the line
            self.discard = True
        return self.codes

    def step_return(self):
        """One step a load towards the target: fine down by at most four codes, coarse only at fine 0,
        and the band on its own load at coarse 0, fine 0."""
        band, coarse, fine = self.codes.band, self.codes.coarse, self.codes.fine
        target = self.target
        if band != target.band:
            if fine:
                fine = max(fine - RETURN_FINE, 0)
            elif coarse:
                coarse -= 1
            else:
                band = target.band
        elif coarse != target.coarse:
            if fine:
                fine = max(fine - RETURN_FINE, 0)
            elif coarse > target.coarse:
                coarse -= 1
            else:
                coarse += 1
        elif fine != target.fine:
            fine += max(-RETURN_FINE, min(RETURN_FINE, target.fine - fine))
        else:
            self.mode = self.after
            self.below = False
            self.clear_sweep()
            if self.mode == TRACK:
                self.filter.clear()
                self.lock.restart()
            return
        self.codes = Codes(band, coarse, fine)

    def step_band(self, error):
        """Walk a band up from code 0, placing each sign change within a fine code by a binary search
        at the code below it; the half period is the distance between the two changes in positions."""
        band, coarse, fine = self.codes.band, self.codes.coarse, self.codes.fine
        positive = error > 0
        if self.sweep_fine:
            if positive != self.sweep_positive:
                fine &= ~(1 << self.bit)
            if self.bit:
                self.bit -= 1
                self.codes = Codes(band, coarse, fine | 1 << self.bit)
                return
            self.sweep_fine = False
            position = RECENTRE * coarse + fine
            if not self.sweep_changes:
                self.sweep_changes = 1
                self.sweep_first = position
                self.sweep_started = False
                self.codes = Codes(band, coarse + 1, 0)
                return
            self.codes = Codes(band, coarse, fine)
            distance = (position - self.sweep_first) % 256
            if distance <= HALF_LIMIT:
                self.set_gain(distance)
                self.cal_done = True
                self.go_return(Codes(band, 0, 0), WALK)
            else:
                self.reject_band(too_few=False)
        elif self.sweep_started and positive != self.sweep_positive:
            self.codes = Codes(band, coarse - 1, 8)
            self.bit = 3
            self.sweep_fine = True
        elif coarse == COARSE_TOP:
            self.reject_band(too_few=True)
        else:
            self.codes = Codes(band, coarse + 1, 0)
            self.sweep_started = True
            self.sweep_positive = positive

    def reject_band(self, too_few):
        band = self.codes.band
        if band == 3:
            self.cal_fail = True
            self.cause = CAUSE_NO_CHANGES if too_few else CAUSE_NO_BAND
            self.go_return(Codes(band, 1, 0), FAIL)
        else:
            self.go_return(Codes(band + 1, 0, 0), BAND_SEARCH)

    def step_walk(self, error):
        coarse = self.codes.coarse
        if error > 0 and self.below:
            self.codes = Codes(self.codes.band, coarse - 1, 8)
            self.bit = 3
            self.mode = FINE_SEARCH
        elif coarse == COARSE_TOP:
            self.fail(CAUSE_NO_CHANGES)
        else:
            self.below = error <= 0
            self.codes = Codes(self.codes.band, coarse + 1, 0)

    def step_fine(self, error):
        fine = self.codes.fine
        if error > 0:
            fine &= ~(1 << self.bit)
        if self.bit == 0:
            self.codes = Codes(self.codes.band, self.codes.coarse, fine)
            self.mode = TRACK
            self.lock.relock = False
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
                total = fine
            else:
                coarse, total = coarse + 1, total - RECENTRE
        elif total < 0:
            if coarse == 0:
                range_end = True
                total = fine
            else:
                coarse, total = coarse - 1, total + RECENTRE
        lost = self.lock.update(self.codes, error, range_end)
        self.codes = Codes(band, coarse, total)
        if lost:
            self.lock.relock = False
            self.go_return(Codes(band, 0, 0), WALK)
