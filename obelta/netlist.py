"""Device lists of our cells, built from a sizing file.

The schematic netlist and the layout are both made from the list that gmcore_devices()
returns, so that every instance, half and dummy exists once. Matched devices are split in
two halves (A and B) as in the pre-layout circuit of the thesis, and each half is a row of
single-gate units that the layout places one by one.
"""

from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parent.parent
PORTS = {
    "gmcore": ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VBP", "VBC", "VBN", "VTG"],
}
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos", "rppd": "rppd", "cmim": "cap_cmim"}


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


def load_sizing(path: Path | str = ROOT / "designs/gmcell/sizing.toml") -> dict:
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def _units(sizing: dict, name: str) -> int:
    fingers = int(sizing["mos"][name]["fingers"])
    if fingers < 2 or fingers % 2:
        raise ValueError(f"{name}: fingers must be even and at least 2, not {fingers}")
    return fingers // 2


def _mos(devices, sizing, name, kind, nets, group, suffix=""):
    size = sizing["mos"][name]
    for half in "AB":
        for unit in range(_units(sizing, name)):
            devices.append(Device(f"{name}{suffix}_{half}{unit}", kind, dict(nets), size["w_um"], size["l_um"], group))


def _dummies(devices, sizing, name, kind, rail, group, count=2):
    size = sizing["mos"][name]
    for index in range(count):
        nets = {"d": rail, "g": rail, "s": rail, "b": rail}
        devices.append(Device(f"D{group}_{index}", kind, nets, size["w_um"], size["l_um"], group, dummy=True))


def gmcore_devices(sizing: dict) -> list[Device]:
    devices: list[Device] = []

    # supertransistor halves, P suffix on the second half
    for suffix, side in (("", "P"), ("P", "N")):
        inp = "INP" if side == "P" else "INN"
        s, x, y, z, w = f"S{side}", f"X{side}", f"Y{side}", f"Z{side}", f"W{side}"
        _mos(devices, sizing, "MA", "pmos", {"d": x, "g": inp, "s": s, "b": "VDD"}, "pair", suffix)
        _mos(devices, sizing, "M5", "pmos", {"d": s, "g": "VBP", "s": "VDD", "b": "VDD"}, "source", suffix)
        _mos(devices, sizing, "M6", "nmos", {"d": x, "g": "VBC", "s": y, "b": "VSS"}, "sink", suffix)
        _mos(devices, sizing, "M7", "nmos", {"d": y, "g": "VBN", "s": "VSS", "b": "VSS"}, "sink", suffix)
        _mos(devices, sizing, "MA1", "nmos", {"d": s, "g": x, "s": "VSS", "b": "VSS"}, "mirror", suffix)
        _mos(devices, sizing, "MA2", "nmos", {"d": f"OUT{side}", "g": x, "s": "VSS", "b": "VSS"}, "mirror", suffix)

        # local loop compensation, XP to VSS
        # in halves A and B of rc segments each: X, W1, W2 ... Z
        rc = sizing["res"]["RC"]
        rc_segments = int(rc.get("segments", 1))
        nodes = [x] + [f"{w}{index}" for index in range(1, 2 * rc_segments)] + [z]
        for index in range(2 * rc_segments):
            half, unit = "AB"[index // rc_segments], index % rc_segments
            nets = {"1": nodes[index], "2": nodes[index + 1], "bn": "VSS"}
            devices.append(Device(f"RC{suffix}_{half}{unit}", "rppd", nets, rc["w_um"], rc["l_um"] / (2 * rc_segments), "rc"))
        cc = sizing["cap"]["CC"]
        for half in "AB":
            devices.append(Device(f"CC{suffix}_{half}", "cmim", {"plus": z, "minus": "VSS"}, cc["w_um"], cc["l_um"], "cap"))

    # degeneration: R in matched halves, MT, CP
    r = sizing["res"]["R"]
    segments = int(r["segments"])
    chain = {"A": ["SP"] + [f"RA{i}" for i in range(1, segments)] + ["SC"],
             "B": ["SC"] + [f"RB{i}" for i in range(1, segments)] + ["SN"]}
    for half, nodes in chain.items():
        for index in range(segments):
            nets = {"1": nodes[index], "2": nodes[index + 1], "bn": "VSS"}
            devices.append(Device(f"R_{half}{index}", "rppd", nets, r["w_um"], r["l_um"] / (2 * segments), "degeneration"))
    for index in range(2):
        nets = {"1": "VSS", "2": "VSS", "bn": "VSS"}
        devices.append(Device(f"DR_{index}", "rppd", nets, r["w_um"], r["l_um"] / (2 * segments), "degeneration", dummy=True))
    _mos(devices, sizing, "MT", "pmos", {"d": "SP", "g": "VTG", "s": "SN", "b": "VDD"}, "tune")
    cp = sizing["cap"]["CP"]
    units = int(cp["units"])
    for index in range(units):
        plus, minus = ("SP", "SN") if index % 2 == 0 else ("SN", "SP")
        devices.append(Device(f"CP_{index}", "cmim", {"plus": plus, "minus": minus}, cp["w_um"], cp["l_um"], "cap"))

    # end dummies of the matched rows
    _dummies(devices, sizing, "MA", "pmos", "VDD", "pair")
    _dummies(devices, sizing, "M5", "pmos", "VDD", "source")
    _dummies(devices, sizing, "MA1", "nmos", "VSS", "mirror", count=8)
    _dummies(devices, sizing, "M7", "nmos", "VSS", "sink")
    return devices


def gmcore_ideal_bias(sizing: dict) -> dict:
    """The ideal bias of a bench on gmcore alone: one unit's current into a diode-connected
    replica of M5 (for VBP) and of M7 (for VBN), so that the core's sources carry I_A + I_1 and
    I_A per half. The benches of the whole cell use its own bias instead."""
    core, m5, m7 = sizing["core"], sizing["mos"]["M5"], sizing["mos"]["M7"]
    return {
        "ib_unit": (core["i_a_ua"] + core["i_1_ua"]) * 1e-6 / m5["fingers"],
        "m5_w": m5["w_um"], "m5_l": m5["l_um"],
        "ib1_unit": core["i_a_ua"] * 1e-6 / m7["fingers"],
        "m7_w": m7["w_um"], "m7_l": m7["l_um"],
    }


CELLS = {"gmcore": gmcore_devices}


def write_netlist(cell: str, sizing_path: Path | str | None = None, out: Path | str | None = None) -> Path:
    sizing_path = Path(sizing_path or ROOT / "designs/gmcell/sizing.toml")
    out = Path(out or ROOT / f"cells/{cell}.spice")
    devices = CELLS[cell](load_sizing(sizing_path))
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "cells"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    text = environment.get_template(f"{cell}.spice.j2").render(
        cell=cell, ports=PORTS[cell], devices=devices,
        sizing=sizing_path.relative_to(ROOT) if sizing_path.is_relative_to(ROOT) else sizing_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
