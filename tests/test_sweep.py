# =============================================================================
# test_sweep.py -- measurements and records of the long sweeps
# =============================================================================

import math
import os
import shutil

import pytest

from model import linearity, sweep

CASES = os.path.join(os.path.dirname(__file__), "cases", "sweep")


def case(name):
    return os.path.join(CASES, name)


def crossing_us(current, delay_us=0.0):
    return 100.0 * 10e-9 / current + delay_us


# ----------------------------------------------------------------- run logs
def test_figures_of_a_conversion_log():
    with open(case("conversion_run.log")) as handle:
        figures = sweep.read_figures(handle)
    assert figures["t_cross_us"] == pytest.approx(50.1471)
    assert figures["code"] == 50
    assert figures["iph_a"] == pytest.approx(2e-8)
    assert figures["t_rst_fall"] == pytest.approx(3.950582e-05)


def test_dark_log_has_a_code_and_no_crossing():
    with open(case("dark_run.log")) as handle:
        figures = sweep.read_figures(handle)
    assert figures["code"] == 4095
    assert "t_cross_us" not in figures


def test_empty_and_nan_figures_count_as_missing():
    with open(case("broken_run.log")) as handle:
        figures = sweep.read_figures(handle)
    assert "code" not in figures
    assert "t_cross_us" not in figures
    run = sweep.Run({}, "x", figures)
    assert run.status(("t_cross_us", "code")) == "failed: no t_cross_us, code"
    assert sweep.Run({}, "x", figures, general="signoff said so").status(("code",)).endswith("(signoff said so)")


def test_run_status():
    assert sweep.Run({}, "x", {"code": 50.0}).status(("code",)) == "ok"
    assert sweep.Run({}, "x", {"code": 50.0}, error="ngspice: Error").status(("code",)) == "failed: ngspice: Error"


def test_model_points():
    with open(case("model_run.log")) as handle:
        points = sweep.read_model_points(handle)
    assert points[1e-9] == (1001.5, 1001.0)
    assert points[2e-8] == (50.12, 50.0)


def test_garbled_model_line_fails():
    with open(case("model_garbled.log")) as handle, pytest.raises(sweep.SweepError):
        sweep.read_model_points(handle)
    with pytest.raises(sweep.SweepError):
        sweep.read_model_points(["point 1e-9 nan 5"])
    with pytest.raises(sweep.SweepError):
        sweep.read_model_points(["point -1e-9 100 5"])


def test_command_bench_log_is_preferred(tmp_path):
    (tmp_path / "run.log").write_text("code = 1\n")
    assert sweep.run_log(str(tmp_path)).endswith("run.log")
    shutil.copy(case("model_run.log"), tmp_path / "command.log")
    with open(sweep.run_log(str(tmp_path))) as handle:
        assert sweep.read_model_points(handle)[2e-8] == (50.12, 50.0)


def test_netlist_note(tmp_path):
    shutil.copy(case("cells.spice"), tmp_path)
    shutil.copy(case("run.sp"), tmp_path)
    note = sweep.netlist_note(str(tmp_path))
    assert "sky130_fd_sc_hd__buf_1 and pleolum_core extracted by Magic" in note
    assert "pleolum_bias schematic" in note
    assert "d_cosim" in note
    assert sweep.netlist_note(str(tmp_path / "missing")) == "netlist not found"


# ----------------------------------------------------------------- currents and linearity
def test_currents_are_log_spaced_from_1_to_20_na():
    values = sweep.currents(20)
    assert values[0] == 1e-9 and values[-1] == 2e-8
    ratios = [b / a for a, b in zip(values, values[1:])]
    assert all(r == pytest.approx(20 ** (1 / 19), rel=1e-3) for r in ratios)
    assert sum(1 for v in values if sweep.in_fit_range(v)) == 15
    with pytest.raises(sweep.SweepError):
        sweep.currents(1)


