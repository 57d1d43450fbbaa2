"""The obelta command line."""

import os
import sys

import click

UNBUILT = {
    "size": "unbuilt:gmcell:size/tpe",
    "yield": "unbuilt:gmcell:yield",
    "views": "unbuilt:gmcell:view/symbol",
}


def _not_built(command: str) -> None:
    click.echo(f"obelta {command}: not built yet (signoff/pending, {UNBUILT[command]})", err=True)
    sys.exit(2)


@click.group()
def main() -> None:
    """Size, lay out and sign off analog blocks on IHP SG13G2."""


@main.command(context_settings={"ignore_unknown_options": True, "allow_extra_args": True})
@click.argument("cell")
def size(cell: str) -> None:
    """Search the sizing of CELL (not built yet)."""
    _not_built("size")


@main.command(name="yield", context_settings={"ignore_unknown_options": True, "allow_extra_args": True})
@click.argument("cell")
def yield_(cell: str) -> None:
    """Run the mismatch benches of CELL (not built yet)."""
    _not_built("yield")


@main.command(context_settings={"ignore_unknown_options": True, "allow_extra_args": True})
@click.argument("cell")
def views(cell: str) -> None:
    """Write the views of CELL (not built yet)."""
    _not_built("views")


@main.command()
@click.argument("cell")
@click.option("--sizing", type=click.Path(exists=True, dir_okay=False), help="sizing file (default designs/gmcell/sizing.toml)")
def layout(cell: str, sizing: str | None) -> None:
    """Write cells/CELL.spice and build/gds/CELL.gds from the sizing."""
    from obelta import layout as builder

    click.echo(builder.build(cell, sizing_path=sizing))


@main.command()
@click.argument("name")
def signoff(name: str) -> None:
    """Replace this process with `signoff run signoff/NAME.toml`."""
    os.execvp("signoff", ["signoff", "run", f"signoff/{name}.toml"])
