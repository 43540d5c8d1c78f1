#!/usr/bin/env python3
# =============================================================================
# loop.py -- closed-loop bench, settling and ten-cycle runs
# =============================================================================

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from chosenedge import loop, spice, waves
from chosenedge.report import figure, note
from loopmodel import bands

# -----------------------------------------------------------------------------
# Run lengths and limits
# -----------------------------------------------------------------------------
TEN_CYCLES          = 10
SETTLED_PAIRS       = 8        # pairs averaged for the settling run's error
LOCK_PAIRS          = 32       # lock qualification of the logic
MARGIN_PAIRS        = 12       # settling run cap beyond the expected lock
STAND_IN_LIMIT_PS   = 0.5      # stand-in line and divider against their transistor fits
BIAS_LIMIT_PS       = 0.5      # whole-transistor run against the settling run at the same code
CODE_SETTLE_PS      = 4000.0   # a code change reaches the leaf within this
JUDGED_LEAST        = 2        # judged updates that the whole-transistor run must show
PROBE_CYCLES        = 4        # start probe, held at its codes
PROBE_SKIP_PS       = 1000.0   # first feedback edges after en left out of the probe
PARALLEL            = 4        # ngspice processes at once
PROBE_CODES         = (0, 15)
PROBE_ROUNDS        = ((0, 1), (2, 3))
FIT_HALVES          = (("low", tuple(range(8))), ("high", tuple(range(8, 16))))

# The stand-ins' rising edges come through the rising-edge pick, whose wait
# for a time point the pick check measures at the settling run's step and
# tolerances; its spread over the check's edges is held to this.
PICK_SPREAD_PS      = 0.3

TRANSISTOR_SETTLE = ["ce_rx", "ce_clkbuf", "ce_interchange", "ce_edge_gate", "ce_stdc", "ce_out_buf",
                     "ce_tree_replica"]
TRANSISTOR_TEN = ["ce_rx", "ce_clkbuf", "ce_line_gate", "ce_coarse_line", "ce_tap_mux", "ce_fine_line",
                  "ce_code_retime", "ce_out_buf", "ce_div8", "ce_interchange", "ce_edge_gate", "ce_stdc", "ce_dll",
                  "ce_tree_replica"]


class Verdict:
    """Every check of the bench, each with its result, so that the log lists them all."""

    def __init__(self):
        self.items = []

    def check(self, name, passed, detail):
        self.items.append((name, bool(passed), detail))
        note(f"check {name}: {'pass' if passed else 'FAIL'}, {detail}")
        return bool(passed)

    @property
    def passed(self):
        return bool(self.items) and all(passed for _, passed, _ in self.items)


@contextmanager
def judged(verdict, name):
    """A check whose measurement fails counts as failed, and the bench goes on to its other checks."""
    try:
        yield
    except (loop.LoopError, waves.WaveError) as error:
        verdict.check(name, False, f"could not be judged: {error}")


def folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise loop.LoopError("SIGNOFF_DIR is not set: run the bench through signoff")
    return Path(path).resolve()


def vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise loop.LoopError("SIGNOFF_VDD is not set: run the bench through signoff")
    return float(value)


def parents(names):
    return "\n".join(f".include {spice.circuit(name)}" for name in names)


def read(run_waves, nodes, stop_ps):
    data = waves.read_wrdata(run_waves, [f"v({node})" for node in nodes])
    data = {node: (data[f"v({node})"][0] * 1e12, data[f"v({node})"][1]) for node in nodes}
    end = data[nodes[0]][0][-1]
    if end < stop_ps - 5.0:
        raise loop.LoopError(f"{run_waves.name} stops at {end:.0f} ps of {stop_ps:.0f} ps")
    return data


def rises(data, node):
    return waves.crossings(*data[node], vdd() / 2, "rise")


# =============================================================================
# Fits
# =============================================================================

def run_line_fit(work, band, codes, part, periods=None):
    name = f"loop_fit_line_{band}_{part}"
    stop_ps, deck = loop.line_fit_deck(band, codes, f"{name}.dat", periods)
    deck = deck.replace("__INCLUDES__", spice.includes()).replace("__PARENTS__", parents(["ce_coarse_line"]))
    result = spice.run(deck, work, name)
    data = read(work / f"{name}.dat", loop.FIT_NODES, stop_ps)
    note(f"fit: {name} took {result.cpu_s:.0f} s of CPU, {loop.deck_devices(deck)} devices, "
         f"{stop_ps / 1000:.2f} ns")
    return name, loop.line_windows(data, vdd(), codes, periods), result.cpu_s


def probe_bands(work, pool):
    """The lightest band that the band rule keeps on its coarse step, each band judged from codes 0 and 15.

    Returns the band, the probes' CPU time and the kept band's tap 0, step and
    longest path from tap to buffer output, which size the fit windows.

    Each code gets a run of its own that powers up at that code with en low,
    because a jump from code 0 to 15 is no legal load: the level-3 select
    latch, whose pair then lies fifteen taps apart, failed to load it at ss in
    band 0. Bands are probed two at a time, so the heaviest band waits for two
    probes."""
    cpu = 0.0
    for pair in PROBE_ROUNDS:
        jobs = [(band, [pool.submit(run_line_fit, work, band, (code,), f"probe{code}") for code in PROBE_CODES])
                for band in pair]
        probes = [(band, [job.result() for job in runs]) for band, runs in jobs]
        cpu += sum(seconds for _, runs in probes for _, _, seconds in runs)
        for band, runs in probes:
            name = " and ".join(run_name for run_name, _, _ in runs)
            fit = loop.line_fit_from([windows for _, windows, _ in runs], band, f"own runs {name}")
            step = (fit.tap_ps[-1] - fit.tap_ps[0]) / (PROBE_CODES[-1] - PROBE_CODES[0])
            kept, text = probe_verdict(band, step)
            note(text)
            if kept:
                through = max(max(windows.through_ps) for _, windows, _ in runs)
                return band, cpu, (fit.tap_ps[0], step, through)
    raise loop.LoopError(f"no band steps {bands.BOUNDARY_PS:.2f} ps or more")


