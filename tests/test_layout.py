"""The gmcore layout: what the builder draws and where it puts each unit.

Whether the drawing is clean and matches the schematic is signoff's drc and lvs, which CI runs
on the GDS that `make layouts` builds; these tests judge the floor plan and the GDS's contents.
"""

import re
from collections import Counter
from pathlib import Path

import pytest

from obelta import layout, netlist, wells
from obelta.layout import floor, gmcore
from obelta.layout.route import TRACK_GAP, Channel, Pin

SIZING = netlist.ROOT / "designs/gmcell/sizing.toml"
PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV", "rppd": "rppd", "cmim": "cmim"}


def devices():
    return netlist.gmcore_devices(netlist.load_sizing(SIZING))


@pytest.fixture(scope="module")
def built_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    return layout.build("gmcore", SIZING, folder / "gmcore.gds", folder / "gmcore.spice")


@pytest.fixture(scope="module")
def built(built_gds):
    import klayout.db as db

    read = db.Layout()
    read.read(str(built_gds))
    return read


def make_floor():
    left, right = gmcore.columns(devices())
    return floor.Floor(left, right, netlist.PORTS["gmcore"], gmcore.LABELS, gmcore.QUIET, gmcore.TRUNKS)


@pytest.fixture(scope="module")
def placed():
    plan = make_floor()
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


def test_y_and_s_nets_are_named_on_their_metal(built):
    top = built.top_cells()[0]
    texts = [shape.text.string for shape in top.shapes(built.layer(30, 0)).each() if shape.is_text()]
    assert sorted(texts) == ["SN", "SP", "YN", "YP"]


def test_every_device_placed_once(placed):
    _, units = placed
    assert sorted(units) == sorted(device.name for device in devices())


def test_a_device_left_out_of_the_plan_fails(monkeypatch):
    monkeypatch.setattr(gmcore, "LEFT", [group for group in gmcore.LEFT if group[0] != "czp"])
    with pytest.raises(ValueError, match="unplaced"):
        gmcore.columns(devices())


def test_a_device_not_in_the_netlist_fails(monkeypatch):
    rows = gmcore.cz_rows
    monkeypatch.setattr(gmcore, "cz_rows", lambda names: rows(names) + [["CZ_99"]])
    with pytest.raises(ValueError, match="unknown"):
        gmcore.columns(devices())


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(netlist.CellError, match="unknown cell 'nocell'"):
        layout.build("nocell", SIZING, tmp_path / "x.gds", tmp_path / "x.spice")


def test_cell_without_a_plan_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(layout, "PLANS", {})
    with pytest.raises(netlist.CellError, match="no layout plan for cell 'gmcore'"):
        layout.build("gmcore", SIZING, tmp_path / "x.gds", tmp_path / "x.spice")
    assert not (tmp_path / "x.spice").exists()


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
    ("MA", "MAP"), ("M7", "M7P"), ("MA2", "MA2P"), ("M1", "M1P"),
    ("M6", "M6P"), ("M8", "M8P"), ("M9", "M9P"), ("M2", "M2P"), ("M3", "M3P"), ("M4", "M4P")])
def test_matched_pairs_share_a_centroid(placed, first, second):
    _, units = placed
    a = centroid(units, rf"{first}_[AB]\d+")
    b = centroid(units, rf"{second}_[AB]\d+")
    assert a == pytest.approx(b, abs=0.01)


def test_input_pair_centroids_meet_at_the_row_centre(placed):
    _, units = placed
    first, second = centroid(units, r"MA_[AB]\d+"), centroid(units, r"MAP_[AB]\d+")
    assert first == pytest.approx(second, abs=0.005)
    between = (centre(units["Dinput_0"])[0] + centre(units["Dinput_1"])[0]) / 2
    row = gmcore.plan(devices())["input"]
    middle = (floor.unit_left(units[row[0]]) + floor.unit_right(units[row[-1]])) / 2
    for x in (first[0], second[0]):
        assert x == pytest.approx(between, abs=0.005) and x == pytest.approx(middle, abs=0.005)


