# =============================================================================
# line.py -- delay-line decks, code schedules and delay measurement
# =============================================================================

import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from chosenedge import loop, spice, waves

# -----------------------------------------------------------------------------
# Frame
# -----------------------------------------------------------------------------
PERIOD_PS        = 250.0
HALF_PERIOD_PS   = 125.0
RAMP_PS          = 100.0     # supply ramp at start-up
FIRST_EDGE_PS    = 300.0     # first rising edge of the clock source
CODE_EDGE_PS     = 15.0      # code and load source edges
PATH_MIN_PS      = 40.0      # tap to out_buf output, shortest at any code
PATH_LIMIT_PS    = 280.0     # and longest; the span stays under a period
STEP_LIMIT_PS    = 60.0      # longest coarse step, heaviest band at ss

BAND_COUNT_LIMIT = 6         # band rule: coarse steps in half a period
CARRY_FINE_CODES = 12        # fine codes per coarse step used to re-centre a carry
CARRY_COARSE     = 7         # coarse code of the fine sweep and the carries

# A select latch takes its code only while both inputs of its pair are low.
# At a code whose pair inputs lie near half a period apart, a latch can keep
# the select it powered up with. At coarse 3 every pair has a window, so each
# run starts there and walks to its first code.
START_COARSE     = 3

# The retime clock's phase moves with the code, so a load toggle can land
# anywhere in its cycle and the flops take the code up to three and a half
# cycles later. A new code waits out that latency with some setup to spare.
RETIME_CYCLES    = 3.8       # clock cycles per load through the retime flops
TABLE_CYCLES     = 2         # clock cycles per fine code in the delay table
TABLE_PHASE_PS   = 150.0     # fine code changes this long after a line input edge

MAX_PARALLEL     = 2         # independent runs side by side, one ngspice thread each

TAPS      = [f"t{k}" for k in range(16)]
CODE_BITS = ["b0", "b1", "s0", "s1", "s2", "s3", "f0", "f1", "f2", "f3"]

RAIL_SHARE         = 0.1     # a select net is moving while it is this far from both rails
COMPLEMENT_LIMIT   = 100e-12 # longest time between a select's crossing and its complement's (s)
LATCH_LIMIT        = 1.5 * PERIOD_PS * 1e-12   # longest wait from a code change to its latched select (s)
PAIR_COUNTS        = loop.MUX_PAIRS            # tap-mux pairs, and so select latches, at levels 0 to 3


class LineError(RuntimeError):
    pass


@dataclass(frozen=True)
class Code:
    band: int
    coarse: int
    fine: int

    def bits(self):
        if not (0 <= self.band < 4 and 0 <= self.fine < 16):
            raise LineError(f"band {self.band} or fine code {self.fine} is out of range")
        gray_code = gray(self.coarse)
        values = {"b0": self.band & 1, "b1": self.band >> 1 & 1}
        values.update({f"s{k}": gray_code >> k & 1 for k in range(4)})
        values.update({f"f{k}": self.fine >> k & 1 for k in range(4)})
        return values


# -----------------------------------------------------------------------------
# Codes and the band rule
# -----------------------------------------------------------------------------

def gray(value):
    if not 0 <= value < 16:
        raise LineError(f"coarse code {value} is outside 0 to 15")
    return value ^ (value >> 1)


def from_gray(code):
    if not 0 <= code < 16:
        raise LineError(f"Gray code {code} is outside 0 to 15")
    value = 0
    while code:
        value ^= code
        code >>= 1
    return value


def half_period_count(step_ps):
    """Whole coarse steps in half a period, as the band search counts them."""
    if not (math.isfinite(step_ps) and step_ps > 0):
        raise LineError(f"coarse step {step_ps} ps is not a positive number")
    return math.floor(HALF_PERIOD_PS / step_ps)


def choose_band(steps_ps):
    """Lightest band whose half-period count is at most BAND_COUNT_LIMIT."""
    if len(steps_ps) != 4:
        raise LineError(f"the band rule needs four steps, got {len(steps_ps)}")
    for band, step in enumerate(steps_ps):
        if half_period_count(step) <= BAND_COUNT_LIMIT:
            return band
    raise LineError(f"no band has a step above {HALF_PERIOD_PS / (BAND_COUNT_LIMIT + 1):.1f} ps: {steps_ps}")


