# =============================================================================
# test_logic_bench.py -- monitor, case reader and phase helpers of the logic bench
# =============================================================================

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import bench_module  # noqa: E402
import logic_support as support  # noqa: E402
from loopmodel.plant import encoder_error  # noqa: E402

CASES = sorted((ROOT / "tests" / "cases").glob("logic_*.json"))


def load_bench():
    return bench_module.load("logic")


def gray(value):
    return value ^ (value >> 1)


# -----------------------------------------------------------------------------
# One-step monitor
# -----------------------------------------------------------------------------

def test_first_load_is_not_judged():
    monitor = support.StepMonitor()
    assert monitor.load(1, gray(12), 9) is None
    assert monitor.load(1, gray(12), 9) is None
    assert monitor.violations == 0 and monitor.loads == 2


def test_one_coarse_step_passes_both_ways():
    monitor = support.StepMonitor()
    monitor.load(0, gray(5), 3)
    assert monitor.load(0, gray(6), 3) is None
    assert monitor.load(0, gray(5), 3) is None
    assert monitor.load(0, gray(4), 15) is None
    assert monitor.violations == 0


def test_thirteen_fine_codes_fail_both_ways():
    up = support.StepMonitor()
    up.load(0, gray(5), 3)
    assert "13" in up.load(0, gray(6), 4)
    down = support.StepMonitor()
    down.load(0, gray(6), 4)
    assert "-13" in down.load(0, gray(5), 3)
    assert up.violations == down.violations == 1


def test_carry_with_recentre_passes():
    monitor = support.StepMonitor()
    monitor.load(2, gray(7), 15)
    assert monitor.load(2, gray(8), 4) is None
    assert monitor.load(2, gray(7), 15) is None


def test_return_load_that_drops_fine_and_coarse_fails():
    monitor = support.StepMonitor()
    monitor.load(1, gray(5), 5)
    problem = monitor.load(1, gray(4), 0)
    assert problem is not None and "-17" in problem


def test_coarse_is_read_as_gray():
    # Gray 2 is binary 3: from binary 2 (Gray 3) that is one step, from binary 1 it is two
    monitor = support.StepMonitor()
    monitor.load(0, 0b0011, 0)
    assert monitor.load(0, 0b0010, 0) is None
    monitor = support.StepMonitor()
    monitor.load(0, 0b0001, 0)
    assert monitor.load(0, 0b0010, 0) is not None


def test_band_changes_only_at_zero_codes():
    monitor = support.StepMonitor()
    monitor.load(0, 0, 0)
    assert monitor.load(1, 0, 0) is None
    assert "band" in monitor.load(2, 0, 1)
    monitor = support.StepMonitor()
    monitor.load(1, gray(1), 0)
    assert "band" in monitor.load(0, 0, 0)


@pytest.mark.parametrize("first, second", [((1, 3, 15), (1, 5, 3)), ((1, 5, 3), (1, 3, 15))])
def test_two_coarse_codes_in_one_load_fail_both_ways(first, second):
    # +12 or -12 fine positions, inside the move limit, but two coarse codes and two Gray bits
    monitor = support.StepMonitor()
    monitor.load(first[0], gray(first[1]), first[2])
    problem = monitor.load(second[0], gray(second[1]), second[2])
    assert problem is not None and "coarse moving" in problem and "2 Gray bits" in problem
    assert monitor.violations == 1


@pytest.mark.parametrize("path", [[(1, 3, 15), (1, 4, 3), (1, 5, 3)], [(1, 5, 3), (1, 4, 3), (1, 3, 15)]])
def test_neighbours_of_a_two_code_load_pass_both_ways(path):
    monitor = support.StepMonitor()
    for band, coarse, fine in path:
        assert monitor.load(band, gray(coarse), fine) is None
    assert monitor.violations == 0


def test_one_gray_bit_far_away_fails():
    # Gray 0b0010 is binary 3 and Gray 0b0000 binary 0: one bit, three codes
    monitor = support.StepMonitor()
    monitor.load(0, 0b0010, 0)
    problem = monitor.load(0, 0b0000, 12)
    assert problem is not None and "-3 codes" in problem and "Gray" not in problem


