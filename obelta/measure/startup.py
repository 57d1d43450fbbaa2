"""Figures of the startup bench from its records: the operating point at the final supply, and
the supply current and voltage of a 10 us and a 10 ms ramp from discharged nodes.

For each ramp, the time runs from the first point at which VDD has reached its final value to
the point after which the supply current stays within 10% of the operating point's current,
with the entry into that band interpolated between points. startup_us is the worse of the two.
A current still outside the band at the end of the record reads the record's whole length
after the ramp, which fails the row, and so does an operating point under FLOOR_UA, which is
a dead reference rather than a bias: in both cases a note says so.
"""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

from obelta.measure import Measurement, MeasureError, post, read_record

OP_RECORD = "startup_op.txt"
RAMP_RECORD = "startup_{name}.txt"
# ramp name, ramp time and the largest time step of its transient
RAMPS = (("fast", 10e-6, 0.1e-6), ("slow", 10e-3, 1e-6))
RECORD_AFTER = 50e-6
BAND = 0.10
# a fifth of the cell's 50 uA, far above the leakage and start-up branch of a dead reference
FLOOR_UA = 10.0
# VDD counts as final within this fraction of its last value
SUPPLY_SETTLED = 1e-6
FIGURES = ["startup_us", "startup_fast_us", "startup_slow_us", "idd_op_ua"]
RECORDS = [OP_RECORD] + [RAMP_RECORD.format(name=name) for name, _, _ in RAMPS]


def settling(time: np.ndarray, current: np.ndarray, supply: np.ndarray, target: float) -> tuple[float, bool]:
    """Seconds from the supply's arrival at its final value until the current stays within BAND
    of target, and whether it does so within the record; the record's length after the
    arrival where it does not."""
    time, current, supply = (np.asarray(x, dtype=float) for x in (time, current, supply))
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the time does not rise from point to point")
    final = supply[-1]
    if final <= 0:
        raise MeasureError(f"the supply ends at {final:g} V")
    arrived = np.flatnonzero(supply >= final * (1 - SUPPLY_SETTLED))[0]
    start = time[arrived]
    if time[-1] - start < RECORD_AFTER * (1 - 1e-6):
        raise MeasureError(f"the record ends {(time[-1] - start) * 1e6:.4g} us after the supply settles,"
                           f" {RECORD_AFTER * 1e6:g} us are needed")

    after, current = time[arrived:], current[arrived:]
    deviation = np.abs(current - target) - BAND * abs(target)
    outside = np.flatnonzero(deviation > 0)
    if len(outside) == 0:
        return 0.0, True
    k = outside[-1]
    if k == len(after) - 1:
        return float(after[-1] - start), False
    entry = after[k] + deviation[k] / (deviation[k] - deviation[k + 1]) * (after[k + 1] - after[k])
    return float(entry - start), True


def operating_current(folder: Path) -> float:
    path = folder / OP_RECORD
    found = read_record(path, ["idd_op"], None, least_rows=1)
    if len(found["idd_op"]) != 1:
        raise MeasureError(f"record {path}: {len(found['idd_op'])} rows, an operating point has 1")
    return float(found["idd_op"][0])


def measure(folder: str | Path) -> Measurement:
    folder = Path(folder)
    idd_op = operating_current(folder)
    figures, notes = {}, []
    for name, ramp, _ in RAMPS:
        path = folder / RAMP_RECORD.format(name=name)
        record = read_record(path, ["idd", "supply"], "time")
        try:
            seconds, settled = settling(record["scale"], record["idd"], record["supply"], idd_op)
        except MeasureError as error:
            raise MeasureError(f"record {path}: {error}") from error
        figures[f"startup_{name}_us"] = seconds * 1e6
        if not settled:
            notes.append(f"the supply current of the {ramp * 1e6:g} us ramp is not within {BAND:.0%} of"
                         f" {idd_op * 1e6:.4g} uA at the end of the record, so startup_{name}_us reads the"
                         f" record's {seconds * 1e6:.4g} us after the ramp")

    figures["startup_us"] = max(figures[f"startup_{name}_us"] for name, _, _ in RAMPS)
    figures["idd_op_ua"] = idd_op * 1e6
    if idd_op * 1e6 < FLOOR_UA:
        figures["startup_us"] = RECORD_AFTER * 1e6
        notes.append(f"the operating point draws {idd_op * 1e6:.4g} uA, under the {FLOOR_UA:g} uA of a live bias,"
                     f" so startup_us reads the record's {RECORD_AFTER * 1e6:g} us after the ramp")
    return Measurement({name: figures[name] for name in FIGURES}, notes)


def main(argv: list[str] | None = None) -> int:
    return post(measure, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
