from dataclasses import dataclass

from .netlist import NetlistError, Subcircuit

CELL = "weyline_bitcell"
PORTS = ("wwl", "rwl", "wbl", "wblb", "rbl", "vdd", "vss")

# the six core devices in factorial order
CORE = ("down_qb", "down_q", "up_qb", "up_q", "pass_q", "pass_qb")
READ = ("read_buffer", "read_select")


@dataclass
class Bitcell:
    subcircuit: Subcircuit
    q: str
    qb: str
    middle: str
    roles: dict

    def core(self):
        return [self.roles[role] for role in CORE]

    def read(self):
        return [self.roles[role] for role in READ]


def only(devices, what, name):
    if len(devices) != 1:
        found = ", ".join(device.name for device in devices) or "none"
        raise NetlistError(f"{name}: expected exactly one {what}, found {found}")
    return devices[0]


def identify(subcircuit):
    """Find the bit cell's devices from their connections alone."""
    name = subcircuit.name
    if len(subcircuit.ports) != len(PORTS):
        raise NetlistError(f"{name}: expected ports {' '.join(PORTS)}, found {' '.join(subcircuit.ports)}")
    net = dict(zip(PORTS, subcircuit.ports))
    nfets = [device for device in subcircuit.devices if device.kind == "nfet"]
    pfets = [device for device in subcircuit.devices if device.kind == "pfet"]

    def passing(bitline):
        device = only([d for d in nfets if d.gate == net["wwl"] and net[bitline] in d.channel],
                      f"access nfet on wwl and {bitline}", name)
        (inner,) = device.channel - {net[bitline]} or {None}
        if inner is None or inner in net.values():
            raise NetlistError(f"{name}: access device {device.name} does not reach a storage node")
        return device, inner

    roles = {}
    roles["pass_q"], q = passing("wbl")
    roles["pass_qb"], qb = passing("wblb")
    if q == qb:
        raise NetlistError(f"{name}: both access devices reach {q}")

    def inverter(output, source):
        down = only([d for d in nfets if d.gate == source and d.channel == {output, net["vss"]}],
                    f"pull-down nfet from {output} to vss gated by {source}", name)
        up = only([d for d in pfets if d.gate == source and d.channel == {output, net["vdd"]}],
                  f"pull-up pfet from {output} to vdd gated by {source}", name)
        return down, up

    roles["down_qb"], roles["up_qb"] = inverter(qb, q)
    roles["down_q"], roles["up_q"] = inverter(q, qb)

    select = only([d for d in nfets if d.gate == net["rwl"] and net["rbl"] in d.channel],
                  "read select nfet on rwl and rbl", name)
    (middle,) = select.channel - {net["rbl"]} or {None}
    if middle is None or middle in net.values() or middle in (q, qb):
        raise NetlistError(f"{name}: read select {select.name} does not reach an inner node")
    roles["read_select"] = select
    roles["read_buffer"] = only([d for d in nfets if d.gate == q and d.channel == {middle, net["vss"]}],
                                f"read buffer nfet from {middle} to vss gated by {q}", name)

    bodies = {"nfet": net["vss"], "pfet": net["vdd"]}
    for role, device in roles.items():
        if device.nodes[3] != bodies[device.kind]:
            raise NetlistError(f"{name}: {device.name} has its body on {device.nodes[3]}")
    return Bitcell(subcircuit=subcircuit, q=q, qb=qb, middle=middle, roles=roles)


def open_loop(bitcell, name):
    """Subcircuit text of the cell with each inverter's input on a new port."""
    subcircuit = bitcell.subcircuit
    nets = {node for device in subcircuit.devices for node in device.nodes} | set(subcircuit.ports)
    input_qb, input_q = "open_qb", "open_q"
    while input_qb in nets or input_q in nets:
        input_qb, input_q = input_qb + "_", input_q + "_"
    rewired = {bitcell.roles["down_qb"].name: input_qb, bitcell.roles["up_qb"].name: input_qb,
               bitcell.roles["down_q"].name: input_q, bitcell.roles["up_q"].name: input_q}
    lines = [f".subckt {name} {' '.join(subcircuit.ports)} {input_qb} {input_q}"]
    for device in subcircuit.devices:
        nodes = list(device.nodes)
        if device.name in rewired:
            nodes[1] = rewired[device.name]
        lines.append(device.line(nodes))
    lines.extend(subcircuit.other_lines)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def probe_cell(bitcell, name):
    """Subcircuit text of the cell with its storage nodes q and qb also on ports, in that order."""
    subcircuit = bitcell.subcircuit
    lines = [f".subckt {name} {' '.join(subcircuit.ports)} {bitcell.q} {bitcell.qb}"]
    lines.extend(device.line() for device in subcircuit.devices)
    lines.extend(subcircuit.other_lines)
    lines.append(".ends")
    return "\n".join(lines) + "\n"
