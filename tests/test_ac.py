"""The ac bench as signoff runs it: `python3 -m obelta.ac` with signoff's environment."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from obelta import corners, cs, ngspice
from obelta.benchbase import write_header

from standin import stand_in, stand_in_wells

ROOT = Path(__file__).resolve().parent.parent


def command(module, tmp_path, netlist, *arguments, header=None):
    if header is None:
        header = write_header(tmp_path / "header.spice", corners.corner("tt_lo"))
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, env=env, capture_output=True, text=True)


def test_without_signoff_environment_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "obelta.ac"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 2 and "SIGNOFF_NETLIST is not set" in result.stderr


def test_prints_every_figure_with_the_junctions(tmp_path):
    wells = stand_in_wells(tmp_path, ("SP", "SN"))
    result = command("obelta.ac", tmp_path, stand_in(tmp_path, name="cells.spice"), "--wells", str(wells))
    assert result.returncode == 0, result.stderr
    figures = ngspice.parse(result.stdout, "stdout")
    assert figures["cm_gain"] == pytest.approx(1.0, rel=0.02)
    assert figures["gm_tuned_us"] == pytest.approx(50.0, abs=0.05)
    assert "sat_xm0" in figures
    # SP and SN sit at SC's 1.9 V, where one well of 8.41 by 12.92 um has 20.74 fF (tests/test_wells.py)
    assert figures["well_sp_ff"] == pytest.approx(20.74, rel=0.01)
    assert figures["well_sn_ff"] == pytest.approx(20.74, rel=0.01)
    copy = (tmp_path / "run" / "cell_ac.spice").read_text()
    assert "XWELL_SP_0" in copy and "XWELL_SN_0" in copy
    # C_S: the stand-in's one segment of R a side, no wiring or drains, the S well
    body = 2 * cs.rppd_end_ff(0.5, 13.775)
    assert figures["cs_sp_r_body_ff"] == pytest.approx(body, rel=1e-4)
    assert figures["cs_sp_wiring_s_ff"] == 0 and figures["cs_sp_drains_outside_ff"] == 0
    assert figures["cs_sp_well_ff"] == figures["well_sp_ff"] and figures["cs_sp_mt_share_ff"] == 0
    assert figures["cs_sp_total_ff"] == pytest.approx(body + figures["well_sp_ff"], rel=1e-4)


def test_cs_parts_without_wells_and_on_a_cell_without_r(tmp_path):
    result = command("obelta.ac", tmp_path, stand_in(tmp_path, name="cells.spice"))
    assert result.returncode == 0, result.stderr
    figures = ngspice.parse(result.stdout, "stdout")
    assert figures["cs_sp_well_ff"] == 0 and figures["cs_sp_total_ff"] == pytest.approx(figures["cs_sp_r_body_ff"])
    text = (tmp_path / "cells.spice").read_text().replace("XR_A0 SP SC", "XR_A0 SP VSS")
    (tmp_path / "cells.spice").write_text(text)
    result = command("obelta.ac", tmp_path, tmp_path / "cells.spice")
    assert result.returncode == 1 and "C_S parts: R's chain from SP does not reach SC" in result.stderr


@pytest.mark.parametrize("module", ["obelta.ac", "obelta.loop"])
def test_missing_well_file_fails(tmp_path, module):
    absent = tmp_path / "absent.wells.toml"
    result = command(module, tmp_path, stand_in(tmp_path, name="cells.spice"), "--wells", str(absent))
    assert result.returncode == 1 and "absent.wells.toml" in result.stderr
    assert "_pm_deg =" not in result.stdout and "cm_gain =" not in result.stdout


@pytest.mark.parametrize("module", ["obelta.ac", "obelta.loop"])
def test_well_file_from_another_build_fails(tmp_path, module):
    path = stand_in_wells(tmp_path, ("SP", "SN"))
    (tmp_path / "stand_in.gds").write_bytes(b"stand-in, drawn again")
    result = command(module, tmp_path, stand_in(tmp_path, name="cells.spice"), "--wells", str(path))
    assert result.returncode == 1 and "another build" in result.stderr


def test_failed_simulation_exits_non_zero(tmp_path):
    header = tmp_path / "empty.spice"
    header.write_text("* no models\n.param vdd=2.97\n")
    result = command("obelta.ac", tmp_path, stand_in(tmp_path, name="cells.spice"), header=header)
    assert result.returncode == 1 and "error:" in result.stderr
    assert "cm_gain =" not in result.stdout


def test_benches_import_nothing_from_the_runner():
    code = "import sys, obelta.ac, obelta.loop; print('obelta.bench' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0 and result.stdout.strip() == "False", result.stderr
