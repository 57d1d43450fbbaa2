"""Device lists of our cells, built from a sizing file.

The schematic netlist and the layout are both made from the list that gmcore_devices()
returns, so that every instance, half and dummy exists once. Matched devices are split in
two halves (A and B) as in the pre-layout circuit of the thesis, and each half is a row of
single-gate units that the layout places one by one.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from obelta.tomlfile import read_toml

ROOT = Path(__file__).resolve().parent.parent
PORTS = {
    "gmcore": ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "SC",
               "VBP", "VBN", "VBC", "VBL", "VBLC", "VCMFB", "VTG"],
}
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos", "rppd": "rppd", "cmim": "cap_cmim"}
DEFAULT_SIZING = ROOT / "designs/gmcell/sizing.toml"
# the groups of each sizing section that a cell reads, and their keys; the last key is a count
NEEDS = {
    "gmcore": {
        "mos": (("MA", "MA1", "MA2", "M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "MT"),
                ("w_um", "l_um", "fingers")),
        "res": (("R", "RZ"), ("w_um", "l_um", "segments")),
        "cap": (("CP", "CSX", "CZ"), ("w_um", "l_um", "units")),
    },
}


class CellError(ValueError):
    pass


class SizingError(CellError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    nets: dict[str, str]
    w_um: float
    l_um: float
    group: str
    dummy: bool = False
    params: dict[str, float] = field(default_factory=dict)

    @property
    def model(self) -> str:
        return MODELS[self.kind]

    def spice(self) -> str:
        if self.kind in ("nmos", "pmos"):
            order = ("d", "g", "s", "b")
            values = f"w={self.w_um:g}u l={self.l_um:g}u ng=1"
        elif self.kind == "rppd":
            order = ("1", "2", "bn")
            values = f"w={self.w_um:g}u l={self.l_um:g}u b=0"
        else:
            order = ("plus", "minus")
            values = f"w={self.w_um:g}u l={self.l_um:g}u"
        nets = " ".join(self.nets[terminal] for terminal in order)
        return f"X{self.name} {nets} {self.model} {values}"


def check_cell(cell: str) -> None:
    if cell not in CELLS:
        raise CellError(f"unknown cell {cell!r}, known cells {sorted(CELLS)}")


def read_sizing(path: Path | str) -> dict:
    return read_toml(path, f"sizing {path}", SizingError)


def check_groups(sizing: dict, path: Path | str, section: str, groups: tuple, keys: tuple, user: str) -> None:
    """Each group of the section with each key a positive number and the last key a whole one."""
    tables = sizing.get(section)
    if not isinstance(tables, dict):
        raise SizingError(f"sizing {path}: no [{section}] tables, which {user} needs")
    for group in groups:
        values = tables.get(group)
        where = f"sizing {path}, [{section}.{group}]"
        if not isinstance(values, dict):
            raise SizingError(f"sizing {path}: no [{section}.{group}] table, which {user} needs")
        for key in keys:
            value = values.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
                raise SizingError(f"{where}: {key} must be a positive number, not {value!r}")
        count = values[keys[-1]]
        if not isinstance(count, int):
            raise SizingError(f"{where}: {keys[-1]} must be a whole number, not {count!r}")
        # each transistor is drawn as two matched halves
        if section == "mos" and count % 2:
            raise SizingError(f"{where}: fingers must be even, not {count}")


def check_sizing(cell: str, sizing: dict, path: Path | str) -> None:
    check_cell(cell)
    for section, (groups, keys) in NEEDS[cell].items():
        check_groups(sizing, path, section, groups, keys, cell)


def load_sizing(path: Path | str = DEFAULT_SIZING, cell: str = "gmcore") -> dict:
    sizing = read_sizing(path)
    check_sizing(cell, sizing, path)
    return sizing


def _units(sizing: dict, name: str) -> int:
    return sizing["mos"][name]["fingers"] // 2


def _mos(devices, sizing, name, kind, nets, group, suffix=""):
    size = sizing["mos"][name]
    for half in "AB":
        for unit in range(_units(sizing, name)):
            devices.append(Device(f"{name}{suffix}_{half}{unit}", kind, dict(nets), size["w_um"], size["l_um"], group))


def _dummies(devices, sizing, name, kind, rail, group, count=2, first=0):
    size = sizing["mos"][name]
    for index in range(first, first + count):
        nets = {"d": rail, "g": rail, "s": rail, "b": rail}
        devices.append(Device(f"D{group}_{index}", kind, nets, size["w_um"], size["l_um"], group, dummy=True))


def _chain(devices, name, size, nodes, group):
    """Series rppd segments through nodes, each of l / segments."""
    segments = len(nodes) - 1
    for index in range(segments):
        nets = {"1": nodes[index], "2": nodes[index + 1], "bn": "VSS"}
        devices.append(Device(f"{name}{index}", "rppd", nets, size["w_um"], size["l_um"] / segments, group))


def gmcore_devices(sizing: dict) -> list[Device]:
    devices: list[Device] = []

    # supertransistor halves, P suffix on the second half
    for suffix, side in (("", "P"), ("P", "N")):
        inp, out = f"IN{side}", f"OUT{side}"
        s, x, y, z = f"S{side}", f"X{side}", f"Y{side}", f"Z{side}"
        cascode, load, sink, boost = f"K{side}", f"Q{side}", f"D{side}", f"G{side}"

        # input and output devices in the well at S
        _mos(devices, sizing, "MA", "pmos", {"d": x, "g": inp, "s": s, "b": s}, f"well{side}", suffix)
        _mos(devices, sizing, "MA1", "pmos", {"d": out, "g": y, "s": s, "b": s}, f"well{side}", suffix)

        # IB into S, IB2 into Y, booster load
        _mos(devices, sizing, "M5", "pmos", {"d": s, "g": "VBP", "s": "VDD", "b": "VDD"}, "source", suffix)
        _mos(devices, sizing, "M8", "pmos", {"d": load, "g": "VBL", "s": "VDD", "b": "VDD"}, "source", suffix)
        _mos(devices, sizing, "M9", "pmos", {"d": y, "g": "VBLC", "s": load, "b": "VDD"}, "source", suffix)
        _mos(devices, sizing, "M4", "pmos", {"d": boost, "g": "VBP", "s": "VDD", "b": "VDD"}, "source", suffix)

        # IB1 sink at X and the second stage
        _mos(devices, sizing, "M6", "nmos", {"d": x, "g": "VBC", "s": cascode, "b": "VSS"}, "sink", suffix)
        _mos(devices, sizing, "M7", "nmos", {"d": cascode, "g": "VBN", "s": "VSS", "b": "VSS"}, "sink", suffix)
        _mos(devices, sizing, "MA2", "nmos", {"d": y, "g": x, "s": "VSS", "b": "VSS"}, "sink", suffix)

        # regulated cascode output sink, IB3
        _mos(devices, sizing, "M1", "nmos", {"d": sink, "g": "VCMFB", "s": "VSS", "b": "VSS"}, "output", suffix)
        _mos(devices, sizing, "M2", "nmos", {"d": out, "g": boost, "s": sink, "b": "VSS"}, "output", suffix)
        _mos(devices, sizing, "M3", "nmos", {"d": boost, "g": sink, "s": "VSS", "b": "VSS"}, "output", suffix)

        # local loop zero, Y to VSS, and the common-mode feed from SC to X
        rz = sizing["res"]["RZ"]
        _chain(devices, f"RZ{suffix}_", rz, [y] + [f"{z}R{i}" for i in range(1, int(rz["segments"]))] + [z], "res")
        cz = sizing["cap"]["CZ"]
        for unit in range(int(cz["units"])):
            devices.append(Device(f"CZ{suffix}_{unit}", "cmim", {"plus": z, "minus": "VSS"}, cz["w_um"], cz["l_um"], "cap"))
        csx = sizing["cap"]["CSX"]
        for unit in range(int(csx["units"])):
            devices.append(Device(f"CSX{suffix}_{unit}", "cmim", {"plus": "SC", "minus": x}, csx["w_um"], csx["l_um"], "cap"))

    # degeneration R in two halves around SC
    r = sizing["res"]["R"]
    segments = int(r["segments"])
    half = dict(r, l_um=r["l_um"] / 2)
    _chain(devices, "R_A", half, ["SP"] + [f"RA{i}" for i in range(1, segments)] + ["SC"], "res")
    _chain(devices, "R_B", half, ["SC"] + [f"RB{i}" for i in range(1, segments)] + ["SN"], "res")
    for index in range(2):
        nets = {"1": "VSS", "2": "VSS", "bn": "VSS"}
        devices.append(Device(f"DR_{index}", "rppd", nets, r["w_um"], r["l_um"] / (2 * segments), "res", dummy=True))

    # tuning device in its own well at SC, its halves in opposite directions
    mt = sizing["mos"]["MT"]
    for half_name, (drain, source) in zip("AB", (("SP", "SN"), ("SN", "SP"))):
        for unit in range(_units(sizing, "MT")):
            nets = {"d": drain, "g": "VTG", "s": source, "b": "SC"}
            devices.append(Device(f"MT_{half_name}{unit}", "pmos", nets, mt["w_um"], mt["l_um"], "tune"))

    # phase lead across SP and SN, plates alternating
    cp = sizing["cap"]["CP"]
    for index in range(int(cp["units"])):
        plus, minus = ("SP", "SN") if index % 2 == 0 else ("SN", "SP")
        devices.append(Device(f"CP_{index}", "cmim", {"plus": plus, "minus": minus}, cp["w_um"], cp["l_um"], "cap"))

    # end dummies, each on the rail of its row; in the wells at S each copies the unit next to it
    for rail, group in (("SP", "wellP"), ("SN", "wellN")):
        _dummies(devices, sizing, "MA", "pmos", rail, group)
        _dummies(devices, sizing, "MA1", "pmos", rail, group, first=2)
    _dummies(devices, sizing, "MT", "pmos", "SC", "tune")
    _dummies(devices, sizing, "M5", "pmos", "VDD", "source")
    _dummies(devices, sizing, "M7", "nmos", "VSS", "sink", count=4)
    _dummies(devices, sizing, "M1", "nmos", "VSS", "output")
    return devices


CELLS = {"gmcore": gmcore_devices}
# terminals between which a device conducts at DC; a body or a plate does not
CONDUCTING = {"nmos": ("d", "s"), "pmos": ("d", "s"), "rppd": ("1", "2"), "cmim": ()}


def floating_nets(cell: str, devices: list[Device]) -> list[str]:
    """Nets with no DC path to a port of the cell, such as a net of gates and plates only."""
    parent: dict[str, str] = {}

    def find(net: str) -> str:
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in devices:
        for net in device.nets.values():
            find(net)
        first, *rest = [device.nets[terminal] for terminal in CONDUCTING[device.kind]] or [None]
        for net in rest:
            parent[find(net)] = find(first)
    driven = {find(port) for port in PORTS[cell] if port in parent}
    return sorted(net for net in parent if find(net) not in driven)


def write_netlist(cell: str, sizing_path: Path | str | None = None, out: Path | str | None = None) -> Path:
    check_cell(cell)
    sizing_path = Path(sizing_path or DEFAULT_SIZING)
    out = Path(out or ROOT / f"cells/{cell}.spice")
    devices = CELLS[cell](load_sizing(sizing_path, cell))
    floating = floating_nets(cell, devices)
    if floating:
        raise CellError(f"{cell}: no DC path from {', '.join(floating)} to a port of the cell")
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "cells"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    text = environment.get_template(f"{cell}.spice.j2").render(
        cell=cell, ports=PORTS[cell], devices=devices,
        sizing=sizing_path.relative_to(ROOT) if sizing_path.is_relative_to(ROOT) else sizing_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
