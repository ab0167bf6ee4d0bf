"""Layout checker: the kit's rules and our hardening rules, judged on the GDS alone.

The geometry is rebuilt from the GDS with klayout.db and shares no code with the generator.
For HR.2 a net is named by comparing the extracted netlist with the schematic (klayout's SPICE
reader and NetlistComparer) when a schematic is given, and by its Metal1 label (8/25) otherwise.
"""

import math
import re
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from .rules import RuleError, kit_layers

LAYERS = kit_layers()
DBU = 0.001
SHOWN = 4           # violations listed per rule before they are counted


class Cell:
    """Flat regions of one cell and the layers the kit's deck derives from them."""

    def __init__(self, layout, top):
        self.layout, self.top, self.name = layout, top, top.name
        self.activ = self.region("Activ")
        self.poly = self.region("GatPoly")
        self.cont = self.region("Cont")
        self.metal1 = self.region("Metal1")
        self.via1 = self.region("Via1")
        self.metal2 = self.region("Metal2")
        self.psd = self.region("pSD")
        self.nwell = self.region("NWell")
        self.tgo = self.region("ThickGateOx")
        self.boundary = self.region("prBoundary")

        # implants and gates as the kit derives them
        self.nact = self.activ - self.psd
        self.pact = self.activ & self.psd
        self.gate = self.activ & self.poly
        self.ngate = self.gate.not_outside(self.nact)
        self.pgate = self.gate.outside(self.ngate)

        # taps
        self.ptap = self.pact - self.nwell
        self.ntap = self.nact & self.nwell

    def region(self, key):
        index = self.layout.find_layer(*LAYERS[key])
        if index is None:
            return db.Region()
        return db.Region(self.layout.begin_shapes(self.top, index))


# REPORTING
def where(shape):
    centre = shape.bbox().center()
    return f"({centre.x}, {centre.y})"


def listed(rule, lines):
    """At most SHOWN lines of one rule, then a count of the rest."""
    if len(lines) <= SHOWN:
        return lines
    return lines[:SHOWN] + [f"{rule}: {len(lines) - SHOWN} more of the same"]


def nm(value):
    """A length in nm as written in lines and reports: whole numbers without a decimal point."""
    return str(int(value)) if value == int(value) else f"{value:.1f}"


def pairs(rule, text, found, limit):
    ordered = sorted(found.each(), key=lambda pair: (pair.distance(), pair.bbox().left, pair.bbox().bottom))
    # two corners that face each other give one pair for each of their edges
    lines = dict.fromkeys(f"{rule}: {text} {pair.distance()} nm at {where(pair)}, least {limit} nm" for pair in ordered)
    return listed(rule, list(lines))


def polygons(rule, text, found):
    """One line for each merged polygon of `found`, with its place filled in for {at} in `text`."""
    return listed(rule, [f"{rule}: " + text.format(at=where(polygon)) for polygon in found.merged().each()])


def off_size(rule, name, region, size):
    """Merged polygons of `region` that are not the exact square of `size`."""
    wrong = [polygon for polygon in region.each_merged()
             if not polygon.is_box() or polygon.bbox().width() != size or polygon.bbox().height() != size]
    return listed(rule, [f"{rule}: {name} of {p.bbox().width()} x {p.bbox().height()} nm at {where(p)}, "
                         f"exactly {size} x {size} nm" for p in wrong])


def small(rule, name, region, area):
    # areas are in square micrometres, so they are scaled here and not rounded to the grid
    limit = round(area * 1e6)
    found = [polygon for polygon in region.each_merged() if polygon.area() < limit]
    return listed(rule, [f"{rule}: {name} area {p.area()} nm2 at {where(p)}, least {limit} nm2" for p in found])


END_SIDES = db.Region.RectFilter(db.Region.OneSideAllowed.to_i() | db.Region.TwoOppositeSidesAllowed.to_i())


