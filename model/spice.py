"""ngspice runs for the model's block decks."""

import os
import re
import subprocess

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^(\w+) = ({NUMBER})\s*$", re.M)
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|unknown subckt|failed!|unable to open",
    re.I | re.M,
)


class SimulationError(Exception):
    pass


def values(text):
    """Every 'name = number' line that a deck echoed, by name."""
    found = {}
    for name, number in VALUE_LINE.findall(text):
        found[name.lower()] = float(number)
    return found


def require(found, names, where):
    """The named values, in order; a missing or infinite one is an error."""
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise SimulationError(f"{where}: no value for {', '.join(missing)}")
    return [found[name] for name in names]


def run(deck, name, folder, minutes=5):
    """Write deck as NAME.sp in folder, run ngspice on it, and return its echoed values.

    The log goes to NAME.log. Any ngspice error, a failed measure or a non-zero
    exit makes the run fail, because a half-finished deck still echoes stale values.
    """
    path = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(deck)

    try:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                              text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran longer than {minutes} minutes") from None
    text = done.stdout + done.stderr
    with open(log, "w") as handle:
        handle.write(text)

    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}, see {log}")
    failure = FAILURE.search(text)
    if failure:
        line = text[failure.start():].split("\n", 1)[0].strip()
        raise SimulationError(f"{name}: {line[:160]}, see {log}")
    return values(text)


def read_table(path, columns):
    """Named columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise SimulationError(f"{path}: no such file")
    with open(path) as handle:
        header = [name.lower() for name in handle.readline().split()]
        rows = [line.split() for line in handle if line.strip()]
    missing = [name for name in columns if name.lower() not in header]
    if missing:
        raise SimulationError(f"{path}: no column {', '.join(missing)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise SimulationError(f"{path}: a row that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(header) or len(table) < 2:
        raise SimulationError(f"{path}: too few rows or ragged columns")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: a value that is not finite")
    return [table[:, header.index(name.lower())] for name in columns]
