# =============================================================================
# stdc.py -- STDC decks, detections, offset search and erf fit
# =============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from scipy.special import erf

from chosenedge import spice, waves

# -----------------------------------------------------------------------------
# Frame and mismatch
# -----------------------------------------------------------------------------
PERIOD_PS      = 250.0
EDGE_PS        = 15.0
RAMP_PS        = 40.0      # supply ramp at start-up
SETTLE_PS      = 600.0     # windows that open earlier are start-up
DECIDE_PS      = 150.0     # arbiter outputs are read this long after the later input
ARBITERS       = 8
SIGMA_VT_2FIN  = 0.020     # V, threshold mismatch of a 2-fin device
FLIP_MIN_PS    = 1e-4      # narrowest bracket closed on a contradiction
SEEDS          = tuple(range(1, 21))

# Blocks under test, and the bench instances that use them
MISMATCH_BLOCKS = ("ce_rx", "ce_clkbuf", "ce_interchange", "ce_edge_gate", "ce_arbiter", "ce_div8", "ce_stdc")
INSTANCES = {
    "xrx_ref":  "ce_rx",
    "xrx_fb":   "ce_rx",
    "xbuf_ref": "ce_clkbuf",
    "xbuf_fb":  "ce_clkbuf",
    "xdiv_ref": "ce_div8",
    "xic":      "ce_interchange",
    "xeg":      "ce_edge_gate",
    "xstdc":    "ce_stdc",
}


class StdcError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Mismatched netlist
# -----------------------------------------------------------------------------
# Every instance of a block under test gets its own copy of the subcircuit, so
# that two receivers or eight arbiters never share one set of threshold shifts.