def test_residuals_agree_with_the_linearity_row():
    values = sweep.currents(20)
    rates = [1 / crossing_us(i, 1.0) for i in values]
    where, worst = sweep.worst_in_range(values, sweep.fit_residuals(values, rates))
    inside = [i for i in values if sweep.in_fit_range(i)]
    expected = linearity.worst_error_pct(inside, [crossing_us(i, 1.0) for i in inside])
    assert abs(worst) == pytest.approx(expected, rel=1e-9)
    assert abs(worst) == pytest.approx(1.65, abs=0.2)


def test_ideal_ramp_has_no_error_and_points_outside_the_range_do_not_bend_the_fit():
    values = sweep.currents(20)
    rates = [1 / crossing_us(i) for i in values]
    rates[0] *= 0.5
    residuals = sweep.fit_residuals(values, rates)
    assert abs(sweep.worst_in_range(values, residuals)[1]) < 1e-9
    # the 1 nA point reads half the rate, so it lies 100 % below the line
    assert residuals[0] == pytest.approx(-100.0, rel=1e-6)


def test_sign_of_a_late_point():
    values = sweep.currents(20)
    rates = [1 / crossing_us(i) for i in values]
    rates[-1] /= 1.05
    residuals = sweep.fit_residuals(values, rates)
    assert residuals[-1] < 0
    rates[-1] *= 1.05 ** 2
    assert sweep.fit_residuals(values, rates)[-1] > 0


def test_worst_point_found_in_either_order():
    values = [2e-9, 5e-9, 1e-8, 2e-8]
    for residuals, where in (([0.5, -2.0, 1.0, 1.5], 5e-9), ([0.5, 1.0, -1.5, 2.5], 2e-8)):
        assert sweep.worst_in_range(values, residuals) == (where, max(residuals, key=abs))
        assert sweep.worst_in_range(values[::-1], residuals[::-1]) == (where, max(residuals, key=abs))


def test_worst_point_ignores_points_outside_the_range():
    values = [1e-9, 2e-9, 1e-8, 2e-8]
    assert sweep.worst_in_range(values, [-9.0, 0.5, None, 0.2]) == (2e-9, 0.5)


def test_too_few_points_in_range_fail():
    with pytest.raises(sweep.SweepError):
        sweep.fit_residuals([1e-9, 4.47e-9, 2e-8], [1.0, 4.47, 20.0])
    with pytest.raises(sweep.SweepError):
        sweep.worst_in_range([1e-9], [5.0])


def test_missing_points_are_skipped():
    values = sweep.currents(20)
    rates = [1 / crossing_us(i, 1.0) for i in values]
    rates[10] = None
    residuals = sweep.fit_residuals(values, rates)
    assert residuals[10] is None
    assert all(r is not None for k, r in enumerate(residuals) if k != 10)


# ----------------------------------------------------------------- 1 % rule and limit search
def test_reads_within_known_answers():
    assert sweep.reads_within(100.0, 100.9, 100, 1e6)
    assert not sweep.reads_within(100.0, 101.1, 101, 1e6)
    # one count of quantization, but not two
    assert sweep.reads_within(100.0, 100.5, 99, 1e6)
    assert not sweep.reads_within(100.0, 100.5, 98, 1e6)


def test_reads_within_catches_a_factor_of_two_in_the_clock():
    assert sweep.reads_within(100.0, 100.0, 200, 2e6)
    assert not sweep.reads_within(100.0, 100.0, 200, 1e6)
    assert not sweep.reads_within(100.0, 100.0, 100, 2e6)


def test_reads_within_rejects_the_over_range_and_dark_codes_and_missing_values():
    assert not sweep.reads_within(100.0, 100.0, 0, 5e3)
    assert not sweep.reads_within(100.0, 100.0, 4095, 41e6)
    assert not sweep.reads_within(100.0, None, 100, 1e6)
    assert not sweep.reads_within(100.0, 100.0, None, 1e6)
    assert not sweep.reads_within(None, 100.0, 100, 1e6)