def probe_verdict(band, step):
    """Whether the band rule keeps a probed band on its step, with the note that says so."""
    try:
        kept = bands.qualifies(step)
    except bands.BandError as error:
        raise loop.LoopError(f"band {band} probe: {error}") from error
    text = (f"fit: band {band} steps {step:.2f} ps, {bands.half_period_positions(step):.1f} fine positions in half "
            f"a period, {100 * bands.boundary_distance(step):+.1f} % from the {bands.BOUNDARY_PS:.2f} ps boundary")
    return kept, text + (", kept" if kept else f", over {bands.HALF_PERIOD_LIMIT}")


def tighten(deck, name):
    """The deck with the div bench's tighter trtol and reltol."""
    tight = deck.replace(f".options {loop.OPTIONS}\n", f".options {loop.TIGHT_OPTIONS}\n")
    if tight == deck:
        raise loop.LoopError(f"{name}: no options line for {loop.TIGHT_OPTIONS}")
    return tight


def run_front_fit(work):
    name = "loop_fit_front"
    stop_ps, deck = loop.front_fit_deck(f"{name}.dat")
    deck = deck.replace("__INCLUDES__", spice.includes()).replace("__PARENTS__", "")

    # With the default tolerances ngspice loses its time step at ff_0p735V_m40C
    # on the code flops' load toggle, as the div bench does on its clock driver.
    deck = tighten(deck, name)
    result = spice.run(deck, work, name)
    data = read(work / f"{name}.dat", loop.FRONT_NODES, stop_ps)
    note(f"fit: {name} took {result.cpu_s:.0f} s of CPU, {loop.deck_devices(deck)} devices")
    return loop.front_fit(data, vdd(), f"own run {name} at this corner"), result.cpu_s


def run_ambiguous_fit(work):
    name = "loop_fit_ambiguous"
    stop_ps, deck = loop.ambiguous_deck(f"{name}.dat")
    deck = deck.replace("__INCLUDES__", spice.includes()).replace("__PARENTS__", parents(["ce_stdc"]))
    result = spice.run(deck, work, name)
    data = waves.read_wrdata(work / f"{name}.dat", [f"v({node})" for node in loop.AMBIGUOUS_NODES])
    end = data["v(ref)"][0][-1] * 1e12
    if end < stop_ps - 5.0:
        raise loop.LoopError(f"{name} stops at {end:.0f} ps of {stop_ps:.0f} ps")
    centre, half = loop.ambiguous_point(data, vdd())
    note(f"fit: {name} took {result.cpu_s:.0f} s of CPU, {loop.deck_devices(deck)} devices")
    return centre, half, result.cpu_s


def bridge_self_check(work):
    """A known Verilog delay through the same bridges, no kit device: must come back within the limit."""
    name = "bridge_check"
    vvp = loop.compile_verilog([loop.MODELS / "ce_delay_model.v"], loop.bridge_check_verilog(), work, name)
    result = spice.run(loop.bridge_check_deck(vvp.name, data_name=f"{name}.dat"), work, name)
    recovered = loop.bridge_check_recover(read_check(work / f"{name}.dat"))
    return recovered, result.cpu_s


def rise_pick_check(work):
    """The same delay through the rising-edge pick at the settling run's step and tolerances: its wait per edge."""
    name = "pick_check"
    vvp = loop.compile_verilog([loop.MODELS / "ce_delay_model.v"], loop.bridge_check_verilog(name), work, name)
    deck = loop.bridge_check_deck(vvp.name, loop.SETTLE_STEP_PS, f"{name}.dat", pick=True,
                                  options=loop.TIGHT_OPTIONS)
    result = spice.run(deck, work, name)
    waits = loop.bridge_check_edges(read_check(work / f"{name}.dat"), ("rise",)) - loop.CHECK_DELAY_PS
    return waits, result.cpu_s


def read_check(path):
    data = waves.read_wrdata(path, ["v(in)", "v(out)"])
    return {key[2:-1]: (t * 1e12, v) for key, (t, v) in data.items()}


