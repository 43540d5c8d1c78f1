#!/usr/bin/env python3
# =============================================================================
# stdc.py -- STDC offset bench over twenty mismatch seeds
# =============================================================================

import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from chosenedge import report, spice, stdc, waves  # noqa: E402

# -----------------------------------------------------------------------------
# Search settings
# -----------------------------------------------------------------------------
SEARCH_PS       = 20.0      # thresholds searched in -20 to +20 ps of feedback delay
EDGE_RUNS       = 9         # most pair runs (two detections each) spent on the edges of E = 0
EXTRA_RUNS      = 2         # only while a seed's offset bracket straddles the limit
EDGE_TOLERANCE  = 0.3       # ps, widest edge bracket at which the edge search stops
EDGE_SCALE_PS   = 1.0       # asinh scale of the edge probes
OFFSET_LIMIT_PS = 1.0
DECIDE_PS       = 180.0     # arbiter outputs read this long after the later g edge
MARGIN_PS       = 20.0      # mismatch moves a seed's g edges from the nominal run's
PARALLEL        = 2         # ngspice processes, one thread each

# A contradiction no wider than the edge tolerance is an arbiter deciding by
# its previous decision, which a noiseless run shows over a few hundredths of
# a picosecond. It closes that threshold's bracket instead of failing.
FLIP_PS         = EDGE_TOLERANCE

# Feedback duty pair runs on the worst-rest seed
DUTIES          = (0.48, 0.52)
DUTY_RUNS       = 6         # most pair runs at each duty
DUTY_TOLERANCE  = 0.08      # ps, threshold bracket at which a duty search stops
DUTY_STEP_PS    = 0.15      # first step out from the threshold at 50 %
PIN_DUTY_PS     = 1.0       # fb's extra high time at the pins may miss the source's by this much

# Feedback delay ramp of the nominal run. Windows come every eight periods, so
# one window's delay is 8 * AMBIGUOUS_RAMP_PS above the one before.
AMBIGUOUS_START_PS = 119.0
AMBIGUOUS_RAMP_PS  = 0.3
AMBIGUOUS_STOP_PS  = 13000.0
POWER_WINDOW_PS    = 2000.0

HALF_PERIOD_PS = stdc.PERIOD_PS / 2