def coarse_sequence(band):
    """Codes of the coarse run: from START_COARSE down to 0, up and down through every tap, then a band change at code 0 and back."""
    other = band + 1 if band < 3 else band - 1
    codes = [Code(band, coarse, 0) for coarse in range(START_COARSE, 0, -1)]
    codes += [Code(band, coarse, 0) for coarse in range(16)]
    codes += [Code(band, coarse, 0) for coarse in range(14, -1, -1)]
    codes += [Code(other, 0, 0), Code(band, 0, 0)]
    return codes


def fine_sequence(band, coarse=CARRY_COARSE):
    """Codes of the fine run: a walk from START_COARSE, up through every fine code, a carry and its return, then down."""
    carry = Code(band, coarse + 1, 15 + 1 - CARRY_FINE_CODES)
    step = 1 if coarse >= START_COARSE else -1
    codes = [Code(band, value, 0) for value in range(START_COARSE, coarse, step)]
    codes += [Code(band, coarse, fine) for fine in range(16)]
    codes += [carry, Code(band, coarse, 15)]
    codes += [Code(band, coarse, fine) for fine in range(14, -1, -1)]
    return codes


def check_steps(codes):
    """Every change is one Gray bit of coarse, a carry, or a band change at coarse and fine 0."""
    for old, new in zip(codes, codes[1:]):
        coarse_bits = bin(gray(old.coarse) ^ gray(new.coarse)).count("1")
        if old.band != new.band:
            if (old.coarse, old.fine, new.coarse, new.fine) != (0, 0, 0, 0):
                raise LineError(f"band change away from code 0: {old} to {new}")
        elif coarse_bits > 1 or abs(old.coarse - new.coarse) > 1:
            raise LineError(f"coarse moves more than one code: {old} to {new}")


# -----------------------------------------------------------------------------
# Deck parts
# -----------------------------------------------------------------------------

def _inverter(name, inp, out, fins):
    return [f"N{name}_p {out} {inp} vdd vdd pmos_rvt l=20n nfin={fins} {spice.junction(fins)}",
            f"N{name}_n {out} {inp} 0   0   nmos_rvt l=20n nfin={fins} {spice.junction(fins)}",
            f"C{name}   {out} 0 {{cwire}}"]


def level_pwl(changes):
    """PWL text of a logic level from (time_ps, level) pairs, starting at the first level."""
    if not changes:
        raise LineError("a level source needs at least its starting level")
    level = changes[0][1]
    points = [f"0 {'{vdd}' if level else 0}"]
    last = 0.0
    for time, new in changes[1:]:
        if new == level:
            continue
        if time <= last + CODE_EDGE_PS:
            raise LineError(f"level changes too close together at {time} ps")
        points.append(f"{time:g}p {'{vdd}' if level else 0}")
        points.append(f"{time + CODE_EDGE_PS:g}p {'{vdd}' if new else 0}")
        level, last = new, time
    return "pwl(" + " ".join(points) + ")"


def _driven_bit(name, changes, net):
    """Source, then two kit-device inverters into net."""
    return ([f"V{name} src_{name} 0 {level_pwl(changes)}"]
            + _inverter(f"{name}1", f"src_{name}", f"{name}_x", 1)
            + _inverter(f"{name}2", f"{name}_x", net, 2))


def _netlist_has(name):
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        return False
    return f".subckt {name} " in Path(path).read_text().lower()


def preamble():
    """Corner header, leaf netlist and the parents and drivers the leaf list leaves out."""
    text = spice.includes()
    text += f".include {spice.circuit('ce_coarse_line')}\n"
    for block in ("ce_rx", "ce_clkbuf"):
        if not _netlist_has(block):
            text += f".include {spice.circuit(block)}\n"
    return text


def _clock(stop_ps):
    """Reference pulse through the tree's last levels, the receiver and the clock buffer into line_in.

    The receiver and the buffer are skewed against each other, so the line
    sees the chip's duty cycle only with both in place and a leaf's edge on
    the receiver."""
    return [loop.DRIVERS.rstrip(), loop.reference_source(FIRST_EDGE_PS, through_tree=True).rstrip(),
            "Xrx        ref ref_rx vdd 0 ce_rx",
            "Xclkbuf    ref_rx line_in vdd 0 ce_clkbuf"]


