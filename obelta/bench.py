"""Run one bench of a cell at a set of corners and collect its figures.

gmcore's benches are modules beside this one (obelta.ac, obelta.loop) that render and read
their own decks, as signoff runs them as commands. The gm cell's benches are decks that signoff
runs with a post script (obelta.gmcell, obelta.measure). Here each corner gets its own folder
build/bench/CELL/BENCH/CORNER/ with a copy of the cell netlist and a corner header like
signoff's, and the runs go to a pool of workers, one ngspice process of one thread each.
"""

from __future__ import annotations

import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from tqdm import tqdm

from obelta import ac, cmloop, gmcell, loop, ngspice, wells
from obelta import corners as corner_table
from obelta.benchbase import BenchError, Mos, devices_of, load_sizing, write_header
from obelta.corners import Corner
from obelta.measure import MeasureError

FAMILIES = {"gmcore": "gmcell", "gmcell": "gmcell"}
CROSSINGS = "benches/{family}/crossings.toml"
RUN_ROOT = "build/bench"
NETLIST_COPY = "cell.spice"
GDS = "build/gds/{cell}.gds"
HEADER_COPY = "header.spice"
BENCHES = {"ac": ac, "loop": loop, "cmloop": cmloop}
CELL_BENCHES = {"gmcore": ("ac", "loop"), "gmcell": tuple(gmcell.MEASURES) + tuple(BENCHES)}
# the errors a bench run may end in, each of them the run's failure rather than the command's
RUN_ERRORS = (BenchError, loop.LoopError, wells.WellError, ngspice.NgspiceError, MeasureError, OSError)


@dataclass
class Result:
    corner: Corner
    folder: Path
    figures: dict[str, float] = field(default_factory=dict)
    error: str | None = None
    notes: list[str] = field(default_factory=list)


def signal_devices(path: Path, cell: str) -> list[Mos]:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"netlist {path}: {error.strerror}") from error
    return devices_of(text, path, cell)


def expected_figures(bench: str, devices: list[Mos], well_nets: list[str] = ()) -> list[str]:
    if bench in gmcell.MEASURES:
        return gmcell.figure_names(bench)
    module = BENCHES[bench]
    return module.figure_names(devices, well_nets) if module is ac else module.figure_names()


def least_saturated(figures: dict[str, float], devices: list[Mos]) -> tuple[str, float]:
    margins = {device.name: figures[device.figure] for device in devices if device.figure in figures}
    if not margins:
        raise BenchError("no saturation margin among the figures")
    return ngspice.worst(margins, "min")


def bench_template(cell: str, bench: str) -> Path:
    if cell not in FAMILIES:
        raise BenchError(f"unknown cell {cell!r}, known cells {sorted(FAMILIES)}")
    folder = corner_table.project_root() / "benches" / FAMILIES[cell]
    template = folder / f"{bench}.sp.j2"
    if bench not in CELL_BENCHES[cell] or not template.is_file():
        known = sorted(name for name in CELL_BENCHES[cell] if (folder / f"{name}.sp.j2").is_file())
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


def well_file(cell: str, netlist: str | Path | None, given: str | Path | None, none: bool) -> Path | None:
    """The well file whose junctions a run adds: the one given, or on a netlist other than the
    cell's schematic the one beside the cell's GDS; none on the schematic or when asked for none.
    The gm cell has no layout yet, so none of its runs takes one."""
    if cell == gmcell.CELL:
        if given is not None:
            raise BenchError(f"{cell} has no layout and so no well file, --wells does not apply")
        return None
    if none:
        if given is not None:
            raise BenchError("--wells and --no-wells exclude each other")
        return None
    if given is not None:
        return Path(given)
    root = corner_table.project_root()
    schematic = root / "cells" / f"{cell}.spice"
    if netlist is None or Path(netlist).resolve() == schematic.resolve():
        return None
    return wells.well_path(root / GDS.format(cell=cell))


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


def _run(bench: str, result: Result, sizing: dict, well_file: Path | None, expected: list[str], cell: str) -> Result:
    folder = result.folder
    try:
        if bench in gmcell.MEASURES:
            found = gmcell.run(bench, folder / NETLIST_COPY, folder / HEADER_COPY, folder)
            result.figures, result.notes = found.figures, found.notes
        else:
            result.figures = BENCHES[bench].run(folder / NETLIST_COPY, folder / HEADER_COPY, folder, sizing, well_file,
                                                cell=cell)
    except RUN_ERRORS as error:
        message = str(error)
        result.error = message if str(folder) in message else f"{folder}: {message}"
        log = folder / "run.log"
        if log.is_file():
            result.figures = _printed(log.read_text(errors="replace"), expected)
    return result


