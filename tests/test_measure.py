"""The gm cell's measurements (obelta.measure) on records written here, of known figures."""

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from obelta import measure
from obelta.measure import MeasureError, cm, dc, startup

from records import write

TUNE = np.round(np.arange(121) * 0.01 + 0.8, 6)
VID = np.round(np.arange(701) * 0.002 - 0.7, 6)
VID_CM = np.round(np.arange(71) * 0.005 - 0.175, 6)


def write_outward(folder, records, scale, columns):
    """A full sweep from -span to +span written as the benches write it, from 0 outward."""
    middle = int(np.flatnonzero(np.isclose(scale, 0))[0])
    low = {name: values[middle::-1] for name, values in columns.items()}
    high = {name: values[middle:] for name, values in columns.items()}
    write(folder / records[0], "v-sweep", scale[middle::-1], low)
    return write(folder / records[1], "v-sweep", scale[middle:], high)


def one_percent_point(vlin):
    """Where g vlin tanh(x/vlin) falls 1% under the line of its slope at the null."""
    return vlin * brentq(lambda x: math.tanh(x) / x - (1 - dc.LINEAR_TOLERANCE), 0.01, 1.0)


# tuning sweeps

def linear_gm(slope_us_per_v, start_us=30.0):
    return (start_us + slope_us_per_v * (TUNE - 0.8)) * 1e-6


def tuning(gm, up=None, down=None):
    flat = np.full(len(TUNE), 40e-6)
    return dc.tuning(TUNE, gm, [flat if up is None else up, flat if down is None else down])


def test_ends_of_the_sweep_are_gm_min_and_max():
    figures = tuning(linear_gm(30.0))
    assert figures["gm_min_us"] == pytest.approx(30.0)
    assert figures["gm_max_us"] == pytest.approx(66.0)
    assert figures["gm_at_fixed_vtune_us"] == pytest.approx(30.0 + 30.0 * 0.6)
    assert figures["tuning_slope_us_per_v"] == pytest.approx(30.0)


@pytest.mark.parametrize("flat_end", ["low", "high"])
def test_least_slope_at_either_end(flat_end):
    # 2 uS/V over one 0.1 V end of the sweep, 40 uS/V elsewhere
    slope = np.where(TUNE[:-1] < 0.9 - 1e-9, 2.0, 40.0) if flat_end == "low" else np.where(TUNE[:-1] >= 1.9 - 1e-9, 2.0, 40.0)
    gm = np.concatenate([[30.0], 30.0 + np.cumsum(slope * 0.01)]) * 1e-6
    assert tuning(gm)["tuning_slope_us_per_v"] == pytest.approx(2.0, rel=1e-6)


def test_one_flat_step_reads_nine_tenths_of_the_slope():
    # the slope is taken over 0.1 V, ten steps, so a single flat 10 mV step is not a flat spot
    slope = np.full(len(TUNE) - 1, 20.0)
    slope[60] = 0.0
    gm = np.concatenate([[30.0], 30.0 + np.cumsum(slope * 0.01)]) * 1e-6
    assert tuning(gm)["tuning_slope_us_per_v"] == pytest.approx(18.0, rel=1e-6)


@pytest.mark.parametrize("rising", [True, False])
def test_idd_is_the_worst_at_either_end(rising):
    law = np.linspace(50e-6, 59.9e-6, len(TUNE))
    law = law if rising else law[::-1]
    assert tuning(linear_gm(30.0), up=law, down=law - 1e-6)["idd_ua"] == pytest.approx(59.9)


@pytest.mark.parametrize("worse", ["up", "down"])
def test_idd_is_the_worse_of_the_two_sweeps(worse):
    low, high = np.full(len(TUNE), 50e-6), np.full(len(TUNE), 55e-6)
    up, down = (high, low) if worse == "up" else (low, high)
    assert tuning(linear_gm(30.0), up=up, down=down)["idd_ua"] == pytest.approx(55.0)


# transfer

def tanh_transfer(vlin=1.0, offset=0.0, vlin_right=None, gm=50e-6):
    x = VID + offset
    right = vlin if vlin_right is None else vlin_right
    return np.where(x < 0, gm * vlin * np.tanh(x / vlin), gm * right * np.tanh(x / right))


@pytest.mark.parametrize("offset_mv", [3.0, -3.0, 0.7])
def test_offset_is_the_vid_of_the_null(offset_mv):
    # the cell's vid raised by offset_mv, as by a source in series with INP, reads -offset_mv
    figures = dc.transfer(VID, tanh_transfer(offset=offset_mv * 1e-3))
    assert figures["offset_mv"] == pytest.approx(-offset_mv, abs=1e-4)


