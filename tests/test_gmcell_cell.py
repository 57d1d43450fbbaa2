"""The whole gm cell's schematic on its own benches: the netlist, the start-up and CMFB cases and
the offset and supply-current readings against a second way."""

import re
import shutil
import tomllib
from pathlib import Path

import pytest

from obelta import bench, corners, gmcell, netlist, ngspice
from obelta.benchbase import MOS_MODELS, write_header
from obelta.measure import dc, supply

from copies import with_old_cmfb

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells/gmcell.spice"
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff/gmcell.limits.toml").read_text())["spec"]}
# the benches' guess at the operating point, as their decks hold it
GUESS = ngspice.render_text(ROOT / "benches/gmcell/guess.inc.j2", {})
STARTUP_DEVICES = re.compile(r"^XMB(9|1[0-3])_\d+ ")


@pytest.fixture(autouse=True)
def run_root(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "RUN_ROOT", tmp_path / "runs")


def run(name: str, path: Path, corner: str = "tt_lo") -> bench.Result:
    _, _, results = bench.run_bench("gmcell", name, [corners.corner(corner)], netlist=path, workers=1)
    return results[0]


def figures_of(result: bench.Result) -> dict[str, float]:
    assert result.error is None, result.error
    return result.figures


def copy_without(tmp_path: Path, pattern: re.Pattern, name: str) -> tuple[Path, list[str]]:
    lines = CELL.read_text().splitlines()
    dropped = [line for line in lines if pattern.match(line)]
    path = tmp_path / name
    path.write_text("\n".join(line for line in lines if not pattern.match(line)) + "\n")
    return path, dropped


# netlist

def test_committed_netlist_is_the_sizing_s():
    assert CELL.read_text() == netlist.netlist_text("gmcell", netlist.DEFAULT_SIZING)


def test_netlist_holds_gmcore_and_the_cell_with_its_ports():
    text = CELL.read_text()
    assert text.count(".subckt gmcore ") == 1
    assert re.search(r"^\.subckt gmcell VDD VSS INP INN OUTP OUTN VCM VTUNE$", text, re.M)
    assert re.search(r"^XCORE VDD VSS INP INN OUTP OUTN SC VBP VBN VBC VBL VBLC VCMFB VTG gmcore$", text, re.M)


def test_no_ideal_element_in_the_cell():
    body = CELL.read_text().split(".subckt gmcell", 1)[1]
    elements = {line.split()[0][0].upper() for line in body.splitlines()[1:] if line and line[0].isalpha()}
    assert elements == {"X"}


def test_no_subcircuit_of_ours_carries_m():
    assert not re.search(r"\bm\s*=", CELL.read_text())


def test_every_net_of_the_cell_reaches_a_port():
    sizing = tomllib.loads(netlist.DEFAULT_SIZING.read_text())
    assert netlist.floating_nets("gmcell", netlist.gmcell_devices(sizing)) == []


# start-up

def test_startup_fails_without_the_start_up_circuit(tmp_path):
    path, dropped = copy_without(tmp_path, STARTUP_DEVICES, "no_start_up.spice")
    assert len(dropped) == 8
    figures = figures_of(run("startup", path))
    # the operating point still finds the live bias, the slow ramp from discharged nodes does not
    assert figures["idd_op_ua"] > 40
    assert figures["startup_10ms_us"] > LIMITS["startup"]["max"]
    assert figures["startup_us"] > LIMITS["startup"]["max"]


# CMFB sense

def test_cm_bench_with_rs1_cut_from_outp_reads_half_the_swing(tmp_path):
    text = CELL.read_text()
    segment = re.search(r"^XRS1_0 OUTP (\S+) VSS rhigh", text, re.M)
    assert segment
    path = tmp_path / "rs1_cut.spice"
    path.write_text(text.replace(segment.group(0), f"XRS1_0 RS1CUT {segment.group(1)} VSS rhigh"))
    figures = figures_of(run("cm", path))
    # one side sensed: half of the 0.35 V output swing at the sweep's end, about 87.5 mV
    assert figures["gm_tuned_us"] == pytest.approx(50, abs=1)
    assert figures["vocm_err_mv"] == pytest.approx(87.5, abs=5)
    assert figures["vocm_err_mv"] > LIMITS["output_cm_corners"]["max"]


# offset and supply current against a second way

@pytest.fixture(scope="module")
def dc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dc")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(bench, "RUN_ROOT", folder)
        _, _, results = bench.run_bench("gmcell", "dc", [corners.corner("tt_hi")], netlist=CELL, workers=1)
    result = results[0]
    assert result.error is None, result.error
    return result.folder, result.figures


def test_offset_moves_by_a_3_mv_source_in_series_with_inp(dc_run, tmp_path):
    folder, figures = dc_run
    copy = tmp_path / "series"
    copy.mkdir()
    for name in (bench.NETLIST_COPY, bench.HEADER_COPY, ".spiceinit"):
        shutil.copy(folder / name, copy / name)
    deck = (folder / "deck.sp").read_text().replace(str(folder), str(copy))
    instance = "XDUT VDD VSS INP INN OUTP OUTN CM TUNE gmcell"
    assert deck.count(instance) == 1
    (copy / "deck.sp").write_text(deck.replace(instance, "VOS INPS INP 3m\n" + instance.replace(" INP ", " INPS ")))
    ngspice.run(copy / "deck.sp", gmcell.PRINTED["dc"])
    after = dc.measure(copy).figures["offset_mv"]
    assert after - figures["offset_mv"] == pytest.approx(-3.00, abs=0.01)