def end_enclosure(rule, cuts, metal, limit, names, side=None):
    """Cuts that `metal` covers by less than `limit`, measured by projection, on more than one side or two opposite ones."""
    cut_name, metal_name = names
    lines = []
    # the part of every cut that the metal leaves bare, found once: a cut less its metal is the cut's share
    # of it, and a boolean of each cut with the whole metal took most of the checker's time
    bare = cuts - metal
    for cut in cuts.each_merged():
        single = db.Region(cut)
        if not (single & bare).is_empty():
            lines.append(f"{rule}: {cut_name} at {where(cut)} is not covered by {metal_name}")
            continue
        if not cut.is_box():
            lines.append(f"{rule}: {cut_name} at {where(cut)} is not a rectangle")
            continue
        # the kit's V1.c1 also reports a Via1 that Metal1 encloses by less than V1.c
        if side is not None:
            close = single.enclosed_check(metal, side)
            if not close.is_empty():
                least = min(pair.distance() for pair in close.each())
                lines.append(f"{rule}: {metal_name} encloses {cut_name} at {where(cut)} by {least} nm, least {side} nm")
                continue
        short = single.enclosed_check(metal, limit, True, db.Metrics.Projection, None, None, None, True,
                                      db.Region.NoOppositeFilter, END_SIDES, False)
        if not short.is_empty():
            least = min(pair.distance() for pair in short.each())
            sides = len({str(pair.first) for pair in short.each()})
            lines.append(f"{rule}: {metal_name} end enclosure of {cut_name} at {where(cut)} is {least} nm, under "
                         f"{limit} nm on {sides} sides, where one side or two opposite sides may be")
    return listed(rule, lines)


# LIMITS THE VALUES FILE LACKS
# The kit's extra deck applies M2.c1 with its value written into the check, and the values file
# has no Mn_c1, so the value is read from that check. A deck whose check has another form stops the rule.
EXTRA_DECK = "sg13g2_maximal.drc"
FROM_EXTRA_DECK = {"M2.c1"}
END_CHECK = {"projection", "whole_edges", "one_side_allowed", "two_opposite_sides_allowed"}


def extra_deck_um(table, rule):
    deck = Path(table.source).parent / EXTRA_DECK
    try:
        text = deck.read_text()
    except OSError as error:
        raise RuleError(f"rule {rule} is not in {table.source}, and the deck that applies it cannot be read: {error}")

    ends = [found.start() for found in re.finditer(r'^[ \t]*end\.\(\)\.output\("' + re.escape(rule) + '"', text, re.M)]
    if len(ends) != 1:
        raise RuleError(f"{deck} applies rule {rule} {len(ends)} times, the checker reads it from exactly one check")
    starts = [found.end() for found in re.finditer(r"^[ \t]*->.*\bdo[ \t]*\n", text[:ends[0]], re.M)]
    if not starts:
        raise RuleError(f"{deck}: the check of rule {rule} has no beginning")

    checks = re.findall(r"enclosed\(([^()]*)\)\s*<\s*(\d+(?:\.\d+)?)\.um\b", text[starts[-1]:ends[0]])
    if len(checks) != 1 or not END_CHECK <= {word.strip() for word in checks[0][0].split(",")}:
        raise RuleError(f"{deck}: the check of rule {rule} is not one end-cap enclosure with a value in um")
    return float(checks[0][1])


def value_name(rule):
    # the values file holds one set of rules for Metal2 to Metal5, named Mn
    return "Mn." + rule[3:] if rule.startswith("M2.") else rule


def limit_um(table, rule):
    return extra_deck_um(table, rule) if rule in FROM_EXTRA_DECK else table.um(value_name(rule))


def limit_nm(table, rule):
    """The value of `rule` in nm, rounded up to the manufacturing grid."""
    if rule not in FROM_EXTRA_DECK:
        return table.nm(value_name(rule))
    grid = round(table.um("grid") * 1000)
    return math.ceil(round(extra_deck_um(table, rule) * 1000, 3) / grid) * grid


def projection_space(region, limit):
    return region.space_check(limit, False, db.Metrics.Projection, None, None, None, True,
                              db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
                              db.Region.IgnoreProperties, db.Region.NeverIncludeZeroDistance)


# KIT RULES
def act_a(cell, table):
    limit = table.nm("Act.a")
    return pairs("Act.a", "Activ width", cell.activ.width_check(limit), limit)


def act_b(cell, table):
    limit = table.nm("Act.b")
    return pairs("Act.b", "Activ space", cell.activ.space_check(limit), limit)


