"""Capacitors read from the leaf netlists."""

import dataclasses
import re

MIM = "sky130_fd_pr__cap_mim_m3_1"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:(meg|[tgkmunpf])[a-z]*)?", re.I)


class NetlistError(Exception):
    pass


@dataclasses.dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict


@dataclasses.dataclass
class Cell:
    name: str
    ports: list
    devices: list


def number(text, what):
    """A SPICE number such as 9.8, 2p or 1e-15; anything else is an error."""
    match = NUMBER.fullmatch(str(text).strip().strip("'\"{}"))
    if not match:
        raise NetlistError(f"{what}: '{text}' is not a number")
    scale = SCALE[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def read(path):
    """Every subcircuit of a netlist file, by lower-case name."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    return parse(text, path)


def parse(text, source="netlist"):
    lines = []
    for line in text.split("\n"):
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    cells, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{source}: .subckt with no name")
            ports = [word for word in words[2:] if "=" not in word]
            current = Cell(words[1].lower(), ports, [])
            cells[current.name] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xc":
            current.devices.append(device(line, source))
    if not cells:
        raise NetlistError(f"{source}: no subcircuit")
    return cells


def device(line, source):
    """One instance line: name, nodes, model and name=value parameters."""
    # join "a = b" and quoted expressions so each parameter is one word
    line = re.sub(r"\s*=\s*", "=", line)
    words = re.findall(r"\S+='[^']*'|\S+=\"[^\"]*\"|\S+", line)
    positional = [word for word in words if "=" not in word]
    params = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value.strip("'\"")
    name = positional[0]
    if name[0].lower() == "c":
        if len(positional) < 4 and "value" not in params:
            raise NetlistError(f"{source}: capacitor {name} has no value")
        value = positional[3] if len(positional) >= 4 else params["value"]
        return Device(name, positional[1:3], "c", {"value": value, **params})
    if len(positional) < 3:
        raise NetlistError(f"{source}: instance {name} has no model")
    return Device(name, positional[1:-1], positional[-1].lower(), params)


def cell(cells, name):
    if name.lower() not in cells:
        raise NetlistError(f"the netlist has no subcircuit {name}")
    return cells[name.lower()]


def between(device, node_a, node_b):
    return sorted(node.lower() for node in device.nodes[:2]) == sorted((node_a.lower(), node_b.lower()))


def mim_geometry(device, where):
    """(W, L, count) of one MIM capacitor in um. The kit's model multiplies by m alone."""
    for key in ("w", "l"):
        if key not in device.params:
            raise NetlistError(f"{where}: {device.name} has no {key.upper()}")
    width = number(device.params["w"], f"{where}: {device.name} W")
    length = number(device.params["l"], f"{where}: {device.name} L")
    count = number(device.params.get("m", "1"), f"{where}: {device.name} m")
    fingers = number(device.params.get("mf", "1"), f"{where}: {device.name} MF")
    if fingers != 1:
        # MF is not a parameter of the kit's capacitor model, so ngspice would
        # simulate one plate where the drawing has several
        raise NetlistError(f"{where}: {device.name} has MF={device.params['mf']}, which ngspice ignores")
    if width <= 0 or length <= 0 or count < 1 or count != int(count):
        raise NetlistError(f"{where}: {device.name} has W={width}, L={length}, m={count}")
    return width, length, int(count)


def mim_capacitors(cells, cell_name, node_a, node_b):
    """The MIM capacitors of a cell between two of its nets, as (W, L, count)."""
    found = [mim_geometry(part, cell_name) for part in cell(cells, cell_name).devices
             if part.model == MIM and between(part, node_a, node_b)]
    if not found:
        raise NetlistError(f"{cell_name} has no MIM capacitor between {node_a} and {node_b}")
    return found

