#!/usr/bin/env python3
import argparse
import csv
import glob
import io
import math
import os
import re
import resource
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from weyline_model import icarus, parameters, stimulus, waves  # noqa: E402

CONFIG = "signoff/weyline.toml"
LIMITS = "signoff/weyline.limits.toml"
BENCH = "model"
RUNS = "build/shmoo"
CSV_PATH = "doc/shmoo.csv"
PAGE_PATH = "doc/shmoo.rst"
SCRIPT = "model/shmoo.py"
COMMAND = "make shmoo"

CORNERS = ("tt", "ss", "ff")
SUPPLIES = (1.2, 1.4, 1.6, 1.8)
PERIODS_NS = (2, 2.5, 3, 4, 5, 6, 8, 10, 12, 16, 20, 25, 30, 40)
# one bench run at a time, which runs its simulations one after another
JOBS = 1
WORDS = 16

FIGURES = ("access_ns", "error_pct", "model_access1_ns", "model_access0_ns",
           "transistor_access1_ns", "transistor_access0_ns", "t_write_ns", "t_precharge_ns")
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
SUPPLY_TOLERANCE = 1e-6

ERRORS = (icarus.ModelError, waves.MeasurementError, stimulus.StimulusError, parameters.ParameterError,
          tomllib.TOMLDecodeError, KeyError, OSError)


class ShmooError(Exception):
    pass


@dataclass
class Run:
    corner: str
    temperature: float
    supply: float
    folder: str
    parameter_file: str
    figures: dict = field(default_factory=dict)


# pattern

def write(address, word):
    return (1, 1, address, word, None)


def read(address, expected):
    return (1, 0, address, 0, expected)


IDLE = (0, 0, 0, 0, None)


def invert(word):
    return ~word & 0xffff


def checkerboard():
    """Cycles (en, we, address, word, expected) of the checkerboard and its inverse, each read back."""
    board = [0xaaaa if row % 2 else 0x5555 for row in range(WORDS)]
    cycles = [IDLE]
    cycles += [write(row, board[row]) for row in range(WORDS)]
    for row in range(WORDS):
        cycles += [read(row, board[row]), write(row, invert(board[row]))]
    cycles += [read(row, invert(board[row])) for row in range(WORDS)]
    return cycles


# corners

def corner_temperatures(path, names):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    known = {corner["name"]: float(corner["temp"]) for corner in limits.get("corner", [])}
    missing = [name for name in names if name not in known]
    if missing:
        raise ShmooError(f"{path} has no corner {', '.join(missing)}")
    return {name: known[name] for name in names}


def number_text(value):
    return f"{value:g}"


def bench_command(corner, temperature, supplies, out):
    return ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--at", f"temp={number_text(temperature)}",
            "--at", "vdd=" + ",".join(number_text(supply) for supply in supplies), "-j", str(JOBS), "--out", out]


def run_bench(corner, temperature, supplies, out, log_path):
    command = bench_command(corner, temperature, supplies, out)
    print(" ".join(command), flush=True)
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(log_path) as log:
            tail = log.read().strip().splitlines()[-6:]
        raise ShmooError(f"the model bench at {corner} exited with {result.returncode}; see {log_path}:\n"
                         + "\n".join(tail))


# run folders

def header_point(path):
    """Corner, temperature and supply of one run, from the header that signoff gave its bench."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    label = lines[0].split() if lines else []
    if len(label) < 2 or label[0] != "*":
        raise ShmooError(f"{path}: the first line names no corner")
    temperature = supply = None
    for line in lines:
        match = re.match(r"^\.temp\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            temperature = float(match.group(1))
        match = re.match(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            supply = float(match.group(1))
    if temperature is None or supply is None:
        raise ShmooError(f"{path} gives no .temp or no .param vdd")
    return label[1], temperature, supply


def read_figures(path, names=FIGURES):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ShmooError(f"{path} can't be read: {error.strerror}") from None
    printed = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                printed[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ShmooError(f"{path}: {line.strip()} is not a number") from None
    missing = [name for name in names if name not in printed]
    if missing:
        errors = [line.strip() for line in text.splitlines() if "error:" in line]
        cause = f" ({errors[-1]})" if errors else ""
        raise ShmooError(f"{path} prints no {', '.join(missing)}{cause}")
    bad = [name for name in names if not math.isfinite(printed[name]) or printed[name] < 0]
    if bad:
        raise ShmooError(f"{path}: {', '.join(bad)} is not a finite figure of zero or more")
    return {name: printed[name] for name in names}


def collect(out, corner, temperature, supplies):
    """The run of each supply in one bench's output folder, with its parameter file and figures."""
    found = {}
    for header in sorted(glob.glob(os.path.join(out, "spec", BENCH, "*", "header.spice"))):
        folder = os.path.dirname(header)
        name, at_temperature, supply = header_point(header)
        if name != corner or abs(at_temperature - temperature) > 0.01:
            continue
        key = round(supply, 6)
        if key in found:
            raise ShmooError(f"two runs at {corner}, {supply:g} V: {found[key].folder} and {folder}")
        parameter_file = os.path.join(folder, parameters.FILE_NAME)
        if not os.path.isfile(parameter_file):
            raise ShmooError(f"the run in {folder} wrote no {parameters.FILE_NAME}")
        characterised = parameters.read(parameter_file)["vdd_characterised"]
        if abs(characterised - supply) > SUPPLY_TOLERANCE:
            raise ShmooError(f"{parameter_file} is characterised at {characterised:g} V, its run at {supply:g} V")
        figures = read_figures(os.path.join(folder, "command.log"))
        found[key] = Run(corner, temperature, supply, folder, parameter_file, figures)
    missing = [supply for supply in supplies if round(supply, 6) not in found]
    if missing:
        raise ShmooError(f"no model bench run at {corner}, {temperature:g} C, "
                         f"{', '.join(number_text(supply) for supply in missing)} V in {out}")
    return [found[round(supply, 6)] for supply in supplies]


