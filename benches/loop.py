#!/usr/bin/env python3
# =============================================================================
# loop.py -- closed-loop bench, settling and ten-cycle runs
# =============================================================================

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from chosenedge import div, loop, spice, waves
from chosenedge.report import figure, note

# -----------------------------------------------------------------------------
# Run lengths, in logic cycles
# -----------------------------------------------------------------------------
SETTLE_CYCLES     = 132     # lock came at cycle 114 in the first transistor run
BEHAVIOURAL_CYCLES = 170
HOLD_PAIRS        = 6       # pairs after lock that must show it held
SETTLED_PAIRS     = 8       # pairs averaged for the settled phase error
TEN_CYCLES        = 10
LAST_CYCLES       = 4       # detection cycles averaged for the static error

PRESET = {"band": 1, "track": 0, "coarse": 1, "fine": 0}
MIN_STEP_PS = 17.9          # band rule: at most 6 coarse steps in half a period

TRANSISTOR_SETTLE = ["ce_rx", "ce_clkbuf", "ce_interchange", "ce_edge_gate", "ce_stdc", "ce_code_retime",
                     "ce_out_buf", "ce_tree_replica"]
TRANSISTOR_TEN = ["ce_rx", "ce_clkbuf", "ce_coarse_line", "ce_tap_mux", "ce_fine_line", "ce_code_retime",
                  "ce_out_buf", "ce_div8", "ce_interchange", "ce_edge_gate", "ce_stdc", "ce_dll", "ce_tree_replica"]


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


# =============================================================================
# Fits
# =============================================================================

def fit_line(work, band):
    stop_ps, deck = loop.line_fit_deck(band)
    deck = deck.replace("__INCLUDES__", spice.includes()).replace("__PARENTS__", parents(["ce_coarse_line"]))
    name = f"loop_fit_line_{band}"
    result = spice.run(deck.replace("loop_fit_line.dat", f"{name}.dat"), work, name)
    nodes = loop.FIT_NODES
    data = waves.read_wrdata(work / f"{name}.dat", [f"v({node})" for node in nodes])
    data = {node: (data[f"v({node})"][0] * 1e12, data[f"v({node})"][1]) for node in nodes}
    if data["tap"][0][-1] < stop_ps - 5.0:
        raise loop.LoopError(f"{name} stopped early")
    note(f"fit: {name} took {result.cpu_s:.0f} s of CPU, {loop.deck_devices(deck)} devices")
    return loop.line_fit(data, band, vdd(), f"own run {name} at this corner, one window a code"), result.cpu_s


def fits(work):
    """Line and divider at this corner, from short runs of their transistors."""
    cpu = 0.0

    # The line's own delay table runs to the output buffer, while the model
    # needs the tap-mux output for the retime clock and both edge rates, so the
    # line is fitted here. Bands are tried from the lightest, as band search does.
    for band in range(4):
        line, seconds = fit_line(work, band)
        cpu += seconds
        if line.coarse_step_ps >= MIN_STEP_PS:
            break
        note(f"fit: band {band} steps {line.coarse_step_ps:.2f} ps, under {MIN_STEP_PS} ps")
    else:
        raise loop.LoopError(f"no band steps {MIN_STEP_PS} ps or more")

    delays = div.delays(work / "fit_div")
    divider = loop.DividerFit(free_ps=float(delays["clk_free_ps"]), logic_ps=float(delays["clk_logic_ps"]),
                              win_rise_ps=float(delays["win_rise_ps"]), win_fall_ps=float(delays["win_fall_ps"]),
                              slew_ps=loop.nominal_divider().slew_ps,
                              source="chosenedge.div.delays at this corner, nominal output edge")
    cpu += float(delays["cpu_s"])

    note(f"fit: line band {line.band}, coarse step {line.coarse_step_ps:.2f} ps, "
         f"tap 0 {line.tap_ps[0]:.2f} ps, fine range {line.fine_ps[-1] - line.fine_ps[0]:.2f} ps, "
         f"output edge {line.slew_ps:.1f} ps ({line.source})")
    note(f"fit: divider clk_free {divider.free_ps:.1f} ps, clk_logic {divider.logic_ps:.1f} ps, "
         f"win {divider.win_rise_ps:.1f} and {divider.win_fall_ps:.1f} ps, edge {divider.slew_ps:.1f} ps ({divider.source})")
    return line, divider, cpu


# =============================================================================
# Runs
# =============================================================================

