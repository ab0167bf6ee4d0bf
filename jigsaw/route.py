"""In-cell routing with z3: Metal1 trunks and risers, poly bridges and Metal2 jumpers, one instance a stage."""

import time
from dataclasses import dataclass, field

import klayout.db as db
import z3
from z3 import z3core

from .geometry import OFFSET
from .template import RAIL, SITE, TRACK, Box

RLIMIT = 400_000_000    # z3 resource limit of each check
RAILS = ("VDD", "VSS")
REACH = SITE            # farthest Metal2 column from the terminal that a jumper serves
ENTRY = 4               # Metal2 columns after a stage edge where an incoming net may change track
BUCKET = 2000           # nm of x in each bucket of the index that finds the pairs of wires to space


class RoutingError(Exception):
    pass


class Refused(RoutingError):
    """A region that the pre-check proves unroutable, before any solve."""


@dataclass
class Wire:
    net: str
    layer: str
    x1: object          # int or z3 expression
    x2: object
    y1: object
    y2: object
    bounds: tuple       # static (x1, x2, y1, y2) that the wire can never leave
    when: object = True
    kind: str = ""


@dataclass
class Region:
    """One placement stage as the router sees it."""
    name: str
    x1: int
    x2: int
    terminals: list
    incoming: dict = field(default_factory=dict)    # net: track index at x1
    outgoing: set = field(default_factory=set)      # nets that leave at x2
    pins: list = field(default_factory=list)        # nets whose pin lands here
    columns: list = field(default_factory=list)     # Metal2 columns open to jumpers and pins
    poly: bool = True
    exits: dict = field(default_factory=dict)       # net: track index it must leave on


@dataclass
class Result:
    boxes: list
    exits: dict
    landings: dict
    jumpers: int
    bridges: int
    status: str
    entries: dict = field(default_factory=dict)


# SPACING TERMS
class Terms:
    """The terms of Instance.apart, made with z3's C functions.

    Checking sorts and wrapping every term in the Python API took as long as the solve. The calls here are
    the ones the Python API makes for `a.x2 + gap <= b.x1`, Or, And, Implies and Solver.add, with the same
    arguments and in the same order, so the solver gets the same terms with the same ids: a numeral, then
    the sum or the comparison that takes it, and a number compared with a term is the term's >=, as Python
    turns the comparison round. A sum or numeral that was made once is given again and not made again, as
    z3 would return that same term, which stays alive in an assertion of the solver.
    """

    def __init__(self, solver):
        self.solver = solver
        self.context = solver.ctx.ref()
        self.sort = z3.IntSort(solver.ctx)
        self.numerals = {}
        self.sums = {}
        self.held = []

    def operands(self, wire):
        """(x1, x2, y1, y2, when) as ints, bools and z3 terms, or None where a value is of another kind."""
        out = []
        for value in (wire.x1, wire.x2, wire.y1, wire.y2):
            if type(value) is int:
                out.append(value)
            elif isinstance(value, z3.ArithRef) and value.ctx == self.solver.ctx and value.is_int():
                out.append(value.as_ast())
            else:
                return None
        if type(wire.when) is bool:
            out.append(wire.when)
        elif z3.is_bool(wire.when) and wire.when.ctx == self.solver.ctx:
            out.append(wire.when.as_ast())
        else:
            return None
        return out

    def hold(self, term):
        z3core.Z3_inc_ref(self.context, term)
        return term

    def numeral(self, value):
        if value not in self.numerals:
            self.numerals[value] = self.hold(z3core.Z3_mk_numeral(self.context, str(value), self.sort.ast))
        return self.numerals[value]

    def plus(self, key, value, gap):
        """`value + gap` of one coordinate of one wire."""
        if type(value) is int:
            return value + gap
        if key not in self.sums:
            terms = (z3.Ast * 2)(value, self.numeral(gap))
            self.sums[key] = self.hold(z3core.Z3_mk_add(self.context, 2, terms))
        return self.sums[key]

    def at_most(self, left, right):
        """`left <= right`: a bool for two ints, else a term."""
        if type(left) is int:
            if type(right) is int:
                return left <= right
            term = z3core.Z3_mk_ge(self.context, right, self.numeral(left))
        elif type(right) is int:
            term = z3core.Z3_mk_le(self.context, left, self.numeral(right))
        else:
            term = z3core.Z3_mk_le(self.context, left, right)
        self.held.append(self.hold(term))
        return term

    def boolean(self, value):
        if value is True:
            return z3core.Z3_mk_true(self.context)
        if value is False:
            return z3core.Z3_mk_false(self.context)
        return value

    def join(self, make, values):
        terms = [self.boolean(value) for value in values]
        term = make(self.context, len(terms), (z3.Ast * len(terms))(*terms))
        self.held.append(self.hold(term))
        return term

    def apart(self, i, a, j, b, gap):
        """Wires i and j keep `gap` apart where both are drawn."""
        ax1, ax2, ay1, ay2, a_when = a
        bx1, bx2, by1, by2, b_when = b
        sides = [self.at_most(self.plus((i, 1), ax2, gap), bx1), self.at_most(self.plus((j, 1), bx2, gap), ax1),
                 self.at_most(self.plus((i, 3), ay2, gap), by1), self.at_most(self.plus((j, 3), by2, gap), ay1)]
        apart = self.join(z3core.Z3_mk_or, sides)
        both = self.join(z3core.Z3_mk_and, [a_when, b_when])
        rule = z3core.Z3_mk_implies(self.context, both, apart)
        self.held.append(self.hold(rule))
        z3core.Z3_solver_assert(self.context, self.solver.solver, rule)
        self.release(keep=True)

    def release(self, keep=False):
        """Let go of the terms held while they were made; the solver holds them now. The sums and numerals
        are let go at the end unless `keep`."""
        for term in self.held:
            z3core.Z3_dec_ref(self.context, term)
        self.held = []
        if not keep:
            for term in list(self.numerals.values()) + list(self.sums.values()):
                z3core.Z3_dec_ref(self.context, term)
            self.numerals, self.sums = {}, {}


