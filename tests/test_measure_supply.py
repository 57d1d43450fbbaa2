"""The supply bench's measurement (obelta.measure.supply) on records written here, of known figures."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from obelta.measure import MeasureError, supply

from records import write

TOP = 2.97
VCM = supply.VCM_V


def grid(top=TOP, step=0.01):
    return np.round(np.arange(int(round(top / step)) + 1) * step, 6)


def cell(top=TOP, ref=1.4, tail=2.0, vcmfb=2.0, vocm=2.0):
    """Sweep columns over a rising supply, each signal alive from the supply given."""
    vdd = grid(top)

    def on(volts):
        return vdd >= volts - 1e-9

    return {
        "idd": np.where(on(tail), 55e-6, 2e-6) + 1e-6 * vdd,
        "iref": np.where(on(ref), 20e-6, 0.3e-6),
        "itail": np.where(on(tail), 40e-6, 1e-6),
        "vcmfb": np.where(on(vcmfb), 0.9, 0.1),
        "vocm": np.where(on(vocm), VCM, 0.2),
    }


def at(volts, top=TOP):
    return int(np.flatnonzero(np.isclose(grid(top), volts))[0])


def write_sweeps(folder, up=None, down=None, top=TOP):
    up = cell(top) if up is None else up
    down = up if down is None else down
    vdd = grid(top)
    write(folder / supply.UP_RECORD, "v-sweep", vdd, up)
    falling = {name: values[::-1] for name, values in down.items()}
    return write(folder / supply.DOWN_RECORD, "v-sweep", vdd[::-1], falling)


def kick(path, drift_mv=1.0, offset_mv=0.0, start=0.0, stop=supply.KICK_STOP, points=1101):
    """vocm sits offset_mv above VCM, is kicked by 30 mV at KICK_AT and decays to drift_mv from where it sat."""
    time = np.linspace(start, stop, points)
    since = time - supply.KICK_AT
    vocm = VCM + offset_mv * 1e-3 + np.where(since >= 0, drift_mv * 1e-3 + 0.03 * np.exp(-since / 0.2e-6), 0.0)
    return write(path, "time", time, {"vocm": vocm, "vcmfb": np.full(len(time), 0.9), "idd": np.full(len(time), 57e-6)})


def kick_path(folder, held):
    return folder / supply.KICK_RECORD.format(label=supply.kick_label(held))


def write_kicks(folder, drifts=None, final_mv=1.0, final_offset_mv=0.0):
    drifts = drifts or {}
    for held in supply.KICK_SUPPLIES:
        kick(kick_path(folder, held), drifts.get(held, 1.0))
    return kick(folder / supply.KICK_RECORD.format(label=supply.FINAL_LABEL), final_mv, final_offset_mv)


def records(folder, up=None, down=None, top=TOP, **kicks):
    write_sweeps(folder, up, down, top)
    write_kicks(folder, **kicks)
    return folder


# sweeps

@pytest.mark.parametrize("top", [2.97, 3.63])
def test_a_cell_without_hysteresis_reads_as_built(tmp_path, top):
    records(tmp_path, up=cell(top), top=top)
    found = supply.measure(tmp_path)
    figures = found.figures
    assert list(figures) == supply.FIGURES
    assert all(isinstance(value, float) and math.isfinite(value) for value in figures.values())
    assert figures["ref_up_v"] == figures["ref_down_v"] == pytest.approx(1.4)
    for name in ("tail", "vcmfb", "vocm"):
        assert figures[f"{name}_up_v"] == figures[f"{name}_down_v"] == pytest.approx(2.0)
    assert figures["hysteresis_mv"] == 0
    assert figures["vocm_gap_mv"] == 0 and figures["idd_gap_ua"] == 0
    assert figures["kick_drift_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["kick_settled_from_v"] == pytest.approx(1.6)
    assert figures["kick_vocm_err_mv"] == pytest.approx(1.0, abs=1e-6)
    assert not found.notes


@pytest.mark.parametrize("up_from, down_to", [(2.1, 1.8), (1.8, 2.1)])
def test_hysteresis_is_a_magnitude_in_either_order(tmp_path, up_from, down_to):
    records(tmp_path, up=cell(vocm=up_from), down=cell(vocm=down_to))
    found = supply.measure(tmp_path)
    assert found.figures["vocm_up_v"] == pytest.approx(up_from)
    assert found.figures["vocm_down_v"] == pytest.approx(down_to)
    assert found.figures["hysteresis_mv"] == pytest.approx(300.0)
    assert found.figures["vocm_gap_mv"] == pytest.approx(1000.0)
    assert found.figures["tail_up_v"] == found.figures["tail_down_v"] == pytest.approx(2.0)
    assert found.notes == [f"vocm is alive from {up_from:g} V going up and down to {down_to:g} V going down,"
                           f" a hysteresis of 300 mV"]


@pytest.mark.parametrize("tail_to, vocm_to, worst", [(1.9, 1.97, "itail"), (1.97, 1.9, "vocm")])
def test_hysteresis_is_the_worst_signal_in_either_order(tmp_path, tail_to, vocm_to, worst):
    records(tmp_path, down=cell(tail=tail_to, vocm=vocm_to))
    found = supply.measure(tmp_path)
    assert found.figures["hysteresis_mv"] == pytest.approx(100.0)
    assert len(found.notes) == 1 and found.notes[0].startswith(f"{worst} is alive from 2 V")


@pytest.mark.parametrize("down_to, noted", [(2.0, False), (1.99, True)])
def test_hysteresis_of_one_step_is_noted_and_none_is_not(tmp_path, down_to, noted):
    records(tmp_path, down=cell(vocm=down_to))
    found = supply.measure(tmp_path)
    assert found.figures["hysteresis_mv"] == pytest.approx(1e3 * (2.0 - down_to), abs=1e-9)
    assert bool(found.notes) == noted


@pytest.mark.parametrize("early_mv, late_mv", [(20.0, -30.0), (-30.0, 20.0)])
def test_vocm_gap_is_the_worst_in_either_order(tmp_path, early_mv, late_mv):
    up, down = cell(), cell()
    up["vocm"] = up["vocm"] + np.where(np.arange(len(up["vocm"])) == at(2.5), early_mv * 1e-3, 0.0)
    down["vocm"] = down["vocm"] + np.where(np.arange(len(down["vocm"])) == at(2.8), late_mv * 1e-3, 0.0)
    records(tmp_path, up=up, down=down)
    figures = supply.measure(tmp_path).figures
    assert figures["vocm_gap_mv"] == pytest.approx(30.0, abs=1e-6)
    assert figures["vocm_up_v"] == figures["vocm_down_v"] == pytest.approx(2.0)


@pytest.mark.parametrize("early_ua, late_ua", [(3.0, -5.0), (-5.0, 3.0)])
def test_idd_gap_is_the_worst_in_either_order(tmp_path, early_ua, late_ua):
    up, down = cell(), cell()
    up["idd"][at(1.0)] += early_ua * 1e-6
    down["idd"][at(2.5)] += late_ua * 1e-6
    records(tmp_path, up=up, down=down)
    assert supply.measure(tmp_path).figures["idd_gap_ua"] == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("off_mv, vocm_from", [(49.0, 2.0), (-49.0, 2.0), (51.0, 2.91), (-51.0, 2.91)])
def test_vocm_just_either_side_of_its_band(tmp_path, off_mv, vocm_from):
    up = cell()
    up["vocm"][at(2.9)] = VCM + off_mv * 1e-3
    records(tmp_path, up=up)
    figures = supply.measure(tmp_path).figures
    assert figures["vocm_up_v"] == figures["vocm_down_v"] == pytest.approx(vocm_from)


@pytest.mark.parametrize("off, ref_from", [(0.099, 1.4), (-0.099, 1.4), (0.101, 2.51), (-0.101, 2.51)])
def test_iref_just_either_side_of_its_band(tmp_path, off, ref_from):
    up = cell()
    up["iref"][at(2.5)] *= 1 + off
    records(tmp_path, up=up)
    figures = supply.measure(tmp_path).figures
    assert figures["ref_up_v"] == figures["ref_down_v"] == pytest.approx(ref_from)
    assert figures["hysteresis_mv"] == 0


def test_the_band_is_taken_about_each_sweep_s_own_top(tmp_path):
    # the down sweep's iref is 15% higher everywhere, which is no hysteresis
    down = cell()
    down["iref"] = down["iref"] * 1.15
    records(tmp_path, down=down)
    figures = supply.measure(tmp_path).figures
    assert figures["ref_up_v"] == figures["ref_down_v"] == pytest.approx(1.4)


def test_vocm_that_never_comes_alive_reads_a_step_above_the_top(tmp_path):
    records(tmp_path, up=cell(vocm=3.5))
    found = supply.measure(tmp_path)
    assert found.figures["vocm_up_v"] == found.figures["vocm_down_v"] == pytest.approx(2.98)
    assert found.figures["hysteresis_mv"] == 0
    assert found.notes == ["vocm never comes alive up to the top supply of 2.97 V, so vocm_up_v and vocm_down_v"
                           " read 2.98 V"]


def test_vocm_dead_at_the_top_of_one_sweep_is_noted_for_that_sweep(tmp_path):
    records(tmp_path, up=cell(vocm=3.5), down=cell(vocm=2.0))
    found = supply.measure(tmp_path)
    assert found.figures["vocm_up_v"] == pytest.approx(2.98)
    assert found.figures["vocm_down_v"] == pytest.approx(2.0)
    assert found.figures["hysteresis_mv"] == pytest.approx(980.0)
    assert found.notes[0] == "vocm never comes alive up to the top supply of 2.97 V, so vocm_up_v reads 2.98 V"


def test_a_reference_without_current_at_the_top_is_dead(tmp_path):
    up = cell()
    up["iref"] = np.zeros(len(up["iref"]))
    records(tmp_path, up=up)
    found = supply.measure(tmp_path)
    assert found.figures["ref_up_v"] == found.figures["ref_down_v"] == pytest.approx(2.98)
    assert found.notes[0].startswith("iref never comes alive")


# kicks

@pytest.mark.parametrize("drifts, worst, named, settled", [
    ({1.6: 3.0, 2.0: 8.0}, 8.0, "2 V", 2.1),
    ({1.6: 8.0, 2.0: 3.0}, 8.0, "1.6 V", 1.7),
    ({1.6: -3.0, 2.0: -8.0}, 8.0, "2 V", 2.1),
])
def test_kick_drift_is_the_worst_in_either_order(tmp_path, drifts, worst, named, settled):
    records(tmp_path, drifts=drifts)
    found = supply.measure(tmp_path)
    assert found.figures["kick_drift_mv"] == pytest.approx(worst, abs=1e-6)
    assert found.figures["kick_settled_from_v"] == pytest.approx(settled)
    assert found.notes == [f"the kick at {named} leaves vocm 8 mV from where it was, more than 5 mV"]


@pytest.mark.parametrize("drift_mv, settled", [(4.9, 1.6), (5.1, 2.1)])
def test_kick_drift_just_either_side_of_5_mv(tmp_path, drift_mv, settled):
    records(tmp_path, drifts={2.0: drift_mv})
    found = supply.measure(tmp_path)
    assert found.figures["kick_drift_mv"] == pytest.approx(drift_mv, abs=1e-6)
    assert found.figures["kick_settled_from_v"] == pytest.approx(settled)
    assert bool(found.notes) == (drift_mv > 5)


@pytest.mark.parametrize("drifts, settled", [
    ({1.6: 9.0, 1.7: 7.0, 1.8: 2.0, 1.9: 6.0, 2.0: 1.0}, 2.0),
    ({1.6: 9.0, 1.7: 2.0, 1.8: 2.0, 1.9: 2.0}, 1.7),
    ({2.6: 5.5}, TOP),
    ({1.6: 5.5}, 1.7),
])
def test_kicks_are_settled_from_the_least_supply_of_returning_kicks_above(tmp_path, drifts, settled):
    records(tmp_path, drifts=drifts)
    assert supply.measure(tmp_path).figures["kick_settled_from_v"] == pytest.approx(settled)


@pytest.mark.parametrize("top", [2.97, 3.63])
def test_a_final_kick_that_does_not_return_reads_above_the_top(tmp_path, top):
    records(tmp_path, up=cell(top), top=top, final_mv=6.0)
    found = supply.measure(tmp_path)
    assert found.figures["kick_settled_from_v"] == pytest.approx(top + 0.1)
    assert found.figures["kick_drift_mv"] == pytest.approx(6.0, abs=1e-6)
    assert found.notes == [f"the kick at the top supply of {top:g} V leaves vocm 6 mV from where it was,"
                           f" more than 5 mV",
                           f"the kick at the top supply does not return within 5 mV, so kick_settled_from_v reads"
                           f" {top + 0.1:g} V"]


@pytest.mark.parametrize("final_mv, offset_mv", [(1.0, 3.0), (-1.0, -3.0), (-1.0, 3.0)])
def test_vocm_error_is_read_at_the_end_of_the_final_kick(tmp_path, final_mv, offset_mv):
    records(tmp_path, final_mv=final_mv, final_offset_mv=offset_mv)
    expected = abs(final_mv + offset_mv)
    assert supply.measure(tmp_path).figures["kick_vocm_err_mv"] == pytest.approx(expected, abs=1e-6)


def test_vocm_before_the_kick_is_interpolated(tmp_path):
    lead = supply.KICK_AT - supply.KICK_LEAD
    time = np.array([0.0, lead - 0.1e-6, lead + 0.1e-6, supply.KICK_STOP])
    vocm = np.array([1.2, 1.2, 1.21, 1.22])
    before, end = supply.kick_ends(time, vocm)
    assert before == pytest.approx(1.205) and end == pytest.approx(1.22)


@pytest.mark.parametrize("held, label", [(1.6, "1v60"), (2.0, "2v00"), (2.97, "2v97"), (3.63, "3v63"), (10.0, "10v00")])
def test_label_of_a_held_supply(held, label):
    assert supply.kick_label(held) == label


@pytest.mark.parametrize("held", [1.605, 0.0, -1.6, float("nan"), float("inf")])
def test_a_held_supply_off_the_10_mv_grid_has_no_label(held):
    with pytest.raises(ValueError, match="multiple of 10 mV"):
        supply.kick_label(held)


def test_records_name_both_sweeps_and_every_kick():
    assert supply.RECORDS[:3] == ["supply_up.txt", "supply_down.txt", "supply_kick_1v60.txt"]
    assert supply.RECORDS[-2:] == ["supply_kick_2v60.txt", "supply_kick_final.txt"]
    assert len(set(supply.RECORDS)) == 12


# missing and garbled records

@pytest.mark.parametrize("name", supply.RECORDS)
def test_each_record_is_required(tmp_path, name):
    records(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match=name):
        supply.measure(tmp_path)


@pytest.mark.parametrize("name", [supply.UP_RECORD, supply.DOWN_RECORD, "supply_kick_2v00.txt",
                                  "supply_kick_final.txt"])
@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:], "not a number"),
    (lambda lines: lines[:5] + [lines[5] + " 1"] + lines[6:], "columns, expected"),
    (lambda lines: lines[:5] + ["nan " + lines[5].split(" ", 1)[1]] + lines[6:], "not finite"),
    (lambda lines: [lines[0].replace("vocm", "vout")] + lines[1:], "columns"),
    (lambda lines: [lines[0].replace(" idd", "")] + lines[1:], "columns"),
    (lambda lines: [lines[0] + " vtune"] + lines[1:], "columns"),
    (lambda lines: lines[:1], "0 rows"),
    (lambda lines: [], "empty"),
])
def test_a_garbled_record_fails(tmp_path, name, change, message):
    records(tmp_path)
    path = tmp_path / name
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError, match=message):
        supply.measure(tmp_path)


@pytest.mark.parametrize("name, scale", [(supply.UP_RECORD, "time"), ("supply_kick_1v60.txt", "v-sweep")])
def test_a_record_with_another_scale_fails(tmp_path, name, scale):
    records(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    path.write_text("\n".join([scale + " " + lines[0].split(" ", 1)[1]] + lines[1:]) + "\n")
    with pytest.raises(MeasureError, match="columns"):
        supply.measure(tmp_path)


def test_an_up_sweep_in_other_steps_fails(tmp_path):
    records(tmp_path)
    vdd = grid(step=0.005)
    write(tmp_path / supply.UP_RECORD, "v-sweep", vdd, {name: np.full(len(vdd), 1.0) for name in supply.SWEEP_COLUMNS})
    with pytest.raises(MeasureError, match="595 points, the sweep 0 to 2.97 has 298"):
        supply.measure(tmp_path)


@pytest.mark.parametrize("name", [supply.UP_RECORD, supply.DOWN_RECORD])
def test_a_sweep_with_one_wrong_step_fails(tmp_path, name):
    records(tmp_path)
    path = tmp_path / name
    path.write_text(path.read_text().replace("1.00000000e+00 ", "1.00500000e+00 ", 1))
    with pytest.raises(MeasureError, match=f"{name}: the scale does not run"):
        supply.measure(tmp_path)


@pytest.mark.parametrize("name, kept, sweep", [
    (supply.UP_RECORD, slice(1, None), "0 to 2.97"),
    (supply.DOWN_RECORD, slice(None, -1), "2.97 to 0"),
])
def test_a_sweep_without_its_0_v_point_fails(tmp_path, name, kept, sweep):
    # the up sweep loses its first point, the down sweep its last
    records(tmp_path)
    path = tmp_path / name
    header, *rows = path.read_text().splitlines()
    path.write_text("\n".join([header, *rows[kept]]) + "\n")
    with pytest.raises(MeasureError, match=f"297 points, the sweep {sweep} has 298"):
        supply.measure(tmp_path)


@pytest.mark.parametrize("down_top", [2.96, 2.98])
def test_a_down_sweep_that_does_not_start_at_the_top_fails(tmp_path, down_top):
    records(tmp_path)
    vdd = grid(down_top)[::-1]
    flat = {name: np.full(len(vdd), 1.0) for name in supply.SWEEP_COLUMNS}
    write(tmp_path / supply.DOWN_RECORD, "v-sweep", vdd, flat)
    with pytest.raises(MeasureError, match=f"starts at {down_top:g} V, not at the up sweep's top 2.97 V"):
        supply.measure(tmp_path)


@pytest.mark.parametrize("top, passes", [(2.6, False), (2.61, True)])
def test_the_top_supply_must_be_above_every_held_supply(tmp_path, top, passes):
    records(tmp_path, up=cell(top), top=top)
    if passes:
        assert supply.measure(tmp_path).figures["kick_settled_from_v"] == pytest.approx(1.6)
    else:
        with pytest.raises(MeasureError, match="top supply 2.6 V is not above the highest held supply 2.6 V"):
            supply.measure(tmp_path)


@pytest.mark.parametrize("values, message", [
    ({"stop": supply.KICK_STOP - 2e-9}, "ends at 19.998 us, not at 20 us"),
    ({"stop": supply.KICK_STOP + 2e-9}, "ends at 20.002 us, not at 20 us"),
    ({"stop": 19.9e-6}, "ends at 19.9 us"),
    ({"start": 9.91e-6}, "starts at 9.91 us, after the 9.9 us at which vocm before the kick is read"),
])
def test_a_kick_record_that_misses_its_span_fails(tmp_path, values, message):
    records(tmp_path)
    path = kick(kick_path(tmp_path, 2.2), **values)
    with pytest.raises(MeasureError, match=f"{path.name}: the record {message}"):
        supply.measure(tmp_path)


@pytest.mark.parametrize("values", [{"stop": supply.KICK_STOP - 0.5e-9}, {"stop": supply.KICK_STOP + 0.5e-9},
                                    {"start": 0.9e-6}])
def test_a_kick_record_just_within_its_span_passes(tmp_path, values):
    records(tmp_path)
    kick(kick_path(tmp_path, 2.2), **values)
    assert supply.measure(tmp_path).figures["kick_drift_mv"] == pytest.approx(1.0, abs=1e-3)


def test_time_that_does_not_rise_fails(tmp_path):
    records(tmp_path)
    path = kick_path(tmp_path, 1.6)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:4] + [lines[3]] + lines[5:]) + "\n")
    with pytest.raises(MeasureError, match="supply_kick_1v60.txt: the time does not rise"):
        supply.measure(tmp_path)


# post script

def post_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "obelta.measure.supply"], env=environment, capture_output=True,
                          text=True, timeout=60)


def test_post_script_prints_every_figure(tmp_path):
    records(tmp_path, down=cell(vocm=1.8))
    result = post_script(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    printed = dict(line.split(" = ") for line in lines[:len(supply.FIGURES)])
    assert list(printed) == supply.FIGURES
    assert float(printed["ref_up_v"]) == pytest.approx(1.4)
    assert float(printed["hysteresis_mv"]) == pytest.approx(200.0)
    assert lines[len(supply.FIGURES):] == ["note: vocm is alive from 2 V going up and down to 1.8 V going down,"
                                           " a hysteresis of 200 mV"]


def test_post_script_on_a_missing_record_exits_1(tmp_path):
    records(tmp_path)
    (tmp_path / "supply_kick_final.txt").unlink()
    result = post_script(tmp_path)
    assert result.returncode == 1
    assert result.stdout == "" and "error: record" in result.stderr and "supply_kick_final.txt" in result.stderr
