"""The ac bench and `obelta bench`, on stand-in networks of known response and on gmcore."""

import csv
import math
import os
import sys
from pathlib import Path

import pytest
from click.testing import CliRunner

from obelta import ac, bench, cli, corners, loop, ngspice

from standin import stand_in, stand_in_wells

CASES = Path(__file__).parent / "cases" / "bench"
SIZING = CASES / "sizing.toml"
POLE_LAG_DEG = -math.degrees(math.atan(5 / 50))


@pytest.fixture(autouse=True)
def run_root(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "RUN_ROOT", tmp_path / "runs")


def run_ac(netlist, sizing=SIZING, corner="tt_lo") -> bench.Result:
    _, _, results = bench.run_bench("gmcore", "ac", [corners.corner(corner)], netlist=netlist, sizing_path=sizing, workers=1)
    return results[0]


def passed(result: bench.Result) -> dict[str, float]:
    assert result.error is None, result.error
    return result.figures


# phase and magnitude

def test_single_pole_reads_a_lag(tmp_path):
    netlist = stand_in(tmp_path, "pole")
    result = run_ac(netlist)
    assert (result.folder / bench.NETLIST_COPY).read_text() == netlist.read_text()
    figures = passed(result)
    assert figures["phase_5meg_deg"] == pytest.approx(POLE_LAG_DEG, abs=0.05)
    assert figures["phase_excess_deg"] == pytest.approx(-POLE_LAG_DEG, abs=0.05)
    assert figures["gm_ac_us"] == pytest.approx(50.0, rel=1e-3)
    assert figures["gm_ratio_5meg"] == pytest.approx(1 / math.hypot(1, 0.1), rel=1e-4)
    # largest at the low end of 1 MHz to 1 GHz
    assert figures["gm_peak_ratio"] == pytest.approx(1 / math.hypot(1, 1 / 50), rel=1e-4)


def test_zero_reads_a_lead(tmp_path):
    figures = passed(run_ac(stand_in(tmp_path, "zero", common_mode="zero")))
    assert figures["phase_5meg_deg"] == pytest.approx(-POLE_LAG_DEG, abs=0.05)
    assert figures["phase_excess_deg"] == pytest.approx(-POLE_LAG_DEG, abs=0.05)
    assert figures["gm_ratio_5meg"] == pytest.approx(math.hypot(1, 0.1), rel=1e-4)
    # largest at the top end, 1 GHz for Gm and 200 MHz for the common mode (zero at 20 MHz)
    assert figures["gm_peak_ratio"] == pytest.approx(math.hypot(1, 1000 / 50), rel=1e-3)
    assert figures["cm_gain"] == pytest.approx(math.hypot(1, 200 / 20), rel=1e-3)


# common mode

def test_cm_gain_of_100_ff_is_one(tmp_path):
    figures = passed(run_ac(stand_in(tmp_path, "pole")))
    assert figures["cm_gain"] == pytest.approx(1.0, rel=0.02)


def test_cm_gain_takes_the_largest_value(tmp_path):
    # a pole at 20 MHz, largest at 1 MHz
    figures = passed(run_ac(stand_in(tmp_path, "pole", common_mode="pole")))
    assert figures["cm_gain"] == pytest.approx(1 / math.hypot(1, 1 / 20), rel=1e-3)


# tuning step

def scale_for_crossing(vtune):
    """Scale of the linear law that puts 50 uS at vtune."""
    return 1.012 / (0.64 + 0.62 * (vtune - 0.8))


@pytest.mark.parametrize("scale, vtune, gm_us", [(2.0, 0.8, 2 * 50 * 0.64 / 1.012),
                                                 (0.5, 2.0, 0.5 * 50 * 1.384 / 1.012)])
def test_no_crossing_clamps_at_the_nearer_end_and_runs(tmp_path, scale, vtune, gm_us):
    figures = passed(run_ac(stand_in(tmp_path, scale=scale)))
    assert figures["tune_clamped"] == 1
    assert figures["vtune_v"] == pytest.approx(vtune, abs=1e-6)
    assert figures["gm_tuned_us"] == pytest.approx(gm_us, rel=1e-4)
    assert figures["gm_ac_us"] == pytest.approx(gm_us, rel=1e-3)
    assert figures["phase_5meg_deg"] == pytest.approx(POLE_LAG_DEG, abs=0.05)


