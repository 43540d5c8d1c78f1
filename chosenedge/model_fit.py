# =============================================================================
# model_fit.py -- block runs and fits for the loop model
# =============================================================================

import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from scipy.special import erf

from chosenedge import spice, waves
from loopmodel import bands

# -----------------------------------------------------------------------------
# Frame
# -----------------------------------------------------------------------------
PERIOD_PS       = 250.0
EDGE_PS         = 15.0
FIRST_EDGE_PS   = 300.0
RAMP_PS         = 100.0
STEP_PS         = 1.0

BANDS           = 4
TAPS            = 16
FINE_CODES      = 16

# Fine sweep: one code a period, changed after the previous edge has left the
# fine line and before the next one enters it
FINE_LEAD       = 2
FINE_CHANGE_PS  = 240.0
FINE_PATH_PS    = 60.0      # shortest mux, fine line and buffer path at any corner
FINE_REPEAT_PS  = 0.3       # allowed drift between the first and the repeated fine 0

# STDC ramp: a detection every two periods, all of swap 0 first, then a gap in
# which swap changes at least two periods before the next window
ARBITERS        = 8
SIGMA_VT_2FIN   = 0.020
STDC_SEEDS      = (1, 2, 3)
FRAME_PERIODS   = 2
FRAME_FIRST     = 2
SWAP_GAP        = 2
WIN_LAG_PS      = 40.0
SWAP_LAG_PS     = 450.0
READ_LAG_PS     = 550.0
# The model bench's own fitted one-orientation centres reach 2.30 ps (tt, sign-off
# run of d9a24fe), so the ramp covers them by more than sigma_T at every corner.
ONE_SIDE_MAX_PS = 7.3       # one-orientation reach of the ramp
RAMP_MARGIN_PS  = 3.9       # sigma_T at ss, so a centre there still shows its rise
RAMP_HALF_PS    = ONE_SIDE_MAX_PS + RAMP_MARGIN_PS
RAMP_POINTS     = 23        # 1.02 ps apart, under sigma_T at ff

# A sigma_T well under the point spacing cannot be fitted: at ff 3.25 ps
# between points gave 0.43 ps against the stdc bench's 1.35 ps.
STDC_MISMATCH   = ("ce_rx", "ce_clkbuf", "ce_interchange", "ce_edge_gate", "ce_arbiter", "ce_stdc")
STDC_INSTANCES  = {"xrx_ref": "ce_rx", "xrx_fb": "ce_rx", "xbuf_ref": "ce_clkbuf", "xbuf_fb": "ce_clkbuf",
                   "xic": "ce_interchange", "xeg": "ce_edge_gate", "xstdc": "ce_stdc"}

# Divider
DIVIDE          = 8
DIV_EN_PS       = 1000.0
DIV_SETTLE_PS   = 2700.0
DIV_STOP_PS     = 6900.0


class FitError(RuntimeError):
    pass


# =============================================================================
# Deck parts
# =============================================================================

def device(name, drain, gate, source, kind, fins):
    """One kit device with the junction rule."""
    bulk, model = ("vdd", "pmos_rvt") if kind == "p" else ("0", "nmos_rvt")
    return f"N{name} {drain} {gate} {source} {bulk} {model} l=20n nfin={fins} {spice.junction(fins)}"


def inverter(name, inp, out, fins):
    return [device(f"{name}_p", out, inp, "vdd", "p", fins),
            device(f"{name}_n", out, inp, "0", "n", fins),
            f"C{name} {out} 0 {{cwire}}"]


def driver(name, source, net, first=2, second=4):
    """Two kit inverters from a bench source onto net."""
    return [f"V{name} src_{name} 0 {source}"] + inverter(f"{name}a", f"src_{name}", f"{name}_x", first) \
        + inverter(f"{name}b", f"{name}_x", net, second)


def level(value):
    return "{vdd}" if value else "0"


