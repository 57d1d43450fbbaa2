"""The core's ac and loop benches on the whole cell: the nested probe, the command's cell, and
the common-mode compensation that the review rejected."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from obelta import ac, bench, corners, loop
from obelta.benchbase import load_sizing

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "gmcell.spice"


def run_cell(tmp_path, module, text, corner="tt_lo"):
    tmp_path.mkdir(parents=True, exist_ok=True)
    netlist = tmp_path / "gmcell.spice"
    netlist.write_text(text)
    header = bench.write_header(tmp_path / "header.spice", corners.corner(corner))
    return module.run(netlist, header, tmp_path / "run", load_sizing(), cell="gmcell")


# nested probe

def test_nested_probe_brings_the_breaks_out_of_the_whole_cell():
    probed = loop.nest(loop.probe(CELL.read_text()), "gmcell")
    lines = probed.text.splitlines()
    header = next(line for line in lines if line.lower().startswith(".subckt gmcell_loop"))
    assert header.split()[2:] == ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "VTUNE",
                                  "YP", "YP_LOOP_GATE", "YN", "YN_LOOP_GATE"]
    core = [line for line in lines if line.startswith("XCORE ")]
    assert len(core) == 1 and core[0].split()[-5:] == ["YP", "YP_LOOP_GATE", "YN", "YN_LOOP_GATE", "gmcore_loop"]
    assert probed.subckt == "gmcell_loop"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(" VCMFB VTG gmcore\n", " VCMFB VTG gmcorex\n"), "0 instances"),
    (lambda text: text.replace("\n.ends gmcell", "\nXCORE2 VDD VSS INP INN OUTP OUTN SC VBP VBN VBC VBL VBLC VCMFB VTG gmcore\n.ends gmcell"),
     "2 instances"),
    (lambda text: text.replace("gmcell", "gmcellx"), "gmcell"),
])
def test_nested_probe_fails_without_exactly_one_core(edit, message):
    text = edit(CELL.read_text())
    with pytest.raises(loop.LoopError, match=message):
        loop.nest(loop.probe(text), "gmcell")


def test_command_takes_only_the_known_cells(tmp_path):
    env = dict(os.environ, SIGNOFF_NETLIST=str(CELL), SIGNOFF_HEADER=str(tmp_path / "h.spice"), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "obelta.ac", "--cell", "nokit"], env=env, capture_output=True,
                            text=True, cwd=ROOT)
    assert result.returncode == 2 and "invalid choice" in result.stderr


def test_ac_bench_on_another_cell_fails(tmp_path):
    with pytest.raises(Exception, match="the ac bench runs on"):
        ac.run(CELL, tmp_path / "h.spice", tmp_path, load_sizing(), cell="gmcellx")


# the compensation that the review rejected

def test_a_capacitor_from_sc_to_vss_fails_cm_gain(tmp_path):
    # A deliberate test bug: 1 pF from SC to VSS, the common-mode compensation that the review of
    # the core change rejected, on a copy of the cell.
    text = CELL.read_text()
    core = next(line for line in text.splitlines() if line.startswith("XCORE "))
    planted = text.replace(core, core + "\nCSC SC VSS 1p")
    good = run_cell(tmp_path / "good", ac, text)
    bad = run_cell(tmp_path / "bad", ac, planted)
    assert good["cm_gain"] < 0.7 < bad["cm_gain"]
    assert bad["gm_tuned_us"] == pytest.approx(50, abs=0.5)


def test_whole_cell_loop_bench_reads_both_margins(tmp_path):
    figures = run_cell(tmp_path, loop, CELL.read_text())
    assert figures["loop_dm_pm_deg"] > 45 and figures["loop_cm_pm_deg"] > 45
    assert figures["gm_tuned_us"] == pytest.approx(50, abs=0.5)