def fits(work, verdict):
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        front = pool.submit(run_front_fit, work)
        ambiguous = pool.submit(run_ambiguous_fit, work)
        band, cpu_probe, probe = probe_bands(work, pool)
        halves = [pool.submit(run_line_fit, work, band, codes, part, loop.fit_periods(codes, *probe))
                  for part, codes in FIT_HALVES]
        check = pool.submit(bridge_self_check, work)
        pick = pool.submit(rise_pick_check, work)
        front, cpu_front = front.result()
        centre, half, cpu_ambiguous = ambiguous.result()
        parts = [job.result() for job in halves]
        recovered, cpu_check = check.result()
        waits, cpu_pick = pick.result()
    names = " and ".join(name for name, _, _ in parts)
    line = loop.line_fit_from([windows for _, windows, _ in parts], band,
                              f"own runs {names} at this corner, one window a code")
    cpu_line = sum(seconds for _, _, seconds in parts)

    verdict.check("bridges", abs(recovered - loop.CHECK_DELAY_PS) <= STAND_IN_LIMIT_PS,
                  f"a {loop.CHECK_DELAY_PS} ps Verilog delay comes back as {recovered:.2f} ps once "
                  f"the adc, d_cosim and dac chain ({loop.bridge_delay_ps(loop.CHECK_RAMP_PS):.1f} ps) is taken out")
    pick_wait = float(np.mean(waits))
    verdict.check("rise pick", np.ptp(waits) <= PICK_SPREAD_PS and np.min(waits) > -STAND_IN_LIMIT_PS,
                  f"through the rising-edge pick at a {loop.SETTLE_STEP_PS} ps step the same delay comes back "
                  f"{np.min(waits):+.2f} to {np.max(waits):+.2f} ps late over {waits.size} rising edges "
                  f"(spread limit {PICK_SPREAD_PS} ps); the settling run's tables take out {pick_wait:.2f} ps")
    note(f"fit: line band {line.band}, coarse step {line.coarse_step_ps:.2f} ps, fine step "
         f"{line.fine_step_ps:.2f} ps, tap 0 {line.tap_ps[0]:.2f} ps, output edge {line.slew_ps:.1f} ps, "
         f"feedback tail {line.feedback_ps:.1f} ps, leaf tail {line.leaf_ps:.1f} ps ({line.source})")
    divider = front.divider
    note(f"fit: reference pin to line input {front.input_ps:.1f} ps; divider clk_free {divider.free_ps:.1f} ps, "
         f"clk_logic {divider.logic_ps:.1f} ps, win {divider.win_rise_ps:.1f} and {divider.win_fall_ps:.1f} ps, "
         f"win edge {divider.slew_ps:.1f} ps; code flops {front.retime.latency_ps:.1f} ps after the second clock "
         f"fall ({front.divider.source})")
    note(f"fit: ambiguous point {centre:.2f} ps (+-{half:.2f}) of feedback delay at the pins, nominal devices, "
         f"transistor divider (own run loop_fit_ambiguous at this corner)")
    front.ambiguous_ps, front.ambiguous_half_ps = centre, half
    return line, front, cpu_probe + cpu_front + cpu_ambiguous + cpu_line + cpu_check + cpu_pick, pick_wait


# =============================================================================
# Runs
# =============================================================================

def simulate(run, work, leaf_parents, tight=False):
    deck = run.deck.replace("__INCLUDES__", spice.includes()).replace("__PARENTS__", parents(leaf_parents))
    if tight:
        deck = tighten(deck, run.name)
    run.devices = loop.deck_devices(deck)
    run.library = loop.deck_library(deck)
    result = spice.run(deck, work, run.name)
    if not run.waves.is_file():
        raise loop.LoopError(f"{run.name}: no waveform file")
    if result.reversals_s:
        note(f"{run.name}: d_cosim stepped the logic back {len(result.reversals_s)} times, at most "
             f"{max(result.reversals_s) * 1e12:.3f} ps (limit {spice.COSIM_REVERSAL_LIMIT_S * 1e12:.0f} ps); "
             f"the decision comparison below covers every detection")
    return result


def inventory(run, transistors):
    counts = ", ".join(f"{name} {loop.device_count(run.library, name)}" for name in transistors)
    note(f"{run.name}: on transistors (devices each): {counts or 'none'}; "
         f"{run.devices} devices in the deck with the bench drivers and loads")
    note(f"{run.name}: stand-ins: {', '.join(run.behavioural_blocks) or 'none'}")


def analog_arbiters(data):
    return {index: data[net] for index, net in enumerate(loop.ARBITERS)}


def compare_arbiters(verdict, run, signals, data, start_ps):
    clock = loop.vcd_edges(loop.vcd_signal(signals, "u_logic.clk_logic"), "rise")
    clock = clock[clock > start_ps]
    if clock.size == 0:
        return verdict.check(f"{run.name} arbiters", False, "clk_logic never ran")
    mismatches = loop.arbiter_mismatches(clock, loop.vcd_signal(signals, "u_logic.arb"), analog_arbiters(data), vdd())
    for time, analog, logic in mismatches[:8]:
        note(f"{run.name}: at {time:.0f} ps the arbiters hold {analog:08b} and the logic read {logic:08b}")
    return verdict.check(f"{run.name} arbiters", not mismatches,
                         f"{clock.size} detections read, {len(mismatches)} differ from the analog decisions")


def codes_at_end(signals):
    band = loop.vcd_integers([loop.vcd_signal(signals, "u_logic.band")[1][-1]])[0]
    gray = loop.vcd_integers([loop.vcd_signal(signals, "u_logic.coarse")[1][-1]])[0]
    fine = loop.vcd_integers([loop.vcd_signal(signals, "u_logic.fine")[1][-1]])[0]
    fraction = loop.vcd_integers([loop.vcd_signal(signals, "filter.fraction")[1][-1]])[0]
    if None in (band, gray, fine, fraction):
        raise loop.LoopError("final codes or filter state unknown")
    return band, loop.gray_to_binary(gray), fine, fraction


def stand_in_line(verdict, run, signals, data, line):
    """Line input to line output at the last codes that held for 8 edges or more, against the fit."""
    codes = loop.vcd_signal(signals, f"{run.name}_top.codes")
    times = list(codes[0]) + [run.stop_ps]
    line_in, line_out = rises(data, "line_in"), rises(data, "line_out")
    for index in range(len(codes[1]) - 1, -1, -1):
        value = loop.vcd_integers([codes[1][index]])[0]
        begin, end = times[index] + loop.PERIOD_PS * 2, times[index + 1]
        outs = line_out[(line_out > begin) & (line_out < end)]
        if value is None or outs.size < 8:
            continue
        coarse, fine = loop.gray_to_binary((value >> 4) & 15), value & 15
        expected = line.delay_ps(coarse, fine)
        measured = float(np.mean(loop.line_delays(line_in, outs, expected)))
        return verdict.check("stand-in line", abs(measured - expected) <= STAND_IN_LIMIT_PS,
                             f"line input to output {measured:.2f} ps in the run against {expected:.2f} ps "
                             f"in the transistor fit at coarse {coarse}, fine {fine} ({outs.size} edges)")
    return verdict.check("stand-in line", False, "no code held for 8 line edges")


