"""Strict reader of the extracted netlists: MOSFETs of the kit, plain R and C, nothing else."""

import hashlib
import re
from dataclasses import dataclass, field
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
DEVICE_PARAMETERS = {"w", "l", "ng", "m", "mm_ok", "as", "ad", "pd", "ps", "trise", "z1", "z2", "wmin",
                     "rfmode", "pre_layout"}
NUMBER = re.compile(r"([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}

# ngspice takes these as its own ground wherever they appear, so renaming them would cut that tie
GROUNDS = ("0", "gnd")


class NetlistError(Exception):
    pass


def digest(path):
    """sha256 of a netlist file, which ties every table made from it to its text."""
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from error


# NETLIST
@dataclass
class Element:
    name: str
    kind: str                      # nmos, pmos, resistor or capacitor
    nodes: tuple                   # net keys, lower case as ngspice folds them
    rest: list                     # model and values, written back unchanged

    @property
    def gate(self):
        return self.nodes[1] if self.kind in ("nmos", "pmos") else None


@dataclass
class Netlist:
    path: Path
    name: str
    ports: list
    elements: list = field(default_factory=list)
    spelling: dict = field(default_factory=dict)   # net key -> name as first written

    def key(self, net):
        return net.lower()

    def gate_nets(self):
        """Nets on a MOSFET gate in the order first met, the supplies aside."""
        supplies = {self.key(name) for name in SUPPLIES}
        found = []
        for element in self.elements:
            gate = element.gate
            if gate is not None and gate not in supplies and gate not in found:
                found.append(gate)
        return found

    def floating(self, held):
        """Gate nets with no DC path through channels or resistors to a net in held."""
        parent = {key: key for key in self.spelling}

        def root(key):
            while parent[key] != key:
                parent[key] = parent[parent[key]]
                key = parent[key]
            return key

        for element in self.elements:
            if element.kind in ("nmos", "pmos"):
                ends = (element.nodes[0], element.nodes[2])
            elif element.kind == "resistor":
                ends = element.nodes
            else:
                continue
            parent[root(ends[0])] = root(ends[1])
        anchored = {root(self.key(net)) for net in held if self.key(net) in parent}
        return [gate for gate in self.gate_nets() if root(gate) not in anchored]


def logical_lines(text, path):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def value(word, where, positive=False):
    match = NUMBER.fullmatch(word)
    if not match:
        raise NetlistError(f"{where}: cannot read the value '{word}'")
    number = float(match.group(1)) * SCALE[(match.group(2) or "").lower()]
    if positive and number <= 0:
        raise NetlistError(f"{where}: value '{word}' is not positive")
    return number


def read_netlist(path, cell):
    """The subckt named cell, read strictly: MOSFETs of the kit, plain R and C, nothing else."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{cell}: cannot read the extracted netlist {path} ({error.strerror}); "
                           f"run signoff extract first") from error
    circuits = parse(text, path)
    if cell not in circuits:
        raise NetlistError(f"{path}: no .subckt {cell}")
    return circuits[cell]


def parse(text, path):
    circuits, current = {}, None
    for number, line in logical_lines(text, path):
        where = f"{path}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"{where}: misplaced or empty .subckt")
            current = Netlist(path, words[1], words[2:])
            for port in current.ports:
                if "=" in port:
                    raise NetlistError(f"{where}: subckt parameter '{port}' is not read")
                note(current, port, where)
            if len({current.key(port) for port in current.ports}) != len(current.ports):
                raise NetlistError(f"{where}: {current.name} names a port twice")
        elif head == ".ends":
            if current is None or len(words) > 2 or (len(words) == 2 and words[1] != current.name):
                raise NetlistError(f"{where}: '{line}' does not close an open .subckt")
            circuits[current.name] = current
            current = None
        elif head == ".end" and current is None:
            continue
        elif current is None:
            raise NetlistError(f"{where}: '{line}' lies outside a .subckt")
        else:
            try:
                element = read_element(words)
            except NetlistError as error:
                raise NetlistError(f"{where}: {error} in '{line}'") from None
            if any(other.name.lower() == element.name.lower() for other in current.elements):
                raise NetlistError(f"{where}: {element.name} is named twice")
            for net in words[1:1 + len(element.nodes)]:
                note(current, net, where)
            current.elements.append(element)
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    return circuits


def note(netlist, net, where):
    if net.lower() in GROUNDS:
        raise NetlistError(f"{where}: net '{net}' is ngspice's global ground")
    netlist.spelling.setdefault(net.lower(), net)


def read_element(words):
    head = words[0][0].lower()
    if head == "x":
        if len(words) < 6 or words[5].lower() not in MODELS:
            raise NetlistError(f"not a MOSFET of {' or '.join(MODELS)} with drain, gate, source and bulk")
        seen = set()
        for word in words[6:]:
            key, equals, text = word.partition("=")
            key = key.lower()
            if not equals or key not in DEVICE_PARAMETERS:
                raise NetlistError(f"unknown device parameter '{word}'")
            if key in seen:
                raise NetlistError(f"parameter {key} given twice")
            seen.add(key)
            value(text, f"parameter {key}", positive=key in ("w", "l"))
        if not {"w", "l"} <= seen:
            raise NetlistError("a MOSFET needs w and l")
        return Element(words[0], MODELS[words[5].lower()], tuple(w.lower() for w in words[1:5]), words[5:])
    if head in ("r", "c"):
        if len(words) != 4:
            raise NetlistError("a resistor or capacitor is two nets and one value")
        value(words[3], "value", positive=head == "r")
        return Element(words[0], {"r": "resistor", "c": "capacitor"}[head],
                       tuple(w.lower() for w in words[1:3]), words[3:])
    raise NetlistError("cannot read the line")
