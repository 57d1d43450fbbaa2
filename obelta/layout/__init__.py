"""Layouts of our cells from the sizing, with klayout.db and the kit's SG13_dev PCells."""

from __future__ import annotations

from pathlib import Path

from obelta import netlist

ROOT = netlist.ROOT
PLANS = {"gmcore": "obelta.layout.gmcore"}


def build(cell: str = "gmcore", sizing_path: Path | str | None = None, gds_path: Path | str | None = None,
          spice_path: Path | str | None = None) -> Path:
    """Write cells/CELL.spice and build/gds/CELL.gds from one device list; return the GDS path."""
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
    return gds_path
