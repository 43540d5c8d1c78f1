# =============================================================================
# test_stdc.py -- STDC bisection, erf fit, detections and mismatch
# =============================================================================

import math
import re

import numpy as np
import pytest

from chosenedge import stdc

VDD = 0.7
PS = 1e-12


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def staircase(offsets):
    """Signed count of comparators with the given offsets, as the bench sees it."""
    return lambda x: sum(1 if x > offset else -1 if x < offset else 0 for offset in offsets)


def search(count, low, high, steps, rising=True):
    bisection = stdc.Bisection(low, high, rising)
    for _ in range(steps):
        x = bisection.next()
        bisection.add(x, count(x))
    return bisection


def pulses(t, edges, high=VDD):
    """A waveform that is high between each (rise, fall) pair, with 10 ps ramps."""
    v = np.zeros_like(t)
    for rise, fall in edges:
        v += np.clip((t - rise) / (10 * PS), 0, 1) - np.clip((t - fall) / (10 * PS), 0, 1)
    return v * high


def run_waves(g1_first=True, swap=0, bits=(1, 0, 1, 1, 0, 0, 1, 0), extra_g2=False, swap_step=None):
    """One window at 1000 ps, arbiters deciding at the later input edge."""
    t = np.arange(0, 3200) * PS
    g1_rise, g2_rise = (1260 * PS, 1265 * PS) if g1_first else (1265 * PS, 1260 * PS)
    g2_edges = [(g2_rise, g2_rise + 125 * PS)]
    if extra_g2:
        g2_edges.append((g2_rise + 150 * PS, g2_rise + 200 * PS))
    data = {
        "v(win)": (t, pulses(t, [(1000 * PS, 1255 * PS)])),
        "v(g1)": (t, pulses(t, [(g1_rise, g1_rise + 125 * PS)])),
        "v(g2)": (t, pulses(t, g2_edges)),
        "v(clk_logic)": (t, pulses(t, [(2000 * PS, 3000 * PS)])),
        "v(swap)": (t, np.full_like(t, VDD * swap)),
    }
    if swap_step is not None:
        data["v(swap)"] = (t, pulses(t, [(swap_step, 5000 * PS)]))
    for k, bit in enumerate(bits):
        data[f"v(q{k})"] = (t, pulses(t, [(1300 * PS, 9000 * PS)], VDD * bit))
    return data


# -----------------------------------------------------------------------------
# Bisection
# -----------------------------------------------------------------------------

def test_bisection_finds_a_known_crossing():
    offsets = [1.3 + 0.05 * k for k in range(-8, 8)]
    offsets.remove(1.3)
    offsets.append(1.31)
    centre, half = search(staircase(offsets), -8, 8, 8).result()
    assert half == pytest.approx(16 / 2 ** 9)
    assert abs(centre - 1.305) <= half + 0.05


def test_bisection_finds_a_negative_crossing():
    centre, half = search(staircase([-2.7] * 16), -8, 8, 7).result()
    assert abs(centre + 2.7) <= half
    assert centre < 0


def test_bisection_brackets_the_zero_plateau():
    # sixteen offsets, symmetric about 0.4 with a gap of 1 ps in the middle
    offsets = [0.4 + sign * (0.5 + 0.3 * k) for sign in (-1, 1) for k in range(8)]
    bisection = search(staircase(offsets), -8, 8, 6)
    centre, half = bisection.result()
    assert bisection.zeros
    assert centre == pytest.approx(0.4, abs=0.15)
    assert 0.5 <= half <= 0.5 + 16 / 64


def test_bisection_falling_count_for_the_ambiguous_point():
    count = lambda x: 16 if x < 126.2 else -16  # noqa: E731
    centre, half = search(count, 113, 137, 6, rising=False).result()
    assert abs(centre - 126.2) <= half
    with pytest.raises(stdc.StdcError):
        search(count, 113, 137, 6, rising=True).result()


def test_bisection_refuses_a_crossing_outside_the_range():
    with pytest.raises(stdc.StdcError, match="not bracketed"):
        search(staircase([9.5] * 16), -8, 8, 6).result()
    with pytest.raises(stdc.StdcError, match="not bracketed"):
        search(staircase([-9.5] * 16), -8, 8, 6).result()


def test_bisection_refuses_garbled_counts():
    bisection = stdc.Bisection(-8, 8)
    bisection.add(0.0, 4)
    with pytest.raises(stdc.StdcError, match="monotonicity"):
        bisection.add(2.0, -4)
    with pytest.raises(stdc.StdcError):
        bisection.add(9.0, 4)
    with pytest.raises(stdc.StdcError):
        stdc.Bisection(1, 1)


# -----------------------------------------------------------------------------
# Erf fit and resolution
# -----------------------------------------------------------------------------

def test_resolution_uses_sixteen_comparators():
    assert stdc.resolution(3.0) == pytest.approx(math.sqrt(2 * math.pi) * 3.0 / 16)
    assert stdc.resolution(3.0, 8) == pytest.approx(2 * stdc.resolution(3.0))


def test_worst_magnitude_in_both_orders():
    assert stdc.worst_magnitude([0.3, -0.9, 0.5]) == -0.9
    assert stdc.worst_magnitude([0.5, -0.9, 0.3]) == -0.9
    assert stdc.worst_magnitude([-0.9, 0.95]) == 0.95
    assert stdc.worst_magnitude([0.95, -0.9]) == 0.95
    with pytest.raises(stdc.StdcError):
        stdc.worst_magnitude([])
    with pytest.raises(stdc.StdcError):
        stdc.worst_magnitude([0.1, float("nan")])


# -----------------------------------------------------------------------------
# Detections and orientation sums
# -----------------------------------------------------------------------------

def test_detection_reads_bits_and_swap():
    found = stdc.detections(run_waves(bits=(1, 0, 1, 1, 0, 0, 1, 0), swap=1), VDD)
    assert len(found) == 1
    assert found[0].swap == 1
    assert found[0].bits == (1, 0, 1, 1, 0, 0, 1, 0)
    assert found[0].time_ps == pytest.approx(1005, abs=1)


def test_detection_refuses_a_second_edge_unless_told():
    with pytest.raises(stdc.StdcError, match="not one each"):
        stdc.detections(run_waves(extra_g2=True), VDD)
    assert len(stdc.detections(run_waves(extra_g2=True), VDD, strict=False)) == 1


def test_detection_refuses_an_unresolved_output():
    data = run_waves()
    t, v = data["v(q3)"]
    data["v(q3)"] = (t, np.full_like(t, VDD / 2))
    with pytest.raises(stdc.StdcError, match="not a logic level"):
        stdc.detections(data, VDD)


def test_detection_refuses_swap_moving_near_the_window():
    with pytest.raises(stdc.StdcError, match="swap moved"):
        stdc.detections(run_waves(swap_step=900 * PS), VDD)
    assert stdc.detections(run_waves(swap_step=1700 * PS), VDD)[0].swap == 0


def test_detection_refuses_missing_vectors():
    data = run_waves()
    del data["v(q5)"]
    with pytest.raises(KeyError):
        stdc.detections(data, VDD)


# -----------------------------------------------------------------------------
# Mismatched netlist
# -----------------------------------------------------------------------------

LEAF = """
.subckt ce_arbiter g1 g2 q qb vdd vss
Nwide q g1 vss vss nmos_rvt l=20n nfin=8  $ wide
Nnarrow qb g2 vss vss nmos_rvt l=20n nfin=2
Cw q vss {cwire}
.ends ce_arbiter
.subckt ce_stdc g1 g2 q0 q1 vdd vss
Xarb0 g1 g2 q0 qb0 vdd vss ce_arbiter
Xarb1 g1 g2 q1 qb1 vdd vss ce_arbiter
.ends ce_stdc
"""