def stand_in_divider(verdict, run, data, front):
    line_in = rises(data, "line_in")
    win = rises(data, "win")
    win = win[win > 0.5 * run.stop_ps]
    measured = [edge - line_in[line_in < edge][-1] for edge in win]
    if not measured:
        return verdict.check("stand-in divider", False, "no win edge in the second half of the run")
    mean = float(np.mean(measured))
    return verdict.check("stand-in divider", abs(mean - front.divider.win_rise_ps) <= STAND_IN_LIMIT_PS,
                         f"win rises {mean:.2f} ps after its line input edge in the run against "
                         f"{front.divider.win_rise_ps:.2f} ps in the transistor fit ({len(measured)} edges)")


def logic_codes(signals):
    return loop.code_record(loop.vcd_signal(signals, "u_logic.band"), loop.vcd_signal(signals, "u_logic.coarse"),
                            loop.vcd_signal(signals, "u_logic.fine"))


def leaf_by_code(signals, reference, leaf, start_ps, stop_ps):
    """{code: (mean leaf error, edges)} over the edges that a settled code made.

    The load toggles one clk_logic cycle after the logic sets a code, and the
    code flops take it two line clocks later, so a code reaches the leaf about
    3.3 ns after it is set, and a 2 ns margin let the previous code's edges in."""
    edges, offsets = loop.phase_offsets(reference, leaf, start_ps, stop_ps)
    times, codes = logic_codes(signals)
    return loop.means_by_code(loop.code_runs(times, codes, edges, CODE_SETTLE_PS), offsets)


def deposit_text(deposits):
    return ", ".join(f"{path} {value}" for path, value in deposits.items())


def held_codes_text(start):
    return "held through reset and released after it: " + deposit_text(loop.start_codes_state(start))


def code_text(code):
    return f"{code[0]}/{code[1]}/{code[2]}"


def start_probe(work, logic, line, front, coarse, fine, half_period, pick_wait):
    """Feedback offset at the pins in a short settling deck held at the fitted start codes, less the fit's.

    The fit puts the start within half a fine step of the ambiguous point,
    but the stand-ins and their bridges move it by up to about 1 ps, so the
    start codes are chosen again with the offset that the probe measured."""
    start = loop.Start(band=line.band, coarse=coarse, fine=fine, half_period=half_period, hold=True,
                       deposits=loop.warm_start(logic))
    run = loop.settling_run(work, logic, line, front, start, PROBE_CYCLES, pick_wait, name="loop_start")
    result = simulate(run, work, ["ce_coarse_line", "ce_stdc"], tight=True)
    signals = loop.read_vcd(run.vcd)
    data = read(run.waves, ["ref", "fb"], run.stop_ps)
    en = loop.vcd_edges(loop.vcd_signal(signals, "u_logic.en"), "rise")
    if en.size == 0:
        raise loop.LoopError(f"{run.name}: en never rose")
    measured = loop.static_error(rises(data, "ref"), rises(data, "fb"), en[0] + PROBE_SKIP_PS, run.stop_ps)
    predicted = loop.loop_offset(line, front.input_ps, coarse, fine)
    shift = loop.wrap(measured - predicted)
    note(f"{run.name}: at coarse {coarse}, fine {fine} the feedback is {measured:+.2f} ps from the reference, "
         f"{predicted:+.2f} ps in the fit, so the start codes are chosen with {shift:+.2f} ps added; "
         f"{result.cpu_s:.0f} s of CPU")
    return shift, result.cpu_s


