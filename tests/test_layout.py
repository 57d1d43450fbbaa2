"""The gmcore layout: what the builder draws and where it puts each unit.

Whether the drawing is clean and matches the schematic is signoff's drc and lvs, which CI runs
on the GDS that `make layouts` builds; these tests judge the floor plan and the GDS's contents.
"""

import re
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


def test_yp_and_yn_are_named_on_their_metal(built):
    top = built.top_cells()[0]
    texts = [shape.text.string for shape in top.shapes(built.layer(30, 0)).each() if shape.is_text()]
    assert sorted(texts) == ["YN", "YP"]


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
    ("MA", "MAP"), ("MA1", "MA1P"), ("M5", "M5P"), ("M7", "M7P"), ("MA2", "MA2P"), ("M1", "M1P"),
    ("M6", "M6P"), ("M8", "M8P"), ("M9", "M9P"), ("M2", "M2P"), ("M3", "M3P"), ("M4", "M4P")])
def test_matched_pairs_share_a_centroid(placed, first, second):
    _, units = placed
    a = centroid(units, rf"{first}_[AB]\d+")
    b = centroid(units, rf"{second}_[AB]\d+")
    assert a == pytest.approx(b, abs=0.01)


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


def test_input_and_output_devices_in_wells_of_their_own_half(placed):
    plan, _ = placed
    for side, suffix in (("SP", ""), ("SN", "P")):
        for device in devices():
            if re.fullmatch(rf"MA1?{suffix}_[AB]\d+|Dwell{side[1]}_\d+", device.name):
                (ring,) = rings_holding(plan, device.name)
                assert (ring.tie, ring.well) == (side, "n"), device.name
    wells = [ring for group in plan.groups for ring in group.rings if ring.tie in ("SP", "SN")]
    assert sorted(ring.tie for ring in wells) == ["SN", "SN", "SP", "SP"]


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


def test_a_well_at_the_wrong_net_is_found():
    plan = make_floor()
    plan.arrange()
    ring = next(ring for group in plan.groups for ring in group.rings if ring.tie == "SP")
    ring.tie = "VDD"
    errors = plan.well_errors()
    assert any("bulk at SP in a well at VDD" in error for error in errors), errors


def test_a_vdd_source_in_the_well_at_s_is_found():
    plan = make_floor()
    plan.arrange()
    units = {unit.device.name: unit for group in plan.groups for unit in group.units()}
    dummy, source = units["DwellP_0"], units["M4_A0"]
    source.x, source.y = dummy.x, dummy.y       # planted where the first dummy of the SP well is
    errors = plan.well_errors()
    assert "M4_A0 has its bulk at VDD in a well at SP" in errors
    assert "M4_A0 puts p+ at VDD in the well at SP" in errors


def test_wells_at_different_nets_too_close_are_found():
    plan = make_floor()
    plan.arrange()
    low, high = (next(g for g in plan.groups if g.name == name) for name in ("wells_low", "wells_high"))
    ring = high.rings[0]
    ring.box = (ring.box[0], low.box[3] + 1.0, ring.box[2], ring.box[3])
    assert any("um apart" in error for error in plan.well_errors())


def test_wells_at_different_nets_keep_their_distance(placed):
    plan, _ = placed
    wells = [ring for group in plan.groups for ring in group.rings if ring.well == "n"]
    assert len({ring.tie for ring in wells}) == 4      # SP, SN, SC, VDD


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
            straps |= {pin_key(floor.unit_pins(unit)[1][0], row.y) for unit in row.links}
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


def test_matched_rows_end_in_dummies(placed):
    rows, wells = gmcore.plan(devices())
    for name in ("m5", "m7a", "m7b", "m1", "r", "mt"):
        assert rows[name][0].startswith("D") and rows[name][-1].startswith("D"), name
    for row in wells:
        for _, names in row:
            assert names[0].startswith("Dwell") and names[-1].startswith("Dwell"), names


def test_chain_nets_stay_in_one_channel(placed):
    plan, _ = placed
    res = next(group for group in plan.groups if group.name == "res")
    row = next(row for row in res.rows if any(unit.device.name.startswith("R_") for unit in row.units))
    down, up = floor.row_pins(row)
    inner = {pin.net for pin in down + up} - set(plan.trunk_nets)
    assert inner, "the resistor chains have inner nets"
    for net in inner:
        assert (net in {p.net for p in down}) != (net in {p.net for p in up}), net


def test_every_unit_inside_its_ring(placed):
    plan, _ = placed
    for group in plan.groups:
        for unit in group.units():
            ring = group.ring_of(unit.device.name)
            x1, y1, x2, y2 = ring.box
            if ring.strip:
                assert x1 <= floor.unit_left(unit) and floor.unit_right(unit) <= x2
                assert unit.y - y1 == pytest.approx(floor.RING_WIDTH + floor.STRIP_GAP)
                assert unit.y + unit.device.w_um <= y2 + 1e-9
                continue
            assert x1 + 0.3 < floor.unit_left(unit) and floor.unit_right(unit) < x2 - 0.3
            assert y1 + 0.3 < floor.unit_bottom(unit) and floor.unit_top(unit) < y2 - 0.3