def test_input_pair_ends_in_ma_sized_dummies(placed):
    _, units = placed
    by_name = {device.name: device for device in devices()}
    row = gmcore.plan(devices())["input"]
    pair = [index for index, name in enumerate(row) if re.fullmatch(r"MAP?_[AB]\d+", name)]
    assert pair == list(range(pair[0], pair[-1] + 1))
    assert (row[pair[0] - 1], row[pair[-1] + 1]) == ("Dinput_0", "Dinput_1")
    for dummy in ("Dinput_0", "Dinput_1"):
        assert (by_name[dummy].w_um, by_name[dummy].l_um) == (by_name["MA_A0"].w_um, by_name["MA_A0"].l_um)
    assert sorted(row, key=lambda name: units[name].x) == row


def test_m5_and_ma1_flank_the_pair_on_their_own_side_mirrored(placed):
    _, units = placed
    pair = [unit for name, unit in units.items() if re.fullmatch(r"MAP?_[AB]\d+|Dinput_\d+", name)]
    left, right = min(unit.x for unit in pair), max(floor.unit_right(unit) for unit in pair)
    side_p = [name for name in units if re.fullmatch(r"(M5|MA1)_[AB]\d+", name)]
    assert len(side_p) == 4
    for name in side_p:
        base, half = name.split("_")
        own, mirror = units[name], units[f"{base}P_{half}"]
        assert floor.unit_right(own) < left and mirror.x > right, name
        assert (centre(own)[0] + centre(mirror)[0]) / 2 == pytest.approx((left + right) / 2, abs=0.005), name
        assert own.y == mirror.y, name

    # MA1 next to the pair, M5 outside it
    m5 = max(floor.unit_right(units[name]) for name in side_p if name.startswith("M5_"))
    assert m5 < min(units[name].x for name in side_p if name.startswith("MA1_"))


def test_degeneration_halves_share_a_centroid(placed):
    _, units = placed
    assert centroid(units, r"R_A\d+") == pytest.approx(centroid(units, r"R_B\d+"), abs=0.01)


def test_degeneration_ends_at_sp_and_sn_are_next_to_the_trunks(placed):
    _, units = placed
    res = [unit for name, unit in units.items() if re.fullmatch(r"R_[AB]\d+", name)]
    nearest = sorted(res, key=lambda unit: -unit.x)[:2]
    assert {net for unit in nearest for net in (unit.device.nets["1"], unit.device.nets["2"])} >= {"SP", "SN"}


def rings_holding(plan, name):
    return [ring for group in plan.groups for ring in group.rings if name in ring.names]


def test_input_output_and_source_devices_share_the_input_well_at_vdd(placed):
    plan, _ = placed
    held = [device.name for device in devices()
            if re.fullmatch(r"(MA1?P?|M5P?)_[AB]\d+|D(input|source)_\d+", device.name)]
    (ring,) = group_named(plan, "input").rings
    assert (ring.tie, ring.well) == ("VDD", "n")
    assert sorted(ring.names) == sorted(held)
    for name in held:
        assert rings_holding(plan, name) == [ring], name


def test_no_well_sits_at_sp_or_sn(built, built_gds, placed):
    import klayout.db as db

    plan, _ = placed
    rings = [(group.name, ring) for group in plan.groups for ring in group.rings if ring.well == "n"]
    assert sorted((name, ring.tie) for name, ring in rings) == [("input", "VDD"), ("source", "VDD"), ("tune", "SC")]

    # every drawn n-well is the well of one of those rings
    top = built.top_cells()[0]
    drawn = db.Region(top.begin_shapes_rec(built.layer(31, 0))).merged()
    boxes = sorted(tuple(round(value / 1000, 3) for value in (b.left, b.bottom, b.right, b.top))
                   for b in (polygon.bbox() for polygon in drawn.each()))
    assert boxes == sorted(tuple(round(value, 3) for value in ring.well_box) for _, ring in rings)

    found = wells.read(wells.well_path(Path(built_gds)))
    assert [well.net for well in found.wells] == ["SC"]


def test_tuning_device_in_a_well_at_sc(placed):
    plan, _ = placed
    for device in devices():
        if device.name.startswith("MT_") or device.name.startswith("Dtune_"):
            (ring,) = rings_holding(plan, device.name)
            assert (ring.tie, ring.well) == ("SC", "n")
            assert {unit for unit in ring.names} == {d.name for d in devices() if d.group == "tune"}


