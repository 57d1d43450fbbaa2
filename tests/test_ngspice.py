"""The recorded outputs in cases/ngspice/NAME.out come from `ngspice -b NAME.sp` (ngspice-45) in
that folder with the kit's .spiceinit beside the deck; their first line names the run."""

import math
import re
from pathlib import Path

import jinja2
import pytest

from obelta.ngspice import NgspiceError, parse, render, run, worst

CASES = Path(__file__).parent / "cases" / "ngspice"


def recorded(name: str) -> tuple[str, Path]:
    return (CASES / f"{name}.out").read_text(), CASES / f"{name}.sp"


def test_good_output_parses():
    text, deck = recorded("good")
    figures = parse(text, deck, ["vmid_max", "delay", "vmid_avg", "vtap", "ratio"])
    assert figures == {
        "vmid_max": 1.5,
        "delay": 5.746225e-10,
        "vmid_avg": 1.499999,
        "vtap": 1.5,
        "ratio": 0.75,
    }


def test_info_lines_are_not_figures():
    text, deck = recorded("good")
    assert set(parse(text, deck)) == {"vmid_max", "delay", "vmid_avg", "vtap", "ratio"}


@pytest.mark.parametrize(
    "case, expected, message",
    [
        ("meas_failed", ["vmax"], "t_cross"),
        ("unknown_subckt", ["vout"], "unknown subckt"),
        ("good", ["vtap", "absent"], "absent"),
        ("nan", ["vd_ok", "spread"], "spread = -nan"),
        ("inf", ["big"], "big = inf"),
        ("complex", ["root"], "root = 0.000000e\\+00,1.000000e\\+00"),
        ("garbled", ["gm_us"], "gm_us = 5e-5 uS"),
        ("duplicate", ["vout"], "vout = 5.000000e-01"),
    ],
)
def test_bad_output_fails(case, expected, message):
    text, deck = recorded(case)
    with pytest.raises(NgspiceError, match=message) as raised:
        parse(text, deck, expected)
    assert str(deck) in str(raised.value)


def test_node_listing_is_not_a_figure():
    text, deck = recorded("node_named")
    assert parse(text, deck, ["out"]) == {"out": 9.99788e-01}


def test_node_row_outside_listing_fails():
    with pytest.raises(NgspiceError, match="out 0.5"):
        parse("out 0.5\nout = 0.5\n", "deck.sp", ["out"])


def test_error_line_fails_without_expected():
    text, deck = recorded("meas_failed")
    with pytest.raises(NgspiceError, match="meas_failed.sp"):
        parse(text, deck)


def test_stepping_notes_are_not_errors():
    text = "Warning: Dynamic gmin stepping failed\nNote: Transient op finished successfully\nvout = 1.0\n"
    assert parse(text, "deck.sp", ["vout"]) == {"vout": 1.0}


def test_singular_first_guess_is_not_an_error():
    text, deck = recorded("singular_start")
    assert parse(text, deck, ["vx"]) == {"vx": 7.24011e-01}


# floating nodes

@pytest.mark.parametrize("case, node", [
    ("floating_cap", "m"),
    ("floating_gate", "n.xm1.nsg13_hv_nmos#GP"),
])
def test_floating_node_fails_naming_it(case, node):
    text, deck = recorded(case)
    with pytest.raises(NgspiceError, match=f"floating node {re.escape(node)}: "):
        parse(text, deck, ["vd"])


@pytest.mark.parametrize("case, fails", [("singular_start", False), ("floating_cap", True)])
def test_floating_node_in_a_live_run(case, fails, tmp_path):
    deck = render(CASES / f"{case}.sp", {}, tmp_path / "run")
    if fails:
        with pytest.raises(NgspiceError, match="floating node m: "):
            run(deck)
    else:
        run(deck)


@pytest.mark.parametrize("done", ["Dynamic gmin", "True gmin", "Source"])
def test_stepping_that_completes_clears_a_singular_node(done):
    text = ("Warning: singular matrix:  check node x\nNote: Starting dynamic gmin stepping\n"
            f"Warning: Dynamic gmin stepping failed\nNote: {done} stepping completed\nvout = 1.0\n")
    assert parse(text, "deck.sp", ["vout"]) == {"vout": 1.0}


@pytest.mark.parametrize("text, nodes", [
    ("Warning: singular matrix:  check nodes a and b\nNote: Transient op finished successfully\n", "a, b"),
    ("Warning: singular matrix:  check node x\nNote: Dynamic gmin stepping completed\n"
     "Warning: singular matrix:  check node y\nNote: Transient op finished successfully\n", "y"),
    ("Warning: singular matrix:  check node y\nWarning: singular matrix:  check node y\n", "y"),
])
def test_singular_node_left_unsolved_fails(text, nodes):
    with pytest.raises(NgspiceError, match=f"floating node {nodes}: "):
        parse(text + "vout = 1.0\n", "deck.sp", ["vout"])


@pytest.mark.xfail(strict=True, reason="miss:ngspice:floating_rshunt, the 1 TOhm of rshunt from every node "
                                       "keeps the matrix regular, so ngspice warns of nothing")
def test_floating_node_behind_rshunt_fails():
    text, deck = recorded("floating_rshunt")
    with pytest.raises(NgspiceError, match="floating node m"):
        parse(text, deck, ["vd"])


def test_same_value_twice_is_one_figure():
    assert parse("vout = 1.0\nvout = 1.0\n", "deck.sp", ["vout"]) == {"vout": 1.0}


@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_worst_picks_either_order(values):
    assert worst(values, "max") == ("b", 2.0)
    assert worst(values, "min") == ("a", 1.0)


@pytest.mark.parametrize("values", [{}, {"a": 1.0, "b": math.nan}, {"a": math.nan, "b": 1.0}])
def test_worst_refuses(values):
    with pytest.raises(ValueError):
        worst(values, "max")


def test_worst_unknown_sense():
    with pytest.raises(ValueError):
        worst({"a": 1.0}, "worst")


def test_live_divider(tmp_path):
    deck = render(CASES / "divider.sp.j2", {"vin": 3.0, "r_top": 1000, "r_bottom": 2000}, tmp_path / "run")
    assert "set num_threads=1" in (deck.parent / ".spiceinit").read_text()
    figures = run(deck, ["vout", "iin"])
    assert figures["vout"] == pytest.approx(2.0, rel=1e-9)
    assert figures["iin"] == pytest.approx(-1e-3, rel=1e-9)
    assert "vout = 2.000000e+00" in (deck.parent / "run.log").read_text()


def test_live_nonzero_exit(tmp_path):
    deck = render(CASES / "unknown_subckt.sp", {}, tmp_path / "run")
    with pytest.raises(NgspiceError, match="status 1") as raised:
        run(deck, ["vout"])
    assert str(deck) in str(raised.value)
    assert "unknown subckt" in str(raised.value)


def test_run_needs_spiceinit(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text((CASES / "garbled.sp").read_text())
    with pytest.raises(NgspiceError, match="spiceinit"):
        run(deck, ["gm_us"])


def test_render_is_strict(tmp_path):
    with pytest.raises(jinja2.UndefinedError):
        render(CASES / "divider.sp.j2", {"vin": 3.0, "r_top": 1000}, tmp_path / "run")


def test_render_text_template(tmp_path):
    deck = render("* title\nr1 a 0 {{ r }}\n.end\n", {"r": 50}, tmp_path / "run", name="text.sp")
    assert deck == tmp_path / "run" / "text.sp"
    assert deck.read_text() == "* title\nr1 a 0 50\n.end\n"
