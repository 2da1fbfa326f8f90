"""SKY130 layers, units and the drawing helpers shared by the layout scripts
(layout/banlo_bank.py, layout/banlo_core.py).

Layer numbers are the kit's (sky130A.lyp / .map): (layer, datatype). Rules
quoted beside the contact helpers are the kit's KLayout deck values.
"""

try:
    import klayout.db as db
except ImportError:     # the bank's floor plan is read without it by the tests
    db = None

L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# cut layers: (size, least spacing, least enclosure by the layer under,
# least enclosure by the layer over), um
CUTS = {
    "licon": (0.17, 0.17, None, None),
    "mcon": (0.17, 0.19, ("li", 0.0), ("met1", 0.06)),
    "via": (0.15, 0.17, ("met1", 0.085), ("met2", 0.085)),
    "via2": (0.20, 0.20, ("met2", 0.085), ("met3", 0.065)),
    "via3": (0.20, 0.20, ("met3", 0.09), ("met4", 0.065)),
}


def um(v):
    return int(round(v * 1000))


def centres(cut, lo, hi):
    """Centres of as many `cut`s as fit between lo and hi at their least
    spacing, the run centred; at least one."""
    s, sp, _, _ = CUTS[cut]
    lo, hi = min(lo, hi), max(lo, hi)
    n = max(1, int((hi - lo - s) / (s + sp) + 1e-9) + 1)
    c0 = (lo + hi) / 2 - ((n - 1) * (s + sp)) / 2
    return [c0 + k * (s + sp) for k in range(n)]


class Drawer:
    def __init__(self, layout, cell):
        self.ly, self.cell = layout, cell
        self.idx = {k: layout.layer(*v) for k, v in L.items()}

    def box(self, lay, x1, y1, x2, y2):
        self.cell.shapes(self.idx[lay]).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def poly(self, lay, pts):
        self.cell.shapes(self.idx[lay]).insert(db.Polygon([db.Point(um(x), um(y)) for x, y in pts]))

    def sq(self, lay, cx, cy, s):
        self.box(lay, cx - s / 2, cy - s / 2, cx + s / 2, cy + s / 2)

    def cuts(self, cut, x1, y1, x2, y2):
        """An array of `cut` centred in the box (x1, y1, x2, y2), at its
        least spacing; at least one cut. Returns the number drawn."""
        s = CUTS[cut][0]
        xs, ys = centres(cut, x1, x2), centres(cut, y1, y2)
        for x in xs:
            for y in ys:
                self.sq(cut, x, y, s)
        return len(xs) * len(ys)

    def cuts_column(self, cut, x, ylo, yhi):
        """A column of `cut` on x between ylo and yhi; their y centres."""
        ys = centres(cut, ylo, yhi)
        for y in ys:
            self.sq(cut, x, y, CUTS[cut][0])
        return ys

    def cuts_row(self, cut, xlo, xhi, y):
        """A row of `cut` on y between xlo and xhi; their x centres."""
        xs = centres(cut, xlo, xhi)
        for x in xs:
            self.sq(cut, x, y, CUTS[cut][0])
        return xs

    def via_stack(self, lo, hi, x1, y1, x2, y2):
        """Metal lo to metal hi ("li", "met1" .. "met4") through every cut
        between them, each cut array inside the box less its enclosures; the
        box itself drawn on every metal of the stack."""
        order = ["li", "met1", "met2", "met3", "met4"]
        cut_of = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}
        a, b = order.index(lo), order.index(hi)
        for k in range(a, b + 1):
            self.box(order[k], x1, y1, x2, y2)
        for k in range(a, b):
            cut = cut_of[order[k]]
            e = max(CUTS[cut][2][1], CUTS[cut][3][1])
            self.cuts(cut, x1 + e, y1 + e, x2 - e, y2 - e)


def port(layout, cell, name, metal, x, y, w=0.3, h=None):
    """A port label and pin box on `metal`, in `cell` (the top cell)."""
    h = w if h is None else h
    cell.shapes(layout.layer(*LABEL[metal])).insert(db.Text(name, db.Trans(um(x), um(y))))
    cell.shapes(layout.layer(*PIN[metal])).insert(
        db.Box(um(x - w / 2), um(y - h / 2), um(x + w / 2), um(y + h / 2)))
