# =============================================================================
# power.py -- DLL supply power at lock codes
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from chosenedge import div, line, loop, report, spice, waves
from loopmodel import bands

# -----------------------------------------------------------------------------
# Run plan
# -----------------------------------------------------------------------------
# The code flops and the tap-mux select latches start at the lock codes by
# initial conditions, so no load has to pass the synchroniser. At tt a
# two-cycle average that starts 2.15 ns in is already within 0.01 % of the
# steady one, so the window starts at 2.5 ns.

SETTLE_NS     = 2.5
CYCLE_NS      = div.DIVIDE * div.PERIOD_PS / 1000    # one detection, 8 reference periods
CYCLES        = 2        # the fewest whose halves can be compared
STEP_PS       = 1.0
SETTLED_SHARE = 1e-3     # largest difference of the two halves, over the average

# Lock codes: the band rule's band at this corner, coarse 8 (Gray 1100) and
# fine 7, both near the middle of their range.
LOCK_COARSE = 8
LOCK_FINE   = 7

PARENTS = ("ce_coarse_line", "ce_stdc", "ce_dll")


class PowerError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def lock_band(steps):
    """Band that the band rule keeps on the line's own steps, with the note that names it."""
    band = bands.kept_band(steps)
    return band, (f"band {band} of steps {', '.join(f'{step:.2f}' for step in steps)} ps; "
                  f"lock codes coarse {LOCK_COARSE}, fine {LOCK_FINE}")


def lock_codes(band):
    code = line.Code(band, LOCK_COARSE, LOCK_FINE).bits()
    codes = {"band0": code["b0"], "band1": code["b1"]}
    codes.update({f"coarse{k}": code[f"s{k}"] for k in range(4)})
    codes.update({f"fine{k}": code[f"f{k}"] for k in range(4)})
    codes.update({"en": 1, "swap": 0, "rst_n": 1, "load": 0})
    return codes


def code_sources(codes):
    lines = []
    for name, value in codes.items():
        level = "{vdd}" if value else "0"
        lines.append(f"V{name} {name}_src 0 {level}")
        lines.append(f"X{name}_drive {name}_src {name} vdd_bench 0 div_bench_driver")
    return "\n".join(lines) + "\n"


def start_states(band, vdd):
    """Code flops and select latches at the lock codes, as a load there leaves them."""
    return (loop.retime_states(line.Code(band, LOCK_COARSE, LOCK_FINE), vdd) + "\n"
            + loop.latch_states(LOCK_COARSE, vdd) + "\n")


def latch_pairs():
    """Select and complement net of every tap-mux select latch, by (level, pair)."""
    return {(level, pair): loop.latch_nodes(level, pair, "xdll.xmux")
            for level, count in enumerate(line.PAIR_COUNTS) for pair in range(count)}


CODE_PROBES = {bit: f"xdll.q{bit}" for bit in line.CODE_BITS}


def probes():
    return (["i(vdd)", "v(fb)", "v(clk_logic)"]
            + [f"v({net})" for net in CODE_PROBES.values()]
            + [f"v({net})" for nets in latch_pairs().values() for net in nets])


def build_deck(stop_ns, band, vdd):
    parents = "".join(f".include {spice.circuit(name)}\n" for name in PARENTS)
    arbs = " ".join(f"arb{k}" for k in range(8))
    codes = "band0 band1 coarse0 coarse1 coarse2 coarse3 fine0 fine1 fine2 fine3"
    loads = "\n".join(f"Xarb_load{k} arb{k} vdd_bench 0 div_bench_gate" for k in range(8))
    logic_loads = "\n".join(f"X{name}_load{k} {name} vdd_bench 0 div_bench_gate"
                            for name in ("clk_free", "clk_logic") for k in range(4))
    # clock_pwl leaves out the period before its own stop, so the source is
    # made longer than the run. A window without its last edges reads low.
    clock_stop_ps = (stop_ns + 2 * CYCLE_NS) * 1000
    return ("* chosenedge power at lock codes\n"
            + spice.includes()
            + parents
            + div.BENCH_PARTS
            + div.SUPPLY
            + "Vtree vdd_tree 0 pwl(0 0 200p {vdd})\n"
            + "Vbench vdd_bench 0 pwl(0 0 200p {vdd})\n"
            + f"Vref_src ref_src 0 {div.clock_pwl(400.0, clock_stop_ps)}\n"
            + "Xref_drive ref_src ref vdd_bench 0 div_bench_driver\n"
            + code_sources(lock_codes(band))
            + f"Xdll ref fb en rst_n clk_out clk_free clk_logic {arbs} swap {codes} load vdd 0 ce_dll\n"
            + "Xtree clk_out fb leaf vdd_tree 0 ce_tree_replica\n"
            + loads + "\n" + logic_loads + "\n"
            + start_states(band, vdd)
            + ".options method=trap\n"
            + ".control\n"
            + f"tran {STEP_PS:g}p {stop_ns:g}n 0 {STEP_PS:g}p uic\n"
            + "set wr_singlescale\nset wr_vecnames\n"
            + "wrdata power.dat " + " ".join(probes()) + "\n"
            + ".endc\n.end\n")


