#!/usr/bin/env python3
"""gm/ID hand sizing of the gm cell's two-stage supertransistor core.

We set IB1, IB2 and IB3 as multiples of the reference and pick a gm/ID and a length for every
device group, and the kit's gm/ID tables at tt give each group's W and unit count. The script
prints the budget table with the headroom, the local loop, the tuning range at every corner and
the noise and offset estimates, writes designs/gmcell/sizing.toml and exits 1 on a violation.
"""

from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from obelta.cli import echo  # noqa: E402
from obelta.corners import Corner, library_lines, load_corners  # noqa: E402
from obelta import bench, cs, ngspice  # noqa: E402
from obelta.sizing import gmid  # noqa: E402

CORNER = "tt_lo"
CACHE = Path("build/gmid")
BOLTZMANN = 1.380649e-23
TEMPERATURE_K = 300.15
THERMAL_VOLTAGE = BOLTZMANN * TEMPERATURE_K / 1.602176634e-19
MIN_WIDTH_UM = 0.30

# bias currents per half, multiples of the reference
REFERENCE_UA = 10.0
MULTIPLES = {"ib1": 0.4, "ib2": 0.55, "ib3": 1.3}

# booster current, M4's width over M5's at the same density
BOOSTER_FRACTION = 0.02

# group: kind, current, gm/ID, L in um, widest unit in um
GROUPS = {
    "M5": ("pmos", "ib", 5.5, 3.0, 16.0),
    "MA": ("pmos", "ib1", 13.2, 1.0, 10.0),
    "M6": ("nmos", "ib1", 15.0, 1.0, 5.0),
    "M7": ("nmos", "ib1", 7.7, 10.0, 10.0),
    "MA2": ("nmos", "ib2", 19.7, 0.45, 5.5),
    "M8": ("pmos", "ib2", 1.9, 10.0, 2.5),
    "M9": ("pmos", "ib2", 6.2, 1.0, 2.5),
    "MA1": ("pmos", "ib3", 11.4, 0.4, 8.0),
    "M1": ("nmos", "ib3", 6.0, 6.0, 10.0),
    "M2": ("nmos", "ib3", 16.0, 1.0, 20.0),
    "M3": ("nmos", "booster", 20.0, 2.0, 5.0),
}
# M4 mirrors M5's density into the booster
GROUPS["M4"] = ("pmos", "booster", *GROUPS["M5"][2:])

# per-half W/L of the core study, on ideal bias
STUDY_SIZES = {
    "M5": (30.0, 3.0), "MA": (20.0, 1.0), "M6": (8.0, 1.0), "M7": (16.0, 10.0), "MA2": (10.0, 0.45),
    "M8": (4.0, 10.0), "MA1": (16.0, 0.4), "MT": (4.0, 2.0),
}

# tuning device, both directions together. 6 um rather than the study's 4 um, because with MA's
# bulk at VDD the gate has too little room below SC at ss, 2.97 V, 125 C for gm_high otherwise.
MT_W_UM = 6.0
MT_L_UM = 2.0
MT_UNITS = 2

# translator law VGT = voff + gain (VTUNE - 0.8 V) + slope (T - 27 C), VGT below SC: what the
# cell's translator gives at tt_lo in simulation, its slope a straight line through -40, 27 and
# 125 C, where MB33 follows MT's threshold
VOFF_V = 0.744
TRANSLATOR_GAIN = 0.718
TRANSLATOR_SLOPE_V_PER_K = -0.88e-3
VTUNE_LOW = 0.8
VTUNE_HIGH = 2.0
GM_LOW_LIMIT_US = 35.0
GM_HIGH_LIMIT_US = 65.0
GATE_GUARD_V = 0.35
# what gm_low and gm_high keep from their limits at the ten corners
GM_SPARE_US = 5.0
VCM = 1.2
OUTPUT_SWING_V = 0.175
GM_NOMINAL_US = 50.0

# passives, rppd and cmim square units. R keeps the ohms of the tuning study's 220 um of rppd
# 1 um wide, drawn 0.5 um wide (the kit's least, Rppd.a) in four segments a half, which takes
# three quarters of its body capacitance off S (the plan, Topology, the C_S budget).
R_STUDY_WIDTH_UM, R_STUDY_LENGTH_UM = 1.0, 220.0
R_WIDTH_UM = 0.5
R_SEGMENTS = 4
RPPD_LEAST_WIDTH_UM = 0.5
LAYOUT_GRID_UM = 0.005
RZ_WIDTH_UM = 1.0
RZ_LENGTH_UM = 23.3
RZ_SEGMENTS = 1
CZ_SIDE_UM, CZ_UNITS = 20.4, 4
CSX_SIDE_UM, CSX_UNITS = 5.77, 1
# CP from the search on the extracted core that minimised the worst phase at 5 MHz over the
# corners and the crossings
CP_SIDE_UM, CP_UNITS = 6.5, 2

# the kit's rppd and cap_cmim models. Its rppd strip is 12 nm wider than drawn and has 35 Ohm um
# of head resistance at each end, which a segment of R's 27.5 um feels as 1%.
RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_WIDTH_GAIN_UM = 0.012
RPPD_END_OHM_UM = 35.0
CMIM_FF_PER_UM2 = 1.5
CMIM_FF_PER_UM = 0.04
# the kit's rppd model (r3_cmc res_rppd): a segment's flicker noise current kfn |I/W|^afn W / L
# / f^bfn in A^2/Hz, and its local mismatch, 1.5 %um of the sheet over the root of its area and
# 0.01 um^1.5 of width and of length, with W the width that the subcircuit passes to the model
# (obelta.cs) and L the drawn length in um
RPPD_KFN, RPPD_AFN, RPPD_BFN = 4.601e-11, 1.886, 0.9963
RPPD_SMM_RSH_PCT, RPPD_SMM_W_UM, RPPD_SMM_L_UM = 1.5, 0.01, 0.01
# R's largest signal current: the full input swing across it, S following the inputs
R_SIGNAL_V = 2 * 0.175
NOISE_FREQUENCY_HZ = 1e6

# the plan's budget of the common-mode capacitance at each S with the input devices' bulk at VDD,
# fF at working bias: (part, the layout drawn for the S wells with the bulk moved, budget, the ac
# bench's figures that make this layout's part)
CS_BUDGET = [
    ("wiring that loads the common mode, S and R's inner nodes", 46.8, 30.0, ("wiring_s", "wiring_chain")),
    ("M5's drains, MA's and MA1's sources", 20.8, 20.8, ("drains_outside", "drains_in_well")),
    ("R's body to the substrate", 4.1, 4.1, ("r_body",)),
    ("half of MT's well at SC", 8.5, 6.0, ("mt_share",)),
    ("S wells", 0.0, 0.0, ("well",)),
]
CS_BUDGET_LIMIT_FF = 65.0
EXTRACTED = Path("build/extracted/gmcore.spice")
AC_RUN = Path(bench.RUN_ROOT) / "gmcore" / "ac" / "tt_lo"

# M5's drains and MA's and MA1's sources at S, the plan's budget
S_JUNCTIONS_FF = 20.8

# budgets at tt, 3.3 V
SUPPLY_TARGET_UA = 50.0
SUPPLY_LIMIT_UA = 60.0
OVERHEAD_LIMIT_UA = 5.0
MODULATION_LIMIT = 0.75
PEAK_OUTPUT_UA = 8.75
FF_HI_SCALE = 1.11 * 1.01

# M4's units sit at the kit's least width, where it draws about a third more than the 10 um table
# says (0.46 against 0.35 uA per half at tt in simulation, 1.36 times at ss)
BOOSTER_DRAW = 1.36

