"""Shapes of a placed and routed cell: devices on the column grid, wires, pins."""

import math
from dataclasses import dataclass

from .template import L_NMOS, L_PMOS, SITE, Box

COLUMN = 830        # contact column pitch: Cont, two Cnt.f and the longer gate


@dataclass(frozen=True)
class Unit:
    """One finger of a device, as the placer sees it."""
    name: str
    device: str
    kind: str
    gate: str
    source: str
    drain: str
    w: int
    l: int


@dataclass(frozen=True)
class Placed:
    unit: Unit
    column: int     # left contact column
    flip: bool      # True puts the drain on the left

    @property
    def left(self):
        return self.unit.drain if self.flip else self.unit.source

    @property
    def right(self):
        return self.unit.source if self.flip else self.unit.drain


class Grid:
    """The x positions of contact and gate columns, and the y extents of the rows."""

    def __init__(self, template):
        t, r = template, template.rules.nm
        self.t = t
        first = t.half_ring + r("Act.b") + r("Cnt.c") + t.cont // 2
        gate = math.ceil((first + COLUMN // 2) / SITE) * SITE
        self.x0 = gate - COLUMN // 2
        self.edge = r("Cnt.c") + t.cont // 2          # activ beyond a contact centre
        self.right_margin = self.edge + r("Act.b") + t.half_ring

    def contact_x(self, column):
        return self.x0 + column * COLUMN

    def gate_x(self, column):
        return self.x0 + column * COLUMN + COLUMN // 2

    def width(self, columns):
        """Cell width for contact columns 0 .. columns-1."""
        if columns <= 0:
            return SITE
        last = self.contact_x(columns - 1) + self.right_margin
        return math.ceil(last / SITE) * SITE

    def active_y(self, kind, w):
        t = self.t
        return (t.ntop - w, t.ntop) if kind == "n" else (t.pbot, t.pbot + w)


def contact_stack(x, y1, y2, rules, net, cont):
    """Contacts down a diffusion column between y1 and y2, with their Metal1 stripe."""
    r = rules.nm
    span = y2 - y1 - 2 * r("Cnt.c")
    pitch = cont + r("Cnt.b")
    count = max(1, (span - cont) // pitch + 1)
    start = y1 + (y2 - y1 - (count - 1) * pitch - cont) // 2
    shapes = [Box("Cont", x - cont // 2, start + i * pitch, x + cont // 2, start + i * pitch + cont, net)
              for i in range(count)]
    low, high = start - r("M1.c1"), start + (count - 1) * pitch + cont + r("M1.c1")
    shapes.append(Box("Metal1", x - cont // 2, low, x + cont // 2, high, net))
    return shapes, (low, high)


def devices(placed, grid):
    """Activ, gates, gate pads and diffusion contacts of the placed units."""
    t, rules = grid.t, grid.t.rules
    r = rules.nm
    shapes, terminals = [], []
    for row in ("n", "p"):
        units = sorted((p for p in placed if p.unit.kind == row), key=lambda p: p.column)
        if not units:
            continue
        for p in units:
            y1, y2 = grid.active_y(row, p.unit.w)
            xl, xr = grid.contact_x(p.column), grid.contact_x(p.column + 1)
            shapes.append(Box("Activ", xl - grid.edge, y1, xr + grid.edge, y2))

            # gate, extended to its contact pad
            xg = grid.gate_x(p.column)
            half = p.unit.l // 2
            if row == "n":
                poly = Box("GatPoly", xg - half, y1 - r("Gat.c"), xg + half, t.npad[1], p.unit.gate)
                pad_y = t.npad_y
            else:
                poly = Box("GatPoly", xg - half, t.ppad[0], xg + half, y2 + r("Gat.c"), p.unit.gate)
                pad_y = t.ppad_y
            c = t.cont // 2
            shapes.append(poly)
            shapes.append(Box("Cont", xg - c, pad_y - c, xg + c, pad_y + c, p.unit.gate))
            pad = Box("Metal1", xg - c, pad_y - c - r("M1.c1"), xg + c, pad_y + c + r("M1.c1"), p.unit.gate)
            shapes.append(pad)
            terminals.append(Terminal(p.unit.gate, row, xg, pad.y1, pad.y2, "gate"))

        # one contact stack for every used contact column, over the activ that all its units share
        columns = {}
        for p in units:
            for column, net in ((p.column, p.left), (p.column + 1, p.right)):
                columns.setdefault(column, []).append((net, grid.active_y(row, p.unit.w)))
        for column, entries in sorted(columns.items()):
            nets = {net for net, _ in entries}
            if len(nets) != 1:
                raise ValueError(f"contact column {column} of the {row} row joins nets {sorted(nets)}")
            y1 = max(span[0] for _, span in entries)
            y2 = min(span[1] for _, span in entries)
            net = nets.pop()
            stack, (low, high) = contact_stack(grid.contact_x(column), y1, y2, rules, net, t.cont)
            shapes.extend(stack)
            terminals.append(Terminal(net, row, grid.contact_x(column), low, high, "diffusion"))
    return shapes, terminals


@dataclass(frozen=True)
class Terminal:
    net: str
    row: str
    x: int
    y1: int
    y2: int
    kind: str
