"""The CMFB loop bench: the probed copy, the margin reading on a stand-in known by hand, its
limits, the command and the gm cell with and without the loop's compensation."""

import csv
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import jinja2
import numpy as np
import pytest
from click.testing import CliRunner

from obelta import bench, cli, cmloop, corners, loop, ngspice
from obelta.benchbase import BenchError

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "gmcell.spice"
CASES = Path(__file__).parent / "cases" / "cmloop"
HEADER = "* stand-in header\n.param vdd=3.3\n"

# A0 = (1 mS x 10 kOhm)(1 mS x 100 kOhm)(1 mS x 1 kOhm) = 1000, MID's pole at 1 kHz, the outputs'
# at 1 MHz with co + 100 fF = 15.92 pF on 10 kOhm
TWO_POLE = {"gc": "1m", "ro": "10k", "co": f"{1 / (2 * math.pi * 10e3 * 1e6) - 100e-15:.6g}", "offset": 0,
            "g1": "1m", "r1": "100k", "c1": f"{1 / (2 * math.pi * 100e3 * 1e3):.6g}", "g2": "1m", "rb": "1k", "cb": 0}
# A0 = 10 x 100 x 0.004 = 4 over three poles at 1 MHz: MID, the outputs and VCMFB
THREE_POLE = {**TWO_POLE, "c1": f"{1 / (2 * math.pi * 100e3 * 1e6):.6g}", "g2": "4u",
              "cb": f"{1 / (2 * math.pi * 1e3 * 1e6):.6g}"}


def stand_in(folder: Path, **values) -> Path:
    template = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    text = template.from_string((CASES / "stand_in.spice.j2").read_text()).render(**values)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "stand_in.spice"
    path.write_text(text)
    return path


def run_stand_in(tmp_path: Path, **values) -> dict[str, float]:
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    return cmloop.run(stand_in(tmp_path, **values), header, tmp_path / "run")


# ---------------------------------------------------------------- the probed copy

def test_probe_breaks_the_cell_at_the_cmfb_amplifier_output():
    text = CELL.read_text()
    probed = cmloop.probe(text)
    assert probed.subckt == "gmcell_cmloop"
    assert probed.drive == "VCMFB" and probed.gate == "VCMFB_LOOP_GATE"
    assert probed.moved == ["XCORE", "XCC1_0", "XCC2_0"]

    before = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    after = probed.text.splitlines()
    assert len(before) == len(after)
    changed = {new.split()[1] if new.startswith(".subckt") else new.split()[0]: (old, new)
               for old, new in zip(before, after) if old != new}
    assert set(changed) == {"gmcell_cmloop", "XCORE", "XCC1_0", "XCC2_0"}
    old, new = changed["gmcell_cmloop"]
    assert new == old.replace(".subckt gmcell ", ".subckt gmcell_cmloop ") + " VCMFB VCMFB_LOOP_GATE"
    old, new = changed["XCORE"]
    assert new == "XCORE VDD VSS INP INN OUTP OUTN SC VBP VBN VBC VBL VBLC VCMFB_LOOP_GATE VTG gmcore"
    for name in ("XCC1_0", "XCC2_0"):
        old, new = changed[name]
        assert new == old.replace(" VCMFB ", " VCMFB_LOOP_GATE ")
    # the drains of MC2 and MC4 drive the break
    drivers = [line.split()[0] for line in after if line.split()[1] == "VCMFB"]
    assert drivers == ["XMC2_0", "XMC4_0"]


