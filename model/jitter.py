# =============================================================================
# jitter.py -- crossing-time jitter estimated from the integrator's .noise
# =============================================================================
#
# ngspice has no periodic noise analysis and its devices are silent in a
# transient, so the jitter is an estimate. The noise of VOUT against VHI, with
# VOUT held at VHI, is weighted by
#
#   W(f) = 2 * (1 - cos(2 pi f t_cross)) / (1 + (f / f_comp)^2)
#
# The first factor is the variance of the difference between the level at
# reset release and at the decision, so noise far below 1 / t_cross acts as
# an offset and drops out. The second is the comparator's response, a single
# pole at f_comp = 1 / (2 pi t_delay) from its true delay. Then
#
#   sigma_t = sigma_v / slope,   slope = I / Cf
#
# The comparator's own input noise is not in the .noise circuit.

import math
import os
import re
import sys

from model import bench, blocks, crossing, netlist, simulation

SPECTRUM_LINE = re.compile(r"^\s*(\S+)\s+(\S+)\s*$")


class JitterError(ValueError):
    pass


def read_spectrum(lines):
    """Frequency (Hz) and noise density (V/sqrt(Hz)) from ngspice wrdata."""
    frequencies, densities = [], []
    for line in lines:
        if not line.strip():
            continue
        match = SPECTRUM_LINE.match(line)
        if not match:
            raise JitterError(f"unreadable spectrum line: {line.strip()!r}")
        try:
            frequency, density = float(match.group(1)), float(match.group(2))
        except ValueError:
            raise JitterError(f"unreadable spectrum line: {line.strip()!r}") from None
        if not (math.isfinite(frequency) and math.isfinite(density)) or frequency <= 0 or density < 0:
            raise JitterError(f"bad spectrum point: {frequency} Hz, {density} V/rtHz")
        if frequencies and frequency <= frequencies[-1]:
            raise JitterError(f"frequencies not rising at {frequency} Hz")
        frequencies.append(frequency)
        densities.append(density)
    if len(frequencies) < 2:
        raise JitterError(f"need a spectrum of two points at least, got {len(frequencies)}")
    return frequencies, densities


def difference_weight(f_low, f_high, t_cross):
    """Integral of 2 * (1 - cos(2 pi f t)) over one frequency interval."""
    if t_cross <= 0:
        raise JitterError(f"crossing time must be positive, got {t_cross}")
    w = 2.0 * math.pi * t_cross
    return 2.0 * (f_high - f_low) - 2.0 * (math.sin(w * f_high) - math.sin(w * f_low)) / w


def decision_noise_rms(frequencies, densities, t_cross, f_comp):
    """RMS noise at the decision, in the unit of the densities times sqrt(Hz)."""
    if f_comp <= 0:
        raise JitterError(f"comparator bandwidth must be positive, got {f_comp}")
    variance = 0.0
    points = list(zip(frequencies, densities))
    for (f1, d1), (f2, d2) in zip(points, points[1:]):
        # The power density is taken as the geometric mean over each interval,
        # because the points are spaced in log.
        power = d1 * d2
        f_mid = math.sqrt(f1 * f2)
        comparator = 1.0 / (1.0 + (f_mid / f_comp) ** 2)
        variance += power * comparator * difference_weight(f1, f2, t_cross)
    return math.sqrt(variance)


def comparator_bandwidth(delay):
    """Single-pole bandwidth whose time constant is the comparator's true delay."""
    if delay <= 0:
        raise JitterError(f"comparator delay must be positive, got {delay}")
    return 1.0 / (2.0 * math.pi * delay)


def jitter_pct(sigma_v, slope, t_cross):
    """RMS crossing-time jitter in percent of the crossing time."""
    if slope <= 0 or t_cross <= 0:
        raise JitterError(f"slope and crossing time must be positive, got {slope} and {t_cross}")
    return sigma_v / slope / t_cross * 100.0


# ----------------------------------------------------------------- bench
# Run by signoff as the command bench `jitter` at typical: the model's block
# runs give the slope, the crossing time and the comparator's delay, and the
# .noise deck runs beside them on the schematic leaves of the loop.

NOISE_DECK = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench", "noise.sp")


def noise_deck(header, cells):
    loop = os.path.join(os.path.dirname(NOISE_DECK), "integrator_loop.spice")
    body = simulation.template(NOISE_DECK).replace(".include integrator_loop.spice", f'.include "{loop}"')
    return simulation.deck("pleolum integrator noise at the comparator's input", header, cells, body)


def main():
    try:
        header, cells, folder = bench.signoff_paths()
        place = os.path.join(folder, "model")
        parameters, _, _ = blocks.characterise(header, cells, place, {"noise": noise_deck(header, cells)})
        with open(os.path.join(place, "noise", "noise_spectrum.txt")) as handle:
            frequencies, densities = read_spectrum(handle)

        result = crossing.crossing(parameters, bench.CHECK_CURRENT)
        delay = crossing.comparator_line(parameters, result.slope)[1]
        f_comp = comparator_bandwidth(delay)
        sigma = decision_noise_rms(frequencies, densities, result.time, f_comp)
    except (OSError, JitterError, blocks.BlockError, crossing.ModelError, netlist.NetlistError,
            simulation.SimulationError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1

    print("* estimate from .noise at the decision, not a transient noise run")
    bench.figure("comparator_delay_us", delay * 1e6)
    bench.figure("comparator_bandwidth_khz", f_comp / 1e3)
    bench.figure("noise_rms_mv", sigma * 1e3)
    bench.figure("slope_mv_us", result.slope / 1e3)
    bench.figure("t_model_us", result.time * 1e6)
    bench.figure("jitter_ns", sigma / result.slope * 1e9)
    bench.figure("jitter_pct", jitter_pct(sigma, result.slope, result.time), 4)
    return 0


if __name__ == "__main__":
    sys.exit(main())
