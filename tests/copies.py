"""A copy of the gm cell's schematic with the CMFB of before the start-up repair."""

import re
from pathlib import Path

CASES = Path(__file__).parent / "cases" / "gmcell"
CMFB_DEVICE = re.compile(r"^XMC\d+_\d+ ")


def with_old_cmfb(text: str) -> str:
    """The CMFB of before the start-up repair in place of the cell's MC devices."""
    old = [line for line in (CASES / "old_cmfb.spice").read_text().splitlines() if line and not line.startswith("*")]
    lines = text.splitlines()
    first = next(index for index, line in enumerate(lines) if CMFB_DEVICE.match(line))
    kept = [line for line in lines if not CMFB_DEVICE.match(line)]
    return "\n".join(kept[:first] + old + kept[first:]) + "\n"
