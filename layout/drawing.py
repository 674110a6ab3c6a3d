import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIA_BETWEEN = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# cut size, pitch and metal enclosure
VIAS = {
    "Via1": (0.19, 0.48, 0.05),
    "Via2": (0.19, 0.48, 0.05),
    "Via3": (0.19, 0.48, 0.05),
    "Via4": (0.19, 0.48, 0.05),
    "TopVia1": (0.42, 0.84, 0.42),
}
PIN = 2
TEXT = 25


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.variants = {}

    def layer(self, name, datatype=None):
        number, drawing = LAYERS[name]
        return self.layout.layer(number, drawing if datatype is None else datatype)

    def box(self, name, x0, y0, x1, y1, cell=None, datatype=None):
        shape = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        (cell or self.cell).shapes(self.layer(name, datatype)).insert(shape)
        return shape

    def label(self, name, text, x, y, datatype=TEXT, pin=None):
        self.cell.shapes(self.layer(name, datatype)).insert(db.DText(text, snap(x), snap(y)))
        if pin is not None:
            self.box(name, pin.left, pin.bottom, pin.right, pin.top, datatype=PIN)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            variant = self.layout.create_cell(name, "SG13_dev", params)
            if variant is None:
                raise RuntimeError("no PCell " + name)
            self.variants[key] = variant.cell_index()
        return self.variants[key]

    def place(self, index, x, y, rotation=0, cell=None, mirror=False):
        trans = db.DCplxTrans(1.0, rotation, mirror, db.DVector(snap(x), snap(y)))
        (cell or self.cell).insert(db.DCellInstArray(index, trans))

    def cuts(self, name, x0, y0, x1, y1, size=0.19, pitch=0.48, inset=0.0, cell=None):
        """A centred array of square cuts inside the box, each at least inset from its edge."""
        x0, x1 = min(x0, x1) + inset, max(x0, x1) - inset
        y0, y1 = min(y0, y1) + inset, max(y0, y1) - inset
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = (x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2
        bottom = (y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2
        for column in range(columns):
            for row in range(rows):
                x = snap(left + column * pitch)
                y = snap(bottom + row * pitch)
                self.box(name, x, y, x + size, y + size, cell)

    def stack(self, x0, y0, x1, y1, bottom, top, cell=None, enclosure=None):
        first = METALS.index(bottom)
        last = METALS.index(top)
        for level in range(first, last + 1):
            self.box(METALS[level], x0, y0, x1, y1, cell)
        for level in range(first, last):
            via = VIA_BETWEEN[level]
            size, pitch, inset = VIAS[via]
            self.cuts(via, x0, y0, x1, y1, size, pitch, inset if enclosure is None else enclosure, cell)

    def contacts(self, x0, y0, x1, y1):
        self.cuts("Cont", x0, y0, x1, y1, 0.16, 0.36)
