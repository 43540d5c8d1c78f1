#!/usr/bin/env python3
# =============================================================================
# logic.py -- self-checking cases and reset test of the loop logic
# =============================================================================

import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from chosenedge import report  # noqa: E402

BENCHES = ROOT / "tests" / "rtl"
HARNESS = ROOT / "tests" / "logic"
CASES   = ROOT / "tests" / "cases"
TOP     = "logic_top"


# -----------------------------------------------------------------------------
# Cases around the plant
# -----------------------------------------------------------------------------

def cocotb_environment():
    try:
        import cocotb_tools.config
        import find_libpython
    except ImportError as problem:
        sys.exit(f"cocotb is not installed for {sys.executable}: {problem}")
    libpython = find_libpython.find_libpython()
    if libpython is None:
        sys.exit("no libpython for cocotb")
    environment = dict(os.environ)
    environment.update({
        "COCOTB_TOPLEVEL": TOP,
        "COCOTB_TEST_MODULES": "logic_cases",
        "TOPLEVEL_LANG": "verilog",
        "COCOTB_RANDOM_SEED": "1",
        "PYTHONPATH": os.pathsep.join([str(HARNESS), str(ROOT), *sys.path]),
        "PYGPI_PYTHON_BIN": sys.executable,
        "GPI_USERS": ";".join([libpython, cocotb_tools.config.pygpi_entry_point()]),
    })
    return environment, cocotb_tools.config.lib_entry("vpi", "icarus")


def read_result(path):
    """A case's result, or None when it is missing or garbled."""
    try:
        result = json.loads(Path(path).read_text())
        counts = [result[key] for key in ("failures", "checks", "loads", "cycles")]
        lines = [result[key] for key in ("notes", "messages")]
    except (OSError, ValueError, KeyError, TypeError):
        return None
    if not all(type(count) is int and count >= 0 for count in counts):
        return None
    if not all(isinstance(entry, list) and all(isinstance(line, str) for line in entry) for entry in lines):
        return None
    return result


def run_case(path, image, folder, environment, vpi):
    """Failures of one case; a case that does not finish counts as one."""
    name = path.stem
    result_path = folder / f"{name}.json"
    result_path.unlink(missing_ok=True)
    environment = dict(environment, LOGIC_CASE=str(path), LOGIC_RESULT=str(result_path),
                       COCOTB_RESULTS_FILE=str(folder / f"{name}.xml"))
    run = subprocess.run(["vvp", "-m", vpi, str(image)], cwd=folder, env=environment,
                         capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(run.stdout + run.stderr)

    result = read_result(result_path)
    if result is None:
        report.note(f"{name}: FAIL, the case did not finish (log {log})")
        tail = [line for line in (run.stdout + run.stderr).splitlines() if line.strip()][-6:]
        report.note("\n".join(f"  {line}" for line in tail))
        return 1
    failures = result["failures"]
    checks = result["checks"]
    if run.returncode != 0:
        report.note(f"{name}: FAIL, the simulator exited with {run.returncode} (log {log})")
        failures += 1
    if checks == 0:
        report.note(f"{name}: FAIL, no checks were made")
        failures += 1

    verdict = "pass" if failures == 0 else f"FAIL, {failures} failed"
    report.note(f"{name}: {verdict} of {checks} checks over {result['cycles']} clk_logic cycles "
                f"and {result['loads']} loads")
    for line in result["notes"]:
        report.note(f"  {line}")
    for line in result["messages"]:
        report.note(f"  failed at {line}")
    return failures


def logic_cases(folder, design):
    cases = sorted(CASES.glob("logic_*.json"))
    if not cases:
        sys.exit(f"no logic cases in {CASES}")

    image = folder / f"{TOP}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), *map(str, design),
                            str(HARNESS / f"{TOP}.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        (folder / f"{TOP}.build.log").write_text(build.stdout + build.stderr)
        report.note(f"the logic harness does not compile, so none of the {len(cases)} cases ran:")
        report.note(build.stdout + build.stderr)
        return len(cases)

    environment, vpi = cocotb_environment()
    return sum(run_case(path, image, folder, environment, vpi) for path in cases)


# -----------------------------------------------------------------------------
# Reset test
# -----------------------------------------------------------------------------

def reset_test(folder, design):
    model = [BENCHES / "ce_loop_model.sv"] if (BENCHES / "ce_loop_model.sv").exists() else []
    image = folder / "tb_reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", f"-I{BENCHES}", "-s", "tb_reset", "-o", str(image), *map(str, design),
                            *map(str, model), str(BENCHES / "tb_reset.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        sys.exit(f"the reset test does not compile:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "tb_reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"the reset test exited with {run.returncode} (log {folder / 'tb_reset.log'})")
    found = re.findall(r"^reset_unknowns = (\d+)$", run.stdout, re.MULTILINE)
    if len(found) != 1:
        sys.exit(f"the reset test printed reset_unknowns {len(found)} times (log {folder / 'tb_reset.log'})")
    return int(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    design = sorted((ROOT / "rtl").glob("*.sv"))
    if not design:
        sys.exit("no SystemVerilog sources in rtl/")

    failures = logic_cases(folder, design)
    report.figure("failures", failures)

    unknowns = reset_test(folder, design)
    report.note("reset test: tb_reset in Icarus, every output checked for x and z from reset on")
    report.figure("reset_unknowns", unknowns)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report.note(f"simulator CPU time {usage.ru_utime + usage.ru_stime:.1f} s")


if __name__ == "__main__":
    main()
