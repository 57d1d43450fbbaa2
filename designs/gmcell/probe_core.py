"""A probe of gmcore alone: Gm at 100 kHz and its phase at 5 MHz, with ideal bias currents.

This is not the ac bench of the specification, which needs the whole cell with its
constant-gm bias and tunes Gm to 50 uS first. It runs the core at mos_tt, 3.3 V, with the
bias of tests/cases/gmcore_dc.sp.j2, over five pairings of the rppd and MIM corners and over
MT's gate voltage, on the schematic netlist and, when given, on an extracted one.

    python3 designs/gmcell/probe_core.py [EXTRACTED.spice]
"""

from __future__ import annotations

import sys
import tempfile
from pathlib import Path

from obelta import netlist, ngspice

HERE = Path(__file__).resolve().parent
PAIRS = [("res_typ", "cap_typ"), ("res_wcs", "cap_wcs"), ("res_bcs", "cap_bcs"),
         ("res_wcs", "cap_bcs"), ("res_bcs", "cap_wcs")]
GATES = [3.3, 1.2, 1.0, 0.8]


def probe(cell: Path, res: str, cap: str, vtg: float, folder: Path) -> dict:
    context = {"netlist": cell, "mos": "mos_tt", "res": res, "cap": cap, "vtg": vtg,
               **netlist.gmcore_ideal_bias(netlist.load_sizing(HERE / "sizing.toml"))}
    deck = ngspice.render(HERE / "probe_core.sp.j2", context, folder)
    return ngspice.run(deck, expected=["gm_us", "phase_5meg_deg"])


def main(argv: list[str]) -> int:
    cells = {"schematic": netlist.ROOT / "cells/gmcore.spice"}
    if argv:
        extracted = Path(argv[0]).resolve()
        if not extracted.is_file():
            print(f"no extracted netlist at {extracted}", file=sys.stderr)
            return 1
        cells["extracted"] = extracted
    with tempfile.TemporaryDirectory(prefix="probe_core_") as scratch:
        print(f"{'netlist':<10} {'res':<8} {'cap':<8} {'VTG V':>6} {'Gm uS':>7} {'phase 5 MHz':>12}")
        for index, (name, cell) in enumerate(cells.items()):
            runs = [(res, cap, 3.3) for res, cap in PAIRS] + [("res_typ", "cap_typ", v) for v in GATES[1:]]
            for number, (res, cap, vtg) in enumerate(runs):
                figures = probe(cell, res, cap, vtg, Path(scratch) / f"{index}_{number}")
                print(f"{name:<10} {res:<8} {cap:<8} {vtg:>6.2f} {figures['gm_us']:>7.2f} "
                      f"{figures['phase_5meg_deg']:>11.2f}°")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