def test_reads_within_is_relative_to_the_reference():
    # 1 % of 100 us is 1 us, but the swapped pair is judged on its own reference
    assert sweep.reads_within(100.0, 99.0, 99, 1e6)
    assert not sweep.reads_within(100.0, 98.9, 99, 1e6)
    assert sweep.reads_within(98.9, 99.8, 99, 1e6)


def test_search_upward_brackets_the_threshold():
    inside, outside, trail = sweep.search_limit(lambda x: x < 37.0, 10.0, 2.0, 1000.0, 3)
    assert inside < 37.0 <= outside
    assert outside / inside == pytest.approx(2 ** (1 / 8), rel=1e-9)
    assert [x for x, _ in trail[:2]] == [20.0, 40.0]
    assert len(trail) == 5


def test_search_downward_brackets_the_threshold():
    inside, outside, trail = sweep.search_limit(lambda x: x > 12e3, 1e6, 0.5, 5e3, 3)
    assert outside <= 12e3 < inside
    assert inside / outside == pytest.approx(2 ** (1 / 8), rel=1e-9)
    assert trail[0] == (5e5, True)


def test_search_stops_at_the_bound():
    inside, outside, trail = sweep.search_limit(lambda x: True, 10.0, 2.0, 100.0, 3)
    assert inside == 100.0 and outside is None
    assert [x for x, _ in trail] == [20.0, 40.0, 80.0, 100.0]


def test_search_that_fails_at_once():
    inside, outside, trail = sweep.search_limit(lambda x: False, 10.0, 2.0, 1000.0, 2)
    assert inside == 10.0
    assert outside == pytest.approx(20 ** 0.25 * 10 ** 0.75)
    assert all(not result for _, result in trail)


def test_search_arguments_that_cannot_move_fail():
    with pytest.raises(sweep.SweepError):
        sweep.search_limit(lambda x: True, 10.0, 1.0, 100.0, 3)
    with pytest.raises(sweep.SweepError):
        sweep.search_limit(lambda x: True, 10.0, 2.0, 5.0, 3)


def test_limit_row_of_a_run_without_a_code():
    run = sweep.Run({}, "x", {"t_cross_us": 150.0})
    row = sweep.limit_row("cpd-up", 80.0, 1e6, run, 100.0)
    assert row["within"] == "no" and row["note"] == "no code" and row["status"] == "ok"
    assert row["analog_error_pct"] == pytest.approx(50.0)


def test_limit_row_reading():
    run = sweep.Run({}, "x", {"t_cross_us": 100.4, "code": 200.0})
    row = sweep.limit_row("fclk-up", 10.0, 2e6, run, 100.0)
    assert row["reading_us"] == pytest.approx(100.0)
    assert row["count_error_pct"] == pytest.approx(100 * (100.0 / 100.4 - 1))
    assert row["within"] == "yes"


# ----------------------------------------------------------------- PTAT fit and temperature rows
def test_ptat_fit_of_a_proportional_law():
    temperatures = [0.0, 35.0, 70.0]
    times = [0.3 * (t + 273.15) for t in temperatures]
    assert sweep.ptat_fit(temperatures, times) == pytest.approx(0.3)
    with pytest.raises(sweep.SweepError):
        sweep.ptat_fit([0.0], [None])


def test_temperature_rows_fit_each_supply_alone():
    points = [(1.5, 0.0), (1.5, 70.0), (1.95, 0.0), (1.95, 70.0)]
    runs = [sweep.Run({}, "x", {"t_cross_us": 0.3 * (t + 273.15) * (2 if v > 1.9 else 1), "code": 90.0})
            for v, t in points]
    rows = sweep.temperature_rows(points, runs)
    assert all(abs(row["deviation_pct"]) < 1e-9 for row in rows)
    assert rows[3]["ptat_us"] == pytest.approx(0.6 * 343.15)


def test_temperature_rows_keep_a_failed_run():
    points = [(1.5, 0.0), (1.5, 70.0)]
    runs = [sweep.Run({}, "x", {"t_cross_us": 91.0, "code": 90.0}), sweep.Run({}, None, error="ngspice: Error")]
    rows = sweep.temperature_rows(points, runs)
    assert rows[1]["status"] == "failed: ngspice: Error"
    assert rows[1]["ptat_us"] == pytest.approx(91.0 / 273.15 * 343.15)
    assert "deviation_pct" not in rows[1]


