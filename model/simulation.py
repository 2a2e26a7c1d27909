# =============================================================================
# simulation.py -- ngspice runs and their printed results
# =============================================================================

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                        r"no such vector|no such variable|failed!|singular matrix|"
                        r"unable to open|undefined parameter|could not find a valid modelname", re.I)
WORKERS = 3


class SimulationError(RuntimeError):
    pass


def check_log(text, where="ngspice"):
    """Raise on any line that voids a run, including a failed measure."""
    bad = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if bad:
        raise SimulationError(f"{where}: {bad[0][:200]}")


def read_values(text, names, where="ngspice"):
    """The last 'name = number' of each wanted name, each finite."""
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise SimulationError(f"{where}: no value printed for {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise SimulationError(f"{where}: {name} = {found[name]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise SimulationError(f"{where}: {name} is not finite")
    return values


def read_rows(text, tag, width, where="ngspice"):
    """Rows of numbers printed as 'tag x y ...', each with exactly width numbers."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != width + 1:
            raise SimulationError(f"{where}: {tag} line with {len(fields) - 1} numbers: {line.strip()!r}")
        try:
            row = [float(word) for word in fields[1:]]
        except ValueError:
            raise SimulationError(f"{where}: unreadable {tag} line: {line.strip()!r}") from None
        if not all(map(math.isfinite, row)):
            raise SimulationError(f"{where}: {tag} line is not finite: {line.strip()!r}")
        rows.append(row)
    return rows


def deck(title, header, netlist, body, params=None):
    """A run deck: title, models and cells from signoff, parameters, then the body."""
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f".param {name} = {value!r}" for name, value in (params or {}).items()]
    return "\n".join(lines + [body.rstrip(), ".end", ""])


def template(path):
    """A fixture deck without its title line and .end."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SimulationError(f"{path} does not start with a title line")
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def run(folder, name, text, files=None):
    """Run one deck in its own folder and return its log, which must be clean."""
    place = os.path.join(folder, name)
    os.makedirs(place, exist_ok=True)
    for file_name, content in (files or {}).items():
        with open(os.path.join(place, file_name), "w") as handle:
            handle.write(content)
    with open(os.path.join(place, "run.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(place, "run.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    with open(os.path.join(place, "run.log")) as log:
        text = log.read()
    where = f"ngspice run {name} ({place}/run.log)"
    if done.returncode != 0:
        raise SimulationError(f"{where}: exit code {done.returncode}")
    check_log(text, where)
    return text


def run_all(folder, decks, files=None):
    """Run {name: text} at most WORKERS at a time; every run must succeed."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run, folder, name, text, files) for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}
