import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEVELS = ("weyline.sp", "weyline_decoder.sp", "weyline_column.sp", "weyline_wires.sp")
PERIPHERY = "weyline_periphery"


class NetlistError(Exception):
    pass


def project_file(*parts):
    path = os.path.join(ROOT, *parts)
    if not os.path.isfile(path):
        raise NetlistError(f"{path} does not exist")
    return path


def standard_cells():
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    path = os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    if not os.path.isfile(path):
        raise NetlistError(f"{path} does not exist")
    return path


def cards(text):
    """Logical lines of a SPICE text, continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation line with nothing to continue")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def wrap(words, width=100):
    """Words as one card, continued with + where a line grows past width."""
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+ " + word)
        else:
            lines[-1] += " " + word
    return "\n".join(lines)


def periphery(text):
    """The macro with its array instance taken out, and the array's nets made ports.

    Returns the subcircuit, the macro's own ports and the array instance's nodes, so that a deck
    can wire an array of its own to the periphery, net by net.
    """
    lines = cards(text)
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt weyline ")]
    if len(heads) != 1:
        raise NetlistError("the macro netlist holds no single .subckt weyline")
    head = heads[0]
    ends = [index for index in range(head, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise NetlistError("the macro subcircuit has no .ends")
    body = lines[head + 1:ends[0]]
    ports = lines[head].split()[2:]
    arrays = [line for line in body if line.split()[-1] == "weyline_array"]
    if len(arrays) != 1:
        raise NetlistError(f"the macro holds {len(arrays)} instances of weyline_array, not one")
    array_nodes = arrays[0].split()[1:-1]
    extra = [node for node in array_nodes if node not in ports]
    kept = [line for line in body if line is not arrays[0]]
    subckt = [wrap([".subckt", PERIPHERY, *ports, *extra])]
    subckt += [wrap(line.split()) for line in kept]
    subckt.append(f".ends {PERIPHERY}")
    return "\n".join(subckt) + "\n", ports, array_nodes
