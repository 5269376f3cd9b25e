# ----------------------------------------------------------------------------
# draw.py                          drawing primitives shared by the PCells
# ----------------------------------------------------------------------------
import klayout.db as db

import kit
import template

# ------------------------------------------------------------ rule sizes ---

CONT         = 0.16
POLY_PAD     = 0.30           # Cont plus 0.07 GatPoly enclosure each side
CONT_TO_ACTIV = 0.14          # Cnt.e, Cont on GatPoly
VIA1         = 0.19
VIA1_PAD     = 0.31           # Metal1 around Via1, square for M1.d (0.09 um2)
M1_WIDTH     = 0.16
M2_WIDTH     = 0.20
M3_WIDTH     = 0.20
VIA2         = 0.19
TAP_ACTIV    = 0.36
WELL_OVER_TAP = 0.24          # NWell enclosure of N+ Activ
PSD_OVER_TAP = 0.05           # pSD enclosure of P+ Activ


def um(value):
    return int(round(value / template.DBU))


def box(x0, y0, x1, y1):
    return db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))


def to_um(b):
    return (b.left * template.DBU, b.bottom * template.DBU,
            b.right * template.DBU, b.top * template.DBU)


# ---------------------------------------------------------------- canvas ---

class Canvas:
    """A cell being drawn, with its layers looked up once."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {name: layout.layer(*pair) for name, pair in kit.LAYERS.items()}

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layers[layer]).insert(box(x0, y0, x1, y1))

    def wire(self, layer, points, width=None):
        """A Manhattan path through points, squared off by half its width."""
        if width is None:
            width = M1_WIDTH if layer == "Metal1" else M2_WIDTH
        h = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"wire segment {(xa, ya)} to {(xb, yb)} is not Manhattan")
            self.rect(layer, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)

    def label(self, metal, name, x0, y0, x1, y1):
        """A pin shape with its text on Metal1 or Metal2."""
        self.rect(metal, x0, y0, x1, y1)
        self.rect(metal + ".pin", x0, y0, x1, y1)
        text = db.Text(name, db.Trans(um((x0 + x1) / 2), um((y0 + y1) / 2)))
        self.cell.shapes(self.layers[metal + ".text"]).insert(text)

    # ---------------------------------------------------------- devices ---

    def variant(self, kind, **params):
        """The kit PCell variant of a device, not placed yet."""
        kit.load_kit()
        values = {key: str(value) for key, value in params.items()}
        variant = self.layout.create_cell(kind, kit.KIT_LIBRARY, values)
        if variant is None:
            raise kit.KitError(f"{kit.KIT_LIBRARY} has no {kind}")
        return variant

    def extent(self, variant, layer):
        """Bounding box of one layer of an unplaced variant, in um."""
        return to_um(variant.bbox(self.layers[layer]))

    def insert(self, variant, x, y, rotation=0, mirror=False):
        trans = db.Trans(rotation // 90, mirror, um(x), um(y))
        self.cell.insert(db.CellInstArray(variant.cell_index(), trans))
        return Device(self, variant, trans)

    def device(self, kind, x, y, rotation=0, mirror=False, **params):
        """Place a kit device with its origin at (x, y); returns a Device."""
        return self.insert(self.variant(kind, **params), x, y, rotation, mirror)

    # ------------------------------------------------------------- vias ---

    def via1(self, x, y, m2=True):
        h = VIA1 / 2
        p = VIA1_PAD / 2
        self.rect("Via1", x - h, y - h, x + h, y + h)
        self.rect("Metal1", x - p, y - p, x + p, y + p)
        if m2:
            self.rect("Metal2", x - M2_WIDTH / 2, y - p, x + M2_WIDTH / 2, y + p)

    def via2(self, x, y):
        """Via2 alone; the Metal2 and Metal3 around it are the caller's."""
        h = VIA2 / 2
        self.rect("Via2", x - h, y - h, x + h, y + h)

    def poly_contact(self, x, y):
        """GatPoly pad with one Cont and its Metal1 pad, centred at (x, y)."""
        h = POLY_PAD / 2
        c = CONT / 2
        self.rect("GatPoly", x - h, y - h, x + h, y + h)
        self.rect("Cont", x - c, y - c, x + c, y + c)
        self.rect("Metal1", x - c - 0.05, y - c - 0.05, x + c + 0.05, y + c + 0.05)

    def ntap(self, x, y, well=True):
        """N+ tap centred at (x, y), in its own NWell unless well is False."""
        a = TAP_ACTIV / 2
        c = CONT / 2
        self.rect("Activ", x - a, y - a, x + a, y + a)
        self.rect("Cont", x - c, y - c, x + c, y + c)
        self.rect("Metal1", x - c - 0.05, y - c - 0.05, x + c + 0.05, y + c + 0.05)
        if well:
            w = a + WELL_OVER_TAP
            self.rect("NWell", x - w, y - w, x + w, y + w)

    def ptap(self, x, y):
        """P+ substrate tap centred at (x, y), low enough to sit on a strap.

        It is twice as long as high, so that its pSD meets pSD.k (0.25 um2).
        """
        a = TAP_ACTIV / 2
        c = CONT / 2
        p = a + PSD_OVER_TAP
        self.rect("Activ", x - 2 * a, y - a, x + 2 * a, y + a)
        self.rect("pSD", x - 2 * a - PSD_OVER_TAP, y - p, x + 2 * a + PSD_OVER_TAP, y + p)
        self.rect("Cont", x - c, y - c, x + c, y + c)
        self.rect("Metal1", x - c - 0.05, y - c - 0.05, x + c + 0.05, y + c + 0.05)

    # ---------------------------------------------------------- template ---

    def frame(self, name, tracks=True, width=None):
        """Boundary, straps and the bias and clock tracks of a cell, as wide as the template or width."""
        width = width or template.cell_width(name)
        height = template.cell_height(name)
        self.rect("prBoundary", 0, 0, width, height)
        for strap in ("VDD", "VSS"):
            self.label("Metal1", strap, *template.strap_box(strap, width, height))
        if tracks:
            for track, _ in template.TRACKS:
                self.label("Metal2", track, *template.track_box(track, height))
            self.via1(template.track_x(template.SHIELD_TRACK), template.STRAP_INSET + template.STRAP_WIDTH / 2)
        return width

    def data_pin(self, cell, pin):
        """The Metal2 pin of the template with a Via1 to Metal1 at its centre."""
        x0, y0, x1, y1 = template.pin_box(cell, pin)
        self.label("Metal2", pin, x0, y0, x1, y1)
        x, y = (x0 + x1) / 2, (y0 + y1) / 2
        self.via1(x, y, m2=False)
        return x, y


# ---------------------------------------------------------------- device ---

class Device:
    """A placed kit device, with its Metal1 pads and gates in cell um."""

    def __init__(self, canvas, variant, trans):
        self.canvas = canvas
        self.variant = variant
        self.trans = trans

    def _boxes(self, layer):
        index = self.canvas.layers[layer]
        boxes = [to_um(self.trans * shape.bbox())
                 for shape in self.variant.shapes(index).each()]
        return sorted(set(boxes))

    def pads(self):
        """Source and drain Metal1 pads, left to right then bottom to top."""
        return self._boxes("Metal1")

    def gates(self):
        return self._boxes("GatPoly")

    def bbox(self, layer="Activ"):
        boxes = self._boxes(layer)
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))
