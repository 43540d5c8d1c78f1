# =============================================================================
# line.py -- delay-line decks, code schedules and delay measurement
# =============================================================================

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from chosenedge import loop, spice, waves
from loopmodel import bands

# -----------------------------------------------------------------------------
# Frame
# -----------------------------------------------------------------------------
PERIOD_PS        = 250.0
RAMP_PS          = 100.0     # supply ramp at start-up
FIRST_EDGE_PS    = 300.0     # first rising edge of the clock source
CODE_EDGE_PS     = 15.0      # code and load source edges
PATH_MIN_PS      = 40.0      # tap to out_buf output, shortest at any code
PATH_LIMIT_PS    = 280.0     # and longest; the span stays under a period
STEP_LIMIT_PS    = 60.0      # longest coarse step, heaviest band at ss

CARRY_FINE_CODES = 12        # fine codes per coarse step used to re-centre a carry
CARRY_COARSE     = 7         # coarse code of the fine sweep and the carries

# A select latch takes its code only while both inputs of its pair are low.
# At a code whose pair inputs lie near half a period apart, a latch can keep
# the select it powered up with. Each run therefore starts at its first code
# with every select latch and code flop set by .ic to what a walk of one step
# a load leaves there (loop.latch_states, loop.retime_states), so it needs no
# walk from a code at which every pair has a window.

# The retime clock's phase moves with the code, so a load toggle can land
# anywhere in its cycle. The synchroniser takes it at the next flop clock,
# and the gate pulse that opens the code latches starts two to three cycles
# after the toggle and ends half a cycle later. A load's code must therefore
# be steady from two cycles to three and a half after its toggle. In the code
# runs the loads come LOAD_CYCLES apart, so the previous pulse has ended
# 0.3 cycles after a toggle, and each code reaches the flops' inputs
# CODE_LAG_CYCLES after its toggle, between that end and its own pulse. A code
# holds about two and a half to four and a half line clocks, and a code with
# no clean edge fails the run.
RETIME_CYCLES    = 3.8       # clock cycles that the power-up run's one load waits out
LOAD_CYCLES      = 3.2       # clock cycles between loads in the code runs
CODE_LAG_CYCLES  = 1.1       # a code's change after its toggle: 0.8 cycles after the last pulse, 0.9 before its own
TABLE_CYCLES     = 2         # clock cycles per fine code in the delay table
TABLE_PHASE_PS   = 150.0     # fine code changes this long after a line input edge

MAX_PARALLEL     = 2         # independent runs side by side, one ngspice thread each

# Power-up run: rst_n is released and en rises while the clock runs, as the
# logic does it, then one load walks to coarse 1 and en drops and returns
# there. en changes 75 ps after a reference edge, while the line input is
# high, so the gate opens or shuts at the next falling edge.
POWERUP_RELEASE_PS  = 400.0
POWERUP_EN_PHASE_PS = 75.0
POWERUP_EN_EDGE     = 2       # reference edge after which en rises
POWERUP_LOAD_CYCLES = 4       # periods from en to the load toggle
POWERUP_HOLD_CYCLES = 2       # periods at the new code before en drops
POWERUP_OFF_CYCLES  = 3       # periods with en low
POWERUP_TAIL_CYCLES = 3       # periods after en returns

# Strapped start: the logic runs in Icarus from rst_n with CTRL_RESET holding
# ENABLE, HOLD and the codes below, and its loads, each with the codes that
# it then drives, go into a line run that starts as the power-up run does.
STRAP_COARSE        = 6       # strapped coarse code, two Gray bits from code 0
STRAP_FINE          = 6
STRAP_HALF_PERIOD   = 71      # fine positions in half a period
STRAP_LOAD_LIMIT    = 40      # loads that the logic may take to reach the strap and track
STRAP_FREE_PS       = 2000    # clk_free period, 500 MHz
STRAP_BUS_PS        = 10000   # clk_bus period, 100 MHz
STRAP_RESET_PS      = 20000   # rst_n low
STRAP_TIMEOUT_PS    = 2000000 # logic run after rst_n's release before it is given up
STRAP_ARB           = 0x0F    # arbiter decisions, constant
STRAP_LEAD_CYCLES   = POWERUP_LOAD_CYCLES   # periods from en to the first load toggle
STRAP_TAIL_CYCLES   = 7       # periods from the last load toggle to the end

TAPS      = [f"t{k}" for k in range(16)]
CODE_BITS = ["b0", "b1", "s0", "s1", "s2", "s3", "f0", "f1", "f2", "f3"]

RAIL_SHARE         = 0.1     # a net further than this share of vdd from a rail is off it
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


RESET_CODE = Code(0, 0, 0)   # the logic's reset codes with CTRL_RESET at 0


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


def band_notes(steps_ps):
    """Every band's step against the band rule's boundary, then the kept band's and its lower neighbour's margins."""
    band, kept, below = bands.ladder_margins(steps_ps)
    lines = [f"band {index} steps {step:.2f} ps, {100 * bands.boundary_distance(step):+.1f} % from the "
             f"{bands.BOUNDARY_PS:.2f} ps boundary, {bands.half_period_positions(step):.1f} fine positions "
             f"in half a period" for index, step in enumerate(steps_ps)]
    margins = [(band, kept)] + ([(band - 1, below)] if below is not None else [])
    text = (f"band {band} is kept at {100 * kept:+.1f} %"
            + (f" and band {band - 1} below it lies at {100 * below:+.1f} %" if below is not None else
               ", with no band below it")
            + f", against the {100 * bands.MARGIN:.0f} % that the ladder must keep.")
    short = [str(index) for index, margin in margins if abs(margin) < bands.MARGIN]
    if len(short) == 1:
        text += f" Band {short[0]} lies inside it."
    elif short:
        text += f" Bands {' and '.join(short)} lie inside it."
    return lines + [text]


def coarse_sequence(band):
    """Codes of the coarse run: up and down through every tap from code 0, then a band change at code 0 and back."""
    other = band + 1 if band < 3 else band - 1
    codes = [Code(band, coarse, 0) for coarse in range(16)]
    codes += [Code(band, coarse, 0) for coarse in range(14, -1, -1)]
    codes += [Code(other, 0, 0), Code(band, 0, 0)]
    return codes


def fine_sequence(band, coarse=CARRY_COARSE):
    """Codes of the fine run: up through every fine code at coarse, a carry and its return, then down."""
    carry = Code(band, coarse + 1, 15 + 1 - CARRY_FINE_CODES)
    codes = [Code(band, coarse, fine) for fine in range(16)]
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
    for block in ("ce_rx", "ce_clkbuf", "ce_line_gate"):
        if not _netlist_has(block):
            text += f".include {spice.circuit(block)}\n"
    return text


def _clock(stop_ps, en="vdd"):
    """Reference pulse through the tree's last levels, the receiver, the clock buffer and the line gate into line_in.

    The receiver and the buffer are skewed against each other, so the line
    sees the chip's duty cycle only with both in place and a leaf's edge on
    the receiver."""
    return [loop.DRIVERS.rstrip(), loop.reference_source(FIRST_EDGE_PS, through_tree=True).rstrip(),
            "Xrx        ref ref_rx vdd 0 ce_rx",
            "Xclkbuf    ref_rx ref_buf vdd 0 ce_clkbuf",
            f"Xline_gate ref_buf {en} line_in vdd 0 ce_line_gate"]


