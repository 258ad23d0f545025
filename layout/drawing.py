import fcntl
import math
import os
import sys
import tempfile
from contextlib import contextmanager
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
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
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
PIN_DATATYPE = 2

# cut to the next metal up: name, size, space, enclosure
CUTS = {
    "Metal1": ("Via1", 0.19, 0.29, 0.05),
    "Metal2": ("Via2", 0.19, 0.29, 0.05),
    "Metal3": ("Via3", 0.19, 0.29, 0.05),
    "Metal4": ("Via4", 0.19, 0.29, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.42),
    "TopMetal1": ("TopVia2", 0.9, 1.06, 0.5),
}
GRID = 0.005


def load_kit():
    # registers the SG13_dev pcells. the kit's library writes and deletes one fixed file in the
    # temp folder while it loads, so two builds at once (parallel fault builds) break each other
    # without the lock.
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
    for folder in (kit / "pycell4klayout-api/source/python", kit):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    with open(Path(tempfile.gettempdir()) / "sg13g2_pycell_lib.lock", "w") as pcell_lock:
        fcntl.flock(pcell_lock, fcntl.LOCK_EX)
        import sg13g2_pycell_lib  # noqa: F401


def snap(value):
    return round(value / GRID) * GRID


def levels(low, high):
    return METALS[METALS.index(low):METALS.index(high) + 1]


def centre(box):
    x1, y1, x2, y2 = box
    return (x1 + x2) / 2, (y1 + y2) / 2


class Drawing:
    # shapes and pcells go into one cell, at coordinates relative to the current frame

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.origin = db.DVector(0, 0)

    @classmethod
    def new(cls, name):
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        return cls(layout, layout.create_cell(name))

    @contextmanager
    def frame(self, x, y):
        saved = self.origin
        self.origin = saved + db.DVector(x, y)
        try:
            yield
        finally:
            self.origin = saved

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1 + self.origin.x, x2 + self.origin.x))
        y1, y2 = sorted((y1 + self.origin.y, y2 + self.origin.y))
        box = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def place(self, device, x, y, rotation=0, mirror=False, **params):
        cell = self.layout.create_cell(device, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            raise RuntimeError(f"the kit has no pcell {device}; load_kit() first")
        trans = db.DTrans(rotation, mirror, db.DVector(snap(x + self.origin.x), snap(y + self.origin.y)))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def cut_array(self, cut, x1, y1, x2, y2, size, space):
        columns = max(1, math.floor((x2 - x1 + space) / (size + space) + 1e-6))
        rows = max(1, math.floor((y2 - y1 + space) / (size + space) + 1e-6))
        left = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
        bottom = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.rect(cut, x, y, x + size, y + size)

    def vias(self, x1, y1, x2, y2, low, high):
        for metal in levels(low, high)[:-1]:
            cut, size, space, margin = CUTS[metal]
            self.cut_array(cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space)

    def via_stack(self, x1, y1, x2, y2, low, high):
        for metal in levels(low, high):
            self.rect(metal, x1, y1, x2, y2)
        self.vias(x1, y1, x2, y2, low, high)

    def one_cut(self, layer, x, y, size=0.19):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, net, metal, x, y):
        x, y = snap(x + self.origin.x), snap(y + self.origin.y)
        pin = self.layout.layer(LAYERS[metal][0], PIN_DATATYPE)
        self.cell.shapes(pin).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.cell.shapes(pin).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    def tie(self, x1, y1, x2, y2):
        # substrate tie
        self.place("ptap1", x1, y1, w=f"{x2 - x1:.2f}u", l=f"{y2 - y1:.2f}u")
        self.rect("Metal1", x1, y1, x2, y2)

    def well_tie(self, x1, y1, x2, y2):
        # nwell tie; the kit's deck wants it 1 um wide (NBL.a)
        self.place("ntap1", x1, y1, w=f"{x2 - x1:.2f}u", l=f"{y2 - y1:.2f}u")

    def tie_ring(self, x1, y1, x2, y2, width=0.8):
        self.tie(x1, y1, x2, y1 + width)
        self.tie(x1, y2 - width, x2, y2)
        self.tie(x1, y1 + width, x1 + width, y2 - width)
        self.tie(x2 - width, y1 + width, x2, y2 - width)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
