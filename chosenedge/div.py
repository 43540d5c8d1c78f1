# =============================================================================
# div.py -- divide-by-8 decks, frame checks and delays
# =============================================================================

import os
from pathlib import Path

import numpy as np

from . import spice, waves

PERIOD_PS = 250.0
DIVIDE = 8
WINDOW_EDGE = 4

EDGE_PS = 15.0

OUTPUTS = ("clk", "clk_free", "clk_logic", "win")


class FrameError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Deck parts
# -----------------------------------------------------------------------------

BENCH_PARTS = """\
.subckt div_bench_driver in out vdd vss
Nn1 mid in  vss vss nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Np1 mid in  vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nn2 out mid vss vss nmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}
Np2 out mid vdd vdd pmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}
Cmid mid vss {cwire}
Cout out vss {cwire}
.ends div_bench_driver

.subckt div_bench_gate in vdd vss nfin=2
Nn out in vss vss nmos_rvt l=20n nfin={nfin} asej={nfin*ajfin} adej={nfin*ajfin} psej={nfin*pjfin} pdej={nfin*pjfin}
Np out in vdd vdd pmos_rvt l=20n nfin={nfin} asej={nfin*ajfin} adej={nfin*ajfin} psej={nfin*pjfin} pdej={nfin*pjfin}
Cout out vss {cwire}
.ends div_bench_gate
"""

# The supply ramps from zero because the keepers and the enable latch give
# ngspice no operating point at full supply at the cold corner.
SUPPLY = "Vdd vdd 0 pwl(0 0 200p {vdd})\n"

# The divider decks step the supply up in 1 ps. A ramp through about 0.4 V, or
# a loose time-step control, stops ngspice with "timestep too small" on the
# clock driver at the cold corner, so trtol and reltol are tightened as well.
DECK_SUPPLY = ("Vdd vdd 0 pwl(0 0 1p {vdd})\n"
               "Vdd_div vdd_div 0 pwl(0 0 1p {vdd})\n")
DECK_OPTIONS = "method=trap trtol=1 reltol=1e-4"

TOP = """\
Xclk_drive src clk_in vdd 0 div_bench_driver
Xclkbuf    clk_in clk vdd 0 ce_clkbuf
Xen_drive  en_src en vdd 0 div_bench_driver
Xdiv       clk en clk_free clk_logic win vdd_div 0 ce_div8

* coarse line input, the other load of the clock buffer
Xline   clk       vdd 0 div_bench_gate nfin=8

* logic and edge gate loads
Xfree1  clk_free  vdd 0 div_bench_gate
Xfree2  clk_free  vdd 0 div_bench_gate
Xfree3  clk_free  vdd 0 div_bench_gate
Xfree4  clk_free  vdd 0 div_bench_gate
Xlogic1 clk_logic vdd 0 div_bench_gate
Xlogic2 clk_logic vdd 0 div_bench_gate
Xlogic3 clk_logic vdd 0 div_bench_gate
Xlogic4 clk_logic vdd 0 div_bench_gate
Xwin1   win       vdd 0 div_bench_gate nfin=1
Xwin2   win       vdd 0 div_bench_gate nfin=1
"""


def time_text(time_ps):
    """A time in picoseconds for a PWL list, exact to a femtosecond at any length of run."""
    return f"{round(float(time_ps), 3):.12g}p"


def clock_pwl(start_ps, stop_ps, gaps=(), high_gaps=()):
    """Reference pulses from start_ps to stop_ps.

    No edge rises inside a (begin, end) gap. In a gap of gaps the clock is held
    low; in one of high_gaps the pulse before it stays high until half a period
    before the first edge after it.
    """
    for begin, end in list(gaps) + list(high_gaps):
        if end <= begin:
            raise FrameError(f"clock gap ({begin}, {end}) is empty")
    half = PERIOD_PS / 2

    def inside(edge, spans):
        return any(begin <= edge < end for begin, end in spans)

    points = ["0 0"]
    edge = start_ps
    while edge + PERIOD_PS <= stop_ps:
        if inside(edge, gaps) or inside(edge, high_gaps):
            edge += PERIOD_PS
            continue
        fall = edge + half
        following = edge + PERIOD_PS
        if inside(following, high_gaps):
            while inside(following, high_gaps):
                following += PERIOD_PS
            fall = following - half
        points += [f"{time_text(edge)} 0", f"{time_text(edge + EDGE_PS)} {{vdd}}",
                   f"{time_text(fall)} {{vdd}}", f"{time_text(fall + EDGE_PS)} 0"]
        edge += PERIOD_PS
    return "pwl(" + " ".join(points) + ")"