class Bench:
    def __init__(self):
        self.folder = Path(os.environ.get("SIGNOFF_DIR", "build/stdc")).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.includes = spice.includes()
        self.parent = spice.circuit("ce_stdc")
        self.win_ps = None
        self.path_ps = None
        self.cpu_s = {}
        self.margins = []
        self.pins_ps = {}
        self.lock = threading.Lock()

    def run(self, text, name, probes):
        data_file = self.folder / f"{name}.dat"
        data_file.unlink(missing_ok=True)
        result = spice.run(text.replace("__DATA__", data_file.name), self.folder, name)
        with self.lock:
            self.cpu_s[name] = result.cpu_s
        return waves.read_wrdata(data_file, probes), result

    # ---- nominal run: ambiguous point, timing of the pair runs, power ----

    def nominal(self):
        preamble = f"{self.includes}.include {self.parent}\n"
        text = stdc.ambiguous_deck(preamble, dict(stdc.INSTANCES), AMBIGUOUS_START_PS, AMBIGUOUS_RAMP_PS,
                                   AMBIGUOUS_STOP_PS, "__DATA__",
                                   (AMBIGUOUS_STOP_PS - POWER_WINDOW_PS, AMBIGUOUS_STOP_PS))
        data, result = self.run(text, "nominal", stdc.AMBIGUOUS_PROBES)
        currents = spice.require(result, ["idet", "irx"])
        power_uw = -currents["idet"] * self.vdd * 1e6
        report.figure("rx_power_uw", -currents["irx"] * self.vdd * 1e6)

        # Each window's delay is that of the feedback edge compared with the
        # reference edge passed on g1.
        windows = stdc.ramp_windows(data, self.vdd, DECIDE_PS)
        paths = stdc.timing_after(stdc.PAIR_FIRST_PS, [edge for _, edge, _ in windows])
        points = []
        for (_, edge, total), path in zip(windows, paths):
            index = round((edge - path - stdc.PAIR_FIRST_PS) / stdc.PERIOD_PS)
            points.append((AMBIGUOUS_START_PS + AMBIGUOUS_RAMP_PS * index, total))
        report.note("ambiguous ramp: " + ", ".join(f"{delay:.2f} ps {total:+d}" for delay, total in points))

        # Pair runs centre win's high phase on the sampling edge and stop after
        # the later g edge of the second window.
        samples = waves.crossings(*data["v(xeg.ck1)"], self.vdd / 2, "rise") * 1e12
        samples = samples[samples > windows[0][0]]
        if samples.size == 0:
            raise stdc.StdcError("no retime clock edge after the first window")
        self.win_ps = stdc.sampling_delay(stdc.PAIR_FIRST_PS, samples[0]) - HALF_PERIOD_PS
        self.path_ps = max(paths)
        slew = stdc.edge_slew(data["v(ref)"], self.vdd, windows[0][0] * 1e-12)
        report.note(f"receiver input edge: 15 ps source edge through a tree unit and a leaf, "
                    f"20-80 % rise {slew:.1f} ps; win placed {self.win_ps:.1f} ps after the reference "
                    f"source edge, g {self.path_ps:.1f} ps after it")
        centre, half = stdc.ambiguous_bracket(points)
        return centre, half, power_uw

    # ---- one mismatch seed ----

    def mismatched(self, seed):
        text = stdc.read_netlist(self.netlist) + "\n" + self.parent.read_text()
        copies, blocks = stdc.mismatched_netlist(text, stdc.PAIR_INSTANCES, seed)
        path = self.folder / f"mismatch_seed{seed:02d}.sp"
        path.write_text(f"* delvtrand, sigma 20 mV * sqrt(2 / nfin), seed {seed}\n" + copies)
        return f"{self.includes}.include {self.parent}\n.include {path}\n", blocks

    def pair(self, parts, delays, name, seed, duty=0.5):
        preamble, blocks = parts
        probes = stdc.PAIR_PROBES + stdc.OPEN_PROBES + (stdc.PIN_PROBES if duty != 0.5 else [])
        stop = stdc.pair_stop_ps(delays, self.path_ps, DECIDE_PS + MARGIN_PS)
        text = stdc.pair_deck(preamble, blocks, delays, (0, 1), self.win_ps, stop, "__DATA__",
                              fb_duty=duty, probes=probes)
        data, _ = self.run(text, name, probes)
        found = stdc.pair_detections(data, self.vdd, DECIDE_PS, unresolved=True)
        if [d.swap for d in found] != [0, 1]:
            raise stdc.StdcError(f"{name}: detections with swap {[d.swap for d in found]}, not 0 then 1")
        margins = stdc.open_margins(data, self.vdd, found, name, seed)
        pin_ps = None
        if duty != 0.5:
            pin_ps = stdc.pin_duty_ps(data, self.vdd, duty, stdc.SETTLE_PS * 1e-12, PIN_DUTY_PS)
        with self.lock:
            self.margins += margins
            if pin_ps is not None:
                self.pins_ps[name] = pin_ps
        return found

    def seed(self, seed):
        parts = self.mismatched(seed)
        search = stdc.PairSearch(-SEARCH_PS, SEARCH_PS, flip_ps=FLIP_PS)
        plan = stdc.SeedPlan(EDGE_RUNS, EXTRA_RUNS, OFFSET_LIMIT_PS, EDGE_TOLERANCE, EDGE_SCALE_PS)
        names = []

        def pair(delays, index):
            names.append(f"seed{seed:02d}_{index}")
            return self.pair(parts, delays, names[-1], seed)

        runs, straddling = stdc.search_seed(search, pair, plan)
        centre, half = search.result()
        lower, upper = stdc.dead_band(search.bounds, -SEARCH_PS, SEARCH_PS)
        centre0, centre1, _ = stdc.censored_fit(search.bounds, -SEARCH_PS, SEARCH_PS)
        bracketed = stdc.fully_bracketed(search.bounds, -SEARCH_PS, SEARCH_PS)
        with self.lock:
            cpu_s = sum(self.cpu_s[name] for name in names)
            tightest = stdc.worst_open([m for m in self.margins if m.seed == seed])
        result = {
            "seed": seed,
            "centre": centre,
            "half": half,
            "offset": stdc.judged_offset(centre, half),
            "band": stdc.band_width(lower, upper),
            "rest": stdc.rest(lower, upper),
            "one_side": stdc.worst_magnitude([centre0, centre1]) if bracketed else None,
            "own": search.own_offsets(),
            "runs": runs,
            "search": search,
            "cpu_s": cpu_s,
        }
        report.note(f"seed {seed:2d}: offset {centre:+.3f} ps (+-{half:.3f}), judged {result['offset']:.3f} ps; "
                    f"dead band {lower[0]:+.3f}..{lower[1]:+.3f} to {upper[0]:+.3f}..{upper[1]:+.3f} ps, "
                    f"widest {result['band']:.3f} ps, rest {result['rest']:.3f} ps; one orientation "
                    f"{centre0:+.3f} / {centre1:+.3f} ps{'' if bracketed else ' (censored, not reported)'}; "
                    f"open margin {tightest.margin_ps:+.2f} ps (side {tightest.side}); "
                    f"{runs} pair runs, {cpu_s:.0f} s")
        for line in search.flip_notes():
            report.note(f"seed {seed:2d}: {line}")
        widest_edge = max(lower[1] - lower[0], upper[1] - upper[0])
        if widest_edge > EDGE_TOLERANCE:
            report.note(f"seed {seed:2d}: an edge bracket is still {widest_edge:.3f} ps wide after {runs} runs, "
                        f"so its outer end is taken")
        if straddling:
            report.note(f"seed {seed:2d}: the offset bracket still straddles {OFFSET_LIMIT_PS} ps after {runs} runs, "
                        f"so the seed is judged by its far end and fails")
        return result

    # ---- worst-rest seed with the feedback off 50 % duty ----

    def duty(self, parts, seed_result, duty):
        seed = seed_result["seed"]
        start = seed_result["search"]
        arbiter = start.offset_arbiter()
        guesses = [float(start.bounds[swap, arbiter].mean()) for swap in (0, 1)]
        search = stdc.PairSearch(-SEARCH_PS, SEARCH_PS, flip_ps=FLIP_PS)
        plan = stdc.DutyPlan(DUTY_RUNS, DUTY_TOLERANCE, DUTY_STEP_PS)
        names = []

        def pair(delays, index):
            names.append(f"duty{100 * duty:02.0f}_seed{seed:02d}_{index}")
            return self.pair(parts, delays, names[-1], seed, duty)

        runs = stdc.search_threshold_pair(search, pair, arbiter, guesses, plan)
        centre, half = search.result()
        widths = search.bounds[:, arbiter, 1] - search.bounds[:, arbiter, 0]
        with self.lock:
            cpu_s = sum(self.cpu_s[name] for name in names)
            pins = [self.pins_ps[name] for name in names]
        report.note(f"seed {seed:2d} at {100 * duty:g} % feedback duty: offset {centre:+.3f} ps (+-{half:.3f}) "
                    f"from arbiter {arbiter}'s thresholds ({widths[0]:.3f} and {widths[1]:.3f} ps wide) and the "
                    f"others that its runs bracketed; fb high {min(pins):+.2f} to {max(pins):+.2f} ps longer "
                    f"than ref at the pins; {runs} pair runs, {cpu_s:.0f} s")
        for line in search.flip_notes():
            report.note(f"seed {seed:2d} at {100 * duty:g} % duty: {line}")
        return duty, centre, half