def toggles_pwl(start, times, edge_ps=EDGE_PS):
    """PWL of a level starting at start and toggling at each time (ps)."""
    points = [f"0 {level(start)}"]
    value = start
    last = -math.inf
    for time in times:
        if time < last + edge_ps:
            raise FitError(f"level changes too close together at {time} ps")
        points.append(f"{time:.4f}p {level(value)}")
        value ^= 1
        points.append(f"{time + edge_ps:.4f}p {level(value)}")
        last = time + edge_ps
    return "pwl(" + " ".join(points) + ")"


def clock_pwl(rises, high_ps=PERIOD_PS / 2 - EDGE_PS):
    """PWL of a clock with a rising edge starting at each time (ps)."""
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.4f}p 0", f"{rise + EDGE_PS:.4f}p {{vdd}}",
                   f"{rise + EDGE_PS + high_ps:.4f}p {{vdd}}", f"{rise + 2 * EDGE_PS + high_ps:.4f}p 0"]
    return "pwl(" + " ".join(points) + ")"


def clock_pulse(first_ps=FIRST_EDGE_PS):
    high = PERIOD_PS / 2 - EDGE_PS
    return f"pulse(0 {{vdd}} {first_ps:g}p {EDGE_PS:g}p {EDGE_PS:g}p {high:g}p {PERIOD_PS:g}p)"


def head(title, parents=()):
    lines = [f"* {title}", spice.includes().rstrip()]
    lines += [f".include {spice.circuit(name)}" for name in parents]
    lines += ["", "* Flops, latches and switched nets have no unique operating point, so the run",
              "* starts from zero (uic) under a supply ramp.",
              f"Vdd vdd 0 pwl(0 0 {RAMP_PS:g}p {{vdd}})"]
    return lines


def finish(lines, stop_ps, data_file, probes):
    lines += ["", ".options method=trap", ".control",
              f"tran {STEP_PS:g}p {stop_ps / 1000:.4f}n 0 {STEP_PS:g}p uic",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {data_file} " + " ".join(f"v({probe})" for probe in probes),
              "rusage time",
              ".endc", ".end", ""]
    return "\n".join(lines)


# =============================================================================
# Line: tap delays of one band
# =============================================================================

def tap_deck(band, data_file):
    taps = " ".join(f"t{k}" for k in range(1, TAPS))
    # The heaviest band at ss_0p665V_125C takes the first clean edge 1.87 ns to
    # tap 15, because the power-up pulses narrow along the line until they die.
    stop = FIRST_EDGE_PS + 4 * PERIOD_PS + 15 * 60.0 + 100.0
    lines = head(f"model fit, line taps in band {band}", ["ce_coarse_line"])
    lines += ["", "* clock into the line through the reference's clock buffer and the line gate",
              *driver("clk", clock_pulse(), "clk_b", 4, 8),
              "Xclkbuf clk_b clk_buf vdd 0 ce_clkbuf",
              "Xline_gate clk_buf vdd line_in vdd 0 ce_line_gate",
              "", "* static band and select",
              *driver("b0", f"dc {level(band & 1)}", "b0", 1, 2),
              *driver("b1", f"dc {level(band >> 1 & 1)}", "b1", 1, 2),
              *driver("sel", "dc 0", "sel", 1, 2),
              "", f"Xline line_in line_in {taps} b0 b1 vdd 0 ce_coarse_line",
              f"Xmux line_in {taps} sel sel sel sel 0 tap vdd 0 ce_tap_mux",
              "* fine line and retime clock on the mux output",
              *inverter("tapload", "tap", "tap_x", 14)]
    return finish(lines, stop, data_file, ["line_in"] + [f"t{k}" for k in range(1, TAPS)]), stop


def previous_edge(edges, time):
    before = edges[edges < time]
    if before.size == 0 or time - before[-1] > PERIOD_PS / 2:
        raise FitError(f"no edge within half a period before {time:.1f} ps")
    return float(before[-1])


