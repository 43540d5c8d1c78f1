# =============================================================================
# loop.py -- closed-loop decks and their measurements
# =============================================================================

import math
import re
import subprocess
from statistics import NormalDist
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from chosenedge import spice, stdc, waves
from loopmodel import bands

ROOT = Path(__file__).resolve().parents[1]
MODELS = ROOT / "benches" / "models"

# -----------------------------------------------------------------------------
# Frame
# -----------------------------------------------------------------------------
PERIOD_PS = 250.0
CYCLE_PERIODS = 8
CYCLE_PS = CYCLE_PERIODS * PERIOD_PS

# The settling run takes a 2 ps maximum step to fit the bench's CPU budget. It
# moved a 64-inverter chain by 0.43 % against 1 ps, about 0.3 ps on the
# feedback path. Block benches and the ten-cycle run keep 1 ps.
SETTLE_STEP_PS = 2

PAIR_PS = 2 * CYCLE_PS

# ce_filter's fraction register holds 0 to FRACTION_UNITS - 1 under the fine
# code, and a carry re-centres fine by RECENTRE
RECENTRE = 12
FRACTION_UNITS = RECENTRE * 1024

# Updates are judged only where the pins' phase error is outside the
# detector's own offset row, because inside it either sign is correct.
DEAD_BAND_PS = 1.0


class LoopError(RuntimeError):
    pass


# =============================================================================
# VCD reading
# =============================================================================

class Signals(dict):
    """Full name -> (times in ps, value strings), with declared widths."""
    widths = {}


_SCALES = {"s": 1e12, "ms": 1e9, "us": 1e6, "ns": 1e3, "ps": 1.0, "fs": 1e-3}


def read_vcd(path):
    """Every signal of a VCD file as full name -> (times in ps, value strings)."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"no VCD file {path}")
    text = path.read_text(errors="replace")
    if "$enddefinitions" not in text:
        raise LoopError(f"{path}: no $enddefinitions, the file is cut or not a VCD")
    header, body = text.split("$enddefinitions", 1)

    found = re.search(r"\$timescale\s+(\d+)\s*([a-z]+)\s+\$end", header)
    if not found or found.group(2) not in _SCALES:
        raise LoopError(f"{path}: unreadable $timescale")
    scale = int(found.group(1)) * _SCALES[found.group(2)]

    names = {}
    widths = {}
    scope = []
    for token in re.finditer(r"\$(scope|upscope|var)\b(.*?)\$end", header, re.S):
        kind, words = token.group(1), token.group(2).split()
        if kind == "scope":
            scope.append(words[1])
        elif kind == "upscope":
            scope.pop()
        else:
            code, name = words[2], words[3]
            names.setdefault(code, []).append(".".join(scope + [name]))
            widths[".".join(scope + [name])] = int(words[1])
    if not names:
        raise LoopError(f"{path}: no variables")

    changes = {code: ([], []) for code in names}
    time = 0.0
    body = body.split("$end", 1)[1]
    for line in body.split("\n"):
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        head = line[0]
        if head == "#":
            time = int(line[1:]) * scale
            continue
        if head in "bBrR":
            value, _, code = line[1:].partition(" ")
        elif head in "01xXzZ":
            value, code = head, line[1:]
        else:
            raise LoopError(f"{path}: unreadable line {line!r}")
        if code not in changes:
            raise LoopError(f"{path}: change for undeclared code {code!r}")
        changes[code][0].append(time)
        changes[code][1].append(value.lower())

    signals = Signals()
    signals.widths = widths
    for code, aliases in names.items():
        times, values = changes[code]
        for alias in aliases:
            signals[alias] = (np.array(times), list(values))
    return signals


def vcd_signal(signals, name):
    """The one signal whose full name ends with .name (or is name)."""
    matches = [key for key in signals if key == name or key.endswith("." + name)]
    if len(matches) != 1:
        raise LoopError(f"VCD signal {name}: {len(matches)} matches")
    return signals[matches[0]]


def vcd_integers(values, signed=False, width=None):
    """Binary value strings as integers, with None for a value that holds an unknown bit.

    A VCD drops leading zeros, so a signed value needs its declared width: a
    shorter value is extended with 0 (or with its x or z) before the sign is read.
    """
    if signed and width is None:
        raise LoopError("a signed VCD value needs its declared width")
    result = []
    for value in values:
        if width is not None and len(value) < width:
            fill = value[0] if value[0] in "xz" else "0"
            value = fill * (width - len(value)) + value
        if any(bit in "xz" for bit in value):
            result.append(None)
            continue
        number = int(value, 2)
        if signed and number >= 1 << (len(value) - 1):
            number -= 1 << len(value)
        result.append(number)
    return result


def vcd_edges(signal, direction):
    """Times of 0 to 1 ("rise") or 1 to 0 ("fall") changes of a one-bit signal."""
    if direction not in ("rise", "fall"):
        raise LoopError(f"direction must be rise or fall, not {direction!r}")
    times, values = signal
    wanted = ("0", "1") if direction == "rise" else ("1", "0")
    edges = [t for t, before, after in zip(times[1:], values[:-1], values[1:]) if (before, after) == wanted]
    return np.array(edges)


def vcd_level_at(signal, time):
    """Value of a signal just after time, None before its first change."""
    times, values = signal
    index = np.searchsorted(times, time, side="right") - 1
    return None if index < 0 else values[index]


# =============================================================================
# Measurements
# =============================================================================

def lock_and_hold(locked, lol, end_ps):
    """Time at which locked first rose and stayed high to end_ps with lol low, else None."""
    times, values = locked
    if len(times) == 0:
        raise LoopError("locked never took a value")
    rises = vcd_edges(locked, "rise")
    if values[0] == "1" and times[0] <= 0:
        rises = np.concatenate([[times[0]], rises])
    if rises.size == 0:
        return None
    start = rises[0]
    if vcd_edges(locked, "fall").size and np.any(vcd_edges(locked, "fall") > start):
        return None
    if any(v in "xz" for t, v in zip(times, values) if t >= start):
        return None
    lol_times, lol_values = lol
    if len(lol_times) == 0:
        raise LoopError("lol never took a value")
    if vcd_level_at(lol, start) != "0":
        return None
    if any(v != "0" for t, v in zip(lol_times, lol_values) if start <= t <= end_ps):
        return None
    if start >= end_ps:
        return None
    return start


def phase_offsets(reference_rises, feedback_rises, start_ps=None, stop_ps=None):
    """(feedback edge times, phase error) at the pins, positive when feedback is late."""
    feedback = np.asarray(feedback_rises, dtype=float)
    if start_ps is not None:
        feedback = feedback[feedback >= start_ps]
    if stop_ps is not None:
        feedback = feedback[feedback <= stop_ps]
    if feedback.size == 0:
        raise LoopError("no feedback edge in the window")
    return feedback, waves.offsets(reference_rises, feedback, PERIOD_PS)


def static_error(reference_rises, feedback_rises, start_ps, stop_ps):
    """Mean phase error over a window."""
    _, offsets = phase_offsets(reference_rises, feedback_rises, start_ps, stop_ps)
    return float(np.mean(offsets))


def dither_pp(offsets, errors):
    """Peak-to-peak phase offset once each edge's own stand-in error is taken out."""
    offsets = np.asarray(offsets, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if offsets.size < 2 or offsets.shape != errors.shape:
        raise LoopError(f"dither needs two or more edges with an error each ({offsets.size} and {errors.size})")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(errors))):
        raise LoopError("dither from a non-finite offset or error")
    corrected = offsets - errors
    return float(np.max(corrected) - np.min(corrected))


def stand_in_errors(leaf_rises, line_in_rises, line_out_rises, code_times, code_values, expected, tail_ps):
    """Error of the stand-in line on each judged leaf edge: its own delay less the fitted delay at its code.

    expected maps the retimed code word to the fitted line delay. Each leaf
    edge is traced back to the line output edge tail_ps before it and to the
    line input edge that made that one. The adc bridge on the line input fires
    at the first time point past its threshold, so this error moves from edge
    to edge with ngspice's time steps while its mean matches the fit."""
    line_in = np.asarray(line_in_rises, dtype=float)
    line_out = np.asarray(line_out_rises, dtype=float)
    times = np.asarray(code_times, dtype=float)
    errors = []
    for leaf in np.asarray(leaf_rises, dtype=float):
        out = line_out[np.argmin(np.abs(line_out - (leaf - tail_ps)))]
        if abs(leaf - tail_ps - out) > PERIOD_PS / 4:
            raise LoopError(f"no line output edge {tail_ps:.0f} ps before the leaf edge at {leaf:.0f} ps")
        entry = out
        for _ in range(2):
            index = np.searchsorted(times, entry, side="right") - 1
            if index < 0 or code_values[index] is None:
                raise LoopError(f"no code held at {entry:.0f} ps")
            delay = expected(code_values[index])
            entry = line_in[np.argmin(np.abs(line_in - (out - delay)))]
        errors.append(out - entry - delay)
    return np.array(errors)


def divider_count(reference_rises, clk_free_rises, clk_logic_rises, win_rises, win_falls, start_ps, launch_ps=0.0):
    """Checks of the count of 8 after start_ps: a list of failures, empty when all hold.

    launch_ps is the delay from a reference edge to the clk_logic rise that it launches, so that the count of
    reference edges starts at the launching edge however long the path is.
    """
    failures = []
    reference = np.asarray(reference_rises, dtype=float)

    def periods(edges, name):
        edges = np.asarray(edges, dtype=float)
        edges = edges[edges >= start_ps]
        if edges.size < 2:
            failures.append(f"{name}: fewer than two rising edges")
            return edges
        counts = np.diff(edges) / PERIOD_PS
        for count in counts:
            if abs(count - CYCLE_PERIODS) > 0.25:
                failures.append(f"{name}: a period of {count:.2f} reference periods")
        return edges

    periods(clk_free_rises, "clk_free")
    logic = periods(clk_logic_rises, "clk_logic")

    rises = np.asarray(win_rises, dtype=float)
    falls = np.asarray(win_falls, dtype=float)
    for first, second in zip(logic[:-1], logic[1:]):
        inside = rises[(rises > first) & (rises < second)]
        if inside.size != 1:
            failures.append(f"win: {inside.size} pulses in the logic cycle at {first:.0f} ps")
            continue
        launch = first - launch_ps
        edge = np.count_nonzero((reference > launch - PERIOD_PS / 2) & (reference < inside[0])) - 1
        if edge != 4:
            failures.append(f"win: rises after reference edge {edge} of its cycle, not 4")
        after = falls[falls > inside[0]]
        if after.size == 0 or abs(after[0] - inside[0] - PERIOD_PS) > PERIOD_PS / 4:
            failures.append(f"win: pulse at {inside[0]:.0f} ps is not one reference period wide")
    return failures


def detection_errors(reference_rises, feedback_rises, win_falls):
    """(time, phase error) at each detection: the reference edge that win's pulse encloses."""
    reference = np.asarray(reference_rises, dtype=float)
    feedback = np.asarray(feedback_rises, dtype=float)
    times, errors = [], []
    for fall in np.asarray(win_falls, dtype=float):
        before = reference[reference < fall]
        if before.size == 0:
            continue
        edge = before[-1]
        nearest = feedback[np.argmin(np.abs(feedback - edge))] if feedback.size else None
        if nearest is None or abs(nearest - edge) > PERIOD_PS / 2:
            raise LoopError(f"no feedback edge near the detection at {edge:.0f} ps")
        times.append(edge)
        errors.append(nearest - edge)
    return np.array(times), np.array(errors)