def test_linear_range_of_a_tanh():
    figures = dc.transfer(VID, tanh_transfer(vlin=1.0))
    # the slope at the null is taken over +-5 mV, which lowers the line by 8 ppm
    secant = math.tanh(dc.SLOPE_HALF_WIDTH) / dc.SLOPE_HALF_WIDTH
    expected = brentq(lambda x: math.tanh(x) / x / secant - (1 - dc.LINEAR_TOLERANCE), 0.01, 1.0)
    assert figures["lin_range_mv"] == pytest.approx(expected * 1e3, abs=0.01)


@pytest.mark.parametrize("left, right", [(1.0, 1.5), (1.5, 1.0)])
def test_linear_range_is_the_shorter_side(left, right):
    figures = dc.transfer(VID, tanh_transfer(vlin=left, vlin_right=right))
    assert figures["lin_range_mv"] == pytest.approx(one_percent_point(1.0) * 1e3, abs=0.2)


@pytest.mark.parametrize("range_mv, meets", [(449.0, False), (451.0, True)])
def test_linear_range_just_either_side_of_450_mv(range_mv, meets):
    vlin = range_mv * 1e-3 / one_percent_point(1.0)
    figures = dc.transfer(VID, tanh_transfer(vlin=vlin))
    assert figures["lin_range_mv"] == pytest.approx(range_mv, abs=0.2)
    assert (figures["lin_range_mv"] >= 450) == meets


def test_a_line_counts_to_the_nearer_end_of_the_sweep():
    figures = dc.transfer(VID, 50e-6 * (VID + 0.1))
    assert figures["offset_mv"] == pytest.approx(-100.0, abs=1e-6)
    assert figures["lin_range_mv"] == pytest.approx(600.0, abs=1e-6)


def test_a_bend_before_the_first_judged_point_reads_10_mv():
    current = 50e-6 * VID * (1 + 30 * np.abs(VID))
    assert dc.transfer(VID, current)["lin_range_mv"] == pytest.approx(10.0)


@pytest.mark.parametrize("current, message", [
    (50e-6 * (VID + 0.8), "rises through zero 0 times"),
    (-50e-6 * VID, "falls through it 1 times"),
    (50e-6 * np.sin(VID * 20), "rises through zero 5 times and falls through it 4 times"),
])
def test_a_transfer_without_one_rising_null_fails(current, message):
    with pytest.raises(MeasureError, match=message):
        dc.transfer(VID, current)


def test_a_null_at_the_end_of_the_sweep_fails():
    with pytest.raises(MeasureError, match="too near the end"):
        dc.transfer(VID, 50e-6 * (VID - 0.698))


# output common mode

@pytest.mark.parametrize("error_mv, worst_mv", [
    (30 + 10 * VID_CM / 0.175, 40.0),    # positive, at the +0.175 V end
    (30 - 10 * VID_CM / 0.175, 40.0),    # positive, at the -0.175 V end
    (-30 + 10 * VID_CM / 0.175, 40.0),   # negative, at the -0.175 V end
    (-30 - 10 * VID_CM / 0.175, 40.0),   # negative, at the +0.175 V end
])
def test_vocm_error_is_the_worst_magnitude_at_either_end(error_mv, worst_mv):
    vcm = np.full(len(VID_CM), 1.2)
    outp = vcm + error_mv * 1e-3 - VID_CM / 2
    outn = vcm + error_mv * 1e-3 + VID_CM / 2
    assert cm.common_mode_error(outp, outn, vcm)["vocm_err_mv"] == pytest.approx(worst_mv, abs=1e-9)


@pytest.mark.parametrize("error_mv, meets", [(50.1, False), (49.9, True), (-50.1, False)])
def test_vocm_error_just_either_side_of_50_mv(tmp_path, error_mv, meets):
    vcm = np.full(len(VID_CM), 1.2)
    write_outward(tmp_path, cm.RECORDS, VID_CM,
                  {"outp": vcm + error_mv * 1e-3, "outn": vcm + error_mv * 1e-3, "vcm": vcm})
    figure = cm.measure(tmp_path).figures["vocm_err_mv"]
    assert figure == pytest.approx(abs(error_mv), abs=1e-6)
    assert (figure <= 50) == meets


# start-up

