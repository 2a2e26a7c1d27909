# =============================================================================
# test_flow_report.py -- slack and violation figures of the flow run
# =============================================================================

import json
import os
import re
import shutil

import pytest

from flow import report

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def paths(text):
    return [block.rstrip() + "\n" for block in re.split(r"\n(?=Startpoint:)", text) if block.startswith("Startpoint:")]


def joined(blocks):
    return "\n\n".join(blocks)


# ----------------------------------------------------------------- known answers
def test_setup_report_worst_path():
    slacks = report.read_slacks(case("slow_setup.rpt"), "slow", "max")
    assert slacks == [94.32, 6.62, 7.72]
    assert min(slacks) == 6.62


def test_hold_report_worst_path():
    slacks = report.read_slacks(case("fast_hold.rpt"), "fast", "min")
    assert slacks == [0.41, 0.12, 0.17]


def test_violated_slack_reads_negative():
    slacks = report.read_slacks(case("slow_setup_violated.rpt"), "slow", "max")
    assert slacks == [94.32, -12.24]


def test_worst_found_in_either_order():
    blocks = paths(case("slow_setup.rpt"))
    for order in (blocks, blocks[::-1], blocks[1:] + blocks[:1], blocks[2:] + blocks[:2]):
        assert min(report.read_slacks(joined(order), "slow", "max")) == 6.62
    blocks = paths(case("slow_setup_violated.rpt"))
    for order in (blocks, blocks[::-1]):
        assert min(report.read_slacks(joined(order), "slow", "max")) == -12.24


def test_route_violations_add_drc_and_antenna():
    metrics = json.loads(case("route.json"))
    assert report.route_violations(metrics) == (0, 0)
    metrics["detailedroute__route__drc_errors"] = 3
    metrics["detailedroute__antenna__violating__nets"] = 2
    assert report.route_violations(metrics) == (3, 2)


def test_size_leaves_out_taps():
    cells, cell_area, core_area = report.size(json.loads(case("report.json")))
    assert cells == 385 - 99
    assert cell_area == pytest.approx(2587.48)
    assert core_area == pytest.approx(7214.42)


# ----------------------------------------------------------------- bad reports
@pytest.mark.parametrize("old, new", [
    ("6.62   slack (MET)", "6.62   slack (VIOLATED)"),
    ("6.62   slack (MET)", "-6.62   slack (MET)"),
    ("6.62   slack (MET)", "6,62   slack (MET)"),
    ("6.62   slack (MET)", "slack (MET)"),
    ("6.62   slack (MET)", "nan   slack (MET)"),
])
def test_garbled_slack_line_fails(old, new):
    with pytest.raises(report.ReportError):
        report.read_slacks(case("slow_setup.rpt").replace(old, new), "slow", "max")


def test_wrong_corner_or_path_type_fails():
    setup = case("slow_setup.rpt")
    with pytest.raises(report.ReportError):
        report.read_slacks(setup, "fast", "max")
    with pytest.raises(report.ReportError):
        report.read_slacks(setup, "slow", "min")
    with pytest.raises(report.ReportError):
        report.read_slacks(setup.replace("Corner: slow", "Corner: fast", 1), "slow", "max")


def test_truncated_or_empty_report_fails():
    setup = case("slow_setup.rpt")
    with pytest.raises(report.ReportError):
        report.read_slacks(setup[: setup.rindex("slack (MET)") - 12], "slow", "max")
    with pytest.raises(report.ReportError):
        report.read_slacks("", "slow", "max")
    with pytest.raises(report.ReportError):
        report.read_slacks("No paths found.\n", "slow", "max")


@pytest.mark.parametrize("key, value", [
    ("detailedroute__route__drc_errors", None),
    ("detailedroute__route__drc_errors", "0"),
    ("detailedroute__route__drc_errors", 1.5),
    ("detailedroute__route__drc_errors", -1),
    ("detailedroute__antenna__violating__nets", None),
    ("detailedroute__antenna__violating__nets", float("inf")),
])
def test_bad_route_metric_fails(key, value):
    metrics = json.loads(case("route.json"))
    if value is None:
        del metrics[key]
    else:
        metrics[key] = value
    with pytest.raises(report.ReportError):
        report.route_violations(metrics)


# ----------------------------------------------------------------- whole run
def work_tree(tmp_path, check_setup=""):
    reports = tmp_path / "reports" / "sky130hd" / "pleolum_ctrl" / "base"
    logs = tmp_path / "logs" / "sky130hd" / "pleolum_ctrl" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "slow_setup.rpt"), reports / "6_slow_setup.rpt")
    shutil.copy(os.path.join(CASES, "fast_hold.rpt"), reports / "6_fast_hold.rpt")
    shutil.copy(os.path.join(CASES, "route.json"), logs / "5_2_route.json")
    shutil.copy(os.path.join(CASES, "report.json"), logs / "6_report.json")
    (reports / "6_check_setup.rpt").write_text(check_setup)
    return reports, logs


def test_main_prints_every_figure(tmp_path, capsys):
    work_tree(tmp_path)
    assert report.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["setup_slack_ns"]) == 6.62
    assert float(printed["hold_slack_ns"]) == 0.12
    assert int(printed["violations"]) == 0
    assert int(printed["cells"]) == 286
    assert float(printed["core_area_um2"]) == pytest.approx(7214.4)


def test_main_swapped_reports_fail(tmp_path):
    reports, _ = work_tree(tmp_path)
    os.replace(reports / "6_slow_setup.rpt", reports / "setup")
    os.replace(reports / "6_fast_hold.rpt", reports / "6_slow_setup.rpt")
    os.replace(reports / "setup", reports / "6_fast_hold.rpt")
    assert report.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("missing", ["6_slow_setup.rpt", "6_fast_hold.rpt", "6_check_setup.rpt", "5_2_route.json", "6_report.json"])
def test_main_missing_file_fails(tmp_path, capsys, missing):
    reports, logs = work_tree(tmp_path)
    folder = logs if missing.endswith(".json") else reports
    os.remove(folder / missing)
    assert report.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_main_garbled_metrics_fail(tmp_path):
    _, logs = work_tree(tmp_path)
    (logs / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0,')
    assert report.main([str(tmp_path)]) == 1


def test_main_unclean_check_setup_fails(tmp_path, capsys):
    work_tree(tmp_path, "Warning: There are 15 output ports missing set_output_delay.\n  code[0]\n")
    assert report.main([str(tmp_path)]) == 1
    assert "output ports missing" in capsys.readouterr().err
