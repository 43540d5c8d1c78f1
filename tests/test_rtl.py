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
LOOP = [MODEL, BENCHES / "tb_loop.sv"]
RESET = [MODEL, BENCHES / "tb_reset.sv"]

# CTRL presets: ENABLE | HOLD at coarse 6, fine 8 with a half period of 72
# fine positions, the same at coarse 6, fine 6 with 71 (two Gray bits and
# two fine loads from the reset codes), ENABLE alone at band 2, coarse 9,
# fine 13 with 60, and ENABLE | SEARCH
HELD = "32'h00488603"
HELD_TWO_BITS = "32'h00476603"
PRESET = "32'h003cd921"
SEARCH = "32'h00000005"


# -----------------------------------------------------------------------------
# Runner
# -----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the logic benches cannot run")
    return path


def run(tops, sources, folder, plusargs=(), parameters=None):
    """Compile and run testbench tops; (return code, output)."""
    design = sorted((ROOT / "rtl").glob("*.sv"))
    if not design:
        pytest.fail("no SystemVerilog sources in rtl/")

    image = Path(folder) / f"{tops[0]}.vvp"
    options = [f"-P{tops[0]}.{name}={value}" for name, value in (parameters or {}).items()]
    build = subprocess.run(
        [tool("iverilog"), "-g2012", f"-I{BENCHES}", "-o", str(image), *options,
         *[f"-s{top}" for top in tops], *map(str, design), *map(str, sources)],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr

    result = subprocess.run([tool("vvp"), "-n", str(image), *plusargs],
                            capture_output=True, text=True, cwd=folder, timeout=300)
    return result.returncode, result.stdout + result.stderr


def simulate(top, sources, folder, plusargs=(), parameters=None):
    """Compile and run one testbench, returning its output once it has passed."""
    code, output = run([top], sources, folder, plusargs, parameters)
    assert code == 0, output
    assert "FAIL" not in output, output
    assert "PASS" in output.splitlines(), output
    return output


def figure(output, name):
    found = re.findall(rf"^{re.escape(name)} = (-?\d+)$", output, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return int(found[0])


# -----------------------------------------------------------------------------
# Reset
# -----------------------------------------------------------------------------

def test_reset(tmp_path):
    output = simulate("tb_reset", RESET, tmp_path)
    assert figure(output, "reset_unknowns") == 0


@pytest.mark.parametrize("held", [HELD, HELD_TWO_BITS])
def test_reset_held_start(tmp_path, held):
    output = simulate("tb_reset", RESET, tmp_path, parameters={"CTRL_RESET": held})
    assert figure(output, "reset_unknowns") == 0


@pytest.mark.parametrize("skew", ["0.0", "2500.0", "5000.0", "7500.0"])
def test_reset_shortest_limit_at_bus_phases(tmp_path, skew):
    output = simulate("tb_reset", RESET, tmp_path,
                      parameters={"LIMIT_RESET": "3", "BUS_SKEW": skew})
    assert figure(output, "reset_unknowns") == 0


UNKNOWN_FINE = """`timescale 1ps/1fs
module planted;
    initial begin
        #60000;
        force tb_reset.fine = 4'bx;
        #10000;
        release tb_reset.fine;
    end
endmodule
"""

STUCK_EN = """`timescale 1ps/1fs
module planted;
    initial force tb_reset.en = 1'b0;
endmodule
"""


def test_reset_counts_unknown_outputs(tmp_path):
    planted = tmp_path / "planted.sv"
    planted.write_text(UNKNOWN_FINE)
    code, output = run(["tb_reset", "planted"], [*RESET, planted], tmp_path)
    assert code != 0, output
    assert figure(output, "reset_unknowns") > 0


def test_reset_times_out_without_en(tmp_path):
    planted = tmp_path / "planted.sv"
    planted.write_text(STUCK_EN)
    code, output = run(["tb_reset", "planted"], [*RESET, planted], tmp_path)
    assert code != 0, output
    assert "en not 1 after" in output
    assert figure(output, "reset_unknowns") == 0


# -----------------------------------------------------------------------------
# Encoder and loop
# -----------------------------------------------------------------------------

def test_encoder_sign(tmp_path):
    simulate("tb_encoder", [BENCHES / "tb_encoder.sv"], tmp_path)


def test_closed_loop(tmp_path):
    output = simulate("tb_loop", LOOP, tmp_path)
    pairs = figure(output, "lock_pairs")
    print(f"lock_pairs = {pairs}")
    assert 0 < pairs < 220


def test_band_search(tmp_path):
    output = simulate("tb_loop", LOOP, tmp_path, ["+search"])
    assert re.search(r"^third_band +locked", output, re.MULTILINE)
    assert re.search(r"^no_band +cause 1$", output, re.MULTILINE)
    assert re.search(r"^stuck +cause 2$", output, re.MULTILINE)
    assert re.search(r"^stuck_walk +cause 2$", output, re.MULTILINE)


def test_lock_window(tmp_path):
    output = simulate("tb_loop", LOOP, tmp_path, ["+window"])
    assert re.search(r"^window_3_codes +locked after 32 updates$", output, re.MULTILINE)
    assert re.search(r"^window_4_codes +never locked$", output, re.MULTILINE)


def test_enable_and_reference_loss(tmp_path):
    output = simulate("tb_loop", LOOP, tmp_path, ["+control"])
    assert re.search(r"^disable +parked", output, re.MULTILINE)
    assert re.search(r"^reference_loss +relocked", output, re.MULTILINE)


def test_phase_step(tmp_path):
    simulate("tb_loop", LOOP, tmp_path, ["+step"])


@pytest.mark.parametrize("held", [HELD, HELD_TWO_BITS])
def test_held_start(tmp_path, held):
    simulate("tb_loop", LOOP, tmp_path, ["+held"], {"CTRL_RESET": held})


@pytest.mark.parametrize("preset", [PRESET, SEARCH])
def test_preset_start(tmp_path, preset):
    simulate("tb_loop", LOOP, tmp_path, ["+preset"], {"CTRL_RESET": preset})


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