def test_mos_groups_within_twenty_um_of_a_tie(placed):
    plan, _ = placed
    for group in plan.groups:
        if group.rows[0].kind not in ("nmos", "pmos"):
            continue
        # a strip ties its well from below only
        ties = sorted([group.box[1]] + ([] if group.tight else [group.box[3]]) + group.bars)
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
    assert {group.name for group in tight} >= {"wells_low", "wells_high", "tune"}
    for group in tight:
        (row,) = group.rows
        _, y1, _, y2 = group.box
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
    assert {ring.tie for _, ring in tight_rings(plan)} == {"SP", "SN", "SC"}
    for group, ring in tight_rings(plan):
        boxes = [activ(unit) for unit in group.units() if unit.device.name in ring.names]
        low = min(box[1] for box in boxes)
        wanted = (min(box[0] for box in boxes) - 0.62, low - floor.STRIP_GAP - floor.RING_WIDTH - 0.62,
                  max(box[2] for box in boxes) + 0.62, max(box[3] for box in boxes) + 0.62)
        assert ring.well_box == pytest.approx(wanted), ring.tie


def test_drawn_wells_at_s_and_sc_are_the_planned_ones(built, placed):
    import klayout.db as db

    plan, _ = placed
    top = built.top_cells()[0]
    drawn = db.Region(top.begin_shapes_rec(built.layer(31, 0))).merged()
    boxes = sorted(tuple(round(value / 1000, 3) for value in (b.left, b.bottom, b.right, b.top))
                   for b in (polygon.bbox() for polygon in drawn.each()))
    for _, ring in tight_rings(plan):
        assert tuple(round(value, 3) for value in ring.well_box) in boxes, ring.tie


def test_tight_rows_are_packed(placed):
    plan, _ = placed
    seen = set()
    for group in plan.groups:
        if not group.tight:
            continue
        (row,) = group.rows
        for left, right in zip(row.units, row.units[1:]):
            gap = right.x - floor.unit_right(left)
            ring = group.ring_of(left.device.name)
            if ring is not group.ring_of(right.device.name):
                wanted = floor.WELL_SPLIT
            elif ring.tie in (left.device.nets["s"], right.device.nets["d"]):
                wanted = floor.PACKED_GAP
            else:
                wanted = floor.STACKED_GAP
            assert gap == pytest.approx(wanted), (left.device.name, right.device.name)
            seen.add(wanted)
    assert seen == {floor.WELL_SPLIT, floor.PACKED_GAP, floor.STACKED_GAP}


def test_well_end_dummies_copy_their_neighbours(placed):
    _, wells = gmcore.plan(devices())
    by_name = {device.name: device for device in devices()}
    for row in wells:
        for _, names in row:
            for dummy, neighbour in ((names[0], names[1]), (names[-1], names[-2])):
                size = by_name[dummy].w_um, by_name[dummy].l_um
                assert size == (by_name[neighbour].w_um, by_name[neighbour].l_um), dummy


def test_a_well_dummy_of_another_size_fails():
    changed = devices()
    dummy = next(device for device in changed if device.name == "DwellN_3")
    dummy.l_um += 0.1
    with pytest.raises(ValueError, match="two dummies the size of MA1P_A0"):
        gmcore.plan(changed)


def test_a_gate_on_the_tie_with_no_terminal_on_it_fails():
    changed = devices()
    dummy = next(device for device in changed if device.name == "Dtune_0")
    dummy.nets.update(d="SP", s="SP")
    left, right = gmcore.columns(changed)
    with pytest.raises(ValueError, match="Dtune_0: its gate is on the tie SC"):
        floor.Floor(left, right, netlist.PORTS["gmcore"], gmcore.LABELS, gmcore.QUIET, gmcore.TRUNKS)


def test_wells_just_under_the_spacing_are_found():
    plan = make_floor()
    plan.arrange()
    low = next(group for group in plan.groups if group.name == "wells_low")
    assert plan.well_errors() == []
    ring = low.rings[1]
    ring.box = (ring.box[0] - 0.01, *ring.box[1:])
    assert "wells at SP and SN 1.79 um apart" in plan.well_errors()


def test_a_unit_just_past_its_wells_edge_is_found():
    plan = make_floor()
    plan.arrange()
    units = {unit.device.name: unit for group in plan.groups for unit in group.units()}
    units["DwellP_0"].x -= 0.01
    assert "DwellP_0 is in 0 n-wells" in plan.well_errors()
