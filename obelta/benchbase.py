"""What the bench runner and the benches with measurement code of their own share: the bench
error, the sizing that the bench bias reads, the signal devices of a cell netlist, the corner
header and the entry point through which signoff runs a bench as a command."""

from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from obelta import corners as corner_table
from obelta.corners import Corner
from obelta.extracted import NetlistError, instances
from obelta.netlist import SizingError, check_groups, read_sizing

DEFAULT_SIZING = "designs/gmcell/sizing.toml"
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
PASSIVE_MODELS = ("rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim")
INSTANCE = re.compile(r"^[A-Za-z]\w*$")

# sizing keys that the gmcore bias block reads
CORE_KEYS = ("reference_ua", "ib1_ua", "ib2_ua", "ib3_ua")
TRANSLATOR_KEYS = ("voff_v", "gain")
BIAS_KEYS = ("cascode_node_v", "load_drop_v")
REPLICAS = ("M5", "M6", "M7", "M8", "M9", "M1")
SIZE_KEYS = ("w_um", "l_um", "fingers")


class BenchError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    name: str
    model: str
    nets: tuple[str, str, str, str]

    @property
    def figure(self) -> str:
        return f"sat_{self.name}"


def devices_of(text: str, path: Path, cell: str) -> list[Mos]:
    """MOS devices of the cell's subcircuit less shorted dummies and the tuning device.

    Works on the schematic netlist and on the extracted one, where a net may come in pieces
    NET__PIECE. A dummy has its four terminals on one net; the tuning device MT is the one whose
    drain and source are SP and SN.
    """
    devices: list[Mos] = []
    names: set[str] = set()
    try:
        found = instances(text, cell)
    except NetlistError as error:
        raise BenchError(f"netlist {path}, {error}") from error
    for item in found:
        where = f"netlist {path}, line {item.number}"
        if item.model in PASSIVE_MODELS:
            continue
        if item.model not in MOS_MODELS:
            raise BenchError(f"{where}: unknown subcircuit {item.model}, the saturation check cannot see inside it")
        if len(item.nets) != 4:
            raise BenchError(f"{where}: {item.model} needs four nets, not {len(item.nets)}: {item.line!r}")
        if not INSTANCE.match(item.name):
            raise BenchError(f"{where}: instance name {item.name!r} cannot name a figure")
        if item.name in names:
            raise BenchError(f"{where}: instance {item.name} given twice")
        names.add(item.name)
        drain, _, source, _ = item.nets
        if len(set(item.nets)) == 1 or {drain, source} == {"SP", "SN"}:
            continue
        devices.append(Mos(item.name, item.model, item.nets))

    if not devices:
        raise BenchError(f"netlist {path}: no MOS device of {cell} in the signal path")
    return devices


def _number(section: dict, key: str, where: str) -> float:
    value = section.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{where}: {key} must be a number, not {value!r}")
    return value


def load_sizing(path: str | Path | None = None) -> dict:
    path = Path(path) if path is not None else corner_table.project_root() / DEFAULT_SIZING
    try:
        sizing = read_sizing(path)
    except SizingError as error:
        raise BenchError(str(error)) from error

    for section, keys in (("core", CORE_KEYS), ("translator", TRANSLATOR_KEYS), ("bias", BIAS_KEYS)):
        if not isinstance(sizing.get(section), dict):
            raise BenchError(f"sizing {path}: no [{section}] table")
        for key in keys:
            value = _number(sizing[section], key, f"sizing {path}, [{section}]")
            if section != "translator" and value <= 0:
                raise BenchError(f"sizing {path}, [{section}]: {key} must be positive, not {value}")
    try:
        check_groups(sizing, path, "mos", REPLICAS, SIZE_KEYS, "the bias block")
    except SizingError as error:
        raise BenchError(str(error)) from error
    for name in REPLICAS:
        model = sizing["mos"][name].get("model")
        if model not in MOS_MODELS:
            raise BenchError(f"sizing {path}, [mos.{name}]: unknown model {model!r}")
    return sizing


def bias_context(sizing: dict) -> dict:
    """The parts of the sizing that bias.inc.j2 reads."""
    return {key: sizing[key] for key in ("core", "translator", "bias", "mos")}


def write_header(path: Path, corner: Corner) -> Path:
    """A header like signoff's: the corner's libraries, the kit's diodes, the temperature and vdd."""
    path = Path(path)
    lines = ["* corner header written by obelta bench", *corner_table.library_lines(corner),
             corner_table.diode_line(corner), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    path.write_text("\n".join(lines) + "\n")
    return path


# the cells a command bench runs on: the core alone, or the whole cell with the core inside
COMMAND_CELLS = ("gmcore", "gmcell")


def command(run, print_figures, errors: tuple[type[Exception], ...], argv: list[str] | None = None) -> int:
    """signoff's command bench: run(netlist, header, folder, sizing, wells) with the netlist,
    header and folder from signoff's environment, then print its figures."""
    parser = argparse.ArgumentParser(prog=f"python3 -m {run.__module__}")
    parser.add_argument("--wells", metavar="PATH", help="the n-well file of the layout, whose junctions are added")
    parser.add_argument("--cell", choices=COMMAND_CELLS, default=COMMAND_CELLS[0],
                        help=f"the cell that signoff supplies (default {COMMAND_CELLS[0]})")
    options = parser.parse_args(argv)
    missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"error: {missing[0]} is not set; signoff sets it for a command bench", file=sys.stderr)
        return 2
    try:
        sizing = load_sizing()
        wells = None if options.wells is None else corner_table.resolve(options.wells)
        figures = run(Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_HEADER"]),
                      Path(os.environ["SIGNOFF_DIR"]), sizing, wells, cell=options.cell)
    except (BenchError, OSError, *errors) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0