# sweep

def sweep(run, periods_ns, cycles, out):
    points = []
    for period in periods_ns:
        folder = os.path.join(out, "sweep", f"{run.corner}_vdd_{number_text(run.supply)}", f"period_{number_text(period)}")
        outcome = icarus.simulate(run.parameter_file, period * 1e-9, cycles, folder)
        points.append((run.corner, run.supply, period, outcome.passed))
    return points


# record

def record_comment(temperatures):
    conditions = spoken_list(f"{corner} at {number_text(temperature)} C" for corner, temperature in temperatures.items())
    return (f"# generated by {SCRIPT} ({COMMAND}) from the real-number model, characterised by the model bench "
            f"at {conditions}, do not edit")


def csv_text(points, comment):
    buffer = io.StringIO()
    buffer.write(comment + "\n")
    table = csv.writer(buffer, lineterminator="\n")
    table.writerow(["corner", "vdd", "period_ns", "result"])
    for corner, supply, period, passed in points:
        table.writerow([corner, number_text(supply), number_text(period), "pass" if passed else "fail"])
    return buffer.getvalue()


def shortest_pass(points, corner, supply):
    passing = [period for name, at, period, passed in points if name == corner and at == supply and passed]
    return min(passing) if passing else None


def list_table(caption, header, rows, widths=None):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + cell)
    return lines


def bound_by(figures):
    phases = {"read": figures["access_ns"], "write": figures["t_write_ns"], "precharge": figures["t_precharge_ns"]}
    return max(phases, key=phases.get)


def spoken_list(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), width=88).splitlines() + [""]


