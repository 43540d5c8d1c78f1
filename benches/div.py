# =============================================================================
# div.py -- divider count, window and restart after a reference stop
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
# en follows the logic: low through power-up, raised 8 clk_free cycles after the
# reference runs, cleared by the watchdog 40 ns after the reference stops, and
# raised again 8 clk_free cycles after ref_lost clears (20 ns after the return).

CLOCK_START = 400.0
SETTLE      = 8000.0
STOP        = 30000.0
RESTART     = 1030000.0
END         = 1100000.0
EN_RISE     = 16000.0
EN_FALL     = STOP + 40000.0
EN_RETURN   = RESTART + 20000.0 + 16000.0

STEP_PS     = 5.0

PERIOD      = div.PERIOD_PS * 1e-12


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/div"))
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Simulation
    clock = div.clock_pwl(CLOCK_START, END, gaps=[(STOP, RESTART)])
    enable = div.level_pwl([EN_RISE, EN_FALL, EN_RETURN])
    deck = div.deck("ce_div8 restart after a 1 us reference stop", clock, enable,
                    END / 1000, STEP_PS, "div.dat")
    result = spice.run(deck, folder, "div")
    signals = waves.read_wrdata(folder / "div.dat", [f"v({name})" for name in div.OUTPUTS])
    report.note(f"div deck, {int(END / 1000)} ns at a {STEP_PS:g} ps step, corner {os.environ.get('SIGNOFF_CORNER')}")

    # Edges
    clock_rises, _ = div.edges(*signals["v(clk)"], vdd)
    free_rises, _ = div.edges(*signals["v(clk_free)"], vdd)
    logic_rises, _ = div.edges(*signals["v(clk_logic)"], vdd)
    win_rises, win_falls = div.edges(*signals["v(win)"], vdd)
    settle, stop, restart = SETTLE * 1e-12, STOP * 1e-12, RESTART * 1e-12

    def between(times, start, end=np.inf):
        return times[(times > start) & (times < end)]

    # Count and window before the stop
    logic_before = between(logic_rises, settle, stop)
    count_ok = (
        np.all(div.cycle_counts(clock_rises, between(free_rises, settle, stop)) == div.DIVIDE)
        and logic_before.size >= 3
        and np.all(div.cycle_counts(clock_rises, logic_before) == div.DIVIDE)
        and div.frame_ok(clock_rises, logic_before,
                         between(win_rises, logic_before[0], stop), between(win_falls, logic_before[0]))
    )

    # Restart
    # clk_free is judged once the counter has had a full cycle to correct itself.
    free_after = between(free_rises, restart + div.DIVIDE * PERIOD)
    logic_after = between(logic_rises, restart)
    narrowest = div.narrowest_pulse([signals["v(clk_logic)"], signals["v(win)"]], settle, END * 1e-12, vdd / 2)
    restart_ok = (
        free_after.size >= 4
        and np.all(div.cycle_counts(clock_rises, free_after) == div.DIVIDE)
        and logic_after.size >= 6
        and np.all(div.cycle_counts(clock_rises, logic_after) == div.DIVIDE)
        and all(place == (div.WINDOW_EDGE, 1) for place in
                div.window_places(clock_rises, between(logic_rises, settle),
                                  between(win_rises, restart), between(win_falls, restart)))
        and div.frame_ok(clock_rises, logic_after,
                         between(win_rises, logic_after[0]), between(win_falls, logic_after[0]))
        and narrowest >= PERIOD
    )

    report.note(f"clk_logic cycles before the stop {logic_before.size - 1}, after the restart {logic_after.size - 1}")
    report.figure("count_ok", int(bool(count_ok)))
    report.figure("restart_ok", int(bool(restart_ok)))
    report.figure("narrowest_ps", narrowest * 1e12)
    report.figure("cpu_s", result.cpu_s)


if __name__ == "__main__":
    main()
