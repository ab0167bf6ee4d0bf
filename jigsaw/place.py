"""Transistor placement with CP-SAT: a column and a source-drain flip for every unit."""

import math
from collections import defaultdict

from ortools.sat.python import cp_model

from .geometry import COLUMN, Placed, Unit

SEED = 1
DETERMINISTIC_LIMIT = 10.0      # CP-SAT deterministic time units per solve
MAX_MISALIGNMENT = 2            # contact columns between gates of one input
DRAIN_REACH = COLUMN // 2 - 200 # how far a drain's diffusion can reach from its contact centre


class PlacementError(Exception):
    pass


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
    if status == cp_model.OPTIMAL:
        return solver, "OPTIMAL"
    if status == cp_model.INFEASIBLE:
        return None, "INFEASIBLE"
    raise PlacementError(f"{cell}: placement {what} ended {solver.StatusName(status)}, "
                         "neither OPTIMAL nor proven INFEASIBLE, within the deterministic limit")


def model_for(all_units, columns, misalignment, sensitive, hr2_columns, skip=()):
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

    for index, (net_a, net_b) in enumerate(sensitive):
        if index in skip:
            continue
        for row in by_row.values():
            for ua in row:
                for ub in row:
                    for xa in drain_columns(ua, net_a):
                        for xb in drain_columns(ub, net_b):
                            apart = model.NewBoolVar("")
                            model.Add(xa - xb >= hr2_columns).OnlyEnforceIf(apart)
                            model.Add(xb - xa >= hr2_columns).OnlyEnforceIf(apart.Not())
    return model, col, flip


def place(circuit, hints=None, log=None, skip=()):
    """Place every unit; returns (placed units, contact columns, solver log lines)."""
    hints = hints or {}
    all_units = units(circuit)
    log = log if log is not None else []
    if not all_units:
        log.append(f"{circuit.name}: no devices, nothing to place")
        return [], 0, log
    rules_hr2 = hints.get("hr2_nm", 1500)
    hr2_columns = math.ceil((rules_hr2 + 2 * DRAIN_REACH) / COLUMN)
    sensitive = [tuple(pair[:2]) for pair in hints.get("sensitive", [])]
    low = max(trail_bound([u for u in all_units if u.kind == kind]) for kind in "np")
    high = low + hints.get("max_extra_columns", 2 * len(all_units) + 2)
    for columns in range(low, high + 1):
        for misalignment in range(0, MAX_MISALIGNMENT + 1):
            model, col, flip = model_for(all_units, columns, misalignment, sensitive, hr2_columns, skip)
            solver, status = solve(model, circuit.name, f"at {columns} columns, misalignment {misalignment}")
            log.append(f"{circuit.name}: placement at {columns} columns, misalignment {misalignment}: {status}")
            if solver:
                start = min(solver.Value(col[u.name]) for u in all_units)
                placed = [Placed(u, solver.Value(col[u.name]) - start, bool(solver.Value(flip[u.name])))
                          for u in all_units]
                used = max(p.column for p in placed) + 2
                return placed, used, log
    raise PlacementError(f"{circuit.name}: no placement up to {high} contact columns")
