"""The 6x6 multiplier mapped onto our cells, checked as a netlist and proven over every operand pair."""

import argparse
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import cdl
from .cell import ROOT, CellError, read_spec

BITS = 6
PAIRS = 1 << (2 * BITS)
MASK = (1 << PAIRS) - 1
OPERANDS = [f"j{i}" for i in range(BITS)] + [f"k{i}" for i in range(BITS)]
PRODUCT_CELL = "HV_AND2_X1"
COUNTER_CELLS = ("BPC51_X1", "BPC61_X1")
MAPPING = ROOT / "block" / "bpm6x6_mapping.toml"


class MappingError(Exception):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict
    spec: object = None


@dataclass
class Mapping:
    path: Path
    instances: list
    outputs: dict                  # name -> (net, weight)
    drivers: dict = field(default_factory=dict)     # net -> "instance.pin" or "operand"
    loads: dict = field(default_factory=dict)       # net -> ["instance.pin", ...]


# READING
def operand_vectors():
    """Every operand bit as a vector with one bit a pair, pair = J*64 + K."""
    vectors = {}
    for i in range(BITS):
        vectors[f"j{i}"] = sum(1 << pair for pair in range(PAIRS) if (pair >> (BITS + i)) & 1)
        vectors[f"k{i}"] = sum(1 << pair for pair in range(PAIRS) if (pair >> i) & 1)
    return vectors


