# =============================================================================
# test_model_crossing.py -- crossing time terms and the code quantiser
# =============================================================================

import dataclasses
import math

import pytest

from model import crossing

US = 1e-6


def ideal(**changes):
    """2 pF, 0.5 V, an amplifier of huge gain and bandwidth, and a comparator with no overdrive."""
    values = dict(cf=2e-12, c_sum=10e-12, r_s=0.0, r_on=0.0, gain=1e12, unity_hz=1e15, vlo=0.4,
                  vhi_samples=[(0.0, 0.9)], v_start=0.0, drift=0.0, trip_points=[(1e3, 0.0), (1e4, 0.0)])
    values.update(changes)
    return crossing.Parameters(**values)


def crossing_at(parameters, current=10e-9):
    return crossing.crossing(parameters, current, dark=0.0)


# ----------------------------------------------------------------- known answers
def test_ideal_integrator_is_100_us():
    result = crossing_at(ideal())
    assert result.time == pytest.approx(100 * US, rel=1e-9)
    assert result.ideal == pytest.approx(100 * US, rel=1e-9)
    assert all(abs(value) < 1e-15 for value in result.terms().values())


def test_terms_add_up_to_the_time():
    parameters = ideal(cf=2.1e-12, r_s=0.9e6, r_on=10e3, gain=700, unity_hz=1.2e6, v_start=4e-3, drift=0.3,
                       trip_points=[(1e3, 0.008), (5e3, 0.015), (1e4, 0.022)])
    result = crossing.crossing(parameters, 7e-9)
    assert result.ideal + sum(result.terms().values()) == pytest.approx(result.time, rel=1e-12)


def test_capacitor_error_scales_the_time():
    result = crossing_at(ideal(cf=2.2e-12))
    assert result.capacitor == pytest.approx(10 * US, rel=1e-9)
    assert result.time == pytest.approx(110 * US, rel=1e-9)


def test_release_advance_is_rs_plus_ron_times_cf():
    result = crossing_at(ideal(r_s=1e6, r_on=20e3))
    assert result.advance == pytest.approx(-2.04 * US, rel=1e-6)
    assert result.time == pytest.approx(97.96 * US, rel=1e-6)


def test_finite_gain_term():
    # (1 + 10 pF / 2 pF) / 600 = 1 %
    result = crossing_at(ideal(gain=600))
    assert crossing.gain_error(ideal(gain=600)) == pytest.approx(0.01, rel=1e-9)
    assert result.gain == pytest.approx(1 * US, rel=1e-6)


def test_loop_lag_term():
    # (1 + 10 pF / 2 pF) / w_u with w_u = 1e6 rad/s
    result = crossing_at(ideal(unity_hz=1e6 / (2 * math.pi)))
    assert result.lag == pytest.approx(6 * US, rel=1e-6)


def test_start_error_shortens_the_swing():
    result = crossing_at(ideal(v_start=5e-3))
    assert result.start == pytest.approx(-1 * US, rel=1e-9)


def test_leakage_adds_to_the_photocurrent():
    # a dark-run slope of 500 V/s on 2 pF is 1 nA drawn from the summing node
    assert crossing.leakage_current(ideal(drift=500.0)) == pytest.approx(1e-9, rel=1e-9)
    assert crossing_at(ideal(drift=500.0)).time == pytest.approx(100 * US * 10 / 11, rel=1e-9)
    assert crossing_at(ideal(drift=-500.0)).time == pytest.approx(100 * US * 10 / 9, rel=1e-9)
    assert crossing_at(ideal(drift=500.0)).leakage == pytest.approx(100 * US * (10 / 11 - 1), rel=1e-9)


def test_fixed_overdrive_and_delay():
    # 10 mV plus 1 us at every rate: 10 mV is 2 us at 5 mV/us, and 1 us of delay
    parameters = ideal(trip_points=[(1e3, 0.011), (1e4, 0.020)])
    result = crossing_at(parameters)
    assert result.slope == pytest.approx(5e3, rel=1e-9)
    assert result.fixed_overdrive == pytest.approx(0.010, rel=1e-9)
    assert result.overdrive == pytest.approx(2 * US, rel=1e-9)
    assert result.delay == pytest.approx(1 * US, rel=1e-9)
    assert result.time == pytest.approx(103 * US, rel=1e-9)


