"""The gm cell's dc, cm, startup, supply and ring benches as `obelta bench gmcell` runs them: the
deck of obelta.decks with a corner header and a copy of the cell netlist, ngspice in the run
folder, then the bench's measurement (obelta.measure) on the records the deck wrote."""

from __future__ import annotations

from pathlib import Path

from obelta import decks, ngspice
from obelta.benchbase import BenchError
from obelta.measure import Measurement, cm, dc, ring, startup, supply

CELL = decks.CELL
MEASURES = {"dc": dc, "cm": cm, "startup": startup, "supply": supply, "ring": ring}
TUNE_FIGURES = ["tune_clamped", "vtune_v", "gm_tuned_us"]
# the figures that ngspice prints itself, before the measurement's
PRINTED = {"dc": TUNE_FIGURES, "cm": TUNE_FIGURES, "startup": [], "supply": [], "ring": []}


def figure_names(bench: str) -> list[str]:
    return PRINTED[bench] + MEASURES[bench].FIGURES


def run(bench: str, netlist: Path, header: Path, run_dir: Path) -> Measurement:
    """Run the bench's deck in run_dir on netlist, a file in run_dir, and measure its records."""
    header, run_dir = Path(header).resolve(), Path(run_dir)
    if not header.is_file():
        raise ngspice.NgspiceError(f"no header {header}")
    # a record left by an earlier run must not stand in for one this run failed to write
    for name in MEASURES[bench].RECORDS:
        (run_dir / name).unlink(missing_ok=True)
    try:
        values = decks.context(bench, str(header), Path(netlist).name)
    except (OSError, ValueError) as error:
        raise BenchError(str(error)) from error
    deck = ngspice.render(decks.template(bench), values, run_dir)
    printed = ngspice.run(deck, PRINTED[bench])
    found = MEASURES[bench].measure(run_dir)
    return Measurement({**printed, **found.figures}, found.notes)