def test_restart_forgets_the_line():
    monitor = support.StepMonitor()
    monitor.load(0, gray(12), 0)
    monitor.restart()
    assert monitor.load(0, gray(1), 0) is None


@pytest.mark.parametrize("codes", [(0, 16, 0), (0, 0, -1), (4, 0, 0), (0, None, 0), (True, 0, 0), (0, 1.0, 0)])
def test_monitor_refuses_garbled_codes(codes):
    with pytest.raises(ValueError):
        support.StepMonitor().load(*codes)


# -----------------------------------------------------------------------------
# Case reader
# -----------------------------------------------------------------------------

def good_case():
    return {
        "kind": "cold_lock",
        "about": "A line with band 1 kept",
        "line": {"steps_ps": [14.9, 19.97, 26.76, 35.86], "fine_over_coarse": 1.27,
                 "base_ps": [150.0, 152.0, 154.0, 156.0]},
        "detector": {"sigma_t_ps": 3.0, "offsets_ps": [0.0] * 8, "skew_ps": 0.0, "seed": 1},
        "target_ps": 70.0,
        "lock_limit_ns": 2000.0,
        "hold_ns": 500.0,
    }


def write(folder, case, name="logic_test.json"):
    path = Path(folder) / name
    path.write_text(case if isinstance(case, str) else json.dumps(case))
    return path


def test_reader_known_answer(tmp_path):
    case = support.read_case(write(tmp_path, good_case()))
    assert case["name"] == "logic_test"
    assert case["line"]["steps_ps"][1] == 19.97
    assert case["bus_period_ps"] == 10000.0 and case["bus_jitter_ps"] == 0.0
    assert case["expect"] == {}


@pytest.mark.parametrize("change", [
    lambda case: case.pop("hold_ns"),
    lambda case: case.pop("about"),
    lambda case: case.update(kind="warm_lock"),
    lambda case: case.update(extra=1),
    lambda case: case["line"].update(steps_ps=[14.9, 19.97, 26.76]),
    lambda case: case["line"].update(steps_ps=[14.9, -19.97, 26.76, 35.86]),
    lambda case: case["line"].update(fine_over_coarse=2.5),
    lambda case: case["detector"].update(offsets_ps=[0.0] * 7),
    lambda case: case["detector"].update(sigma_t_ps=0.0),
    lambda case: case["detector"].update(seed=1.5),
    lambda case: case.update(target_ps="70"),
    lambda case: case.update(bus_period_ps=4000.0),
    lambda case: case.update(expect={"bands": 1}),
])
def test_reader_refuses_garbled_cases(tmp_path, change):
    case = good_case()
    change(case)
    with pytest.raises(support.CaseError):
        support.read_case(write(tmp_path, case))


def test_reader_refuses_missing_and_unparsed_files(tmp_path):
    with pytest.raises(support.CaseError):
        support.read_case(tmp_path / "logic_none.json")
    with pytest.raises(support.CaseError):
        support.read_case(write(tmp_path, '{"kind": "cold_lock",'))
    with pytest.raises(support.CaseError):
        support.read_case(write(tmp_path, "[1, 2]"))


@pytest.mark.parametrize("change", [
    lambda case: case.update(stuck_arb=256),
    lambda case: case.update(stuck_arb=-1),
    lambda case: case.update(half_period=128),
    lambda case: case.update(band=4),
    lambda case: case.pop("stuck_arb"),
    lambda case: case.update(stuck_arb=True),
])
def test_walk_fail_refuses_garbled_fields(tmp_path, change):
    case = dict(good_case(), kind="walk_fail", band=1, half_period=72, stuck_arb=255, search_limit_ns=2000.0)
    case.pop("lock_limit_ns")
    case.pop("hold_ns")
    assert support.read_case(write(tmp_path, case))["stuck_arb"] == 255
    change(case)
    with pytest.raises(support.CaseError):
        support.read_case(write(tmp_path, case))