def _path(code_nets, retime):
    """Line, tap mux, fine line, output buffer and tree; codes on code_nets."""
    n = code_nets
    taps = " ".join(TAPS[1:])
    lines = [
        f"Xline line_in line_in {taps} {n['b0']} {n['b1']} vdd 0 ce_coarse_line",
        f"Xmux line_in {taps} {n['s0']} {n['s1']} {n['s2']} {n['s3']} tap vdd 0 ce_tap_mux",
        f"Xfine tap line_out {n['f0']} {n['f1']} {n['f2']} {n['f3']} {n['b0']} {n['b1']} vdd 0 ce_fine_line",
        "Xout line_out clk_out vdd 0 ce_out_buf",
        "Xtree clk_out leaf leaf_judged vdd 0 ce_tree_replica",
    ]
    if retime:
        d = " ".join(f"d_{bit}" for bit in CODE_BITS)
        q = " ".join(f"q_{bit}" for bit in CODE_BITS)
        lines.append(f"Xretime tap {d} load {q} vdd 0 ce_code_retime")
    else:
        lines += ["* retime clock input, held out of the run", *_inverter("ckload", "tap", "ck_x", 2)]
    return lines


def _finish(lines, stop_ps, data_file, probes):
    lines += [
        "",
        ".options method=trap",
        ".control",
        f"tran 1p {stop_ps / 1000:.4f}n 0 1p uic",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} " + " ".join(f"v({p})" for p in probes),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def _head(title, stop_ps):
    return [
        f"* {title}",
        preamble().rstrip(),
        "",
        "* ---- supply ----",
        "* Flops and switched capacitor nets have no reliable operating point at the",
        "* cold corner, so the run starts from zero (uic) under a supply ramp.",
        f"Vdd vdd 0 pwl(0 0 {RAMP_PS:g}p {{vdd}})",
        "",
        "* ---- clock ----",
        *_clock(stop_ps),
    ]


def step_deck(band, data_file):
    """Line and tap mux in one band, codes held at 0, for the band's coarse step."""
    stop = FIRST_EDGE_PS + 2 * PERIOD_PS + 16 * STEP_LIMIT_PS
    lines = _head(f"line step, band {band}", stop)
    lines += ["", "* ---- static codes ----"]
    nets = {}
    for bit, value in Code(band, 0, 0).bits().items():
        lines += _driven_bit(bit, [(0, value)], f"c_{bit}")
        nets[bit] = f"c_{bit}"
    taps = " ".join(TAPS[1:])
    lines += ["", "* ---- line and mux ----",
              f"Xline line_in line_in {taps} {nets['b0']} {nets['b1']} vdd 0 ce_coarse_line",
              f"Xmux line_in {taps} {nets['s0']} {nets['s1']} {nets['s2']} {nets['s3']} tap vdd 0 ce_tap_mux",
              "* fine line and retime clock inputs",
              *_inverter("tapload", "tap", "tap_x", 42)]
    return _finish(lines, stop, data_file, ["line_in"] + TAPS[1:])


def schedule_times(count, cycles, phase_ps=0.37 * PERIOD_PS, lead_cycles=2.0):
    """Change time of each code (ps); the first code holds from time zero, the rest are cycles apart."""
    start = FIRST_EDGE_PS + lead_cycles * PERIOD_PS + phase_ps
    return [0.0] + [start + k * cycles * PERIOD_PS for k in range(count - 1)]


def retime_deck(codes, data_file, title):
    """Codes and load toggles from sources into the retime flops, one load every RETIME_CYCLES."""
    check_steps(codes)
    toggles = schedule_times(len(codes) + 1, RETIME_CYCLES)[1:]
    stop = toggles[-1] + 6 * PERIOD_PS
    lines = _head(title, stop)
    lines += ["", "* ---- codes and load ----",
              "* Each code is applied just after its own load toggle. The flops take it",
              "* two or three clock edges later and the previous code was taken by then."]
    for bit in CODE_BITS:
        changes = [(0.0, codes[0].bits()[bit])]
        changes += [(toggle + 20.0, code.bits()[bit]) for toggle, code in zip(toggles[1:], codes[1:])]
        lines += _driven_bit(bit, changes, f"d_{bit}")
    load = [(0.0, 0)] + [(toggle, (k + 1) % 2) for k, toggle in enumerate(toggles)]
    lines += _driven_bit("load", load, "load")
    lines += ["", "* ---- path ----", *_path({bit: f"q_{bit}" for bit in CODE_BITS}, retime=True)]
    probes = ["line_in"] + TAPS[1:] + ["clk_out", "leaf"] + [f"q_{bit}" for bit in CODE_BITS]
    probes += latch_probes()
    return _finish(lines, stop, data_file, probes), toggles, stop


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

