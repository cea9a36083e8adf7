import re
from dataclasses import dataclass
from pathlib import Path

from giadu.wrdata import MeasurementError


@dataclass
class Leaf:
    path: str                      # flattened instance name, as ngspice prefixes it
    cell: str
    nets: list


# NETLIST

def statements(text):
    """Logical lines of a SPICE netlist, lower case, with comments dropped and continuations joined."""
    joined = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise MeasurementError("a continuation line opens the netlist")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return [line.lower() for line in joined]


def subcircuits(text):
    """Ports and body of every subcircuit, by name."""
    cells = {}
    current = None
    for line in statements(text):
        fields = line.split()
        if fields[0] == ".subckt":
            if current is not None:
                raise MeasurementError(f"subcircuit {fields[1]} opens inside {current}")
            current = fields[1]
            ports = [field for field in fields[2:] if "=" not in field]
            cells[current] = (ports, [])
        elif fields[0] == ".ends":
            if current is None:
                raise MeasurementError(".ends without .subckt")
            current = None
        elif current is not None:
            cells[current][1].append(fields)
    if current is not None:
        raise MeasurementError(f"subcircuit {current} has no .ends")
    return cells


def leaves(text, cell, prefix):
    """Every instance of a cell not defined in the netlist (a kit device), below cell instantiated as prefix.

    The cell's own ports keep their names, and its inner nets become prefix.net,
    as ngspice names them when the deck instantiates cell as prefix."""
    cells = subcircuits(text)
    if cell not in cells:
        raise MeasurementError(f"no .subckt {cell} in the netlist")
    found = []

    def walk(name, path, nets):
        ports, body = cells[name]
        for fields in body:
            if not fields[0].startswith("x"):
                continue
            terminals = [field for field in fields[1:] if "=" not in field]
            if len(terminals) < 2:
                raise MeasurementError(f"instance {fields[0]} in {name} names no cell")
            child, connections = terminals[-1], terminals[:-1]
            flat = [nets.get(net, f"{path}.{net}") if net not in ("0", "gnd") else "0" for net in connections]
            child_path = f"{path}.{fields[0]}"
            if child in cells:
                child_ports = cells[child][0]
                if len(child_ports) != len(flat):
                    raise MeasurementError(f"instance {fields[0]} in {name} has {len(flat)} nets for "
                                           f"the {len(child_ports)} ports of {child}")
                walk(child, child_path, dict(zip(child_ports, flat)))
            else:
                found.append(Leaf(child_path, child, flat))

    walk(cell, prefix.lower(), {port: port for port in cells[cell][0]})
    return found


def probe_names(probe):
    """A probe of an inner net as the deck writes it, and as it reads once the cell is drawn (x1.x2.n to x1.x2_n)."""
    probe = probe.lower()
    head, _, rest = probe.partition(".")
    return {probe, f"{head}.{rest.replace('.', '_')}"} if rest else {probe}


def resistor_between(text, cell, prefix, first, second, device="rppd"):
    """The one kit resistor whose two ends are the nets first and second, in either order."""
    ends = (probe_names(first), probe_names(second))
    hits = [leaf for leaf in leaves(text, cell, prefix) if leaf.cell == device and len(leaf.nets) >= 2
            and ((leaf.nets[0] in ends[0] and leaf.nets[1] in ends[1])
                 or (leaf.nets[0] in ends[1] and leaf.nets[1] in ends[0]))]
    if len(hits) != 1:
        raise MeasurementError(f"{len(hits)} {device} resistors between {first} and {second}, expected one")
    return hits[0]


# SIMULATOR LISTINGS

def read_show(path, parameter):
    """One parameter of every device from ngspice's 'show TYPE : PARAMETER' output, by device name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None

    values = {}
    devices = None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            devices = [name.lower() for name in fields[1:]]
        elif fields[0] == parameter.lower():
            if devices is None or len(fields) - 1 != len(devices):
                raise MeasurementError(f"{path}: a {parameter} row does not match its device row")
            for name, field in zip(devices, fields[1:]):
                if set(field) == {"?"}:
                    continue
                try:
                    values[name] = float(field)
                except ValueError:
                    raise MeasurementError(f"{path}: unreadable {parameter} '{field}' of {name}") from None
            devices = None
    if not values:
        raise MeasurementError(f"{path}: no device has a {parameter}")
    return values


def device_value(values, path):
    """The value of the one device inside instance path (ngspice names it TYPE.path.INNER)."""
    hits = [value for name, value in values.items() if re.fullmatch(rf"[a-z]\.{re.escape(path)}\.[^.]+", name)]
    if len(hits) != 1:
        raise MeasurementError(f"{len(hits)} devices inside {path}, expected one")
    return hits[0]
