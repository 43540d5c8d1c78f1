# =============================================================================
# loop.py -- closed-loop decks and their measurements
# =============================================================================

import re
import subprocess
from statistics import NormalDist
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from chosenedge import waves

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

# Width of the filter's signed step output (rtl/ce_filter.sv)
STEP_BITS = 2
PAIR_PS = 2 * CYCLE_PS

# Updates are judged only where the pins' phase error is outside the
# detector's own offset row, because inside it either sign is correct.
DEAD_BAND_PS = 1.0


class LoopError(RuntimeError):
    pass


# =============================================================================
# VCD reading
# =============================================================================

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

    signals = {}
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


def dither_pp(reference_rises, feedback_rises, start_ps, stop_ps):
    """Peak-to-peak phase error over a window."""
    _, offsets = phase_offsets(reference_rises, feedback_rises, start_ps, stop_ps)
    if offsets.size < 2:
        raise LoopError("dither needs two feedback edges or more")
    return float(np.max(offsets) - np.min(offsets))


def divider_count(reference_rises, clk_free_rises, clk_logic_rises, win_rises, win_falls, start_ps):
    """Checks of the count of 8 after start_ps: a list of failures, empty when all hold."""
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
        edge = np.count_nonzero((reference > first - PERIOD_PS / 2) & (reference < inside[0])) - 1
        if edge != 4:
            failures.append(f"win: rises after reference edge {edge} of its cycle, not 4")
        after = falls[falls > inside[0]]
        if after.size == 0 or abs(after[0] - inside[0] - PERIOD_PS) > PERIOD_PS / 4:
            failures.append(f"win: pulse at {inside[0]:.0f} ps is not one reference period wide")
    return failures


def update_signs(update_times, update_steps, detection_times, detection_errors, latency_ps=PERIOD_PS * 3):
    """(judged, wrong) over the filter updates.

    An update at time t is judged against the detections of the pair that
    ended at least latency_ps before it. A late feedback (positive error)
    calls for a negative step."""
    detections = np.asarray(detection_times, dtype=float)
    errors = np.asarray(detection_errors, dtype=float)
    if detections.shape != errors.shape:
        raise LoopError("detection times and errors differ in length")
    if len(update_times) != len(update_steps):
        raise LoopError("update times and steps differ in length")
    judged = wrong = 0
    for time, step in zip(update_times, update_steps):
        if step == 0:
            continue
        pair = errors[detections <= time - latency_ps][-2:]
        if pair.size < 2:
            continue
        if np.all(pair > DEAD_BAND_PS) or np.all(pair < -DEAD_BAND_PS):
            judged += 1
            if np.sign(step) != -np.sign(pair[0]):
                wrong += 1
    return judged, wrong


def accumulator_updates(fraction, step, fraction_bits):
    """(times, changes) of the filter accumulator in units of 2^-fraction_bits fine codes.

    The accumulator is the fraction register plus the whole codes it hands
    to the sequencer, so a change is the new fraction less the old plus the
    step that left at the same clock edge."""
    times, values = fraction
    numbers = vcd_integers(values)
    out_times, changes = [], []
    for index in range(1, len(times)):
        old, new = numbers[index - 1], numbers[index]
        if old is None or new is None:
            continue
        before = vcd_level_at(step, times[index] - 1e-3)
        if before is None or any(bit in "xz" for bit in before):
            raise LoopError(f"filter step unknown at {times[index]:.0f} ps")
        whole = vcd_integers([before], signed=True, width=STEP_BITS)[0]
        out_times.append(times[index])
        changes.append(new - old + (whole << fraction_bits))
    return np.array(out_times), np.array(changes)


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
# Logic sources
# =============================================================================

@dataclass
class Logic:
    module: str
    sources: list
    inputs: list
    outputs: list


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

    @property
    def coarse_step_ps(self):
        return (self.tap_ps[-1] - self.tap_ps[0]) / (len(self.tap_ps) - 1)


@dataclass
class DividerFit:
    free_ps: float
    logic_ps: float
    win_rise_ps: float
    win_fall_ps: float
    slew_ps: float
    source: str


@dataclass
class DetectorFit:
    sigma_ps: float
    offset_ps: float
    source: str


FIT_WINDOW_PS = 750.0
FIT_START_PS = 1000.0
FIT_NODES = ["line_in"] + [f"t{k}" for k in range(1, 16)] + ["tap", "line_out", "clk_out"]