def previous_edge(rises, edge):
    """Latest edge of rises before edge, within half a period; raises when there is none."""
    rises = np.asarray(rises, dtype=float)
    before = rises[rises < edge]
    if before.size == 0 or edge - before[-1] > PERIOD_PS * 1e-12 / 2:
        raise LineError(f"no tap edge within half a period before {edge * 1e12:.1f} ps")
    return float(before[-1])


def trace_back(taps_rises, tap, edge):
    """Line input edge that became this edge of tap, found tap by tap back along the line.

    Every cell is shorter than half a period, so each hop is unambiguous even when
    the line holds several edges or lost one at start-up."""
    for index in range(tap, 0, -1):
        edge = previous_edge(taps_rises[index - 1], edge)
    return edge


def tap_steps(taps_rises, count=3):
    """Delay of every tap after the line input and the steps between taps (s), from the last edges."""
    if len(taps_rises) != 16:
        raise LineError(f"tap steps need 16 taps, got {len(taps_rises)}")
    steps = []
    for index in range(1, 16):
        edges = np.asarray(taps_rises[index], dtype=float)[-count:]
        if edges.size == 0:
            raise LineError(f"tap {index} has no edge")
        steps.append(np.mean([edge - previous_edge(taps_rises[index - 1], edge) for edge in edges]))
    steps = np.array(steps)
    return np.concatenate([[0.0], np.cumsum(steps)]), steps


def code_segments(t, bit_waves, vdd):
    """Intervals of constant code as (start, stop, Code) from the code nets' waveforms."""
    t = np.asarray(t, dtype=float)
    missing = [bit for bit in CODE_BITS if bit not in bit_waves]
    if missing:
        raise LineError(f"code nets missing: {', '.join(missing)}")
    levels = {bit: np.asarray(bit_waves[bit], dtype=float) > vdd / 2 for bit in CODE_BITS}
    band = levels["b0"] * 1 + levels["b1"] * 2
    gray_code = sum(levels[f"s{k}"] * (1 << k) for k in range(4))
    fine = sum(levels[f"f{k}"] * (1 << k) for k in range(4))
    packed = band * 256 + gray_code * 16 + fine
    change = np.nonzero(np.diff(packed))[0] + 1
    bounds = [0] + list(change) + [t.size]
    segments = []
    for first, last in zip(bounds, bounds[1:]):
        value = int(packed[first])
        code = Code(value >> 8, from_gray(value >> 4 & 15), value & 15)
        stop = t[last] if last < t.size else t[-1]
        segments.append((float(t[first]), float(stop), code))
    return segments


def code_delays(segments, taps_rises, out_rises, begin=0.0, settle=None):
    """Delay from the line input to the output at each code, from the clean edges of every segment.

    An edge is clean when its tap edge comes settle (default half a period) after
    the code change and its output edge before the next change."""
    period = PERIOD_PS * 1e-12
    settle = period / 2 if settle is None else settle
    shortest, limit = PATH_MIN_PS * 1e-12, PATH_LIMIT_PS * 1e-12
    out = np.asarray(out_rises, dtype=float)
    samples = {}
    for start, stop, code in segments:
        if stop < begin:
            continue
        start = max(start, begin)
        for edge in np.asarray(taps_rises[code.coarse], dtype=float):
            if edge < start + settle or edge > stop:
                continue
            after = out[out > edge + shortest]
            if after.size == 0 or after[0] - edge > limit or after[0] > stop:
                continue
            samples.setdefault(code, []).append(after[0] - trace_back(taps_rises, code.coarse, edge))
    return {code: float(np.mean(values)) for code, values in samples.items()}


