import os
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Substrate": (40, 0),
}
PINS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "TopMetal2": (134, 25)}


def dbu(value):
    return int(round(value * 1000))


class Drawing:
    """A top cell on the kit's technology, drawn in um, with each PCell variant made once."""

    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.variants = {}

    def rect(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        box = pya.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))
        self.top.shapes(index).insert(box)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*PINS[layer])
        self.top.shapes(index).insert(pya.Text(text, pya.Trans(dbu(x), dbu(y))))

    def pcell(self, name, trans, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", dict(params))
            if cell is None:
                raise SystemExit(f"error: SG13_dev has no PCell {name}")
            self.variants[key] = cell
        self.top.insert(pya.CellInstArray(self.variants[key].cell_index(), trans))
        return self.variants[key]

    def write(self):
        path = os.path.join(ROOT, "build", "gds", f"{self.name}.gds")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"wrote {os.path.relpath(path, ROOT)}: {box.width():.2f} x {box.height():.2f} um")
