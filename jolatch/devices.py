# Device drawing and row template

import klayout.db as db

from .tech import DBU, LAYERS, PIN_LAYERS, RULES, TEMPLATE, snap

CONT = RULES["Cnt.a"]
CONT_ACTIV = RULES["Cnt.c"]
CONT_POLY = RULES["Cnt.d"]
PAD = CONT + 2 * CONT_POLY          # square poly landing around one contact
ENDCAP = RULES["M1.c1"]


def dbu(value):
    return int(round(snap(value) / DBU))


class Canvas:
    """Draws boxes in micrometres into one cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._index = {}

    def layer(self, name):
        if name not in self._index:
            info = LAYERS[name]
            self._index[name] = self.layout.layer(info.number, info.datatype)
        return self._index[name]

    def box(self, layer, x0, y0, x1, y1):
        left, right = sorted((x0, x1))
        bottom, top = sorted((y0, y1))
        self.cell.shapes(self.layer(layer)).insert(
            db.Box(dbu(left), dbu(bottom), dbu(right), dbu(top)))

    def pin(self, name, x0, y0, x1, y1, metal="Metal1"):
        """Metal, pin purpose and label for one pin shape."""
        pin_layer, text_layer = PIN_LAYERS[metal]
        self.box(metal, x0, y0, x1, y1)
        self.box(pin_layer, x0, y0, x1, y1)
        xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
        self.cell.shapes(self.layer(text_layer)).insert(
            db.Text(name, db.Trans(dbu(xc), dbu(yc))))

    def contact(self, xc, yc):
        half = CONT / 2
        self.box("Cont", xc - half, yc - half, xc + half, yc + half)

    def diff_contacts(self, xc, y0, y1):
        """A column of contacts on diffusion from y0 to y1, with Metal1 over them.

        Returns the Metal1 extent (bottom, top) of the column.
        """
        count, start, span = contact_column(y0, y1)
        space = RULES["Cnt.b"]
        for index in range(count):
            bottom = start + index * (CONT + space)
            self.contact(xc, bottom + CONT / 2)
        bottom, top = start - ENDCAP, start + span + ENDCAP
        self.box("Metal1", xc - CONT / 2, bottom, xc + CONT / 2, top)
        return bottom, top

    def poly_pad(self, xc, yc):
        """Poly landing with one contact; Metal1 is left to the caller."""
        half = PAD / 2
        self.box("GatPoly", xc - half, yc - half, xc + half, yc + half)
        self.contact(xc, yc)


def contact_column(y0, y1):
    """Count, first bottom and span of the contacts that fit on diffusion from y0 to y1."""
    space = RULES["Cnt.b"]
    room = (y1 - y0) - 2 * CONT_ACTIV
    count = max(1, int((room + space + 1e-9) // (CONT + space)))
    span = count * CONT + (count - 1) * space
    return count, (y0 + y1) / 2 - span / 2, span


def strip(y0, y1):
    """Metal1 extent over the contact column of diffusion from y0 to y1."""
    _count, start, span = contact_column(y0, y1)
    return start - ENDCAP, start + span + ENDCAP


def draw_row(canvas, sites, template=TEMPLATE):
    """Boundary, rails, ties, wells and implants of one row cell."""
    t = template
    width = sites * t.site_width
    height = t.height
    canvas.box("prBoundary", 0, 0, width, height)

    # Draw the rails and their pins
    half = t.rail_width / 2
    canvas.pin("VSS", 0, -half, width, half)
    canvas.pin("VDD", 0, height - half, width, height + half)

    # Draw the substrate tie under VSS
    tie = t.tie_height / 2
    canvas.box("Activ", 0, -tie, width, tie)
    margin = t.tie_psd_margin
    canvas.box("pSD", -margin, -tie - margin, width + margin, tie + margin)

    # Draw the N-well tie under VDD and the well around it
    canvas.box("Activ", 0, height - tie, width, height + tie)
    canvas.box("NWell", -t.nwell_side, t.nwell_bottom,
               width + t.nwell_side, height + tie + t.nwell_top_margin)

    # Contact both ties once per site
    for index in range(sites):
        xc = (index + 0.5) * t.site_width
        canvas.contact(xc, 0)
        canvas.contact(xc, height)

    # Cover the PMOS band with pSD, clear of the N-well tie
    psd_top = height - tie - RULES["pSD.d1"]
    canvas.box("pSD", -t.psd_side, t.psd_bottom, width + t.psd_side, psd_top)
    return width
