"""Figures of the startup bench from its records: the operating point at the final supply, the
supply current, supply and output common mode of four ramps from discharged nodes (10 us,
100 us, 1 ms and 10 ms), and of a brown-out from the live operating point to 1.6 V and back.

For each record, the time runs from the point at which VDD last reaches its final value to the
point after which the supply current stays within 10% of the operating point's current, with
the entry into that band interpolated between points. startup_us, the specification's figure,
is the worse of the 10 us and the 10 ms ramp. A current still outside the band at the end of a
record reads the record's whole length after the supply's arrival, and an operating point under
FLOOR_UA, a dead reference rather than a bias, makes startup_us read RECORD_AFTER; a note says
so in both cases. startup_vocm_mv is the largest distance of the output common mode from VCM at
the end of any record.
"""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from obelta.measure import Measurement, MeasureError, arrival, post, read_record
from obelta.measure import settling as measure_settling

OP_RECORD = "startup_op.txt"
RAMP_RECORD = "startup_{name}.txt"
COLUMNS = ["idd", "supply", "vocm"]
RECORD_AFTER = 50e-6
VCM_V = 1.2
BAND = 0.10
VOCM_BAND_MV = 50.0
# a fifth of the cell's 50 uA, far above the leakage and start-up branch of a dead reference
FLOOR_UA = 10.0
# the brown-out: the supply holds its final value, falls to LOW_V, holds there and rises again
BROWNOUT_START, BROWNOUT_FALL, BROWNOUT_HOLD, BROWNOUT_RISE = 5e-6, 10e-6, 20e-6, 10e-6
BROWNOUT_LOW_V = 1.6
SPECIFICATION_RAMPS = ("10us", "10ms")


@dataclass(frozen=True)
class Ramp:
    name: str
    # ramp time from 0 V, or 0 for the brown-out, which starts at the final supply
    time: float
    # largest time step of the transient
    step: float

    @property
    def brownout(self) -> bool:
        return self.time == 0

    @property
    def stop(self) -> float:
        if self.brownout:
            return BROWNOUT_START + BROWNOUT_FALL + BROWNOUT_HOLD + BROWNOUT_RISE + RECORD_AFTER
        return self.time + RECORD_AFTER

    @property
    def record(self) -> str:
        return RAMP_RECORD.format(name=self.name)

    @property
    def figure(self) -> str:
        return f"startup_{self.name}_us"

    def describe(self) -> str:
        if self.brownout:
            return f"brown-out to {BROWNOUT_LOW_V:g} V"
        return f"{self.time * 1e6:g} us ramp"


RAMPS = (Ramp("10us", 10e-6, 0.1e-6), Ramp("100us", 100e-6, 0.2e-6), Ramp("1ms", 1e-3, 1e-6),
         Ramp("10ms", 10e-3, 1e-6), Ramp("brownout", 0.0, 0.1e-6))
FIGURES = ["startup_us"] + [ramp.figure for ramp in RAMPS] + ["startup_vocm_mv", "idd_op_ua"]
RECORDS = [OP_RECORD] + [ramp.record for ramp in RAMPS]


def settling(time: np.ndarray, current: np.ndarray, supply: np.ndarray, target: float) -> tuple[float, bool]:
    """Seconds from the supply's last arrival at its final value until the current stays within
    BAND of target, and whether it does so within the record; the record's length after the
    arrival where it does not."""
    time, current, supply = (np.asarray(x, dtype=float) for x in (time, current, supply))
    arrived = arrival(time, supply)
    if time[-1] - time[arrived] < RECORD_AFTER * (1 - 1e-6):
        raise MeasureError(f"the record ends {(time[-1] - time[arrived]) * 1e6:.4g} us after the supply settles,"
                           f" {RECORD_AFTER * 1e6:g} us are needed")
    return measure_settling(time, np.abs(current - target) - BAND * abs(target), arrived)


def check_supply(ramp: Ramp, supply: np.ndarray) -> None:
    """A ramp starts from a discharged supply, and the brown-out falls to its low supply."""
    final = supply[-1]
    if ramp.brownout:
        if abs(supply[0] - final) > final * 1e-3:
            raise MeasureError(f"the brown-out starts at {supply[0]:g} V, not at the final {final:g} V")
        if np.min(supply) > BROWNOUT_LOW_V * 1.01:
            raise MeasureError(f"the supply falls only to {np.min(supply):g} V, not to {BROWNOUT_LOW_V:g} V")
    elif supply[0] > final * 0.01:
        raise MeasureError(f"the ramp starts at {supply[0]:g} V, not from a discharged supply")


def operating_current(folder: Path) -> float:
    path = folder / OP_RECORD
    found = read_record(path, ["idd_op"], None, least_rows=1)
    if len(found["idd_op"]) != 1:
        raise MeasureError(f"record {path}: {len(found['idd_op'])} rows, an operating point has 1")
    return float(found["idd_op"][0])


def measure(folder: str | Path) -> Measurement:
    folder = Path(folder)
    idd_op = operating_current(folder)
    figures, notes, vocm_errors = {}, [], {}
    for ramp in RAMPS:
        path = folder / ramp.record
        record = read_record(path, COLUMNS, "time")
        try:
            check_supply(ramp, record["supply"])
            seconds, settled = settling(record["scale"], record["idd"], record["supply"], idd_op)
        except MeasureError as error:
            raise MeasureError(f"record {path}: {error}") from error
        figures[ramp.figure] = seconds * 1e6
        vocm_errors[ramp] = abs(record["vocm"][-1] - VCM_V) * 1e3
        if not settled:
            notes.append(f"the supply current of the {ramp.describe()} is not within {BAND:.0%} of"
                         f" {idd_op * 1e6:.4g} uA at the end of the record, so {ramp.figure} reads the"
                         f" record's {seconds * 1e6:.4g} us after the supply's arrival")

    figures["startup_us"] = max(figures[ramp.figure] for ramp in RAMPS if ramp.name in SPECIFICATION_RAMPS)
    worst = max(vocm_errors, key=vocm_errors.__getitem__)
    figures["startup_vocm_mv"] = vocm_errors[worst]
    if vocm_errors[worst] > VOCM_BAND_MV:
        notes.append(f"the output common mode ends {vocm_errors[worst]:.4g} mV from VCM after the {worst.describe()}")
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
