import os
import re
import subprocess

import numpy as np


class SimulationError(Exception):
    def __init__(self, message, point=None):
        super().__init__(message)
        self.point = point


# gmin and source stepping warnings are normal at a flip, so only a failed analysis counts
FATAL = re.compile(r"\berror\b|aborted|doanalyses|analysis failed|transient op failed|"
                   r"timestep too small|no such|unable to find|could not find|unknown", re.IGNORECASE)


POINT = re.compile(r"^weyline point (\d+)$")
LIMIT = re.compile(r"condition met: stop\s+after (\d+)")


def fault(text, name):
    """Error for the first fatal line, naming the point that the deck was running then, or None."""
    point = None
    for line in text.splitlines():
        marker = POINT.match(line.strip())
        if marker:
            point = int(marker.group(1))
            continue
        where = f"ngspice run {name}" if point is None else f"ngspice run {name}, point {point}"
        limit = LIMIT.search(line)
        if limit:
            return SimulationError(f"{where}: the simulation did not finish within {limit.group(1)} points",
                                   point)
        if FATAL.search(line):
            return SimulationError(f"{where}: {line.strip()}", point)
    return None


def check_log(text, name, status=0, log_path=None):
    error = fault(text, name)
    if error:
        raise error
    if status != 0:
        raise SimulationError(f"ngspice run {name} exited with {status}, see {log_path or 'its log'}")
    if "weyline run complete" not in text:
        raise SimulationError(f"ngspice run {name} stopped before its last command")


def run(deck, name, folder, outputs=()):
    """Run one deck in batch mode and return its log."""
    for output in outputs:
        path = os.path.join(folder, output)
        if os.path.exists(path):
            os.remove(path)
    deck_path = os.path.join(folder, name + ".cir")
    log_path = os.path.join(folder, name + ".log")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "-o", log_path, deck_path], cwd=folder,
                                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the PATH") from None
    try:
        with open(log_path) as handle:
            log = handle.read()
    except OSError:
        raise SimulationError(f"ngspice run {name} left no log ({log_path})") from None
    log += result.stdout
    check_log(log, name, result.returncode, log_path)
    return log


def read_table(path, columns):
    """Read whitespace-separated numbers written by wrdata."""
    rows = []
    try:
        handle = open(path)
    except OSError:
        raise SimulationError(f"simulator output {path} is missing") from None
    with handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise SimulationError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise SimulationError(f"{path}:{number}: not a number: {line.strip()}") from None
    table = np.array(rows, dtype=float).reshape(-1, columns)
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: holds a value that is not finite")
    return table


def read_sweeps(path, columns, count, stop):
    """Split a table of count transients, each from time 0 to stop in its first column.

    Time steps far below the printed precision repeat a time, and only the last row of it is kept.
    """
    table = read_table(path, columns)
    starts = np.nonzero(table[:, 0] == 0)[0]
    if starts.size != count or (count and starts[0] != 0):
        raise SimulationError(f"{path}: expected {count} runs from time 0, found {starts.size}")
    sweeps = []
    for index, sweep in enumerate(np.split(table, starts[1:]) if count else []):
        steps = np.diff(sweep[:, 0])
        if np.any(steps < 0):
            raise SimulationError(f"{path}: time goes back in run {index}")
        sweep = sweep[np.append(steps > 0, True)]
        if sweep.shape[0] < 3:
            raise SimulationError(f"{path}: run {index} has only {sweep.shape[0]} time points")
        if abs(sweep[-1, 0] - stop) > 1e-6 * stop:
            raise SimulationError(f"{path}: run {index} stops at {sweep[-1, 0]:g} s instead of {stop:g} s")
        sweeps.append(sweep)
    return sweeps
