"""Capacitance per net in an extracted netlist, on hand-written netlists in tests/cases/extracted."""

import pytest

from obelta import extracted

CASES = extracted.Path(__file__).parent / "cases/extracted"


def test_every_piece_and_every_capacitor_touching_the_net():
    # SP, sp__a_10_20t0, SP__label0xt1 and sp: 1.5 + 2 + 0.25 + 1 (between two pieces, once); SPX is not SP
    assert extracted.net_capacitance(CASES / "good.spice", "SP") == pytest.approx(4.75e-15)


def test_coupling_counts_on_both_nets_and_ground_caps_too():
    assert extracted.net_capacitance(CASES / "good.spice", "SN") == pytest.approx(4.5e-15)
    assert extracted.net_capacitance(CASES / "good.spice", "spx") == pytest.approx(7.25e-15)


def test_device_instances_are_not_wiring():
    # X1 is a cap_cmim between sp and sn; only the C elements count
    assert extracted.net_capacitance(CASES / "good.spice", "sn") == pytest.approx(4.5e-15)


def test_a_net_just_missing_fails():
    with pytest.raises(KeyError, match="SN"):
        extracted.net_capacitance(CASES / "missing.spice", "SN")
    assert extracted.net_capacitance(CASES / "missing.spice", "SP") == pytest.approx(1.5e-15)


@pytest.mark.parametrize("case", ["garbled.spice", "short.spice"])
def test_a_capacitor_not_understood_fails(case):
    with pytest.raises(ValueError, match="capacitor line not understood"):
        extracted.net_capacitance(CASES / case, "SP")


@pytest.mark.parametrize("case, larger, smaller", [("xp_larger.spice", "XP", "XN"), ("xn_larger.spice", "XN", "XP")])
def test_unequal_nets_in_both_orders(case, larger, smaller):
    big = extracted.net_capacitance(CASES / case, larger)
    small = extracted.net_capacitance(CASES / case, smaller)
    assert (big, small) == pytest.approx((3.5e-15, 1.5e-15))


@pytest.mark.parametrize("text, farads", [("8.57083e-16", 8.57083e-16), ("1.5f", 1.5e-15), ("2.2pF", 2.2e-12),
                                          ("3", 3.0), ("1meg", 1e6), (".5n", 0.5e-9)])
def test_spice_numbers(text, farads):
    assert extracted.value(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["2.0x-15", "f", "1.5e", "--1", ""])
def test_not_spice_numbers(text):
    with pytest.raises(ValueError):
        extracted.value(text)


def test_continuation_with_nothing_before_it_fails():
    with pytest.raises(ValueError, match="line 2: continuation"):
        extracted.net_capacitance("* cell\n+ C1 SP VSS 1f\n.subckt a SP VSS\n.ends a\n", "SP")


@pytest.mark.parametrize("node, net", [("sp", "SP"), ("SP__label0xt5", "SP"), ("sp__a_1_2t3", "sp")])
def test_pieces_belong_to_their_net(node, net):
    assert extracted.piece_of(node, net)
    assert not extracted.piece_of(node, "SPX") and not extracted.piece_of("spx__a", net)


def test_cell_lines_tags_the_parts_of_the_cell():
    text = "* t\n.subckt other a\nR1 a 0 1\n.ends\n.subckt gmcore A B\nX1 A B\n+ sub\n.ends gmcore\n"
    walked = list(extracted.cell_lines(extracted.numbered_lines(text), "gmcore"))
    assert [(number, part) for number, _, part in walked] == [
        (2, "outside"), (3, "outside"), (4, "outside"), (5, "header"), (6, "body"), (8, "ends")]
    assert walked[4][1] == ["X1", "A", "B", "sub"]


@pytest.mark.parametrize("text, message", [
    (".subckt gmcore A\n.subckt inner B\n.ends\n.ends\n", "line 2: subcircuit inside gmcore"),
    (".subckt gmcore A\n.ends\n.subckt gmcore A\n.ends\n", "line 3: subcircuit gmcore given twice"),
    (".subckt other A\n.ends\n", "no subcircuit gmcore"),
    (".subckt gmcore A\nR1 A 0 1\n", "subcircuit gmcore has no .ends"),
])
def test_cell_lines_fails_on_a_bad_structure(text, message):
    with pytest.raises(extracted.NetlistError, match=message):
        list(extracted.cell_lines(extracted.numbered_lines(text), "gmcore"))
