"""The loop bench: the probed copy, Tian's loop gain, the margin reading and the command."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from obelta import loop, netlist, ngspice

CASES = Path(__file__).parent / "cases" / "loop"
ROOT = Path(__file__).resolve().parent.parent


def sweep(start=1.0, stop=1e9, per_decade=40):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(round(decades * per_decade)) + 1)


def poles(freq, a0, *pole_hz):
    s = 1j * np.asarray(freq) / 1.0
    gain = np.full(len(freq), a0, dtype=complex)
    for pole in pole_hz:
        gain = gain / (1 + s / pole)
    return gain


def two_pole_by_hand(a0, p1, p2):
    """fu and phase margin of a0 / ((1 + s/p1)(1 + s/p2)), from the quadratic in w^2 of
    (1 + w^2/p1^2)(1 + w^2/p2^2) = a0^2."""
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - a0**2
    u = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    w = math.sqrt(u)
    return w, 180 - math.degrees(math.atan(w / p1)) - math.degrees(math.atan(w / p2))


# ---------------------------------------------------------------- margin reading

def test_two_pole_margin_by_hand():
    # A0 = 1000, poles at 1 kHz and 10 MHz: fu 0.995 MHz and 84.37 deg by the quadratic
    freq = sweep()
    fu, pm = two_pole_by_hand(1000, 1e3, 10e6)
    assert fu == pytest.approx(0.995e6, rel=0.001) and pm == pytest.approx(84.37, abs=0.01)
    found = loop.margins(freq, poles(freq, 1000, 1e3, 10e6))
    assert found.fu_hz == pytest.approx(fu, rel=0.005)
    assert found.pm_deg == pytest.approx(pm, abs=0.1)
    # two poles never reach -180 deg
    assert found.gm_db is None and found.f180_hz is None


def test_three_pole_gain_margin_by_hand():
    # A0 = 4 over (1 + s/p)^3: the phase is -180 deg at p tan(60 deg) = 1.732 p, where |T| is
    # 4/8, so the gain margin is 20 log10 2 = 6.02 dB; |T| = 1 at (1 + x^2) = 4^(2/3), x = 1.2328,
    # so the phase margin is 180 - 3 atan(1.2328) = 27.15 deg.
    freq = sweep()
    found = loop.margins(freq, poles(freq, 4, 1e6, 1e6, 1e6))
    assert found.fu_hz == pytest.approx(1.2328e6, rel=0.005)
    assert found.pm_deg == pytest.approx(27.15, abs=0.1)
    assert found.f180_hz == pytest.approx(1.7321e6, rel=0.005)
    assert found.gm_db == pytest.approx(6.02, abs=0.02)


def test_just_past_the_limit_fails_the_row_and_just_inside_passes():
    # the same three-pole shape either side of 45 deg, which it has at A0 = 2^1.5 = 2.83 (x = 1):
    # A0 = 2.9 gives x = 1.0167 and 43.58 deg, A0 = 2.75 gives x = 0.9813 and 46.63 deg
    freq = sweep()
    below = loop.margins(freq, poles(freq, 2.9, 1e6, 1e6, 1e6)).pm_deg
    above = loop.margins(freq, poles(freq, 2.75, 1e6, 1e6, 1e6)).pm_deg
    assert below == pytest.approx(43.58, abs=0.05) and above == pytest.approx(46.63, abs=0.05)


def test_never_crossing_unity_is_an_error():
    freq = sweep()
    with pytest.raises(loop.LoopError, match="never reaches unity"):
        loop.margins(freq, poles(freq, 0.5, 1e3))


def test_staying_above_unity_is_an_error():
    freq = sweep(1, 1e6)
    with pytest.raises(loop.LoopError, match="stays above unity"):
        loop.margins(freq, poles(freq, 1e9, 1e3))


def test_positive_feedback_at_the_start_is_an_error():
    freq = sweep()
    with pytest.raises(loop.LoopError, match="not a negative-feedback loop"):
        loop.margins(freq, -poles(freq, 1000, 1e3, 10e6))


def shaped(db, phase_deg):
    return 10 ** (np.asarray(db) / 20) * np.exp(1j * np.radians(phase_deg))


FREQ = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])


@pytest.mark.parametrize("first_phase, second_phase, least", [(-150.0, -100.0, 30.0), (-100.0, -150.0, 30.0)])
def test_unequal_unity_crossings_in_both_orders_take_the_least_margin(first_phase, second_phase, least):
    # |T| falls through 0 dB between the second and third points, comes back above it, and falls
    # through it again; each crossing is at the middle of its step in dB
    db = [40, 10, -10, 10, -10, -30]
    phase = [0, first_phase, first_phase, second_phase, second_phase, second_phase]
    found = loop.margins(FREQ, shaped(db, phase))
    assert found.pm_deg == pytest.approx(least)
    expected_fu = 10**4.5 if first_phase == -150 else 10**6.5
    assert found.fu_hz == pytest.approx(expected_fu, rel=1e-9)


@pytest.mark.parametrize("first_db, second_db", [(-6.0, -20.0), (-20.0, -6.0)])
def test_unequal_phase_crossings_in_both_orders_take_the_first(first_db, second_db):
    # the phase passes -180 deg between the third and fourth points, comes back, and passes it
    # again; the gain margin is read at the first passage
    db = [40, 10, first_db, first_db, second_db, second_db]
    phase = [0, -100, -170, -190, -170, -190]
    found = loop.margins(FREQ, shaped(db, phase))
    assert found.gm_db == pytest.approx(-first_db)
    assert found.f180_hz == pytest.approx(10**5.5, rel=1e-9)


def test_garbled_arrays_fail():
    freq = sweep()
    gain = poles(freq, 1000, 1e3, 10e6)
    with pytest.raises(loop.LoopError, match="not finite"):
        loop.margins(freq, np.where(freq > 1e6, np.nan, gain))
    with pytest.raises(loop.LoopError, match="rising"):
        loop.margins(freq[::-1], gain)
    with pytest.raises(loop.LoopError, match="shape"):
        loop.margins(freq[:-1], gain)
    with pytest.raises(loop.LoopError, match="at least 2"):
        loop.margins(freq[:1], gain[:1])


# ---------------------------------------------------------------- Tian's combination

def test_tian_gives_the_loop_gain_with_loading_on_both_sides():
    # A driver of current -gm va into Zb at B, and a load Za at A: the loop gain is gm (Za || Zb).
    # Voltage run: va - vb = 1, so va = (1/Zb)/G and vb = va - 1 with G = gm + 1/Za + 1/Zb.
    # Current run: 1 A into B with the break shorted, so v = 1/G and ia = v/Za.
    freq = np.array([1e3, 1e6, 1e9])
    s = 2j * np.pi * freq
    gm, za, zb = 1e-3, 1 / (1 / 20e3 + s * 1e-12), 1 / (1 / 50e3 + s * 3e-12)
    g = gm + 1 / za + 1 / zb
    va = (1 / zb) / g
    vb = va - 1
    ia = (1 / g) / za
    expected = gm * za * zb / (za + zb)
    assert np.allclose(loop.loop_gain(va, vb, ia), expected, rtol=1e-12)
    # the voltage run alone is off by the loading
    assert not np.allclose(-vb / va, expected, rtol=0.05)


def test_tian_with_an_ideal_load_is_the_voltage_ratio():
    va, vb = np.array([0.01 + 0.001j]), np.array([-0.99 - 0.001j])
    assert loop.loop_gain(va, vb, np.zeros(1)) == pytest.approx(-vb / va)


def test_two_pole_loop_in_ngspice_by_hand(tmp_path):
    """The injection runs of the loop bench on two halves of a known loop, coupled at B so that
    the differential and the common-mode loop differ."""
    c1, cb = 1 / (2 * math.pi * 100e3 * 1e3), 1 / (2 * math.pi * 5e3 * 1e6) - 1e-12
    deck = ngspice.render(CASES / "two_pole.sp.j2", {"c1": f"{c1:.6g}", "cb": f"{cb:.6g}"}, tmp_path)
    ngspice.run(deck, [])
    # stage 1: 1 mS into 100 kOhm, pole at 1 kHz; stage 2: 1 mS into B. In the differential
    # loop B sees 20k || 20k || 10k = 5 kOhm with 1 pF + cb, a pole at 1 MHz and A0 = 500 (fu 455 kHz,
    # 65.66 deg); in the common-mode loop 10 kOhm, a pole at 500 kHz and A0 = 1000 (625 kHz,
    # 38.76 deg).
    for mode, a0, p2 in (("dm", 500, 1e6), ("cm", 1000, 0.5e6)):
        freq, va, vb, ia = loop.read_record(tmp_path / f"{mode}_record.txt")
        found = loop.margins(freq, loop.loop_gain(va, vb, ia))
        fu, pm = two_pole_by_hand(a0, 1e3, p2)
        assert found.fu_hz == pytest.approx(fu, rel=0.005), mode
        assert found.pm_deg == pytest.approx(pm, abs=0.2), mode
        assert found.gm_db is None
    assert two_pole_by_hand(500, 1e3, 1e6)[1] == pytest.approx(65.66, abs=0.01)
    assert two_pole_by_hand(1000, 1e3, 0.5e6)[1] == pytest.approx(38.76, abs=0.01)


# ---------------------------------------------------------------- records

def write_record(path, rows):
    path.write_text("\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return path


GOOD_ROW = [1e3, 0.5, 0.0, 1e3, -0.5, 0.0, 1e3, 1e-9, 0.0]


def test_record_reads_nine_columns(tmp_path):
    path = write_record(tmp_path / "r.txt", [GOOD_ROW, [2e3] + GOOD_ROW[1:3] + [2e3] + GOOD_ROW[4:6] + [2e3] + GOOD_ROW[7:]])
    freq, va, vb, ia = loop.read_record(path)
    assert list(freq) == [1e3, 2e3] and va[0] == 0.5 and vb[0] == -0.5 and ia[0] == 1e-9


@pytest.mark.parametrize("rows, message", [
    ([GOOD_ROW, GOOD_ROW[:8]], "8 columns"),
    ([GOOD_ROW, GOOD_ROW[:4] + ["x"] + GOOD_ROW[5:]], "not a number"),
    ([GOOD_ROW, GOOD_ROW[:4] + ["nan"] + GOOD_ROW[5:]], "not finite"),
    ([GOOD_ROW, [2e3] + GOOD_ROW[1:]], "frequency columns differ"),
    ([GOOD_ROW], "1 rows"),
    ([], "0 rows"),
])
def test_garbled_record_fails(tmp_path, rows, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.read_record(write_record(tmp_path / "r.txt", rows))


def test_missing_record_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="No such file"):
        loop.read_record(tmp_path / "none.txt")


# ---------------------------------------------------------------- the probed copy

def test_probe_moves_exactly_the_gates_of_ma1_and_ma1p():
    text = (ROOT / "cells" / "gmcore.spice").read_text()
    probed = loop.probe(text)
    devices = netlist.gmcore_devices(netlist.load_sizing())
    ma1 = sorted(f"X{device.name}" for device in devices if device.name.startswith("MA1_"))
    ma1p = sorted(f"X{device.name}" for device in devices if device.name.startswith("MA1P_"))
    assert ma1 and ma1p
    assert sorted(probed.moved["YP"]) == ma1 and sorted(probed.moved["YN"]) == ma1p
    assert probed.drive == {"YP": "YP", "YN": "YN"}

    before = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    after = probed.text.splitlines()
    assert len(before) == len(after)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    names = {new.split()[0] for old, new in changed if not new.startswith(".subckt")}
    assert names == set(ma1 + ma1p)
    for old, new in changed:
        if new.startswith(".subckt"):
            assert new == old.replace(".subckt gmcore ", ".subckt gmcore_loop ") + " YP YP_LOOP_GATE YN YN_LOOP_GATE"
        else:
            net = "YP" if new.split()[0] in ma1 else "YN"
            assert new.split()[2] == f"{net}_LOOP_GATE" and old.split()[2] == net
            assert old.split()[:2] + old.split()[3:] == new.split()[:2] + new.split()[3:]


def test_probe_finds_gates_on_pieces_of_the_extracted_nets():
    probed = loop.probe((CASES / "extracted_like.spice").read_text())
    assert probed.moved == {"YP": ["X1", "X2"], "YN": ["X3", "X4"]}
    assert probed.drive == {"YP": "yp__t5", "YN": "yn__t5"}
    lines = probed.text.splitlines()
    assert lines[0].endswith(" VTG yp__t5 YP_LOOP_GATE yn__t5 YN_LOOP_GATE")
    assert "X2 sp__w1 YP_LOOP_GATE OUTP__l0 sp__w1 sg13_hv_pmos w=7.96u l=0.4u" in lines
    # the drain of MA2 and the resistor on Y stay where they were
    assert "X5 VSS__l1 xp__a yp__t0 VSS__l1 sg13_hv_nmos w=5u l=0.45u" in lines
    assert "X7 zp__a yp__t4 VSS__l2 rppd l=23.3u w=1u b=0" in lines


@pytest.mark.parametrize("case, message", [
    ("yn_missing", "no net YN"),
    ("yn_no_gate", "YN of gmcore reaches no MOS gate"),
    ("gate_name_taken", "already has a net YP_LOOP_GATE"),
    ("garbled", "garbled parameters"),
    ("bare_mos", "bare MOS"),
    ("no_cell", "no subcircuit gmcore"),
])
def test_probe_fails_on_a_bad_netlist(case, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.probe((CASES / f"{case}.spice").read_text())


def test_probe_fails_on_a_cell_without_its_end():
    text = (CASES / "extracted_like.spice").read_text().replace(".ends", "")
    with pytest.raises(loop.LoopError, match="no .ends"):
        loop.probe(text)


# ---------------------------------------------------------------- the command

def command(env, tmp_path):
    return subprocess.run([sys.executable, "-m", "obelta.loop"], cwd=ROOT, env=env, capture_output=True, text=True)


def test_command_without_signoff_environment_fails(tmp_path, monkeypatch):
    env = {key: value for key, value in __import__("os").environ.items() if not key.startswith("SIGNOFF_")}
    result = command(env, tmp_path)
    assert result.returncode == 2 and "SIGNOFF_NETLIST is not set" in result.stderr


def test_command_with_a_netlist_that_has_no_break_fails(tmp_path):
    import os
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    env = dict(os.environ, SIGNOFF_NETLIST=str(CASES / "yn_no_gate.spice"), SIGNOFF_HEADER=str(header),
               SIGNOFF_DIR=str(tmp_path))
    result = command(env, tmp_path)
    assert result.returncode == 1 and "reaches no MOS gate" in result.stderr
    assert "loop_dm_pm_deg" not in result.stdout


def test_command_with_a_missing_header_fails(tmp_path):
    import os
    env = dict(os.environ, SIGNOFF_NETLIST=str(ROOT / "cells" / "gmcore.spice"),
               SIGNOFF_HEADER=str(tmp_path / "none.spice"), SIGNOFF_DIR=str(tmp_path))
    result = command(env, tmp_path)
    assert result.returncode == 1 and "no header" in result.stderr


# ---------------------------------------------------------------- obelta bench gmcore loop

def test_obelta_bench_loop_fails_a_corner_on_a_netlist_without_the_break(tmp_path, monkeypatch):
    from click.testing import CliRunner

    from obelta import bench, cli

    monkeypatch.setattr(bench, "RUN_ROOT", tmp_path / "runs")
    netlist = tmp_path / "cell.spice"
    # the schematic with YN's gates moved onto YP: YN then reaches no gate
    netlist.write_text((ROOT / "cells" / "gmcore.spice").read_text().replace("OUTN YN SN VDD", "OUTN YP SN VDD"))
    result = CliRunner().invoke(cli.main, ["bench", "gmcore", "loop", "--corner", "tt_lo", "--netlist", str(netlist),
                                           "--workers", "1", "--no-wells"])
    assert result.exit_code == 1
    assert "corner tt_lo" in result.output and "net YN of gmcore reaches no MOS gate" in result.output
    header = (tmp_path / "runs" / "gmcore" / "loop" / "tt_lo" / bench.HEADER_COPY).read_text()
    assert ".lib cornerMOShv.lib mos_tt" in header and ".param vdd=2.97" in header
    assert ".lib cornerDIO.lib dio_tt" in header


def test_command_exits_non_zero_when_the_simulation_fails(tmp_path):
    import os
    # the probe passes, but with an empty header ngspice knows no sg13_hv_pmos
    header = tmp_path / "header.spice"
    header.write_text("* no models\n.param vdd=2.97\n")
    env = dict(os.environ, SIGNOFF_NETLIST=str(CASES / "extracted_like.spice"), SIGNOFF_HEADER=str(header),
               SIGNOFF_DIR=str(tmp_path / "run"))
    result = command(env, tmp_path)
    assert result.returncode == 1 and "error:" in result.stderr
    assert "loop_dm_pm_deg" not in result.stdout


@pytest.mark.parametrize("phase, failing", [(-0.1, False), (0.1, True)])
def test_a_phase_above_zero_at_unity_is_no_margin(phase, failing):
    # the phase rises past 0 deg before |T| falls to unity, as past a right-half-plane pole
    freq = np.array([1e3, 1e4, 1e5, 1e6])
    gain = 10 ** (np.array([40, 20, -20, -40]) / 20) * np.exp(1j * np.radians([0, phase, phase, phase]))
    if failing:
        with pytest.raises(loop.LoopError, match="right-half-plane pole"):
            loop.margins(freq, gain)
    else:
        assert loop.margins(freq, gain).pm_deg == pytest.approx(179.9)
