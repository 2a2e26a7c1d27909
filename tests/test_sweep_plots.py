# =============================================================================
# test_sweep_plots.py -- datasheet plots from sweep records
# =============================================================================

import math
import os

import pytest
from PIL import Image

from model import plots, sweep

PNGS = ("sweep_linearity.png", "sweep_mismatch.png", "sweep_temperature.png", "sweep_wake.png")


def write_results(folder, model=True):
    values = sweep.currents(20)
    rows = []
    for corner, delay in (("slow", 1.0), ("typical", 0.5)):
        for current in values:
            time_us = 100.0 * 10e-9 / current + delay
            rows.append({"corner": corner, "current_a": current, "t_transistor_us": time_us,
                         "t_model_us": time_us if model else None, "error_transistor_pct": 0.1,
                         "error_model_pct": 0.2 if model else None, "status": "ok"})
    sweep.write_csv(str(folder / "linearity.csv"), ["test"], sweep.LINEARITY_COLUMNS, rows)

    samples = [{"sample": k, "t_cross_us": 200 + 2 * math.sin(k), "dv_mv": 431, "status": "ok"} for k in range(1, 61)]
    sweep.write_csv(str(folder / "mismatch.csv"), ["test"], sweep.MISMATCH_COLUMNS, samples)

    temperatures = [{"vdd_v": vdd, "temp_c": t, "t_cross_us": 0.33 * (t + 273.15), "ptat_us": 0.33 * (t + 273.15),
                     "status": "ok"} for vdd in (1.5, 1.95) for t in range(0, 80, 10)]
    sweep.write_csv(str(folder / "temperature.csv"), ["test"], sweep.TEMPERATURE_COLUMNS, temperatures)

    wake = [{"ramp_s": ramp, "time_from_pd_us": t, "bias_error_pct": 100 * math.exp(-max(t, 0) / 5),
             "rst_v": 1.8 if t < 34 else 0.0} for ramp in (1e-5, 1e-3) for t in range(-10, 141)]
    sweep.write_csv(str(folder / "wake.csv"), ["test"], sweep.WAKE_COLUMNS, wake)


def test_every_plot_is_small_and_sized(tmp_path):
    write_results(tmp_path)
    assert plots.main(["--results", str(tmp_path), "--out", str(tmp_path)]) == 0
    for name in PNGS:
        path = tmp_path / name
        assert os.path.getsize(path) < 100_000
        assert Image.open(path).size == (800, 500)


def test_linearity_without_model_columns(tmp_path):
    write_results(tmp_path, model=False)
    plots.plot_linearity(str(tmp_path), str(tmp_path))
    assert (tmp_path / "sweep_linearity.png").exists()


def test_missing_record_fails(tmp_path, capsys):
    write_results(tmp_path)
    os.remove(tmp_path / "wake.csv")
    assert plots.main(["--results", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "wake" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path):
    write_results(tmp_path)
    text = (tmp_path / "temperature.csv").read_text().replace("1.95,10,", "1.95,ten,")
    (tmp_path / "temperature.csv").write_text(text)
    with pytest.raises(sweep.SweepError):
        plots.plot_temperature(str(tmp_path), str(tmp_path))
    (tmp_path / "wake.csv").write_text("ramp_s,time_from_pd_us\n1e-5,0\n")
    with pytest.raises(sweep.SweepError):
        plots.plot_wake(str(tmp_path), str(tmp_path))


def test_records_without_data_fail(tmp_path):
    write_results(tmp_path)
    sweep.write_csv(str(tmp_path / "mismatch.csv"), [], sweep.MISMATCH_COLUMNS,
                    [{"sample": 1, "status": "failed: no run folder"}])
    with pytest.raises(sweep.SweepError):
        plots.plot_mismatch(str(tmp_path), str(tmp_path))
    sweep.write_csv(str(tmp_path / "linearity.csv"), [], sweep.LINEARITY_COLUMNS,
                    [{"corner": "slow", "status": "failed: no run folder"}])
    with pytest.raises(sweep.SweepError):
        plots.plot_linearity(str(tmp_path), str(tmp_path))
