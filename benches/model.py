#!/usr/bin/env python3
# =============================================================================
# model.py -- block fits and the phase-domain loop model
# =============================================================================

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from chosenedge import model_fit, spice
from chosenedge.report import figure, note
from loopmodel import bands as band_rule
from loopmodel import bench as model_bench
from loopmodel.plant import ErfDetector

# Three ngspice processes at once, one thread each
PARALLEL = 3


class Runs:
    """Block runs of this corner, each with its deck, log, data and CPU time."""

    def __init__(self, folder, fit):
        self.folder = folder
        self.fit = fit

    def run(self, name, deck, stop_ps):
        self.fit.runs[name] = {"status": "started", "deck": f"{name}.sp", "log": f"{name}.log"}
        cpu_s = model_fit.run_block(deck, self.folder, name)
        model_fit.check_run_log(self.folder / f"{name}.log")
        model_fit.check_run_data(self.folder / f"{name}.dat", stop_ps)
        self.fit.runs[name].update(status="ok", cpu_s=round(cpu_s, 1))
        note(f"run {name}: {cpu_s:.0f} s of CPU")
        return self.folder / f"{name}.dat"


def stdc_seed(runs, seed, vdd):
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    text = model_fit.read_netlist(netlist) + "\n" + spice.circuit("ce_stdc").read_text()
    copies, blocks = model_fit.mismatched(text, model_fit.STDC_INSTANCES, seed)
    copy_path = runs.folder / f"stdc_seed{seed}_mismatch.sp"
    copy_path.write_text(f"* delvtrand, sigma 20 mV * sqrt(2 / nfin), seed {seed}\n" + copies)
    preamble = f"{spice.includes()}.include {copy_path}\n"
    frames = model_fit.ramp()
    name = f"stdc_seed{seed}"
    deck, stop = model_fit.stdc_deck(blocks, frames, f"{name}.dat", preamble)
    data = runs.run(name, deck, stop)
    decisions = model_fit.read_decisions(data, frames, vdd)
    groups = ([], [])
    for (delay, orientation), bits in zip(frames, decisions):
        groups[orientation].append((delay, model_fit.signed_count(bits, orientation)))
    ties = sum(bit is None for bits in decisions for bit in bits)
    note(f"{name}: swap 0 {groups[0]}, swap 1 {groups[1]}; {ties} arbiter reads still metastable, taken as ties")
    return name, groups


def fit_detector(fit, seed_results):
    """sigma_T, skew and the carried split into the record; returns the model's detector of them."""
    note("STDC runs: delvtrand on every device of the receivers, clock buffers, interchange, edge gate and "
         f"arbiters, sigma 20 mV x sqrt(2 / nfin), seeds {', '.join(map(str, model_fit.STDC_SEEDS))}; win and swap "
         f"from bench drivers, one detection every {model_fit.FRAME_PERIODS} reference periods.")
    note("ngspice devices are noiseless in transient, so sigma_T is the spread of the arbiters' offsets under "
         "mismatch, fitted as one erf over the seeds, not a noise figure.")
    sigma, centres = model_fit.split_fit([pair for _, pair in seed_results])
    index, split = model_fit.carried_split([centre.split_ps for centre in centres])
    seed_names = ",".join(name for name, _ in seed_results)
    fit.add("sigma_t_ps", round(sigma, 4), "ps", seed_names)
    fit.add("skew_ps", round(float(np.mean([centre.offset_ps for centre in centres])), 4), "ps", seed_names)
    fit.add("split_ps", round(split, 4), "ps", seed_results[index][0])
    for (name, _), centre in zip(seed_results, centres):
        note(f"{name}: interchanged centre {centre.offset_ps:+.3f} ps, one orientation "
             f"{centre.swap0_ps:+.3f} / {centre.swap1_ps:+.3f} ps (swap 0 / swap 1), split {centre.split_ps:+.3f} ps")
    note(f"The model carries the split of {seed_results[index][0]}, {split:+.3f} ps, the largest of the "
         f"{len(centres)} seeds, because a chip parks only where its own split beats sigma_T; the ramp spans "
         f"+-{model_fit.RAMP_HALF_PS:.1f} ps in {model_fit.RAMP_POINTS} points an orientation.")
    return ErfDetector(fit.value("sigma_t_ps"), fit.value("skew_ps"), fit.value("split_ps"))


