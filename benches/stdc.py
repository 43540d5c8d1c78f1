#!/usr/bin/env python3
# =============================================================================
# stdc.py -- STDC offset bench over twenty mismatch seeds
# =============================================================================

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from chosenedge import report, spice, stdc, waves  # noqa: E402

# -----------------------------------------------------------------------------
# Search settings
# -----------------------------------------------------------------------------
OFFSET_RANGE_PS    = 10.0           # thresholds searched in -10 to +10 ps of feedback delay
OFFSET_STEPS       = 6              # runs a seed, 12 detections, 0.31 ps brackets
AMBIGUOUS_RANGE_PS = (117.0, 133.0)
AMBIGUOUS_STEPS    = 4
LONG_STOP_NS       = 5.8            # first run, and any run whose windows came late
MARGIN_PS          = 30.0           # past the decision read-out
PARALLEL           = 1              # signoff gives each bench run one core


class Bench:
    def __init__(self):
        self.folder = Path(os.environ.get("SIGNOFF_DIR", "build/stdc")).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.includes = spice.includes()
        self.parent = spice.circuit("ce_stdc")
        self.schedule = None

    # ---- decks ----

    def nominal(self):
        preamble = f"{self.includes}.include {self.parent}\n"
        return preamble, dict(stdc.INSTANCES)

    def mismatched(self, seed):
        text = stdc.read_netlist(self.netlist) + "\n" + self.parent.read_text()
        copies, blocks = stdc.mismatched_netlist(text, stdc.INSTANCES, seed)
        path = self.folder / f"mismatch_seed{seed:02d}.sp"
        path.write_text(f"* delvtrand, sigma 20 mV * sqrt(2 / nfin), seed {seed}\n" + copies)
        preamble = f"{self.includes}.include {self.parent}\n.include {path}\n"
        return preamble, blocks

    def detect(self, deck_parts, phases, name, schedule=None, strict=True, power=False):
        """One run; returns its detections, each with the feedback delay it saw, and the run.

        schedule (from an earlier run of the same circuit) gives the windows'
        times and orientations and the delay from a window to its reference-side
        edge. It sets a short stop time and the moment at which the feedback
        delay changes between the two windows. A run that ends before both
        orientations were detected is repeated long."""
        preamble, blocks = deck_parts
        stops = [LONG_STOP_NS]
        switch_ps = 1e6
        if schedule is not None:
            windows, lag = schedule
            switch_ps = windows[0][0] + 0.5 * stdc.CYCLE_PS
            if not power:
                stop = windows[1][0] + lag + max(0.0, *phases) + stdc.DECIDE_PS + MARGIN_PS
                stops.insert(0, stop * 1e-3)
        for stop_ns in stops:
            data_file = f"{name}.dat"
            (self.folder / data_file).unlink(missing_ok=True)
            window = (LONG_STOP_NS - 2.0, LONG_STOP_NS) if power else None
            text = stdc.deck(preamble, blocks, phases, switch_ps, stop_ns, data_file, window)
            result = spice.run(text, self.folder, name)
            data = waves.read_wrdata(self.folder / data_file, stdc.PROBES)
            found = stdc.detections(data, self.vdd, strict=strict)
            if {d.swap for d in found} == {0, 1}:
                seen = []
                for detection in found:
                    if phases[0] != phases[1] and \
                            abs(detection.time_ps + stdc.PERIOD_PS - switch_ps) < 1.5 * stdc.PERIOD_PS:
                        raise stdc.StdcError(f"{name}: the feedback delay changed during a window")
                    seen.append((detection, phases[0] if detection.time_ps < switch_ps else phases[1]))
                return seen, self.schedule_of(data, found), result
        raise stdc.StdcError(f"{name}: no detection of each orientation in {LONG_STOP_NS} ns")

    def schedule_of(self, data, found):
        """Times and orientations of the first two windows, and the delay to the reference-side edge."""
        start = found[1].time_ps * 1e-12
        reference = "v(g1)" if found[1].swap == 0 else "v(g2)"
        rises = waves.crossings(*data[reference], self.vdd / 2, "rise")
        rises = rises[rises > start]
        if rises.size == 0:
            raise stdc.StdcError(f"no {reference} edge after the second window")
        windows = [(d.time_ps, d.swap) for d in found[:2]]
        return windows, (rises[0] - start) * 1e12

    # ---- nominal: window schedule, power, ambiguous point ----

    def ambiguous(self):
        parts = self.nominal()
        search = stdc.Bisection(*AMBIGUOUS_RANGE_PS, rising=False)
        power_uw = None
        for step in range(AMBIGUOUS_STEPS):
            phi = search.next()
            first = self.schedule is None
            seen, schedule, result = self.detect(parts, (phi, phi), f"nominal_{step}", self.schedule,
                                                 strict=False, power=first)
            if first:
                self.schedule = schedule
                current = spice.require(result, ["idet"])["idet"]
                power_uw = -current * self.vdd * 1e6
            s0, s1 = stdc.orientation_sums([detection for detection, _ in seen])
            search.add(phi, s0 + s1)
        centre, half = search.result()
        return centre, half, power_uw

    # ---- one mismatch seed ----

    def seed(self, seed):
        parts = self.mismatched(seed)
        search = stdc.ThresholdSearch(-OFFSET_RANGE_PS, OFFSET_RANGE_PS)
        schedule = None
        for step in range(OFFSET_STEPS):
            delays = search.next()
            if schedule is None:
                phases = (delays[0], delays[0])
                if delays[0] != delays[1]:
                    raise stdc.StdcError("the first run of a seed must use one feedback delay")
            else:
                windows = schedule[0]
                phases = (delays[windows[0][1]], delays[windows[1][1]])
            seen, schedule, _ = self.detect(parts, phases, f"seed{seed:02d}_{step}", schedule or self.schedule)
            for detection, delay in seen:
                search.add(detection, delay)
        offset, half = search.result()
        centre0, centre1, sigma = stdc.erf_fit_orientations(search.points[0], search.points[1])
        report.note(f"seed {seed:2d}: offset {offset:+.3f} ps (+-{half:.3f}), sigma_T {sigma:.3f} ps, "
                    f"one orientation {centre0:+.3f} / {centre1:+.3f} ps, "
                    f"swap 0 {[(round(x, 3), n) for x, n in search.points[0]]}, "
                    f"swap 1 {[(round(x, 3), n) for x, n in search.points[1]]}")
        return offset, sigma, stdc.worst_magnitude([centre0, centre1])