def read_netlist(path, depth=0):
    """Text of a netlist with its .include lines replaced by the files they name."""
    path = Path(path)
    if depth > 8:
        raise StdcError(f"includes nested too deep at {path}")
    if not path.is_file():
        raise StdcError(f"no netlist at {path}")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split(maxsplit=1)
        if len(words) == 2 and words[0].lower() == ".include":
            target = Path(words[1].strip().strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            lines.append(read_netlist(target, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def parse_subcircuits(text):
    """Subcircuit definitions of a netlist as name -> (ports line, body lines)."""
    subcircuits = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if current is not None:
                raise StdcError(f"subcircuit {current[0]} is not closed")
            current = (words[1].lower(), line, [])
        elif words and words[0].lower() == ".ends":
            if current is None:
                raise StdcError("'.ends' without '.subckt'")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise StdcError(f"subcircuit {current[0]} is not closed")
    return subcircuits


def device_sigma(line):
    """Threshold sigma of one device line, 20 mV * sqrt(2 / nfin)."""
    found = re.search(r"\bnfin\s*=\s*([0-9.]+)", line, re.IGNORECASE)
    if not found:
        raise StdcError(f"device without nfin: {line.strip()}")
    fins = float(found.group(1))
    if fins <= 0:
        raise StdcError(f"device with {fins} fins: {line.strip()}")
    return SIGMA_VT_2FIN * math.sqrt(2.0 / fins)


def mismatched_netlist(text, instances, seed, blocks=MISMATCH_BLOCKS):
    """Uniquified copies of the blocks under test with delvtrand on every device.

    instances maps a top-level instance name to its subcircuit. Returns the
    netlist text and the map instance -> subcircuit copy to instantiate."""
    subcircuits = parse_subcircuits(text)
    blocks = {name.lower() for name in blocks}
    rng = np.random.default_rng(seed)
    copies = []
    names = {}

    def copy(subcircuit, path):
        key = subcircuit.lower()
        if key not in subcircuits:
            raise StdcError(f"no subcircuit {subcircuit} in the netlist")
        header, body = subcircuits[key]
        new_name = f"{key}__{path}"
        lines = [re.sub(r"(?i)^(\s*\.subckt\s+)\S+", r"\g<1>" + new_name, header)]
        for line in body:
            words = line.split()
            if not words or words[0].startswith("*"):
                lines.append(line)
            elif words[0][0] in "Nn":
                code, _, comment = line.partition("$")
                shift = rng.normal(0.0, device_sigma(code))
                lines.append(f"{code.rstrip()} delvtrand={shift:.6e}" + (f"  ${comment}" if comment else ""))
            elif words[0][0] in "Xx" and words[-1].lower() in blocks:
                child = copy(words[-1], f"{path}_{words[0].lower()}")
                lines.append(" ".join(words[:-1] + [child]))
            else:
                lines.append(line)
        lines.append(f".ends {new_name}")
        copies.append("\n".join(lines))
        return new_name

    for instance in sorted(instances):
        names[instance] = copy(instances[instance], instance.lower())
    return "\n\n".join(copies) + "\n", names


# -----------------------------------------------------------------------------
# Bench deck
# -----------------------------------------------------------------------------

# -----------------------------------------------------------------------------
# Detections
# -----------------------------------------------------------------------------

@dataclass
class Detection:
    time_ps: float
    swap: int
    bits: tuple


def level(value, vdd, what):
    if value > 0.9 * vdd:
        return 1
    if value < 0.1 * vdd:
        return 0
    raise StdcError(f"{what} is at {value:.3f} V, not a logic level")


def value_at(t, v, time):
    if time < t[0] or time > t[-1]:
        raise StdcError(f"no sample at {time * 1e12:.1f} ps")
    return float(np.interp(time, t, v))


def detections(data, vdd, strict=True):
    """Decisions of every complete window in a run, read from its waveforms.

    strict demands exactly one edge on g1 and on g2 in each window. Without it
    the first edge of each counts, as near the ambiguous point."""
    t, win = data["v(win)"]
    period = PERIOD_PS * 1e-12
    end = t[-1]
    opens = waves.crossings(t, win, vdd / 2, "rise")
    closes = waves.crossings(t, win, vdd / 2, "fall")
    g1_edges = waves.crossings(*data["v(g1)"], vdd / 2, "rise")
    g2_edges = waves.crossings(*data["v(g2)"], vdd / 2, "rise")
    logic_edges = waves.crossings(*data["v(clk_logic)"], vdd / 2, "rise")
    swap_t, swap_v = data["v(swap)"]

    found = []
    for start in opens:
        if start < SETTLE_PS * 1e-12:
            continue
        later = closes[closes > start]
        if later.size == 0 or later[0] - start > 1.5 * period:
            continue
        span = (start, start + 2.0 * period)
        edge1 = g1_edges[(g1_edges > span[0]) & (g1_edges < span[1])]
        edge2 = g2_edges[(g2_edges > span[0]) & (g2_edges < span[1])]
        decide = max(edge1.min(initial=end), edge2.min(initial=end)) + DECIDE_PS * 1e-12
        if decide > end:
            continue
        if edge1.size == 0 or edge2.size == 0 or (strict and (edge1.size != 1 or edge2.size != 1)):
            raise StdcError(f"window at {start * 1e12:.0f} ps passed {edge1.size} edges on g1 "
                            f"and {edge2.size} on g2, not one each")

        # swap must hold from two periods before the window to the decision
        guard = (swap_t >= start - 2.0 * period) & (swap_t <= decide)
        if not np.any(guard):
            raise StdcError(f"no swap samples around the window at {start * 1e12:.0f} ps")
        low, high = swap_v[guard].min(), swap_v[guard].max()
        swap = level(high, vdd, "swap")
        if level(low, vdd, "swap") != swap:
            raise StdcError(f"swap moved within two periods of the window at {start * 1e12:.0f} ps")

        bits = []
        for k in range(ARBITERS):
            qt, qv = data[f"v(q{k})"]
            bit = level(value_at(qt, qv, decide), vdd, f"q{k} at {decide * 1e12:.0f} ps")
            # the latch must hold until the logic samples it
            sample = logic_edges[logic_edges > decide]
            if sample.size and sample[0] < end:
                held = level(value_at(qt, qv, sample[0]), vdd, f"q{k} at {sample[0] * 1e12:.0f} ps")
                if held != bit:
                    raise StdcError(f"q{k} lost its decision before the logic sampled it")
            bits.append(bit)
        found.append(Detection(time_ps=start * 1e12, swap=swap, bits=tuple(bits)))
    return found


def signed_sum(detection, arbiters=ARBITERS):
    """Sum of (2q - 1) over the arbiters, negated with swap 1, so positive when the feedback is late."""
    if len(detection.bits) != arbiters or any(bit not in (0, 1) for bit in detection.bits):
        raise StdcError(f"detection at {detection.time_ps:.0f} ps has bits {detection.bits}")
    if detection.swap not in (0, 1):
        raise StdcError(f"detection at {detection.time_ps:.0f} ps has swap {detection.swap}")
    total = sum(2 * bit - 1 for bit in detection.bits)
    return total if detection.swap == 0 else -total


# -----------------------------------------------------------------------------
# Interchanged offset from the arbiter thresholds
# -----------------------------------------------------------------------------
# Arbiter k flips at feedback delay t0 = d + u with swap 0 and at t1 = d - u
# with swap 1, where d is the pre-swap asymmetry and u its own offset. Every
# arbiter therefore brackets d by the mean of its two thresholds, and d is the
# centre of the zero of E, the interchanged zero crossing.

class ThresholdSearch:
    """Brackets the sixteen thresholds and, through them, the interchanged offset."""

    def __init__(self, low, high, arbiters=ARBITERS, tolerance=0.25, flip_ps=0.0):
        if not high > low:
            raise StdcError(f"empty search range {low} to {high}")
        if not flip_ps >= 0:
            raise StdcError(f"flip tolerance {flip_ps} is not a width")
        self.start = (low, high)
        self.tolerance = tolerance
        self.flip_ps = flip_ps
        self.bounds = np.empty((2, arbiters, 2))
        self.bounds[..., 0] = low
        self.bounds[..., 1] = high
        self.points = {0: [], 1: []}
        self.readings = [[[] for _ in range(arbiters)] for _ in (0, 1)]
        self.closed = np.zeros((2, arbiters), dtype=bool)
        self.flips = {}

    def add(self, detection, delay):
        """Take one detection made with the feedback delayed by delay."""
        self.check_delay(delay)
        if len(detection.bits) != self.bounds.shape[1]:
            raise StdcError(f"detection has {len(detection.bits)} bits, not {self.bounds.shape[1]}")
        swap = detection.swap
        self.points[swap].append((delay, signed_sum(detection, self.bounds.shape[1])))
        for k, bit in enumerate(detection.bits):
            # swap 0: q = 1 when the feedback is late, so the threshold is below
            below = bit == 1 if swap == 0 else bit == 0
            self.reading(swap, k, delay, not below)

    def check_delay(self, delay):
        if not self.start[0] < delay < self.start[1]:
            raise StdcError(f"delay {delay} lies outside the search range")

    def reading(self, swap, k, delay, above):
        """One threshold read at delay: above when it lies above the delay.

        A noiseless arbiter near its threshold can decide by its previous
        decision, over a few hundredths of a picosecond. A contradiction no
        wider than flip_ps therefore closes the threshold's bracket on the
        readings that disagree, and later readings inside it say nothing. A
        wider one is a fault."""
        history = self.readings[swap][k]
        history.append((delay, above))
        low, high = self.bounds[swap, k]
        if not self.closed[swap, k]:
            low, high = (max(low, delay), high) if above else (low, min(high, delay))
            if low < high:
                self.bounds[swap, k] = (low, high)
                return

        # contradiction
        lows = [point for point, side in history if side]
        highs = [point for point, side in history if not side]
        if not lows or not highs or max(lows) < min(highs):
            return
        start, end = min(highs), max(lows)
        if end - start > self.flip_ps:
            raise StdcError(f"arbiter {k} with swap {swap} is not monotonic: it contradicts itself from "
                            f"{start:+.4f} to {end:+.4f} ps ({end - start:.4f} ps), wider than the "
                            f"{self.flip_ps:g} ps tolerance")
        if end - start < FLIP_MIN_PS:
            start, end = 0.5 * (start + end) - FLIP_MIN_PS / 2, 0.5 * (start + end) + FLIP_MIN_PS / 2
        self.bounds[swap, k] = (start, end)
        self.closed[swap, k] = True
        self.flips[(swap, k)] = (start, end)

    def offset_arbiter(self):
        """The arbiter whose two thresholds bound the offset most tightly."""
        return ThresholdSearch.choice(self)

    def flip_notes(self):
        """One line for every threshold closed on a contradiction."""
        return [f"arbiter {k} with swap {swap} contradicted itself from {start:+.4f} to {end:+.4f} ps "
                f"({end - start:.4f} ps, within {self.flip_ps:g} ps), so its bracket is closed there"
                for (swap, k), (start, end) in sorted(self.flips.items())]

    def choice(self):
        """The arbiter whose two thresholds bound the offset most tightly.

        An arbiter with both thresholds closed on a contradiction cannot be
        narrowed, so another is taken while one is left."""
        widths = (self.bounds[..., 1] - self.bounds[..., 0]).sum(axis=0)
        done = np.all(self.closed, axis=0)
        if not np.all(done):
            widths = np.where(done, np.inf, widths)
        return int(np.argmin(widths))

    def next(self):
        """Feedback delays to try next, for swap 0 and swap 1."""
        k = self.choice()
        return tuple(float(self.bounds[swap, k].mean()) for swap in (0, 1))

    def result(self):
        """Midpoint and half-width of the offset bracket.

        Only arbiters with both thresholds bracketed from both sides count, so
        an arbiter that flips outside the search range adds nothing."""
        inside = np.all((self.bounds[..., 0] > self.start[0]) & (self.bounds[..., 1] < self.start[1]), axis=0)
        if not np.any(inside):
            raise StdcError("no arbiter had both thresholds bracketed inside the search range")
        lows = self.bounds[:, inside, 0].mean(axis=0)
        highs = self.bounds[:, inside, 1].mean(axis=0)
        low, high = lows.max(), highs.min()
        if low > high + self.tolerance:
            raise StdcError(f"the arbiters disagree on the offset by {low - high:.3f}")

        # Two arbiters whose brackets do not overlap leave no common point, so
        # the bracket is widened to hold both of theirs rather than shrunk.
        if low > high:
            low, high = lows[np.argmin(highs)], highs[np.argmax(lows)]
        return 0.5 * (low + high), 0.5 * (high - low)


# -----------------------------------------------------------------------------
# Zero crossing by bisection
# -----------------------------------------------------------------------------

class Bisection:
    """Zero crossing of a monotonic integer count, plateau at zero included.

    low and high bound the search. With rising=True the count is negative
    below the crossing and positive above it. Once a zero is found, the edges
    of the zero plateau are probed outwards from it in steps of plateau_step
    (a 64th of the range unless given), since the plateau is usually narrow."""

    def __init__(self, low, high, rising=True, plateau_step=None):
        if not high > low:
            raise StdcError(f"empty search range {low} to {high}")
        self.start = (low, high)
        self.low, self.high = low, high
        self.rising = rising
        self.plateau_step = plateau_step if plateau_step else (high - low) / 64
        self.zeros = []

    def next(self):
        if not self.zeros:
            return 0.5 * (self.low + self.high)
        below = min(self.zeros) - self.low
        above = self.high - max(self.zeros)
        if below >= above:
            return min(self.zeros) - min(0.5 * below, self.plateau_step)
        return max(self.zeros) + min(0.5 * above, self.plateau_step)

    def add(self, x, count):
        if not self.start[0] < x < self.start[1]:
            raise StdcError(f"point {x} lies outside the search range")
        sign = count if self.rising else -count
        if sign > 0:
            if x <= self.low or any(zero >= x for zero in self.zeros):
                raise StdcError(f"count {count} at {x} breaks monotonicity")
            self.high = x
        elif sign < 0:
            if x >= self.high or any(zero <= x for zero in self.zeros):
                raise StdcError(f"count {count} at {x} breaks monotonicity")
            self.low = x
        else:
            if not self.low < x < self.high:
                raise StdcError(f"zero count at {x} outside the bracket")
            self.zeros.append(x)

    def result(self):
        """Midpoint and half-width of the interval in which the count changes sign."""
        if self.low == self.start[0] or self.high == self.start[1]:
            raise StdcError(f"the crossing was not bracketed inside {self.start[0]} to {self.start[1]}")
        return 0.5 * (self.low + self.high), 0.5 * (self.high - self.low)


# -----------------------------------------------------------------------------
# Erf fit
# -----------------------------------------------------------------------------

def resolution(sigma, comparators=2 * ARBITERS):
    """Detector resolution sqrt(2 pi) sigma_T / 2N."""
    return math.sqrt(2.0 * math.pi) * sigma / comparators


def worst_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    return values[worst_seed([abs(value) for value in values])]


# -----------------------------------------------------------------------------
# Pair runs: two windows from bench drivers
# -----------------------------------------------------------------------------
# The reference source's rising edges start at PAIR_FIRST_PS + k * PERIOD_PS.
# The first window samples win on the falling edge of period 1 and passes the
# rising edge of period 2; the second does the same three periods later. swap
# moves in period 3, while both inputs are high, so the interchange passes no
# edge. That is one period before the second window instead of two, because
# the windows are only 750 ps apart.
#
# The runs use a 2 ps largest step, which halves their cost. With the
# feedback 0.3 ps late, the interval from g1 to g2 agreed with a 1 ps run
# within 0.01 ps, and both edges moved by the same 0.09 ps.

PAIR_FIRST_PS  = 62.5
PAIR_WINDOWS   = (1, 4)    # periods whose falling edges sample win high
SWAP_PS        = 90.0      # swap source edge after the rising edge of period 3, mid-high at every corner
STEP_PS        = 2.0       # largest time step of the pair and ambiguous runs
PAIR_INSTANCES = {name: block for name, block in INSTANCES.items() if name != "xdiv_ref"}
PAIR_PROBES    = ["v(win)", "v(swap)", "v(g1)", "v(g2)"] + [f"v(q{k})" for k in range(ARBITERS)]
OPEN_PROBES    = ["v(c1)", "v(c2)", "v(xeg.open1)", "v(xeg.open2)"]
PIN_PROBES     = ["v(ref)", "v(fb)"]
OPEN_LEVEL     = 0.9       # of the supply, reached by open before the passed edge

# Leaf load less the receiver's pick-off input, as on both built leaves of the
# tree replica
LEAF_REST = "{0.9375f*kcap - cpick}"
PICKOFF_F = 0.563e-15



def device(name, drain, gate, source, kind, fins):
    """One kit device line with the junction rule, bulk on its own rail."""
    bulk = "vdd" if kind == "p" else "0"
    model = "pmos_rvt" if kind == "p" else "nmos_rvt"
    return f"N{name:<10} {drain:<8} {gate:<8} {source:<5} {bulk:<4} {model} l=20n nfin={fins} " \
           + spice.junction(fins)


def inverter(name, inp, out, fins, supply="vdd"):
    return [device(f"{name}_p", out, inp, supply, "p", fins), device(f"{name}_n", out, inp, "0", "n", fins)]


BENCH_CELLS = f"""\
* tree level 3 unit driving a leaf, three sibling leaves with their own loads
.subckt bench_leaf in out vdd vss
.param cpick = {PICKOFF_F:.4g}
Nn3   mid  in  vss vss nmos_rvt l=20n nfin=2 {spice.junction(2)}
Np3   mid  in  vdd vdd pmos_rvt l=20n nfin=2 {spice.junction(2)}
Nn4   out  mid vss vss nmos_rvt l=20n nfin=2 {spice.junction(2)}
Np4   out  mid vdd vdd pmos_rvt l=20n nfin=2 {spice.junction(2)}
Nn4x  sibx mid vss vss nmos_rvt l=20n nfin=2 {spice.junction(2)}
Np4x  sibx mid vdd vdd pmos_rvt l=20n nfin=2 {spice.junction(2)}
Nn4y  siby mid vss vss nmos_rvt l=20n nfin=2 {spice.junction(2)}
Np4y  siby mid vdd vdd pmos_rvt l=20n nfin=2 {spice.junction(2)}
Nn4z  sibz mid vss vss nmos_rvt l=20n nfin=2 {spice.junction(2)}
Np4z  sibz mid vdd vdd pmos_rvt l=20n nfin=2 {spice.junction(2)}
Cmid  mid  vss {{cwire}}
Cout  out  vss {{cwire}}
Crest out  vss {LEAF_REST}
Csibx sibx vss {{cwire + 0.9375f*kcap}}
Csiby siby vss {{cwire + 0.9375f*kcap}}
Csibz sibz vss {{cwire + 0.9375f*kcap}}
.ends bench_leaf

* line input and divider clock on a clock buffer (8 + 2 + 17 n fins, 8 + 2 + 13 p fins)
.subckt bench_buffer_load in vdd vss
Nn  vss in vss vss nmos_rvt l=20n nfin=27 {spice.junction(27)}
Np  vdd in vdd vdd pmos_rvt l=20n nfin=23 {spice.junction(23)}
.ends bench_buffer_load

* line input on the reference's clock buffer (8 + 2 fins of each type)
.subckt bench_line_load in vdd vss
Nn  vss in vss vss nmos_rvt l=20n nfin=10 {spice.junction(10)}
Np  vdd in vdd vdd pmos_rvt l=20n nfin=10 {spice.junction(10)}
.ends bench_line_load

* logic output cell, two inverters
.subckt bench_driver in out vdd vss
Nn1  mid in  vss vss nmos_rvt l=20n nfin=2 {spice.junction(2)}
Np1  mid in  vdd vdd pmos_rvt l=20n nfin=2 {spice.junction(2)}
Nn2  out mid vss vss nmos_rvt l=20n nfin=2 {spice.junction(2)}
Np2  out mid vdd vdd pmos_rvt l=20n nfin=2 {spice.junction(2)}
Cmid mid vss {{cwire}}
Cout out vss {{cwire}}
.ends bench_driver
"""


def clock_source(name, node, first_ps, delays_ps, stop_ps, duty=0.5):
    """PWL clock whose rising edge k starts at first_ps + k * PERIOD_PS + delays_ps(k).

    duty is the high time between mid-supply crossings over the period. A
    delay change stretches or shortens one low phase, so no edge is lost or
    split and every high phase keeps the duty."""
    high_ps = duty * PERIOD_PS - EDGE_PS
    if not (high_ps > 0 and (1.0 - duty) * PERIOD_PS - EDGE_PS > 0):
        raise StdcError(f"{name}: a duty of {duty} leaves no flat high or low phase")
    points = [(0.0, 0.0)]
    k = 0
    while True:
        rise = first_ps + k * PERIOD_PS + delays_ps(k)
        if rise < points[-1][0] + 1.0:
            raise StdcError(f"{name}: edge {k} at {rise:.3f} ps overlaps the one before")
        if rise > stop_ps:
            break
        points += [(rise, 0.0), (rise + EDGE_PS, 1.0), (rise + EDGE_PS + high_ps, 1.0),
                   (rise + 2 * EDGE_PS + high_ps, 0.0)]
        k += 1
    text = " ".join(f"{t:.4f}p {'{vdd}' if v else 0}" for t, v in points)
    return f"{name:<9} {node} 0 pwl({text})"


def level_source(name, node, changes_ps):
    """PWL logic level starting low, toggled at each time of changes_ps with an EDGE_PS ramp."""
    points = [(0.0, 0.0)]
    state = 0
    for t in changes_ps:
        if t < points[-1][0] + 1.0:
            raise StdcError(f"{name}: level changes at {t:.1f} ps too close together")
        points += [(t, state), (t + EDGE_PS, 1 - state)]
        state = 1 - state
    text = " ".join(f"{t:.4f}p {'{vdd}' if v else 0}" for t, v in points)
    return f"{name:<9} {node} 0 pwl({text})"


def pair_times(win_ps):
    """Source edge times of win and swap, and the time from which the second delay applies."""
    second = PAIR_WINDOWS[1]
    win = []
    for period in PAIR_WINDOWS:
        start = PAIR_FIRST_PS + period * PERIOD_PS + win_ps
        win += [start, start + PERIOD_PS]
    swap = PAIR_FIRST_PS + (second - 1) * PERIOD_PS + SWAP_PS
    switch = PAIR_FIRST_PS + (second - 1) * PERIOD_PS + PERIOD_PS / 2
    return win, swap, switch


def pair_stop_ps(delays_ps, path_ps, decide_ps):
    """End of a pair run: the second window's later edge at g, plus the decision time."""
    passed = PAIR_FIRST_PS + (PAIR_WINDOWS[1] + 1) * PERIOD_PS
    return passed + max(0.0, *delays_ps) + path_ps + decide_ps


def detector_lines(blocks, ref, fb, win, swap, rx_supply="vdd"):
    """Receivers with their loads, interchange, edge gate, arbiters and logic inputs."""
    b = blocks
    lines = [
        f"Xrx_ref   {ref} ra      {rx_supply} 0 {b['xrx_ref']}",
        f"Xrx_fb    {fb} rb      {rx_supply} 0 {b['xrx_fb']}",
        f"Xbuf_ref  ra      clk_ref {rx_supply} 0 {b['xbuf_ref']}",
        f"Xbuf_fb   rb      clk_fb  {rx_supply} 0 {b['xbuf_fb']}",
        f"Xic       ra rb {swap} c1 c2 vdd_det 0 {b['xic']}",
        f"Xeg       c1 c2 {win} g1 g2 vdd_det 0 {b['xeg']}",
        f"Xstdc     g1 g2 q0 q1 q2 q3 q4 q5 q6 q7 vdd_det 0 {b['xstdc']}",
    ]
    for k in range(ARBITERS):
        lines += inverter(f"lq{k}", f"q{k}", f"lq{k}", 1)
        lines.append(f"Clq{k}      lq{k} 0 {{cwire}}")
    return lines


def pair_deck(preamble, blocks, delays_ps, swaps, win_ps, tstop_ps, data_file, step_ps=STEP_PS,
              fb_duty=0.5, probes=PAIR_PROBES):
    """Two detections with bench-driven win and swap.

    delays_ps holds the feedback delay of each window and swaps the swap level
    of each. win_ps places win's source edge after the reference source edge,
    so that its high phase is centred on the sampling edge. fb_duty sets the
    feedback source's duty cycle; the reference stays at 50 %."""
    if len(delays_ps) != 2 or sorted(swaps) != [0, 1]:
        raise StdcError(f"a pair run needs two delays and both swap levels, not {delays_ps} and {swaps}")
    if min(delays_ps) <= -PERIOD_PS / 4 or max(delays_ps) >= PERIOD_PS / 4:
        raise StdcError(f"feedback delays {delays_ps} are outside a quarter period")
    if not 0 <= win_ps < PERIOD_PS:
        raise StdcError(f"win at {win_ps:.1f} ps after the reference edge is outside the period")
    win, swap_ps, switch = pair_times(win_ps)
    stop = tstop_ps + PERIOD_PS
    duty_text = "" if fb_duty == 0.5 else f", feedback duty {100 * fb_duty:g} %"
    lines = [
        f"* stdc pair, feedback {delays_ps[0]:+.4f} ps with swap {swaps[0]}, "
        f"then {delays_ps[1]:+.4f} ps with swap {swaps[1]}{duty_text}",
        preamble.rstrip(),
        BENCH_CELLS,
        "* supplies",
        f"Vdd       vdd     0  pwl(0 0 {RAMP_PS}p {{vdd}})",
        f"Vdet      vdd_det 0  pwl(0 0 {RAMP_PS}p {{vdd}})",
        "",
        "* clock sources and leaf-like drivers",
        clock_source("Vref", "src_ref", PAIR_FIRST_PS, lambda k: 0.0, stop),
        clock_source("Vfb", "src_fb", PAIR_FIRST_PS,
                     lambda k: delays_ps[0] if PAIR_FIRST_PS + k * PERIOD_PS < switch else delays_ps[1], stop,
                     fb_duty),
        "Xleaf_ref src_ref ref vdd 0 bench_leaf",
        "Xleaf_fb  src_fb  fb  vdd 0 bench_leaf",
        "",
        "* win and swap through logic output cells",
        level_source("Vwin", "src_win", win),
        level_source("Vswap", "src_swap", [swap_ps] if swaps[0] == 0 else [0.5, swap_ps]),
        "Xwin      src_win  win  vdd 0 bench_driver",
        "Xswap     src_swap swap vdd 0 bench_driver",
        "",
        "* detector with its loads",
        *detector_lines(blocks, "ref", "fb", "win", "swap"),
        "Xload_ref clk_ref vdd 0 bench_buffer_load",
        "Xload_fb  clk_fb  vdd 0 bench_buffer_load",
        "",
        ".options method=trap",
        ".control",
        f"tran 1p {tstop_ps:.1f}p 0 {step_ps:g}p uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {data_file} " + " ".join(probes),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def pair_detections(data, vdd, decide_ps, strict=True, unresolved=False):
    """Decisions of every window of a run with bench-driven or divider win.

    A window must pass one rising edge on g1 and one on g2 within two periods
    of win rising (without strict, the first of each counts). swap must hold
    from half a period before win rises to the decision, and every decision
    must still be latched when the next window's first edge arrives. With
    unresolved, an output between the logic levels at the read-out gives a
    bit of None (an arbiter at its own threshold) instead of an error."""
    t, win = data["v(win)"]
    period = PERIOD_PS * 1e-12
    end = t[-1]
    opens = waves.crossings(t, win, vdd / 2, "rise")
    g1_edges = waves.crossings(*data["v(g1)"], vdd / 2, "rise")
    g2_edges = waves.crossings(*data["v(g2)"], vdd / 2, "rise")
    swap_t, swap_v = data["v(swap)"]

    found = []
    for start in opens:
        span = (start, start + 2.0 * period)
        edge1 = g1_edges[(g1_edges > span[0]) & (g1_edges < span[1])]
        edge2 = g2_edges[(g2_edges > span[0]) & (g2_edges < span[1])]
        if edge1.size == 0 or edge2.size == 0 or (strict and (edge1.size != 1 or edge2.size != 1)):
            raise StdcError(f"window at {start * 1e12:.0f} ps passed {edge1.size} edges on g1 "
                            f"and {edge2.size} on g2, not one each")
        decide = max(edge1[0], edge2[0]) + decide_ps * 1e-12
        if decide > end:
            raise StdcError(f"the run ends before the decision of the window at {start * 1e12:.0f} ps")

        guard = (swap_t >= start - 0.5 * period) & (swap_t <= decide)
        if not np.any(guard):
            raise StdcError(f"no swap samples around the window at {start * 1e12:.0f} ps")
        swap = level(swap_v[guard].max(), vdd, "swap")
        if level(swap_v[guard].min(), vdd, "swap") != swap:
            raise StdcError(f"swap moved during the window at {start * 1e12:.0f} ps")

        bits = []
        for k in range(ARBITERS):
            value = value_at(*data[f"v(q{k})"], decide)
            if unresolved and 0.1 * vdd <= value <= 0.9 * vdd:
                bits.append(None)
            else:
                bits.append(level(value, vdd, f"q{k} at {decide * 1e12:.0f} ps"))
        found.append(Detection(time_ps=start * 1e12, swap=swap, bits=tuple(bits)))
        found[-1].edges_ps = (edge1[0] * 1e12, edge2[0] * 1e12)

    # An arbiter that flips after the read-out was still deciding there, so
    # with unresolved its bit becomes None rather than failing the run.
    for before, after in zip(found, found[1:]):
        hold = (min(after.edges_ps) - 5.0) * 1e-12
        bits = list(before.bits)
        for k, bit in enumerate(before.bits):
            if bit is None:
                continue
            held = level(value_at(*data[f"v(q{k})"], hold), vdd, f"q{k} at {hold * 1e12:.0f} ps")
            if held != bit:
                if not unresolved:
                    raise StdcError(f"a decision of the window at {before.time_ps:.0f} ps was lost before the next")
                bits[k] = None
        before.bits = tuple(bits)
    return found


# -----------------------------------------------------------------------------
# Edge gate's open margin
# -----------------------------------------------------------------------------

@dataclass
class OpenMargin:
    side: int               # gate input, 1 for c1 and 2 for c2
    window_ps: float        # win's rise
    edge_ps: float          # passed c edge at mid-supply
    margin_ps: float        # passed edge less open's crossing, positive when open is earlier
    run: str = ""
    seed: int = 0


def open_margins(data, vdd, found, run="", seed=0, level=OPEN_LEVEL):
    """Time by which each side's open reaches level * vdd ahead of the c edge that its gate passes.

    found are the run's detections from pair_detections, and the passed edge
    of each side is the last c rise before its g rise. The crossing that
    counts is open's last rise through the level before the edge, or its
    first after the edge when open is still below the level there, which
    gives a negative margin. Every crossing must follow win's rise."""
    out = []
    for detection in found:
        start = detection.time_ps * 1e-12
        for side in (1, 2):
            where = f"side {side} of the window at {detection.time_ps:.0f} ps"
            g_edge = detection.edges_ps[side - 1] * 1e-12
            c_rises = waves.crossings(*data[f"v(c{side})"], vdd / 2, "rise")
            before = c_rises[(c_rises > start) & (c_rises < g_edge)]
            if before.size == 0:
                raise StdcError(f"{where}: no c{side} rise between win and g{side}")
            edge = before[-1]
            if g_edge - edge > 0.5 * PERIOD_PS * 1e-12:
                raise StdcError(f"{where}: g{side} comes {(g_edge - edge) * 1e12:.1f} ps after its c edge")

            t, v = data[f"v(xeg.open{side})"]
            rises = waves.crossings(t, v, level * vdd, "rise")
            rises = rises[rises > start]
            if value_at(t, v, edge) > level * vdd:
                earlier = rises[rises <= edge]
                if earlier.size == 0:
                    raise StdcError(f"{where}: open{side} was above {100 * level:g} % of the supply "
                                    f"before win rose")
                reached = earlier[-1]
            else:
                later = rises[(rises > edge) & (rises < edge + 0.5 * PERIOD_PS * 1e-12)]
                if later.size == 0:
                    raise StdcError(f"{where}: open{side} never reached {100 * level:g} % of the supply "
                                    f"around the passed edge")
                reached = later[0]
            out.append(OpenMargin(side, detection.time_ps, edge * 1e12, (edge - reached) * 1e12, run, seed))
    return out


def worst_open(margins):
    """The smallest open margin."""
    margins = list(margins)
    if not margins:
        raise StdcError("no passed edges to judge open against")
    values = [margin.margin_ps for margin in margins]
    if not all(math.isfinite(value) for value in values):
        raise StdcError("an open margin is not finite")
    return margins[min(range(len(values)), key=lambda k: values[k])]


def open_note(margin):
    return (f"open{margin.side} at {100 * OPEN_LEVEL:g} % of the supply {margin.margin_ps:+.2f} ps before the "
            f"passed c{margin.side} edge at {margin.edge_ps:.1f} ps (seed {margin.seed}, run {margin.run}, "
            f"window at {margin.window_ps:.0f} ps)")


def check_open(margin):
    """Fails when open was not at the level before the edge its gate passed."""
    if not margin.margin_ps > 0:
        raise StdcError("the edge gate passed an edge before its open signal was up: " + open_note(margin))


# -----------------------------------------------------------------------------
# Feedback duty cycle
# -----------------------------------------------------------------------------

def high_time_ps(wave, vdd, after):
    """Median high time (ps) of a clock's complete pulses that rise after a time (s)."""
    t, v = wave
    rises = waves.crossings(t, v, vdd / 2, "rise")
    falls = waves.crossings(t, v, vdd / 2, "fall")
    widths = [falls[falls > rise][0] - rise for rise in rises[rises > after] if np.any(falls > rise)]
    if len(widths) < 2:
        raise StdcError(f"{len(widths)} complete pulses after {after * 1e12:.0f} ps, at least two are needed")
    return float(np.median(widths)) * 1e12


def pin_duty_ps(data, vdd, duty, after, tolerance_ps):
    """High time of fb less that of ref at the receiver inputs, checked against the source duty.

    Both pins are driven through identical leaves, so the difference follows
    the sources' (duty - 0.5) * period."""
    difference = high_time_ps(data["v(fb)"], vdd, after) - high_time_ps(data["v(ref)"], vdd, after)
    expected = (duty - 0.5) * PERIOD_PS
    if abs(difference - expected) > tolerance_ps:
        raise StdcError(f"fb is high {difference:+.2f} ps longer than ref at the pins, against {expected:+.2f} ps "
                        f"for a {100 * duty:g} % feedback")
    return difference


@dataclass
class DutyPlan:
    runs: int               # most pair runs at one duty
    tolerance: float        # threshold bracket at which the search stops, ps
    step: float             # first step out from the guess, ps

    def __post_init__(self):
        if self.runs < 1 or not (self.tolerance > 0 and self.step > 0):
            raise StdcError(f"duty plan {self} leaves no search")


def threshold_pair_probes(search, arbiter, guesses, plan):
    """Delays for swap 0 and swap 1 that bracket one arbiter's two thresholds, or None once both are.

    Each orientation starts at its guess and steps outwards, doubling the
    step with each reading, until its threshold is bounded from both sides,
    then bisects down to plan.tolerance."""
    low_end, high_end = search.start
    inset = 1e-6 * (high_end - low_end)
    probes = []
    done = []
    for swap in (0, 1):
        low, high = search.bounds[swap, arbiter]
        step = plan.step * 2.0 ** max(len(search.readings[swap][arbiter]) - 1, 0)
        open_below, open_above = low <= low_end, high >= high_end
        if open_below and open_above:
            point = guesses[swap]
        elif open_below:
            point = high - step
        elif open_above:
            point = low + step
        else:
            point = 0.5 * (low + high)
        done.append(not (open_below or open_above) and (search.closed[swap, arbiter]
                                                       or high - low <= plan.tolerance))
        probes.append(min(max(point, low_end + inset), high_end - inset))
    return None if all(done) else tuple(probes)


def add_pair(search, pair, delays, index):
    """One pair run at the feedback delays for swap 0 and swap 1, read into search."""
    detections = pair(delays, index)
    if [detection.swap for detection in detections] != [0, 1]:
        raise StdcError(f"pair run {index} gave detections with swap "
                        f"{[detection.swap for detection in detections]}, not 0 then 1")
    for detection, delay in zip(detections, delays):
        search.add(detection, delay)


def search_threshold_pair(search, pair, arbiter, guesses, plan):
    """Pair runs until one arbiter's thresholds are bracketed within plan.tolerance. Returns the run count.

    pair(delays, index) makes one pair run and returns its detections with
    swap 0 then swap 1."""
    runs = 0
    while runs < plan.runs:
        delays = threshold_pair_probes(search, arbiter, guesses, plan)
        if delays is None:
            break
        add_pair(search, pair, delays, runs)
        runs += 1
    return runs


def duty_shift(first, second):
    """Offset shift per percent of feedback duty and its half-width, from two (duty, centre, half) results."""
    (duty1, centre1, half1), (duty2, centre2, half2) = first, second
    values = [duty1, centre1, half1, duty2, centre2, half2]
    if not all(math.isfinite(value) for value in values) or half1 < 0 or half2 < 0:
        raise StdcError(f"duty results {first} and {second} are not two brackets")
    if not (0 < duty1 < 1 and 0 < duty2 < 1) or duty1 == duty2:
        raise StdcError(f"duty cycles {duty1} and {duty2} are not two different fractions")
    span = 100.0 * (duty2 - duty1)
    return (centre2 - centre1) / span, (half1 + half2) / abs(span)


# -----------------------------------------------------------------------------
# Ambiguous point: nominal run with the transistor divider
# -----------------------------------------------------------------------------
# The feedback delay ramps by a fixed step every period, so each divider
# window sees a larger delay than the one before. The ambiguous point lies
# between the last window that finds the feedback late and the first that
# finds it early. swap is held low, so side 2 of the edge gate decides.

AMBIGUOUS_PROBES = PAIR_PROBES + ["v(xeg.ck1)", "v(xeg.ck2)", "v(ref)", "v(fb)"]


def ramp_delay(start_ps, step_ps):
    return lambda k: start_ps + step_ps * k


def ambiguous_deck(preamble, blocks, start_ps, ramp_ps, tstop_ps, data_file, power_window_ps, step_ps=STEP_PS):
    """Nominal run with the divider, the feedback delay rising every period."""
    if not 0 <= power_window_ps[0] < power_window_ps[1] <= tstop_ps:
        raise StdcError(f"power window {power_window_ps} lies outside the run (0 to {tstop_ps} ps)")
    stop = tstop_ps + PERIOD_PS
    lines = [
        f"* stdc ambiguous point, feedback {start_ps:.2f} ps rising {ramp_ps:.4f} ps a period",
        preamble.rstrip(),
        BENCH_CELLS,
        "* supplies",
        f"Vdd       vdd     0  pwl(0 0 {RAMP_PS}p {{vdd}})",
        f"Vdet      vdd_det 0  pwl(0 0 {RAMP_PS}p {{vdd}})",
        f"Vrx       vdd_rx  0  pwl(0 0 {RAMP_PS}p {{vdd}})",
        "",
        "* clock sources and leaf-like drivers",
        clock_source("Vref", "src_ref", PAIR_FIRST_PS, lambda k: 0.0, stop),
        clock_source("Vfb", "src_fb", PAIR_FIRST_PS, ramp_delay(start_ps, ramp_ps), stop),
        "Xleaf_ref src_ref ref vdd 0 bench_leaf",
        "Xleaf_fb  src_fb  fb  vdd 0 bench_leaf",
        "",
        "* divider on the reference's clock buffer, enabled from the start",
        *inverter("en", "0", "en", 1),
        f"Xdiv_ref  clk_ref en clk_free clk_logic win vdd 0 {blocks['xdiv_ref']}",
        "Xline_ref clk_ref vdd 0 bench_line_load",
        "Xload_fb  clk_fb  vdd 0 bench_buffer_load",
        "Cen       en 0 {cwire}",
        "",
        "* swap held low through a logic output cell",
        "Xswap     0 swap vdd 0 bench_driver",
        "",
        "* detector with its loads",
        *detector_lines(blocks, "ref", "fb", "win", "swap", rx_supply="vdd_rx"),
        "",
        ".options method=trap",
        f".meas tran idet avg i(Vdet) from={power_window_ps[0]:.1f}p to={power_window_ps[1]:.1f}p",
        f".meas tran irx avg i(Vrx) from={power_window_ps[0]:.1f}p to={power_window_ps[1]:.1f}p",
        ".control",
        f"tran 1p {tstop_ps:.1f}p 0 {step_ps:g}p uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {data_file} " + " ".join(AMBIGUOUS_PROBES),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def ramp_windows(data, vdd, decide_ps):
    """(win rise, g1 edge, signed sum) of every window of the ambiguous run, in ps.

    Near the ambiguous point side 2 can pass no edge at all. Such a window has
    a sum of 0 and the g1 edge alone; a window without a g1 edge fails."""
    t, win = data["v(win)"]
    period = PERIOD_PS * 1e-12
    g1_edges = waves.crossings(*data["v(g1)"], vdd / 2, "rise")
    g2_edges = waves.crossings(*data["v(g2)"], vdd / 2, "rise")
    out = []
    for start in waves.crossings(t, win, vdd / 2, "rise"):
        edge1 = g1_edges[(g1_edges > start) & (g1_edges < start + 2.0 * period)]
        edge2 = g2_edges[(g2_edges > start) & (g2_edges < start + 2.0 * period)]
        if edge1.size == 0:
            raise StdcError(f"window at {start * 1e12:.0f} ps passed no edge on g1")
        if edge2.size == 0:
            out.append((start * 1e12, edge1[0] * 1e12, 0))
            continue
        decide = max(edge1[0], edge2[0]) + decide_ps * 1e-12
        if decide > t[-1]:
            raise StdcError(f"the run ends before the decision of the window at {start * 1e12:.0f} ps")
        bits = [level(value_at(*data[f"v(q{k})"], decide), vdd, f"q{k} at {decide * 1e12:.0f} ps")
                for k in range(ARBITERS)]
        out.append((start * 1e12, edge1[0] * 1e12, sum(2 * bit - 1 for bit in bits)))
    return out


def ambiguous_bracket(points):
    """Interval of feedback delay in which the decision turns from late to early.

    points are (delay, signed sum) of the ramp's windows in the order run. The
    delays must rise and the sums must be unanimous, except that one window at
    the turn may have passed no edge on one side (sum 0). The sign must turn
    exactly once, from late (+) to early (-)."""
    if len(points) < 2:
        raise StdcError(f"{len(points)} ramp windows, at least two are needed")
    delays = [delay for delay, _ in points]
    if any(b <= a for a, b in zip(delays, delays[1:])):
        raise StdcError("the ramp's delays do not rise")
    for delay, total in points:
        if total != 0 and abs(total) != ARBITERS:
            raise StdcError(f"the window at {delay:.2f} ps is not unanimous ({total})")
    signs = [1 if total > 0 else -1 if total < 0 else 0 for _, total in points]
    late = [k for k, sign in enumerate(signs) if sign > 0]
    early = [k for k, sign in enumerate(signs) if sign < 0]
    if not late or not early or late[-1] >= early[0] or early[0] - late[-1] > 2 \
            or late != list(range(len(late))) or early != list(range(early[0], len(signs))):
        raise StdcError(f"the ramp's decisions {signs} do not turn once from late to early")
    low, high = delays[late[-1]], delays[early[0]]
    return 0.5 * (low + high), 0.5 * (high - low)


def timing_after(first_ps, times_ps):
    """Each time's delay after the latest reference source edge before it."""
    out = []
    for t in times_ps:
        k = math.floor((t - first_ps) / PERIOD_PS)
        if k < 0:
            raise StdcError(f"time {t:.1f} ps is before the first source edge")
        out.append(t - (first_ps + k * PERIOD_PS))
    return out


# -----------------------------------------------------------------------------
# Dead band and Gaussian fit from the threshold brackets
# -----------------------------------------------------------------------------

def edge_brackets(bounds):
    """Brackets of the 8th and 9th of the 16 thresholds, the edges of E = 0.

    bounds is ThresholdSearch.bounds (orientation, arbiter, low/high). The
    k-th threshold lies between the k-th lowest low end and the k-th lowest
    high end, whichever thresholds those are. Nothing is checked against the
    search range here."""
    bounds = np.asarray(bounds, dtype=float)
    if bounds.ndim != 3 or bounds.shape[0] != 2 or bounds.shape[2] != 2 or bounds.shape[1] < 1:
        raise StdcError(f"bounds of shape {bounds.shape}, not (2, arbiters, 2)")
    if not np.all(np.isfinite(bounds)) or not np.all(bounds[..., 0] < bounds[..., 1]):
        raise StdcError("a threshold bracket is empty or not finite")
    lows = np.sort(bounds[..., 0].ravel())
    highs = np.sort(bounds[..., 1].ravel())
    middle = lows.size // 2
    return (float(lows[middle - 1]), float(highs[middle - 1])), (float(lows[middle]), float(highs[middle]))


def dead_band(bounds, low, high):
    """Bounds of the interval where E = 0: the 8th and 9th of the 16 thresholds.

    Returns ((lowest, highest) for the lower edge, (lowest, highest) for the
    upper edge). An edge that rests on the search range is not bracketed and
    fails."""
    lower, upper = edge_brackets(bounds)
    if lower[0] <= low or upper[1] >= high:
        raise StdcError("the dead band is not bracketed inside the search range")
    return lower, upper


def band_width(lower, upper):
    """Widest interval of E = 0 that the edge brackets allow: outer end to outer end."""
    check_edges(lower, upper)
    return upper[1] - lower[0]


def rest(lower, upper):
    """Farthest point from zero at which E = 0 can lie, the offset plus half the dead band."""
    check_edges(lower, upper)
    return max(abs(lower[0]), abs(upper[1]))


def check_edges(lower, upper):
    values = [*lower, *upper]
    if len(values) != 4 or not all(math.isfinite(value) for value in values):
        raise StdcError(f"edge brackets {lower} and {upper} are not two finite pairs")
    if not (lower[0] <= lower[1] and upper[0] <= upper[1] and lower[0] <= upper[0] and lower[1] <= upper[1]):
        raise StdcError(f"edge brackets {lower} and {upper} are out of order")


def split_point(low, high, scale):
    """Probe point of a bracket: its middle on an asinh scale.

    Within a few scale of zero this is the plain middle. A wide bracket is
    probed nearer zero, where the edges of E = 0 usually lie, so a near edge
    is found in fewer runs and a far one in about one more."""
    if not high > low or scale <= 0:
        raise StdcError(f"cannot split {low} to {high} on a scale of {scale}")
    middle = 0.5 * (math.asinh(low / scale) + math.asinh(high / scale))
    return min(max(scale * math.sinh(middle), low + 1e-9 * (high - low)), high - 1e-9 * (high - low))


def censored_fit(bounds, low, high, sigma_guess=2.0):
    """Centres of both orientations and their common sigma from bracketed thresholds.

    Each threshold is known only to lie in its bracket; a bracket that rests on
    the search range is open on that side. The fit maximises the likelihood of
    two Gaussians with one sigma over those intervals."""
    from scipy.optimize import minimize
    from scipy.stats import norm

    bounds = np.asarray(bounds, dtype=float)
    if bounds.ndim != 3 or bounds.shape[0] != 2 or bounds.shape[2] != 2:
        raise StdcError(f"bounds of shape {bounds.shape}, not (2, arbiters, 2)")
    if not np.all(bounds[..., 0] < bounds[..., 1]):
        raise StdcError("a bracket is empty")
    lo = np.where(bounds[..., 0] <= low, -np.inf, bounds[..., 0])
    hi = np.where(bounds[..., 1] >= high, np.inf, bounds[..., 1])
    for side in (0, 1):
        if not (np.any(np.isfinite(lo[side])) and np.any(np.isfinite(hi[side]))):
            raise StdcError(f"orientation {side} has no threshold bounded from below and none from above")

    def cost(parameters):
        centre0, centre1, log_sigma = parameters
        sigma = math.exp(log_sigma)
        centres = np.array([[centre0], [centre1]])
        mass = norm.cdf((hi - centres) / sigma) - norm.cdf((lo - centres) / sigma)
        return -float(np.sum(np.log(np.maximum(mass, 1e-300))))

    finite = np.concatenate([lo[np.isfinite(lo)], hi[np.isfinite(hi)]])
    guess = [float(np.median(finite))] * 2 + [math.log(sigma_guess)]
    fit = minimize(cost, guess, method="Nelder-Mead", options={"xatol": 1e-4, "fatol": 1e-6, "maxiter": 4000})
    if not fit.success:
        raise StdcError(f"censored fit failed: {fit.message}")
    centre0, centre1, log_sigma = fit.x
    sigma = math.exp(log_sigma)
    if not sigma < 10.0 * (high - low):
        raise StdcError(f"censored fit ran away (sigma {sigma:.3g})")
    return float(centre0), float(centre1), sigma


class PairSearch(ThresholdSearch):
    """ThresholdSearch for pair runs, with the edges of E = 0 and unresolved arbiters.

    Every arbiter's two thresholds are mirrored about the pre-swap asymmetry d,
    so the arbiter whose own offset u is smallest bounds the dead band of E
    (d +- min |u|). next() bisects the arbiter bounded tightest towards zero;
    edge_probes() splits the order statistics of the 16 thresholds instead,
    which needs no guess at that arbiter. A bit of None (an arbiter still
    unresolved at the read-out) places that arbiter's threshold within tie_ps
    of the delay."""

    def __init__(self, low, high, arbiters=ARBITERS, tolerance=0.25, tie_ps=0.05, flip_ps=0.0):
        super().__init__(low, high, arbiters, tolerance, flip_ps)
        self.tie_ps = tie_ps

    def add(self, detection, delay):
        unknown = [k for k, bit in enumerate(detection.bits) if bit is None]
        if not unknown:
            return super().add(detection, delay)
        self.check_delay(delay)
        if len(detection.bits) != self.bounds.shape[1]:
            raise StdcError(f"detection has {len(detection.bits)} bits, not {self.bounds.shape[1]}")
        swap = detection.swap
        filled = tuple(0 if bit is None else bit for bit in detection.bits)
        self.points[swap].append((delay, signed_sum(Detection(detection.time_ps, swap, filled),
                                                    self.bounds.shape[1])))
        for k, bit in enumerate(detection.bits):
            if bit is None:
                self.reading(swap, k, delay - self.tie_ps, True)
                self.reading(swap, k, delay + self.tie_ps, False)
            else:
                below = bit == 1 if swap == 0 else bit == 0
                self.reading(swap, k, delay, not below)

    def own_offsets(self):
        """Bounds of each arbiter's own offset u = (t0 - t1) / 2."""
        b = self.bounds
        return 0.5 * (b[0, :, 0] - b[1, :, 1]), 0.5 * (b[0, :, 1] - b[1, :, 0])

    def choice(self):
        """Arbiter whose own offset is bounded tightest towards zero."""
        low, high = self.own_offsets()
        most = np.maximum(np.abs(low), np.abs(high))
        widths = (self.bounds[..., 1] - self.bounds[..., 0]).sum(axis=0)
        return int(np.argmin(most + 0.01 * widths))

    def offset_known(self):
        inside = (self.bounds[..., 0] > self.start[0]) & (self.bounds[..., 1] < self.start[1])
        return bool(np.any(np.all(inside, axis=0)))

    def straddles(self, limit):
        """True while |centre| - half < limit < |centre| + half, or while no offset is bracketed yet."""
        if not self.offset_known():
            return True
        centre, half = self.result()
        return abs(centre) - half < limit < abs(centre) + half

    def open_edges(self, tolerance):
        return [edge for edge in edge_brackets(self.bounds) if edge[1] - edge[0] > tolerance]

    def offset_probes(self):
        """Middles of both thresholds of the arbiter whose offset bracket is narrowest."""
        k = self.offset_arbiter()
        return tuple(float(self.bounds[swap, k].mean()) for swap in (0, 1))

    def edge_probes(self, tolerance, scale):
        """Delays for swap 0 and swap 1 that split the open edges of E = 0, widest first.

        An orientation can move an edge only if one of its thresholds is
        still open across the edge's split point. A bracket that an
        unresolved arbiter left (2 * tie_ps wide) cannot be split further, so
        it does not count. An orientation that can move no edge bisects the
        offset instead."""
        edges = sorted(self.open_edges(tolerance), key=lambda edge: edge[0] - edge[1])
        points = [split_point(*edge, scale) for edge in edges]
        fallback = self.offset_probes()
        probes = []
        for swap in (0, 1):
            low, high = self.bounds[swap, :, 0], self.bounds[swap, :, 1]
            splittable = (high - low > 2.0 * self.tie_ps + 1e-9) & ~self.closed[swap]
            choices = [x for x in points if np.any(splittable & (low < x) & (high > x))]

            # Swap 1 takes the other edge when both orientations can split
            # both. Where the orientations' thresholds interleave, that moves
            # both edges in one run instead of one.
            if swap == 1 and len(choices) > 1 and choices[0] == probes[0]:
                choices = choices[1:]
            probes.append(choices[0] if choices else fallback[swap])
        return tuple(probes)


def pooled_sigma(offset_bounds, limit):
    """Sigma of the arbiters' own offsets over many seeds, zero mean.

    With the interchange every offset u also appears as -u, so the set has
    zero mean and its sigma is the RMS of u, common part included ("A
    high-resolution stochastic time-to-digital converter with edge-interchange
    scheme", Section 2). offset_bounds is a list of (low, high) arrays from
    PairSearch.own_offsets. A bound at or beyond +-limit is taken as open."""
    from scipy.optimize import minimize_scalar
    from scipy.stats import norm

    if not offset_bounds:
        raise StdcError("no offsets to fit")
    lo = np.concatenate([np.asarray(low, dtype=float) for low, _ in offset_bounds])
    hi = np.concatenate([np.asarray(high, dtype=float) for _, high in offset_bounds])
    if not (np.all(np.isfinite(lo)) and np.all(np.isfinite(hi))) or not np.all(lo < hi):
        raise StdcError("an offset bracket is empty or not finite")
    lo = np.where(lo <= -limit, -np.inf, lo)
    hi = np.where(hi >= limit, np.inf, hi)
    if not (np.any(np.isfinite(lo)) and np.any(np.isfinite(hi))):
        raise StdcError("no offset is bounded on both sides of zero")

    def cost(log_sigma):
        sigma = math.exp(log_sigma)
        mass = norm.cdf(hi / sigma) - norm.cdf(lo / sigma)
        return -float(np.sum(np.log(np.maximum(mass, 1e-300))))

    fit = minimize_scalar(cost, bounds=(math.log(1e-3), math.log(10.0 * limit)), method="bounded")
    sigma = math.exp(fit.x)
    if sigma > 5.0 * limit:
        raise StdcError(f"pooled sigma {sigma:.3g} ps runs away beyond the search range")
    return sigma


# -----------------------------------------------------------------------------
# Seed search and judging
# -----------------------------------------------------------------------------

@dataclass
class SeedPlan:
    edge_runs: int          # most pair runs spent on the edges of E = 0
    extra_runs: int         # further runs while the offset bracket straddles the limit
    limit: float            # offset limit, ps
    tolerance: float        # edge bracket width at which the edge search stops, ps
    scale: float            # asinh scale of the edge probes, ps

    def __post_init__(self):
        if self.edge_runs < 1 or self.extra_runs < 0:
            raise StdcError(f"run counts {self.edge_runs} and {self.extra_runs} leave no search")
        if not (self.limit > 0 and self.tolerance > 0 and self.scale > 0):
            raise StdcError("limit, tolerance and scale must be positive")


def search_seed(search, pair, plan):
    """Pair runs of one seed. Returns the number of runs and whether the offset still straddles the limit.

    Runs go to the edges of E = 0 until both brackets are within the
    tolerance, at most plan.edge_runs of them. While the offset bracket
    straddles the limit the search goes on, up to plan.extra_runs past
    edge_runs. pair(delays, index) makes one pair run at the feedback delays
    for swap 0 and swap 1 and returns its two detections."""
    runs = 0
    while runs < plan.edge_runs + plan.extra_runs:
        straddling = search.straddles(plan.limit)
        edges_open = runs < plan.edge_runs and bool(search.open_edges(plan.tolerance))
        if not (straddling or edges_open):
            break
        delays = search.edge_probes(plan.tolerance, plan.scale) if edges_open else search.offset_probes()
        add_pair(search, pair, delays, runs)
        runs += 1
    return runs, search.straddles(plan.limit)


def fully_bracketed(bounds, low, high):
    """True when every threshold of both orientations is bounded from both sides inside the search range."""
    bounds = np.asarray(bounds, dtype=float)
    if bounds.ndim != 3 or bounds.shape[0] != 2 or bounds.shape[2] != 2:
        raise StdcError(f"bounds of shape {bounds.shape}, not (2, arbiters, 2)")
    return bool(np.all((bounds[..., 0] > low) & (bounds[..., 1] < high)))


def judged_offset(centre, half):
    """Offset as judged against its limit: the far end of its bracket."""
    if not (math.isfinite(centre) and math.isfinite(half)) or half < 0:
        raise StdcError(f"offset bracket {centre} +- {half} is not a bracket")
    return abs(centre) + half


def worst_seed(values):
    """Index of the largest value."""
    values = list(values)
    if not values:
        raise StdcError("no values to pick a worst from")
    if not all(math.isfinite(value) for value in values):
        raise StdcError("a value is not finite")
    return max(range(len(values)), key=lambda k: values[k])


def sampling_delay(first_ps, sample_ps):
    """Delay of a retime clock edge after the reference source edge whose falling edge made it.

    The edge follows a falling source edge, so the delay lies between half a
    period and one and a half periods."""
    k = math.floor((sample_ps - first_ps - PERIOD_PS / 2) / PERIOD_PS)
    if k < 0:
        raise StdcError(f"sampling edge at {sample_ps:.1f} ps is before the first falling source edge")
    return sample_ps - (first_ps + k * PERIOD_PS)


def edge_slew(wave, vdd, after):
    """20 to 80 % time of the first rising edge after a time (s), in ps."""
    t, v = wave
    low = waves.crossings(t, v, 0.2 * vdd, "rise")
    high = waves.crossings(t, v, 0.8 * vdd, "rise")
    low = low[low > after]
    if low.size == 0:
        raise StdcError(f"no rising edge after {after * 1e12:.0f} ps")
    high = high[high > low[0]]
    if high.size == 0:
        raise StdcError(f"the edge at {low[0] * 1e12:.0f} ps never reaches 80 %")
    return float(high[0] - low[0]) * 1e12
