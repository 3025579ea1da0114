import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech"
sys.path += [str(KIT / "klayout/python"), str(KIT / "klayout/python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

# LAYERS
LAYERS = {
    "GatPoly": 5, "Cont": 6, "NWell": 31, "ThickGateOx": 44,
    "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50,
    "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {  # cut above each metal: name, size, space, enclosure
    "Metal1": ("Via1", 0.19, 0.22, 0.05),
    "Metal2": ("Via2", 0.19, 0.22, 0.05),
    "Metal3": ("Via3", 0.19, 0.22, 0.05),
    "Metal4": ("Via4", 0.19, 0.22, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.1),
    "TopMetal1": ("TopVia2", 0.9, 1.06, 0.5),
}
ARRAY_SPACE = 0.29  # Via1 to Via4 in arrays of more than 3 x 3 (Vn.b1)

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = None
pcells = {}


def start(name):
    """A new cell, which the helpers below draw into from now on."""
    global top
    top = layout.create_cell(name)
    return top


def write(path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def box(name, x1, y1, x2, y2):
    top.shapes(layout.layer(LAYERS[name], 0)).insert(db.DBox(x1, y1, x2, y2))


def label(name, text, x, y):
    top.shapes(layout.layer(LAYERS[name], 25)).insert(db.DText(text, x, y))


def cuts(metal, x1, y1, x2, y2):
    """An array of the cuts above metal, centred in the box that they may fill."""
    name, size, space, _ = CUTS[metal]

    def count(length, space):
        return int((length + space) / (size + space) + 1e-6)

    columns, rows = count(x2 - x1, space), count(y2 - y1, space)
    if name.startswith("Via") and columns > 3 and rows > 3:
        space = ARRAY_SPACE
        columns, rows = count(x2 - x1, space), count(y2 - y1, space)
    assert columns > 0 and rows > 0, f"no room for {name} at {x1:.3f}, {y1:.3f}"
    pitch = size + space
    left = (x1 + x2 - columns * pitch + space) / 2
    bottom = (y1 + y2 - rows * pitch + space) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(name, x, y, x + size, y + size)


def stack(lowest, highest, x1, y1, x2, y2):
    """The same box on every metal from lowest to highest, with the cuts between them."""
    levels = METALS[METALS.index(lowest):METALS.index(highest) + 1]
    for metal in levels:
        box(metal, x1, y1, x2, y2)
    for metal in levels[:-1]:
        inset = CUTS[metal][3]
        cuts(metal, x1 + inset, y1 + inset, x2 - inset, y2 - inset)


def place(name, x, y, rotation=0, **params):
    """Each PCell variant is drawn once, one after the other, and then reused."""
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
        assert pcells[key] is not None, f"the kit has no PCell {name}"
    top.insert(db.DCellInstArray(pcells[key].cell_index(), db.DCplxTrans(1, rotation, False, x, y)))
