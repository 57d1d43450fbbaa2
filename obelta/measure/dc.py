"""Figures of the dc bench from its two records: the tuning sweeps at vid = +-5 mV, and the
transfer of the sense current over vid at the tuned VTUNE.

gm_min_us and gm_max_us are Gm at VTUNE 0.8 and 2.0 V. tuning_slope_us_per_v is the least
slope of Gm over any 0.1 V span of the sweep, ten of its steps, so that the solver's rounding
in a single 10 mV step cannot pass for a flat spot. idd_ua is the largest supply current of
both sweeps. vtg_at_vtune_low_v and vtg_at_vtune_high_v are MT's gate, the translator's
output, at VTUNE 0.8 and 2.0 V, so that its distance from the rails can be read.
gm_at_fixed_vtune_us is Gm at VTUNE 1.4 V, which shows how Gm moves with the supply at one
control voltage.

offset_mv is the differential input vid = V(INP) - V(INN) at which the sense current is zero.
A source of +3 mV in series with INP, which raises the cell's vid by 3 mV, thus reads -3 mV.
lin_range_mv is the largest excursion from that null, the same on both sides, over which the
sense current stays within 1% of the line through the null with the transfer's slope there.
Points within 10 mV of the null are not judged, because a relative error is undefined there.
A side that stays within 1% up to the end of the sweep counts to the end, and one already
beyond 1% at its first judged point counts 10 mV.
"""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

from obelta.measure import Measurement, MeasureError, check_sweep, post, read_outward, read_record

TUNING_RECORD = "dc_tuning.txt"
TRANSFER_RECORDS = ("dc_transfer_low.txt", "dc_transfer_high.txt")
TUNE_LOW, TUNE_HIGH, TUNE_STEP = 0.8, 2.0, 0.01
FIXED_VTUNE = 1.4
TRANSFER_SPAN, TRANSFER_STEP = 0.7, 0.002
SLOPE_SPAN = 0.1
# the slope at the null from the transfer 5 mV either side of it
SLOPE_HALF_WIDTH = 0.005
LINEAR_FROM = 0.010
LINEAR_TOLERANCE = 0.01
FIGURES = ["gm_min_us", "gm_max_us", "gm_at_fixed_vtune_us", "tuning_slope_us_per_v", "idd_ua", "vtg_at_vtune_low_v",
           "vtg_at_vtune_high_v", "offset_mv", "lin_range_mv"]
RECORDS = [TUNING_RECORD, *TRANSFER_RECORDS]


def tuning(vtune: np.ndarray, gm: np.ndarray, idd: list[np.ndarray]) -> dict[str, float]:
    """Gm at both ends and at FIXED_VTUNE, the least slope over SLOPE_SPAN and the largest supply current."""
    vtune, gm = np.asarray(vtune, dtype=float), np.asarray(gm, dtype=float)
    span = int(round(SLOPE_SPAN / TUNE_STEP))
    if len(vtune) <= span or len(gm) != len(vtune):
        raise MeasureError(f"the tuning sweep has {len(vtune)} points, more than {span} are needed")
    slopes = (gm[span:] - gm[:-span]) / (vtune[span:] - vtune[:-span])
    return {
        "gm_min_us": float(gm[0]) * 1e6,
        "gm_max_us": float(gm[-1]) * 1e6,
        "gm_at_fixed_vtune_us": float(np.interp(FIXED_VTUNE, vtune, gm)) * 1e6,
        "tuning_slope_us_per_v": float(np.min(slopes)) * 1e6,
        "idd_ua": max(float(np.max(current)) for current in idd) * 1e6,
    }


def null(vid: np.ndarray, current: np.ndarray) -> float:
    """The one vid at which the current rises through zero."""
    rising = np.flatnonzero((current[:-1] < 0) & (current[1:] >= 0))
    falling = np.flatnonzero((current[:-1] >= 0) & (current[1:] < 0))
    if len(rising) != 1 or len(falling):
        raise MeasureError(f"the sense current rises through zero {len(rising)} times and falls through it"
                           f" {len(falling)} times over vid {vid[0]:g} to {vid[-1]:g} V, not once")
    k = rising[0]
    return float(vid[k] + (0 - current[k]) * (vid[k + 1] - vid[k]) / (current[k + 1] - current[k]))


def _side_range(distance: np.ndarray, error: np.ndarray) -> float:
    """How far from the null the relative error stays within tolerance, on one side."""
    outside = np.flatnonzero(np.abs(error) > LINEAR_TOLERANCE)
    if len(outside) == 0:
        return float(distance[-1])
    k = outside[0]
    if k == 0:
        return LINEAR_FROM
    inside, beyond = abs(error[k - 1]), abs(error[k])
    return float(distance[k - 1] + (LINEAR_TOLERANCE - inside) / (beyond - inside) * (distance[k] - distance[k - 1]))


def transfer(vid: np.ndarray, current: np.ndarray) -> dict[str, float]:
    vid, current = np.asarray(vid, dtype=float), np.asarray(current, dtype=float)
    x0 = null(vid, current)
    low, high = x0 - SLOPE_HALF_WIDTH, x0 + SLOPE_HALF_WIDTH
    if low < vid[0] or high > vid[-1]:
        raise MeasureError(f"the null at {x0 * 1e3:.4g} mV is too near the end of the sweep for its slope")
    slope = (np.interp(high, vid, current) - np.interp(low, vid, current)) / (high - low)
    if slope <= 0:
        raise MeasureError(f"the transfer's slope at the null is {slope:.4g} S, not positive")

    ranges = []
    for side in (vid < x0 - LINEAR_FROM, vid > x0 + LINEAR_FROM):
        distance = np.abs(vid[side] - x0)
        if len(distance) == 0:
            raise MeasureError(f"the sweep holds no point {LINEAR_FROM * 1e3:g} mV or more from the null on one side")
        order = np.argsort(distance)
        line = slope * (vid[side] - x0)
        error = (current[side] - line) / line
        ranges.append(_side_range(distance[order], error[order]))
    return {"offset_mv": x0 * 1e3, "lin_range_mv": min(ranges) * 1e3}


def measure(folder: str | Path) -> Measurement:
    folder = Path(folder)
    path = folder / TUNING_RECORD
    swept = read_record(path, ["tune_gm", "tune_idd_up", "tune_idd_down", "tune_vtg"], "v-sweep")
    check_sweep(path, swept["scale"], TUNE_LOW, TUNE_HIGH, TUNE_STEP)
    figures = tuning(swept["scale"], swept["tune_gm"], [swept["tune_idd_up"], swept["tune_idd_down"]])
    figures.update(vtg_at_vtune_low_v=float(swept["tune_vtg"][0]), vtg_at_vtune_high_v=float(swept["tune_vtg"][-1]))

    swept = read_outward(folder, TRANSFER_RECORDS, ["sense"], TRANSFER_SPAN, TRANSFER_STEP)
    figures.update(transfer(swept["scale"], swept["sense"]))
    return Measurement(figures)


def main(argv: list[str] | None = None) -> int:
    return post(measure, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