def settle(work, logic, line, front, start, pick_wait, verdict):
    coarse_lock, fine_lock = loop.first_alignment(line, front.input_ps)
    pairs = (6 + math.ceil(start.fine / 4) + start.coarse + 2 * (coarse_lock + 1) + 8 + LOCK_PAIRS
             + loop.AFTER_LOCK_PAIRS + MARGIN_PAIRS)
    run = loop.settling_run(work, logic, line, front, start, 2 * pairs, pick_wait)
    note(f"{run.name}: expected lock near coarse {coarse_lock}, fine {fine_lock}; capped at {2 * pairs} cycles")
    note(f"{run.name}: deposits after rst_n release: {deposit_text(start.deposits)}")
    note(f"{run.name}: {held_codes_text(start)}")
    # With the default tolerances the ff settling run's window bridge stopped
    # following the divider stand-in 109 ns in, and at tt the run lost its
    # time step on the swap bridge with the third receiver.
    result = simulate(run, work, ["ce_coarse_line", "ce_stdc"], tight=True)
    note(f"{run.name}: run with {loop.TIGHT_OPTIONS}")
    inventory(run, TRANSISTOR_SETTLE)

    signals = loop.read_vcd(run.vcd)
    end = loop.vcd_signal(signals, "u_logic.clk_logic")[0][-1]
    nodes = ["ref", "fb", "leaf", "line_in", "line_out", "win"] + loop.ARBITERS
    data = read(run.waves, nodes, min(run.stop_ps, end))
    run.stop_ps = data["ref"][0][-1]
    reference, feedback, leaf = rises(data, "ref"), rises(data, "fb"), rises(data, "leaf")

    # Start at the ambiguous point
    # The preset codes sit in the code flops from power-up until the first
    # load, and the line runs from en's rise
    en = loop.vcd_edges(loop.vcd_signal(signals, "u_logic.en"), "rise")
    if en.size == 0:
        raise loop.LoopError(f"{run.name}: en never rose")
    with judged(verdict, "ambiguous start"):
        first = feedback[(feedback > en[0]) & (feedback < en[0] + 4000.0)]
        offsets = waves.offsets(reference, first, loop.PERIOD_PS)
        miss = abs(loop.wrap(float(np.mean(offsets)) - front.ambiguous_ps))
        allowed = max(line.fine_step_ps / 2, front.ambiguous_half_ps)
        verdict.check("ambiguous start", miss <= allowed,
                      f"the feedback starts {np.mean(offsets):+.2f} ps from the reference at coarse {start.coarse}, "
                      f"fine {start.fine}, {miss:.2f} ps from the ambiguous point {front.ambiguous_ps:.2f} ps "
                      f"(+-{front.ambiguous_half_ps:.2f}), against the larger of half a fine step "
                      f"({line.fine_step_ps / 2:.2f} ps) and the bracket")

    # Lock
    locked = loop.vcd_signal(signals, "lock_detect.locked")
    lol = loop.vcd_signal(signals, "lock_detect.lol")
    lock_ps = loop.lock_and_hold(locked, lol, run.stop_ps)
    band = loop.vcd_signal(signals, "u_logic.band")
    band_codes = set(v for v in band[1] if "x" not in v)
    verdict.check("band held", len(band_codes) == 1, f"band codes seen {sorted(band_codes)}")
    with judged(verdict, "filter gain"):
        gain = loop.vcd_integers([loop.vcd_signal(signals, "filter.gain")[1][-1]])[0]
        verdict.check("filter gain", gain == max(start.half_period, 1),
                      f"{gain} counts per unit of E against CTRL.HALF_PERIOD {start.half_period}, "
                      f"{loop.FRACTION_UNITS} counts a fine code")
    with judged(verdict, f"{run.name} arbiters"):
        compare_arbiters(verdict, run, signals, data, en[0])
    with judged(verdict, "stand-in line"):
        stand_in_line(verdict, run, signals, data, line)
    with judged(verdict, "stand-in divider"):
        stand_in_divider(verdict, run, data, front)

    band_end, coarse_end, fine_end, fraction_end = codes_at_end(signals)
    figures = {"lock_ps": lock_ps, "codes": (band_end, coarse_end, fine_end), "fraction": fraction_end,
               "cpu_s": result.cpu_s, "lock_state": lock_state(signals)}
    figures["by_code"] = leaf_by_code(signals, reference, leaf, en[0], run.stop_ps)
    if lock_ps is None:
        verdict.check(f"{run.name} lock", False, "lock never declared, or not held to the end")
        figures["settled"] = loop.static_error(reference, leaf, run.stop_ps - SETTLED_PAIRS * loop.PAIR_PS,
                                               run.stop_ps)
        figures["settled_fb"] = figures["settled"]
        return figures
    figures["lock_pairs"] = (lock_ps - en[0]) / loop.PAIR_PS
    note(f"{run.name}: lock declared at {lock_ps:.0f} ps, {figures['lock_pairs']:.1f} pairs after en, "
         f"final codes band {band_end}, coarse {coarse_end}, fine {fine_end}, fraction {fraction_end}")
    verdict.check("first period", (coarse_end, fine_end) != (None, None) and abs(
        loop.RECENTRE * (coarse_end - coarse_lock) + fine_end - fine_lock) <= loop.RECENTRE,
        f"locked at coarse {coarse_end}, fine {fine_end}; the fit puts the first period above coarse 0, fine 0 "
        f"at coarse {coarse_lock}, fine {fine_lock}")

    # Static error over the lock qualification
    qualified_from = lock_ps - LOCK_PAIRS * loop.PAIR_PS
    figures["settled"] = loop.static_error(reference, leaf, qualified_from, lock_ps)
    figures["settled_fb"] = loop.static_error(reference, feedback, qualified_from, lock_ps)
    held = leaf_by_code(signals, reference, leaf, qualified_from, lock_ps)
    note(f"{run.name}: over the lock qualification ({qualified_from:.0f} to {lock_ps:.0f} ps) the leaf is "
         f"{figures['settled']:+.2f} ps from the reference (feedback {figures['settled_fb']:+.2f} ps); codes held "
         + ", ".join(f"{code_text(code)} {mean:+.2f} ps over {count} edges" for code, (mean, count)
                     in sorted(held.items())))

    # Hold and dither window: twice one code step, within the lock qualification
    window_pairs = LOCK_PAIRS
    with judged(verdict, "hold window"):
        clock = loop.vcd_edges(loop.vcd_signal(signals, "u_logic.clk_logic"), "rise")
        clock = clock[clock > qualified_from]
        fraction = loop.vcd_signal(signals, "filter.fraction")
        times, values = loop.accumulator(clock, fraction, loop.vcd_signal(signals, "u_logic.coarse"),
                                         loop.vcd_signal(signals, "u_logic.fine"))
        _, changes = loop.filter_updates(times, values)
        _, errors = loop.pair_errors(clock, loop.vcd_signal(signals, "u_logic.arb"),
                                     loop.vcd_signal(signals, "u_logic.swap"))
        if changes.size:
            step_pairs = loop.code_step_pairs(changes, errors)
        else:
            # E rested at 0 through the qualification, so the gain comes from the filter itself
            gain = loop.vcd_integers([loop.vcd_signal(signals, "filter.gain")[1][-1]])[0]
            if not gain:
                raise loop.LoopError("the filter gain is unknown")
            step_pairs = loop.FRACTION_UNITS / (16 * gain)
        window_pairs = max(2 * step_pairs, SETTLED_PAIRS)
        verdict.check("hold window", run.stop_ps - window_pairs * loop.PAIR_PS >= qualified_from,
                      f"{window_pairs:.1f} pairs (twice {step_pairs:.1f} pairs a code step) to the end, "
                      f"the lock qualification from {qualified_from:.0f} ps")
    window_from = max(run.stop_ps - window_pairs * loop.PAIR_PS, qualified_from)
    # The dither is judged on the leaf edges less the stand-in line's own
    # error on each edge, which is the adc bridge's wait for a time point
    figures["window_pairs"] = window_pairs
    edges, offsets = loop.phase_offsets(reference, leaf, window_from, run.stop_ps)
    codes = loop.vcd_signal(signals, f"{run.name}_top.codes")
    held_words = [loop.vcd_integers([value])[0] for value in codes[1]]
    expected = lambda word: line.delay_ps(loop.gray_to_binary((word >> 4) & 15), word & 15)
    errors = loop.stand_in_errors(edges, rises(data, "line_in"), rises(data, "line_out"), codes[0], held_words,
                                  expected, line.leaf_ps)
    figures["dither"] = loop.dither_pp(offsets, errors)
    note(f"{run.name}: over the last {window_pairs:.1f} pairs the dither is {figures['dither']:.2f} ps peak to peak "
         f"with the stand-in's edge errors ({np.min(errors):+.2f} to {np.max(errors):+.2f} ps) taken out, "
         f"{np.max(offsets) - np.min(offsets):.2f} ps with them")
    verdict.check(f"{run.name} lock", True, f"declared at {lock_ps:.0f} ps and held to {run.stop_ps:.0f} ps")
    return figures


