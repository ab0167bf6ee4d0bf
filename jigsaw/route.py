"""Metal1 track assignment with z3: a trunk track for every net, straps, and Via1 landings on pins."""

from dataclasses import dataclass

import z3

from .template import RAIL, SITE, TRACK, Box

RLIMIT = 20_000_000     # z3 resource limit per solve
RAILS = ("VDD", "VSS")


class RoutingError(Exception):
    pass


@dataclass
class Wire:
    net: str
    x1: int
    x2: int
    lo: object          # int or z3 expression
    hi: object
    when: object = True # z3 condition under which the wire exists
    kind: str = "strap"


def middle_tracks(template):
    """Tracks between the NMOS and PMOS gate pads whose wires keep M1.b from both rows of pads."""
    r = template.rules.nm
    half, space = r("M1.a") // 2, r("M1.b")
    low = template.npad_y + template.cont // 2 + r("M1.c1") + space + half
    high = template.ppad_y - template.cont // 2 - r("M1.c1") - space - half
    return [k for k in range(1, 2 * template.height // TRACK) if low <= k * TRACK <= high]


def value(solution, expression):
    if isinstance(expression, int):
        return expression
    return solution.eval(expression, model_completion=True).as_long()


def route(cell, terminals, template, width, pins, rlimit=RLIMIT):
    """Returns (Metal1 boxes, {pin: (x, y) of its Via1 landing}, status)."""
    r = template.rules.nm
    half, space = r("M1.a") // 2, r("M1.b")
    land_x, land_y = r("V1.a") // 2 + r("V1.c"), r("V1.a") // 2 + r("V1.c1")
    tracks = middle_tracks(template)
    if not tracks:
        raise RoutingError(f"{cell}: the template leaves no track between the gate pads")
    h = template.height
    solver = z3.Solver()
    solver.set("rlimit", rlimit)
    wires, boxes = [], []

    nets = {}
    for terminal in terminals:
        nets.setdefault(terminal.net, []).append(terminal)
        wires.append(Wire(terminal.net, terminal.x - half, terminal.x + half, terminal.y1, terminal.y2, kind="terminal"))

    # rails take their own row's diffusion straight to the rail
    for net in RAILS:
        for terminal in nets.pop(net, []):
            if terminal.kind != "diffusion" or terminal.row != {"VSS": "n", "VDD": "p"}[net]:
                raise RoutingError(f"{cell}: {net} on a {terminal.kind} of the {terminal.row} row is not supported")
            lo, hi = (0, terminal.y2) if net == "VSS" else (terminal.y1, h)
            wires.append(Wire(net, terminal.x - half, terminal.x + half, lo, hi, kind="rail strap"))
    for net in pins:
        if net not in nets and net not in RAILS:
            raise RoutingError(f"{cell}: pin {net} reaches no device")

    # signal nets: one trunk on a middle track, unless every terminal stands in one column across both rows
    trunk = {}
    for net, group in sorted(nets.items()):
        xs = sorted({t.x for t in group})
        rows = {t.row for t in group}
        if len(xs) == 1 and rows == {"n", "p"}:
            wires.append(Wire(net, xs[0] - half, xs[0] + half, min(t.y1 for t in group), max(t.y2 for t in group)))
            continue
        if len(group) == 1 and net not in pins:
            continue
        index = z3.Int(f"track_{net}")
        solver.add(index >= 0, index < len(tracks))
        y = tracks[0] * TRACK + index * TRACK
        trunk[net] = (index, y)
        wires.append(Wire(net, xs[0] - half, xs[-1] + half, y - half, y + half, kind="trunk"))
        for t in group:
            if t.row == "n":
                wires.append(Wire(net, t.x - half, t.x + half, t.y1, y + half))
            else:
                wires.append(Wire(net, t.x - half, t.x + half, y - half, t.y2))

    # Via1 landings on pins
    choice = {}
    for net in sorted(pins):
        if net in RAILS:
            continue
        candidates = []
        for wire in [w for w in wires if w.net == net and w.kind in ("strap", "trunk")]:
            for xp in range(SITE, width, SITE):
                if xp - land_x < space // 2 or xp + land_x > width - space // 2:
                    continue
                if wire.kind == "trunk":
                    if wire.x1 <= xp <= wire.x2:
                        candidates.append((xp, wire.lo + half, True))
                elif abs(xp - (wire.x1 + wire.x2) // 2) < land_x + half:
                    for k in tracks:
                        yp = k * TRACK
                        candidates.append((xp, yp, z3.And(wire.lo <= yp, yp <= wire.hi)))
        if not candidates:
            raise RoutingError(f"{cell}: pin {net} has no Via1 landing on the {SITE} nm grid")
        pick = z3.Int(f"landing_{net}")
        solver.add(pick >= 0, pick < len(candidates))
        choice[net] = (pick, candidates)
        for i, (xp, yp, valid) in enumerate(candidates):
            solver.add(z3.Implies(pick == i, valid))
            wires.append(Wire(net, xp - land_x, xp + land_x, yp - land_y, yp + land_y, pick == i, "landing"))

    # spacing between wires of different nets that face each other
    for i, a in enumerate(wires):
        for b in wires[i + 1:]:
            if a.net == b.net or a.x1 >= b.x2 + space or b.x1 >= a.x2 + space:
                continue
            apart = z3.Or(a.lo >= b.hi + space, b.lo >= a.hi + space)
            if all(isinstance(v, int) for v in (a.lo, a.hi, b.lo, b.hi)) and a.when is True and b.when is True:
                if not z3.is_true(z3.simplify(apart)):
                    raise RoutingError(f"{cell}: fixed Metal1 of {a.net} and {b.net} collide")
                continue
            solver.add(z3.Implies(z3.And(a.when, b.when), apart))

    # rails keep the wide-metal space from every signal wire
    wide = r("M1.e")
    for wire in wires:
        if wire.net in RAILS:
            continue
        solver.add(z3.Implies(wire.when, z3.And(wire.lo >= RAIL // 2 + wide, wire.hi <= h - RAIL // 2 - wide)))

    result = solver.check()
    if result == z3.unknown:
        raise RoutingError(f"{cell}: z3 returned unknown ({solver.reason_unknown()}) within rlimit {rlimit}")
    if result == z3.unsat:
        return None, None, "UNSAT"
    model = solver.model()
    landings = {}
    for net, (pick, candidates) in choice.items():
        xp, yp, _ = candidates[value(model, pick)]
        landings[net] = (xp, yp)
    for wire in wires:
        if wire.kind == "terminal":
            continue
        if wire.when is not True and not z3.is_true(model.eval(wire.when, model_completion=True)):
            continue
        boxes.append(Box("Metal1", wire.x1, value(model, wire.lo), wire.x2, value(model, wire.hi), wire.net))
    return boxes, landings, "SAT"
