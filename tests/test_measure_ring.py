"""The ring bench: its measurement on records written here, its decks, and a run on the stand-in."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from obelta import bench, corners, decks, ngspice
from obelta.measure import MeasureError, ring

from records import write
from standin import gmcell_stand_in

ROOT = Path(__file__).resolve().parent.parent
VCM = ring.VCM_V
FINAL = 2.97
TIME = np.linspace(0, ring.STOP, ring.LEAST_ROWS + 1)
AFTER_US = (ring.STOP - ring.RAMP) * 1e6
# a sustained ringing whose peaks fall on the records' 2 ns points
PERIOD = 80e-9


def supply_ramp(time, ramp=ring.RAMP, final=FINAL):
    return final * np.clip(time / ramp, 0, 1)


def held(time, offset_mv=0.0):
    """A common mode at 0 V during the ramp and at VCM + offset_mv from its end."""
    return np.where(time < ring.RAMP, 0.0, VCM + offset_mv * 1e-3)


def decay(time, rest_mv, start_mv=300.0, tau_us=1.0):
    """A common mode at 0 V during the ramp that falls from VCM + start_mv toward VCM + rest_mv
    from its end."""
    after = np.clip(time - ring.RAMP, 0, None)
    offset = rest_mv + (start_mv - rest_mv) * np.exp(-after / (tau_us * 1e-6))
    return np.where(time < ring.RAMP, 0.0, VCM + offset * 1e-3)


def ringing(time, amplitude_mv):
    after = time - ring.RAMP
    return np.where(time < ring.RAMP, 0.0, VCM + amplitude_mv * 1e-3 * np.sin(2 * np.pi * after / PERIOD))


def entry_us(rest_mv, start_mv=300.0, tau_us=1.0):
    """Where decay() enters the band for good."""
    return tau_us * np.log((start_mv - rest_mv) / (np.sign(start_mv) * ring.BAND_MV - rest_mv))


def ring_record(folder, run, vocm_a=None, vocm_b=None, time=TIME, supply=None):
    """A record of one run; a common mode not given sits at VCM from the ramp's end."""
    columns = {"vocm_a": held(time) if vocm_a is None else vocm_a,
               "vocm_b": held(time) if vocm_b is None else vocm_b,
               "supply": supply_ramp(time) if supply is None else supply}
    return write(folder / ring.RECORD.format(name=run), "time", time, columns)


def ring_records(folder, **runs):
    """Both runs' records; runs gives the columns of a run by its name."""
    for run in ring.RUNS:
        ring_record(folder, run.name, **runs.get(run.name, {}))


# settling

def test_common_modes_within_the_band_at_the_ramp_s_end_read_zero(tmp_path):
    ring_records(tmp_path, vdd={"vocm_a": held(TIME, 10.0)}, vss={"vocm_b": held(TIME, -10.0)})
    found = ring.measure(tmp_path)
    assert found.figures["ring_settle_us"] == 0
    assert found.figures["ring_vocm_peak_mv"] == pytest.approx(10.0, abs=1e-6)
    assert not found.notes


@pytest.mark.parametrize("cell", ["vocm_a", "vocm_b"])
@pytest.mark.parametrize("rest_mv, settled", [(49.9, True), (50.1, False), (-49.9, True), (-50.1, False)])
def test_settling_just_either_side_of_the_band(tmp_path, cell, rest_mv, settled):
    start_mv = 300.0 if rest_mv > 0 else -300.0
    ring_records(tmp_path, vss={cell: decay(TIME, rest_mv, start_mv)})
    found = ring.measure(tmp_path)
    expected = entry_us(rest_mv, start_mv) if settled else AFTER_US
    assert found.figures["ring_settle_vss_us"] == pytest.approx(expected, abs=1e-3)
    assert found.figures["ring_settle_vdd_us"] == 0
    assert found.figures["ring_settle_us"] == found.figures["ring_settle_vss_us"]
    assert found.figures["ring_vocm_peak_vss_mv"] == pytest.approx(abs(rest_mv), abs=1e-3)
    assert any("are not within 50 mV of VCM" in note for note in found.notes) == (not settled)