def ramp_record(path, ramp, settle_after, target=45e-6, stop_after=startup.RECORD_AFTER, points=2001, final=2.97,
                vocm=1.2):
    """The supply ramps to final in ramp seconds, or for a brown-out dips to 1.6 V and comes back;
    the current is off until settle_after seconds after the supply's last arrival, and steps to
    target there within 1 ns. The output common mode ends at vocm."""
    if ramp.brownout:
        low_from = startup.BROWNOUT_START + startup.BROWNOUT_FALL
        low_to = low_from + startup.BROWNOUT_HOLD
        arrival = low_to + startup.BROWNOUT_RISE
        corners = ([0, startup.BROWNOUT_START, low_from, low_to, arrival],
                   [final, final, startup.BROWNOUT_LOW_V, startup.BROWNOUT_LOW_V, final])
    else:
        arrival = ramp.time
        corners = ([0, arrival], [0, final])
    time = np.linspace(0, arrival + stop_after, points)
    time = np.unique(np.concatenate([time, corners[0], [arrival + settle_after - 1e-9, arrival + settle_after]]))
    time = time[time <= arrival + stop_after]
    supply = np.interp(time, *corners)
    current = np.where(time < arrival + settle_after, 0.0, target)
    common_mode = np.where(time < arrival, 0.2, vocm)
    return write(path, "time", time, {"idd": current, "supply": supply, "vocm": common_mode})


def op_record(folder, current=45e-6):
    return write(folder / startup.OP_RECORD, "v(vdd)", [2.97], {"idd_op": [current]})


def start_records(folder, after=None, op=45e-6, vocm=None, **values):
    """Records of every ramp settling after 1 us, or after the seconds that after gives by name."""
    after, vocm = after or {}, vocm or {}
    op_record(folder, op)
    for ramp in startup.RAMPS:
        ramp_record(folder / ramp.record, ramp, after.get(ramp.name, 1e-6), vocm=vocm.get(ramp.name, 1.2), **values)


def test_settling_is_timed_from_the_supply_s_arrival():
    time = np.array([0, 5e-6, 10e-6, 12e-6, 14e-6, 70e-6])
    supply = np.array([0, 1.5, 3.0, 3.0, 3.0, 3.0])
    current = np.array([0, 0, 0, 30e-6, 45e-6, 45e-6])
    seconds, settled = startup.settling(time, current, supply, 45e-6)
    # the band's edge, 40.5 uA, is crossed between 12 and 14 us: 12 + 2 * 10.5 / 15 = 13.4 us
    assert settled and seconds == pytest.approx(3.4e-6)


def test_settling_after_a_dip_is_timed_from_the_supply_s_return():
    time = np.array([0, 5e-6, 10e-6, 20e-6, 22e-6, 24e-6, 80e-6])
    supply = np.array([3.0, 3.0, 1.6, 3.0, 3.0, 3.0, 3.0])
    current = np.array([45e-6, 45e-6, 0, 0, 30e-6, 45e-6, 45e-6])
    seconds, settled = startup.settling(time, current, supply, 45e-6)
    # 22 + 2 * 10.5 / 15 = 23.4 us, 3.4 us after the supply is back
    assert settled and seconds == pytest.approx(3.4e-6)


@pytest.mark.parametrize("ramp", [ramp.name for ramp in startup.RAMPS])
@pytest.mark.parametrize("after_us, meets", [(20.1, False), (19.9, True)])
def test_each_ramp_just_either_side_of_20_us(tmp_path, ramp, after_us, meets):
    start_records(tmp_path, {ramp: after_us * 1e-6})
    found = startup.measure(tmp_path)
    assert found.figures[f"startup_{ramp}_us"] == pytest.approx(after_us, abs=0.03)
    assert (found.figures[f"startup_{ramp}_us"] <= 20) == meets
    others = [name for name in startup.FIGURES if name.endswith("_us") and name not in ("startup_us", f"startup_{ramp}_us")]
    assert all(found.figures[name] == pytest.approx(1.0, abs=0.03) for name in others)
    assert not found.notes


@pytest.mark.parametrize("fast_us, slow_us", [(12.0, 3.0), (3.0, 12.0)])
def test_startup_is_the_worse_of_the_10_us_and_the_10_ms_ramp(tmp_path, fast_us, slow_us):
    # the other ramps settle later still, and the specification's figure does not take them
    start_records(tmp_path, {"10us": fast_us * 1e-6, "10ms": slow_us * 1e-6, "100us": 15e-6, "1ms": 15e-6,
                             "brownout": 15e-6})
    figures = startup.measure(tmp_path).figures
    assert figures["startup_us"] == pytest.approx(12.0, abs=0.03)
    assert figures["startup_10us_us"] == pytest.approx(fast_us, abs=0.03)
    assert figures["startup_10ms_us"] == pytest.approx(slow_us, abs=0.03)
    assert figures["idd_op_ua"] == pytest.approx(45.0)


