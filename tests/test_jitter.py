# =============================================================================
# test_jitter.py -- noise weighting and jitter arithmetic
# =============================================================================

import math

import pytest

from model import jitter


def log_points(f_start, f_stop, per_decade=200):
    count = int(round(math.log10(f_stop / f_start) * per_decade))
    return [f_start * 10 ** (k / per_decade) for k in range(count + 1)]


# ----------------------------------------------------------------- known answers
def test_white_noise_through_one_pole():
    # 2 * integral of d^2 / (1 + (f/fc)^2) over all f is pi * d^2 * fc; the
    # cosine term averages out when t_cross is long against 1 / fc.
    density, f_comp, t_cross = 100e-9, 100e3, 1e-3
    frequencies = log_points(1.0, 1e10)
    sigma = jitter.decision_noise_rms(frequencies, [density] * len(frequencies), t_cross, f_comp)
    assert sigma == pytest.approx(math.sqrt(math.pi * density ** 2 * f_comp), rel=0.01)


def test_noise_far_below_one_over_t_drops_out():
    # A tone band at 10 to 100 Hz, with t_cross = 1 us, is an offset.
    frequencies = log_points(10.0, 100.0)
    flat = [1e-6] * len(frequencies)
    sigma = jitter.decision_noise_rms(frequencies, flat, 1e-6, 1e9)
    plain = math.sqrt(2 * (1e-6) ** 2 * 90.0)
    assert sigma < 1e-3 * plain


def test_difference_weight_hand_values():
    # 2 * (f2 - f1) minus the cosine part; with f t = 1/4 and 1/2 it is exact
    t_cross = 1.0
    expected = 2 * 0.25 - 2 * (math.sin(math.pi) - math.sin(math.pi / 2)) / (2 * math.pi)
    assert jitter.difference_weight(0.25, 0.5, t_cross) == pytest.approx(expected)
    assert expected > 2 * 0.25


def test_jitter_hand_result():
    # 1 mV rms on a 5 mV/us ramp is 0.2 us, 0.2 % of 100 us
    assert jitter.jitter_pct(1e-3, 5e3, 100e-6) == pytest.approx(0.2)


def test_comparator_bandwidth_from_delay():
    assert jitter.comparator_bandwidth(1e-6) == pytest.approx(159154.94, rel=1e-6)


def test_noise_scales_with_density():
    frequencies = log_points(1e3, 1e7)
    low = jitter.decision_noise_rms(frequencies, [1e-8] * len(frequencies), 1e-4, 1e5)
    high = jitter.decision_noise_rms(frequencies, [2e-8] * len(frequencies), 1e-4, 1e5)
    assert high == pytest.approx(2 * low)


# ----------------------------------------------------------------- spectra as written
def test_reads_wrdata_columns():
    frequencies, densities = jitter.read_spectrum([" 1.0e+02  5.0e-06 \n", " 2.0e+02  4.0e-06\n", "\n"])
    assert frequencies == [100.0, 200.0]
    assert densities == [5e-6, 4e-6]


@pytest.mark.parametrize("lines", [
    [],
    [" 1.0e+02  5.0e-06\n"],
    [" 1.0e+02  5.0e-06\n", " 2.0e+02  nan\n"],
    [" 1.0e+02  5.0e-06\n", " 2.0e+02\n"],
    [" 1.0e+02  5.0e-06\n", " 2.0e+02  4.0e-06  7\n"],
    [" 1.0e+02  5.0e-06\n", " 1.0e+02  4.0e-06\n"],
    [" 2.0e+02  5.0e-06\n", " 1.0e+02  4.0e-06\n"],
    [" 1.0e+02  5.0e-06\n", " 2.0e+02  -4.0e-06\n"],
    [" 1.0e+02  5.0e-06\n", " abc  4.0e-06\n"],
])
def test_garbled_spectrum_fails(lines):
    with pytest.raises(jitter.JitterError):
        jitter.read_spectrum(lines)


@pytest.mark.parametrize("call", [
    lambda: jitter.decision_noise_rms([1.0, 2.0], [1.0, 1.0], 0.0, 1.0),
    lambda: jitter.decision_noise_rms([1.0, 2.0], [1.0, 1.0], 1.0, 0.0),
    lambda: jitter.comparator_bandwidth(0.0),
    lambda: jitter.jitter_pct(1e-3, 0.0, 1e-4),
    lambda: jitter.jitter_pct(1e-3, 5e3, -1e-4),
])
def test_bad_arguments_fail(call):
    with pytest.raises(jitter.JitterError):
        call()