def main():
    bench = Bench()
    before = os.times()

    ambiguous, ambiguous_half, power_uw = bench.ambiguous()
    report.note(f"ambiguous point {ambiguous:.2f} ps (+-{ambiguous_half:.2f}), nominal devices")

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        results = list(pool.map(bench.seed, stdc.SEEDS))
    offsets = [r[0] for r in results]
    sigmas = [r[1] for r in results]
    one_sides = [r[2] for r in results]

    after = os.times()
    cpu_s = (after.children_user - before.children_user) + (after.children_system - before.children_system)

    report.note("ngspice devices are noiseless in transient: sigma_T is the spread of the eight arbiters'")
    report.note("offsets in each orientation under delvtrand mismatch, fitted as an erf, not a noise figure.")
    report.figure("offset_ps", abs(stdc.worst_magnitude(offsets)))
    report.figure("one_side_offset_ps", abs(stdc.worst_magnitude(one_sides)))
    report.figure("sigma_t_ps", max(sigmas))
    report.figure("sigma_t_mean_ps", sum(sigmas) / len(sigmas))
    report.figure("resolution_ps", stdc.resolution(sum(sigmas) / len(sigmas)))
    report.figure("ambiguous_ps", ambiguous)
    report.figure("power_uw", power_uw)
    report.figure("cpu_s", cpu_s)


if __name__ == "__main__":
    main()
