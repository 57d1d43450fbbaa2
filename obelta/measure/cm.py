"""Figure of the cm bench: vocm_err_mv, the largest magnitude of (V(OUTP) + V(OUTN))/2 - VCM
over the sweep of vid into the standard load, from the record of the sweep."""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

from obelta.measure import Measurement, post, read_outward

RECORDS = ("cm_sweep_low.txt", "cm_sweep_high.txt")
SPAN, STEP = 0.175, 0.005
FIGURES = ["vocm_err_mv"]


def common_mode_error(outp: np.ndarray, outn: np.ndarray, vcm: np.ndarray) -> dict[str, float]:
    error = (np.asarray(outp, dtype=float) + np.asarray(outn, dtype=float)) / 2 - np.asarray(vcm, dtype=float)
    return {"vocm_err_mv": float(np.max(np.abs(error))) * 1e3}


def measure(folder: str | Path) -> Measurement:
    swept = read_outward(folder, RECORDS, ["outp", "outn", "vcm"], SPAN, STEP)
    return Measurement(common_mode_error(swept["outp"], swept["outn"], swept["vcm"]))


def main(argv: list[str] | None = None) -> int:
    return post(measure, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
