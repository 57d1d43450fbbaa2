"""Figures of the supply bench from its records: a DC sweep of VDD from 0 up to the corner's
supply and back down, and a kick of the output common mode at each of a set of held supplies.

A signal is alive where it lies within 10% of its own value at the top of the same sweep, and
vocm where it lies within 50 mV of VCM. The S_up_v and S_down_v figures are the least supplies
from which the signal stays alive up to the top, and a signal dead at the top reads one step
above it. A kick's drift is how far vocm ends from where it was just before the kick, and
kick_settled_from_v is the least held supply from which every kick at or above it returns.
"""

from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np

from obelta import ngspice
from obelta.measure import Measurement, MeasureError, check_sweep, post, read_record

UP_RECORD = "supply_up.txt"
DOWN_RECORD = "supply_down.txt"
KICK_RECORD = "supply_kick_{label}.txt"
FINAL_LABEL = "final"
SWEEP_COLUMNS = ["idd", "iref", "itail", "vcmfb", "vocm"]
KICK_COLUMNS = ["vocm", "vcmfb", "idd"]
SUPPLY_STEP = 0.01
KICK_SUPPLIES = (1.6, 1.7, 1.8, 1.9, 2.0, 2.1, 2.2, 2.4, 2.6)
# The kick comes 10 us after the operating point, because at some held supplies below the core's
# turn-on the operating point that ngspice finds is not yet where the cell settles.
KICK_AT = 10e-6
KICK_STOP = 20e-6
# vocm is read this long before the kick
KICK_LEAD = 0.1e-6
KICK_STOP_TOLERANCE = 1e-9
KICK_RETURN_MV = 5.0
# a final kick that does not return reads this far above the top supply
FINAL_MISS_V = 0.1
VCM_V = 1.2
ALIVE_BAND = 0.10
VOCM_BAND_V = 0.050
HYSTERESIS_NOTE_MV = SUPPLY_STEP / 2 * 1e3
# figure name and swept column
SIGNALS = (("ref", "iref"), ("tail", "itail"), ("vcmfb", "vcmfb"), ("vocm", "vocm"))
FIGURES = ["ref_up_v", "ref_down_v", "tail_up_v", "tail_down_v", "vcmfb_up_v", "vcmfb_down_v", "vocm_up_v",
           "vocm_down_v", "hysteresis_mv", "vocm_gap_mv", "idd_gap_ua", "kick_drift_mv", "kick_settled_from_v",
           "kick_vocm_err_mv"]


def kick_label(supply: float) -> str:
    """The label of a held supply in its kick record's name, 1.6 V as 1v60."""
    hundredths = round(supply * 100) if math.isfinite(supply) else 0
    if hundredths <= 0 or abs(supply * 100 - hundredths) > 1e-6:
        raise ValueError(f"a held supply must be a positive multiple of 10 mV, not {supply!r}")
    return f"{hundredths // 100}v{hundredths % 100:02d}"


RECORDS = [UP_RECORD, DOWN_RECORD, *(KICK_RECORD.format(label=kick_label(supply)) for supply in KICK_SUPPLIES),
           KICK_RECORD.format(label=FINAL_LABEL)]


def alive(column: str, values: np.ndarray, top_value: float) -> np.ndarray:
    """Where a swept signal is alive. A current or voltage that is zero at the top has no band
    and is alive nowhere, so that a dead branch cannot pass."""
    values = np.asarray(values, dtype=float)
    if column == "vocm":
        return np.abs(values - VCM_V) <= VOCM_BAND_V
    if top_value == 0:
        return np.zeros(len(values), dtype=bool)
    return np.abs(values - top_value) <= ALIVE_BAND * abs(top_value)


def alive_from(supply: np.ndarray, living: np.ndarray) -> float | None:
    """The least supply of a rising sweep from which the signal is alive at every point up to
    the top, None where it is dead at the top."""
    dead = np.flatnonzero(~np.asarray(living, dtype=bool))
    if len(dead) == 0:
        return float(supply[0])
    if dead[-1] == len(supply) - 1:
        return None
    return float(supply[dead[-1] + 1])


def read_sweeps(folder: Path) -> tuple[np.ndarray, dict[str, np.ndarray], dict[str, np.ndarray]]:
    """The supply grid and both sweeps' columns, the down sweep turned to rising order."""
    up_path, down_path = folder / UP_RECORD, folder / DOWN_RECORD
    up = read_record(up_path, SWEEP_COLUMNS, "v-sweep")
    top = float(up["scale"][-1])
    check_sweep(up_path, up["scale"], 0.0, top, SUPPLY_STEP)

    down = read_record(down_path, SWEEP_COLUMNS, "v-sweep")
    if abs(down["scale"][0] - top) > SUPPLY_STEP * 1e-3:
        raise MeasureError(f"record {down_path}: starts at {down['scale'][0]:g} V, not at the up sweep's top {top:g} V")
    check_sweep(down_path, down["scale"], top, 0.0, -SUPPLY_STEP)

    # the nominal grid, so that both sweeps read the same supplies
    supply = np.round(SUPPLY_STEP * np.arange(len(up["scale"])), 6)
    return supply, up, {name: down[name][::-1] for name in SWEEP_COLUMNS}