def simulate(run, work, leaf_parents):
    deck = run.deck.replace("__INCLUDES__", spice.includes()).replace("__PARENTS__", parents(leaf_parents))
    run.devices = loop.deck_devices(deck)
    run.library = loop.deck_library(deck)
    result = spice.run(deck, work, run.name)
    if not run.waves.is_file():
        raise loop.LoopError(f"{run.name}: no waveform file")
    return result


def edges(run, nodes):
    data = waves.read_wrdata(run.waves, [f"v({node})" for node in nodes])
    data = {node: data[f"v({node})"] for node in nodes}
    time_end = data[nodes[0]][0][-1] * 1e12
    if time_end < run.stop_ps - 5.0:
        raise loop.LoopError(f"{run.name} stopped at {time_end:.0f} ps of {run.stop_ps:.0f} ps")
    level = vdd() / 2
    return {name: {direction: waves.crossings(t * 1e12, v, level, direction) for direction in ("rise", "fall")}
            for name, (t, v) in data.items()}


def final_codes(signals):
    coarse = loop.vcd_signal(signals, "sequencer.coarse_code")
    fine = loop.vcd_signal(signals, "sequencer.fine_code")
    band = loop.vcd_signal(signals, "u_logic.band")
    values = [loop.vcd_integers([signal[1][-1]])[0] for signal in (band, coarse, fine)]
    if None in values:
        raise loop.LoopError("final codes unknown")
    return dict(zip(("band", "coarse", "fine"), values))


def settle_figures(run, signals, reference, feedback):
    locked = loop.vcd_signal(signals, "u_logic.locked")
    lol = loop.vcd_signal(signals, "u_logic.lol")
    en = loop.vcd_edges(loop.vcd_signal(signals, "u_logic.en"), "rise")
    if en.size == 0:
        raise loop.LoopError(f"{run.name}: en never rose")
    start = loop.lock_and_hold(locked, lol, run.stop_ps)
    held = start is not None and run.stop_ps - start >= HOLD_PAIRS * loop.PAIR_PS
    band = loop.vcd_signal(signals, "u_logic.band")
    if len(set(v for v in band[1] if "x" not in v)) != 1:
        note(f"{run.name}: the band code moved away from the preset")
        held = False
    result = {"held": held, "lock_ps": start}
    settled_from = run.stop_ps - SETTLED_PAIRS * loop.PAIR_PS
    result["settled"] = loop.static_error(reference, feedback, settled_from, run.stop_ps)
    if start is not None:
        result["lock_pairs"] = (start - en[0]) / loop.PAIR_PS
        result["dither"] = loop.dither_pp(reference, feedback, start, run.stop_ps)
    return result


def inventory(run, transistors):
    counts = ", ".join(f"{name} {loop.device_count(run.library, name)}" for name in transistors)
    note(f"{run.name}: transistors (devices each): {counts or 'none'}, "
         f"and {run.devices} devices in the deck with the bench drivers and loads")
    note(f"{run.name}: behavioural: {', '.join(run.behavioural_blocks) or 'none'}")


# =============================================================================
# Behavioural loop
# =============================================================================

def behavioural(work):
    logic = loop.logic_sources()
    note("logic: rtl/ce_logic in d_cosim")
    delays = {"rx": 6.0, "clkbuf": 8.0, "out_buf": 10.0, "tree": 40.0}
    run = loop.behavioural_run(work, logic, loop.nominal_line(PRESET["band"]), loop.nominal_divider(),
                               loop.nominal_detector(), PRESET, BEHAVIOURAL_CYCLES, delays)
    # The leaf netlist is read for the corner's parameters, and none of its blocks is placed
    result = spice.run(run.deck.replace("__INCLUDES__", spice.includes()), work, run.name)
    inventory(run, [])
    note("loop_behavioural: every delay is a nominal number, and no row reads this run")

    signals = loop.read_vcd(run.vcd)
    reference = loop.vcd_edges(loop.vcd_signal(signals, f"{run.name}_top.ref_pin"), "rise")
    feedback = loop.vcd_edges(loop.vcd_signal(signals, f"{run.name}_top.fb_pin"), "rise")
    settle = settle_figures(run, signals, reference, feedback)
    note(f"loop_behavioural: final codes {final_codes(signals)}")

    figure("locked", 1 if settle["held"] else 0)
    if settle["lock_ps"] is not None:
        figure("lock_pairs", settle["lock_pairs"])
        figure("dither_pp_ps", settle["dither"])
    figure("phase_error_settled_ps", settle["settled"])
    figure("cpu_settle_s", result.cpu_s)
    return 0


# =============================================================================
# Transistor loop
# =============================================================================

