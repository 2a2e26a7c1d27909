# =============================================================================
# report.py -- readable model table from finished block runs
# =============================================================================

import argparse
import math
import os
import sys

from model import bench, blocks, crossing, netlist, simulation

TERMS = [
    ("capacitor", "capacitor error"),
    ("gain",      "finite OTA gain"),
    ("overdrive", "comparator overdrive"),
    ("start",     "start error at release"),
    ("leakage",   "summing-node leakage"),
    ("advance",   "advance at release, R_S and R_on"),
    ("lag",       "loop lag"),
    ("delay",     "comparator delay"),
]


def parameter_rows(parameters, details):
    return [
        ("Cf, units and coupling",      f"{parameters.cf * 1e12:.4f} pF"),
        ("coupling to VOUT",            f"{details['coupling'] * 1e15:.2f} fF"),
        ("summing node to ground",      f"{parameters.c_sum * 1e12:.3f} pF"),
        ("R_S",                         f"{parameters.r_s / 1e3:.1f} kOhm"),
        ("reset switch R_on",           f"{parameters.r_on / 1e3:.2f} kOhm"),
        ("OTA gain across the ramp",    f"{20 * math.log10(parameters.gain):.1f} dB"),
        ("OTA unity-gain frequency",    f"{parameters.unity_hz / 1e6:.3f} MHz"),
        ("VLO at release",              f"{parameters.vlo * 1e3:.2f} mV"),
        ("start error V_start",         f"{parameters.v_start * 1e3:.3f} mV"),
        ("leakage",                     f"{crossing.leakage_current(parameters) * 1e12:.3f} pA"),
        ("overdrive at zero ramp rate", f"{crossing.comparator_line(parameters, 0.0)[0] * 1e3:.3f} mV"),
    ]


def table(title, rows):
    width = max(len(name) for name, _ in rows)
    return [title] + [f"  {name:<{width}}  {value:>14}" for name, value in rows] + [""]


def report(parameters, details, currents, corner, measured=None):
    lines = []
    for current in currents:
        result = crossing.crossing(parameters, current)
        rows = [("Cf dV / I at 2 pF", f"{result.ideal * 1e6:.3f}")]
        rows += [(label, f"{getattr(result, name) * 1e6:+.3f}") for name, label in TERMS]
        rows += [("crossing time", f"{result.time * 1e6:.3f}"),
                 ("CODE at 1 MHz", f"{crossing.code(result.time)}")]
        title = (f"Model at {corner}, {current * 1e9:g} nA with {crossing.DARK_CURRENT * 1e12:g} pA dark "
                 f"(dV {result.dv * 1e3:.2f} mV, ramp {result.slope / 1e3:.3f} mV/us), us")
        lines += table(title, rows)
    lines += table("Block parameters", parameter_rows(parameters, details))
    if measured is not None:
        model = crossing.crossing_time(parameters, bench.CHECK_CURRENT)
        lines += table(f"Check at {bench.CHECK_CURRENT * 1e9:g} nA against the extracted transistors", [
            ("model", f"{model * 1e6:.3f} us"),
            ("transistors", f"{measured * 1e6:.3f} us"),
            ("error", f"{100 * (model - measured) / measured:+.3f} %"),
        ])
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="model table from the runs of a model bench")
    parser.add_argument("run", help="signoff's run folder of the model bench (holds cells.spice and model/)")
    parser.add_argument("--current", required=True, help="photocurrents in A, comma-separated")
    arguments = parser.parse_args(argv)
    try:
        currents = bench.requested_currents(arguments.current)
        if not currents:
            raise blocks.BlockError("no current given")
        folder = os.path.join(arguments.run, "model")
        parameters, details = blocks.read_folder(folder, os.path.join(arguments.run, "cells.spice"))
        measured = None
        front_end = os.path.join(folder, "frontend", "run.log")
        if os.path.exists(front_end):
            with open(front_end) as handle:
                measured = simulation.read_values(handle.read(), ["t_cross_us"], front_end)["t_cross_us"] * 1e-6
        corner = os.path.basename(os.path.normpath(arguments.run))
        print(report(parameters, details, currents, corner, measured))
    except (OSError, blocks.BlockError, crossing.ModelError, netlist.NetlistError,
            simulation.SimulationError) as error:
        print(f"model.report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
