# =============================================================================
# test_gear.py -- one E sequence through ce_filter and the model's filter
# =============================================================================
import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from loopmodel import logic

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "rtl" / "tb_filter.sv"
PAIR = re.compile(r"^pair (\d+) step (-?\d+) fraction (\d+) active (\d)$")


# -----------------------------------------------------------------------------
# Sequence
# -----------------------------------------------------------------------------

def sequence(gain, seed):
    """(clear, restart, update, locked, half_period, error) a pair: saturated runs of both signs, dither,
    sign changes, a lock and a restart, so that the integrator carries and both gear rules fire."""
    chooser = random.Random(seed)
    pairs = []
    long_run = -(-logic.LOCK_RUN // gain) + 8

    def add(count, error, locked=False, update=True):
        pairs.extend((False, False, update, locked, gain, error) for _ in range(count))

    add(12, 16)
    add(6, -16)
    add(3, 0)
    add(20, -16)
    for _ in range(40):
        add(1, chooser.choice((-4, -2, 2, 4, 16, -16)))
    add(long_run, 16, locked=True)
    add(8, -16, locked=True)
    for _ in range(60):
        add(1, chooser.choice((-16, -16, 16, 16, 2, -2)), locked=True)
    add(2, 16, locked=True, update=False)
    pairs.append((False, True, False, True, gain, 16))
    pairs.append((False, True, True, True, gain, 16))
    add(long_run, -16, locked=True)
    pairs.append((True, False, False, False, gain, 0))
    add(10, 16)
    add(long_run, -16, locked=True)
    return pairs


def vector(clear, restart, update, locked, half_period, error):
    return (clear << 16 | restart << 15 | update << 14 | locked << 13 | half_period << 6 | error & 0x3F)


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def model_steps(pairs):
    """(step, fraction before the pair, active) of the model's filter, as ce_filter shows them."""
    filt = logic.Filter()
    shown = []
    for clear, restart, update, locked, half_period, error in pairs:
        filt.gain = max(half_period, 1)
        fraction, active = filt.fraction, filt.active
        if clear:
            filt.clear()
            shown.append((None, fraction, active))
        elif restart:
            filt.clear_gear()
            shown.append((None, fraction, active))
        elif update:
            shown.append((filt.step(error, locked), fraction, active))
        else:
            shown.append((None, fraction, active))
    return shown


def rtl_steps(pairs, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the filter cannot be compared")
    table = Path(folder) / "vectors.hex"
    table.write_text("".join(f"{vector(*pair):05x}\n" for pair in pairs))
    image = Path(folder) / "tb_filter.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "tb_filter", "-o", str(image),
                            str(ROOT / "rtl" / "ce_filter.sv"), str(BENCH)], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(image), f"+vectors={table}", f"+count={len(pairs)}"],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0 and "PASS" in run.stdout.splitlines(), run.stdout + run.stderr
    return parse(run.stdout, len(pairs))


def parse(text, count):
    """(step, fraction, active) a pair from the testbench's lines; a missing or garbled pair fails."""
    rows = {}
    for line in text.splitlines():
        found = PAIR.match(line)
        if found:
            index, step, fraction, active = map(int, found.groups())
            rows[index] = (step, fraction, bool(active))
    if sorted(rows) != list(range(count)):
        raise ValueError(f"the filter printed {len(rows)} of {count} pairs")
    return [rows[index] for index in range(count)]


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def differences(pairs, rtl, model):
    found = []
    for index, (pair, (step, fraction, active), (model_step, model_fraction, model_active)) in enumerate(
            zip(pairs, rtl, model)):
        if fraction != model_fraction or active != model_active or (model_step is not None and step != model_step):
            found.append(f"pair {index} {pair}: RTL step {step}, fraction {fraction}, active {active}; model "
                         f"step {model_step}, fraction {model_fraction}, active {model_active}")
    return found


@pytest.mark.parametrize("gain, seed", [(72, 1), (60, 2), (78, 3), (28, 4)])
def test_filter_matches_the_model_pair_for_pair(tmp_path, gain, seed):
    pairs = sequence(gain, seed)
    rtl = rtl_steps(pairs, tmp_path)
    model = model_steps(pairs)
    assert not differences(pairs, rtl, model)

    # the sequence exercises what it claims: carries, both gears and a restart
    steps = [step for step, _, _ in model if step is not None]
    assert steps.count(1) >= 3 and steps.count(-1) >= 3
    assert sum(1 for k in range(1, len(model)) if model[k][2] and not model[k - 1][2]) >= 3


def test_comparison_catches_a_model_off_by_one(tmp_path, monkeypatch):
    pairs = sequence(72, 1)
    rtl = rtl_steps(pairs, tmp_path)
    monkeypatch.setattr(logic, "GEAR_PAIRS", logic.GEAR_PAIRS - 1)
    assert differences(pairs, rtl, model_steps(pairs))


def test_comparison_catches_a_swapped_sign(tmp_path):
    pairs = sequence(72, 1)
    rtl = rtl_steps(pairs, tmp_path)
    flipped = [(clear, restart, update, locked, gain, -error)
               for clear, restart, update, locked, gain, error in pairs]
    assert differences(pairs, rtl, model_steps(flipped))


def test_parse_rejects_missing_and_garbled_pairs():
    good = "pair 0 step 0 fraction 6144 active 0\npair 1 step -1 fraction 100 active 1\n"
    assert parse(good, 2) == [(0, 6144, False), (-1, 100, True)]
    with pytest.raises(ValueError):
        parse(good, 3)
    with pytest.raises(ValueError):
        parse(good.replace("pair 1 step -1", "pair 1 step x"), 2)
