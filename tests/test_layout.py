"""The gmcore layout: what the builder draws and where it puts each unit.

Whether the drawing is clean and matches the schematic is signoff's drc and lvs, which CI runs
on the GDS that `make layouts` builds; these tests judge the floor plan and the GDS's contents.
"""

from collections import Counter

import pytest

from obelta import layout, netlist
from obelta.layout import floor, gmcore
from obelta.layout.route import TRACK_GAP, Channel, Pin

SIZING = netlist.ROOT / "designs/gmcell/sizing.toml"
PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV", "rppd": "rppd", "cmim": "cmim"}


def devices():
    return netlist.gmcore_devices(netlist.load_sizing(SIZING))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    gds = layout.build("gmcore", SIZING, folder / "gmcore.gds", folder / "gmcore.spice")
    import klayout.db as db

    read = db.Layout()
    read.read(str(gds))
    return read


@pytest.fixture(scope="module")
def placed():
    left, right = gmcore.columns(devices())
    plan = floor.Floor(left, right, netlist.PORTS["gmcore"])
    plan.arrange()
    return plan, {unit.device.name: unit for group in plan.groups for row in group.rows for unit in row.units}


def test_one_top_cell_named_gmcore(built):
    assert [cell.name for cell in built.top_cells()] == ["gmcore"]


def test_one_pcell_instance_per_device(built):
    top = built.top_cells()[0]
    drawn = Counter(built.cell(instance.cell_index).name.split("$")[0] for instance in top.each_inst())
    wanted = Counter(PCELLS[device.kind] for device in devices())
    assert {name: drawn[name] for name in wanted} == dict(wanted)


def test_every_port_labelled_once_on_metal3_pin(built):
    top = built.top_cells()[0]
    texts = [shape.text.string for shape in top.shapes(built.layer(30, 2)).each() if shape.is_text()]
    assert sorted(texts) == sorted(netlist.PORTS["gmcore"])


def test_every_device_placed_once(placed):
    _, units = placed
    assert sorted(units) == sorted(device.name for device in devices())


def test_a_device_left_out_of_the_plan_fails(monkeypatch):
    monkeypatch.setattr(gmcore, "RC", gmcore.RC[:-1])
    with pytest.raises(ValueError, match="unplaced"):
        gmcore.columns(devices())


def test_a_device_not_in_the_netlist_fails(monkeypatch):
    monkeypatch.setattr(gmcore, "RC", gmcore.RC + ["RC_C0"])
    with pytest.raises(ValueError, match="unknown"):
        gmcore.columns(devices())


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(ValueError, match="no layout plan"):
        layout.build("nocell", SIZING, tmp_path / "x.gds", tmp_path / "x.spice")


def centre(unit):
    d = unit.device
    width = floor.mos_width(d) if d.kind in ("nmos", "pmos") else d.w_um
    return unit.x + width / 2, unit.y


def centroid(units, pattern):
    import re

    chosen = [centre(unit) for name, unit in units.items() if re.fullmatch(pattern, name)]
    assert chosen, pattern
    return sum(x for x, _ in chosen) / len(chosen), sum(y for _, y in chosen) / len(chosen)


@pytest.mark.parametrize("first, second", [
    ("MA", "MAP"), ("M5", "M5P"), ("M6", "M6P"), ("M7", "M7P"), ("MA1", "MA1P"), ("MA2", "MA2P")])
def test_matched_pairs_share_a_centroid(placed, first, second):
    _, units = placed
    a = centroid(units, rf"{first}_[AB]\d+")
    b = centroid(units, rf"{second}_[AB]\d+")
    assert a == pytest.approx(b, abs=0.01)


def test_mirror_halves_share_the_centroid_of_the_mirror(placed):
    _, units = placed
    whole = centroid(units, r"MA[12]P?_[AB]\d+")
    assert centroid(units, r"MA1_[AB]\d+") == pytest.approx(whole, abs=0.01)


def test_degeneration_halves_interdigitated(placed):
    _, units = placed
    a = centroid(units, r"R_A\d+")
    b = centroid(units, r"R_B\d+")
    assert abs(a[0] - b[0]) <= floor.RES_PITCH + 1e-6 and a[1] == b[1]


def test_matched_rows_end_in_dummies():
    for row in (gmcore.PAIR, gmcore.SINK, *gmcore.MIRROR, gmcore.RES):
        assert row[0].startswith("D") and row[-1].startswith("D"), row


def test_chain_nets_stay_in_one_channel(placed):
    plan, _ = placed
    res = next(group for group in plan.groups if group.name == "res")
    down, up = floor.row_pins(res.rows[0])
    inner = {pin.net for pin in down + up} - set(plan.trunk_nets)
    assert inner, "the resistor chains have inner nets"
    for net in inner:
        assert (net in {p.net for p in down}) != (net in {p.net for p in up}), net


def test_every_unit_inside_its_ring(placed):
    plan, _ = placed
    for group in plan.groups:
        x1, y1, x2, y2 = group.box
        for row in group.rows:
            for unit in row.units:
                assert x1 + 0.3 < unit.x and floor.unit_right(unit) < x2 - 0.3
                assert y1 + 0.3 < floor.unit_bottom(unit) and floor.unit_top(unit) < y2 - 0.3


def test_mos_groups_within_twenty_um_of_a_tie(placed):
    plan, _ = placed
    for group in plan.groups:
        if group.rows[0].kind not in ("nmos", "pmos"):
            continue
        ties = sorted([group.box[1], group.box[3]] + group.bars)
        for row in group.rows:
            for unit in row.units:
                low, high = floor.unit_bottom(unit), floor.unit_top(unit)
                assert min(abs(low - tie) for tie in ties) < 20 and min(abs(high - tie) for tie in ties) < 20


def tracks_of(pins, reach=None):
    channel = Channel(-1, 0.0, pins)
    channel.assign(reach)
    return {track.net: track.y for track in channel.tracks}


def test_overlapping_nets_get_their_own_tracks():
    pins = [Pin("a", 0, 1), Pin("a", 5, 1), Pin("b", 3, 1), Pin("b", 8, 1)]
    y = tracks_of(pins)
    assert y["a"] != y["b"]
    assert tracks_of(list(reversed(pins))) == y


def test_nets_apart_share_a_track():
    y = tracks_of([Pin("a", 0, 1), Pin("a", 2, 1), Pin("c", 2 + TRACK_GAP, 1), Pin("c", 6, 1)])
    assert y["a"] == y["c"]


def test_nets_just_too_close_do_not_share():
    y = tracks_of([Pin("a", 0, 1), Pin("a", 2, 1), Pin("c", 2 + TRACK_GAP - 0.01, 1), Pin("c", 6, 1)])
    assert y["a"] != y["c"]


def test_trunk_reach_lengthens_the_track():
    channel = Channel(+1, 0.0, [Pin("a", 5, 0), Pin("b", 8, 0)])
    channel.assign({"a": -3.0})
    track = channel.track("a")
    assert (track.left, track.right) == (-3.0, 5)
    assert channel.track("b").left == 8