def gat_a(cell, table):
    limit = table.nm("Gat.a")
    return pairs("Gat.a", "GatPoly width", cell.poly.width_check(limit), limit)


def gate_length(rule, kind, gates, cell, table):
    """Channel length as the kit measures it: the projected space of the diffusions across the gate."""
    limit = table.nm(rule)
    problems = polygons(rule, kind + " gate at {at} lies outside ThickGateOx, so it is not a 3.3 V device",
                        gates.outside(cell.tgo))
    diffusion = (cell.activ - gates).interacting(gates)
    short = [pair for pair in projection_space(diffusion, limit).each()
             if not (db.Region(pair.polygon(0)) & cell.activ).is_empty()]
    short.sort(key=lambda pair: (pair.distance(), pair.bbox().left))
    problems += listed(rule, [f"{rule}: {kind} gate length {pair.distance()} nm at {where(pair)}, least {limit} nm"
                              for pair in short])
    return problems


def gat_a3(cell, table):
    return gate_length("Gat.a3", "NMOS", cell.ngate, cell, table)


def gat_a4(cell, table):
    return gate_length("Gat.a4", "PMOS", cell.pgate, cell, table)


def gat_b(cell, table):
    limit = table.nm("Gat.b")
    return pairs("Gat.b", "GatPoly space", cell.poly.space_check(limit), limit)


def gat_c(cell, table):
    limit = table.nm("Gat.c")
    problems = pairs("Gat.c", "GatPoly end cap", cell.activ.enclosed_check(cell.poly, limit), limit)
    return problems + polygons("Gat.c", "GatPoly at {at} lies inside Activ with no end cap", cell.poly.inside(cell.activ))


def gat_d(cell, table):
    limit = table.nm("Gat.d")
    return pairs("Gat.d", "GatPoly space to Activ", cell.poly.separation_check(cell.activ, limit), limit)


def gat_e(cell, table):
    return small("Gat.e", "GatPoly", cell.poly, table.um("Gat.e"))


def cnt_a(cell, table):
    # The library draws no ContBar, so a Cont that is not the exact square is reported here
    # and not left to the kit's ContBar rules.
    return off_size("Cnt.a", "Cont", cell.cont, table.nm("Cnt.a"))


def cnt_b(cell, table):
    limit = table.nm("Cnt.b")
    return pairs("Cnt.b", "Cont space", cell.cont.space_check(limit), limit)


def cnt_c(cell, table):
    limit = table.nm("Cnt.c")
    return pairs("Cnt.c", "Activ enclosure of Cont", cell.cont.enclosed_check(cell.activ, limit), limit)


def cnt_d(cell, table):
    limit = table.nm("Cnt.d")
    return pairs("Cnt.d", "GatPoly enclosure of Cont", cell.cont.enclosed_check(cell.poly, limit), limit)


def cnt_e(cell, table):
    limit = table.nm("Cnt.e")
    on_poly = cell.cont & cell.poly
    return pairs("Cnt.e", "Cont on GatPoly to Activ", on_poly.separation_check(cell.activ, limit), limit)


def cnt_f(cell, table):
    limit = table.nm("Cnt.f")
    on_activ = cell.cont & cell.activ
    return pairs("Cnt.f", "Cont on Activ to GatPoly", on_activ.separation_check(cell.poly, limit), limit)


def m1_a(cell, table):
    limit = table.nm("M1.a")
    return pairs("M1.a", "Metal1 width", cell.metal1.width_check(limit), limit)


def m1_b(cell, table):
    limit = table.nm("M1.b")
    return pairs("M1.b", "Metal1 space", cell.metal1.space_check(limit), limit)


def m1_c1(cell, table):
    return end_enclosure("M1.c1", cell.cont, cell.metal1, table.nm("M1.c1"), ("Cont", "Metal1"))


def m1_d(cell, table):
    return small("M1.d", "Metal1", cell.metal1, table.um("M1.d"))


def v1_a(cell, table):
    return off_size("V1.a", "Via1", cell.via1, table.nm("V1.a"))


def v1_b(cell, table):
    limit = table.nm("V1.b")
    return pairs("V1.b", "Via1 space", cell.via1.space_check(limit), limit)


def v1_c(cell, table):
    limit = table.nm("V1.c")
    return pairs("V1.c", "Metal1 enclosure of Via1", cell.via1.enclosed_check(cell.metal1, limit), limit)


