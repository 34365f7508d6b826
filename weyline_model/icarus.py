import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field

from . import netlists, parameters, stimulus
from .waves import READ_ACCESS_CASES, MeasurementError

BITS = 16
MODEL = ("model", "weyline.sv")
TRACE = re.compile(r"^dout (\d+\.\d{3}) ([01xz]{16})$")
END = re.compile(r"^end (\d+\.\d{3})$")


class ModelError(Exception):
    pass


@dataclass
class Trace:
    """Every change of dout, as (time in s, bit string with bit 15 first)."""
    changes: list
    end: float
    log: str = ""

    def bit(self, index):
        """The changes of one bit, as (time, '0', '1' or 'x'), the value before the first being 'x'."""
        steps = []
        previous = None
        for time, word in self.changes:
            value = word[BITS - 1 - index]
            value = "x" if value == "z" else value
            if value != previous:
                steps.append((time, value))
                previous = value
        return steps


def value_at(steps, time):
    value = "x"
    for at, level in steps:
        if at > time:
            break
        value = level
    return value


def picoseconds(seconds):
    return int(round(seconds * 1e12))


def testbench(pattern, supply, stop):
    """A bench that plays the pattern's input events into the model and prints every dout change.

    Every input must have a level at time 0, so that no input is left floating in the model.
    """
    missing = [name for name in stimulus.INPUTS
               if not any(at == 0 and signal == name for at, signal, _ in pattern.events)]
    if missing:
        raise ModelError(f"the pattern gives no level at time 0 to {', '.join(missing)}")
    lines = [
        "`timescale 1ns/1ps",
        "",
        "module weyline_bench;",
        "    logic clk, en, we;",
        "    logic [1:0] wmask;",
        "    logic [3:0] addr;",
        "    logic [15:0] din;",
        "    logic [15:0] dout;",
        "    real vdd;",
        "",
        "    weyline dut (.clk(clk), .en(en), .we(we), .wmask(wmask), .addr(addr), .din(din), .dout(dout),",
        "                 .vdd(vdd));",
        "",
        '    always @(dout) $display("dout %0.3f %b", $realtime, dout);',
        "",
        "    initial begin",
        f"        vdd = {supply:.6g};",
    ]
    for row, word in sorted(pattern.stored.items()):
        lines.append(f"        dut.memory[{row}] = 16'h{word:04x};")
    now = 0
    for time, name, value in pattern.events:
        at = picoseconds(time)
        if at < now:
            raise ModelError(f"event of {name} at {time:g} s is out of order")
        if at > now:
            lines.append(f"        #({(at - now) / 1000:.3f});")
            now = at
        if name.startswith("wmask"):
            lines.append(f"        wmask[{name[5:]}] = 1'b{value};")
        elif name.startswith("addr"):
            lines.append(f"        addr[{name[4:]}] = 1'b{value};")
        elif name.startswith("din"):
            lines.append(f"        din[{name[3:]}] = 1'b{value};")
        else:
            lines.append(f"        {name} = 1'b{value};")
    end = picoseconds(stop)
    if end > now:
        lines.append(f"        #({(end - now) / 1000:.3f});")
    lines += [
        '        $display("end %0.3f", $realtime);',
        "        $finish;",
        "    end",
        "",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def parse_trace(text):
    changes = []
    end = None
    for line in text.splitlines():
        line = line.strip()
        match = TRACE.match(line)
        if match:
            changes.append((float(match.group(1)) * 1e-9, match.group(2)))
            continue
        match = END.match(line)
        if match:
            end = float(match.group(1)) * 1e-9
    if end is None:
        raise ModelError("the model run stopped before the end of its pattern")
    return Trace(changes=changes, end=end, log=text)


def run(parameter_file, pattern, folder, supply=None, stop=None):
    """Compile the model against one parameter file and play the pattern into it."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not on the PATH")
    if os.path.basename(parameter_file) != parameters.FILE_NAME:
        raise ModelError(f"the model includes {parameters.FILE_NAME}, not {os.path.basename(parameter_file)}")
    if supply is None:
        supply = parameters.read(parameter_file)["vdd_characterised"]
    stop = pattern.cycles * pattern.period if stop is None else stop
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    bench = os.path.join(folder, "weyline_bench.sv")
    with open(bench, "w") as handle:
        handle.write(testbench(pattern, supply, stop))
    compiled = os.path.join(folder, "weyline_bench.vvp")
    include = os.path.dirname(os.path.abspath(parameter_file))
    command = ["iverilog", "-g2012", "-I", include, "-o", compiled, netlists.project_file(*MODEL), bench]
    result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {(result.stderr or result.stdout).strip()}")
    result = subprocess.run(["vvp", "-n", compiled], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "weyline_bench.log"), "w") as handle:
        handle.write(log)
    fatal = [line.strip() for line in log.splitlines() if "FATAL" in line or "ERROR" in line]
    if fatal:
        raise ModelError(f"the model stopped: {fatal[0]}")
    if result.returncode != 0:
        raise ModelError(f"vvp exited with {result.returncode}")
    return parse_trace(log)


def falling_edges(pattern):
    return [time for time, name, value in pattern.events if name == "clk" and value == 0 and time > 0]


def edge_in_cycle(pattern, cycle):
    start = (cycle + 0.5) * pattern.period - 0.5e-9
    stop = (cycle + 1) * pattern.period
    edges = [time for time in falling_edges(pattern) if start <= time <= stop]
    if len(edges) != 1:
        raise MeasurementError(f"{len(edges)} falling clock edges in cycle {cycle}, not one")
    return edges[0]


def access_times(trace, pattern, cases=READ_ACCESS_CASES):
    """Access of every bit, measured on the model as the transistor bench measures it.

    The bit must hold its old value, never unknown, from the start of cycle held_from to the
    falling edge, and show the new value at the end of the cycle; the access is its last
    change after the edge. Otherwise it counts as a whole period, with a note.
    """
    delays = {}
    notes = []
    for case in cases:
        edge = edge_in_cycle(pattern, case.cycle)
        stop = (case.cycle + 1) * pattern.period
        held_from = case.held_from * pattern.period
        for bit in range(BITS):
            steps = trace.bit(bit)
            window = {value_at(steps, held_from)} | {value for time, value in steps if held_from < time <= edge}
            was_old = window == {str(case.previous)}
            is_new = value_at(steps, stop) == str(case.level)
            if not (was_old and is_new):
                notes.append(f"model dout{bit} in cycle {case.cycle}: old value held {int(was_old)}, "
                             f"new value reached {int(is_new)}")
                delays[case.cycle, bit] = pattern.period
                continue
            changes = [time for time, value in steps if edge < time <= stop]
            delays[case.cycle, bit] = changes[-1] - edge if changes else 0.0
    return delays, notes


@dataclass
class Outcome:
    passed: bool
    access: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)


def check(trace, pattern, expected):
    """Bits right at the end of each checked cycle, and the access of each read, from its edge."""
    outcome = Outcome(passed=True)
    for cycle, word in expected.items():
        if word is None:
            continue
        edge = edge_in_cycle(pattern, cycle)
        stop = (cycle + 1) * pattern.period
        for bit in range(BITS):
            steps = trace.bit(bit)
            want = str((word >> bit) & 1)
            got = value_at(steps, stop)
            if got != want:
                outcome.passed = False
                outcome.failures.append(f"cycle {cycle} dout{bit}: {got}, expected {want}")
                continue
            changes = [time for time, value in steps if edge < time <= stop]
            outcome.access[cycle, bit] = changes[-1] - edge if changes else 0.0
    return outcome


def simulate(parameter_file, period, cycles, folder, launch=None, stored=None, supply=None):
    """Run the model over a pattern at one clock period, for a sweep over period.

    cycles are (en, we, address, word, expected) as in benches/stimulus.tcl, expected being the
    word a read must return or None, and every write is a whole word. Returns the outcome: pass
    or fail, each checked bit's access from its falling edge, and the failing bits.
    """
    launch = 0.525 * period if launch is None else launch
    pattern = stimulus.from_cycles([cycle[:4] for cycle in cycles], period, launch, stored)
    trace = run(parameter_file, pattern, folder, supply=supply)
    return check(trace, pattern, {index: cycle[4] for index, cycle in enumerate(cycles)})