# ----------------------------------------------------------------- mismatch rows
def test_mismatch_rows_by_sample_number():
    runs = [sweep.Run({}, f"out/slow_sample_{k}", {"t_cross_us": t, "dv_mv": 431.0})
            for k, t in ((2, 200.0), (1, 198.0), (3, 202.0))]
    rows = sweep.mismatch_rows(runs, 4)
    assert [row["t_cross_us"] for row in rows[:3]] == [198.0, 200.0, 202.0]
    assert rows[3]["status"] == "failed: no run folder"
    summary = sweep.mismatch_summary(rows)
    assert summary["mean_us"] == pytest.approx(200.0)
    assert summary["sigma_over_mean"] == pytest.approx(2.0 / 200.0)
    assert summary["samples_ok"] == 3
    assert summary["status"] == "failed: 1 samples missing"


def test_mismatch_rows_when_signoff_left_nothing():
    rows = sweep.mismatch_rows([sweep.Run({}, None, error="signoff: no such bench")], 2)
    assert [row["status"] for row in rows] == ["failed: signoff: no such bench"] * 2
    assert sweep.mismatch_summary(rows)["status"] == "failed: 0 samples ran"


# ----------------------------------------------------------------- over range
def bright_run(**codes):
    return sweep.Run({}, "x", {f"code_{k}": float(v) for k, v in codes.items()})


def test_overrange_rows():
    bright = bright_run(**{"20n": 50, "200n": 3, "500n": 1, "1u": 0, "2u": 0})
    dark = sweep.Run({}, "x", {"code": 4095.0})
    rows = sweep.overrange_rows("slow", bright, dark)
    assert [row["within"] for row in rows] == ["yes"] * 6
    assert rows[-1]["current_a"] == 50e-12


def test_overrange_rows_catch_a_dark_reading_and_a_code_above_the_reference():
    bright = bright_run(**{"20n": 50, "200n": 51, "500n": 4095, "1u": 0, "2u": 0})
    dark = sweep.Run({}, "x", {"code": 4094.0})
    within = [row["within"] for row in sweep.overrange_rows("fast", bright, dark)]
    assert within == ["yes", "no", "no", "yes", "yes", "no"]


def test_overrange_rows_of_a_failed_run():
    rows = sweep.overrange_rows("typical", sweep.Run({}, None, error="crash"), sweep.Run({}, "x", {}))
    assert all(row["status"].startswith("failed") for row in rows)
    assert all(row["within"] == "no" for row in rows)


# ----------------------------------------------------------------- CSV records
def test_csv_round_trip(tmp_path):
    path = str(tmp_path / "record.csv")
    sweep.write_csv(path, ["generated by test", "runs: 2"], ["a", "b", "status"],
                    [{"a": 1.5, "b": None, "status": "ok"}, {"a": 2, "b": "x, y", "status": "failed: z"}])
    with open(path) as handle:
        assert handle.readline() == "# generated by test\n"
    rows = sweep.read_csv(path, ["a", "status"])
    assert rows == [{"a": "1.5", "b": "", "status": "ok"}, {"a": "2", "b": "x, y", "status": "failed: z"}]
    assert sweep.number(rows[0]["b"]) is None
    assert sweep.comment_lines(path) == ["generated by test", "runs: 2"]