def test_probe_takes_the_pin_from_the_core_s_port_order():
    # VCMFB last among gmcore's ports, and XCORE's nets in that order
    text = CELL.read_text().replace(" VBLC VCMFB VTG\n", " VBLC VTG VCMFB\n", 1)
    text = text.replace(" VBLC VCMFB VTG gmcore", " VBLC VTG VCMFB gmcore")
    core = next(line for line in cmloop.probe(text).text.splitlines() if line.startswith("XCORE "))
    assert core.split()[-3:] == ["VTG", "VCMFB_LOOP_GATE", "gmcore"]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("XCORE ", "XCORE1 "), "no instance XCORE of gmcore in gmcell"),
    (lambda text: text.replace("gmcell", "othercell"), "no subcircuit gmcell"),
    (lambda text: text.replace(".subckt gmcore", ".subckt othercore").replace(".ends gmcore", ".ends othercore"),
     "no subcircuit gmcore, so XCORE's VCMFB pin cannot be found"),
    (lambda text: text.replace(" VBLC VCMFB VTG\n", " VBLC VTG\n", 1), "gmcore has no port VCMFB"),
    (lambda text: text.replace(" VCMFB VTG gmcore", " VCMFB gmcore"), "XCORE has 13 nets, gmcore has 14 ports"),
    (lambda text: text.replace(" VTG gmcore", " VTG w=1 gmcore"), "garbled parameters"),
    (lambda text: text.replace("XMC5_0 CT NG VSS VSS sg13_hv_nmos w=10.98u", "XMC5_0 CT NG VSS VSS w=10.98u sg13_hv_nmos"),
     r"netlist line \d+: garbled parameters"),
    (lambda text: "+ VSS\n" + text, "line 1: continuation with nothing to continue"),
    (lambda text: text.replace("\n.ends gmcell", "\nXCORE VDD VSS INP INN OUTP OUTN SC VBP VBN VBC VBL VBLC VCMFB VTG gmcore"
                                                  "\n.ends gmcell"), "XCORE given twice"),
    (lambda text: text.replace(" VTG gmcore", " VTG gmcore_other"), "XCORE is not an instance of gmcore"),
    (lambda text: text.replace("XMC5_0 CT NG", "XMC5_0 CT VCMFB_LOOP_GATE"), "already has a net VCMFB_LOOP_GATE"),
])
def test_probe_fails_on_a_broken_netlist(edit, message):
    text = edit(CELL.read_text())
    assert text != CELL.read_text()
    with pytest.raises(loop.LoopError, match=message):
        cmloop.probe(text)


# ---------------------------------------------------------------- margin reading by hand

def test_two_pole_stand_in_gives_the_margin_by_hand(tmp_path):
    # |T| = 1 where (1 + (f/1k)^2)(1 + (f/1M)^2) = 1000^2: the quadratic in f^2 gives 786.2 kHz,
    # where the phase is -atan(786.2) - atan(0.7862) = -89.93 - 38.17 deg, a margin of 51.90 deg;
    # two poles never reach -180 deg, and at 1 mHz |T| is 1000, 60 dB
    figures = run_stand_in(tmp_path, **TWO_POLE)
    assert figures["cm_fu_mhz"] == pytest.approx(0.7862, rel=0.005)
    assert figures["cm_pm_deg"] == pytest.approx(51.90, abs=0.2)
    assert figures["cm_loop_db"] == pytest.approx(60.0, abs=0.01)
    assert "cm_gm_db" not in figures


def test_three_pole_stand_in_gives_the_gain_margin_by_hand(tmp_path):
    # 4 / (1 + s/p)^3 with p = 1 MHz: the phase is -180 deg at p tan(60 deg) = 1.732 MHz, where |T|
    # is 4/8, a gain margin of 6.02 dB; |T| = 1 at (1 + x^2) = 4^(2/3), x = 1.2328, so the phase
    # margin is 180 - 3 atan(1.2328) = 27.15 deg; at 1 mHz |T| is 4, 12.04 dB
    figures = run_stand_in(tmp_path, **THREE_POLE)
    assert figures["cm_fu_mhz"] == pytest.approx(1.2328, rel=0.005)
    assert figures["cm_pm_deg"] == pytest.approx(27.15, abs=0.2)
    assert figures["cm_gm_db"] == pytest.approx(6.02, abs=0.05)
    assert figures["cm_loop_db"] == pytest.approx(12.04, abs=0.01)


def test_positive_feedback_stand_in_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="CMFB loop: .* not a negative-feedback loop"):
        run_stand_in(tmp_path, **{**TWO_POLE, "g2": "-1m"})


def test_stand_in_below_unity_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="never reaches unity"):
        run_stand_in(tmp_path, **{**TWO_POLE, "g2": "0.5u"})


@pytest.mark.parametrize("offset, failing", [(0.0991, False), (0.1011, True)])
def test_output_common_mode_either_side_of_its_limit(tmp_path, offset, failing):
    # with A0 = 1000 the outputs settle 1000/1001 of the sense offset below VCM: 99.0 mV or 101.0 mV
    values = {**TWO_POLE, "offset": offset}
    if failing:
        with pytest.raises(ngspice.NgspiceError, match=r"common mode is 0\.10099\d* V off VCM"):
            run_stand_in(tmp_path, **values)
    else:
        assert run_stand_in(tmp_path, **values)["cm_pm_deg"] == pytest.approx(51.90, abs=0.2)