def test_initial_phases_need_every_start_field(tmp_path):
    case = good_case()
    case.update(kind="initial_phases", band=1, half_period=72,
                starts=[{"target_ps": 10.0, "coarse": 3, "fine": 0}])
    case.pop("hold_ns")
    assert support.read_case(write(tmp_path, case))["starts"][0]["coarse"] == 3
    case["starts"] = [{"target_ps": 10.0, "coarse": 16, "fine": 0}]
    with pytest.raises(support.CaseError):
        support.read_case(write(tmp_path, case))
    case["starts"] = []
    with pytest.raises(support.CaseError):
        support.read_case(write(tmp_path, case))


@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_shipped_cases_are_readable_and_well_posed(path):
    case = support.read_case(path)
    if case["kind"] == "initial_phases":
        for start in case["starts"]:
            support.first_period(case, case["band"], start["target_ps"])
        assert 0 in [support.lock_coarse(case, case["band"], start["target_ps"]) for start in case["starts"]]
        return
    if case["kind"] == "walk_fail":
        assert case["expect"].get("cause", 2) == 2
        return
    outcomes = support.band_outcomes(case)
    if case["kind"] == "cal_fail":
        search = support.band_search(case)
        assert search.band is None and search.cause == case["expect"]["cause"]
    elif case["kind"] == "cold_lock":
        for band, _ in outcomes:
            assert band is not None
            support.first_period(case, band)
        if "half_period" in case["expect"]:
            assert case["expect"]["half_period"] in support.band_search(case).halves
    else:
        band = support.band_search(case).band
        assert band is not None
        support.first_period(case, band)


def test_every_scenario_has_a_case():
    assert {support.read_case(path)["kind"] for path in CASES} == set(support.KINDS)


# -----------------------------------------------------------------------------
# Phase and band search
# -----------------------------------------------------------------------------

def test_late_wraps_both_ways():
    assert support.late_ps(260.0, 0.0) == pytest.approx(10.0)
    assert support.late_ps(240.0, 0.0) == pytest.approx(-10.0)
    assert support.late_ps(130.0, 0.0) == pytest.approx(-120.0)
    assert support.late_ps(100.0, 110.0) == pytest.approx(-10.0)


def test_period_index_counts_whole_periods():
    assert support.period_index(510.0, 10.0) == 2
    assert support.period_index(255.0, 10.0) == 1
    assert support.period_index(5.0, 10.0) == 0


def linear_case(target_ps, step_ps=20.0, sigma_t_ps=3.0):
    # k_f of 1.25 makes 12 fine positions exactly one coarse step
    case = dict(good_case(), target_ps=target_ps)
    case["line"] = dict(case["line"], steps_ps=[step_ps, 26.8, 35.9, 48.1], fine_over_coarse=1.25, base_ps=[150.0] * 4)
    case["detector"] = dict(case["detector"], sigma_t_ps=sigma_t_ps)
    return case


@pytest.mark.parametrize("target, positions", [(71.0, [27, 102]), (171.0, [12, 87])])
def test_band_walk_places_both_changes(tmp_path, target, positions):
    # The wrap (late 125 ps) comes first at target 71, the lock point first at target 171
    case = support.read_case(write(tmp_path, linear_case(target)))
    assert support.band_walk(case, 0) == positions


def test_band_walk_shift_moves_the_lock_point_only(tmp_path):
    case = support.read_case(write(tmp_path, linear_case(71.0)))
    assert support.band_walk(case, 0, shift=3.0) == [27, 104]
    assert support.band_walk(case, 0, shift=-3.0) == [27, 100]


def test_band_search_rejects_bands_with_one_change():
    case = support.read_case(ROOT / "tests" / "cases" / "logic_band_walk_third.json")
    search = support.band_search(case)
    assert (search.band, search.changes) == (2, [(1,), (1,), (2,)])
    assert search.halves == tuple(range(68, 75))


def test_band_rule_on_each_side_of_78():
    kept = support.read_case(ROOT / "tests" / "cases" / "logic_band_boundary_kept.json")
    rejected = support.read_case(ROOT / "tests" / "cases" / "logic_band_boundary_rejected.json")
    assert support.walk_outcomes(kept, 0) == {(True, 2, 74), (True, 2, 75), (True, 2, 76)}
    assert support.walk_outcomes(rejected, 0) == {(False, 2, 80), (False, 2, 81), (False, 2, 82)}
    assert (support.band_search(kept).band, support.band_search(rejected).band) == (0, 1)
    assert support.band_search(rejected).halves == (59, 60, 61)


