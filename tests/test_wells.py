"""The well file that `obelta layout` writes and the junctions that the benches add from it."""

import math
import re

import pytest

from obelta import corners, ngspice, wells
from obelta.benchbase import write_header

CELL = """* a cell
.subckt gmcore VDD VSS INP INN OUTP OUTN SC
XMA_A0 XP INP SP SP sg13_hv_pmos w=10u l=1u ng=1
XR_A0 SP SC VSS rppd w=1u l=27.5u b=0
XR_B0 SC SN VSS rppd w=1u l=27.5u b=0
XMA_B0 XN INN SN SN sg13_hv_pmos w=10u l=1u ng=1
.ends gmcore
.subckt other SP VSS
XQ SP SP VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends other
"""

# an extracted cell: the nets in pieces, SN with a piece named as the net after another one
EXTRACTED = """* gmcore, extracted by Magic
.subckt gmcore VDD VSS INP INN OUTP OUTN SC
X0 xp__a_1t0 INP__label1xt0 sp__w_72_98n3 sp__w_72_98n14 sg13_hv_pmos w=10u l=1u
X1 sn__w_11_98t0 VTG SP__label4xt0 SC__label3xt0 sg13_hv_pmos w=2u l=2u
Rw1 sn__w_11_98t0 sn 12.5
C7 sp__w_72_98n3 VSS__label2xt80 1.2f
.ends gmcore
"""

S_WELL = wells.Well("SP", 8.41 * 12.92, 2 * (8.41 + 12.92))
SC_WELL = wells.Well("SC", 68.55, 37.42)


def well_file(tmp_path, entries=(S_WELL, SC_WELL), gds=b"GDS of one build"):
    path = tmp_path / "gmcore.gds"
    path.write_bytes(gds)
    return wells.write("gmcore", path, list(entries))


def edited(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


def junction_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith(wells.PREFIX)]


# the file

def test_file_reads_back_what_was_written(tmp_path):
    found = wells.read(well_file(tmp_path))
    assert found.cell == "gmcore"
    assert found.gds == tmp_path / "gmcore.gds"
    assert found.gds_sha256 == wells.sha256(tmp_path / "gmcore.gds")
    assert found.wells == (S_WELL, SC_WELL)
    assert found.path.name == "gmcore.wells.toml"
    wells.check_gds(found)


def test_rectangle_sides_come_back():
    assert S_WELL.sides() == pytest.approx((8.41, 12.92))


def test_square_just_fits_and_a_shorter_perimeter_fails():
    assert wells.Well("SP", 100.0, 40.0).sides() == pytest.approx((10.0, 10.0))
    with pytest.raises(wells.WellError, match="less than a square's"):
        wells.Well("SP", 100.0, 40.0 * 0.999).sides()


def test_missing_file_fails(tmp_path):
    with pytest.raises(wells.WellError, match="well file .*absent.wells.toml"):
        wells.read(tmp_path / "absent.wells.toml")


@pytest.mark.parametrize("old, new, message", [
    ("area_um2 = 68.55", "area_um2 = -68.55", "area_um2 must be a positive number"),
    ("perimeter_um = 37.42", "perimeter_um = 0", "perimeter_um must be a positive number"),
    ("perimeter_um = 37.42", "perimeter_um = 33.0", "less than a square's"),
    ('net = "SC"', 'net = "sc"', "net must be a net's name in capitals"),
    ('net = "SC"', 'net = "SC__label1"', "net must be a net's name in capitals"),
    ('net = "SC"', 'name = "SC"', "keys"),
    ('cell = "gmcore"', 'cells = "gmcore"', "unknown keys \\['cells'\\], missing keys \\['cell'\\]"),
    ("gds_sha256 = \"", "gds_sha256 = \"0", "not a SHA-256"),
    ("[[well]]", "[[wel]]", "unknown keys"),
    ("area_um2 = 68.55", "area_um2 = 68.55 um2", "not valid TOML"),
])
def test_garbled_file_fails(tmp_path, old, new, message):
    path = edited(well_file(tmp_path), old, new)
    with pytest.raises(wells.WellError, match=message):
        wells.read(path)


def test_file_without_wells_fails(tmp_path):
    path = well_file(tmp_path)
    text = path.read_text()
    path.write_text(text[:text.index("[[well]]")] + "well = []\n")
    with pytest.raises(wells.WellError, match="no \\[\\[well\\]\\] entries"):
        wells.read(path)


def test_file_from_another_build_fails(tmp_path):
    found = wells.read(well_file(tmp_path))
    (tmp_path / "gmcore.gds").write_bytes(b"GDS of one build, drawn again")
    with pytest.raises(wells.WellError, match="written from another build"):
        wells.check_gds(found)


def test_file_without_its_gds_fails(tmp_path):
    found = wells.read(well_file(tmp_path))
    (tmp_path / "gmcore.gds").unlink()
    with pytest.raises(wells.WellError, match="GDS .*gmcore.gds"):
        wells.check_gds(found)


# the junctions

def test_junctions_go_inside_the_cell_on_their_nets(tmp_path):
    text = wells.add_junctions(CELL, "cell.spice", wells.read(well_file(tmp_path, [S_WELL, S_WELL, SC_WELL])))
    inside = text.split(".subckt gmcore")[1].split(".ends gmcore")[0]
    assert junction_lines(inside) == [
        ["XWELL_SP_0", "SP", "VSS", "ddnwpsub", "w=8.41u", "l=12.92u"],
        ["XWELL_SP_1", "SP", "VSS", "ddnwpsub", "w=8.41u", "l=12.92u"],
        ["XWELL_SC_0", "SC", "VSS", "ddnwpsub", "w=5u", "l=13.71u"],
    ]
    assert junction_lines(text.split(".ends gmcore")[1]) == []
    assert wells.junctions(text, "gmcore") == ["XWELL_SP_0", "XWELL_SP_1", "XWELL_SC_0"]


