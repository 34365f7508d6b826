#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from weyline_yield import benches, cell, curves, netlist, spice  # noqa: E402
from weyline_yield.__main__ import header_parameter  # noqa: E402
from weyline_yield.modes import SIDES, Setup, Write  # noqa: E402

CONFIG = "signoff/weyline.toml"
LIMITS = "signoff/weyline.limits.toml"
RUNS = "build/plots"
DOC = "doc"
RECORDS = "doc/records"
SHMOO = "doc/shmoo.csv"

ACCESS_CORNERS = ("tt", "ss", "ff")
ACCESS_SUPPLIES = (1.2, 1.35, 1.5, 1.65, 1.8)
CELL_SUPPLY = 1.2
# the sign-off run found the smallest hold margin at sf and the smallest write margin at fs, both cold
FACTORIAL_CORNERS = ("sf", "fs")
FACTORIAL_TEMP = 0
JOBS = 2
SHMOO_COLUMNS = ("corner", "vdd", "period_ns", "result")
SHMOO_CORNERS = ("tt", "ss", "ff")

# the margins file rounds each shift to six digits, which moves a re-simulated margin by microvolts, never by this
AGREEMENT_V = 0.5e-3

FIGURE_SIZE = (6.0, 4.0)
DPI = 100
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green", "sf": "tab:purple", "fs": "tab:orange"}


class PlotError(Exception):
    pass


# specification

def read_limits(path=None):
    path = path or os.path.join(ROOT, LIMITS)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None


def corner_temperatures(limits):
    return {corner["name"]: float(corner["temp"]) for corner in limits.get("corner", [])}


def spec_row(limits, name):
    for row in limits.get("spec", []):
        if row.get("name") == name:
            return row
    raise PlotError(f"{LIMITS} has no row {name}")


# signoff runs and their printed figures

