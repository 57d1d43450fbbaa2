"""The gm/ID hand sizing of the two-stage core and its budget checks."""

import importlib.util
import math
import os
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from obelta import cs, kit, ngspice
from obelta.corners import corner, library_lines
from obelta.sizing import gmid

HAND = Path(__file__).resolve().parents[1] / "designs/gmcell/hand.py"
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("hand", HAND)
hand = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hand)

MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/models"
SEGMENT_UM = hand.R_LENGTH_UM / (2 * hand.R_SEGMENTS)


@pytest.fixture(scope="module")
def sized():
    return hand.hand_sizing()


def tuning_row(name="tt_lo", **values):
    row = {
        "corner": name, "vdd": 2.97, "res": "typ", "sc_v": 1.92, "gate_low_v": 1.28, "gate_high_v": 0.54,
        "top_room_v": 1.69, "g_mt_low_us": 2.5, "g_mt_high_us": 61.0, "r_kohm": 57.0, "gm_low_us": 20.0,
        "gm_high_us": 79.0, "least_um": 150.0, "greatest_um": 350.0,
    }
    row.update(values)
    return row


# currents and budget

def test_currents_are_multiples_of_the_reference():
    bias = hand.currents({"ib1": 0.4, "ib2": 0.55, "ib3": 1.3}, 10.0)
    assert (bias["ib1"], bias["ib2"], bias["ib3"]) == (4.0, 5.5, 13.0)
    assert bias["ib"] == pytest.approx(17.0)
    assert bias["booster"] == pytest.approx(hand.BOOSTER_FRACTION * 17.0)


def test_budget_arithmetic():
    figures = hand.budget(4.0, 5.5, 13.0, 0.34, 4.2)
    assert figures["half_ua"] == pytest.approx(22.5)
    assert figures["core_ua"] == pytest.approx(45.0)
    assert figures["booster_ua"] == pytest.approx(0.68)
    assert figures["overhead_ua"] == pytest.approx(4.88)
    assert figures["all_in_ua"] == pytest.approx(49.88)
    assert figures["ff_hi_ua"] == pytest.approx(49.88 * 1.11 * 1.01)
    assert figures["modulation"] == pytest.approx(8.75 / 13.0)
    assert hand.budget_violations(figures) == []


def test_study_currents_leave_too_little_overhead():
    # 4, 7 and 13 uA draw 48 uA in the core, so 5 uA of overheads would pass 50 uA all in
    figures = hand.budget(4.0, 7.0, 13.0, 0.34, 4.2)
    assert figures["core_ua"] == pytest.approx(48.0)
    assert [text for text in hand.budget_violations(figures) if "all in" in text]


@pytest.mark.parametrize("other, failing", [(4.99 - 0.4, False), (5.01 - 0.4, True)])
def test_overhead_just_either_side(other, failing):
    figures = hand.budget(2.0, 2.0, 13.0, 0.2, other)
    assert figures["overhead_ua"] == pytest.approx(other + 0.4)
    found = [text for text in hand.budget_violations(figures) if "overheads" in text]
    assert bool(found) == failing


@pytest.mark.parametrize("ib2, failing", [(5.5 - 0.005, False), (5.5 + 0.005, True)])
def test_all_in_just_either_side(ib2, failing):
    # 2 (4 + 13 + 5.5) + 5 is 50 uA
    figures = hand.budget(4.0, ib2, 13.0, 0.0, 5.0)
    found = [text for text in hand.budget_violations(figures) if "all in" in text]
    assert bool(found) == failing
    assert not [text for text in hand.budget_violations(figures) if "overheads" in text]


@pytest.mark.parametrize("scale, failing", [(1.001, False), (0.999, True)])
def test_modulation_just_either_side(scale, failing):
    ib3 = 8.75 / 0.75 * scale
    figures = hand.budget(1.0, 1.0, ib3, 0.0, 0.0)
    found = [text for text in hand.budget_violations(figures) if "modulation" in text]
    assert bool(found) == failing


