# =============================================================================
# test_model_fit.py -- block-run readers and fits of the model bench
# =============================================================================

import json
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtri

from chosenedge import model_fit

CASES = Path(__file__).resolve().parent / "cases"


# -----------------------------------------------------------------------------
# Line taps and fine delays
# -----------------------------------------------------------------------------

def tap_edges(steps, starts=(330.0, 580.0, 830.0, 1080.0)):
    rises = []
    for k in range(16):
        rises.append(np.array([start + sum(steps[:k]) for start in starts]))
    return rises


def test_tap_delays_known_steps():
    steps = [20.0 + 0.1 * k for k in range(15)]
    delays = model_fit.tap_delays(tap_edges(steps))
    assert delays[0] == 0.0
    assert delays[15] == pytest.approx(sum(steps), abs=1e-9)
    assert delays[1] == pytest.approx(20.0, abs=1e-9)


def test_tap_delays_missing_tap_fails():
    rises = tap_edges([20.0] * 15)
    rises[7] = np.array([])
    with pytest.raises(model_fit.FitError):
        model_fit.tap_delays(rises)


def fine_edges(step_ps, base_ps=140.0):
    codes = model_fit.fine_codes()
    line, out = [], []
    for k, code in enumerate(codes):
        edge = model_fit.FIRST_EDGE_PS + (model_fit.FINE_LEAD + k) * model_fit.PERIOD_PS + 28.0
        line.append(edge)
        out.append(edge + base_ps + step_ps * code)
    return np.array(line), np.array(out)


