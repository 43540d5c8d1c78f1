# =============================================================================
# test_logic_bench.py -- monitor, case reader and phase helpers of the logic bench
# =============================================================================

import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import logic_support as support  # noqa: E402

CASES = sorted((ROOT / "tests" / "cases").glob("logic_*.json"))


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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


def test_initial_phases_need_every_start_field(tmp_path):
    case = good_case()
    case.update(kind="initial_phases", band=1, half_period=6,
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
        return
    outcomes = support.band_outcomes(case)
    if case["kind"] == "cal_fail":
        assert support.band_search(case)[0] is None
    elif case["kind"] == "cold_lock":
        for band, _ in outcomes:
            assert band is not None
            support.first_period(case, band)
    else:
        band, _, _ = support.band_search(case)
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


def test_band_search_rejects_bands_with_one_change():
    case = support.read_case(ROOT / "tests" / "cases" / "logic_band_walk_third.json")
    assert support.band_search(case) == (2, 6, [1, 1, 2])


def test_band_search_gives_the_cause_of_a_failure():
    cause1 = support.read_case(ROOT / "tests" / "cases" / "logic_cal_fail_short_line.json")
    cause2 = support.read_case(ROOT / "tests" / "cases" / "logic_cal_fail_one_change.json")
    assert support.band_search(cause1)[:2] == (None, 1)
    assert support.band_search(cause2)[:2] == (None, 2)


def test_band_search_refuses_a_noisy_outcome(tmp_path):
    case = support.read_case(write(tmp_path, dict(good_case(), target_ps=0.0)))
    with pytest.raises(support.AmbiguousCase):
        support.band_search(case)


def test_band_outcomes_where_the_noise_decides():
    longest = support.read_case(ROOT / "tests" / "cases" / "logic_cold_lock_longest_step.json")
    shortest = support.read_case(ROOT / "tests" / "cases" / "logic_cold_lock_shortest_step.json")
    assert support.band_outcomes(longest) == [(0, 6), (1, 4), (1, 5)]
    assert support.band_outcomes(shortest) == [(1, 6), (2, 5)]
    with pytest.raises(support.AmbiguousCase):
        support.band_search(shortest)


def test_band_outcomes_keep_one_change_per_crossing(tmp_path):
    # Codes 7 and 8 are both within the noise, but never read +, - in that order
    case = dict(good_case(), target_ps=0.0)
    case["line"] = dict(case["line"], steps_ps=[13.4, 17.96, 24.06, 32.24], fine_over_coarse=1.2)
    case["detector"] = dict(case["detector"], sigma_t_ps=4.0, offsets_ps=[-1.4, 0, 0, 0, 0, 0, 0, 1.4])
    outcomes = support.band_outcomes(support.read_case(write(tmp_path, case)))
    assert all(count >= 4 for _, count in outcomes)
    assert (2, 5) in outcomes


def test_first_period_known_answer():
    case = support.read_case(ROOT / "tests" / "cases" / "logic_cold_lock_typical.json")
    assert support.first_period(case, 1) == pytest.approx(320.0)
    # Aligned 10 ps below code 1, so one period higher
    assert support.first_period(case, 1, 161.97) == pytest.approx(411.97)


def test_first_period_refuses_an_alignment_at_code_1():
    case = support.read_case(ROOT / "tests" / "cases" / "logic_cold_lock_typical.json")
    with pytest.raises(support.AmbiguousCase):
        support.first_period(case, 1, 171.0)


def test_window_means_and_settling():
    assert support.window_means([1, 3, 5, 7, 9], 2) == [2, 6]
    with pytest.raises(ValueError):
        support.window_means([1, 2], 0)
    errors = [20.0] * 64 + [0.5] * 64 + [9.0] * 32 + [0.2] * 96
    detections = [(float(k), 0.0, error) for k, error in enumerate(errors)]
    assert support.settle_time(detections, 1.0) == 160.0
    assert support.settle_time(detections[:160], 1.0) is None
    assert support.settle_time(detections[:96], 1.0) == 64.0


# -----------------------------------------------------------------------------
# Registers and results
# -----------------------------------------------------------------------------

def test_register_fields():
    word = support.ctrl_word(enable=True, search=True, band=2, coarse=5, fine=9, half_period=6)
    assert word == 0x0006_9525
    assert support.decode_codes(0x3A51) == {"band": 1, "coarse": 5, "fine": 10, "mode": "track"}
    assert support.decode_error(0x3D02) == {"cause": 2, "error": -3}
    assert support.decode_error(0x0300) == {"cause": 0, "error": 3}
    assert support.reserved_bits(support.STATUS, 0x0000_0420) == 0x0000_0420
    assert support.reserved_bits(support.STATUS, 0x0000_0311) == 0
    with pytest.raises(ValueError):
        support.ctrl_word(coarse=16)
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
