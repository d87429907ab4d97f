# ----------------------------------------------------------------------------
# wires.py  Wire loads and path resistances from the core's extraction
# ----------------------------------------------------------------------------
"""Sum the extracted wiring capacitance of each node that the search models,
and solve the wiring resistance of the paths from four ports to their devices.

A node's load is every wiring capacitor on it, to any other net, except to the
net across a designed capacitor from it (g to gi across Cdc, d to bg across Cc),
where the wiring only adds to that capacitor. The buffer's gate node bg is
written as its own load, which the search divides down through Cc. The trim
units' plates are the nets across a MIM from d other than a ground and bg: the
wiring from d to a plate adds to its unit, and the plate's wiring to the rest
adds to its switch's off capacitance, each as the mean over the units.

A resistance extraction splits each net into pieces named NET__PIECE, and the
port keeps the bare name. Every node is taken back to its net (the part before
the first "__"), so that loads agree with those of a capacitance extraction.
A path's resistance is the mean voltage of its terminals over the current when
the port is held at 0 V and every terminal draws an equal share.
"""
import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

NUMBER = r"(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?"
CAPACITANCE = re.compile(rf"^({NUMBER})([afpnu]?)$")
RESISTANCE = re.compile(rf"^({NUMBER})(meg|[mk]?)$", re.I)
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0,
         "m": 1e-3, "k": 1e3, "meg": 1e6}

# node of the search: (nets whose wiring is summed into it, nets across a designed capacitor)
NODES = {
    "tn": (("tn",), ()),
    "g": (("g",), ("gi",)),
    "s": (("s",), ()),
    "d": (("d",), ("xbuf_bg",)),
    "bg": (("xbuf_bg",), ("d",)),
    "rfout": (("rfout",), ()),
}

# path of the search: (port, device, its terminals)
PATHS = {
    "gate":   ("g",   "M1", "gates"),
    "source": ("s",   "M1", "sources"),
    "ground": ("vssb", "M3", "sources"),
    "supply": ("vddb", "M4", "sources"),
}


# the core's grounds: the stage's, the buffer's, CT's and the load's own
GROUNDS = ("vssa", "vssb", "vssi", "vssl")


class WireError(ValueError):
    pass


@dataclass(frozen=True)
class Extraction:
    capacitors: tuple   # (node, node, farads)
    resistors: tuple    # (node, node, ohms)
    devices: tuple      # (nodes, model)


def net_of(node: str) -> str:
    return node.split("__", 1)[0]


# ------------------------------------------------------------- parsing ----

