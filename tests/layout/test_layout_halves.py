import math
import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "layout" / "weyline_array.gds"
SCRIPT = pathlib.Path(__file__).resolve().parent / "extract.tcl"
CASES = ROOT / "tests" / "cases" / "layout"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = pathlib.Path(PDK_ROOT) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

ROWS = 16
COLUMNS = 16
INTERIOR = (7, 7)
BYTE_COLUMNS = 8
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RELATIVE = 1e-3

# the matching devices of the two halves, M2 M4 M5 on q and M1 M3 M6 on qb
PAIRS = [("M2", "M1"), ("M4", "M3"), ("M5", "M6")]


class LayoutError(Exception):
    pass


def extract(gds, folder):
    """The flat netlist of a GDS, extracted by Magic with tests/layout/extract.tcl."""
    gds = pathlib.Path(gds)
    if not gds.is_file():
        raise LayoutError(f"there is no GDS {gds}")
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic is not on the path")
    if not MAGICRC.is_file():
        raise LayoutError(f"there is no {MAGICRC}")
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(SCRIPT)],
                            cwd=folder, env={**os.environ, "WEYLINE_GDS": str(gds.resolve())},
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    netlist = pathlib.Path(folder) / "weyline_array_flat.spice"
    if result.returncode != 0 or "extract.tcl: done" not in result.stdout or not netlist.is_file():
        raise LayoutError(f"magic failed (exit {result.returncode}): {result.stdout[-2000:]}{result.stderr[-2000:]}")
    return netlist


def devices(netlist):
    """Every transistor of an extracted netlist, with its terminals and its junction areas and perimeters."""
    lines = []
    for line in pathlib.Path(netlist).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found = []
    for line in lines:
        if line[:1] not in ("X", "M"):
            continue
        words = line.split()
        if len(words) < 6:
            raise LayoutError(f"short device line: {line}")
        drain, gate, source, _, model = words[1:6]
        values = {}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise LayoutError(f"unreadable value {word!r} in: {line}")
            try:
                values[key.lower()] = float(value)
            except ValueError:
                raise LayoutError(f"unreadable value {word!r} in: {line}") from None
        missing = [key for key in ("ad", "pd", "as", "ps") if key not in values]
        if missing:
            raise LayoutError(f"no {', '.join(missing)} in: {line}")
        found.append({"name": words[0], "model": model, "gate": gate, "ends": (drain, source),
                      "junctions": ((values["ad"], values["pd"]), (values["as"], values["ps"]))})
    if not found:
        raise LayoutError(f"no transistor in {netlist}")
    return found


def find(everything, model, gate, ends, what):
    matches = [device for device in everything
               if device["model"] == model and device["gate"] == gate and set(device["ends"]) == set(ends)]
    if len(matches) != 1:
        raise LayoutError(f"{len(matches)} devices for {what} (gate {gate}, {ends[0]} to {ends[1]}), not one")
    return matches[0]


def cell(everything, row, column):
    """M1 to M6 of cell xr<row>c<column>, found from the read stack through their terminals to q and qb.

    Each is given as the area and perimeter at its storage node, then at its other end.
    """
    name = f"xr{row}c{column}"
    selects = [device for device in everything if device["model"] == NFET and device["gate"] == f"rwl{row}"
               and f"rbl{column}" in device["ends"]]
    if len(selects) != 1:
        raise LayoutError(f"{len(selects)} read selects for {name}, not one")
    middle = [end for end in selects[0]["ends"] if end != f"rbl{column}"][0]
    buffers = [device for device in everything if device["model"] == NFET and set(device["ends"]) == {middle, "vss"}]
    if len(buffers) != 1:
        raise LayoutError(f"{len(buffers)} read buffers for {name}, not one")
    q = buffers[0]["gate"]

    pulldowns = [device for device in everything if device["model"] == NFET and device["gate"] == q
                 and "vss" in device["ends"] and middle not in device["ends"]]
    if len(pulldowns) != 1:
        raise LayoutError(f"{len(pulldowns)} devices for M1 of {name}, not one")
    qb = [end for end in pulldowns[0]["ends"] if end != "vss"][0]

    write_wordline = f"wwl_lo{row}" if column < BYTE_COLUMNS else f"wwl_hi{row}"
    ends = {
        "M1": (NFET, q, (qb, "vss")),
        "M2": (NFET, qb, (q, "vss")),
        "M3": (PFET, q, (qb, "vdd")),
        "M4": (PFET, qb, (q, "vdd")),
        "M5": (NFET, write_wordline, (q, f"wbl{column}")),
        "M6": (NFET, write_wordline, (qb, f"wblb{column}")),
    }
    shapes = {}
    for device, (model, gate, terminals) in ends.items():
        found = find(everything, model, gate, terminals, f"{device} of {name}")
        node = found["ends"].index(terminals[0])
        shapes[device] = found["junctions"][node] + found["junctions"][1 - node]
    return shapes


