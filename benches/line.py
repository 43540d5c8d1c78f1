# =============================================================================
# line.py -- line bench: band steps, code changes, range and pulses
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from chosenedge import line, report, waves
from loopmodel import bands


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/line"))
    vdd = line.vdd_now()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    period = line.PERIOD_PS * 1e-12

    # Band steps and the band rule, with the power-up run beside them. The
    # strap run needs the kept band, so it takes the steps' worker as soon
    # as they have ended, beside the rest of the power-up run.
    powerup_deck, plan = line.powerup_deck("powerup.dat", vdd)
    step_jobs = line.step_jobs(folder)
    strap_run = {}

    def strap_jobs():
        kept = bands.kept_band(line.steps_from(folder, vdd))
        strap_run["band"] = kept
        strap_run["sequence"] = line.strap_sequence(folder, kept)
        deck, strap_run["plan"] = line.strap_deck(strap_run["sequence"].loads, "strap.dat", vdd)
        return [(deck, folder, "strap")]

    results, strap_results = line.run_then([(powerup_deck, folder, "powerup")] + step_jobs,
                                           range(1, 1 + len(step_jobs)), strap_jobs)
    steps = line.steps_from(folder, vdd)
    powerup_cpu_s = results[0].cpu_s
    sequence, strap_plan = strap_run["sequence"], strap_run["plan"]
    strap_cpu_s = strap_results[0].cpu_s + sequence.cpu_s
    cpu_s = sum(result.cpu_s for result in results) + strap_cpu_s
    for band, step in enumerate(steps):
        report.figure(f"step_band{band}_ps", step)
    band = bands.kept_band(steps)
    if band != strap_run["band"]:
        raise line.LineError(f"the strap run was set up in band {strap_run['band']}, the steps keep band {band}")
    report.figure("band", band)
    report.note(f"line bench at {corner}: band {band} of steps {', '.join(f'{s:.2f}' for s in steps)} ps")
    for text in line.band_notes(steps):
        report.note(text)

    # Code changes through the retime flops
    runs = {"coarse": line.coarse_sequence(band), "fine": line.fine_sequence(band)}
    jobs, plans = [], {}
    for name, codes in runs.items():
        deck, toggles, stop = line.retime_deck(codes, f"{name}.dat", f"line {name} codes, band {band}", vdd)
        jobs.append((deck, folder, name))
        plans[name] = (toggles, stop)
    results = line.run_parallel(jobs)
    cpu_s += sum(result.cpu_s for result in results)

    delays, narrowest, excursions, moves = {}, [], [], []
    for name, codes in runs.items():
        toggles, stop = plans[name]
        path = folder / f"{name}.dat"
        signals, taps, out, segments = line.read_run(path, "q_", vdd)
        line.check_order(segments, codes)
        found = line.code_delays(segments, taps, out, begin=toggles[0] * 1e-12)
        missing = sorted({code for code in codes if code not in found}, key=lambda c: (c.band, c.coarse, c.fine))
        if missing:
            raise line.LineError(f"{name} run: no clean edge at {missing}")
        delays.update(found)
        if name == "coarse":
            coarse_run = (signals, taps, out, segments, toggles[0] * 1e-12)

        # Root and leaf pulses from a period after the first toggle, ahead of the first code change
        for net in ("clk_out", "leaf"):
            t, v = signals[f"v({net})"]
            narrowest.append(line.narrowest_pulse(t, v, vdd, toggles[0] * 1e-12 + period, stop * 1e-12 - period))
            excursions.append(line.phase_excursion(t, v, vdd, toggles[0] * 1e-12 + period, stop * 1e-12 - period))

        # Latched select moves against their pairs' inputs and stage outputs
        probed = waves.read_wrdata(path, [f"v({net})" for net in line.latch_probes() + ["line_in"] + line.TAPS[1:]])
        selects, outputs, input_edges = line.latch_waves(probed, vdd)
        moves += line.select_margins(selects, outputs, segments, input_edges, vdd, begin=toggles[0] * 1e-12)

    # Leaf phases at the coarse changes
    signals, taps, out, segments, begin = coarse_run
    leaf = signals["v(leaf)"]
    changes = line.change_phase_errors(segments, delays, taps[0], out, waves.crossings(*leaf, vdd / 2, "rise"),
                                       waves.crossings(*leaf, vdd / 2, "fall"), begin=begin)

    # Power-up from every latch away from reset. An edge through a wrong tap
    # is off by a coarse step, so half of band 0's step is the limit.
    powerup = line.judge_powerup(folder / "powerup.dat", plan, vdd, steps[0] / 2 * 1e-12)
    narrowest.append(powerup.narrowest)
    excursions.append(powerup.excursion)
    margins = moves + powerup.margins

    # Strapped start: every code held from en's rise against the line's own
    # delay there, with the same limit. The reset codes lie in the kept band
    # only at band 0; elsewhere the power-up run gives their delay.
    strap = line.judge_strap(folder / "strap.dat", strap_plan, delays, vdd, steps[0] / 2 * 1e-12,
                             measured={line.RESET_CODE: powerup.reset_delay})
    strap_steps = line.strap_step_failure(sequence.loads)

    # Coarse and fine figures
    coarse = [delays[line.Code(band, value, 0)] * 1e12 for value in range(16)]
    fine = [delays[line.Code(band, line.CARRY_COARSE, value)] * 1e12 for value in range(16)]
    coarse_steps = [b - a for a, b in zip(coarse, coarse[1:])]
    fine_steps = [b - a for a, b in zip(fine, fine[1:])]
    fine_range = fine[15] - fine[0]
    carry = delays[line.Code(band, line.CARRY_COARSE + 1, 16 - line.CARRY_FINE_CODES)] * 1e12 - fine[15]

    report.figure("range_ps", coarse[15] - coarse[0] + fine_range)
    report.figure("fine_over_coarse", fine_range / max(coarse_steps))
    report.figure("fine_step_ps", max(abs(step) for step in fine_steps))
    report.figure("fine_step_ratio", line.fine_step_ratio(fine))
    report.figure("min_pulse_pct", 100 * min(narrowest) / period)
    report.figure("excursion_pct", 100 * max(excursions))
    phases = line.worst_phases(changes)
    report.figure("change_phase_error_ps", max(abs(error) for error, _ in phases.values()) * 1e12)
    report.figure("coarse_step_max_ps", max(coarse_steps))
    report.figure("coarse_step_min_ps", min(coarse_steps))
    report.figure("fine_range_ps", fine_range)
    report.figure("carry_ps", carry)
    worst = min(margins, key=lambda move: move.margin)
    report.figure("select_margin_ps", worst.margin * 1e12)
    report.figure("powerup_min_pulse_pct", 100 * powerup.narrowest / period)
    report.figure("powerup_select_margin_ps", min(move.margin for move in powerup.margins) * 1e12)
    report.figure("powerup_first_edge_ps", powerup.first * 1e12)
    report.figure("powerup_resume_ps", powerup.resume * 1e12)
    report.figure("powerup_cpu_s", powerup_cpu_s)
    report.figure("strap_departure_ps", strap.worst.departure * 1e12)
    report.figure("strap_loads", len(sequence.loads))
    report.figure("strap_cpu_s", strap_cpu_s)
    report.figure("cpu_s", cpu_s)
    report.note("coarse delays (ps): " + " ".join(f"{value:.2f}" for value in coarse))
    report.note("fine delays (ps):   " + " ".join(f"{value - fine[0]:.2f}" for value in fine))
    for level in range(len(line.PAIR_COUNTS)):
        at_level = [move.margin for move in margins if move.level == level]
        if at_level:
            report.note(f"level {level}: {len(at_level)} latched select moves, margins "
                        f"{min(at_level) * 1e12:.1f} to {max(at_level) * 1e12:.1f} ps")
    report.note(f"latched select moves: {len(margins)}, worst {worst.margin * 1e12:.1f} ps at "
                f"{worst.crossing * 1e12:.1f} ps, coarse {worst.old.coarse} to {worst.new.coarse} (level "
                f"{worst.level}, pair {worst.pair}), {worst.inputs * 1e12:.1f} ps inside its pair's window and "
                f"{worst.output * 1e12:.1f} ps against its stage output")
    for text in line.arrival_notes(moves):
        report.note(text)

    for kind, (error, item) in phases.items():
        report.note(f"leaf phases, worst {kind}: {error * 1e12:+.2f} ps at coarse {item.old.coarse} to "
                    f"{item.new.coarse} ({item.arrival * 1e12:.1f} ps, step {item.step * 1e12:+.2f} ps)")

    report.note(f"power-up: rst_n released at {plan.release:g} ps, en up at {plan.en_rise:g} ps, load to coarse "
                f"{plan.code.coarse} at {plan.toggle:g} ps, en down from {plan.en_drop:g} to {plan.en_return:g} ps; "
                f"delay {powerup.reset_delay * 1e12:.2f} ps at the reset codes, {powerup.held_delay * 1e12:.2f} ps "
                f"at coarse {plan.code.coarse}; first edges within {powerup.first * 1e12:.2f} ps, edges after en's "
                f"return within {powerup.resume * 1e12:.2f} ps; narrowest pulse from en's rise "
                f"{100 * powerup.narrowest / period:.2f} %")

    start = line.strap_start(band)
    worst_code = strap.worst
    report.note(f"strapped start: CTRL_RESET 0x{start.ctrl:08x} (ENABLE, HOLD, band {start.band}, coarse "
                f"{start.coarse}, fine {start.fine}, half period {start.half_period}); the logic's "
                f"{len(sequence.loads)} loads from rst_n, band/coarse/fine (mode): "
                + ", ".join(f"{line.code_text(code)} ({mode})" for code, mode in zip(sequence.loads, sequence.modes))
                + f"; {'the step rule holds' if strap_steps is None else 'step rule: ' + strap_steps}; worst "
                f"departure {worst_code.departure * 1e12:.2f} ps at {line.code_text(worst_code.code)} against "
                f"{steps[0] / 2:.2f} ps")
    for item in strap.held:
        report.note(f"strap run at {line.code_text(item.code)}: {item.delays.size} clean edges, "
                    f"{np.min(item.delays) * 1e12:.2f} to {np.max(item.delays) * 1e12:.2f} ps against the line's "
                    f"{item.reference * 1e12:.2f} ps, {item.departure * 1e12:.2f} ps off")

    # A select edge outside its pair's window can pass a runt. The row
    # select_edges judges the margin, so the other figures are still printed.
    if worst.margin < 0:
        report.note(f"latched select move at {worst.crossing * 1e12:.1f} ps is {-worst.margin * 1e12:.1f} ps "
                    f"outside its pair's window or ahead of its stage output (coarse {worst.old.coarse} to "
                    f"{worst.new.coarse})")

    # A wrong tap or a spurious load at power-up or after the strapped start
    # has no row of its own
    failed = []
    if powerup.failures:
        failed.append("power-up run: " + "; ".join(powerup.failures))
    strap_failures = strap.failures + ([] if strap_steps is None else [f"the logic's loads break the step rule, "
                                                                        f"{strap_steps}"])
    if strap_failures:
        failed.append("strap run: " + "; ".join(strap_failures))
    if failed:
        raise line.LineError("; ".join(failed))

if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        report.note(f"line bench failed: {error}")
        sys.exit(1)