def parse(text: str) -> Extraction:
    """Wiring capacitors, wiring resistors and kit devices of an extracted netlist."""
    capacitors, resistors, devices = [], [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if re.match(r"^[Cc]w?\d+$", words[0]):
            capacitors.append(element(words, number, line, "capacitor", CAPACITANCE))
        elif re.match(r"^[Rr]w?\d+$", words[0]):
            resistors.append(element(words, number, line, "resistor", RESISTANCE))
        elif words[0][0] in "Xx":
            models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
            if models:
                devices.append((tuple(words[1:models[0]]), words[models[0]]))
    return Extraction(tuple(capacitors), tuple(resistors), tuple(devices))


def element(words, number, line, kind, pattern):
    if len(words) != 4:
        raise WireError(f"line {number}: a {kind} needs two nodes and a value: {line.strip()!r}")
    match = pattern.match(words[3])
    if not match:
        raise WireError(f"line {number}: not a {'capacitance' if kind == 'capacitor' else 'resistance'}: "
                        f"{words[3]!r}")
    return words[1], words[2], float(match[1]) * SCALE[match[2].lower()]


# --------------------------------------------------------------- loads ----

def capacitors(text: str) -> list[tuple[str, str, float]]:
    """Wiring capacitors of an extracted netlist between nets: (net, net, farads)."""
    found = [(net_of(a), net_of(b), value) for a, b, value in parse(text).capacitors]
    if not found:
        raise WireError("no wiring capacitor in the netlist")
    return found


def plates(text: str) -> set[str]:
    """Bottom plates of the trim units: nets across a MIM from d, other than a ground and bg."""
    found = set()
    for nodes, model in parse(text).devices:
        if model.endswith("cap_mim_m3_1") and len(nodes) == 2:
            top, bottom = net_of(nodes[0]), net_of(nodes[1])
            if top == "d" and bottom not in GROUNDS + ("xbuf_bg",):
                found.add(bottom)
    return found


def loads(text: str) -> dict[str, float]:
    """Wiring load of each search node, and of a trim unit's two plates, in farads."""
    found = capacitors(text)
    units = plates(text)
    if not units:
        raise WireError("no trim unit: no MIM from d to a plate net")
    nets = {net for a, b, _ in found for net in (a, b)}
    result = {}
    for node, (members, bridged) in NODES.items():
        if not set(members) & nets:
            raise WireError(f"no wiring capacitor on {node}")
        skip = set(bridged) | set(members) | (units if node == "d" else set())
        total = 0.0
        for a, b, value in found:
            for net, other in ((a, b), (b, a)):
                if net in members and other not in skip:
                    total += value
        result[node] = total
    top = sum(value for a, b, value in found if {a, b} & units and {a, b} & {"d"})
    bottom = sum(value for a, b, value in found if {a, b} & units and "d" not in (a, b))
    result["plate_top"] = top / len(units)
    result["plate_bottom"] = bottom / len(units)
    return result


# --------------------------------------------------------------- paths ----

def path_terminals(extraction: Extraction) -> dict[str, tuple[str, list[str]]]:
    """Port and device terminals (extracted nodes) of each path.

    M1 is every nfet with its gate on g, M3 every nfet and M4 every pfet (the
    diode and the pfet source) with a diffusion on rfout. A finger's drain and
    source may be drawn either way round.
    """
    def fets(kind):
        return [nodes for nodes, model in extraction.devices if f"__{kind}" in model and len(nodes) == 4]

    def diffusions(fingers, net):
        return [node for nodes in fingers for node in (nodes[0], nodes[2]) if net_of(node) == net]

    m1 = [nodes for nodes in fets("nfet") if net_of(nodes[1]) == "g"]
    m3 = [nodes for nodes in fets("nfet") if "rfout" in (net_of(nodes[0]), net_of(nodes[2]))]
    m4 = [nodes for nodes in fets("pfet") if "rfout" in (net_of(nodes[0]), net_of(nodes[2]))]
    for name, fingers, what in (("M1", m1, "nfet with its gate on g"), ("M3", m3, "nfet on rfout"),
                                ("M4", m4, "pfet on rfout")):
        if not fingers:
            raise WireError(f"no {name}: no {what}")
    found = {"gate": [nodes[1] for nodes in m1], "source": diffusions(m1, "s"),
             "ground": diffusions(m3, "vssb"), "supply": diffusions(m4, "vddb")}
    result = {}
    for path, (port, device, _) in PATHS.items():
        if not found[path]:
            raise WireError(f"{path} path: {device} has no terminal on {port}")
        result[path] = (port, found[path])
    return result


def path_resistance(resistors, port: str, terminals: list[str], path: str = "the") -> float:
    """Mean terminal voltage over the current drawn, equal shares from the terminals, port at 0 V.

    Only the resistors between pieces of the port's net count. A zero resistor
    is a short and joins its two nodes.
    """
    net = net_of(port)
    joined = {}

    def root(node):
        while joined.get(node, node) != node:
            node = joined[node]
        return node

    edges = []
    for a, b, value in resistors:
        if net_of(a) != net or net_of(b) != net:
            continue
        if value < 0:
            raise WireError(f"{path} path: negative resistor of {value} ohm from {a} to {b}")
        if value == 0:
            joined[root(a)] = root(b)
        else:
            edges.append((a, b, value))
    edges = [(root(a), root(b), value) for a, b, value in edges]
    edges = [(a, b, value) for a, b, value in edges if a != b]
    ground = root(port)
    ends = [root(terminal) for terminal in terminals]

    neighbours = {}
    for a, b, _ in edges:
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
    reached, frontier = {ground}, [ground]
    while frontier:
        for node in neighbours.get(frontier.pop(), ()):
            if node not in reached:
                reached.add(node)
                frontier.append(node)
    for terminal, end in zip(terminals, ends):
        if end not in reached:
            raise WireError(f"{path} path: {terminal} is not reached from the port {port} through its wiring")

    index = {node: k for k, node in enumerate(sorted(reached - {ground}))}
    if not index:
        return 0.0
    conductance = np.zeros((len(index), len(index)))
    for a, b, value in edges:
        if a not in reached:
            continue
        for one, other in ((a, b), (b, a)):
            if one != ground:
                conductance[index[one], index[one]] += 1.0 / value
                if other != ground:
                    conductance[index[one], index[other]] -= 1.0 / value
    drawn = np.zeros(len(index))
    for end, count in Counter(ends).items():
        if end != ground:
            drawn[index[end]] -= count / len(ends)
    voltage = np.linalg.solve(conductance, drawn)
    return -sum(voltage[index[end]] for end in ends if end != ground) / len(ends)


def paths(text: str) -> dict[str, float]:
    """Resistance of each path in ohm, zero for every path of an extraction without resistors."""
    extraction = parse(text)
    return {path: path_resistance(extraction.resistors, port, terminals, path)
            for path, (port, terminals) in path_terminals(extraction).items()}


def has_resistance(text: str) -> bool:
    return bool(parse(text).resistors)


# -------------------------------------------------------------- output ----

def wires_text(values: dict[str, float], resistances: dict[str, float], loads_source: str,
               paths_source: str, resistive: bool = True) -> str:
    lines = [
        "* " + "-" * 76,
        "* sopla_wires.spice  Wire loads and path resistances of the drawn core",
        "* " + "-" * 76,
        "* Generated by `make wires` (python3 -m sopla.wires) from extractions of",
        f"* the drawn core: loads from {loads_source},",
        f"* path resistances from {paths_source}.",
        "* Do not edit by hand. Each node's load is its extracted wiring to every",
        "* other net, except across Cdc and Cc, where it adds to those. Only the",
        "* search and its characterisation read this file: the benches simulate",
        "* the extraction itself.",
    ]
    if not resistive:
        lines.append("* That extraction has no wiring resistance, so every path is 0 ohm.")
    lines += ["", ".subckt sopla_wires tn g s d bg rfout vdd vss"]
    for node in NODES:
        lines.append(f"C{node:<5} {node:<5} vss  {values[node] * 1e15:.1f}f")
    lines.append(".ends sopla_wires")
    lines.append("")
    lines.append("* Mean wiring of one trim unit, from d to its plate and from the plate to")
    lines.append("* the rest; the search adds them to the unit and to its switch's off state.")
    lines.append(f".param trim_plate_top    = {values['plate_top'] * 1e15:.2f}f")
    lines.append(f".param trim_plate_bottom = {values['plate_bottom'] * 1e15:.2f}f")
    lines.append("")
    lines.append("* Wiring resistance in ohm from a port to its devices, the current shared")
    lines.append("* equally by the device terminals")
    for path, (port, device, terminals) in PATHS.items():
        lines.append(f".param r_path_{path:<6} = {resistances[path]:.4f}  $ {port} to {device}'s {terminals}")
    return "\n".join(lines) + "\n"


def read_paths(path) -> dict[str, float]:
    """Path resistances in ohm from a written wires file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WireError(f"cannot read the wire loads {path}: {error.strerror}") from error
    found = {}
    for name in PATHS:
        match = re.search(rf"^\.param\s+r_path_{name}\s*=\s*({NUMBER})\s*(?:\$.*)?$", text, re.M)
        if not match:
            raise WireError(f"{path}: no path resistance r_path_{name}; run make wires")
        found[name] = float(match[1])
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m sopla.wires")
    parser.add_argument("netlist", help="extracted netlist of sopla_core, for the loads")
    parser.add_argument("--resistance", help="resistance extraction of sopla_core, for the path resistances "
                                             "(default: the netlist itself)")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    resistance = arguments.resistance or arguments.netlist
    try:
        text = Path(arguments.netlist).read_text()
        values = loads(text)
        other = text if resistance == arguments.netlist else Path(resistance).read_text()
        compared = loads(other) if other is not text else None
        resistances = paths(other)
        resistive = has_resistance(other)
    except OSError as error:
        print(f"wires: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    except WireError as error:
        print(f"wires: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(wires_text(values, resistances, arguments.netlist, resistance, resistive))
    for node, value in values.items():
        beside = f"   {compared[node] * 1e15:7.2f} fF in {resistance}" if compared else ""
        print(f"{node:<12} {value * 1e15:7.2f} fF{beside}")
    for path, value in resistances.items():
        port, device, terminals = PATHS[path]
        print(f"{path:<12} {value:7.3f} ohm from {port} to {device}'s {terminals}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
