"""Draws nw_b1_probe (ntap1 wells on A and B, GAP apart) and nw_b1_bridge (the same with an nmos from A to B) (python3 nw_b1_probe.py [gap_um])."""

import os
import sys
from pathlib import Path

klayout = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
for folder in (klayout / "python/pycell4klayout-api/source/python", klayout / "python"):
    sys.path.insert(0, str(folder))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

GAP = float(sys.argv[1]) if len(sys.argv) > 1 else 1.0
TAP = 1.0  # ntap1 and ptap1 side, 1 um for NBL.a
MARGIN = 1.0  # NWell past each ntap1, so the taps' own nBuLay stays 3.2 um apart at a 1.8 um gap (NBL.c)
WIRE = 0.3
CONTACT = 0.16
POLY_ENCLOSURE = 0.07
METAL_ENCLOSURE = 0.05

ACTIV = (1, 0)
NWELL = (31, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)


def draw(name, bridge):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(name)

    def box(layer, left, bottom, right, upper):
        top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, upper))

    def place(pcell, x, y):
        top.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(x, y)))

    def shapes(pcell, layer, x, y):
        region = db.Region(pcell.begin_shapes_rec(layout.layer(*layer))).merged()
        return sorted((polygon.bbox().to_dtype(layout.dbu).moved(x, y) for polygon in region.each()), key=lambda found: found.left)

    def port(label, pcell, x, y):
        metal = shapes(pcell, METAL1, x, y)[0]
        box(METAL1_PIN, metal.left, metal.bottom, metal.right, metal.top)
        top.shapes(layout.layer(*METAL1_PIN)).insert(db.DText(label, db.DTrans(metal.center().x, metal.center().y)))

    ntap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{TAP}u", "l": f"{TAP}u"})
    ptap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{TAP}u", "l": f"{TAP}u"})

    # two n-wells GAP apart, each around its own tie
    pitch = TAP + 2 * MARGIN + GAP
    for label, x in (("A", 0.0), ("B", pitch)):
        box(NWELL, x - MARGIN, -MARGIN, x + TAP + MARGIN, TAP + MARGIN)
        place(ntap, x, 0.0)
        port(label, ntap, x, 0.0)

    # substrate tie on VSS below the gap, for LU.b
    middle = TAP + MARGIN + GAP / 2
    nmos_bottom = -MARGIN - 2.5
    tie_bottom = nmos_bottom - 2.0
    place(ptap, middle - TAP / 2, tie_bottom)
    port("VSS", ptap, middle - TAP / 2, tie_bottom)

    if bridge:
        nmos = layout.create_cell("nmos", "SG13_dev", {"w": "1u", "l": "0.13u", "ng": "1"})
        nmos_left = middle - nmos.dbbox_per_layer(layout.layer(*ACTIV)).width() / 2
        place(nmos, nmos_left, nmos_bottom)
        source, drain = shapes(nmos, METAL1, nmos_left, nmos_bottom)
        gate = shapes(nmos, GATPOLY, nmos_left, nmos_bottom)[0]

        # source up to A and drain up to B, on Metal1
        level = TAP / 2
        box(METAL1, source.left, source.bottom, source.right, level + WIRE / 2)
        box(METAL1, TAP / 2, level - WIRE / 2, source.right, level + WIRE / 2)
        box(METAL1, drain.left, drain.bottom, drain.right, level + WIRE / 2)
        box(METAL1, drain.left, level - WIRE / 2, pitch + TAP / 2, level + WIRE / 2)

        # gate down to VSS, so the nmos is off
        x = gate.center().x
        y = nmos_bottom - 0.6
        half = CONTACT / 2
        box(GATPOLY, gate.left, y, gate.right, gate.bottom)
        pad = half + POLY_ENCLOSURE
        box(GATPOLY, x - pad, y - pad, x + pad, y + pad)
        box(CONT, x - half, y - half, x + half, y + half)
        tie = shapes(ptap, METAL1, middle - TAP / 2, tie_bottom)[0]
        edge = half + METAL_ENCLOSURE
        box(METAL1, x - edge, tie.top - WIRE, x + edge, y + edge)

    Path("build").mkdir(exist_ok=True)
    layout.write(f"build/{name}.gds")


draw("nw_b1_probe", bridge=False)
draw("nw_b1_bridge", bridge=True)
