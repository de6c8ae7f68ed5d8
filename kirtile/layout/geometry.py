try:
    import pya as db
except ImportError:
    import klayout.db as db

DBU = 0.001

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "NWell.pin": (31, 2),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}

# design rules used by the generators, in um
RULE = {
    "cont": 0.16,
    "cont_space": 0.18,
    "cont_in_activ": 0.07,
    "cont_in_poly": 0.07,
    "m1_space": 0.18,
    "m1_end": 0.05,
    "via1": 0.19,
    "via2": 0.19,
    "via_in_metal": 0.01,
    "poly_to_activ": 0.07,
    "psd_over_activ": 0.03,
}


def um(value):
    return int(round(value / DBU))


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)


class Canvas:
    """Shape writer for one cell, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name, left, bottom, right, top):
        box = db.Box(um(left), um(bottom), um(right), um(top))
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def region(self, name, region):
        self.cell.shapes(self.layer(name)).insert(region)

    def label(self, metal, text, x, y, pin_box=None):
        self.cell.shapes(self.layer(metal + ".text")).insert(db.Text(text, db.Trans(um(x), um(y))))
        if pin_box is not None:
            self.box(metal + ".pin", *pin_box)

    def place(self, child, x=0.0, y=0.0, rotation=0, mirror=False):
        trans = db.Trans(rotation, mirror, um(x), um(y))
        return self.cell.insert(db.CellInstArray(child.cell_index(), trans))

    def via_array(self, name, left, bottom, right, top, size=0.19, space=0.29, enclosure=0.05):
        """Centred array of cuts inside a box, kept clear of its edges by the enclosure."""
        pitch = size + space
        columns = max(1, int((right - left - 2 * enclosure - size) / pitch + 1 + 1e-9))
        rows = max(1, int((top - bottom - 2 * enclosure - size) / pitch + 1 + 1e-9))
        x0 = snap((left + right - (columns - 1) * pitch - size) / 2)
        y0 = snap((bottom + top - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x = snap(x0 + column * pitch)
                y = snap(y0 + row * pitch)
                self.box(name, x, y, x + size, y + size)