# tuning range

def test_gate_follows_the_translator_law(sized):
    _, figures = sized
    for row in figures["tuning"]:
        assert row["gate_low_v"] == pytest.approx(row["sc_v"] - hand.VOFF_V)
        assert row["gate_high_v"] == pytest.approx(row["sc_v"] - hand.VOFF_V - hand.TRANSLATOR_GAIN * 1.2)
        assert row["top_room_v"] == pytest.approx(row["vdd"] - row["gate_low_v"])
    assert len(figures["tuning"]) == 10


def test_translator_law_falls_with_temperature():
    assert hand.gate_drive(0.8) == pytest.approx(hand.VOFF_V)
    assert hand.gate_drive(2.0, 125.0) == pytest.approx(hand.VOFF_V + hand.TRANSLATOR_GAIN * 1.2 + hand.TRANSLATOR_SLOPE_V_PER_K * 98)
    assert hand.gate_drive(0.8, 125.0) < hand.gate_drive(0.8) < hand.gate_drive(0.8, -40.0)


def test_gm_scales_by_the_follow_factor(sized):
    _, figures = sized
    for row in figures["tuning"]:
        assert 0.6 < row["follow"] < 0.85
        parallel = 1e3 / row["r_kohm"] + row["g_mt_low_us"]
        assert row["gm_low_us"] == pytest.approx(row["follow"] * parallel)


@pytest.mark.parametrize("gate, failing", [(0.351, False), (0.349, True)])
def test_gate_guard_above_vss_just_either_side(gate, failing):
    found = [text for text in hand.tuning_violations([tuning_row(gate_high_v=gate)], 220.0) if "above VSS" in text]
    assert bool(found) == failing


@pytest.mark.parametrize("room, failing", [(0.351, False), (0.349, True)])
def test_gate_guard_below_vdd_just_either_side(room, failing):
    found = [text for text in hand.tuning_violations([tuning_row(top_room_v=room)], 220.0) if "below VDD" in text]
    assert bool(found) == failing


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_both_orders(order):
    rows = [
        tuning_row("ss_lo", gate_high_v=0.29, top_room_v=0.25, least_um=230.0, greatest_um=210.0),
        tuning_row("ff_hi", gate_high_v=0.10, top_room_v=0.28, least_um=240.0, greatest_um=215.0),
    ][::order]
    found = " | ".join(hand.tuning_violations(rows, 220.0))
    assert "0.100 V at ff_hi" in found
    assert "0.250 V below VDD at ss_lo" in found
    assert "240.0 um that gm_low needs at ff_hi" in found
    assert "210.0 um that gm_high allows at ss_lo" in found
    assert hand.lowest(rows, "gate_high_v")["corner"] == "ff_hi"
    assert hand.highest(rows, "least_um")["corner"] == "ff_hi"


def test_worst_corner_of_a_garbled_row_fails():
    rows = [tuning_row("ss_lo", gate_high_v=float("nan")), tuning_row("ff_hi", gate_high_v=0.5)]
    with pytest.raises(ValueError, match="not a number"):
        hand.lowest(rows, "gate_high_v")


@pytest.mark.parametrize("length, failing", [(150.01, False), (149.99, True)])
def test_r_least_just_either_side(length, failing):
    found = [text for text in hand.tuning_violations([tuning_row()], length) if "gm_low" in text]
    assert bool(found) == failing


@pytest.mark.parametrize("length, failing", [(349.99, False), (350.01, True)])
def test_r_greatest_just_either_side(length, failing):
    found = [text for text in hand.tuning_violations([tuning_row()], length) if "gm_high" in text]
    assert bool(found) == failing


def test_no_r_meets_gm_low_when_mt_alone_exceeds_it():
    found = hand.tuning_violations([tuning_row(least_um=math.inf)], 220.0)
    assert found == ["MT alone exceeds gm_low at tt_lo, so no R meets it"]


