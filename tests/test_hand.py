"""Budget arithmetic of the gm/ID hand sizing."""

import importlib.util
from pathlib import Path

import pytest

HAND = Path(__file__).resolve().parents[1] / "designs/gmcell/hand.py"
spec = importlib.util.spec_from_file_location("hand", HAND)
hand = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hand)


def test_budget_supply():
    figures = hand.budget(hand.I_A, hand.I_1, hand.K, hand.OVERHEAD_UA)
    assert figures["half_ua"] == pytest.approx(hand.I_A + (1 + hand.K) * hand.I_1)
    assert figures["all_in_ua"] == pytest.approx(2 * figures["half_ua"] + hand.OVERHEAD_UA)
    assert figures["all_in_ua"] <= hand.SUPPLY_TARGET_UA
    assert hand.OVERHEAD_UA <= hand.OVERHEAD_LIMIT_UA
    assert hand.budget_violations(figures) == []


def test_budget_plan_example():
    # k = 4, I_1 = 3.75 uA, I_A = 4 uA gives a core of 45.5 uA; k = 2 with the same m gives 53 uA
    assert hand.budget(4.0, 3.75, 4, 0)["core_ua"] == pytest.approx(45.5)
    assert hand.budget(4.0, 7.5, 2, 0)["core_ua"] == pytest.approx(53.0)


def test_budget_modulation():
    figures = hand.budget(hand.I_A, hand.I_1, hand.K, hand.OVERHEAD_UA)
    assert figures["modulation"] == pytest.approx(8.75 / (hand.K * hand.I_1))
    assert figures["modulation"] <= hand.MODULATION_LIMIT


@pytest.mark.parametrize("i_1, failing", [(8.75 / (4 * 0.6) * 1.001, False), (8.75 / (4 * 0.6) * 0.999, True)])
def test_modulation_just_either_side(i_1, failing):
    figures = hand.budget(2.0, i_1, 4, 0)
    found = [text for text in hand.budget_violations(figures) if "modulation" in text]
    assert bool(found) == failing


@pytest.mark.parametrize("overhead, failing", [(4.99, False), (5.01, True)])
def test_overhead_just_either_side(overhead, failing):
    figures = hand.budget(1.0, 3.75, 4, overhead)
    found = [text for text in hand.budget_violations(figures) if "overheads" in text]
    assert bool(found) == failing


@pytest.mark.parametrize("i_a, failing", [(3.5 - 0.01, False), (3.5 + 0.01, True)])
def test_supply_target_just_either_side(i_a, failing):
    # 2 (I_A + 5 x 3.75) + 2.5 is 47 uA at I_A = 3.5 uA
    figures = hand.budget(i_a, 3.75, 4, 2.5)
    found = [text for text in hand.budget_violations(figures) if "supply" in text]
    assert bool(found) == failing


def test_hd3_reference_point_and_slope():
    assert hand.hd3_estimate_db(0.73, 450, 60) == pytest.approx(-50.6)
    # m cubed: halving m lowers HD3 by 18 dB, doubling C_XP raises it by 6 dB
    assert hand.hd3_estimate_db(0.365, 450, 60) == pytest.approx(-50.6 - 18.06, abs=0.01)
    assert hand.hd3_estimate_db(0.73, 900, 60) == pytest.approx(-50.6 + 6.02, abs=0.01)


def test_mismatch_scales_with_area():
    small, _ = hand.mismatch_sigma("nmos", 1.0, 1.0, 5)
    large, _ = hand.mismatch_sigma("nmos", 4.0, 1.0, 5)
    assert small == pytest.approx(7.0)
    assert large == pytest.approx(3.5)
    assert hand.mismatch_sigma("pmos", 1.0, 1.0, 5)[0] == pytest.approx(4.5)


def test_committed_sizing_is_the_hand_sizing(tmp_path):
    sizing, figures = hand.hand_sizing()
    written = tmp_path / "sizing.toml"
    hand.write_sizing(sizing, written)
    assert written.read_text() == (hand.ROOT / "designs/gmcell/sizing.toml").read_text()
    assert hand.budget_violations(figures) == []
