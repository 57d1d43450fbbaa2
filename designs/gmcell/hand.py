#!/usr/bin/env python3
"""gm/ID hand sizing of the gm cell's core.

We pick the currents I_A, I_1 and the mirror ratio k, a gm/ID and a length for every device
group, and read W from the kit's gm/ID tables at tt. The script prints the budget of the cell
(supply per half and all in, signal modulation, the bounds on R from the tuning range, offset
and noise estimates) and writes designs/gmcell/sizing.toml.
"""

from __future__ import annotations

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from obelta.sizing import gmid  # noqa: E402

BOLTZMANN_T = 1.380649e-23 * 300.15
THERMAL_VOLTAGE = 0.02587
CORNER = "tt_lo"

# currents per half, in uA
I_A = 3.5
I_1 = 3.75
K = 4
OVERHEAD_UA = 2.5

# group: kind, current in uA, gm/ID, L in um, widest finger in um
GROUPS = {
    "MA": ("pmos", I_A, 14.0, 1.0, 8.0),
    "M5": ("pmos", I_A + I_1, 3.5, 8.0, 8.0),
    "M6": ("nmos", I_A, 8.0, 2.0, 8.0),
    "M7": ("nmos", I_A, 5.0, 8.0, 8.0),
    "MA1": ("nmos", I_1, 5.0, 8.0, 8.0),
}

# kit mismatch, A_VT in mV um and current factor in % um
MISMATCH = {"nmos": (7.0, 0.5), "pmos": (4.5, 0.4)}

# Gm targets in uS, with margin inside the rows gm_low (35) and gm_high (65)
GM_TARGET = 50.0
GM_LOW_TARGET = 32.0
GM_HIGH_TARGET = 70.0
RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
R_WIDTH_UM = 1.0
R_SEGMENTS = 4
MT_GATE_DRIVE_V = 1.9
MT_LENGTH_UM = 4.0

# local loop and phase lead, in fF and kOhm
CP_FF = 230.0
CP_UNITS = 4
CC_FF = 80.0
RC_KOHM = 40.0
CMIM_FF_PER_UM2 = 1.5
RC_WIDTH_UM = 1.0
RC_SEGMENTS = 2      # per half, so that RC is as long as a segment of R in the layout

# budget bounds
SUPPLY_TARGET_UA = 47.0
OVERHEAD_LIMIT_UA = 5.0
MODULATION_LIMIT = 0.6
PEAK_OUTPUT_UA = 8.75


def grid(value: float, step: float = 0.01) -> float:
    return round(round(value / step) * step, 4)


def size_group(kind: str, current_ua: float, gm_id: float, l_um: float, widest_um: float) -> dict:
    point = gmid.table(kind, l_um, CORNER).at_gmid(gm_id)
    width = current_ua * 1e-6 / point["id_per_w"]
    fingers = 2 * max(1, math.ceil(width / (2 * widest_um)))
    finger = grid(width / fingers)
    return {
        "model": f"sg13_hv_{kind}",
        "w_um": finger,
        "l_um": l_um,
        "fingers": fingers,
        "gm_us": gm_id * current_ua,
        "vgs_v": point["vgs"],
        "cgg_ff": point["cgg_per_w"] * finger * fingers * 1e15,
    }


def follower_gain(kind: str = "pmos", l_um: float = 1.0) -> float:
    """1/n of the source follower, n from the weak-inversion peak of gm/ID."""
    peak = gmid.table(kind, l_um, CORNER).gm_id.max()
    return peak * THERMAL_VOLTAGE


def triode_conductance_per_um(kind: str, l_um: float, gate_drive_v: float, corner: str) -> float:
    """Conductance at small VDS, taken as the saturated gm at the same gate drive (square law)."""
    table = gmid.table(kind, l_um, corner)
    return table.gm_per_w_at_vgs(gate_drive_v)


def degeneration(k: int, gain: float) -> dict:
    r_bcs = gain * k / (GM_LOW_TARGET * 1e-6)
    r_typ = r_bcs * RPPD_SHEET["typ"] / RPPD_SHEET["bcs"]
    r_wcs = r_typ * RPPD_SHEET["wcs"] / RPPD_SHEET["typ"]
    length = r_typ / RPPD_SHEET["typ"] * R_WIDTH_UM
    segment = grid(length / (2 * R_SEGMENTS), 0.1)
    return {
        "r_typ_kohm": r_typ / 1e3,
        "r_min_bcs_kohm": gain * k / 35e-6 / 1e3,
        "r_wcs_kohm": r_wcs / 1e3,
        "w_um": R_WIDTH_UM,
        "l_um": grid(segment * 2 * R_SEGMENTS, 0.1),
        "segments": R_SEGMENTS,
        "mt_needed_us": GM_HIGH_TARGET / (gain * k) - 1e6 / r_wcs,
    }


