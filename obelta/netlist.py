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
    "gmcell": ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "VTUNE"],
}
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos", "rppd": "rppd", "rhigh": "rhigh", "cmim": "cap_cmim",
          "gmcore": "gmcore"}
KINDS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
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
# the whole cell around gmcore: per device its group and its nets as drain, gate, source, bulk
GMCELL_MOS = {
    # reference, constant-gm core
    "MB1": ("reference", "NG", "NG", "VSS", "VSS"),
    "MB2": ("reference", "PD", "NG", "RBT", "VSS"),
    "MB3": ("reference", "PD", "PD", "VDD", "VDD"),
    "MB4": ("reference", "NG", "PD", "VDD", "VDD"),
    # reference, VGS over R core
    "MB5": ("reference", "D5", "G5", "VSS", "VSS"),
    "MB6": ("reference", "CD", "D5", "G5", "VSS"),
    "MB7": ("reference", "CD", "CD", "VDD", "VDD"),
    "MB8": ("reference", "D5", "CD", "VDD", "VDD"),
    # start-up
    "MB9": ("startup", "DET", "VSS", "VDD", "VDD"),
    "MB10": ("startup", "DET", "NG", "SB", "VSS"),
    "MB11": ("startup", "SB", "G5", "VSS", "VSS"),
    "MB12": ("startup", "PD", "DET", "NG", "VSS"),
    "MB13": ("startup", "VDD", "DET", "D5", "VSS"),
    # bias replicas of M7, M6, M8, M9 and M5
    "MB14": ("replicas", "VBN", "PD", "VDD", "VDD"),
    "MB15": ("replicas", "VBN", "VBN", "VSS", "VSS"),
    "MB16": ("replicas", "VBC", "CD", "VDD", "VDD"),
    "MB17": ("replicas", "VBC", "VBC", "KR", "VSS"),
    "MB18": ("replicas", "KR", "VBC", "VSS", "VSS"),
    "MB19": ("replicas", "VBL", "NG", "VSS", "VSS"),
    "MB20": ("replicas", "VBL", "VBL", "VDD", "VDD"),
    "MB21": ("replicas", "VBLC", "G5", "VSS", "VSS"),
    "MB22": ("replicas", "VBLC", "VBLC", "QR", "VDD"),
    "MB23": ("replicas", "QR", "VBLC", "VDD", "VDD"),
    "MB24": ("replicas", "VBP", "NG", "VSS", "VSS"),
    "MB25": ("replicas", "VBP", "G5", "VSS", "VSS"),
    "MB26": ("replicas", "VBP", "VBP", "VDD", "VDD"),
    # translator
    "MB27": ("translator", "TD", "VTUNE", "TS", "VSS"),
    "MB28": ("translator", "TD", "TD", "VDD", "VDD"),
    "MB29": ("translator", "TN", "TD", "VDD", "VDD"),
    "MB30": ("translator", "TN", "TN", "VSS", "VSS"),
    "MB31": ("translator", "VTG", "TN", "VSS", "VSS"),
    "MB32": ("translator", "VTG", "NG", "VSS", "VSS"),
    "MB33": ("translator", "VTG", "VTG", "TR", "TR"),
    # CMFB, an nMOS pair whose tail sits below VCM, so that it works from about 1.5 V of supply
    "MC1": ("cmfb", "CA", "CMS", "CT", "VSS"),
    "MC2": ("cmfb", "VCMFB", "VCM", "CT", "VSS"),
    "MC3": ("cmfb", "CA", "CA", "VDD", "VDD"),
    "MC4": ("cmfb", "VCMFB", "CA", "VDD", "VDD"),
    "MC5": ("cmfb", "CT", "NG", "VSS", "VSS"),
    # pull-ups of a few tens of nA, so that the CMFB holds the outputs at VCM while the core is off
    "MC6": ("cmfb", "OUTP", "VBP", "VDD", "VDD"),
    "MC7": ("cmfb", "OUTN", "VBP", "VDD", "VDD"),
}
# devices whose units sit in series from source to drain rather than side by side
SERIES = ("MB9",)
# resistors from net to net, and capacitors from plus to minus
GMCELL_RES = {
    "RB": ("reference", "rppd", "RBT", "VSS"),
    "RC": ("reference", "rppd", "G5", "VSS"),
    "RT": ("translator", "rhigh", "TS", "VSS"),
    "RG": ("translator", "rhigh", "SC", "TR"),
    "RS1": ("cmfb", "rhigh", "OUTP", "CMS"),
    "RS2": ("cmfb", "rhigh", "CMS", "OUTN"),
}
GMCELL_CAP = {
    "CR": ("reference", "D5", "VSS"),
    "CS1": ("cmfb", "OUTP", "CMS"),
    "CS2": ("cmfb", "OUTN", "CMS"),
    "CC1": ("cmfb", "OUTP", "VCMFB"),
    "CC2": ("cmfb", "OUTN", "VCMFB"),
}
NEEDS["gmcell"] = {
    "bias_mos": (tuple(GMCELL_MOS), ("w_um", "l_um", "units")),
    "res": (tuple(GMCELL_RES), ("w_um", "l_um", "segments")),
    "cap": (tuple(GMCELL_CAP), ("w_um", "l_um", "units")),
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
        if self.kind == "gmcore":
            nets = " ".join(self.nets[port] for port in PORTS["gmcore"])
            return f"X{self.name} {nets} gmcore"
        if self.kind in ("nmos", "pmos"):
            order = ("d", "g", "s", "b")
            values = f"w={self.w_um:g}u l={self.l_um:g}u ng=1"
        elif self.kind in ("rppd", "rhigh"):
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
    for part in (("gmcore", cell) if cell == "gmcell" else (cell,)):
        for section, (groups, keys) in NEEDS[part].items():
            check_groups(sizing, path, section, groups, keys, cell)
    if cell == "gmcell":
        for name in GMCELL_MOS:
            model = sizing["bias_mos"][name].get("model")
            if model not in KINDS:
                raise SizingError(f"sizing {path}, [bias_mos.{name}]: unknown model {model!r}")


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


def _chain(devices, name, size, nodes, group, kind="rppd"):
    """Series resistor segments through nodes, each of l / segments."""
    segments = len(nodes) - 1
    for index in range(segments):
        nets = {"1": nodes[index], "2": nodes[index + 1], "bn": "VSS"}
        devices.append(Device(f"{name}{index}", kind, nets, size["w_um"], size["l_um"] / segments, group))


def gmcore_devices(sizing: dict) -> list[Device]:
    devices: list[Device] = []

    # supertransistor halves, P suffix on the second half
    for suffix, side in (("", "P"), ("P", "N")):
        inp, out = f"IN{side}", f"OUT{side}"
        s, x, y, z = f"S{side}", f"X{side}", f"Y{side}", f"Z{side}"
        cascode, load, sink, boost = f"K{side}", f"Q{side}", f"D{side}", f"G{side}"

        # input and output devices, bulk at VDD so that S carries no well
        _mos(devices, sizing, "MA", "pmos", {"d": x, "g": inp, "s": s, "b": "VDD"}, "input", suffix)
        _mos(devices, sizing, "MA1", "pmos", {"d": out, "g": y, "s": s, "b": "VDD"}, "input", suffix)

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

    # end dummies, each on the rail of its row: the input pair's and the input row's, of MA and M5
    _dummies(devices, sizing, "MA", "pmos", "VDD", "input")
    _dummies(devices, sizing, "MT", "pmos", "SC", "tune")
    _dummies(devices, sizing, "M5", "pmos", "VDD", "source")
    _dummies(devices, sizing, "M7", "nmos", "VSS", "sink", count=4)
    _dummies(devices, sizing, "M1", "nmos", "VSS", "output")
    return devices


def gmcell_devices(sizing: dict) -> list[Device]:
    """The whole cell: gmcore and, around it, the reference with its start-up, the bias
    replicas, the translator and the CMFB. Devices of several units repeat the instance."""
    core_ports = {port: port for port in PORTS["gmcore"]}
    devices = [Device("CORE", "gmcore", core_ports, 0.0, 0.0, "core")]

    for name, (group, drain, gate, source, bulk) in GMCELL_MOS.items():
        size = sizing["bias_mos"][name]
        kind = KINDS[size["model"]]
        units = int(size["units"])
        if name in SERIES:
            chain = [source] + [f"{name}S{index}" for index in range(1, units)] + [drain]
            for index in range(units):
                nets = {"d": chain[index + 1], "g": gate, "s": chain[index], "b": bulk}
                devices.append(Device(f"{name}_{index}", kind, nets, size["w_um"], size["l_um"], group))
            continue
        for index in range(units):
            nets = {"d": drain, "g": gate, "s": source, "b": bulk}
            devices.append(Device(f"{name}_{index}", kind, nets, size["w_um"], size["l_um"], group))

    for name, (group, kind, first, last) in GMCELL_RES.items():
        size = sizing["res"][name]
        segments = int(size["segments"])
        nodes = [first] + [f"{name}N{index}" for index in range(1, segments)] + [last]
        _chain(devices, f"{name}_", size, nodes, group, kind)

    for name, (group, plus, minus) in GMCELL_CAP.items():
        size = sizing["cap"][name]
        for index in range(int(size["units"])):
            nets = {"plus": plus, "minus": minus}
            devices.append(Device(f"{name}_{index}", "cmim", nets, size["w_um"], size["l_um"], group))
    return devices


CELLS = {"gmcore": gmcore_devices, "gmcell": gmcell_devices}
# terminals between which a device conducts at DC; a body or a plate does not. Inside gmcore the
# outputs and SC reach the rails through its devices, the bias gates and VTG only reach gates.
CONDUCTING = {"nmos": ("d", "s"), "pmos": ("d", "s"), "rppd": ("1", "2"), "rhigh": ("1", "2"), "cmim": (),
              "gmcore": ("VDD", "VSS", "OUTP", "OUTN", "SC")}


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
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(netlist_text(cell, sizing_path))
    return out


def netlist_text(cell: str, sizing_path: Path) -> str:
    """The cell's subcircuit from its template, after the subcircuits that it instantiates."""
    devices = CELLS[cell](load_sizing(sizing_path, cell))
    floating = floating_nets(cell, devices)
    if floating:
        raise CellError(f"{cell}: no DC path from {', '.join(floating)} to a port of the cell")
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "cells"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    inner = netlist_text("gmcore", sizing_path) if cell == "gmcell" else ""
    return environment.get_template(f"{cell}.spice.j2").render(
        cell=cell, ports=PORTS[cell], devices=devices, inner=inner,
        sizing=sizing_path.relative_to(ROOT) if sizing_path.is_relative_to(ROOT) else sizing_path)