def test_overdrive_is_a_one_over_current_term():
    parameters = ideal(trip_points=[(1e3, 0.010), (1e4, 0.010)])
    assert crossing_at(parameters, 5e-9).overdrive == pytest.approx(2 * crossing_at(parameters, 10e-9).overdrive)


def test_dark_current_adds_to_the_photocurrent():
    assert crossing.crossing(ideal(), 10e-9, dark=50e-12).time == pytest.approx(100 * US * 10 / 10.05, rel=1e-9)


def test_vhi_at_the_trip_is_used():
    parameters = ideal(vhi_samples=[(0.0, 0.9), (50 * US, 0.9), (150 * US, 1.0)])
    # VHI = 0.9 V + (t - 50 us) * 1 mV/us and t = 200 us/V * (VHI - 0.4 V) meet at 112.5 us
    assert crossing_at(parameters).time == pytest.approx(112.5 * US, rel=1e-6)


def test_ramp_slope():
    assert crossing.ramp_slope(ideal(), 10e-9, dark=0.0) == pytest.approx(5e3, rel=1e-9)
    assert crossing.ramp_slope(ideal(gain=600), 10e-9, dark=0.0) == pytest.approx(5e3 / 1.01, rel=1e-9)


# ----------------------------------------------------------------- interpolation
def test_vhi_samples_interpolate_and_hold():
    samples = [(10.0, 1.0), (20.0, 3.0)]
    assert crossing.vhi_at(samples, 15.0) == 2.0
    assert crossing.vhi_at(samples, 0.0) == 1.0
    assert crossing.vhi_at(samples, 99.0) == 3.0


@pytest.mark.parametrize("slope, overdrive, delay", [
    (0.2e3, 0.010, 2e-6),     # below the first rate: first segment
    (1.5e3, 0.010, 2e-6),
    (3e3, 0.012, 1e-6),       # second segment
    (20e3, 0.012, 1e-6),      # beyond the last rate: last segment
])
def test_comparator_secant(slope, overdrive, delay):
    parameters = ideal(trip_points=[(1e3, 0.012), (2e3, 0.014), (4e3, 0.016)])
    assert crossing.comparator_line(parameters, slope) == (pytest.approx(overdrive), pytest.approx(delay))


# ----------------------------------------------------------------- bad parameters
@pytest.mark.parametrize("changes", [
    {"cf": 0.0}, {"gain": -5.0}, {"unity_hz": math.nan}, {"v_start": math.inf},
    {"vhi_samples": []}, {"vhi_samples": [(2.0, 0.9), (1.0, 0.9)]},
    {"trip_points": [(1e3, 0.01)]}, {"trip_points": [(2e3, 0.01), (1e3, 0.02)]},
    {"trip_points": [(1e3, 0.01), (1e3, 0.02)]}, {"trip_points": [(0.0, 0.01), (1e3, 0.02)]},
    {"trip_points": [(1e3, math.nan), (2e3, 0.02)]},
])
def test_bad_parameters_fail(changes):
    with pytest.raises(crossing.ModelError):
        crossing_at(ideal(**changes))


@pytest.mark.parametrize("current", [0.0, -1e-9, math.nan])
def test_bad_current_fails(current):
    with pytest.raises(crossing.ModelError):
        crossing_at(ideal(), current)


def test_start_above_trip_fails():
    with pytest.raises(crossing.ModelError):
        crossing_at(ideal(v_start=0.6))


def test_parameters_are_not_changed():
    parameters = ideal(trip_points=[(1e3, 0.011), (1e4, 0.020)])
    before = dataclasses.replace(parameters)
    crossing_at(parameters)
    assert parameters == before


# ----------------------------------------------------------------- code
@pytest.mark.parametrize("time, code", [
    (99.91e-6, 99), (100.0e-6, 100), (100.2e-6, 100), (0.4e-6, 0), (-3e-6, 0), (4095.5e-6, 4095), (5e-3, 4095),
])
def test_code_is_the_floor_of_periods(time, code):
    assert crossing.code(time) == code


def test_code_period_and_latency():
    assert crossing.code(99.5e-6, period=0.5e-6) == 199
    assert crossing.code(99.995e-6, latency=10e-9) == 100
    assert crossing.code(99.995e-6) == 99


@pytest.mark.parametrize("time, period", [(math.nan, 1e-6), (1e-4, 0.0), (1e-4, -1e-6)])
def test_bad_code_input_fails(time, period):
    with pytest.raises(crossing.ModelError):
        crossing.code(time, period)