# -----------------------------------------------------------------------------
# Checks and the average
# -----------------------------------------------------------------------------

def count_rises(rises, start, stop):
    rises = np.asarray(rises, dtype=float)
    return int(np.count_nonzero((rises >= start) & (rises < stop)))


def check_rate(name, t, v, vdd, start, stop, expected):
    """The net must rise exactly expected times in [start, stop)."""
    rises, _ = div.edges(t, v, vdd)
    found = count_rises(rises, start, stop)
    if found != expected:
        raise PowerError(f"{name} rises {found} times in the window, not {expected}")


def check_codes(t, code_waves, latch_waves, code, vdd, start, stop):
    """Code flops hold code through the window and every select latch holds it at both ends."""
    t = np.asarray(t, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise PowerError("the window holds no samples")
    segments = line.code_segments(t[inside], {bit: np.asarray(wave)[inside] for bit, wave in code_waves.items()},
                                  vdd)
    held = [segment[2] for segment in segments]
    if held != [code]:
        raise PowerError(f"code flops hold {held} in the window, not {code}")
    for time in (start, stop):
        states = {key: (np.interp(time, t, select), np.interp(time, t, complement))
                  for key, (select, complement) in latch_waves.items()}
        wrong = line.latch_errors(states, code, vdd)
        if wrong:
            level, pair = wrong[0][:2]
            raise PowerError(f"select latch of level {level} pair {pair} does not hold coarse {code.coarse} "
                             f"at {time * 1e9:.3f} ns")


def settled_power(t, current, vdd, start, stop):
    """Average power over [start, stop), with each half's average; the halves must agree."""
    middle = (start + stop) / 2
    total = div.average_power(t, current, vdd, start, stop)
    halves = (div.average_power(t, current, vdd, start, middle), div.average_power(t, current, vdd, middle, stop))
    if not total > 0:
        raise PowerError(f"average power {total} W is not positive")
    if abs(halves[0] - halves[1]) > SETTLED_SHARE * total:
        raise PowerError(f"halves of the window differ: {halves[0] * 1e6:.2f} and {halves[1] * 1e6:.2f} uW")
    return total, halves


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/power"))
    vdd = line.vdd_now()
    stop_ns = SETTLE_NS + CYCLES * CYCLE_NS
    start, stop = SETTLE_NS * 1e-9, stop_ns * 1e-9

    # Band of the band rule, from the line's own steps at this corner
    # The step runs go one at a time to keep the bench on one core.
    step_cpu_s = sum(spice.run(*job).cpu_s for job in line.step_jobs(folder))
    steps = line.steps_from(folder, vdd)
    band, text = lock_band(steps)
    report.note(text)

    result = spice.run(build_deck(stop_ns, band, vdd), folder, "power")
    signals = waves.read_wrdata(folder / "power.dat", probes())
    t = signals["i(vdd)"][0]

    # Output at the reference rate and one detection each cycle
    check_rate("the tree output", *signals["v(fb)"], vdd, start, stop, CYCLES * div.DIVIDE)
    check_rate("clk_logic", *signals["v(clk_logic)"], vdd, start, stop, CYCLES)

    # Codes held at the lock codes
    code_waves = {bit: signals[f"v({net})"][1] for bit, net in CODE_PROBES.items()}
    latch_waves = {key: (signals[f"v({select})"][1], signals[f"v({complement})"][1])
                   for key, (select, complement) in latch_pairs().items()}
    check_codes(t, code_waves, latch_waves, line.Code(band, LOCK_COARSE, LOCK_FINE), vdd, start, stop)

    # Average
    # Drivers and loads sit on a bench supply and the tree on its own, so the
    # core supply carries the power row's blocks alone.
    total, halves = settled_power(t, signals["i(vdd)"][1], vdd, start, stop)
    report.note(f"power deck, ce_dll at lock codes, {CYCLES} detection cycles from {SETTLE_NS:g} ns "
                f"(halves {halves[0] * 1e6:.2f} and {halves[1] * 1e6:.2f} uW), "
                f"corner {os.environ.get('SIGNOFF_CORNER')}")
    report.note(f"CPU: band steps {step_cpu_s:.1f} s, power deck {result.cpu_s:.1f} s")
    report.figure("total_uw", total * 1e6)
    report.figure("band", band)
    report.figure("cpu_s", result.cpu_s + step_cpu_s)


if __name__ == "__main__":
    main()