def test_a_current_that_never_settles_fails_and_says_so(tmp_path):
    start_records(tmp_path, {"10ms": 1.0})
    found = startup.measure(tmp_path)
    assert found.figures["startup_10ms_us"] == pytest.approx(startup.RECORD_AFTER * 1e6)
    assert found.figures["startup_us"] > 20
    assert any("10000 us ramp is not within 10%" in note for note in found.notes)


def test_a_brown_out_that_never_recovers_fails_and_says_so(tmp_path):
    start_records(tmp_path, {"brownout": 1.0})
    found = startup.measure(tmp_path)
    assert found.figures["startup_brownout_us"] == pytest.approx(startup.RECORD_AFTER * 1e6)
    assert found.figures["startup_us"] == pytest.approx(1.0, abs=0.03)
    assert any("brown-out to 1.6 V is not within 10%" in note for note in found.notes)


@pytest.mark.parametrize("error_mv, meets", [(49.9, True), (50.1, False), (-50.1, False)])
def test_output_common_mode_just_either_side_of_50_mv(tmp_path, error_mv, meets):
    start_records(tmp_path, vocm={"1ms": 1.2 + error_mv * 1e-3})
    found = startup.measure(tmp_path)
    assert found.figures["startup_vocm_mv"] == pytest.approx(abs(error_mv), abs=1e-6)
    assert (found.figures["startup_vocm_mv"] <= startup.VOCM_BAND_MV) == meets
    assert any("1000 us ramp" in note for note in found.notes) == (not meets)


@pytest.mark.parametrize("first, second", [("100us", "brownout"), ("brownout", "100us")])
def test_output_common_mode_is_the_worst_record(tmp_path, first, second):
    start_records(tmp_path, vocm={first: 1.2 + 0.080, second: 1.2 - 0.060})
    found = startup.measure(tmp_path)
    assert found.figures["startup_vocm_mv"] == pytest.approx(80.0, abs=1e-6)
    name = "brown-out" if first == "brownout" else "100 us ramp"
    assert any(name in note for note in found.notes)


@pytest.mark.parametrize("op_ua, dead", [(9.9, True), (10.1, False)])
def test_operating_point_just_either_side_of_the_floor(tmp_path, op_ua, dead):
    start_records(tmp_path, op=op_ua * 1e-6, target=op_ua * 1e-6)
    found = startup.measure(tmp_path)
    assert found.figures["startup_10us_us"] == pytest.approx(1.0, abs=0.03)
    if dead:
        assert found.figures["startup_us"] == startup.RECORD_AFTER * 1e6
        assert any("under the 10 uA of a live bias" in note for note in found.notes)
    else:
        assert found.figures["startup_us"] == pytest.approx(1.0, abs=0.03)
        assert not found.notes


def test_a_record_that_ends_too_soon_fails(tmp_path):
    start_records(tmp_path, stop_after=40e-6)
    with pytest.raises(MeasureError, match="ends 40 us after the supply settles"):
        startup.measure(tmp_path)


def test_a_ramp_that_does_not_start_discharged_fails(tmp_path):
    start_records(tmp_path)
    path = tmp_path / startup.RAMPS[1].record
    lines = path.read_text().splitlines()
    fields = lines[1].split()
    fields[2] = "1.5"
    path.write_text("\n".join([lines[0], " ".join(fields), *lines[2:]]) + "\n")
    with pytest.raises(MeasureError, match="not from a discharged supply"):
        startup.measure(tmp_path)


def test_a_brown_out_that_does_not_dip_fails(tmp_path):
    start_records(tmp_path)
    ramp = startup.RAMPS[-1]
    assert ramp.brownout
    time = np.linspace(0, ramp.stop, 501)
    write(tmp_path / ramp.record, "time", time, {"idd": np.full(501, 45e-6), "supply": np.full(501, 2.97),
                                                  "vocm": np.full(501, 1.2)})
    with pytest.raises(MeasureError, match="falls only to 2.97 V"):
        startup.measure(tmp_path)


def test_time_that_does_not_rise_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        startup.settling(np.array([0, 1e-6, 1e-6]), np.zeros(3), np.full(3, 3.0), 45e-6)


@pytest.mark.parametrize("rows", [0, 2])
def test_an_operating_point_record_of_other_than_one_row_fails(tmp_path, rows):
    write(tmp_path / startup.OP_RECORD, "v(vdd)", [2.97] * rows, {"idd_op": [45e-6] * rows})
    with pytest.raises(MeasureError, match="rows"):
        startup.operating_current(tmp_path)


