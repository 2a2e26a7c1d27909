# =============================================================================
# test_linearity.py -- straight-line error of the linearity bench
# =============================================================================

import math

import pytest

from model import linearity

CURRENTS = [2e-9 * 10 ** (k / 9) for k in range(10)]


def crossing_us(current, delay_us=0.0):
    return 100.0 * 10e-9 / current + delay_us


# ----------------------------------------------------------------- known answers
def test_ideal_ramp_is_straight():
    times = [crossing_us(i) for i in CURRENTS]
    assert linearity.worst_error_pct(CURRENTS, times) < 1e-9


def test_three_point_hand_result():
    # rates 1, 3, 3 against 1, 2, 3: fit 1/3 + x, worst error 1/3 at the first point
    assert linearity.worst_error_pct([1.0, 2.0, 3.0], [1.0, 1 / 3, 1 / 3]) == pytest.approx(100 / 3, rel=1e-9)


def test_one_microsecond_of_delay_costs_about_1p65_percent():
    late = linearity.worst_error_pct(CURRENTS, [crossing_us(i, 1.0) for i in CURRENTS])
    early = linearity.worst_error_pct(CURRENTS, [crossing_us(i, -1.0) for i in CURRENTS])
    assert late == pytest.approx(1.65, abs=0.15)
    assert early == pytest.approx(1.65, abs=0.2)
    assert linearity.worst_error_pct(CURRENTS, [crossing_us(i, 2.0) for i in CURRENTS]) > 1.8 * late


def test_offset_current_keeps_the_line_straight():
    # a leakage adds to the photocurrent, so 1/t moves but stays straight
    times = [100.0 * 10e-9 / (i + 50e-12) for i in CURRENTS]
    assert linearity.worst_error_pct(CURRENTS, times) < 1e-9


def test_worst_point_found_in_either_order():
    def bumped(first, last):
        times = [crossing_us(i) for i in CURRENTS]
        times[0] *= first
        times[-1] *= last
        return times

    both = bumped(1.10, 0.98)
    forward = linearity.worst_error_pct(CURRENTS, both)
    backward = linearity.worst_error_pct(CURRENTS[::-1], both[::-1])
    small_only = linearity.worst_error_pct(CURRENTS, bumped(1.0, 0.98))
    assert forward == pytest.approx(backward, rel=1e-12)
    assert forward > 1.5 * small_only


def test_weighted_fit_differs_and_is_smaller_for_a_delay():
    times = [crossing_us(i, 1.0) for i in CURRENTS]
    plain = linearity.worst_error_pct(CURRENTS, times)
    weighted = linearity.worst_error_pct(CURRENTS, times, weighted=True)
    assert weighted != pytest.approx(plain, rel=1e-3)
    assert 0 < weighted < plain


# ----------------------------------------------------------------- bad input
def write_log(tmp_path, lines):
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_main_prints_both_figures(tmp_path, capsys):
    lines = [f"point {i:.4e} {crossing_us(i, 1.0):.6f}" for i in CURRENTS]
    assert linearity.main([write_log(tmp_path, ["noise line"] + lines)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_pct"]) == pytest.approx(1.65, abs=0.15)
    assert math.isfinite(float(printed["weighted_error_pct"]))


def test_missing_point_fails(tmp_path):
    lines = [f"point {i:.4e} {crossing_us(i):.6f}" for i in CURRENTS[:-1]]
    assert linearity.main([write_log(tmp_path, lines)]) == 1


def test_garbled_point_fails(tmp_path):
    lines = [f"point {i:.4e} {crossing_us(i):.6f}" for i in CURRENTS]
    lines[4] = "point 5.572e-09 t_cross_us"
    assert linearity.main([write_log(tmp_path, lines)]) == 1


def test_negative_time_fails():
    times = [crossing_us(i) for i in CURRENTS]
    times[2] = -times[2]
    with pytest.raises(linearity.LinearityError):
        linearity.worst_error_pct(CURRENTS, times)


def test_missing_log_fails(tmp_path):
    assert linearity.main([str(tmp_path / "absent.log")]) == 1