def test_tap_deck_drives_the_line_through_the_line_gate(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* corner\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    deck, _ = model_fit.tap_deck(2, "taps.dat")
    rows = {row.split()[0]: row.split() for row in deck.splitlines() if row[:1] == "X"}
    assert rows["Xclkbuf"][1:3] == ["clk_b", "clk_buf"]
    assert rows["Xline_gate"][1:4] == ["clk_buf", "vdd", "line_in"]
    assert rows["Xline"][1:3] == ["line_in", "line_in"]


def test_fine_delays_known_step():
    delays = model_fit.fine_delays(*fine_edges(1.6))
    assert delays[0] == 0.0
    assert delays[15] == pytest.approx(24.0, abs=1e-9)
    assert np.diff(delays) == pytest.approx(np.full(15, 1.6))


def test_fine_delays_path_longer_than_a_period():
    delays = model_fit.fine_delays(*fine_edges(1.6, base_ps=265.0))
    assert delays[15] == pytest.approx(24.0, abs=1e-9)


def test_fine_delays_doubled_step_is_seen():
    single = model_fit.fine_delays(*fine_edges(1.6))
    double = model_fit.fine_delays(*fine_edges(3.2))
    assert double[15] / single[15] == pytest.approx(2.0, rel=1e-6)


def test_fine_delays_repeat_drift_fails():
    line, out = fine_edges(1.6)
    out[-1] += 1.0
    with pytest.raises(model_fit.FitError, match="moved"):
        model_fit.fine_delays(line, out)


def test_fine_delays_lost_edge_fails():
    line, out = fine_edges(1.6)
    with pytest.raises(model_fit.FitError):
        model_fit.fine_delays(np.delete(line, 5), out)


def test_candidate_bands_are_the_kept_band_far_from_the_limit():
    # 125 / 21 ps is 71.4 positions, 125 / 15 ps 100
    table = [[k * step for k in range(16)] for step in (15.0, 21.0, 26.0, 34.0)]
    assert model_fit.candidate_bands(table) == [1]
    fast = [[k * step for k in range(16)] for step in (10.0, 13.4, 17.9, 24.0)]
    assert model_fit.candidate_bands(fast) == [3]


def test_candidate_bands_take_a_neighbour_near_the_limit():
    # 19.5 ps is 76.9 positions, two under 78
    table = [[k * step for k in range(16)] for step in (15.0, 19.5, 26.0, 34.0)]
    assert model_fit.candidate_bands(table) == [1, 2]
    # 19.0 ps is 78.9 positions, so band 0 can pass as well
    table = [[k * step for k in range(16)] for step in (19.0, 25.0, 33.0, 44.0)]
    assert model_fit.candidate_bands(table) == [0, 1]


def test_candidate_bands_with_a_flat_centre():
    # 17.9 ps steps: 125 less 6 ps of reach is 79.8 positions
    table = [[k * step for k in range(16)] for step in (17.9, 24.0, 32.0, 43.0)]
    assert model_fit.candidate_bands(table) == [1]
    assert model_fit.candidate_bands(table, reach_ps=6.0) == [0, 1]
    with pytest.raises(model_fit.FitError):
        model_fit.candidate_bands(table, reach_ps=-1.0)


def test_candidate_bands_follow_uneven_taps():
    table = [[k * step for k in range(16)] for step in (15.0, 21.0, 28.0, 37.0)]
    table[1] = list(np.cumsum([0.0] + [17.0] * 7 + [25.0] * 8))
    assert model_fit.candidate_bands(table) == [1, 2]
    table[1] = list(np.cumsum([0.0] + [25.0] * 8 + [17.0] * 7))
    assert model_fit.candidate_bands(table) == [1]


def test_candidate_bands_without_a_band_or_with_garbled_taps_fail():
    with pytest.raises(model_fit.FitError):
        model_fit.candidate_bands([[k * 10.0 for k in range(16)]] * 4)
    with pytest.raises(model_fit.FitError):
        model_fit.candidate_bands([[k * 21.0 for k in range(16)]] * 3)
    with pytest.raises(model_fit.FitError):
        model_fit.candidate_bands([[k * 21.0 for k in range(15)]] * 4)


# -----------------------------------------------------------------------------
# STDC
# -----------------------------------------------------------------------------

def arbiter_points(sigma, centre, grid):
    """Signed counts of eight arbiters with thresholds at the Gaussian's eighths around centre."""
    thresholds = centre + sigma * ndtri((np.arange(8) + 0.5) / 8)
    points = []
    for delay in grid:
        count = int(np.sum(np.where(delay > thresholds, 1, -1)))
        points.append((float(delay), count))
    return points


@pytest.mark.parametrize("sigma", [2.0, 4.0])
def test_erf_fit_recovers_sigma(sigma):
    grid = np.linspace(-3 * sigma, 3 * sigma, 25)
    groups = [arbiter_points(sigma, -1.0, grid), arbiter_points(sigma, 1.5, grid)]
    fitted, centres = model_fit.erf_fit(groups)
    assert fitted == pytest.approx(sigma, rel=0.12)
    assert centres == pytest.approx([-1.0, 1.5], abs=0.2 * sigma)


def test_erf_fit_one_sided_group_fails():
    grid = np.linspace(1.0, 6.0, 6)
    with pytest.raises(model_fit.FitError, match="straddle"):
        model_fit.erf_fit([arbiter_points(2.0, -5.0, grid)])


def ramp_delays(orientation):
    return np.array([delay for delay, side in model_fit.ramp() if side == orientation])


def seed_points(sigma, swap0, swap1):
    return (arbiter_points(sigma, swap0, ramp_delays(0)), arbiter_points(sigma, swap1, ramp_delays(1)))


def test_split_fit_recovers_known_splits():
    # (interchanged centre, split) of three seeds; swap 0 sits half a split above the centre
    truth = [(0.4, 6.0), (-1.2, -10.0), (0.9, 14.0)]
    seeds = [seed_points(2.35, offset + split / 2, offset - split / 2) for offset, split in truth]
    sigma, centres = model_fit.split_fit(seeds)
    # eight flips a side read on a 3.25 ps ramp leave each centre a few tenths of a ps off
    assert sigma == pytest.approx(2.35, rel=0.15)
    assert [c.split_ps for c in centres] == pytest.approx([split for _, split in truth], abs=0.8)
    assert [c.offset_ps for c in centres] == pytest.approx([offset for offset, _ in truth], abs=0.4)


@pytest.mark.parametrize("split", [7.0, -7.0, 0.0])
def test_split_fit_agrees_with_the_model_detector(split):
    from loopmodel.plant import ErfDetector

    detector = ErfDetector(2.35, skew_ps=0.6, split_ps=split)
    groups = ([], [])
    for delay, orientation in model_fit.ramp():
        decision = detector.decide(delay, orientation)
        bits = tuple(decision >> k & 1 for k in range(8))
        groups[orientation].append((delay, model_fit.signed_count(bits, orientation)))
    sigma, (centre,) = model_fit.split_fit([groups])
    # each orientation's sixteenths sit 0.08 sigma_T outside its centre, and with no split one
    # orientation still takes the upper sixteenths
    if split:
        assert centre.split_ps == pytest.approx(split + np.sign(split) * 0.16 * 2.35, abs=0.4)
    else:
        assert abs(centre.split_ps) == pytest.approx(0.16 * 2.35, abs=0.2)
    assert centre.offset_ps == pytest.approx(0.6, abs=0.3)
    assert sigma == pytest.approx(2.35, rel=0.2)


@pytest.mark.parametrize("splits, index", [([2.0, -6.0, 3.0], 1), ([3.0, -6.0, 2.0], 1), ([-6.0, 2.0], 0),
                                           ([2.0, -6.0], 1), ([6.5, -6.0], 0), ([-6.0, 6.5], 1)])
def test_carried_split_is_the_largest_with_its_sign(splits, index):
    assert model_fit.carried_split(splits) == (index, splits[index])


@pytest.mark.parametrize("splits", [[], [1.0, None], [1.0, float("nan")], [2.0, "3.0"]])
def test_carried_split_of_nothing_fails(splits):
    with pytest.raises(model_fit.FitError):
        model_fit.carried_split(splits)


def test_split_fit_garbled_input_fails():
    good = seed_points(2.0, 3.0, -3.0)
    with pytest.raises(model_fit.FitError, match="no seeds"):
        model_fit.split_fit([])
    with pytest.raises(model_fit.FitError, match="orientations"):
        model_fit.split_fit([good[:1]])
    broken = [list(good[0]), list(good[1])]
    broken[0][4] = (float("nan"), broken[0][4][1])
    with pytest.raises(model_fit.FitError):
        model_fit.split_fit([broken])
    broken = [list(good[0]), list(good[1])]
    broken[1][6] = (broken[1][6][0], 10)
    with pytest.raises(model_fit.FitError, match="outside"):
        model_fit.split_fit([broken])


def test_ramp_spans_the_one_orientation_offsets():
    for orientation in (0, 1):
        delays = ramp_delays(orientation)
        assert delays.min() < -model_fit.ONE_SIDE_MAX_PS - 3.0 and delays.max() > model_fit.ONE_SIDE_MAX_PS + 3.0
        assert np.max(np.diff(delays)) <= 1.05
    # a seed whose one orientation sits at the largest offset, at ss's sigma_T, still fits
    sigma, centres = model_fit.split_fit([seed_points(4.2, model_fit.ONE_SIDE_MAX_PS, -model_fit.ONE_SIDE_MAX_PS)])
    assert centres[0].swap0_ps == pytest.approx(model_fit.ONE_SIDE_MAX_PS, abs=0.8)


@pytest.mark.parametrize("beyond", [3.0, -3.0])
def test_centre_beyond_the_ramp_fails(beyond):
    edge = model_fit.RAMP_HALF_PS if beyond > 0 else -model_fit.RAMP_HALF_PS
    with pytest.raises(model_fit.FitError, match="ramp's end"):
        model_fit.split_fit([seed_points(2.0, edge + beyond, 0.0)])


def test_centre_at_the_ramp_end_fails():
    points = arbiter_points(2.0, 0.0, np.linspace(-6.0, 6.0, 7))
    model_fit.inside_ramp([5.9], [points])
    for centre in (6.0, -6.0, 7.0, float("nan")):
        with pytest.raises(model_fit.FitError, match="ramp's end"):
            model_fit.inside_ramp([centre], [points])
    with pytest.raises(model_fit.FitError):
        model_fit.inside_ramp([0.0, 1.0], [points])


def test_signed_count_sign():
    assert model_fit.signed_count((1,) * 8, 0) == 8
    assert model_fit.signed_count((1,) * 8, 1) == -8
    assert model_fit.signed_count((1, 1, 1, 0, 0, 0, 0, 0), 0) == -2


def test_ramp_alternates_around_zero():
    frames = model_fit.ramp()
    assert frames[0][1] == 0
    for orientation in (0, 1):
        delays = [delay for delay, side in frames if side == orientation]
        assert min(delays) < 0 < max(delays)
    edges = model_fit.frame_edges(frames)
    assert all(b - a >= model_fit.FRAME_PERIODS for a, b in zip(edges, edges[1:]))


def test_mismatch_on_every_device():
    text = "\n".join([
        ".subckt ce_arbiter g1 g2 q qb vdd vss",
        "Nn1 q g1 vss vss nmos_rvt l=20n nfin=2",
        "Np1 q g1 vdd vdd pmos_rvt l=20n nfin=8  $ wide",
        ".ends ce_arbiter",
        ".subckt ce_stdc g1 g2 q0 vdd vss",
        "Xarb0 g1 g2 q0 qb0 vdd vss ce_arbiter",
        "Xarb1 g1 g2 q1 qb1 vdd vss ce_arbiter",
        ".ends ce_stdc",
    ])
    copies, names = model_fit.mismatched(text, {"xstdc": "ce_stdc"}, seed=3)
    shifts = [float(value) for value in __import__("re").findall(r"delvtrand=(\S+)", copies)]
    assert len(shifts) == 4
    assert len(set(shifts)) == 4
    assert names["xstdc"] == "ce_stdc__xstdc"
    assert model_fit.device_sigma("N1 a b c d nmos_rvt nfin=8") == pytest.approx(0.010)
    assert model_fit.device_sigma("N1 a b c d nmos_rvt nfin=2") == pytest.approx(0.020)


# -----------------------------------------------------------------------------
# Divider
# -----------------------------------------------------------------------------

def test_divider_latency_known_delays():
    clock = 400.0 + 250.0 * np.arange(40)
    free = clock[3::8] + 31.0
    logic = clock[3::8] + 42.0
    win = clock[7::8] + 55.0
    found = model_fit.divider_latency(clock, free, logic, win, settle_ps=2000.0)
    assert found["free_ps"] == pytest.approx(31.0)
    assert found["logic_ps"] == pytest.approx(42.0)
    assert found["window_edge"] == 4


def test_divider_wrong_count_fails():
    clock = 400.0 + 250.0 * np.arange(40)
    free = clock[3::4] + 31.0
    with pytest.raises(model_fit.FitError, match="not 8"):
        model_fit.divider_latency(clock, free, clock[3::8] + 42.0, clock[7::8] + 55.0, settle_ps=2000.0)


# -----------------------------------------------------------------------------
# Block-run logs and the fit record
# -----------------------------------------------------------------------------

GOOD_LOG = """Circuit: * model fit
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 1733
Total analysis time (seconds) = 21.5
Note: Simulation executed from .control section
"""


def test_run_log_complete(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(GOOD_LOG)
    assert model_fit.check_run_log(path) == pytest.approx(21.5)


def test_run_log_missing_fails(tmp_path):
    with pytest.raises(model_fit.FitError, match="no block-run log"):
        model_fit.check_run_log(tmp_path / "absent.log")


@pytest.mark.parametrize("text", [
    "",
    "Circuit: * model fit\nDoing analysis at TEMP = 25\n",
    GOOD_LOG.replace("No. of Data Rows : 1733", "No. of Data Rows : ??"),
    GOOD_LOG.replace("Total analysis time (seconds) = 21.5", "Total analysis time (seconds) = "),
    GOOD_LOG + "Error: timestep too small\n",
])
def test_run_log_garbled_fails(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(model_fit.FitError):
        model_fit.check_run_log(path)


def test_run_data_short_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(a)\n0 0\n1e-9 0.7\n")
    model_fit.check_run_data(path, 1000.0)
    with pytest.raises(model_fit.FitError, match="ends"):
        model_fit.check_run_data(path, 2000.0)
    path.write_text("time v(a)\n0 0\nabc 0.7\n")
    with pytest.raises(model_fit.FitError, match="garbled"):
        model_fit.check_run_data(path, 1000.0)


def typical_record():
    """The synthetic case with a split from seed 2 added."""
    data = json.loads((CASES / "model_fit_typical.json").read_text())
    data["parameters"]["split_ps"] = {"value": -4.2, "unit": "ps", "run": "stdc_seed2"}
    return data


def test_fit_record_round_trip(tmp_path):
    (tmp_path / "fit.json").write_text(json.dumps(typical_record()))
    fit = model_fit.load_fit(tmp_path / "fit.json")
    assert fit.value("sigma_t_ps") == pytest.approx(2.6)
    assert fit.value("split_ps") == pytest.approx(-4.2)
    again = tmp_path / "again.json"
    again.write_text(fit.to_json())
    assert model_fit.load_fit(again).parameters == fit.parameters


def test_fit_record_missing_fails(tmp_path):
    with pytest.raises(model_fit.FitError, match="no fit record"):
        model_fit.load_fit(tmp_path / "fit.json")


def test_fit_record_garbled_fails():
    with pytest.raises(model_fit.FitError, match="garbled"):
        model_fit.load_fit(CASES / "model_fit_garbled.json")


def test_fit_record_without_split_fails():
    with pytest.raises(model_fit.FitError, match="split_ps"):
        model_fit.load_fit(CASES / "model_fit_typical.json")


@pytest.mark.parametrize("damage", ["drop", "drop split", "split text", "split nan", "sigma zero", "unknown run",
                                    "failed run", "no source"])
def test_fit_record_incomplete_fails(tmp_path, damage):
    data = typical_record()
    if damage == "drop":
        del data["parameters"]["sigma_t_ps"]
    elif damage == "drop split":
        del data["parameters"]["split_ps"]
    elif damage == "split text":
        data["parameters"]["split_ps"]["value"] = "-4.2"
    elif damage == "split nan":
        data["parameters"]["split_ps"]["value"] = float("nan")
    elif damage == "sigma zero":
        data["parameters"]["sigma_t_ps"]["value"] = 0.0
    elif damage == "unknown run":
        data["parameters"]["sigma_t_ps"]["run"] = "stdc_seed9"
    elif damage == "failed run":
        data["runs"]["divider"]["status"] = "started"
    else:
        del data["parameters"]["fine_ps"]["run"]
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model_fit.FitError):
        model_fit.load_fit(path)


def test_ramp_resolves_the_fast_corner_sigma():
    seeds = [seed_points(1.35, 1.0, -1.2), seed_points(1.35, -0.4, 0.6), seed_points(1.35, 2.1, -1.9)]
    sigma, centres = model_fit.split_fit(seeds)
    assert sigma == pytest.approx(1.35, rel=0.2)
    assert [c.split_ps for c in centres] == pytest.approx([2.2, -1.0, 4.0], abs=0.5)


def decision_file(path, levels):
    """A wrdata file whose eight arbiter outputs hold the given levels (V) from the start."""
    names = [f"v(q{k})" for k in range(8)]
    rows = [[0.0] + list(levels), [1e-8] + list(levels)]
    path.write_text("time " + " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows) + "\n")
    return path


def test_read_decisions_levels_and_ties(tmp_path):
    frames = [(0.0, 0)]
    levels = [0.7, 0.0, 0.35, 0.68, 0.01, 0.7, 0.551, 0.0]
    (bits,) = model_fit.read_decisions(decision_file(tmp_path / "q.dat", levels), frames, 0.7)
    assert bits == (1, 0, None, 1, 0, 1, None, 0)
    # three high, three low and two ties count 0; a tie does not flip with the orientation
    assert model_fit.signed_count(bits, 0) == 0
    assert model_fit.signed_count((1, 1, None, 1, 0, 1, 1, 0), 0) == 3
    assert model_fit.signed_count((1, 1, None, 1, 0, 1, 1, 0), 1) == -3


def test_read_decisions_outside_the_supplies_fails(tmp_path):
    frames = [(0.0, 0)]
    with pytest.raises(model_fit.FitError, match="outside the supplies"):
        model_fit.read_decisions(decision_file(tmp_path / "q.dat", [0.7] * 7 + [0.9]), frames, 0.7)
    with pytest.raises(model_fit.FitError, match="a tie"):
        model_fit.signed_count((1, 2, 0, 0, 0, 0, 0, 0), 0)
