import os
import re
import subprocess

import numpy as np

DONE = "weyline_model deck done"

# the same start-up settings as the sign-off runs; without hsa the kit's
# parameter expressions take ten times longer to expand
STARTUP = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# gmin and source stepping notes are normal in a latch-heavy deck, so only
# a failed analysis or a missing part counts
FATAL = re.compile(r"\berror\b|aborted|analysis failed|transient op failed|timestep too small|"
                   r"no such vector|unable to find|could not find|unknown subckt|unknown model|"
                   r"singular matrix", re.IGNORECASE)


class SimulationError(Exception):
    pass


def check_log(text, name, status):
    for line in text.splitlines():
        if FATAL.search(line):
            raise SimulationError(f"ngspice run {name}: {line.strip()}")
    if status != 0:
        raise SimulationError(f"ngspice run {name} exited with {status}")
    if DONE not in text:
        raise SimulationError(f"ngspice run {name} stopped before its last command")


def start(deck, name, folder):
    """Write the deck and its start-up file and start ngspice in the background."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(STARTUP)
    deck_path = os.path.join(folder, name + ".cir")
    log_path = os.path.join(folder, name + ".log")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    try:
        process = subprocess.Popen(["ngspice", "-b", "-o", log_path, deck_path], cwd=folder,
                                   stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the PATH") from None
    return Run(name, process, log_path)


class Run:
    def __init__(self, name, process, log_path):
        self.name = name
        self.process = process
        self.log_path = log_path

    def wait(self):
        output, _ = self.process.communicate()
        try:
            with open(self.log_path) as handle:
                log = handle.read()
        except OSError:
            raise SimulationError(f"ngspice run {self.name} left no log ({self.log_path})") from None
        log += output
        check_log(log, self.name, self.process.returncode)
        return log


def run(deck, name, folder):
    return start(deck, name, folder).wait()


def read_table(path, names):
    """Vectors written by wrdata, which gives each one its own time column."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"simulator output {path} can't be read: {error}") from None
    if raw.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: expected {2 * len(names)} columns, found {raw.shape[1]}")
    if raw.shape[0] < 3:
        raise SimulationError(f"{path}: only {raw.shape[0]} rows")
    if not np.all(np.isfinite(raw)):
        raise SimulationError(f"{path}: holds a value that is not finite")
    time = raw[:, 0]
    if np.any(np.diff(time) < 0):
        raise SimulationError(f"{path}: time goes back")
    return time, {name: raw[:, 2 * index + 1] for index, name in enumerate(names)}

