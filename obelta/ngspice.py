"""Render ngspice decks from Jinja2 templates, run them in batch mode and read their figures.

A figure is a line `name = value`, as `print`, `echo` and `.meas` write them. Reading is strict:
an error line from ngspice, a non-zero exit, a missing, repeated or unparsed figure or a value
that is not finite raises NgspiceError naming the deck.
"""

from __future__ import annotations

import math
import os
import re
import subprocess
from pathlib import Path

import jinja2
import numpy as np

from obelta import kit

KIT = kit.NAME
TEMPLATES = Path(__file__).resolve().parent / "templates"

IDENTIFIER = re.compile(r"^\s*([A-Za-z_]\w*)")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)((?:\s+[A-Za-z_]\w*\s*=\s*\S+)*)\s*$")

# Phrases of ngspice's error output, taken from runs with an unknown model or subcircuit, a
# syntax error, a missing library or section, a failed measurement, a failed operating point
# and an unknown vector. A singular matrix is judged apart (floating_nodes).
ERROR_PATTERNS = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"\berror\b",
        r"\bfatal\b",
        r"\bcould ?n[o']t\b",
        r"\bcan[no']*t (find|open|evaluate)",
        r"\bnot found\b",
        r"\bfailed\b",
        r"\baborted\b",
        r"\binterrupted\b",
        r"timestep too small",
        r"no simulations run",
        r"\bunknown (subckt|parameter|model|device)",
        r"is not available or has zero length",
        r"\bignored\b",
    )
]
# Node listings that ngspice prints in a transient's initial solution and after a failed
# operating point: their rows are `node value`, and a node may share a figure's name.
NODE_LISTING = re.compile(r"^\s*(Initial Transient Solution|Last Node Voltages)\s*$")
NODE_HEADER = re.compile(r"^\s*Node\s+\S")
# Homotopy steps that ngspice tries in turn on a hard operating point: the failure of one is
# not the failure of the analysis, which ngspice reports on its own if every step fails.
STEPPING_NOTES = re.compile(r"^\s*Warning: (Dynamic gmin|True gmin|source) stepping failed\s*$")
# ngspice warns of a singular matrix whenever a first guess leaves a node undriven, such as a
# node of the kit's rppd, and gmin stepping then solves the circuit. Stepping completes only
# when its last step, without the added conductances, solves, which a node with no DC path
# never lets happen, so a singular node that no completed stepping follows is floating.
SINGULAR = re.compile(r"singular matrix:\s+check nodes? (\S+)(?: and (\S+))?")
STEPPING_DONE = re.compile(r"^\s*Note: (Dynamic gmin|True gmin|spice3 gmin|Source) stepping completed\s*$",
                           re.IGNORECASE)


class NgspiceError(RuntimeError):
    pass


def spiceinit_path() -> Path:
    try:
        return kit.spiceinit()
    except kit.KitError as error:
        raise NgspiceError(f"the kit's .spiceinit cannot be found: {error}") from error


def _template(template: str | Path) -> jinja2.Template:
    search = [str(TEMPLATES)]
    if isinstance(template, Path) or "\n" not in template:
        path = Path(template)
        if not path.is_file() and (TEMPLATES / path).is_file():
            path = TEMPLATES / path
        if not path.is_file():
            raise FileNotFoundError(f"no template {template}")
        search.insert(0, str(path.parent))
        source = path.read_text()
    else:
        source = template
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(search),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    return environment.from_string(source)


def render_text(template: str | Path, context: dict) -> str:
    return _template(template).render(**context)


def render(template: str | Path, context: dict, run_dir: Path, name: str = "deck.sp") -> Path:
    """Write the deck and a copy of the kit's .spiceinit into run_dir.

    template is a Path, a file name (found as given or in obelta/templates) or, when it holds a
    newline, the template text itself.
    """
    text = render_text(template, context)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / name
    deck.write_text(text)

    # ngspice's OpenMP device loading otherwise starts a thread per core
    spiceinit = spiceinit_path().read_text()
    (run_dir / ".spiceinit").write_text(spiceinit.rstrip("\n") + "\n\nset num_threads=1\n")
    return deck


