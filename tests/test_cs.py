"""The common-mode capacitance at S, part by part (obelta/cs.py)."""

from pathlib import Path

import pytest

from obelta import cs, ngspice
from obelta.corners import corner, library_lines

CASES = Path(__file__).parent / "cases" / "cs"
SMALL = (CASES / "small.spice").read_text()


def test_rppd_end_is_the_kits_formula_by_hand():
    # 0.5 um by 13.775 um: a = (13.775 + 0.86) 0.5 / 2 = 3.659 um2, p = 15.135 um
    assert cs.rppd_end_ff(0.5, 13.775) == pytest.approx((90 * 3.65875 + 25 * 15.135) * 1e-3, rel=1e-6)
    # with postsim the extraction's share comes off: 1.853 um of width and 4.6 um of perimeter
    ax = 175 / 90 * (1 - 1 / (1.5 * 13.775 + 1))
    assert cs.rppd_end_ff(0.5, 13.775, postsim=True) == pytest.approx(
        (90 * (3.65875 - 0.5 * ax) + 25 * (15.135 - 4.6)) * 1e-3, rel=1e-6)


@pytest.mark.parametrize("width, length, postsim", [(0.5, 13.775, 0), (1.0, 27.5, 0), (0.5, 13.775, 1)])
def test_rppd_body_against_an_ac_run(width, length, postsim, tmp_path):
    deck = ngspice.render(CASES / "body.sp.j2", {"libraries": library_lines(corner("tt_lo")), "w_um": width,
                                                  "l_um": length, "postsim": postsim}, tmp_path)
    figures = ngspice.run(deck, ["body_ff"])
    assert figures["body_ff"] == pytest.approx(2 * cs.rppd_end_ff(width, length, postsim=bool(postsim)), rel=0.01)


def test_parts_of_the_small_cell_by_hand():
    plan = cs.plan(SMALL, "gmcore")
    side_p, side_n = plan.static["SP"], plan.static["SN"]
    # SP: 10 fF to VSS and 2 fF to XP; the chain: 3 fF from RA1 to VDD and half of SC's 4 fF
    assert side_p["wiring_s"] == pytest.approx(12.0)
    assert side_p["wiring_chain"] == pytest.approx(5.0)
    assert side_n["wiring_s"] == pytest.approx(0.0)
    assert side_n["wiring_chain"] == pytest.approx(2.0)
    assert side_p["r_body"] == pytest.approx(4 * cs.rppd_end_ff(0.5, 13.775))
    paths = {part: [path for path, _ in plan.drains[("SP", part)]] for part in cs.DRAINS}
    assert paths["drains_outside"] == ["@n.xdut.xm5.nsg13_hv_pmos[cjd]", "@n.xdut.xm5.nsg13_hv_pmos[cgdol]"]
    assert paths["drains_in_well"] == ["@n.xdut.xma.nsg13_hv_pmos[cjd]"]
    assert plan.drains[("SN", "drains_outside")] == [] and plan.drains[("SN", "drains_in_well")] == []


def test_parts_against_an_ac_drive_of_the_moving_nets(tmp_path):
    """The second simulation of the parts: every net that moves with S driven by one ac source,
    every still net held, the current from SP and half of SC's is side P's C_S."""
    (tmp_path / "small.spice").write_text(SMALL)
    plan = cs.plan(SMALL, "gmcore")
    drains = {cs.figure("SP", part): cs.drains_expression(plan.drains[("SP", part)]) for part in cs.DRAINS}
    deck = ngspice.render(CASES / "measure.sp.j2", {
        "libraries": library_lines(corner("tt_lo")), "netlist": "small.spice", "drains": drains}, tmp_path)
    figures = ngspice.run(deck, ["side_p_ff", *drains])
    assert figures[cs.figure("SP", "drains_outside")] > 5 and figures[cs.figure("SP", "drains_in_well")] > 2
    total = sum(plan.static["SP"].values()) + sum(figures[name] for name in drains)
    # the devices' intrinsic capacitances are no part, so a few percent stays between them
    assert total == pytest.approx(figures["side_p_ff"], rel=0.05)


def test_deck_lines_add_the_wells_and_half_of_sc():
    plan = cs.plan(SMALL, "gmcore")
    lines = dict(cs.deck_lines(plan, {"SP": "well_sp_ff", "SC": "well_sc_ff"}))
    assert list(lines) == cs.figure_names()
    assert lines["cs_sp_well_ff"] == "well_sp_ff" and lines["cs_sn_well_ff"] == "0"
    assert lines["cs_sp_mt_share_ff"] == "0.5 * well_sc_ff"
    assert float(lines["cs_sp_wiring_s_ff"]) == pytest.approx(12.0)
    assert lines["cs_sp_total_ff"] == " + ".join(f"cs_sp_{part}_ff" for part in cs.PARTS[:-1])
    bare = dict(cs.deck_lines(plan, {}))
    assert bare["cs_sp_well_ff"] == "0" and bare["cs_sp_mt_share_ff"] == "0"


def test_deck_lines_without_a_drains_part_fail():
    plan = cs.plan(SMALL, "gmcore")
    del plan.drains[("SN", "drains_in_well")]
    with pytest.raises(cs.BudgetError, match="no drains_in_well of SN"):
        cs.deck_lines(plan, {})


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("XR_A1 RA1 SC", "XR_A1 RA1 SN"), "reaches"),
    (lambda text: text.replace("XR_A0 SP RA1", "XR_A0 VSS RA1"), "from SP does not reach SC"),
    (lambda text: text.replace("XR_A1 RA1 SC", "XR_X RA1 VSS VSS rppd w=0.5u l=13.775u b=0\nXR_A1 RA1 SC"),
     "passes RA1, which joins 3 rppd ends"),
    (lambda text: text.replace("XR_A1 RA1 SC", "XR_A1 RA1 RA2"), "does not reach SC"),
    (lambda text: text.replace("CW1 SP VSS 10f", "CW1 SP VSS ten"), "capacitor line not understood"),
    (lambda text: text.replace("XR_A0 SP RA1 VSS rppd w=0.5u", "XR_A0 SP RA1 VSS rppd"), "has no w"),
    (lambda text: text.replace("l=13.775u b=0\nXR_A1", "l=long b=0\nXR_A1"), "is not a number"),
    (lambda text: text.replace("XM5 SP VBP VDD VDD", "XM5 SP VBP VDD"), "needs four nets"),
    (lambda text: text.replace("XR_A0 SP RA1 VSS rppd", "XR_A0 SP RA1 rppd"), "needs three nets"),
    (lambda text: text.replace("XCP SP SN cap_cmim", "XCP SP SN other_cap"), "unknown subcircuit other_cap"),
    (lambda text: text.replace("XMA XP INP SP SP sg13_hv_pmos", "MMA XP INP SP SP sg13_hv_pmos"), "bare MOS MMA"),
    (lambda text: text.replace(".ends gmcore", ""), "no .ends"),
    (lambda text: text.replace("gmcore", "other"), "no subcircuit gmcore"),
])
def test_a_garbled_cell_fails(edit, message):
    with pytest.raises(cs.BudgetError, match=message):
        cs.plan(edit(SMALL), "gmcore")


def test_a_share_is_written_into_the_expression():
    assert cs.drains_expression([]) == "0"
    text = cs.drains_expression([("@a[cjd]", 1.0), ("@b[cjs]", 0.5)])
    assert text == "(@a[cjd] + 0.5 * @b[cjs]) * 1e15"