def differences(first, second, pairs):
    """Where two sets of devices differ, as (device, device, figure, value, value)."""
    labels = ("area at the node", "perimeter at the node", "area at the other end", "perimeter at the other end")
    found = []
    for one, other in pairs:
        for label, left, right in zip(labels, first[one], second[other]):
            if not math.isclose(left, right, rel_tol=RELATIVE, abs_tol=1e-6):
                found.append((one, other, label, left, right))
    return found


def check(netlist, cells):
    """Both halves of every listed cell agree, and every listed cell agrees with the first."""
    everything = devices(netlist)
    reference = cell(everything, *cells[0])
    problems = []
    for row, column in cells:
        shapes = cell(everything, row, column)
        for one, other, label, left, right in differences(shapes, shapes, PAIRS):
            problems.append(f"xr{row}c{column}: {one} {label} {left:g}, {other} {right:g}")
        same = [(device, device) for device in shapes]
        for one, _, label, left, right in differences(shapes, reference, same):
            problems.append(f"xr{row}c{column}: {one} {label} {left:g}, "
                            f"xr{cells[0][0]}c{cells[0][1]} {right:g}")
    if problems:
        raise LayoutError("; ".join(problems))
    return reference


def edited(tmp_path, replacements):
    text = (CASES / "two_cells.spice").read_text()
    for old, new in replacements:
        assert text.count(old) == 1, f"{old!r} is not once in the case"
        text = text.replace(old, new)
    path = tmp_path / "case.spice"
    path.write_text(text)
    return path


# the built array

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return extract(GDS, tmp_path_factory.mktemp("halves"))


def test_halves_agree_in_interior_and_edge_cells(built):
    edge = [(row, column) for row in range(ROWS) for column in range(COLUMNS)
            if row in (0, ROWS - 1) or column in (0, COLUMNS - 1)]
    assert len(edge) == 60
    check(built, [INTERIOR] + edge)


def test_halves_agree_in_every_cell(built):
    cells = [(row, column) for row in range(ROWS) for column in range(COLUMNS)]
    check(built, [INTERIOR] + cells)


# the measurement itself, on a hand-written netlist of two cells

def test_known_areas():
    case = CASES / "two_cells.spice"
    shapes = check(case, [(7, 7), (0, 0)])
    assert shapes["M2"] == (0.10813, 1.025, 0.1855, 1.93)
    assert shapes["M1"] == (0.10813, 1.025, 0.1855, 1.93)
    assert shapes["M4"] == (0.1113, 1.37, 0.1113, 1.37)
    assert shapes["M5"] == (0.10813, 1.025, 0.14575, 1.63)


def test_terminal_order_does_not_matter(tmp_path):
    # M2 of xr7c7 written source first
    case = edited(tmp_path, [("X5 a_q77# a_qb77# vss vss sky130_fd_pr__nfet_01v8 ad=0.10813 pd=1.025 as=0.1855 ps=1.93",
                              "X5 vss a_qb77# a_q77# vss sky130_fd_pr__nfet_01v8 ad=0.1855 pd=1.93 as=0.10813 ps=1.025")])
    assert check(case, [(7, 7), (0, 0)])["M2"] == (0.10813, 1.025, 0.1855, 1.93)


@pytest.mark.parametrize("line, message", [
    ("X5 a_q77# a_qb77# vss vss sky130_fd_pr__nfet_01v8 ad=0.10813 pd=1.025 as=0.1855 ps=1.93",
     "xr7c7: M2 area at the other end 0.098, M1 0.1855"),
    ("X4 a_qb77# a_q77# vss vss sky130_fd_pr__nfet_01v8 ad=0.10813 pd=1.025 as=0.1855 ps=1.93",
     "xr7c7: M2 area at the other end 0.1855, M1 0.098"),
])
def test_shared_source_in_either_half_fails(tmp_path, line, message):
    case = edited(tmp_path, [(line, line.replace("as=0.1855 ps=1.93", "as=0.098 ps=0.98"))])
    with pytest.raises(LayoutError, match=message):
        check(case, [(7, 7), (0, 0)])