def v1_c1(cell, table):
    # the kit applies V1.c1 to Via1 of the exact size only and leaves the rest to V1.a
    size = table.nm("V1.a")
    squares = db.Region([polygon for polygon in cell.via1.each_merged()
                         if polygon.is_box() and polygon.bbox().width() == size and polygon.bbox().height() == size])
    return end_enclosure("V1.c1", squares, cell.metal1, table.nm("V1.c1"), ("Via1", "Metal1"), side=table.nm("V1.c"))


def m2_a(cell, table):
    limit = limit_nm(table, "M2.a")
    return pairs("M2.a", "Metal2 width", cell.metal2.width_check(limit), limit)


def m2_b(cell, table):
    limit = limit_nm(table, "M2.b")
    return pairs("M2.b", "Metal2 space", cell.metal2.space_check(limit), limit)


def m2_c(cell, table):
    limit = limit_nm(table, "M2.c")
    found = cell.via1.enclosed_check(cell.metal2, limit, False, db.Metrics.Projection)
    return pairs("M2.c", "Metal2 enclosure of Via1", found, limit)


def m2_c1(cell, table):
    return end_enclosure("M2.c1", cell.via1, cell.metal2, limit_nm(table, "M2.c1"), ("Via1", "Metal2"))


def m2_d(cell, table):
    return small("M2.d", "Metal2", cell.metal2, limit_um(table, "M2.d"))


def psd_a(cell, table):
    limit = table.nm("pSD.a")
    return pairs("pSD.a", "pSD width", cell.psd.width_check(limit), limit)


def nw_e1(cell, table):
    limit = table.nm("NW.e1")
    tie = cell.ntap & cell.tgo
    # a tie that runs out of the NWell is clipped there and shows up at 0 nm
    return pairs("NW.e1", "NWell enclosure of the N+ tie", cell.nwell.enclosing_check(tie, limit), limit)


def nw_f1(cell, table):
    limit = table.nm("NW.f1")
    tie = cell.ptap & cell.tgo
    return pairs("NW.f1", "NWell space to the P+ tie", cell.nwell.separation_check(tie, limit), limit)


def tgo_a(cell, table):
    limit = table.nm("TGO.a")
    problems = pairs("TGO.a", "ThickGateOx extension over Activ", cell.activ.enclosed_check(cell.tgo, limit), limit)

    # The kit leaves Activ that crosses or misses ThickGateOx to TGO.b and the 1.2 V rules.
    # Every device of this library is 3.3 V, so such Activ is reported here.
    return problems + polygons("TGO.a", "Activ at {at} is not inside ThickGateOx", cell.activ.not_inside(cell.tgo))


# HARDENING RULES
def rings(taps):
    """Each merged tap polygon with its holes, as regions."""
    found = []
    for polygon in taps.merged().each():
        holes = db.Region()
        for index in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
        found.append((db.Region(polygon), holes))
    return found


def hr_1(cell, table):
    landed = cell.cont.inside(cell.metal1)
    problems = []
    for kind, gates, taps, tap in (("NMOS", cell.ngate, cell.ptap, "ptap"), ("PMOS", cell.pgate, cell.ntap, "ntap")):
        found = rings(taps)
        lines = []
        for gate in gates.each_merged():
            around = [ring for ring, holes in found if not db.Region(gate).inside(holes).is_empty()]
            if not around:
                lines.append(f"HR.1: {kind} gate at {where(gate)} lies in no closed {tap} ring")
            elif all(landed.inside(ring).is_empty() for ring in around):
                lines.append(f"HR.1: the {tap} ring around the {kind} gate at {where(gate)} "
                             f"carries no Cont covered by Metal1")
        problems += listed("HR.1", lines)
    return problems