# whole cell: the reference's two currents at tt and 27 C. The constant-gm core runs MB1 and its
# four-fold MB2 in weak inversion, so I = n VT ln 4 / RB; n is the slope factor that the cell's
# run at tt_lo gives (0.228 uA through 200 kOhm). The second core sets MB5's VGS across RC.
REFERENCE_K = 4
SLOPE_FACTOR = 1.27
RB_OHM = 200e3
VGS_MB5_V = 0.663
RC_OHM = 2.4e6
# IB3's current-free temperature coefficient: the share of the constant-gm current in it, from
# the two cores' currents at -40, 27 and 125 C in the same run
IB3_PTAT_SHARE = 0.37
# M5's replica at this current
M5_REPLICA_UA = 0.5
# the CMFB's tail, an nMOS copy of the constant-gm core's MB1
CMFB_UA = 0.5
# each output's pull-up, which the CMFB balances in M1 while the core is off at low supply
PULL_UP_UA = 0.05
# Trims of the replicas' W (M7, M5) and L (M8) from the cell's run at tt and 3.3 V, where the
# replicas as scaled gave IB1 16% over, IB2 9% under and M5 2% under their values: the
# mirrors and the replicas sit at other drain voltages than the devices they copy.
REPLICA_TRIM = {"M7": 1.16, "M8": 1.098, "M5": 0.978}
# the translator: MB27 turns VTUNE into a current through RT, mirrored twice into VTG, where it
# and a small fixed current (MB32) draw from SC through RG and MT's replica MB33
RT_OHM = 2.4e6
RG_OHM = 2.28e6
# MB27 long, so that its VGS leaves only tens of nA at VTUNE = 0.8 V; 0.84 V at 1.4 V in simulation
VGS_MB27_V = 0.84
VTUNE_TUNED_V = 1.4
# CMFB sense, 6.7 MOhm each in rhigh so that the pair across the outputs stays above 10 MOhm at
# bcs for the rout row
RS_OHM = 6.7e6
RHIGH_SHEET = {"typ": 1622.0, "bcs": 1219.0, "wcs": 2027.0}
# start-up: a chain of long pMOS with gates at VSS pulls DET up until both cores run; it draws
# 0.15 uA at tt and 3.3 V in simulation
STARTUP_CHAIN = 4
STARTUP_UA = 0.15

# node voltages of the interim sizing in simulation, tt 3.3 V, ideal bias
NODES_V = {"SP": 1.92, "XP": 0.61, "YP": 1.21, "DP": 0.65, "GP": 1.52}
VDD_LOW = 2.97

# M7's drain, which VBC sets, and M8's drop below VDD, which VBLC sets. M8 runs at a gm/ID
# near 2, so it needs about 0.65 V of its own.
CASCODE_NODE_V = 0.30
LOAD_DROP_V = 0.89

# kit mismatch, A_VT in mV um and current factor in % um
MISMATCH = {"nmos": (7.0, 0.5), "pmos": (4.5, 0.4)}
NOISE_GAMMA = 0.8


def grid(value: float, step: float = 0.01) -> float:
    return round(round(value / step) * step, 4)


def currents(multiples: dict = MULTIPLES, reference_ua: float = REFERENCE_UA) -> dict:
    found = {name: round(multiple * reference_ua, 4) for name, multiple in multiples.items()}
    found["ib"] = found["ib1"] + found["ib3"]
    found["booster"] = BOOSTER_FRACTION * found["ib"]
    return found


def size_group(kind: str, current_ua: float, gm_id: float, l_um: float, widest_um: float, cache: Path = CACHE) -> dict:
    point = gmid.table(kind, l_um, CORNER, cache).at_gmid(gm_id)
    width = current_ua * 1e-6 / point["id_per_w"]
    fingers = 2 * max(1, math.ceil(width / (2 * widest_um)))
    unit = grid(width / fingers)
    if unit < MIN_WIDTH_UM:
        raise ValueError(f"{kind} at {current_ua} uA, gm/ID {gm_id}, L {l_um} um: unit of {unit} um is below {MIN_WIDTH_UM} um")
    return {
        "model": gmid.MODELS[kind],
        "w_um": unit,
        "l_um": l_um,
        "fingers": fingers,
        "kind": kind,
        "current_ua": current_ua,
        "gm_id": gm_id,
        "gm_us": gm_id * current_ua,
        "vgs_v": point["vgs"],
        "vdsat_v": point["vdsat"],
        "cgg_ff": point["cgg_total_per_w"] * unit * fingers * 1e15,
    }


def total_width(device: dict) -> float:
    return device["w_um"] * device["fingers"]


def vgs_at_density(table: gmid.Table, id_per_w: float) -> float:
    if not np.all(np.diff(table.id_per_w) > 0):
        raise ValueError(f"{table.label}: drain current does not rise with VGS")
    if not table.id_per_w[0] <= id_per_w <= table.id_per_w[-1]:
        raise ValueError(f"{table.label}: {id_per_w:.3g} A/um outside the sweep")
    return float(np.interp(math.log(id_per_w), np.log(table.id_per_w), table.vgs))


def rppd_body_ohm(length_um: float, width_um: float, sheet: float) -> float:
    """The body of rppd, between its heads."""
    return sheet * length_um / (width_um + RPPD_WIDTH_GAIN_UM)


def rppd_ohm(length_um: float, width_um: float, segments: int, sheet: float) -> float:
    return rppd_body_ohm(length_um, width_um, sheet) + segments * 2 * RPPD_END_OHM_UM / width_um


def rppd_length_um(resistance: float, width_um: float, segments: int, sheet: float) -> float:
    return segments * (resistance / segments - 2 * RPPD_END_OHM_UM / width_um) * (width_um + RPPD_WIDTH_GAIN_UM) / sheet


def drawn_r_length_um(width_um: float = R_WIDTH_UM, segments: int = 2 * R_SEGMENTS) -> float:
    """R's whole length at width_um with the study's ohms at typical rppd, each segment on the
    layout grid."""
    typical = RPPD_SHEET["typ"]
    ohms = rppd_ohm(R_STUDY_LENGTH_UM, R_STUDY_WIDTH_UM, 2 * R_SEGMENTS, typical)
    segment = rppd_length_um(ohms, width_um, segments, typical) / segments
    return round(round(segment / LAYOUT_GRID_UM) * LAYOUT_GRID_UM * segments, 4)


R_LENGTH_UM = drawn_r_length_um()


def r_violations(width_um: float = R_WIDTH_UM, length_um: float = R_LENGTH_UM) -> list[str]:
    found = []
    if width_um < RPPD_LEAST_WIDTH_UM:
        found.append(f"R {width_um} um wide, under the kit's least rppd width of {RPPD_LEAST_WIDTH_UM} um (Rppd.a)")
    study = rppd_ohm(R_STUDY_LENGTH_UM, R_STUDY_WIDTH_UM, 2 * R_SEGMENTS, RPPD_SHEET["typ"])
    drawn = rppd_ohm(length_um, width_um, 2 * R_SEGMENTS, RPPD_SHEET["typ"])
    if abs(drawn / study - 1) > 0.001:
        found.append(f"R of {drawn / 1e3:.3f} kOhm typical, more than 0.1% from the study's {study / 1e3:.3f} kOhm")
    return found


def rppd_flicker_a2_hz(current_a: float, width_um: float, segment_um: float, frequency_hz: float) -> float:
    """A segment's flicker noise current density by the kit's model."""
    drawn = width_um + cs.RPPD_INSTANCE_WIDTH_GAIN_UM
    return RPPD_KFN * abs(current_a / drawn) ** RPPD_AFN * drawn / segment_um / frequency_hz**RPPD_BFN


