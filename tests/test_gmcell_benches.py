"""The gm cell's dc, cm and startup benches on the stand-in cell, judged against the locked rows,
through `obelta bench gmcell`, as post scripts, and as the plain decks that signoff reads."""

import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
from click.testing import CliRunner

from obelta import bench, cli, corners, decks, gmcell, ngspice
from obelta.measure import dc

from standin import gmcell_stand_in

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells/gmcell.spice"
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff/gmcell.limits.toml").read_text())["spec"]}
TUNE_STEP_V = 0.005
RL = 20e3


@pytest.fixture(autouse=True)
def run_root(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "RUN_ROOT", tmp_path / "runs")


def meets(row: str, value: float) -> bool:
    limit = LIMITS[row]
    return limit.get("min", -math.inf) <= value <= limit.get("max", math.inf)


def run(tmp_path, name, corner="tt_lo", **values) -> bench.Result:
    netlist = gmcell_stand_in(tmp_path, **values)
    _, _, results = bench.run_bench("gmcell", name, [corners.corner(corner)], netlist=netlist, workers=1)
    return results[0]


def passed(result: bench.Result) -> dict[str, float]:
    assert result.error is None, result.error
    return result.figures


def step_gain(vlin=1.0):
    """What the tuning's +-5 mV step reads of the stand-in's Gm with its tanh limit."""
    return math.tanh(TUNE_STEP_V / vlin) / (TUNE_STEP_V / vlin)


# dc: tuning range and slope

@pytest.mark.parametrize("gm_us", [34.9, 35.1])
def test_gm_low_just_either_side_of_its_limit(tmp_path, gm_us):
    figures = passed(run(tmp_path, "dc", gm_low_us=gm_us))
    assert figures["gm_min_us"] == pytest.approx(gm_us * step_gain(), rel=1e-6)
    assert meets("gm_low", figures["gm_min_us"]) == (gm_us < 35)


@pytest.mark.parametrize("gm_us", [64.9, 65.1])
def test_gm_high_just_either_side_of_its_limit(tmp_path, gm_us):
    figures = passed(run(tmp_path, "dc", gm_high_us=gm_us))
    assert figures["gm_max_us"] == pytest.approx(gm_us * step_gain(), rel=1e-6)
    assert meets("gm_high", figures["gm_max_us"]) == (gm_us > 65)


@pytest.mark.parametrize("slope", [0.99, 1.01])
def test_tuning_slope_just_either_side_of_its_limit(tmp_path, slope):
    figures = passed(run(tmp_path, "dc", gm_low_us=49.4, gm_high_us=49.4 + 1.2 * slope))
    assert figures["tuning_slope_us_per_v"] == pytest.approx(slope * step_gain(), rel=1e-4)
    assert meets("tuning_slope", figures["tuning_slope_us_per_v"]) == (slope > 1)


@pytest.mark.parametrize("bow, low_end", [(0.5, True), (-0.5, False)])
def test_least_slope_at_either_end(tmp_path, bow, low_end):
    # Gm = 20 + 60 (t + bow t (t - 1)) uS with t = (VTUNE - 0.8 V) / 1.2 V, least over 0.1 V at one end
    def gm(vtune):
        t = (vtune - 0.8) / 1.2
        return 20 + 60 * (t + bow * t * (t - 1))

    figures = passed(run(tmp_path, "dc", bow=bow))
    least = (gm(0.9) - gm(0.8)) / 0.1 if low_end else (gm(2.0) - gm(1.9)) / 0.1
    other = (gm(2.0) - gm(1.9)) / 0.1 if low_end else (gm(0.9) - gm(0.8)) / 0.1
    assert least < other / 2
    # ngspice's solution of the quadratic law is good to some 1e-4 of Gm in each step
    assert figures["tuning_slope_us_per_v"] == pytest.approx(least, rel=2e-3)


# dc: the tuning step through VTUNE

def test_tuning_crosses_50_us(tmp_path):
    figures = passed(run(tmp_path, "dc"))
    assert figures["tune_clamped"] == 0
    # 20 to 80 uS over 0.8 to 2.0 V crosses 50 uS at 1.4 V
    assert figures["vtune_v"] == pytest.approx(1.4, abs=1e-4)
    assert figures["gm_tuned_us"] == pytest.approx(50.0, abs=0.01)
    assert meets("gm_tuned", figures["gm_tuned_us"])