def test_r_bounds_hold_the_chosen_length(sized):
    _, figures = sized
    rows = figures["tuning"]
    assert hand.highest(rows, "least_um")["least_um"] < hand.R_LENGTH_UM < hand.lowest(rows, "greatest_um")["greatest_um"]
    for row in rows:
        assert row["gm_low_us"] <= hand.GM_LOW_LIMIT_US and row["gm_high_us"] >= hand.GM_HIGH_LIMIT_US


def test_rppd_length_inverts_its_resistance():
    for sheet in hand.RPPD_SHEET.values():
        resistance = hand.rppd_ohm(220.0, 1.0, 8, sheet)
        assert hand.rppd_length_um(resistance, 1.0, 8, sheet) == pytest.approx(220.0)


@pytest.mark.parametrize("name", ["tt_lo", "ss_lo", "ff_hi"])
def test_follow_factor_against_an_ac_run(name, sized, tmp_path):
    _, sizing_figures = sized
    ma = sizing_figures["devices"]["MA"]
    item = corner(name)
    point = hand.input_device(ma, item, tmp_path / "op")
    context = {
        "libraries": library_lines(item), "temp": item.temp, "vdd": item.vdd, "gate_v": hand.VCM,
        "drain_v": hand.NODES_V["XP"], "current_ua": ma["current_ua"] / ma["fingers"], "w_um": ma["w_um"], "l_um": ma["l_um"],
    }
    deck = ngspice.render(CASES / "input_follow_ac.sp.j2", context, tmp_path / "ac")
    figures = ngspice.run(deck, ["follow", "follow_deg"])
    assert point["follow"] == pytest.approx(figures["follow"], rel=0.005)
    assert abs(figures["follow_deg"]) < 1
    row = next(row for row in sizing_figures["tuning"] if row["corner"] == name)
    assert row["follow"] == pytest.approx(point["follow"]) and row["sc_v"] == pytest.approx(point["source_v"])


def test_follow_factor_of_an_unknown_model_fails(sized, tmp_path):
    _, sizing_figures = sized
    ma = dict(sizing_figures["devices"]["MA"], model="nokit_pmos")
    with pytest.raises(ngspice.NgspiceError):
        hand.input_device(ma, corner("tt_lo"), tmp_path)


@pytest.mark.parametrize("name", ["tt_lo", "ss_lo", "ff_lo"])
def test_passives_mt_and_booster_against_the_kit(name, sized, tmp_path):
    _, sizing_figures = sized
    m5, m4 = sizing_figures["devices"]["M5"], sizing_figures["devices"]["M4"]
    item = corner(name)
    context = {
        "libraries": library_lines(item), "r_w_um": hand.R_WIDTH_UM, "r_l_um": SEGMENT_UM, "source": 1.92,
        "mt_w_um": hand.MT_W_UM / hand.MT_UNITS, "mt_l_um": hand.MT_L_UM,
        "vgt_low": round(hand.gate_drive(0.8), 6), "vgt_high": round(hand.gate_drive(2.0), 6),
        "vdd": 3.3, "m5_vgs": round(m5["vgs_v"], 6), "booster_drain": hand.NODES_V["GP"], "m5_l_um": m5["l_um"],
        "m5_w_um": m5["w_um"], "m5_units": m5["fingers"], "m4_w_um": m4["w_um"], "m4_units": m4["fingers"],
    }
    deck = ngspice.render(CASES / "hand_op.sp.j2", context, tmp_path)
    figures = ngspice.run(deck, ["r_ohm", "g_low_us", "g_high_us", "booster_ratio"])
    assert hand.rppd_ohm(SEGMENT_UM, hand.R_WIDTH_UM, 1, hand.RPPD_SHEET[item.res]) == pytest.approx(figures["r_ohm"], rel=1e-3)

    table = gmid.table("pmos", hand.MT_L_UM, name)
    assert hand.mt_conductance_us(table, hand.gate_drive(0.8)) == pytest.approx(figures["g_low_us"], rel=0.05)
    assert hand.mt_conductance_us(table, hand.gate_drive(2.0)) == pytest.approx(figures["g_high_us"], rel=0.05)

    # M4 at the kit's least width draws more than its width says, and the budget allows for it
    width_ratio = hand.total_width(m4) / hand.total_width(m5)
    assert figures["booster_ratio"] > width_ratio
    assert figures["booster_ratio"] <= width_ratio * hand.BOOSTER_DRAW * 1.02