def r_noise(width_um: float, length_um: float, segments: int, current_a: float,
            frequency_hz: float = NOISE_FREQUENCY_HZ) -> dict:
    """R's flicker noise as a current across its ends, against its white noise, at typical rppd
    and 27 C. Each segment's noise current flows across its body, so the whole sees the sum of
    the bodies' noise voltages over R squared: the segment's current over the count, times the
    square of the body's share of the ohms."""
    ohms = rppd_ohm(length_um, width_um, segments, RPPD_SHEET["typ"])
    body = rppd_body_ohm(length_um, width_um, RPPD_SHEET["typ"])
    segment = (rppd_flicker_a2_hz(current_a, width_um, length_um / segments, frequency_hz) / segments
               * (body / ohms) ** 2)
    white = 4 * BOLTZMANN * TEMPERATURE_K / ohms
    return {
        "ohm": ohms,
        "current_ua": current_a * 1e6,
        "flicker_a2_hz": segment,
        "white_a2_hz": white,
        "ratio": segment / white,
        # the frequency where flicker meets white, from the 1/f^bfn law
        "corner_hz": frequency_hz * (segment / white) ** (1 / RPPD_BFN),
    }


def r_mismatch_pct(width_um: float, length_um: float, segments_per_half: int) -> dict:
    """Sigma of one segment, of one half and of the difference of R's halves, in percent of
    their ohms, from the kit's local mismatch of sheet, width and length."""
    segment = length_um / (2 * segments_per_half)
    drawn = width_um + cs.RPPD_INSTANCE_WIDTH_GAIN_UM
    sheet = RPPD_SMM_RSH_PCT / math.sqrt(segment * drawn)
    width = 100 * RPPD_SMM_W_UM / math.sqrt(segment) / (width_um + RPPD_WIDTH_GAIN_UM)
    length = 100 * RPPD_SMM_L_UM / math.sqrt(drawn) / segment
    body = rppd_body_ohm(segment, width_um, RPPD_SHEET["typ"])
    share = body / (body + 2 * RPPD_END_OHM_UM / width_um)
    one = math.sqrt(sheet**2 + width**2 + length**2) * share
    half = one / math.sqrt(segments_per_half)
    return {"segment": one, "half": half, "halves": math.sqrt(2) * half}


def r_body_ff(width_um: float, length_um: float, segments_per_half: int) -> float:
    """One half's body capacitance to the substrate by the kit's model, as the schematic has it."""
    return segments_per_half * 2 * cs.rppd_end_ff(width_um, length_um / (2 * segments_per_half))


def r_estimates() -> list[dict]:
    rows = []
    for label, width, length in (("study, 1 um", R_STUDY_WIDTH_UM, R_STUDY_LENGTH_UM), ("drawn", R_WIDTH_UM, R_LENGTH_UM)):
        ohms = rppd_ohm(length, width, 2 * R_SEGMENTS, RPPD_SHEET["typ"])
        rows.append({
            "label": label, "width_um": width, "length_um": length,
            "noise": r_noise(width, length, 2 * R_SEGMENTS, R_SIGNAL_V / ohms),
            "mismatch": r_mismatch_pct(width, length, R_SEGMENTS),
            "body_ff": r_body_ff(width, length, R_SEGMENTS),
        })
    return rows


def last_extraction(extracted: Path = EXTRACTED, run: Path = AC_RUN) -> dict | None:
    """This layout's C_S parts of side P and cm_gain at tt_lo, from the ac bench's run on the
    last extraction: None where either is missing or the run's netlist is not that extraction.
    A run without its log, or whose log lacks a figure or garbles one, fails."""
    extracted, run = ROOT / extracted, ROOT / run
    copy = run / bench.NETLIST_COPY
    if not extracted.is_file() or not copy.is_file() or copy.read_text() != extracted.read_text():
        return None
    log = run / "run.log"
    if not log.is_file():
        raise ValueError(f"{run}: the ac run on the last extraction has no run.log")
    wanted = {part: cs.figure("SP", part) for part in cs.DRAINS}
    wanted.update({"well": cs.figure("SP", "well"), "mt_share": "well_sc_ff", "cm_gain": "cm_gain"})
    printed = ngspice.parse(log.read_text(errors="replace"), log, list(wanted.values()))
    found = {part: printed[name] for part, name in wanted.items()}
    found["mt_share"] *= 0.5
    found.update(cs.plan(extracted.read_text(), "gmcore").static["SP"])
    return found


def cs_budget_rows(drawn: dict | None) -> list[tuple]:
    rows = []
    for part, first, budgeted, names in CS_BUDGET:
        here = f"{sum(drawn[name] for name in names):.1f}" if drawn else "-"
        rows.append((part, f"{first:.1f}", f"{budgeted:.1f}", here))
    first = sum(row[1] for row in CS_BUDGET)
    budgeted = sum(row[2] for row in CS_BUDGET)
    here = f"{sum(drawn[name] for row in CS_BUDGET for name in row[3]):.1f}" if drawn else "-"
    rows.append(("total", f"{first:.1f}", f"{budgeted:.1f}", here))
    return rows


# One unit of MA with its bulk at VDD and its source fed by its share of IB1, the gate at VCM and
# the drain at XP. The operating point gives S's voltage and the factor gm / (gm + gmb + gds) by
# which S follows the gate while the local loop holds MA's current.
INPUT_DEVICE_DECK = """\
* generated by designs/gmcell/hand.py: one unit of MA, bulk at VDD, at {{ corner.name }}
{% for line in libraries %}{{ line }}
{% endfor %}.temp {{ corner.temp }}

vdd vdd 0 {{ corner.vdd }}
vg g 0 {{ gate_v }}
vd d 0 {{ drain_v }}
is vdd s {{ current_ua }}u
xma d g s vdd {{ model }} w={{ w_um }}u l={{ l_um }}u ng=1

.control
op
let source_v = v(s)
let gm_us = @n.xma.n{{ model }}[gm] * 1e6
let gmb_us = @n.xma.n{{ model }}[gmb] * 1e6
let gds_us = @n.xma.n{{ model }}[gds] * 1e6
print source_v
print gm_us
print gmb_us
print gds_us
quit
.endc
.end
"""
INPUT_DEVICE_RUNS = Path("build/hand/input_device")


def input_device(device: dict, item: Corner, folder: Path = INPUT_DEVICE_RUNS) -> dict:
    """S's voltage and the factor by which S follows the gate, from one unit of MA at its current."""
    context = {
        "corner": item, "libraries": library_lines(item), "gate_v": VCM, "drain_v": NODES_V["XP"],
        "current_ua": device["current_ua"] / device["fingers"], "model": device["model"],
        "w_um": device["w_um"], "l_um": device["l_um"],
    }
    deck = ngspice.render(INPUT_DEVICE_DECK, context, Path(folder) / item.name)
    figures = ngspice.run(deck, ["source_v", "gm_us", "gmb_us", "gds_us"])
    conductance = figures["gm_us"] + figures["gmb_us"] + figures["gds_us"]
    if not figures["gm_us"] > 0 or not conductance > 0:
        raise ValueError(f"MA at {item.name}: gm {figures['gm_us']} uS, off its operating point")
    return dict(figures, follow=figures["gm_us"] / conductance)


def cmim_ff(side_um: float) -> float:
    return CMIM_FF_PER_UM2 * side_um**2 + CMIM_FF_PER_UM * 4 * side_um


