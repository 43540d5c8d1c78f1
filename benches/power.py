# =============================================================================
# power.py -- DLL supply power at lock codes
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from chosenedge import div, line, report, spice, waves

# -----------------------------------------------------------------------------
# Run plan (ns)
# -----------------------------------------------------------------------------
# The codes reach the retime flops on one load toggle, which must pass the
# two-flop synchroniser before the line settles at its lock codes.

LOAD_TOGGLE = 2.0
SETTLE      = 6.0
AVERAGE     = 8.0
STEP_PS     = 1.0

# Lock codes: the band rule's band at this corner, coarse 8 (Gray 1100) and
# fine 7, both near the middle of their range.
LOCK_COARSE = 8
LOCK_FINE   = 7


def lock_codes(band):
    code = line.Code(band, LOCK_COARSE, LOCK_FINE).bits()
    codes = {"band0": code["b0"], "band1": code["b1"]}
    codes.update({f"coarse{k}": code[f"s{k}"] for k in range(4)})
    codes.update({f"fine{k}": code[f"f{k}"] for k in range(4)})
    # rst_n stays inactive: the codes reach the flops on the load toggle
    codes.update({"en": 1, "swap": 0, "rst_n": 1})
    return codes


PARENTS = ("ce_coarse_line", "ce_stdc", "ce_dll")


def code_sources(codes):
    lines = []
    for name, value in codes.items():
        level = "{vdd}" if value else "0"
        lines.append(f"V{name} {name}_src 0 pwl(0 0 200p {level})")
        lines.append(f"X{name}_drive {name}_src {name} vdd_bench 0 div_bench_driver")
    lines.append(f"Vload load_src 0 {div.level_pwl([LOAD_TOGGLE * 1000])}")
    lines.append("Xload_drive load_src load vdd_bench 0 div_bench_driver")
    return "\n".join(lines) + "\n"


def build_deck(stop_ns, lock):
    parents = "".join(f".include {spice.circuit(name)}\n" for name in PARENTS)
    arbs = " ".join(f"arb{k}" for k in range(8))
    codes = "band0 band1 coarse0 coarse1 coarse2 coarse3 fine0 fine1 fine2 fine3"
    loads = "\n".join(f"Xarb_load{k} arb{k} vdd_bench 0 div_bench_gate" for k in range(8))
    logic_loads = "\n".join(f"X{name}_load{k} {name} vdd_bench 0 div_bench_gate"
                            for name in ("clk_free", "clk_logic") for k in range(4))
    return ("* chosenedge power at lock codes\n"
            + spice.includes()
            + parents
            + div.BENCH_PARTS
            + div.SUPPLY
            + "Vtree vdd_tree 0 pwl(0 0 200p {vdd})\n"
            + "Vbench vdd_bench 0 pwl(0 0 200p {vdd})\n"
            + f"Vref_src ref_src 0 {div.clock_pwl(400.0, stop_ns * 1000)}\n"
            + "Xref_drive ref_src ref vdd_bench 0 div_bench_driver\n"
            + code_sources(lock)
            + f"Xdll ref fb en rst_n clk_out clk_free clk_logic {arbs} swap {codes} load vdd 0 ce_dll\n"
            + "Xtree clk_out fb leaf vdd_tree 0 ce_tree_replica\n"
            + loads + "\n" + logic_loads + "\n"
            + ".options method=trap\n"
            + ".control\n"
            + f"tran {STEP_PS:g}p {stop_ns:g}n 0 {STEP_PS:g}p uic\n"
            + "set wr_singlescale\nset wr_vecnames\n"
            + "wrdata power.dat i(vdd) v(clk_out) v(fb)\n"
            + ".endc\n.end\n")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/power"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    stop_ns = SETTLE + AVERAGE

    # Band of the band rule, from the line's own steps at this corner
    steps, step_cpu_s = line.band_steps(folder)
    band = line.choose_band(steps)
    report.note(f"band {band} of steps {', '.join(f'{step:.2f}' for step in steps)} ps; "
                f"lock codes coarse {LOCK_COARSE}, fine {LOCK_FINE}")

    result = spice.run(build_deck(stop_ns, lock_codes(band)), folder, "power")
    signals = waves.read_wrdata(folder / "power.dat", ["i(vdd)", "v(clk_out)", "v(fb)"])

    # The output must run at the reference rate, or the figure means nothing.
    rises, _ = div.edges(*signals["v(fb)"], vdd)
    rises = rises[rises > SETTLE * 1e-9]
    expected = AVERAGE * 1e3 / div.PERIOD_PS
    if abs(rises.size - expected) > 1:
        raise div.FrameError(f"tree output has {rises.size} rising edges in the window, not {expected:g}")

    # Average
    # Drivers and loads sit on a bench supply and the tree on its own, so the
    # core supply carries the power row's blocks alone.
    t, current = signals["i(vdd)"]
    total = div.average_power(t, current, vdd, SETTLE * 1e-9, stop_ns * 1e-9)
    report.note(f"power deck, ce_dll at lock codes, {AVERAGE:g} ns after {SETTLE:g} ns, "
                f"corner {os.environ.get('SIGNOFF_CORNER')}")
    report.figure("total_uw", total * 1e6)
    report.figure("band", band)
    report.figure("cpu_s", result.cpu_s + step_cpu_s)


if __name__ == "__main__":
    main()