def read(path, cells_dir=ROOT / "cells"):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise MappingError(f"cannot read {path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise MappingError(f"cannot read {path}: not UTF-8 text ({error.reason})") from error
    except tomllib.TOMLDecodeError as error:
        raise MappingError(f"{path}: {error}") from error

    unknown = set(table) - {"instance", "outputs"}
    if unknown:
        raise MappingError(f"{path}: unknown tables {', '.join(sorted(unknown))}")
    rows, outputs = table.get("instance"), table.get("outputs")
    if not isinstance(rows, list) or not rows:
        raise MappingError(f"{path}: no [[instance]] rows")
    if not isinstance(outputs, dict) or not outputs:
        raise MappingError(f"{path}: no [outputs] table")

    # INSTANCES
    specs, instances, names = {}, [], set()
    for number, row in enumerate(rows, 1):
        if not isinstance(row, dict) or set(row) != {"name", "cell", "pins"}:
            raise MappingError(f"{path}: instance {number} must give exactly name, cell and pins")
        name, cell, pins = row["name"], row["cell"], row["pins"]
        if not isinstance(name, str) or not isinstance(cell, str) or not isinstance(pins, dict) \
                or not all(isinstance(net, str) and net for net in pins.values()):
            raise MappingError(f"{path}: instance {number}: name and cell must be text and pins a table of nets")
        if name in names:
            raise MappingError(f"{path}: instance {name} is listed twice")
        names.add(name)
        if cell not in specs:
            try:
                specs[cell] = read_spec(cell, cells_dir)
            except CellError as error:
                raise MappingError(f"{path}: instance {name}: unknown cell {cell} ({error})") from error
            if not specs[cell].outputs:
                raise MappingError(f"{path}: instance {name}: {cell} has no logic output")
        instances.append(Instance(name, cell, dict(pins), specs[cell]))

    # OUTPUTS
    groups = {}
    for name, entry in outputs.items():
        if not isinstance(entry, dict) or set(entry) != {"net", "weight"} or not isinstance(entry["net"], str) \
                or isinstance(entry["weight"], bool) or not isinstance(entry["weight"], int):
            raise MappingError(f"{path}: output {name} must give exactly net = \"...\" and weight = N")
        weight = entry["weight"]
        if weight < 1 or weight & (weight - 1):
            raise MappingError(f"{path}: output {name}: weight {weight} is not a power of two")
        groups[name] = (entry["net"], weight)
    return Mapping(path, instances, groups)


# NETLIST
def connect(mapping):
    """Drivers and loads of every net; every fault is gathered before the mapping is refused."""
    faults, drivers, loads = [], {}, {}

    def drive(net, driver):
        if net in drivers:
            faults.append(f"net {net} is driven twice, by {drivers[net]} and {driver}")
        else:
            drivers[net] = driver

    for operand in OPERANDS:
        drive(operand, "operand")
    for instance in mapping.instances:
        spec = instance.spec
        for pin, net in instance.pins.items():
            if pin in spec.outputs:
                drive(net, f"{instance.name}.{pin}")
            elif pin in spec.inputs:
                loads.setdefault(net, []).append(f"{instance.name}.{pin}")
            else:
                faults.append(f"instance {instance.name}: {instance.cell} has no signal pin {pin}")
        for pin in spec.inputs:
            if pin not in instance.pins:
                faults.append(f"instance {instance.name}: input {pin} of {instance.cell} is not connected")
    for name, (net, _) in mapping.outputs.items():
        loads.setdefault(net, []).append(f"output {name}")

    for net, users in sorted(loads.items()):
        if net not in drivers:
            faults.append(f"net {net} is used by {', '.join(users)} but never driven")
    # an unread partial product is left to check_products, which names the product
    makers = {f"{i.name}.X" for i in mapping.instances if i.cell == PRODUCT_CELL}
    for net, driver in sorted(drivers.items()):
        if net not in loads and driver != "operand" and driver not in makers:
            faults.append(f"net {net} ({driver}) is driven but neither used nor an output")
    if faults:
        raise MappingError(f"{mapping.path}: " + "; ".join(faults))
    mapping.drivers, mapping.loads = drivers, loads
    return mapping


def ordered(mapping):
    """Instances in an order in which every input is known before it is read."""
    known, waiting, order = set(OPERANDS), list(mapping.instances), []
    while waiting:
        ready = [i for i in waiting if all(i.pins[pin] in known for pin in i.spec.inputs)]
        if not ready:
            names = ", ".join(instance.name for instance in waiting)
            raise MappingError(f"{mapping.path}: combinational loop, no order for {names}")
        for instance in ready:
            order.append(instance)
            known.update(net for pin, net in instance.pins.items() if pin in instance.spec.outputs)
        waiting = [i for i in waiting if i not in ready]
    return order


# EVALUATION
def _value(node, values):
    # the tree of jigsaw.logic.Expression, evaluated on vectors of one bit a pair
    kind = node[0]
    if kind == "name":
        return values[node[1]]
    if kind == "constant":
        return MASK if node[1] else 0
    if kind == "not":
        return MASK ^ _value(node[1], values)
    left, right = _value(node[1], values), _value(node[2], values)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def evaluate(mapping):
    nets = operand_vectors()
    for instance in ordered(mapping):
        inputs = {pin: nets[instance.pins[pin]] for pin in instance.spec.inputs}
        for pin, function in instance.spec.functions.items():
            if pin in instance.pins:
                nets[instance.pins[pin]] = _value(function.tree, inputs)
    return nets


# PARTIAL PRODUCTS
def check_products(mapping, nets):
    """Each j_i & k_j made by exactly one HV_AND2_X1 and read exactly once."""
    operands = operand_vectors()
    wanted = {operands[f"j{i}"] & operands[f"k{j}"]: (i, j) for i in range(BITS) for j in range(BITS)}
    makers, faults = {}, []
    for instance in mapping.instances:
        if instance.cell != PRODUCT_CELL:
            continue
        net = instance.pins.get("X")
        product = wanted.get(nets.get(net)) if net else None
        if product is None:
            faults.append(f"{instance.name} ({PRODUCT_CELL}) makes no partial product j_i & k_j")
            continue
        makers.setdefault(product, []).append((instance.name, net))
    for (i, j) in sorted(wanted.values()):
        made = makers.get((i, j), [])
        label = f"partial product j{i} & k{j} (weight {1 << (i + j)})"
        if not made:
            faults.append(f"{label} is made by no {PRODUCT_CELL}")
        elif len(made) > 1:
            faults.append(f"{label} is made twice, by {' and '.join(name for name, _ in made)}")
        for name, net in made:
            users = reads(mapping, net)
            if len(users) != 1:
                faults.append(f"{label} on net {net} is used {len(users)} times ({', '.join(users)})")
    if faults:
        raise MappingError(f"{mapping.path}: " + "; ".join(faults))


def reads(mapping, net):
    """The loads of a net less one Zi of a counter for each Xi of a counter, so each adds the bit once."""
    # Zi of a counter repeats the Xi of the counter one column up (the paper's Zo = Xi), so the pair adds one bit
    users = mapping.loads.get(net, [])
    cells = {instance.name: instance.cell for instance in mapping.instances}

    def on(user, pin):
        name, _, found = user.partition(".")
        return found == pin and cells.get(name) in COUNTER_CELLS

    pairs = min(sum(on(user, "Xi") for user in users), sum(on(user, "Zi") for user in users))
    kept = []
    for user in users:
        if pairs and on(user, "Zi"):
            pairs -= 1
        else:
            kept.append(user)
    return kept


# PROOF
def prove(mapping, nets):
    """The weighted sum of the outputs equals J*K for every pair, else the first pair that differs."""
    vectors = [(nets[net], weight) for net, weight in mapping.outputs.values()]
    for pair in range(PAIRS):
        total = sum(weight for vector, weight in vectors if (vector >> pair) & 1)
        high, low = pair >> BITS, pair & ((1 << BITS) - 1)
        if total != high * low:
            raise MappingError(f"{mapping.path}: proof fails at J = {high}, K = {low}: "
                               f"the weighted outputs sum to {total}, J*K = {high * low}")
    return PAIRS


# SUMMARY
def transistors(mapping, cells_dir=ROOT / "cells"):
    """Devices as drawn (one M line each) and with their multipliers m, over every instance."""
    drawn = with_m = 0
    counts = Counter(instance.cell for instance in mapping.instances)
    for cell, count in counts.items():
        try:
            circuit = cdl.read(Path(cells_dir) / f"{cell}.cdl", cell)
        except (OSError, cdl.CdlError) as error:
            raise MappingError(f"{mapping.path}: cannot count the transistors of {cell}: {error}") from error
        drawn += count * len(circuit.devices)
        with_m += count * sum(device.m for device in circuit.devices)
    return drawn, with_m


def columns(mapping):
    found = Counter(weight.bit_length() - 1 for _, weight in mapping.outputs.values())
    return [found.get(column, 0) for column in range(max(found) + 1)]


def summary(mapping, proven, cells_dir=ROOT / "cells"):
    counts = Counter(instance.cell for instance in mapping.instances)

    def count(*prefixes):
        return sum(n for cell, n in counts.items() if cell.startswith(prefixes))

    drawn, with_m = transistors(mapping, cells_dir)
    profile = " ".join(str(n) for n in columns(mapping))
    return (f"{mapping.path.name}: {count('BPC')} counters, {count('CMP42')} CMP42_X1, "
            f"{count(PRODUCT_CELL)} AND gates, {count('HV_TIE')} ties, {count('HV_BUF')} buffers, "
            f"{with_m} transistors ({drawn} M lines, m counted once), outputs by column {profile}, "
            f"weighted sum equals J*K over {proven} operand pairs")


def check(path=MAPPING, cells_dir=ROOT / "cells"):
    mapping = connect(read(path, cells_dir))
    nets = evaluate(mapping)
    check_products(mapping, nets)
    proven = prove(mapping, nets)
    return summary(mapping, proven, cells_dir)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mapping", nargs="?", default=str(MAPPING))
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    args = parser.parse_args(argv)
    try:
        print(check(args.mapping, Path(args.cells)))
    except MappingError as error:
        print(f"mapping: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
