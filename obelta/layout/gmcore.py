"""The floor plan of gmcore: which unit goes where.

Left of the trunks, bottom up: the capacitors (two rows of cmim) and the resistors (R and RC in
one row). Right of them: the nMOS and the pMOS. Each group is in its own ring. The pair MA/MAP
is in common centroid (ABBA ABBA) with end dummies; M5/M5P, M6/M6P and M7/M7P are ABBA; the
mirrors MA1/MA2 of both halves are interleaved over four rows, half B the mirror of half A, so
that both sides share one centroid; R's segments of halves A and B are interdigitated between
end dummies.
"""

from __future__ import annotations

from obelta.layout.floor import Group, make_row

PAIR = ["Dpair_0", "MA_A0", "MAP_A0", "MAP_A1", "MA_A1", "MA_B0", "MAP_B0", "MAP_B1", "MA_B1", "Dpair_1"]
SOURCE = ["Dsource_0", "M5_A0", "M5P_A0", "M5P_B0", "M5_B0", "Dsource_1", "MT_A0", "MT_B0"]
SINK = ["Dsink_0", "M6_A0", "M6P_A0", "M6P_B0", "M6_B0", "M7_A0", "M7P_A0", "M7P_B0", "M7_B0", "Dsink_1"]


def mirror_rows() -> list[list[str]]:
    """Four rows of five units between two dummies: P N P N P, then N P N P N, in each half.

    The units of half A fill the first two rows, those of half B the last two in the mirrored
    order, so that MA1, MA2 and their primed copies share one centroid.
    """
    rows = []
    for half in "AB":
        p = iter([f"MA2_{half}0", f"MA2_{half}1", f"MA1_{half}0", f"MA2_{half}2", f"MA2_{half}3"])
        n = iter([f"MA2P_{half}0", f"MA2P_{half}1", f"MA1P_{half}0", f"MA2P_{half}2", f"MA2P_{half}3"])
        units = [next(p) if side == "P" else next(n) for side in "PNPNPNPNPN"]
        rows += [units[:5], units[5:]]
    rows[2], rows[3] = rows[3][::-1], rows[2][::-1]
    return [[f"Dmirror_{2 * index}", *units, f"Dmirror_{2 * index + 1}"] for index, units in enumerate(rows)]


MIRROR = mirror_rows()
RES = ["DR_0", "R_A0", "R_B0", "R_A1", "R_B1", "R_A2", "R_B2", "R_A3", "R_B3", "DR_1"]
RC = ["RC_A0", "RCP_A0", "RC_A1", "RCP_A1", "RCP_B0", "RC_B0", "RCP_B1", "RC_B1"]
CAPS = [["CC_A", "CP_0", "CP_1", "CCP_A"], ["CCP_B", "CP_2", "CP_3", "CC_B"]]


def columns(devices) -> tuple[list[Group], list[Group]]:
    """The groups left of the trunks and right of them, each list bottom up."""
    by_name = {device.name: device for device in devices}
    placed = [name for rows in (PAIR, SOURCE, SINK, *MIRROR, RES, RC, *CAPS) for name in rows]
    missing = set(by_name) - set(placed)
    unknown = set(placed) - set(by_name)
    if missing or unknown or len(placed) != len(set(placed)):
        raise ValueError(f"gmcore floor plan: unplaced {sorted(missing)}, unknown {sorted(unknown)}")

    def row(kind, names):
        return make_row(kind, [by_name[name] for name in names])

    left = [
        Group("cap", [row("cmim", names) for names in CAPS], tie="VSS", well="p"),
        Group("res", [row("rppd", RES + RC)], tie="VSS", well="p"),
    ]
    right = [
        Group("nmos", [row("nmos", SINK), *(row("nmos", names) for names in MIRROR)], tie="VSS", well="p"),
        Group("pmos", [row("pmos", PAIR), row("pmos", SOURCE)], tie="VDD", well="n"),
    ]
    return left, right