@pytest.mark.parametrize("net, node", [("SP", "SP__label4xt0"), ("SN", "sn")])
def test_the_piece_named_as_the_net_is_taken_wherever_it_stands(tmp_path, net, node):
    # SP has no piece of its own name, so the first is taken; SN's named piece comes second
    text = EXTRACTED.replace("sp__w_72_98n3", "SP__label4xt0", 1) if net == "SP" else EXTRACTED
    well = wells.Well(net, 100.0, 41.0)
    added = junction_lines(wells.add_junctions(text, "cell.spice", wells.read(well_file(tmp_path, [well]))))
    assert [line[1:3] for line in added] == [[node, "VSS"]]


def test_a_net_the_netlist_does_not_hold_fails(tmp_path):
    renamed = wells.Well("SQ", 100.0, 41.0)
    with pytest.raises(wells.WellError, match="no net SQ in gmcore"):
        wells.add_junctions(CELL, "cell.spice", wells.read(well_file(tmp_path, [renamed])))


def test_a_net_only_outside_the_cell_fails(tmp_path):
    cell, other = CELL.split(".subckt other")
    text = re.sub(r"\bSP\b", "SQ", cell) + ".subckt other" + other
    with pytest.raises(wells.WellError, match="no net SP in gmcore"):
        wells.add_junctions(text, "cell.spice", wells.read(well_file(tmp_path, [S_WELL])))


def test_junctions_added_twice_fail_on_their_count(tmp_path):
    found = wells.read(well_file(tmp_path))
    once = wells.add_junctions(CELL, "cell.spice", found)
    with pytest.raises(wells.WellError, match="holds 4 well junctions after adding, the well file .* lists 2"):
        wells.add_junctions(once, "cell.spice", found)


def test_well_file_of_another_cell_fails(tmp_path):
    path = edited(well_file(tmp_path), 'cell = "gmcore"', 'cell = "gmcell"')
    with pytest.raises(wells.WellError, match="no subcircuit gmcell"):
        wells.add_junctions(CELL, "cell.spice", wells.read(path))


def test_apply_checks_the_gds_first(tmp_path):
    path = well_file(tmp_path)
    (tmp_path / "gmcore.gds").write_bytes(b"another")
    with pytest.raises(wells.WellError, match="another build"):
        wells.apply(CELL, "cell.spice", path)


# the junction's capacitance against the kit's model by hand

# ddnwpsub at xd = 0, from the kit's diodes.lib: doutcaparea_mod's area and sidewall terms and
# doutcapcorner_mod's sidewall over its fixed 14.4 um (php there is 0.05503 + 0.45497 at xd = 0)
AREA = (70.13e-18, 0.3357, 0.3874)
SIDEWALL = (471.3008e-18, 0.6372219, 0.2842892)
CORNER = (389.8354e-18 * 14.4, 0.51, 0.3029153)


def by_hand(well: wells.Well, reverse_v: float) -> float:
    def term(scale, cj, vj, m):
        return scale * cj * (1 + reverse_v / vj) ** -m
    return term(well.area_um2, *AREA) + term(well.perimeter_um, *SIDEWALL) + term(1.0, *CORNER)


def test_junction_capacitance_is_the_hand_calculation(tmp_path):
    found = wells.read(well_file(tmp_path))
    (tmp_path / "cell.spice").write_text(wells.add_junctions(CELL, "cell.spice", found))
    header = write_header(tmp_path / "header.spice", corners.corner("tt_lo"))
    deck = ngspice.render("""* junctions at 1.9 V reverse
.include {{ header }}
.include cell.spice
* each junction's net driven alone, the other held
VSP SP 0 1.9 ac 1
VSC SC 0 1.9 ac 0
XDUT VDD 0 INP INN OUTP OUTN SC gmcore
VDD VDD 0 0
VIN INP 0 0
VIM INN 0 0
.control
ac lin 1 1meg 1meg
let c_sp = -imag(i(vsp)) / (2 * pi * 1meg)
print c_sp
alter vsp ac = 0
alter vsc ac = 1
ac lin 1 1meg 1meg
let c_sc = -imag(i(vsc)) / (2 * pi * 1meg)
print c_sc
quit
.endc
.end
""", {"header": str(header)}, tmp_path)
    figures = ngspice.run(deck, ["c_sp", "c_sc"])
    # the rppd halves from SP and SC to the substrate add their own body capacitance, so the
    # junction is read as the difference to the same deck without it
    bare = tmp_path / "bare"
    bare.mkdir()
    (bare / "cell.spice").write_text(CELL)
    base = ngspice.run(ngspice.render(deck.read_text(), {}, bare), ["c_sp", "c_sc"])
    assert figures["c_sp"] - base["c_sp"] == pytest.approx(by_hand(S_WELL, 1.9), rel=0.01)
    assert figures["c_sc"] - base["c_sc"] == pytest.approx(by_hand(SC_WELL, 1.9), rel=0.01)
    # two S wells of a side come to about 41.5 fF at 1.9 V
    assert 2 * by_hand(S_WELL, 1.9) == pytest.approx(41.5e-15, rel=0.01)
    assert math.isclose(by_hand(S_WELL, 0.0), 33.3e-15, rel_tol=0.01)