# records

def good_tuning(folder):
    return write(folder / dc.TUNING_RECORD, "v-sweep", TUNE,
                 {"tune_gm": linear_gm(40.0), "tune_idd_up": np.full(121, 40e-6), "tune_idd_down": np.full(121, 40e-6),
                  "tune_vtg": np.linspace(1.3, 0.46, 121)})


def good_transfer(folder):
    return write_outward(folder, dc.TRANSFER_RECORDS, VID, {"sense": tanh_transfer()})


def test_translator_output_is_read_at_either_end_of_the_range(tmp_path):
    good_tuning(tmp_path)
    good_transfer(tmp_path)
    figures = dc.measure(tmp_path).figures
    assert figures["vtg_at_vtune_low_v"] == pytest.approx(1.3)
    assert figures["vtg_at_vtune_high_v"] == pytest.approx(0.46)


def test_good_records_give_every_dc_figure(tmp_path):
    good_tuning(tmp_path)
    good_transfer(tmp_path)
    assert list(dc.measure(tmp_path).figures) == dc.FIGURES


@pytest.mark.parametrize("change, message", [
    (lambda text: None, "No such file"),
    (lambda text: "", "empty"),
    (lambda text: b"\xff\xfe\x00".decode("latin-1"), "columns"),
    (lambda text: text.replace("tune_idd_down", "tune_idd"), "columns"),
    (lambda text: text.replace("v-sweep", "time"), "columns"),
    (lambda text: text.replace(" tune_idd_down", ""), "columns"),
    (lambda text: text.replace("1.30000000e+00\n", "1.30000000e+00 1\n", 1), "6 columns, expected 5"),
    (lambda text: text.replace("1.30000000e+00\n", "1.3x\n", 1), "not a number"),
    (lambda text: text.replace("1.30000000e+00\n", "nan\n", 1), "not finite"),
    (lambda text: text.replace("1.30000000e+00\n", "inf\n", 1), "not finite"),
    (lambda text: text.replace(" tune_vtg", ""), "columns"),
    (lambda text: "\n".join(text.splitlines()[:61]) + "\n", "60 points, the sweep 0.8 to 2 has 121"),
    (lambda text: text.split("\n", 1)[0] + "\n", "0 rows"),
    (lambda text: text.replace("8.00000000e-01", "7.00000000e-01", 1), "does not run from 0.8 to 2"),
])
def test_missing_or_garbled_tuning_record_fails(tmp_path, change, message):
    path = good_tuning(tmp_path)
    good_transfer(tmp_path)
    text = change(path.read_text())
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        dc.measure(tmp_path)


@pytest.mark.parametrize("module, records", [
    (dc, list(dc.TRANSFER_RECORDS)), (cm, list(cm.RECORDS)),
    (startup, startup.RECORDS),
])
def test_each_record_of_a_bench_is_required(tmp_path, module, records):
    good_tuning(tmp_path)
    good_transfer(tmp_path)
    vcm = np.full(len(VID_CM), 1.2)
    write_outward(tmp_path, cm.RECORDS, VID_CM, {"outp": vcm, "outn": vcm, "vcm": vcm})
    start_records(tmp_path)
    module.measure(tmp_path)
    for name in records:
        text = (tmp_path / name).read_text()
        (tmp_path / name).unlink()
        with pytest.raises(MeasureError, match=name):
            module.measure(tmp_path)
        (tmp_path / name).write_text(text)


# post script

def test_post_prints_the_figures_from_signoff_s_run_folder(tmp_path, monkeypatch, capsys):
    good_tuning(tmp_path)
    good_transfer(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dc.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == dc.FIGURES
    assert float(printed["gm_min_us"]) == pytest.approx(30.0)


def test_post_prints_notes_after_the_figures(tmp_path, monkeypatch, capsys):
    start_records(tmp_path, {"10ms": 1.0})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    count = len(startup.FIGURES)
    assert [line.split(" = ")[0] for line in lines[:count]] == startup.FIGURES
    assert lines[0] == "startup_us = 50" and lines[4] == "startup_10ms_us = 50"
    assert lines[count].startswith("note: the supply current of the 10000 us ramp")


def test_post_on_a_garbled_record_exits_1_and_prints_no_figure(tmp_path, monkeypatch, capsys):
    good_tuning(tmp_path).write_text("garbled\n")
    good_transfer(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dc.main([]) == 1
    output = capsys.readouterr()
    assert output.out == "" and "error: record" in output.err


def test_post_without_the_run_folder_exits_2(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.post(cm.measure) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
