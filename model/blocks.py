# =============================================================================
# blocks.py -- block runs that give the model its parameters
# =============================================================================

import os
import statistics

from model import crossing, netlist, simulation
from model.linearity import LinearityError, line_fit

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIXTURES = os.path.join(ROOT, "bench", "model")
AFE      = os.path.join(ROOT, "spice", "pleolum_afe.spice")

SLOPES        = [0.5e3, 1e3, 2e3, 5e3, 10e3]    # comparator ramp rates, V/s
FAST_CURRENT  = 20e-9                           # comparator runs up to 100 mV under VHI
RELEASE       = 40e-6                           # reset release in every fixture
DARK_FIT_FROM = 30e-6                           # dark-run line fit, time after release
LAG_BAND_HZ   = 3.2e3                           # responses read for d(1/A)/ds
LAG_SPREAD    = 0.1                             # allowed spread of those readings
GB_DROP_MAX   = 0.4                             # boost gate drop that still counts as idle
VLO_MATCH     = 5e-3                            # amplifier operating point against the dark run
BENCH = {"cpd": crossing.CPD, "idark": crossing.DARK_CURRENT}


class BlockError(ValueError):
    pass


# ----------------------------------------------------------------- decks
def front_end_level():
    """pleolum_afe without its include, since the core comes from signoff's netlist."""
    with open(AFE) as handle:
        lines = handle.read().splitlines()
    return "\n".join(line for line in lines if not line.strip().lower().startswith(".include")) + "\n"


def fixture(name, header, cells, params=None):
    body = simulation.template(os.path.join(FIXTURES, name + ".sp"))
    title = f"{name} fixture (written by model/blocks.py)"
    return simulation.deck(title, header, cells, body, dict(BENCH, **(params or {})))


def passives_deck(header, cells, network):
    """Each Cf unit, the R_S segments in series and the reset switch, as listed."""
    lines = ["* ----------------------------------------------------------------- Cf units"]
    for k, unit in enumerate(network.capacitor_units):
        lines += [f"Vunit{k} unit{k} 0 dc 0 ac 1", unit.line([f"unit{k}", "0"] + ["0"] * (len(unit.nodes) - 2))]

    lines += ["", "* ----------------------------------------------------------------- R_S from 0.40 V",
              "Vrs_start rs0 0 dc 0.40"]
    for k, (segment, near, far) in enumerate(network.series_resistor):
        ends = {near: f"rs{k}", far: f"rs{k + 1}"}
        lines.append(segment.line([ends.get(node, "0") for node in segment.nodes]))
    lines.append(f"Vrs_end rs{len(network.series_resistor)} 0 dc 0.41")

    switch = network.switch
    roles = {netlist.SUM: "sw_sum", netlist.OUTPUT: "sw_out", netlist.RESET: "sw_gate"}
    lines += ["", "* ----------------------------------------------------------------- reset switch, closed",
              "Vsw_sum sw_sum 0 dc 0.40", "Vsw_out sw_out 0 dc 0.41", "Vsw_gate sw_gate 0 dc {vddd}",
              switch.line([roles.get(node, "0") for node in switch.nodes])]

    control = ["", ".control", "set num_threads=1", "op",
               "let r_s_kohm = 0.01 / abs(i(vrs_end)) / 1e3",
               "let r_on_kohm = 0.01 / abs(i(vsw_out)) / 1e3",
               'echo "r_s_kohm = $&r_s_kohm"', 'echo "r_on_kohm = $&r_on_kohm"',
               "ac lin 1 1k 1k"]
    for k in range(len(network.capacitor_units)):
        control += [f"let unit{k}_ff = abs(imag(i(vunit{k}))) / (2 * pi * 1e3) * 1e15",
                    f'echo "unit{k}_ff = $&unit{k}_ff"']
    body = "\n".join(lines + control + [".endc"])
    return simulation.deck("pleolum_core feedback passives (written by model/blocks.py)", header, cells, body)