# ---------------------------------------------------------------- the reading's limits

def shaped(db, phase_deg):
    return 10 ** (np.asarray(db, dtype=float) / 20) * np.exp(1j * np.radians(phase_deg))


FREQ = np.array([1e-3, 1e3, 1e6, 1e9])


@pytest.mark.parametrize("first_phase", [-89.9, 89.9])
def test_first_point_just_inside_ninety_degrees_is_read(first_phase):
    figures = cmloop.loop_figures(FREQ, shaped([100, 40, -20, -60], [first_phase, -90, -120, -150]))
    assert figures["cm_loop_db"] == pytest.approx(100)
    # 0 dB two thirds of the way from 1 kHz to 1 MHz, where the phase is -110 deg
    assert figures["cm_pm_deg"] == pytest.approx(70)


@pytest.mark.parametrize("first_phase", [-90.1, 90.1])
def test_first_point_just_past_ninety_degrees_fails(first_phase):
    with pytest.raises(loop.LoopError, match="not a negative-feedback loop"):
        cmloop.loop_figures(FREQ, shaped([100, 40, -20, -60], [first_phase, -90, -120, -150]))


def test_unity_crossed_in_the_last_step_is_read_and_not_crossed_fails():
    crossed = cmloop.loop_figures(FREQ, shaped([100, 60, 20, -0.1], [0, -90, -100, -110]))
    # 20 dB to -0.1 dB over the last decade: 0 dB at 20/20.1 of it
    assert crossed["cm_fu_mhz"] == pytest.approx(10 ** (6 + 3 * 20 / 20.1) / 1e6)
    with pytest.raises(loop.LoopError, match="stays above unity"):
        cmloop.loop_figures(FREQ, shaped([100, 60, 20, 0.1], [0, -90, -100, -110]))


def test_gain_margin_only_where_the_phase_passes_minus_180():
    passing = cmloop.loop_figures(FREQ, shaped([100, 40, -20, -60], [0, -90, -120, -180.1]))
    assert passing["cm_gm_db"] == pytest.approx(20 + 40 * 60 / 60.1)
    staying = cmloop.loop_figures(FREQ, shaped([100, 40, -20, -60], [0, -90, -120, -179.9]))
    assert "cm_gm_db" not in staying


@pytest.mark.parametrize("phase, failing", [(-0.1, False), (0.1, True)])
def test_phase_at_unity_either_side_of_zero(phase, failing):
    gain = shaped([100, 40, -20, -60], [0, phase, phase, phase])
    if failing:
        with pytest.raises(loop.LoopError, match="right-half-plane pole"):
            cmloop.loop_figures(FREQ, gain)
    else:
        assert cmloop.loop_figures(FREQ, gain)["cm_pm_deg"] == pytest.approx(179.9)


# ---------------------------------------------------------------- the command