def _path(code_nets, retime, rst_n="vdd", en="vdd"):
    """Line, tap mux, fine line, output buffer and tree; codes on code_nets."""
    n = code_nets
    taps = " ".join(TAPS[1:])
    lines = [
        f"Xline line_in line_in {taps} {n['b0']} {n['b1']} vdd 0 ce_coarse_line",
        f"Xmux line_in {taps} {n['s0']} {n['s1']} {n['s2']} {n['s3']} {en} tap vdd 0 ce_tap_mux",
        f"Xfine tap line_out {n['f0']} {n['f1']} {n['f2']} {n['f3']} {n['b0']} {n['b1']} vdd 0 ce_fine_line",
        "Xout line_out clk_out vdd 0 ce_out_buf",
        "Xtree clk_out leaf leaf_judged vdd 0 ce_tree_replica",
    ]
    if retime:
        d = " ".join(f"d_{bit}" for bit in CODE_BITS)
        q = " ".join(f"q_{bit}" for bit in CODE_BITS)
        lines.append(f"Xretime tap {d} load {rst_n} {q} vdd 0 ce_code_retime")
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


def _head(title, stop_ps, en="vdd"):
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
        *_clock(stop_ps, en),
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
              f"Xmux line_in {taps} {nets['s0']} {nets['s1']} {nets['s2']} {nets['s3']} 0 tap vdd 0 ce_tap_mux",
              "* fine line and retime clock inputs",
              *_inverter("tapload", "tap", "tap_x", 42)]
    return _finish(lines, stop, data_file, ["line_in"] + TAPS[1:])


def schedule_times(count, cycles, phase_ps=0.37 * PERIOD_PS, lead_cycles=2.0):
    """Change time of each code (ps); the first code holds from time zero, the rest are cycles apart."""
    start = FIRST_EDGE_PS + lead_cycles * PERIOD_PS + phase_ps
    return [0.0] + [start + k * cycles * PERIOD_PS for k in range(count - 1)]


def start_states(code, vdd):
    """.ic lines that start the code flops at code and every select latch as a walk to its coarse code leaves it."""
    return [loop.retime_states(code, vdd, prefix="xretime"), loop.latch_states(code.coarse, vdd, prefix="xmux")]


def _load_sources(codes, toggles):
    """Code and load sources: codes[0] from the start, then codes[k + 1] after toggle k of load."""
    if len(toggles) != len(codes) - 1:
        raise LineError(f"{len(codes)} codes need {len(codes) - 1} load toggles, not {len(toggles)}")
    lines = [f"* Each code follows its own load toggle by {CODE_LAG_CYCLES:g} clock cycles, after the",
             "* previous code's gate pulse has ended and before its own begins."]
    lag = CODE_LAG_CYCLES * PERIOD_PS
    for bit in CODE_BITS:
        changes = [(0.0, codes[0].bits()[bit])]
        changes += [(toggle + lag, code.bits()[bit]) for toggle, code in zip(toggles, codes[1:])]
        lines += _driven_bit(bit, changes, f"d_{bit}")
    load = [(0.0, 0)] + [(toggle, (k + 1) % 2) for k, toggle in enumerate(toggles)]
    return lines + _driven_bit("load", load, "load")


def retime_deck(codes, data_file, title, vdd):
    """Codes and load toggles from sources into the retime flops, one load every LOAD_CYCLES."""
    check_steps(codes)
    toggles = schedule_times(len(codes), LOAD_CYCLES)[1:]      # toggle k loads codes[k + 1]
    stop = toggles[-1] + 6 * PERIOD_PS
    lines = _head(title, stop)
    lines += ["", "* ---- start at the first code ----", *start_states(codes[0], vdd)]
    lines += ["", "* ---- codes and load ----", *_load_sources(codes, toggles)]
    lines += ["", "* ---- path ----", *_path({bit: f"q_{bit}" for bit in CODE_BITS}, retime=True)]
    probes = ["line_in"] + TAPS[1:] + ["clk_out", "leaf"] + [f"q_{bit}" for bit in CODE_BITS]
    probes += latch_probes()
    return _finish(lines, stop, data_file, probes), toggles, stop


@dataclass
class PowerUpPlan:
    release: float            # rst_n released (ps)
    en_rise: float
    toggle: float             # the one load toggle
    en_drop: float
    en_return: float
    stop: float
    code: Code                # code of that load


def powerup_plan():
    """Times of the power-up run: reset release, en, one load to coarse 1, en low for a few periods."""
    edge = lambda count: FIRST_EDGE_PS + count * PERIOD_PS + POWERUP_EN_PHASE_PS
    en_rise = edge(POWERUP_EN_EDGE)
    toggle = en_rise + POWERUP_LOAD_CYCLES * PERIOD_PS
    settled = toggle + RETIME_CYCLES * PERIOD_PS + POWERUP_HOLD_CYCLES * PERIOD_PS
    drop = edge(math.ceil((settled - edge(0)) / PERIOD_PS))
    back = drop + POWERUP_OFF_CYCLES * PERIOD_PS
    stop = back + POWERUP_TAIL_CYCLES * PERIOD_PS + PATH_LIMIT_PS
    if not POWERUP_RELEASE_PS + CODE_EDGE_PS < en_rise:
        raise LineError("rst_n must be released before en rises")
    return PowerUpPlan(POWERUP_RELEASE_PS, en_rise, toggle, drop, back, stop, Code(RESET_CODE.band, 1, 0))


def wrong_states(vdd):
    """.ic line that starts every select latch, code latch and synchroniser flop away from reset.

    Each select latch holds the complement of the reset code's select, the
    code latches hold all ones, and the synchroniser holds a toggle that
    would load the codes on the first clock edge."""
    gray_code = gray(RESET_CODE.coarse)
    terms = []
    for level, count in enumerate(PAIR_COUNTS):
        wrong = 1 - (gray_code >> level & 1)
        for pair in range(count):
            for select, complement in (pair_selects(level, pair), loop.shadow_nodes(level, pair)):
                terms += [f"v({select})={wrong * vdd:g}", f"v({complement})={(1 - wrong) * vdd:g}"]
    for bit in CODE_BITS:
        terms += [f"v(xretime.x_{bit})={vdd:g}", f"v(xretime.xb_{bit})=0", f"v(xretime.y_{bit})=0",
                  f"v(q_{bit})={vdd:g}"]
    for flop, level in ((1, 0), (2, 1), (3, 0)):
        terms += [f"v(xretime.m{flop})={level * vdd:g}", f"v(xretime.mb{flop})={(1 - level) * vdd:g}",
                  f"v(xretime.s{flop})={(1 - level) * vdd:g}", f"v(xretime.q{flop})={level * vdd:g}"]
    return ".ic " + " ".join(terms)


