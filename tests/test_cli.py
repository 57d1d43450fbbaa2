"""The obelta command line."""

import os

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
