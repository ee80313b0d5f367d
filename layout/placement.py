"""Placement and wiring helpers for klayout.db layouts on SG13G2."""

import klayout.db as db

from lynx.kit import GRID_NM as GRID

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal1_pin": (8, 2), "metal1_label": (8, 25),
    "via1": (19, 0), "metal2": (10, 0), "metal2_pin": (10, 2), "metal2_label": (10, 25), "via2": (29, 0),
    "metal3": (30, 0), "metal3_pin": (30, 2), "metal3_label": (30, 25), "nwell": (31, 0), "psd": (14, 0),
}

# rule values in nm
CONT = 160
CONT_SPACE = 180
CONT_IN_POLY = 70
CONT_POLY_TO_ACTIV = 140
M1_WIDTH = 160
M1_SPACE = 180
VIA = 190
VIA_SPACE = 220
M1_AROUND_VIA = 50
M2_WIDTH = 200
M2_SPACE = 210
M2_AROUND_VIA = 50
M1_PAD_HALF = 160
M2_PAD_LONG = 500   # with the 290 nm side, just over the least Metal2 area


def nm(microns):
    return int(round(microns * 1000))


def snap(value):
    return int(GRID * round(value / GRID))


class Sheet:
    """A top cell with named layers, and the net that each wire stands for."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, left, bottom, right, top, both=False):
        left, bottom, right, top = (snap(value) for value in (left, bottom, right, top))
        left, right = sorted((left, right))
        bottom, top = sorted((bottom, top))
        self.top.shapes(self.layer[layer]).insert(db.Box(left, bottom, right, top))
        if both:
            self.top.shapes(self.layer[layer]).insert(db.Box(-right, bottom, -left, top))

    def pcell(self, kind, **parameters):
        key = (kind, tuple(sorted(parameters.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(kind, "SG13_dev", {name: str(value) for name, value in parameters.items()})
            if cell is None:
                raise RuntimeError(f"the kit's PCell library has no {kind}; is KLAYOUT_PATH set?")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y, mirror=False, rotate=0):
        trans = db.Trans(rotate, mirror, x, y)
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return trans

    def shapes_of(self, cell, layer):
        found = []
        iterator = cell.begin_shapes_rec(self.layer[layer])
        while not iterator.at_end():
            found.append(iterator.shape().bbox().transformed(iterator.trans()))
            iterator.next()
        return found

    def label(self, metal, text, x, y):
        self.top.shapes(self.layer[f"{metal}_label"]).insert(db.Text(text, db.Trans(snap(x), snap(y))))

    def pin(self, metal, text, x, y, size=200):
        """A labelled pin shape on a wire that is already drawn there."""
        half = size // 2
        self.box(f"{metal}_pin", x - half, y - half, x + half, y + half)
        self.label(metal, text, x, y)

    def via1(self, x, y, both=False):
        half, pad = VIA // 2, VIA // 2 + M1_AROUND_VIA
        self.box("via1", x - half, y - half, x + half, y + half, both)
        # wider than the via needs, so that a pad on the strip of a short device still has the least Metal1 area
        self.box("metal1", x - M1_PAD_HALF, y - pad, x + M1_PAD_HALF, y + pad, both)
        self.box("metal2", x - pad, y - pad, x + pad, y + pad, both)

    def via2(self, x, y, both=False):
        half, pad = VIA // 2, VIA // 2 + M2_AROUND_VIA
        self.box("via2", x - half, y - half, x + half, y + half, both)
        self.box("metal2", x - pad, y - pad, x + pad, y + pad, both)
        self.box("metal3", x - pad, y - pad, x + pad, y + pad, both)

    def stack(self, x, y, both=False, upright=False, toward=None, lower=True):
        """Metal1 up to Metal3, or Metal2 to Metal3 without the lower via. The Metal2 between is stretched to its
        least area, across or upright about the via, or from the via towards one side (left, right, down or up)
        where the other side is taken."""
        if lower:
            self.via1(x, y, both)
        self.via2(x, y, both)
        long, short = M2_PAD_LONG // 2, VIA // 2 + M2_AROUND_VIA
        if toward:
            reach = M2_PAD_LONG - short
            left, right, bottom, top = {"left": (x - reach, x + short, y - short, y + short),
                                        "right": (x - short, x + reach, y - short, y + short),
                                        "down": (x - short, x + short, y - reach, y + short),
                                        "up": (x - short, x + short, y - short, y + reach)}[toward]
            self.box("metal2", left, bottom, right, top, both)
        elif upright:
            self.box("metal2", x - short, y - long, x + short, y + long, both)
        else:
            self.box("metal2", x - long, y - short, x + long, y + short, both)

    def wire(self, layer, points, width=None, both=False):
        """Manhattan wire through the points, as boxes with square ends."""
        width = width or {"metal1": M1_WIDTH, "metal2": M2_WIDTH, "metal3": M2_WIDTH}[layer]
        half = width // 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half, both)

    def write(self, path):
        self.layout.write(path)


class Device:
    """One placed MOS PCell with its gate bar, source bar and drain strips.

    The gate bar sits on one side of the active area and the source bar on the other, so each
    side of a row is a routing channel. Drains are reached by Via1 at mid height.
    """

    GATE_GAP = 180      # activ edge to gate Metal1 bar
    BAR = 290           # height of a gate or source Metal1 bar, equal to a via pad
    POLY_PAD = 310      # height of the poly pad under the gate contacts

    def __init__(self, sheet, spec, x, y, gate_side="top", mirrored=False):
        self.sheet, self.spec, self.gate_side, self.mirrored = sheet, spec, gate_side, mirrored
        self.name, self.pins = spec["name"], spec["pins"]
        kind = spec["kind"]
        cell = sheet.pcell(kind, w=f"{spec['w']:g}u", l=f"{spec['l']:g}u", ng=str(spec["ng"]))
        activ = [box for box in sheet.shapes_of(cell, "activ")]
        self.activ_box = activ[0]
        for box in activ[1:]:
            self.activ_box += box
        self.origin = (snap(x - self.activ_box.left), snap(y - self.activ_box.bottom))
        sheet.place(cell, *self.origin)
        move = db.Trans(*self.origin)
        self.activ_box = self.activ_box.transformed(move)
        # a channel narrower than a contact is drawn as a dog bone, whose strips stop 20 nm inside the active area
        strips = sorted({(box.left, box.right) for box in sheet.shapes_of(cell, "metal1")
                         if box.height() >= self.activ_box.height() - 40})
        self.strips = [(left + move.disp.x, right + move.disp.x) for left, right in strips]
        fingers = sorted({(box.left, box.right) for box in sheet.shapes_of(cell, "gatpoly")})
        self.fingers = [(left + move.disp.x, right + move.disp.x) for left, right in fingers]
        if len(self.fingers) != spec["ng"] or len(self.strips) != spec["ng"] + 1:
            raise RuntimeError(f"{self.name}: the PCell drew {len(self.fingers)} gates and {len(self.strips)} strips")

    @property
    def left(self):
        return self.activ_box.left

    @property
    def right(self):
        return self.activ_box.right

    @property
    def bottom(self):
        return self.activ_box.bottom

    @property
    def top(self):
        return self.activ_box.top

    @property
    def middle(self):
        return (self.activ_box.bottom + self.activ_box.top) // 2

    def ordered(self):
        """Strips from the outer side in, so that a mirrored single finger keeps its source outside."""
        return self.strips[::-1] if self.mirrored else self.strips

    def source_strips(self):
        return sorted(self.ordered()[0::2])

    def drain_strips(self):
        return sorted(self.ordered()[1::2])

    @staticmethod
    def centre(strip):
        return (strip[0] + strip[1]) // 2

    def gate_bar_y(self):
        """(bottom, top) of the gate Metal1 bar."""
        if self.gate_side == "top":
            return self.top + self.GATE_GAP, self.top + self.GATE_GAP + self.BAR
        return self.bottom - self.GATE_GAP - self.BAR, self.bottom - self.GATE_GAP

    def source_bar_y(self):
        if self.gate_side == "top":
            return self.bottom - self.GATE_GAP - self.BAR, self.bottom - self.GATE_GAP
        return self.top + self.GATE_GAP, self.top + self.GATE_GAP + self.BAR

    def draw_gate(self, extend_left=0, extend_right=0):
        """Poly pad and contacts over every finger, joined by a Metal1 bar; returns the bar box."""
        sheet = self.sheet
        bar_bottom, bar_top = self.gate_bar_y()
        centre = (bar_bottom + bar_top) // 2
        pad_bottom, pad_top = centre - self.POLY_PAD // 2, centre + self.POLY_PAD // 2
        left = min(self.fingers[0][0], (self.fingers[0][0] + self.fingers[0][1]) // 2 - 150)
        right = max(self.fingers[-1][1], (self.fingers[-1][0] + self.fingers[-1][1]) // 2 + 150)
        sheet.box("gatpoly", left, pad_bottom, right, pad_top)
        for finger_left, finger_right in self.fingers:
            if self.gate_side == "top":
                sheet.box("gatpoly", finger_left, self.top, finger_right, pad_bottom + 10)
            else:
                sheet.box("gatpoly", finger_left, pad_top - 10, finger_right, self.bottom)
            x = (finger_left + finger_right) // 2
            sheet.box("cont", x - CONT // 2, centre - CONT // 2, x + CONT // 2, centre + CONT // 2)
        bar = db.Box(left - extend_left, bar_bottom, right + extend_right, bar_top)
        sheet.box("metal1", bar.left, bar.bottom, bar.right, bar.top)
        return bar

    def draw_source(self, extend_left=0, extend_right=0):
        """Source strips joined by a Metal1 bar on the side away from the gate; returns the bar box."""
        sheet = self.sheet
        bar_bottom, bar_top = self.source_bar_y()
        strips = self.source_strips()
        for left, right in strips:
            if self.gate_side == "top":
                sheet.box("metal1", left, bar_top - 10, right, self.bottom + 10)
            else:
                sheet.box("metal1", left, self.top - 10, right, bar_bottom + 10)
        bar = db.Box(strips[0][0] - extend_left, bar_bottom, strips[-1][1] + extend_right, bar_top)
        sheet.box("metal1", bar.left, bar.bottom, bar.right, bar.top)
        return bar

    def drain_points(self):
        """Via1 centres on the drain strips, at mid height."""
        return [((left + right) // 2, self.middle) for left, right in self.drain_strips()]

    def extent(self):
        """Left and right of everything the device draws, for spacing its neighbours."""
        return self.left, self.right