# =============================================================================
# Loop records
# =============================================================================

def vcd_width(signals, name):
    """Declared width of a VCD signal."""
    matches = [key for key in signals.widths if key == name or key.endswith("." + name)]
    if len(matches) != 1:
        raise LoopError(f"VCD signal {name}: {len(matches)} matches")
    return signals.widths[matches[0]]


def sampled(signal, times, width=None):
    """Integer values of a signal just before each time, None where unknown."""
    values = [vcd_level_at(signal, time - 1e-3) for time in times]
    if any(value is None for value in values):
        raise LoopError("a signal is read before its first value")
    return vcd_integers(values, width=width)


def pair_errors(clock_rises, arb, swap):
    """(times, E) of every interchanged pair from the arbiter byte that the logic read.

    The byte read at a clock edge was decided while swap still held its value
    from before that edge, so a pair closes on an edge with swap 1 before it.
    E counts +1 for every arbiter that saw c1 first with swap 0 and -1 with
    swap 1, and the reverse for c2, so it is positive when the feedback is late."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    bytes_read = sampled(arb, clock_rises)
    states = sampled(swap, clock_rises)
    times, errors = [], []
    for index in range(1, len(clock_rises)):
        if states[index] != 1 or states[index - 1] != 0:
            continue
        direct, swapped = bytes_read[index - 1], bytes_read[index]
        if direct is None or swapped is None:
            raise LoopError(f"unknown arbiter byte in the pair at {clock_rises[index]:.0f} ps")
        ones_direct = bin(direct).count("1")
        ones_swapped = bin(swapped).count("1")
        times.append(clock_rises[index])
        errors.append((2 * ones_direct - 8) - (2 * ones_swapped - 8))
    return np.array(times), np.array(errors, dtype=int)


def arbiter_mismatches(clock_rises, arb, analog, vdd, lead_ps=3.0):
    """Clock edges at which the byte that the logic read differs from the arbiters' analog outputs.

    analog maps arbiter index to (t, v). The analog outputs are read lead_ps
    before the edge, past the adc bridge's delay."""
    mismatches = []
    clock_rises = np.asarray(clock_rises, dtype=float)
    logic_bytes = sampled(arb, clock_rises)
    for time, logic_byte in zip(clock_rises, logic_bytes):
        analog_byte = 0
        for index in range(8):
            t, v = analog[index]
            if time - lead_ps < t[0] or time - lead_ps > t[-1]:
                raise LoopError(f"arbiter {index} has no sample at {time:.0f} ps")
            if np.interp(time - lead_ps, t, v) > vdd / 2:
                analog_byte |= 1 << index
        if logic_byte != analog_byte:
            mismatches.append((float(time), analog_byte, logic_byte))
    return mismatches


def gray_to_binary(gray):
    binary = 0
    while gray:
        binary ^= gray
        gray >>= 1
    return binary


def code_record(band, coarse, fine):
    """(times, codes) of the logic's code word, one entry at each change of any field.

    coarse is the Gray-coded output; each code is (band, binary coarse, fine),
    None while a field holds an unknown bit."""
    times = sorted(set(band[0]) | set(coarse[0]) | set(fine[0]))
    if not times:
        raise LoopError("the code fields never took a value")
    codes = []
    for time in times:
        fields = [vcd_level_at(signal, time) for signal in (band, coarse, fine)]
        if any(value is None for value in fields):
            codes.append(None)
            continue
        value_band, gray, value_fine = vcd_integers(fields)
        codes.append(None if None in (value_band, gray, value_fine)
                     else (value_band, gray_to_binary(gray), value_fine))
    return np.array(times, dtype=float), codes


def accumulator(clock_rises, fraction, coarse, fine, units=FRACTION_UNITS, recentre=RECENTRE):
    """(times, values) of the filter accumulator in counts, units to a fine code, after each clock edge.

    The accumulator is the line position in fine codes (a carry re-centres the
    fine code by recentre, so position = recentre x coarse + fine) with the
    fraction register below it. coarse is the Gray-coded output."""
    times = np.asarray(clock_rises, dtype=float)
    after = times + 1.0
    fractions = sampled(fraction, after)
    coarses = sampled(coarse, after)
    fines = sampled(fine, after)
    values = []
    for time, part, gray, code in zip(times, fractions, coarses, fines):
        if part is None or gray is None or code is None:
            raise LoopError(f"filter state unknown at {time:.0f} ps")
        if not 0 <= part < units:
            raise LoopError(f"filter fraction {part} at {time:.0f} ps is outside 0 to {units - 1}")
        values.append((recentre * gray_to_binary(gray) + code) * units + part)
    return times, np.array(values, dtype=np.int64)


def filter_updates(times, values):
    """(times, changes) of every clock edge at which the accumulator moved."""
    values = np.asarray(values, dtype=np.int64)
    changes = np.diff(values)
    moved = np.nonzero(changes)[0]
    return np.asarray(times)[moved + 1], changes[moved]


@dataclass
class Judged:
    time: float
    step: int
    errors: tuple         # the two detections it answers, from the balance (ps)
    correcting: bool


def judged_updates(update_times, update_steps, detection_times, detection_errors, balance_ps,
                   latency_ps=PERIOD_PS * 3, dead_band_ps=DEAD_BAND_PS):
    """Every filter update whose two detections lie beyond dead_band_ps of balance on one side.

    An update at time t answers the two detections that ended at least
    latency_ps before it. A feedback later than balance calls for a negative
    step. Inside the band either sign is right, so those updates are left out."""
    detections = np.asarray(detection_times, dtype=float)
    errors = np.asarray(detection_errors, dtype=float) - balance_ps
    if detections.shape != errors.shape:
        raise LoopError("detection times and errors differ in length")
    if len(update_times) != len(update_steps):
        raise LoopError("update times and steps differ in length")
    judged = []
    for time, step in zip(update_times, update_steps):
        if step == 0:
            continue
        pair = errors[detections <= time - latency_ps][-2:]
        if pair.size < 2:
            raise LoopError(f"the update at {time:.0f} ps has no pair of detections before it")
        if np.all(pair > dead_band_ps) or np.all(pair < -dead_band_ps):
            judged.append(Judged(float(time), int(step), (float(pair[0]), float(pair[1])),
                                 bool(np.sign(step) == -np.sign(pair[0]))))
    return judged


def code_runs(code_times, code_values, edges, settle_ps):
    """Each edge's code, or None where the code changed within settle_ps before it.

    A code change takes up to settle_ps to reach an edge, through the load,
    the code flops and the line, so edges in that span are left out."""
    times = np.asarray(code_times, dtype=float)
    if times.size == 0 or times.size != len(code_values):
        raise LoopError("no code record, or times and codes differ in length")
    out = []
    for edge in np.asarray(edges, dtype=float):
        index = np.searchsorted(times, edge, side="right") - 1
        if index < 0 or times[index] > edge - settle_ps or code_values[index] is None:
            out.append(None)
        else:
            out.append(code_values[index])
    return out


def means_by_code(edge_codes, offsets):
    """{code: (mean offset, edge count)} over the edges with a code."""
    if len(edge_codes) != len(offsets):
        raise LoopError("edge codes and offsets differ in length")
    groups = {}
    for code, offset in zip(edge_codes, np.asarray(offsets, dtype=float)):
        if code is not None:
            groups.setdefault(code, []).append(offset)
    return {code: (float(np.mean(values)), len(values)) for code, values in groups.items()}


def stand_in_bias(transistor, stand_in, least_edges=8):
    """{code: transistor mean less stand-in mean} at every code that both runs held for least_edges edges."""
    common = sorted(code for code in transistor if code in stand_in
                    and transistor[code][1] >= least_edges and stand_in[code][1] >= least_edges)
    if not common:
        raise LoopError(f"no code held for {least_edges} edges in both runs")
    return {code: transistor[code][0] - stand_in[code][0] for code in common}


def weighted_bias(bias, transistor):
    """Bias averaged over its codes, weighted by the transistor run's edges at each."""
    weights = np.array([transistor[code][1] for code in bias], dtype=float)
    return float(np.dot(weights, [bias[code] for code in bias]) / weights.sum())


def code_step_pairs(changes, errors, units=FRACTION_UNITS):
    """Pairs that saturated E needs to move the code by one, from the updates seen.

    The median update is taken as the saturated one, so that a rare gear step
    of a whole code does not pass for the gain."""
    changes = np.abs(np.asarray(changes, dtype=float))
    errors = np.abs(np.asarray(errors, dtype=float))
    if changes.size == 0 or errors.size == 0 or np.max(errors) == 0:
        raise LoopError("no update shows the filter gain")
    gain = np.median(changes) / np.max(errors)
    return units / (16 * gain)


def line_delays(line_in_rises, line_out_rises, expected_ps):
    """Delay from each line input edge to the output edge it made, for a line expected near expected_ps."""
    line_in = np.asarray(line_in_rises, dtype=float)
    found = []
    for edge in np.asarray(line_out_rises, dtype=float):
        entry = line_in[np.argmin(np.abs(line_in - (edge - expected_ps)))]
        delay = edge - entry
        if abs(delay - expected_ps) < PERIOD_PS / 2:
            found.append(delay)
    if not found:
        raise LoopError("no line output edge pairs with a line input edge")
    return np.array(found)


# =============================================================================
# Netlist inventory
# =============================================================================

def _statements(text):
    """Word lists of a SPICE text, continuation lines joined, comments dropped."""
    statements = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1].extend(line[1:].split())
        else:
            statements.append(line.split())
    return statements