def gate_drive(vtune: float, temp: float = 27.0) -> float:
    return VOFF_V + TRANSLATOR_GAIN * (vtune - VTUNE_LOW) + TRANSLATOR_SLOPE_V_PER_K * (temp - 27.0)


def mt_conductance_us(table: gmid.Table, vgt: float, width_um: float = MT_W_UM) -> float:
    """Channel conductance of MT at VDS = 0 from its saturated table at the same VGS.

    At VDS = 0 the channel conducts n times the saturated gm, with n from the weak-inversion
    peak of gm/ID. The table's width is ten times MT's, so narrow-width effects are not in it.
    """
    slope = 1 / (table.gm_id[table.strong_to_weak()].max() * THERMAL_VOLTAGE)
    return slope * table.gm_per_w_at_vgs(vgt) * width_um * 1e6


def tuning_rows(ma: dict, cache: Path = CACHE, folder: Path = INPUT_DEVICE_RUNS) -> list[dict]:
    """Gm at both ends of the control range at every corner: R parallel MT, times the factor by
    which S follows the gate, with SC at S's voltage of the MA run."""
    r_segments = 2 * R_SEGMENTS
    rows = []
    for item in load_corners():
        point = input_device(ma, item, folder)
        source, follow = point["source_v"], point["follow"]
        mt = gmid.table("pmos", MT_L_UM, item.name, cache)
        drive = {end: gate_drive(end, item.temp) for end in (VTUNE_LOW, VTUNE_HIGH)}
        g_low = mt_conductance_us(mt, drive[VTUNE_LOW])
        g_high = mt_conductance_us(mt, drive[VTUNE_HIGH])
        sheet = RPPD_SHEET[item.res]
        resistance = rppd_ohm(R_LENGTH_UM, R_WIDTH_UM, r_segments, sheet)

        # R's bounds for the limits with the spare that the design keeps
        room_low = ((GM_LOW_LIMIT_US - GM_SPARE_US) / follow - g_low) * 1e-6
        room_high = ((GM_HIGH_LIMIT_US + GM_SPARE_US) / follow - g_high) * 1e-6
        least = rppd_length_um(1 / room_low, R_WIDTH_UM, r_segments, sheet) if room_low > 0 else math.inf
        greatest = rppd_length_um(1 / room_high, R_WIDTH_UM, r_segments, sheet) if room_high > 0 else math.inf
        rows.append({
            "corner": item.name,
            "vdd": item.vdd,
            "res": item.res,
            "sc_v": source,
            "follow": follow,
            "gate_low_v": source - drive[VTUNE_LOW],
            "gate_high_v": source - drive[VTUNE_HIGH],
            "top_room_v": item.vdd - (source - drive[VTUNE_LOW]),
            "g_mt_low_us": g_low,
            "g_mt_high_us": g_high,
            "r_kohm": resistance / 1e3,
            "gm_low_us": follow * (1e6 / resistance + g_low),
            "gm_high_us": follow * (1e6 / resistance + g_high),
            "least_um": least,
            "greatest_um": greatest,
        })
    return rows


def _pick(rows: list[dict], key: str, sense: str) -> dict:
    by_corner = {row["corner"]: row for row in rows}
    corner, _ = ngspice.worst({name: row[key] for name, row in by_corner.items()}, sense)
    return by_corner[corner]


def lowest(rows: list[dict], key: str) -> dict:
    return _pick(rows, key, "min")


def highest(rows: list[dict], key: str) -> dict:
    return _pick(rows, key, "max")


def tuning_violations(rows: list[dict], length_um: float = R_LENGTH_UM) -> list[str]:
    found = []
    bound = highest(rows, "least_um")
    if math.isinf(bound["least_um"]):
        found.append(f"MT alone exceeds gm_low at {bound['corner']}, so no R meets it")
    elif length_um < bound["least_um"]:
        found.append(f"R of {length_um} um below the {bound['least_um']:.1f} um that gm_low needs at {bound['corner']}")
    bound = lowest(rows, "greatest_um")
    if length_um > bound["greatest_um"]:
        found.append(f"R of {length_um} um above the {bound['greatest_um']:.1f} um that gm_high allows at {bound['corner']}")
    bottom = lowest(rows, "gate_high_v")
    if bottom["gate_high_v"] < GATE_GUARD_V:
        found.append(f"MT's gate at {bottom['gate_high_v']:.3f} V at {bottom['corner']}, less than {GATE_GUARD_V} V above VSS")
    top = lowest(rows, "top_room_v")
    if top["top_room_v"] < GATE_GUARD_V:
        found.append(f"MT's gate {top['top_room_v']:.3f} V below VDD at {top['corner']}, less than {GATE_GUARD_V} V")
    return found


def headroom(devices: dict, nodes: dict = NODES_V, cascode_v: float = CASCODE_NODE_V, vdd: float = VDD_LOW) -> list[tuple]:
    """Rows of (device, |VDS|, table vdsat) with M1's drain at M3's VGS and the outputs at their peaks."""
    def vdsat(name):
        return devices[name]["vdsat_v"]

    sink = devices["M3"]["vgs_v"]
    return [
        ("M5", vdd - nodes["SP"], vdsat("M5")),
        ("MA", nodes["SP"] - nodes["XP"], vdsat("MA")),
        ("M6", nodes["XP"] - cascode_v, vdsat("M6")),
        ("M7", cascode_v, vdsat("M7")),
        ("MA2", nodes["YP"], vdsat("MA2")),
        ("M8", LOAD_DROP_V, vdsat("M8")),
        ("M9", vdd - LOAD_DROP_V - nodes["YP"], vdsat("M9")),
        ("MA1", nodes["SP"] - VCM - OUTPUT_SWING_V, vdsat("MA1")),
        ("M2", VCM - OUTPUT_SWING_V - sink, vdsat("M2")),
        ("M1", sink, vdsat("M1")),
        ("M3", nodes["GP"], vdsat("M3")),
        ("M4", vdd - nodes["GP"], vdsat("M4")),
    ]


def operating_point(device: dict, corner_name: str, cache: Path = CACHE) -> tuple[float, float]:
    """|VGS| and vdsat of a sized group at its current, from the table of the corner."""
    table = gmid.table(device["kind"], device["l_um"], corner_name, cache)
    vgs = vgs_at_density(table, device["current_ua"] * 1e-6 / total_width(device))
    return vgs, float(np.interp(vgs, table.vgs, table.vdsat))


def sink_headroom(devices: dict, cache: Path = CACHE) -> list[dict]:
    """M6 over M7 below XP and M1 below M3's gate at every corner, XP and DP from the tables."""
    rows = []
    for item in load_corners():
        point = {name: operating_point(devices[name], item.name, cache) for name in ("MA2", "M6", "M7", "M3", "M1", "M2")}
        xp, dp = point["MA2"][0], point["M3"][0]
        rows.append({
            "corner": item.name,
            "xp_v": xp,
            "dp_v": dp,
            "devices": [
                ("M6", xp - CASCODE_NODE_V, point["M6"][1]),
                ("M7", CASCODE_NODE_V, point["M7"][1]),
                ("M1", dp, point["M1"][1]),
                ("M2", VCM - OUTPUT_SWING_V - dp, point["M2"][1]),
            ],
        })
    return rows


def headroom_violations(rows: list[tuple]) -> list[str]:
    return [f"{name} out of saturation, |VDS| {vds:.3f} V under vdsat {vdsat:.3f} V" for name, vds, vdsat in rows if vds < vdsat]