def cmim_side(capacitance_ff: float) -> float:
    return grid(math.sqrt(capacitance_ff / CMIM_FF_PER_UM2), 0.05)


def budget(i_a: float, i_1: float, k: float, overhead: float) -> dict:
    half = i_a + (1 + k) * i_1
    return {
        "half_ua": half,
        "core_ua": 2 * half,
        "overhead_ua": overhead,
        "all_in_ua": 2 * half + overhead,
        "modulation": PEAK_OUTPUT_UA / (k * i_1),
    }


def budget_violations(figures: dict) -> list[str]:
    found = []
    if figures["overhead_ua"] > OVERHEAD_LIMIT_UA:
        found.append(f"overheads {figures['overhead_ua']:.2f} uA above {OVERHEAD_LIMIT_UA} uA")
    if figures["all_in_ua"] > SUPPLY_TARGET_UA:
        found.append(f"supply {figures['all_in_ua']:.2f} uA above the {SUPPLY_TARGET_UA} uA target")
    if figures["modulation"] > MODULATION_LIMIT:
        found.append(f"modulation m = {figures['modulation']:.3f} above {MODULATION_LIMIT}")
    return found


def hd3_estimate_db(modulation: float, c_xp_ff: float, gm_a_us: float) -> float:
    """HD3 at 1 MHz, tt, scaled from -50.6 dB at m 0.73, C_XP 450 fF and gm_A 60 uS."""
    return -50.6 + 60 * math.log10(modulation / 0.73) + 20 * math.log10(c_xp_ff / 450 * 60 / gm_a_us)


def mismatch_sigma(kind: str, w_um: float, l_um: float, gm_id: float) -> tuple[float, float]:
    """Sigma of VT in mV and of the drain current in relative units."""
    a_vt, a_beta = MISMATCH[kind]
    root_area = math.sqrt(w_um * l_um)
    sigma_vt = a_vt / root_area
    sigma_current = math.hypot(gm_id * sigma_vt * 1e-3, a_beta / 100 / root_area)
    return sigma_vt, sigma_current


def offset_estimate_mv(devices: dict, gm: float, resistance: float, gain: float) -> float:
    """Input-referred offset sigma in mV, each half's errors uncorrelated."""
    def area(name):
        device = devices[name]
        return device["w_um"] * device["fingers"], device["l_um"]

    terms = []
    sigma_vt, _ = mismatch_sigma("pmos", *area("MA"), GROUPS["MA"][2])
    terms.append(sigma_vt * 1e-3)

    # current errors at SP pass into MA1 and out through k
    _, sigma = mismatch_sigma("pmos", *area("M5"), GROUPS["M5"][2])
    terms.append(sigma * (I_A + I_1) * 1e-6 * resistance / (2 * gain))
    _, sigma_1 = mismatch_sigma("nmos", *area("MA1"), GROUPS["MA1"][2])
    _, sigma_2 = mismatch_sigma("nmos", *area("MA2"), GROUPS["MA1"][2])
    terms.append(math.hypot(sigma_1, sigma_2) * K * I_1 * 1e-6 / (2 * gm))

    # MA current errors move SP through 1/gm_A
    _, sigma = mismatch_sigma("nmos", *area("M7"), GROUPS["M7"][2])
    terms.append(sigma * I_A * 1e-6 / (devices["MA"]["gm_us"] * 1e-6))
    return math.sqrt(2 * sum(term * term for term in terms)) * 1e3


def noise_estimate_nv(devices: dict, gm: float, resistance: float, gain: float, gamma: float = 0.8) -> float:
    """Input-referred white noise in nV/rtHz, both halves."""
    def current(name):
        return 4 * BOLTZMANN_T * gamma * devices[name]["gm_us"] * 1e-6

    density = 4 * BOLTZMANN_T * resistance / gain**2
    for name in ("M5", "MA1"):
        density += 2 * current(name) * (resistance / (2 * gain)) ** 2
    density += 2 * current("MA2") / (2 * gm) ** 2
    density += 2 * (current("M7") + current("MA")) / (devices["MA"]["gm_us"] * 1e-6) ** 2
    return math.sqrt(density) * 1e9