# Lock detector registers whose settled values the whole-transistor run takes
LOCK_STATE = ("locked", "lol", "count", "lowest", "highest", "run", "run_positive")


def lock_state(signals):
    state = {}
    for name in LOCK_STATE:
        value = loop.vcd_integers([loop.vcd_signal(signals, f"lock_detect.{name}")[1][-1]])[0]
        if value is None:
            raise loop.LoopError(f"lock_detect.{name} is unknown at the end of the settling run")
        state[f"u_logic.lock_detect.{name}"] = value
    return state


def off_code(settled, balance, half_period):
    """(fine, side, fraction) of the whole-transistor run's start, one fine code beyond the settled pair.

    The settled code and its neighbour on the balance's side form the pair
    that the lock dithers between. The start lies one fine code beyond that
    pair, on the side of the settled code or, at the end of the fine range,
    on the neighbour's, so that every detection before the correction lies
    about a fine step or more from the balance. The fraction lets one
    saturated update pass and the second carry the code back."""
    band, coarse, fine = settled["codes"]
    mean = settled["by_code"].get((band, coarse, fine), (balance, 0))[0]
    side = 1 if mean >= balance else -1
    start = fine + side
    if not 0 <= start <= 15:
        side = -side
        start = fine + 2 * side
    gain = max(half_period, 1)
    fraction = 24 * gain if side > 0 else loop.FRACTION_UNITS - 24 * gain
    return start, side, fraction