def shifts(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


def test_mismatch_gives_every_instance_its_own_devices():
    text, names = stdc.mismatched_netlist(LEAF, {"xstdc": "ce_stdc"}, seed=3)
    assert names == {"xstdc": "ce_stdc__xstdc"}
    assert "ce_arbiter__xstdc_xarb0" in text and "ce_arbiter__xstdc_xarb1" in text
    values = shifts(text)
    assert len(values) == 4 and len(set(values)) == 4
    assert "{cwire}" in text and "$ wide" in text


def test_mismatch_is_fixed_by_the_seed():
    first, _ = stdc.mismatched_netlist(LEAF, {"xstdc": "ce_stdc"}, seed=3)
    again, _ = stdc.mismatched_netlist(LEAF, {"xstdc": "ce_stdc"}, seed=3)
    other, _ = stdc.mismatched_netlist(LEAF, {"xstdc": "ce_stdc"}, seed=4)
    assert first == again
    assert shifts(first) != shifts(other)


def test_mismatch_sigma_scales_with_fins():
    devices = "\n".join(f"N{k} d g s b nmos_rvt l=20n nfin={8 if k % 2 else 2}" for k in range(4000))
    text, _ = stdc.mismatched_netlist(f".subckt ce_rx in out vdd vss\n{devices}\n.ends\n", {"x": "ce_rx"}, 1)
    values = np.array(shifts(text))
    assert np.std(values[0::2]) == pytest.approx(0.020, rel=0.06)
    assert np.std(values[1::2]) == pytest.approx(0.010, rel=0.06)


def test_mismatch_refuses_broken_netlists():
    with pytest.raises(stdc.StdcError, match="no subcircuit"):
        stdc.mismatched_netlist(LEAF, {"x": "ce_edge_gate"}, 1)
    with pytest.raises(stdc.StdcError, match="nfin"):
        stdc.mismatched_netlist(".subckt ce_rx a b\nN1 a b 0 0 nmos_rvt l=20n\n.ends\n", {"x": "ce_rx"}, 1)
    with pytest.raises(stdc.StdcError, match="not closed"):
        stdc.mismatched_netlist(".subckt ce_rx a b\nN1 a b 0 0 nmos_rvt nfin=2\n", {"x": "ce_rx"}, 1)


# -----------------------------------------------------------------------------
# Threshold search for the interchanged offset
# -----------------------------------------------------------------------------

def arbiter_bits(delay, swap, offset, own):
    """Decisions of ideal arbiters with own offsets, pre-swap asymmetry `offset`."""
    if swap == 0:
        return tuple(1 if delay > offset + u else 0 for u in own)
    return tuple(1 if delay < offset - u else 0 for u in own)


def threshold_search(offset, own, runs, low=-10, high=10):
    search = stdc.ThresholdSearch(low, high, arbiters=len(own))
    for _ in range(runs):
        delays = search.next()
        for swap in (0, 1):
            bits = arbiter_bits(delays[swap], swap, offset, own)
            search.add(stdc.Detection(0.0, swap, bits), delays[swap])
    return search


@pytest.mark.parametrize("offset", [0.37, -0.81])
def test_threshold_search_finds_the_offset_and_its_sign(offset):
    own = [-3.1, -1.7, -0.9, -0.2, 0.6, 1.1, 2.4, 3.3]
    centre, half = threshold_search(offset, own, 7).result()
    assert half <= 20 / 2 ** 7 + 1e-9
    assert abs(centre - offset) <= half + 1e-9


def test_threshold_search_is_the_centre_of_the_zero_of_e():
    own = [-2.0, -1.5, -1.2, -0.8, 0.9, 1.3, 1.6, 2.2]
    offset = 0.45
    centre, _ = threshold_search(offset, own, 7).result()
    count = staircase([offset + u for u in own] + [offset - u for u in own])
    assert count(centre) == 0
    assert count(offset + 0.79) == 0 and count(offset + 0.81) > 0
    assert count(offset - 0.79) == 0 and count(offset - 0.81) < 0


def test_threshold_search_ignores_arbiters_outside_the_range():
    own = [12.0, -0.5, 0.7, 1.0, -1.0, 2.0, -2.0, 0.3]
    centre, half = threshold_search(0.2, own, 8).result()
    assert abs(centre - 0.2) <= half + 1e-9


def test_threshold_search_refuses_bad_input():
    search = stdc.ThresholdSearch(-10, 10, arbiters=8)
    with pytest.raises(stdc.StdcError, match="no arbiter"):
        search.result()
    search.add(stdc.Detection(0.0, 0, (1,) * 8), 0.0)
    with pytest.raises(stdc.StdcError):
        search.add(stdc.Detection(0.0, 0, (1,) * 7), 0.5)
    with pytest.raises(stdc.StdcError):
        search.add(stdc.Detection(0.0, 0, (1,) * 8), 11.0)


def test_threshold_search_refuses_thresholds_that_are_no_mirror_images():
    broken = stdc.ThresholdSearch(-10, 10, arbiters=2)
    for delay, swap, bits in [(-1.0, 0, (0, 0)), (0.0, 0, (0, 1)), (1.0, 0, (1, 1)),
                              (-1.0, 1, (1, 1)), (0.0, 1, (1, 0)), (5.0, 1, (1, 0)), (6.0, 1, (0, 0))]:
        broken.add(stdc.Detection(0.0, swap, bits), delay)
    with pytest.raises(stdc.StdcError, match="disagree"):
        broken.result()


def test_signed_sum_orientation():
    assert stdc.signed_sum(stdc.Detection(0, 0, (1, 1, 1, 0, 0, 0, 0, 0))) == -2
    assert stdc.signed_sum(stdc.Detection(0, 1, (1, 1, 1, 0, 0, 0, 0, 0))) == 2
    with pytest.raises(stdc.StdcError):
        stdc.signed_sum(stdc.Detection(0, 2, (1,) * 8))


def test_netlist_includes_are_followed(tmp_path):
    (tmp_path / "leaf").mkdir()
    (tmp_path / "leaf" / "arbiter.sp").write_text(LEAF)
    (tmp_path / "cells.sp").write_text('* cells\n.include "leaf/arbiter.sp"\n')
    text = stdc.read_netlist(tmp_path / "cells.sp")
    assert "ce_arbiter" in stdc.parse_subcircuits(text)
    (tmp_path / "broken.sp").write_text(".include missing.sp\n")
    with pytest.raises(stdc.StdcError, match="no netlist"):
        stdc.read_netlist(tmp_path / "broken.sp")


def test_threshold_search_fails_on_an_arbiter_that_contradicts_itself():
    own = [-3.1, -1.7, -0.9, -0.2, 0.6, 1.1, 2.4, 3.3]
    search = threshold_search(0.3, own, 3)
    search.add(stdc.Detection(0.0, 0, (1,) * 8), 9.0)
    with pytest.raises(stdc.StdcError, match="not monotonic"):
        search.add(stdc.Detection(0.0, 0, (0, 1, 1, 1, 1, 1, 1, 1)), 9.5)


# -----------------------------------------------------------------------------
# Pair runs
# -----------------------------------------------------------------------------

def pair_waves(first=(1, 0, 1, 1, 0, 0, 1, 0), second=(0, 1, 1, 0, 0, 1, 0, 1), swap_at=1000 * PS,
               lost=False, third_g1=False):
    """Two windows at 400 and 1150 ps, g edges 270 ps after win, decisions 40 ps later."""
    t = np.arange(0, 1800) * PS
    win = [(400 * PS, 650 * PS), (1150 * PS, 1400 * PS)]
    g1 = [(670 * PS, 790 * PS), (1420 * PS, 1540 * PS)]
    if third_g1:
        g1.append((1560 * PS, 1600 * PS))
    data = {
        "v(win)": (t, pulses(t, win)),
        "v(g1)": (t, pulses(t, g1)),
        "v(g2)": (t, pulses(t, [(671 * PS, 790 * PS), (1421 * PS, 1540 * PS)])),
        "v(swap)": (t, pulses(t, [(swap_at, 5000 * PS)])),
    }
    for k in range(8):
        edges = []
        if first[k]:
            edges.append((700 * PS, 1455 * PS if not (lost and k == 2) else 1000 * PS))
        if second[k]:
            edges.append((1460 * PS, 9000 * PS))
        if first[k] and second[k] and not (lost and k == 2):
            edges = [(700 * PS, 9000 * PS)]
        data[f"v(q{k})"] = (t, pulses(t, edges))
    return data


def test_pair_detections_read_both_windows():
    found = stdc.pair_detections(pair_waves(), VDD, 110.0)
    assert [d.swap for d in found] == [0, 1]
    assert found[0].bits == (1, 0, 1, 1, 0, 0, 1, 0)
    assert found[1].bits == (0, 1, 1, 0, 0, 1, 0, 1)
    assert found[0].time_ps == pytest.approx(405, abs=1)
    assert found[1].edges_ps[1] == pytest.approx(1426, abs=1)


def test_pair_detections_refuse_bad_runs():
    with pytest.raises(stdc.StdcError, match="swap moved"):
        stdc.pair_detections(pair_waves(swap_at=1300 * PS), VDD, 110.0)
    with pytest.raises(stdc.StdcError, match="lost"):
        stdc.pair_detections(pair_waves(lost=True), VDD, 110.0)
    with pytest.raises(stdc.StdcError, match="not one each"):
        stdc.pair_detections(pair_waves(third_g1=True), VDD, 110.0)
    short = {name: (t[t < 1500 * PS], v[t < 1500 * PS]) for name, (t, v) in pair_waves().items()}
    with pytest.raises(stdc.StdcError, match="ends before"):
        stdc.pair_detections(short, VDD, 110.0)
    data = pair_waves()
    del data["v(q7)"]
    with pytest.raises(KeyError):
        stdc.pair_detections(data, VDD, 110.0)


def test_pair_detections_mark_an_unresolved_arbiter_only_when_told():
    data = pair_waves()
    t, v = data["v(q4)"]
    data["v(q4)"] = (t, np.where(t > 1450 * PS, VDD / 2, v))
    with pytest.raises(stdc.StdcError, match="not a logic level"):
        stdc.pair_detections(data, VDD, 110.0)
    found = stdc.pair_detections(data, VDD, 110.0, unresolved=True)
    assert found[1].bits[4] is None
    assert found[0].bits[4] == 0
    assert stdc.pair_detections(pair_waves(lost=True), VDD, 110.0, unresolved=True)[0].bits[2] is None


def test_clock_source_places_each_edge():
    text = stdc.clock_source("Vfb", "src", 62.5, lambda k: 0.5 if k < 2 else -1.0, 900.0)
    times = [float(t) for t in re.findall(r"([0-9.]+)p", text)]
    rises = times[1::4]
    assert rises == [63.0, 313.0, 561.5, 811.5]
    with pytest.raises(stdc.StdcError, match="overlaps"):
        stdc.clock_source("Vfb", "src", 62.5, lambda k: -200.0 * k, 900.0)


def test_level_source_toggles():
    text = stdc.level_source("Vwin", "w", [100.0, 350.0])
    values = re.findall(r"p (\{vdd\}|0)", text)
    assert values == ["0", "0", "{vdd}", "{vdd}", "0"]
    with pytest.raises(stdc.StdcError):
        stdc.level_source("Vwin", "w", [100.0, 100.5])


def test_pair_deck_refuses_bad_settings():
    blocks = {name: name for name in stdc.PAIR_INSTANCES}
    text = stdc.pair_deck("* models", blocks, (0.5, -0.5), (0, 1), 110.0, 1600.0, "x.dat")
    assert "Xrx_fb" in text and "bench_leaf" in text and "delvtrand" not in text
    assert "tran 1p 1600.0p 0 2p uic" in text
    with pytest.raises(stdc.StdcError):
        stdc.pair_deck("* models", blocks, (0.5, -0.5), (0, 0), 110.0, 1600.0, "x.dat")
    with pytest.raises(stdc.StdcError):
        stdc.pair_deck("* models", blocks, (70.0, 0.0), (0, 1), 110.0, 1600.0, "x.dat")


def test_stop_follows_the_latest_edge():
    assert stdc.pair_stop_ps((0.5, -2.0), 100.0, 110.0) == pytest.approx(62.5 + 5 * 250 + 0.5 + 210.0)
    assert stdc.pair_stop_ps((-0.5, -2.0), 100.0, 110.0) == pytest.approx(62.5 + 5 * 250 + 210.0)


# -----------------------------------------------------------------------------
# Pair search, dead band and sigma
# -----------------------------------------------------------------------------

def pair_search(offset, own, runs, low=-6, high=6):
    search = stdc.PairSearch(low, high, arbiters=len(own))
    for _ in range(runs):
        delays = search.next()
        for swap in (0, 1):
            search.add(stdc.Detection(0.0, swap, arbiter_bits(delays[swap], swap, offset, own)), delays[swap])
    return search


@pytest.mark.parametrize("offset", [0.62, -0.34])
def test_pair_search_finds_the_offset_and_the_dead_band(offset):
    own = [-3.1, -1.7, -0.9, 0.45, 0.6, 1.1, 2.4, 3.3]
    search = pair_search(offset, own, 6)
    centre, half = search.result()
    assert half <= 0.1
    assert abs(centre - offset) <= half + 1e-9
    lower, upper = stdc.dead_band(search.bounds, -6, 6)
    assert lower[0] <= offset - 0.45 <= lower[1]
    assert upper[0] <= offset + 0.45 <= upper[1]
    assert upper[1] - lower[0] < 2.0


def test_pair_search_bisects_the_arbiter_bounded_tightest():
    search = stdc.PairSearch(-6, 6, arbiters=3)
    search.bounds[0] = [(-6, 6), (0.5, 1.0), (1.0, 2.0)]
    search.bounds[1] = [(-6, 6), (-1.0, -0.5), (-2.5, -1.0)]
    low, high = search.own_offsets()
    assert list(low) == [-6, 0.5, 1.0] and list(high) == [6, 1.0, 2.25]
    assert search.choice() == 1
    assert search.next() == (0.75, -0.75)


def test_pair_search_places_an_unresolved_arbiter_at_the_delay():
    search = stdc.PairSearch(-6, 6, arbiters=2)
    search.add(stdc.Detection(0.0, 0, (1, None)), 0.5)
    assert list(search.bounds[0, 0]) == [-6, 0.5]
    assert list(search.bounds[0, 1]) == pytest.approx([0.45, 0.55])
    with pytest.raises(stdc.StdcError, match="not monotonic"):
        search.add(stdc.Detection(0.0, 0, (1, None)), -2.0)


def test_dead_band_refuses_an_open_edge():
    search = stdc.PairSearch(-6, 6, arbiters=2)
    with pytest.raises(stdc.StdcError, match="not bracketed"):
        stdc.dead_band(search.bounds, -6, 6)


def intervals(values, grid):
    """Brackets of values on a grid of probe points, open at the ends."""
    values = np.asarray(values)
    index = np.searchsorted(grid, values)
    padded = np.concatenate([[grid[0] - 1.0], grid, [grid[-1] + 1.0]])
    return padded[index], padded[index + 1]


def test_pooled_sigma_tells_sigma_from_twice_sigma():
    rng = np.random.default_rng(4)
    grid = np.linspace(-6, 6, 49)
    narrow = [intervals(rng.normal(0, 1.5, 8), grid) for _ in range(40)]
    wide = [intervals(rng.normal(0, 3.0, 8), grid) for _ in range(40)]
    assert stdc.pooled_sigma(narrow, 6.0) == pytest.approx(1.5, rel=0.15)
    assert stdc.pooled_sigma(wide, 6.0) == pytest.approx(3.0, rel=0.15)


def test_pooled_sigma_refuses_garbled_brackets():
    with pytest.raises(stdc.StdcError):
        stdc.pooled_sigma([], 6.0)
    with pytest.raises(stdc.StdcError):
        stdc.pooled_sigma([(np.array([0.5]), np.array([0.2]))], 6.0)
    with pytest.raises(stdc.StdcError):
        stdc.pooled_sigma([(np.array([-6.0]), np.array([6.0]))], 6.0)


def test_censored_fit_finds_both_centres():
    rng = np.random.default_rng(6)
    grid = np.linspace(-6, 6, 97)
    bounds = np.empty((2, 200, 2))
    for side, centre in ((0, 0.8), (1, -0.5)):
        low, high = intervals(rng.normal(centre, 2.0, 200), grid)
        bounds[side, :, 0], bounds[side, :, 1] = low, high
    centre0, centre1, sigma = stdc.censored_fit(bounds, -6, 6)
    assert centre0 == pytest.approx(0.8, abs=0.3)
    assert centre1 == pytest.approx(-0.5, abs=0.3)
    assert sigma == pytest.approx(2.0, rel=0.15)
    bounds[0, 0] = (1.0, 1.0)
    with pytest.raises(stdc.StdcError, match="empty"):
        stdc.censored_fit(bounds, -6, 6)


# -----------------------------------------------------------------------------
# Ambiguous point and timing
# -----------------------------------------------------------------------------

def test_ambiguous_bracket_known_answer():
    points = [(120.5, 8), (122.9, 8), (125.3, 8), (127.7, -8), (130.1, -8)]
    assert stdc.ambiguous_bracket(points) == pytest.approx((126.5, 1.2))


def test_ambiguous_bracket_takes_a_lost_edge_at_the_turn():
    points = [(120.5, 8), (122.9, 8), (125.3, 0), (127.7, -8)]
    assert stdc.ambiguous_bracket(points) == pytest.approx((125.3, 2.4))
    with pytest.raises(stdc.StdcError, match="once"):
        stdc.ambiguous_bracket([(120.5, 0), (122.9, 8), (125.3, -8)])


def test_ambiguous_bracket_refuses_garbled_ramps():
    with pytest.raises(stdc.StdcError, match="once"):
        stdc.ambiguous_bracket([(120.0, 8), (122.0, 8), (124.0, 8)])
    with pytest.raises(stdc.StdcError, match="once"):
        stdc.ambiguous_bracket([(120.0, -8), (122.0, 8), (124.0, 8)])
    with pytest.raises(stdc.StdcError, match="once"):
        stdc.ambiguous_bracket([(120.0, 8), (122.0, -8), (124.0, 8)])
    with pytest.raises(stdc.StdcError, match="unanimous"):
        stdc.ambiguous_bracket([(120.0, 8), (122.0, 2), (124.0, -8)])
    with pytest.raises(stdc.StdcError, match="rise"):
        stdc.ambiguous_bracket([(124.0, 8), (122.0, -8)])
    with pytest.raises(stdc.StdcError):
        stdc.ambiguous_bracket([(124.0, 8)])


def test_timing_after_wraps_into_the_period():
    assert stdc.timing_after(62.5, [62.5 + 107.0, 1312.5 + 240.0]) == pytest.approx([107.0, 240.0])
    with pytest.raises(stdc.StdcError):
        stdc.timing_after(62.5, [10.0])


def test_edge_slew_known_answer():
    t = np.arange(0, 400) * PS
    v = np.clip((t - 100 * PS) / (30 * PS), 0, 1) * VDD
    assert stdc.edge_slew((t, v), VDD, 50 * PS) == pytest.approx(18.0, abs=0.1)
    with pytest.raises(stdc.StdcError):
        stdc.edge_slew((t, v), VDD, 200 * PS)


def test_ambiguous_deck_refuses_a_power_window_past_the_end():
    blocks = dict(stdc.INSTANCES)
    text = stdc.ambiguous_deck("* models", blocks, 119.0, 0.3, 13000.0, "x.dat", (11000.0, 13000.0))
    assert "Xdiv_ref" in text and "meas tran idet avg i(Vdet) from=11000.0p to=13000.0p" in text
    with pytest.raises(stdc.StdcError, match="power window"):
        stdc.ambiguous_deck("* models", blocks, 119.0, 0.3, 13000.0, "x.dat", (12000.0, 14000.0))


def test_sampling_delay_keeps_a_late_edge_in_its_own_period():
    assert stdc.sampling_delay(62.5, 1062.5 + 240.8) == pytest.approx(240.8)
    assert stdc.sampling_delay(62.5, 1062.5 + 285.0) == pytest.approx(285.0)
    assert stdc.sampling_delay(62.5, 1062.5 + 130.0) == pytest.approx(130.0)
    with pytest.raises(stdc.StdcError):
        stdc.sampling_delay(62.5, 100.0)
    blocks = {name: name for name in stdc.PAIR_INSTANCES}
    with pytest.raises(stdc.StdcError, match="outside the period"):
        stdc.pair_deck("* models", blocks, (0.0, 0.0), (0, 1), -90.0, 1600.0, "x.dat")


# -----------------------------------------------------------------------------
# Offset judging
# -----------------------------------------------------------------------------

def two_arbiters(first, second):
    """ThresholdSearch whose two arbiters hold the given (swap 0, swap 1) brackets."""
    search = stdc.ThresholdSearch(-10, 10, arbiters=2)
    search.bounds[:, 0] = first
    search.bounds[:, 1] = second
    return search


def test_a_disagreement_widens_the_offset_bracket():
    # arbiter A gives 0.40..0.60 ps, arbiter B 0.65..0.85 ps, 0.05 ps apart
    a = [(1.0, 1.2), (-0.2, 0.0)]
    b = [(1.3, 1.5), (0.0, 0.2)]
    for first, second in ((a, b), (b, a)):
        centre, half = two_arbiters(first, second).result()
        assert centre == pytest.approx(0.625)
        assert half == pytest.approx(0.225)
    agreeing = two_arbiters(a, [(1.1, 1.3), (-0.1, 0.1)])
    assert agreeing.result() == pytest.approx((0.55, 0.05))
    with pytest.raises(stdc.StdcError, match="disagree"):
        two_arbiters(a, [(2.0, 2.2), (0.0, 0.2)]).result()


def test_judged_offset_is_the_far_end_of_the_bracket():
    assert stdc.judged_offset(0.8, 0.15) == pytest.approx(0.95)
    assert stdc.judged_offset(-0.9, 0.02) == pytest.approx(0.92)
    with pytest.raises(stdc.StdcError):
        stdc.judged_offset(0.5, -0.1)
    with pytest.raises(stdc.StdcError):
        stdc.judged_offset(float("nan"), 0.1)


def test_worst_offset_is_picked_by_the_far_end_in_both_orders():
    # a small centre with a wide bracket beats a larger centre with a tight one
    seeds = [(0.70, 0.40), (-0.90, 0.02), (0.80, 0.15)]
    for order in (seeds, seeds[::-1]):
        figures = [stdc.judged_offset(centre, half) for centre, half in order]
        assert order[stdc.worst_seed(figures)] == (0.70, 0.40)
    assert stdc.worst_seed([2.0, 3.0]) == 1
    assert stdc.worst_seed([3.0, 2.0]) == 0
    with pytest.raises(stdc.StdcError):
        stdc.worst_seed([])
    with pytest.raises(stdc.StdcError):
        stdc.worst_seed([1.0, float("nan")])


def ideal_pair(offset, own, calls=None):
    """Pair run of ideal arbiters, swap 0 then swap 1."""
    def pair(delays, index):
        if calls is not None:
            calls.append(delays)
        return [stdc.Detection(0.0, swap, arbiter_bits(delays[swap], swap, offset, own)) for swap in (0, 1)]
    return pair


PLAN = stdc.SeedPlan(edge_runs=9, extra_runs=2, limit=1.0, tolerance=0.3, scale=1.0)
OWN = [2.9, 3.4, 3.8, 4.1, 4.6, 5.0, 5.5, 6.2]


def test_a_clear_seed_stops_before_the_extra_runs():
    calls = []
    search = stdc.PairSearch(-20, 20)
    runs, straddling = stdc.search_seed(search, ideal_pair(0.4, OWN, calls), PLAN)
    assert not straddling
    assert runs == len(calls) <= PLAN.edge_runs
    centre, half = search.result()
    assert abs(centre - 0.4) <= half and stdc.judged_offset(centre, half) < 1.0


def test_a_straddling_seed_gets_its_extra_runs_and_is_judged_by_its_far_end():
    counts = {}
    for extra in (0, 2):
        plan = stdc.SeedPlan(9, extra, 1.0, 0.3, 1.0)
        calls = []
        search = stdc.PairSearch(-20, 20)
        runs, straddling = stdc.search_seed(search, ideal_pair(1.0, OWN, calls), plan)
        assert straddling and runs == len(calls) == 9 + extra
        centre, half = search.result()
        assert abs(centre) - half < 1.0 < stdc.judged_offset(centre, half)
        counts[extra] = half
    assert counts[2] < counts[0]


def test_seed_search_refuses_a_pair_run_in_the_wrong_order():
    def backwards(delays, index):
        return ideal_pair(0.4, OWN)(delays, index)[::-1]
    with pytest.raises(stdc.StdcError, match="not 0 then 1"):
        stdc.search_seed(stdc.PairSearch(-20, 20), backwards, PLAN)
    with pytest.raises(stdc.StdcError):
        stdc.SeedPlan(0, 2, 1.0, 0.3, 1.0)


# -----------------------------------------------------------------------------
# Dead band and detector rest
# -----------------------------------------------------------------------------

def bracket_set(swap0, swap1):
    """Threshold brackets of eight arbiters, innermost given, the rest far out."""
    bounds = np.empty((2, 8, 2))
    bounds[0] = [swap0] + [(7.0 + k, 7.5 + k) for k in range(7)]
    bounds[1] = [swap1] + [(-7.5 - k, -7.0 - k) for k in range(7)]
    return bounds


@pytest.mark.parametrize("swap0, swap1, lower, upper, band, rest", [
    # band across zero, lower edge from swap 1, upper from swap 0
    ((0.8, 0.9), (-0.5, -0.4), (-0.5, -0.4), (0.8, 0.9), 1.4, 0.9),
    # band wholly above zero
    ((2.1, 2.3), (0.6, 0.7), (0.6, 0.7), (2.1, 2.3), 1.7, 2.3),
    # band wholly below zero, so the far edge is the lower one
    ((-0.9, -0.8), (-3.4, -3.2), (-3.4, -3.2), (-0.9, -0.8), 2.6, 3.4),
])
def test_dead_band_and_rest_known_answers(swap0, swap1, lower, upper, band, rest):
    edges = stdc.dead_band(bracket_set(swap0, swap1), -20, 20)
    assert edges == (pytest.approx(lower), pytest.approx(upper))
    assert stdc.band_width(*edges) == pytest.approx(band)
    assert stdc.rest(*edges) == pytest.approx(rest)
    # the same as the offset plus half the dead band, from the outer ends
    centre, half = 0.5 * (lower[0] + upper[1]), 0.5 * (upper[1] - lower[0])
    assert stdc.rest(*edges) == pytest.approx(abs(centre) + half)


def test_dead_band_uses_order_not_orientation():
    # a swap 0 threshold lies below the highest swap 1 threshold and holds the lower edge
    bounds = bracket_set((-0.65, -0.6), (-1.55, -1.5))
    bounds[0, 1] = (1.0, 1.05)
    bounds[1, 1] = (-0.2, -0.15)
    lower, upper = stdc.dead_band(bounds, -20, 20)
    assert lower == pytest.approx((-0.65, -0.6)) and upper == pytest.approx((-0.2, -0.15))
    assert stdc.band_width(lower, upper) == pytest.approx(0.5)
    assert stdc.rest(lower, upper) == pytest.approx(0.65)


def test_worst_band_and_rest_are_picked_in_both_orders():
    seeds = [((-3.0, -2.9), (0.2, 0.3)), ((-0.4, -0.3), (2.4, 2.5))]
    for order in (seeds, seeds[::-1]):
        bands = [stdc.band_width(*edges) for edges in order]
        rests = [stdc.rest(*edges) for edges in order]
        assert order[stdc.worst_seed(bands)] == seeds[0]
        assert order[stdc.worst_seed(rests)] == seeds[0]
    farther = [((-0.4, -0.3), (2.4, 3.5)), ((-3.0, -2.9), (0.2, 0.3))]
    for order in (farther, farther[::-1]):
        assert order[stdc.worst_seed([stdc.rest(*edges) for edges in order])] == farther[0]
        assert order[stdc.worst_seed([stdc.band_width(*edges) for edges in order])] == farther[0]


def test_an_unbracketed_edge_fails():
    bounds = bracket_set((0.8, 0.9), (-0.5, -0.4))
    bounds[1, 0] = (-20.0, -0.4)
    bounds[1, 1:] = (-20.0, -7.0)
    with pytest.raises(stdc.StdcError, match="not bracketed"):
        stdc.dead_band(bounds, -20, 20)
    bounds = bracket_set((0.8, 20.0), (-0.5, -0.4))
    bounds[0, 1:] = (7.0, 20.0)
    with pytest.raises(stdc.StdcError, match="not bracketed"):
        stdc.dead_band(bounds, -20, 20)


def test_garbled_brackets_fail():
    bounds = bracket_set((0.8, 0.9), (-0.5, -0.4))
    bounds[0, 3] = (1.0, float("nan"))
    with pytest.raises(stdc.StdcError, match="not finite"):
        stdc.dead_band(bounds, -20, 20)
    bounds[0, 3] = (1.2, 1.1)
    with pytest.raises(stdc.StdcError, match="empty"):
        stdc.dead_band(bounds, -20, 20)
    with pytest.raises(stdc.StdcError, match="shape"):
        stdc.dead_band(np.zeros((8, 2)), -20, 20)
    with pytest.raises(stdc.StdcError, match="out of order"):
        stdc.rest((0.5, 0.6), (0.1, 0.2))
    with pytest.raises(stdc.StdcError, match="finite"):
        stdc.band_width((float("inf"), 0.6), (0.7, 0.8))


def test_split_point_known_answers():
    assert stdc.split_point(-20, 20, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert stdc.split_point(0, 20, 1.0) == pytest.approx(math.sinh(math.asinh(20) / 2))
    assert stdc.split_point(-20, 0, 1.0) == pytest.approx(-math.sinh(math.asinh(20) / 2))
    assert 1.09 < stdc.split_point(1.0, 1.2, 1.0) < 1.1
    with pytest.raises(stdc.StdcError):
        stdc.split_point(1.0, 1.0, 1.0)


def test_edge_probes_split_both_edges_in_one_run():
    # swap 0 holds the upper edge and swap 1 the lower one
    search = stdc.PairSearch(-20, 20)
    search.bounds[:] = bracket_set((0.0, 4.0), (-4.0, 0.0))
    split = stdc.split_point(0.0, 4.0, 1.0)
    assert search.edge_probes(0.3, 1.0) == pytest.approx((split, -split))
    # both orientations open across both edges: each takes one edge
    search.bounds[0, 1] = (-4.0, 0.0)
    search.bounds[1, 1] = (0.0, 4.0)
    lower, upper = stdc.edge_brackets(search.bounds)
    assert lower == (-4.0, 0.0) and upper == (0.0, 4.0)
    probes = search.edge_probes(0.3, 1.0)
    assert sorted(probes) == pytest.approx([-split, split])


@pytest.mark.parametrize("offset, own", [
    (0.35, [-2.3, -1.1, -0.6, 0.9, 1.4, 1.9, 2.6, 3.1]),   # band across zero
    (2.1, [0.5, 0.8, 1.2, 1.7, 2.2, 2.6, 3.0, 3.5]),       # band wholly above zero
    (-1.6, [0.7, 1.0, 1.3, 1.8, 2.4, 2.9, 3.3, 3.9]),      # band wholly below zero
])
def test_seed_search_brackets_a_known_dead_band(offset, own):
    search = stdc.PairSearch(-20, 20)
    runs, _ = stdc.search_seed(search, ideal_pair(offset, own), PLAN)
    lower, upper = stdc.dead_band(search.bounds, -20, 20)
    inner = min(abs(u) for u in own)
    assert lower[0] <= offset - inner <= lower[1] and lower[1] - lower[0] <= 0.3
    assert upper[0] <= offset + inner <= upper[1] and upper[1] - upper[0] <= 0.3
    true_rest = abs(offset) + inner
    assert true_rest <= stdc.rest(lower, upper) <= true_rest + 0.3
    assert 2 * inner <= stdc.band_width(lower, upper) <= 2 * inner + 0.6
    assert runs <= PLAN.edge_runs


# -----------------------------------------------------------------------------
# Arbiter memory in the threshold search
# -----------------------------------------------------------------------------

def sticky_sequence(last):
    """Arbiter 5 with swap 1 at -0.8409, -0.8318 and last ps, reading 1, 0, 1; the others ideal."""
    own = [-3.1, -1.7, -0.9, -0.2, 0.6, 1.235, 2.4, 3.3]
    readings = []
    for delay, bit in ((-0.8409, 1), (-0.8318, 0), (last, 1)):
        bits = list(arbiter_bits(delay, 1, 0.4, own))
        bits[5] = bit
        readings.append((stdc.Detection(0.0, 1, tuple(bits)), delay))
    return readings


def test_a_flip_inside_the_tolerance_closes_the_bracket():
    search = stdc.PairSearch(-20, 20, flip_ps=0.3)
    for detection, delay in sticky_sequence(-0.8228):
        search.add(detection, delay)
    assert search.closed[1, 5] and search.closed.sum() == 1
    assert search.bounds[1, 5] == pytest.approx([-0.8318, -0.8228])
    notes = search.flip_notes()
    assert len(notes) == 1 and "arbiter 5 with swap 1" in notes[0] and "(0.0090 ps" in notes[0]

    # readings inside the closed bracket say nothing, those outside must agree with it
    search.add(stdc.Detection(0.0, 1, (0,) * 8), -0.827)
    assert search.bounds[1, 5] == pytest.approx([-0.8318, -0.8228])
    search.add(stdc.Detection(0.0, 1, (0,) * 8), -0.70)
    assert search.bounds[1, 5] == pytest.approx([-0.8318, -0.8228])
    with pytest.raises(stdc.StdcError, match="not monotonic"):
        search.add(stdc.Detection(0.0, 1, (1,) * 8), -0.40)


def test_a_flip_wider_than_the_tolerance_fails():
    search = stdc.PairSearch(-20, 20, flip_ps=0.3)
    readings = sticky_sequence(-0.40)
    for detection, delay in readings[:2]:
        search.add(detection, delay)
    with pytest.raises(stdc.StdcError, match=r"not monotonic.*0\.4318 ps"):
        search.add(*readings[2])
    strict = stdc.PairSearch(-20, 20)
    with pytest.raises(stdc.StdcError, match="not monotonic"):
        for detection, delay in sticky_sequence(-0.8228):
            strict.add(detection, delay)


def test_a_closed_threshold_is_not_split_again():
    search = stdc.PairSearch(-20, 20, arbiters=2, flip_ps=0.3)
    search.bounds[0] = [(0.6, 0.9), (1.0, 1.4)]
    search.bounds[1] = [(-0.9, -0.6), (-1.4, -1.0)]
    search.closed[0, 0] = search.closed[1, 0] = True
    assert search.offset_arbiter() == 1
    probes = search.edge_probes(0.1, 1.0)
    assert not any(0.6 < probe < 0.9 or -0.9 < probe < -0.6 for probe in probes)


# -----------------------------------------------------------------------------
# Open margin of the edge gate
# -----------------------------------------------------------------------------

def ramp_up(t, start, rise=10 * PS):
    return np.clip((t - start) / rise, 0, 1) * VDD


def open_waves(open_ps=(612.0, 640.0), c_ps=(650.0, 655.0), early_open=False):
    """One window at 400 ps; open of side s crosses 90 % at open_ps[s], c rises through 50 % at c_ps[s].

    g follows its c by 15 ps, and each c also rises one period earlier."""
    t = np.arange(0, 1200, 0.5) * PS
    data = {"v(win)": (t, pulses(t, [(400 * PS, 650 * PS)]))}
    for side, (opened, edge) in enumerate(zip(open_ps, c_ps), start=1):
        start = (opened - 9.0) * PS
        if early_open:
            start = 300 * PS
        data[f"v(xeg.open{side})"] = (t, ramp_up(t, start))
        data[f"v(c{side})"] = (t, pulses(t, [((edge - 255) * PS, (edge - 130) * PS), ((edge - 5) * PS, 900 * PS)]))
        data[f"v(g{side})"] = (t, pulses(t, [((edge + 10) * PS, 900 * PS)]))
    return data


def window(data):
    found = stdc.Detection(400.0, 0, (0,) * 8)
    edges = [stdc.waves.crossings(*data[f"v(g{side})"], VDD / 2, "rise")[0] * 1e12 for side in (1, 2)]
    found.edges_ps = tuple(edges)
    return [found]


def test_open_margin_known_answer():
    data = open_waves()
    margins = stdc.open_margins(data, VDD, window(data), "seed03_1", 3)
    assert [m.side for m in margins] == [1, 2]
    assert margins[0].edge_ps == pytest.approx(650.0, abs=0.01)
    assert margins[0].margin_ps == pytest.approx(38.0, abs=0.05)
    assert margins[1].margin_ps == pytest.approx(15.0, abs=0.05)
    assert margins[0].seed == 3 and margins[0].run == "seed03_1"


def test_open_margin_is_negative_when_open_is_late():
    data = open_waves(open_ps=(612.0, 659.6))
    margins = stdc.open_margins(data, VDD, window(data))
    assert margins[1].margin_ps == pytest.approx(-4.6, abs=0.05)
    worst = stdc.worst_open(margins)
    assert worst.side == 2
    with pytest.raises(stdc.StdcError, match="before its open signal"):
        stdc.check_open(worst)
    stdc.check_open(margins[0])


def test_worst_open_margin_in_both_orders():
    margins = [stdc.OpenMargin(1, 400.0, 650.0, 12.5, "a", 4), stdc.OpenMargin(2, 400.0, 655.0, 9.5, "b", 9),
               stdc.OpenMargin(1, 1150.0, 1400.0, 30.0, "c", 1)]
    for order in (margins, margins[::-1]):
        assert stdc.worst_open(order).run == "b"
    with pytest.raises(stdc.StdcError):
        stdc.worst_open([])
    with pytest.raises(stdc.StdcError):
        stdc.worst_open([stdc.OpenMargin(1, 0.0, 0.0, float("nan"))])
    with pytest.raises(stdc.StdcError):
        stdc.check_open(stdc.OpenMargin(1, 0.0, 0.0, 0.0))


def test_open_margin_refuses_broken_runs():
    early = open_waves(early_open=True)
    with pytest.raises(stdc.StdcError, match="before win rose"):
        stdc.open_margins(early, VDD, window(early))

    stuck = open_waves()
    t, v = stuck["v(xeg.open2)"]
    stuck["v(xeg.open2)"] = (t, np.minimum(v, 0.85 * VDD))
    with pytest.raises(stdc.StdcError, match="never reached 90 %"):
        stdc.open_margins(stuck, VDD, window(stuck))

    no_edge = open_waves()
    t, _ = no_edge["v(c1)"]
    no_edge["v(c1)"] = (t, np.zeros_like(t))
    with pytest.raises(stdc.StdcError, match="no c1 rise"):
        stdc.open_margins(no_edge, VDD, window(no_edge))

    missing = open_waves()
    del missing["v(xeg.open1)"]
    with pytest.raises(KeyError):
        stdc.open_margins(missing, VDD, window(missing))


# -----------------------------------------------------------------------------
# Feedback duty cycle
# -----------------------------------------------------------------------------

def source_high_ps(text):
    """High time between mid-supply crossings of the first pulse of a clock_source line."""
    times = [float(value) for value in re.findall(r"([0-9.]+)p", text)]
    rise, top, fall = times[1], times[3], times[4]
    return 0.5 * (fall + top) - 0.5 * (rise + times[2])


@pytest.mark.parametrize("duty, high", [(0.5, 125.0), (0.48, 120.0), (0.52, 130.0)])
def test_clock_source_duty(duty, high):
    text = stdc.clock_source("Vfb", "src", 62.5, lambda k: 0.0, 900.0, duty)
    assert source_high_ps(text) == pytest.approx(high)


def test_clock_source_refuses_a_duty_without_flat_phases():
    with pytest.raises(stdc.StdcError, match="duty"):
        stdc.clock_source("Vfb", "src", 62.5, lambda k: 0.0, 900.0, 0.05)
    with pytest.raises(stdc.StdcError, match="duty"):
        stdc.clock_source("Vfb", "src", 62.5, lambda k: 0.0, 900.0, 0.97)


def test_pair_deck_sets_the_feedback_duty_alone():
    blocks = {name: name for name in stdc.PAIR_INSTANCES}
    probes = stdc.PAIR_PROBES + stdc.OPEN_PROBES + stdc.PIN_PROBES
    text = stdc.pair_deck("* models", blocks, (0.5, -0.5), (0, 1), 110.0, 1600.0, "x.dat", fb_duty=0.52,
                          probes=probes)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith(("Vref", "Vfb"))}
    assert source_high_ps(lines["Vref"]) == pytest.approx(125.0)
    assert source_high_ps(lines["Vfb"]) == pytest.approx(130.0)
    assert "v(xeg.open1)" in text and "v(fb)" in text and "duty 52 %" in text


def pin_waves(ref_high=125.0, fb_high=130.0, pulses_count=5):
    t = np.arange(0, 1800) * PS
    rises = [312.5 + 250 * k for k in range(pulses_count)]
    return {"v(ref)": (t, pulses(t, [((r - 5) * PS, (r - 5 + ref_high) * PS) for r in rises])),
            "v(fb)": (t, pulses(t, [((r - 5) * PS, (r - 5 + fb_high) * PS) for r in rises]))}


def test_pin_duty_known_answer_and_sign():
    assert stdc.pin_duty_ps(pin_waves(), VDD, 0.52, 200 * PS, 1.0) == pytest.approx(5.0, abs=0.01)
    assert stdc.pin_duty_ps(pin_waves(fb_high=120.2), VDD, 0.48, 200 * PS, 1.0) == pytest.approx(-4.8, abs=0.01)
    with pytest.raises(stdc.StdcError, match="longer than ref"):
        stdc.pin_duty_ps(pin_waves(), VDD, 0.48, 200 * PS, 1.0)
    with pytest.raises(stdc.StdcError, match="longer than ref"):
        stdc.pin_duty_ps(pin_waves(fb_high=135.0), VDD, 0.52, 200 * PS, 1.0)
    with pytest.raises(stdc.StdcError, match="complete pulses"):
        stdc.pin_duty_ps(pin_waves(pulses_count=1), VDD, 0.52, 200 * PS, 1.0)
    with pytest.raises(KeyError):
        stdc.pin_duty_ps({"v(ref)": pin_waves()["v(ref)"]}, VDD, 0.52, 200 * PS, 1.0)


def test_duty_shift_known_answer_in_both_orders():
    shift, half = stdc.duty_shift((0.48, 0.30, 0.02), (0.52, 0.50, 0.04))
    assert shift == pytest.approx(0.05) and half == pytest.approx(0.015)
    assert stdc.duty_shift((0.52, 0.50, 0.04), (0.48, 0.30, 0.02)) == pytest.approx((0.05, 0.015))
    assert stdc.duty_shift((0.48, 0.50, 0.02), (0.52, 0.30, 0.04))[0] == pytest.approx(-0.05)
    assert stdc.judged_offset(*stdc.duty_shift((0.48, 0.60, 0.02), (0.52, 0.10, 0.02))) == pytest.approx(0.135)


def test_duty_shift_refuses_garbled_results():
    with pytest.raises(stdc.StdcError, match="different"):
        stdc.duty_shift((0.5, 0.3, 0.02), (0.5, 0.4, 0.02))
    with pytest.raises(stdc.StdcError, match="different"):
        stdc.duty_shift((48, 0.3, 0.02), (52, 0.4, 0.02))
    with pytest.raises(stdc.StdcError, match="brackets"):
        stdc.duty_shift((0.48, float("nan"), 0.02), (0.52, 0.4, 0.02))
    with pytest.raises(stdc.StdcError, match="brackets"):
        stdc.duty_shift((0.48, 0.3, -0.02), (0.52, 0.4, 0.02))
    with pytest.raises(ValueError):
        stdc.duty_shift((0.48, 0.3), (0.52, 0.4, 0.02))


DUTY_PLAN = stdc.DutyPlan(runs=6, tolerance=0.08, step=0.15)
DUTY_OWN = [0.9, 1.3, 1.7, 2.2, 2.6, 3.0, 3.4, 3.9]


@pytest.mark.parametrize("moved", [0.04, -0.31, 0.4])
def test_threshold_pair_search_finds_a_moved_offset(moved):
    start = 0.42
    guesses = (start + DUTY_OWN[2], start - DUTY_OWN[2])
    calls = []
    search = stdc.PairSearch(-20, 20)
    runs = stdc.search_threshold_pair(search, ideal_pair(start + moved, DUTY_OWN, calls), 2, guesses, DUTY_PLAN)
    assert runs == len(calls) <= DUTY_PLAN.runs
    widths = search.bounds[:, 2, 1] - search.bounds[:, 2, 0]
    assert np.all(widths <= DUTY_PLAN.tolerance)
    centre, half = search.result()
    assert abs(centre - (start + moved)) <= half + 1e-9 and half <= DUTY_PLAN.tolerance / 2


def test_a_far_move_keeps_the_offset_in_its_bracket():
    # 1.5 ps from the guess, far beyond the duty limit, is not narrowed to the tolerance in 6 runs
    search = stdc.PairSearch(-20, 20)
    runs = stdc.search_threshold_pair(search, ideal_pair(1.92, DUTY_OWN), 2, (0.42 + 1.7, 0.42 - 1.7), DUTY_PLAN)
    assert runs == DUTY_PLAN.runs
    centre, half = search.result()
    assert abs(centre - 1.92) <= half + 1e-9


def test_threshold_pair_search_stops_at_its_run_limit():
    plan = stdc.DutyPlan(runs=2, tolerance=0.08, step=0.15)
    search = stdc.PairSearch(-20, 20)
    runs = stdc.search_threshold_pair(search, ideal_pair(3.0, DUTY_OWN), 2, (0.0, 0.0), plan)
    assert runs == 2
    with pytest.raises(stdc.StdcError):
        stdc.DutyPlan(runs=0, tolerance=0.08, step=0.15)


def test_duty_search_tells_a_shift_at_the_limit_from_twice_it():
    start = 0.42
    guesses = (start + DUTY_OWN[2], start - DUTY_OWN[2])
    for per_percent in (0.05, 0.1, 0.2):
        ends = []
        for duty in (0.48, 0.52):
            search = stdc.PairSearch(-20, 20)
            offset = start + per_percent * (100 * duty - 50)
            stdc.search_threshold_pair(search, ideal_pair(offset, DUTY_OWN), 2, guesses, DUTY_PLAN)
            ends.append((duty, *search.result()))
        shift, half = stdc.duty_shift(*ends)
        assert abs(shift - per_percent) <= half + 1e-9 and half <= 0.02
        assert (stdc.judged_offset(shift, half) > 0.1) == (per_percent >= 0.1)


# -----------------------------------------------------------------------------
# One-orientation offset from fully bracketed seeds
# -----------------------------------------------------------------------------

def test_fully_bracketed_needs_both_sides_of_every_threshold():
    bounds = bracket_set((0.8, 0.9), (-0.5, -0.4))
    assert stdc.fully_bracketed(bounds, -20, 20)
    bounds[0, 6] = (13.0, 20.0)
    assert not stdc.fully_bracketed(bounds, -20, 20)
    bounds[0, 6] = (-20.0, -13.0)
    assert not stdc.fully_bracketed(bounds, -20, 20)
    with pytest.raises(stdc.StdcError, match="shape"):
        stdc.fully_bracketed(np.zeros((8, 2)), -20, 20)


# -----------------------------------------------------------------------------
# Bench wiring with ideal arbiters
# -----------------------------------------------------------------------------

STICKY_OWN = [-3.1, -1.7, -0.9, -0.2, 0.6, 1.235, 2.4, 3.3]


def ideal_bench(offset_at=lambda duty: 0.4):
    """The stdc bench with its pair runs replaced by ideal arbiters around offset_at(duty)."""
    from bench_module import load
    module = load("stdc")
    bench = object.__new__(module.Bench)
    bench.cpu_s, bench.margins, bench.pins_ps, bench.lock = {}, [], {}, module.threading.Lock()
    bench.mismatched = lambda seed: ("", {})

    def pair(parts, delays, name, seed, duty=0.5):
        bench.cpu_s[name] = 2.0
        bench.pins_ps[name] = (duty - 0.5) * 250.0
        bench.margins.append(stdc.OpenMargin(1, 400.0, 650.0, 30.0 + 0.01 * len(bench.margins), name, seed))
        return [stdc.Detection(0.0, swap, arbiter_bits(delays[swap], swap, offset_at(duty), STICKY_OWN))
                for swap in (0, 1)]

    bench.pair = pair
    return module, bench


@pytest.mark.parametrize("last, closes", [(-0.8228, True), (-0.40, False)])
def test_bench_closes_and_prints_a_narrow_flip_and_fails_a_wide_one(monkeypatch, capsys, last, closes):
    module, bench = ideal_bench()
    search_seed = stdc.search_seed

    def with_flip(search, pair, plan):
        for detection, delay in sticky_sequence(last):
            search.add(detection, delay)
        return search_seed(search, pair, plan)

    monkeypatch.setattr(stdc, "search_seed", with_flip)
    if not closes:
        with pytest.raises(stdc.StdcError, match="not monotonic"):
            bench.seed(3)
        return
    result = bench.seed(3)
    err = capsys.readouterr().err
    assert "seed  3: arbiter 5 with swap 1 contradicted itself from -0.8318 to -0.8228 ps (0.0090 ps" in err
    assert abs(result["centre"] - 0.4) <= result["half"] + 1e-9


def test_bench_reports_no_one_orientation_offset_from_open_thresholds(capsys):
    _, bench = ideal_bench()
    result = bench.seed(4)
    assert not stdc.fully_bracketed(result["search"].bounds, -20, 20)
    assert result["one_side"] is None
    assert "(censored, not reported)" in capsys.readouterr().err


def test_bench_duty_runs_measure_the_offset_shift():
    module, bench = ideal_bench(lambda duty: 0.4 + 0.06 * (100 * duty - 50))
    result = bench.seed(5)
    ends = [bench.duty(("", {}), result, duty) for duty in module.DUTIES]
    assert [end[0] for end in ends] == [0.48, 0.52]
    shift, half = stdc.duty_shift(*ends)
    assert abs(shift - 0.06) <= half + 1e-9 and half <= 0.02
    assert any(name.startswith("duty48_seed05_") for name in bench.cpu_s)
    assert any(margin.run.startswith("duty52_seed05_") for margin in bench.margins)


def bench_main(monkeypatch, offset_at=lambda duty: 0.4, late_open=None):
    module, bench = ideal_bench(offset_at)
    bench.nominal = lambda: (126.5, 0.15, 49.6)
    bench.cpu_s["nominal"] = 60.0
    if late_open is not None:
        bench.margins.append(stdc.OpenMargin(2, 1150.0, 1400.0, late_open, "seed09_2", 9))
    monkeypatch.setattr(module, "Bench", lambda: bench)
    return module


def figures(text):
    return dict((name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))


def test_bench_prints_every_figure_when_its_checks_pass(monkeypatch, capsys):
    bench_main(monkeypatch, lambda duty: 0.4 + 0.02 * (100 * duty - 50)).main()
    printed = figures(capsys.readouterr().out)
    assert 0.02 <= printed["duty_shift_ps_per_pct"] <= 0.04
    assert printed["open_margin_ps"] > 0 and "offset_ps" in printed and "cpu_s" in printed
    assert "one_side_offset_ps" not in printed


def test_bench_stops_on_an_edge_passed_before_open(monkeypatch, capsys):
    module = bench_main(monkeypatch, lambda duty: 0.4 + 0.02 * (100 * duty - 50), -4.6)
    with pytest.raises(stdc.StdcError, match="open signal"):
        module.main()
    printed = figures(capsys.readouterr().out)
    assert set(printed) == {"open_margin_ps", "duty_shift_ps_per_pct"}
    assert printed["open_margin_ps"] == pytest.approx(-4.6)


@pytest.mark.parametrize("per_percent", [0.15, -0.15])
def test_bench_prints_a_duty_shift_over_the_row_with_every_figure(monkeypatch, capsys, per_percent):
    bench_main(monkeypatch, lambda duty: 0.4 + per_percent * (100 * duty - 50)).main()
    printed = figures(capsys.readouterr().out)
    assert 0.14 <= printed["duty_shift_ps_per_pct"] <= 0.17
    assert "offset_ps" in printed and "rest_ps" in printed
