# =============================================================================
# spread.py -- mean and sigma of a fixed-seed sample list
# =============================================================================

import argparse
import math
import sys


class SpreadError(ValueError):
    pass


def read_samples(lines):
    """One 'seed value' pair a line; blank lines are skipped."""
    seeds, values = [], []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise SpreadError(f"unreadable sample line: {line.strip()!r}")
        try:
            seed, value = int(fields[0]), float(fields[1])
        except ValueError:
            raise SpreadError(f"unreadable sample line: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SpreadError(f"sample {seed} is not a number: {fields[1]}")
        seeds.append(seed)
        values.append(value)
    if len(set(seeds)) != len(seeds):
        raise SpreadError("a seed appears twice")
    return seeds, values


def spread(values):
    """Mean and sample standard deviation (n - 1)."""
    if len(values) < 2:
        raise SpreadError(f"need at least two samples, got {len(values)}")
    mean = sum(values) / len(values)
    variance = sum((v - mean) ** 2 for v in values) / (len(values) - 1)
    return mean, math.sqrt(variance)


def main(argv=None):
    parser = argparse.ArgumentParser(description="spread of mismatch samples")
    parser.add_argument("samples", help="file of 'seed value' lines")
    parser.add_argument("--expect", type=int, required=True, help="number of samples that must be there")
    parser.add_argument("--name", default="dv", help="figure name prefix")
    parser.add_argument("--unit", default="mv", help="unit suffix of the value")
    arguments = parser.parse_args(argv)

    try:
        with open(arguments.samples) as handle:
            _, values = read_samples(handle)
        if len(values) != arguments.expect:
            raise SpreadError(f"{len(values)} of {arguments.expect} samples ran")
        mean, sigma = spread(values)
        if mean == 0:
            raise SpreadError("the mean is zero")
    except (OSError, SpreadError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1

    name, unit = arguments.name, arguments.unit
    print(f"samples = {len(values)}")
    print(f"{name}_mean_{unit} = {mean:.4f}")
    print(f"{name}_sigma_{unit} = {sigma:.5f}")
    print(f"{name}_sigma_pct = {100 * sigma / abs(mean):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