def run_bench(cell: str, bench: str, corners: list[Corner], netlist: Path | None = None,
              sizing_path: str | Path | None = None, workers: int = 4, progress=None,
              well_file: Path | None = None) -> tuple[list[str], list[Mos], list[Result]]:
    """Run the bench at each corner, with the well junctions of well_file where it is given;
    returns the figure names, the devices and the results. The gm cell's deck benches take
    neither a sizing nor a well file, and judge no devices; its ac and loop benches take the
    sizing for the core's tuning step and judge the core's devices."""
    bench_template(cell, bench)
    root = corner_table.project_root()
    netlist = Path(netlist) if netlist is not None else root / "cells" / f"{cell}.spice"
    if not netlist.is_file():
        raise BenchError(f"no netlist {netlist}")
    deck_bench = bench in gmcell.MEASURES
    if deck_bench and sizing_path is not None:
        raise BenchError(f"{cell}'s {bench} bench reads no sizing, --sizing does not apply")
    if cell == gmcell.CELL and well_file is not None:
        raise BenchError(f"{cell} has no layout and so no well file")
    sizing = None if deck_bench else load_sizing(sizing_path)
    text = netlist.read_text()
    devices = [] if deck_bench else devices_of(text, netlist, ac.CELL)
    well_nets = []
    if well_file is not None:
        # the well file and its GDS are checked once here, so that a bad one is the command's error
        try:
            found = wells.read(well_file)
            wells.check_gds(found)
            wells.add_junctions(text, netlist, found)
            well_nets = sorted({well.net for well in found.wells})
        except wells.WellError as error:
            raise BenchError(str(error)) from error
    expected = expected_figures(bench, devices, well_nets)

    # Each run simulates its own copy of the netlist, so that a netlist written again while
    # runs are out cannot change the cell between corners or within one run.
    results = []
    for corner in corners:
        folder = root / RUN_ROOT / cell / bench / corner.name
        try:
            folder.mkdir(parents=True, exist_ok=True)
            (folder / NETLIST_COPY).write_text(text)
            write_header(folder / HEADER_COPY, corner)
        except OSError as error:
            raise BenchError(f"corner {corner.name}: cannot write the run's folder: {error}") from error
        results.append(Result(corner, folder))

    done = 0
    if progress:
        progress(done, len(results))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(_run, bench, result, sizing, well_file, expected, cell) for result in results]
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
    saturation = bench == "ac"
    if bench in gmcell.MEASURES:
        names = gmcell.figure_names(bench)
    else:
        names = ac.FIGURES if saturation else BENCHES[bench].figure_names()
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
    """A row per corner; each figure a plain decimal that any CSV reader takes as a number."""
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner"] + expected + ["error"])
        for result in results:
            values = [repr(float(result.figures[name])) if name in result.figures else "" for name in expected]
            writer.writerow([result.corner.name] + values + [result.error or ""])


def progress_line(done: int, total: int, stream=None) -> None:
    """A whole line per finished run on stream (default sys.stderr), nothing before the first."""
    if not 0 <= done <= total:
        raise ValueError(f"progress of {done} runs out of {total}")
    if done:
        stream = sys.stderr if stream is None else stream
        stream.write(f"{done}/{total} runs done\n")
        stream.flush()


class RunProgress:
    """run_bench's progress callback: a tqdm bar when stream (default sys.stderr) is a terminal,
    otherwise progress_line. The bar is closed by the call that reports the last run."""

    def __init__(self, stream=None):
        self.stream = stream
        self.bar = None

    def __call__(self, done: int, total: int) -> None:
        stream = sys.stderr if self.stream is None else self.stream
        if not stream.isatty():
            progress_line(done, total, stream)
            return
        if not 0 <= done <= total:
            raise ValueError(f"progress of {done} runs out of {total}")

        if self.bar is None:
            self.bar = tqdm(total=total, file=stream, unit="run", desc="runs")
        self.bar.update(done - self.bar.n)
        if done == total:
            self.bar.close()
            self.bar = None
