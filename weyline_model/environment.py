import os
import re
from dataclasses import dataclass


class UsageError(Exception):
    pass


@dataclass(frozen=True)
class Setup:
    header: str
    netlist: str
    folder: str
    supply: float
    corner: str
    temperature: str

    @property
    def label(self):
        return f"{self.corner}, {self.supply:g} V, {self.temperature} C"


def required(environ, name):
    value = environ.get(name, "").strip()
    if not value:
        raise UsageError(f"{name} is not set")
    return value


def header_supply(path):
    """The last .param vdd of the header, which is the value the simulator takes."""
    value = None
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", line, re.IGNORECASE)
            if match:
                value = float(match.group(1))
    return value


def setup_from(environ, folder=None):
    header = os.path.abspath(required(environ, "SIGNOFF_HEADER"))
    netlist = os.path.abspath(required(environ, "SIGNOFF_NETLIST"))
    folder = os.path.abspath(folder or required(environ, "SIGNOFF_DIR"))
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise UsageError(f"{path} does not exist")
    os.makedirs(folder, exist_ok=True)

    from_header = header_supply(header)
    if from_header is None:
        raise UsageError(f"{header} gives no .param vdd")
    text = environ.get("SIGNOFF_VDD", "").strip()
    supply = from_header
    if text:
        try:
            supply = float(text)
        except ValueError:
            raise UsageError(f"SIGNOFF_VDD={text} is not a number") from None
        if abs(from_header - supply) > 1e-6:
            raise UsageError(f"SIGNOFF_VDD={supply:g} disagrees with vdd={from_header:g} in {header}")
    if not 0.5 < supply < 2.0:
        raise UsageError(f"supply {supply:g} V is outside the range of the devices")
    corner = environ.get("SIGNOFF_CORNER", "").strip() or "unnamed corner"
    temperature = environ.get("SIGNOFF_TEMP", "").strip() or "?"
    return Setup(header=header, netlist=netlist, folder=folder, supply=supply, corner=corner,
                 temperature=temperature)
