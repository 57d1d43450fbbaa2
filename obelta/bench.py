"""Run one bench of a cell at a set of corners and collect its figures.

A bench is a template benches/FAMILY/BENCH.sp.j2. Each corner gets its own folder
build/bench/CELL/BENCH/CORNER/ with a copy of the cell netlist and a deck rendered with the
corner's libraries and the sizing, and the decks run in a pool of workers, one ngspice process of
one thread each.
"""

from __future__ import annotations

import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from obelta import corners as corner_table
from obelta import ngspice
from obelta.corners import Corner
from obelta.extracted import NetlistError, cell_lines, net_of, numbered_lines, positional
from obelta.netlist import SizingError, check_groups, read_sizing

FAMILIES = {"gmcore": "gmcell"}
DEFAULT_SIZING = "designs/gmcell/sizing.toml"
CROSSINGS = "benches/{family}/crossings.toml"
RUN_ROOT = "build/bench"
NETLIST_COPY = "cell.spice"

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
PASSIVE_MODELS = ("rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim")
INSTANCE = re.compile(r"^[A-Za-z]\w*$")

AC_FIGURES = [
    "tune_clamped", "vtune_v", "gm_tuned_us", "gm_ac_us", "phase_excess_deg", "phase_5meg_deg",
    "gm_ratio_5meg", "gm_peak_ratio", "cm_gain", "idd_ua", "sat_min_v",
]
LOOP_FIGURES = [
    "tune_clamped", "vtune_v", "gm_tuned_us", "loop_dm_fu_mhz", "loop_dm_pm_deg", "loop_dm_gm_db",
    "loop_cm_fu_mhz", "loop_cm_pm_deg", "loop_cm_gm_db",
]
BENCHES = {"ac": AC_FIGURES, "loop": LOOP_FIGURES}
# benches that obelta.loop runs as signoff's command does, rather than a deck of ours alone
COMMANDS = ("loop",)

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


@dataclass
class Result:
    corner: Corner
    deck: Path  # the deck, or for a command bench the header it runs with
    figures: dict[str, float] = field(default_factory=dict)
    error: str | None = None


def _logical_lines(text: str, path: Path) -> list[tuple[int, str]]:
    try:
        return numbered_lines(text)
    except ValueError as error:
        raise BenchError(f"netlist {path}, {error}") from error


def signal_devices(path: Path, cell: str) -> list[Mos]:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"netlist {path}: {error.strerror}") from error
    return devices_of(text, path, cell)


def devices_of(text: str, path: Path, cell: str) -> list[Mos]:
    """MOS devices of the cell's subcircuit less shorted dummies and the tuning device.

    Works on the schematic netlist and on the extracted one, where a net may come in pieces
    NET__PIECE. A dummy has its four terminals on one net; the tuning device MT is the one whose
    drain and source are SP and SN.
    """
    devices: list[Mos] = []
    names: set[str] = set()
    try:
        walked = list(cell_lines(_logical_lines(text, path), cell))
    except NetlistError as error:
        raise BenchError(f"netlist {path}: {error}") from error
    for number, tokens, part in walked:
        if part != "body":
            continue
        line = " ".join(tokens)
        keyword = tokens[0].lower()
        where = f"netlist {path}, line {number}"
        if keyword.startswith("m"):
            raise BenchError(f"{where}: bare MOS {tokens[0]}, expected the kit's subcircuits: {line!r}")
        if not keyword.startswith("x"):
            continue

        try:
            nodes = positional(tokens)
        except ValueError as error:
            raise BenchError(f"{where}: {error}") from error
        if len(nodes) < 2:
            raise BenchError(f"{where}: instance without nets or model: {line!r}")
        model = nodes[-1].lower()
        nets = tuple(net_of(token) for token in nodes[:-1])
        if model in PASSIVE_MODELS:
            continue
        if model not in MOS_MODELS:
            raise BenchError(f"{where}: unknown subcircuit {nodes[-1]}, the saturation check cannot see inside it")
        if len(nets) != 4:
            raise BenchError(f"{where}: {model} needs four nets, not {len(nets)}: {line!r}")
        if not INSTANCE.match(tokens[0]):
            raise BenchError(f"{where}: instance name {tokens[0]!r} cannot name a figure")

        name = tokens[0].lower()
        if name in names:
            raise BenchError(f"{where}: instance {tokens[0]} given twice")
        names.add(name)
        drain, _, source, _ = nets
        if len(set(nets)) == 1 or {drain, source} == {"SP", "SN"}:
            continue
        devices.append(Mos(name, model, nets))

    if not devices:
        raise BenchError(f"netlist {path}: no MOS device of {cell} in the signal path")
    return devices


