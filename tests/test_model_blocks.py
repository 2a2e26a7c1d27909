# =============================================================================
# test_model_blocks.py -- block-run readers and the parameters they give
# =============================================================================

import math
import os
import shutil

import pytest

from model import blocks, crossing, netlist, simulation

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
RUN   = os.path.join(CASES, "run")


def log(name):
    with open(os.path.join(RUN, "model", name, "run.log")) as handle:
        return handle.read()


def comparator_logs():
    return {name: log(name) for name in blocks.comparator_names()}


def flat_network():
    with open(os.path.join(CASES, "core_flat.spice")) as handle:
        return netlist.core_network(handle.read())


# ----------------------------------------------------------------- passives
def test_passives_known_answer():
    values = blocks.read_passives(log("passives"), flat_network())
    assert values == {"cf_units": pytest.approx(1.987e-12), "r_s": pytest.approx(1e6), "r_on": pytest.approx(1e4)}


@pytest.mark.parametrize("old, new", [("unit1_ff = 993.5\n", ""), ("r_s_kohm = 1000", "r_s_kohm = -1000"),
                                      ("r_on_kohm = 10", "r_on_kohm = ten")])
def test_bad_passives_fail(old, new):
    with pytest.raises((blocks.BlockError, simulation.SimulationError)):
        blocks.read_passives(log("passives").replace(old, new), flat_network())


def test_passives_deck_holds_the_listed_devices():
    text = blocks.passives_deck("/h.spice", "/c.spice", flat_network())
    lines = text.splitlines()
    assert "x1 unit0 0 sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66" in lines
    assert "x2 unit1 0 sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66" in lines
    assert "x4 rs1 rs0 0 sky130_fd_pr__res_high_po_0p35 l=300" in lines
    assert "x5 rs1 rs2 0 sky130_fd_pr__res_high_po_0p35 l=300" in lines
    assert "x6 rs3 rs2 0 sky130_fd_pr__res_high_po_0p35 l=262" in lines
    assert "Vrs_end rs3 0 dc 0.41" in lines
    assert any(line.startswith("x9 sw_out sw_gate sw_sum 0 sky130_fd_pr__nfet_01v8") for line in lines)
    assert sum(line.startswith("Vunit") for line in lines) == 2


# ----------------------------------------------------------------- dark run
def test_dark_line_leaves_out_the_settling():
    dark = blocks.read_dark(log("dark"))
    assert dark["vlo"] == pytest.approx(0.4)
    assert dark["v_start"] == pytest.approx(1.0e-3, abs=1e-9)
    assert dark["drift"] == pytest.approx(0.1, rel=1e-6)
    assert dark["vhi_samples"][0] == (pytest.approx(5e-6), pytest.approx(0.9))
    assert len(dark["vhi_samples"]) == 12


def test_dark_drift_sign_follows_vout():
    falling = log("dark")
    for t_us, value in [(30, 1.003), (40, 1.004), (60, 1.006), (80, 1.008), (100, 1.01), (120, 1.012),
                        (150, 1.015), (180, 1.018), (205, 1.0205)]:
        falling = falling.replace(f"sample {t_us} {value} ", f"sample {t_us} {2 - value:.4f} ")
    dark = blocks.read_dark(falling)
    assert dark["drift"] == pytest.approx(-0.1, rel=1e-6)
    assert dark["v_start"] == pytest.approx(1.0e-3, abs=1e-9)


@pytest.mark.parametrize("old, new", [("vlo_release_mv = 400\n", ""), ("sample 100 1.01 500", "sample 100 1.01"),
                                      ("sample 60 1.006 500", "sample 60 1.006 x")])
def test_bad_dark_run_fails(old, new):
    with pytest.raises((blocks.BlockError, simulation.SimulationError)):
        blocks.read_dark(log("dark").replace(old, new))


def test_dark_run_without_late_samples_fails():
    text = "\n".join(line for line in log("dark").splitlines()
                     if not line.startswith("sample") or float(line.split()[1]) < 60)
    with pytest.raises(blocks.BlockError):
        blocks.read_dark(text)


# ----------------------------------------------------------------- amplifier
def test_amplifier_known_answer():
    amplifier = blocks.read_amplifier(log("amplifier"))
    assert amplifier["gain"] == pytest.approx(1e4, rel=1e-9)
    assert amplifier["unity_hz"] == pytest.approx(1e6, rel=1e-6)


def test_amplifier_reads_only_the_low_band():
    # the 10 kHz line alone would give 0.67 MHz
    text = log("amplifier").replace("response 10000 -2e-4 0.015", "response 10000 -2e-4 0.03")
    assert blocks.read_amplifier(text)["unity_hz"] == pytest.approx(1e6, rel=1e-6)


@pytest.mark.parametrize("old, new", [
    ("vin_high_uv = 200", "vin_high_uv = 300"),            # input rises with VOUT
    ("vout_high_mv = 910", "vout_high_mv = 412"),          # VOUT did not move
    ("response 1000 1e-4 0.001", "response 1000 1e-4 0.002"),  # readings disagree
    ("response 316.228 1e-4 0.000316228", "response 316.228 1e-4 -0.000316228"),
    ("vin_low_uv = 250\n", ""),
    ("vlo_op_mv = 400.2\n", ""),
])
def test_bad_amplifier_run_fails(old, new):
    with pytest.raises((blocks.BlockError, simulation.SimulationError)):
        blocks.read_amplifier(log("amplifier").replace(old, new))


def test_amplifier_without_low_band_fails():
    text = "\n".join(line for line in log("amplifier").splitlines()
                     if not line.startswith("response") or float(line.split()[1]) > 2000)
    with pytest.raises(blocks.BlockError):
        blocks.read_amplifier(text)