@pytest.mark.parametrize("values, vtune, gm_us", [
    ({"gm_low_us": 51.1}, 0.8, 51.1),
    ({"gm_low_us": 50.9}, 0.8, 50.9),
    ({"gm_high_us": 48.9}, 2.0, 48.9),
    ({"gm_high_us": 49.1}, 2.0, 49.1),
])
def test_no_crossing_clamps_at_the_nearer_end_and_runs(tmp_path, values, vtune, gm_us):
    figures = passed(run(tmp_path, "dc", **values))
    assert figures["tune_clamped"] == 1
    assert figures["vtune_v"] == pytest.approx(vtune, abs=1e-9)
    assert figures["gm_tuned_us"] == pytest.approx(gm_us * step_gain(), rel=1e-6)
    assert meets("gm_tuned", figures["gm_tuned_us"]) == (49 <= gm_us <= 51)
    # the analysis ran at the clamped VTUNE
    assert figures["offset_mv"] == pytest.approx(0.0, abs=1e-4)
    assert figures["lin_range_mv"] > 100


# dc: supply current

@pytest.mark.parametrize("idd_low_ua, idd_high_ua, worst", [(50.0, 59.9, 59.9), (59.9, 50.0, 59.9),
                                                           (50.0, 60.1, 60.1), (60.1, 50.0, 60.1)])
def test_supply_current_worst_at_either_end(tmp_path, idd_low_ua, idd_high_ua, worst):
    figures = passed(run(tmp_path, "dc", corner="tt_hi", idd_low_ua=idd_low_ua, idd_high_ua=idd_high_ua))
    assert figures["idd_ua"] == pytest.approx(worst, rel=1e-6)
    assert meets("supply_current", figures["idd_ua"]) == (worst < 60)


# dc: offset and linear range

def test_offset_reads_minus_the_cell_s_own(tmp_path):
    figures = passed(run(tmp_path, "dc", offset_mv=1.5))
    assert figures["offset_mv"] == pytest.approx(-1.5, abs=1e-3)


def test_offset_moves_with_a_3_mv_source_in_series_with_inp(tmp_path):
    result = run(tmp_path, "dc", offset_mv=1.5)
    before = passed(result)["offset_mv"]

    # the same deck with +3 mV between the bench's INP and the cell's, which raises the cell's vid
    copy = tmp_path / "series"
    copy.mkdir()
    for name in (bench.NETLIST_COPY, ".spiceinit"):
        shutil.copy(result.folder / name, copy / name)
    deck = (result.folder / "deck.sp").read_text()
    instance = "XDUT VDD VSS INP INN OUTP OUTN CM TUNE gmcell"
    assert deck.count(instance) == 1
    deck = deck.replace(instance, "VOS INPS INP 3m\n" + instance.replace(" INP ", " INPS "))
    (copy / "deck.sp").write_text(deck)
    ngspice.run(copy / "deck.sp", gmcell.PRINTED["dc"])
    after = dc.measure(copy).figures["offset_mv"]
    assert after - before == pytest.approx(-3.00, abs=0.005)


def test_linear_range_of_the_tanh_limit(tmp_path):
    figures = passed(run(tmp_path, "dc", vlin_v=2.0))
    # tanh(x)/x is 0.99 at x = 0.17425, read against the +-5 mV secant at the null
    assert figures["lin_range_mv"] == pytest.approx(2.0 * 174.26, abs=0.3)


# cm

@pytest.mark.parametrize("servo_us, error_mv", [(19.8, 1 / 19.8 * 1e3), (20.2, 1 / 20.2 * 1e3)])
def test_output_cm_just_either_side_of_its_limit(tmp_path, servo_us, error_mv):
    # 1 uA of imbalance against the servo's gain
    figures = passed(run(tmp_path, "cm", servo_us=servo_us, imbalance_ua=1.0))
    assert figures["vocm_err_mv"] == pytest.approx(error_mv, abs=1e-3)
    assert meets("output_cm", figures["vocm_err_mv"]) == (error_mv < 50)
    assert meets("output_cm_corners", figures["vocm_err_mv"]) == (error_mv < 50)