def run_signoff(arguments, log_path):
    command = ["signoff", "sim", CONFIG, *arguments]
    shown = " ".join(command)
    print(f"plots: {shown}", file=sys.stderr)
    os.makedirs(os.path.dirname(log_path), exist_ok=True)
    try:
        result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise PlotError("signoff is not on the PATH") from None
    with open(log_path, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise PlotError(f"{shown} exited with {result.returncode}, see {log_path}")
    return result.stdout


PRINTED = re.compile(r"^(\w+) (\w+)((?: [\w.]+=[^\s:]+)*): (.+)$")


def read_printed(text, bench):
    """Each line that signoff prints for a run of the bench, as its corner, settings and figures.

    A figure is kept as text, so that a value which is not a number fails only where it is used.
    """
    entries = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith(bench + " "):
            continue
        match = PRINTED.match(line.strip())
        if not match or match.group(1) != bench:
            raise PlotError(f"line {line_number}: cannot read: {line.strip()}")
        settings = dict(item.split("=", 1) for item in match.group(3).split())
        figures = {}
        for item in match.group(4).split(", "):
            name, equals, value = item.partition("=")
            if not equals or not name.strip():
                raise PlotError(f"line {line_number}: cannot read figure '{item}'")
            figures[name.strip()] = value.strip()
        entries.append({"corner": match.group(2), "settings": settings, "figures": figures})
    return entries


def finite_number(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def same_setting(text, value):
    found = finite_number(text)
    return found is not None and abs(found - value) < 1e-9


def printed_figure(entries, corner, figure, **settings):
    """The one value of a figure at a corner and settings, which must be a finite number."""
    chosen = [entry for entry in entries if entry["corner"] == corner
              and all(same_setting(entry["settings"].get(key, "nan"), value) for key, value in settings.items())]
    where = " ".join([corner] + [f"{key}={value:g}" for key, value in settings.items()])
    if not chosen:
        raise PlotError(f"no run printed at {where}")
    if len(chosen) > 1:
        raise PlotError(f"{len(chosen)} runs printed at {where}")
    text = chosen[0]["figures"].get(figure)
    if text is None:
        raise PlotError(f"the run at {where} printed no {figure}")
    value = finite_number(text)
    if value is None:
        raise PlotError(f"the run at {where} printed {figure}={text}, which is not a number")
    return value


# records

def write_record(name, command, columns, rows):
    os.makedirs(os.path.join(ROOT, RECORDS), exist_ok=True)
    path = os.path.join(ROOT, RECORDS, name)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by doc/plots.py from {command}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)
    return path


def save(figure, path):
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    return path


# read access

def access_command(corner):
    supplies = ",".join(f"{supply:g}" for supply in ACCESS_SUPPLIES)
    return ["read_access", "--corner", corner, "--at", f"vdd={supplies}", "--samples", "0", "-j", str(JOBS),
            "--out", f"{RUNS}/read_access_{corner}"]


def access_series(corner, text, temperatures):
    entries = read_printed(text, "read_access")
    access = [printed_figure(entries, corner, "access_ns", vdd=supply) for supply in ACCESS_SUPPLIES]
    return {"corner": corner, "temp": temperatures[corner], "supplies": list(ACCESS_SUPPLIES), "access_ns": access}


def draw_read_access(series, limit_ns, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for line in series:
        axes.plot(line["supplies"], line["access_ns"], marker="o", color=COLOURS.get(line["corner"]),
                  label=f"{line['corner']}, {line['temp']:g} C")
    axes.axhline(limit_ns, color="black", linestyle="--", linewidth=1, label=f"limit {limit_ns:g} ns")
    axes.set_xlabel("supply vdd (V)")
    axes.set_ylabel("read access (ns)")
    axes.set_ylim(0, limit_ns * 1.1)
    axes.set_title("Read access, extracted array, no mismatch")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    return save(figure, path)


def plot_read_access():
    limits = read_limits()
    temperatures = corner_temperatures(limits)
    limit_ns = float(spec_row(limits, "read_access")["max"])
    series = []
    for corner in ACCESS_CORNERS:
        if corner not in temperatures:
            raise PlotError(f"{LIMITS} has no corner {corner}")
        text = run_signoff(access_command(corner), os.path.join(ROOT, RUNS, f"read_access_{corner}.log"))
        series.append(access_series(corner, text, temperatures))

    command = "signoff sim " + CONFIG + " " + " ".join(access_command("C")) + " for C in " + ", ".join(ACCESS_CORNERS)
    rows = [[line["corner"], f"{line['temp']:g}", f"{supply:g}", f"{value:g}", "extracted array",
             f"{RUNS}/read_access_{line['corner']}"]
            for line in series for supply, value in zip(line["supplies"], line["access_ns"])]
    write_record("read_access_supply.csv", command,
                 ["corner", "temp_c", "vdd_v", "access_ns", "netlist", "run"], rows)
    return draw_read_access(series, limit_ns, os.path.join(ROOT, DOC, "read_access_supply.png"))


# factorial runs

_factorial = {}


def factorial_command():
    return ["factorial", "--corner", ",".join(FACTORIAL_CORNERS), "--at", f"vdd={CELL_SUPPLY:g}",
            "--at", f"temp={FACTORIAL_TEMP:g}", "-j", str(JOBS), "--out", f"{RUNS}/factorial"]


SAMPLER_START = re.compile(r"^factorial sampler at corner (\S+), process \S+, temp (\S+), supply (\S+) V$")


def factorial_places(run):
    """Each run folder of the sampler, by the corner and temperature that its log names."""
    top = os.path.join(run, "spec", "factorial")
    places = {}
    for name in sorted(os.listdir(top)) if os.path.isdir(top) else []:
        folder = os.path.join(top, name)
        log = os.path.join(folder, "command.log")
        if not os.path.isfile(log):
            continue
        with open(log) as handle:
            first = handle.readline().strip()
        match = SAMPLER_START.match(first)
        if not match:
            raise PlotError(f"{log}: does not start with the sampler's settings")
        places[match.group(1), float(match.group(2))] = {"folder": folder, "supply": float(match.group(3))}
    return places


def factorial_run():
    if "run" not in _factorial:
        try:
            run = os.path.join(ROOT, RUNS, "factorial")
            text = run_signoff(factorial_command(), os.path.join(ROOT, RUNS, "factorial.log"))
            _factorial["run"] = (run, read_printed(text, "factorial"), factorial_places(run))
        except PlotError as error:
            _factorial["run"] = error
    if isinstance(_factorial["run"], PlotError):
        raise _factorial["run"]
    return _factorial["run"]


def worst_place(figure):
    """The corner of the smallest printed figure, its value in mV, the sampler's folder there and the run."""
    run, entries, places = factorial_run()
    found = []
    for corner in FACTORIAL_CORNERS:
        value = printed_figure(entries, corner, figure, vdd=CELL_SUPPLY, temp=FACTORIAL_TEMP)
        place = places.get((corner, float(FACTORIAL_TEMP)))
        if place is None:
            raise PlotError(f"the factorial run left no sampler folder for {corner} at {FACTORIAL_TEMP:g} C")
        if abs(place["supply"] - CELL_SUPPLY) > 1e-9:
            raise PlotError(f"{place['folder']}: the sampler ran at {place['supply']:g} V")
        found.append((value, corner, place["folder"]))
    value, corner, folder = min(found)
    return corner, value, folder, run


def read_margins(path, devices):
    """Shifts in sigma and the margin in volts of every point in a sampler's margins file."""
    try:
        with open(path) as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if not rows:
        raise PlotError(f"{path} is empty")
    columns = [f"{device.name}_sigma" for device in devices] + ["margin_v"]
    if rows[0][:len(columns)] != columns:
        raise PlotError(f"{path}: expected the columns {','.join(columns)}, found {','.join(rows[0])}")
    try:
        table = np.array([[float(field) for field in row[:len(columns)]] for row in rows[1:]], dtype=float)
    except ValueError:
        raise PlotError(f"{path}: holds a value that is not a number") from None
    if table.size == 0 or not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: holds no points, or a value that is not finite")
    return table[:, :-1], table[:, -1]


def cell_setup(run, folder, name):
    header = os.path.join(folder, "header.spice")
    cells = os.path.join(folder, "cells.spice")
    for path in (header, cells):
        if not os.path.isfile(path):
            raise PlotError(f"the sampler left no {path}")
    supply = header_parameter(header, "vdd")
    if supply is None or abs(supply - CELL_SUPPLY) > 1e-9:
        raise PlotError(f"{header} does not set vdd={CELL_SUPPLY:g}")
    bitcell = cell.identify(netlist.find_subcircuit(cells, cell.CELL))
    work = os.path.join(ROOT, RUNS, name)
    os.makedirs(work, exist_ok=True)
    # the run's own start-up file, so that ngspice solves as it did inside the sampler
    init = os.path.join(run, "spice")
    if not os.path.isfile(os.path.join(init, ".spiceinit")):
        raise PlotError(f"the factorial run left no {init}/.spiceinit")
    os.environ["SPICE_USERINIT_DIR"] = init
    return Setup(header=header, netlist=cells, folder=work, supply=supply, bitcell=bitcell)


def worst_point(setup, folder, mode_name, recorded_mv):
    devices = setup.bitcell.core()
    sigmas, margins = read_margins(os.path.join(folder, f"{mode_name}_factorial_margins.csv"), devices)
    index, margin = curves.worst(margins)
    if abs(margin * 1e3 - recorded_mv) > 0.05:
        raise PlotError(f"{folder}: the worst {mode_name} margin is {margin * 1e3:.2f} mV, "
                        f"but the run printed {recorded_mv:g} mV")
    shifts = sigmas[index] * np.array([device.sigma for device in devices])
    return sigmas[index], shifts, margin


def shift_columns():
    return [f"{role}_sigma" for role in cell.CORE]


# butterfly

def largest_square(sweep, out_qb, out_q, samples=4001):
    """Lower left corner and side of the largest square in each lobe, in (q, qb).

    The geometry follows weyline_yield.curves.butterfly_lobes, which gives the sides alone.
    """
    offset_qb = out_qb - sweep
    offset_q = sweep - out_q
    offsets = np.linspace(max(offset_qb.min(), offset_q.min()), min(offset_qb.max(), offset_q.max()), samples)
    x_qb = np.interp(offsets, offset_qb[::-1], sweep[::-1])
    x_q = np.interp(offsets, offset_q, out_q)
    gap = x_qb - x_q
    first, second = int(np.argmax(gap)), int(np.argmax(-gap))
    return ((x_q[first], x_q[first] + offsets[first], gap[first]),
            (x_qb[second], x_qb[second] + offsets[second], -gap[second]))


def butterfly_curves(setup, rows):
    open_text = cell.open_loop(setup.bitcell, benches.OPEN_CELL)
    deck, outputs = benches.hold_deck("butterfly", setup.header, setup.netlist, setup.bitcell, open_text,
                                      setup.supply, rows)
    spice.run(deck, "butterfly", setup.folder, outputs)
    _, stop = benches.hold_sweep(setup.supply)
    sweeps = spice.read_sweeps(os.path.join(setup.folder, outputs[0]), 3, len(rows), stop)
    found = []
    for sweep in sweeps:
        sweep_in = benches.hold_input(sweep[:, 0])
        lobes = curves.butterfly_lobes(sweep_in, sweep[:, 1], sweep[:, 2])
        found.append({"sweep": sweep_in, "out_qb": sweep[:, 1], "out_q": sweep[:, 2], "lobes": lobes})
    return found


def draw_butterfly(points, title, path):
    """points: dicts of label, sweep, out_qb, out_q and lobes; the last one gets its smaller square drawn."""
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    worst = points[-1]
    # the worst point goes first, so that the dashed nominal curves stay visible where the two coincide
    styles = [{"color": "tab:red", "linewidth": 1.5}] + [{"color": "black", "linestyle": "--", "linewidth": 0.8}] * (
        len(points) - 1)
    for point, style in zip([worst] + points[:-1], styles):
        axes.plot(point["sweep"], point["out_qb"], label=point["label"], **style)
        axes.plot(point["out_q"], point["sweep"], **style)
    squares = largest_square(worst["sweep"], worst["out_qb"], worst["out_q"])
    x, y, side = min(squares, key=lambda square: square[2])
    axes.add_patch(plt.Rectangle((x, y), side, side, facecolor="tab:blue", alpha=0.15, edgecolor="none"))
    axes.add_patch(plt.Rectangle((x, y), side, side, fill=False, edgecolor="tab:blue", linewidth=1.2))
    axes.annotate(f"{side * 1e3:.1f} mV", (x + side / 2, y + side / 2), ha="center", va="center",
                  color="tab:blue", fontsize=9)
    supply = max(float(np.max(worst["sweep"])), 0.1)
    axes.set_xlim(-0.02 * supply, 1.02 * supply)
    axes.set_ylim(-0.02 * supply, 1.02 * supply)
    axes.set_aspect("equal")
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_title(title, fontsize=10)
    axes.legend(loc="lower right", bbox_to_anchor=(0.97, 0.07), fontsize=8)
    figure.tight_layout()
    return save(figure, path)


def plot_butterfly():
    corner, recorded_mv, folder, run = worst_place("hold_snm_mv")
    setup = cell_setup(run, folder, "butterfly")
    devices = setup.bitcell.core()
    sigmas, shifts, margin = worst_point(setup, folder, "hold", recorded_mv)
    nominal, worst = butterfly_curves(setup, np.array([np.zeros(len(devices)), shifts]))
    if abs(min(worst["lobes"]) - margin) > AGREEMENT_V:
        raise PlotError(f"the worst hold point gives {min(worst['lobes']) * 1e3:.2f} mV again, "
                        f"against {margin * 1e3:.2f} mV in {folder}")

    where = f"{corner}, {CELL_SUPPLY:g} V, {FACTORIAL_TEMP:g} C"
    nominal["label"] = f"nominal, {min(nominal['lobes']) * 1e3:.1f} mV"
    worst["label"] = f"5-sigma point, {min(worst['lobes']) * 1e3:.1f} mV"
    command = "signoff sim " + CONFIG + " " + " ".join(factorial_command()) + ", hold points simulated again"
    rows = [[label, corner, f"{FACTORIAL_TEMP:g}", f"{CELL_SUPPLY:g}", *[f"{sigma:.2f}" for sigma in point_sigmas],
             f"{point['lobes'][0] * 1e3:.2f}", f"{point['lobes'][1] * 1e3:.2f}",
             f"{min(point['lobes']) * 1e3:.2f}", "schematic cell", os.path.relpath(folder, ROOT)]
            for label, point_sigmas, point in (("nominal", np.zeros(len(devices)), nominal),
                                               ("worst", sigmas, worst))]
    write_record("butterfly.csv", command,
                 ["point", "corner", "temp_c", "vdd_v", *shift_columns(), "q_low_lobe_mv", "q_high_lobe_mv",
                  "hold_margin_mv", "netlist", "run"], rows)
    return draw_butterfly([nominal, worst], f"Hold butterfly, schematic cell, {where}",
                          os.path.join(ROOT, DOC, "butterfly.png"))


# write margin

def write_flips(setup, rows):
    """Flip curve of the side that flips at the lower bitline, and the refined flip point, of each row."""
    mode = Write(setup)
    margins = mode.margins(rows, "write_flip")
    coarse, _ = mode.flip_curves(rows, "write_curves")
    found = []
    for row, margin in zip(coarse, margins):
        flips = []
        for side, (bitline, difference) in enumerate(row):
            flip = curves.write_flip(bitline, difference)
            flips.append(np.inf if flip is None else flip[0])
        side = int(np.argmin(flips))
        bitline, difference = row[side]
        found.append({"bitline": bitline, "difference": difference, "flip": float(margin), "side": SIDES[side]})
    return found


FALLING = {"xone": "WBL", "xzero": "WBLB"}


def draw_write(points, title, path):
    """points: dicts of label, bitline, difference and flip; the last one gets its flip and margin marked."""
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    styles = [{"color": "black", "linestyle": "--", "linewidth": 0.8}] * (len(points) - 1) + [{"color": "tab:red"}]
    for point, style in zip(points, styles):
        axes.plot(point["bitline"], point["difference"], label=point["label"], **style)
    worst = points[-1]
    flip = worst["flip"]
    top = float(np.max(worst["difference"]))
    axes.axhline(0, color="black", linewidth=0.6)
    axes.plot([flip], [0], marker="o", linestyle="none", color="tab:blue", label="flip point")
    axes.annotate("", xy=(flip, 0.25 * top), xytext=(0, 0.25 * top),
                  arrowprops={"arrowstyle": "<->", "color": "black", "linewidth": 1})
    axes.annotate(f"margin {flip * 1e3:.1f} mV", (flip / 2, 0.25 * top), xytext=(0, 5),
                  textcoords="offset points", ha="center", fontsize=8, color="tab:blue")
    axes.axvline(0, color="black", linewidth=0.6)
    sides = {point["side"] for point in points}
    if sides == {"xone"}:
        axes.set_xlabel("WBL (V)")
        axes.set_ylabel("q minus qb (V)")
    elif sides == {"xzero"}:
        axes.set_xlabel("WBLB (V)")
        axes.set_ylabel("qb minus q (V)")
    else:
        axes.set_xlabel("falling write bitline (V)")
        axes.set_ylabel("high node minus low node (V)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    return save(figure, path)


def plot_write():
    corner, recorded_mv, folder, run = worst_place("write_margin_mv")
    setup = cell_setup(run, folder, "write")
    devices = setup.bitcell.core()
    sigmas, shifts, margin = worst_point(setup, folder, "write", recorded_mv)
    nominal, worst = write_flips(setup, np.array([np.zeros(len(devices)), shifts]))
    if abs(worst["flip"] - margin) > AGREEMENT_V:
        raise PlotError(f"the worst write point flips at {worst['flip'] * 1e3:.2f} mV again, "
                        f"against {margin * 1e3:.2f} mV in {folder}")

    where = f"{corner}, {CELL_SUPPLY:g} V, {FACTORIAL_TEMP:g} C"
    nominal["label"] = f"nominal cell, flip at {nominal['flip'] * 1e3:.1f} mV"
    worst["label"] = f"worst 5-sigma point, flip at {worst['flip'] * 1e3:.1f} mV"
    command = "signoff sim " + CONFIG + " " + " ".join(factorial_command()) + ", write points simulated again"
    rows = [[label, corner, f"{FACTORIAL_TEMP:g}", f"{CELL_SUPPLY:g}", *[f"{sigma:.2f}" for sigma in point_sigmas],
             FALLING[point["side"]], f"{point['flip'] * 1e3:.2f}", "schematic cell", os.path.relpath(folder, ROOT)]
            for label, point_sigmas, point in (("nominal", np.zeros(len(devices)), nominal),
                                               ("worst", sigmas, worst))]
    write_record("write_margin.csv", command,
                 ["point", "corner", "temp_c", "vdd_v", *shift_columns(), "falling_bitline", "write_margin_mv",
                  "netlist", "run"], rows)
    return draw_write([nominal, worst], f"Write flip, schematic cell, {where}",
                      os.path.join(ROOT, DOC, "write_margin.png"))


# shmoo

def read_shmoo(path):
    """Rows of a shmoo file as (corner, vdd, period_ns, passed), after its comment line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("#"):
        raise PlotError(f"{path}: the first line is not a comment")
    reader = csv.DictReader(lines[1:])
    missing = [column for column in SHMOO_COLUMNS if column not in (reader.fieldnames or [])]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for row in reader:
        line_number = reader.line_num + 1
        corner = (row["corner"] or "").strip()
        if corner not in SHMOO_CORNERS:
            raise PlotError(f"{path}:{line_number}: unknown corner '{corner}'")
        supply, period = finite_number(row["vdd"]), finite_number(row["period_ns"])
        if supply is None or period is None or period <= 0:
            raise PlotError(f"{path}:{line_number}: vdd and period_ns must be numbers, found {row['vdd']}, "
                            f"{row['period_ns']}")
        result = (row["result"] or "").strip().lower()
        if result not in ("pass", "fail"):
            raise PlotError(f"{path}:{line_number}: unknown result '{row['result']}'")
        rows.append((corner, supply, period, result == "pass"))
    absent = [corner for corner in SHMOO_CORNERS if corner not in {row[0] for row in rows}]
    if absent:
        raise PlotError(f"{path}: no points at {', '.join(absent)}")
    return rows


def shmoo_summary(rows):
    """Points, passes and the shortest passing period at each corner and supply."""
    summary = {}
    for corner, supply, period, passed in rows:
        entry = summary.setdefault((corner, supply), [0, 0, None])
        entry[0] += 1
        if passed:
            entry[1] += 1
            entry[2] = period if entry[2] is None else min(entry[2], period)
    return [(corner, supply, *entry) for (corner, supply), entry in sorted(summary.items())]


def draw_shmoo(rows, temperatures, path):
    figure, panels = plt.subplots(1, len(SHMOO_CORNERS), figsize=FIGURE_SIZE, sharey=True)
    for axes, corner in zip(panels, SHMOO_CORNERS):
        points = [row for row in rows if row[0] == corner]
        for passed, marker, colour, label in ((True, "o", "tab:green", "pass"), (False, "x", "tab:red", "fail")):
            chosen = [row for row in points if row[3] == passed]
            axes.scatter([row[1] for row in chosen], [row[2] for row in chosen], marker=marker, color=colour,
                         s=18, label=label)
        supplies = sorted({row[1] for row in points})
        if len(supplies) <= 7:
            axes.set_xticks(supplies, [f"{supply:g}" for supply in supplies])
        axes.margins(0.12)
        temperature = temperatures.get(corner)
        axes.set_title(corner if temperature is None else f"{corner}, {temperature:g} C", fontsize=10)
        axes.set_xlabel("vdd (V)")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("clock period (ns)")
    handles, labels = panels[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="upper center", ncol=2, fontsize=8, frameon=False)
    figure.tight_layout(rect=(0, 0, 1, 0.94))
    return save(figure, path)


def plot_shmoo():
    path = os.path.join(ROOT, SHMOO)
    if not os.path.isfile(path):
        raise PlotError(f"{SHMOO} does not exist yet (make shmoo writes it)")
    with open(path) as handle:
        origin = handle.readline().lstrip("#").strip()
    rows = read_shmoo(path)
    columns = ["corner", "vdd_v", "points", "passed", "shortest_pass_ns"]
    summary = [[corner, f"{supply:g}", total, passed, "" if shortest is None else f"{shortest:g}"]
               for corner, supply, total, passed, shortest in shmoo_summary(rows)]
    write_record("shmoo.csv", f"{SHMOO} ({origin})", columns, summary)
    return draw_shmoo(rows, corner_temperatures(read_limits()), os.path.join(ROOT, DOC, "shmoo.png"))


PLOTS = {"read_access": plot_read_access, "butterfly": plot_butterfly, "write": plot_write, "shmoo": plot_shmoo}
FAILURES = (PlotError, spice.SimulationError, curves.CurveError, netlist.NetlistError, OSError)


def main(arguments):
    parser = argparse.ArgumentParser(prog="doc/plots.py", description="Draw the datasheet plots into doc/.")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"one or more of {', '.join(PLOTS)} (default: all)")
    chosen = parser.parse_args(arguments).plots or list(PLOTS)
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}; choose from {', '.join(PLOTS)}")
    failed = []
    for name in dict.fromkeys(chosen):
        try:
            path = PLOTS[name]()
        except FAILURES as error:
            print(f"plots: {name}: error: {error}", file=sys.stderr)
            failed.append(name)
            continue
        print(f"plots: {name}: wrote {os.path.relpath(path, ROOT)}", file=sys.stderr)
    if failed:
        print(f"plots: failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
