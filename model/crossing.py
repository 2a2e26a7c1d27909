# =============================================================================
# crossing.py -- crossing time and code of the integrator
# =============================================================================

import math
from dataclasses import dataclass

CF_NOMINAL   = 2e-12
CPD          = 10e-12
DARK_CURRENT = 50e-12
CLOCK_PERIOD = 1e-6
CODE_MAX     = 4095

TERMS = ("capacitor", "gain", "overdrive", "start", "leakage", "advance", "lag", "delay")


class ModelError(ValueError):
    pass


@dataclass
class Parameters:
    """Block results at one corner, in SI units."""
    cf: float             # MIM units plus the coupling of the input nets to VOUT
    c_sum: float          # summing-node side to ground, photodiode included
    r_s: float            # delay compensation resistor, all segments
    r_on: float           # reset switch near VLO
    gain: float           # OTA DC gain across the ramp
    unity_hz: float       # OTA unity-gain frequency, from d(1/A)/ds
    vlo: float            # VLO at reset release
    vhi_samples: list     # (time after release, VHI), rising time
    v_start: float        # VOUT - VLO of the dark run, extrapolated back to release
    drift: float          # VOUT slope of the dark run (V/s)
    trip_points: list     # (VOUT ramp rate, VOUT line at the trip - VHI), rising rate

    def check(self):
        for name, value in vars(self).items():
            if not isinstance(value, list) and not math.isfinite(value):
                raise ModelError(f"parameter {name} is not finite")
        for name in ("cf", "c_sum", "gain", "unity_hz"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be positive, is {getattr(self, name)}")
        for name in ("r_s", "r_on"):
            if getattr(self, name) < 0:
                raise ModelError(f"parameter {name} is negative")
        for name, least in (("vhi_samples", 1), ("trip_points", 2)):
            points = getattr(self, name)
            if len(points) < least:
                raise ModelError(f"{name} holds {len(points)} points, needs {least}")
            if not all(math.isfinite(key) and math.isfinite(value) for key, value in points):
                raise ModelError(f"{name} hold a value that is not finite")
            keys = [key for key, _ in points]
            if any(later <= earlier for earlier, later in zip(keys, keys[1:])):
                raise ModelError(f"{name} are not in rising order")
        if self.trip_points[0][0] <= 0:
            raise ModelError("trip_points need positive ramp rates")


@dataclass
class Crossing:
    """Crossing time and its terms in seconds; ideal and the terms add up to time."""
    time: float
    ideal: float
    capacitor: float
    gain: float
    overdrive: float
    start: float
    leakage: float
    advance: float
    lag: float
    delay: float
    dv: float
    slope: float
    fixed_overdrive: float

    def terms(self):
        return {name: getattr(self, name) for name in TERMS}


def vhi_at(samples, time):
    """VHI at a time after release from (time, VHI) samples, held flat outside them."""
    if time <= samples[0][0]:
        return samples[0][1]
    for (t0, v0), (t1, v1) in zip(samples, samples[1:]):
        if time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return samples[-1][1]


def comparator_line(parameters, slope):
    """Fixed overdrive and delay of the comparator at a VOUT ramp rate.

    The trip level is not straight in ramp rate (its slope falls from about
    2.5 to 1.4 us over 0.5 to 10 mV/us), so the secant through the measured
    rates on either side is taken, and the end segment outside them.
    """
    points = parameters.trip_points
    k = 0
    while k < len(points) - 2 and slope > points[k + 1][0]:
        k += 1
    (rate_low, level_low), (rate_high, level_high) = points[k], points[k + 1]
    delay = (level_high - level_low) / (rate_high - rate_low)
    return level_low - delay * rate_low, delay


# ----------------------------------------------------------------- loop terms
def gain_error(parameters):
    """Charge left on the summing node side, (1 + C_sum / Cf) / A0."""
    return (1 + parameters.c_sum / parameters.cf) / parameters.gain


def effective_cf(parameters):
    return parameters.cf * (1 + gain_error(parameters))


def leakage_current(parameters):
    """Current drawn from the summing node with no photocurrent."""
    return parameters.drift * effective_cf(parameters)


def loop_lag(parameters):
    """Delay of the ramp behind an ideal integrator, (1 + C_sum / Cf) / w_u."""
    omega = 2 * math.pi * parameters.unity_hz
    return (1 + parameters.c_sum / parameters.cf) / omega / (1 + gain_error(parameters))


def release_advance(parameters):
    """Time gained at release, when the photocurrent moves from the switch to R_S and Cf.

    Before release Cf already holds I * R_on, and the current then steps VOUT
    by I * R_S, so both resistors advance the ramp.
    """
    return (parameters.r_s + parameters.r_on) * parameters.cf / (1 + gain_error(parameters))


def ramp_slope(parameters, current, dark=DARK_CURRENT):
    """dVOUT/dt in V/s for a photocurrent and the dark current."""
    return (current + dark + leakage_current(parameters)) / effective_cf(parameters)


# ----------------------------------------------------------------- crossing
def crossing(parameters, current, dark=DARK_CURRENT, iterations=8):
    """Crossing time from reset release to TRIP, with each of its terms."""
    parameters.check()
    if not (math.isfinite(current) and current > 0):
        raise ModelError(f"current must be positive, is {current}")

    supplied = current + dark
    total = supplied + leakage_current(parameters)
    if total <= 0:
        raise ModelError(f"the leakage cancels the current ({total} A in all)")
    cf_eff = effective_cf(parameters)
    slope = total / cf_eff
    overdrive, delay = comparator_line(parameters, slope)
    offset = loop_lag(parameters) + delay - release_advance(parameters)

    # VHI at the trip depends on the trip time
    time = parameters.vhi_samples[-1][0]
    for _ in range(iterations):
        dv = vhi_at(parameters.vhi_samples, time) - parameters.vlo
        swing = dv + overdrive - parameters.v_start
        if swing <= 0:
            raise ModelError(f"VOUT starts {-swing * 1e3:.3f} mV above its trip level")
        time = cf_eff * swing / total + offset

    ideal = CF_NOMINAL * dv / supplied
    terms = {
        "capacitor": (parameters.cf - CF_NOMINAL) * dv / supplied,
        "gain":      (cf_eff - parameters.cf) * dv / supplied,
        "overdrive": cf_eff * overdrive / supplied,
        "start":     -cf_eff * parameters.v_start / supplied,
        "leakage":   cf_eff * swing * (1 / total - 1 / supplied),
        "advance":   -release_advance(parameters),
        "lag":       loop_lag(parameters),
        "delay":     delay,
    }
    return Crossing(ideal + sum(terms.values()), ideal, dv=dv, slope=slope, fixed_overdrive=overdrive, **terms)


def crossing_time(parameters, current, dark=DARK_CURRENT):
    return crossing(parameters, current, dark).time


# ----------------------------------------------------------------- code
def code(time, period=CLOCK_PERIOD, latency=0.0):
    """CODE for a crossing time, from the controller's count.

    rst falls on a clock edge and TRIP is sampled on the following edges
    through two flops, so CODE = count - 2 = floor(t / T). latency is the
    buffer delay by which TRIP reaches the first flop late, taken as zero.
    The count stops at the dark code 4095.
    """
    if not math.isfinite(time) or not period > 0:
        raise ModelError(f"bad crossing time {time} s or clock period {period} s")
    return max(0, min(math.floor((time + latency) / period), CODE_MAX))