def with_well(text: str, path: Path, cell: str, farads: float) -> str:
    """The netlist with a capacitor of farads from SP and from SN to VSS inside the cell.

    The n-wells of MA and MA1 sit at SP and SN, and neither the device model nor the extraction
    has their junction to the substrate, so a run may add an estimate of it.
    """
    if not math.isfinite(farads) or farads <= 0:
        raise BenchError(f"well capacitance must be positive, not {farads!r}")
    lines = text.splitlines()
    start = end = None
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1].lower() == cell.lower():
            start = index
        elif start is not None and end is None and tokens and tokens[0].lower() == ".ends":
            end = index
    if start is None or end is None:
        raise BenchError(f"netlist {path}: no subcircuit {cell} to add the well to")

    pieces: dict[str, str] = {}
    ground = None
    for line in lines[start:end]:
        for token in line.split()[1:]:
            if "=" in token:
                break
            net = net_of(token)
            if net in ("SP", "SN"):
                pieces.setdefault(net, token)
            if net == "VSS" and ground is None:
                ground = token
    missing = sorted({"SP", "SN"} - set(pieces)) + ([] if ground else ["VSS"])
    if missing:
        raise BenchError(f"netlist {path}: no net {missing[0]} in {cell} for the well")
    added = [f"CWELL_{net} {pieces[net]} {ground} {farads:.6g}" for net in ("SP", "SN")]
    return "\n".join(lines[:end] + ["* n-well junction estimate, added by obelta bench"] + added + lines[end:]) + "\n"


def expected_figures(bench: str, devices: list[Mos]) -> list[str]:
    if bench in COMMANDS:
        from obelta import loop
        return loop.figure_names()
    return BENCHES[bench] + [device.figure for device in devices]


def least_saturated(figures: dict[str, float], devices: list[Mos]) -> tuple[str, float]:
    margins = {device.name: figures[device.figure] for device in devices if device.figure in figures}
    if not margins:
        raise BenchError("no saturation margin among the figures")
    return ngspice.worst(margins, "min")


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


def bench_template(cell: str, bench: str) -> Path:
    if cell not in FAMILIES:
        raise BenchError(f"unknown cell {cell!r}, known cells {sorted(FAMILIES)}")
    folder = corner_table.project_root() / "benches" / FAMILIES[cell]
    template = folder / f"{bench}.sp.j2"
    if bench not in BENCHES or not template.is_file():
        known = sorted(name for name in BENCHES if (folder / f"{name}.sp.j2").is_file())
        raise BenchError(f"unknown bench {bench!r} for {cell}, known benches {known}")
    return template


def select_corners(cell: str, names: list[str], crossings: bool) -> list[Corner]:
    path = CROSSINGS.format(family=FAMILIES[cell]) if crossings else corner_table.DEFAULT_LIMITS
    try:
        table = corner_table.load_corners(path)
    except (OSError, ValueError) as error:
        raise BenchError(str(error)) from error
    if not names:
        return table
    known = {item.name: item for item in table}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise BenchError(f"unknown corner {unknown[0]!r}, known corners {list(known)}")
    return [known[name] for name in dict.fromkeys(names)]


def context(cell: str, corner: Corner, netlist: Path, sizing: dict, devices: list[Mos]) -> dict:
    return {
        "cell": cell,
        "libraries": corner_table.library_lines(corner),
        "temp": corner.temp,
        "vdd": corner.vdd,
        "netlist": str(netlist),
        "core": sizing["core"],
        "translator": sizing["translator"],
        "bias": sizing["bias"],
        "mos": sizing["mos"],
        "devices": devices,
    }


def _printed(text: str, names: list[str]) -> dict[str, float]:
    """Figures that a failed run printed before it stopped, for the table only."""
    figures = {}
    for line in text.splitlines():
        match = ngspice.FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if math.isfinite(value):
                figures[match.group(1)] = value
    return figures


