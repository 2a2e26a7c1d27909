# =============================================================================
# test_model_simulation.py -- ngspice runs and their printed results
# =============================================================================

import os
import stat

import pytest

from model import simulation

LOG = """Circuit: * dark fixture
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
t_rst               =  4.000250e-05
vlo_release_mv = 402.983
sample 5 1.6 488.1
sample 10 1.3 488.2
t_cross_us = 99.835
t_cross_us = 99.9
"""


# ----------------------------------------------------------------- values and rows
def test_values_known_answer():
    values = simulation.read_values(LOG, ["vlo_release_mv", "t_rst"])
    assert values == {"vlo_release_mv": 402.983, "t_rst": pytest.approx(4.00025e-5)}


def test_last_printed_value_wins():
    assert simulation.read_values(LOG, ["t_cross_us"])["t_cross_us"] == 99.9
    swapped = LOG.replace("99.835", "first").replace("99.9", "99.835").replace("first", "99.9")
    assert simulation.read_values(swapped, ["t_cross_us"])["t_cross_us"] == 99.835


@pytest.mark.parametrize("text", ["", "other = 1\n", "t_cross_us = \n", "t_cross_us = abc\n", "t_cross_us = nan\n",
                                  "t_cross_us = inf\n"])
def test_missing_or_garbled_value_fails(text):
    with pytest.raises(simulation.SimulationError):
        simulation.read_values(text, ["t_cross_us"])


def test_rows_known_answer():
    assert simulation.read_rows(LOG, "sample", 3) == [[5.0, 1.6, 488.1], [10.0, 1.3, 488.2]]


@pytest.mark.parametrize("line", ["sample 5 1.6\n", "sample 5 1.6 488 1\n", "sample 5 x 488\n", "sample 5 nan 488\n"])
def test_garbled_row_fails(line):
    with pytest.raises(simulation.SimulationError):
        simulation.read_rows(LOG + line, "sample", 3)


@pytest.mark.parametrize("line", [
    "Error: measure  t_low  when(WHEN) : out of interval",
    " meas tran t_trip when v(trip)=0.9 rise=1 failed!",
    "Error: &gb_drop_v: no such variable.",
    "doAnalyses: TRAN:  Timestep too small; time = 4e-05",
    "tran simulation(s) aborted",
    "Warning: could not find a valid modelname",
])
def test_error_lines_fail(line):
    with pytest.raises(simulation.SimulationError):
        simulation.check_log(LOG + line + "\n")


def test_clean_log_passes():
    simulation.check_log(LOG)


# ----------------------------------------------------------------- decks
def test_deck_order(tmp_path):
    text = simulation.deck("dark fixture", "/h/header.spice", "/c/cells.spice", "R1 a 0 1k\n", {"cpd": 1e-11})
    assert text.splitlines() == ["* dark fixture", '.include "/h/header.spice"', '.include "/c/cells.spice"',
                                 ".param cpd = 1e-11", "R1 a 0 1k", ".end"]


def test_template_drops_title_and_end(tmp_path):
    path = tmp_path / "fixture.sp"
    path.write_text("* title\nR1 a 0 1k\n.END\n")
    assert simulation.template(str(path)) == "R1 a 0 1k"


def test_template_without_title_fails(tmp_path):
    path = tmp_path / "fixture.sp"
    path.write_text("R1 a 0 1k\n")
    with pytest.raises(simulation.SimulationError):
        simulation.template(str(path))


# ----------------------------------------------------------------- runs
def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_run_writes_deck_and_returns_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'test -f "$2" && echo "value = 2.5"\n')
    log = simulation.run(str(tmp_path / "runs"), "one", "* deck\n.end\n", {"afe.spice": "* afe\n"})
    assert simulation.read_values(log, ["value"]) == {"value": 2.5}
    assert (tmp_path / "runs" / "one" / "run.sp").read_text() == "* deck\n.end\n"
    assert (tmp_path / "runs" / "one" / "afe.spice").exists()


def test_run_that_exits_non_zero_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "value = 2.5"\nexit 1\n')
    with pytest.raises(simulation.SimulationError, match="exit code 1"):
        simulation.run(str(tmp_path), "one", "* deck\n")


def test_run_with_an_error_line_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "Error: unknown subckt: xdut"\n')
    with pytest.raises(simulation.SimulationError, match="unknown subckt"):
        simulation.run(str(tmp_path), "one", "* deck\n")


def test_run_all_fails_when_one_run_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'grep -q broken run.sp && exit 3\necho "value = 1"\n')
    decks = {"good": "* good\n", "bad": "* broken\n", "also_good": "* good\n"}
    with pytest.raises(simulation.SimulationError, match="bad"):
        simulation.run_all(str(tmp_path), decks)


def test_run_all_returns_every_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "value = $(wc -c < run.sp)"\n')
    logs = simulation.run_all(str(tmp_path), {"a": "* a\n", "bb": "* bbbb\n"})
    assert {name: simulation.read_values(log, ["value"])["value"] for name, log in logs.items()} == {"a": 4, "bb": 7}