def powerup_deck(data_file, vdd):
    """Line and code flops from power-up with every latch wrong, en and rst_n as the logic drives them."""
    plan = powerup_plan()
    lines = _head("line power-up, every latch away from reset", plan.stop, en="en")
    lines += ["", "* ---- reset, enable, codes and load ----"]
    lines += _driven_bit("rst", [(0.0, 0), (plan.release, 1)], "rst_n")
    lines += _driven_bit("en", [(0.0, 0), (plan.en_rise, 1), (plan.en_drop, 0), (plan.en_return, 1)], "en")
    for bit in CODE_BITS:
        changes = [(0.0, RESET_CODE.bits()[bit]), (plan.toggle + 20.0, plan.code.bits()[bit])]
        lines += _driven_bit(bit, changes, f"d_{bit}")
    lines += _driven_bit("load", [(0.0, 0), (plan.toggle, 1)], "load")
    lines += ["", "* ---- path ----", *_path({bit: f"q_{bit}" for bit in CODE_BITS}, retime=True,
                                                 rst_n="rst_n", en="en")]
    lines += ["", "* ---- power-up state ----", wrong_states(vdd)]
    probes = ["line_in"] + TAPS[1:] + ["clk_out", "leaf", "en", "rst_n", "load", "xretime.gclk"]
    probes += [f"q_{bit}" for bit in CODE_BITS] + latch_probes()
    return _finish(lines, plan.stop, data_file, probes), plan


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


def code_order(segments, least=None):
    """Codes that the flops held, in order, from the segments that last at least least (default half a period).

    Shorter segments are the few picoseconds in which the bits of one load
    switch one after another."""
    least = PERIOD_PS * 1e-12 / 2 if least is None else least
    order = []
    for start, stop, code in segments:
        if stop - start >= least and (not order or order[-1] != code):
            order.append(code)
    return order


def check_order(segments, codes):
    """Raises unless the flops took every code of the run once, in order: no load lost, merged or repeated."""
    order = code_order(segments)
    if order != list(codes):
        first = next((k for k, (a, b) in enumerate(zip(order, codes)) if a != b), min(len(order), len(codes)))
        held = order[first] if first < len(order) else "nothing"
        wanted = codes[first] if first < len(codes) else "nothing"
        raise LineError(f"the flops held {len(order)} codes against {len(codes)} loaded; "
                        f"code {first} held {held} where {wanted} was loaded")


def code_delays(segments, taps_rises, out_rises, begin=0.0, settle=None):
    """Delay from the line input to the output at each code, from the clean edges of every segment.

    An edge is clean when its tap edge comes settle (default half a period) after
    the code change and its output edge before the next change."""
    samples = edge_samples(segments, taps_rises, out_rises, begin, settle)
    return {code: float(np.mean(values)) for code, values in samples.items()}


def edge_samples(segments, taps_rises, out_rises, begin=0.0, settle=None):
    """Delays of the clean edges of every segment, as a list for each code."""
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
    return samples


def fine_step_ratio(delays):
    """Largest fine step over the mean step, from the delays of fine codes 0 to 15 in order."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (16,) or not np.all(np.isfinite(delays)):
        raise LineError(f"the fine step ratio needs 16 delays, got {delays.size}")
    steps = np.diff(delays)
    if steps.mean() <= 0:
        raise LineError("the fine delays do not rise from code 0 to 15")
    return float(np.max(np.abs(steps)) / steps.mean())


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


def phase_excursion(t, v, vdd, start, stop):
    """Largest excursion from its rail inside any complete phase within (start, stop), as a share of vdd.

    A phase runs between two crossings of mid-supply. Its excursion is how
    far it stays from its rail at best, plus the deepest dip back from the
    rail between two closer approaches, so a runt or glitch that returns
    without crossing mid-supply is counted in full and a slow edge is not."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise LineError("no samples inside the excursion window")
    t, v = t[inside], v[inside]
    edges = sorted([(time, True) for time in waves.crossings(t, v, vdd / 2, "rise")]
                   + [(time, False) for time in waves.crossings(t, v, vdd / 2, "fall")])
    if len(edges) < 2:
        raise LineError("no complete phase inside the excursion window")
    excursions = []
    for (first, rising), (last, _) in zip(edges, edges[1:]):
        held = (t > first) & (t < last)
        if not np.any(held):
            continue
        distance = np.clip(vdd - v[held] if rising else v[held], 0.0, None)
        before = np.minimum.accumulate(distance)
        after = np.minimum.accumulate(distance[::-1])[::-1]
        dip = np.max(distance - np.maximum(before, after))
        excursions.append((distance.min() + dip) / vdd)
    if not excursions:
        raise LineError("no phase inside the excursion window holds a sample")
    return float(max(excursions))


# -----------------------------------------------------------------------------
# Leaf phases at a coarse change
# -----------------------------------------------------------------------------
# A coarse change swaps the tap while the taps are low, so only the low phase
# in which it happens moves, by the change's own coarse step: shorter for a
# down change, longer for an up change. Every other phase near it keeps the
# width of the unchanged cycles on either side.

def first_rise_at(line_rises, out_rises, change, delay, other):
    """First output rise after change whose delay from a line input rise is delay rather than other (s)."""
    line_rises = np.asarray(line_rises, dtype=float)
    if line_rises.size == 0:
        raise LineError("no line input rise to pair output rises with")
    tolerance = abs(delay - other) / 2
    if tolerance <= 0:
        raise LineError(f"the delays at both codes are {delay * 1e12:.2f} ps")
    limit = change + delay + LATCH_LIMIT + PERIOD_PS * 1e-12
    for rise in np.sort(np.asarray(out_rises, dtype=float)):
        if rise <= change:
            continue
        if rise > limit:
            break
        lags = rise - line_rises
        if np.min(np.abs(lags - delay)) < min(tolerance, np.min(np.abs(lags - other))):
            return float(rise)
    raise LineError(f"no output rise at the {delay * 1e12:.2f} ps delay within "
                    f"{(limit - change) * 1e12:.0f} ps after {change * 1e12:.1f} ps")


def change_phases(rises, falls, first_new, step):
    """Error (s) of the low phase that ends at first_new against its neighbours plus step, and of the others.

    The reference low is the mean of the low phases just before and after
    the changed one, and the reference high the mean of the highs one
    further out, which no change touches when codes hold three cycles. The
    other errors are the two highs next to the changed low against that
    reference, and each outer phase against its partner on the far side."""
    edges = sorted([(float(time), True) for time in rises] + [(float(time), False) for time in falls])
    times = np.array([time for time, _ in edges])
    if times.size == 0:
        raise LineError("no edges around the change")
    index = int(np.argmin(np.abs(times - first_new)))
    if not edges[index][1] or abs(times[index] - first_new) > 1e-15:
        raise LineError(f"no rise at {first_new * 1e12:.1f} ps")
    if index < 4 or index + 3 >= len(edges):
        raise LineError(f"too few phases around the change at {first_new * 1e12:.1f} ps")
    width = lambda offset: times[index + offset + 1] - times[index + offset]
    low_before, high_before, changed, high_after, low_after = (width(k) for k in (-3, -2, -1, 0, 1))
    outer_before, outer_after = width(-4), width(2)
    low = (low_before + low_after) / 2
    high = (outer_before + outer_after) / 2
    others = [high_before - high, high_after - high, low_after - low_before, outer_after - outer_before]
    return float(changed - low - step), [float(error) for error in others]


@dataclass
class ChangePhases:
    old: Code
    new: Code
    arrival: float            # code change at the code nets (s)
    step: float               # delay(new) - delay(old)
    changed: float            # error of the changed low phase
    other: float              # largest error of the other phases, with its sign

    @property
    def kind(self):
        return "down" if self.step < 0 else "up"