def test_every_pmos_unit_in_a_well_at_its_bulk(placed):
    plan, _ = placed
    assert plan.well_errors() == []


def group_named(plan, name):
    return next(group for group in plan.groups if group.name == name)


@pytest.mark.parametrize("net", ["SC", "SP"])
def test_a_well_at_the_wrong_net_is_found(net):
    plan = make_floor()
    plan.arrange()
    (ring,) = group_named(plan, "input").rings
    assert ring.tie == "VDD"
    ring.tie = net
    # M5's sources and the dummies' every terminal are at VDD, so their p+ is in the well too
    wanted = [f"{name} has its bulk at VDD in a well at {net}" for name in ring.names]
    wanted += [f"{name} puts p+ at VDD in the well at {net}" for name in ring.names
               if re.fullmatch(r"M5P?_[AB]\d+|D(input|source)_\d+", name)]
    assert sorted(plan.well_errors()) == sorted(wanted)


def test_a_vdd_source_in_the_well_at_sc_is_found():
    plan = make_floor()
    plan.arrange()
    units = {unit.device.name: unit for group in plan.groups for unit in group.units()}
    dummy, source = units["Dtune_0"], units["M4_A0"]
    source.x, source.y = dummy.x, dummy.y       # planted where the first dummy of the SC well is
    assert plan.well_errors() == ["M4_A0 has its bulk at VDD in a well at SC",
                                  "M4_A0 puts p+ at VDD in the well at SC"]


def test_wells_at_different_nets_too_close_are_found():
    plan = make_floor()
    plan.arrange()
    below, tune = group_named(plan, "input"), group_named(plan, "tune")
    ring = tune.rings[0]
    # the ring at SC stretched down to 1.0 um above the input group's ring at VDD, so that the wells overlap
    ring.box = (ring.box[0], below.box[3] + 1.0, ring.box[2], ring.box[3])
    assert plan.well_errors() == ["wells at VDD and SC -0.32 um apart"]


def well_gap(one, other):
    a, b = one.well_box, other.well_box
    return max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3])


def test_wells_at_different_nets_keep_their_distance(placed):
    plan, _ = placed
    wells = [ring for group in plan.groups for ring in group.rings if ring.well == "n"]
    assert {ring.tie for ring in wells} == {"SC", "VDD"}
    sc = [ring for ring in wells if ring.tie == "SC"]
    vdd = [ring for ring in wells if ring.tie == "VDD"]
    assert min(well_gap(one, other) for one in sc for other in vdd) >= 1.8


def pin_key(pin, base=0.0):
    """A pin by net and place, y from its row's bottom."""
    return pin.net, round(pin.x, 3), None if pin.y is None else round(pin.y - base, 3)


def test_pins_on_their_rings_net_are_strapped_not_routed(placed):
    plan, _ = placed
    for group in plan.groups:
        if not group.mos:
            continue
        for row in group.rows:
            straps = {pin_key(pin) for pin, _ in row.straps}
            routed = {pin_key(pin) for channel in (row.below, row.above) for pin in channel.pins}
            for unit in row.units:
                tie = group.ring_of(unit.device.name).tie
                for pin in [pin for pins in floor.unit_pins(unit) for pin in pins]:
                    key = pin_key(pin, row.y)
                    assert (key in straps) == (pin.net == tie) and (key in routed) == (pin.net != tie)


def test_each_ring_meets_its_net_on_the_side_facing_the_trunks(placed):
    plan, _ = placed
    for group in plan.groups:
        for ring in group.rings:
            side = ring.box[2] - 0.15 if plan.side(group) == "left" else ring.box[0] + 0.15
            ties = [pin for pin in group.rows[0].below.pins if pin.net == ring.tie and pin.layer == "Metal1"]
            assert any(pin.x == pytest.approx(side) for pin in ties), (group.name, ring.tie)


def test_placement_leaves_the_tracks_as_routed():
    plan = make_floor()
    plan.route()
    routed = [(track.net, track.index, track.left, track.right) for group in plan.groups for row in group.rows
              for channel in (row.below, row.above) for track in channel.tracks]
    plan.place()
    placed = [(track.net, track.index, track.left, track.right) for group in plan.groups for row in group.rows
              for channel in (row.below, row.above) for track in channel.tracks]
    assert placed == routed
    for group in plan.groups:
        for row in group.rows:
            assert row.below.edge < row.y < row.above.edge


