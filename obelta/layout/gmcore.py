"""The floor plan of gmcore: which unit goes where, from the names of the device list.

The input pair MA, MAP lies in common centroid in the middle of the input row, with each half's
MA1 and M5 beside it on its own side, all in one n-well at VDD, so that no well sits at S. The
matched sinks and loads lie in A B B A rows between dummies and R's halves in mirrored slots
around SC. The groups on S sit at the bottom of both columns, so that the S trunks stay short.
The trunks are side P's nets, then side N's mirrored (TRUNKS), S, X and Y with a wider gap
(QUIET), and YP, YN, SP and SN named on theirs (LABELS).
"""

from __future__ import annotations

import re

from obelta.layout.floor import Group, make_row


def units(names: list[str], base: str, half: str) -> list[str]:
    """The units of half A or B of device base, in order."""
    found = [name for name in names if re.fullmatch(rf"{re.escape(base)}_{half}\d+", name)]
    return sorted(found, key=lambda name: int(name.rsplit("_", 1)[1][1:]))


def numbered(names: list[str], prefix: str) -> list[str]:
    found = [name for name in names if re.fullmatch(rf"{re.escape(prefix)}\d+", name)]
    return sorted(found, key=lambda name: int(name[len(prefix):]))


def centroid_row(names: list[str], pairs: list[tuple[str, str]], dummies: list[str] = ()) -> list[str]:
    """Half A of every pair interleaved from the left, half B the mirror of it, between the dummies."""
    left, right = [], []
    for first, second in pairs:
        for half, out in (("A", left), ("B", right)):
            a, b = units(names, first, half), units(names, second, half)
            if len(a) != len(b):
                raise ValueError(f"{first} and {second} differ in units of half {half}")
            for pair in zip(a, b):
                out.extend(pair)
    dummies = list(dummies)
    ends = dummies[: len(dummies) // 2], dummies[len(dummies) // 2:]
    return [*ends[0], *left, *reversed(right), *ends[1]]


def cross_rows(names: list[str], first: str, second: str, dummies: list[str]) -> tuple[list[str], list[str]]:
    """A pair in two rows, half A interleaved in the lower, half B in the mirror of it in the upper
    (A B over B A), each row between two dummies: a two-dimensional common centroid."""
    if len(dummies) != 4:
        raise ValueError(f"{first} in two rows needs four dummies, not {len(dummies)}")
    rows = []
    for half in "AB":
        a, b = units(names, first, half), units(names, second, half)
        if len(a) != len(b):
            raise ValueError(f"{first} and {second} differ in units of half {half}")
        rows.append([name for pair in zip(a, b) for name in pair])
    return [dummies[0], *rows[0], dummies[1]], [dummies[2], *reversed(rows[1]), dummies[3]]


def input_row(devices) -> list[str]:
    """The input pair MA, MAP in common centroid between its end dummies in the middle of the row,
    each half's MA1 and M5 beside it on its own side (P left, N right), M5's dummies at the ends."""
    by_name = {device.name: device for device in devices}
    names = list(by_name)
    pair_dummies, source_dummies = numbered(names, "Dinput_"), numbered(names, "Dsource_")
    for dummies, name in ((pair_dummies, "MA"), (source_dummies, "M5")):
        size = by_name[f"{name}_A0"].w_um, by_name[f"{name}_A0"].l_um
        if len(dummies) != 2 or any((by_name[d].w_um, by_name[d].l_um) != size for d in dummies):
            raise ValueError(f"the input row needs two dummies the size of {name}, not {dummies}")
    side_p = [*units(names, "M5", "A"), *units(names, "M5", "B"), *units(names, "MA1", "A"), *units(names, "MA1", "B")]
    side_n = [*units(names, "M5P", "A"), *units(names, "M5P", "B"), *units(names, "MA1P", "A"), *units(names, "MA1P", "B")]
    pair = centroid_row(names, [("MA", "MAP")], pair_dummies)
    return [source_dummies[0], *side_p, *pair, *reversed(side_n), source_dummies[1]]


def res_row(names: list[str]) -> list[str]:
    """R's halves in mirrored slots, SP's and SN's ends on the right (next to the trunks)."""
    a, b = numbered(names, "R_A"), numbered(names, "R_B")
    if len(a) != len(b) or len(a) % 2:
        raise ValueError(f"R needs halves of one even number of segments, not {len(a)} and {len(b)}")
    left = ["A" if index % 2 == 0 else "B" for index in range(len(a))]
    slots = left + left[::-1]
    # fill the slots from the right: A from SP inwards, B from SN inwards
    chains = {"A": iter(a), "B": iter(reversed(b))}
    row = [None] * len(slots)
    for index in reversed(range(len(slots))):
        row[index] = next(chains[slots[index]])
    dummies = numbered(names, "DR_")
    return [dummies[0], *row, *dummies[1:]]


def plan(devices) -> dict[str, list]:
    """The rows by name, each a list of unit names with None between two rings."""
    names = [device.name for device in devices]
    cp = numbered(names, "CP_")
    m7 = cross_rows(names, "M7", "M7P", numbered(names, "Dsink_"))
    rows = {
        "input": input_row(devices),
        "mt": [*numbered(names, "Dtune_")[:1], *units(names, "MT", "B"), *units(names, "MT", "A"),
               *numbered(names, "Dtune_")[1:]],
        "m9m4": centroid_row(names, [("M9", "M9P"), ("M4", "M4P")]),
        "m8": centroid_row(names, [("M8", "M8P")]),
        "ma2m6": centroid_row(names, [("MA2", "MA2P"), ("M6", "M6P")]),
        "m7a": m7[0],
        "m7b": m7[1],
        "m1": centroid_row(names, [("M1", "M1P")], numbered(names, "Doutput_")),
        "m2m3": centroid_row(names, [("M2", "M2P"), ("M3", "M3P")]),
        "cp_a": [*cp[0::2], *numbered(names, "CSX_")],
        "cp_b": [*cp[1::2], *numbered(names, "CSXP_")],
        "r": res_row(names),
        "rz": [name for pair in zip(numbered(names, "RZ_"), numbered(names, "RZP_")) for name in pair],
    }
    for side, prefix in (("p", "CZ_"), ("n", "CZP_")):
        for index, row in enumerate(cz_rows(numbered(names, prefix))):
            rows[f"cz{side}{index}"] = row
    return rows


def cz_rows(units: list[str], per_row: int = 2) -> list[list[str]]:
    """One side's CZ units, per_row to a row."""
    return [units[index:index + per_row] for index in range(0, len(units), per_row)]


# the groups of each column, bottom up: (name, rows bottom up, ring's net, "p" or "n")
# The groups on S (the input row, MT, R and CP) lie at the bottom of both columns, so that the S
# trunks stay short.
LEFT = [("caps", ["cp_a", "cp_b"], "VSS", "p"), ("res", ["rz", "r"], "VSS", "p"),
        ("sink", ["ma2m6", "m7a", "m7b"], "VSS", "p"), ("czp", ["czp*"], "VSS", "p")]
RIGHT = [("input", ["input"], "VDD", "n"), ("tune", ["mt"], "SC", "n"), ("source", ["m9m4", "m8"], "VDD", "n"),
         ("output", ["m1", "m2m3"], "VSS", "p"), ("czn", ["czn*"], "VSS", "p")]
# groups whose wells hold only their units: the channels run outside the rings, the pins leave on Metal3
TIGHT = ["tune"]
# nets named on their trunks, so that the extracted netlist keeps them for the benches: MA1's
# gates, which the loop bench probes, and the S nets, whose capacitance the ac bench reads (SC is a port)
LABELS = ["YP", "YN", "SP", "SN"]
# the trunks left to right: the nets of side P, then those of side N in the mirrored order, so that in
# every channel each net of one side has the mirror of the other's neighbours; S, X and Y in the
# middle with a wider gap either side of each (QUIET)
SIDE_P = ["DP", "GP", "KP", "QP", "ZP", "OUTP", "INP", "YP", "XP", "SP"]
TRUNKS = ["VSS", "VDD", "SC", "VBC", "VBL", "VBLC", *SIDE_P,
          *[net[:-1] + "N" for net in reversed(SIDE_P)], "VBN", "VBP", "VCMFB", "VTG"]
QUIET = ["YP", "XP", "SP", "SN", "XN", "YN"]


def matching(rows: dict, patterns: list[str]) -> list[str]:
    """The names of rows that match the patterns (cz* for cz0, cz1 ...), in order."""
    found = []
    for pattern in patterns:
        if pattern.endswith("*"):
            found += sorted((r for r in rows if re.fullmatch(re.escape(pattern[:-1]) + r"\d+", r)),
                            key=lambda r: int(r[len(pattern) - 1:]))
        else:
            found.append(pattern)
    return found


def columns(devices) -> tuple[list[Group], list[Group]]:
    """The groups left of the trunks and right of them, each list bottom up."""
    by_name = {device.name: device for device in devices}
    rows = plan(devices)
    used = [row for _, patterns, _, _ in LEFT + RIGHT for row in matching(rows, patterns)]
    placed = [name for row in used for name in rows[row] if name is not None]
    missing = set(by_name) - set(placed)
    unknown = set(placed) - set(by_name)
    twice = sorted({name for name in placed if placed.count(name) > 1})
    if missing or unknown or twice:
        raise ValueError(f"gmcore floor plan: unplaced {sorted(missing)}, unknown {sorted(unknown)}, twice {twice}")

    def group(name, patterns, tie, well):
        made = []
        for row in matching(rows, patterns):
            kind = by_name[next(n for n in rows[row] if n is not None)].kind
            made.append(make_row(kind, [by_name[n] if n is not None else None for n in rows[row]]))
        return Group(name, made, tie=tie, well=well, tight=name in TIGHT)

    return [group(*spec) for spec in LEFT], [group(*spec) for spec in RIGHT]
