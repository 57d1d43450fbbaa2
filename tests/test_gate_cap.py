"""Gate capacitance of the hand sizing against the kit's device in AC."""

import importlib.util
from pathlib import Path

import pytest

from obelta import ngspice
from obelta.corners import corner, library_lines
from obelta.sizing import gmid

HAND = Path(__file__).resolve().parents[1] / "designs/gmcell/hand.py"
DECK = Path(__file__).parent / "cases/gate_cap.sp.j2"
spec = importlib.util.spec_from_file_location("hand", HAND)
hand = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hand)

FREQUENCY_HZ = 1e5


@pytest.fixture(scope="module")
def devices():
    _, figures = hand.hand_sizing()
    return figures["devices"]


@pytest.mark.parametrize("name", ["MA1", "MA2"])
def test_gate_capacitance_against_ac(name, devices, tmp_path):
    device = devices[name]
    item = corner(hand.CORNER)
    nmos = device["kind"] == "nmos"
    context = {
        "libraries": library_lines(item), "temp": item.temp, "model": device["model"], "units": device["fingers"],
        "w_um": device["w_um"], "l_um": device["l_um"], "vgs": round(device["vgs_v"], 6),
        "source": 0.0 if nmos else item.vdd, "sign": 1 if nmos else -1, "frequency": FREQUENCY_HZ,
    }
    deck = ngspice.render(DECK, context, tmp_path)
    measured_ff = ngspice.run(deck, ["cgg_ac"])["cgg_ac"] * 1e15
    assert device["cgg_ff"] == pytest.approx(measured_ff, rel=0.10)

    # intrinsic part alone
    point = gmid.table(device["kind"], device["l_um"], hand.CORNER, hand.ROOT / hand.CACHE).at_gmid(device["gm_id"])
    intrinsic_ff = point["cgg_per_w"] * device["w_um"] * device["fingers"] * 1e15
    assert intrinsic_ff != pytest.approx(measured_ff, rel=0.10)