def _library(statements, found):
    current = None
    for words in statements:
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = ([w for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def _instance_count(library, words):
    letter = words[0][0].lower()
    if letter == "n":
        return 1
    if letter == "x":
        return device_count(library, [w for w in words[1:] if "=" not in w][-1].lower())
    return 0


def _include_path(words, base):
    path = Path(words[1].strip("'\""))
    return path if path.is_absolute() else base / path


def subcircuits(paths, found=None, seen=None):
    """name -> (ports, statements) for every .subckt in the files and what they include.

    Model cards (.pm) are not read."""
    found = {} if found is None else found
    seen = set() if seen is None else seen
    for path in paths:
        path = Path(path)
        if path in seen or path.suffix == ".pm":
            continue
        seen.add(path)
        statements = _statements(path.read_text(errors="replace"))
        includes = [_include_path(words, path.parent) for words in statements
                    if words[0].lower() == ".include" and len(words) > 1]
        subcircuits([p for p in includes if p.is_file()], found, seen)
        _library(statements, found)
    return found


def device_count(library, name):
    """Transistors of a subcircuit, through its instances."""
    if name not in library:
        raise LoopError(f"no subcircuit {name}")
    return sum(_instance_count(library, words) for words in library[name][1])


def deck_library(deck):
    """Every subcircuit that a deck defines or includes."""
    statements = _statements(deck)
    files = [_include_path(words, Path.cwd()) for words in statements
             if words[0].lower() == ".include" and len(words) > 1]
    library = subcircuits([f for f in files if f.is_file()])
    return _library(statements, library)


def deck_devices(deck):
    """Transistors at the top level of a deck, instances expanded."""
    statements = _statements(deck)
    library = deck_library(deck)
    count, depth = 0, 0
    for words in statements:
        head = words[0].lower()
        if head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth -= 1
        elif depth == 0:
            count += _instance_count(library, words)
    return count

# =============================================================================
# Logic sources and wrappers
# =============================================================================

@dataclass
class Logic:
    module: str
    sources: list
    inputs: list
    outputs: list

    @property
    def has_bus(self):
        return "bus_valid" in self.inputs


def _ports(text, module):
    found = re.search(r"\bmodule\s+" + module + r"\b(.*?)\);", text, re.S)
    if not found:
        raise LoopError(f"module {module} not found")
    header = re.sub(r"//[^\n]*", "", found.group(1))
    header = re.sub(r"#\s*\(.*?\)\s*\(", "(", header, flags=re.S)
    inputs, outputs = [], []
    direction = None
    for item in header.replace("(", ",").split(","):
        words = re.sub(r"\[[^\]]*\]", " ", item).split()
        if not words:
            continue
        if words[0] in ("input", "output", "inout"):
            direction = words[0]
        if direction is None:
            continue
        name = words[-1]
        (inputs if direction == "input" else outputs).append(name)
    return inputs, outputs


# The loop runs deposit the gate enable count one short of its end, with its
# reset synchroniser passed, so that en rises at the first clk_free edge
# after power-up instead of the ninth. They judge the divider's count and the
# loop's corrections, not the start-up delay of en, which the logic bench
# covers.
WARM_START = {"u_logic.watchdog.gate_count": 7,
              "u_logic.watchdog.gate_reset.meta": 1,
              "u_logic.watchdog.gate_reset.q": 1}


def warm_start(logic):
    """The deposits that shorten the wait for en, or none where the logic has no such count."""
    for path in logic.sources:
        text = Path(path).read_text()
        if re.search(r"\bmodule\s+ce_watchdog\b", text) and re.search(r"\bgate_count\b", text) \
                and re.search(r"\bce_sync\s+gate_reset\b", text):
            top = next(Path(p).read_text() for p in logic.sources
                       if re.search(r"\bmodule\s+ce_logic\b", Path(p).read_text()))
            if re.search(r"\bce_watchdog\b[^;]*?\)\s*watchdog\s*\(", top, re.S) or re.search(
                    r"\bce_watchdog\s+watchdog\b", top):
                return dict(WARM_START)
    return {}


def logic_sources():
    """The loop logic in rtl/, with the ports of its top."""
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    top = [path for path in rtl if re.search(r"\bmodule\s+ce_logic\b", path.read_text())]
    if len(top) != 1:
        raise LoopError(f"rtl/ holds {len(top)} definitions of ce_logic")
    inputs, outputs = _ports(top[0].read_text(), "ce_logic")
    return Logic("ce_logic", [str(p) for p in rtl], inputs, outputs)


def compile_verilog(sources, top_text, folder, name):
    """Write the wrapper, compile it with the sources into folder/name.vvp."""
    folder = Path(folder).resolve()
    wrapper = folder / f"{name}_top.v"
    wrapper.write_text(top_text)
    output = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(output), "-s", f"{name}_top", str(wrapper)] + [str(s) for s in sources]
    completed = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if completed.returncode != 0:
        raise LoopError(f"iverilog failed on {name}:\n{completed.stderr}")
    return output


# CTRL fields
CTRL_ENABLE = 1 << 0
CTRL_HOLD = 1 << 1
CTRL_SEARCH = 1 << 2


@dataclass
class Start:
    band: int
    coarse: int
    fine: int
    half_period: int
    hold: bool
    fraction: int = None        # filter state deposited after rst_n release
    deposits: dict = field(default_factory=dict)

    @property
    def ctrl(self):
        for name, value, top in (("band", self.band, 3), ("coarse", self.coarse, 15), ("fine", self.fine, 15),
                                 ("half_period", self.half_period, bands.HALF_PERIOD_TOP)):
            if not 0 <= value <= top:
                raise LoopError(f"start {name} {value} out of its field")
        return (CTRL_ENABLE | (CTRL_HOLD if self.hold else 0) | self.band << 4 | self.coarse << 8
                | self.fine << 12 | self.half_period << 16)


def _logic_instance(logic, connections, start):
    """The logic with its start strapped, the bus idle and clk_bus from the deck."""
    lines = []
    for port in logic.inputs + logic.outputs:
        if port in connections:
            lines.append(f"        .{port}({connections[port]})")
        elif port in logic.inputs:
            lines.append(f"        .{port}('0)")
        else:
            lines.append(f"        .{port}()")
    if logic.has_bus:
        head = f"    {logic.module} #(.CTRL_RESET(32'h{start.ctrl:08x})) u_logic (\n"
    else:
        head = f"    {logic.module} u_logic (\n"
    return head + ",\n".join(lines) + "\n    );\n"


SEQUENCER_TRACK = 3


def start_codes_state(start, path="u_logic.sequencer"):
    """Sequencer deposits that match code flops started at the start codes.

    rst_n clears the logic's codes to band 0, coarse 0, fine 0, and a strap
    walks from there. The runs start the code flops and select latches at
    the start codes instead, so the sequencer is deposited there too, in
    tracking for a HOLD start."""
    state = {f"{path}.band_code": start.band, f"{path}.coarse_code": start.coarse, f"{path}.fine_code": start.fine}
    if start.hold:
        state[f"{path}.mode"] = SEQUENCER_TRACK
    return state


def _force_block(values, head, waits):
    """A block that forces values, waits, and releases them 1 fs later; empty for no values."""
    if not values:
        return ""
    forces = "".join(f"        force {path} = {value};\n" for path, value in values.items())
    releases = "".join(f"        release {path};\n" for path in values)
    waited = "".join(f"        {wait}\n" for wait in waits)
    return f"\n    {head}\n{forces}{waited}        #0.001;\n{releases}    end\n"


def _logic_common(logic, start, name, fraction_path="u_logic.filter.fraction"):
    connections = {
        "clk_logic": "clk_logic", "clk_free": "clk_free", "rst_n": "rst_n", "arb": "arb", "clk_bus": "clk_bus",
        "swap": "swap", "band": "band", "coarse": "coarse", "fine": "fine", "load": "load", "en": "en"}
    if not logic.has_bus:
        # First-cut ports, before the register bus
        connections.update({
            "preset_band": f"2'd{start.band}", "preset_track": f"1'b{int(start.hold)}",
            "preset_coarse": f"4'd{start.coarse}", "preset_fine": f"4'd{start.fine}"})
    missing = [port for port in ("clk_logic", "clk_free", "rst_n", "arb", "swap", "band", "coarse", "fine", "load",
                                 "en") if port not in logic.inputs + logic.outputs]
    if missing:
        raise LoopError(f"ce_logic lacks the ports {', '.join(missing)}")
    deposits = dict(start.deposits)
    if start.fraction is not None:
        deposits[fraction_path] = start.fraction
    # force and release leave the value in the register until its next
    # clock, which is what a deposit does. The code flops' load synchroniser
    # may pass a load before the first edge, so the codes stand at the start
    # codes through reset as well.
    held = start_codes_state(start) if logic.has_bus else {}
    deposit = _force_block(deposits, "always @(posedge rst_n) begin", [])
    deposit += _force_block(held, "initial begin", ["@(negedge rst_n);", "@(posedge rst_n);"])
    return f"""\
    wire [1:0] band;
    wire [3:0] coarse, fine;
    wire [7:0] arb;

    initial begin
        $dumpfile("{name}.vcd");
        $dumpvars(0, u_logic);
        $dumpvars(1, {name}_top);
    end
{deposit}
""" + _logic_instance(logic, connections, start)


def _port_list(inputs, outputs):
    """Wrapper ports in the order of the d_cosim vectors, which bind by position."""
    lines = [f"    input  wire {net}" for net in inputs] + [f"    output wire {net}" for net in outputs]
    return ",\n".join(lines)


# =============================================================================
# Fits
# =============================================================================

@dataclass
class LineFit:
    band: int
    tap_ps: list          # line input to tap-mux output, per coarse code
    fine_ps: list         # tap-mux output to fine-line output, per fine code, with the buffer's share
    slew_ps: float        # fine-line output edge at fine 0, 20 to 80 %
    tap_slew_ps: float
    source: str
    feedback_ps: float = float("nan")   # fine-line output to the feedback pin, buffer at fine 0
    leaf_ps: float = float("nan")       # fine-line output to the judged leaf, buffer at fine 0

    @property
    def coarse_step_ps(self):
        return (self.tap_ps[-1] - self.tap_ps[0]) / (len(self.tap_ps) - 1)

    @property
    def fine_step_ps(self):
        return (self.fine_ps[-1] - self.fine_ps[0]) / (len(self.fine_ps) - 1)

    def delay_ps(self, coarse, fine):
        return self.tap_ps[coarse] + self.fine_ps[fine]


@dataclass
class DividerFit:
    free_ps: float
    logic_ps: float
    win_rise_ps: float
    win_fall_ps: float
    slew_ps: float
    source: str


@dataclass
class RetimeFit:
    latency_ps: float     # second clock fall after the load toggle to the code change
    source: str


@dataclass
class FrontFit:
    """Reference pin to line input, divider and code flops at the corner."""
    input_ps: float
    divider: DividerFit
    retime: RetimeFit
    ambiguous_ps: float = None         # feedback delay at the pins where decisions turn late to early
    ambiguous_half_ps: float = None


@dataclass
class DetectorFit:
    sigma_ps: float
    offset_ps: float
    source: str


# Five reference periods a code by default, because code 15 of band 1, which
# the band probe measures at the slow corner too, leaves the tree about 810 ps
# after its window opens there. Once a band's probe has measured its step, each
# code gets the whole periods that it needs (fit_periods).
FIT_PERIODS   = 5
FIT_START_PS  = 1000.0
FIT_EN_PS     = FIT_START_PS - 2 * PERIOD_PS
FIT_MARGIN_PS = 50.0
FIT_NODES = ["line_in"] + [f"t{k}" for k in range(1, 16)] + ["tap", "line_out", "clk_out", "fb", "leaf"]


def _gray(code):
    return code ^ (code >> 1)


def fit_starts(periods):
    """Window start times, and the run's end, for windows of the given whole periods."""
    if not periods or min(periods) < 1:
        raise LoopError(f"fit windows of {periods} periods")
    starts = list(FIT_START_PS + PERIOD_PS * np.concatenate([[0], np.cumsum(periods)]))
    return starts[:-1], starts[-1]


def fit_periods(codes, tap_first_ps, step_ps, through_ps):
    """Whole periods a window needs for each code: a period's wait for the entry edge, then the path and a margin."""
    if step_ps <= 0 or tap_first_ps <= 0:
        raise LoopError(f"no fit windows from a tap 0 of {tap_first_ps:.1f} ps and a step of {step_ps:.1f} ps")
    return [max(2, math.ceil((PERIOD_PS + tap_first_ps + step_ps * code + through_ps + FIT_MARGIN_PS) / PERIOD_PS))
            for code in codes]


def _pwl_steps(values, starts):
    points = ["0", "{vdd}" if values[0] else "0"]
    for index in range(1, len(values)):
        if values[index] == values[index - 1]:
            continue
        start = starts[index]
        before = "{vdd}" if values[index - 1] else "0"
        after = "{vdd}" if values[index] else "0"
        points += [f"{start - 15.0:g}p", before, f"{start:g}p", after]
    return points


def line_fit_deck(band, codes=tuple(range(16)), data_name="loop_fit_line.dat", periods=None):
    """Coarse code codes[k] and fine code codes[k] in window k, loaded as in the top."""
    codes = list(codes)
    starts, stop_ps = fit_starts(periods or [FIT_PERIODS] * len(codes))
    bits = {f"s{k}": [(_gray(code) >> k) & 1 for code in codes] for k in range(4)}
    bits.update({f"f{k}": [(code >> k) & 1 for code in codes] for k in range(4)})
    bits.update({"b0": [band & 1] * len(codes), "b1": [(band >> 1) & 1] * len(codes)})
    sources = "".join(f"V{name}_src {name}_src 0 pwl({' '.join(_pwl_steps(values, starts))})\n"
                      f"X{name}_drive {name}_src {name} vdd 0 bench_drive\n" for name, values in bits.items())
    taps = " ".join(f"t{k}" for k in range(1, 16))
    return stop_ps, "\n".join([
        "* loop_fit_line -- line delays per code at one band",
        "__INCLUDES__",
        "__PARENTS__",
        SUPPLY,
        reference_source(),
        DRIVERS, LOADS,
        "Xbuf      ref     line_in  vdd 0 ce_clkbuf",
        "Xdiv_load line_in vdd 0 bench_divider_load",
        "* Tap delays count from the buffer, so the stand-in line holds the gate's delay.",
        "* en rises once the supply and the selects stand, so every select latch loads",
        "* while the line is stopped, as at power-up on the chip.",
        f"Ven_src   en_src  0 pwl(0 0 {FIT_EN_PS:g}p 0 {FIT_EN_PS + 15:g}p {{vdd}})",
        "Xen_drive en_src  en vdd 0 bench_drive",
        "Xline_gate line_in en line_gated vdd 0 ce_line_gate",
        f"Xcoarse   line_gated line_gated {taps} b0 b1 vdd 0 ce_coarse_line",
        f"Xmux      line_gated {taps} s0 s1 s2 s3 en tap vdd 0 ce_tap_mux",
        "Xret_load tap vdd 0 bench_retime_load",
        "Xfine     tap     line_out f0 f1 f2 f3 b0 b1 vdd 0 ce_fine_line",
        "Xout      line_out clk_out vdd 0 ce_out_buf",
        "Xtree     clk_out fb leaf  vdd 0 ce_tree_replica",
        "Xrx_fb    fb      fb_rx    vdd 0 ce_rx",
        "Xbuf_fb   fb_rx   dummy    vdd 0 ce_clkbuf",
        "Xfb_load  dummy   vdd 0 bench_buffer_load",
        sources,
        _control(stop_ps, FIT_NODES, data_name),
        ".end", ""])


def _first_after(edges, time):
    later = edges[edges > time]
    if later.size == 0 or later[0] - time >= PERIOD_PS:
        raise LoopError(f"no edge within a period after {time:.0f} ps")
    return later[0]


def _slew(t, v, edge, vdd, direction="rise"):
    """20 to 80 % time of the edge that crosses half supply at edge."""
    window = (t > edge - PERIOD_PS / 4) & (t < edge + PERIOD_PS / 4)
    low = waves.crossings(t[window], v[window], 0.2 * vdd, direction)
    high = waves.crossings(t[window], v[window], 0.8 * vdd, direction)
    if low.size != 1 or high.size != 1:
        raise LoopError(f"no clean {direction} edge at {edge:.0f} ps")
    return float(abs(high[0] - low[0]))


@dataclass
class LineWindows:
    """Edge timings of a line fit run, one entry a window, in the order of its codes (ps)."""
    codes: list
    tap_ps: list          # line input to tap-mux output
    through_ps: list      # tap-mux output to buffer output
    buffer_ps: list       # fine-line output to buffer output
    feedback_ps: list     # buffer output to the feedback pin
    leaf_ps: list         # buffer output to the judged leaf
    tap_slew_ps: list
    slew_ps: list         # fine-line output edge, 20 to 80 %


def line_windows(data, vdd, codes=tuple(range(16)), periods=None):
    """LineWindows from a fit run's waveforms (name -> (t in ps, v)), code codes[k] in window k."""
    codes = list(codes)
    periods = periods or [FIT_PERIODS] * len(codes)
    if len(periods) != len(codes):
        raise LoopError(f"{len(codes)} codes and {len(periods)} windows")
    starts, _ = fit_starts(periods)
    rises = {name: waves.crossings(t, v, vdd / 2, "rise") for name, (t, v) in data.items()}
    windows = LineWindows(codes, [], [], [], [], [], [], [])
    for window, code in enumerate(codes):
        start = starts[window]
        entry = rises["line_in"][(rises["line_in"] > start + 20.0)]
        if entry.size == 0:
            raise LoopError(f"no line input edge in the window of code {code}")
        edge = entry[0]
        node = edge
        for k in range(1, code + 1):
            node = _first_after(rises[f"t{k}"], node)
        tap = _first_after(rises["tap"], node)
        out = _first_after(rises["line_out"], tap)
        buffered = _first_after(rises["clk_out"], out)
        if buffered > start + periods[window] * PERIOD_PS:
            raise LoopError(f"code {code} leaves the line after its window")
        windows.tap_ps.append(tap - edge)
        windows.through_ps.append(buffered - tap)
        windows.buffer_ps.append(buffered - out)
        windows.feedback_ps.append(_first_after(rises["fb"], buffered) - buffered)
        windows.leaf_ps.append(_first_after(rises["leaf"], buffered) - buffered)
        windows.tap_slew_ps.append(_slew(*data["tap"], tap, vdd))
        windows.slew_ps.append(_slew(*data["line_out"], out, vdd))
    return windows


def line_fit_from(parts, band, source):
    """LineFit from the windows of one or more fit runs of one band, joined in code order.

    The fine line's output edge slows as units switch in, and the output buffer's delay grows with it. The stand-in
    drives the real buffer with one fixed edge, so each fine delay is taken at the buffer's output, less the buffer's
    own delay at the first code, and the stand-in's edge is the first code's edge.
    """
    joined = LineWindows(*[sum((getattr(part, key) for part in parts), []) for key in LineWindows.__dataclass_fields__])
    if not joined.codes or joined.codes != sorted(set(joined.codes)):
        raise LoopError(f"line fit windows hold codes {joined.codes}, not one rising run of codes")
    buffer_first = joined.buffer_ps[0]
    fine_ps = [through - buffer_first for through in joined.through_ps]
    fit = LineFit(band=band, tap_ps=list(joined.tap_ps), fine_ps=fine_ps, slew_ps=float(joined.slew_ps[0]),
                  tap_slew_ps=float(np.mean(joined.tap_slew_ps)), source=source)
    if joined.codes == list(range(16)):
        fit.feedback_ps = float(np.mean(joined.feedback_ps) + buffer_first)
        fit.leaf_ps = float(np.mean(joined.leaf_ps) + buffer_first)
    return fit


def line_fit(data, band, vdd, source, codes=tuple(range(16))):
    """LineFit from one fit run's waveforms (name -> (t in ps, v))."""
    return line_fit_from([line_windows(data, vdd, codes)], band, source)


# Front fit: en rises at FRONT_EN_PS, the divider is measured from
# FRONT_MEASURE_PS, and the code flops take a load toggle at each of
# FRONT_LOADS_PS with new data FRONT_DATA_LEAD_PS before it.
FRONT_EN_PS = 2000.0
FRONT_MEASURE_PS = 3500.0
FRONT_LOADS_PS = (4100.0, 5600.0)
FRONT_DATA_LEAD_PS = 500.0
FRONT_STOP_PS = 7000.0
FRONT_NODES = ["ref", "line_in", "clk_free", "clk_logic", "win", "q_f0"]


def _front_lines(fb_pin):
    """Receivers, clock buffers, line gate, interchange with swap low, divider and edge gate."""
    return [
        "Xrx_ref   ref     ref_rx   vdd 0 ce_rx",
        f"Xrx_fb    {fb_pin:<7} fb_rx    vdd 0 ce_rx",
        "Xbuf_ref  ref_rx  line_in  vdd 0 ce_clkbuf",
        "Xbuf_fb   fb_rx   dummy    vdd 0 ce_clkbuf",
        "Xline_gate line_in en line_gated vdd 0 ce_line_gate",
        "Xline_ld  line_gated vdd 0 bench_line_load",
        "Xfb_load  dummy   vdd 0 bench_buffer_load",
        "Vswap     swap    0 0",
        "Xswitch   ref_rx  fb_rx swap c1 c2 vdd 0 ce_interchange",
        "Xdiv      line_in en clk_free clk_logic win vdd 0 ce_div8",
        "Xgate     c1 c2 win g1 g2 vdd 0 ce_edge_gate"]


def front_fit_deck(data_name="loop_fit_front.dat"):
    """Receivers, divider with the edge gate as its load, and the code flops."""
    data_points = ["0 0"]
    level = 0
    for load in FRONT_LOADS_PS:
        change = load - FRONT_DATA_LEAD_PS
        data_points += [f"{change:g}p {'{vdd}' if level else 0}", f"{change + 15:g}p {0 if level else '{vdd}'}"]
        level ^= 1
    load_points = ["0 0"]
    level = 0
    for load in FRONT_LOADS_PS:
        load_points += [f"{load:g}p {'{vdd}' if level else 0}", f"{load + 15:g}p {0 if level else '{vdd}'}"]
        level ^= 1
    codes_in = " ".join(["data"] * 10)
    codes_out = " ".join(["q_b0", "q_b1", "q_s0", "q_s1", "q_s2", "q_s3", "q_f0", "q_f1", "q_f2", "q_f3"])
    return FRONT_STOP_PS, "\n".join([
        "* loop_fit_front -- receivers, divider and code flops",
        "__INCLUDES__",
        "__PARENTS__",
        SUPPLY,
        reference_source(through_tree=True),
        DRIVERS, LOADS,
        *_front_lines("ref_b"),
        f"Ven_src   en_src  0 pwl(0 0 {FRONT_EN_PS:g}p 0 {FRONT_EN_PS + 15:g}p {{vdd}})",
        "Xen_drive en_src  en vdd 0 bench_drive",
        f"Vdata     data    0 pwl({' '.join(data_points)})",
        f"Vload_src load_src 0 pwl({' '.join(load_points)})",
        "Xld_drive load_src load vdd 0 bench_drive",
        f"Xretime   line_in {codes_in} load vdd {codes_out} vdd 0 ce_code_retime",
        "* The second receiver sees a copy of the reference through its own tree levels",
        "Xref_b_drive ref_src ref_b_root vdd 0 bench_clock",
        "Xref_b_tree  ref_b_root ref_b vdd 0 bench_leaf_edge",
        _control(FRONT_STOP_PS, FRONT_NODES, data_name),
        ".end", ""])


def front_fit(data, vdd, source):
    """FrontFit from the front run's waveforms (name -> (t in ps, v))."""
    level = vdd / 2
    reference = waves.crossings(*data["ref"], level, "rise")
    line_in = waves.crossings(*data["line_in"], level, "rise")
    if data["ref"][0][-1] < FRONT_STOP_PS - 5.0:
        raise LoopError("the front fit stopped early")
    late = line_in[line_in > FRONT_MEASURE_PS]
    if late.size < 4:
        raise LoopError("the front fit shows too few line input edges")
    input_ps = float(np.mean([edge - reference[reference < edge][-1] for edge in late]))

    free = waves.crossings(*data["clk_free"], level, "rise")
    logic = waves.crossings(*data["clk_logic"], level, "rise")
    win_rise = waves.crossings(*data["win"], level, "rise")
    win_fall = waves.crossings(*data["win"], level, "fall")
    failures = divider_count(line_in, free, logic, win_rise, win_fall, FRONT_MEASURE_PS)
    if failures:
        raise LoopError("the divider is out of its frame in the front fit: " + "; ".join(failures[:3]))

    def after_clock(edges):
        edges = np.asarray(edges)[np.asarray(edges) > FRONT_MEASURE_PS]
        if edges.size == 0:
            raise LoopError("the front fit shows no divider edge after it settled")
        return float(np.mean([edge - line_in[line_in < edge][-1] for edge in edges]))

    rises = win_rise[win_rise > FRONT_MEASURE_PS]
    slews = [_slew(*data["win"], edge, vdd) for edge in rises]
    slews += [_slew(*data["win"], edge, vdd, "fall") for edge in win_fall[win_fall > FRONT_MEASURE_PS]]
    divider = DividerFit(free_ps=after_clock(free), logic_ps=after_clock(logic),
                         win_rise_ps=after_clock(win_rise), win_fall_ps=after_clock(win_fall),
                         slew_ps=float(np.mean(slews)), source=source)

    # Latency from the second clock fall after the load toggle, where the
    # stand-in's synchroniser shows the toggle
    falls = waves.crossings(*data["line_in"], level, "fall")
    changes = np.sort(np.concatenate([waves.crossings(*data["q_f0"], level, "rise"),
                                      waves.crossings(*data["q_f0"], level, "fall")]))
    clocks = []
    for load in FRONT_LOADS_PS:
        moved = changes[changes > load]
        if moved.size == 0:
            raise LoopError(f"the code flops ignored the load toggle at {load:.0f} ps")
        second = falls[falls > load + 15.0 / 2][1]
        clocks.append(moved[0] - second)
    if not all(0.0 < clock < 2 * PERIOD_PS for clock in clocks):
        raise LoopError(f"the code flops moved {clocks} ps after the second clock fall, outside two periods")
    retime = RetimeFit(latency_ps=float(np.mean(clocks)), source=source)
    return FrontFit(input_ps=input_ps, divider=divider, retime=retime)


# Ambiguous point: the feedback's delay after the reference rises by
# AMBIGUOUS_RAMP_PS every period, so each window sees the delay
# 8 x AMBIGUOUS_RAMP_PS above the one before, and the decision turns from
# late to early where the window stops passing the late feedback edge.
AMBIGUOUS_EN_PS    = 1000.0
AMBIGUOUS_FROM_PS  = 118.0
AMBIGUOUS_RAMP_PS  = 0.25
AMBIGUOUS_STOP_PS  = 21000.0
AMBIGUOUS_NODES = ["ref", "fb", "win", "g1", "g2"] + [f"q{k}" for k in range(8)]


def ambiguous_deck(data_name="loop_fit_ambiguous.dat"):
    """Receivers, interchange, divider, edge gate and arbiters, the feedback delay ramped."""
    ramp = stdc.clock_source("Vfb_src", "fb_src", 400.0, lambda k: AMBIGUOUS_FROM_PS + AMBIGUOUS_RAMP_PS * k,
                             AMBIGUOUS_STOP_PS)
    return AMBIGUOUS_STOP_PS, "\n".join([
        "* loop_fit_ambiguous -- detector's ambiguous point with the transistor divider",
        "__INCLUDES__",
        "__PARENTS__",
        SUPPLY,
        reference_source(through_tree=True),
        DRIVERS, LOADS,
        ramp,
        "Xfb_drive fb_src  fb_root vdd 0 bench_clock",
        "Xfb_tree  fb_root fb vdd 0 bench_leaf_edge",
        *_front_lines("fb"),
        "Xstdc     g1 g2 " + " ".join(f"q{k}" for k in range(8)) + " vdd 0 ce_stdc",
        f"Ven_src   en_src  0 pwl(0 0 {AMBIGUOUS_EN_PS:g}p 0 {AMBIGUOUS_EN_PS + 15:g}p {{vdd}})",
        "Xen_drive en_src  en vdd 0 bench_drive",
        _control(AMBIGUOUS_STOP_PS, AMBIGUOUS_NODES, data_name),
        ".end", ""])


def window_delays(reference_rises, feedback_rises, passed_ps):
    """Late delay of the feedback pin after each reference pin edge that a window passed.

    passed_ps holds the time of each window's edge on g1, which lies less
    than a period after the reference pin edge it carries."""
    reference = np.asarray(reference_rises, dtype=float)
    feedback = np.asarray(feedback_rises, dtype=float)
    delays = []
    for passed in passed_ps:
        before = reference[reference < passed]
        if before.size == 0 or passed - before[-1] >= PERIOD_PS:
            raise LoopError(f"no reference pin edge within a period before g1's edge at {passed:.0f} ps")
        later = feedback[(feedback > before[-1]) & (feedback <= before[-1] + PERIOD_PS)]
        if later.size != 1:
            raise LoopError(f"{later.size} feedback pin edges in the period after {before[-1]:.0f} ps")
        delays.append(float(later[0] - before[-1]))
    return delays


def ambiguous_point(data, vdd):
    """(centre, half) of the feedback delay at the pins where the decision turns from late to early.

    data maps v(node) to (t in s, v) for AMBIGUOUS_NODES."""
    # A window that opens too late to be decided before the run ends is cut off
    t, win = data["v(win)"]
    late = waves.crossings(t, win, vdd / 2, "rise")
    late = late[late + (2 * PERIOD_PS + stdc.DECIDE_PS) * 1e-12 > t[-1]]
    if late.size:
        keep = t < late[0] - PERIOD_PS / 2 * 1e-12
        data = dict(data, **{"v(win)": (t[keep], win[keep])})
    try:
        windows = stdc.ramp_windows(data, vdd, stdc.DECIDE_PS)
        reference = waves.crossings(*data["v(ref)"], vdd / 2, "rise") * 1e12
        feedback = waves.crossings(*data["v(fb)"], vdd / 2, "rise") * 1e12
        delays = window_delays(reference, feedback, [edge for _, edge, _ in windows])
        return stdc.ambiguous_bracket([(delay, total) for delay, (_, _, total) in zip(delays, windows)])
    except stdc.StdcError as error:
        raise LoopError(f"ambiguous point: {error}") from error


def nominal_line(band=1):
    step = 21.0
    return LineFit(band=band, tap_ps=[30.0 + step * k for k in range(16)],
                   fine_ps=[18.0 + 1.27 * step / 15 * k for k in range(16)],
                   slew_ps=14.0, tap_slew_ps=14.0, source="nominal numbers", feedback_ps=50.0, leaf_ps=50.0)


def nominal_divider():
    return DividerFit(free_ps=30.0, logic_ps=35.0, win_rise_ps=35.0, win_fall_ps=35.0, slew_ps=12.0,
                      source="nominal numbers")


def arbiter_thresholds(sigma_ps):
    """Eight thresholds at the quantiles of sigma_T, for the erf transfer of the detector."""
    spread = NormalDist(0.0, sigma_ps)
    return [spread.inv_cdf((k + 0.5) / 8) for k in range(8)]


def nominal_detector():
    return DetectorFit(sigma_ps=3.0, offset_ps=0.0, source="nominal numbers")


# =============================================================================
# Start codes
# =============================================================================

def wrap(offset_ps):
    """A phase offset wrapped into [-T/2, T/2)."""
    return (offset_ps + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2


def loop_offset(line, input_ps, coarse, fine, pin="feedback"):
    """Fitted time of the feedback (or judged leaf) after the reference, wrapped, at the given codes."""
    tail = line.feedback_ps if pin == "feedback" else line.leaf_ps
    return wrap(input_ps + line.delay_ps(coarse, fine) + tail)


def start_codes(line, input_ps, target_ps=PERIOD_PS / 2, lowest_coarse=1):
    """(coarse, fine, offset) of the lowest codes that put the feedback within half a fine step of target_ps.

    The lowest coarse code is 1, so the coarse search has a return to code 0
    to make before its walk. Failing half a step, the nearest within a step."""
    best = None
    for coarse in range(lowest_coarse, 16):
        for fine in range(16):
            miss = abs(wrap(loop_offset(line, input_ps, coarse, fine) - target_ps))
            if best is None or miss < best[0] - 1e-9:
                best = (miss, coarse, fine)
        if best[0] <= line.fine_step_ps / 2:
            break
    miss, coarse, fine = best
    if miss > line.fine_step_ps:
        raise LoopError(f"no codes put the feedback within a fine step of {target_ps:+.2f} ps "
                        f"(best {miss:.2f} ps off)")
    return coarse, fine, loop_offset(line, input_ps, coarse, fine)


def first_alignment(line, input_ps):
    """Codes of the first period: the lowest delay above coarse 0, fine 0 at which the feedback turns on time or late.

    The coarse search walks up from coarse 0, fine 0, so an alignment at or
    below that delay is passed over for the next period."""
    positions = sorted(((line.delay_ps(c, f), c, f) for c in range(16) for f in range(16)))
    previous = None
    for _, coarse, fine in positions:
        offset = loop_offset(line, input_ps, coarse, fine)
        if previous is not None and previous < 0 <= offset:
            return coarse, fine
        previous = offset
    raise LoopError("the fitted line never aligns the feedback above coarse 0, fine 0")


def half_period_count(line):
    """CTRL.HALF_PERIOD of the fitted band: half a period in fine positions, as the band search measures it."""
    try:
        return bands.preset_half_period(line.coarse_step_ps, PERIOD_PS)
    except bands.BandError as error:
        raise LoopError(f"band {line.band}: {error}") from error


# =============================================================================
# Bridges
# =============================================================================
# A stand-in's output crosses mid-supply after its own Verilog delay plus the
# chain around it: the adc bridge fires at the first time point past its
# threshold plus its delay, d_cosim adds its own, and the dac bridge reaches
# mid-supply after half its ramp.

ADC_DELAY_PS = 1.0
COSIM_DELAY_PS = 1.0


# The adc bridge fires at its first time point past the threshold. At the
# settling run's 2 ps step the line input crossed it between time points, and
# the wait was a fixed 1.99 ps at tt and 0.10 ps at ss, set by where the steps
# fell, which put the stand-in line 0.6 ps slow at tt and 1.3 ps fast at ss.
# The pick follows the line input up through a steep curve, so that ngspice
# steps finely across its rise, and falls back slowly, so that its falls add
# few steps. Its rise feeds the stand-ins' rising edges.
RISE_PICK = """\
.subckt bench_rise_pick in out vdd vss
Bcurve curve vss V = v(vdd, vss) / (1 + exp(-20 * (v(in, vss) - v(vdd, vss) / 2)))
* 0.05 ps up and 20 ps down with the 0.05 pF node: the fall only has to end before the next rise
Bfollow out vss I = (v(out, vss) - v(curve, vss)) * (v(curve, vss) > v(out, vss) ? 1 : 0.0025)
Cpick out vss 0.05p
.ends bench_rise_pick
"""


def bridge_delay_ps(ramp_ps, time_point_ps=0.0):
    """Delay of the adc, d_cosim and dac chain around a stand-in."""
    return time_point_ps + ADC_DELAY_PS + COSIM_DELAY_PS + ramp_ps / 2


def edge_to_bridge(slew_ps):
    """dac_bridge ramp (0 to 100 %) for a 20 to 80 % edge."""
    return slew_ps / 0.6


def line_tables(line, time_point_ps):
    """(tap, out) delay tables of the stand-in, the bridge chain taken out of the output.

    The tap drives only the stand-in code flops, which sit in the same
    instance, so it keeps the fitted value less the adc's share."""
    chain = bridge_delay_ps(edge_to_bridge(line.slew_ps), time_point_ps)
    tap = [value - time_point_ps - ADC_DELAY_PS for value in line.tap_ps]
    fine = [value - chain + time_point_ps + ADC_DELAY_PS for value in line.fine_ps]
    if min(fine) + min(tap) <= 0 or min(tap) <= 0:
        raise LoopError("the bridge chain is longer than the line it stands for")
    return tap, fine


def divider_delays(divider, time_point_ps):
    """Stand-in divider delays with the bridge chain taken out."""
    inside = time_point_ps + ADC_DELAY_PS
    chain = bridge_delay_ps(edge_to_bridge(divider.slew_ps), time_point_ps)
    values = {"free_ps": divider.free_ps - inside, "logic_ps": divider.logic_ps - inside,
              "win_rise_ps": divider.win_rise_ps - chain, "win_fall_ps": divider.win_fall_ps - chain}
    if min(values.values()) <= 0:
        raise LoopError("the bridge chain is longer than the divider it stands for")
    return values


def _real_table(instance, table, values):
    return "\n".join(f"        {instance}.{table}[{index}] = {value:.4f};" for index, value in values)


def _stand_in_values(line, divider, retime, time_point_ps, bridged=True):
    if bridged:
        tap, fine = line_tables(line, time_point_ps)
        delays = divider_delays(divider, time_point_ps)
    else:
        tap, fine = line.tap_ps, line.fine_ps
        delays = {"free_ps": divider.free_ps, "logic_ps": divider.logic_ps, "win_rise_ps": divider.win_rise_ps,
                  "win_fall_ps": divider.win_fall_ps}
    return "\n".join([
        _real_table("u_line", "tap_ps", [(line.band * 16 + code, tap[code]) for code in range(16)]),
        _real_table("u_line", "fine_ps", [(line.band * 16 + code, fine[code]) for code in range(16)]),
        f"        u_div.free_ps     = {delays['free_ps']:.3f};",
        f"        u_div.logic_ps    = {delays['logic_ps']:.3f};",
        f"        u_div.win_rise_ps = {delays['win_rise_ps']:.3f};",
        f"        u_div.win_fall_ps = {delays['win_fall_ps']:.3f};",
        "        u_retime.clock_ps = 0.0;",
        f"        u_retime.q_ps     = {retime.latency_ps:.3f};"])


# =============================================================================
# Deck pieces
# =============================================================================

SIGNAL_BITS = ["band0", "band1", "coarse0", "coarse1", "coarse2", "coarse3",
               "fine0", "fine1", "fine2", "fine3", "load"]
ARBITERS = [f"arb{k}" for k in range(8)]

BRIDGES = """\
.model adc_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={adc:g}e-12 fall_delay={adc:g}e-12
.model dac_cell dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1e-15 t_rise=20e-12 t_fall=20e-12
.model dac_line dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1e-15 t_rise={line_edge:.4g}e-12 t_fall={line_edge:.4g}e-12
.model dac_div dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1e-15 t_rise={div_edge:.4g}e-12 t_fall={div_edge:.4g}e-12
"""


def bridges(line_edge=20.0, div_edge=20.0):
    return BRIDGES.format(adc=ADC_DELAY_PS, line_edge=line_edge, div_edge=div_edge)


# Bench drivers. The pair stands for the logic's output cell, and the clock
# driver for the reference's source impedance.
DRIVERS = f"""\
.subckt bench_drive in out vdd vss
Nn1 mid in  vss vss nmos_rvt l=20n nfin=3 {spice.junction(3)}    $ as the kit's INVx1
Np1 mid in  vdd vdd pmos_rvt l=20n nfin=3 {spice.junction(3)}    $ as the kit's INVx1
Nn2 out mid vss vss nmos_rvt l=20n nfin=3 {spice.junction(3)}    $ as the kit's INVx1
Np2 out mid vdd vdd pmos_rvt l=20n nfin=3 {spice.junction(3)}    $ as the kit's INVx1
Cmid mid vss {{cwire}}
Cout out vss {{cwire}}
.ends bench_drive

.subckt bench_clock in out vdd vss
Nn1 mid in  vss vss nmos_rvt l=20n nfin=4 {spice.junction(4)}    $ fan-out 3 to the second stage
Np1 mid in  vdd vdd pmos_rvt l=20n nfin=4 {spice.junction(4)}    $ fan-out 3 to the second stage
Nn2 out mid vss vss nmos_rvt l=20n nfin=12 {spice.junction(12)}  $ drives a receiver or the tree root
Np2 out mid vdd vdd pmos_rvt l=20n nfin=12 {spice.junction(12)}  $ drives a receiver or the tree root
Cmid mid vss {{cwire}}
Cout out vss {{cwire}}
.ends bench_clock
"""

# Gate loads for nets whose next stage is behavioural or left out: the clock
# buffer's output (the line gate's clock input, which matches the first coarse
# cell and tap 0 in fins, and the divider clock), the divider clock alone, and
# the code flops' clock input.
LOADS = f"""\
.subckt bench_buffer_load in vdd vss
Nn  vss in vss vss nmos_rvt l=20n nfin=27 {spice.junction(27)}    $ 10 line-gate + 17 divider n fins
Np  vdd in vdd vdd pmos_rvt l=20n nfin=23 {spice.junction(23)}    $ 10 line-gate + 13 divider p fins
.ends bench_buffer_load

.subckt bench_line_load in vdd vss
Nn  vss in vss vss nmos_rvt l=20n nfin=10 {spice.junction(10)}    $ first coarse cell and tap 0, n fins
Np  vdd in vdd vdd pmos_rvt l=20n nfin=10 {spice.junction(10)}    $ first coarse cell and tap 0, p fins
.ends bench_line_load

.subckt bench_divider_load in vdd vss
Nn  vss in vss vss nmos_rvt l=20n nfin=17 {spice.junction(17)}    $ divider clock gates, n side
Np  vdd in vdd vdd pmos_rvt l=20n nfin=13 {spice.junction(13)}    $ divider clock gates, p side
.ends bench_divider_load

.subckt bench_retime_load in vdd vss
Nn  vss in vss vss nmos_rvt l=20n nfin=2 {spice.junction(2)}      $ code flop clock input
Np  vdd in vdd vdd pmos_rvt l=20n nfin=2 {spice.junction(2)}      $ code flop clock input
.ends bench_retime_load
"""


# The supply ramps from zero because the latches of the detector and the
# divider give ngspice no operating point at full supply.
SUPPLY = "Vdd vdd 0 pwl(0 0 200p {vdd})"


# The last three levels of the tree, each a tree unit with its fan-out of
# four (one real, three as one gate load), end in a leaf loaded as the
# feedback leaf is, so that the reference pin carries the feedback's edge.
LEAF_EDGE = f"""\
.subckt bench_leaf_edge in out vdd vss
Nn2  l2  in  vss vss nmos_rvt l=20n nfin=2 {spice.junction(2)}    $ tree unit, level 2
Np2  l2  in  vdd vdd pmos_rvt l=20n nfin=2 {spice.junction(2)}    $ tree unit, level 2
Nl2n vss l2  vss vss nmos_rvt l=20n nfin=6 {spice.junction(6)}    $ three sibling units
Nl2p vdd l2  vdd vdd pmos_rvt l=20n nfin=6 {spice.junction(6)}    $ three sibling units
Cl2  l2  vss {{cwire}}
Nn3  l3  l2  vss vss nmos_rvt l=20n nfin=2 {spice.junction(2)}    $ tree unit, level 3
Np3  l3  l2  vdd vdd pmos_rvt l=20n nfin=2 {spice.junction(2)}    $ tree unit, level 3
Nl3n vss l3  vss vss nmos_rvt l=20n nfin=6 {spice.junction(6)}    $ three sibling leaves
Nl3p vdd l3  vdd vdd pmos_rvt l=20n nfin=6 {spice.junction(6)}    $ three sibling leaves
Cl3  l3  vss {{cwire}}
Nn4  out l3  vss vss nmos_rvt l=20n nfin=2 {spice.junction(2)}    $ tree unit, the leaf
Np4  out l3  vdd vdd pmos_rvt l=20n nfin=2 {spice.junction(2)}    $ tree unit, the leaf
Cl4  out vss {{cwire}}
Cs4  out vss {{0.9375f - 0.30f}}
.ends bench_leaf_edge
"""


def reference_source(delay_ps=400.0, through_tree=False):
    """Reference pulse with 15 ps edges into the bench clock driver.

    With through_tree the reference pin is driven through the tree's last
    levels, so that both receivers see the same input edge. A 3 ps reference
    edge against the tree's 20 ps moved the receivers' balance point by 5 ps."""
    high = PERIOD_PS / 2 - 15.0
    source = f"Vref_src ref_src 0 pulse(0 {{vdd}} {delay_ps:g}p 15p 15p {high:g}p {PERIOD_PS:g}p)\n"
    if through_tree:
        return source + LEAF_EDGE + ("Xref_drive ref_src ref_root vdd 0 bench_clock\n"
                                     "Xref_tree  ref_root ref vdd 0 bench_leaf_edge\n")
    return source + "Xref_drive ref_src ref vdd 0 bench_clock\n"


# rst_n and clk_bus come from the deck, so that the logic sees them as input
# events. An edge that the Verilog schedules itself can swallow an input that
# reaches d_cosim within its delay.
def logic_sources_deck(reset_ps):
    return "\n".join([
        "* rst_n and the 100 MHz bus clock",
        f"Vrst_n  rst_n   0 pwl(0 {{vdd}} 50p {{vdd}} 60p 0 {reset_ps:g}p 0 {reset_ps + 10:g}p {{vdd}})",
        "Vclk_bus clk_bus 0 pulse(0 {vdd} 2500p 20p 20p 4980p 10000p)"])


OPTIONS = "method=trap"
TIGHT_OPTIONS = "method=trap trtol=1 reltol=1e-4"


def _control(stop_ps, vectors, data_name, step_ps=1, stop_node=None):
    if stop_node:
        vectors = list(vectors) + [stop_node]
    saves = " ".join(f"v({vector})" for vector in vectors)
    stop = f"stop when v({stop_node}) > 0.35\n" if stop_node else ""
    return f"""\
.options {OPTIONS}
.control
save {saves}
{stop}tran {step_ps:g}p {stop_ps / 1000:g}n 0 {step_ps:g}p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {data_name} {saves}
quit
.endc
"""


# =============================================================================
# Runs
# =============================================================================

@dataclass
class Run:
    name: str
    deck: str
    vvp: Path
    vcd: Path
    waves: Path
    stop_ps: float
    behavioural_blocks: list = field(default_factory=list)
    library: dict = field(default_factory=dict)
    devices: int = 0


# The settling run stops this many pairs after lock is declared, unless its
# cycle count runs out first
AFTER_LOCK_PAIRS = 4


def settling_run(folder, logic, line, front, start, cycles, time_point_ps, reset_ps=1000.0, name="loop_settle"):
    """Line, divider and code flops as stand-ins in d_cosim, everything else on transistors."""
    stop_ps = reset_ps + cycles * CYCLE_PS
    arb_d = [f"{net}_d" for net in ARBITERS]
    inputs = ["clk_line_d", "clk_rise_d", "rst_n", "clk_bus"] + arb_d
    outputs = ["line_d", "win_d", "swap_d", "done_d"]

    top = f"""\
`timescale 1ps/1fs
module {name}_top (
{_port_list(inputs, outputs)}
);
    wire clk_free, clk_logic, swap, load, en, tap;
    wire [9:0] codes;
{_logic_common(logic, start, name)}
    assign arb = {{{", ".join(reversed(arb_d))}}};
    assign swap_d = swap;

    ce_retime_model u_retime (.clk(tap), .d({{band, coarse, fine}}), .load(load), .q(codes));
    ce_div8_model   u_div    (.clk(clk_rise_d), .en(en), .clk_free(clk_free), .clk_logic(clk_logic), .win(win_d));
    // Line gate. en is latched while the line input and its pick are both
    // low, so the stand-in line stops low while en is low and opens on a
    // whole period. The divider keeps the ungated clock.
    reg  line_open = 1'b0;
    always @(clk_line_d or clk_rise_d or en)
        if (!clk_line_d && !clk_rise_d) line_open = (en === 1'b1);
    wire line_gated = clk_line_d & line_open;
    wire rise_gated = clk_rise_d & line_open;

    ce_line_model   u_line   (.in(line_gated), .rise(rise_gated), .b0(codes[8]), .b1(codes[9]),
                              .s0(codes[4]), .s1(codes[5]), .s2(codes[6]), .s3(codes[7]),
                              .f0(codes[0]), .f1(codes[1]), .f2(codes[2]), .f3(codes[3]),
                              .tap(tap), .out(line_d));

    // The run ends {AFTER_LOCK_PAIRS} pairs after lock is declared
    integer pairs_locked = 0;
    reg     done = 1'b0;
    always @(posedge clk_logic)
        if (u_logic.lock_detect.locked !== 1'b1)
            pairs_locked <= 0;
        else if (swap) begin
            pairs_locked <= pairs_locked + 1;
            if (pairs_locked + 1 >= {AFTER_LOCK_PAIRS}) done <= 1'b1;
        end
    assign done_d = done;

    // Fitted values go in after the models' own defaults, and the code flops
    // hold the start codes from power-up
    initial begin
        #0.001;
{_stand_in_values(line, front.divider, front.retime, time_point_ps)}
        u_retime.q = {{2'd{start.band}, 4'd{_gray(start.coarse)}, 4'd{start.fine}}};
    end
endmodule
"""
    sources = [MODELS / f for f in ("ce_retime_model.v", "ce_div8_model.v", "ce_line_model.v")] + logic.sources
    vvp = compile_verilog(sources, top, folder, name)
    if _ports(top, f"{name}_top") != (inputs, outputs):
        raise LoopError(f"{name}: wrapper ports out of the d_cosim order")

    analog = ["* Receivers, buffers and their loads",
              "Xrx_ref   ref     ref_rx   vdd 0 ce_rx",
              "Xrx_fb    fb      fb_rx    vdd 0 ce_rx",
              "Xbuf_ref  ref_rx  line_in  vdd 0 ce_clkbuf",
              "Xbuf_fb   fb_rx   dummy    vdd 0 ce_clkbuf",
              "Xload_ref line_in vdd 0 bench_buffer_load",
              "Xload_fb  dummy   vdd 0 bench_buffer_load",
              "",
              "* Phase detector",
              "Xswitch   ref_rx fb_rx swap c1 c2 vdd 0 ce_interchange",
              "Xgate     c1 c2 win g1 g2 vdd 0 ce_edge_gate",
              "Xstdc     g1 g2 " + " ".join(ARBITERS) + " vdd 0 ce_stdc",
              "",
              "* Output buffer and tree",
              "Xout      line_out clk_out vdd 0 ce_out_buf",
              "Xtree     clk_out  fb leaf vdd 0 ce_tree_replica",
              "",
              "* Swap through a logic output cell",
              "Aswap_dac [swap_d] [swap_cell] dac_cell",
              "Xswap_drive swap_cell swap vdd 0 bench_drive",
              "",
              "* Bridges of the stand-ins",
              "Xpick     line_in line_rise vdd 0 bench_rise_pick",
              "Aclk_adc [line_in line_rise rst_n clk_bus] [clk_line_d clk_rise_d rst_n_d clk_bus_d] adc_logic",
              "Aline_dac [line_d] [line_out] dac_line",
              "Awin_dac [win_d] [win] dac_div",
              "Adone_dac [done_d] [done] dac_cell",
              f"Aarb_adc [{' '.join(ARBITERS)}] [{' '.join(arb_d)}] adc_logic",
              f"Alogic [clk_line_d clk_rise_d rst_n_d clk_bus_d {' '.join(arb_d)}] [{' '.join(outputs)}] loop_logic",
              f'.model loop_logic d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay={COSIM_DELAY_PS:g}e-12']

    deck = "\n".join([
        "* loop_settle -- stand-in line, divider and code flops, transistor detector and tree",
        "__INCLUDES__",
        "__PARENTS__",
        SUPPLY,
        reference_source(through_tree=True),
        logic_sources_deck(reset_ps),
        DRIVERS, LOADS, RISE_PICK,
        "\n".join(analog),
        bridges(line_edge=edge_to_bridge(line.slew_ps), div_edge=edge_to_bridge(front.divider.slew_ps)),
        _control(stop_ps, ["ref", "fb", "leaf", "line_in", "line_out", "win"] + ARBITERS, f"{name}.dat",
                 SETTLE_STEP_PS, stop_node="done"),
        ".end", ""])
    run = Run(name=name, deck=deck, vvp=vvp, vcd=Path(folder) / f"{name}.vcd", waves=Path(folder) / f"{name}.dat",
              stop_ps=stop_ps)
    run.behavioural_blocks = ["ce_line_gate", "ce_coarse_line", "ce_tap_mux", "ce_fine_line", "ce_code_retime",
                              "ce_div8"]
    return run


# Tap-mux pairs, and so select latches, at levels 0 to 3
MUX_PAIRS = (8, 4, 2, 1)


def latch_nodes(level, pair, prefix="xmux"):
    """Latched select and complement of a tap-mux pair."""
    if not (0 <= level < len(MUX_PAIRS) and 0 <= pair < MUX_PAIRS[level]):
        raise LoopError(f"the tap mux has no pair {pair} at level {level}")
    return (f"{prefix}.s{level}_{pair}", f"{prefix}.s{level}b_{pair}")


def shadow_nodes(level, pair, prefix="xmux"):
    """Shadow latch node and its complement of a tap-mux pair."""
    if not (0 <= level < len(MUX_PAIRS) and 0 <= pair < MUX_PAIRS[level]):
        raise LoopError(f"the tap mux has no pair {pair} at level {level}")
    return (f"{prefix}.xl{level}_{pair}.x", f"{prefix}.xl{level}_{pair}.xb")


def latch_states(coarse, vdd, prefix="xdll.xmux"):
    """.ic line that starts every tap-mux select latch at the select that a walk to coarse leaves in it.

    A walk of one step a load loads every latch of a level whenever its bit
    changes, while a run that powers up at coarse keeps a latch whose pair
    has no window at its power-up value."""
    if not 0 <= coarse <= 15:
        raise LoopError(f"coarse code {coarse} out of range")
    code = _gray(coarse)
    terms = []
    for level, pairs in enumerate(MUX_PAIRS):
        bit = (code >> level) & 1
        for pair in range(pairs):
            for select, complement in (latch_nodes(level, pair, prefix), shadow_nodes(level, pair, prefix)):
                terms += [f"v({select})={bit * vdd:g}", f"v({complement})={(1 - bit) * vdd:g}"]
    return ".ic " + " ".join(terms)


def retime_states(start, vdd, prefix="xdll.xretime"):
    """.ic line that starts the code flops at the start codes.

    With the line stopped until en rises, the flops' clock does not run
    before the first detection, so they must already hold the codes. The
    load synchroniser is left to settle: with its nodes set as well, the ff
    run found no transient solution at its first step, and a load that it
    may pass at the start carries the same codes."""
    if not (0 <= start.band <= 3 and 0 <= start.coarse <= 15 and 0 <= start.fine <= 15):
        raise LoopError(f"start codes {start.band}/{start.coarse}/{start.fine} out of range")
    code = _gray(start.coarse)
    bits = {"b0": start.band & 1, "b1": start.band >> 1 & 1}
    bits.update({f"s{k}": code >> k & 1 for k in range(4)})
    bits.update({f"f{k}": start.fine >> k & 1 for k in range(4)})
    terms = []
    for bit, value in bits.items():
        terms += [f"v({prefix}.x_{bit})={value * vdd:g}", f"v({prefix}.xb_{bit})={(1 - value) * vdd:g}"]
    return ".ic " + " ".join(terms)


def ten_cycle_run(folder, logic, start, cycles, stop_ps, vdd, reset_ps=300.0):
    """The whole transistor deck with the logic in d_cosim, started at the settled codes and filter state.

    The run ends at the clock edge that reads the last of cycles
    detections, or at stop_ps."""
    name = "loop_ten"
    arb_d = [f"{net}_d" for net in ARBITERS]
    code_d = [f"{bit}_d" for bit in SIGNAL_BITS]
    inputs = ["clk_logic_d", "clk_free_d", "rst_n", "clk_bus"] + arb_d
    outputs = ["swap_d"] + code_d + ["en_d", "done_d"]
    top = f"""\
`timescale 1ps/1fs
module {name}_top (
{_port_list(inputs, outputs)}
);
    wire swap, load, en, clk_logic, clk_free;
{_logic_common(logic, start, name)}
    assign clk_logic = clk_logic_d;
    assign clk_free = clk_free_d;
    assign arb = {{{", ".join(reversed(arb_d))}}};
    assign swap_d = swap;
    assign en_d = en;
    assign load_d = load;
    assign {{band1_d, band0_d}} = band;
    assign {{coarse3_d, coarse2_d, coarse1_d, coarse0_d}} = coarse;
    assign {{fine3_d, fine2_d, fine1_d, fine0_d}} = fine;

    integer edges = 0;
    reg     done = 1'b0;
    always @(posedge clk_logic) begin
        edges <= edges + 1;
        if (edges + 1 >= {cycles + 1}) done <= 1'b1;
    end
    assign done_d = done;
endmodule
"""
    vvp = compile_verilog(logic.sources, top, folder, name)
    if _ports(top, f"{name}_top") != (inputs, outputs):
        raise LoopError(f"{name}: wrapper ports out of the d_cosim order")
    drives = ["swap"] + SIGNAL_BITS + ["en"]
    arbs = " ".join(ARBITERS)
    done = ["Adone_dac [done_d] [done] dac_cell"]
    # rst_n of the analog top is tied inactive: the run starts in the middle
    # of operation, with the code flops and select latches at the settled
    # codes by initial conditions, as a walk there would leave them
    analog = [f"Xdll ref fb en vdd clk_out clk_free clk_logic {arbs} swap " + " ".join(SIGNAL_BITS) + " vdd 0 ce_dll",
              "Xtree clk_out fb leaf vdd 0 ce_tree_replica",
              "",
              "* Logic outputs through their output cells"]
    analog += [f"A{net}_dac [{net}_d] [{net}_cell] dac_cell" for net in drives]
    analog += [f"X{net}_drive {net}_cell {net} vdd 0 bench_drive" for net in drives]
    analog += ["", f"Alogic_adc [clk_logic clk_free rst_n clk_bus {arbs}] "
                   f"[clk_logic_d clk_free_d rst_n_d clk_bus_d {' '.join(arb_d)}] adc_logic",
               f"Alogic [clk_logic_d clk_free_d rst_n_d clk_bus_d {' '.join(arb_d)}] [{' '.join(outputs)}] loop_logic",
               f'.model loop_logic d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay={COSIM_DELAY_PS:g}e-12']
    analog += done
    deck = "\n".join([
        "* loop_ten -- whole transistor deck, logic in d_cosim",
        "__INCLUDES__",
        "__PARENTS__",
        SUPPLY,
        reference_source(through_tree=True),
        logic_sources_deck(reset_ps),
        DRIVERS,
        "\n".join(analog),
        bridges(),
        "* Select latches and code flops as the walk to the settled code left them",
        latch_states(start.coarse, vdd),
        retime_states(start, vdd),
        _control(stop_ps, ["ref", "fb", "leaf", "clk_free", "clk_logic", "xdll.win"] + ARBITERS, f"{name}.dat",
                 stop_node="done"),
        ".end", ""])
    run = Run(name=name, deck=deck, vvp=vvp, vcd=Path(folder) / f"{name}.vcd", waves=Path(folder) / f"{name}.dat",
              stop_ps=stop_ps)
    return run


# =============================================================================
# Bridge self-check
# =============================================================================
# A known Verilog delay between an adc and a dac bridge, with no kit device,
# must come back out of the analog edges once the chain is taken out.

# The check runs at a 0.25 ps step, where the adc's wait for its first time
# point past the threshold stays under 0.2 ps. At the settling run's 2 ps step
# it reached 1.5 ps on a straight 15 ps ramp, so the run checks its own line.
CHECK_DELAY_PS = 37.25
CHECK_RAMP_PS = 20.0
CHECK_STEP_PS = 0.25


def bridge_check_deck(vvp_name, step_ps=CHECK_STEP_PS, data_name="bridge_check.dat", pick=False,
                      options=OPTIONS):
    """The check deck; with pick the adc reads the rising-edge pick, as the settling run's stand-ins do."""
    adc_in = "pick" if pick else "in"
    return "\n".join([
        "* bridge_check -- known Verilog delay through the bridges",
        "Vdd vdd 0 0.7",
        "Vin in 0 pulse(0 0.7 100p 15p 15p 110p 250p)",
        "Rin in 0 1k",
        RISE_PICK + "Xpick in pick vdd 0 bench_rise_pick" if pick else "",
        f"Ain_adc [{adc_in}] [in_d] adc_check",
        f"Adelay [in_d] [out_d] delay_model",
        f'.model delay_model d_cosim simulation="ivlng" sim_args=["{vvp_name}"] delay={COSIM_DELAY_PS:g}e-12',
        "Aout_dac [out_d] [out] dac_check",
        "Rout out 0 1k",
        f".model adc_check adc_bridge in_low=0.35 in_high=0.35 rise_delay={ADC_DELAY_PS:g}e-12 "
        f"fall_delay={ADC_DELAY_PS:g}e-12",
        f".model dac_check dac_bridge out_low=0 out_high=0.7 out_undef=0.35 input_load=1e-15 "
        f"t_rise={CHECK_RAMP_PS:g}e-12 t_fall={CHECK_RAMP_PS:g}e-12",
        _control(3000.0, ["in", "out"], data_name, step_ps).replace(f".options {OPTIONS}\n",
                                                                     f".options {options}\n"),
        ".end", ""])


def bridge_check_verilog(name="bridge_check"):
    return f"""\
`timescale 1ps/1fs
module {name}_top (
    input  wire in_d,
    output wire out_d
);
    ce_delay_model u_delay (.in(in_d), .out(out_d));
    initial u_delay.delay_ps = {CHECK_DELAY_PS};
endmodule
"""


def bridge_check_edges(data, directions=("rise", "fall"), level=0.35):
    """Verilog delay recovered from each pair of analog edges of the check run."""
    t_in, v_in = data["in"]
    t_out, v_out = data["out"]
    found = []
    for direction in directions:
        entries = waves.crossings(t_in, v_in, level, direction)
        exits = waves.crossings(t_out, v_out, level, direction)
        if entries.size < 3 or exits.size < 3:
            raise LoopError("the bridge check shows too few edges")
        for entry in entries:
            later = exits[exits > entry]
            if later.size and later[0] - entry < PERIOD_PS / 2:
                found.append(later[0] - entry - bridge_delay_ps(CHECK_RAMP_PS))
    if len(found) < 3 * len(directions):
        raise LoopError("the bridge check pairs too few edges")
    return np.array(found)


def bridge_check_recover(data, level=0.35):
    """Mean Verilog delay recovered from the analog edges of the check run, both edges."""
    return float(np.mean(bridge_check_edges(data, level=level)))


# =============================================================================
# Behavioural deck
# =============================================================================

def behavioural_run(folder, logic, line, divider, detector, start, cycles, delays, reset_ps=1000.0):
    """Every block a Verilog model, with only the reference and the logic's clocks analog."""
    name = "loop_behavioural"
    stop_ps = reset_ps + cycles * CYCLE_PS
    retime = RetimeFit(latency_ps=60.0, source="nominal numbers")
    top = f"""\
`timescale 1ps/1fs
module {name}_top (
    input  wire ref_pin,
    input  wire rst_n,
    input  wire clk_bus,
    output wire fb_pin
);
    wire ref_rx, fb_rx, line_in, tap, line_out, clk_out, dummy;
    wire clk_free, clk_logic, win, swap, load, en;
    wire [9:0] codes;
{_logic_common(logic, start, name)}
    ce_delay_model  u_rx_ref  (.in(ref_pin),  .out(ref_rx));
    ce_delay_model  u_rx_fb   (.in(fb_pin),   .out(fb_rx));
    ce_delay_model  u_buf_ref (.in(ref_rx),   .out(line_in));
    ce_delay_model  u_buf_fb  (.in(fb_rx),    .out(dummy));
    ce_delay_model  u_out     (.in(line_out), .out(clk_out));
    ce_delay_model  u_tree    (.in(clk_out),  .out(fb_pin));
    ce_stdc_model   u_stdc    (.a(ref_rx), .b(fb_rx), .swap(swap), .win(win), .q(arb));
    ce_div8_model   u_div     (.clk(line_in), .en(en), .clk_free(clk_free), .clk_logic(clk_logic), .win(win));
    ce_retime_model u_retime  (.clk(tap), .d({{band, coarse, fine}}), .load(load), .q(codes));
    ce_line_model   u_line    (.in(line_in), .rise(line_in), .b0(codes[8]), .b1(codes[9]),
                               .s0(codes[4]), .s1(codes[5]), .s2(codes[6]), .s3(codes[7]),
                               .f0(codes[0]), .f1(codes[1]), .f2(codes[2]), .f3(codes[3]),
                               .tap(tap), .out(line_out));

    // Fitted values go in after the models' own defaults
    initial begin
        #0.001;
{_stand_in_values(line, divider, retime, 0.0, bridged=False)}
        u_retime.q = {{2'd{start.band}, 4'd{_gray(start.coarse)}, 4'd{start.fine}}};
        u_rx_ref.delay_ps  = {delays['rx']:.3f};
        u_rx_fb.delay_ps   = {delays['rx']:.3f};
        u_buf_ref.delay_ps = {delays['clkbuf']:.3f};
        u_buf_fb.delay_ps  = {delays['clkbuf']:.3f};
        u_out.delay_ps     = {delays['out_buf']:.3f};
        u_tree.delay_ps    = {delays['tree']:.3f};
        u_stdc.offset_ps   = {detector.offset_ps:.3f};
{_real_table("u_stdc", "threshold_ps", enumerate(arbiter_thresholds(detector.sigma_ps)))}
    end
endmodule
"""
    sources = [MODELS / f for f in ("ce_delay_model.v", "ce_stdc_model.v", "ce_div8_model.v",
                                    "ce_retime_model.v", "ce_line_model.v")] + logic.sources
    vvp = compile_verilog(sources, top, folder, name)
    deck = f"""\
* loop_behavioural -- every block a Verilog model
__INCLUDES__
Vdd vdd 0 {{vdd}}
Vref ref 0 pulse(0 {{vdd}} 100p 15p 15p {PERIOD_PS / 2 - 15:g}p {PERIOD_PS:g}p)
{logic_sources_deck(reset_ps)}
Aref [ref rst_n clk_bus] [ref_d rst_n_d clk_bus_d] adc_logic
Alogic [ref_d rst_n_d clk_bus_d] [fb_d] loop_logic
.model loop_logic d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay={COSIM_DELAY_PS:g}e-12
Afb [fb_d] [fb] dac_cell
{bridges()}
.options method=trap
.tran 1p {stop_ps / 1000:g}n 0 1p
.meas tran fb_last when v(fb)={{vdd/2}} rise=last
.end
"""
    return Run(name=name, deck=deck, vvp=vvp, vcd=Path(folder) / f"{name}.vcd", waves=Path(),
               stop_ps=stop_ps,
               behavioural_blocks=["ce_rx (2)", "ce_clkbuf (2)", "ce_interchange", "ce_edge_gate", "ce_stdc",
                                   "ce_div8", "ce_code_retime", "ce_coarse_line", "ce_tap_mux", "ce_fine_line",
                                   "ce_out_buf", "ce_tree_replica"])