@pytest.mark.parametrize("crossing, clamped, vtune", [(0.805, 0, 0.805), (0.795, 1, 0.8),
                                                      (1.995, 0, 1.995), (2.005, 1, 2.0)])
def test_crossing_just_inside_and_outside_each_end(tmp_path, crossing, clamped, vtune):
    figures = passed(run_ac(stand_in(tmp_path, scale=scale_for_crossing(crossing))))
    assert figures["tune_clamped"] == clamped
    assert figures["vtune_v"] == pytest.approx(vtune, abs=1e-4)
    if not clamped:
        assert figures["gm_tuned_us"] == pytest.approx(50.0, abs=0.01)


@pytest.mark.parametrize("law, scale", [("inverted", 1.0), ("linear", 20.0)])
def test_sweep_off_the_operating_region_fails(tmp_path, law, scale):
    # a negative Gm, or one of over 1 mS, is a wrong operating point and no tuning
    result = run_ac(stand_in(tmp_path, law=law, scale=scale))
    assert result.error is not None
    assert "off the operating region" in result.error


def test_outputs_far_off_their_current_fail(tmp_path):
    # Gm is right but the outputs carry 2 mA each, as on a wrong solution with SC near 20 V
    result = run_ac(stand_in(tmp_path, leak=True))
    assert result.error is not None
    assert "output currents up to" in result.error


def test_ac_gm_apart_from_the_tuned_gm_fails(tmp_path):
    result = run_ac(stand_in(tmp_path, law="compressive"))
    assert result.error is not None
    assert "at the tuned point" in result.error


def test_just_inside_the_operating_region_passes(tmp_path):
    # 1 mS is reached at VTUNE 2.0 V only just
    figures = passed(run_ac(stand_in(tmp_path, scale=0.999e-3 / (50e-6 * 1.384 / 1.012))))
    assert figures["tune_clamped"] == 1


def test_first_of_two_crossings_is_taken(tmp_path):
    figures = passed(run_ac(stand_in(tmp_path, law="hump")))
    assert figures["tune_clamped"] == 0
    assert figures["vtune_v"] == pytest.approx(1.1, abs=1e-3)
    assert figures["gm_tuned_us"] == pytest.approx(50.0, abs=0.05)


# saturation

def test_device_out_of_saturation_fails_the_run(tmp_path):
    result = run_ac(stand_in(tmp_path, triode=True))
    assert result.error is not None
    assert "xm0 is out of saturation" in result.error
    assert str(result.folder / "deck.sp") in result.error
    assert result.figures["sat_min_v"] < 0


# vdss is 0.301 V at a gate drive of 1 V, tt, 27 C
@pytest.mark.parametrize("drain_v, fails", [(0.296, True), (0.306, False)])
def test_margin_just_either_side_of_zero(tmp_path, drain_v, fails):
    result = run_ac(stand_in(tmp_path, held=[drain_v]))
    assert (result.error is not None) == fails, result.error
    assert result.figures["sat_min_v"] == pytest.approx(drain_v - 0.301, abs=0.002)
    if fails:
        assert "xh0 is out of saturation" in result.error


@pytest.mark.parametrize("held, least", [([0.5, 0.4], "xh1"), ([0.4, 0.5], "xh0")])
def test_least_margin_in_either_order(tmp_path, held, least):
    result = run_ac(stand_in(tmp_path, held=held))
    figures = passed(result)
    assert figures["sat_min_v"] == pytest.approx(0.4 - 0.301, abs=0.002)
    devices = bench.signal_devices(tmp_path / "stand_in.spice", "gmcore")
    assert bench.least_saturated(figures, devices) == (least, figures["sat_min_v"])


def test_tuning_device_and_dummy_are_not_judged(tmp_path):
    figures = passed(run_ac(stand_in(tmp_path)))
    names = {name for name in figures if name.startswith("sat_")}
    assert names == {"sat_xm0", "sat_min_v"}