def main():
    bench = Bench()

    ambiguous, ambiguous_half, power_uw = bench.nominal()
    report.note(f"ambiguous point {ambiguous:.2f} ps (+-{ambiguous_half:.2f}), nominal devices, "
                f"transistor divider")

    report.note("mismatch: delvtrand on every device of the receivers, clock buffers, interchange, "
                "edge gate and arbiters, sigma 20 mV * sqrt(2 / nfin), seeds 1 to 20")
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        results = list(pool.map(bench.seed, stdc.SEEDS))
    seeds_cpu_s = sum(r["cpu_s"] for r in results)
    sigma = stdc.pooled_sigma([r["own"] for r in results], SEARCH_PS)

    # Worst seeds
    worst = results[stdc.worst_seed([r["offset"] for r in results])]
    widest = results[stdc.worst_seed([r["band"] for r in results])]
    farthest = results[stdc.worst_seed([r["rest"] for r in results])]
    report.note(f"worst offset at seed {worst['seed']}: {worst['centre']:+.3f} ps (+-{worst['half']:.3f}), "
                f"judged {worst['offset']:.3f} ps")
    report.note(f"widest dead band at seed {widest['seed']}: {widest['band']:.3f} ps")
    report.note(f"farthest rest at seed {farthest['seed']}: {farthest['rest']:.3f} ps")
    report.note("pair runs a seed: " + ", ".join(f"{r['seed']}: {r['runs']}" for r in results))
    report.note("ngspice devices are noiseless in transient: sigma_T is the spread of the arbiters' own")
    report.note("offsets under delvtrand mismatch, pooled over the seeds, not a noise figure.")

    # Feedback duty on the worst-rest seed
    parts = bench.mismatched(farthest["seed"])
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        ends = list(pool.map(lambda duty: bench.duty(parts, farthest, duty), DUTIES))
    shift, shift_half = stdc.duty_shift(*ends)
    judged_shift = stdc.judged_offset(shift, shift_half)
    duty_cpu_s = sum(cpu for name, cpu in bench.cpu_s.items() if name.startswith("duty"))
    report.note(f"feedback duty {100 * DUTIES[0]:g} to {100 * DUTIES[1]:g} % at seed {farthest['seed']} (offset "
                f"{farthest['centre']:+.3f} ps at 50 %): {shift:+.4f} ps (+-{shift_half:.4f}) per percent, "
                f"judged {judged_shift:.4f} ps per percent")

    # Open margin over every pair run
    tightest = stdc.worst_open(bench.margins)
    report.note(f"tightest of {len(bench.margins)} passed edges: " + stdc.open_note(tightest))

    report.figure("open_margin_ps", tightest.margin_ps)
    report.figure("duty_shift_ps_per_pct", judged_shift)
    report.note(f"CPU: nominal run {bench.cpu_s['nominal']:.0f} s, seeds {seeds_cpu_s:.0f} s, "
                f"duty runs {duty_cpu_s:.0f} s")
    stdc.check_open(tightest)

    # One-orientation offset from fully bracketed seeds
    bracketed = [r for r in results if r["one_side"] is not None]
    report.note(f"one-orientation offset from {len(bracketed)} of {len(results)} seeds, those with all 16 "
                f"thresholds bracketed from both sides; the others' censored fits are not reported"
                + ("" if bracketed else ", so one_side_offset_ps is not printed"))

    report.figure("offset_ps", worst["offset"])
    report.figure("offset_bracket_ps", worst["half"])
    if bracketed:
        report.figure("one_side_offset_ps", abs(stdc.worst_magnitude([r["one_side"] for r in bracketed])))
    report.figure("dead_band_ps", widest["band"])
    report.figure("rest_ps", farthest["rest"])
    report.figure("seeds", len(results))
    report.figure("pair_runs", sum(r["runs"] for r in results))
    report.figure("sigma_t_ps", sigma)
    report.figure("resolution_ps", stdc.resolution(sigma))
    report.figure("ambiguous_ps", ambiguous)
    report.figure("ambiguous_bracket_ps", ambiguous_half)
    report.figure("power_uw", power_uw)
    report.figure("cpu_s", sum(bench.cpu_s.values()))


if __name__ == "__main__":
    main()
