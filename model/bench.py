# =============================================================================
# bench.py -- model benches against the extracted transistors
# =============================================================================

import argparse
import math
import os
import sys

from model import blocks, crossing, linearity, netlist, simulation

CHECK_CURRENT = 10e-9
CODE_CURRENTS = [1e-9 * 20 ** (k / 19) for k in range(20)]


def signoff_paths():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise blocks.BlockError(f"{', '.join(missing)} not set; run through signoff sim")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]


def requested_currents(text):
    """MODEL_CURRENTS as a list of positive currents in A."""
    if text is None or not text.strip():
        return []
    currents = []
    for word in text.split(","):
        try:
            current = float(word)
        except ValueError:
            raise blocks.BlockError(f"MODEL_CURRENTS: {word.strip()!r} is not a number") from None
        if not (math.isfinite(current) and current > 0):
            raise blocks.BlockError(f"MODEL_CURRENTS: {word.strip()!r} is not a positive current")
        currents.append(current)
    return currents


def figure(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def print_parameters(parameters, details):
    print("* block parameters")
    figure("cf_pf", parameters.cf * 1e12)
    figure("cf_coupling_ff", details["coupling"] * 1e15)
    figure("c_sum_pf", parameters.c_sum * 1e12)
    figure("r_s_kohm", parameters.r_s / 1e3)
    figure("r_on_kohm", parameters.r_on / 1e3)
    figure("gain_db", 20 * math.log10(parameters.gain))
    figure("unity_mhz", parameters.unity_hz / 1e6)
    figure("vlo_mv", parameters.vlo * 1e3)
    figure("v_start_mv", parameters.v_start * 1e3)
    figure("leakage_pa", crossing.leakage_current(parameters) * 1e12)
    figure("overdrive_zero_mv", crossing.comparator_line(parameters, 0.0)[0] * 1e3)


def print_crossing(result):
    print("* model at the check current")
    figure("dv_mv", result.dv * 1e3)
    figure("slope_mv_us", result.slope / 1e3)
    figure("fixed_overdrive_mv", result.fixed_overdrive * 1e3)
    figure("t_ideal_us", result.ideal * 1e6)
    for name, value in result.terms().items():
        figure(f"term_{name}_us", value * 1e6)
    figure("t_model_us", result.time * 1e6)
    figure("code_model", crossing.code(result.time))


def print_points(parameters, currents):
    for current in currents:
        time = crossing.crossing_time(parameters, current)
        print(f"point {current:.6g} {time * 1e6:.6g} {crossing.code(time)}")


# ----------------------------------------------------------------- benches
def agreement(header, cells, folder, currents):
    """Model against the extracted front end at 10 nA."""
    front_end = blocks.fixture("frontend", header, cells, {"iph": CHECK_CURRENT})
    parameters, details, logs = blocks.characterise(header, cells, folder, {"frontend": front_end})
    measured = simulation.read_values(logs["frontend"], ["t_cross_us"], "frontend")["t_cross_us"] * 1e-6
    if measured <= 0:
        raise blocks.BlockError(f"frontend: crossing time {measured} s")

    print_parameters(parameters, details)
    result = crossing.crossing(parameters, CHECK_CURRENT)
    print_crossing(result)
    error = 100 * (result.time - measured) / measured
    print("* agreement")
    figure("t_transistor_us", measured * 1e6)
    figure("error_signed_pct", error, 4)
    figure("error_pct", abs(error), 4)
    print_points(parameters, currents)


def code_error(parameters):
    """Model codes over 1 to 20 nA and the worst error of 1/CODE against its line, in %."""
    codes = [crossing.code(crossing.crossing_time(parameters, current)) for current in CODE_CURRENTS]
    if min(codes) <= 0:
        raise blocks.BlockError(f"a model code of {min(codes)} has no reciprocal")
    return codes, linearity.worst_error_pct(CODE_CURRENTS, codes)


def code_linearity(header, cells, folder, currents):
    """1/CODE of the model over 1 to 20 nA against its straight-line fit."""
    parameters, details, _ = blocks.characterise(header, cells, folder)
    print_parameters(parameters, details)
    codes, error = code_error(parameters)
    print("* code linearity")
    figure("code_at_1na", codes[0])
    figure("code_at_20na", codes[-1])
    figure("error_pct", error, 4)
    print_points(parameters, CODE_CURRENTS + currents)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pleolum model against its block runs")
    parser.add_argument("--code", action="store_true", help="1/CODE linearity instead of agreement")
    arguments = parser.parse_args(argv)
    try:
        header, cells, folder = signoff_paths()
        currents = requested_currents(os.environ.get("MODEL_CURRENTS"))
        (code_linearity if arguments.code else agreement)(header, cells, os.path.join(folder, "model"), currents)
    except (OSError, blocks.BlockError, crossing.ModelError, netlist.NetlistError,
            simulation.SimulationError, linearity.LinearityError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