def extract(cell, unrouted=False):
    """Nets of the cell through Cont, Metal1, Via1 and Metal2, with the kit's 3.3 V devices and the wells as bulks.

    An `unrouted` cell has a label on the diffusion of every contact column, and the parts of a net that
    carry one label are one net, as the routing joins them later."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(cell.layout, cell.top, []))

    def layer(key):
        return l2n.make_layer(cell.layout.layer(*LAYERS[key]), key)

    activ, poly, cont, metal1 = layer("Activ"), layer("GatPoly"), layer("Cont"), layer("Metal1")
    via1, metal2 = layer("Via1"), layer("Metal2")
    psd, nwell, boundary = layer("pSD"), layer("NWell"), layer("prBoundary")
    labels = l2n.make_text_layer(cell.layout.layer(*LAYERS["Metal1.text"]), "labels")

    # substrate around the cell, diffusions and gates
    substrate = boundary.sized(10000) - nwell
    nact, pact = activ - psd, activ & psd
    ngate = (activ & poly).not_outside(nact)
    pgate = (activ & poly).outside(ngate)
    ndiff, pdiff = nact - poly, pact - poly
    for region, name in ((substrate, "substrate"), (ngate, "ngate"), (pgate, "pgate"), (ndiff, "ndiff"), (pdiff, "pdiff")):
        l2n.register(region, name)

    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("SG13_HV_NMOS"),
                        {"SD": ndiff, "G": ngate, "P": poly, "W": substrate})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("SG13_HV_PMOS"),
                        {"SD": pdiff, "G": pgate, "P": poly, "W": nwell})

    # connectivity
    for region in (poly, cont, metal1, via1, metal2, ndiff, pdiff, nwell, substrate):
        l2n.connect(region)
    for region in (poly, ndiff, pdiff):
        l2n.connect(region, cont)
    l2n.connect(cont, metal1)
    l2n.connect(metal1, via1)
    l2n.connect(via1, metal2)
    l2n.connect(metal1, labels)
    l2n.connect(ndiff, nwell)
    l2n.connect(pdiff, substrate)
    if unrouted:
        l2n.connect(ndiff, labels)
        l2n.connect(pdiff, labels)
        l2n.join_net_names("*")
    l2n.extract_netlist()
    return l2n, ndiff, pdiff


def net_names(l2n, name, schematic):
    """Layout nets by their schematic or label name (upper case), and the problems met on the way."""
    layout_netlist = l2n.netlist()
    circuit = layout_netlist.circuit_by_name(name)
    if circuit is None:
        return {}, [f"HR.2: no circuit {name} was extracted"]
    if schematic is None:
        return {net.name.upper(): net for net in circuit.each_net() if net.name}, []

    reference = db.Netlist()
    try:
        reference.read(str(schematic), db.NetlistSpiceReader())
    except RuntimeError as error:
        return {}, [f"HR.2: cannot read the schematic {schematic}: {error}"]
    if reference.circuit_by_name(name) is None:
        return {}, [f"HR.2: the schematic {schematic} has no subcircuit {name}"]
    layout_netlist.simplify()
    reference.simplify()
    cross = db.NetlistCrossReference()
    if not db.NetlistComparer().compare(layout_netlist, reference, cross):
        return {}, [f"HR.2: the layout of {name} does not match the schematic {schematic}, "
                    f"so its nets cannot be named"]
    names = {}
    for circuits in cross.each_circuit_pair():
        if circuits.second() is None or circuits.second().name.upper() != name.upper():
            continue
        for nets in cross.each_net_pair(circuits):
            if nets.first() is not None and nets.second() is not None:
                names[nets.second().name.upper()] = nets.first()
    return names, []


@dataclass(frozen=True)
class Spacing:
    """The least distance between the drains of an HR.2 pair in one row, or row "none" and no spacing."""
    net_a: str
    net_b: str
    row: str                    # NMOS, PMOS or none
    spacing_nm: float | None    # floored to 0.1 nm
    limit_nm: int
    under: bool = field(default=False, compare=False)   # found by the check at the limit
    at: str | None = field(default=None, compare=False)


def squared_distance(point, edge):
    """Exact squared distance from a point to an edge."""
    x, y = point.x, point.y
    x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = x2 - x1, y2 - y1
    length = dx * dx + dy * dy
    along = (x - x1) * dx + (y - y1) * dy
    if length == 0 or along <= 0:
        return Fraction((x - x1) ** 2 + (y - y1) ** 2)
    if along >= length:
        return Fraction((x - x2) ** 2 + (y - y2) ** 2)
    cross = (x - x1) * dy - (y - y1) * dx
    return Fraction(cross * cross, length)


def pair_distance(pair):
    """Exact squared distance of the two edges of an edge pair.

    EdgePair.distance() gives 0 for the single points that a check clips from two corners near its limit,
    so the distance is taken from the end points. Drains of two nets never overlap, so the edges never cross."""
    first, second = pair.first, pair.second
    return min(squared_distance(first.p1, second), squared_distance(first.p2, second),
               squared_distance(second.p1, first), squared_distance(second.p2, first))


def nearest_drains(first, second, limit):
    """(squared distance, edge pair, under the limit) of the nearest edges of two drain regions.

    The check runs at the limit first, where it gives the edge pair that the HR.2 line names, and again with
    a reach longer than the diagonal of both regions when nothing lies under the limit."""
    box = first.bbox() + second.bbox()
    reach = math.isqrt(box.width() ** 2 + box.height() ** 2) + 2
    for distance in (limit, max(limit, reach)):
        found = first.separation_check(second, distance, False, db.Metrics.Euclidian, None, None, None, False)
        if not found.is_empty():
            squared, pair = min(((pair_distance(pair), pair) for pair in found.each()), key=lambda item: item[0])
            return squared, pair, distance == limit
    raise RuntimeError(f"no edge of the drains lies within {reach} nm of the other net's drains")


def measured_pairs(cell, limit, sensitive, schematic, unrouted=False):
    """For each HR.2 pair in turn, its Spacing records and its problems."""
    l2n, ndiff, pdiff = extract(cell, unrouted)
    names, problems = net_names(l2n, cell.name, schematic)
    if problems:
        yield [], problems
        return

    source = "the schematic" if schematic is not None else "the labels" if unrouted else "the Metal1 labels"
    for net_a, net_b in sensitive:
        missing = [net for net in (net_a, net_b) if net.upper() not in names]
        if missing:
            nets = f"net {missing[0]} is" if len(missing) == 1 else f"nets {net_a} and {net_b} are"
            yield [], [f"HR.2: {nets} not among the nets named by {source}, pair ({net_a}, {net_b})"]
            continue

        # The template has one NMOS and one PMOS row, so the device type tells the row.
        records, seen = [], {net_a: False, net_b: False}
        for row, diffusion, gates in (("NMOS", ndiff, cell.ngate), ("PMOS", pdiff, cell.pgate)):
            drains = {}
            for net in (net_a, net_b):
                drains[net] = l2n.shapes_of_net(names[net.upper()], diffusion, True).interacting(gates)
                seen[net] |= not drains[net].is_empty()
            if drains[net_a].is_empty() or drains[net_b].is_empty():
                continue
            squared, pair, under = nearest_drains(drains[net_a], drains[net_b], limit)
            tenths = math.isqrt(math.floor(100 * squared))
            records.append(Spacing(net_a, net_b, row, tenths / 10, limit, under, where(pair)))
        if not records:
            records.append(Spacing(net_a, net_b, "none", None, limit))
        yield records, [f"HR.2: net {net} has no diffusion next to a gate" for net, found in seen.items() if not found]


def hr_2_spacings(cell, table, sensitive, schematic, unrouted=False):
    """Spacing records of every HR.2 pair in every row, and the problems that kept pairs from being measured."""
    records, problems = [], []
    for found, lines in measured_pairs(cell, table.nm("HR.2"), list(sensitive), schematic, unrouted):
        records += found
        problems += lines
    return records, problems


def hr_2(cell, table, sensitive, schematic, unrouted=False):
    limit = table.nm("HR.2")
    if not sensitive:
        return []
    problems = []
    for records, lines in measured_pairs(cell, limit, sensitive, schematic, unrouted):
        problems += [f"HR.2: drains of {record.net_a} and {record.net_b} in the {record.row} row are "
                     f"{nm(record.spacing_nm)} nm apart at {record.at}, least {record.limit_nm} nm"
                     for record in records if record.under]
        problems += lines
    return problems


CELL_RULES = (
    ("Act.a", act_a), ("Act.b", act_b),
    ("Gat.a", gat_a), ("Gat.a3", gat_a3), ("Gat.a4", gat_a4), ("Gat.b", gat_b), ("Gat.c", gat_c), ("Gat.d", gat_d),
    ("Gat.e", gat_e),
    ("Cnt.a", cnt_a), ("Cnt.b", cnt_b), ("Cnt.c", cnt_c), ("Cnt.d", cnt_d), ("Cnt.e", cnt_e), ("Cnt.f", cnt_f),
    ("M1.a", m1_a), ("M1.b", m1_b), ("M1.c1", m1_c1), ("M1.d", m1_d),
    ("V1.a", v1_a), ("V1.b", v1_b), ("V1.c", v1_c), ("V1.c1", v1_c1),
    ("M2.a", m2_a), ("M2.b", m2_b), ("M2.c", m2_c), ("M2.c1", m2_c1), ("M2.d", m2_d),
    ("pSD.a", psd_a), ("NW.e1", nw_e1), ("NW.f1", nw_f1), ("TGO.a", tgo_a),
    ("HR.1", hr_1),
)

# layers a cell with transistors cannot do without, and the rule that needs each (NWell with PMOS)
NEEDED = (
    ("ThickGateOx", "tgo", "TGO.a"),
    ("pSD", "psd", "HR.1"),
    ("Cont", "cont", "HR.1"),
    ("Metal1", "metal1", "HR.1"),
)


def check_cell(layout, top, table, sensitive=(), schematic=None):
    cell = Cell(layout, top)
    if cell.boundary.is_empty():
        return [f"GDS: cell {top.name} has no prBoundary ({LAYERS['prBoundary'][0]}/{LAYERS['prBoundary'][1]})"]

    problems = []
    needed = NEEDED + ((("NWell", "nwell", "HR.1"),) if not cell.pgate.is_empty() else ())
    if not cell.gate.is_empty():
        for key, attribute, rule in needed:
            if getattr(cell, attribute).is_empty():
                number, datatype = LAYERS[key]
                problems.append(f"{rule}: cell {top.name} has transistors but no {key} ({number}/{datatype})")

    for rule, function in CELL_RULES:
        try:
            problems += function(cell, table)
        except (RuntimeError, RuleError) as error:
            problems.append(f"{rule}: the check could not run on {top.name}: {error}")
    try:
        problems += hr_2(cell, table, list(sensitive), schematic)
    except (RuntimeError, RuleError) as error:
        problems.append(f"HR.2: the check could not run on {top.name}: {error}")
    return problems


# GDS INPUT
def read(path):
    """The layout of a GDS file, or the problem that kept it from being read."""
    path = Path(path)
    if not path.is_file():
        return None, f"GDS: {path} does not exist"
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return None, f"GDS: cannot read {path}: {error}"
    if abs(layout.dbu - DBU) > 1e-9:
        return None, f"GDS: {path} has a database unit of {layout.dbu} um, the checker works in {DBU} um"
    return layout, None


def read_cell(path, cell):
    """(layout, top cell, None), or (None, None, problem)."""
    layout, problem = read(path)
    if problem:
        return None, None, problem
    top = layout.cell(cell)
    if top is None:
        return None, None, f"GDS: {path} has no cell {cell}"
    return layout, top, None


def check_gds(path, cell, table, sensitive=(), schematic=None):
    """Problems of cell `cell` in the GDS at `path`, each beginning with its rule's name."""
    layout, top, problem = read_cell(path, cell)
    if problem:
        return [problem]
    return check_cell(layout, top, table, sensitive, schematic)


