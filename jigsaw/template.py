"""The ringed jigsaw_hv template: fixed heights, rings, wells and rails of every cell, in nm."""

from dataclasses import dataclass

from .rules import kit_layers

LAYERS = kit_layers()

SITE = 480          # site width, also the Metal2 pitch
TRACK = 420         # Metal1 track pitch
TRACKS = 22         # cell height in tracks
RING = 360          # ring width on the rails and cell edges, shared by neighbours
INNER = 300         # ring width between the device rows
RAIL = 440          # rail width
NPAD_TRACK = 5      # track of the NMOS gate contacts
PPAD_TRACK = 15     # track of the PMOS gate contacts
CONT_PITCH_X = 480  # contacts along the rails
L_NMOS = 450
L_PMOS = 400


@dataclass(frozen=True)
class Box:
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int
    net: str = ""

    def __post_init__(self):
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise ValueError(f"empty {self.layer} box {self.x1},{self.y1};{self.x2},{self.y2}")


class Template:
    """Heights of the template, derived from the kit's rules so that no value is retyped."""

    def __init__(self, rules):
        r = rules.nm
        self.rules = rules
        self.height = TRACKS * TRACK
        self.cont = r("Cnt.a")
        self.half_ring = RING // 2

        # NMOS row, activ top-aligned under its gate contacts
        self.npad_y = NPAD_TRACK * TRACK
        self.ntop = self.npad_y - self.cont // 2 - r("Cnt.e")
        self.nbot_limit = self.half_ring + r("pSD.c1") + r("pSD.j1")
        self.npad = (self.npad_y - self.cont // 2 - r("Cnt.d"), self.npad_y + self.cont // 2 + r("Cnt.d"))
        self.ptap_inner = (self.npad[1] + r("Gat.d"), self.npad[1] + r("Gat.d") + INNER)

        # PMOS row, activ bottom-aligned over its gate contacts
        self.ppad_y = PPAD_TRACK * TRACK
        self.pbot = self.ppad_y + self.cont // 2 + r("Cnt.e")
        self.ppad = (self.ppad_y - self.cont // 2 - r("Cnt.d"), self.ppad_y + self.cont // 2 + r("Cnt.d"))
        self.ntap_inner = (self.ppad[0] - r("Gat.d") - INNER, self.ppad[0] - r("Gat.d"))
        self.ptop_limit = self.height - self.half_ring - r("pSD.d1") - r("pSD.i1")

        # wells and implants
        low, high = self.ptap_inner[1] + r("NW.f1"), self.ntap_inner[0] - r("NW.e1")
        if low > high:
            raise ValueError(f"template: no room for the NWell edge between {low} and {high} nm")
        self.nwell_y = (low + high) // 2 // 10 * 10
        self.nwell_overhang = self.half_ring + r("NW.e1")
        self.tgo_overhang = self.half_ring + r("TGO.a")
        self.psd_ring = r("pSD.c1")
        self.pmos_psd = (self.pbot - r("pSD.i1"), self.height - self.half_ring - r("pSD.d1"))
        self.pmos_psd_x = self.half_ring + r("pSD.d1")

        # checks the derivation must meet
        if self.ptap_inner[0] - self.psd_ring - self.ntop < r("pSD.j1"):
            raise ValueError("template: ptap pSD too close to the NMOS gates")
        if self.pmos_psd[0] < self.ntap_inner[1] + r("pSD.d1"):
            raise ValueError("template: PMOS pSD too close to the ntap ring")
        if self.npad[0] - self.ntop < r("Gat.d") or self.pbot - self.ppad[1] < r("Gat.d"):
            raise ValueError("template: gate pad too close to its own activ")

    # ROW LIMITS
    def nmos_max_width(self):
        return self.ntop - self.nbot_limit

    def pmos_max_width(self):
        return self.ptop_limit - self.pbot

    # FRAME OF A CELL
    def frame(self, width, has_pmos=False):
        """Rings, rails, wells, implants, thick oxide and boundary of a cell `width` nm wide."""
        if width <= 0 or width % SITE:
            raise ValueError(f"cell width {width} nm is not a positive multiple of the {SITE} nm site")
        h, hr, r = self.height, self.half_ring, self.rules.nm
        shapes = []

        # ptap ring around the NMOS row, ntap ring around the PMOS row
        ptap_top = self.ptap_inner[1]
        ntap_bottom = self.ntap_inner[0]
        for net, y1, y2, low_strip, high_strip in (
            ("VSS", -hr, ptap_top, (-hr, hr), self.ptap_inner),
            ("VDD", ntap_bottom, h + hr, self.ntap_inner, (h - hr, h + hr)),
        ):
            shapes.append(Box("Activ", -hr, low_strip[0], width + hr, low_strip[1], net))
            shapes.append(Box("Activ", -hr, high_strip[0], width + hr, high_strip[1], net))
            if width - 2 * hr >= r("Act.b"):
                shapes.append(Box("Activ", -hr, y1, hr, y2, net))
                shapes.append(Box("Activ", width - hr, y1, width + hr, y2, net))
            else:
                shapes.append(Box("Activ", -hr, y1, width + hr, y2, net))

        # pSD over the ptap ring
        e = self.psd_ring
        shapes.append(Box("pSD", -hr - e, -hr - e, width + hr + e, hr + e))
        shapes.append(Box("pSD", -hr - e, self.ptap_inner[0] - e, width + hr + e, self.ptap_inner[1] + e))
        if width - 2 * hr - 2 * e >= r("pSD.b"):
            shapes.append(Box("pSD", -hr - e, -hr - e, hr + e, ptap_top + e))
            shapes.append(Box("pSD", width - hr - e, -hr - e, width + hr + e, ptap_top + e))
        else:
            shapes.append(Box("pSD", -hr - e, -hr - e, width + hr + e, ptap_top + e))
        if has_pmos:
            shapes.append(Box("pSD", self.pmos_psd_x, self.pmos_psd[0], width - self.pmos_psd_x, self.pmos_psd[1]))

        # ring contacts under the rails
        c = self.cont // 2
        for x in range(SITE // 2, width, CONT_PITCH_X):
            shapes.append(Box("Cont", x - c, -c, x + c, c, "VSS"))
            shapes.append(Box("Cont", x - c, h - c, x + c, h + c, "VDD"))

        # rails
        shapes.append(Box("Metal1", 0, -RAIL // 2, width, RAIL // 2, "VSS"))
        shapes.append(Box("Metal1", 0, h - RAIL // 2, width, h + RAIL // 2, "VDD"))

        # wells, thick oxide, boundary
        o = self.nwell_overhang
        shapes.append(Box("NWell", -o, self.nwell_y, width + o, h + o))
        t = self.tgo_overhang
        shapes.append(Box("ThickGateOx", -t, -t, width + t, h + t))
        shapes.append(Box("prBoundary", 0, 0, width, h))
        return shapes