def test_least_margin_picks_the_least_in_either_order():
    devices = [bench.Mos("xa", "sg13_hv_nmos", ("D", "G", "S", "B")), bench.Mos("xb", "sg13_hv_nmos", ("D", "G", "S", "B"))]
    assert bench.least_saturated({"sat_xa": 0.2, "sat_xb": 0.1}, devices) == ("xb", 0.1)
    assert bench.least_saturated({"sat_xa": 0.1, "sat_xb": 0.2}, devices) == ("xa", 0.1)


# netlist reader

SCHEMATIC = """* a cell
.subckt gmcore VDD VSS INP INN OUTP OUTN SC VBP VBN VBC VBL VBLC VCMFB VTG
XMA_A0 XP INP SP SP sg13_hv_pmos w=10u l=1u ng=1
XM7_A0 KP VBN VSS VSS
+ sg13_hv_nmos w=8u l=10u ng=1
XR_A0 SP RA1 VSS rppd w=1u l=27.5u b=0
XCP_0 SP SN cap_cmim w=4.83u l=4.83u
XMT_A0 SP VTG SN SC sg13_hv_pmos w=2u l=2u ng=1
XMT_B0 SN VTG SP SC sg13_hv_pmos w=2u l=2u ng=1
XDsink_0 VSS VSS VSS VSS sg13_hv_nmos w=8u l=10u ng=1
.ends gmcore
.subckt other A B
XQ A A B B sg13_hv_nmos w=1u l=1u ng=1
.ends other
"""

EXTRACTED = """* gmcore, extracted by Magic
.subckt gmcore VDD VSS INP INN OUTP OUTN SC VBP VBN VBC VBL VBLC VCMFB VTG
X0 VDD__label0xt14 VBP__label8xt1 sn__a_n4880_11036t10 VDD__label0xt1 sg13_hv_pmos ad=2.3p pd=14.5u as=2.3p ps=14.5u w=15u l=3u
X1 VSS__label1xt66 vss__label1xt64 VSS__label1xt65 VSS__label1xt46 sg13_hv_nmos ad=0.69p pd=4.76u as=0 ps=0 w=8u l=10u
X2 sn__a_n4880_11036t12 VTG__label9xt1 sp__a_n7540_11036t10 SC__label3xt0 sg13_hv_pmos w=2u l=2u
X3 sn__a_n4880_11036t14 sp__a_n7540_11036t8 cap_cmim l=4.83u w=4.83u
X4 net_n13_94_06__a_n2600_18812t0 net_n14_9_55_18 VSS__label1xt77 rppd l=27.5u w=1u b=0
Rw15 OUTP__label5xn5 OUTP__label5xt6 65.4473
C12 OUTP VSS 1.2f
.ends gmcore
"""