def level_pwl(changes_ps, edge_ps=20.0):
    """A logic level starting low and toggling at each listed time."""
    points = ["0 0"]
    level = 0
    for time in changes_ps:
        points.append(f"{time_text(time)} {'{vdd}' if level else 0}")
        level ^= 1
        points.append(f"{time_text(time + edge_ps)} {'{vdd}' if level else 0}")
    return "pwl(" + " ".join(points) + ")"


def deck(title, clock, enable, stop_ns, step_ps, probe_file, extra="", probes=(), options=""):
    names = " ".join(f"v({name})" for name in OUTPUTS)
    names = " ".join([names, *probes])
    return (f"* {title}\n"
            + spice.includes()
            + BENCH_PARTS
            + DECK_SUPPLY
            + f"Vsrc src 0 {clock}\n"
            + f"Ven en_src 0 {enable}\n"
            + TOP
            + extra
            + f".options {DECK_OPTIONS} {options}".rstrip() + "\n"
            + ".control\n"
            + f"tran {step_ps:g}p {stop_ns:g}n 0 {step_ps:g}p uic\n"
            + "set wr_singlescale\nset wr_vecnames\n"
            + f"wrdata {probe_file} {names}\n"
            + ".endc\n.end\n")


# -----------------------------------------------------------------------------
# Edge bookkeeping
# -----------------------------------------------------------------------------

def edges(t, v, vdd):
    """Rising and falling mid-supply crossings of one waveform."""
    if vdd <= 0:
        raise FrameError("supply must be positive")
    return waves.crossings(t, v, vdd / 2, "rise"), waves.crossings(t, v, vdd / 2, "fall")


def edge_index(clock_rises, times):
    """Number of the last reference rising edge at or before each time."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    times = np.asarray(times, dtype=float)
    if clock_rises.size == 0:
        raise FrameError("no reference edges")
    if np.any(np.diff(clock_rises) <= 0):
        raise FrameError("reference edges are not in order")
    index = np.searchsorted(clock_rises, times, side="right") - 1
    if np.any(index < 0):
        raise FrameError("an output edge comes before the first reference edge")
    return index


def cycle_counts(clock_rises, rises):
    """Reference periods between consecutive rising edges of a divided output."""
    index = edge_index(clock_rises, rises)
    if index.size < 2:
        raise FrameError("fewer than two rising edges to count")
    return np.diff(index)


def window_places(clock_rises, logic_rises, win_rises, win_falls):
    """For each win pulse, its start after the last clk_logic rise and its length, in reference periods."""
    logic_index = edge_index(clock_rises, logic_rises)
    rise_index = edge_index(clock_rises, win_rises)
    fall_index = edge_index(clock_rises, win_falls)
    places = []
    for rise_time, rise in zip(np.asarray(win_rises, dtype=float), rise_index):
        before = logic_index[np.asarray(logic_rises) < rise_time]
        if before.size == 0:
            raise FrameError(f"win rises at {rise_time:.4g} s before any clk_logic rise")
        after = fall_index[np.asarray(win_falls) > rise_time]
        if after.size == 0:
            raise FrameError(f"win rises at {rise_time:.4g} s and never falls")
        places.append((rise - before[-1], after[0] - rise))
    return places


def frame_ok(clock_rises, logic_rises, win_rises, win_falls):
    """True when every clk_logic cycle holds exactly one win pulse, edges 4 to 5."""
    if len(logic_rises) < 2:
        raise FrameError("fewer than two clk_logic cycles")
    places = window_places(clock_rises, logic_rises, win_rises, win_falls)
    if any(place != (WINDOW_EDGE, 1) for place in places):
        return False
    logic_rises = np.asarray(logic_rises, dtype=float)
    win_rises = np.asarray(win_rises, dtype=float)
    for start, stop in zip(logic_rises[:-1], logic_rises[1:]):
        if np.count_nonzero((win_rises > start) & (win_rises < stop)) != 1:
            return False
    return True


def narrowest_pulse(signals, start, stop, level):
    """Narrowest complete high or low pulse of any (t, v) between start and stop."""
    if stop <= start:
        raise FrameError("empty judging window")
    narrowest = np.inf
    for t, v in signals:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 2:
            raise FrameError("a signal has no samples in the judging window")
        highs, lows = waves.pulse_widths(t[inside], v[inside], level)
        for widths in (highs, lows):
            if widths.size:
                narrowest = min(narrowest, float(widths.min()))
    if not np.isfinite(narrowest):
        raise FrameError("no complete pulse in the judging window")
    return narrowest


def count_through_stop(clock_rises, rises, stop, restart):
    """Reference periods in the output cycle that spans a stop from stop to restart."""
    rises = np.asarray(rises, dtype=float)
    before = rises[rises < stop]
    after = rises[rises >= restart]
    if before.size == 0 or after.size == 0:
        raise FrameError("no output edge on one side of the stop")
    return int(np.diff(edge_index(clock_rises, [before[-1], after[0]]))[0])


def stays_low(t, v, start, stop, level):
    """True when v stays below level at every sample from start to stop."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if stop <= start:
        raise FrameError("empty judging window")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise FrameError("a signal has no samples in the judging window")
    return bool(np.max(v[inside]) < level)


