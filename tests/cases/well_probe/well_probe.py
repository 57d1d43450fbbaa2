"""Draws well_probe: an n-well tied to W beside a substrate tie on VSS (python3 well_probe.py [side_um])."""

import os
import sys
from pathlib import Path

klayout = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
for folder in (klayout / "python/pycell4klayout-api/source/python", klayout / "python"):
    sys.path.insert(0, str(folder))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

WELL = float(sys.argv[1]) if len(sys.argv) > 1 else 10.0
TIE = 1.0
GAP = 3.0

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("well_probe")


def box(layer, left, bottom, right, upper):
    top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, upper))


def place(pcell, x, y):
    top.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(x, y)))


def port(name, pcell, x, y):
    metal = pcell.dbbox_per_layer(layout.layer(8, 0)).moved(x, y)
    box((8, 2), metal.left, metal.bottom, metal.right, metal.top)
    top.shapes(layout.layer(8, 2)).insert(db.DText(name, db.DTrans(metal.center().x, metal.center().y)))


ntap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{TIE}u", "l": f"{TIE}u"})
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{TIE}u", "l": f"{TIE}u"})

# n-well with its tie at the centre
box((31, 0), 0, 0, WELL, WELL)
corner = (WELL - TIE) / 2
place(ntap, corner, corner)
port("W", ntap, corner, corner)

# substrate tie outside the well
place(ptap, WELL + GAP, corner)
port("VSS", ptap, WELL + GAP, corner)

Path("build").mkdir(exist_ok=True)
layout.write("build/well_probe.gds")