def tap_delays(rises):
    """Delay of taps 0 to 15 after the line input (ps), traced back from tap 15's edges.

    The first line input edge comes right after the supply ramp, so traces that
    start on it are left out."""
    if len(rises) != TAPS:
        raise FitError(f"tap delays need {TAPS} edge lists, got {len(rises)}")
    line = np.asarray(rises[0], dtype=float)
    if line.size < 2:
        raise FitError("the line input shows fewer than two edges")
    traces = []
    for end in np.asarray(rises[-1], dtype=float):
        trace = [end]
        for k in range(TAPS - 2, -1, -1):
            trace.append(previous_edge(np.asarray(rises[k], dtype=float), trace[-1]))
        if trace[-1] >= line[1]:
            traces.append(np.array(trace[::-1]) - trace[-1])
    if not traces:
        raise FitError("no edge after the first reached tap 15")
    delays = np.mean(traces, axis=0)
    if np.any(np.diff(delays) <= 0):
        raise FitError(f"tap delays do not increase: {np.round(delays, 2).tolist()}")
    return delays


def read_taps(path, vdd):
    names = ["v(line_in)"] + [f"v(t{k})" for k in range(1, TAPS)]
    data = waves.read_wrdata(path, names)
    rises = [waves.crossings(*data[name], vdd / 2, "rise") * 1e12 for name in names]
    return tap_delays([edges[edges > FIRST_EDGE_PS] for edges in rises])


# =============================================================================
# Line: fine delays of one band
# =============================================================================

def fine_codes():
    """Fine codes of the sweep: 0 to 15, then 0 again as a repeat check."""
    return list(range(FINE_CODES)) + [0]


def fine_deck(band, data_file):
    codes = fine_codes()
    changes = [FIRST_EDGE_PS + (FINE_LEAD + k) * PERIOD_PS + FINE_CHANGE_PS for k in range(len(codes) - 1)]
    stop = FIRST_EDGE_PS + (FINE_LEAD + len(codes)) * PERIOD_PS + 0.6 * PERIOD_PS
    lines = head(f"model fit, fine delays in band {band}")
    lines += ["", "* clock into the mux through the reference's clock buffer",
              *driver("clk", clock_pulse(), "clk_b", 4, 8),
              "Xclkbuf clk_b line_in vdd 0 ce_clkbuf",
              "", "* static band, select and idle taps",
              *driver("b0", f"dc {level(band & 1)}", "b0", 1, 2),
              *driver("b1", f"dc {level(band >> 1 & 1)}", "b1", 1, 2),
              *driver("lo", "dc 0", "lo", 1, 4),
              "", "* fine code, one code a period"]
    for bit in range(4):
        values = [code >> bit & 1 for code in codes]
        times = [time for time, old, new in zip(changes, values, values[1:]) if old != new]
        lines += driver(f"f{bit}", toggles_pwl(values[0], times), f"f{bit}", 1, 4)
    idle = " ".join(["lo"] * (TAPS - 1))
    lines += ["", f"Xmux line_in {idle} lo lo lo lo lo tap vdd 0 ce_tap_mux",
              "Xfine tap line_out f0 f1 f2 f3 b0 b1 vdd 0 ce_fine_line",
              "Xout line_out clk_out vdd 0 ce_out_buf",
              "* tree root and its first fan-out",
              *inverter("root", "clk_out", "root_x", 2),
              *inverter("fanout", "root_x", "fanout_x", 8),
              "* retime clock input",
              *inverter("ckload", "tap", "ck_x", 2)]
    return finish(lines, stop, data_file, ["line_in", "clk_out"]), stop