def test_halves_of_s_x_and_y_have_mirrored_trunks(placed):
    plan, _ = placed
    x = plan.trunks
    assert x["SN"] - x["SP"] > 0
    assert x["SP"] - x["XP"] == pytest.approx(x["XN"] - x["SN"])
    assert x["XP"] - x["YP"] == pytest.approx(x["YN"] - x["XN"])


def test_matched_rows_end_in_dummies():
    rows = gmcore.plan(devices())
    for name in ("input", "m7a", "m7b", "m1", "r", "mt"):
        assert rows[name][0].startswith("D") and rows[name][-1].startswith("D"), name


def test_chain_nets_stay_in_one_channel(placed):
    plan, _ = placed
    res = next(group for group in plan.groups if group.name == "res")
    row = next(row for row in res.rows if any(unit.device.name.startswith("R_") for unit in row.units))
    down, up = floor.row_pins(row)
    inner = {pin.net for pin in down + up} - set(plan.trunk_nets)
    assert inner, "the resistor chains have inner nets"
    for net in inner:
        assert (net in {p.net for p in down}) != (net in {p.net for p in up}), net


def too_near_their_rings(plan):
    """The units closer to their ring than the kit allows: a tight ring's inner edge 0.21 um from the
    Activ at the sides, 0.43 below (pSD) and 0.73 above (the gates' Metal1), another ring's 0.3 um
    from the unit's outline."""
    near = []
    for group in plan.groups:
        for unit in group.units():
            ring = group.ring_of(unit.device.name)
            x1, y1, x2, y2 = ring.box
            inner = x1 + 0.3, y1 + 0.3, x2 - 0.3, y2 - 0.3
            if ring.tight:
                gaps = [0.21, 0.43, 0.21, 0.73]
                box = activ(unit)
            else:
                gaps = [0.3] * 4
                box = floor.unit_left(unit), floor.unit_bottom(unit), floor.unit_right(unit), floor.unit_top(unit)
            room = [box[0] - inner[0], box[1] - inner[1], inner[2] - box[2], inner[3] - box[3]]
            if any(space < gap - 1e-6 for space, gap in zip(room, gaps)):
                near.append(unit.device.name)
    return near


def test_every_unit_inside_its_ring(placed):
    plan, _ = placed
    assert too_near_their_rings(plan) == []


@pytest.mark.parametrize("dx, dy", [(-0.01, 0), (0.01, 0), (0, -0.01), (0, 0.01)])
def test_a_unit_just_too_near_its_tight_ring_is_found(dx, dy):
    plan = make_floor()
    plan.arrange()
    group = group_named(plan, "tune")
    (ring,) = group.rings
    units = [unit for unit in group.units() if unit.device.name in ring.names]
    tallest = max(units, key=lambda unit: unit.device.w_um)
    # the first unit for a step left or down, the last for right, the tallest for up
    moved = tallest if dy > 0 else units[-1] if dx > 0 else units[0]
    moved.x += dx
    moved.y += dy
    assert too_near_their_rings(plan) == [moved.device.name]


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


def test_tight_wells_keep_their_channels_outside(placed):
    plan, _ = placed
    tight = [group for group in plan.groups if group.tight]
    assert {group.name for group in tight} == {"tune"}
    for group in tight:
        (row,) = group.rows
        y1 = min(ring.well_box[1] for ring in group.rings)
        y2 = max(ring.well_box[3] for ring in group.rings)
        for channel in (row.below, row.above):
            for track in channel.tracks:
                assert not y1 - 0.6 < track.y < y2 + 0.6, (group.name, track.net)
            for pin in channel.pins:
                assert pin.layer == "Metal3" or pin.net in {ring.tie for ring in group.rings}


def activ(unit):
    return unit.x, unit.y, unit.x + floor.mos_width(unit.device), unit.y + unit.device.w_um


def tight_rings(plan):
    return [(group, ring) for group in plan.groups if group.tight for ring in group.rings]


