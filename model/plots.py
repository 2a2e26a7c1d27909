# =============================================================================
# plots.py -- datasheet plots from the sweep records
# =============================================================================

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model.sweep import SweepError, number, read_csv  # noqa: E402

SIZE    = (8, 5)
DPI     = 100
COLOURS = {"slow": "tab:blue", "typical": "tab:green", "fast": "tab:red"}


def values(rows, column):
    return [number(row[column]) for row in rows]


def pairs(x, y):
    """Points where both coordinates exist."""
    kept = [(a, b) for a, b in zip(x, y) if a is not None and b is not None]
    return [a for a, _ in kept], [b for _, b in kept]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ----------------------------------------------------------------- linearity
def plot_linearity(results, out):
    rows = read_csv(os.path.join(results, "linearity.csv"),
                    ["corner", "current_a", "t_model_us", "t_transistor_us",
                     "error_model_pct", "error_transistor_pct"])
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    drawn = 0
    present = {row["corner"] for row in rows}
    for corner in [c for c in COLOURS if c in present] + sorted(present - set(COLOURS)):
        mine = [row for row in rows if row["corner"] == corner]
        current = [c * 1e9 if c is not None else None for c in values(mine, "current_a")]
        colour = COLOURS.get(corner)
        for time_column, error_column, style, label in (
                ("t_transistor_us", "error_transistor_pct", "o-", "transistors"),
                ("t_model_us", "error_model_pct", "x--", "model")):
            x, y = pairs(current, values(mine, time_column))
            if x:
                left.plot(x, y, style, color=colour, markersize=3, label=f"{corner}, {label}")
                drawn += 1
            x, y = pairs(current, values(mine, error_column))
            if x:
                right.plot(x, y, style, color=colour, markersize=3, label=f"{corner}, {label}")
    if not drawn:
        raise SweepError("linearity.csv holds no crossing time")
    left.set_xscale("log")
    left.set_yscale("log")
    left.set_xlabel("Photocurrent (nA)")
    left.set_ylabel("Crossing time (us)")
    left.legend(fontsize=7)
    right.set_xscale("log")
    right.axvspan(2, 20, color="0.92", zorder=0)
    right.axhline(0, color="0.5", linewidth=0.8)
    right.set_xlabel("Photocurrent (nA)")
    right.set_ylabel("1/t error against line fitted on 2 to 20 nA (%)")
    for axes in (left, right):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, os.path.join(out, "sweep_linearity.png"))


# ----------------------------------------------------------------- mismatch
def plot_mismatch(results, out):
    rows = read_csv(os.path.join(results, "mismatch.csv"), ["sample", "t_cross_us", "status"])
    times = [number(row["t_cross_us"]) for row in rows if row["status"] == "ok"]
    if len(times) < 2:
        raise SweepError("mismatch.csv holds fewer than two samples")
    mean = sum(times) / len(times)
    sigma = (sum((t - mean) ** 2 for t in times) / (len(times) - 1)) ** 0.5
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(times, bins=max(10, min(40, len(times) // 8)), color="tab:blue", edgecolor="white")
    axes.axvline(mean, color="k", linewidth=1)
    axes.set_xlabel("Crossing time at 5 nA, slow corner (us)")
    axes.set_ylabel("Samples")
    axes.set_title(f"{len(times)} samples, mean {mean:.2f} us, sigma/mean {100 * sigma / mean:.2f} %", fontsize=10)
    axes.grid(True, linewidth=0.3)
    save(figure, os.path.join(out, "sweep_mismatch.png"))


# ----------------------------------------------------------------- temperature
def plot_temperature(results, out):
    rows = read_csv(os.path.join(results, "temperature.csv"), ["vdd_v", "temp_c", "t_cross_us", "ptat_us"])
    figure, axes = plt.subplots(figsize=SIZE)
    drawn = 0
    for vdd, marker in zip(sorted({row["vdd_v"] for row in rows}, key=float), "osd^v"):
        mine = [row for row in rows if row["vdd_v"] == vdd]
        x, y = pairs(values(mine, "temp_c"), values(mine, "t_cross_us"))
        if not x:
            continue
        line, = axes.plot(x, y, marker, fillstyle="none", label=f"{vdd} V, transistors")
        x, y = pairs(values(mine, "temp_c"), values(mine, "ptat_us"))
        axes.plot(x, y, "--", color=line.get_color(), label=f"{vdd} V, t proportional to T")
        drawn += 1
    if not drawn:
        raise SweepError("temperature.csv holds no crossing time")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Crossing time at 10 nA (us)")
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    save(figure, os.path.join(out, "sweep_temperature.png"))


# ----------------------------------------------------------------- wake-up
def plot_wake(results, out):
    rows = read_csv(os.path.join(results, "wake.csv"),
                    ["ramp_s", "time_from_pd_us", "bias_error_pct", "rst_v"])
    figure, axes = plt.subplots(figsize=SIZE)
    drawn = 0
    for ramp in sorted({row["ramp_s"] for row in rows}, key=float):
        mine = [row for row in rows if row["ramp_s"] == ramp]
        x, y = pairs(values(mine, "time_from_pd_us"), values(mine, "bias_error_pct"))
        if not x:
            continue
        line, = axes.plot(x, [max(e, 1e-4) for e in y], label=f"{float(ramp) * 1e6:g} us supply ramp")
        drawn += 1

        # reset release, where rst first falls through half of its high level after PD release
        time, rst = pairs(values(mine, "time_from_pd_us"), values(mine, "rst_v"))
        half = max(rst) / 2
        for k in range(1, len(time)):
            if time[k] > 0 and rst[k - 1] >= half > rst[k]:
                release = time[k - 1] + (time[k] - time[k - 1]) * (rst[k - 1] - half) / (rst[k - 1] - rst[k])
                axes.axvline(release, color=line.get_color(), linestyle=":", linewidth=1)
                break
    if not drawn:
        raise SweepError("wake.csv holds no waveform")
    axes.set_yscale("log")
    axes.set_xlabel("Time from PD release (us)")
    axes.set_ylabel("Bias error against final value (%)")
    axes.legend(fontsize=8, title="dotted: reset release", title_fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, os.path.join(out, "sweep_wake.png"))


PLOTS = (plot_linearity, plot_mismatch, plot_temperature, plot_wake)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plots of the sweep records")
    parser.add_argument("--results", default="doc/results")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)

    failed = 0
    for plot in PLOTS:
        try:
            plot(arguments.results, arguments.out)
        except (OSError, SweepError) as error:
            print(f"plots {plot.__name__[5:]}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