def test_a_half_period_within_a_position_of_78_goes_either_way(tmp_path):
    case = linear_case(71.0, step_ps=250.0 / 2 / 6.5, sigma_t_ps=0.5)
    case["detector"]["offsets_ps"] = [0.0] * 8
    case = support.read_case(write(tmp_path, case))
    assert {(True, 2, 78), (False, 2, 78)} <= support.walk_outcomes(case, 0)
    with pytest.raises(support.AmbiguousCase):
        support.band_search(case)


def test_band_search_gives_the_cause_of_a_failure():
    cause1 = support.read_case(ROOT / "tests" / "cases" / "logic_cal_fail_short_line.json")
    cause2 = support.read_case(ROOT / "tests" / "cases" / "logic_cal_fail_one_change.json")
    assert (support.band_search(cause1).band, support.band_search(cause1).cause) == (None, 1)
    assert (support.band_search(cause2).band, support.band_search(cause2).cause) == (None, 2)


def test_band_search_refuses_a_noisy_outcome():
    case = support.read_case(ROOT / "tests" / "cases" / "logic_cold_lock_typical.json")
    with pytest.raises(support.AmbiguousCase):
        support.band_search(case)


def test_band_outcomes_where_the_noise_decides():
    typical = support.read_case(ROOT / "tests" / "cases" / "logic_cold_lock_typical.json")
    outcomes = support.band_outcomes(typical)
    assert {band for band, _ in outcomes} == {1, 2}
    assert [half for band, half in outcomes if band == 1] == list(range(72, 80))
    # One crossing pair a walk, so no half period shorter than the heavier band's
    assert min(half for _, half in outcomes) == 53


def test_admitted_widens_by_one_position_either_way():
    assert list(support.admitted((73, 72, 75))) == [71, 72, 73, 74, 75, 76]
    assert list(support.admitted((60,))) == [59, 60, 61]
    with pytest.raises(ValueError):
        support.admitted(())


def test_first_period_known_answer():
    case = support.read_case(ROOT / "tests" / "cases" / "logic_cold_lock_typical.json")
    assert support.first_period(case, 1) == pytest.approx(320.0)
    # Aligned 10 ps below code 0, so one period higher
    assert support.first_period(case, 1, 142.0) == pytest.approx(392.0)
    # Between code 0 and code 1, so in coarse 0
    assert support.first_period(case, 1, 162.0) == pytest.approx(162.0)


def test_first_period_refuses_an_alignment_at_code_0_or_past_code_15():
    case = support.read_case(ROOT / "tests" / "cases" / "logic_cold_lock_typical.json")
    with pytest.raises(support.AmbiguousCase):
        support.first_period(case, 1, 153.0)
    short = support.read_case(ROOT / "tests" / "cases" / "logic_cal_fail_one_change.json")
    with pytest.raises(support.AmbiguousCase):
        support.first_period(short, 0)


def test_lock_coarse_known_answers():
    case = support.read_case(ROOT / "tests" / "cases" / "logic_initial_phases.json")
    # Band 1 from 152 ps in 20.8 ps steps, a margin of 5.9 ps
    assert support.lock_coarse(case, 1, 162.0) == 0
    assert support.lock_coarse(case, 1, 182.0) == 1
    assert support.lock_coarse(case, 1, 212.0) is None
    assert support.lock_coarse(case, 1, 176.0) is None
    with pytest.raises(support.AmbiguousCase):
        support.lock_coarse(case, 1, 155.0)


def test_saturated_arb_gives_full_scale_both_ways():
    assert encoder_error(support.saturated_arb(1, 0), support.saturated_arb(1, 1)) == 16
    assert encoder_error(support.saturated_arb(-1, 0), support.saturated_arb(-1, 1)) == -16
    for sign, swap in ((0, 0), (2, 1), (1, 2), (True, 0), (1, None)):
        with pytest.raises(ValueError):
            support.saturated_arb(sign, swap)


