import re
from dataclasses import dataclass, field

from . import kit


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict
    raw_params: list

    @property
    def kind(self):
        return {kit.NFET: "nfet", kit.PFET: "pfet"}.get(self.model)

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def channel(self):
        return {self.nodes[0], self.nodes[2]}

    def size(self, key):
        text = self.params.get(key)
        if text is None:
            raise NetlistError(f"device {self.name} has no {key.upper()}")
        try:
            return float(text.strip("'\"{}"))
        except ValueError:
            raise NetlistError(f"device {self.name}: {key.upper()}={text} is not a number in um") from None

    @property
    def width(self):
        return self.size("w")

    @property
    def length(self):
        return self.size("l")

    @property
    def sigma(self):
        return kit.threshold_sigma(self.model, self.width, self.length)

    def line(self, nodes=None):
        return " ".join([self.name, *(nodes or self.nodes), self.model, *self.raw_params])


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    other_lines: list = field(default_factory=list)


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.split(r"\s[$;]\s|^[$;]", stripped, maxsplit=1)[0].strip()
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        elif stripped:
            lines.append((number, stripped))
    return lines


def split_tokens(line):
    """Split on blanks outside quotes and brackets, with key=value kept as one token."""
    line = re.sub(r"\s*=\s*", "=", line)
    tokens, current, depth, quote = [], "", 0, None
    for char in line:
        if quote:
            current += char
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
            current += char
        elif char in "({":
            depth += 1
            current += char
        elif char in ")}":
            depth -= 1
            current += char
        elif char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if quote or depth:
        raise NetlistError(f"unbalanced quote or bracket in: {line}")
    if current:
        tokens.append(current)
    return tokens


def parse_instance(number, line):
    tokens = split_tokens(line)
    names = [token for token in tokens if "=" not in token]
    raw_params = [token for token in tokens if "=" in token]
    if len(names) < 3:
        raise NetlistError(f"line {number}: instance with too few fields: {line}")
    params = {}
    for token in raw_params:
        key, value = token.split("=", 1)
        params[key.lower()] = value
    return Device(name=names[0], nodes=names[1:-1], model=names[-1].lower(), params=params,
                  raw_params=raw_params)


def multiplier(device):
    total = 1.0
    for key in ("mult", "m"):
        text = device.params.get(key, "1").strip("'\"{}")
        try:
            total *= float(text)
        except ValueError:
            raise NetlistError(f"device {device.name}: {key}={text} is not a number") from None
    return total


def read_subcircuits(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from None
    subcircuits, current = {}, None
    for number, line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current:
                raise NetlistError(f"{path}:{number}: .subckt inside {current.name}")
            tokens = split_tokens(line)
            if len(tokens) < 2:
                raise NetlistError(f"{path}:{number}: .subckt with no name")
            ports = [token for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
            current = Subcircuit(name=tokens[1].lower(), ports=[port.lower() for port in ports])
        elif word == ".ends":
            if not current:
                raise NetlistError(f"{path}:{number}: .ends with no .subckt")
            subcircuits[current.name] = current
            current = None
        elif current is not None:
            if word.startswith("x"):
                device = parse_instance(number, line.lower())
                if device.kind:
                    if len(device.nodes) != 4:
                        raise NetlistError(f"{path}:{number}: {device.name} needs four nodes")
                    if multiplier(device) != 1:
                        raise NetlistError(f"{path}:{number}: {device.name} has a multiplier")
                    current.devices.append(device)
                    continue
            current.other_lines.append(line)
    if current:
        raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
    return subcircuits


def find_subcircuit(path, name):
    subcircuits = read_subcircuits(path)
    if name not in subcircuits:
        raise NetlistError(f"{path} holds no subcircuit {name} (found: {', '.join(subcircuits) or 'none'})")
    return subcircuits[name]
