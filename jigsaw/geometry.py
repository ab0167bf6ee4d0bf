"""Shapes of a placed and routed cell: devices on the column grid, wires, pins."""

import math
from dataclasses import dataclass

from .template import L_NMOS, L_PMOS, SITE, Box

COLUMN = 830        # contact column pitch: Cont, two Cnt.f and the longer gate
ON_GRID = 2 * SITE  # wider pitch that puts every contact and gate column on the Metal2 grid
OFFSET = SITE // 2  # Metal2 columns and pins lie at OFFSET + k * SITE in every cell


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
    """The x positions of contact and gate columns, and the y extents of the rows.

    Two neighbouring contact columns that no gate spans, in either row, are a diffusion break and
    sit Act.b apart at the activ edges instead of a whole column pitch. Spacer columns, added when a
    stage is widened for routing, keep the whole pitch.
    """

    def __init__(self, template, pitch=COLUMN):
        t, r = template, template.rules.nm
        self.t = t
        self.pitch = pitch
        first = t.half_ring + r("Act.b") + r("Cnt.c") + t.cont // 2
        self.edge = r("Cnt.c") + t.cont // 2          # activ beyond a contact centre
        self.right_margin = self.edge + r("Act.b") + t.half_ring
        self.break_pitch = 2 * self.edge + r("Act.b")
        if pitch == ON_GRID:
            # contacts and gates stay on the grid, so a break takes the whole pitch
            self.x0 = math.ceil((first - OFFSET) / SITE) * SITE + OFFSET
            self.break_pitch = pitch
        else:
            self.x0 = math.ceil(first / 5) * 5
        self.xs = None

    def arrange(self, placed, columns, spacers=(), keep=()):
        """Fix the x of every contact column; `keep` lists breaks that must keep the whole pitch."""
        spanned = {p.column for p in placed}
        xs = [self.x0]
        for column in range(1, columns):
            whole = (column - 1 in spanned or column - 1 in spacers or column in spacers
                     or column - 1 in keep)
            xs.append(xs[-1] + (self.pitch if whole else self.break_pitch))
        self.xs = xs
        return xs

    def contact_x(self, column):
        if self.xs is not None and 0 <= column < len(self.xs):
            return self.xs[column]
        return self.x0 + column * self.pitch

    def gate_x(self, column):
        return self.contact_x(column) + self.pitch // 2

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


def series_nodes(placed, ports=()):
    """Nets found only between two gates of one row at one column, which need no contact."""
    seen = {}
    gates = {p.unit.gate for p in placed}
    for p in placed:
        for column, net in ((p.column, p.left), (p.column + 1, p.right)):
            seen.setdefault(net, set()).add((p.unit.kind, column))
    inner = set()
    for net, places in seen.items():
        if net in ports or net in gates or len(places) != 1:
            continue
        kind, column = next(iter(places))
        sides = sum(1 for p in placed if p.unit.kind == kind and column in (p.column, p.column + 1)
                    and net in (p.left, p.right))
        if sides == 2:
            inner.add(net)
    return inner


def devices(placed, grid, ports=()):
    """Activ, gates, gate pads and diffusion contacts of the placed units."""
    t, rules = grid.t, grid.t.rules
    r = rules.nm
    shapes, terminals = [], []
    inner = series_nodes(placed, ports)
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
        # neighbouring columns of one net with no gate between share one contact over joined activ
        joined = set()
        spanned = {p.column for p in units}
        for column in sorted(columns):
            nets = {net for net, _ in columns[column]}
            after = {net for net, _ in columns.get(column + 1, [])}
            if column not in spanned and len(nets) == 1 and nets == after and column not in joined:
                y1 = max(span[0] for _, span in columns[column] + columns[column + 1])
                y2 = min(span[1] for _, span in columns[column] + columns[column + 1])
                shapes.append(Box("Activ", grid.contact_x(column), y1, grid.contact_x(column + 1), y2))
                joined.add(column + 1)
        for column, entries in sorted(columns.items()):
            if column in joined:
                continue
            nets = {net for net, _ in entries}
            if len(nets) != 1:
                raise ValueError(f"contact column {column} of the {row} row joins nets {sorted(nets)}")
            y1 = max(span[0] for _, span in entries)
            y2 = min(span[1] for _, span in entries)
            net = nets.pop()
            if net in inner:
                continue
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
