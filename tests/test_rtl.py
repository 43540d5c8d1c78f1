# =============================================================================
# test_rtl.py -- Icarus testbenches of the loop logic
# =============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "tests" / "rtl"
MODEL = BENCHES / "ce_loop_model.sv"


# -----------------------------------------------------------------------------
# Runner
# -----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the logic benches cannot run")
    return path


def simulate(top, sources, folder, plusargs=()):
    """Compile and run one testbench, returning its output once it has passed."""
    design = sorted((ROOT / "rtl").glob("*.sv"))
    if not design:
        pytest.fail("no SystemVerilog sources in rtl/")

    image = Path(folder) / f"{top}.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), "-s", top,
         *map(str, design), *map(str, sources)],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run([tool("vvp"), "-n", str(image), *plusargs],
                         capture_output=True, text=True, cwd=folder)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "FAIL" not in output, output
    assert "PASS" in output.splitlines(), output
    return output


def figure(output, name):
    found = re.findall(rf"^{re.escape(name)} = (-?\d+)$", output, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return int(found[0])


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

def test_reset(tmp_path):
    output = simulate("tb_reset", [MODEL, BENCHES / "tb_reset.sv"], tmp_path)
    assert figure(output, "reset_unknowns") == 0


def test_encoder_sign(tmp_path):
    simulate("tb_encoder", [BENCHES / "tb_encoder.sv"], tmp_path)


def test_closed_loop(tmp_path):
    output = simulate("tb_loop", [MODEL, BENCHES / "tb_loop.sv"], tmp_path)
    pairs = figure(output, "lock_pairs")
    print(f"lock_pairs = {pairs}")
    assert 0 < pairs < 400


def test_phase_step(tmp_path):
    simulate("tb_loop", [MODEL, BENCHES / "tb_loop.sv"], tmp_path, ["+step"])


# -----------------------------------------------------------------------------
# The runner itself
# -----------------------------------------------------------------------------

BROKEN = """`timescale 1ps/1fs
module tb_broken;
    initial begin
        $display("FAIL: planted");
        $display("PASS");
        $finish;
    end
endmodule
"""

SILENT = """`timescale 1ps/1fs
module tb_silent;
    initial $finish;
endmodule
"""


@pytest.mark.parametrize("top, text", [("tb_broken", BROKEN), ("tb_silent", SILENT)])
def test_runner_rejects_failure(tmp_path, top, text):
    bench = tmp_path / f"{top}.sv"
    bench.write_text(text)
    with pytest.raises(AssertionError):
        simulate(top, [bench], tmp_path)


def test_runner_needs_icarus(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(pytest.fail.Exception):
        simulate("tb_encoder", [BENCHES / "tb_encoder.sv"], tmp_path)


def test_figure_must_be_printed_once():
    assert figure("lock_pairs = 54\n", "lock_pairs") == 54
    with pytest.raises(AssertionError):
        figure("lock_pairs = 54\nlock_pairs = 55\n", "lock_pairs")
    with pytest.raises(AssertionError):
        figure("lock_pairs = many\n", "lock_pairs")
