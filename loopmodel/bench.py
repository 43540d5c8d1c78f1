# =============================================================================
# bench.py -- model figures from one corner's fit
# =============================================================================

import math

from loopmodel import analysis
from loopmodel import chip as chipmodel
from loopmodel import logic
from loopmodel.plant import ErfDetector

SWEEP_STARTS  = 64
RELOCK_STARTS = 8


def figures(fit, folder, figure, note):
    plant = analysis.plant_from_fit(fit)
    line, detector = plant.line, plant.detector

    # ---- plant ----
    for band in range(4):
        text = f"band {band}: coarse step {line.coarse_step_ps(band):.2f} ps"
        if line.has_fine(band):
            text += (f", fine step {line.fine_step_ps(band):.3f} ps, "
                     f"fine range over coarse step {line.fine_ps[band][-1] / line.coarse_step_ps(band):.3f}")
        note(text)
    single = ErfDetector(detector.sigma_t_ps, detector.skew_ps)
    low, high = detector.flat_ps()
    note(f"detector: sigma_T {detector.sigma_t_ps:.3f} ps, split {detector.split_ps:+.3f} ps "
         f"({abs(detector.split_ps) / detector.sigma_t_ps:.2f} sigma_T), resolution {detector.resolution_ps():.3f} ps, "
         f"interchanged centre {detector.skew_ps:+.3f} ps")
    note(f"detector: swap 0 centred at {detector.centre_ps(0):+.3f} ps, swap 1 at {detector.centre_ps(1):+.3f} ps; "
         f"flat centre (E = 0) from {low:+.3f} to {high:+.3f} ps, {high - low:.3f} ps wide")
    note(f"detector: slope at the rest point {detector.slope():.3f} per ps, against {single.slope():.3f} for a "
         f"single erf of the same sigma_T")
    figure("sigma_t_ps", detector.sigma_t_ps)
    figure("split_ps", abs(detector.split_ps))
    note(f"divider: clk_free {plant.free_ps:.1f} ps, clk_logic {plant.logic_ps:.1f} ps after the reference "
         f"edge, window at edge {plant.window_edge}; code latency {chipmodel.CODE_LAG_EDGES} pairs (logic pipeline)")

    # ---- cold starts over one period ----
    sweep = analysis.phase_sweep(plant, SWEEP_STARTS)
    for start in sweep:
        note(f"start {start.base_ps:6.1f} ps: band {start.band}, half period {start.half_period}, "
             f"lock {start.lock_us:.3f} us, codes {start.codes.coarse}/{start.codes.fine}, "
             f"delay {start.delay_ps:.1f} ps against first period {start.first_ps:.1f} ps"
             + (", first alignment between code 0 and code 1" if start.below_code1 else "")
             + ("" if not start.miss else ", MISSED"))
    bus_us = chipmodel.BUS_PERIOD_PS * 1e-6
    locked = [start for start in sweep if start.locked]
    for start in sweep:
        if not start.locked:
            note(f"start {start.base_ps:.1f} ps never locked (cause {start.cause})")
    misses = sum(start.miss for start in sweep)
    below = sum(start.below_code1 for start in sweep)
    kept = {}
    for start in locked:
        kept.setdefault(start.band, []).append(start)
    for band, starts in sorted(kept.items()):
        counts = sorted({start.half_period for start in starts})
        note(f"band {band} kept from {len(starts)} of {len(sweep)} starts, half period "
             + " or ".join(f"{count} ({count / logic.RECENTRE:.2f} steps)" for count in counts)
             + " in fine positions")
    if len(kept) > 1:
        for band, starts in sorted(kept.items()):
            note(f"band {band} kept from the starts at "
                 + ", ".join(f"{start.base_ps:.1f}" for start in starts) + " ps")
    else:
        note("one band kept from every start that locked")
    note(f"{below} of {len(sweep)} starts had their first alignment between code 0 and code 1, which must "
         f"lock at code 0; a lock one period later counts as a miss")
    figure("period_misses", misses)
    figure("below_code1_starts", below)
    figure("bands_kept", len(kept))

    # The loop gain grows with the half period, so each band is judged at the largest count kept.
    bands = [(band, max(start.half_period for start in starts)) for band, starts in sorted(kept.items())]

    # A start that never locks counts at the end of its read-out, a bound that fails the row.
    index, cold = analysis.worst([start.lock_us if start.locked else analysis.LOCK_READS * bus_us
                                  for start in sweep])
    note(f"slowest cold lock at an initial phase of {sweep[index].base_ps:.1f} ps, counted from rst_n release "
         f"with ENABLE | SEARCH written on the first bus cycle")
    figure("cold_lock_us", cold)
    if not locked:
        raise analysis.ModelError("no start locked, so relock and bandwidth have no loop to measure")

    # ---- relock after a 1 us loss ----
    step = max(len(locked) // RELOCK_STARTS, 1)
    trials = []
    for k, start in enumerate(locked[::step][:RELOCK_STARTS]):
        time_us, before, after = analysis.relock(plant, start.base_ps, seed=100 + k,
                                                 bus_phase_ps=2100.0 + 977.0 * k, offset_ps=1237.0 * k)
        note(f"relock from {start.base_ps:.1f} ps: {time_us:.3f} us, codes {before.coarse}/{before.fine} "
             f"before the loss, {after.coarse}/{after.fine} after")
        trials.append(time_us if math.isfinite(time_us) else analysis.RELOCK_READS * bus_us)
    _, relock = analysis.worst(trials)
    figure("relock_us", relock)

    # ---- tracking bandwidth ----
    widths = []
    gains = []
    for band, count in bands:
        gain = analysis.loop_gain(plant, band, count)
        gains.append(gain)
        width, peak = analysis.bandwidth(plant, band, count)
        closed = analysis.closed_form_bandwidth(gain)
        note(f"band {band}, half period {count}: loop gain {gain:.4f} per update, bandwidth {width / 1e6:.3f} MHz "
             f"simulated, {closed / 1e6:.3f} MHz closed form, peak {20 * math.log10(peak):+.2f} dB")
        widths.append(width / 1e6)
    _, width = analysis.worst(widths)
    _, gain = analysis.worst(gains)
    note(f"loop gain per update at the rest point of the split transfer: {gain:.4f} at most over the bands kept")
    figure("loop_gain", gain)
    figure("bandwidth_mhz", width)

    # ---- 20 ps phase step in lock, for the comparison with transistors ----
    settles = []
    for band, count in bands:
        for size in (20.0, -20.0):
            settle, held, rest = analysis.step_settling(plant, band, count, step_ps=size)
            note(f"band {band}, half period {count}: a {size:+.0f} ps reference step settles to within 3 ps of its rest, "
                 f"{rest:+.2f} ps from the rest point, in {settle * 1e3:.0f} ns, lock {'held' if held else 'lost'}")
            settles.append(settle)
    _, settle = analysis.worst(settles)
    figure("step_settle_us", settle)
    return {"cold_lock_us": cold, "relock_us": relock, "period_misses": misses, "below_code1_starts": below,
            "bandwidth_mhz": width, "loop_gain": gain, "step_settle_us": settle}