def fine_delays(line_rises, out_rises):
    """Fine 1 to 15 over fine 0 (ps) from the sweep's edges, with the repeat of fine 0 checked."""
    line_rises = np.asarray(line_rises, dtype=float)
    out_rises = np.asarray(out_rises, dtype=float)
    codes = fine_codes()
    delays = []
    for k in range(len(codes)):
        nominal = FIRST_EDGE_PS + (FINE_LEAD + k) * PERIOD_PS
        near = line_rises[(line_rises > nominal) & (line_rises < nominal + PERIOD_PS / 2)]
        if near.size != 1:
            raise FitError(f"fine code {codes[k]}: {near.size} line input edges where one was due")
        # the path can outlast a period at the slow corner, so its edge is sought past the shortest path
        after = out_rises[out_rises > near[0] + FINE_PATH_PS]
        if after.size == 0 or after[0] - near[0] > FINE_PATH_PS + PERIOD_PS:
            raise FitError(f"fine code {codes[k]}: no output edge within a period")
        delays.append(after[0] - near[0])
    delays = np.array(delays)
    drift = abs(delays[-1] - delays[0])
    if drift > FINE_REPEAT_PS:
        raise FitError(f"fine 0 moved by {drift:.2f} ps between the start and the repeat of the sweep")
    relative = delays[:FINE_CODES] - delays[0]
    if relative[-1] <= 0:
        raise FitError(f"fine 15 is not slower than fine 0 ({relative[-1]:.2f} ps)")
    return relative


def read_fine(path, vdd):
    data = waves.read_wrdata(path, ["v(line_in)", "v(clk_out)"])
    line = waves.crossings(*data["v(line_in)"], vdd / 2, "rise") * 1e12
    out = waves.crossings(*data["v(clk_out)"], vdd / 2, "rise") * 1e12
    return fine_delays(line, out)


def candidate_bands(tap_table, reach_ps=0.0):
    """Bands that band search can keep, lightest first, from the measured taps.

    This is the kept band, with a neighbour where a measured half period can
    come within bands.NEAR_POSITIONS of the limit, so that the fine runs
    cover every band that the model's sweep can keep."""
    try:
        return bands.possible_bands(tap_table, reach_ps)
    except bands.BandError as error:
        raise FitError(f"band rule: {error}") from error


# =============================================================================
# STDC: arbiter thresholds under mismatch
# =============================================================================