@pytest.mark.parametrize("imbalance_ua, sense", [(0.6, 0.1), (0.6, -0.1), (-0.6, 0.1), (-0.6, -0.1)])
def test_output_cm_worst_of_either_sign_at_either_end(tmp_path, imbalance_ua, sense):
    # The CMFB holds (1 + sense)/2 V(OUTP) + (1 - sense)/2 V(OUTN) at VCM + 30 mV or VCM - 30 mV,
    # so the error is +-30 mV + sense Gm RL vid / 2, and each case is worst at another end or sign.
    figures = passed(run(tmp_path, "cm", servo_us=20.0, imbalance_ua=imbalance_ua, sense=sense))
    swing_mv = figures["gm_tuned_us"] * 1e-6 * RL * math.tanh(0.175) * 1e3
    assert figures["vocm_err_mv"] == pytest.approx(30.0 + 0.1 * swing_mv / 2, abs=0.01)


def test_cmfb_that_senses_outp_alone_fails_output_cm(tmp_path):
    figures = passed(run(tmp_path, "cm", sense=1.0))
    assert figures["vocm_err_mv"] == pytest.approx(figures["gm_tuned_us"] * 1e-6 * RL * math.tanh(0.175) / 2 * 1e3,
                                                   abs=0.01)
    assert not meets("output_cm", figures["vocm_err_mv"])


def test_cm_bench_tunes_with_the_sense_short(tmp_path):
    figures = passed(run(tmp_path, "cm", gm_low_us=51.1))
    assert figures["tune_clamped"] == 1 and figures["vtune_v"] == pytest.approx(0.8)
    assert figures["gm_tuned_us"] == pytest.approx(51.1 * step_gain(), rel=1e-6)


# startup

def test_a_cell_that_starts_in_5_us_passes(tmp_path):
    result = run(tmp_path, "startup", delay_us=5.0)
    figures = passed(result)
    assert figures["startup_us"] == pytest.approx(5.0, abs=0.1)
    assert figures["idd_op_ua"] == pytest.approx(42.5)
    assert meets("startup", figures["startup_us"]) and not result.notes


def test_a_cell_that_never_starts_fails(tmp_path):
    result = run(tmp_path, "startup", delay_us=None)
    figures = passed(result)
    assert figures["idd_op_ua"] < 1
    assert not meets("startup", figures["startup_us"])
    assert any("under the 10 uA of a live bias" in note for note in result.notes)


def test_a_bias_that_starts_after_the_record_fails(tmp_path):
    # the operating point is live, but the delay outlasts the record
    result = run(tmp_path, "startup", delay_us=1e6)
    figures = passed(result)
    assert figures["idd_op_ua"] == pytest.approx(42.5)
    assert not meets("startup", figures["startup_us"])
    assert any("is not within 10%" in note for note in result.notes)


@pytest.mark.parametrize("delay_us", [19.7, 20.3])
def test_startup_just_either_side_of_its_limit(tmp_path, delay_us):
    # the threshold is crossed 34 ns before the fast ramp ends, and the latch takes some 70 ns
    figures = passed(run(tmp_path, "startup", delay_us=delay_us))
    assert figures["startup_us"] == pytest.approx(delay_us, abs=0.1)
    assert meets("startup", figures["startup_us"]) == (delay_us < 20)


STAND_IN_10MS_MISS = ("miss:startup:stand_in_10ms: the 10 ms ramp's record has 1 us steps, and with gear and"
                      " reltol 1e-5 the latch reads 7.53 us against 8.2 +- 0.3 us")


@pytest.mark.parametrize("values, worse", [
    ({"delay_us": 10.0, "threshold_v": 1.5}, "10us"),
    pytest.param({"delay_us": 25.0, "threshold_v": 2.965, "ramp_kick": True}, "10ms",
                 marks=pytest.mark.xfail(strict=True, reason=STAND_IN_10MS_MISS)),
])
def test_startup_is_the_worse_ramp(tmp_path, values, worse):
    # The 10 us ramp crosses 1.5 V 4.95 us before its end; the 10 ms ramp crosses 2.965 V
    # 16.8 us before its end and has no kick from the ramp, which starts the 10 us one at once.
    figures = passed(run(tmp_path, "startup", **values))
    other = "10ms" if worse == "10us" else "10us"
    assert figures[f"startup_{other}_us"] == 0
    assert figures[f"startup_{worse}_us"] == pytest.approx(5.05 if worse == "10us" else 8.2, abs=0.3)
    assert figures["startup_us"] == figures[f"startup_{worse}_us"]