def average_power(t, current, vdd, start, stop):
    """Average of vdd times the supply current drawn (sign free) from start to stop."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.shape != current.shape or t.ndim != 1:
        raise FrameError("time and current differ in shape")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))):
        raise FrameError("current holds a non-finite value")
    # Rounding of the printed time may put the last sample a hair short of stop
    resolution = 1e-15
    if stop <= start or t[0] > start + resolution or t[-1] < stop - resolution:
        raise FrameError("averaging window lies outside the run")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    sampled = np.interp(grid, t, current)
    return vdd * abs(np.trapezoid(sampled, grid)) / (stop - start)


# -----------------------------------------------------------------------------
# Delays for the loop bench
# -----------------------------------------------------------------------------

def output_delays(clock_rises, rises, falls):
    """Delay of each output edge from the reference edge that made it, in seconds."""
    result = {}
    for name, times in (("rise", rises), ("fall", falls)):
        times = np.asarray(times, dtype=float)
        if times.size == 0:
            raise FrameError(f"no {name} edges")
        index = edge_index(clock_rises, times)
        delay = times - np.asarray(clock_rises)[index]
        if np.any(delay >= PERIOD_PS * 1e-12):
            raise FrameError("an output edge is more than a period after its reference edge")
        result[name] = float(np.mean(delay))
    return result


def delays(folder):
    """Clock-to-output delays of ce_div8 at the current corner (about 30 ns, 1 ps step)."""
    folder = Path(folder)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise spice.SimulationError("SIGNOFF_VDD is not set: run through signoff")

    # en rises after 8 clk_free cycles, as the logic raises it
    clock = clock_pwl(400.0, 30000.0)
    enable = level_pwl([16000.0])
    result = spice.run(deck("ce_div8 delays", clock, enable, 30, 1, "delays.dat"), folder, "div_delays")
    signals = waves.read_wrdata(folder / "delays.dat", [f"v({name})" for name in OUTPUTS])
    clock_rises, _ = edges(*signals["v(clk)"], vdd)

    settled = 20e-9
    found = {}
    for name in ("clk_free", "clk_logic", "win"):
        rises, falls = edges(*signals[f"v({name})"], vdd)
        found[name] = (rises[rises > settled], falls[falls > settled])
    if found["clk_logic"][0].size == 0:
        raise FrameError("clk_logic never rose in the delay run")
    first = found["clk_logic"][0][0]
    found["win"] = tuple(times[times > first] for times in found["win"])
    if not frame_ok(clock_rises, found["clk_logic"][0], *found["win"]):
        raise FrameError("the divider is out of its frame in the delay run")
    found = {name: output_delays(clock_rises, *pair) for name, pair in found.items()}
    return {
        "clk_free_ps": found["clk_free"]["rise"] * 1e12,
        "clk_logic_ps": found["clk_logic"]["rise"] * 1e12,
        "win_rise_ps": found["win"]["rise"] * 1e12,
        "win_fall_ps": found["win"]["fall"] * 1e12,
        "cpu_s": result.cpu_s,
    }