def comparator_params(slope, cf, r_s, vlo, v_start, vhi):
    """20 nA from release, then the current for this ramp rate from 100 mV under VHI."""
    i_fast, i_test = FAST_CURRENT, slope * cf
    before_step = vhi - 0.1 + (i_fast - i_test) * r_s
    t_switch = RELEASE + cf * (before_step - vlo - v_start - i_fast * r_s) / i_fast
    t_stop = t_switch + 1e-6 + (0.13 + slope * 3e-6) / slope + 5e-6
    return {"i_fast": i_fast, "i_test": i_test, "t_switch": t_switch, "t_stop": t_stop, "vhi_dark": vhi}


# ----------------------------------------------------------------- readers
def read_passives(log, network):
    names = ["r_s_kohm", "r_on_kohm"] + [f"unit{k}_ff" for k in range(len(network.capacitor_units))]
    values = simulation.read_values(log, names, "passives")
    units = sum(values[f"unit{k}_ff"] for k in range(len(network.capacitor_units))) * 1e-15
    if units <= 0 or values["r_s_kohm"] <= 0 or values["r_on_kohm"] <= 0:
        raise BlockError(f"passives out of range: {values}")
    return {"cf_units": units, "r_s": values["r_s_kohm"] * 1e3, "r_on": values["r_on_kohm"] * 1e3}


def read_dark(log):
    """VLO at release, VHI against time, and a line through VOUT - VLO after release."""
    vlo = simulation.read_values(log, ["vlo_release_mv"], "dark")["vlo_release_mv"] * 1e-3
    rows = simulation.read_rows(log, "sample", 3, "dark")
    if len(rows) < 4:
        raise BlockError(f"dark run: {len(rows)} samples")
    times = [row[0] * 1e-6 for row in rows]
    if times != sorted(times):
        raise BlockError("dark run: samples out of time order")

    fitted = [(time, row[1] * 1e-3) for time, row in zip(times, rows) if time >= DARK_FIT_FROM]
    if len(fitted) < 3:
        raise BlockError(f"dark run: {len(fitted)} samples after {DARK_FIT_FROM * 1e6:g} us")
    try:
        drift, v_start = line_fit([time for time, _ in fitted], [value for _, value in fitted])
    except LinearityError as error:
        raise BlockError(f"dark run: {error}") from None
    vhi = [(time, vlo + row[2] * 1e-3) for time, row in zip(times, rows)]
    return {"vlo": vlo, "v_start": v_start, "drift": drift, "vhi_samples": vhi}


def read_amplifier(log):
    """DC gain across the ramp, and the unity-gain frequency from Im(1/A) / w."""
    names = ["vlo_op_mv", "vout_low_mv", "vout_high_mv", "vin_low_uv", "vin_high_uv"]
    values = simulation.read_values(log, names, "amplifier")
    span = (values["vout_high_mv"] - values["vout_low_mv"]) * 1e-3
    step = (values["vin_low_uv"] - values["vin_high_uv"]) * 1e-6
    if span < 0.1 or step <= 0:
        raise BlockError(f"amplifier: VOUT moved {span * 1e3:g} mV for {step * 1e6:g} uV at the input")
    gain = span / step

    readings = []
    for frequency, real, imaginary in simulation.read_rows(log, "response", 3, "amplifier"):
        if frequency <= LAG_BAND_HZ:
            if imaginary <= 0:
                raise BlockError(f"amplifier: 1/A has no lagging part at {frequency:g} Hz")
            readings.append(frequency / imaginary)
    if len(readings) < 2:
        raise BlockError(f"amplifier: {len(readings)} responses below {LAG_BAND_HZ:g} Hz")
    unity = statistics.median(readings)
    if (max(readings) - min(readings)) > LAG_SPREAD * unity:
        raise BlockError(f"amplifier: unity-gain readings spread from {min(readings):.4g} to {max(readings):.4g} Hz")
    return {"gain": gain, "unity_hz": unity, "vlo": values["vlo_op_mv"] * 1e-3}