def _run(result: Result, expected: list[str]) -> Result:
    try:
        result.figures = ngspice.run(result.deck, expected)
    except ngspice.NgspiceError as error:
        result.error = str(error) if str(result.deck) in str(error) else f"{result.deck}: {error}"
        log = result.deck.parent / "run.log"
        if log.is_file():
            result.figures = _printed(log.read_text(errors="replace"), expected)
    return result


def _run_loop(result: Result, netlist: Path, sizing: dict) -> Result:
    from obelta import loop

    try:
        result.figures = loop.run(netlist, result.deck, result.deck.parent, sizing)
    except (loop.LoopError, BenchError, ngspice.NgspiceError, OSError) as error:
        result.error = f"{result.deck.parent}: {error}"
    return result


def run_bench(cell: str, bench: str, corners: list[Corner], netlist: Path | None = None,
              sizing_path: str | Path | None = None, workers: int = 4,
              progress=None, well_farads: float | None = None) -> tuple[list[str], list[Mos], list[Result]]:
    """Render and run the bench at each corner; returns the figure names, devices and results."""
    template = bench_template(cell, bench)
    root = corner_table.project_root()
    netlist = Path(netlist) if netlist is not None else root / "cells" / f"{cell}.spice"
    if not netlist.is_file():
        raise BenchError(f"no netlist {netlist}")
    sizing = load_sizing(sizing_path)
    text = netlist.read_text()
    devices = devices_of(text, netlist, cell)
    expected = expected_figures(bench, devices)
    if well_farads is not None:
        text = with_well(text, netlist, cell, well_farads)

    # Each run simulates its own copy of the netlist, so that a netlist written again while
    # runs are out cannot change the cell between corners or within one run.
    results = []
    for corner in corners:
        run_dir = root / RUN_ROOT / cell / bench / corner.name
        try:
            run_dir.mkdir(parents=True, exist_ok=True)
            (run_dir / NETLIST_COPY).write_text(text)
            if bench in COMMANDS:
                # the loop bench renders its deck itself; its header stands in for signoff's
                from obelta import loop
                deck = loop.write_header(run_dir / loop.HEADER_COPY, corner_table.library_lines(corner),
                                         corner.temp, corner.vdd)
            else:
                deck = ngspice.render(template, context(cell, corner, Path(NETLIST_COPY), sizing, devices), run_dir)
        except (ngspice.NgspiceError, OSError) as error:
            raise BenchError(f"corner {corner.name}: cannot write the deck: {error}") from error
        results.append(Result(corner, deck))

    done = 0
    if progress:
        progress(done, len(results))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        if bench in COMMANDS:
            futures = [pool.submit(_run_loop, result, result.deck.parent / NETLIST_COPY, sizing) for result in results]
        else:
            futures = [pool.submit(_run, result, expected) for result in results]
        for future in as_completed(futures):
            future.result()
            done += 1
            if progress:
                progress(done, len(results))
    return expected, devices, results


def _format(value: float | None) -> str:
    return "-" if value is None else f"{value:.4g}"


def table(results: list[Result], devices: list[Mos], bench: str) -> str:
    """A row per corner; a bench that prints saturation margins also names the least saturated
    device."""
    names = BENCHES[bench]
    saturation = bench not in COMMANDS
    header = ["corner", "run"] + names + (["least_saturated"] if saturation else [""])
    rows = [header]
    for result in results:
        least = "-" if saturation else ""
        if saturation and any(device.figure in result.figures for device in devices):
            least = least_saturated(result.figures, devices)[0]
        row = [result.corner.name, "FAIL" if result.error else "ok"]
        row += [_format(result.figures.get(name)) for name in names] + [least]
        rows.append(row)
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    lines = []
    for row in rows:
        cells = [row[0].ljust(widths[0]), row[1].ljust(widths[1])]
        cells += [cell.rjust(width) for cell, width in zip(row[2:-1], widths[2:-1])]
        cells.append(row[-1].ljust(widths[-1]))
        lines.append("  ".join(cells).rstrip())
    return "\n".join(lines)


def write_csv(path: str | Path, results: list[Result], expected: list[str]) -> None:
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner"] + expected + ["error"])
        for result in results:
            values = [repr(result.figures[name]) if name in result.figures else "" for name in expected]
            writer.writerow([result.corner.name] + values + [result.error or ""])


def progress_line(done: int, total: int) -> None:
    end = "\n" if done == total else ""
    sys.stderr.write(f"\r{done}/{total} runs done{end}")
    sys.stderr.flush()