# RULES IN NM
class Sizes:
    def __init__(self, template):
        r = template.rules.nm
        self.t = template
        self.m1 = r("M1.a") // 2                            # half width of Metal1 wires
        self.m2 = r("V1.a") // 2 + r("Mn.c")                # half width of Metal2 over Via1
        self.m2 = max(self.m2, r("Mn.a") // 2)
        self.via = r("V1.a") // 2
        self.land_long = r("V1.a") // 2 + r("V1.c1")        # Metal1 landing, up and down the column
        self.land_short = r("V1.a") // 2 + r("V1.c")        # and across it
        self.m2_end = r("V1.a") // 2 + r("V1.c1")           # Metal2 beyond the via centre
        self.m2_area = round(template.rules.um("Mn.d") * 1e6)
        self.cont = template.cont // 2
        self.pad = template.cont // 2 + r("Cnt.d")          # poly pad half size
        self.pad_metal = template.cont // 2 + r("M1.c1")    # Metal1 beyond a pad's contact centre
        self.poly = max(r("Gat.a"), template.cont) // 2     # half width of a poly bridge
        self.space = {"Metal1": r("M1.b"), "Metal2": r("Mn.b"), "GatPoly": r("Gat.b")}
        self.pin_x = r("V1.a") // 2 + r("V1.c")
        self.m1_area = round(template.rules.um("M1.d") * 1e6)
        self.pin_y = r("V1.a") // 2 + r("V1.c1")


def middle_tracks(template):
    """Tracks between the NMOS and PMOS gate pads whose wires keep M1.b from both rows of pads."""
    r = template.rules.nm
    half, space = r("M1.a") // 2, r("M1.b")
    low = template.npad_y + template.cont // 2 + r("M1.c1") + space + half
    high = template.ppad_y - template.cont // 2 - r("M1.c1") - space - half
    return [k * TRACK for k in range(1, 2 * template.height // TRACK) if low <= k * TRACK <= high]


def poly_tracks(template, tracks):
    """Indices of the channel tracks where a poly pad keeps Gat.d from both rings."""
    r = template.rules.nm
    pad = template.cont // 2 + r("Cnt.d")
    low, high = template.ptap_inner[1] + r("Gat.d") + pad, template.ntap_inner[0] - r("Gat.d") - pad
    return [i for i, y in enumerate(tracks) if low <= y <= high]


def smallest(values):
    out = values[0]
    for value in values[1:]:
        out = z3.If(value < out, value, out)
    return out


def largest(values):
    out = values[0]
    for value in values[1:]:
        out = z3.If(value > out, value, out)
    return out


def pick(index, values):
    out = values[-1]
    for i in range(len(values) - 2, -1, -1):
        out = z3.If(index == i, values[i], out)
    return out


def resources():
    """z3's resource count, which grows over the whole process; an empty solve reads it."""
    probe = z3.Solver()
    probe.check()
    statistics = probe.statistics()
    return next((int(statistics.get_key_value(k)) for k in statistics.keys() if k == "rlimit count"), 0)


def value(model, expression):
    if isinstance(expression, int):
        return expression
    return model.eval(expression, model_completion=True).as_long()


# PRE-CHECK
def spans(region):
    """The x range each net must cover: its terminals and the stage edges it crosses."""
    out = {}
    for terminal in region.terminals:
        if terminal.net in RAILS:
            continue
        low, high = out.get(terminal.net, (terminal.x, terminal.x))
        out[terminal.net] = (min(low, terminal.x), max(high, terminal.x))
    for net in region.incoming:
        low, high = out.get(net, (region.x1, region.x1))
        out[net] = (region.x1, high)
    for net in region.outgoing:
        low, high = out.get(net, (region.x2, region.x2))
        out[net] = (low, region.x2)
    return out


def precheck(region, tracks, poly):
    """Refuse a region that no solve can route: too many nets at a cut, or a vertical-constraint cycle
    or chain longer than the tracks among drops that have no Metal2 column to turn to."""
    covered = spans(region)
    fixed = set(region.incoming) | set(region.outgoing) | set(region.pins)
    can_bridge = {net for net in covered if region.poly and poly and net not in fixed}

    # nets at every vertical cut
    xs = sorted({t.x for t in region.terminals} | {region.x1, region.x2})
    for left, right in zip(xs, xs[1:]):
        cut = (left + right) / 2
        crossing = sorted(net for net, (low, high) in covered.items() if low < cut < high)
        metal = [net for net in crossing if net not in can_bridge]
        capacity = len(tracks) + (len(poly) if region.poly else 0)
        if len(metal) > len(tracks) or len(crossing) > capacity:
            raise Refused(f"{region.name}: {len(crossing)} nets cross x = {cut / 1000:.3f} um "
                          f"({', '.join(crossing)}), the channel holds {len(tracks)} Metal1 tracks"
                          + (f" and {len(poly)} poly tracks" if region.poly else ""))

    # vertical constraints of drops with no jumper column in reach
    diffusion = {}
    for terminal in region.terminals:
        if terminal.kind == "diffusion":
            diffusion[terminal.net, terminal.row] = diffusion.get((terminal.net, terminal.row), 0) + 1

    def forced(terminal):
        if diffusion.get((terminal.net, terminal.row), 0) >= 2:
            return False
        return not any(abs(column - terminal.x) <= REACH for column in region.columns)

    above = {}
    drops = {}
    for terminal in region.terminals:
        if terminal.net not in RAILS and forced(terminal):
            drops.setdefault(terminal.x, {}).setdefault(terminal.row, set()).add(terminal.net)
    for x, rows in drops.items():
        for top in rows.get("p", ()):
            for bottom in rows.get("n", ()):
                if top != bottom:
                    above.setdefault(top, set()).add(bottom)
        for net, (low, high) in covered.items():
            if net in can_bridge or not (low < x < high):
                continue
            for top in rows.get("p", ()):
                if top != net:
                    above.setdefault(top, set()).add(net)
            for bottom in rows.get("n", ()):
                if bottom != net:
                    above.setdefault(net, set()).add(bottom)

    state, depth = {}, {}

    def visit(net, path):
        state[net] = "open"
        best = 1
        for lower in sorted(above.get(net, ())):
            if state.get(lower) == "open":
                cycle = path[path.index(lower):] + [lower]
                raise Refused(f"{region.name}: the drops into the channel form a vertical-constraint cycle "
                              f"{' above '.join(cycle)}, and no Metal2 column is in reach")
            if lower not in state:
                visit(lower, path + [lower])
            best = max(best, 1 + depth[lower])
        state[net] = "done"
        depth[net] = best

    for net in sorted(above):
        if net not in state:
            visit(net, [net])
    if depth and max(depth.values()) > len(tracks):
        top = max(sorted(depth), key=lambda net: depth[net])
        chain, net = [top], top
        while above.get(net):
            net = max(sorted(above[net]), key=lambda lower: depth[lower])
            chain.append(net)
        raise Refused(f"{region.name}: the drops stack {len(chain)} nets ({' above '.join(chain)}) "
                      f"on {len(tracks)} channel tracks, and no Metal2 column is in reach")


# INSTANCE
class Instance:
    def __init__(self, region, template, obstacles, rlimit):
        self.region = region
        self.size = Sizes(template)
        self.template = template
        self.tracks = middle_tracks(template)
        self.poly = poly_tracks(template, self.tracks) if region.poly else []
        # a fixed tactic: the QF_LIA solver tries tactics under time limits, so its answer moved with the load
        self.solver = z3.Then("simplify", "propagate-values", "solve-eqs", "smt").solver()
        self.solver.set("rlimit", rlimit)
        self.rlimit = rlimit
        self.wires = []
        self.vias = []
        self.obstacles = obstacles
        self.jumper_picks = []      # (condition, column)
        self.pin_picks = []
        self.entries = {}
        self.both = {}
        self.exits = {}
        self.landings = {}

    def y(self, track):
        return self.tracks[0] + TRACK * track

    def add(self, net, layer, x1, x2, y1, y2, bounds, when=True, kind=""):
        self.wires.append(Wire(net, layer, x1, x2, y1, y2, bounds, when, kind))

    def via(self, net, x, y, when, bounds_y):
        self.vias.append((net, x, y, when, bounds_y))

    # one net's jumper: landing at (column, y_from), Metal2 up or down to the trunk at y_to
    def jumper(self, net, column, y_from, y_to, when, low, high):
        s = self.size
        # landings stand along the column, so their ends take V1.c1 and their sides only V1.c
        for y in (y_from, y_to):
            self.add(net, "Metal1", column - s.land_short, column + s.land_short, y - s.land_long,
                     y + s.land_long, (column - s.land_short, column + s.land_short, low - s.land_long,
                                       high + s.land_long), when, "landing")
        bottom = z3.If(y_from < y_to, y_from, y_to) - s.m2_end
        top = z3.If(y_from < y_to, y_to, y_from) + s.m2_end
        need = -(-s.m2_area // (2 * s.m2))
        grow = z3.If(top - bottom < need, (need - (top - bottom) + 1) / 2, 0)
        self.add(net, "Metal2", column - s.m2, column + s.m2, bottom - grow, top + grow,
                 (column - s.m2, column + s.m2, low - s.m2_end - need, high + s.m2_end + need), when, "jumper")
        self.via(net, column, y_from, when, (low, high))
        self.via(net, column, y_to, when, (low, high))
        self.jumper_picks.append((when, column))

    def row_tracks(self):
        """Tracks inside each row, clear of the diffusion contacts, where a diffusion net can run."""
        s, t, r = self.size, self.template, self.template.rules.nm
        space, wide = s.space["Metal1"], r("M1.e")
        stripes = {row: [x for x in self.region.terminals if x.row == row and x.kind == "diffusion"] for row in "np"}
        out = {"n": [], "p": []}
        if stripes["p"]:
            low = max(x.y2 for x in stripes["p"]) + space + s.m1
            high = t.height - RAIL // 2 - wide - s.m1
            out["p"] = [k * TRACK for k in range(1, t.height // TRACK) if low <= k * TRACK <= high]
        if stripes["n"]:
            low = RAIL // 2 + wide + s.m1
            high = min(x.y1 for x in stripes["n"]) - space - s.m1
            out["n"] = [k * TRACK for k in range(1, t.height // TRACK) if low <= k * TRACK <= high]
        return out

    def build(self):
        region, s = self.region, self.size
        lowest, highest = self.tracks[0], self.tracks[-1]
        count = len(self.tracks)
        rows = self.row_tracks()
        covered = spans(region)
        nets = {}
        for terminal in region.terminals:
            nets.setdefault(terminal.net, []).append(terminal)
        names = sorted(set(covered) | set(region.pins))
        far = region.x2 + 10 * SITE

        for net in names:
            terminals = nets.get(net, [])
            crossing = net in region.incoming or net in region.outgoing
            if len(terminals) < 2 and not crossing and net not in region.pins:
                continue

            # A lower trunk takes the NMOS terminals, the stage edges and the pin, an upper trunk the PMOS
            # terminals. Both lie on one track, or a Metal2 link joins them.
            lower = [t for t in terminals if t.row == "n"]
            upper = [t for t in terminals if t.row == "p"]
            if not lower and not crossing and net not in region.pins:
                lower, upper = upper, []
            two = bool(lower) and bool(upper)
            track_a = z3.Int(f"lower_{net}")
            self.solver.add(track_a >= 0, track_a < count)
            track_b = track_a
            if two:
                track_b = z3.Int(f"upper_{net}")
                self.solver.add(track_b >= 0, track_b < count)
            merged = track_a == track_b if two else True
            bridge = False
            if self.poly and not crossing and net not in region.pins:
                bridge = z3.Bool(f"poly_{net}")
                self.solver.add(z3.Implies(bridge, z3.And(track_a >= self.poly[0], track_a <= self.poly[-1])))
                if two:
                    self.solver.add(z3.Implies(bridge, track_a == track_b))
            metal = z3.Not(bridge) if bridge is not False else True

            # the channel part is needed unless every terminal is a diffusion of one row
            one_row = (len({t.row for t in terminals}) == 1 and all(t.kind == "diffusion" for t in terminals)
                       and not crossing and net not in region.pins)
            linked_any = []

            # in-row trunks over the diffusion contacts of one row
            inrow = {}
            for row in "np":
                diffusion = [t for t in terminals if t.row == row and t.kind == "diffusion"]
                if len(diffusion) >= 2 and rows[row]:
                    level = z3.Int(f"row_{row}_{net}")
                    self.solver.add(level >= 0, level < len(rows[row]))
                    inrow[row] = (rows[row][0] + TRACK * level, [], [], [])

            points = {"a": [], "b": []}
            reach = {"a": [], "b": []}
            directs = {"a": [], "b": []}

            for index, terminal in enumerate(terminals):
                side = "b" if terminal in upper else "a"
                y = self.y(track_b if side == "b" else track_a)
                x = terminal.x
                columns = [c for c in region.columns if abs(c - x) <= REACH]
                choice = z3.Int(f"reach_{net}_{index}")
                none = len(columns) + 1
                up = False
                if terminal.kind == "diffusion" and terminal.row in inrow:
                    up = z3.Bool(f"row_{net}_{index}")
                    row_y, ups, lows, highs = inrow[terminal.row]
                    ups.append(up)
                    lows.append(z3.If(up, x, far))
                    highs.append(z3.If(up, x, -far))
                    if terminal.row == "p":
                        self.add(net, "Metal1", x - s.m1, x + s.m1, terminal.y1, row_y + s.m1,
                                 (x - s.m1, x + s.m1, terminal.y1, rows["p"][-1] + s.m1), up, "riser")
                    else:
                        self.add(net, "Metal1", x - s.m1, x + s.m1, row_y - s.m1, terminal.y2,
                                 (x - s.m1, x + s.m1, rows["n"][0] - s.m1, terminal.y2), up, "riser")
                    self.solver.add(choice >= 0, choice <= none)
                    self.solver.add(z3.Implies(choice == none, up))
                else:
                    self.solver.add(choice >= 0, choice <= len(columns))
                linked = choice != none
                linked_any.append(linked)
                if up is not False:
                    self.both.setdefault((net, terminal.row), []).append(z3.And(up, linked))
                if bridge is not False:
                    self.solver.add(z3.Implies(bridge, choice == 0))
                    if up is not False:
                        self.solver.add(z3.Implies(bridge, z3.Not(up)))
                direct = choice == 0
                directs[side].append(direct)
                end = z3.If(bridge, s.pad_metal, s.m1) if bridge is not False else s.m1
                if terminal.row == "n":
                    self.add(net, "Metal1", x - s.m1, x + s.m1, terminal.y1, y + end,
                             (x - s.m1, x + s.m1, terminal.y1, highest + s.pad_metal), direct, "riser")
                else:
                    self.add(net, "Metal1", x - s.m1, x + s.m1, y - end, terminal.y2,
                             (x - s.m1, x + s.m1, lowest - s.pad_metal, terminal.y2), direct, "riser")
                if bridge is not False:
                    self.bridge_pad(net, x, y, z3.And(direct, bridge))
                if columns:
                    # the jog runs on a track between the terminal's row and the trunk
                    level = z3.Int(f"jog_{net}_{index}")
                    self.solver.add(level >= 0, level < count)
                    trunk = track_b if side == "b" else track_a
                    jumped = z3.And(choice >= 1, choice <= len(columns))
                    self.solver.add(z3.Implies(jumped, level < trunk if terminal.row == "n" else level > trunk))
                    jog = self.y(level)
                for k, column in enumerate(columns, 1):
                    use = choice == k
                    if terminal.row == "n":
                        self.add(net, "Metal1", x - s.m1, x + s.m1, terminal.y1, jog + s.m1,
                                 (x - s.m1, x + s.m1, terminal.y1, highest + s.m1), use, "riser")
                    else:
                        self.add(net, "Metal1", x - s.m1, x + s.m1, jog - s.m1, terminal.y2,
                                 (x - s.m1, x + s.m1, lowest - s.m1, terminal.y2), use, "riser")
                    left, right = min(x, column) - s.m1, max(x, column) + s.m1
                    self.add(net, "Metal1", left, right, jog - s.m1, jog + s.m1,
                             (left, right, lowest - s.m1, highest + s.m1), use, "jog")
                    self.jumper(net, column, jog, y, use, lowest, highest)
                at = pick(choice, [x] + columns + [x])
                points[side].append((linked, at))
                reach[side] += [x] + columns

            # the in-row trunks, and a terminal that ties each to the channel part
            channel = z3.Or(linked_any) if one_row else True
            for row, (row_y, ups, lows, highs) in inrow.items():
                used = z3.Or(ups)
                x1, x2 = smallest(lows), largest(highs)
                left = min(t.x for t in terminals if t.row == row and t.kind == "diffusion")
                right = max(t.x for t in terminals if t.row == row and t.kind == "diffusion")
                self.add(net, "Metal1", x1 - s.m1, x2 + s.m1, row_y - s.m1, row_y + s.m1,
                         (left - s.m1, right + s.m1, min(rows[row]) - s.m1, max(rows[row]) + s.m1), used, "row")
                self.solver.add(z3.Implies(z3.And(used, channel), z3.Or(self.both[(net, row)])))
                self.solver.add(z3.Implies(used, z3.PbGe([(u, 1) for u in ups], 2)))

            # the edge where the net comes in, on its track there or through a jumper, and where it leaves;
            # either trunk of a net in both rows may carry the edge
            fixed_points = []
            if net in region.incoming:
                arrival = region.incoming[net]
                columns = [c for c in region.columns if c > region.x1][:ENTRY] if arrival is not None else []
                entry = z3.Int(f"entry_{net}")
                self.solver.add(entry >= 0, entry <= len(columns))
                into_upper = z3.Bool(f"into_upper_{net}") if two else z3.BoolVal(False)
                self.entries[net] = z3.If(into_upper, track_b, track_a)
                if arrival is not None:
                    self.solver.add(z3.Implies(into_upper, z3.And(entry == 0, track_b == arrival)))
                    self.solver.add(z3.Implies(z3.And(entry == 0, z3.Not(into_upper)), track_a == arrival))
                come = self.y(arrival) if arrival is not None else 0
                for k, column in enumerate(columns, 1):
                    use = entry == k
                    self.solver.add(z3.Implies(use, track_a != arrival))
                    self.add(net, "Metal1", region.x1 - s.m1, column + s.m1, come - s.m1, come + s.m1,
                             (region.x1 - s.m1, column + s.m1, come - s.m1, come + s.m1), use, "stub")
                    self.jumper(net, column, come, self.y(track_a), use, lowest, highest)
                points["a"].append((z3.Not(into_upper), pick(entry, [region.x1] + columns)))
                reach["a"] += [region.x1] + columns
                if two:
                    points["b"].append((into_upper, region.x1))
                    reach["b"].append(region.x1)
            if net in region.outgoing:
                out_upper = z3.Bool(f"out_upper_{net}") if two else z3.BoolVal(False)
                points["a"].append((z3.Not(out_upper), region.x2))
                reach["a"].append(region.x2)
                if two:
                    points["b"].append((out_upper, region.x2))
                    reach["b"].append(region.x2)
                self.exits[net] = z3.If(out_upper, track_b, track_a)
                if net in region.exits:
                    self.solver.add(self.exits[net] == region.exits[net])

            # pin landing on the lower trunk, on a column that no Metal2 of the cell takes
            if net in region.pins:
                near = [t.x for t in terminals] or [region.x1]
                columns = [c for c in region.columns if min(near) - REACH <= c <= max(near) + REACH]
                if not columns:
                    raise RoutingError(f"{region.name}: pin {net} has no {SITE} nm column to land on")
                landing = z3.Int(f"pin_{net}")
                self.solver.add(landing >= 0, landing < len(columns))
                at = pick(landing, columns)
                y = self.y(track_a)
                self.add(net, "Metal1", at - s.pin_x, at + s.pin_x, y - s.pin_y, y + s.pin_y,
                         (columns[0] - s.pin_x, columns[-1] + s.pin_x, lowest - s.pin_y, highest + s.pin_y),
                         True, "pin")
                self.pin_picks.append((net, landing, columns, track_a))
                fixed_points.append(at)
                reach["a"] += columns

            # the Metal2 link between the two trunks
            joint = None
            if two:
                low_x, high_x = min(reach["a"] + reach["b"]), max(reach["a"] + reach["b"])
                columns = [c for c in region.columns if low_x - REACH <= c <= high_x + REACH]
                if not columns:
                    self.solver.add(merged)
                else:
                    link = z3.Int(f"link_{net}")
                    self.solver.add(link >= 0, link < len(columns))
                    for k, column in enumerate(columns):
                        self.jumper(net, column, self.y(track_a), self.y(track_b),
                                    z3.And(z3.Not(merged), link == k), lowest, highest)
                    joint = pick(link, columns)
                    reach["a"] += columns
                    reach["b"] += columns

            # trunks, on Metal1 or as one poly bridge
            def low(entries, extra):
                return smallest([z3.If(c, x, far) for c, x in entries] + extra)

            def high(entries, extra):
                return largest([z3.If(c, x, -far) for c, x in entries] + extra)

            bounds = (min(reach["a"] + reach["b"]) - s.pad, max(reach["a"] + reach["b"]) + s.pad,
                      lowest - s.pad, highest + s.pad)
            ya, yb = self.y(track_a), self.y(track_b)
            every = points["a"] + points["b"]
            if two and joint is not None:
                a1 = z3.If(merged, low(every, fixed_points), low(points["a"], fixed_points + [joint]))
                a2 = z3.If(merged, high(every, fixed_points), high(points["a"], fixed_points + [joint]))
                b1, b2 = low(points["b"], [joint]), high(points["b"], [joint])
                self.add(net, "Metal1", b1 - s.m1, b2 + s.m1, yb - s.m1, yb + s.m1, bounds, z3.Not(merged), "trunk")
            else:
                a1, a2 = low(every, fixed_points), high(every, fixed_points)
            self.add(net, "Metal1", a1 - s.m1, a2 + s.m1, ya - s.m1, ya + s.m1, bounds,
                     z3.And(metal, channel) if one_row else metal, "trunk")

            # A trunk reached only by jumpers must span two columns, or its Metal1 is a lone landing under M1.d.
            if not fixed_points:
                direct_a = z3.Or(directs["a"] + ([z3.And(merged, d) for d in directs["b"]] if two else []) + [False])
                self.solver.add(z3.Implies(z3.And(metal, channel, z3.Not(direct_a)) if one_row else
                                           z3.And(metal, z3.Not(direct_a)), a2 > a1))
            if two and joint is not None:
                direct_b = z3.Or(directs["b"] + [False])
                self.solver.add(z3.Implies(z3.And(z3.Not(merged), z3.Not(direct_b)), b2 > b1))
            if bridge is not False:
                self.add(net, "GatPoly", a1 - s.poly, a2 + s.poly, ya - s.poly, ya + s.poly, bounds,
                         z3.And(bridge, channel) if one_row else bridge, "bridge")

        # pins on columns of their own, with no Metal2 of the cell
        for i, (_, first, columns_a, _) in enumerate(self.pin_picks):
            for _, second, columns_b, _ in self.pin_picks[i + 1:]:
                self.solver.add(pick(first, columns_a) != pick(second, columns_b))
        for net, landing, columns, _ in self.pin_picks:
            for when, column in self.jumper_picks:
                if column in columns:
                    self.solver.add(z3.Not(z3.And(when, landing == columns.index(column))))
        self.space()

    def bridge_pad(self, net, x, y, when):
        s = self.size
        self.add(net, "GatPoly", x - s.pad, x + s.pad, y - s.pad, y + s.pad,
                 (x - s.pad, x + s.pad, self.tracks[0] - s.pad, self.tracks[-1] + s.pad), when, "pad")

    def space(self):
        fixed = [Wire(b.net, b.layer, b.x1, b.x2, b.y1, b.y2, (b.x1, b.x2, b.y1, b.y2), True, "fixed")
                 for b in self.obstacles if b.layer in self.size.space]
        left, right = self.region.x1 - 2000, self.region.x2 + 2000
        fixed = [w for w in fixed if w.x2 > left and w.x1 < right]
        wires = self.wires
        every = wires + fixed

        # Each wire is spaced from every later wire of the list, in the order of the list, as by a loop over
        # all pairs; buckets along x give the later wires that can come within the spacing of it.
        buckets = {}
        for j, b in enumerate(every):
            bx1, bx2 = b.bounds[0], b.bounds[1]
            for k in range(bx1 // BUCKET, bx2 // BUCKET + 1):
                buckets.setdefault((b.layer, k), []).append(j)
        terms = Terms(self.solver)
        operands = [terms.operands(w) for w in every]
        for i, a in enumerate(wires):
            gap = self.size.space[a.layer]
            ax1, ax2, ay1, ay2 = a.bounds
            near = set()
            for k in range((ax1 - gap) // BUCKET, (ax2 + gap) // BUCKET + 1):
                near.update(buckets.get((a.layer, k), ()))
            for j in sorted(j for j in near if j > i):
                b = every[j]
                if a.net == b.net or a.layer != b.layer:
                    continue
                bx1, bx2, by1, by2 = b.bounds
                if ax1 >= bx2 + gap or bx1 >= ax2 + gap or ay1 >= by2 + gap or by1 >= ay2 + gap:
                    continue
                if operands[i] is None or operands[j] is None:
                    self.apart(a, b)
                else:
                    terms.apart(i, operands[i], j, operands[j], gap)
        terms.release()

    def apart(self, a, b):
        if a.net == b.net or a.layer != b.layer:
            return
        gap = self.size.space[a.layer]
        ax1, ax2, ay1, ay2 = a.bounds
        bx1, bx2, by1, by2 = b.bounds
        if ax1 >= bx2 + gap or bx1 >= ax2 + gap or ay1 >= by2 + gap or by1 >= ay2 + gap:
            return
        apart = z3.Or(a.x2 + gap <= b.x1, b.x2 + gap <= a.x1, a.y2 + gap <= b.y1, b.y2 + gap <= a.y1)
        self.solver.add(z3.Implies(z3.And(a.when, b.when), apart))

    def solve(self):
        start = time.perf_counter()
        before = resources()
        result = self.check()
        if result == z3.sat:
            self.best = self.solver.model()
        seconds = time.perf_counter() - start
        spent = f"{seconds:.2f} s, {resources() - before} resource units (rlimit {self.rlimit} a check)"
        return ("SAT" if result == z3.sat else "UNSAT"), spent

    def check(self):
        result = self.solver.check()
        if result == z3.unknown:
            raise RoutingError(f"{self.region.name}: z3 returned unknown ({self.solver.reason_unknown()}) "
                               f"within rlimit {self.rlimit}")
        return result

    def shapes(self):
        model = self.best
        s = self.size
        boxes = []

        def on(when):
            return when is True or z3.is_true(model.eval(when, model_completion=True))

        for wire in self.wires:
            if on(wire.when):
                boxes.append(Box(wire.layer, value(model, wire.x1), value(model, wire.y1),
                                 value(model, wire.x2), value(model, wire.y2), wire.net))
        for net, x, y, when, _ in self.vias:
            if on(when):
                yv = value(model, y)
                boxes.append(Box("Via1", x - s.via, yv - s.via, x + s.via, yv + s.via, net))
        for wire in self.wires:
            if wire.kind == "pad" and on(wire.when):
                x = (value(model, wire.x1) + value(model, wire.x2)) // 2
                y = (value(model, wire.y1) + value(model, wire.y2)) // 2
                boxes.append(Box("Cont", x - s.cont, y - s.cont, x + s.cont, y + s.cont, wire.net))
        landings = {}
        for net, landing, columns, track in self.pin_picks:
            landings[net] = (columns[value(model, landing)], self.y(value(model, track)))
        exits = {net: value(model, track) for net, track in self.exits.items()}
        self.entered = {net: value(model, track) for net, track in self.entries.items()}
        jumpers = sum(1 for b in boxes if b.layer == "Metal2")
        bridges = sum(1 for w in self.wires if w.kind == "bridge" and on(w.when))
        return boxes, exits, landings, jumpers, bridges


def rail_straps(terminals, template, cell):
    """Rails take their own row's diffusion straight to the rail."""
    half = template.rules.nm("M1.a") // 2
    boxes = []
    for terminal in terminals:
        if terminal.net not in RAILS:
            continue
        if terminal.kind != "diffusion" or terminal.row != {"VSS": "n", "VDD": "p"}[terminal.net]:
            raise RoutingError(f"{cell}: {terminal.net} on a {terminal.kind} of the {terminal.row} row "
                               "is not supported")
        low, high = (0, terminal.y2) if terminal.net == "VSS" else (terminal.y1, template.height)
        boxes.append(Box("Metal1", terminal.x - half, low, terminal.x + half, high, terminal.net))
    return boxes


SOLVED = {}     # results by region and obstacles, so a widening re-routes only what it moved


def route_region(region, template, obstacles, rlimit=None, log=None):
    """Route one stage. Returns a Result whose status is SAT or UNSAT; anything else raises."""
    near = tuple(sorted(repr(b) for b in obstacles if b.x2 > region.x1 - 2000 and b.x1 < region.x2 + 2000))
    key = (repr(region), near, template.height, RLIMIT if rlimit is None else rlimit)
    if key in SOLVED:
        result = SOLVED[key]
        if log is not None:
            log.append(f"{region.name}: routing {result.status.split()[0]} as before (same region, no new solve)")
        return result
    result = solve_region(region, template, obstacles, rlimit, log)
    SOLVED[key] = result
    return result


def solve_region(region, template, obstacles, rlimit=None, log=None):
    tracks = middle_tracks(template)
    if not tracks:
        raise RoutingError(f"{region.name}: the template leaves no track between the gate pads")
    precheck(region, tracks, poly_tracks(template, tracks))
    instance = Instance(region, template, obstacles, RLIMIT if rlimit is None else rlimit)
    instance.build()
    status, spent = instance.solve()
    if log is not None:
        log.append(f"{region.name}: routing {status} in {spent}")
    if status == "UNSAT":
        return Result(None, {}, {}, 0, 0, f"UNSAT in {spent}")
    boxes, exits, landings, jumpers, bridges = instance.shapes()
    return Result(boxes, exits, landings, jumpers, bridges, f"SAT in {spent}", instance.entered)


def fill_notches(boxes, space):
    """Same-net shapes closer than their spacing are joined across the gap, which the kit's space
    check would otherwise flag as a notch."""
    out = list(boxes)
    for layer, gap in space.items():
        shapes = [b for b in boxes if b.layer == layer]
        for i, a in enumerate(shapes):
            for b in shapes[i + 1:]:
                if a.net != b.net:
                    continue
                overlap_y = min(a.y2, b.y2) - max(a.y1, b.y1)
                overlap_x = min(a.x2, b.x2) - max(a.x1, b.x1)
                if overlap_y > 0 and 0 < max(a.x1, b.x1) - min(a.x2, b.x2) < gap:
                    out.append(Box(layer, min(a.x2, b.x2), max(a.y1, b.y1), max(a.x1, b.x1), min(a.y2, b.y2), a.net))
                elif overlap_x > 0 and 0 < max(a.y1, b.y1) - min(a.y2, b.y2) < gap:
                    out.append(Box(layer, max(a.x1, b.x1), min(a.y2, b.y2), min(a.x2, b.x2), max(a.y1, b.y1), a.net))
    return out


def grow_small(boxes, sizes, others, width):
    """Lengthen a trunk whose Metal1 is under M1.d (a trunk that only joins two landings) along its track,
    where the longer trunk still keeps M1.b from every other net."""
    out = list(boxes)
    space, half = sizes.space["Metal1"], sizes.m1
    for net in sorted({b.net for b in boxes if b.layer == "Metal1"}):
        mine = [b for b in out if b.layer == "Metal1" and b.net == net]
        merged = db.Region([db.Box(b.x1, b.y1, b.x2, b.y2) for b in mine]).merged()
        for polygon in merged.each():
            if polygon.area() >= sizes.m1_area:
                continue
            need = -(-(sizes.m1_area - polygon.area()) // (2 * half) // 5) * 5 + 5
            box = polygon.bbox()
            y = (box.bottom + box.top) // 2
            foreign = [b for b in out + list(others) if b.layer == "Metal1" and b.net != net]
            for x1, x2 in ((box.left - need, box.right), (box.left, box.right + need),
                           (box.left - need // 2 - 5, box.right + need // 2 + 5)):
                grown = Box("Metal1", x1, y - half, x2, y + half, net)
                if x1 < space or x2 > width - space:
                    continue
                if all(b.x2 + space <= x1 or x2 + space <= b.x1 or b.y2 + space <= y - half or
                       y + half + space <= b.y1 for b in foreign):
                    out.append(grown)
                    break
    return out


def route_cell(cell, terminals, template, width, stages, pins, device_shapes=(), rlimit=None, log=None,
               jumpers=True):
    """Route the stages left to right; `stages` are (x1, x2) ranges that tile the cell.

    Returns (boxes, {pin: (x, y)}, counts) or (None, failing stage index, None) on UNSAT.
    """
    log = log if log is not None else []
    straps = rail_straps(terminals, template, cell)
    for net in pins:
        if net not in RAILS and not any(t.net == net for t in terminals):
            raise RoutingError(f"{cell}: pin {net} reaches no device")
    sizes = Sizes(template)
    margin = sizes.space["Metal2"] // 2 + sizes.m2
    every = [x for x in range(OFFSET, width, SITE) if margin <= x <= width - margin]

    # the stage of every terminal, and which nets cross each stage edge
    where = {}
    for terminal in terminals:
        index = next((i for i, (x1, x2) in enumerate(stages) if x1 <= terminal.x < x2), None)
        if index is None:
            raise RoutingError(f"{cell}: terminal of {terminal.net} at x = {terminal.x} lies in no stage")
        where.setdefault(terminal.net, set()).add(index)
    home = {}
    for net in pins:
        if net not in RAILS:
            home[net] = min(where[net])

    fixed = [b for b in device_shapes if b.layer == "Metal1"] + straps
    results, incomings, arriving = [], [], {}

    def region(index, incoming, exits=None):
        x1, x2 = stages[index]
        later = {net for net, places in where.items() if net not in RAILS and max(places) > index}
        outgoing = {net for net, places in where.items()
                    if net not in RAILS and min(places) <= index < max(places)}
        columns = [x for x in every if x1 < x < x2] if jumpers else []
        name = f"{cell}" if len(stages) == 1 else f"{cell} stage {index + 1}"
        return Region(name, x1, x2, [t for t in terminals if x1 <= t.x < x2], dict(incoming), outgoing,
                      [n for n, i in home.items() if i == index], columns, exits=dict(exits or {})), later

    def done(upto):
        return [b for result in results[:upto] for b in result.boxes]

    for index in range(len(stages)):
        this, later = region(index, arriving)
        result = route_region(this, template, fixed + straps + done(index), rlimit, log)
        if result.boxes is None and arriving:
            # Let the stage pick the tracks it takes the nets in on, then route the last stage again so
            # that it hands them over there.
            this, later = region(index, {net: None for net in arriving})
            log.append(f"{this.name}: the tracks the last stage left on are dropped, and it is routed again")
            result = route_region(this, template, fixed + straps + done(index - 1), rlimit, log)
            if result.boxes is not None:
                before, _ = region(index - 1, incomings[index - 1], result.entries)
                again = route_region(before, template, fixed + straps + done(index - 1) + result.boxes, rlimit, log)
                if again.boxes is None:
                    return None, index, None
                results[index - 1] = again
                arriving = {net: result.entries[net] for net in arriving}
        if result.boxes is None:
            return None, index, None
        results.append(result)
        incomings.append(arriving)
        arriving = {net: track for net, track in result.exits.items() if net in later}

    boxes = list(straps) + done(len(results))
    landings = {}
    for result in results:
        landings.update(result.landings)
    counts = {"jumpers": sum(r.jumpers for r in results), "bridges": sum(r.bridges for r in results)}
    boxes = grow_small(fill_notches(boxes, sizes.space), sizes, device_shapes, width)
    return boxes, landings, counts


def route(cell, terminals, template, width, pins, rlimit=None, log=None, jumpers=True):
    """One region over the whole cell."""
    boxes, landings, counts = route_cell(cell, terminals, template, width, [(0, width)], pins,
                                         rlimit=rlimit, log=log, jumpers=jumpers)
    if boxes is None:
        return None, None, "UNSAT"
    return boxes, landings, "SAT"
