import math
import os
import re
from dataclasses import dataclass

FILE_NAME = "weyline_params.svh"


@dataclass(frozen=True)
class Parameter:
    name: str
    unit: str
    about: str


# the model's real quantities, in the units its equations take: ns, fF, uA
# and V, so that fF * V / uA comes out in ns
PARAMETERS = (
    Parameter("vdd_characterised", "V", "supply of the block runs"),
    Parameter("t_clk_wl", "ns", "clock fall to wl_en"),
    Parameter("t_row", "ns", "wl_en to the far row's RWL at half supply"),
    Parameter("t_rwl_rise", "ns", "the far row's RWL from half supply to 0.9 vdd"),
    Parameter("c_rbl", "fF", "read bitline with its cells, precharge, keeper and sense input"),
    Parameter("v_trip", "V", "sense trip point"),
    Parameter("i_read", "uA", "read buffer current with RWL up, averaged over RBL from the supply to the trip point"),
    Parameter("i_keeper", "uA", "keeper current with the sense output low, averaged over the same swing"),
    Parameter("t_sense", "ns", "RBL at the trip point to dout"),
    Parameter("t_clk_rd", "ns", "clock fall to rd_en at the column"),
    Parameter("t_latch", "ns", "rd_en to dout through the opening output latch"),
    Parameter("t_out_hold", "ns", "clock fall to the first move of dout"),
    Parameter("t_write", "ns", "clock fall to the flip of the far row's cells"),
    Parameter("t_precharge", "ns", "clock rise to a discharged RBL back at 0.9 vdd"),
    Parameter("t_setup", "ns", "input setup before the falling edge, negative after it"),
    Parameter("t_hold", "ns", "input hold after the falling edge, negative before it"),
)
NAMES = tuple(parameter.name for parameter in PARAMETERS)
UNITS = {parameter.name: parameter.unit for parameter in PARAMETERS}

# the input window may lie wholly before or after the edge, so its two ends
# take either sign, but it must be open
SIGNED = ("t_setup", "t_hold")

LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*;\s*(//.*)?$")


class ParameterError(Exception):
    pass


def check(values):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"parameters missing: {', '.join(missing)}")
    extra = sorted(set(values) - set(NAMES))
    if extra:
        raise ParameterError(f"unknown parameters: {', '.join(extra)}")
    for name in NAMES:
        value = values[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"parameter {name} = {value} is not a number")
        if name not in SIGNED and value <= 0:
            raise ParameterError(f"parameter {name} = {value} is not a positive number")
    if values["t_setup"] + values["t_hold"] <= 0:
        raise ParameterError(f"the input window from t_setup = {values['t_setup']} to t_hold = "
                             f"{values['t_hold']} ns is not open")


def text(values, title):
    check(values)
    lines = [f"// {title}"]
    for parameter in PARAMETERS:
        lines.append(f"{parameter.name} = {values[parameter.name]:.6g};")
    return "\n".join(lines) + "\n"


def write(folder, values, title):
    path = os.path.join(folder, FILE_NAME)
    content = text(values, title)
    with open(path, "w") as handle:
        handle.write(content)
    return path


def read(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip() or line.strip().startswith("//"):
                continue
            match = LINE.match(line)
            if not match:
                raise ParameterError(f"{path}:{number}: not a parameter line: {line.strip()}")
            name, value = match.group(1), float(match.group(2))
            if name in values:
                raise ParameterError(f"{path}:{number}: {name} is given twice")
            values[name] = value
    check(values)
    return values