def read_netlist(path, depth=0):
    path = Path(path)
    if depth > 8 or not path.is_file():
        raise FitError(f"netlist {path} is missing or nested too deep")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split(maxsplit=1)
        if len(words) == 2 and words[0].lower() == ".include":
            target = Path(words[1].strip().strip("'\""))
            lines.append(read_netlist(target if target.is_absolute() else path.parent / target, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def subcircuits(text):
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = (words[1].lower(), line, [])
        elif words and words[0].lower() == ".ends" and current is not None:
            found[current[0]] = current[1:]
            current = None
        elif current is not None:
            current[2].append(line)
    return found


def device_sigma(line):
    found = re.search(r"\bnfin\s*=\s*([0-9.]+)", line, re.IGNORECASE)
    if not found or float(found.group(1)) <= 0:
        raise FitError(f"device without a fin count: {line.strip()}")
    return SIGMA_VT_2FIN * math.sqrt(2.0 / float(found.group(1)))


def mismatched(text, instances, seed, blocks=STDC_MISMATCH):
    """Own copy of each block under test per instance, delvtrand on every device."""
    known = subcircuits(text)
    blocks = {name.lower() for name in blocks}
    rng = np.random.default_rng(seed)
    copies = []

    def copy(name, path):
        if name.lower() not in known:
            raise FitError(f"no subcircuit {name} in the netlist")
        header, body = known[name.lower()]
        new = f"{name.lower()}__{path}"
        lines = [re.sub(r"(?i)^(\s*\.subckt\s+)\S+", r"\g<1>" + new, header)]
        for line in body:
            words = line.split()
            if words and words[0][0] in "Nn":
                code, _, comment = line.partition("$")
                lines.append(f"{code.rstrip()} delvtrand={rng.normal(0.0, device_sigma(code)):.6e}")
            elif words and words[0][0] in "Xx" and words[-1].lower() in blocks:
                lines.append(" ".join(words[:-1] + [copy(words[-1], f"{path}_{words[0].lower()}")]))
            else:
                lines.append(line)
        lines.append(f".ends {new}")
        copies.append("\n".join(lines))
        return new

    names = {instance: copy(block, instance) for instance, block in sorted(instances.items())}
    return "\n\n".join(copies) + "\n", names


def ramp():
    """Feedback delay (ps, positive late) and orientation of each detection frame."""
    grid = np.linspace(-RAMP_HALF_PS, RAMP_HALF_PS, RAMP_POINTS)
    shift = (grid[1] - grid[0]) / 4
    return [(float(point - shift), 0) for point in grid] + [(float(point + shift), 1) for point in grid]


def frame_edges(frames):
    """Index of the reference edge at which each frame's window opens."""
    edges = []
    edge = FRAME_FIRST
    for k, (_, orientation) in enumerate(frames):
        if k and orientation != frames[k - 1][1]:
            edge += SWAP_GAP
        edges.append(edge)
        edge += FRAME_PERIODS
    return edges


def stdc_deck(blocks, frames, data_file, preamble):
    if frames[0][1] != 0:
        raise FitError("the ramp must start with swap 0")
    starts = frame_edges(frames)
    reference = [FIRST_EDGE_PS + k * PERIOD_PS for k in range(starts[-1] + FRAME_PERIODS + 2)]
    delays = [frames[0][0]] * len(reference)
    for frame, start in enumerate(starts):
        for k in range(start, len(reference)):
            delays[k] = frames[frame][0]
    feedback = [edge + delay for edge, delay in zip(reference, delays)]
    windows = []
    swaps = []
    for frame, start in enumerate(starts):
        windows += [reference[start] + WIN_LAG_PS, reference[start] + WIN_LAG_PS + PERIOD_PS]
        if frame + 1 < len(frames) and frames[frame + 1][1] != frames[frame][1]:
            swaps.append(reference[start] + SWAP_LAG_PS)
    stop = reference[starts[-1]] + READ_LAG_PS + 20.0
    b = blocks
    lines = [f"* model fit, STDC ramp of {len(frames)} detections", preamble.rstrip(),
             f"Vdd vdd 0 pwl(0 0 {RAMP_PS:g}p {{vdd}})",
             "", "* reference and feedback edges of one shape",
             *driver("ref", clock_pwl(reference), "ref_in", 4, 8),
             *driver("fb", clock_pwl(feedback), "fb_in", 4, 8),
             "", "* window and interchange state from bench drivers",
             *driver("win", toggles_pwl(0, windows), "win", 1, 2),
             *driver("swap", toggles_pwl(0, swaps), "swap", 1, 2),
             "", "* receivers and clock buffers with equal loads",
             f"Xrx_ref ref_in ra vdd 0 {b['xrx_ref']}",
             f"Xrx_fb fb_in rb vdd 0 {b['xrx_fb']}",
             f"Xbuf_ref ra clk_ref vdd 0 {b['xbuf_ref']}",
             f"Xbuf_fb rb clk_fb vdd 0 {b['xbuf_fb']}",
             *inverter("lref", "clk_ref", "lref_x", 4),
             *inverter("lfb", "clk_fb", "lfb_x", 4),
             "", "* detector under test",
             f"Xic ra rb swap c1 c2 vdd 0 {b['xic']}",
             f"Xeg c1 c2 win g1 g2 vdd 0 {b['xeg']}",
             f"Xstdc g1 g2 {' '.join(f'q{k}' for k in range(ARBITERS))} vdd 0 {b['xstdc']}",
             "", "* logic inputs"]
    for k in range(ARBITERS):
        lines += inverter(f"lq{k}", f"q{k}", f"lq{k}_x", 1)
    return finish(lines, stop, data_file, [f"q{k}" for k in range(ARBITERS)]), stop


def read_decisions(path, frames, vdd):
    """Bits of the eight arbiters in every frame, read before the next window."""
    names = [f"v(q{k})" for k in range(ARBITERS)]
    data = waves.read_wrdata(path, names)
    decisions = []
    for frame, start in enumerate(frame_edges(frames)):
        time = (FIRST_EDGE_PS + start * PERIOD_PS + READ_LAG_PS) * 1e-12
        bits = []
        for name in names:
            t, v = data[name]
            if time > t[-1]:
                raise FitError(f"the run ends before frame {frame} is read")
            value = float(np.interp(time, t, v))
            if not -0.1 * vdd <= value <= 1.1 * vdd:
                raise FitError(f"{name} is at {value!r} V in frame {frame}, outside the supplies")
            if value > 0.9 * vdd:
                bits.append(1)
            elif value < 0.1 * vdd:
                bits.append(0)
            else:
                # A ramp point right at an arbiter's threshold leaves it
                # metastable past the read. That arbiter is taken as a tie,
                # which adds nothing to the count.
                bits.append(None)
        decisions.append(tuple(bits))
    return decisions


def signed_count(bits, orientation):
    """Sum of (2q - 1), negated with swap 1, so positive when the feedback is late; a tie (None) adds 0."""
    if any(bit not in (0, 1, None) for bit in bits):
        raise FitError(f"arbiter bits {bits} hold a value other than 0, 1 or a tie")
    total = sum(2 * bit - 1 for bit in bits if bit is not None)
    return total if orientation == 0 else -total


def erf_fit(groups, sigma_guess=2.0):
    """Common sigma_T and one centre per group from (delay, signed count) points of each group.

    Each group is one orientation of one seed, whose eight arbiters share the
    group's centre. Every centre must lie inside its group's ramp."""
    groups = [np.asarray(points, dtype=float).reshape(-1, 2) for points in groups]
    if not groups:
        raise FitError("the erf fit has no points")
    for index, points in enumerate(groups):
        if points.shape[0] < 3:
            raise FitError(f"group {index} has {points.shape[0]} points, the fit needs three or more")
        if not np.all(np.isfinite(points)) or np.any(np.abs(points[:, 1]) > ARBITERS):
            raise FitError(f"group {index} holds a count outside -{ARBITERS} to {ARBITERS}")
        if not (np.any(points[:, 1] > 0) and np.any(points[:, 1] < 0)):
            raise FitError(f"group {index} does not straddle its crossing: its centre lies at or beyond the "
                           f"ramp's end ({points[:, 0].min():+.2f} to {points[:, 0].max():+.2f} ps)")
    span = max(float(np.ptp(points[:, 0])) for points in groups)

    def residual(parameters):
        sigma = parameters[0]
        return np.concatenate([ARBITERS * erf((points[:, 0] - centre) / (math.sqrt(2.0) * sigma)) - points[:, 1]
                               for points, centre in zip(groups, parameters[1:])])

    guess = [sigma_guess] + [float(np.mean(points[:, 0])) for points in groups]
    low = [1e-3] + [float(points[:, 0].min()) - span for points in groups]
    high = [10.0 * span] + [float(points[:, 0].max()) + span for points in groups]
    fit = least_squares(residual, guess, bounds=(low, high))
    if not fit.success:
        raise FitError(f"erf fit failed: {fit.message}")
    centres = [float(value) for value in fit.x[1:]]
    inside_ramp(centres, groups)
    return float(fit.x[0]), centres


def inside_ramp(centres, groups):
    """Every fitted centre strictly inside the delays of its own group."""
    if len(centres) != len(groups):
        raise FitError(f"{len(centres)} centres for {len(groups)} groups")
    for index, (centre, points) in enumerate(zip(centres, groups)):
        delays = np.asarray(points, dtype=float).reshape(-1, 2)[:, 0]
        if not (math.isfinite(centre) and delays.min() < centre < delays.max()):
            raise FitError(f"group {index}: fitted centre {centre:+.2f} ps at or beyond the ramp's end "
                           f"({delays.min():+.2f} to {delays.max():+.2f} ps)")


@dataclass
class SeedCentres:
    """Centres of one seed's two orientations (ps, positive late)."""
    swap0_ps: float
    swap1_ps: float

    @property
    def offset_ps(self):
        """Interchanged centre, where E crosses zero."""
        return 0.5 * (self.swap0_ps + self.swap1_ps)

    @property
    def split_ps(self):
        return self.swap0_ps - self.swap1_ps


def split_fit(seeds, sigma_guess=2.0):
    """sigma_T and each seed's two centres from its (delay, signed count) points of swap 0 and swap 1."""
    seeds = list(seeds)
    if not seeds:
        raise FitError("the split fit has no seeds")
    for index, pair in enumerate(seeds):
        if len(pair) != 2:
            raise FitError(f"seed {index} holds {len(pair)} orientations, not 2")
    sigma, centres = erf_fit([points for pair in seeds for points in pair], sigma_guess)
    return sigma, [SeedCentres(centres[2 * k], centres[2 * k + 1]) for k in range(len(seeds))]


def carried_split(splits):
    """Index and value of the split of largest magnitude, its sign kept.

    A chip parks in the flat centre only when its own split beats sigma_T, so
    the model carries the worst seed's; a mean would let splits of either
    sign cancel and hide it."""
    splits = list(splits)
    if not splits:
        raise FitError("no split to carry")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in splits):
        raise FitError(f"a split is missing or not finite: {splits}")
    index = max(range(len(splits)), key=lambda k: abs(splits[k]))
    return index, float(splits[index])


# =============================================================================
# Divider latency
# =============================================================================

def divider_deck(data_file):
    stop = DIV_STOP_PS
    lines = head("model fit, divider latency")
    lines += ["", "* reference through the clock buffer",
              *driver("clk", clock_pulse(400.0), "clk_b", 4, 8),
              "Xclkbuf clk_b clk vdd 0 ce_clkbuf",
              *driver("en", toggles_pwl(0, [DIV_EN_PS]), "en", 1, 2),
              "Xdiv clk en clk_free clk_logic win vdd 0 ce_div8",
              "", "* logic and edge gate loads"]
    for k in range(4):
        lines += inverter(f"free{k}", "clk_free", f"free{k}_x", 2)
        lines += inverter(f"logic{k}", "clk_logic", f"logic{k}_x", 2)
    for k in range(2):
        lines += inverter(f"win{k}", "win", f"win{k}_x", 1)
    return finish(lines, stop, data_file, ["clk", "clk_free", "clk_logic", "win"]), stop


def divider_latency(clock, free, logic, win_rises, settle_ps=DIV_SETTLE_PS):
    """Delays (ps) of clk_free and clk_logic after the reference edge that makes them, and the edge of
    the window after clk_logic, from rising edges (ps)."""
    clock = np.asarray(clock, dtype=float)
    result = {}
    for name, edges in (("free", free), ("logic", logic)):
        edges = np.asarray(edges, dtype=float)
        edges = edges[edges > settle_ps]
        if edges.size < 2:
            raise FitError(f"clk_{name} rose {edges.size} times after the settling time")
        counts = np.diff(np.searchsorted(clock, edges))
        if np.any(counts != DIVIDE):
            raise FitError(f"clk_{name} counts {counts.tolist()} reference periods, not {DIVIDE}")
        made = np.array([clock[clock < edge][-1] for edge in edges])
        delay = edges - made
        if np.any(delay >= PERIOD_PS):
            raise FitError(f"clk_{name} lags its reference edge by a period or more")
        result[f"{name}_ps"] = float(np.mean(delay))
    logic = np.asarray(logic, dtype=float)
    logic = logic[logic > settle_ps]
    win_rises = np.asarray(win_rises, dtype=float)
    places = []
    for edge in logic:
        later = win_rises[win_rises > edge]
        if later.size == 0:
            continue
        places.append(int(np.searchsorted(clock, later[0]) - np.searchsorted(clock, edge)))
    if not places or len(set(places)) != 1:
        raise FitError(f"the window opens at reference edges {places} after clk_logic")
    result["window_edge"] = places[0]
    return result


def read_divider(path, vdd):
    names = ["v(clk)", "v(clk_free)", "v(clk_logic)", "v(win)"]
    data = waves.read_wrdata(path, names)
    rises = {name: waves.crossings(*data[name], vdd / 2, "rise") * 1e12 for name in names}
    return divider_latency(rises["v(clk)"], rises["v(clk_free)"], rises["v(clk_logic)"], rises["v(win)"])


# =============================================================================
# Run records
# =============================================================================

@dataclass
class Parameter:
    value: object
    unit: str
    run: str


@dataclass
class Fit:
    corner: str
    parameters: dict = field(default_factory=dict)
    runs: dict = field(default_factory=dict)

    def add(self, name, value, unit, run):
        self.parameters[name] = Parameter(value, unit, run)

    def value(self, name):
        if name not in self.parameters:
            raise FitError(f"fit record holds no {name}")
        return self.parameters[name].value

    def to_json(self):
        return json.dumps({"corner": self.corner,
                           "runs": self.runs,
                           "parameters": {name: vars(p) for name, p in self.parameters.items()}}, indent=1)


REQUIRED = ("taps_ps", "fine_ps", "sigma_t_ps", "skew_ps", "split_ps", "free_ps", "logic_ps", "window_edge")
DETECTOR = ("sigma_t_ps", "skew_ps", "split_ps")


def load_fit(path):
    """Fit record written by the model bench; a missing, garbled or incomplete record fails."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no fit record at {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FitError(f"{path}: garbled fit record ({error})") from None
    return fit_from_record(data, str(path))


def fit_from_record(data, where="fit record"):
    """Fit from a record's parsed JSON, with every required parameter and its runs checked."""
    if not isinstance(data, dict) or not isinstance(data.get("parameters"), dict) \
            or not isinstance(data.get("runs"), dict):
        raise FitError(f"{where}: fit record without parameters or runs")
    fit = Fit(corner=str(data.get("corner", "")), runs=data["runs"])
    for name in REQUIRED:
        entry = data["parameters"].get(name)
        if not isinstance(entry, dict) or set(entry) != {"value", "unit", "run"}:
            raise FitError(f"{where}: parameter {name} is missing or garbled")
        for run in str(entry["run"]).split(","):
            if run not in fit.runs:
                raise FitError(f"{where}: parameter {name} names run {run}, which the record does not hold")
            if fit.runs[run].get("status") != "ok":
                raise FitError(f"{where}: run {run} of parameter {name} did not complete")
        fit.parameters[name] = Parameter(**entry)

    # detector scalars
    for name in DETECTOR:
        value = fit.parameters[name].value
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"{where}: parameter {name} is {value!r}, not a number")
    if not fit.value("sigma_t_ps") > 0:
        raise FitError(f"{where}: sigma_t_ps must be positive")
    return fit