def change_phase_errors(segments, delays, line_rises, root_rises, leaf_rises, leaf_falls, begin=0.0):
    """Leaf phases at every coarse change after begin, as ChangePhases.

    delays maps a code to its delay from the line input to the root (s).
    Each root rise is paired with the line input rise that made it at the
    old or the new code's delay, and the leaf rise that follows the first
    one at the new code within half a period ends the changed low phase."""
    results = []
    half = PERIOD_PS * 1e-12 / 2
    leaf_rises = np.sort(np.asarray(leaf_rises, dtype=float))
    for (_, _, old), (change, _, new) in zip(segments, segments[1:]):
        if old.coarse == new.coarse or change < begin:
            continue
        for code in (old, new):
            if code not in delays:
                raise LineError(f"no delay at {code}")
        step = delays[new] - delays[old]
        root = first_rise_at(line_rises, root_rises, change, delays[new], delays[old])
        leaf = leaf_rises[(leaf_rises > root) & (leaf_rises <= root + half)]
        if leaf.size == 0:
            raise LineError(f"no leaf rise within half a period after the root rise at {root * 1e12:.1f} ps")
        changed, others = change_phases(leaf_rises, leaf_falls, float(leaf[0]), step)
        results.append(ChangePhases(old, new, change, step, changed, signed_worst(others)))
    if not results:
        raise LineError("the run has no coarse change")
    return results


def signed_worst(values):
    """The value of values furthest from zero, with its sign."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise LineError(f"no worst of {values}")
    return max(values, key=abs)


def worst_phases(changes):
    """Worst changed low of the down and of the up changes and worst other phase, as kind -> (error, ChangePhases)."""
    if not changes:
        raise LineError("no coarse change to judge")
    picks = {}
    for kind in ("down", "up"):
        of_kind = [item for item in changes if item.kind == kind]
        if of_kind:
            error = signed_worst([item.changed for item in of_kind])
            picks[kind] = (error, next(item for item in of_kind if item.changed == error))
    error = signed_worst([item.other for item in changes])
    picks["other"] = (error, next(item for item in changes if item.other == error))
    return picks


# -----------------------------------------------------------------------------
# Latched select edges against their pairs' safe windows
# -----------------------------------------------------------------------------
# Each pair of tap-mux inputs has its own select latch. A latched select may
# only move while both inputs of its pair are equal: low at even levels,
# whose inputs carry the taps, and high at odd levels, whose inputs carry
# inverted taps. It must also wait until the pair's stage output has settled
# within RAIL_SHARE of its rail for that window (high at levels 0 and 2, low
# at levels 1 and 3), and the output must stay there until the move ends.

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


def stage_output(level, pair):
    """Output node of a mux pair's stage."""
    _check_pair(level, pair)
    return "xmux.m3" if level == len(PAIR_COUNTS) - 1 else f"xmux.m{level}_{pair}"


def latch_probes():
    """Latched selects of every pair and every stage output, which also carry the pair inputs above level 0."""
    nets = [net for level, count in enumerate(PAIR_COUNTS) for pair in range(count)
            for net in pair_selects(level, pair)]
    nets += [stage_output(level, pair) for level, count in enumerate(PAIR_COUNTS) for pair in range(count)]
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


def level_intervals(rises, falls, high):
    """Complete intervals (enter, leave) in which a net sits low, or high when high is set."""
    enter = np.sort(np.asarray(rises if high else falls, dtype=float))
    leave = np.sort(np.asarray(falls if high else rises, dtype=float))
    intervals = []
    for time in enter:
        after = leave[leave > time]
        if after.size:
            intervals.append((float(time), float(after[0])))
    return intervals


def pair_windows(first, second, high):
    """Windows (open, shut) in which both inputs of a pair, given as (rises, falls), are at the safe level."""
    windows = []
    for a_open, a_shut in level_intervals(*first, high):
        for b_open, b_shut in level_intervals(*second, high):
            opened, shut = max(a_open, b_open), min(a_shut, b_shut)
            if opened < shut:
                windows.append((opened, shut))
    return sorted(windows)


def rail_intervals(t, v, vdd, high):
    """Intervals (enter, leave) in which v is within RAIL_SHARE of vdd of its high or low rail."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise LineError("a stage output needs equal time and value arrays of two points or more")
    level = (1 - RAIL_SHARE) * vdd if high else RAIL_SHARE * vdd
    inside = v >= level if high else v <= level
    enter = list(waves.crossings(t, v, level, "rise" if high else "fall"))
    leave = list(waves.crossings(t, v, level, "fall" if high else "rise"))
    if inside[0]:
        enter.insert(0, float(t[0]))
    if inside[-1]:
        leave.append(float(t[-1]))
    return [(float(a), float(b)) for a, b in zip(enter, leave)]


def settle_margin(intervals, start, stop):
    """Margin (s) of a move (start, stop) against a stage output's settled intervals, and its settling time.

    The move must start inside one interval and end before the output leaves
    it. A move that starts before the output settles is short by the time
    still to wait."""
    for enter, leave in intervals:
        if enter <= start <= leave:
            return min(start - enter, leave - stop), enter
    later = [enter for enter, _ in intervals if enter > start]
    if not later:
        raise LineError(f"the stage output never settles after the select move at {start * 1e12:.1f} ps")
    return start - later[0], later[0]


@dataclass
class SelectMove:
    margin: float             # worst of the input and stage-output margins (s)
    crossing: float           # select crossing
    old: Code
    new: Code
    level: int
    pair: int
    arrival: float            # code change at the code nets
    start: float              # select move, both nets
    stop: float
    inputs: float             # margin inside both pair inputs' safe windows
    settled: float            # stage output within RAIL_SHARE of its rail
    output: float             # margin against the stage output, negative when written before it settled
    arrival_window: tuple     # (open, shut) of the pair window last opened at or before arrival
    move_window: tuple        # (open, shut) of the window holding the move start, or None

    @property
    def open_at_arrival(self):
        return self.arrival < self.arrival_window[1]


def _window_at(windows, time):
    opened = [window for window in windows if window[0] <= time]
    return opened[-1] if opened else None


def latch_waves(signals, vdd):
    """Select waves, stage outputs and pair input edges of every mux pair, from name -> (t, v) as v(net)."""
    def wave(net):
        if f"v({net})" not in signals:
            raise LineError(f"no waveform of {net}")
        return signals[f"v({net})"]

    selects, outputs = {}, {}
    for level, count in enumerate(PAIR_COUNTS):
        for pair in range(count):
            select, complement = pair_selects(level, pair)
            t, v = wave(select)
            selects[(level, pair)] = (t, v, wave(complement)[1])
            outputs[(level, pair)] = wave(stage_output(level, pair))
    input_edges = {}
    for level, count in enumerate(PAIR_COUNTS):
        for pair in range(count):
            for net in pair_inputs(level, pair):
                t, v = wave(net)
                input_edges[net] = (waves.crossings(t, v, vdd / 2, "rise"), waves.crossings(t, v, vdd / 2, "fall"))
    return selects, outputs, input_edges


def select_margins(selects, outputs, segments, input_edges, vdd, begin=0.0):
    """Latched select move of every coarse change, as SelectMove, judged against its pair.

    selects maps (level, pair) to that pair's (t, select, complement),
    outputs maps (level, pair) to its stage output's (t, v), and input_edges
    maps a net to its (rises, falls). The pair judged is the one on the path
    of the change. It must move exactly once within LATCH_LIMIT after the
    code nets change, and that move is held against both of its inputs and
    its stage output. A pair off the path may move at any time, because no
    edge that reaches the output passes it then. Changes before begin are
    start-up."""
    results = []
    for (_, _, old), (change, _, new) in zip(segments, segments[1:]):
        if old.coarse == new.coarse or change < begin:
            continue
        level = changed_level(old.coarse, new.coarse)
        pair = path_pair(old.coarse, level)
        if (level, pair) not in selects:
            raise LineError(f"no select nets of level {level} pair {pair}")
        if (level, pair) not in outputs:
            raise LineError(f"no stage output of level {level} pair {pair}")
        found = select_edges(*selects[(level, pair)], vdd, begin=change, end=change + LATCH_LIMIT)
        if len(found) != 1:
            raise LineError(f"coarse {old.coarse} to {new.coarse} at {change * 1e12:.1f} ps: {len(found)} latched "
                            f"edges of level {level} pair {pair}, not one")
        start, stop, crossing = found[0]
        high = level % 2 == 1
        nets = pair_inputs(level, pair)
        missing = [net for net in nets if net not in input_edges]
        if missing:
            raise LineError(f"no edges of pair input {missing[0]}")
        inputs = min(level_margin(*input_edges[net], start, stop, high=high) for net in nets)
        settled_high = level % 2 == 0
        output, settled = settle_margin(rail_intervals(*outputs[(level, pair)], vdd, settled_high), start, stop)
        windows = pair_windows(input_edges[nets[0]], input_edges[nets[1]], high)
        arrival_window = _window_at(windows, change)
        if arrival_window is None:
            raise LineError(f"no window of level {level} pair {pair} opens before the change at "
                            f"{change * 1e12:.1f} ps")
        move_window = _window_at(windows, start)
        if move_window is not None and move_window[1] < start:
            move_window = None
        results.append(SelectMove(min(inputs, output), crossing, old, new, level, pair, change, start, stop,
                                  inputs, settled, output, arrival_window, move_window))
    if not results:
        raise LineError("the run has no coarse change")
    return results


def arrival_notes(moves):
    """One line for every coarse change on where its code arrived in its pair's window, then the count."""
    ps = 1e12
    lines = []
    for move in moves:
        opened, shut = move.arrival_window
        state = "open" if move.open_at_arrival else "shut"
        text = (f"coarse {move.old.coarse:2d} to {move.new.coarse:2d} L{move.level} p{move.pair}: code "
                f"{(move.arrival - opened) * ps:6.1f} ps into a {(shut - opened) * ps:5.1f} ps window, {state}; "
                f"select {(move.start - opened) * ps:6.1f} to {(move.stop - opened) * ps:6.1f} ps, "
                f"{(move.start - move.settled) * ps:+6.1f} ps after the output settled, ")
        if move.move_window is None:
            text += "outside a window"
        else:
            text += f"{(move.move_window[1] - move.stop) * ps:+6.1f} ps before the window shut"
        lines.append(text)
    inside = sum(move.open_at_arrival for move in moves)
    lines.append(f"{inside} of {len(moves)} coarse codes arrived inside an open window of their pair")
    return lines


