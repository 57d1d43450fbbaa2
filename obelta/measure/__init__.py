"""Figures of the gm cell's benches, computed with numpy from the records that their decks
write with wrdata (wr_singlescale and wr_vecnames: a header of names, the scale first).

Each bench's module runs as its post script under signoff (`python3 -m obelta.measure.dc`),
which starts in the project's root and finds the records in $SIGNOFF_DIR, and in process under
`obelta bench`. A record that is missing, garbled, too short, not finite or without the
expected columns raises MeasureError, and the post script then exits non-zero.
"""

from __future__ import annotations

import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from obelta import ngspice

RUN_FOLDER = "SIGNOFF_DIR"


class MeasureError(ValueError):
    pass


@dataclass
class Measurement:
    figures: dict[str, float]
    notes: list[str] = field(default_factory=list)


def read_record(path: str | Path, names: list[str], scale: str | None, least_rows: int = 2) -> dict[str, np.ndarray]:
    """The columns of a wrdata record by name. The header must hold the scale (any name where
    scale is None) and then exactly names."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"record {path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise MeasureError(f"record {path}: not text") from error
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"record {path}: empty")

    header = lines[0][1]
    wanted = [scale] + list(names)
    if len(header) != len(wanted) or (scale is not None and header[0] != scale) or header[1:] != list(names):
        raise MeasureError(f"record {path}: columns {header}, expected {[scale or 'the scale'] + list(names)}")

    data = ngspice.record_rows(path, lines[1:], len(wanted), MeasureError, least_rows)
    columns = {name: data[:, index + 1] for index, name in enumerate(names)}
    columns["scale"] = data[:, 0]
    return columns


def check_sweep(path: str | Path, scale: np.ndarray, start: float, stop: float, step: float) -> None:
    """A swept scale must run from start to stop in steady steps of step."""
    points = int(round((stop - start) / step)) + 1
    if len(scale) != points:
        raise MeasureError(f"record {path}: {len(scale)} points, the sweep {start:g} to {stop:g} has {points}")
    if not np.allclose(scale, start + step * np.arange(points), rtol=0, atol=abs(step) * 1e-3):
        raise MeasureError(f"record {path}: the scale does not run from {start:g} to {stop:g} in steps of {step:g}")


def read_outward(folder: str | Path, records: tuple[str, str], names: list[str], span: float,
                 step: float) -> dict[str, np.ndarray]:
    """Two sweeps that start at 0 and run outward, to -span and to +span in steps of step, as one
    sweep from -span to +span. A sweep from its operating point at 0 keeps the far end's first
    solution from having to be found without one."""
    low_path, high_path = (Path(folder) / name for name in records)
    low = read_record(low_path, names, "v-sweep")
    check_sweep(low_path, low["scale"], 0.0, -span, -step)
    high = read_record(high_path, names, "v-sweep")
    check_sweep(high_path, high["scale"], 0.0, span, step)
    return {name: np.concatenate([low[name][:0:-1], high[name]]) for name in ["scale", *names]}


# VDD counts as final within this fraction of its last value
SUPPLY_SETTLED = 1e-6


def arrival(time: np.ndarray, supply: np.ndarray) -> int:
    """The index from which the supply holds its final value, its last value, to the record's end."""
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the time does not rise from point to point")
    final = supply[-1]
    if final <= 0:
        raise MeasureError(f"the supply ends at {final:g} V")
    below = np.flatnonzero(supply < final * (1 - SUPPLY_SETTLED))
    return int(below[-1]) + 1 if len(below) else 0


def settling(time: np.ndarray, deviation: np.ndarray, start: int) -> tuple[float, bool]:
    """Seconds from time[start] until deviation, positive outside its band, stays at or under 0,
    and whether it does so within the record; the record's length after time[start] where it
    does not. The last exit is interpolated between its two points."""
    after, deviation = time[start:], deviation[start:]
    outside = np.flatnonzero(deviation > 0)
    if len(outside) == 0:
        return 0.0, True
    k = outside[-1]
    if k == len(after) - 1:
        return float(after[-1] - after[0]), False
    entry = after[k] + deviation[k] / (deviation[k] - deviation[k + 1]) * (after[k + 1] - after[k])
    return float(entry - after[0]), True


def print_measurement(found: Measurement, stream=None) -> None:
    stream = sys.stdout if stream is None else stream
    for name, value in found.figures.items():
        print(f"{name} = {value:.6g}", file=stream)
    for note in found.notes:
        print(f"note: {note}", file=stream)


def post(measure, argv: list[str] | None = None) -> int:
    """The post script of a bench: measure the records in $SIGNOFF_DIR and print the figures."""
    if argv:
        print(f"error: no arguments are taken, {argv[0]!r} given", file=sys.stderr)
        return 2
    folder = os.environ.get(RUN_FOLDER)
    if not folder:
        print(f"error: {RUN_FOLDER} is not set; signoff sets it for a bench's post script", file=sys.stderr)
        return 2
    try:
        found = measure(Path(folder))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_measurement(found)
    return 0
