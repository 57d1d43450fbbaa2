"""The obelta command line."""

import contextlib
import os
import sys

import click

from obelta import kit
from obelta.netlist import CellError
from obelta.tomlfile import read_toml

UNBUILT = {
    "size": "unbuilt:gmcell:size/tpe",
    "yield": "unbuilt:gmcell:yield",
    "views": "unbuilt:gmcell:view/symbol",
}


def echo(text: str) -> None:
    """click.echo that lets the reader go early, as `| head` does, and carries on."""
    try:
        click.echo(text)
    except BrokenPipeError:
        # The rest of the output goes nowhere, so that the command still ends as it would
        # have, and Python's flush at exit finds no closed pipe.
        devnull = os.open(os.devnull, os.O_WRONLY)
        os.dup2(devnull, sys.stdout.fileno())
        os.close(devnull)


@contextlib.contextmanager
def one_line_errors():
    """Our errors of input as click's one-line error, without a traceback."""
    from obelta.benchbase import BenchError

    try:
        yield
    except (CellError, BenchError, kit.KitError) as error:
        raise click.ClickException(str(error)) from error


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
@click.option("--sizing", metavar="PATH", help="sizing file (default designs/gmcell/sizing.toml)")
def layout(cell: str, sizing: str | None) -> None:
    """Write cells/CELL.spice and build/gds/CELL.gds from the sizing."""
    from obelta import layout as builder

    with one_line_errors():
        kit.root()
        gds = builder.build(cell, sizing_path=sizing)
    echo(str(gds))


@main.command()
@click.argument("cell")
@click.option("--sizing", metavar="PATH", help="sizing file (default designs/gmcell/sizing.toml)")
def netlist(cell: str, sizing: str | None) -> None:
    """Write the schematic netlist cells/CELL.spice from the sizing."""
    from obelta import netlist as cells

    with one_line_errors():
        path = cells.write_netlist(cell, sizing)
    echo(str(path))


@main.command()
@click.argument("name")
def signoff(name: str) -> None:
    """Replace this process with `signoff run signoff/NAME.toml`."""
    path = f"signoff/{name}.toml"
    read_toml(path, f"configuration {path}", click.ClickException)
    os.execvp("signoff", ["signoff", "run", path])


@main.command()
@click.argument("cell")
@click.argument("bench")
@click.option("--corner", "corner_names", metavar="NAME", multiple=True, help="run at this corner only (repeatable)")
@click.option("--crossings", is_flag=True, help="run at the crossings instead of the locked corners")
@click.option("--netlist", metavar="PATH", help="cell netlist (default cells/CELL.spice)")
@click.option("--csv", "csv_path", metavar="PATH", type=click.Path(dir_okay=False, writable=True), help="write the figures as CSV")
@click.option("--workers", metavar="N", type=click.IntRange(min=1), default=4, show_default=True, help="ngspice runs at once")
@click.option("--sizing", metavar="PATH", help="sizing file (default designs/gmcell/sizing.toml)")
@click.option("--wells", "well_path", metavar="PATH",
              help="add the junctions of this well file (default on an extracted netlist: build/gds/CELL.wells.toml)")
@click.option("--no-wells", is_flag=True, help="run an extracted netlist without the well junctions")
def bench(cell: str, bench: str, corner_names: tuple[str, ...], crossings: bool, netlist: str | None,
          csv_path: str | None, workers: int, sizing: str | None, well_path: str | None, no_wells: bool) -> None:
    """Run BENCH of CELL at the locked corners, the named ones or the crossings.

    gmcore's benches are ac and loop, the gm cell's (gmcell) dc, cm, startup, supply and ring. On
    gmcore a netlist other than cells/gmcore.spice is taken as extracted, and the junctions of the
    layout's n-wells, which the extraction leaves out, are added to it."""
    from obelta import bench as benches

    with one_line_errors():
        benches.bench_template(cell, bench)
        corners = benches.select_corners(cell, list(corner_names), crossings)
        kit.root()
        well_file = benches.well_file(cell, netlist, well_path, no_wells)
        expected, devices, results = benches.run_bench(
            cell, bench, corners, netlist=netlist, sizing_path=sizing, workers=workers,
            progress=benches.RunProgress(), well_file=well_file)

    echo(benches.table(results, devices, bench))
    if csv_path:
        try:
            benches.write_csv(csv_path, results, expected)
        except OSError as error:
            raise click.ClickException(f"cannot write {csv_path}: {error.strerror}") from error
    for result in results:
        for note in result.notes:
            click.echo(f"note: corner {result.corner.name}: {note}", err=True)
    failed = [result for result in results if result.error]
    for result in failed:
        click.echo(f"error: corner {result.corner.name}: {result.error}", err=True)
    if failed:
        sys.exit(1)
