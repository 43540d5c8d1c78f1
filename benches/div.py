# =============================================================================
# div.py -- divider count, window, power-up and restart after stops
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from chosenedge import div, report, spice, waves

# -----------------------------------------------------------------------------
# Run plan (ps)
# -----------------------------------------------------------------------------
# en follows the logic: low from power-up, raised 8 clk_free cycles after the
# reference runs, cleared by the watchdog 40 ns after the reference stops, and
# raised again 8 clk_free cycles after ref_lost clears (20 ns after the return).
# The reference stops low first, then high.

CLOCK_START  = 400.0
SETTLE       = 8000.0
EN_RISE      = 16000.0
STOP_LOW     = 30000.0
RESTART_LOW  = 1030000.0
STOP_HIGH    = 1090000.0
RESTART_HIGH = 2090000.0
END          = 2150000.0
WATCHDOG     = 40000.0
RELEASE      = 20000.0 + 16000.0

# A 50 ps maximum step keeps each 1 us stop cheap, and trtol=1 resolves the
# edges. Delays for the loop come from chosenedge.div.delays at a 1 ps step.
STEP_PS      = 50.0

PERIOD       = div.PERIOD_PS * 1e-12
LOGIC_CYCLES = 4


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/div"))
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Simulation
    stops = [(STOP_LOW, RESTART_LOW), (STOP_HIGH, RESTART_HIGH)]
    clock = div.clock_pwl(CLOCK_START, END, gaps=[stops[0]], high_gaps=[stops[1]])
    enable = div.level_pwl([EN_RISE]
                           + [time for stop, restart in stops for time in (stop + WATCHDOG, restart + RELEASE)])
    deck = div.deck("ce_div8 power-up and restart after 1 us reference stops", clock, enable,
                    END / 1000, STEP_PS, "div.dat", probes=["i(vdd_div)"])
    result = spice.run(deck, folder, "div")
    names = [f"v({name})" for name in div.OUTPUTS]
    signals = waves.read_wrdata(folder / "div.dat", names + ["i(vdd_div)"])
    report.note(f"div deck, {END / 1000:g} ns at a {STEP_PS:g} ps maximum step, "
                f"corner {os.environ.get('SIGNOFF_CORNER')}")

    # Edges
    clock_rises, _ = div.edges(*signals["v(clk)"], vdd)
    free_rises, free_falls = div.edges(*signals["v(clk_free)"], vdd)
    logic_rises, logic_falls = div.edges(*signals["v(clk_logic)"], vdd)
    win_rises, win_falls = div.edges(*signals["v(win)"], vdd)
    ps = 1e-12

    def between(times, start, end=np.inf):
        return times[(times > start) & (times < end)]

    # Power-up
    gated = [signals["v(clk_logic)"], signals["v(win)"]]
    powerup_ok = (
        all(div.stays_low(t, v, 0.0, EN_RISE * ps, vdd / 2) for t, v in gated)
        and between(logic_rises, 0.0, EN_RISE * ps).size == 0
        and between(win_rises, 0.0, EN_RISE * ps).size == 0
    )

    # Count and window before the stops
    logic_before = between(logic_rises, SETTLE * ps, STOP_LOW * ps)
    count_ok = (
        np.all(div.cycle_counts(clock_rises, between(free_rises, SETTLE * ps, STOP_LOW * ps)) == div.DIVIDE)
        and logic_before.size >= 3
        and np.all(div.cycle_counts(clock_rises, logic_before) == div.DIVIDE)
        and div.frame_ok(clock_rises, logic_before,
                         between(win_rises, logic_before[0], STOP_LOW * ps),
                         between(win_falls, logic_before[0]))
    )

    # Restarts
    # The held state is judged by the clk_free cycle that spans the stop, which
    # must count exactly 8 reference edges with no clk_free edge inside the stop.
    held = []
    restarts = []
    ends = [STOP_HIGH, END]
    for (stop, restart), until in zip(stops, ends):
        stop, restart, until = stop * ps, restart * ps, until * ps
        last_edge = clock_rises[clock_rises < stop][-1]
        quiet = (between(free_rises, last_edge + PERIOD, restart).size == 0
                 and between(free_falls, last_edge + PERIOD, restart).size == 0)
        held.append(quiet and div.count_through_stop(clock_rises, free_rises, stop, restart) == div.DIVIDE)

        en_back = restart + RELEASE * ps
        logic_after = between(logic_rises, restart, until)
        restarts.append(
            np.all(div.cycle_counts(clock_rises, between(free_rises, stop - div.DIVIDE * PERIOD, until))
                   == div.DIVIDE)
            and between(logic_rises, stop, en_back).size == 0
            and between(win_rises, stop, en_back).size == 0
            and logic_after.size >= 6
            and between(win_rises, stop, logic_after[0]).size == 0
            and np.all(div.cycle_counts(clock_rises, logic_after) == div.DIVIDE)
            and div.frame_ok(clock_rises, logic_after,
                             between(win_rises, logic_after[0], until), between(win_falls, logic_after[0]))
        )
    narrowest = div.narrowest_pulse(gated, SETTLE * ps, END * ps, vdd / 2)
    restart_ok = powerup_ok and all(held) and all(restarts) and narrowest >= PERIOD

    # Delays and power in steady running
    settled = logic_before[logic_before > EN_RISE * ps]
    if settled.size < LOGIC_CYCLES + 1:
        raise div.FrameError(f"only {settled.size} clk_logic rises in steady running")
    start, stop = settled[0], settled[LOGIC_CYCLES]
    delays = {name: div.output_delays(clock_rises, between(rises, start, stop), between(falls, start, stop))
              for name, rises, falls in (("clk_free", free_rises, free_falls),
                                         ("clk_logic", logic_rises, logic_falls),
                                         ("win", win_rises, win_falls))}
    power = div.average_power(*signals["i(vdd_div)"], vdd, start, stop)

    report.note(f"clk_logic cycles before the stops {logic_before.size - 1}; "
                f"held through the low stop {held[0]}, the high stop {held[1]}; "
                f"restarts {restarts[0]}, {restarts[1]}")
    report.note("delays from the reference (rise, fall) at this run's step: "
                + ", ".join(f"{name} {pair['rise'] / ps:.1f} and {pair['fall'] / ps:.1f} ps"
                            for name, pair in delays.items()))
    report.figure("count_ok", int(bool(count_ok)))
    report.figure("powerup_ok", int(bool(powerup_ok)))
    report.figure("held_low", int(bool(held[0])))
    report.figure("held_high", int(bool(held[1])))
    report.figure("restart_ok", int(bool(restart_ok)))
    report.figure("narrowest_ps", narrowest / ps)
    report.figure("clk_free_ps", delays["clk_free"]["rise"] / ps)
    report.figure("clk_logic_ps", delays["clk_logic"]["rise"] / ps)
    report.figure("win_rise_ps", delays["win"]["rise"] / ps)
    report.figure("win_fall_ps", delays["win"]["fall"] / ps)
    report.figure("power_uw", power * 1e6)
    report.figure("cpu_s", result.cpu_s)


if __name__ == "__main__":
    main()
