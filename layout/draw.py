"""Drawing steps that the drawn blocks' layout scripts share.

A Sheet is one cell on the sky130A layers with the steps every block uses: boxes and labels, rows
of contact cuts, a source or drain contact column, metal straps, gate heads, vias, tap rows and
rings, and the closing of small gaps. Each block's script places its own devices and wires.
"""

import os

import klayout.db as db

# GDS layer and datatype of each drawn layer
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "li_label": (67, 5), "mcon": (67, 44), "met1": (68, 20), "met1_label": (68, 5),
    "via": (68, 44), "met2": (69, 20), "met2_label": (69, 5), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "hvi": (75, 20), "lvtn": (125, 44), "lvid": (81, 60),
}

# licon and mcon cut size, um
CUT = 0.17
# a strip's end diffusion from its outer edge to its first gate, and the gap from a strip to a gate head's cut, um
END = 0.29
HEAD_GAP = 0.30
# manufacturing grid, um
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*pair) for layer, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.index[layer]).insert(box)

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def hline(self, layer, y, x0, x1, width):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    # a column of square cuts centred in y0..y1 at the given pitch; returns their centres
    def cuts(self, layer, xc, y0, y1, size, pitch):
        count = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        start = snap((y0 + y1) / 2 - (count - 1) * pitch / 2)
        centres = [round(start + n * pitch, 3) for n in range(count)]
        for yc in centres:
            self.box(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)
        return centres

    # a row of square cuts centred in x0..x1 at the given pitch
    def cuts_along(self, layer, yc, x0, x1, size, pitch):
        count = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        start = snap((x0 + x1) / 2 - (count - 1) * pitch / 2)
        for n in range(count):
            xc = start + n * pitch
            self.box(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)

    # licon column on a source or drain of a strip from y0 to y1, with its li
    def diff_contact(self, xc, y0, y1):
        rows = self.cuts("licon", xc, y0 + 0.06, y1 - 0.06, CUT, 0.34)
        self.box("li", xc - CUT / 2, rows[0] - CUT / 2 - 0.08, xc + CUT / 2, rows[-1] + CUT / 2 + 0.08)
        return {"xc": xc, "y0": rows[0] - CUT / 2, "y1": rows[-1] + CUT / 2}

    # mcon column and a met1 strap over a contact, stretched to y0 and y1 where given
    def strap(self, contact, y0=None, y1=None):
        xc = contact["xc"]
        rows = self.cuts("mcon", xc, contact["y0"], contact["y1"], CUT, 0.36)
        low = rows[0] - CUT / 2 - 0.06
        high = rows[-1] + CUT / 2 + 0.06
        if high - low < 0.35:
            low, high = (low + high) / 2 - 0.175, (low + high) / 2 + 0.175
        low = min(low, y0) if y0 is not None else low
        high = max(high, y1) if y1 is not None else high
        self.box("met1", xc - 0.13, low, xc + 0.13, high)

    # poly head with its licon, and met1 over it where metal is asked for
    def head(self, xc, yc, metal=True):
        self.box("poly", xc - 0.165, yc - 0.165, xc + 0.165, yc + 0.165)
        self.box("licon", xc - CUT / 2, yc - CUT / 2, xc + CUT / 2, yc + CUT / 2)
        self.box("npc", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
        self.box("li", xc - 0.165, yc - 0.165, xc + 0.165, yc + 0.165)
        if metal:
            self.mcon(xc, yc)

    def mcon(self, xc, yc):
        self.box("mcon", xc - CUT / 2, yc - CUT / 2, xc + CUT / 2, yc + CUT / 2)
        self.box("met1", xc - 0.145, yc - 0.145, xc + 0.145, yc + 0.145)

    def via(self, xc, yc):
        self.box("via", xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075)
        self.box("met1", xc - 0.13, yc - 0.16, xc + 0.13, yc + 0.16)
        self.box("met2", xc - 0.13, yc - 0.16, xc + 0.13, yc + 0.16)

    def via2(self, xc, yc):
        self.box("via2", xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)
        self.box("met2", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
        self.box("met3", xc - 0.165, yc - 0.165, xc + 0.165, yc + 0.165)

    def via3(self, xc, yc):
        self.box("via3", xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)
        self.box("met3", xc - 0.19, yc - 0.19, xc + 0.19, yc + 0.19)
        self.box("met4", xc - 0.165, yc - 0.165, xc + 0.165, yc + 0.165)

    # met1 up to met4
    def via_stack(self, xc, yc):
        self.via(xc, yc)
        self.via2(xc, yc)
        self.via3(xc, yc)
        self.box("met3", xc - 0.25, yc - 0.25, xc + 0.25, yc + 0.25)

    # a straight tap in the implant kind with one row of licon and mcon, under li and met1
    def tap_row(self, x0, x1, y, kind):
        self.box("tap", x0, y, x1, y + 0.41)
        self.box(kind, x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.535)
        self.cuts_along("licon", y + 0.205, x0 + 0.15, x1 - 0.15, CUT, 0.34)
        self.box("li", x0 + 0.07, y + 0.07, x1 - 0.07, y + 0.34)
        self.cuts_along("mcon", y + 0.205, x0 + 0.3, x1 - 0.3, CUT, 0.36)
        self.box("met1", x0, y, x1, y + 0.41)

    # a p-tap ring; the named sides get licon, li, mcon and met1
    def tap_ring(self, x0, y0, x1, y1, width, sides):
        outer = db.DBox(x0, y0, x1, y1).to_itype(self.layout.dbu)
        inner = db.DBox(x0 + width, y0 + width, x1 - width, y1 - width).to_itype(self.layout.dbu)
        ring = db.Region(outer) - db.Region(inner)
        self.top.shapes(self.index["tap"]).insert(ring)
        self.top.shapes(self.index["psdm"]).insert(ring.sized(125))
        half = width / 2
        spans = {
            "bottom": (x0, y0, x1, y0 + width, True), "top": (x0, y1 - width, x1, y1, True),
            "left": (x0, y0 + width, x0 + width, y1 - width, False),
            "right": (x1 - width, y0 + width, x1, y1 - width, False),
        }
        for name in sides:
            a, b, c, d, across = spans[name]
            if across:
                self.cuts_along("licon", b + half, a + 0.2, c - 0.2, CUT, 0.34)
                self.box("li", a, b + 0.07, c, d - 0.07)
            else:
                self.cuts("licon", a + half, b + 0.3, d - 0.3, CUT, 0.34)
                self.box("li", a + 0.07, y0, c - 0.07, y1)
            if across:
                self.cuts_along("mcon", b + half, a + 0.3, c - 0.3, CUT, 0.36)
            else:
                self.cuts("mcon", a + half, b + 0.3, d - 0.3, CUT, 0.36)
            self.box("met1", a, b, c, d)

    # merge a layer and fill its gaps narrower than gap
    def close(self, layer, gap):
        half = int(gap * 500)
        region = db.Region(self.top.shapes(self.index[layer])).merged()
        self.top.shapes(self.index[layer]).clear()
        self.top.shapes(self.index[layer]).insert(region.sized(half).sized(-half))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
