#!/usr/bin/env python3
# =============================================================================
# logic.py -- Icarus reset test of the loop logic
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from chosenedge import report  # noqa: E402

BENCHES = ROOT / "tests" / "rtl"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    design = sorted((ROOT / "rtl").glob("*.sv"))
    if not design:
        sys.exit("no SystemVerilog sources in rtl/")

    # Reset test
    image = folder / "tb_reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_reset", "-o", str(image), *map(str, design),
                    str(BENCHES / "ce_loop_model.sv"), str(BENCHES / "tb_reset.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "tb_reset.log").write_text(run.stdout + run.stderr)
    found = re.findall(r"^reset_unknowns = (\d+)$", run.stdout, re.MULTILINE)
    if len(found) != 1:
        sys.exit(f"the reset test printed reset_unknowns {len(found)} times (log {folder / 'tb_reset.log'})")
    report.note("reset test: tb_reset in Icarus, every output checked for x and z from reset on")
    report.figure("reset_unknowns", int(found[0]))


if __name__ == "__main__":
    main()