def supply_branches(text: str) -> tuple[str, list[str]]:
    """The netlist with a 0 V source in every MOS drain or source on VDD, and the sources' names as
    ngspice calls them inside XDUT. Bodies, which carry only junction leakage, are left out."""
    names = []
    lines = []
    subcircuit = None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"]:
            subcircuit = fields[1]
        if line.startswith("X") and subcircuit and fields[5:6] and fields[5] in MOS_MODELS and "VDD" in fields[1:4:2]:
            instance = fields[0]
            node = f"VDD_{instance}"
            for index in (1, 3):
                if fields[index] == "VDD":
                    fields[index] = node
            source = f"VA{instance}"
            lines += [f"{source} VDD {node} 0", " ".join(fields)]
            prefix = "xdut." if subcircuit == "gmcell" else "xdut.xcore."
            names.append(f"v.{prefix}{source.lower()}")
            continue
        lines.append(line)
    return "\n".join(lines) + "\n", names


def test_supply_current_is_the_sum_of_the_branches(dc_run, tmp_path):
    folder, figures = dc_run
    text, names = supply_branches((folder / bench.NETLIST_COPY).read_text())
    assert len(names) > 20
    (tmp_path / "branches.spice").write_text(text)
    write_header(tmp_path / "header.spice", corners.corner("tt_hi"))
    total = " + ".join(f"i({name})" for name in names)
    deck = "\n".join([
        "* supply branches of gmcell at both ends of the control range",
        f".include {tmp_path / 'header.spice'}",
        ".include branches.spice",
        ".param vcm=1.2",
        "VDD VDD 0 {vdd}", "VSS VSS 0 0", "VCM CM 0 {vcm}",
        "VTUNE TUNE 0 2.0", "VSENSE OUTN OUTP 0",
        "XDUT VDD VSS CM CM OUTP OUTN CM TUNE gmcell",
        GUESS,
        ".control",
        "op", f"let branches_high = ({total}) * 1e6", "print branches_high",
        "alter vtune dc = 0.8",
        "op", f"let branches_low = ({total}) * 1e6", "print branches_low",
        ".endc", ".end", "",
    ])
    path = ngspice.render(deck, {}, tmp_path)
    found = ngspice.run(path, ["branches_high", "branches_low"])
    assert figures["idd_ua"] == pytest.approx(max(found.values()), rel=0.005)
    assert found["branches_high"] > found["branches_low"]


# the replicas against the core's currents

def test_core_currents_at_tt_and_3v3_are_the_sizing_s(tmp_path):
    sizing = tomllib.loads(netlist.DEFAULT_SIZING.read_text())
    core = sizing["core"]
    devices = {"m5": ("xm5", "pmos"), "m7": ("xm7", "nmos"), "m8": ("xm8", "pmos"), "ma1": ("xma1", "pmos")}
    units = {name: sizing["mos"][instance[1:].upper()]["fingers"] for name, (instance, _) in devices.items()}
    corner = corners.Corner("tt_3v3", "tt", 3.3, 27, "typ", "typ")
    write_header(tmp_path / "header.spice", corner)
    shutil.copy(CELL, tmp_path / "cell.spice")
    lines = [f"let i_{name} = abs(@n.xdut.xcore.{instance}_a0.nsg13_hv_{kind}[ids]) * {units[name]} * 1e6\nprint i_{name}"
             for name, (instance, kind) in devices.items()]
    deck = "\n".join([
        "* core currents of gmcell at tt and 3.3 V, tuned near 50 uS",
        f".include {tmp_path / 'header.spice'}", ".include cell.spice", ".param vcm=1.2",
        "VDD VDD 0 {vdd}", "VSS VSS 0 0", "VCM CM 0 {vcm}", "VTUNE TUNE 0 1.245", "VSENSE OUTN OUTP 0",
        "XDUT VDD VSS CM CM OUTP OUTN CM TUNE gmcell",
        GUESS,
        ".control", "op", *lines, ".endc", ".end", "",
    ])
    found = ngspice.run(ngspice.render(deck, {}, tmp_path), [f"i_{name}" for name in devices])
    # per half: M5 carries IB1 + IB3, M7 IB1, M8 IB2, MA1 what the CMFB leaves, IB3 less a share of the translator's
    assert found["i_m5"] == pytest.approx(core["ib1_ua"] + core["ib3_ua"], rel=0.02)
    assert found["i_m7"] == pytest.approx(core["ib1_ua"], rel=0.02)
    assert found["i_m8"] == pytest.approx(core["ib2_ua"], rel=0.02)
    assert found["i_ma1"] == pytest.approx(core["ib3_ua"], rel=0.02)


# start-up through the low supply

def supply_run(tmp_path: Path, text: str, name: str) -> dict[str, float]:
    path = tmp_path / name
    path.write_text(text)
    return figures_of(run("supply", path))


def test_old_cmfb_leaves_the_output_common_mode_adrift_below_2_v(tmp_path):
    # The pMOS pair's tail has no room until about 2.1 V, so below 2 V nothing holds the outputs
    # and a kick leaves them where it put them.
    figures = supply_run(tmp_path, with_old_cmfb(CELL.read_text()), "old_cmfb.spice")
    assert figures["tail_up_v"] > 2.0
    assert figures["kick_drift_mv"] > supply.KICK_RETURN_MV
    assert figures["kick_settled_from_v"] >= 2.0


def test_mended_cell_holds_one_state_from_1v6(tmp_path):
    figures = supply_run(tmp_path, CELL.read_text(), "mended.spice")
    assert figures["tail_up_v"] < 1.6
    assert figures["kick_drift_mv"] < supply.KICK_RETURN_MV
    assert figures["kick_settled_from_v"] == pytest.approx(min(supply.KICK_SUPPLIES))
    assert figures["hysteresis_mv"] == 0