def budget(ib1: float, ib2: float, ib3: float, booster_ua: float, other_overheads_ua: float) -> dict:
    half = ib1 + ib3 + ib2
    overhead = 2 * booster_ua + other_overheads_ua
    all_in = 2 * half + overhead
    return {
        "half_ua": half,
        "core_ua": 2 * half,
        "booster_ua": 2 * booster_ua,
        "overhead_ua": overhead,
        "all_in_ua": all_in,
        "ff_hi_ua": all_in * FF_HI_SCALE,
        "modulation": PEAK_OUTPUT_UA / ib3,
    }


def budget_violations(figures: dict) -> list[str]:
    found = []
    if figures["overhead_ua"] > OVERHEAD_LIMIT_UA:
        found.append(f"overheads {figures['overhead_ua']:.2f} uA above {OVERHEAD_LIMIT_UA} uA")
    if figures["all_in_ua"] > SUPPLY_TARGET_UA:
        found.append(f"supply all in {figures['all_in_ua']:.2f} uA above {SUPPLY_TARGET_UA} uA")
    if figures["modulation"] > MODULATION_LIMIT:
        found.append(f"modulation m = {figures['modulation']:.3f} above {MODULATION_LIMIT}")
    return found


def loop_gain(frequency: float, gm_a: float, gm_1: float, gm_2: float, r_eff: float,
              c_s: float, c_x: float, c_y: float, rz: float, cz: float) -> complex:
    """Differential local loop broken at MA1's gate, without the sign of the negative loop."""
    s = 2j * math.pi * frequency
    z_y = 1 / (s * c_y + 1 / (rz + 1 / (s * cz)))
    return gm_a * gm_1 * gm_2 * z_y / ((gm_1 + gm_a + 2 / r_eff + s * c_s) * s * c_x)