def test_tight_wells_are_at_the_kits_minimum(placed):
    plan, _ = placed
    assert [ring.tie for _, ring in tight_rings(plan)] == ["SC"]
    for group, ring in tight_rings(plan):
        boxes = [activ(unit) for unit in group.units() if unit.device.name in ring.names]
        # the ring's gap, its 0.3 um and NW.e1's 0.62 um to each side, below and above
        wanted = (min(box[0] for box in boxes) - 0.21 - 0.3 - 0.62, min(box[1] for box in boxes) - 0.43 - 0.3 - 0.62,
                  max(box[2] for box in boxes) + 0.21 + 0.3 + 0.62, max(box[3] for box in boxes) + 0.73 + 0.3 + 0.62)
        assert ring.well_box == pytest.approx(wanted), (group.name, ring.tie, min(ring.names))


def test_well_file_lists_the_wells_not_at_vdd(built_gds, placed):
    plan, _ = placed
    gds = Path(built_gds)
    found = wells.read(wells.well_path(gds))
    wells.check_gds(found)
    assert found.cell == "gmcore" and found.gds == gds
    drawn = sorted((well.net, round(well.area_um2, 4), round(well.perimeter_um, 3)) for well in found.wells)
    planned = []
    for group in plan.groups:
        for ring in group.rings:
            if ring.well == "n" and ring.tie != "VDD":
                x1, y1, x2, y2 = ring.well_box
                planned.append((ring.tie, round((x2 - x1) * (y2 - y1), 4), round(2 * (x2 - x1 + y2 - y1), 3)))
    assert drawn == sorted(planned)
    assert [well.net for well in found.wells] == ["SC"]


class FakeRing:
    def __init__(self, tie, box):
        self.tie, self.box, self.well = tie, box, "n"


class FakeFloor:
    def __init__(self, *rings):
        self.groups = [type("Group", (), {"rings": list(rings)})()]


def drawn(boxes, floor_plan):
    from obelta.layout.pcells import Kit

    kit = Kit()
    top = kit.layout.create_cell("top")
    for box in boxes:
        top.shapes(kit.layer("NWell")).insert(kit.db.Box(*(round(value * 1000) for value in box)))
    return layout.drawn_wells(kit, top, floor_plan)


def test_drawn_wells_leave_out_vdd_and_take_each_rings_net():
    found = drawn([(0, 0, 10, 10), (12, 0, 20, 5), (30, 0, 40, 10)],
                  FakeFloor(FakeRing("SP", (1, 1, 9, 9)), FakeRing("SC", (13, 1, 19, 4)), FakeRing("VDD", (31, 1, 39, 9))))
    assert found == [wells.Well("SC", 40.0, 26.0), wells.Well("SP", 100.0, 40.0)]


@pytest.mark.parametrize("boxes, rings, message", [
    ([(0, 0, 10, 10)], [("SP", (1, 1, 4, 9)), ("SN", (6, 1, 9, 9))], "rings of \\['SN', 'SP'\\]"),
    ([(0, 0, 10, 10), (20, 0, 30, 10)], [("SP", (1, 1, 9, 9))], "holds the rings of no net"),
])
def test_a_well_of_no_net_or_of_two_fails(boxes, rings, message):
    with pytest.raises(ValueError, match=message):
        drawn(boxes, FakeFloor(*(FakeRing(tie, box) for tie, box in rings)))


def test_drawn_tight_wells_are_the_planned_ones(built, placed):
    import klayout.db as db

    plan, _ = placed
    top = built.top_cells()[0]
    drawn = db.Region(top.begin_shapes_rec(built.layer(31, 0))).merged()
    boxes = sorted(tuple(round(value / 1000, 3) for value in (b.left, b.bottom, b.right, b.top))
                   for b in (polygon.bbox() for polygon in drawn.each()))
    for _, ring in tight_rings(plan):
        assert tuple(round(value, 3) for value in ring.well_box) in boxes, ring.tie