# -----------------------------------------------------------------------------
# Power-up run
# -----------------------------------------------------------------------------

def latch_errors(states, code, vdd):
    """Select latches that do not hold code, as (level, pair, select, complement).

    states maps (level, pair) to the select and complement voltages at one
    time. A latch holds code when its select sits within RAIL_SHARE of vdd
    of the rail of code's Gray bit at its level and its complement on the
    other rail."""
    gray_code = gray(code.coarse)
    errors = []
    for level, count in enumerate(PAIR_COUNTS):
        bit = gray_code >> level & 1
        want, other = (vdd, 0.0) if bit else (0.0, vdd)
        for pair in range(count):
            if (level, pair) not in states:
                raise LineError(f"no state of the select latch of level {level} pair {pair}")
            select, complement = (float(value) for value in states[(level, pair)])
            if not (math.isfinite(select) and math.isfinite(complement)):
                raise LineError(f"select latch of level {level} pair {pair} has no number")
            if abs(select - want) > RAIL_SHARE * vdd or abs(complement - other) > RAIL_SHARE * vdd:
                errors.append((level, pair, select, complement))
    return errors


def paired_delays(line_rises, out_rises, start, stop):
    """Delay of each output edge after start from the line input edge that made it (s).

    The line must be empty at start, as after a stop: the k-th line input
    edge after start then makes the k-th output edge after it. Only line
    input edges before stop are paired, and each must find its output edge
    within PATH_MIN_PS to PATH_LIMIT_PS."""
    line = np.sort(np.asarray(line_rises, dtype=float))
    out = np.sort(np.asarray(out_rises, dtype=float))
    line = line[(line > start) & (line < stop)]
    out = out[out > start]
    if line.size == 0:
        raise LineError(f"no line input edge between {start * 1e12:.1f} and {stop * 1e12:.1f} ps")
    if out.size < line.size:
        raise LineError(f"{line.size} line input edges after {start * 1e12:.1f} ps but only {out.size} output edges")
    delays = out[:line.size] - line
    shortest, longest = PATH_MIN_PS * 1e-12, PATH_LIMIT_PS * 1e-12
    bad = np.nonzero((delays < shortest) | (delays > longest))[0]
    if bad.size:
        raise LineError(f"output edge {bad[0] + 1} after {start * 1e12:.1f} ps is {delays[bad[0]] * 1e12:.1f} ps "
                        f"after its line input edge, outside {PATH_MIN_PS:g} to {PATH_LIMIT_PS:g} ps")
    return delays


def code_edge_delays(segments, taps_rises, out_rises, code, start, stop):
    """Delays (s) of the clean output edges made at code by tap edges between start and stop."""
    window = [(max(first, start), min(last, stop), held) for first, last, held in segments
              if held == code and last > start and first < stop]
    samples = edge_samples(window, taps_rises, out_rises).get(code, [])
    if not samples:
        raise LineError(f"no clean output edge at {code} between {start * 1e12:.1f} and {stop * 1e12:.1f} ps")
    return np.array(samples)