def ten_cycles(work, logic, line, front, settled, half_period, verdict):
    band, coarse, fine = settled["codes"]
    balance = settled["settled_fb"]
    start_fine, side, fraction = off_code(settled, settled["settled"], half_period)
    deposits = loop.warm_start(logic)
    deposits.update(settled["lock_state"])
    start = loop.Start(band=band, coarse=coarse, fine=start_fine, half_period=half_period, hold=True,
                       fraction=fraction, deposits=deposits)
    note(f"loop_ten: starts at band {band}, coarse {coarse}, fine {start_fine}, "
         f"{'above' if side > 0 else 'below'} the settled code {code_text(settled['codes'])} and its dither partner, "
         f"away from the balance")
    note(f"loop_ten: deposits after rst_n release: {deposit_text({'filter.fraction': fraction, **start.deposits})}")
    note(f"loop_ten: {held_codes_text(start)}")
    run = loop.ten_cycle_run(work, logic, start, TEN_CYCLES, 44000.0, vdd())
    result = simulate(run, work, ["ce_coarse_line", "ce_stdc", "ce_dll"])
    run.behavioural_blocks = []
    inventory(run, TRANSISTOR_TEN)

    signals = loop.read_vcd(run.vcd)
    nodes = ["ref", "fb", "leaf", "clk_free", "clk_logic", "xdll.win"] + loop.ARBITERS
    data = read(run.waves, nodes, 0.0)
    run.stop_ps = data["ref"][0][-1]
    edges = {node: {direction: waves.crossings(*data[node], vdd() / 2, direction) for direction in ("rise", "fall")}
             for node in ("ref", "fb", "leaf", "clk_free", "clk_logic", "xdll.win")}
    en = loop.vcd_edges(loop.vcd_signal(signals, "u_logic.en"), "rise")
    if en.size == 0:
        raise loop.LoopError(f"{run.name}: en never rose")
    note(f"{run.name}: en rises at {en[0]:.0f} ps")

    # Count of 8
    with judged(verdict, "count of 8"):
        failures = loop.divider_count(edges["ref"]["rise"], edges["clk_free"]["rise"], edges["clk_logic"]["rise"],
                                      edges["xdll.win"]["rise"], edges["xdll.win"]["fall"], en[0],
                                      launch_ps=front.input_ps + front.divider.logic_ps)
        cycles_seen = int(np.count_nonzero(edges["xdll.win"]["fall"] > en[0]))
        verdict.check("count of 8", not failures and cycles_seen >= TEN_CYCLES,
                      f"{cycles_seen} detection windows after en; " + ("; ".join(failures[:3]) or "every cycle of 8"))
    with judged(verdict, f"{run.name} arbiters"):
        compare_arbiters(verdict, run, signals, data, en[0])

    # Filter and lock state at the start
    clock = loop.vcd_edges(loop.vcd_signal(signals, "u_logic.clk_logic"), "rise")
    fraction_signal = loop.vcd_signal(signals, "filter.fraction")
    bits = loop.vcd_width(signals, "filter.fraction")
    with judged(verdict, "filter state"):
        held = loop.sampled(fraction_signal, clock[:1])[0]
        fits_units = bits == (loop.FRACTION_UNITS - 1).bit_length()
        verdict.check("filter state", held == fraction and fits_units,
                      f"fraction {held} at the first clk_logic edge in a {bits}-bit register, {fraction} of "
                      f"{loop.FRACTION_UNITS} counts a fine code deposited")
    with judged(verdict, "lock held"):
        since = loop.lock_and_hold(loop.vcd_signal(signals, "lock_detect.locked"),
                                   loop.vcd_signal(signals, "lock_detect.lol"), run.stop_ps)
        verdict.check("lock held", since is not None and since < en[0],
                      "locked high and lol low " + (f"from {since:.0f} ps to the end" if since is not None
                                                    else "not held to the end"))

    # Detections
    # The line runs from en's rise, so a window can close before the first
    # feedback edge. Detections count from that edge on.
    feedback = edges["fb"]["rise"][edges["fb"]["rise"] > en[0]]
    if feedback.size == 0:
        raise loop.LoopError(f"{run.name}: no feedback edge after en")
    falls = edges["xdll.win"]["fall"]
    detections, errors = loop.detection_errors(edges["ref"]["rise"], edges["fb"]["rise"], falls[falls > feedback[0]])
    keep = detections > en[0]
    detections, errors = detections[keep], errors[keep]
    if errors.size < 2:
        raise loop.LoopError(f"{run.name}: fewer than two detections after en")
    for time, error in zip(detections, errors):
        note(f"{run.name}: detection at {time:.0f} ps, feedback {error:+.2f} ps from the reference, "
             f"{error - balance:+.2f} ps from the settled balance")

    # Judged updates
    # The first byte that the logic reads after en was latched at power-up,
    # with no detection behind it, so updates count from the second detection
    found = []
    with judged(verdict, "judged updates"):
        times, values = loop.accumulator(clock, fraction_signal, loop.vcd_signal(signals, "u_logic.coarse"),
                                         loop.vcd_signal(signals, "u_logic.fine"))
        update_times, changes = loop.filter_updates(times, values)
        answered = update_times > detections[1] + 3 * loop.PERIOD_PS
        for time, change in zip(update_times[~answered], changes[~answered]):
            note(f"{run.name}: filter update at {time:.0f} ps by {change:+d} answers no detection, not judged")
        update_times, changes = update_times[answered], changes[answered]
        found = loop.judged_updates(update_times, changes, detections, errors, balance)
        for time, change in zip(update_times, changes):
            record = next((item for item in found if item.time == time), None)
            note(f"{run.name}: filter update at {time:.0f} ps by {change:+d} ({loop.FRACTION_UNITS} a fine code), "
                 + ("not judged, a detection within " f"{loop.DEAD_BAND_PS} ps of the balance" if record is None else
                    f"judged on {record.errors[0]:+.2f} and {record.errors[1]:+.2f} ps from the balance, "
                    f"{'correcting' if record.correcting else 'WRONG SIGN'}"))
        right = sum(item.correcting for item in found)
        signs = " ".join("+" if item.step > 0 else "-" for item in found)
        verdict.check("judged updates", len(found) >= JUDGED_LEAST and right == len(found),
                      f"{len(changes)} updates, {len(found)} judged (signs {signs or 'none'}), {right} of the "
                      f"correcting sign, against at least {JUDGED_LEAST} judged and none wrong; judged where both "
                      f"detections lie beyond {loop.DEAD_BAND_PS} ps of the settled balance {balance:+.2f} ps")
    figures = {"cpu_s": result.cpu_s, "judged": len(found)}

    # Leaf error at each code, against the settling run at the same code
    by_code = leaf_by_code(signals, edges["ref"]["rise"], edges["leaf"]["rise"], en[0], run.stop_ps)
    note(f"{run.name}: codes held " + ", ".join(f"{code_text(code)} {mean:+.2f} ps over {count} edges"
                                                for code, (mean, count) in sorted(by_code.items())))
    figures["by_code"] = by_code
    with judged(verdict, "stand-in bias"):
        bias = loop.stand_in_bias(by_code, settled["by_code"])
        for code, value in bias.items():
            note(f"{run.name}: at {code_text(code)} the leaf is {by_code[code][0]:+.2f} ps here and "
                 f"{settled['by_code'][code][0]:+.2f} ps in loop_settle, a stand-in bias of {value:+.2f} ps")
        figures["bias"] = loop.weighted_bias(bias, by_code)
        verdict.check("stand-in bias", max(abs(value) for value in bias.values()) <= BIAS_LIMIT_PS,
                      f"{figures['bias']:+.2f} ps over {len(bias)} codes held in both runs, each within "
                      f"{BIAS_LIMIT_PS} ps")
    with judged(verdict, "agreement"):
        last = logic_codes(signals)[1][-1]
        if last not in by_code:
            raise loop.LoopError(f"the last code {last} made no settled leaf edge")
        gap = by_code[last][0] - settled["settled"]
        verdict.check("agreement", abs(gap) <= line.fine_step_ps,
                      f"the leaf is {by_code[last][0]:+.2f} ps from the reference at the last code "
                      f"{code_text(last)} here and {settled['settled']:+.2f} ps over the lock qualification in "
                      f"loop_settle, {gap:+.2f} ps apart against one fine step ({line.fine_step_ps:.2f} ps)")
    return figures


