# =============================================================================
# logic_support.py -- cases, plant and checks of the logic bench
# =============================================================================

import json
import math
from dataclasses import dataclass
from pathlib import Path

from loopmodel import bands
from loopmodel.plant import COARSE_CODES, FINE_CODES, Detector, Line, gray_to_binary

PERIOD_PS  = bands.PERIOD_PS
RECENTRE   = bands.POSITIONS
HALF_LIMIT = bands.HALF_PERIOD_LIMIT

# -----------------------------------------------------------------------------
# Register map
# -----------------------------------------------------------------------------

CTRL     = 0x00
STATUS   = 0x04
CODES    = 0x08
ERROR    = 0x0C
CONFIG   = 0x10
WATCHDOG = 0x14

ENABLE = 1 << 0
HOLD   = 1 << 1
SEARCH = 1 << 2

LOCKED         = 1 << 0
LOL            = 1 << 1
REF_LOST       = 1 << 2
CAL_FAIL       = 1 << 3
CAL_DONE       = 1 << 4
LOL_EVENT      = 1 << 8
REF_LOST_EVENT = 1 << 9

MODES = ("band search", "walk", "fine search", "track", "return", "park", "fail")

# Bits that may read 1, the rest must read 0
USED_BITS = {
    CTRL:     0x007FFF37,
    STATUS:   0x0000031F,
    CODES:    0x00007FF3,
    ERROR:    0x00003F0F,
    CONFIG:   0x00007F7F,
    WATCHDOG: 0x0000000F,
}


def ctrl_word(enable=False, hold=False, search=False, band=0, coarse=0, fine=0, half_period=0):
    for name, value, top in (("band", band, 3), ("coarse", coarse, 15), ("fine", fine, 15),
                             ("half_period", half_period, 127)):
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
            raise ValueError(f"CTRL {name} {value} out of range")
    return (ENABLE * bool(enable) | HOLD * bool(hold) | SEARCH * bool(search)
            | band << 4 | coarse << 8 | fine << 12 | half_period << 16)


def field(word, low, width):
    return (word >> low) & ((1 << width) - 1)


def signed(value, width):
    return value - (1 << width) if value & (1 << (width - 1)) else value


def decode_codes(word):
    mode = field(word, 12, 3)
    return {"band": field(word, 0, 2), "coarse": field(word, 4, 4), "fine": field(word, 8, 4),
            "mode": MODES[mode] if mode < len(MODES) else f"mode {mode}"}


def decode_error(word):
    return {"cause": field(word, 0, 4), "error": signed(field(word, 8, 6), 6)}


def decode_config(word):
    return {"half_period": field(word, 0, 7), "gain": field(word, 8, 7)}


def gain_for(half_period):
    """CONFIG.GAIN that goes with a half period."""
    return max(half_period, 1)


def reserved_bits(address, word):
    """Bits set outside the fields of the register at address."""
    if address not in USED_BITS:
        raise ValueError(f"no register at 0x{address:02X}")
    return word & ~USED_BITS[address] & 0xFFFFFFFF


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

class CaseError(ValueError):
    pass


KINDS = {
    "cold_lock":       {"lock_limit_ns": float, "hold_ns": float},
    "initial_phases":  {"band": int, "half_period": int, "starts": list, "lock_limit_ns": float},
    "phase_step":      {"steps_ps": list, "settle_ns": float, "settle_limit_ns": float, "lock_limit_ns": float},
    "drift":           {"drift_ps": float, "rate_ps_per_us": float, "lock_limit_ns": float},
    "reference_loss":  {"loss_ns": float, "relock_limit_ns": float, "lock_limit_ns": float},
    "no_reference":    {"wait_ns": float, "lock_limit_ns": float},
    "cal_fail":        {"search_limit_ns": float},
    "walk_fail":       {"band": int, "half_period": int, "stuck_arb": int, "search_limit_ns": float},
    "disable":         {"park_limit_ns": float, "quiet_ns": float, "lock_limit_ns": float},
    "bus_offset":      {"hold_ns": float, "watchdog_write": int, "lock_limit_ns": float},
}

EXPECT_KEYS = {"band": int, "half_period": int, "cause": int}