def check_unrouted_gds(path, cell, table, sensitive):
    """HR.2 problems of the placed devices of cell `cell` before any routing, in the GDS at `path`, whose
    label on the diffusion of every contact column names its net. The routed layout is checked in whole
    later; this finds a placement that breaks HR.2 before the routing is spent on it."""
    layout, top, problem = read_cell(path, cell)
    if problem:
        return [problem]
    try:
        return hr_2(Cell(layout, top), table, list(sensitive), None, unrouted=True)
    except (RuntimeError, RuleError) as error:
        return [f"HR.2: the check could not run on {cell}: {error}"]


def hr_2_spacings_gds(path, cell, table, sensitive, schematic=None):
    """(Spacing records, problems) of the HR.2 pairs of cell `cell` in the GDS at `path`."""
    layout, top, problem = read_cell(path, cell)
    if problem:
        return [], [problem]
    try:
        return hr_2_spacings(Cell(layout, top), table, sensitive, schematic)
    except (RuntimeError, RuleError) as error:
        return [], [f"HR.2: the spacings could not be measured on {cell}: {error}"]


def check_row(paths_in_order, table):
    """Problems of the cells placed side by side by their prBoundary boxes, checked as one row."""
    paths = [Path(path) for path in paths_in_order]
    if not paths:
        return ["GDS: the row has no cells"]
    row = db.Layout()
    row.dbu = DBU
    top = row.create_cell("ROW")
    targets = {key: row.layer(*LAYERS[key]) for key in LAYERS}
    problems, x, height = [], 0, None

    for path in paths:
        layout, problem = read(path)
        if problem:
            problems.append(problem)
            continue
        cell = layout.cell(path.stem)
        if cell is None:
            tops = layout.top_cells()
            if len(tops) != 1:
                problems.append(f"GDS: {path} has no cell {path.stem} and {len(tops)} top cells")
                continue
            cell = tops[0]
        index = layout.find_layer(*LAYERS["prBoundary"])
        boundary = db.Region() if index is None else db.Region(layout.begin_shapes(cell, index))
        if boundary.is_empty():
            problems.append(f"GDS: cell {cell.name} in {path} has no prBoundary")
            continue
        box = boundary.bbox()
        if height is None:
            height = box.height()
        elif box.height() != height:
            problems.append(f"GDS: {cell.name} is {box.height()} nm tall, the row is {height} nm")
            continue

        # abut on the boundary, bottoms aligned
        move = db.Trans(x - box.left, -box.bottom)
        for key, target in targets.items():
            index = layout.find_layer(*LAYERS[key])
            if index is None:
                continue
            if key == "Metal1.text":
                top.shapes(target).insert(db.Texts(layout.begin_shapes(cell, index)).transformed(move))
            else:
                top.shapes(target).insert(db.Region(layout.begin_shapes(cell, index)).transformed(move))
        x += box.width()

    if problems:
        return problems
    return check_cell(row, top, table)


