"""The ac bench of gmcore and of the whole cell: Gm, its phase at 5 MHz and its peak, cm_gain
into 100 fF at each output, the supply current, the core's saturation margins and the
common-mode capacitance at each S part by part (obelta.cs). On gmcore the outputs are held at
VCM and cm_gain is their common-mode current over the 100 fF's; on the whole cell the outputs
are shorted and held by the CMFB, and cm_gain is their common-mode voltage.

signoff runs it as a command bench, `python3 -m obelta.ac` (`--cell gmcell` on the whole
cell), once per corner on the netlist at $SIGNOFF_NETLIST; `obelta bench gmcore ac` and
`obelta bench gmcell ac` run the same code with a header of their own. With a well file it
first adds the junctions of the layout's n-wells to its copy of the netlist.
"""

from __future__ import annotations

import sys
from pathlib import Path

from obelta import cs, ngspice, wells
from obelta.benchbase import BenchError, Mos, bias_context, command, devices_of
from obelta.corners import project_root

CELL = "gmcore"
TEMPLATE = "benches/gmcell/ac.sp.j2"
CELL_COPY = "cell_ac.spice"
# where the core's devices sit below the bench's instance, on gmcore itself or in the whole cell
INNER = {"gmcore": "", "gmcell": "xcore."}
FIGURES = [
    "tune_clamped", "vtune_v", "gm_tuned_us", "gm_ac_us", "phase_excess_deg", "phase_5meg_deg",
    "gm_ratio_5meg", "gm_peak_ratio", "cm_gain", "idd_ua", "sat_min_v",
]


def figure_names(devices: list[Mos], well_nets: list[str] = ()) -> list[str]:
    """The figures, with the saturation margin of each device and the junction capacitance of
    the wells at each net at the operating point."""
    return (FIGURES + [device.figure for device in devices] + [well_figure(net) for net in sorted(well_nets)]
            + cs.figure_names())


def well_figure(net: str) -> str:
    return f"well_{net.lower()}_ff"


def prepare(netlist: Path, well_file: Path | None, cell: str = CELL) -> tuple[str, list[Mos], dict[str, str], list]:
    """The netlist's text, with the well junctions where a well file is given, the signal
    devices of the core as drawn, per net of a well the expression of its junctions'
    capacitance in fF, and the C_S parts as (figure, expression) for the deck. On the whole
    cell the core is its instance XCORE."""
    netlist = Path(netlist)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise BenchError(f"netlist {netlist}: {error.strerror}") from error
    devices = devices_of(text, netlist, CELL)
    try:
        # on the cell as given, before the junctions join it
        budget = cs.plan(text, CELL)
    except cs.BudgetError as error:
        raise BenchError(f"netlist {netlist}: C_S parts: {error}") from error
    capacitance = {}
    if well_file is not None:
        text = wells.apply(text, netlist, well_file)
        for net, names in wells.by_net(wells.junctions(text, cell)).items():
            terms = [f"@d.xdut.{name.lower()}.{diode}[cd]" for name in names for diode in wells.CAPACITORS]
            capacitance[well_figure(net)] = f"({' + '.join(terms)}) * 1e15"
    names = {net: well_figure(net) for net in (*cs.SIDES, cs.MIDPOINT) if well_figure(net) in capacitance}
    parts = cs.deck_lines(budget, names)
    if cell != CELL:
        parts = [(name, expression.replace("@n.xdut.", f"@n.xdut.{INNER[cell]}")) for name, expression in parts]
    return text, devices, capacitance, parts


def run(netlist: Path, header: Path, run_dir: Path, sizing: dict, well_file: Path | None = None,
        cell: str = CELL) -> dict[str, float]:
    """Run the ac deck on a copy of the netlist in run_dir and return its figures."""
    header, run_dir = Path(header).resolve(), Path(run_dir)
    if cell not in INNER:
        raise BenchError(f"the ac bench runs on {sorted(INNER)}, not {cell!r}")
    if not header.is_file():
        raise ngspice.NgspiceError(f"no header {header}")
    text, devices, capacitance, parts = prepare(netlist, well_file, cell)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / CELL_COPY).write_text(text)
    deck = ngspice.render(project_root() / TEMPLATE, {
        "cell": cell, "header": str(header), "netlist": CELL_COPY, "devices": devices, "wells": capacitance,
        "parts": parts, "inner": INNER[cell], **bias_context(sizing),
    }, run_dir)
    return ngspice.run(deck, FIGURES + [device.figure for device in devices] + sorted(capacitance) + cs.figure_names())


def print_figures(figures: dict[str, float], stream=sys.stdout) -> None:
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream)


def main(argv: list[str] | None = None) -> int:
    return command(run, print_figures, (ngspice.NgspiceError, wells.WellError), argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
