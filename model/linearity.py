# =============================================================================
# linearity.py -- straight-line error of 1/t against photocurrent
# =============================================================================

import argparse
import math
import os
import re
import sys

POINTS = 10
POINT_LINE = re.compile(r"^point\s+(\S+)\s+(\S+)\s*$")


class LinearityError(ValueError):
    pass


def read_points(lines):
    currents, times = [], []
    for line in lines:
        if not line.startswith("point"):
            continue
        match = POINT_LINE.match(line.strip())
        if not match:
            raise LinearityError(f"unreadable point line: {line.strip()!r}")
        try:
            current, time_us = float(match.group(1)), float(match.group(2))
        except ValueError:
            raise LinearityError(f"unreadable point line: {line.strip()!r}") from None
        currents.append(current)
        times.append(time_us)
    return currents, times


def line_fit(x, y, weights=None):
    """Least-squares line y = slope * x + offset, optionally weighted."""
    if weights is None:
        weights = [1.0] * len(x)
    total = sum(weights)
    x_mean = sum(w * xi for w, xi in zip(weights, x)) / total
    y_mean = sum(w * yi for w, yi in zip(weights, y)) / total
    sxx = sum(w * (xi - x_mean) ** 2 for w, xi in zip(weights, x))
    sxy = sum(w * (xi - x_mean) * (yi - y_mean) for w, xi, yi in zip(weights, x, y))
    if sxx <= 0:
        raise LinearityError("the currents do not span a range")
    slope = sxy / sxx
    return slope, y_mean - slope * x_mean


def worst_error_pct(currents, times_us, weighted=False):
    """Worst |1/t - fit| / (1/t) in percent of reading."""
    if len(currents) != len(times_us) or len(currents) < 3:
        raise LinearityError(f"need matching currents and times, got {len(currents)} and {len(times_us)}")
    for current, time_us in zip(currents, times_us):
        if not (math.isfinite(current) and math.isfinite(time_us)) or current <= 0 or time_us <= 0:
            raise LinearityError(f"bad point: {current} A, {time_us} us")

    rate = [1.0 / t for t in times_us]
    # Weighting by 1/(1/t) turns the absolute fit into one of relative error.
    weights = [1.0 / r for r in rate] if weighted else None
    slope, offset = line_fit(currents, rate, weights)
    return max(abs(r - (slope * i + offset)) / r for i, r in zip(currents, rate)) * 100.0


def main(argv=None):
    parser = argparse.ArgumentParser(description="linearity of 1/t from a bench log")
    parser.add_argument("log", nargs="?", help="ngspice log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--points", type=int, default=POINTS)
    arguments = parser.parse_args(argv)

    path = arguments.log
    if path is None:
        if "SIGNOFF_DIR" not in os.environ:
            parser.error("no log given and SIGNOFF_DIR is not set")
        path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    try:
        with open(path) as handle:
            currents, times = read_points(handle)
        if len(currents) != arguments.points:
            raise LinearityError(f"expected {arguments.points} points, found {len(currents)}")
        plain = worst_error_pct(currents, times)
        weighted = worst_error_pct(currents, times, weighted=True)
    except (OSError, LinearityError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    print(f"error_pct = {plain:.4f}")
    print(f"weighted_error_pct = {weighted:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
