# =============================================================================
# spice.py -- ngspice runs for the chosenedge benches
# =============================================================================

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Lines of an ngspice log that void a run
FATAL = re.compile(
    r"^\s*(error\b|.*\berror:|.*timestep too small|.*singular matrix|.*aborted|.*simulation\(s\) aborted"
    r"|.*no such vector|.*could not find|.*unknown (model|subckt|parameter)|.*fatal error)",
    re.IGNORECASE,
)
MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*(?:\([\w.,]+\))?)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
FAILED_MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*(?:\([\w.,]+\))?)\s*=?\s*failed", re.IGNORECASE)

# d_cosim's Icarus shim reports, as an error line, an analog time point that ngspice rejected after the Verilog had
# run to it: the Verilog keeps its time, so its input edges after that point reach it up to (from - to) late. The run
# goes on. A step back of at most one picosecond is kept as a note (the loop bench compares every analog decision
# with the logic's recorded input); a longer one voids the run.
# ngspice's two output streams can share a log line, as in "XSPICE 1.Error: time reversal (...)".
COSIM_REVERSAL = re.compile(r"error:\s*time reversal \(([-+\d.eE]+)->([-+\d.eE]+)\) in Icarus Shim VPI!?\s*$",
                            re.IGNORECASE)
COSIM_REVERSAL_LIMIT_S = 1e-12


class SimulationError(RuntimeError):
    pass


@dataclass
class Result:
    log: str
    cpu_s: float
    measures: dict = field(default_factory=dict)
    reversals_s: list = field(default_factory=list)


def includes():
    """The corner's header and leaf netlist, as .include lines."""
    lines = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(key)
        if not path:
            raise SimulationError(f"{key} is not set: run the bench through signoff")
        if not Path(path).is_file():
            raise SimulationError(f"{key} names a missing file: {path}")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def circuit(name):
    """Path of a block's netlist, for the parents that the leaf netlist leaves out."""
    path = ROOT / "circuits" / f"{name}.sp"
    if not path.is_file():
        raise SimulationError(f"no netlist for {name} at {path}")
    return path


def junction(fins):
    """Junction areas and perimeters of a device of fins, by the rule of circuits/ce_junction.sp."""
    return f"asej={{{fins}*ajfin}} adej={{{fins}*ajfin}} psej={{{fins}*pjfin}} pdej={{{fins}*pjfin}}"


def parse_measures(log):
    """Every 'name = number' line of a log; raises on a failed measure."""
    measures = {}
    for line in log.splitlines():
        failed = FAILED_MEASURE.match(line)
        if failed:
            raise SimulationError(f"measure {failed.group(1)} failed")
        found = MEASURE.match(line)
        if found:
            measures[found.group(1).lower()] = float(found.group(2))
    return measures


def check_log(log):
    """Raises on a line that voids the run; returns the d_cosim time reversals (seconds) that it keeps."""
    reversals = []
    for line in log.splitlines():
        reversal = COSIM_REVERSAL.search(line)
        if reversal:
            step_back = float(reversal.group(1)) - float(reversal.group(2))
            if not 0 < step_back <= COSIM_REVERSAL_LIMIT_S:
                raise SimulationError(f"ngspice: {line.strip()} (step back {step_back * 1e12:.3f} ps, "
                                      f"more than {COSIM_REVERSAL_LIMIT_S * 1e12:.0f} ps or not a step back)")
            reversals.append(step_back)
            continue
        if FATAL.match(line):
            raise SimulationError(f"ngspice: {line.strip()}")
    return reversals


def run_child(command, folder, log_path):
    """Run command in folder with its output in log_path; returns its exit code and the CPU seconds of that process.

    The CPU time is taken from the child's own resource usage, because runs
    go side by side in threads and the process-wide child times would mix them."""
    with open(log_path, "wb") as log:
        process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run(deck, folder, name):
    """Write deck to folder/name.sp, run ngspice in batch mode there, return its Result."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)

    code, cpu_s = run_child(["ngspice", "-b", deck_path.name], folder, log_path)
    log = log_path.read_bytes().decode(errors="replace")
    if code != 0:
        raise SimulationError(f"ngspice exited with {code} on {deck_path} (log {log_path})")
    reversals = check_log(log)
    return Result(log=log, cpu_s=cpu_s, measures=parse_measures(log), reversals_s=reversals)


def require(result, names):
    """The named measures of a run; raises if one is missing."""
    missing = [name for name in names if name.lower() not in result.measures]
    if missing:
        raise SimulationError(f"measures missing from the run: {', '.join(missing)}")
    return {name: result.measures[name.lower()] for name in names}