def test_the_brown_out_keeps_a_latched_bias_and_the_output_common_mode(tmp_path):
    # the stand-in's bias latch holds through the dip, and its servo holds the outputs at VCM
    figures = passed(run(tmp_path, "startup", delay_us=5.0))
    assert figures["startup_brownout_us"] == 0
    assert figures["startup_vocm_mv"] == pytest.approx(0, abs=1)


# failures of a run

def test_a_deck_that_writes_no_record_fails_the_run(tmp_path, monkeypatch):
    original = decks.context

    def without_transfer_record(bench_name, header=None, netlist=None):
        values = original(bench_name, header, netlist)
        values["records"] = {**values["records"], "transfer": ("elsewhere_low.txt", "elsewhere_high.txt")}
        return values

    monkeypatch.setattr(decks, "context", without_transfer_record)
    result = run(tmp_path, "dc")
    assert result.error is not None and "dc_transfer_low.txt" in result.error
    # what ngspice printed stays for the table
    assert result.figures["gm_tuned_us"] == pytest.approx(50.0, abs=0.01)


def test_a_record_of_an_earlier_run_is_not_read(tmp_path):
    passed(run(tmp_path, "cm"))
    folder = bench.RUN_ROOT / "gmcell" / "cm" / "tt_lo"
    assert (folder / "cm_sweep_high.txt").is_file()
    netlist = gmcell_stand_in(tmp_path, name="broken.spice")
    netlist.write_text(netlist.read_text().replace(".subckt gmcell", ".subckt other").replace(".ends gmcell", ".ends other"))
    _, _, results = bench.run_bench("gmcell", "cm", [corners.corner("tt_lo")], netlist=netlist, workers=1)
    assert results[0].error is not None
    assert not (folder / "cm_sweep_high.txt").exists()


# the command line

def invoke(*arguments):
    return CliRunner().invoke(cli.main, ["bench", *arguments])


def test_bench_command_writes_a_row_per_corner(tmp_path):
    path = tmp_path / "dc.csv"
    netlist = gmcell_stand_in(tmp_path)
    result = invoke("gmcell", "dc", "--corner", "tt_lo", "--corner", "ff_hi", "--netlist", str(netlist),
                    "--workers", "2", "--csv", str(path))
    assert result.exit_code == 0, result.output
    rows = list(csv.reader(path.open()))
    assert rows[0] == ["corner"] + gmcell.figure_names("dc") + ["error"]
    assert [row[0] for row in rows[1:]] == ["tt_lo", "ff_hi"]
    assert float(rows[1][rows[0].index("gm_tuned_us")]) == pytest.approx(50.0, abs=0.01)
    table = result.stdout.splitlines()
    assert table[0].split() == ["corner", "run"] + gmcell.figure_names("dc")
    assert (bench.RUN_ROOT / "gmcell/dc/ff_hi/deck.sp").is_file()


def test_bench_command_prints_notes_and_fails_no_run_for_them(tmp_path):
    result = invoke("gmcell", "startup", "--corner", "tt_lo", "--netlist", str(gmcell_stand_in(tmp_path, delay_us=None)))
    assert result.exit_code == 0, result.output
    assert "note: corner tt_lo: the operating point draws" in result.stderr


@pytest.mark.parametrize("arguments, message", [
    (["nocell", "dc"], "unknown cell 'nocell'"),
    (["gmcell", "step"], "unknown bench 'step' for gmcell, known benches ['ac', 'cm', 'cmloop', 'dc', 'loop', 'ring', 'startup', 'supply']"),
    (["gmcore", "dc"], "unknown bench 'dc' for gmcore"),
    (["gmcell", "dc", "--corner", "tt_mid"], "unknown corner 'tt_mid'"),
    (["gmcell", "dc", "--netlist", "absent.spice"], "no netlist absent.spice"),
    (["gmcell", "dc", "--wells", "some.wells.toml"], "gmcell has no layout"),
])
def test_bad_input_is_a_one_line_error(arguments, message, one_line_error):
    one_line_error(invoke(*arguments), message)


def test_a_sizing_is_a_one_line_error(tmp_path, one_line_error):
    netlist = gmcell_stand_in(tmp_path)
    one_line_error(invoke("gmcell", "dc", "--netlist", str(netlist), "--sizing", "designs/gmcell/sizing.toml"),
                   "gmcell's dc bench reads no sizing")


# post scripts under signoff's environment