def _gray(code):
    return code ^ (code >> 1)


def _pwl_steps(values):
    points = ["0", "{vdd}" if values[0] else "0"]
    for index in range(1, len(values)):
        if values[index] == values[index - 1]:
            continue
        start = FIT_START_PS + index * FIT_WINDOW_PS
        before = "{vdd}" if values[index - 1] else "0"
        after = "{vdd}" if values[index] else "0"
        points += [f"{start - 15.0:g}p", before, f"{start:g}p", after]
    return points


def line_fit_deck(band):
    """Coarse code k and fine code k in window k, loaded as in the top."""
    codes = list(range(16))
    bits = {f"s{k}": [(_gray(code) >> k) & 1 for code in codes] for k in range(4)}
    bits.update({f"f{k}": [(code >> k) & 1 for code in codes] for k in range(4)})
    bits.update({"b0": [band & 1] * 16, "b1": [(band >> 1) & 1] * 16})
    sources = "".join(f"V{name}_src {name}_src 0 pwl({' '.join(_pwl_steps(values))})\n"
                      f"X{name}_drive {name}_src {name} vdd 0 bench_drive\n" for name, values in bits.items())
    taps = " ".join(f"t{k}" for k in range(1, 16))
    stop_ps = FIT_START_PS + 16 * FIT_WINDOW_PS
    return stop_ps, "\n".join([
        "* loop_fit_line -- line delays per code at one band",
        "__INCLUDES__",
        "__PARENTS__",
        SUPPLY,
        reference_source(),
        DRIVERS,
        "Xbuf      ref     line_in  vdd 0 ce_clkbuf",
        "Ndiv_n    vss     line_in  vss vss nmos_rvt l=20n nfin=12",
        "Ndiv_p    vdd     line_in  vdd vdd pmos_rvt l=20n nfin=12",
        f"Xcoarse   line_in line_in {taps} b0 b1 vdd 0 ce_coarse_line",
        f"Xmux      line_in {taps} s0 s1 s2 s3 tap vdd 0 ce_tap_mux",
        "Nretime_n vss     tap      vss vss nmos_rvt l=20n nfin=2",
        "Nretime_p vdd     tap      vdd vdd pmos_rvt l=20n nfin=2",
        "Xfine     tap     line_out f0 f1 f2 f3 b0 b1 vdd 0 ce_fine_line",
        "Xout      line_out clk_out vdd 0 ce_out_buf",
        "Xtree     clk_out fb leaf  vdd 0 ce_tree_replica",
        sources,
        _control(stop_ps, FIT_NODES, "loop_fit_line.dat"),
        ".end", ""])


def _first_after(edges, time):
    later = edges[edges > time]
    if later.size == 0 or later[0] - time >= PERIOD_PS:
        raise LoopError(f"no edge within a period after {time:.0f} ps")
    return later[0]


def _slew(t, v, edge, vdd):
    """20 to 80 % time of the rising edge that crosses half supply at edge."""
    window = (t > edge - PERIOD_PS / 4) & (t < edge + PERIOD_PS / 4)
    low = waves.crossings(t[window], v[window], 0.2 * vdd, "rise")
    high = waves.crossings(t[window], v[window], 0.8 * vdd, "rise")
    if low.size != 1 or high.size != 1:
        raise LoopError(f"no clean rising edge at {edge:.0f} ps")
    return float(high[0] - low[0])


def line_fit(data, band, vdd, source):
    """LineFit from the fit run's waveforms (name -> (t in ps, v)).

    The fine line's output edge slows as units switch in, and the output buffer's delay grows with it. The stand-in
    drives the real buffer with one fixed edge, so each fine delay is taken at the buffer's output, less the buffer's
    own delay at fine 0, and the stand-in's edge is the fine-0 edge.
    """
    rises = {name: waves.crossings(t, v, vdd / 2, "rise") for name, (t, v) in data.items()}
    tap_ps, fine_ps, slews, tap_slews, buffer_ps = [], [], [], [], []
    for code in range(16):
        start = FIT_START_PS + code * FIT_WINDOW_PS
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
        if buffered > start + FIT_WINDOW_PS:
            raise LoopError(f"code {code} leaves the line after its window")
        tap_ps.append(tap - edge)
        buffer_ps.append(buffered - out)
        fine_ps.append(buffered - tap - buffer_ps[0])
        tap_slews.append(_slew(*data["tap"], tap, vdd))
        slews.append(_slew(*data["line_out"], out, vdd))
    return LineFit(band=band, tap_ps=tap_ps, fine_ps=fine_ps, slew_ps=float(slews[0]),
                   tap_slew_ps=float(np.mean(tap_slews)), source=source)


