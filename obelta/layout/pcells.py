"""The kit's PCell library and the layers we draw on."""

from __future__ import annotations

import sys
from pathlib import Path

from obelta import kit

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Metal3.pin": (30, 2),
}


def kit_python() -> list[Path]:
    klayout = kit.root() / "libs.tech/klayout"
    folders = [klayout / "python", klayout / "python/pycell4klayout-api/source/python"]
    if not (folders[0] / "sg13g2_pycell_lib").is_dir():
        raise kit.KitError(f"no sg13g2_pycell_lib under {folders[0]}")
    return folders


def load():
    """klayout.db with the library SG13_dev registered."""
    for folder in reversed(kit_python()):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    return db


def um(value: float) -> str:
    """A PCell length parameter, such as '2u'."""
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


class Kit:
    """A layout in the sg13g2 technology, with PCell variants made once each."""

    def __init__(self):
        self.db = load()
        self.layout = self.db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self._variants: dict[tuple, object] = {}

    def layer(self, name: str) -> int:
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def pcell(self, name: str, **params):
        key = (name, *sorted(params.items()))
        if key not in self._variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {name}")
            self._variants[key] = cell
        return self._variants[key]

    def mos(self, kind: str, w_um: float, l_um: float):
        return self.pcell({"nmos": "nmosHV", "pmos": "pmosHV"}[kind], w=um(w_um), l=um(l_um), ng=1)

    def rppd(self, w_um: float, l_um: float):
        return self.pcell("rppd", w=um(w_um), l=um(l_um), b=0)

    def cmim(self, w_um: float, l_um: float):
        return self.pcell("cmim", w=um(w_um), l=um(l_um))

    def via_stack(self, bottom: str, top: str, columns: int = 2, rows: int = 2):
        return self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
