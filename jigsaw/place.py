"""Transistor placement with CP-SAT: a column and a source-drain flip for every unit."""

import math
from collections import defaultdict

from ortools.sat.python import cp_model

from .cdl import Circuit
from .geometry import COLUMN, Placed, Unit

SEED = 1
DETERMINISTIC_LIMIT = 10.0      # CP-SAT deterministic time units per solve
MAX_MISALIGNMENT = 2            # contact columns between gates of one input
WIRE_STEPS = 8                  # halvings of the wire-length bound
RAILS = ("VDD", "VSS")
DRAIN_REACH = COLUMN // 2 - 200 # how far a drain's diffusion can reach from its contact centre


class PlacementError(Exception):
    pass


def hr2_columns(hr2_nm):
    """Contact columns between drains of an HR.2 pair, counted at the narrower pitch."""
    return math.ceil((hr2_nm + 2 * DRAIN_REACH) / COLUMN)


def units(circuit):
    """Split every device into fingers of width w/ng, m times over."""
    out = []
    for device in circuit.devices:
        for copy in range(device.m):
            for finger in range(device.ng):
                source, drain = (device.source, device.drain) if finger % 2 == 0 else (device.drain, device.source)
                name = device.name if device.ng * device.m == 1 else f"{device.name}.{copy}.{finger}"
                out.append(Unit(name, device.name, device.kind, device.gate, source, drain, device.w, device.l))
    return out