def page_text(runs, points, periods_ns, temperatures, out=RUNS):
    corners = list(dict.fromkeys(run.corner for run in runs))
    supplies = list(dict.fromkeys(run.supply for run in runs))
    conditions = spoken_list(f"{corner} at {number_text(temperatures[corner])} C" for corner in corners)
    template = " ".join(bench_command("CORNER", 0, supplies, f"{out}/CORNER")).replace("temp=0", "temp=TEMP")
    lines = [".. generated by model/shmoo.py (make shmoo), do not edit by hand", "", "Model shmoo", "===========", ""]
    lines += paragraph(
        f"The shmoo gives the clock periods at which Weyline writes and reads back every word, over supply "
        f"({spoken_list(number_text(supply) for supply in supplies)} V), at the corners {spoken_list(corners)}. "
        "Every pass and fail on this page is a model figure, from the real-number SystemVerilog model in "
        "Icarus, and not from a transistor simulation of the macro.")
    lines += paragraph(
        f"The model was characterised at each corner and supply by the model bench, {conditions}, so every "
        "supply of every corner has its own parameter file. One bench run was made for each corner, with "
        "TEMP the corner's own temperature:")
    lines += [".. code-block:: sh", "", f"   {template}", ""]
    lines += paragraph(
        f"Each parameter file was then run over clock periods from {number_text(periods_ns[0])} ns to "
        f"{number_text(periods_ns[-1])} ns with a 50% duty cycle. The inputs of each cycle change 0.525 of a "
        "period after the falling edge before it, early in the high phase, which is the model's default "
        "launch. The pattern follows the sign-off checkerboard bench. A checkerboard (0x5555 in even rows, "
        "0xaaaa in odd rows) is written to all 16 words, each word is read back before its inverse is "
        "written, and the inverse is read back in 16 reads in a row. A point passes when all 512 bits read "
        "back right at the end of their cycles. It fails where the low phase is shorter than the read access "
        "or the write time, or where the high phase is shorter than the precharge time.")
    lines += paragraph(
        "This page and the shmoo record (doc/shmoo.csv) are generated by model/shmoo.py, which "
        "``make shmoo`` runs, and must not be edited by hand.")
    lines += ["Shmoo", "-----", "", "P is a pass and F a fail.", ""]
    header = ["vdd (V)", *(number_text(period) for period in periods_ns)]
    results = {(corner, supply, period): passed for corner, supply, period, passed in points}
    for corner in corners:
        rows = []
        for supply in supplies:
            cells = []
            for period in periods_ns:
                passed = results.get((corner, supply, period))
                if passed is None:
                    raise ShmooError(f"no result at {corner}, {supply:g} V, {period:g} ns")
                cells.append("P" if passed else "F")
            rows.append([number_text(supply), *cells])
        caption = f"{corner}, {number_text(temperatures[corner])} C, clock period in ns"
        lines += list_table(caption, header, rows)
        lines.append("")

    lines += ["Read access and shortest period", "-------------------------------", ""]
    lines += paragraph(
        "The shortest passing period is the shortest of those swept, so the limit lies between it and the "
        "next shorter period swept. The read access of a 1 and of a 0 is that of the worst bit of the far "
        "row, from the model and from the transistor run of the read access pattern that the same bench run "
        "makes. The error is the larger of the two relative errors. The write time and the precharge time "
        "are parameters of the model, which bound the low and the high phase. The last column names the "
        "longest of the read access, the write time and the precharge time, which sets the shortest period.")
    header = ["Corner", "vdd (V)", "Shortest pass (ns)", "Model 1 (ns)", "Model 0 (ns)", "Transistors 1 (ns)",
              "Transistors 0 (ns)", "Error (%)", "Write (ns)", "Precharge (ns)", "Set by"]
    rows = []
    for run in runs:
        shortest = shortest_pass(points, run.corner, run.supply)
        figures = run.figures
        rows.append([run.corner, number_text(run.supply), "none" if shortest is None else number_text(shortest),
                     f"{figures['model_access1_ns']:.3f}", f"{figures['model_access0_ns']:.3f}",
                     f"{figures['transistor_access1_ns']:.3f}", f"{figures['transistor_access0_ns']:.3f}",
                     f"{figures['error_pct']:.2f}", f"{figures['t_write_ns']:.3f}", f"{figures['t_precharge_ns']:.3f}",
                     bound_by(figures)])
    lines += list_table("Model figures at each corner and supply", header, rows)
    lines += ["", "Runs", "----", ""]
    lines += paragraph(
        "Each point comes from the run folder below, which holds its parameter file (weyline_params.svh) "
        "and the bench's log with its figures. The folders are in the work tree's build folder, which is "
        "not committed, and ``make shmoo`` makes them again.")
    rows = [[run.corner, number_text(run.supply), f"``{os.path.relpath(run.folder, ROOT)}``"] for run in runs]
    lines += list_table("Model bench runs", ["Corner", "vdd (V)", "Run folder"], rows)
    return "\n".join(lines) + "\n"


def write_text(path, text):
    with open(path, "w") as handle:
        handle.write(text)


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main(arguments):
    parser = argparse.ArgumentParser(prog=SCRIPT)
    parser.add_argument("--reuse-runs", action="store_true",
                        help=f"sweep the model bench runs already in {RUNS} in place of running the bench again")
    options = parser.parse_args(arguments)

    try:
        os.chdir(ROOT)
        temperatures = corner_temperatures(LIMITS, CORNERS)
        cycles = checkerboard()
        runs, points = [], []
        for corner, temperature in temperatures.items():
            out = os.path.join(RUNS, corner)
            if not options.reuse_runs:
                os.makedirs(RUNS, exist_ok=True)
                run_bench(corner, temperature, SUPPLIES, out, os.path.join(RUNS, f"{corner}.log"))
            found = collect(out, corner, temperature, SUPPLIES)
            for run in found:
                swept = sweep(run, PERIODS_NS, cycles, out)
                shortest = shortest_pass(swept, run.corner, run.supply)
                print(f"{corner} {run.supply:g} V: shortest pass {'none' if shortest is None else f'{shortest:g} ns'}, "
                      f"model access {run.figures['access_ns']:.3f} ns, error {run.figures['error_pct']:.2f}%",
                      flush=True)
                points += swept
            runs += found
        write_text(CSV_PATH, csv_text(points, record_comment(temperatures)))
        write_text(PAGE_PATH, page_text(runs, points, PERIODS_NS, temperatures))
    except ShmooError as error:
        print(f"shmoo: {error}", file=sys.stderr)
        return 1
    except ERRORS as error:
        print(f"shmoo: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {CSV_PATH} and {PAGE_PATH}, {len(points)} points; cpu time {cpu_minutes():.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
