# =============================================================================
# test_spice.py -- ngspice runner and log reading
# =============================================================================

from concurrent.futures import ThreadPoolExecutor

import pytest

from chosenedge import report, spice


# Log reading
def test_measures_read_from_log():
    log = "delay               =  2.500000e-11 targ=  1.0e-10 trig=  7.5e-11\nvdd_avg = -3.2e-05\n"
    measures = spice.parse_measures(log)
    assert measures["delay"] == pytest.approx(25e-12)
    assert measures["vdd_avg"] == pytest.approx(-3.2e-5)


def test_failed_measure_raises():
    with pytest.raises(spice.SimulationError):
        spice.parse_measures("delay = failed\n")


def test_fatal_lines_raise():
    for line in ("Error: unknown subckt: xdut", "doAnalyses: TRAN:  Timestep too small", "tran simulation(s) aborted"):
        with pytest.raises(spice.SimulationError):
            spice.check_log(f"ok\n{line}\n")
    spice.check_log("Note: No compatibility mode selected!\nTotal analysis time (seconds) = 1\n")


def test_cosim_reversal_kept_up_to_one_ps():
    log = ("ok\nError: time reversal (4.6712984e-08->4.671278302e-08) in Icarus Shim VPI!\n"
           "Error: time reversal (7.4206929e-08->7.420689707e-08) in Icarus Shim VPI!\n"
           "XSPICE 1.Error: time reversal (1.52514144e-07->1.525140725e-07) in Icarus Shim VPI!\n")
    reversals = spice.check_log(log)
    assert [round(r * 1e15, 1) for r in reversals] == [201.0, 31.9, 71.5]


def test_cosim_reversal_too_long_or_forward_raises():
    for line in ("Error: time reversal (4.6714e-08->4.6712e-08) in Icarus Shim VPI!",
                 "Error: time reversal (4.6712e-08->4.6714e-08) in Icarus Shim VPI!",
                 "Error: time reversal (x->4.6714e-08) in Icarus Shim VPI!",
                 "XSPICE 1.Error: time reversal (4.6714e-08->4.6712e-08) in Icarus Shim VPI!"):
        with pytest.raises(spice.SimulationError):
            spice.check_log(f"ok\n{line}\n")


def test_require_names_missing():
    result = spice.Result(log="", cpu_s=0.0, measures={"a": 1.0})
    assert spice.require(result, ["A"]) == {"A": 1.0}
    with pytest.raises(spice.SimulationError):
        spice.require(result, ["a", "b"])


def test_includes_need_signoff(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.includes()
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    header.write_text("* h\n")
    netlist.write_text("* n\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert spice.includes().splitlines() == [f".include {header}", f".include {netlist}"]


def test_run_resistor_divider(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 3k\nr2 b 0 1k\n.op\n.control\nrun\nprint v(b)\n.endc\n.end\n"
    result = spice.run(deck, tmp_path, "divider")
    assert result.measures["v(b)"] == pytest.approx(0.25)


def test_run_broken_deck_raises(tmp_path):
    deck = "broken\nv1 a 0 1\nx1 a b nosuchblock\n.op\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "broken")


# Figures
def test_figure_rejects_nan(capsys):
    report.figure("range_ps", 281.25)
    assert capsys.readouterr().out == "range_ps = 281.25\n"
    with pytest.raises(ValueError):
        report.figure("range_ps", float("nan"))


# Child CPU time
BURN = "import time\nstart = time.process_time()\nwhile time.process_time() - start < {seconds}:\n    pass\n"


def burn(tmp_path, name, seconds):
    return spice.run_child(["python3", "-c", BURN.format(seconds=seconds)], tmp_path, tmp_path / f"{name}.log")


@pytest.mark.parametrize("first, second", [(0.5, 1.5), (1.5, 0.5)])
def test_child_cpu_is_its_own_when_runs_go_side_by_side(tmp_path, first, second):
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(burn, tmp_path, "first", first), pool.submit(burn, tmp_path, "second", second)]
        results = [job.result() for job in jobs]
    for (code, cpu_s), seconds in zip(results, (first, second)):
        assert code == 0
        # The interpreter's own start and exit take up to about 0.25 s
        assert seconds <= cpu_s < seconds + 0.4


def test_child_exit_code_and_output_are_kept(tmp_path):
    code, _ = spice.run_child(["python3", "-c", "print('seen'); raise SystemExit(3)"], tmp_path, tmp_path / "out.log")
    assert code == 3
    assert (tmp_path / "out.log").read_text().strip() == "seen"


def test_missing_child_command_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.run_child(["no-such-simulator-here", "-b", "x.sp"], tmp_path, tmp_path / "x.log")