def open_rings(regions, plan):
    """The tight rings whose 0.3 um band is not wholly covered on each layer in regions, as "tie layer".
    A ring is an n+ tie: pSD on its band counts as a gap in its Activ."""
    import klayout.db as db

    gaps = []
    for _, ring in tight_rings(plan):
        x1, y1, x2, y2 = (round(value * 1000) for value in ring.box)
        w = round(floor.RING_WIDTH * 1000)
        band = db.Region(db.Box(x1, y1, x2, y2)) - db.Region(db.Box(x1 + w, y1 + w, x2 - w, y2 - w))
        for name, region in regions.items():
            covered = region - regions["pSD"] if name == "Activ" else region
            if name != "pSD" and not (band - covered).is_empty():
                gaps.append(f"{ring.tie} {name}")
    return gaps


def drawn_regions(layout):
    """The Activ, Metal1 and pSD of the whole cell, its PCells included, merged."""
    import klayout.db as db

    top = layout.top_cells()[0]
    layers = {"Activ": (1, 0), "Metal1": (8, 0), "pSD": (14, 0)}
    return {name: db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged() for name, pair in layers.items()}


def test_tight_rings_are_closed(built, placed):
    plan, _ = placed
    assert open_rings(drawn_regions(built), plan) == []


@pytest.mark.parametrize("layer, side", [("Activ", "left"), ("Metal1", "top"), ("pSD", "bottom")])
def test_a_ring_with_a_gap_is_found(built, placed, layer, side):
    import klayout.db as db

    plan, _ = placed
    regions = drawn_regions(built)
    ring = next(ring for _, ring in tight_rings(plan) if ring.tie == "SC")
    x1, y1, x2, y2 = (round(value * 1000) for value in ring.box)
    middle = (x1 + x2) // 2, (y1 + y2) // 2
    # a 0.1 um cut across one side, or for pSD a 0.1 um patch over it
    cut = {"left": db.Box(x1 - 10, middle[1], x1 + 310, middle[1] + 100),
           "top": db.Box(middle[0], y2 - 310, middle[0] + 100, y2 + 10),
           "bottom": db.Box(middle[0], y1, middle[0] + 100, y1 + 300)}[side]
    if layer == "pSD":
        regions["pSD"] += db.Region(cut)
    else:
        regions[layer] -= db.Region(cut)
    assert open_rings(regions, plan) == ["SC Activ" if layer == "pSD" else f"SC {layer}"]


def row_gaps(group):
    """Each gap of a tight group's row, with the one the kit allows there: the split between two
    wells, else packed where the ring's net faces the gap, stacked where it does not."""
    (row,) = group.rows
    gaps = []
    for left, right in zip(row.units, row.units[1:]):
        ring = group.ring_of(left.device.name)
        if ring is not group.ring_of(right.device.name):
            wanted = floor.WELL_SPLIT
        elif ring.tie in (left.device.nets["s"], right.device.nets["d"]):
            wanted = floor.PACKED_GAP
        else:
            wanted = floor.STACKED_GAP
        gaps.append((left.device.name, right.device.name, right.x - floor.unit_right(left), wanted))
    return gaps


def test_tight_rows_are_packed(placed):
    plan, _ = placed
    gaps = [gap for group in plan.groups if group.tight for gap in row_gaps(group)]
    for left, right, gap, wanted in gaps:
        assert gap == pytest.approx(wanted), (left, right)
    assert {wanted for *_, wanted in gaps} == {floor.PACKED_GAP, floor.STACKED_GAP}


def test_a_tight_row_in_two_rings_keeps_the_well_split():
    _, right = gmcore.columns(devices())
    tune = next(group for group in right if group.name == "tune")
    names = [unit.device.name for unit in tune.units()]
    split = floor.Group("tune", tune.rows, rings=[floor.Ring("SC", "n", set(names[:2])),
                                                  floor.Ring("SC", "n", set(names[2:]))], tight=True)
    gaps = row_gaps(split)
    for left, right, gap, wanted in gaps:
        assert gap == pytest.approx(wanted), (left, right)
    assert [wanted for *_, wanted in gaps] == [floor.PACKED_GAP, floor.WELL_SPLIT, floor.PACKED_GAP]


def test_input_row_dummies_copy_their_neighbours():
    row = gmcore.plan(devices())["input"]
    by_name = {device.name: device for device in devices()}
    dummies = [index for index, name in enumerate(row) if name.startswith("D")]
    assert [row[index] for index in dummies] == ["Dsource_0", "Dinput_0", "Dinput_1", "Dsource_1"]
    for index in dummies:
        neighbour = row[index + 1] if index < len(row) // 2 else row[index - 1]
        size = by_name[row[index]].w_um, by_name[row[index]].l_um
        assert size == (by_name[neighbour].w_um, by_name[neighbour].l_um), row[index]