# =============================================================================
# Behavioural loop
# =============================================================================

def behavioural(work):
    logic = loop.logic_sources()
    line = loop.nominal_line()
    delays = {"rx": 6.0, "clkbuf": 8.0, "out_buf": 10.0, "tree": 40.0}
    input_ps = delays["rx"] + delays["clkbuf"]
    line.feedback_ps = delays["out_buf"] + delays["tree"]
    coarse, fine, _ = loop.start_codes(line, input_ps)
    start = loop.Start(band=line.band, coarse=coarse, fine=fine, half_period=loop.half_period_count(line),
                       hold=False)
    run = loop.behavioural_run(work, logic, line, loop.nominal_divider(), loop.nominal_detector(), start, 200,
                               delays)
    # The leaf netlist is read for the corner's parameters, and none of its blocks is placed
    result = spice.run(run.deck.replace("__INCLUDES__", spice.includes()), work, run.name)
    note("loop_behavioural: every delay is a nominal number, and no row reads this run")

    signals = loop.read_vcd(run.vcd)
    reference = loop.vcd_edges(loop.vcd_signal(signals, f"{run.name}_top.ref_pin"), "rise")
    feedback = loop.vcd_edges(loop.vcd_signal(signals, f"{run.name}_top.fb_pin"), "rise")
    lock_ps = loop.lock_and_hold(loop.vcd_signal(signals, "lock_detect.locked"),
                                 loop.vcd_signal(signals, "lock_detect.lol"), run.stop_ps)
    note(f"loop_behavioural: start at coarse {coarse}, fine {fine}; lock "
         f"{'declared at %.0f ps' % lock_ps if lock_ps else 'never declared'}")
    figure("locked", 1 if lock_ps is not None else 0)
    figure("phase_error_settled_ps", loop.static_error(reference, feedback,
                                                       run.stop_ps - SETTLED_PAIRS * loop.PAIR_PS, run.stop_ps))
    figure("cpu_settle_s", result.cpu_s)
    return 0


# =============================================================================
# Transistor loop
# =============================================================================

def transistor(work):
    verdict = Verdict()
    line, front, cpu_fit, pick_wait = fits(work, verdict)
    logic = loop.logic_sources()
    note(f"logic: rtl/ce_logic in d_cosim, {'CTRL_RESET strap' if logic.has_bus else 'first-cut preset ports'}")

    half_period = loop.half_period_count(line)
    coarse, fine, offset = loop.start_codes(line, front.input_ps, front.ambiguous_ps)
    shift, cpu_probe = start_probe(work, logic, line, front, coarse, fine, half_period, pick_wait)
    cpu_fit += cpu_probe
    coarse, fine, offset = loop.start_codes(line, front.input_ps + shift, front.ambiguous_ps)
    start = loop.Start(band=line.band, coarse=coarse, fine=fine, half_period=half_period, hold=False,
                       deposits=loop.warm_start(logic))
    note(f"start: band {line.band}, coarse {coarse}, fine {fine}, half period {half_period} fine positions "
         f"({line.coarse_step_ps:.2f} ps coarse step), "
         f"CTRL 0x{start.ctrl:08x}; the fit and the start probe put the feedback {offset:+.2f} ps from the reference, the ambiguous "
         f"point at {front.ambiguous_ps:.2f} ps")

    settled = settle(work, logic, line, front, start, pick_wait, verdict)
    if "dither" in settled:
        figure("dither_pp_ps", settled["dither"])
        figure("lock_pairs", settled["lock_pairs"])
    figure("ambiguous_ps", front.ambiguous_ps)
    figure("cpu_fit_s", cpu_fit)
    figure("cpu_settle_s", settled["cpu_s"])

    ten = ten_cycles(work, logic, line, front, settled, half_period, verdict)
    note("runs: loop_settle has the line, divider and code flops as fitted stand-ins and the rest on transistors; "
         "loop_ten has every block on transistors")
    failed = [name for name, passed, _ in verdict.items if not passed]
    note(f"checks failed: {', '.join(failed) or 'none'}")
    figure("locked", 1 if verdict.passed else 0)
    figure("judged_updates", ten["judged"])
    figure("cpu_ten_s", ten["cpu_s"])
    if "bias" not in ten:
        note("figures: phase_error_ps has no stand-in bias to correct it, so it is not given")
        return 0
    corrected = settled["settled"] + ten["bias"]
    note(f"figures: phase_error_ps is the settling run's mean at the judged leaf over the lock qualification, "
         f"{settled['settled']:+.2f} ps, corrected by the stand-in bias {ten['bias']:+.2f} ps to {corrected:+.2f} ps, "
         f"on the schematic with nominal devices; the dither is deterministic and is not random jitter")
    figure("phase_error_settled_ps", settled["settled"])
    figure("stand_in_bias_ps", ten["bias"])
    figure("phase_error_ps", abs(corrected))
    figure("phase_error_signed_ps", corrected)
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", action="store_true")
    args = parser.parse_args()
    work = folder()
    work.mkdir(parents=True, exist_ok=True)
    if args.behavioural:
        return behavioural(work)
    return transistor(work)


if __name__ == "__main__":
    sys.exit(main())
