import dataclasses
import re

CORE = "giadu_core"
EXTRACTED = "* giadu_core, extracted by Magic"


class NetlistError(Exception):
    pass


@dataclasses.dataclass
class Bar:
    net: str                     # the coil pin's net
    henry: float
    model: str
    far: str                     # the branch's other net, which picks its devices
    count: int                   # devices that must be found
    branch: str                  # name of the new net behind the bar


# Upper bounds from the node bars' geometry, as the third review inserted them
BARS = [
    Bar("A", 17.5e-12, "npn13g2", "xtx2_base", 12, "A_bar_tx2"),
    Bar("M", 12.9e-12, "cap_cmim", "xtx2_feed", 1, "M_bar_tx2cc"),
    Bar("B", 10.5e-12, "cap_cmim", "xtx1_feed", 1, "B_bar_tx1cc"),
]


def core_subcircuit(text):
    """The extracted giadu_core subcircuit of a cells.spice, from .subckt to .ends."""
    lines = text.splitlines()
    if EXTRACTED not in (line.strip() for line in lines):
        raise NetlistError(f"no '{EXTRACTED}' line: the netlist does not hold the extracted core")
    starts = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{CORE}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} definitions of {CORE}, expected one")
    start = starts[0]
    end = next((k for k in range(start + 1, len(lines)) if re.match(r"\.(ends|subckt)\b", lines[k], re.IGNORECASE)),
               None)
    if end is None or not re.match(r"\.ends\b", lines[end], re.IGNORECASE):
        raise NetlistError(f"{CORE} has no .ends")
    body = lines[start:end + 1]
    if any(line.startswith("+") for line in body):
        raise NetlistError(f"{CORE} has continuation lines, which the bar edit does not read")
    return body


def nets_of(body):
    nets = set(body[0].split()[2:])
    for line in body[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        if fields[0][0].lower() == "x":
            nodes = nodes[:-1]
        elif fields[0][0].lower() in "crl":
            nodes = nodes[:2]
        nets.update(nodes)
    return {net.lower() for net in nets}


def device_nodes(line):
    """Name, nodes and model of a subcircuit instance line, or None for any other line."""
    fields = line.split()
    if not fields or fields[0][0].lower() != "x":
        return None
    positional = [field for field in fields[1:] if "=" not in field]
    return fields[0], positional[:-1], positional[-1]


def insert_bars(text, bars=BARS):
    """The extracted core with each bar's devices moved behind an inductor from the bar's net.

    Returns the subcircuit's text and a line for each bar naming what moved."""
    body = core_subcircuit(text)
    ports = [port.lower() for port in body[0].split()[2:]]
    nets = nets_of(body)
    edited = list(body)
    notes = []
    for bar in bars:
        if bar.net.lower() not in ports:
            raise NetlistError(f"{bar.net} is not a port of {CORE}")
        if bar.branch.lower() in nets:
            raise NetlistError(f"net {bar.branch} is already in {CORE}")
        moved = []
        for index, line in enumerate(edited):
            device = device_nodes(line)
            if device is None:
                continue
            name, nodes, model = device
            lowered = [node.lower() for node in nodes]
            if model.lower() != bar.model.lower():
                continue
            if bar.model.lower().startswith("npn"):
                # collector on the bar's net, base on the far net
                if lowered[:2] != [bar.net.lower(), bar.far.lower()]:
                    continue
                terminal = 0
            elif sorted(lowered) == sorted([bar.net.lower(), bar.far.lower()]):
                terminal = lowered.index(bar.net.lower())
            else:
                continue
            fields = line.split()
            fields[1 + terminal] = bar.branch
            edited[index] = " ".join(fields)
            moved.append(name)
        if len(moved) != bar.count:
            raise NetlistError(f"{len(moved)} {bar.model} devices between {bar.net} and {bar.far}, "
                               f"expected {bar.count}")
        edited.insert(-1, f"L{bar.branch} {bar.net} {bar.branch} {bar.henry * 1e12:g}p")
        nets.add(bar.branch.lower())
        notes.append(f"{bar.net}: {', '.join(moved)} ({bar.model} to {bar.far}) behind {bar.henry * 1e12:g} pH")
    return "\n".join([EXTRACTED + ", with the node bars' inductance inserted", *edited]) + "\n", notes