# HR.2 SPACING REPORT
REPORT_COLUMNS = ("net_a", "net_b", "row", "spacing_nm", "limit_nm")
ROWS = ("NMOS", "PMOS", "none")


class ReportError(Exception):
    pass


def write_spacings(path, gds_path, records):
    """The HR.2 spacing report of one cell, a TSV that names the GDS it was measured on."""
    lines = [f"# written by python -m jigsaw.build (make views) from {gds_path}", "\t".join(REPORT_COLUMNS)]
    for record in records:
        spacing = "-" if record.spacing_nm is None else nm(record.spacing_nm)
        lines.append("\t".join((record.net_a, record.net_b, record.row, spacing, str(record.limit_nm))))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read_spacings(path):
    """The Spacing records of a report written by write_spacings."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"cannot read the HR.2 report {path}: {error}") from error
    if not lines or not lines[0].startswith("# written by "):
        raise ReportError(f"{path}: the first line must name the command that wrote the report")
    if len(lines) < 2 or lines[1].split("\t") != list(REPORT_COLUMNS):
        raise ReportError(f"{path}: line 2 must be the header {' '.join(REPORT_COLUMNS)}, tab-separated")

    records = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split("\t")
        if len(fields) != len(REPORT_COLUMNS):
            raise ReportError(f"{path}:{number}: {len(fields)} fields, the header has {len(REPORT_COLUMNS)}")
        net_a, net_b, row, spacing, limit = fields
        if not net_a or not net_b or row not in ROWS:
            raise ReportError(f"{path}:{number}: two net names and a row of {', '.join(ROWS)} are needed")
        try:
            limit = int(limit)
            spacing = None if spacing == "-" else float(spacing)
        except ValueError:
            raise ReportError(f"{path}:{number}: '{line}' holds a garbled number") from None
        if limit <= 0 or spacing is not None and not (math.isfinite(spacing) and spacing >= 0):
            raise ReportError(f"{path}:{number}: '{line}' holds a length out of range")
        if (row == "none") != (spacing is None):
            raise ReportError(f"{path}:{number}: row {row} with spacing '{fields[3]}', "
                              f"only row none goes without a spacing")
        records.append(Spacing(net_a, net_b, row, spacing, limit))
    return records