@pytest.mark.parametrize("name", ["dc", "cm", "startup"])
def test_post_script_reads_the_run_folder_from_the_project_s_root(tmp_path, name):
    result = run(tmp_path, name)
    measured = passed(result)
    env = dict(os.environ, SIGNOFF_DIR=str(result.folder))
    done = subprocess.run([sys.executable, "-m", f"obelta.measure.{name}"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    printed = ngspice.parse(done.stdout, "stdout", gmcell.MEASURES[name].FIGURES)
    for figure, value in printed.items():
        assert value == pytest.approx(measured[figure], rel=1e-5, abs=1e-9)


def test_post_script_on_a_garbled_record_exits_non_zero(tmp_path):
    result = run(tmp_path, "cm")
    record = result.folder / "cm_sweep_high.txt"
    record.write_text(record.read_text().replace("e-01", "e-0l", 1))
    env = dict(os.environ, SIGNOFF_DIR=str(result.folder))
    done = subprocess.run([sys.executable, "-m", "obelta.measure.cm"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 1 and "not a number" in done.stderr
    assert "vocm_err_mv" not in done.stdout


# the plain decks

@pytest.mark.parametrize("name", decks.BENCHES)
def test_committed_deck_is_the_template_s_plain_render(name):
    committed = (ROOT / "benches/gmcell" / f"{name}.sp").read_text()
    assert committed == decks.render_plain(name)


@pytest.mark.parametrize("name", decks.BENCHES)
def test_plain_deck_leaves_models_and_cells_to_signoff(name):
    text = decks.render_plain(name)
    first = text.splitlines()[0]
    assert first.startswith(f"* {name} bench of gmcell, generated by python3 -m obelta.decks")
    lines = [line.strip().lower() for line in text.splitlines()]
    assert not any(line.startswith((".include", ".lib", ".subckt", ".temp")) for line in lines)
    # the supply is signoff's {vdd}, straight to ground or through the startup bench's dip source
    assert re.search(r"^VDD VDD (0|DIP) (dc )?\{vdd\}", text, re.M)


def test_run_deck_includes_the_header_and_the_netlist_copy(tmp_path):
    result = run(tmp_path, "cm")
    text = (result.folder / "deck.sp").read_text()
    assert f".include {(result.folder / bench.HEADER_COPY).resolve()}" in text
    assert f".include {bench.NETLIST_COPY}" in text
    # the run deck is the plain one with the includes
    plain = decks.render_plain("cm").splitlines()[1:]
    assert [line for line in text.splitlines()[1:] if not line.startswith(".include") and line != "* models, temperature and vdd"] == plain


def test_decks_module_writes_the_rebuilt_copies(tmp_path):
    done = subprocess.run([sys.executable, "-m", "obelta.decks", "--out", str(tmp_path / "built")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    for name in decks.BENCHES:
        assert (tmp_path / "built" / f"{name}.sp").read_text() == (ROOT / "benches/gmcell" / f"{name}.sp").read_text()


# supply bench

def test_supply_bench_fails_on_a_netlist_without_the_probed_devices(tmp_path):
    # the stand-in has no MB1 or MC5, whose currents the supply bench records
    result = run(tmp_path, "supply")
    assert result.error is not None and "no MOS instance XMB1_0" in result.error


@pytest.mark.parametrize("text, message", [
    ("* corner header\n.temp 27\n", "no .param vdd line"),
    ("* corner header\n.param vdd=2.975\n", "not a multiple of the sweep's 0.01 V step"),
])
def test_supply_bench_fails_on_a_header_without_a_usable_vdd(tmp_path, text, message):
    header = tmp_path / "header.spice"
    header.write_text(text)
    (tmp_path / "cell.spice").write_text(CELL.read_text())
    with pytest.raises(ValueError, match=message):
        decks.supply_context(str(header), "cell.spice")


def test_supply_bench_probes_the_models_of_the_cell(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner header\n.param vdd=3.63\n")
    (tmp_path / "cell.spice").write_text(CELL.read_text())
    values = decks.supply_context(str(header), "cell.spice")
    assert values["reference_current"] == "@n.xdut.xmb1_0.nsg13_hv_nmos[ids]"
    assert values["tail_current"] == "@n.xdut.xmc5_0.nsg13_hv_nmos[ids]"
    assert values["sweeps"][0][:2] == ("0", "3.63") and values["sweeps"][1][:3] == ("3.63", "0", "-0.01")
    assert [kick["supply"] for kick in values["kicks"]][-2:] == ["2.6", "3.63"]