def nominal_line(band=1):
    step = 21.0
    return LineFit(band=band, tap_ps=[30.0 + step * k for k in range(16)],
                   fine_ps=[18.0 + 1.27 * step / 15 * k for k in range(16)],
                   slew_ps=14.0, tap_slew_ps=14.0, source="nominal numbers")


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
# Deck pieces
# =============================================================================

SIGNAL_BITS = ["band0", "band1", "coarse0", "coarse1", "coarse2", "coarse3",
               "fine0", "fine1", "fine2", "fine3", "load"]

BRIDGES = """\
.model adc_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12
.model dac_cell dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1e-15 t_rise=20e-12 t_fall=20e-12
.model dac_line dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1e-15 t_rise={line_edge:.4g}e-12 t_fall={line_edge:.4g}e-12
.model dac_tap dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1e-15 t_rise={tap_edge:.4g}e-12 t_fall={tap_edge:.4g}e-12
.model dac_div dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1e-15 t_rise={div_edge:.4g}e-12 t_fall={div_edge:.4g}e-12
"""

# Bench drivers. The pair stands for the logic's output cell, and the clock
# driver for the reference's source impedance.
DRIVERS = """\
.subckt bench_drive in out vdd vss
Nn1 mid in  vss vss nmos_rvt l=20n nfin=3    $ as the kit's INVx1
Np1 mid in  vdd vdd pmos_rvt l=20n nfin=3    $ as the kit's INVx1
Nn2 out mid vss vss nmos_rvt l=20n nfin=3    $ as the kit's INVx1
Np2 out mid vdd vdd pmos_rvt l=20n nfin=3    $ as the kit's INVx1
Cmid mid vss {cwire}
Cout out vss {cwire}
.ends bench_drive

.subckt bench_clock in out vdd vss
Nn1 mid in  vss vss nmos_rvt l=20n nfin=4    $ fan-out 3 to the second stage
Np1 mid in  vdd vdd pmos_rvt l=20n nfin=4    $ fan-out 3 to the second stage
Nn2 out mid vss vss nmos_rvt l=20n nfin=12   $ drives a receiver or the tree root
Np2 out mid vdd vdd pmos_rvt l=20n nfin=12   $ drives a receiver or the tree root
Cmid mid vss {cwire}
Cout out vss {cwire}
.ends bench_clock
"""


# The supply ramps from zero because the latches of the detector and the
# divider give ngspice no operating point at full supply.
SUPPLY = "Vdd vdd 0 pwl(0 0 200p {vdd})"


def edge_to_bridge(slew_ps):
    """dac_bridge ramp (0 to 100 %) for a 20 to 80 % edge."""
    return slew_ps / 0.6


def reference_source(delay_ps=400.0, through_tree=False):
    """Reference pulse with 15 ps edges into the bench clock driver.

    With through_tree the reference pin is driven by a copy of the tree, so
    that both receivers see the same input edge. A 3 ps reference edge against
    the tree's 20 ps moved the receivers' balance point by 5 ps."""
    high = PERIOD_PS / 2 - 15.0
    source = f"Vref_src ref_src 0 pulse(0 {{vdd}} {delay_ps:g}p 15p 15p {high:g}p {PERIOD_PS:g}p)\n"
    if through_tree:
        return source + ("Xref_drive ref_src ref_root vdd 0 bench_clock\n"
                         "Xref_tree  ref_root ref ref_leaf vdd 0 ce_tree_replica\n")
    return source + "Xref_drive ref_src ref vdd 0 bench_clock\n"


def _real_table(instance, table, values):
    return "\n".join(f"        {instance}.{table}[{index}] = {value:.4f};" for index, value in values)


def _line_tables(instance, line):
    entries_tap = [(line.band * 16 + code, line.tap_ps[code]) for code in range(16)]
    entries_fine = [(line.band * 16 + code, line.fine_ps[code]) for code in range(16)]
    return _real_table(instance, "tap_ps", entries_tap) + "\n" + _real_table(instance, "fine_ps", entries_fine)


