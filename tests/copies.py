"""Copies of the gm cell's schematic with one change each, for the tests of the start-up repair."""

import re
from pathlib import Path

CASES = Path(__file__).parent / "cases" / "gmcell"
CMFB_DEVICE = re.compile(r"^XMC\d+_\d+ ")
# MA, MA1 and their P halves, and the dummies of their rows
INPUT_DEVICE = re.compile(r"^(XMA1?P?_[AB]\d+) (\S+) (\S+) (\S+) (\S+) (sg13_hv_pmos .*)$")
ROW_DUMMY = re.compile(r"^(XDwell[PN]_\d+) \S+ \S+ \S+ \S+ (sg13_hv_pmos .*)$")
RG_SEGMENT = re.compile(r"^(XRG_\d+ .* l=)([0-9.]+)u( .*)$")


def with_old_cmfb(text: str) -> str:
    """The CMFB of before the start-up repair in place of the cell's MC devices."""
    old = [line for line in (CASES / "old_cmfb.spice").read_text().splitlines() if line and not line.startswith("*")]
    lines = text.splitlines()
    first = next(index for index, line in enumerate(lines) if CMFB_DEVICE.match(line))
    kept = [line for line in lines if not CMFB_DEVICE.match(line)]
    return "\n".join(kept[:first] + old + kept[first:]) + "\n"


def with_bulk_at_vdd(text: str, rg_factor: float = 1.4) -> str:
    """MA, MA1, MAP and MA1P with their bulk at VDD, the dummies of their rows at VDD and the
    translator's RG rg_factor times as long."""
    changed = {"input": 0, "dummy": 0, "rg": 0}

    def edit(line: str) -> str:
        if match := INPUT_DEVICE.match(line):
            changed["input"] += 1
            return f"{match[1]} {match[2]} {match[3]} {match[4]} VDD {match[6]}"
        if match := ROW_DUMMY.match(line):
            changed["dummy"] += 1
            return f"{match[1]} VDD VDD VDD VDD {match[2]}"
        if match := RG_SEGMENT.match(line):
            changed["rg"] += 1
            return f"{match[1]}{float(match[2]) * rg_factor:.6g}u{match[3]}"
        return line

    edited = "\n".join(edit(line) for line in text.splitlines()) + "\n"
    if not all(changed.values()):
        raise ValueError(f"the copy found nothing to change among {changed}")
    return edited