def test_pullup_drain_difference_fails(tmp_path):
    line = "X12 a_q77# a_qb77# vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37"
    case = edited(tmp_path, [(line, line.replace("ad=0.1113 pd=1.37", "ad=0.0588 pd=0.7"))])
    with pytest.raises(LayoutError, match=r"xr7c7: M4 area at the node 0.0588, M3 0.1113"):
        check(case, [(7, 7), (0, 0)])


def test_edge_cell_unlike_interior_fails(tmp_path):
    # both halves of xr0c0 alike, but their sources shorter than in xr7c7
    case = edited(tmp_path, [
        ("X104 a_q00# a_qb00# vss vss sky130_fd_pr__nfet_01v8 ad=0.10813 pd=1.025 as=0.1855 ps=1.93",
         "X104 a_q00# a_qb00# vss vss sky130_fd_pr__nfet_01v8 ad=0.10813 pd=1.025 as=0.098 ps=0.98"),
        ("X103 a_qb00# a_q00# vss vss sky130_fd_pr__nfet_01v8 ad=0.10813 pd=1.025 as=0.1855 ps=1.93",
         "X103 a_qb00# a_q00# vss vss sky130_fd_pr__nfet_01v8 ad=0.10813 pd=1.025 as=0.098 ps=0.98"),
    ])
    with pytest.raises(LayoutError, match=r"xr0c0: M1 area at the other end 0.098, xr7c7 0.1855"):
        check(case, [(7, 7), (0, 0)])


@pytest.mark.parametrize("line", [
    "X7 a_qb77# wwl_lo7 wblb7 vss sky130_fd_pr__nfet_01v8 ad=0.10813 pd=1.025 as=0.14575 ps=1.63 w=0.55 l=0.3",
    "X11 vdd a_q77# a_qb77# vdd sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.5",
    "X2 a_mid77# rwl7 rbl7 vss sky130_fd_pr__nfet_01v8 ad=0.125 pd=1.25 as=0.265 ps=2.53 w=1 l=0.3",
])
def test_missing_device_fails(tmp_path, line):
    case = edited(tmp_path, [(line + "\n", "")])
    with pytest.raises(LayoutError, match=r"0 (devices|read selects) for .*xr7c7"):
        check(case, [(7, 7), (0, 0)])


def test_missing_cell_fails():
    with pytest.raises(LayoutError, match=r"0 read selects for xr3c3"):
        check(CASES / "two_cells.spice", [(7, 7), (3, 3)])


@pytest.mark.parametrize("old, new", [
    ("ad=0.10813 pd=1.025 as=0.14575 ps=1.63 w=0.55 l=0.3\n", "ad=0.10813 pd=1.025 w=0.55 l=0.3\n"),
    ("ad=0.10813 pd=1.025 as=0.14575 ps=1.63 w=0.55 l=0.3\n", "ad=0.10813 pd=1.025 as=0.1457x ps=1.63\n"),
    ("ad=0.10813 pd=1.025 as=0.14575 ps=1.63 w=0.55 l=0.3\n", "ad=0.10813 pd=1.025 as 0.14575 ps=1.63\n"),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    text = (CASES / "two_cells.spice").read_text()
    assert old in text
    text = text.replace(old, new, 1)
    path = tmp_path / "case.spice"
    path.write_text(text)
    with pytest.raises(LayoutError):
        check(path, [(7, 7), (0, 0)])


def test_empty_netlist_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* no devices\n.end\n")
    with pytest.raises(LayoutError, match="no transistor"):
        devices(path)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LayoutError, match="there is no GDS"):
        extract(tmp_path / "weyline_array.gds", tmp_path)


def test_gds_without_the_array_fails(tmp_path):
    # a file that Magic cannot read as the array
    gds = tmp_path / "weyline_array.gds"
    gds.write_bytes(b"\0" * 64)
    with pytest.raises(LayoutError, match="magic failed"):
        extract(gds, tmp_path)