def kit_parameter(path: Path, section: str, name: str) -> float:
    text = path.read_text()
    block = re.search(rf"^\.LIB {section}$(.*?)^\.ENDL", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert block, f"{path}: no section {section}"
    value = re.search(rf"\.param {name}\s*=\s*(\S+)", block.group(1))
    assert value, f"{path}: no {name} in {section}"
    return float(value.group(1))


# R drawn narrow, its noise, its mismatch and the C_S budget

def test_drawn_r_keeps_the_study_ohms():
    assert hand.R_WIDTH_UM == 0.5
    assert SEGMENT_UM == pytest.approx(round(SEGMENT_UM / 0.005) * 0.005, abs=1e-9)
    study = hand.rppd_ohm(220.0, 1.0, 8, hand.RPPD_SHEET["typ"])
    assert hand.rppd_ohm(hand.R_LENGTH_UM, 0.5, 8, hand.RPPD_SHEET["typ"]) == pytest.approx(study, rel=1e-3)
    assert hand.r_violations() == []


@pytest.mark.parametrize("width, failing", [(0.5, False), (0.495, True)])
def test_r_width_just_either_side(width, failing):
    length = hand.drawn_r_length_um(width)
    found = [text for text in hand.r_violations(width, length) if "Rppd.a" in text]
    assert bool(found) == failing


@pytest.mark.parametrize("apart, failing", [(0.00099, False), (0.00101, True), (-0.00099, False), (-0.00101, True)])
def test_r_ohms_just_either_side(apart, failing):
    study = hand.rppd_ohm(220.0, 1.0, 8, hand.RPPD_SHEET["typ"])
    length = hand.rppd_length_um(study * (1 + apart), 0.5, 8, hand.RPPD_SHEET["typ"])
    found = [text for text in hand.r_violations(0.5, length) if "from the study's" in text]
    assert bool(found) == failing


@pytest.mark.parametrize("width, length", [(0.5, 13.775), (1.0, 27.5)])
def test_flicker_noise_against_the_kit(width, length, tmp_path):
    current = 6.13e-6
    context = {"libraries": library_lines(corner("tt_lo")), "current_a": current, "w_um": width, "l_um": length,
               "low_hz": 1, "high_hz": 1e6}
    deck = ngspice.render(CASES / "rppd_noise.sp.j2", context, tmp_path)
    figures = ngspice.run(deck, ["r_ohm", "noise_low_v2_hz", "noise_high_v2_hz"])
    ohms = hand.rppd_ohm(length, width, 1, hand.RPPD_SHEET["typ"])
    assert figures["r_ohm"] == pytest.approx(ohms, rel=1e-3)
    # the noise current flows across the body, between the heads
    body = hand.RPPD_SHEET["typ"] * length / (width + hand.RPPD_WIDTH_GAIN_UM)
    white = 4 * hand.BOLTZMANN * hand.TEMPERATURE_K * ohms
    for name, frequency in (("noise_low_v2_hz", 1.0), ("noise_high_v2_hz", 1e6)):
        flicker = hand.rppd_flicker_a2_hz(current, width, length, frequency) * body**2
        assert figures[name] == pytest.approx(flicker + white, rel=0.03)
    # at 1 Hz the flicker noise is most of it, so the formula is tested and not the white floor
    assert hand.rppd_flicker_a2_hz(current, width, length, 1.0) * body**2 > 50 * white


def test_r_noise_of_the_whole_is_a_segments_share():
    one = hand.r_noise(0.5, 13.775, 1, 1e-6)
    eight = hand.r_noise(0.5, 8 * 13.775, 8, 1e-6)
    # eight segments in series: each segment's current over eight, the white noise over eight
    assert eight["flicker_a2_hz"] == pytest.approx(one["flicker_a2_hz"] / 8, rel=1e-9)
    assert eight["white_a2_hz"] == pytest.approx(one["white_a2_hz"] / 8, rel=1e-9)
    narrow, wide = hand.r_noise(0.5, 110.2, 8, 6e-6), hand.r_noise(1.0, 220.0, 8, 6e-6)
    assert 3 < narrow["flicker_a2_hz"] / wide["flicker_a2_hz"] < 4.5
    assert narrow["corner_hz"] > wide["corner_hz"]


@pytest.mark.parametrize("width, length", [(0.5, 13.775), (1.0, 27.5)])
def test_mismatch_of_the_halves_against_the_kit(width, length, tmp_path):
    context = {"pairs": 200, "segments": 4, "seed": 7, "w_um": width, "l_um": length}
    deck = ngspice.render(CASES / "rppd_mismatch.sp.j2", context, tmp_path)
    figures = ngspice.run(deck, ["halves_pct"])
    hand_pct = hand.r_mismatch_pct(width, 8 * length, 4)["halves"]
    # 200 pairs give the spread to about 5% (one sigma)
    assert figures["halves_pct"] == pytest.approx(hand_pct, rel=0.2)


def test_narrow_r_has_a_quarter_of_the_body_and_twice_the_mismatch():
    narrow, wide = hand.r_body_ff(0.5, 110.2, 4), hand.r_body_ff(1.0, 220.0, 4)
    assert narrow == pytest.approx(5.66, abs=0.01)
    assert wide == pytest.approx(16.08, abs=0.01)
    ratio = hand.r_mismatch_pct(0.5, 110.2, 4)["halves"] / hand.r_mismatch_pct(1.0, 220.0, 4)["halves"]
    assert 2.0 < ratio < 2.5


def test_cs_budget_totals_are_the_plans():
    rows = hand.cs_budget_rows(None)
    assert rows[-1] == ("total", "80.2", "60.9", "-")
    drawn = {"wiring_s": 30.0, "wiring_chain": 10.0, "r_body": 4.0, "drains_outside": 12.0, "drains_in_well": 9.0,
             "well": 40.0, "mt_share": 8.0}
    rows = hand.cs_budget_rows(drawn)
    assert rows[0][-1] == "40.0" and rows[1][-1] == "21.0"
    assert rows[-1][-1] == "113.0"


def ac_run(folder: Path, netlist_text: str, log: str | None) -> tuple[Path, Path]:
    extracted = folder / "gmcore.spice"
    extracted.write_text(netlist_text)
    run = folder / "run"
    run.mkdir()
    (run / "cell.spice").write_text(netlist_text)
    if log is not None:
        (run / "run.log").write_text(log)
    return extracted, run


LOG = """cs_sp_drains_in_well_ff = 9.5
cs_sp_drains_outside_ff = 12.5
cs_sp_well_ff = 40.0
well_sc_ff = 17.0
cm_gain = 1.0
"""


def test_last_extraction_reads_its_ac_run(tmp_path):
    text = (Path(__file__).resolve().parents[1] / "cells/gmcore.spice").read_text()
    found = hand.last_extraction(*ac_run(tmp_path, text, LOG))
    assert found["drains_in_well"] == 9.5 and found["mt_share"] == 8.5 and found["cm_gain"] == 1.0
    assert found["r_body"] == pytest.approx(hand.r_body_ff(hand.R_WIDTH_UM, hand.R_LENGTH_UM, hand.R_SEGMENTS))


def test_a_run_on_another_netlist_is_not_the_last_extraction(tmp_path):
    extracted, run = ac_run(tmp_path, "* one netlist\n", LOG)
    (run / "cell.spice").write_text("* another netlist\n")
    assert hand.last_extraction(extracted, run) is None
    assert hand.last_extraction(tmp_path / "none.spice", run) is None


@pytest.mark.parametrize("log, error, message", [
    (None, ValueError, "no run.log"),
    (LOG.replace("well_sc_ff = 17.0\n", ""), ngspice.NgspiceError, "missing from the output: \\['well_sc_ff'\\]"),
    (LOG.replace("cm_gain = 1.0", "cm_gain = garbled"), ngspice.NgspiceError, "figure cm_gain does not parse"),
])
def test_an_ac_run_without_its_figures_fails(log, error, message, tmp_path):
    text = (Path(__file__).resolve().parents[1] / "cells/gmcore.spice").read_text()
    with pytest.raises(error, match=message):
        hand.last_extraction(*ac_run(tmp_path, text, log))


def test_passive_constants_are_the_kits():
    for name, sheet in hand.RPPD_SHEET.items():
        assert kit_parameter(MODELS / "cornerRES.lib", f"res_{name}", "rsh_rppd") == sheet
    assert kit_parameter(MODELS / "cornerCAP.lib", "cap_typ", "cap_carea") == pytest.approx(hand.CMIM_FF_PER_UM2 * 1e-15)
    model = (MODELS / "capacitors_mod.lib").read_text()
    assert f"CJSW={hand.CMIM_FF_PER_UM * 1e3:g}E-18" in model


def rppd_model_value(name: str) -> float:
    text = (MODELS / "resistors_mod.lib").read_text()
    block = re.search(r"^\.subckt rppd .*?^\.ends rppd", text, re.MULTILINE | re.DOTALL)
    assert block, "no rppd subcircuit in resistors_mod.lib"
    found = re.search(rf"^\+\s*{name}\s*=\s*([-+0-9.eE]+)", block.group(0), re.MULTILINE)
    assert found, f"no {name} in rppd"
    return float(found.group(1))


def test_rppd_noise_mismatch_and_body_constants_are_the_kits():
    assert (rppd_model_value("kfn"), rppd_model_value("afn"), rppd_model_value("bfn")) == (
        hand.RPPD_KFN, hand.RPPD_AFN, hand.RPPD_BFN)
    assert (rppd_model_value("smm_rsh"), rppd_model_value("smm_w"), rppd_model_value("smm_l")) == (
        hand.RPPD_SMM_RSH_PCT, hand.RPPD_SMM_W_UM, hand.RPPD_SMM_L_UM)
    assert rppd_model_value("lhead") == pytest.approx(cs.RPPD_LHEAD_UM * 1e-6)
    assert rppd_model_value("cax") == pytest.approx(cs.RPPD_CA_F_PER_UM2)
    assert rppd_model_value("cpx") == pytest.approx(cs.RPPD_CP_F_PER_UM)
    assert rppd_model_value("kappa") == cs.RPPD_KAPPA
    assert rppd_model_value("rzspec") == pytest.approx(hand.RPPD_END_OHM_UM * 1e-6)


# headroom

@pytest.mark.parametrize("vds, failing", [(0.301, False), (0.299, True)])
def test_headroom_just_either_side(vds, failing):
    found = hand.headroom_violations([("M1", vds, 0.300), ("M5", 1.0, 0.25)])
    assert bool(found) == failing
    assert all("M1" in text for text in found)


def test_headroom_puts_m1_drain_at_m3_gate(sized):
    _, figures = sized
    rows = {name: (vds, vdsat) for name, vds, vdsat in figures["headroom"]}
    devices = figures["devices"]
    assert rows["M1"][0] == pytest.approx(devices["M3"]["vgs_v"])
    assert rows["M2"][0] == pytest.approx(hand.VCM - hand.OUTPUT_SWING_V - devices["M3"]["vgs_v"])
    assert rows["M7"][0] == pytest.approx(hand.CASCODE_NODE_V)


def test_headroom_splits_the_load_at_its_bias(sized):
    # M8 alone takes the drop that VBLC leaves it, not its share of VDD - YP
    sizing, figures = sized
    rows = {name: (vds, vdsat) for name, vds, vdsat in figures["headroom"]}
    assert rows["M8"][0] == pytest.approx(sizing["bias"]["load_drop_v"])
    assert rows["M9"][0] == pytest.approx(hand.VDD_LOW - hand.LOAD_DROP_V - hand.NODES_V["YP"])
    assert rows["M8"][0] > rows["M8"][1]


def test_sink_headroom_at_every_corner(sized):
    _, figures = sized
    rows = figures["sink_headroom"]
    assert [row["corner"] for row in rows] == [row["corner"] for row in figures["tuning"]]
    for row in rows:
        devices = {name: vds for name, vds, _ in row["devices"]}
        assert devices["M6"] == pytest.approx(row["xp_v"] - hand.CASCODE_NODE_V)
        assert devices["M1"] == pytest.approx(row["dp_v"])


@pytest.mark.parametrize("vds, failing", [(0.101, False), (0.099, True)])
def test_sink_violation_names_its_corner(sized, vds, failing):
    _, figures = sized
    row = {"corner": "ff_hi", "xp_v": 0.57, "dp_v": 0.55, "devices": [("M6", vds, 0.100)]}
    found = hand.violations(dict(figures, sink_headroom=[row]))
    assert found == (["M6 at ff_hi out of saturation, |VDS| 0.099 V under vdsat 0.100 V"] if failing else [])


# local loop, noise and offset

def test_unity_gain_meets_the_asymptote_above_the_zero():
    values = dict(gm_a=50e-6, gm_1=150e-6, gm_2=100e-6, r_eff=20e3, c_s=1e-18, c_x=70e-15, c_y=1e-18, rz=6e3, cz=1e-6)
    expected = 50e-6 * 150e-6 * 100e-6 * 6e3 / (2 * math.pi * 70e-15 * (150e-6 + 50e-6 + 1e-4))
    frequency = hand.unity_gain_hz(lambda f: hand.loop_gain(f, **values))
    assert frequency == pytest.approx(expected, rel=1e-3)


def test_loop_that_never_crosses_unity_fails():
    with pytest.raises(ValueError, match="does not cross unity"):
        hand.unity_gain_hz(lambda f: 0.5)


def test_noise_floor_of_the_degeneration():
    devices = {name: {"gm_us": 1e-9} for name in ("M5", "M1", "M7")}
    devices["MA"] = {"gm_us": 1e9}
    terms = hand.noise_terms(devices, 20e3)
    assert math.sqrt(terms["R"]) * 1e9 == pytest.approx(18.2, abs=0.05)
    assert math.sqrt(sum(terms.values())) * 1e9 == pytest.approx(18.2, abs=0.05)


def test_offset_of_a_100_um2_sink_pair():
    # about 0.7 mV at gm/ID 5 and 13 uA, referred through R_eff / 2
    devices = {
        "M1": {"kind": "nmos", "w_um": 25.0, "fingers": 1, "l_um": 4.0, "gm_id": 5.0, "current_ua": 13.0},
        "M5": {"kind": "pmos", "w_um": 1e6, "fingers": 1, "l_um": 1e6, "gm_id": 5.0, "current_ua": 17.0},
        "M7": {"kind": "nmos", "w_um": 1e6, "fingers": 1, "l_um": 1e6, "gm_id": 5.0, "current_ua": 4.0},
        "MA": {"kind": "pmos", "w_um": 1e6, "fingers": 1, "l_um": 1e6, "gm_id": 13.0, "current_ua": 4.0,
               "gm_us": 52.0},
    }
    terms = hand.offset_terms(devices, 20e3)
    expected = math.sqrt(2) * 13e-6 * math.hypot(5 * 0.7e-3, 0.005 / 10) * 10e3 * 1e3
    assert terms["M1"] == pytest.approx(expected)
    assert 0.6 < terms["M1"] < 0.7
    assert max(terms["M5"], terms["M7"], terms["MA"]) < 0.01


def test_mismatch_scales_with_area():
    small, _ = hand.mismatch_sigma("nmos", 1.0, 5)
    large, _ = hand.mismatch_sigma("nmos", 4.0, 5)
    assert (small, large) == (pytest.approx(7.0), pytest.approx(3.5))
    assert hand.mismatch_sigma("pmos", 1.0, 5)[0] == pytest.approx(4.5)


# sizing

def test_unit_below_the_kit_width_fails():
    with pytest.raises(ValueError, match="below 0.3 um"):
        hand.size_group("pmos", 0.01, 5.5, 3.0, 16.0)


def test_sizing_keeps_the_schema(sized):
    sizing, _ = sized
    assert list(sizing) == ["core", "translator", "bias", "mos", "res", "cap", "bias_mos"]
    assert list(sizing["core"]) == ["reference_ua", "ib1_ua", "ib2_ua", "ib3_ua"]
    assert list(sizing["translator"]) == ["voff_v", "gain", "slope_v_per_k"]
    assert list(sizing["bias"]) == ["cascode_node_v", "load_drop_v"]
    assert list(sizing["mos"]) == ["M5", "MA", "M6", "M7", "MA2", "M8", "M9", "MA1", "M1", "M2", "M3", "M4", "MT"]
    for values in sizing["mos"].values():
        assert list(values) == ["model", "w_um", "l_um", "fingers"]
        assert values["fingers"] % 2 == 0 and values["w_um"] >= hand.MIN_WIDTH_UM
    assert list(sizing["res"]) == ["R", "RZ", "RB", "RC", "RT", "RG", "RS1", "RS2"]
    assert all(list(values) == ["w_um", "l_um", "segments"] for values in sizing["res"].values())
    assert list(sizing["cap"]) == ["CZ", "CSX", "CP", "CR", "CS1", "CS2", "CC1", "CC2"]
    assert all(list(values) == ["w_um", "l_um", "units"] for values in sizing["cap"].values())


def test_m4_runs_at_m5_density(sized):
    sizing, figures = sized
    devices = figures["devices"]
    assert (devices["M4"]["l_um"], devices["M4"]["gm_id"]) == (devices["M5"]["l_um"], devices["M5"]["gm_id"])
    ratio = hand.total_width(devices["M4"]) / hand.total_width(devices["M5"])
    assert figures["booster_ua"] == pytest.approx(2 * 17.0 * ratio)


def test_committed_sizing_is_the_hand_sizing(sized, tmp_path):
    sizing, figures = sized
    written = tmp_path / "sizing.toml"
    hand.write_sizing(sizing, written)
    assert written.read_text() == (hand.ROOT / "designs/gmcell/sizing.toml").read_text()
    assert written.read_text().startswith("# generated by designs/gmcell/hand.py\n")
    with open(written, "rb") as stream:
        assert tomllib.load(stream) == sizing
    assert hand.violations(figures) == []


@pytest.mark.parametrize("name", ["pmos_tt_lo_l3.csv", "pmos_ss_hi_l2.csv"])
def test_garbled_table_fails(name, sized, tmp_path):
    for path in [*(hand.ROOT / hand.CACHE).glob("*.csv"), *(hand.ROOT / hand.CACHE).glob("*.key")]:
        shutil.copy(path, tmp_path / path.name)
    lines = (tmp_path / name).read_text().splitlines(keepends=True)
    fields = lines[40].split(",")
    fields[3] = "abc"
    lines[40] = ",".join(fields)
    (tmp_path / name).write_text("".join(lines))
    with pytest.raises(ValueError, match=name.removesuffix(".csv")):
        hand.hand_sizing(tmp_path)


def test_missing_table_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match="nokit"):
        hand.hand_sizing(tmp_path / "empty")