def sweep_figures(supply: np.ndarray, up: dict[str, np.ndarray], down: dict[str, np.ndarray]) -> Measurement:
    top = float(supply[-1])
    figures, notes, spread = {}, [], {}
    for name, column in SIGNALS:
        dead = []
        for sweep, values in (("up", up[column]), ("down", down[column])):
            volts = alive_from(supply, alive(column, values, values[-1]))
            if volts is None:
                volts = round(top + SUPPLY_STEP, 6)
                dead.append(f"{name}_{sweep}_v")
            figures[f"{name}_{sweep}_v"] = volts
        if dead:
            notes.append(f"{column} never comes alive up to the top supply of {top:g} V, so {' and '.join(dead)}"
                         f" {'reads' if len(dead) == 1 else 'read'} {top + SUPPLY_STEP:g} V")
        spread[name] = abs(figures[f"{name}_up_v"] - figures[f"{name}_down_v"]) * 1e3

    name, hysteresis = ngspice.worst(spread, "max")
    figures["hysteresis_mv"] = hysteresis
    if hysteresis > HYSTERESIS_NOTE_MV:
        notes.append(f"{dict(SIGNALS)[name]} is alive from {figures[f'{name}_up_v']:g} V going up and down to"
                     f" {figures[f'{name}_down_v']:g} V going down, a hysteresis of {hysteresis:.4g} mV")
    figures["vocm_gap_mv"] = float(np.max(np.abs(up["vocm"] - down["vocm"]))) * 1e3
    figures["idd_gap_ua"] = float(np.max(np.abs(up["idd"] - down["idd"]))) * 1e6
    return Measurement(figures, notes)


def kick_ends(time: np.ndarray, vocm: np.ndarray) -> tuple[float, float]:
    """vocm just before the kick and at the end of the record."""
    time, vocm = np.asarray(time, dtype=float), np.asarray(vocm, dtype=float)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the time does not rise from point to point")
    before = KICK_AT - KICK_LEAD
    if time[0] > before:
        raise MeasureError(f"the record starts at {time[0] * 1e6:.4g} us, after the {before * 1e6:g} us at which"
                           f" vocm before the kick is read")
    if abs(time[-1] - KICK_STOP) > KICK_STOP_TOLERANCE:
        raise MeasureError(f"the record ends at {time[-1] * 1e6:.6g} us, not at {KICK_STOP * 1e6:g} us")
    return float(np.interp(before, time, vocm)), float(vocm[-1])


def settled_from(drifts: dict[float, float], final_drift: float, top: float) -> float:
    """The least held supply from which the kick at every held supply and at the top returns
    within KICK_RETURN_MV."""
    if final_drift > KICK_RETURN_MV:
        return round(top + FINAL_MISS_V, 6)
    settled = top
    for supply in sorted(drifts, reverse=True):
        if drifts[supply] > KICK_RETURN_MV:
            break
        settled = supply
    return settled


def kick_drift(path: Path) -> tuple[float, float]:
    """How far vocm ends from where it was before the kick, in mV, and where it ends, in V."""
    record = read_record(path, KICK_COLUMNS, "time")
    try:
        before, end = kick_ends(record["scale"], record["vocm"])
    except MeasureError as error:
        raise MeasureError(f"record {path}: {error}") from error
    return abs(end - before) * 1e3, end


def kick_figures(folder: Path, top: float) -> Measurement:
    if top <= max(KICK_SUPPLIES):
        raise MeasureError(f"the top supply {top:g} V is not above the highest held supply {max(KICK_SUPPLIES):g} V")
    held = {supply: kick_drift(folder / KICK_RECORD.format(label=kick_label(supply)))[0] for supply in KICK_SUPPLIES}
    final_drift, final_end = kick_drift(folder / KICK_RECORD.format(label=FINAL_LABEL))

    notes = []
    named = {**{f"{supply:g} V": drift for supply, drift in held.items()}, f"the top supply of {top:g} V": final_drift}
    where, drift = ngspice.worst(named, "max")
    if drift > KICK_RETURN_MV:
        notes.append(f"the kick at {where} leaves vocm {drift:.4g} mV from where it was,"
                     f" more than {KICK_RETURN_MV:g} mV")
    settled = settled_from(held, final_drift, top)
    if final_drift > KICK_RETURN_MV:
        notes.append(f"the kick at the top supply does not return within {KICK_RETURN_MV:g} mV, so kick_settled_from_v"
                     f" reads {settled:g} V")
    figures = {"kick_drift_mv": drift, "kick_settled_from_v": settled, "kick_vocm_err_mv": abs(final_end - VCM_V) * 1e3}
    return Measurement(figures, notes)


def measure(folder: str | Path) -> Measurement:
    folder = Path(folder)
    supply, up, down = read_sweeps(folder)
    swept = sweep_figures(supply, up, down)
    kicked = kick_figures(folder, float(supply[-1]))
    figures = {**swept.figures, **kicked.figures}
    return Measurement({name: figures[name] for name in FIGURES}, swept.notes + kicked.notes)


def main(argv: list[str] | None = None) -> int:
    return post(measure, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