def hand_sizing() -> tuple[dict, dict]:
    devices = {name: size_group(*choice) for name, choice in GROUPS.items()}
    ma1 = devices["MA1"]
    devices["MA2"] = dict(ma1, fingers=K * ma1["fingers"], gm_us=K * ma1["gm_us"], cgg_ff=K * ma1["cgg_ff"])

    gain = follower_gain()
    resistor = degeneration(K, gain)
    resistance = resistor["r_typ_kohm"] * 1e3
    gm = gain * K / resistance
    mt_per_um = triode_conductance_per_um("pmos", MT_LENGTH_UM, MT_GATE_DRIVE_V, "ss_lo")
    mt_width = max(resistor["mt_needed_us"] * 1e-6 / mt_per_um, 0.6)
    devices["MT"] = {"model": "sg13_hv_pmos", "w_um": grid(mt_width / 2), "l_um": MT_LENGTH_UM, "fingers": 2}

    c_xp = devices["MA1"]["cgg_ff"] + devices["MA2"]["cgg_ff"]
    figures = budget(I_A, I_1, K, OVERHEAD_UA)
    figures.update({
        "follower_gain": gain,
        "gm_mt_off_us": gm * 1e6,
        "r_typ_kohm": resistor["r_typ_kohm"],
        "r_min_bcs_kohm": resistor["r_min_bcs_kohm"],
        "mt_needed_us": resistor["mt_needed_us"],
        "mt_width_um": mt_width,
        "c_xp_ff": c_xp,
        "hd3_db": hd3_estimate_db(figures["modulation"], c_xp, devices["MA"]["gm_us"]),
        "offset_mv": offset_estimate_mv(devices, GM_TARGET * 1e-6, resistance, gain),
        "noise_nv": noise_estimate_nv(devices, GM_TARGET * 1e-6, resistance, gain),
    })

    sizing = {
        "core": {"i_a_ua": I_A, "i_1_ua": I_1, "k": K},
        "mos": {name: {key: device[key] for key in ("model", "w_um", "l_um", "fingers")} for name, device in devices.items()},
        "res": {
            "R": {key: resistor[key] for key in ("w_um", "l_um", "segments")},
            "RC": {"w_um": RC_WIDTH_UM, "l_um": grid(RC_KOHM * 1e3 / RPPD_SHEET["typ"] * RC_WIDTH_UM, 0.1),
                   "segments": RC_SEGMENTS},
        },
        "cap": {
            "CC": {"w_um": cmim_side(CC_FF / 2), "l_um": cmim_side(CC_FF / 2)},
            "CP": {"w_um": cmim_side(CP_FF / CP_UNITS), "l_um": cmim_side(CP_FF / CP_UNITS), "units": CP_UNITS},
        },
    }
    return sizing, figures


def report(figures: dict) -> str:
    rows = [
        ("supply per half, I_A + (1 + k) I_1", f"{figures['half_ua']:.2f} uA"),
        ("supply of the core", f"{figures['core_ua']:.2f} uA"),
        ("overheads allowed for", f"{figures['overhead_ua']:.2f} uA (at most {OVERHEAD_LIMIT_UA} uA)"),
        ("supply all in, tt 3.3 V", f"{figures['all_in_ua']:.2f} uA (target {SUPPLY_TARGET_UA} uA)"),
        ("signal modulation m", f"{figures['modulation']:.3f} (at most {MODULATION_LIMIT})"),
        ("follower gain a", f"{figures['follower_gain']:.3f}"),
        ("R between SP and SN, tt", f"{figures['r_typ_kohm']:.1f} kOhm"),
        ("R least for gm_low at ff with bcs rppd", f"{figures['r_min_bcs_kohm'] / (RPPD_SHEET['bcs'] / RPPD_SHEET['typ']):.1f} kOhm at tt"),
        ("Gm with MT off, tt", f"{figures['gm_mt_off_us']:.1f} uS"),
        ("MT conductance needed at ss with wcs rppd", f"{figures['mt_needed_us']:.1f} uS ({figures['mt_width_um']:.2f} um wide)"),
        ("C_XP", f"{figures['c_xp_ff']:.0f} fF"),
        ("HD3 estimate, 1 MHz, tt", f"{figures['hd3_db']:.1f} dB"),
        ("offset sigma estimate", f"{figures['offset_mv']:.2f} mV (target 3.2 mV)"),
        ("input noise estimate, white", f"{figures['noise_nv']:.1f} nV/rtHz (target 60 nV/rtHz)"),
    ]
    width = max(len(label) for label, _ in rows)
    return "\n".join(f"{label:<{width}}  {value}" for label, value in rows)


def write_sizing(sizing: dict, path: Path) -> None:
    lines = ["# generated by designs/gmcell/hand.py"]
    for section, entries in sizing.items():
        if section == "core":
            lines += ["", "[core]"] + [f"{key} = {value}" for key, value in entries.items()]
            continue
        for name, values in entries.items():
            lines += ["", f"[{section}.{name}]"]
            for key, value in values.items():
                lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
    path.write_text("\n".join(lines) + "\n")


def main() -> int:
    sizing, figures = hand_sizing()
    print(report(figures))
    violations = budget_violations(figures)
    for violation in violations:
        print(f"budget: {violation}")
    write_sizing(sizing, ROOT / "designs/gmcell/sizing.toml")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