def _fitted_line_and_divider(line, divider):
    return "\n".join([
        _line_tables("u_line", line),
        f"        u_div.free_ps  = {divider.free_ps:.3f};",
        f"        u_div.logic_ps = {divider.logic_ps:.3f};",
        f"        u_div.win_rise_ps = {divider.win_rise_ps:.3f};",
        f"        u_div.win_fall_ps = {divider.win_fall_ps:.3f};"])


def _port_list(inputs, outputs):
    """Wrapper ports in the order of the d_cosim vectors, which bind by position."""
    lines = [f"    input  wire {net}" for net in inputs] + [f"    output wire {net}" for net in outputs]
    return ",\n".join(lines)


def _logic_instance(logic, connections):
    """Named connections of the logic, with other inputs tied low and clk_bus at 100 MHz."""
    lines = []
    for port in logic.inputs + logic.outputs:
        if port in connections:
            lines.append(f"        .{port}({connections[port]})")
        elif port == "clk_bus":
            lines.append("        .clk_bus(clk_bus)")
        elif port in logic.inputs:
            lines.append(f"        .{port}('0)")
        else:
            lines.append(f"        .{port}()")
    return f"    {logic.module} u_logic (\n" + ",\n".join(lines) + "\n    );\n"


def _logic_common(logic, presets, reset_ps, name):
    return f"""\
    reg  rst_n   = 1'b1;
    reg  clk_bus = 1'b0;
    wire [1:0] band;
    wire [3:0] coarse, fine;
    wire [7:0] arb;
    wire locked, lol;

    always #5000 clk_bus = ~clk_bus;

    initial begin
        $dumpfile("{name}.vcd");
        $dumpvars(0, u_logic);
        $dumpvars(1, {name}_top);
        #10 rst_n = 1'b0;
        #({reset_ps:.1f}) rst_n = 1'b1;
    end
""" + _logic_instance(logic, {
        "clk_logic": "clk_logic", "clk_free": "clk_free", "rst_n": "rst_n", "arb": "arb",
        "preset_band": f"2'd{presets['band']}", "preset_track": f"1'b{presets['track']}",
        "preset_coarse": f"4'd{presets['coarse']}", "preset_fine": f"4'd{presets['fine']}",
        "swap": "swap", "band": "band", "coarse": "coarse", "fine": "fine", "load": "load",
        "en": "en", "locked": "locked", "lol": "lol"})


def _code_outputs():
    return """\
    assign load_d = load;
    assign {band1_d, band0_d} = band;
    assign {coarse3_d, coarse2_d, coarse1_d, coarse0_d} = coarse;
    assign {fine3_d, fine2_d, fine1_d, fine0_d} = fine;
"""


# =============================================================================
# Behavioural deck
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


def behavioural_run(folder, logic, line, divider, detector, presets, cycles, delays):
    """Every block a Verilog model, with only the reference source analog."""
    name = "loop_behavioural"
    reset_ps = 1000.0
    stop_ps = reset_ps + cycles * CYCLE_PS
    top = f"""\
`timescale 1ps/1fs
module {name}_top (
    input  wire ref_pin,
    output wire fb_pin
);
    wire ref_rx, fb_rx, line_in, tap, line_out, clk_out, dummy;
    wire clk_free, clk_logic, win, swap, load, en;
    wire [9:0] codes;
{_logic_common(logic, presets, reset_ps, name)}
    ce_delay_model  u_rx_ref  (.in(ref_pin),  .out(ref_rx));
    ce_delay_model  u_rx_fb   (.in(fb_pin),   .out(fb_rx));
    ce_delay_model  u_buf_ref (.in(ref_rx),   .out(line_in));
    ce_delay_model  u_buf_fb  (.in(fb_rx),    .out(dummy));
    ce_delay_model  u_out     (.in(line_out), .out(clk_out));
    ce_delay_model  u_tree    (.in(clk_out),  .out(fb_pin));
    ce_stdc_model   u_stdc    (.a(ref_rx), .b(fb_rx), .swap(swap), .win(win), .q(arb));
    ce_div8_model   u_div     (.clk(line_in), .en(en), .clk_free(clk_free), .clk_logic(clk_logic), .win(win));
    ce_retime_model u_retime  (.clk(tap), .d({{band, coarse, fine}}), .load(load), .q(codes));
    ce_line_model   u_line    (.in(line_in), .b0(codes[8]), .b1(codes[9]),
                               .s0(codes[4]), .s1(codes[5]), .s2(codes[6]), .s3(codes[7]),
                               .f0(codes[0]), .f1(codes[1]), .f2(codes[2]), .f3(codes[3]),
                               .tap(tap), .out(line_out));

    // Fitted values go in after the models' own defaults
    initial begin
        #0.001;
{_fitted_line_and_divider(line, divider)}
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
Aref [ref] [ref_d] adc_logic
Alogic [ref_d] [fb_d] loop_logic
.model loop_logic d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay=1e-12
Afb [fb_d] [fb] dac_cell
{BRIDGES.format(line_edge=20, tap_edge=20, div_edge=20)}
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


# =============================================================================
# Transistor decks
# =============================================================================

# Gate load of the line input, the tap-mux input of tap 0 and the divider
# clock (18 fins of each type), for buffers whose next stage is behavioural.
DUMMY_LOAD = """\
.subckt bench_buffer_load in vdd vss
Nn  vss in vss vss nmos_rvt l=20n nfin=18    $ 5 + 1 + 12 n fins
Np  vdd in vdd vdd pmos_rvt l=20n nfin=18    $ 5 + 1 + 12 p fins
.ends bench_buffer_load
"""


def _control(stop_ps, vectors, data_name, step_ps=1):
    saves = " ".join(f"v({vector})" for vector in vectors)
    return f"""\