def test_window_means():
    assert support.window_means([1, 3, 5, 7, 9], 2) == [2, 6]
    with pytest.raises(ValueError):
        support.window_means([1, 2], 0)


def detections(errors):
    return [(2.0 * k, 0.0, error) for k, error in enumerate(errors)]


def test_settle_time_is_the_last_detection_outside():
    assert support.settle_time(detections([20.0, 9.0, 2.5, -3.5, 1.0, 0.5]), 3.0) == 6.0
    assert support.settle_time(detections([20.0, 2.0, 1.0, 0.5, 0.2, 0.1]), 3.0) == 0.0
    assert support.settle_time(detections([1.0, -1.0, 0.5]), 3.0) is None


def test_settle_time_both_orders():
    # An early excursion and a late one, of either sign
    assert support.settle_time(detections([-8.0, 0.0, 0.0, 0.0, 4.0, 0.0]), 3.0) == 8.0
    assert support.settle_time(detections([4.0, 0.0, 0.0, 0.0, -8.0, 0.0]), 3.0) == 8.0
    assert support.settle_time(detections([0.0, 0.0, 0.0, 0.0, 0.0, 8.0]), 3.0) == 10.0


@pytest.mark.parametrize("entries, tolerance", [
    ([], 3.0),
    ([(0.0, 0.0, 1.0)], 0.0),
    ([(0.0, 0.0, 1.0)], -1.0),
    ([(0.0, 0.0, 1.0)], None),
    ([(0.0, 0.0, "1.0")], 3.0),
    ([(0.0, 0.0, float("nan"))], 3.0),
    ([(0.0, 1.0)], 3.0),
    ([None], 3.0),
])
def test_settle_time_refuses_garbled_input(entries, tolerance):
    with pytest.raises(ValueError):
        support.settle_time(entries, tolerance)


# -----------------------------------------------------------------------------
# Registers and results
# -----------------------------------------------------------------------------

def test_register_fields():
    word = support.ctrl_word(enable=True, search=True, band=2, coarse=5, fine=9, half_period=6)
    assert word == 0x0006_9525
    assert support.ctrl_word(enable=True, hold=True, band=1, coarse=15, fine=15, half_period=78) == 0x004E_FF13
    assert support.decode_config(0x4E4E) == {"half_period": 78, "gain": 78}
    assert support.decode_config(0x017F) == {"half_period": 127, "gain": 1}
    assert [support.gain_for(half) for half in (0, 1, 78)] == [1, 1, 78]
    assert support.reserved_bits(support.CTRL, 0x00FF_FF37) == 0x0080_0000
    assert support.reserved_bits(support.CONFIG, 0x0000_FFFF) == 0x0000_8080
    assert support.decode_codes(0x3A51) == {"band": 1, "coarse": 5, "fine": 10, "mode": "track"}
    assert support.decode_error(0x3D02) == {"cause": 2, "error": -3}
    assert support.decode_error(0x0300) == {"cause": 0, "error": 3}
    assert support.reserved_bits(support.STATUS, 0x0000_0420) == 0x0000_0420
    assert support.reserved_bits(support.STATUS, 0x0000_0311) == 0
    for field in ({"coarse": 16}, {"half_period": 128}, {"half_period": -1}, {"band": 1.0}):
        with pytest.raises(ValueError):
            support.ctrl_word(**field)
    with pytest.raises(ValueError):
        support.reserved_bits(0x18, 0)


def test_result_reader(tmp_path):
    bench = load_bench()
    result = {"case": "logic_x", "failures": 2, "checks": 40, "loads": 9, "cycles": 100,
              "notes": ["a"], "messages": ["b", "c"]}
    assert bench.read_result(write(tmp_path, result))["failures"] == 2
    assert bench.read_result(tmp_path / "missing.json") is None
    assert bench.read_result(write(tmp_path, "{")) is None
    assert bench.read_result(write(tmp_path, dict(result, failures=-1))) is None
    assert bench.read_result(write(tmp_path, dict(result, failures="2"))) is None
    assert bench.read_result(write(tmp_path, {key: value for key, value in result.items() if key != "checks"})) is None
    assert bench.read_result(write(tmp_path, dict(result, notes="a"))) is None
