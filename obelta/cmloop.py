"""The CMFB loop bench of the gm cell: the loop that holds the outputs' common mode, broken at
the output of the CMFB amplifier and measured by Tian's double injection with obelta.loop's loop
gain and margin reading. The drains of MC2 and MC4 drive the break, and XCORE's VCMFB pin (the
gates of M1 and M1P) and CC1, CC2 sit behind it: with CC1, CC2 ahead of it, the positive loop
from the outputs through the CMFB amplifier and back through CC1, CC2 would stay closed and put
a right-half-plane pole near 1 Hz into the loop gain. signoff runs it as `python3 -m
obelta.cmloop --cell gmcell` once per corner on the cell netlist at $SIGNOFF_NETLIST, and
`obelta bench gmcell cmloop` runs the same code with a header of its own.
"""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from obelta import ngspice
from obelta.benchbase import command
from obelta.corners import project_root
from obelta.extracted import NetlistError, cell_lines, net_of, numbered_lines, positional
from obelta.loop import LoopError, loop_gain, margins, read_cell, read_record

CELL = "gmcell"
CORE = "gmcore"
CORE_INSTANCE = "XCORE"
PIN = "VCMFB"
GATE = f"{PIN}_LOOP_GATE"
TEMPLATE = "benches/gmcell/cmloop.sp.j2"
RECORD = "cm_record.txt"
PROBED_COPY = "cell_cmloop.spice"
# The loop gain is some 165 dB with its first pole near 0.02 Hz, so the sweep starts at 1 mHz:
# from 1 kHz on its phase is already past -90 degrees, and the negative-feedback check at the
# first point would fail every corner.
F_START, F_STOP, POINTS_PER_DECADE = 1e-3, 10e9, 40
VCM, VTUNE = 1.2, 1.4
# The CMFB's own error at the operating point is a few mV; past this the cell is off its
# operating region and a margin read there would not be the loop's.
VOCM_LIMIT_V = 0.1
FIGURES = ["cm_loop_db", "cm_fu_mhz", "cm_pm_deg", "cm_gm_db"]


def figure_names() -> list[str]:
    return list(FIGURES)


# ---------------------------------------------------------------- the probed copy

@dataclass(frozen=True)
class Probe:
    text: str
    subckt: str
    drive: str    # the piece of the net at XCORE's pin, which the CMFB amplifier drives
    gate: str
    moved: list[str]    # XCORE and the capacitors that moved onto the gate net


def core_ports(numbered: list[tuple[int, str]], core: str = CORE) -> list[str]:
    """The ports of the core's subcircuit, each as its net."""
    try:
        for _, tokens, part in cell_lines(numbered, core):
            if part == "header":
                ports = [net_of(token) for token in tokens[2:] if "=" not in token]
    except NetlistError as error:
        raise LoopError(f"netlist: {error}, so {CORE_INSTANCE}'s {PIN} pin cannot be found") from error
    return ports


def _capacitor(tokens: list[str], nodes: list[str]) -> list[int]:
    """Where the terminals of a capacitor element or instance stand among tokens; none for any
    other element."""
    keyword = tokens[0].lower()
    if keyword.startswith("c"):
        return [at for at in (1, 2) if at <= len(nodes)]
    if keyword.startswith("x") and nodes and nodes[-1].lower().startswith("cap_"):
        return list(range(1, len(nodes)))
    return []