# ----------------------------------------------------------------- comparator
VHI = [(0.0, 0.9), (300e-6, 0.9)]


def test_comparator_known_answer():
    points = blocks.read_comparator(comparator_logs(), VHI)
    assert [rate for rate, _ in points] == pytest.approx([0.5e3, 1e3, 2e3, 5e3, 10e3])
    assert [level for _, level in points] == pytest.approx([0.0105, 0.011, 0.012, 0.015, 0.020])


def test_comparator_order_does_not_matter():
    logs = comparator_logs()
    backwards = dict(reversed(list(logs.items())))
    assert blocks.read_comparator(backwards, VHI) == blocks.read_comparator(logs, VHI)


def test_comparator_level_is_taken_against_vhi_at_the_trip():
    # VHI 2 mV higher at the 5 mV/us trip (110 us) lowers that level by 2 mV only
    rising = [(0.0, 0.9), (100e-6, 0.9), (120e-6, 0.904), (300e-6, 0.904)]
    points = dict(blocks.read_comparator(comparator_logs(), rising))
    assert points[5e3] == pytest.approx(0.013)
    assert points[10e3] == pytest.approx(0.020)


@pytest.mark.parametrize("name, old, new", [
    ("comparator_5", "gb_drop_v = 0.06", "gb_drop_v = 0.9"),
    ("comparator_1", "slope_mv_us = 1", "slope_mv_us = -1"),
    ("comparator_2", "vout_line_mv = 912\n", ""),
    ("comparator_2", "slope_mv_us = 2", "slope_mv_us = 1"),
])
def test_bad_comparator_run_fails(name, old, new):
    logs = comparator_logs()
    logs[name] = logs[name].replace(old, new)
    with pytest.raises((blocks.BlockError, simulation.SimulationError)):
        blocks.read_comparator(logs, VHI)


def test_comparator_start_lands_100_mv_under_vhi():
    # an ideal integrator from the start level, stepped at t_switch
    cf, r_s, vlo, v_start, vhi = 2e-12, 1e6, 0.4, 1e-3, 0.9
    for slope in blocks.SLOPES:
        params = blocks.comparator_params(slope, cf, r_s, vlo, v_start, vhi)
        ramp = params["t_switch"] - blocks.RELEASE
        before = vlo + v_start + params["i_fast"] * (r_s + ramp / cf)
        after = before - (params["i_fast"] - params["i_test"]) * r_s
        assert after == pytest.approx(vhi - 0.1, abs=1e-9)
        assert params["i_test"] / cf == pytest.approx(slope)
        trip = params["t_switch"] + (vhi + 0.03 - after) / slope
        assert params["t_stop"] > trip


# ----------------------------------------------------------------- whole folder
def test_folder_gives_the_parameters():
    parameters, details = blocks.read_folder(os.path.join(RUN, "model"), os.path.join(RUN, "cells.spice"))
    assert parameters.cf == pytest.approx(2e-12, rel=1e-9)
    assert details["coupling"] == pytest.approx(13e-15, rel=1e-9)
    assert parameters.c_sum == pytest.approx(10.0055e-12, rel=1e-9)
    assert parameters.r_s == pytest.approx(1e6) and parameters.r_on == pytest.approx(1e4)
    assert parameters.gain == pytest.approx(1e4) and parameters.unity_hz == pytest.approx(1e6)
    assert parameters.v_start == pytest.approx(1e-3) and parameters.drift == pytest.approx(0.1)


def test_folder_crossing_by_hand():
    parameters, _ = blocks.read_folder(os.path.join(RUN, "model"), os.path.join(RUN, "cells.spice"))
    epsilon = (1 + 10.0055 / 2) / 1e4
    cf_eff = 2e-12 * (1 + epsilon)
    total = 10e-9 + 50e-12 + 0.1 * cf_eff
    ramp = cf_eff * (0.5 + 0.010 - 0.001) / total
    lag = (1 + 10.0055 / 2) / (2 * math.pi * 1e6) / (1 + epsilon)
    advance = 1.01e6 * 2e-12 / (1 + epsilon)
    result = crossing.crossing(parameters, 10e-9)
    assert result.time == pytest.approx(ramp + lag + 1e-6 - advance, rel=1e-9)
    assert result.time == pytest.approx(101.292e-6, rel=1e-4)


def test_folder_with_the_bias_off_fails(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    path = copy / "model" / "amplifier" / "run.log"
    path.write_text(path.read_text().replace("vlo_op_mv = 400.2", "vlo_op_mv = 0.02"))
    with pytest.raises(blocks.BlockError, match="VLO"):
        blocks.read_folder(str(copy / "model"), str(copy / "cells.spice"))


def test_folder_with_a_missing_run_fails(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    os.remove(copy / "model" / "comparator_2" / "run.log")
    with pytest.raises(OSError):
        blocks.read_folder(str(copy / "model"), str(copy / "cells.spice"))


def test_folder_with_a_failed_measure_fails(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    path = copy / "model" / "dark" / "run.log"
    path.write_text(path.read_text() + " meas tran t_rst when v(rst)=0.9 fall=1 failed!\n")
    with pytest.raises(simulation.SimulationError):
        blocks.read_folder(str(copy / "model"), str(copy / "cells.spice"))


# ----------------------------------------------------------------- front end level
def test_front_end_level_has_no_include():
    text = blocks.front_end_level()
    assert ".subckt pleolum_afe" in text
    assert ".include" not in text.lower()
    assert "pleolum_core" in text