def fit_blocks(folder, corner, vdd):
    fit = model_fit.Fit(corner=corner)
    runs = Runs(folder, fit)

    def taps(band):
        name = f"line_taps_band{band}"
        deck, stop = model_fit.tap_deck(band, f"{name}.dat")
        return name, model_fit.read_taps(runs.run(name, deck, stop), vdd)

    def fine(band):
        name = f"line_fine_band{band}"
        deck, stop = model_fit.fine_deck(band, f"{name}.dat")
        return name, model_fit.read_fine(runs.run(name, deck, stop), vdd)

    def divider():
        name = "divider"
        deck, stop = model_fit.divider_deck(f"{name}.dat")
        return name, model_fit.read_divider(runs.run(name, deck, stop), vdd)

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        seeds = [pool.submit(stdc_seed, runs, seed, vdd) for seed in model_fit.STDC_SEEDS]
        tap_jobs = [pool.submit(taps, band) for band in range(model_fit.BANDS)]
        divider_job = pool.submit(divider)

        # The seeds take the first workers, so the fine runs wait for the detector at no cost in time.
        seed_results = [job.result() for job in seeds]
        detector = fit_detector(fit, seed_results)
        reach = max(detector.flat_ps()[1] - detector.rest_ps(), 0.0)
        tap_results = [job.result() for job in tap_jobs]
        table = [list(delays) for _, delays in tap_results]
        bands = model_fit.candidate_bands(table, reach)
        note(f"bands that band search can keep at a half period of {band_rule.HALF_PERIOD_LIMIT} fine positions or "
             f"less, within {band_rule.NEAR_POSITIONS} positions and with the rising zero up to {reach:.2f} ps past "
             f"the rest point at the flat centre's upper end: {bands}")
        fine_jobs = {band: pool.submit(fine, band) for band in bands}
        fine_results = {band: job.result() for band, job in fine_jobs.items()}
        divider_name, latency = divider_job.result()

    # Line
    fit.add("taps_ps", [[round(float(x), 4) for x in delays] for delays in table], "ps",
            ",".join(name for name, _ in tap_results))
    fine_table = [None] * model_fit.BANDS
    for band, (name, delays) in fine_results.items():
        fine_table[band] = [round(float(x), 4) for x in delays]
    fit.add("fine_ps", fine_table, "ps", ",".join(name for name, _ in fine_results.values()))

    # Divider
    for key in ("free_ps", "logic_ps"):
        fit.add(key, round(latency[key], 3), "ps", divider_name)
    fit.add("window_edge", latency["window_edge"], "reference periods", divider_name)

    (folder / "fit.json").write_text(fit.to_json())
    return fit


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/model/manual")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = float(os.environ["SIGNOFF_VDD"])

    before = os.times()
    fit_blocks(folder, corner, vdd)
    fit = model_fit.load_fit(folder / "fit.json")

    # Fitted parameters
    note(f"Every fitted parameter below comes from this run's block simulations at {corner}, read back from "
         f"fit.json; none is typed in.")
    for name, parameter in fit.parameters.items():
        note(f"  {name:<12} {parameter.value} {parameter.unit} (run {parameter.run})")
    note("Counts and widths of the logic (lock 32 pairs, relock 16, loss 256, re-centre 12, gear 4, window 2, "
         "code latency 2 pairs, watchdog limit 4) are the logic's own, not fitted.")

    model_bench.figures(fit, folder, figure, note)

    after = os.times()
    cpu_s = sum(getattr(after, key) - getattr(before, key) for key in ("user", "system", "children_user",
                                                                       "children_system"))
    note(f"CPU of the bench at this corner, block runs and model together: {cpu_s:.0f} s")
    figure("cpu_s", cpu_s)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"# model bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