def probe(text: str, cell: str = CELL) -> Probe:
    """A copy of the netlist in which the subcircuit cell becomes cell_cmloop and the loop is
    broken at the output of the CMFB amplifier: the net on the VCMFB pin of the core instance
    XCORE stays on the devices that drive it, while the pin itself and every capacitor terminal
    on that net move onto VCMFB_LOOP_GATE. The subcircuit gains the ports DRIVE
    VCMFB_LOOP_GATE, DRIVE being the piece of the net that the pin sat on.

    Fails on a missing cell, core subcircuit, XCORE or VCMFB pin, on XCORE given twice or
    calling another subcircuit, on a net VCMFB_LOOP_GATE already in the cell, and on a line it
    cannot read."""
    try:
        lines = numbered_lines(text)
    except ValueError as error:
        raise LoopError(f"netlist: {error}") from error
    ports = core_ports(lines)
    if PIN not in ports:
        raise LoopError(f"netlist: {CORE} has no port {PIN}, its ports are {' '.join(ports)}")
    index = ports.index(PIN)
    try:
        walked = list(cell_lines(lines, cell))
    except NetlistError as error:
        raise LoopError(f"netlist: {error}") from error

    # the lines' nodes, and the net at XCORE's pin
    seen: set[str] = set()
    body: list[tuple[int, list[str], list[str]]] = []
    drive = None
    for number, tokens, part in walked:
        where = f"netlist line {number}"
        if part == "header":
            seen.update(net_of(token) for token in tokens[2:] if "=" not in token)
        if part != "body" or tokens[0].startswith("."):
            continue
        try:
            nodes = positional(tokens)
        except ValueError as error:
            raise LoopError(f"{where}: {error}") from error
        instance = tokens[0].lower().startswith("x")
        seen.update(net_of(token) for token in (nodes[:-1] if instance else nodes))
        body.append((number, tokens, nodes))
        if tokens[0].upper() != CORE_INSTANCE:
            continue
        if drive is not None:
            raise LoopError(f"{where}: {CORE_INSTANCE} given twice in {cell}")
        if not nodes or nodes[-1].lower() != CORE:
            raise LoopError(f"{where}: {CORE_INSTANCE} is not an instance of {CORE}: {' '.join(tokens)!r}")
        if len(nodes) - 1 != len(ports):
            raise LoopError(f"{where}: {CORE_INSTANCE} has {len(nodes) - 1} nets, {CORE} has {len(ports)} ports,"
                            f" so its {PIN} pin is not known: {' '.join(tokens)!r}")
        drive = nodes[index]
    if drive is None:
        raise LoopError(f"netlist: no instance {CORE_INSTANCE} of {CORE} in {cell}")
    if GATE in seen:
        raise LoopError(f"netlist: {cell} already has a net {GATE}")

    # the break
    moved = []
    for _, tokens, nodes in body:
        if tokens[0].upper() == CORE_INSTANCE:
            tokens[1 + index] = GATE
            moved.append(tokens[0])
            continue
        terminals = [at for at in _capacitor(tokens, nodes) if net_of(tokens[at]) == net_of(drive)]
        for at in terminals:
            tokens[at] = GATE
        if terminals:
            moved.append(tokens[0])

    out = []
    for _, tokens, part in walked:
        if part == "header":
            tokens[1] = f"{cell}_cmloop"
            tokens += [drive, GATE]
        out.append(" ".join(tokens))
    return Probe("\n".join(out) + "\n", f"{cell}_cmloop", drive, GATE, moved)


# ---------------------------------------------------------------- figures

def loop_figures(freq, gain) -> dict[str, float]:
    """The bench's figures from the loop gain over freq, with obelta.loop's failures."""
    found = margins(freq, gain)
    figures = {"cm_loop_db": float(20 * np.log10(abs(np.asarray(gain)[0]))),
               "cm_fu_mhz": float(found.fu_hz / 1e6), "cm_pm_deg": float(found.pm_deg)}
    if found.gm_db is not None:
        figures["cm_gm_db"] = float(found.gm_db)
    return figures


# ---------------------------------------------------------------- one run

def run(netlist: Path, header: Path, run_dir: Path, sizing: dict | None = None, well_file: Path | None = None,
        cell: str = CELL) -> dict[str, float]:
    """Probe the netlist, run the CMFB loop deck in run_dir and return its figures. The cell
    biases itself, so the sizing that the command and obelta.bench pass is not read; the cell
    has no layout, so a well file fails."""
    netlist, header, run_dir = Path(netlist), Path(header).resolve(), Path(run_dir)
    if cell != CELL:
        raise LoopError(f"the CMFB loop bench runs on {CELL} only, not {cell!r}")
    if well_file is not None:
        raise LoopError(f"{CELL} has no layout and so no well file")
    probed = probe(read_cell(netlist, header), cell)

    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / PROBED_COPY).write_text(probed.text)
    (run_dir / RECORD).unlink(missing_ok=True)
    deck = ngspice.render(project_root() / TEMPLATE, {
        "cell": cell, "header": str(header), "netlist": PROBED_COPY, "probed": probed.subckt,
        "vcm": f"{VCM:g}", "vtune": f"{VTUNE:g}", "vocm_limit": f"{VOCM_LIMIT_V:g}", "record": RECORD,
        "f_start": f"{F_START:g}", "f_stop": f"{F_STOP:g}", "points_per_decade": POINTS_PER_DECADE,
    }, run_dir)
    ngspice.run(deck, [])
    freq, va, vb, ia = read_record(run_dir / RECORD)
    try:
        return loop_figures(freq, loop_gain(va, vb, ia))
    except LoopError as error:
        raise LoopError(f"CMFB loop: {error}") from error


def print_figures(figures: dict[str, float], stream=sys.stdout) -> None:
    for name in FIGURES:
        if name in figures:
            print(f"{name} = {figures[name]:.6g}", file=stream)
    if "cm_gm_db" not in figures:
        print(f"note: the CMFB loop's phase stays above -180 deg up to {F_STOP:g} Hz, so it has no gain margin in the sweep",
              file=stream)


def main(argv: list[str] | None = None) -> int:
    return command(run, print_figures, (LoopError, ngspice.NgspiceError), argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
