# =============================================================================
# test_model_bench.py -- model bench entry, code linearity and report
# =============================================================================

import os

import pytest

from model import bench, blocks, crossing, report

RUN = os.path.join(os.path.dirname(__file__), "cases", "model", "run")


def ideal(**changes):
    values = dict(cf=2e-12, c_sum=10e-12, r_s=0.0, r_on=0.0, gain=1e12, unity_hz=1e15, vlo=0.4,
                  vhi_samples=[(0.0, 0.9)], v_start=0.0, drift=0.0, trip_points=[(1e3, 0.0), (1e4, 0.0)])
    values.update(changes)
    return crossing.Parameters(**values)


# ----------------------------------------------------------------- currents
@pytest.mark.parametrize("text, currents", [("1e-9,2e-9", [1e-9, 2e-9]), (" 5e-9 ", [5e-9]), ("", []), (None, []),
                                            ("2e-8, 1e-9", [2e-8, 1e-9])])
def test_requested_currents(text, currents):
    assert bench.requested_currents(text) == currents


@pytest.mark.parametrize("text", ["1e-9,abc", "0", "-1e-9", "nan", "1e-9,,2e-9", "inf"])
def test_garbled_currents_fail(text):
    with pytest.raises(blocks.BlockError):
        bench.requested_currents(text)


def test_point_lines(capsys):
    bench.print_points(ideal(), [10e-9, 5e-9])
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["point 1e-08 99.5025 99", "point 5e-09 198.02 198"]


# ----------------------------------------------------------------- code linearity
def test_codes_are_the_floor_of_the_model():
    codes, error = bench.code_error(ideal())
    # 1 nA: 1000 us / 1.05 = 952.4 us, 20 nA: 1000 us / 20.05 = 49.9 us
    assert (codes[0], codes[-1]) == (952, 49)
    assert codes == [crossing.code(crossing.crossing_time(ideal(), i)) for i in bench.CODE_CURRENTS]
    # one step in 49 is 2 %, which the straight-line fit spreads a little
    assert 1.5 < error < 2.5


def test_constant_delay_bends_the_code_line():
    straight = bench.code_error(ideal())[1]
    bent = bench.code_error(ideal(trip_points=[(1e3, 5e-3), (1e4, 50e-3)]))[1]
    assert bent > 5.0 > straight


def test_zero_code_fails():
    with pytest.raises(blocks.BlockError):
        bench.code_error(ideal(r_s=60e6))


# ----------------------------------------------------------------- entry
def test_main_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_main_with_a_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main([]) == 1
    assert bench.main(["--code"]) == 1


def test_main_with_garbled_currents_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(RUN, "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("MODEL_CURRENTS", "1e-9,x")
    assert bench.main([]) == 1


# ----------------------------------------------------------------- report
def test_report_of_a_finished_run(capsys):
    assert report.main([RUN, "--current", "1e-8"]) == 0
    out = capsys.readouterr().out
    assert "crossing time" in out and "101.288" in out
    assert "CODE at 1 MHz" in out and " 101\n" in out
    assert "-0.209 %" in out


def test_report_without_a_current_fails():
    assert report.main([RUN, "--current", ""]) == 1


def test_report_of_a_missing_run_fails(tmp_path):
    assert report.main([str(tmp_path), "--current", "1e-8"]) == 1