@pytest.mark.parametrize("tau_vdd_us, tau_vss_us", [(1.0, 2.0), (2.0, 1.0)])
def test_settling_is_the_worse_run(tmp_path, tau_vdd_us, tau_vss_us):
    ring_records(tmp_path, vdd={"vocm_a": decay(TIME, 0.0, tau_us=tau_vdd_us)},
                 vss={"vocm_b": decay(TIME, 0.0, tau_us=tau_vss_us)})
    figures = ring.measure(tmp_path).figures
    assert figures["ring_settle_vdd_us"] == pytest.approx(entry_us(0.0, tau_us=tau_vdd_us), abs=1e-3)
    assert figures["ring_settle_vss_us"] == pytest.approx(entry_us(0.0, tau_us=tau_vss_us), abs=1e-3)
    assert figures["ring_settle_us"] == pytest.approx(entry_us(0.0, tau_us=2.0), abs=1e-3)


def test_settling_waits_for_the_later_cell(tmp_path):
    ring_records(tmp_path, vdd={"vocm_a": decay(TIME, 0.0, tau_us=1.0), "vocm_b": decay(TIME, 0.0, tau_us=3.0)})
    assert ring.measure(tmp_path).figures["ring_settle_vdd_us"] == pytest.approx(entry_us(0.0, tau_us=3.0), abs=1e-3)


def test_a_ring_latched_at_the_supply_never_settles_and_says_so(tmp_path):
    latched = np.where(TIME < ring.RAMP, 0.0, FINAL)
    ring_records(tmp_path, vss={"vocm_a": latched, "vocm_b": latched})
    found = ring.measure(tmp_path)
    assert found.figures["ring_settle_vss_us"] == pytest.approx(AFTER_US)
    assert found.figures["ring_settle_us"] == pytest.approx(AFTER_US)
    assert found.figures["ring_vocm_peak_mv"] == pytest.approx((FINAL - VCM) * 1e3)
    assert any("let go from VSS, the common modes are not within" in note for note in found.notes)
    assert any("let go from VSS, a common mode is 1770 mV from VCM" in note for note in found.notes)


# peak over the record's last 20 us

@pytest.mark.parametrize("amplitude_mv, meets", [(49.9, True), (50.1, False)])
def test_peak_just_either_side_of_the_band(tmp_path, amplitude_mv, meets):
    ring_records(tmp_path, vdd={"vocm_b": ringing(TIME, amplitude_mv)})
    found = ring.measure(tmp_path)
    assert found.figures["ring_vocm_peak_vdd_mv"] == pytest.approx(amplitude_mv, abs=1e-6)
    assert found.figures["ring_vocm_peak_mv"] == found.figures["ring_vocm_peak_vdd_mv"]
    assert (found.figures["ring_vocm_peak_mv"] <= ring.BAND_MV) == meets
    assert any("mV from VCM within the last 20 us" in note for note in found.notes) == (not meets)


@pytest.mark.parametrize("vdd_mv, vss_mv", [(30.0, 45.0), (45.0, 30.0)])
def test_peak_is_the_worse_run(tmp_path, vdd_mv, vss_mv):
    ring_records(tmp_path, vdd={"vocm_a": ringing(TIME, vdd_mv)}, vss={"vocm_a": ringing(TIME, vss_mv)})
    figures = ring.measure(tmp_path).figures
    assert figures["ring_vocm_peak_vdd_mv"] == pytest.approx(vdd_mv, abs=1e-6)
    assert figures["ring_vocm_peak_vss_mv"] == pytest.approx(vss_mv, abs=1e-6)
    assert figures["ring_vocm_peak_mv"] == pytest.approx(45.0, abs=1e-6)