def read_comparator(logs, vhi_samples):
    """(VOUT ramp rate, VOUT line at the trip - VHI of the dark run) of each run, in rising rate."""
    points = []
    for name, log in logs.items():
        values = simulation.read_values(log, ["slope_mv_us", "vout_line_mv", "trip_after_release_us", "gb_drop_v"], name)
        if values["gb_drop_v"] > GB_DROP_MAX:
            raise BlockError(f"{name}: the boost gate fell {values['gb_drop_v']:.3f} V, so TRIP was forced")
        if values["slope_mv_us"] <= 0:
            raise BlockError(f"{name}: VOUT did not rise ({values['slope_mv_us']} mV/us)")
        vhi = crossing.vhi_at(vhi_samples, values["trip_after_release_us"] * 1e-6)
        points.append((values["slope_mv_us"] * 1e3, values["vout_line_mv"] * 1e-3 - vhi))
    points.sort()
    if len(points) < 3:
        raise BlockError(f"comparator: {len(points)} ramp rates, need 3")
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise BlockError("comparator: two runs gave the same ramp rate")
    return points


# ----------------------------------------------------------------- runs
def comparator_names():
    return [f"comparator_{slope / 1e3:g}" for slope in SLOPES]


def assemble(network, logs):
    """Parameters from the logs of every block run; returns (Parameters, details)."""
    passives = read_passives(logs["passives"], network)
    dark = read_dark(logs["dark"])
    amplifier = read_amplifier(logs["amplifier"])
    # The amplifier's bias comes from an operating point, which could find the
    # bias block's zero-current state where the transient start-up does not.
    if abs(amplifier["vlo"] - dark["vlo"]) > VLO_MATCH:
        raise BlockError(f"amplifier: VLO {amplifier['vlo'] * 1e3:.2f} mV at its operating point, "
                         f"{dark['vlo'] * 1e3:.2f} mV in the dark run")
    trip_points = read_comparator({name: logs[name] for name in comparator_names()}, dark["vhi_samples"])
    parameters = crossing.Parameters(
        cf=passives["cf_units"] + network.coupling,
        c_sum=crossing.CPD + network.shunt,
        r_s=passives["r_s"], r_on=passives["r_on"],
        gain=amplifier["gain"], unity_hz=amplifier["unity_hz"],
        vlo=dark["vlo"], vhi_samples=dark["vhi_samples"],
        v_start=dark["v_start"], drift=dark["drift"],
        trip_points=trip_points)
    parameters.check()
    return parameters, {"cf_units": passives["cf_units"], "coupling": network.coupling}


def characterise(header, cells, folder, extra=None):
    """Run every block at the corner of header; returns (Parameters, details, logs)."""
    with open(cells) as handle:
        network = netlist.core_network(handle.read())
    files = {"afe.spice": front_end_level()}

    first = {"passives": passives_deck(header, cells, network),
             "dark": fixture("dark", header, cells),
             "amplifier": fixture("amplifier", header, cells)}
    logs = simulation.run_all(folder, dict(first, **(extra or {})), files)

    # The comparator runs are placed from the passives and the dark run
    passives = read_passives(logs["passives"], network)
    dark = read_dark(logs["dark"])
    cf = passives["cf_units"] + network.coupling
    ramps = {name: fixture("comparator", header, cells, comparator_params(
                 slope, cf, passives["r_s"], dark["vlo"], dark["v_start"], dark["vhi_samples"][-1][1]))
             for name, slope in zip(comparator_names(), SLOPES)}
    logs.update(simulation.run_all(folder, ramps, files))

    parameters, details = assemble(network, logs)
    return parameters, details, logs


def read_folder(folder, cells):
    """Logs of a finished characterisation, for a report without new runs."""
    with open(cells) as handle:
        network = netlist.core_network(handle.read())
    logs = {}
    for name in ["passives", "dark", "amplifier"] + comparator_names():
        path = os.path.join(folder, name, "run.log")
        with open(path) as log:
            logs[name] = log.read()
        simulation.check_log(logs[name], path)
    return assemble(network, logs)