def unity_gain_hz(gain, low: float = 1e5, high: float = 1e11) -> float:
    if not abs(gain(low)) > 1 > abs(gain(high)):
        raise ValueError(f"loop gain does not cross unity between {low:g} and {high:g} Hz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def local_loop(devices: dict, r_eff: float) -> dict:
    gm = {name: devices[name]["gm_us"] * 1e-6 for name in ("MA", "MA1", "MA2")}
    c_x = (cmim_ff(CSX_SIDE_UM) * CSX_UNITS + devices["MA2"]["cgg_ff"]) * 1e-15
    c_y = devices["MA1"]["cgg_ff"] * 1e-15
    c_s = (2 * cmim_ff(CP_SIDE_UM) * CP_UNITS + S_JUNCTIONS_FF + devices["MA"]["cgg_ff"]) * 1e-15
    rz = rppd_ohm(RZ_LENGTH_UM, RZ_WIDTH_UM, RZ_SEGMENTS, RPPD_SHEET["typ"])
    cz = cmim_ff(CZ_SIDE_UM) * CZ_UNITS * 1e-15
    values = (gm["MA"], gm["MA1"], gm["MA2"], r_eff, c_s, c_x, c_y, rz, cz)
    return {
        "c_x_ff": c_x * 1e15,
        "c_y_ff": c_y * 1e15,
        "c_s_ff": c_s * 1e15,
        "zero_mhz": 1 / (2 * math.pi * rz * cz) / 1e6,
        "asymptote_mhz": gm["MA"] * gm["MA1"] * gm["MA2"] * rz
        / (2 * math.pi * c_x * (gm["MA1"] + gm["MA"] + 2 / r_eff)) / 1e6,
        "unity_mhz": unity_gain_hz(lambda frequency: loop_gain(frequency, *values)) / 1e6,
    }


def booster_loop(devices: dict) -> dict:
    """Unity gain of the booster M3 into M2's gate and the pole at M1's drain, gate loads only."""
    return {
        "booster_mhz": devices["M3"]["gm_us"] * 1e-6 / (2 * math.pi * devices["M2"]["cgg_ff"] * 1e-15) / 1e6,
        "sink_pole_mhz": devices["M2"]["gm_us"] * 1e-6 / (2 * math.pi * devices["M3"]["cgg_ff"] * 1e-15) / 1e6,
    }


def mismatch_sigma(kind: str, area_um2: float, gm_id: float) -> tuple[float, float]:
    """Sigma of one device's VT in mV and of its drain current in relative units."""
    a_vt, a_beta = MISMATCH[kind]
    root_area = math.sqrt(area_um2)
    sigma_vt = a_vt / root_area
    return sigma_vt, math.hypot(gm_id * sigma_vt * 1e-3, a_beta / 100 / root_area)


def offset_terms(devices: dict, r_eff: float) -> dict:
    """Input offset sigma in mV by source, each the difference of two independent halves."""
    def current_sigma(name):
        device = devices[name]
        area = total_width(device) * device["l_um"]
        return mismatch_sigma(device["kind"], area, device["gm_id"])[1]

    gm_a = devices["MA"]["gm_us"] * 1e-6
    per_half = {
        "MA": current_sigma("MA") / devices["MA"]["gm_id"],
        "M5": current_sigma("M5") * devices["M5"]["current_ua"] * 1e-6 * r_eff / 2,
        "M7": current_sigma("M7") * devices["M7"]["current_ua"] * 1e-6 * (1 / gm_a + r_eff / 2),
        "M1": current_sigma("M1") * devices["M1"]["current_ua"] * 1e-6 * r_eff / 2,
    }
    return {name: math.sqrt(2) * sigma * 1e3 for name, sigma in per_half.items()}


def noise_terms(devices: dict, r_eff: float, gamma: float = NOISE_GAMMA) -> dict:
    """White input noise density in V^2/Hz by source, both halves."""
    four_kt = 4 * BOLTZMANN * TEMPERATURE_K

    def channel(name):
        return four_kt * gamma * devices[name]["gm_us"] * 1e-6

    gm_a = devices["MA"]["gm_us"] * 1e-6
    return {
        "R": four_kt * r_eff,
        "M5": 2 * channel("M5") * (r_eff / 2) ** 2,
        "M1": 2 * channel("M1") * (r_eff / 2) ** 2,
        "M7": 2 * channel("M7") * (1 / gm_a + r_eff / 2) ** 2,
        "MA": 2 * four_kt * gamma / gm_a,
    }


def quadrature(terms) -> float:
    return math.sqrt(sum(value * value for value in terms))


def rhigh_length_um(resistance: float, width_um: float) -> float:
    return grid(resistance / RHIGH_SHEET["typ"] * width_um, LAYOUT_GRID_UM)


def reference_currents() -> dict:
    """The two reference currents at tt and 27 C, uA."""
    ptat = SLOPE_FACTOR * THERMAL_VOLTAGE * math.log(REFERENCE_K) / RB_OHM * 1e6
    return {"ptat": ptat, "ctat": VGS_MB5_V / RC_OHM * 1e6}


def replica(unit: dict, unit_ua: float, replica_ua: float, trim: float = 1.0) -> tuple[float, float]:
    """W and L of a replica at the unit's current density: W scales at the unit's L, and where W
    would fall under the kit's least, L grows instead. trim widens it, or where L grew,
    lengthens it."""
    width = unit["w_um"] * replica_ua / unit_ua
    if width >= MIN_WIDTH_UM:
        return grid(width * trim), unit["l_um"]
    return MIN_WIDTH_UM, grid(unit["l_um"] * MIN_WIDTH_UM / width * trim)


def whole_cell(devices: dict, bias: dict) -> tuple[dict, dict]:
    """The devices around gmcore and the overheads they draw at tt, 3.3 V."""
    reference = reference_currents()
    ptat, ctat = reference["ptat"], reference["ctat"]
    ib1_unit = bias["ib1"] / devices["M7"]["fingers"]
    ib2_unit = bias["ib2"] / devices["M8"]["fingers"]
    ib_unit = bias["ib"] / devices["M5"]["fingers"]
    nmos, pmos = gmid.MODELS["nmos"], gmid.MODELS["pmos"]
    mirror_p = {"model": pmos, "w_um": 2.0, "l_um": 8.0, "units": 1}
    mirror_n = {"model": nmos, "w_um": 5.0, "l_um": 2.0, "units": 1}
    core_n = {"model": nmos, "w_um": 2.0, "l_um": 4.0, "units": 1}

    def mos(model, w_um, l_um, units=1):
        return {"model": model, "w_um": w_um, "l_um": l_um, "units": units}

    # M5's replica splits its current into the constant-gm share (IB1 and part of IB3) and the rest
    m5_ptat = M5_REPLICA_UA * (bias["ib1"] + IB3_PTAT_SHARE * bias["ib3"]) / bias["ib"]
    m5_ctat = M5_REPLICA_UA - m5_ptat
    parts = {
        "MB1": mirror_n, "MB2": dict(mirror_n, units=REFERENCE_K), "MB3": mirror_p, "MB4": mirror_p,
        "MB5": core_n, "MB6": mos(nmos, 2.0, 2.0), "MB7": mirror_p, "MB8": mirror_p,
        "MB9": mos(pmos, MIN_WIDTH_UM, 50.0, STARTUP_CHAIN), "MB10": mos(nmos, 20.0, 1.0), "MB11": mos(nmos, 10.0, 1.0),
        "MB12": mos(nmos, 1.0, 1.0), "MB13": mos(nmos, 1.0, 1.0),
        "MB14": mirror_p, "MB15": mos(nmos, *replica(devices["M7"], ib1_unit, ptat, REPLICA_TRIM["M7"])),
        "MB16": mirror_p, "MB17": mos(nmos, *replica(devices["M6"], ib1_unit, ctat)),
        # triode under M6's replica, long enough to hold KR near 0.3 V
        "MB18": mos(nmos, MIN_WIDTH_UM, 12.0),
        "MB19": mirror_n, "MB20": mos(pmos, *replica(devices["M8"], ib2_unit, ptat, REPLICA_TRIM["M8"])),
        "MB21": core_n, "MB22": mos(pmos, *replica(devices["M9"], ib2_unit, ctat)),
        # triode under M9's replica, long enough to hold QR about 1 V below VDD
        "MB23": mos(pmos, MIN_WIDTH_UM, 45.0),
        "MB24": mos(nmos, grid(mirror_n["w_um"] * m5_ptat / ptat), mirror_n["l_um"]),
        "MB25": mos(nmos, grid(core_n["w_um"] * m5_ctat / ctat), core_n["l_um"]),
        "MB26": mos(pmos, *replica(devices["M5"], ib_unit, M5_REPLICA_UA, REPLICA_TRIM["M5"])),
        "MB27": mos(nmos, 2.0, 6.0), "MB28": mirror_p, "MB29": mirror_p, "MB30": mirror_n, "MB31": mirror_n,
        "MB32": mos(nmos, MIN_WIDTH_UM, 2.0),
        # MT's replica, wide so that its VSG sits just above threshold
        "MB33": mos(pmos, 8.0, MT_L_UM, 4),
        "MC1": mos(nmos, 4.0, 2.0), "MC2": mos(nmos, 4.0, 2.0), "MC3": mirror_p, "MC4": mirror_p,
        "MC5": mos(nmos, grid(mirror_n["w_um"] * CMFB_UA / ptat), mirror_n["l_um"]),
        "MC6": mos(pmos, *replica(devices["M5"], ib_unit, PULL_UP_UA)),
        "MC7": mos(pmos, *replica(devices["M5"], ib_unit, PULL_UP_UA)),
    }
    res = {
        "RB": {"w_um": R_WIDTH_UM, "l_um": rppd_length_um(RB_OHM, R_WIDTH_UM, 4, RPPD_SHEET["typ"]), "segments": 4},
        "RC": {"w_um": R_WIDTH_UM, "l_um": rppd_length_um(RC_OHM, R_WIDTH_UM, 16, RPPD_SHEET["typ"]), "segments": 16},
        "RT": {"w_um": R_WIDTH_UM, "l_um": rhigh_length_um(RT_OHM, R_WIDTH_UM), "segments": 4},
        "RG": {"w_um": R_WIDTH_UM, "l_um": rhigh_length_um(RG_OHM, R_WIDTH_UM), "segments": 4},
        "RS1": {"w_um": R_WIDTH_UM, "l_um": rhigh_length_um(RS_OHM, R_WIDTH_UM), "segments": 8},
        "RS2": {"w_um": R_WIDTH_UM, "l_um": rhigh_length_um(RS_OHM, R_WIDTH_UM), "segments": 8},
    }
    # CR holds the VGS-over-R core still; CS and CC compensate the CMFB loop
    cap = {name: {"w_um": side, "l_um": side, "units": 1}
           for name, side in (("CR", 10.0), ("CS1", 8.0), ("CS2", 8.0), ("CC1", 8.0), ("CC2", 8.0))}

    tuned_ua = (VTUNE_TUNED_V - VGS_MB27_V) / RT_OHM * 1e6
    overheads = {
        "constant-gm core": 2 * ptat,
        "VGS over R core": 2 * ctat,
        "start-up": STARTUP_UA,
        "replicas of M7, M6, M8, M9": 2 * ptat + 2 * ctat,
        "replica of M5": M5_REPLICA_UA,
        "CMFB": CMFB_UA + 2 * PULL_UP_UA,
        # the third branch, and MB32's, draw from SC inside the core's current
        f"translator at VTUNE {VTUNE_TUNED_V} V": 2 * tuned_ua,
    }
    figures = {"reference": reference, "whole_cell": parts, "overheads_ua": overheads}
    return {"bias_mos": parts, "res": res, "cap": cap}, figures


def hand_sizing(cache: Path = CACHE) -> tuple[dict, dict]:
    bias = currents()
    devices = {name: size_group(kind, bias[current], gm_id, l_um, widest, cache)
               for name, (kind, current, gm_id, l_um, widest) in GROUPS.items()}
    booster = bias["ib"] * total_width(devices["M4"]) / total_width(devices["M5"])

    rows = tuning_rows(devices["MA"], cache)
    r_eff = 1e6 / GM_NOMINAL_US
    noise = noise_terms(devices, r_eff)
    offset = offset_terms(devices, r_eff)
    cell_sizing, cell_figures = whole_cell(devices, bias)
    cell_figures["overheads_ua"]["boosters beyond the tables"] = 2 * booster * (BOOSTER_DRAW - 1)
    other_overheads = sum(cell_figures["overheads_ua"].values())

    figures = budget(bias["ib1"], bias["ib2"], bias["ib3"], booster, other_overheads)
    figures.update(cell_figures)
    figures.update({
        "devices": devices,
        "tuning": rows,
        "headroom": headroom(devices),
        "sink_headroom": sink_headroom(devices, cache),
        "loop": local_loop(devices, r_eff),
        "booster": booster_loop(devices),
        "noise": {name: math.sqrt(value) * 1e9 for name, value in noise.items()},
        "noise_nv": math.sqrt(sum(noise.values())) * 1e9,
        "offset": offset,
        "offset_mv": quadrature(offset.values()),
        "r": r_estimates(),
    })

    mos = {name: {key: device[key] for key in ("model", "w_um", "l_um", "fingers")} for name, device in devices.items()}
    mos["MT"] = {"model": gmid.MODELS["pmos"], "w_um": grid(MT_W_UM / MT_UNITS), "l_um": MT_L_UM, "fingers": MT_UNITS}
    sizing = {
        "core": {"reference_ua": REFERENCE_UA, "ib1_ua": bias["ib1"], "ib2_ua": bias["ib2"], "ib3_ua": bias["ib3"]},
        "translator": {"voff_v": VOFF_V, "gain": TRANSLATOR_GAIN, "slope_v_per_k": TRANSLATOR_SLOPE_V_PER_K},
        "bias": {"cascode_node_v": CASCODE_NODE_V, "load_drop_v": LOAD_DROP_V},
        "mos": mos,
        "res": {
            "R": {"w_um": R_WIDTH_UM, "l_um": R_LENGTH_UM, "segments": R_SEGMENTS},
            "RZ": {"w_um": RZ_WIDTH_UM, "l_um": RZ_LENGTH_UM, "segments": RZ_SEGMENTS},
        },
        "cap": {
            "CZ": {"w_um": CZ_SIDE_UM, "l_um": CZ_SIDE_UM, "units": CZ_UNITS},
            "CSX": {"w_um": CSX_SIDE_UM, "l_um": CSX_SIDE_UM, "units": CSX_UNITS},
            "CP": {"w_um": CP_SIDE_UM, "l_um": CP_SIDE_UM, "units": CP_UNITS},
            **cell_sizing["cap"],
        },
        "bias_mos": cell_sizing["bias_mos"],
    }
    sizing["res"].update(cell_sizing["res"])
    return sizing, figures


def violations(figures: dict) -> list[str]:
    found = budget_violations(figures) + tuning_violations(figures["tuning"]) + headroom_violations(figures["headroom"])
    found += r_violations()
    for row in figures["sink_headroom"]:
        found += headroom_violations([(f"{name} at {row['corner']}", vds, vdsat) for name, vds, vdsat in row["devices"]])
    return found


def table_text(header: tuple, rows: list[tuple]) -> str:
    cells = [tuple(str(cell) for cell in header)] + [tuple(str(cell) for cell in row) for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells)


def device_table(devices: dict) -> str:
    rows = []
    for name, device in devices.items():
        study = STUDY_SIZES.get(name)
        rows.append((
            name, device["kind"], f"{device['current_ua']:.2f}", f"{device['gm_id']:g}",
            f"{device['fingers']} x {device['w_um']:g}/{device['l_um']:g}",
            f"{total_width(device):.2f}/{device['l_um']:g}",
            f"{study[0]:g}/{study[1]:g}" if study else "",
            f"{device['vgs_v']:.3f}", f"{device['vdsat_v']:.3f}", f"{device['gm_us']:.1f}", f"{device['cgg_ff']:.1f}",
        ))
    rows.append(("MT", "pmos", "", "triode", f"{MT_UNITS} x {grid(MT_W_UM / MT_UNITS):g}/{MT_L_UM:g}",
                 f"{MT_W_UM:.2f}/{MT_L_UM:g}", "4/2", "", "", "", ""))
    header = ("group", "kind", "I (uA)", "gm/ID", "units x W/L", "W/L per half", "study", "VGS (V)",
              "vdsat (V)", "gm (uS)", "Cgg (fF)")
    return table_text(header, rows)


def gate_voltage_table(devices: dict) -> str:
    nodes = NODES_V
    rows = [
        ("MA", "SP - VCM", nodes["SP"] - VCM, devices["MA"]["vgs_v"]),
        ("MA2", "XP", nodes["XP"], devices["MA2"]["vgs_v"]),
        ("MA1", "SP - YP", nodes["SP"] - nodes["YP"], devices["MA1"]["vgs_v"]),
        ("M3", "DP", nodes["DP"], devices["M3"]["vgs_v"]),
    ]
    return table_text(("group", "node", "interim (V)", "table VGS (V)"),
                      [(name, node, f"{simulated:.2f}", f"{table:.3f}") for name, node, simulated, table in rows])


def budget_table(figures: dict) -> str:
    rows = [
        ("supply per half, IB1 + IB3 + IB2", f"{figures['half_ua']:.2f} uA", ""),
        ("core, 2 (IB1 + IB3 + IB2)", f"{figures['core_ua']:.2f} uA", ""),
        ("boosters M3, M4, both halves", f"{figures['booster_ua']:.2f} uA", ""),
    ]
    rows += [(name, f"{value:.2f} uA", "") for name, value in figures["overheads_ua"].items()]
    rows += [
        ("overheads", f"{figures['overhead_ua']:.2f} uA", f"at most {OVERHEAD_LIMIT_UA:g} uA"),
        ("supply all in, tt 3.3 V", f"{figures['all_in_ua']:.2f} uA", f"at most {SUPPLY_TARGET_UA:g} uA"),
        ("supply at ff_hi, x 1.11 x 1.01", f"{figures['ff_hi_ua']:.2f} uA", f"at most {SUPPLY_LIMIT_UA:g} uA"),
        ("modulation m = 8.75 uA / IB3", f"{figures['modulation']:.3f}", f"at most {MODULATION_LIMIT}"),
    ]
    return table_text(("item", "value", "limit"), rows)


def whole_cell_table(parts: dict) -> str:
    return table_text(("device", "model", "units x W/L (um)"), [
        (name, part["model"], f"{part['units']} x {part['w_um']:g}/{part['l_um']:g}") for name, part in parts.items()])


def headroom_table(rows: list[tuple]) -> str:
    return table_text(("device", "|VDS| (V)", "vdsat (V)", "margin (V)"),
                      [(name, f"{vds:.3f}", f"{vdsat:.3f}", f"{vds - vdsat:.3f}") for name, vds, vdsat in rows])


def sink_table(rows: list[dict]) -> str:
    names = [name for name, _, _ in rows[0]["devices"]]
    return table_text(
        ("corner", "XP (V)", "DP (V)", *(f"{name} margin (V)" for name in names)),
        [(row["corner"], f"{row['xp_v']:.3f}", f"{row['dp_v']:.3f}",
          *(f"{vds - vdsat:.3f}" for _, vds, vdsat in row["devices"])) for row in rows])


def tuning_table(rows: list[dict]) -> str:
    return table_text(
        ("corner", "rppd", "SC (V)", "S follows", "gate 0.8 V", "gate 2.0 V", "MT 0.8 V (uS)", "MT 2.0 V (uS)", "R (kOhm)",
         "Gm 0.8 V (uS)", "Gm 2.0 V (uS)", "R least (um)", "R greatest (um)"),
        [(row["corner"], row["res"], f"{row['sc_v']:.3f}", f"{row['follow']:.3f}", f"{row['gate_low_v']:.3f}", f"{row['gate_high_v']:.3f}",
          f"{row['g_mt_low_us']:.2f}", f"{row['g_mt_high_us']:.2f}", f"{row['r_kohm']:.2f}",
          f"{row['gm_low_us']:.2f}", f"{row['gm_high_us']:.2f}", f"{row['least_um']:.1f}", f"{row['greatest_um']:.1f}")
         for row in rows])


def tuning_summary(rows: list[dict]) -> str:
    least = highest(rows, "least_um")
    greatest = lowest(rows, "greatest_um")
    bottom = lowest(rows, "gate_high_v")
    top = highest(rows, "gate_low_v")
    r_segments = 2 * R_SEGMENTS
    chosen = ", ".join(f"{rppd_ohm(R_LENGTH_UM, R_WIDTH_UM, r_segments, sheet) / 1e3:.2f} kOhm {name}"
                       for name, sheet in RPPD_SHEET.items())
    typical = RPPD_SHEET["typ"]
    return "\n".join([
        f"R least {least['least_um']:.1f} um ({rppd_ohm(least['least_um'], R_WIDTH_UM, r_segments, typical) / 1e3:.1f} kOhm typ),"
        f" for Gm at VTUNE {VTUNE_LOW} V at most {GM_LOW_LIMIT_US - GM_SPARE_US:g} uS at {least['corner']}",
        f"R greatest {greatest['greatest_um']:.1f} um ({rppd_ohm(greatest['greatest_um'], R_WIDTH_UM, r_segments, typical) / 1e3:.1f} kOhm typ),"
        f" for Gm at VTUNE {VTUNE_HIGH} V at least {GM_HIGH_LIMIT_US + GM_SPARE_US:g} uS at {greatest['corner']}",
        f"R chosen {R_LENGTH_UM:g} um in {r_segments} segments: {chosen}",
        f"MT's gate from {bottom['gate_high_v']:.3f} V ({bottom['corner']}) to {top['gate_low_v']:.3f} V ({top['corner']}),"
        f" guard {GATE_GUARD_V} V from either rail",
    ])


def report(figures: dict, drawn: dict | None = None) -> str:
    devices = figures["devices"]
    loop = figures["loop"]
    booster = figures["booster"]
    rz = rppd_ohm(RZ_LENGTH_UM, RZ_WIDTH_UM, RZ_SEGMENTS, RPPD_SHEET["typ"])
    noise = ", ".join(f"{name} {value:.1f}" for name, value in figures["noise"].items())
    offset = ", ".join(f"{name} {value:.2f}" for name, value in figures["offset"].items())
    return "\n\n".join([
        "device groups per half, tables at tt\n" + device_table(devices),
        "gate-source voltages, interim simulation against the tables\n" + gate_voltage_table(devices),
        f"headroom at {VDD_LOW} V, outputs {OUTPUT_SWING_V} V from VCM, M7's drain at {CASCODE_NODE_V} V\n"
        + headroom_table(figures["headroom"])
        + f"\nM7's drain may sit from {devices['M7']['vdsat_v']:.3f} V to XP less M6's vdsat,"
        f" {NODES_V['XP'] - devices['M6']['vdsat_v']:.3f} V",
        f"sinks at every corner, XP at MA2's VGS, DP at M3's VGS, M7's drain at {CASCODE_NODE_V} V\n"
        + sink_table(figures["sink_headroom"]),
        "budget at tt, 3.3 V\n" + budget_table(figures),
        f"reference at tt, 27 C: constant-gm {figures['reference']['ptat']:.3f} uA, VGS over R"
        f" {figures['reference']['ctat']:.3f} uA; devices around gmcore\n" + whole_cell_table(figures["whole_cell"]),
        "\n".join([
            "local loop, differential, tt, R_eff 20 kOhm",
            f"C_X {loop['c_x_ff']:.1f} fF (Csx and MA2's gate), C_Y {loop['c_y_ff']:.1f} fF (MA1's gate),"
            f" C_S {loop['c_s_ff']:.1f} fF (2 CP, the junctions at S and MA's gate), Rz {rz / 1e3:.2f} kOhm,"
            f" Cz {cmim_ff(CZ_SIDE_UM) * CZ_UNITS / 1e3:.3f} pF, Csx {cmim_ff(CSX_SIDE_UM) * CSX_UNITS:.1f} fF,"
            f" CP {cmim_ff(CP_SIDE_UM) * CP_UNITS:.1f} fF",
            f"Rz Cz zero {loop['zero_mhz']:.1f} MHz",
            f"f_u {loop['unity_mhz']:.1f} MHz, gm_A gm_1 gm_2 Rz / (2 pi C_X (gm_1 + gm_A + 2/R_eff))"
            f" {loop['asymptote_mhz']:.1f} MHz, no junction or wiring capacitance"
            " (study 36 MHz at tt with IB2 5.5 uA, 35 to 49 MHz with IB2 7 uA)",
            f"booster gm_3 / (2 pi C_G) {booster['booster_mhz']:.1f} MHz, pole at M1's drain"
            f" gm_2 / C_D {booster['sink_pole_mhz']:.0f} MHz",
        ]),
        "tuning range\n" + tuning_table(figures["tuning"]) + "\n" + tuning_summary(figures["tuning"]),
        "R in rppd, typical, 27 C: the study's 1 um wide against the drawn\n" + r_table(figures["r"]),
        "C_S a side at working bias (fF): the plan's budget beside this layout\n" + cs_table(drawn),
        "\n".join([
            f"input noise, white, 1 MHz: {figures['noise_nv']:.1f} nV/rtHz (target 60, limit 120), by source {noise}"
            " (study 43.7 with ideal IB3 sinks, about 46 with them)",
            f"offset sigma: {figures['offset_mv']:.2f} mV (target 3, limit 4), by source {offset}"
            " (study 2.11 with ideal IB3 sinks, about 2.2 with a 100 um2 pair)",
        ]),
    ])


def r_table(rows: list[dict]) -> str:
    header = ("R", "segments", "kOhm", "body a half (fF)", f"I at {R_SIGNAL_V:g} V (uA)", "flicker 1 MHz (A2/Hz)",
              "white (A2/Hz)", "1/f corner (Hz)", "sigma segment (%)", "sigma half (%)", "sigma halves apart (%)")
    return table_text(header, [(
        row["label"], f"{2 * R_SEGMENTS} x {row['width_um']:g}/{row['length_um'] / (2 * R_SEGMENTS):g}",
        f"{row['noise']['ohm'] / 1e3:.2f}", f"{row['body_ff']:.2f}", f"{row['noise']['current_ua']:.2f}",
        f"{row['noise']['flicker_a2_hz']:.3g}", f"{row['noise']['white_a2_hz']:.3g}", f"{row['noise']['corner_hz']:.3g}",
        f"{row['mismatch']['segment']:.3f}", f"{row['mismatch']['half']:.3f}", f"{row['mismatch']['halves']:.3f}",
    ) for row in rows])


def cs_table(drawn: dict | None) -> str:
    text = table_text(("part", "S-well layout, bulk at VDD", "budget", "this layout"), cs_budget_rows(drawn))
    if drawn is None:
        return text + (f"\nno ac run on the last extraction: `obelta bench gmcore ac --corner tt_lo --netlist {EXTRACTED}`"
                       " after `signoff extract` fills the last column")
    return text + (f"\nthis layout: side P at tt_lo from {AC_RUN} on {EXTRACTED}, cm_gain {drawn['cm_gain']:.3f};"
                   f" the plan asks for at most {CS_BUDGET_LIMIT_FF:g} fF")


def write_sizing(sizing: dict, path: Path) -> None:
    def value_text(value):
        return f'"{value}"' if isinstance(value, str) else f"{value}"

    lines = ["# generated by designs/gmcell/hand.py"]
    for section, entries in sizing.items():
        if all(not isinstance(value, dict) for value in entries.values()):
            lines += ["", f"[{section}]"] + [f"{key} = {value_text(value)}" for key, value in entries.items()]
            continue
        for name, values in entries.items():
            lines += ["", f"[{section}.{name}]"] + [f"{key} = {value_text(value)}" for key, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


def main() -> int:
    sizing, figures = hand_sizing()
    write_sizing(sizing, ROOT / "designs/gmcell/sizing.toml")
    found = violations(figures)
    echo("\n".join([report(figures, last_extraction())] + [f"violation: {violation}" for violation in found]))
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