def _number(case, key, kind, where):
    value = case.get(key)
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CaseError(f"{where}: {key} must be a number, not {value!r}")
        return float(value)
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise CaseError(f"{where}: {key} must be an integer, not {value!r}")
        return value
    if not isinstance(value, kind):
        raise CaseError(f"{where}: {key} must be a {kind.__name__}, not {value!r}")
    return value


def _numbers(values, count, where, positive=False):
    if not isinstance(values, list) or len(values) != count:
        raise CaseError(f"{where} must be a list of {count} numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CaseError(f"{where} holds {value!r}, not a number")
        if positive and value <= 0:
            raise CaseError(f"{where} holds {value}, not a positive number")
    return tuple(float(value) for value in values)


def read_case(path):
    """Read and check one case file; any missing or garbled entry raises CaseError."""
    path = Path(path)
    try:
        case = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise CaseError(f"{path}: {problem}") from None
    if not isinstance(case, dict):
        raise CaseError(f"{path}: not a table")
    where = path.name

    kind = case.get("kind")
    if kind not in KINDS:
        raise CaseError(f"{where}: unknown kind {kind!r}")
    allowed = {"kind", "about", "line", "detector", "target_ps", "bus_period_ps", "bus_jitter_ps",
               "bus_phase_ps", "expect"} | set(KINDS[kind])
    unknown = set(case) - allowed
    if unknown:
        raise CaseError(f"{where}: unknown keys {sorted(unknown)}")
    if not isinstance(case.get("about"), str) or not case["about"].strip():
        raise CaseError(f"{where}: about must say what the case checks")

    line = case.get("line")
    if not isinstance(line, dict) or set(line) != {"steps_ps", "fine_over_coarse", "base_ps"}:
        raise CaseError(f"{where}: line needs steps_ps, fine_over_coarse and base_ps")
    steps = _numbers(line["steps_ps"], 4, f"{where}: line.steps_ps", positive=True)
    base = _numbers(line["base_ps"], 4, f"{where}: line.base_ps")
    ratio = _number(line, "fine_over_coarse", float, f"{where}: line")
    if not 1.0 < ratio < 2.0:
        raise CaseError(f"{where}: fine_over_coarse {ratio} is outside 1 to 2")

    detector = case.get("detector")
    if not isinstance(detector, dict) or set(detector) != {"sigma_t_ps", "offsets_ps", "skew_ps", "seed"}:
        raise CaseError(f"{where}: detector needs sigma_t_ps, offsets_ps, skew_ps and seed")
    sigma = _number(detector, "sigma_t_ps", float, f"{where}: detector")
    if sigma <= 0:
        raise CaseError(f"{where}: sigma_t_ps must be positive")
    offsets = _numbers(detector["offsets_ps"], 8, f"{where}: detector.offsets_ps")
    skew = _number(detector, "skew_ps", float, f"{where}: detector")
    seed = _number(detector, "seed", int, f"{where}: detector")

    checked = {
        "name": path.stem,
        "kind": kind,
        "about": case["about"].strip(),
        "line": {"steps_ps": steps, "fine_over_coarse": ratio, "base_ps": base},
        "detector": {"sigma_t_ps": sigma, "offsets_ps": offsets, "skew_ps": skew, "seed": seed},
        "target_ps": _number(case, "target_ps", float, where),
        "bus_period_ps": _number(case, "bus_period_ps", float, where) if "bus_period_ps" in case else 10000.0,
    }
    if not 5000.0 < checked["bus_period_ps"] < 20000.0:
        raise CaseError(f"{where}: bus_period_ps {checked['bus_period_ps']} is not a 100 MHz clock")
    checked["bus_jitter_ps"] = _number(case, "bus_jitter_ps", float, where) if "bus_jitter_ps" in case else 0.0
    if not 0.0 <= checked["bus_jitter_ps"] < 100.0:
        raise CaseError(f"{where}: bus_jitter_ps {checked['bus_jitter_ps']} is outside 0 to 100 ps")
    checked["bus_phase_ps"] = _number(case, "bus_phase_ps", float, where) if "bus_phase_ps" in case else 0.0
    if not -1000.0 <= checked["bus_phase_ps"] <= 1000.0:
        raise CaseError(f"{where}: bus_phase_ps {checked['bus_phase_ps']} is outside -1 to 1 ns")
    for key, kind_of in KINDS[kind].items():
        if key not in case:
            raise CaseError(f"{where}: {kind} needs {key}")
        checked[key] = _number(case, key, kind_of, where)

    expect = case.get("expect", {})
    if not isinstance(expect, dict) or set(expect) - set(EXPECT_KEYS):
        raise CaseError(f"{where}: expect may hold only {sorted(EXPECT_KEYS)}")
    checked["expect"] = {key: _number(expect, key, EXPECT_KEYS[key], f"{where}: expect") for key in expect}

    for key, top in (("band", 3), ("half_period", 127), ("stuck_arb", 255)):
        if key in checked and not 0 <= checked[key] <= top:
            raise CaseError(f"{where}: {key} {checked[key]} is outside 0 to {top}")

    if kind == "initial_phases":
        starts = []
        for number, start in enumerate(checked["starts"]):
            if not isinstance(start, dict) or set(start) != {"target_ps", "coarse", "fine"}:
                raise CaseError(f"{where}: start {number} needs target_ps, coarse and fine")
            entry = {"target_ps": _number(start, "target_ps", float, f"{where}: start {number}"),
                     "coarse": _number(start, "coarse", int, f"{where}: start {number}"),
                     "fine": _number(start, "fine", int, f"{where}: start {number}")}
            if not (0 <= entry["coarse"] < COARSE_CODES and 0 <= entry["fine"] < FINE_CODES):
                raise CaseError(f"{where}: start {number} codes out of range")
            starts.append(entry)
        if not starts:
            raise CaseError(f"{where}: no starts")
        checked["starts"] = starts
    if kind == "phase_step":
        checked["steps_ps"] = _numbers(checked["steps_ps"], len(checked["steps_ps"]), f"{where}: steps_ps")
        if not checked["steps_ps"]:
            raise CaseError(f"{where}: no steps")
    return checked


def make_line(case):
    line = case["line"]
    return Line(line["steps_ps"], line["fine_over_coarse"], line["base_ps"])


def make_detector(case):
    detector = case["detector"]
    return Detector(detector["sigma_t_ps"], detector["offsets_ps"], detector["skew_ps"], detector["seed"])


def saturated_arb(sign, swap):
    """arb of one half of a pair saturated at E = +16 (sign 1) or -16 (sign -1)."""
    if isinstance(sign, bool) or sign not in (1, -1) or isinstance(swap, bool) or swap not in (0, 1):
        raise ValueError(f"no saturated pair for sign {sign!r} and swap {swap!r}")
    return 0xFF if (sign > 0) == (swap == 0) else 0x00


# -----------------------------------------------------------------------------
# Phase
# -----------------------------------------------------------------------------

def late_ps(delay_ps, target_ps):
    """Feedback time after the nearest reference edge, -125 to 125 ps."""
    return (delay_ps - target_ps + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2


def period_index(delay_ps, target_ps):
    """Which reference period the line delay aligns to."""
    return round((delay_ps - target_ps) / PERIOD_PS)


def ambiguity_ps(case):
    """Distance from the lock point within which the sign of a pair's error is not certain.

    At one sigma_T a pair of 16 decisions already reads the wrong sign about
    once in 10^4, so 1.5 sigma_T plus the largest arbiter offset is generous.
    """
    detector = case["detector"]
    return 1.5 * detector["sigma_t_ps"] + max(abs(offset) for offset in detector["offsets_ps"])


def lock_tolerance_ps(case, band):
    """Allowed mean phase error over a window of detections in lock.

    The loop dithers between neighbouring fine codes, so the mean can sit up
    to a fine step off; the half step and 0.5 ps above that leave room for a
    recentred carry inside the window.
    """
    return 1.5 * make_line(case).fine_step_ps(band) + 0.5


class AmbiguousCase(ValueError):
    pass


def lead_ps(case, delay_ps, target_ps=None):
    """Lead of the feedback that the detector sees, negative when early; 0 is its crossing."""
    target = case["target_ps"] if target_ps is None else target_ps
    return late_ps(delay_ps, target) - case["detector"]["skew_ps"]


def noise_shifts(case, delays):
    """Shifts of the detector's crossing that cover every set of readings its noise can give.

    Reads are taken as consistent with one crossing somewhere within
    ambiguity_ps of the true one, so a delay reads positive when its lead
    exceeds the shift. One shift for each interval between the leads of the
    delays is enough.
    """
    margin = ambiguity_ps(case)
    leads = sorted({lead_ps(case, delay) for delay in delays if abs(lead_ps(case, delay)) < margin})
    return [-margin] + leads


def band_walk(case, band, shift=0.0):
    """Fine positions of the first two sign changes that a band walk finds.

    The walk reads coarse c at fine 0 and compares it with c - 1. At a change
    the fine search at coarse c - 1 sets fine 8 first and clears a bit where E
    shows the sign seen at c, and places the change at 12 (c - 1) + fine. The
    walk then reads (c, 0) again without comparing and goes on.
    """
    line = make_line(case)

    def positive(coarse, fine):
        return lead_ps(case, line.delay_ps(band, coarse, fine)) > shift

    positions = []
    previous = positive(0, 0)
    for coarse in range(1, COARSE_CODES):
        now = positive(coarse, 0)
        if now != previous:
            fine = 8
            for bit in (3, 2, 1, 0):
                if positive(coarse - 1, fine) == now:
                    fine &= ~(1 << bit)
                if bit:
                    fine |= 1 << (bit - 1)
            positions.append(RECENTRE * (coarse - 1) + fine)
            if len(positions) == 2:
                break
        previous = now
    return positions


def walk_outcomes(case, band):
    """(kept, sign changes, half period) that a walk of one band can give.

    The half period is None with fewer than two changes. A measured half
    period is exact to one position either way, so one within a position of
    HALF_LIMIT may go either way and gives both outcomes.
    """
    line = make_line(case)
    delays = [line.delay_ps(band, coarse, fine) for coarse in range(COARSE_CODES) for fine in range(FINE_CODES)]
    outcomes = set()
    for shift in noise_shifts(case, delays):
        positions = band_walk(case, band, shift)
        if len(positions) < 2:
            outcomes.add((False, len(positions), None))
            continue
        half = positions[1] - positions[0]
        if abs(half - HALF_LIMIT) <= 1:
            outcomes.update({(True, 2, half), (False, 2, half)})
        else:
            outcomes.add((half <= HALF_LIMIT, 2, half))
    return outcomes


@dataclass
class Search:
    """Expected end of a band search: the kept band with its possible half periods, or the cause."""

    band: int | None
    halves: tuple
    cause: int
    changes: list


def admitted(halves):
    """Half periods that a read may give, the expected ones widened by a position either way."""
    if not halves:
        raise ValueError("no half periods to admit")
    return range(min(halves) - 1, max(halves) + 2)


def band_search(case):
    """Band and half periods that the band search must keep, or the cause of CAL_FAIL.

    changes lists, for each band walked, the sign-change counts it may see.
    A case whose kept band or cause depends on the detector's noise is refused.
    """
    changes = []
    for band in range(4):
        outcomes = walk_outcomes(case, band)
        if len({kept for kept, _, _ in outcomes}) != 1:
            raise AmbiguousCase(f"band {band}: whether it is kept depends on the noise")
        counts = tuple(sorted({count for _, count, _ in outcomes}))
        changes.append(counts)
        if next(iter(outcomes))[0]:
            return Search(band, tuple(sorted({half for _, _, half in outcomes})), 0, changes)
    if len(counts) != 1:
        raise AmbiguousCase("band 3: the cause depends on the noise")
    return Search(None, (), 1 if counts[0] >= 2 else 2, changes)


def band_outcomes(case):
    """Every (band, half period) the band search may end with, band None with the cause when it fails."""
    found = set()
    bands = {0}
    while bands:
        band = bands.pop()
        for kept, count, half in walk_outcomes(case, band):
            if kept:
                found.add((band, half))
            elif band == 3:
                found.add((None, 1 if count >= 2 else 2))
            else:
                bands.add(band + 1)
    return sorted(found, key=lambda outcome: (outcome[0] is None, outcome))


def first_period(case, band, target_ps=None):
    """Line delay at which the coarse search from coarse 0, fine 0 must lock."""
    line = make_line(case)
    aim = (case["target_ps"] if target_ps is None else target_ps) + case["detector"]["skew_ps"]
    bottom = line.delay_ps(band, 0, 0)
    delay = aim + PERIOD_PS * math.ceil((bottom - aim) / PERIOD_PS)
    margin = ambiguity_ps(case)
    if delay - bottom < margin or delay - bottom > PERIOD_PS - margin:
        raise AmbiguousCase(f"first alignment {delay - bottom:.1f} ps above code 0 is within the noise")
    if delay > line.delay_ps(band, COARSE_CODES - 1, 0) - margin:
        raise AmbiguousCase(f"first alignment at {delay:.1f} ps is beyond the walk's last code")
    return delay


def lock_coarse(case, band, target_ps=None):
    """Coarse code that the first lock must hold, or None where noise or dither may carry.

    The walk stops one code below the first code whose delay passes the
    alignment, and the fine search and tracking stay there unless the
    alignment lies within the noise of either code or within two fine
    steps of the lower one.
    """
    line = make_line(case)
    delay = first_period(case, band, target_ps)
    coarse = max(code for code in range(COARSE_CODES) if line.delay_ps(band, code, 0) <= delay)
    margin = ambiguity_ps(case)
    above = delay - line.delay_ps(band, coarse, 0)
    below = line.delay_ps(band, coarse + 1, 0) - delay
    if above < max(margin, 2 * line.fine_step_ps(band)) or below < margin:
        return None
    return coarse


# -----------------------------------------------------------------------------
# One-step monitor
# -----------------------------------------------------------------------------

class StepMonitor:
    """Checks every load against the one before it.

    Codes are (band, coarse, fine) with coarse as the line's Gray code. The
    first load after power-up is not judged, since the line's codes are
    unknown until then.
    """

    def __init__(self):
        self.previous = None
        self.previous_gray = None
        self.loads = 0
        self.violations = 0

    def restart(self):
        self.previous = None
        self.previous_gray = None

    def load(self, band, coarse_gray, fine):
        for name, value, top in (("band", band, 3), ("coarse", coarse_gray, 15), ("fine", fine, 15)):
            if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= top:
                raise ValueError(f"load with {name} {value!r}")
        codes = (band, gray_to_binary(coarse_gray), fine)
        previous, self.previous = self.previous, codes
        previous_gray, self.previous_gray = self.previous_gray, coarse_gray
        self.loads += 1
        if previous is None:
            return None

        problems = []
        if codes[0] != previous[0]:
            if previous[1:] != (0, 0) or codes[1:] != (0, 0):
                problems.append(f"band {previous[0]} to {codes[0]} away from coarse 0, fine 0")
        else:
            move = RECENTRE * (codes[1] - previous[1]) + codes[2] - previous[2]
            if abs(move) > RECENTRE:
                problems.append(f"a move of {move} fine codes")
        if abs(codes[1] - previous[1]) > 1:
            problems.append(f"coarse moving {codes[1] - previous[1]:+d} codes")
        flipped = bin(coarse_gray ^ previous_gray).count("1")
        if flipped > 1:
            problems.append(f"{flipped} Gray bits of coarse changing")
        if not problems:
            return None
        self.violations += 1
        return f"load {self.loads}: {describe(previous)} to {describe(codes)}, " + " and ".join(problems)


def describe(codes):
    band, coarse, fine = codes
    return f"{band}/{coarse}/{fine}"


def window_means(values, width):
    """Means of consecutive, non-overlapping windows of width values."""
    if width < 1:
        raise ValueError("window width must be positive")
    return [sum(values[k:k + width]) / width for k in range(0, len(values) - width + 1, width)]


def settle_time(detections, tolerance):
    """Time of the last detection whose phase error lies outside the tolerance, None if none does.

    Detections are (time, delay, phase error) as the bench records them.
    """
    if isinstance(tolerance, bool) or not isinstance(tolerance, (int, float)) or not tolerance > 0:
        raise ValueError(f"tolerance {tolerance!r} is not a positive number")
    if not detections:
        raise ValueError("no detections to judge")
    last = None
    for entry in detections:
        try:
            time, _, error = entry
        except (TypeError, ValueError):
            raise ValueError(f"detection {entry!r} is not (time, delay, error)") from None
        for number in (time, error):
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                raise ValueError(f"detection {entry!r} holds {number!r}, not a number")
        if abs(error) > tolerance:
            last = float(time)
    return last