.options method=trap
.control
save {saves}
tran {step_ps:g}p {stop_ps / 1000:g}n 0 {step_ps:g}p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {data_name} {saves}
quit
.endc
"""


def settling_run(folder, logic, line, divider, presets, cycles):
    """Line and divider behavioural in d_cosim, and everything else on transistors."""
    name = "loop_settle"
    reset_ps = 1000.0
    stop_ps = reset_ps + cycles * CYCLE_PS
    retime = ["qb0", "qb1", "qs0", "qs1", "qs2", "qs3", "qf0", "qf1", "qf2", "qf3"]
    retime_d = [f"{net}_d" for net in retime]
    code_d = [f"{bit}_d" for bit in SIGNAL_BITS]
    arb_d = [f"arb{k}_d" for k in range(8)]
    inputs = ["clk_line_d"] + retime_d + arb_d
    outputs = ["tap_d", "line_d", "win_d", "swap_d"] + code_d

    top = f"""\
`timescale 1ps/1fs
module {name}_top (
{_port_list(inputs, outputs)}
);
    wire clk_free, clk_logic, swap, load, en;
    wire [9:0] codes;
{_logic_common(logic, presets, reset_ps, name)}
    assign arb = {{{", ".join(reversed(arb_d))}}};
    assign swap_d = swap;
    assign codes = {{qb1_d, qb0_d, qs3_d, qs2_d, qs1_d, qs0_d, qf3_d, qf2_d, qf1_d, qf0_d}};
{_code_outputs()}
    ce_div8_model u_div  (.clk(clk_line_d), .en(en), .clk_free(clk_free), .clk_logic(clk_logic), .win(win_d));
    ce_line_model u_line (.in(clk_line_d), .b0(codes[8]), .b1(codes[9]),
                          .s0(codes[4]), .s1(codes[5]), .s2(codes[6]), .s3(codes[7]),
                          .f0(codes[0]), .f1(codes[1]), .f2(codes[2]), .f3(codes[3]),
                          .tap(tap_d), .out(line_d));

    // Fitted values go in after the models' own defaults
    initial begin
        #0.001;
{_fitted_line_and_divider(line, divider)}
    end
endmodule
"""
    sources = [MODELS / f for f in ("ce_div8_model.v", "ce_line_model.v")] + logic.sources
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
              "Xstdc     g1 g2 " + " ".join(f"arb{k}" for k in range(8)) + " vdd 0 ce_stdc",
              "",
              "* Output buffer and tree",
              "Xout      line_out clk_out vdd 0 ce_out_buf",
              "Xtree     clk_out  fb leaf vdd 0 ce_tree_replica",
              "",
              "* Code retiming, clocked by the behavioural tap",
              "Xretime   tap " + " ".join(SIGNAL_BITS + retime) + " vdd 0 ce_code_retime",
              ""]
    drives = ["swap"] + SIGNAL_BITS
    analog += ["* Logic outputs through their output cells"]
    analog += [f"A{net}_dac [{net}_d] [{net}_cell] dac_cell" for net in drives]
    analog += [f"X{net}_drive {net}_cell {net} vdd 0 bench_drive" for net in drives]
    analog += ["", "* Bridges of the behavioural line and divider",
               "Aclk_adc [line_in] [clk_line_d] adc_logic",
               "Atap_dac [tap_d] [tap] dac_tap",
               "Aline_dac [line_d] [line_out] dac_line",
               "Awin_dac [win_d] [win] dac_div",
               f"Aretime_adc [{' '.join(retime)}] [{' '.join(retime_d)}] adc_logic"]
    analog += [f"Aarb_adc [{' '.join(f'arb{k}' for k in range(8))}] [{' '.join(arb_d)}] adc_logic"]
    analog += [f"Alogic [{' '.join(inputs)}] [{' '.join(outputs)}] loop_logic",
               f'.model loop_logic d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay=1e-12']

    deck = "\n".join([
        "* loop_settle -- behavioural line and divider, transistor detector and tree",
        "__INCLUDES__",
        "__PARENTS__",
        SUPPLY,
        reference_source(through_tree=True),
        DRIVERS, DUMMY_LOAD,
        "\n".join(analog),
        BRIDGES.format(line_edge=edge_to_bridge(line.slew_ps), tap_edge=edge_to_bridge(line.tap_slew_ps),
                       div_edge=edge_to_bridge(divider.slew_ps)),
        _control(stop_ps, ["ref", "fb"], f"{name}.dat", SETTLE_STEP_PS),
        ".end", ""])
    run = Run(name=name, deck=deck, vvp=vvp, vcd=Path(folder) / f"{name}.vcd", waves=Path(folder) / f"{name}.dat",
              stop_ps=stop_ps)
    run.behavioural_blocks = ["ce_coarse_line", "ce_tap_mux", "ce_fine_line", "ce_div8"]
    return run


def ten_cycle_run(folder, logic, presets, stop_ps, reset_ps=300.0):
    """The whole transistor deck with the logic in d_cosim, started at the lock codes."""
    name = "loop_ten"
    arb_d = [f"arb{k}_d" for k in range(8)]
    code_d = [f"{bit}_d" for bit in SIGNAL_BITS]
    outputs = ["swap_d"] + code_d + ["en_d"]
    top = f"""\
`timescale 1ps/1fs
module {name}_top (
{_port_list(["clk_logic", "clk_free"] + arb_d, outputs)}
);
    wire swap, load, en;
{_logic_common(logic, presets, reset_ps, name)}
    assign arb = {{{", ".join(reversed(arb_d))}}};
    assign swap_d = swap;
    assign en_d = en;
{_code_outputs()}endmodule
"""
    vvp = compile_verilog(logic.sources, top, folder, name)
    if _ports(top, f"{name}_top") != (["clk_logic", "clk_free"] + arb_d, outputs):
        raise LoopError(f"{name}: wrapper ports out of the d_cosim order")
    drives = ["swap"] + SIGNAL_BITS + ["en"]
    arbs = " ".join(f"arb{k}" for k in range(8))
    analog = [f"Xdll ref fb en clk_out clk_free clk_logic {arbs} swap " + " ".join(SIGNAL_BITS) + " vdd 0 ce_dll",
              "Xtree clk_out fb leaf vdd 0 ce_tree_replica",
              "",
              "* Logic outputs through their output cells"]
    analog += [f"A{net}_dac [{net}_d] [{net}_cell] dac_cell" for net in drives]
    analog += [f"X{net}_drive {net}_cell {net} vdd 0 bench_drive" for net in drives]
    analog += ["", f"Alogic_adc [clk_logic clk_free {arbs}] [clk_logic_d clk_free_d {' '.join(arb_d)}] adc_logic",
               f"Alogic [clk_logic_d clk_free_d {' '.join(arb_d)}] [{' '.join(outputs)}] loop_logic",
               f'.model loop_logic d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay=1e-12']
    deck = "\n".join([
        "* loop_ten -- whole transistor deck, logic in d_cosim",
        "__INCLUDES__",
        "__PARENTS__",
        SUPPLY,
        reference_source(through_tree=True),
        DRIVERS,
        "\n".join(analog),
        BRIDGES.format(line_edge=20, tap_edge=20, div_edge=20),
        _control(stop_ps, ["ref", "fb", "clk_free", "clk_logic", "xdll.win"], f"{name}.dat"),
        ".end", ""])
    run = Run(name=name, deck=deck, vvp=vvp, vcd=Path(folder) / f"{name}.vcd", waves=Path(folder) / f"{name}.dat",
              stop_ps=stop_ps)
    return run