@pytest.mark.parametrize("dummy, change, message", [
    ("Dinput_1", "missing", "MA, not ['Dinput_0']"),
    ("Dinput_0", "longer", "MA, not ['Dinput_0', 'Dinput_1']"),
    ("Dsource_0", "missing", "M5, not ['Dsource_1']"),
    ("Dsource_1", "longer", "M5, not ['Dsource_0', 'Dsource_1']"),
])
def test_an_input_row_dummy_missing_or_of_another_size_fails(dummy, change, message):
    changed = [device for device in devices() if not (change == "missing" and device.name == dummy)]
    if change == "longer":
        # one grid step is enough
        next(device for device in changed if device.name == dummy).l_um += 0.005
    with pytest.raises(ValueError, match=re.escape(f"the input row needs two dummies the size of {message}")):
        gmcore.input_row(changed)


def sc_well_beside_vdd(side, gap):
    """The floor with MT's group moved whole, so that its well at SC lies gap um to one side of
    the VDD well of the group source."""
    plan = make_floor()
    plan.arrange()
    tune = group_named(plan, "tune")
    sc, vdd = tune.rings[0].well_box, group_named(plan, "source").rings[0].well_box
    dx, dy = {"below": (vdd[0] - sc[0], vdd[1] - gap - sc[3]), "above": (vdd[0] - sc[0], vdd[3] + gap - sc[1]),
              "left": (vdd[0] - gap - sc[2], vdd[1] - sc[1]), "right": (vdd[2] + gap - sc[0], vdd[1] - sc[1])}[side]
    for unit in tune.units():
        unit.x += dx
        unit.y += dy
    for ring in tune.rings:
        x1, y1, x2, y2 = ring.box
        ring.box = (x1 + dx, y1 + dy, x2 + dx, y2 + dy)
    return plan


@pytest.mark.parametrize("side", ["below", "above", "left", "right"])
def test_wells_just_under_the_spacing_are_found(side):
    assert sc_well_beside_vdd(side, 1.8).well_errors() == []
    assert sc_well_beside_vdd(side, 1.79).well_errors() == ["wells at SC and VDD 1.79 um apart"]


@pytest.mark.parametrize("name, room", [("Dtune_0", 0.51), ("Dsource_0", 1.38)])
def test_a_unit_just_past_its_wells_edge_is_found(name, room):
    # room: how far the unit can move left and keep NW.c1's 0.62 um, across the ring's gap and width
    # in MT's tight well, across the ring's margin and width and 0.08 um more in the input group's
    plan = make_floor()
    plan.arrange()
    units = {unit.device.name: unit for group in plan.groups for unit in group.units()}
    units[name].x -= room
    assert plan.well_errors() == []
    units[name].x -= 0.01
    assert plan.well_errors() == [f"{name} is in 0 n-wells"]


def test_the_planted_gap_at_the_sc_well_is_found(monkeypatch, tmp_path):
    # The gap of tests/cases/nw_b1_probe/gmcore_sc_gap.py, between MT's well at SC and the VDD well
    # of the group source above it, 4.0 um apart as placed. GROUP_GAP cut by 3.0 um moves every
    # group closer, but leaves no other pair of wells on different nets under 1.8 um.
    import klayout.db as db

    monkeypatch.setattr(floor, "GROUP_GAP", floor.GROUP_GAP - 3.0)
    plan = make_floor()
    plan.arrange()
    assert plan.well_errors() == ["wells at SC and VDD 1.00 um apart"]
    gds = layout.build("gmcore", SIZING, tmp_path / "gmcore.gds", tmp_path / "gmcore.spice")
    read = db.Layout()
    read.read(str(gds))
    found = wells.read(wells.well_path(gds))
    assert [well.net for well in found.wells] == ["SC"]
    drawn = db.Region(read.top_cells()[0].begin_shapes_rec(read.layer(31, 0))).merged()
    assert sorted(pair.distance() for pair in drawn.space_check(1800).each()) == [1000]