def delay_departure(delays, reference):
    """Largest distance (s) of any of delays from the mean of reference."""
    delays = np.asarray(delays, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if delays.size == 0 or reference.size == 0:
        raise LineError("a delay comparison needs edges on both sides")
    return float(np.max(np.abs(delays - np.mean(reference))))


@dataclass
class PowerUp:
    narrowest: float          # narrowest root or leaf pulse from en's rise (s)
    excursion: float          # largest root or leaf excursion inside a phase from en's rise, share of vdd
    margins: list             # latched select moves from en's rise, as select_margins gives them
    first: float              # largest departure of the first edges at the reset codes from their mean (s)
    resume: float             # largest departure of the edges after en returns from the held code's delay (s)
    reset_delay: float        # mean delay at the reset codes (s)
    held_delay: float         # mean delay at the held code before en drops (s)
    failures: list


def judge_powerup(path, plan, vdd, limit):
    """Figures and failed checks of a power-up run; limit is the largest delay departure allowed (s)."""
    ps = 1e-12
    signals, taps, out, segments = read_run(path, "q_", vdd)
    probed = waves.read_wrdata(path, [f"v({net})" for net in latch_probes() + ["en", "xretime.gclk"]])
    en_rise, release, toggle = plan.en_rise * ps, plan.release * ps, plan.toggle * ps
    failures = []

    # State when en rises
    t_en, v_en = probed["v(en)"]
    rises = waves.crossings(t_en, v_en, vdd / 2, "rise")
    if rises.size != 2 or abs(rises[0] - en_rise) > PERIOD_PS * ps / 4:
        raise LineError(f"en rose at {np.round(rises / ps, 1).tolist()} ps, not near {plan.en_rise:g} and once more")
    en_rise = float(rises[0])
    states = {}
    for level, count in enumerate(PAIR_COUNTS):
        for pair in range(count):
            select, complement = pair_selects(level, pair)
            t, v = probed[f"v({select})"]
            states[(level, pair)] = (np.interp(en_rise, t, v), np.interp(en_rise, t, probed[f"v({complement})"][1]))
    wrong = latch_errors(states, RESET_CODE, vdd)
    if wrong:
        failures.append(f"{len(wrong)} select latches off the reset codes when en rises, first level {wrong[0][0]} "
                        f"pair {wrong[0][1]}")
    held = [code for start, stop, code in segments if start <= en_rise < stop]
    if held != [RESET_CODE]:
        failures.append(f"the code flops hold {held} when en rises, not the reset codes")

    # No load before the toggle
    t_clock, v_clock = probed["v(xretime.gclk)"]
    pulses = waves.crossings(t_clock, v_clock, vdd / 2, "rise")
    early = pulses[(pulses > release) & (pulses < toggle)]
    if early.size:
        failures.append(f"{early.size} code-flop clock pulses between rst_n's release and the first load toggle")
    changes = [(start, code) for start, _, code in segments if start > en_rise]
    if [code for _, code in changes] != [plan.code] or changes[0][0] < toggle:
        failures.append(f"code changes after en: {changes}, not one change to {plan.code} after the toggle")
        raise LineError("; ".join(failures))
    change = changes[0][0]

    # Pulses and select edges from en's rise
    root_leaf = [signals[f"v({net})"] for net in ("clk_out", "leaf")]
    narrowest = min(narrowest_pulse(t, v, vdd, en_rise, plan.stop * ps) for t, v in root_leaf)
    excursion = max(phase_excursion(t, v, vdd, en_rise, plan.stop * ps) for t, v in root_leaf)
    both = dict(probed)
    both.update(signals)
    selects, outputs, input_edges = latch_waves(both, vdd)
    margins = select_margins(selects, outputs, segments, input_edges, vdd, begin=en_rise)

    # First edges at the reset codes, and the return after en was low
    reset = paired_delays(taps[0], out, en_rise, change - PATH_LIMIT_PS * ps)
    if reset.size < 4:
        raise LineError(f"only {reset.size} edges at the reset codes before the load")
    first = delay_departure(reset[:2], reset[2:])
    before = code_edge_delays(segments, taps, out, plan.code, change, plan.en_drop * ps)
    after = paired_delays(taps[0], out, plan.en_return * ps, plan.stop * ps - PATH_LIMIT_PS * ps)
    resume = delay_departure(after, before)
    for name, value in (("first edges at the reset codes", first), ("edges after en returns", resume)):
        if value > limit:
            failures.append(f"{name} depart {value / ps:.2f} ps from their code's delay, more than {limit / ps:.2f} ps")
    return PowerUp(narrowest, excursion, margins, first, resume, float(np.mean(reset[2:])), float(np.mean(before)),
                   failures)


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
# Strapped start
# -----------------------------------------------------------------------------
# The code flops reset to the reset codes whatever CTRL_RESET holds. The
# logic's own loads from rst_n, with a HOLD strap in CTRL_RESET, come from an
# Icarus run of rtl/ and go into a line run in the order and with the codes
# that the logic gives them, whether or not they keep the step rule, so that
# the line shows what the logic does. Each output edge is judged against the
# line's own delay at the code that the flops hold.

STRAP_LOAD = re.compile(r"strap-load (\d+) at (\d+) band (\d+) coarse (\d+) fine (\d+) mode (\d+)")
STRAP_DONE = re.compile(r"strap-done after (\d+) loads mode (\d+)")
TRACK_MODE = 3                # the sequencer's tracking mode


def strap_start(band):
    """The strap: ENABLE and HOLD at band, coarse STRAP_COARSE, fine STRAP_FINE and STRAP_HALF_PERIOD."""
    return loop.Start(band, STRAP_COARSE, STRAP_FINE, STRAP_HALF_PERIOD, hold=True)


def strap_code(band):
    """Codes of the strap."""
    start = strap_start(band)
    return Code(start.band, start.coarse, start.fine)


def strap_top(logic, band):
    """Icarus wrapper: the logic strapped at band from rst_n, printing each load's codes and mode.

    clk_logic is clk_free through a clock gate whose latch takes en while
    clk_free is low. The bus is idle and the arbiters constant. A load is
    printed 1 ps after its toggle, once the codes of that edge have settled.
    The run ends with strap-done once the last load carried the strap's
    codes and the mode is tracking with those codes, with strap-limit at
    STRAP_LOAD_LIMIT loads, or with strap-timeout STRAP_TIMEOUT_PS after
    rst_n's release."""
    if not logic.has_bus:
        raise LineError(f"{logic.module} has no register bus, so CTRL_RESET cannot strap it")
    target = strap_code(band)
    packed = target.band << 8 | gray(target.coarse) << 4 | target.fine
    connections = {"clk_logic": "clk_logic", "clk_free": "clk_free", "rst_n": "rst_n", "arb": "arb",
                   "clk_bus": "clk_bus", "swap": "swap", "band": "band", "coarse": "coarse", "fine": "fine",
                   "load": "load", "en": "en"}
    missing = [port for port in connections if port not in logic.inputs + logic.outputs]
    if missing:
        raise LineError(f"{logic.module} lacks the ports {', '.join(missing)}")
    instance = loop._logic_instance(logic, connections, strap_start(band))
    return f"""\
`timescale 1ps/1fs

module strap_logic_top;

    logic       clk_free = 1'b0;
    logic       clk_bus  = 1'b0;
    logic       gate     = 1'b0;
    logic       rst_n    = 1'b1;
    logic       released = 1'b0;
    logic       clk_logic;
    wire  [7:0] arb = 8'h{STRAP_ARB:02x};
    wire        swap, load, en;
    wire  [1:0] band;
    wire  [3:0] coarse, fine;
    int         loads = 0;
    logic [9:0] last;

    always #{STRAP_FREE_PS // 2} clk_free = ~clk_free;
    always #{STRAP_BUS_PS // 2} clk_bus = ~clk_bus;

    // Clock gate latch, open while clk_free is low
    always @(clk_free or en)
        if (!clk_free)
            gate = en;
    assign clk_logic = clk_free & gate;

{instance}
    initial begin
        #100 rst_n = 1'b0;
        #{STRAP_RESET_PS};
        @(negedge clk_free);
        rst_n = 1'b1;
        released = 1'b1;
        #{STRAP_TIMEOUT_PS};
        $display("strap-timeout after %0d loads", loads);
        $finish;
    end

    always @(load)
        if (released) begin
            #1;
            loads++;
            last = {{band, coarse, fine}};
            $display("strap-load %0d at %0d band %0d coarse %0d fine %0d mode %0d", loads, $time, band, coarse,
                     fine, u_logic.sequencer.mode);
            if (loads >= {STRAP_LOAD_LIMIT}) begin
                $display("strap-limit %0d loads without tracking at the strap", loads);
                $finish;
            end
        end

    always @(posedge clk_logic)
        if (released) begin
            #2;
            if (loads > 0 && last === 10'h{packed:03x} && {{band, coarse, fine}} === 10'h{packed:03x}
                    && u_logic.sequencer.mode === 3'd{TRACK_MODE}) begin
                $display("strap-done after %0d loads mode %0d", loads, u_logic.sequencer.mode);
                $finish;
            end
        end

endmodule
"""


@dataclass
class StrapSequence:
    loads: list               # Code of each load, in order
    modes: list               # the sequencer's mode at each load
    times: list               # each load's print, 1 ps after its toggle (ps from the start of the logic run)
    cpu_s: float = 0.0        # Icarus compile and run


def parse_strap_log(text, target):
    """The loads of a strap run's output; raises unless it ends tracking at target after loads numbered from 1."""
    loads, modes, times, done = [], [], [], None
    for row in text.splitlines():
        if "strap-" not in row:
            continue
        if done is not None:
            raise LineError(f"strap run printed after it was done: {row.strip()!r}")
        load = STRAP_LOAD.fullmatch(row.strip())
        finish = STRAP_DONE.fullmatch(row.strip())
        if load:
            number, time, band, coarse, fine, mode = (int(value) for value in load.groups())
            if number != len(loads) + 1:
                raise LineError(f"strap run printed load {number} after {len(loads)} loads")
            if band > 3 or coarse > 15 or fine > 15 or mode > 7:
                raise LineError(f"strap run load {number} has codes out of range: {row.strip()!r}")
            if times and time <= times[-1]:
                raise LineError(f"strap run load {number} at {time} ps does not follow {times[-1]} ps")
            loads.append(Code(band, from_gray(coarse), fine))
            modes.append(mode)
            times.append(time)
        elif finish:
            count, mode = (int(value) for value in finish.groups())
            done = (count, mode)
        else:
            raise LineError(f"strap run printed an unreadable line: {row.strip()!r}")
    if done is None:
        raise LineError(f"strap run did not finish tracking at {target} after {len(loads)} loads")
    if done[0] != len(loads) or not loads:
        raise LineError(f"strap run finished after {done[0]} loads but printed {len(loads)}")
    if loads[-1] != target or done[1] != TRACK_MODE:
        raise LineError(f"strap run finished at {loads[-1]} in mode {done[1]}, not tracking at {target}")
    if len(loads) > STRAP_LOAD_LIMIT:
        raise LineError(f"strap run took {len(loads)} loads, more than {STRAP_LOAD_LIMIT}")
    return StrapSequence(loads, modes, times)


def strap_sequence(folder, band, logic=None):
    """The logic's loads from rst_n with the strap at band, from an Icarus run in folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    logic = loop.logic_sources() if logic is None else logic
    wrapper = folder / "strap_logic_top.v"
    image = folder / "strap_logic.vvp"
    wrapper.write_text(strap_top(logic, band))
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "strap_logic_top", str(wrapper)] + list(logic.sources)
    code, compile_s = spice.run_child(command, folder, folder / "strap_logic_compile.log")
    if code != 0:
        raise LineError(f"iverilog failed on the strap run (log {folder / 'strap_logic_compile.log'}):\n"
                        + (folder / "strap_logic_compile.log").read_text(errors="replace"))
    code, run_s = spice.run_child(["vvp", "-n", str(image)], folder, folder / "strap_logic.log")
    text = (folder / "strap_logic.log").read_text(errors="replace")
    if code != 0:
        raise LineError(f"vvp exited with {code} on the strap run (log {folder / 'strap_logic.log'})")
    sequence = parse_strap_log(text, strap_code(band))
    sequence.cpu_s = compile_s + run_s
    return sequence


def strap_step_failure(loads):
    """What breaks the step rule from the reset codes through loads, or None when every load keeps it."""
    try:
        check_steps([RESET_CODE] + list(loads))
    except LineError as error:
        return str(error)
    return None


@dataclass
class StrapPlan:
    release: float            # rst_n released (ps)
    en_rise: float
    toggles: list             # load toggle k loads codes[k + 1]
    stop: float
    codes: list               # the reset codes, then each load's codes


def strap_plan(loads):
    """Times of the strap run: rst_n and en as in the power-up run, then one load every LOAD_CYCLES."""
    if not loads:
        raise LineError("a strap run needs at least one load")
    en_rise = FIRST_EDGE_PS + POWERUP_EN_EDGE * PERIOD_PS + POWERUP_EN_PHASE_PS
    toggles = schedule_times(len(loads) + 1, LOAD_CYCLES, lead_cycles=POWERUP_EN_EDGE + STRAP_LEAD_CYCLES)[1:]
    if not POWERUP_RELEASE_PS + CODE_EDGE_PS < en_rise < toggles[0]:
        raise LineError("rst_n must be released before en rises, and en must rise before the first load")
    stop = toggles[-1] + STRAP_TAIL_CYCLES * PERIOD_PS
    return StrapPlan(POWERUP_RELEASE_PS, en_rise, toggles, stop, [RESET_CODE] + list(loads))


def strap_deck(loads, data_file, vdd):
    """Line and code flops from rst_n and en, at the reset codes, through the logic's own loads of a strap."""
    plan = strap_plan(loads)
    lines = _head(f"line strapped start, {len(loads)} loads of the logic from reset", plan.stop, en="en")
    lines += ["", "* ---- reset and enable ----"]
    lines += _driven_bit("rst", [(0.0, 0), (plan.release, 1)], "rst_n")
    lines += _driven_bit("en", [(0.0, 0), (plan.en_rise, 1)], "en")
    lines += ["", "* ---- codes and load, in the logic's order ----", *_load_sources(plan.codes, plan.toggles)]
    lines += ["", "* ---- path ----", *_path({bit: f"q_{bit}" for bit in CODE_BITS}, retime=True,
                                                 rst_n="rst_n", en="en")]
    lines += ["", "* ---- start at the reset codes ----", *start_states(RESET_CODE, vdd)]
    probes = ["line_in"] + TAPS[1:] + ["clk_out", "leaf", "en", "rst_n", "load"]
    probes += [f"q_{bit}" for bit in CODE_BITS] + latch_probes()
    return _finish(lines, plan.stop, data_file, probes), plan


def next_edge(rises, edge):
    """Earliest edge of rises after edge, within half a period; raises when there is none."""
    rises = np.asarray(rises, dtype=float)
    after = rises[rises > edge]
    if after.size == 0 or after[0] - edge > PERIOD_PS * 1e-12 / 2:
        raise LineError(f"no tap edge within half a period after {edge * 1e12:.1f} ps")
    return float(after[0])


def trace_forward(taps_rises, tap, edge):
    """Edge of tap that this line input edge became, found tap by tap along the line."""
    for index in range(1, tap + 1):
        edge = next_edge(taps_rises[index], edge)
    return edge


def held_edge_delays(segments, taps_rises, out_rises, start, stop, settle=None):
    """Delays (s) of the clean output edges at each code, as a list for each code, with edges paired in order.

    The line must be empty at start. Line input edges from start to stop are
    paired with output edges in order, so an edge that took another tap than
    its code's is still paired with the line input edge that made it. Each
    output edge must come from PATH_MIN_PS after its line input edge to
    PATH_LIMIT_PS after that edge's arrival at the highest tap of any code
    held from start, and stop must leave that time inside the run. An edge
    is clean at a code when its code's tap edge comes settle (default half a
    period) after the code change, or after start, and its output edge
    before the next change."""
    settle = PERIOD_PS * 1e-12 / 2 if settle is None else settle
    line_rises = np.sort(np.asarray(taps_rises[0], dtype=float))
    line_rises = line_rises[(line_rises > start) & (line_rises < stop)]
    out = np.sort(np.asarray(out_rises, dtype=float))
    out = out[out > start]
    if line_rises.size == 0:
        raise LineError(f"no line input edge between {start * 1e12:.1f} and {stop * 1e12:.1f} ps")
    if out.size < line_rises.size:
        raise LineError(f"{line_rises.size} line input edges after {start * 1e12:.1f} ps but only {out.size} "
                        f"output edges")
    held = [code for first, last, code in segments if last > start and first < stop]
    if not held:
        raise LineError(f"no code held between {start * 1e12:.1f} and {stop * 1e12:.1f} ps")
    highest = max(code.coarse for code in held)
    samples = {}
    for index, (edge, output) in enumerate(zip(line_rises, out)):
        latest = trace_forward(taps_rises, highest, edge) + PATH_LIMIT_PS * 1e-12
        if not edge + PATH_MIN_PS * 1e-12 <= output <= latest:
            raise LineError(f"output edge {index + 1} after {start * 1e12:.1f} ps is {(output - edge) * 1e12:.1f} ps "
                            f"after its line input edge, outside {PATH_MIN_PS:g} ps after it to {PATH_LIMIT_PS:g} ps "
                            f"after tap {highest}")
        for first, last, code in segments:
            if first <= output <= last:
                if trace_forward(taps_rises, code.coarse, edge) >= max(first, start) + settle:
                    samples.setdefault(code, []).append(float(output - edge))
                break
    return samples


def code_reference(code, delays, measured=None):
    """The line's own delay (s) at code from the coarse and fine runs' delays.

    A code that was measured gives its own delay; otherwise one in measured
    (a code that another run held); otherwise, for a nonzero fine code, the
    delay of its coarse code at fine 0 plus the fine run's rise from fine 0
    to its fine code at CARRY_COARSE."""
    if code in delays:
        return float(delays[code])
    if measured and code in measured:
        return float(measured[code])
    parts = [Code(code.band, code.coarse, 0), Code(code.band, CARRY_COARSE, code.fine),
             Code(code.band, CARRY_COARSE, 0)]
    missing = [part for part in parts if part not in delays]
    if code.fine == 0 or missing:
        raise LineError(f"no delay of the line at {code}, nor at {missing or parts[:1]}")
    return float(delays[parts[0]] + delays[parts[1]] - delays[parts[2]])


@dataclass
class StrapCode:
    code: Code
    reference: float          # the line's own delay at code (s)
    delays: np.ndarray        # delays of the clean output edges at code (s)
    departure: float          # largest distance of delays from reference (s)


@dataclass
class Strap:
    held: list                # StrapCode of every code held from en's rise, in order
    worst: StrapCode
    failures: list


def strap_departures(samples, held, delays, measured=None):
    """StrapCode of every held code, in order; raises when a code has no clean edge or no reference."""
    results = []
    for code in held:
        if code not in samples or len(samples[code]) == 0:
            raise LineError(f"no clean output edge at {code}")
        reference = code_reference(code, delays, measured)
        values = np.asarray(samples[code], dtype=float)
        results.append(StrapCode(code, reference, values, delay_departure(values, [reference])))
    if not results:
        raise LineError("no code held from en's rise")
    return results


def judge_strap(path, plan, delays, vdd, limit, measured=None):
    """Delay departures of a strap run; limit is the largest departure allowed (s)."""
    ps = 1e-12
    signals, taps, out, segments = read_run(path, "q_", vdd)
    t_en, v_en = waves.read_wrdata(path, ["v(en)"])["v(en)"]
    rises = waves.crossings(t_en, v_en, vdd / 2, "rise")
    if rises.size != 1 or abs(rises[0] - plan.en_rise * ps) > PERIOD_PS * ps / 4:
        raise LineError(f"en rose at {np.round(rises / ps, 1).tolist()} ps, not once near {plan.en_rise:g} ps")
    en_rise = float(rises[0])
    if t_en[-1] < plan.stop * ps - PERIOD_PS * ps:
        raise LineError(f"the strap run ends at {t_en[-1] / ps:.1f} ps, before {plan.stop:g} ps")
    after = [(max(first, en_rise), last, code) for first, last, code in segments if last > en_rise]
    held = code_order(after)
    failures = []
    loaded = [code for k, code in enumerate(plan.codes) if k == 0 or code != plan.codes[k - 1]]
    if held != loaded:
        failures.append(f"the flops held {len(held)} codes from en's rise against the {len(loaded)} loaded")
    # Every line input edge before stop reaches the highest held tap and the output inside the run
    tap_delays, _ = tap_steps(taps)
    stop = t_en[-1] - PATH_LIMIT_PS * ps - tap_delays[max(code.coarse for code in held)]
    samples = held_edge_delays(segments, taps, out, en_rise, stop)
    results = strap_departures(samples, list(dict.fromkeys(held)), delays, measured)
    worst = max(results, key=lambda item: item.departure)
    if worst.departure > limit:
        failures.append(f"edges at {worst.code} depart {worst.departure / ps:.2f} ps from the line's delay "
                        f"there, more than {limit / ps:.2f} ps")
    return Strap(results, worst, failures)


def code_text(code):
    """A code as band/coarse/fine."""
    return f"{code.band}/{code.coarse}/{code.fine}"


def run_then(first, needed, then):
    """Run first's (deck, folder, name) jobs and, once those at the indices needed have ended, then()'s jobs.

    At most MAX_PARALLEL run at once, so then()'s jobs take the workers that
    the needed jobs freed while the others run on. Returns the Results of
    first and of then()'s jobs, each in order."""
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        futures = [pool.submit(spice.run, *job) for job in first]
        for index in needed:
            futures[index].result()
        later = [pool.submit(spice.run, *job) for job in then()]
        return [future.result() for future in futures], [future.result() for future in later]


# -----------------------------------------------------------------------------
# Band steps
# -----------------------------------------------------------------------------

def step_jobs(folder):
    """One run for each band's coarse step."""
    return [(step_deck(band, f"step{band}.dat"), Path(folder), f"step{band}") for band in range(4)]


def steps_from(folder, vdd):
    """Mean coarse step of each band (ps) from the step runs' waveforms."""
    steps = []
    for band in range(4):
        signals = waves.read_wrdata(Path(folder) / f"step{band}.dat",
                                    ["v(line_in)"] + [f"v({tap})" for tap in TAPS[1:]])
        taps = [_rises(signals, "v(line_in)", vdd)] + [_rises(signals, f"v({tap})", vdd) for tap in TAPS[1:]]
        delays, _ = tap_steps(taps)
        steps.append(delays[15] / 15 * 1e12)
    return steps


def band_steps(folder):
    """Mean coarse step of each band (ps) and the CPU seconds of the runs."""
    results = run_parallel(step_jobs(folder))
    return steps_from(folder, vdd_now()), sum(result.cpu_s for result in results)


# -----------------------------------------------------------------------------
# Delay table for the loop bench
# -----------------------------------------------------------------------------
