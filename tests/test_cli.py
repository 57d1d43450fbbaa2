"""The obelta command line."""

import os
import re
import subprocess
import sys

import pytest
from click.testing import CliRunner

from obelta import cli, netlist


@pytest.mark.parametrize("command", ["size", "yield", "views"])
def test_unbuilt_commands_exit_2(command):
    result = CliRunner().invoke(cli.main, [command, "gmcell"])
    assert result.exit_code == 2
    assert "not built yet" in result.output
    assert "unbuilt:gmcell:" in result.output


def test_unbuilt_rows_are_pending():
    pending = netlist.ROOT / "signoff/pending"
    keys = [line.split()[0] for line in pending.read_text().splitlines() if line.strip()]
    for row in cli.UNBUILT.values():
        assert row in keys


def test_signoff_replaces_itself(monkeypatch):
    calls = []
    monkeypatch.setattr(os, "execvp", lambda program, arguments: calls.append((program, arguments)))
    result = CliRunner().invoke(cli.main, ["signoff", "gmcell"])
    assert result.exit_code == 0
    assert calls == [("signoff", ["signoff", "run", "signoff/gmcell.toml"])]
    assert result.output == ""


def test_layout_needs_a_cell():
    result = CliRunner().invoke(cli.main, ["layout"])
    assert result.exit_code == 2


# bad input

SIZING = netlist.DEFAULT_SIZING


def sizing_file(tmp_path, edit):
    path = tmp_path / "sizing.toml"
    path.write_text(edit(SIZING.read_text()))
    return str(path)


def drop_table(text, name):
    return re.sub(rf"\[{re.escape(name)}\]\n(?:[^\[\n].*\n|\n)*", "", text)


@pytest.mark.parametrize("edit, message", [
    (lambda text: "[core\nreference_ua = 10\n", "not valid TOML"),
    (lambda text: drop_table(text, "mos.MA1"), "no [mos.MA1] table, which gmcore needs"),
    (lambda text: drop_table(text, "res.RZ"), "no [res.RZ] table, which gmcore needs"),
    (lambda text: re.sub(r"\[cap\.(\w+)\]", r"[capacitor.\1]", text), "no [cap] tables"),
    (lambda text: text.replace("w_um = 9.92", "w_um = -9.92", 1), "[mos.MA]: w_um must be a positive number"),
    (lambda text: text.replace("w_um = 9.92", "w_um = inf", 1), "[mos.MA]: w_um must be a positive number"),
    (lambda text: re.sub(r"(\[res\.R\][^\[]*)segments = \d+", r"\g<1>segments = 2.5", text), "[res.R]: segments must be a whole number"),
    (lambda text: re.sub(r"(\[mos\.MA\][^\[]*fingers = )\d+", r"\g<1>3", text), "[mos.MA]: fingers must be even"),
])
def test_layout_with_a_bad_sizing_is_one_line(tmp_path, edit, message, one_line_error):
    path = sizing_file(tmp_path, edit)
    one_line_error(CliRunner().invoke(cli.main, ["layout", "gmcore", "--sizing", path]), f"sizing {path}")
    one_line_error(CliRunner().invoke(cli.main, ["layout", "gmcore", "--sizing", path]), message)


@pytest.mark.parametrize("make, message", [
    (lambda path: None, "No such file or directory"),
    (lambda path: path.mkdir(), "Is a directory"),
    (lambda path: path.write_bytes(b"\xff\xfe[mos]\n"), "not UTF-8 text"),
])
def test_layout_with_an_unreadable_sizing_is_one_line(tmp_path, make, message, one_line_error):
    path = tmp_path / "sizing.toml"
    make(path)
    one_line_error(CliRunner().invoke(cli.main, ["layout", "gmcore", "--sizing", str(path)]), message)


def test_layout_of_an_unknown_cell_is_one_line(one_line_error):
    one_line_error(CliRunner().invoke(cli.main, ["layout", "nosuchcell"]), "unknown cell 'nosuchcell'")


@pytest.mark.parametrize("command", [["layout", "gmcore"], ["bench", "gmcore", "ac", "--corner", "tt_lo"]])
@pytest.mark.parametrize("root, message", [
    (None, "PDK_ROOT is not set"),
    ("nokit", "no ihp-sg13g2 kit under PDK_ROOT="),
])
def test_a_missing_kit_is_one_line(command, root, message, tmp_path, monkeypatch, one_line_error):
    if root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / root))
    one_line_error(CliRunner().invoke(cli.main, command), message)


@pytest.mark.parametrize("text, message", [
    (None, "No such file or directory"),
    ("include = [\n", "not valid TOML"),
])
def test_signoff_of_a_bad_configuration_is_one_line(text, message, tmp_path, monkeypatch, one_line_error):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    if text is not None:
        (tmp_path / "signoff/broken.toml").write_text(text)
    monkeypatch.setattr(os, "execvp", lambda program, arguments: pytest.fail("signoff was started"))
    one_line_error(CliRunner().invoke(cli.main, ["signoff", "broken"]), f"signoff/broken.toml: {message}")


def test_module_layout_is_the_command(tmp_path):
    result = subprocess.run([sys.executable, "-m", "obelta.layout", "nosuchcell"], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.strip().splitlines() == ["Error: unknown cell 'nosuchcell', known cells ['gmcell', 'gmcore']"]


# output into a pipe that the reader has closed, as `| head` leaves it

def test_a_closed_reader_does_not_fail_the_command():
    program = "from obelta.cli import echo\nfor line in range(3):\n    echo('x' * 100000)\nraise SystemExit(0)\n"
    reader, writer = os.pipe()
    os.close(reader)
    result = subprocess.run([sys.executable, "-c", program], stdout=writer, stderr=subprocess.PIPE, text=True)
    os.close(writer)
    assert result.returncode == 0
    assert result.stderr == ""