def run_block(deck, folder, name):
    """Run one deck in ngspice; returns the CPU seconds of that process alone."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    code, cpu_s = spice.run_child(["ngspice", "-b", f"{name}.sp"], folder, folder / f"{name}.log")
    if code != 0:
        raise FitError(f"ngspice exited with {code} on {name}.sp in {folder}")
    return cpu_s


LOG_END = re.compile(r"^\s*Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.MULTILINE)


def check_run_log(path):
    """An ngspice batch log that ran its transient to the end; anything else fails."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no block-run log at {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FitError(f"{path}: empty block-run log")
    try:
        spice.check_log(text)
    except spice.SimulationError as error:
        raise FitError(f"{path}: {error}") from None
    if not re.search(r"^\s*No\. of Data Rows\s*:\s*\d+", text, re.MULTILINE):
        raise FitError(f"{path}: the log does not show a completed transient")
    found = LOG_END.search(text)
    if not found:
        raise FitError(f"{path}: the log gives no analysis time")
    return float(found.group(1))


def check_run_data(path, stop_ps):
    """A waveform file that reaches the run's stop time."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no waveform file at {path}")
    with open(path) as stream:
        stream.readline()
        last = None
        for line in stream:
            if line.strip():
                last = line
    if last is None:
        raise FitError(f"{path}: no data rows")
    try:
        end = float(last.split()[0]) * 1e12
    except (ValueError, IndexError):
        raise FitError(f"{path}: garbled last row") from None
    if end < stop_ps - 2 * STEP_PS:
        raise FitError(f"{path}: data ends at {end:.0f} ps of {stop_ps:.0f} ps")