@pytest.mark.parametrize("pulse_at_us, counted", [(39.0, False), (41.0, True)])
def test_peak_reads_only_the_last_20_us(tmp_path, pulse_at_us, counted):
    pulse = held(TIME) + np.where(np.abs(TIME - pulse_at_us * 1e-6) < 50e-9, 0.2, 0.0)
    ring_records(tmp_path, vss={"vocm_a": pulse})
    figures = ring.measure(tmp_path).figures
    assert figures["ring_vocm_peak_vss_mv"] == pytest.approx(200.0 if counted else 0.0, abs=1e-6)


# records that fail

def test_a_missing_record_fails(tmp_path):
    ring_record(tmp_path, "vdd")
    with pytest.raises(MeasureError, match="ring_vss.txt"):
        ring.measure(tmp_path)


def test_a_garbled_record_fails(tmp_path):
    ring_records(tmp_path)
    path = tmp_path / "ring_vdd.txt"
    path.write_text(path.read_text().replace("e-06", "e-O6", 1))
    with pytest.raises(MeasureError, match="not a number"):
        ring.measure(tmp_path)


def test_a_record_with_other_columns_fails(tmp_path):
    ring_records(tmp_path)
    path = tmp_path / "ring_vss.txt"
    path.write_text(path.read_text().replace("vocm_a vocm_b", "vocm_b vocm_a", 1))
    with pytest.raises(MeasureError, match="columns"):
        ring.measure(tmp_path)


def test_a_record_with_fewer_points_than_the_step_allows_fails(tmp_path):
    ring_records(tmp_path)
    ring_record(tmp_path, "vss", time=np.linspace(0, ring.STOP, ring.LEAST_ROWS // 10 + 1))
    with pytest.raises(MeasureError, match=f"at least {ring.LEAST_ROWS} are needed"):
        ring.measure(tmp_path)


def test_a_record_that_stops_early_fails(tmp_path):
    ring_records(tmp_path)
    ring_record(tmp_path, "vss", time=np.linspace(0, ring.STOP - 1e-6, ring.LEAST_ROWS + 1))
    with pytest.raises(MeasureError, match="ends at 59 us, before the stop time of 60 us"):
        ring.measure(tmp_path)


def test_a_time_that_does_not_rise_fails(tmp_path):
    time = TIME.copy()
    time[100] = time[99]
    ring_records(tmp_path)
    ring_record(tmp_path, "vdd", time=time)
    with pytest.raises(MeasureError, match="does not rise"):
        ring.measure(tmp_path)


@pytest.mark.parametrize("supply, message", [
    (supply_ramp(TIME, ramp=ring.STOP), "reaches its final 2.97 V only 0 us before"),
    (supply_ramp(TIME, ramp=15e-6), "reaches its final 2.97 V only 45 us before"),
    (np.full(len(TIME), FINAL), "starts at 2.97 V, not from 0 V"),
    (np.zeros(len(TIME)), "ends at 0 V"),
])
def test_a_supply_that_does_not_ramp_to_its_final_value_fails(tmp_path, supply, message):
    ring_records(tmp_path)
    ring_record(tmp_path, "vdd", supply=supply)
    with pytest.raises(MeasureError, match=message):
        ring.measure(tmp_path)


# post script

def post_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "obelta.measure.ring"], cwd=ROOT, env=env, capture_output=True,
                          text=True)


