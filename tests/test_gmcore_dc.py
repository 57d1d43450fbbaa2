"""gmcore's transconductance at tt against the hand value a k / R."""

import importlib.util
from pathlib import Path

import pytest

from obelta import netlist, ngspice

CASES = Path(__file__).parent / "cases"
HAND = Path(__file__).resolve().parents[1] / "designs/gmcell/hand.py"
spec = importlib.util.spec_from_file_location("hand", HAND)
hand = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hand)


def hand_gm(sizing: dict) -> float:
    """a k / R with the hand sizing's own follower gain a and its rppd sheet resistance at tt."""
    k = sizing["mos"]["MA2"]["fingers"] / sizing["mos"]["MA1"]["fingers"]
    r = sizing["res"]["R"]
    resistance = hand.RPPD_SHEET["typ"] * r["l_um"] / r["w_um"]
    return hand.follower_gain() * k / resistance


def simulate(tmp_path: Path, sizing_path: Path) -> dict:
    sizing = netlist.load_sizing(sizing_path)
    cell = netlist.write_netlist("gmcore", sizing_path, tmp_path / "gmcore.spice")
    context = {"netlist": cell, "vbc": 1.0, **netlist.gmcore_ideal_bias(sizing)}
    deck = ngspice.render(CASES / "gmcore_dc.sp.j2", context, tmp_path / "run")
    return ngspice.run(deck, expected=["gm", "vsp", "vxp", "idd"])


def test_gm_matches_hand_value(tmp_path):
    sizing_path = netlist.ROOT / "designs/gmcell/sizing.toml"
    figures = simulate(tmp_path, sizing_path)
    expected = hand_gm(netlist.load_sizing(sizing_path))

    assert figures["gm"] > 0, "Gm has the wrong sign"
    assert figures["gm"] == pytest.approx(expected, rel=0.2)
    assert 1.9 < figures["vsp"] < 2.6
    assert 0.3 < figures["vxp"] < 1.2


def test_halved_degeneration_doubles_gm(tmp_path):
    sizing_path = netlist.ROOT / "designs/gmcell/sizing.toml"
    text = sizing_path.read_text()
    sizing = netlist.load_sizing(sizing_path)
    length = sizing["res"]["R"]["l_um"]
    halved = tmp_path / "sizing.toml"
    halved.write_text(text.replace(f"l_um = {length}", f"l_um = {length / 2}", 1))
    assert netlist.load_sizing(halved)["res"]["R"]["l_um"] == length / 2

    figures = simulate(tmp_path, halved)
    assert figures["gm"] != pytest.approx(hand_gm(sizing), rel=0.2)
    assert figures["gm"] == pytest.approx(hand_gm(netlist.load_sizing(halved)), rel=0.2)
