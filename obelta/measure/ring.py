"""Figures of the ring bench: two gm cells as the integrators of a biquad, whose output common
modes only each cell's CMFB holds, with the supply ramped from 0 V and the four outputs held at
VDD through the ramp in one run and at VSS in the other, then let go. A run's settling time runs from the
supply's last arrival at its final value until both common modes stay within BAND_MV of VCM, or
reads the record's whole length after the arrival where they never do. Its peak is the largest
distance of either common mode from VCM over the record's last PEAK_WINDOW, which a sustained
oscillation keeps large.
"""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from obelta.measure import Measurement, MeasureError, post, read_record
from obelta.measure import arrival as final_arrival
from obelta.measure import settling as measure_settling

RECORD = "ring_{name}.txt"
COLUMNS = ["vocm_a", "vocm_b", "supply"]
VCM_V = 1.2
RAMP = 10e-6
STOP = 60e-6
# largest time step of both transients
STEP = 2e-9
BAND_MV = 50.0
PEAK_WINDOW = 20e-6
# a ramp from 0 V starts under this fraction of the final supply
SUPPLY_DISCHARGED = 0.01


@dataclass(frozen=True)
class Run:
    name: str
    # 1 holds the outputs at VDD through the ramp, 0 at VSS
    charged: int

    @property
    def record(self) -> str:
        return RECORD.format(name=self.name)

    @property
    def settle_figure(self) -> str:
        return f"ring_settle_{self.name}_us"

    @property
    def peak_figure(self) -> str:
        return f"ring_vocm_peak_{self.name}_mv"

    def describe(self) -> str:
        return "VDD" if self.charged else "VSS"


RUNS = (Run("vdd", 1), Run("vss", 0))
FIGURES = (["ring_settle_us"] + [run.settle_figure for run in RUNS]
           + ["ring_vocm_peak_mv"] + [run.peak_figure for run in RUNS])
RECORDS = [run.record for run in RUNS]
# the maximum step leaves at least this many points in a whole record
LEAST_ROWS = int(round(STOP / STEP))


def arrival(time: np.ndarray, supply: np.ndarray) -> int:
    """The index from which the supply holds its final value, which must start from 0 V and leave
    the record's whole length after the ramp."""
    if time[-1] < STOP * (1 - 1e-6):
        raise MeasureError(f"the record ends at {time[-1] * 1e6:.4g} us, before the stop time of {STOP * 1e6:g} us")
    index = final_arrival(time, supply)
    final = supply[-1]
    if supply[0] > final * SUPPLY_DISCHARGED:
        raise MeasureError(f"the supply starts at {supply[0]:g} V, not from 0 V")
    after = time[-1] - time[index]
    if after < (STOP - RAMP) * (1 - 1e-6):
        raise MeasureError(f"the supply reaches its final {final:g} V only {after * 1e6:.4g} us before the record's end,"
                           f" {(STOP - RAMP) * 1e6:g} us after the {RAMP * 1e6:g} us ramp are needed")
    return index


def settling(time: np.ndarray, commons: list[np.ndarray], start: int) -> tuple[float, bool]:
    """Seconds from time[start] until every common mode stays within BAND_MV of VCM, and whether
    they do so within the record; the record's length after time[start] where they do not."""
    deviation = np.max([np.abs(common - VCM_V) * 1e3 - BAND_MV for common in commons], axis=0)
    return measure_settling(time, deviation, start)


def peak(time: np.ndarray, commons: list[np.ndarray]) -> float:
    """The largest distance in mV of any common mode from VCM over the record's last PEAK_WINDOW."""
    window = time >= time[-1] - PEAK_WINDOW
    return float(max(np.max(np.abs(common[window] - VCM_V)) for common in commons) * 1e3)


def measure(folder: str | Path) -> Measurement:
    folder = Path(folder)
    figures, notes = {}, []
    for run in RUNS:
        path = folder / run.record
        record = read_record(path, COLUMNS, "time", least_rows=LEAST_ROWS)
        time = record["scale"]
        commons = [record["vocm_a"], record["vocm_b"]]
        try:
            start = arrival(time, record["supply"])
        except MeasureError as error:
            raise MeasureError(f"record {path}: {error}") from error

        seconds, settled = settling(time, commons, start)
        figures[run.settle_figure] = seconds * 1e6
        figures[run.peak_figure] = peak(time, commons)
        if not settled:
            notes.append(f"with the outputs let go from {run.describe()}, the common modes are not within"
                         f" {BAND_MV:g} mV of VCM at the end of the record, so {run.settle_figure} reads the"
                         f" record's {seconds * 1e6:.4g} us after the supply's arrival")
        if figures[run.peak_figure] > BAND_MV:
            notes.append(f"with the outputs let go from {run.describe()}, a common mode is"
                         f" {figures[run.peak_figure]:.4g} mV from VCM within the last"
                         f" {PEAK_WINDOW * 1e6:g} us of the record")

    figures["ring_settle_us"] = max(figures[run.settle_figure] for run in RUNS)
    figures["ring_vocm_peak_mv"] = max(figures[run.peak_figure] for run in RUNS)
    return Measurement({name: figures[name] for name in FIGURES}, notes)


def main(argv: list[str] | None = None) -> int:
    return post(measure, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