def test_post_script_prints_the_figures(tmp_path):
    ring_records(tmp_path, vss={"vocm_b": decay(TIME, 0.0)})
    done = post_script(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = ngspice.parse(done.stdout, "stdout", ring.FIGURES)
    assert printed["ring_settle_us"] == pytest.approx(entry_us(0.0), abs=1e-3)


def test_post_script_on_a_short_record_exits_non_zero(tmp_path):
    ring_records(tmp_path)
    path = tmp_path / "ring_vdd.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:1000]) + "\n")
    done = post_script(tmp_path)
    assert done.returncode == 1 and "at least" in done.stderr
    assert "ring_settle_us" not in done.stdout


# decks

def test_plain_deck_holds_both_runs():
    text = decks.render_plain("ring")
    lines = text.splitlines()
    assert lines[0] == "* ring bench of gmcell, generated by python3 -m obelta.decks from benches/gmcell/ring.sp.j2"
    assert not any(line.lower().startswith((".include", ".lib", ".subckt", ".nodeset")) for line in lines)
    assert "XA VDD VSS BN BP AP AN CM TUNE gmcell" in lines and "XB VDD VSS AP AN BP BN CM TUNE gmcell" in lines
    assert f"VTUNE TUNE 0 {decks.STARTUP_VTUNE:g}" in lines
    assert re.search(r"^VDD VDD 0 dc \{vdd\} pwl\(0 0 \{ramp\} \{vdd\}\)$", text, re.M)
    assert not any(line.lower().startswith(".ic") for line in lines)
    # each output held at VDD with charged=1, at VSS with charged=0, until the ramp ends
    assert "VHIGH HIGH 0 pwl(0 {charged} {ramp} {charged} {ramp+1n} 0)" in lines
    assert "VLOW LOW 0 pwl(0 {1-charged} {ramp} {1-charged} {ramp+1n} 0)" in lines
    for net in ("AP", "AN", "BP", "BN"):
        assert f"S{net}H {net} VDD HIGH 0 HOLD" in lines and f"S{net}L {net} VSS LOW 0 HOLD" in lines

    control = lines[lines.index(".control"):]
    transient = f"tran {ring.STEP:g} {ring.STOP:g} 0 {ring.STEP:g} uic"
    assert [line for line in control if line.startswith("tran")] == [transient, transient]
    records = [line.split()[1] for line in control if line.startswith("wrdata")]
    assert records == ring.RECORDS
    assert all(line.split()[2:] == ring.COLUMNS for line in control if line.startswith("wrdata"))

    # each run starts at its own initial outputs
    assert f".param vcm={VCM:g} ramp={ring.RAMP:g} charged=1" in lines
    second = control.index(transient, control.index(transient) + 1)
    assert control[second - 2:second] == ["alterparam charged=0", "reset"]


def test_run_deck_is_the_plain_one_with_the_includes(tmp_path):
    header = tmp_path / bench.HEADER_COPY
    header.write_text("* corner header\n.param vdd=2.97\n")
    deck = ngspice.render(decks.template("ring"), decks.context("ring", str(header), bench.NETLIST_COPY), tmp_path)
    text = deck.read_text().splitlines()
    assert (tmp_path / ".spiceinit").is_file()
    assert f".include {header}" in text and f".include {bench.NETLIST_COPY}" in text
    rest = [line for line in text[1:] if not line.startswith(".include") and line != "* models, temperature and vdd"]
    assert rest == decks.render_plain("ring").splitlines()[1:]


# the stand-in cells in the ring

@pytest.fixture
def run_root(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "RUN_ROOT", tmp_path / "runs")


@pytest.mark.parametrize("servo_us", [20.2, 19.8])
def test_stand_in_ring_holds_its_common_mode_either_side_of_the_band(tmp_path, run_root, servo_us):
    # 1 uA of imbalance against the servo's gain leaves each cell's common mode 1 / servo_us V off
    netlist = gmcell_stand_in(tmp_path, servo_us=servo_us, imbalance_ua=1.0)
    _, _, results = bench.run_bench("gmcell", "ring", [corners.corner("tt_lo")], netlist=netlist, workers=1)
    result = results[0]
    assert result.error is None, result.error
    error_mv = 1e3 / servo_us
    assert result.figures["ring_vocm_peak_mv"] == pytest.approx(error_mv, abs=0.01)
    if error_mv < ring.BAND_MV:
        assert result.figures["ring_settle_us"] < 0.1 and not result.notes
    else:
        assert result.figures["ring_settle_us"] == pytest.approx(AFTER_US)

    done = post_script(result.folder)
    assert done.returncode == 0, done.stderr
    printed = ngspice.parse(done.stdout, "stdout", ring.FIGURES)
    assert printed == pytest.approx(result.figures, rel=1e-5, abs=1e-9)