def test_csv_reader_fails_on_bad_input(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.read_csv(str(tmp_path / "missing.csv"), ["a"])
    path = tmp_path / "record.csv"
    path.write_text("# comment only\n")
    with pytest.raises(sweep.SweepError):
        sweep.read_csv(str(path), ["a"])
    path.write_text("a,b\n1,2\n")
    with pytest.raises(sweep.SweepError):
        sweep.read_csv(str(path), ["a", "c"])
    path.write_text("a,b\n1,2\n3\n")
    with pytest.raises(sweep.SweepError):
        sweep.read_csv(str(path), ["a"])
    with pytest.raises(sweep.SweepError):
        sweep.number("fast")
    with pytest.raises(sweep.SweepError):
        sweep.number("nan")


def write_points(folder, corner, delay_us, model=True):
    values = sweep.currents(20)
    rows = [{"corner": corner, "current_a": i, "t_transistor_us": crossing_us(i, delay_us),
             "code_transistor": math.floor(crossing_us(i, delay_us)),
             "t_model_us": crossing_us(i, delay_us) if model else None,
             "code_model": math.floor(crossing_us(i, delay_us)) if model else None, "status": "ok"}
            for i in values]
    os.makedirs(folder / corner)
    sweep.write_csv(str(folder / corner / "points.csv"), ["netlist: test netlist", "model: test"],
                    sweep.LINEARITY_POINT_COLUMNS, rows)


def test_linearity_records(tmp_path):
    write_points(tmp_path / "work", "slow", 2.0, model=False)
    write_points(tmp_path / "work", "typical", 1.0)
    assert sweep.main(["linearity-write", "--work", str(tmp_path / "work"), "--results",
                       str(tmp_path / "results"), "--corners", "slow", "typical", "fast"]) == 0
    errors = sweep.read_csv(str(tmp_path / "results" / "linearity_error.csv"),
                            ["corner", "series", "worst_error_pct", "status"])
    found = {(row["corner"], row["series"]): row for row in errors}
    slow = float(found[("slow", "1/t, transistors")]["worst_error_pct"])
    typical = float(found[("typical", "1/t, transistors")]["worst_error_pct"])
    assert typical == pytest.approx(1.65, abs=0.2)
    assert slow > 1.8 * typical
    model = found[("typical", "1/t, model")]["worst_error_pct"]
    assert model == found[("typical", "1/t, transistors")]["worst_error_pct"]
    assert found[("slow", "1/t, model")]["status"].startswith("not computed")
    assert found[("fast", "all")]["status"].startswith("failed")

    rows = sweep.read_csv(str(tmp_path / "results" / "linearity.csv"), sweep.LINEARITY_COLUMNS)
    assert len(rows) == 41
    assert rows[-1]["corner"] == "fast" and rows[-1]["status"].startswith("failed")
    with open(tmp_path / "results" / "linearity.csv") as handle:
        assert handle.readline().startswith("# generated by make sweep (model/sweep.py) from bench/sweep/conversion.sp")


def test_limits_records_with_a_missing_search(tmp_path):
    out = tmp_path / "limits"
    out.mkdir()
    reference = sweep.limit_row("reference", 10.0, 1e6, sweep.Run({}, "x", {"t_cross_us": 100.2, "code": 100.0}), 100.2)
    sweep.write_csv(str(out / "reference.csv"), ["netlist: test netlist"], sweep.LIMIT_COLUMNS, [reference])
    found = sweep.limit_row("cpd-up", 20.0, 1e6, sweep.Run({}, "x", {"t_cross_us": 100.5, "code": 100.0}), 100.2)
    sweep.write_csv(str(out / "cpd-up.csv"), [], sweep.LIMIT_COLUMNS, [found])
    sweep.write_csv(str(out / "cpd-up.summary.csv"), [], sweep.LIMIT_SUMMARY_COLUMNS,
                    [{"search": "cpd-up", "nominal": 10.0, "last_within": 20.0, "status": "ok"}])
    assert sweep.main(["limits-write", "--out", str(out), "--results", str(tmp_path / "results")]) == 0
    summaries = sweep.read_csv(str(tmp_path / "results" / "limits_summary.csv"), sweep.LIMIT_SUMMARY_COLUMNS)
    assert [row["status"][:6] for row in summaries] == ["ok", "failed", "failed"]
    assert "reads within 1 %" in "".join(sweep.comment_lines(str(tmp_path / "results" / "limits.csv")))


# ----------------------------------------------------------------- wake-up waveform
def write_waveform(path, tau=5e-6, t_pd=10e-6, t_end=200e-6, step=0.5e-6):
    lines = ["time v(vdda) v(xdut.xafe.vlo) v(xdut.xafe.vhi) v(xdut.rst) v(xdut.pd_a)"]
    k = 0
    while k * step <= t_end + 1e-12:
        t = k * step
        settle = 1 - math.exp(-(t - t_pd) / tau) if t > t_pd else 0.0
        rst = 1.8 if t < t_pd + 34e-6 else 0.0
        lines.append(f"{t:.6e} 1.8 {0.4 * settle:.9e} {0.9 * settle:.9e} {rst} 0")
        k += 1
    path.write_text("\n".join(lines) + "\n")


def test_wake_table_known_answer(tmp_path):
    path = tmp_path / "wake.txt"
    write_waveform(path)
    with open(path) as handle:
        columns = sweep.read_waveform(handle)
    rows, finals = sweep.wake_table(columns, 10e-6, 1e-5)
    assert finals[1] == pytest.approx(0.4, rel=1e-6)
    at = {row["time_from_pd_us"]: row for row in rows}
    # 10 us is two time constants, so every line is e^-2 short of final
    assert at[10.0]["bias_error_pct"] == pytest.approx(100 * math.exp(-2), rel=2e-3)
    assert at[5.0]["bias_error_pct"] > at[10.0]["bias_error_pct"] > at[20.0]["bias_error_pct"]
    assert at[-5.0]["bias_error_pct"] == pytest.approx(100.0)
    assert len(rows) == 151

    # a single point between samples, as read at the reset edge
    edge = sweep.wake_table(columns, 22.25e-6, 1e-5, before_us=0, after_us=0)[0]
    assert len(edge) == 1 and edge[0]["time_from_pd_us"] == 0
    assert edge[0]["bias_error_pct"] == pytest.approx(100 * math.exp(-12.25 / 5), rel=5e-3)


def test_waveform_reader_fails_on_bad_input(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.read_waveform([])
    with pytest.raises(sweep.SweepError):
        sweep.read_waveform(["v(a) v(b)", "1 2"])
    with pytest.raises(sweep.SweepError):
        sweep.read_waveform(["time v(a)", "0 1", "1e-6 x"])
    with pytest.raises(sweep.SweepError):
        sweep.read_waveform(["time v(a)", "0 1", "1e-6"])
    with pytest.raises(sweep.SweepError):
        sweep.interpolate([0.0, 1.0], [0.0, 1.0], 2.0)


def test_window_mean_of_a_ramp():
    times = [0.0, 1.0, 3.0, 4.0]
    assert sweep.window_mean(times, times, 1.0, 3.0) == pytest.approx(2.0)
    assert sweep.window_mean(times, times, 0.5, 4.0) == pytest.approx(2.25)
    with pytest.raises(sweep.SweepError):
        sweep.window_mean(times, times, 5.0, 6.0)


# ----------------------------------------------------------------- summary
def test_summary_counts_failed_rows_and_missing_records(tmp_path, capsys):
    results = tmp_path / "results"
    for names in sweep.RECORDS.values():
        for name in names:
            sweep.write_csv(str(results / name), ["generated by test"], ["x", "status"], [{"x": 1, "status": "ok"}])
    sweep.write_csv(str(results / "wake.csv"), ["a row without DONE is a failed row"], ["x", "status"],
                    [{"x": 1, "status": "ok"}])
    assert sweep.main(["summary", "--results", str(results)]) == 0
    sweep.write_csv(str(results / "wake.csv"), ["ramp 10u: failed: no run folder"], ["x", "status"], [])
    assert sweep.main(["summary", "--results", str(results)]) == 1
    sweep.write_csv(str(results / "wake.csv"), [], ["x", "status"], [{"x": 1, "status": "ok"}])
    os.remove(results / "temperature.csv")
    assert sweep.main(["summary", "--results", str(results)]) == 1
    assert "temperature.csv was not written" in capsys.readouterr().out