def run(deck: Path, expected: list[str] | None = None) -> dict[str, float]:
    deck = Path(deck).resolve()
    if not deck.is_file():
        raise NgspiceError(f"{deck}: no such deck")
    if not (deck.parent / ".spiceinit").is_file():
        raise NgspiceError(f"{deck}: no .spiceinit beside the deck, render() writes one")

    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    log = deck.parent / "run.log"
    # The kit's OSDI models write to stdout while ngspice warns on stderr, and one file for
    # both splices their lines, so the streams are kept apart and read one after the other.
    errors = deck.parent / "run.err"
    with open(log, "w") as stream, open(errors, "w") as error_stream:
        try:
            result = subprocess.run(
                ["ngspice", "-b", deck.name],
                cwd=deck.parent,
                env=environment,
                stdin=subprocess.DEVNULL,
                stdout=stream,
                stderr=error_stream,
            )
        except FileNotFoundError as error:
            raise NgspiceError(f"{deck}: ngspice not found: {error}") from error
    text = log.read_text(errors="replace").rstrip("\n") + "\n" + errors.read_text(errors="replace")

    if result.returncode != 0:
        lines = error_lines(text) or text.strip().splitlines()[-1:] or ["(no output)"]
        raise NgspiceError(f"{deck}: ngspice exited with status {result.returncode}: {lines[0].strip()} (log {log})")
    return parse(text, deck, expected)


def _own_lines(text: str) -> list[str]:
    """Lines of the log less the rows of ngspice's node listings."""
    lines = []
    state = None
    for line in text.splitlines():
        if NODE_LISTING.match(line):
            state = "title"
            continue
        if state == "title":
            if NODE_HEADER.match(line):
                state = "rows"
                continue
            if not line.strip() or set(line.strip()) == {"-"}:
                continue
            state = None
        elif state == "rows":
            if line.strip():
                continue
            state = None
        lines.append(line)
    return lines


def error_lines(text: str) -> list[str]:
    found = []
    for line in _own_lines(text):
        if FIGURE.match(line) or STEPPING_NOTES.match(line):
            continue
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            found.append(line)
    return found


def floating_nodes(text: str) -> list[str]:
    """Nodes of singular-matrix warnings that no completed gmin or source stepping followed."""
    pending: list[str] = []
    for line in _own_lines(text):
        if STEPPING_DONE.match(line):
            pending = []
            continue
        match = SINGULAR.search(line)
        if match:
            pending += [node for node in match.groups() if node and node not in pending]
    return pending


def _value(match: re.Match) -> float | None:
    try:
        return float(match.group(2))
    except ValueError:
        return None


def parse(text: str, deck: Path | str, expected: list[str] | None = None) -> dict[str, float]:
    """Figures of an ngspice log; with expected, exactly those names and each one required."""
    wanted = set(expected) if expected is not None else None
    figures: dict[str, float] = {}

    for line in _own_lines(text):
        leading = IDENTIFIER.match(line)
        if leading is None:
            continue
        name = leading.group(1)
        if wanted is not None and name not in wanted:
            continue
        match = FIGURE.match(line)
        value = _value(match) if match else None
        if value is None:
            if wanted is None:
                continue
            raise NgspiceError(f"{deck}: figure {name} does not parse: {line.strip()!r}")
        if not math.isfinite(value):
            raise NgspiceError(f"{deck}: figure {name} is not finite: {line.strip()!r}")
        if name in figures and figures[name] != value:
            raise NgspiceError(f"{deck}: figure {name} printed twice with different values: {figures[name]!r} and {line.strip()!r}")
        figures[name] = value

    errors = error_lines(text)
    if errors:
        raise NgspiceError(f"{deck}: ngspice error: {errors[0].strip()!r}")
    floating = floating_nodes(text)
    if floating:
        raise NgspiceError(f"{deck}: floating node {', '.join(floating)}: the matrix stayed singular there,"
                           " so the node has no DC path")

    if wanted is not None:
        missing = [name for name in expected if name not in figures]
        if missing:
            raise NgspiceError(f"{deck}: figures missing from the output: {missing}")
    return figures


def record_rows(path: Path | str, lines: list[tuple[int, list[str]]], width: int, error: type[Exception],
                least: int = 2) -> np.ndarray:
    """The numbers of a wrdata record's rows, given as (line number, fields), as an array of
    width columns. A row of another width, a field that is not a finite number or fewer than
    least rows raises error naming the record and the line."""
    rows = []
    for number, fields in lines:
        shown = " ".join(fields)
        if len(fields) != width:
            raise error(f"record {path}, line {number}: {len(fields)} columns, expected {width}: {shown!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError as failure:
            raise error(f"record {path}, line {number}: not a number: {shown!r}") from failure
        if not all(math.isfinite(value) for value in values):
            raise error(f"record {path}, line {number}: a value is not finite: {shown!r}")
        rows.append(values)
    if len(rows) < least:
        raise error(f"record {path}: {len(rows)} rows, at least {least} are needed")
    return np.array(rows)


def worst(values: dict[str, float], sense: str) -> tuple[str, float]:
    """The key with the greatest value for sense "max", the least for "min"."""
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")
    if not values:
        raise ValueError("worst() of no values")
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            raise ValueError(f"worst(): value of {key} is {value!r}, not a number")
    pick = max if sense == "max" else min
    key = pick(values, key=values.__getitem__)
    return key, values[key]