def trail_bound(row_units):
    """Least contact columns of one row: one per unit plus one per Euler trail of its diffusion graph."""
    if not row_units:
        return 0
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    degree = defaultdict(int)
    for unit in row_units:
        degree[unit.source] += 1
        degree[unit.drain] += 1
        parent[find(unit.source)] = find(unit.drain)
    odd = defaultdict(int)
    for net, count in degree.items():
        odd[find(net)] += count % 2
    trails = sum(max(1, count // 2) for count in odd.values())
    return len(row_units) + trails


def solve(model, cell, what):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = DETERMINISTIC_LIMIT
    status = solver.Solve(model)
    spent = f"{solver.wall_time:.2f} s, {solver.deterministic_time:.3f} deterministic units"
    if status == cp_model.OPTIMAL:
        return solver, f"OPTIMAL in {spent}"
    if status == cp_model.INFEASIBLE:
        return None, f"INFEASIBLE in {spent}"
    raise PlacementError(f"{cell}: placement {what} ended {solver.StatusName(status)}, "
                         "neither OPTIMAL nor proven INFEASIBLE, within the deterministic limit")


def model_for(all_units, columns, misalignment, sensitive, columns_apart, wire=None):
    model = cp_model.CpModel()
    col = {u.name: model.NewIntVar(0, columns - 2, f"col_{u.name}") for u in all_units}
    flip = {u.name: model.NewBoolVar(f"flip_{u.name}") for u in all_units}

    # order, and diffusion sharing only between equal nets
    by_row = defaultdict(list)
    for u in all_units:
        by_row[u.kind].append(u)
    for row in by_row.values():
        for i, a in enumerate(row):
            for b in row[i + 1:]:
                before = model.NewBoolVar(f"{a.name}_before_{b.name}")
                for first, second, lit in ((a, b, before), (b, a, before.Not())):
                    share = model.NewBoolVar(f"share_{first.name}_{second.name}")
                    model.Add(col[second.name] >= col[first.name] + 2 - share).OnlyEnforceIf(lit)
                    model.AddImplication(share, lit)
                    for f1 in (False, True):
                        for f2 in (False, True):
                            right = first.source if f1 else first.drain
                            left = second.drain if f2 else second.source
                            if right != left:
                                model.AddBoolOr([share.Not(),
                                                 flip[first.name] if not f1 else flip[first.name].Not(),
                                                 flip[second.name] if not f2 else flip[second.name].Not()])

    # gates of one input line up across the rows
    pairs = []
    gates = defaultdict(lambda: {"n": [], "p": []})
    for u in all_units:
        gates[u.gate][u.kind].append(u)
    for group in gates.values():
        for n, p in zip(group["n"], group["p"]):
            pairs.append((n, p))
    if pairs:
        gaps = []
        for n, p in pairs:
            gap = model.NewIntVar(0, columns, f"gap_{n.name}_{p.name}")
            model.AddAbsEquality(gap, col[n.name] - col[p.name])
            gaps.append(gap)
        model.Add(sum(gaps) <= misalignment)

    # HR.2: drains of a sensitive pair at least hr2_columns apart in one row
    def drain_columns(u, net):
        out = []
        if u.source == net:
            out.append(col[u.name] + flip[u.name])
        if u.drain == net:
            out.append(col[u.name] + 1 - flip[u.name])
        return out

    for net_a, net_b in sensitive:
        for row in by_row.values():
            for ua in row:
                for ub in row:
                    for xa in drain_columns(ua, net_a):
                        for xb in drain_columns(ub, net_b):
                            apart = model.NewBoolVar("")
                            model.Add(xa - xb >= columns_apart).OnlyEnforceIf(apart)
                            model.Add(xb - xa >= columns_apart).OnlyEnforceIf(apart.Not())
    # wire length: the spans of every signal net in half columns, as a bound
    if wire is not None:
        model.Add(spans(model, all_units, col, flip, columns) <= wire)
    return model, col, flip


def spans(model, all_units, col, flip, columns):
    """Sum over signal nets of the distance between their outermost terminals, in half columns."""
    places = defaultdict(list)
    for u in all_units:
        places[u.gate].append(2 * col[u.name] + 1)
        places[u.source].append(2 * col[u.name] + 2 * flip[u.name])
        places[u.drain].append(2 * col[u.name] + 2 - 2 * flip[u.name])
    total = []
    for net, where in sorted(places.items()):
        if net in RAILS or len(where) < 2:
            continue
        low = model.NewIntVar(0, 2 * columns, f"low_{net}")
        high = model.NewIntVar(0, 2 * columns, f"high_{net}")
        for x in where:
            model.Add(low <= x)
            model.Add(high >= x)
        total.append(high - low)
    return sum(total)


def wire_length(placed):
    places = defaultdict(list)
    for p in placed:
        places[p.unit.gate].append(2 * p.column + 1)
        places[p.left].append(2 * p.column)
        places[p.right].append(2 * p.column + 2)
    return sum(max(x) - min(x) for net, x in places.items() if net not in RAILS and len(x) > 1)


def place(circuit, hints=None, log=None):
    """Place every unit; returns (placed units, contact columns, solver log lines)."""
    hints = hints or {}
    all_units = units(circuit)
    log = log if log is not None else []
    if not all_units:
        log.append(f"{circuit.name}: no devices, nothing to place")
        return [], 0, log
    columns_apart = hr2_columns(hints.get("hr2_nm", 1500))
    sensitive = [tuple(pair[:2]) for pair in hints.get("sensitive", [])]
    low = max(trail_bound([u for u in all_units if u.kind == kind]) for kind in "np")
    high = low + hints.get("max_extra_columns", 2 * len(all_units) + 2)
    for columns in range(low, high + 1):
        for misalignment in range(0, MAX_MISALIGNMENT + 1):
            model, col, flip = model_for(all_units, columns, misalignment, sensitive, columns_apart)
            solver, status = solve(model, circuit.name, f"at {columns} columns, misalignment {misalignment}")
            log.append(f"{circuit.name}: placement at {columns} columns, misalignment {misalignment}: {status}")
            if solver:
                placed = placement(solver, all_units, col, flip)

                # tighten the wire-length bound by halving, each bound a decision problem of its own
                low, high = 0, wire_length(placed) - 1
                for _ in range(WIRE_STEPS):
                    if low > high:
                        break
                    bound = (low + high) // 2
                    model, col, flip = model_for(all_units, columns, misalignment, sensitive, columns_apart,
                                                 bound)
                    solver, status = solve(model, circuit.name, f"with wire length {bound}")
                    log.append(f"{circuit.name}: placement at {columns} columns, wire length {bound}: {status}")
                    if solver:
                        placed = placement(solver, all_units, col, flip)
                        high = wire_length(placed) - 1
                    else:
                        low = bound + 1
                used = max(p.column for p in placed) + 2
                return placed, used, log
    raise PlacementError(f"{circuit.name}: no placement up to {high} contact columns")


def placement(solver, all_units, col, flip):
    start = min(solver.Value(col[u.name]) for u in all_units)
    return [Placed(u, solver.Value(col[u.name]) - start, bool(solver.Value(flip[u.name]))) for u in all_units]


def stage_groups(circuit, hints):
    """Device names of every placement stage, left to right; one stage when the hints give none."""
    names = [device.name for device in circuit.devices]
    stages = hints.get("stages")
    if not stages:
        return [names]
    seen = {}
    for index, stage in enumerate(stages, 1):
        if not isinstance(stage, list) or not stage:
            raise PlacementError(f"{circuit.name}: stage {index} is not a list of device names")
        for name in stage:
            if name not in names:
                raise PlacementError(f"{circuit.name}: stage {index} names {name}, which the schematic lacks")
            if name in seen:
                raise PlacementError(f"{circuit.name}: {name} is in stage {seen[name]} and stage {index}")
            seen[name] = index
    missing = [name for name in names if name not in seen]
    if missing:
        raise PlacementError(f"{circuit.name}: no stage holds {', '.join(missing)}")
    return stages


def place_stages(circuit, hints=None, log=None):
    """Place every stage on its own and abut the stages in their order.

    Returns (placed units, contact columns, [(first, last) contact column of each stage]).
    """
    hints = hints or {}
    log = log if log is not None else []
    if not circuit.devices:
        log.append(f"{circuit.name}: no devices, nothing to place")
        return [], 0, []
    groups = stage_groups(circuit, hints)
    placed, spans, offset = [], [], 0
    for index, group in enumerate(groups, 1):
        devices = [d for d in circuit.devices if d.name in group]
        name = circuit.name if len(groups) == 1 else f"{circuit.name} stage {index}"
        stage, columns, _ = place(Circuit(name, circuit.ports, devices), hints, log)
        placed += [Placed(p.unit, p.column + offset, p.flip) for p in stage]
        spans.append((offset, offset + max(columns, 1) - 1))
        offset += max(columns, 1)
    return placed, offset, spans