def command(arguments, env):
    return subprocess.run([sys.executable, "-m", "obelta.cmloop", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def signoff_environment(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    return dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(tmp_path / "run"))


def test_command_prints_the_figures_of_the_stand_in(tmp_path):
    result = command(["--cell", "gmcell"], signoff_environment(tmp_path, stand_in(tmp_path, **THREE_POLE)))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == cmloop.FIGURES
    assert float(lines[2].split(" = ")[1]) == pytest.approx(27.15, abs=0.2)


def test_command_notes_a_missing_gain_margin(tmp_path):
    result = command(["--cell", "gmcell"], signoff_environment(tmp_path, stand_in(tmp_path, **TWO_POLE)))
    assert result.returncode == 0, result.stderr
    assert "cm_gm_db" not in result.stdout and "no gain margin in the sweep" in result.stdout


def test_command_on_a_positive_feedback_loop_exits_non_zero_without_figures(tmp_path):
    result = command(["--cell", "gmcell"], signoff_environment(tmp_path, stand_in(tmp_path, **{**TWO_POLE, "g2": "-1m"})))
    assert result.returncode == 1 and "not a negative-feedback loop" in result.stderr
    assert result.stdout == ""


def test_command_on_a_failed_simulation_exits_non_zero_without_figures(tmp_path):
    # the probe passes, but with a header that has no vdd the deck cannot run
    env = signoff_environment(tmp_path, stand_in(tmp_path, **TWO_POLE))
    Path(env["SIGNOFF_HEADER"]).write_text("* no vdd\n")
    result = command(["--cell", "gmcell"], env)
    assert result.returncode == 1 and "error:" in result.stderr
    assert result.stdout == ""


def test_command_on_the_core_alone_fails(tmp_path):
    result = command(["--cell", "gmcore"], signoff_environment(tmp_path, CELL))
    assert result.returncode == 1 and "the CMFB loop bench runs on gmcell only" in result.stderr


def test_command_without_signoff_environment_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = command(["--cell", "gmcell"], env)
    assert result.returncode == 2 and "SIGNOFF_NETLIST is not set" in result.stderr


def test_command_with_a_missing_header_fails(tmp_path):
    env = dict(signoff_environment(tmp_path, CELL), SIGNOFF_HEADER=str(tmp_path / "none.spice"))
    result = command(["--cell", "gmcell"], env)
    assert result.returncode == 1 and "no header" in result.stderr


# ---------------------------------------------------------------- the gm cell

def bench_at_tt_lo(folder: Path, netlist: Path) -> dict[str, str]:
    """The row of `obelta bench gmcell cmloop` at tt_lo on netlist, from its CSV."""
    table = folder / "cmloop.csv"
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(bench, "RUN_ROOT", folder / "runs")
        result = CliRunner().invoke(cli.main, ["bench", "gmcell", "cmloop", "--corner", "tt_lo", "--netlist", str(netlist),
                                               "--workers", "1", "--csv", str(table)])
    assert result.exception is None or isinstance(result.exception, SystemExit), result.exception
    with open(table, newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == 1 and rows[0]["corner"] == "tt_lo"
    return rows[0]


@pytest.fixture(scope="module")
def cell_row(tmp_path_factory):
    row = bench_at_tt_lo(tmp_path_factory.mktemp("cell"), CELL)
    assert row["error"] == "", row["error"]
    return row


def test_the_cell_reads_a_stable_cmfb_loop_at_tt_lo(cell_row):
    assert float(cell_row["cm_loop_db"]) > 100
    assert 0 < float(cell_row["cm_pm_deg"]) < 180
    assert float(cell_row["cm_gm_db"]) > 0


def test_a_break_with_cc1_and_cc2_ahead_of_it_gives_no_margin(tmp_path, monkeypatch):
    # the outputs, the CMFB amplifier, VCMFB and CC1, CC2 then form a positive loop that the break
    # leaves closed
    probe = cmloop.probe

    def with_cc_ahead(text, cell=cmloop.CELL):
        probed = probe(text, cell)
        moved = probed.text.replace(" VCMFB_LOOP_GATE cap_cmim", " VCMFB cap_cmim")
        assert moved.count(" VCMFB cap_cmim") == 2
        return cmloop.Probe(moved, probed.subckt, probed.drive, probed.gate, ["XCORE"])

    monkeypatch.setattr(cmloop, "probe", with_cc_ahead)
    header = bench.write_header(tmp_path / "header.spice", corners.corner("tt_lo"))
    with pytest.raises(loop.LoopError, match="right-half-plane pole"):
        cmloop.run(CELL, header, tmp_path / "run")


def test_cmloop_is_a_bench_of_the_cell_only():
    assert bench.bench_template("gmcell", "cmloop").name == "cmloop.sp.j2"
    with pytest.raises(BenchError, match="unknown bench 'cmloop' for gmcore"):
        bench.bench_template("gmcore", "cmloop")


def test_without_its_compensation_the_cmfb_loop_loses_its_margin(cell_row, tmp_path):
    # finding 4: CC1, CC2, CS1 and CS2 removed by a patch on a copy of the cell
    copy = tmp_path / "copy"
    (copy / "cells").mkdir(parents=True)
    shutil.copy(CELL, copy / "cells" / "gmcell.spice")
    subprocess.run(["git", "apply", "-p1", str(CASES / "no_compensation.patch")], cwd=copy, check=True,
                   capture_output=True, text=True)
    patched = (copy / "cells" / "gmcell.spice").read_text()
    assert not any(line.startswith(("XCC1_", "XCC2_", "XCS1_", "XCS2_")) for line in patched.splitlines())

    row = bench_at_tt_lo(tmp_path, copy / "cells" / "gmcell.spice")
    if row["error"]:
        assert "never reaches unity" in row["error"] or "stays above unity" in row["error"], row["error"]
    else:
        assert float(row["cm_pm_deg"]) < 0 < float(cell_row["cm_pm_deg"])
