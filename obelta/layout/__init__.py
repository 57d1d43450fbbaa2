"""Layouts of our cells from the sizing, with klayout.db and the kit's SG13_dev PCells."""

from __future__ import annotations

from pathlib import Path

from obelta import netlist, wells

ROOT = netlist.ROOT
PLANS = {"gmcore": "obelta.layout.gmcore"}


def build(cell: str = "gmcore", sizing_path: Path | str | None = None, gds_path: Path | str | None = None,
          spice_path: Path | str | None = None) -> Path:
    """Write cells/CELL.spice, build/gds/CELL.gds and the well file beside it from one device list;
    return the GDS path."""
    import importlib

    from obelta.layout.floor import Floor
    from obelta.layout.pcells import Kit
    from obelta.layout.route import Canvas

    netlist.check_cell(cell)
    if cell not in PLANS:
        raise netlist.CellError(f"no layout plan for cell {cell!r}, there are plans for {sorted(PLANS)}")
    sizing_path = Path(sizing_path or netlist.DEFAULT_SIZING)
    netlist.write_netlist(cell, sizing_path, spice_path)
    devices = netlist.CELLS[cell](netlist.load_sizing(sizing_path, cell))
    plan = importlib.import_module(PLANS[cell])
    floor = Floor(*plan.columns(devices), netlist.PORTS[cell], getattr(plan, "LABELS", ()),
                  getattr(plan, "QUIET", ()), getattr(plan, "TRUNKS", ()))
    floor.arrange()
    kit = Kit()
    canvas = Canvas(kit, cell)
    floor.draw(canvas)
    gds_path = Path(gds_path or ROOT / f"build/gds/{cell}.gds")
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    kit.layout.write(str(gds_path))
    wells.write(cell, gds_path, drawn_wells(kit, canvas.cell, floor))
    return gds_path


def drawn_wells(kit, top, floor) -> list[wells.Well]:
    """Area and perimeter of each merged n-well of the drawing that is not at VDD, with its net:
    the net of every ring whose well it holds, which must be one."""
    db = kit.db
    rings = [ring for group in floor.groups for ring in group.rings if ring.well == "n"]
    region = db.Region(top.begin_shapes_rec(kit.layer("NWell"))).merged()
    found = []
    for polygon in region.each():
        nets = set()
        for ring in rings:
            box = db.Box(*(round(value * 1000) for value in ring.box))
            if polygon.inside(box.center()):
                nets.add(ring.tie)
        if len(nets) != 1:
            box = polygon.bbox()
            raise ValueError(f"the n-well at ({box.left / 1000:g}, {box.bottom / 1000:g}) um holds the rings of"
                             f" {sorted(nets) or 'no net'}, not of one net")
        (net,) = nets
        if net != "VDD":
            found.append(wells.Well(net, polygon.area() / 1e6, polygon.perimeter() / 1e3))
    return sorted(found, key=lambda well: well.net)