def transistor(work):
    line, divider, cpu_fit = fits(work)
    logic = loop.logic_sources()
    note("logic: rtl/ce_logic in d_cosim")

    # Settling run
    presets = dict(PRESET, band=line.band)
    settle_run = loop.settling_run(work, logic, line, divider, presets, SETTLE_CYCLES)
    settle_result = simulate(settle_run, work, ["ce_coarse_line", "ce_stdc"])
    inventory(settle_run, TRANSISTOR_SETTLE)

    signals = loop.read_vcd(settle_run.vcd)
    pins = edges(settle_run, ["ref", "fb"])
    settle = settle_figures(settle_run, signals, pins["ref"]["rise"], pins["fb"]["rise"])
    codes = final_codes(signals)
    note(f"loop_settle: lock {'declared at %.0f ps' % settle['lock_ps'] if settle['lock_ps'] else 'never declared'}, "
         f"held {settle['held']}, final codes {codes}")

    # Ten-cycle run
    ten_presets = {"band": codes["band"], "track": 1, "coarse": codes["coarse"], "fine": codes["fine"]}
    # en rises on the tenth clk_free edge, then ten detections and the last update
    stop_ps = 10 * loop.CYCLE_PS + TEN_CYCLES * loop.CYCLE_PS + 1500.0
    ten_run = loop.ten_cycle_run(work, logic, ten_presets, stop_ps)
    ten_result = simulate(ten_run, work, ["ce_coarse_line", "ce_stdc", "ce_dll"])
    ten_run.behavioural_blocks = []
    inventory(ten_run, TRANSISTOR_TEN)

    ten_signals = loop.read_vcd(ten_run.vcd)
    ten = edges(ten_run, ["ref", "fb", "clk_free", "clk_logic", "xdll.win"])
    en = loop.vcd_edges(loop.vcd_signal(ten_signals, "u_logic.en"), "rise")
    if en.size == 0:
        raise loop.LoopError("loop_ten: en never rose")
    count_failures = loop.divider_count(ten["ref"]["rise"], ten["clk_free"]["rise"], ten["clk_logic"]["rise"],
                                        ten["xdll.win"]["rise"], ten["xdll.win"]["fall"], en[0])
    for failure in count_failures:
        note(f"loop_ten: divider {failure}")
    cycles_seen = np.count_nonzero(ten["xdll.win"]["fall"] > en[0])

    fraction_bits = int(loop.vcd_integers([loop.vcd_signal(ten_signals, "u_logic.FRAC_BITS")[1][-1]])[0])
    update_times, changes = loop.accumulator_updates(loop.vcd_signal(ten_signals, "filter.fraction"),
                                                     loop.vcd_signal(ten_signals, "filter.step"), fraction_bits)
    detections, errors = loop.detection_errors(ten["ref"]["rise"], ten["fb"]["rise"], ten["xdll.win"]["fall"])
    judged, wrong = loop.update_signs(update_times, changes, detections, errors)
    note(f"loop_ten: {len(update_times)} filter updates, {judged} judged outside +-{loop.DEAD_BAND_PS} ps, "
         f"{wrong} of the wrong sign")
    for time, change in zip(update_times, changes):
        note(f"loop_ten: update at {time:.0f} ps by {change:+d}")
    for time, error in zip(detections, errors):
        note(f"loop_ten: detection at {time:.0f} ps, phase error {error:+.2f} ps")

    static_from = ten_run.stop_ps - LAST_CYCLES * loop.CYCLE_PS
    static = loop.static_error(ten["ref"]["rise"], ten["fb"]["rise"], static_from, ten_run.stop_ps)
    ten_ok = not count_failures and cycles_seen >= TEN_CYCLES and wrong == 0
    if judged == 0:
        note("loop_ten: no update was judged, so the sign check has nothing to show")

    # Figures
    note("figures: locked comes from loop_settle and loop_ten, phase_error_ps from loop_ten, and "
         "phase_error_settled_ps, dither_pp_ps and lock_pairs from loop_settle, all on the schematic")
    figure("locked", 1 if settle["held"] and ten_ok else 0)
    figure("phase_error_ps", abs(static))
    figure("phase_error_signed_ps", static)
    figure("phase_error_settled_ps", settle["settled"])
    if settle["lock_ps"] is not None:
        figure("dither_pp_ps", settle["dither"])
        figure("lock_pairs", settle["lock_pairs"])
    figure("cpu_settle_s", settle_result.cpu_s)
    figure("cpu_ten_s", ten_result.cpu_s)
    figure("cpu_fit_s", cpu_fit)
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