def read(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return bench.signal_devices(path, "gmcore")


def test_schematic_drops_dummies_and_mt(tmp_path):
    devices = read(tmp_path, SCHEMATIC)
    assert [device.name for device in devices] == ["xma_a0", "xm7_a0"]
    assert devices[1].model == "sg13_hv_nmos"


def test_extracted_nets_come_in_pieces(tmp_path):
    devices = read(tmp_path, EXTRACTED)
    assert [device.name for device in devices] == ["x0"]
    assert devices[0].nets == ("VDD", "VBP", "SN", "VDD")


@pytest.mark.parametrize("line, message", [
    ("XM1_A0 DP VCMFB VSS sg13_hv_nmos w=5u l=4u", "needs four nets"),
    ("XM1_A0 DP VCMFB VSS VSS sg13_hv_nmos w=5u l 4u", "garbled parameters"),
    ("XM1_A0 DP VCMFB VSS VSS nokit_nmos w=5u l=4u", "unknown subcircuit"),
    ("XM1_A0", "without nets or model"),
    ("M1 DP VCMFB VSS VSS sg13_hv_nmos w=5u l=4u", "bare MOS"),
    ("XMA_A0 XP INP SP SP sg13_hv_pmos w=10u l=1u ng=1", "given twice"),
])
def test_garbled_netlist_line_fails(tmp_path, line, message):
    text = SCHEMATIC.replace(".ends gmcore", f"{line}\n.ends gmcore", 1)
    with pytest.raises(bench.BenchError, match=message):
        read(tmp_path, text)


@pytest.mark.parametrize("text, message", [
    (SCHEMATIC.replace(".subckt gmcore", ".subckt gmcell"), "no subcircuit gmcore"),
    (SCHEMATIC.replace(".ends gmcore\n", "", 1).split(".subckt other")[0], "has no .ends"),
    ("* empty\n.subckt gmcore A B\nXD A A A A sg13_hv_nmos w=1u l=1u\n.ends gmcore\n", "no MOS device"),
    ("+ w=1u\n" + SCHEMATIC, "continuation with nothing to continue"),
])
def test_netlist_without_the_cell_or_its_devices_fails(tmp_path, text, message):
    with pytest.raises(bench.BenchError, match=message):
        read(tmp_path, text)


# well junctions

def test_well_file_reaches_the_run(tmp_path):
    netlist = stand_in(tmp_path, "pole")
    _, _, results = bench.run_bench("gmcore", "ac", [corners.corner("tt_lo")], netlist=netlist,
                                    sizing_path=SIZING, workers=1, well_file=stand_in_wells(tmp_path))
    figures = passed(results[0])
    copy = (results[0].folder / ac.CELL_COPY).read_text()
    assert "XWELL_SP_0 SP VSS ddnwpsub w=8.41u l=12.92u" in copy
    # the stand-in's Gm and common mode do not pass through SP
    assert figures["cm_gain"] == pytest.approx(1.0, rel=0.02)


def test_loop_bench_adds_the_junctions_too(tmp_path, monkeypatch):
    netlist = stand_in(tmp_path, "pole")
    seen = {}

    def probe(text, cell):
        seen["text"] = text
        raise loop.LoopError("stopped after the junctions")

    monkeypatch.setattr(loop, "probe", probe)
    _, _, results = bench.run_bench("gmcore", "loop", [corners.corner("tt_lo")], netlist=netlist,
                                    sizing_path=SIZING, workers=1, well_file=stand_in_wells(tmp_path))
    assert "stopped after the junctions" in results[0].error
    assert "XWELL_SP_0 SP VSS ddnwpsub" in seen["text"]


@pytest.mark.parametrize("net, message", [("SQ", "no net SQ in gmcore"), ("SP", "written from another build")])
def test_bad_well_file_is_a_one_line_error(tmp_path, net, message, one_line_error):
    path = stand_in_wells(tmp_path, (net,))
    if net == "SP":
        (tmp_path / "stand_in.gds").write_bytes(b"stand-in, drawn again")
    one_line_error(invoke("gmcore", "ac", "--corner", "tt_lo", "--netlist", str(stand_in(tmp_path)),
                          "--sizing", str(SIZING), "--wells", str(path)), message)


def test_extracted_netlist_without_its_well_file_is_a_one_line_error(tmp_path, monkeypatch, one_line_error):
    monkeypatch.setattr(bench, "GDS", str(tmp_path / "absent" / "{cell}.gds"))
    one_line_error(invoke("gmcore", "ac", "--corner", "tt_lo", "--netlist", str(stand_in(tmp_path)),
                          "--sizing", str(SIZING)), "absent/gmcore.wells.toml")


@pytest.mark.parametrize("netlist, given, none, wanted", [
    (None, None, False, None),
    ("cells/gmcore.spice", None, False, None),
    ("build/extracted/gmcore.spice", None, False, "build/gds/gmcore.wells.toml"),
    ("build/extracted/gmcore.spice", None, True, None),
    (None, "other.wells.toml", False, "other.wells.toml"),
])
def test_which_well_file_a_run_takes(netlist, given, none, wanted):
    root = corners.project_root()
    netlist = None if netlist is None else root / netlist
    found = bench.well_file("gmcore", netlist, given, none)
    if wanted is None:
        assert found is None
    else:
        assert found == (root / wanted if wanted.startswith("build") else Path(wanted))


def test_wells_and_no_wells_exclude_each_other():
    with pytest.raises(bench.BenchError, match="exclude each other"):
        bench.well_file("gmcore", None, "other.wells.toml", True)


# figures

@pytest.fixture(scope="module")
def good_log(tmp_path_factory):
    root = tmp_path_factory.mktemp("log")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(bench, "RUN_ROOT", root / "runs")
        result = run_ac(stand_in(root))
    assert result.error is None, result.error
    return (result.folder / "run.log").read_text(), result.folder / "deck.sp"


def expected():
    return bench.expected_figures("ac", [bench.Mos("xm0", "sg13_hv_nmos", ("D0", "D0", "VSS", "VSS"))])


def test_every_figure_is_read(good_log):
    text, deck = good_log
    assert set(ngspice.parse(text, deck, expected())) == set(expected())


@pytest.mark.parametrize("name", ["cm_gain", "sat_xm0", "tune_clamped"])
def test_missing_figure_fails(good_log, name):
    text, deck = good_log
    text = "\n".join(line for line in text.splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(ngspice.NgspiceError, match=name):
        ngspice.parse(text, deck, expected())


def test_garbled_figure_fails(good_log):
    text, deck = good_log
    lines = [("gm_ac_us = 50 uS" if line.startswith("gm_ac_us =") else line) for line in text.splitlines()]
    with pytest.raises(ngspice.NgspiceError, match="gm_ac_us"):
        ngspice.parse("\n".join(lines), deck, expected())


# command line

def invoke(*arguments):
    return CliRunner().invoke(cli.main, ["bench", *arguments])


@pytest.mark.parametrize("arguments, message", [
    (["nocell", "ac"], "unknown cell 'nocell'"),
    (["gmcore", "thd"], "unknown bench 'thd'"),
    (["gmcore", "ac", "--corner", "tt_mid"], "unknown corner 'tt_mid'"),
    (["gmcore", "ac", "--crossings", "--corner", "tt_lo"], "unknown corner 'tt_lo'"),
    (["gmcore", "ac", "--netlist", "absent.spice"], "no netlist absent.spice"),
    (["gmcore", "ac", "--sizing", "absent.toml"], "absent.toml"),
])
def test_bad_input_is_a_one_line_error(arguments, message, one_line_error):
    one_line_error(invoke(*arguments), message)


@pytest.mark.parametrize("text, message", [
    ("[core\nreference_ua = 10", "not valid TOML"),
    (SIZING.read_text().replace("ib2_ua = 5.5", "ib2_ua = \"5.5\""), "ib2_ua must be a number"),
    (SIZING.read_text().replace("[translator]", "[tuning]"), "no [translator] table"),
    (SIZING.read_text().replace("[mos.M9]", "[mos.M10]"), "no [mos.M9] table"),
    (SIZING.read_text().replace("fingers = 2", "fingers = 0", 1), "fingers must be a positive number"),
    (SIZING.read_text().replace("fingers = 2", "fingers = 3", 1), "fingers must be even"),
])
def test_bad_sizing_is_a_one_line_error(tmp_path, text, message, one_line_error):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(text)
    one_line_error(invoke("gmcore", "ac", "--corner", "tt_lo", "--sizing", str(sizing)), message)


def test_failed_run_names_its_corner_and_deck(tmp_path):
    result = invoke("gmcore", "ac", "--corner", "tt_lo", "--netlist", str(stand_in(tmp_path, triode=True)),
                    "--sizing", str(SIZING), "--no-wells")
    assert result.exit_code == 1
    deck = bench.RUN_ROOT / "gmcore/ac/tt_lo/deck.sp"
    assert f"error: corner tt_lo: {deck}" in result.stderr
    assert "xm0 is out of saturation" in result.stderr


def test_csv_has_a_column_per_figure(tmp_path):
    path = tmp_path / "ac.csv"
    result = invoke("gmcore", "ac", "--corner", "tt_lo", "--corner", "ss_lo", "--netlist", str(stand_in(tmp_path)),
                    "--sizing", str(SIZING), "--workers", "2", "--csv", str(path), "--no-wells")
    assert result.exit_code == 0, result.output
    rows = list(csv.reader(path.open()))
    assert rows[0] == ["corner"] + expected() + ["error"]
    assert [row[0] for row in rows[1:]] == ["tt_lo", "ss_lo"]
    assert float(rows[1][rows[0].index("gm_tuned_us")]) == pytest.approx(50.0, abs=0.01)
    table = result.stdout.splitlines()
    assert table[0].split()[:3] == ["corner", "run", "tune_clamped"]
    assert [line.split()[0] for line in table[1:]] == ["tt_lo", "ss_lo"]
    assert "2/2 runs done" in result.stderr


def closed_pipe() -> object:
    """A text stream whose reader is gone, as `| head -0` leaves it."""
    reader, writer = os.pipe()
    os.close(reader)
    return os.fdopen(writer, "w")


@pytest.mark.parametrize("triode, code", [(False, None), (True, 1)])
def test_table_into_a_closed_pipe_ends_as_it_would(tmp_path, monkeypatch, triode, code):
    stream = closed_pipe()
    monkeypatch.setattr(sys, "stdout", stream)
    netlist = stand_in(tmp_path, triode=triode)
    arguments = ["bench", "gmcore", "ac", "--corner", "tt_lo", "--netlist", str(netlist), "--sizing", str(SIZING),
                 "--no-wells"]
    try:
        cli.main(arguments, standalone_mode=False)
        ended = None
    except SystemExit as exit_:
        ended = exit_.code
    stream.close()
    assert ended == code


def test_crossings_are_seven_with_the_local_loops_ends_and_the_supply_current_end():
    crossings = {corner.name: corner for corner in bench.select_corners("gmcore", [], True)}
    assert len(crossings) == 7
    hot, cold = crossings["ss_lo_hot"], crossings["ff_hi_cold"]
    assert (hot.process, hot.vdd, hot.temp) == ("ss", 2.97, 125)
    assert (cold.process, cold.vdd, cold.temp) == ("ff", 3.63, -40)
    supply = crossings["ff_hi_hot"]
    assert (supply.process, supply.vdd, supply.temp, supply.res, supply.cap) == ("ff", 3.63, 125, "bcs", "bcs")
    assert len(bench.select_corners("gmcore", [], False)) == 10


# gmcore

def test_gmcore_tunes_to_50_us_at_tt_lo():
    result = run_ac(None, sizing=None)
    figures = passed(result)
    assert 49 <= figures["gm_tuned_us"] <= 51
    assert figures["gm_ac_us"] == pytest.approx(figures["gm_tuned_us"], rel=0.02)


@pytest.mark.parametrize("name", ["ac", "loop"])
def test_csv_reads_back_as_numbers(tmp_path, name):
    import numpy as np

    devices = [bench.Mos("xm0", "sg13_hv_nmos", ("D0", "D0", "VSS", "VSS"))]
    names = bench.expected_figures(name, devices)
    # the loop reading hands back numpy floats, which once reached the CSV as np.float64(...)
    figures = {figure: np.float64(index + 0.25) for index, figure in enumerate(names)}
    results = [bench.Result(corners.corner("tt_lo"), tmp_path, figures),
               bench.Result(corners.corner("ss_lo"), tmp_path, {}, "failed")]
    path = tmp_path / f"{name}.csv"
    bench.write_csv(path, results, names)
    rows = list(csv.reader(path.open()))
    assert rows[0] == ["corner"] + names + ["error"]
    assert [float(cell) for cell in rows[1][1:-1]] == [index + 0.25 for index in range(len(names))]
    assert rows[2][1:-1] == [""] * len(names) and rows[2][-1] == "failed"


@pytest.mark.parametrize("temp", [-40, 27, 125])
def test_bench_translator_takes_the_law_with_its_temperature_slope(tmp_path, temp):
    from obelta.netlist import load_sizing

    sizing = load_sizing(corners.project_root() / "designs/gmcell/sizing.toml")
    law = sizing["translator"]
    item = corners.corner("tt_lo")
    bias = (corners.project_root() / "benches/gmcell/bias.inc.j2").read_text()
    deck = "\n".join([
        "* the bench translator alone", *corners.library_lines(item), f".temp {temp}", ".param vdd=3.3 vcm=1.2",
        "VSS VSS 0 0", "VSC SC 0 2.3", "VTUNE TUNE 0 1.7", bias,
        ".control", "op", "let vgt = v(SC) - v(VTG)", "print vgt", "quit", ".endc", ".end", ""])
    path = ngspice.render(deck, {**sizing, "tune_low": 0.8}, tmp_path)
    found = ngspice.run(path, ["vgt"])
    wanted = law["voff_v"] + law["gain"] * (1.7 - 0.8) + law["slope_v_per_k"] * (temp - 27)
    assert found["vgt"] == pytest.approx(wanted, abs=1e-6)
    assert law["slope_v_per_k"] < 0