def narrowest_pulse(t, v, vdd, start, stop):
    """Narrowest high or low time of complete pulses inside (start, stop), in s."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise LineError("no samples inside the pulse window")
    highs, lows = waves.pulse_widths(t[inside], v[inside], vdd / 2)
    widths = np.concatenate([highs, lows])
    if widths.size == 0:
        raise LineError("no complete pulse inside the window")
    return float(widths.min())


# -----------------------------------------------------------------------------
# Latched select edges against their pairs' safe windows
# -----------------------------------------------------------------------------
# Each pair of tap-mux inputs has its own select latch. A latched select may
# only move while both inputs of its pair are equal: low at even levels,
# whose inputs carry the taps, and high at odd levels, whose inputs carry
# inverted taps.

def changed_level(old, new):
    """Mux level whose select bit a one-step coarse change flips."""
    flipped = gray(old) ^ gray(new)
    if bin(flipped).count("1") != 1:
        raise LineError(f"coarse {old} to {new} is not a one-bit Gray change")
    return flipped.bit_length() - 1


def path_pair(coarse, level):
    """Pair at a mux level that carries the tap of coarse: the select bits above that level."""
    if not 0 <= level < len(PAIR_COUNTS):
        raise LineError(f"the tap mux has no level {level}")
    return gray(coarse) >> (level + 1)


def _check_pair(level, pair):
    if not (0 <= level < len(PAIR_COUNTS) and 0 <= pair < PAIR_COUNTS[level]):
        raise LineError(f"the tap mux has no pair {pair} at level {level}")


def pair_inputs(level, pair):
    """Nets on the two inputs of a mux pair, the one chosen by select 0 first."""
    _check_pair(level, pair)
    if level == 0:
        taps = sorted((code for code in range(16) if gray(code) >> 1 == pair), key=lambda code: gray(code) & 1)
        return tuple("line_in" if code == 0 else TAPS[code] for code in taps)
    return (f"xmux.m{level - 1}_{2 * pair}", f"xmux.m{level - 1}_{2 * pair + 1}")


def pair_selects(level, pair):
    """Latched select and complement of a mux pair."""
    _check_pair(level, pair)
    return loop.latch_nodes(level, pair)


def latch_probes():
    """Latched selects of every pair and the mux nodes between levels, which pair inputs need."""
    nets = [net for level, count in enumerate(PAIR_COUNTS) for pair in range(count)
            for net in pair_selects(level, pair)]
    nets += [net for level in range(1, len(PAIR_COUNTS)) for pair in range(PAIR_COUNTS[level])
             for net in pair_inputs(level, pair)]
    return nets


def transit(t, v, vdd):
    """Intervals (start, stop) in which v is off both rails by more than RAIL_SHARE of vdd."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise LineError("a select net needs equal time and value arrays of two points or more")
    moving = (v > RAIL_SHARE * vdd) & (v < (1 - RAIL_SHARE) * vdd)
    edges = np.diff(moving.astype(int))
    starts = list(np.nonzero(edges == 1)[0] + 1)
    stops = list(np.nonzero(edges == -1)[0] + 1)
    if moving[0]:
        starts.insert(0, 0)
    if moving[-1]:
        stops.append(t.size - 1)
    return [(float(t[max(a - 1, 0)]), float(t[b])) for a, b in zip(starts, stops)]


def select_edges(t, select, complement, vdd, begin=0.0, end=math.inf):
    """Windows (start, stop, crossing) in which a select bit and its complement move, one per select edge.

    A window runs from the first of the two nets leaving its old rail to the
    last reaching its new one. A latch writes both sides, so the complement
    may cross first. Every select crossing between begin and end needs a
    complement crossing within COMPLEMENT_LIMIT of it."""
    crossings = np.sort(np.concatenate([waves.crossings(t, select, vdd / 2, "rise"),
                                        waves.crossings(t, select, vdd / 2, "fall")]))
    followers = np.sort(np.concatenate([waves.crossings(t, complement, vdd / 2, "rise"),
                                        waves.crossings(t, complement, vdd / 2, "fall")]))
    moves = transit(t, select, vdd)
    complement_moves = transit(t, complement, vdd)
    windows = []
    for crossing in crossings[(crossings > begin) & (crossings <= end)]:
        own = [move for move in moves if move[0] <= crossing <= move[1]]
        near = followers[np.abs(followers - crossing) <= COMPLEMENT_LIMIT]
        if not own or near.size == 0:
            raise LineError(f"select edge at {crossing * 1e12:.1f} ps has no complete move of both nets")
        partner = near[np.argmin(np.abs(near - crossing))]
        follow = [move for move in complement_moves if move[0] <= partner <= move[1]]
        start = min(own[0][0], follow[0][0] if follow else partner)
        stop = max(own[0][1], follow[0][1] if follow else partner)
        windows.append((start, stop, float(crossing)))
    return windows


