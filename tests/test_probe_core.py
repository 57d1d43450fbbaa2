"""The gmcore phase probe: its Gm agrees with the DC test's, and a missing netlist fails."""

import importlib.util
from pathlib import Path

import pytest

from obelta import netlist

ROOT = Path(__file__).resolve().parents[1]


def load(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


probe_core = load(ROOT / "designs/gmcell/probe_core.py", "probe_core")
dc = load(ROOT / "tests/test_gmcore_dc.py", "dc_test")


def test_probe_gm_equals_dc_gm(tmp_path):
    ac = probe_core.probe(netlist.ROOT / "cells/gmcore.spice", "res_typ", "cap_typ", 3.3, tmp_path / "ac")
    figures = dc.simulate(tmp_path, netlist.ROOT / "designs/gmcell/sizing.toml")
    assert ac["gm_us"] == pytest.approx(figures["gm"] * 1e6, rel=0.02)


def test_probe_phase_is_a_lag_that_cp_reduces(tmp_path):
    cell = netlist.ROOT / "cells/gmcore.spice"
    without = tmp_path / "nocp.spice"
    without.write_text("".join(line for line in cell.read_text().splitlines(True) if not line.startswith("XCP_")))
    with_cp = probe_core.probe(cell, "res_typ", "cap_typ", 3.3, tmp_path / "with")
    no_cp = probe_core.probe(without, "res_typ", "cap_typ", 3.3, tmp_path / "without")
    assert no_cp["phase_5meg_deg"] < with_cp["phase_5meg_deg"] < 0


def test_missing_extracted_netlist_fails(tmp_path, capsys):
    assert probe_core.main([str(tmp_path / "none.spice")]) == 1
    assert "no extracted netlist" in capsys.readouterr().err