def low_margin(rises, falls, start, stop):
    """How far (s) the interval (start, stop) lies inside one low window of a net; negative when it does not."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    last_fall = falls[falls <= start]
    last_rise = rises[rises <= start]
    if last_fall.size == 0 and last_rise.size == 0:
        raise LineError(f"no edge of the pair input before the select edge at {start * 1e12:.1f} ps")
    if last_fall.size == 0 or (last_rise.size and last_rise[-1] > last_fall[-1]):
        next_fall = falls[falls > start]
        if next_fall.size == 0:
            raise LineError(f"pair input stays high after the select edge at {start * 1e12:.1f} ps")
        return -(float(next_fall[0]) - start)
    next_rise = rises[rises > last_fall[-1]]
    if next_rise.size == 0:
        raise LineError(f"no rise of the pair input after the select edge at {stop * 1e12:.1f} ps")
    return min(start - float(last_fall[-1]), float(next_rise[0]) - stop)


def level_margin(rises, falls, start, stop, high):
    """Margin of (start, stop) inside one low window of a net, or one high window when high is set."""
    return low_margin(falls, rises, start, stop) if high else low_margin(rises, falls, start, stop)


def select_margins(selects, segments, input_edges, vdd, begin=0.0):
    """Margin of the latched select edge of every coarse change, as (margin, crossing, old, new, level, pair).

    selects maps (level, pair) to that pair's (t, select, complement) and
    input_edges maps a net to its (rises, falls). The pair judged is the one
    on the path of the change. It must move exactly once within LATCH_LIMIT
    after the code nets change, and that move is held against both of its
    inputs. A pair off the path may move at any time, because no edge that
    reaches the output passes it then. Changes before begin are start-up."""
    results = []
    for (_, _, old), (change, _, new) in zip(segments, segments[1:]):
        if old.coarse == new.coarse or change < begin:
            continue
        level = changed_level(old.coarse, new.coarse)
        pair = path_pair(old.coarse, level)
        if (level, pair) not in selects:
            raise LineError(f"no select nets of level {level} pair {pair}")
        found = select_edges(*selects[(level, pair)], vdd, begin=change, end=change + LATCH_LIMIT)
        if len(found) != 1:
            raise LineError(f"coarse {old.coarse} to {new.coarse} at {change * 1e12:.1f} ps: {len(found)} latched "
                            f"edges of level {level} pair {pair}, not one")
        start, stop, crossing = found[0]
        margins = []
        for net in pair_inputs(level, pair):
            if net not in input_edges:
                raise LineError(f"no edges of pair input {net}")
            margins.append(level_margin(*input_edges[net], start, stop, high=level % 2 == 1))
        results.append((min(margins), crossing, old, new, level, pair))
    if not results:
        raise LineError("the run has no coarse change")
    return results


def _rises(signals, name, vdd):
    """Rising edges after the start-up, whose crossings belong to no clock edge."""
    t, v = signals[name]
    rises = waves.crossings(t, v, vdd / 2, "rise")
    return rises[rises > FIRST_EDGE_PS * 1e-12]


def read_run(path, code_prefix, vdd):
    """Edges and code segments of a path run's waveform file."""
    names = ["v(line_in)"] + [f"v({tap})" for tap in TAPS[1:]] + ["v(clk_out)", "v(leaf)"]
    names += [f"v({code_prefix}{bit})" for bit in CODE_BITS]
    signals = waves.read_wrdata(path, names)
    taps = [_rises(signals, "v(line_in)", vdd)] + [_rises(signals, f"v({tap})", vdd) for tap in TAPS[1:]]
    out = _rises(signals, "v(clk_out)", vdd)
    t = signals["v(line_in)"][0]
    bits = {bit: signals[f"v({code_prefix}{bit})"][1] for bit in CODE_BITS}
    segments = code_segments(t, bits, vdd)
    return signals, taps, out, segments


def run_parallel(jobs):
    """Run (deck, folder, name) jobs, at most MAX_PARALLEL at once; returns the Results in order."""
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        return list(pool.map(lambda job: spice.run(*job), jobs))


def vdd_now():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise LineError("SIGNOFF_VDD is not set: run through signoff")
    return float(value)


# -----------------------------------------------------------------------------
# Band steps
# -----------------------------------------------------------------------------

def band_steps(folder):
    """Mean coarse step of each band (ps) and the CPU seconds of the runs."""
    folder = Path(folder)
    vdd = vdd_now()
    jobs = [(step_deck(band, f"step{band}.dat"), folder, f"step{band}") for band in range(4)]
    results = run_parallel(jobs)
    steps = []
    for band in range(4):
        signals = waves.read_wrdata(folder / f"step{band}.dat", ["v(line_in)"] + [f"v({tap})" for tap in TAPS[1:]])
        taps = [_rises(signals, "v(line_in)", vdd)] + [_rises(signals, f"v({tap})", vdd) for tap in TAPS[1:]]
        delays, _ = tap_steps(taps)
        steps.append(delays[15] / 15 * 1e12)
    return steps, sum(result.cpu_s for result in results)


# -----------------------------------------------------------------------------
# Delay table for the loop bench
# -----------------------------------------------------------------------------
