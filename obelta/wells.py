"""The junctions of the n-wells that are not at VDD, which neither the device model nor the
kit's extraction holds.

`obelta layout` writes, beside the GDS, each such well's net, area and perimeter and the GDS's
SHA-256. A bench on an extracted netlist adds one junction per well to its copy of the netlist,
with the kit's ddnwpsub: the NWell-to-substrate junction of its isolbox, the nearest model the
kit has of a plain n-well, so that the capacitance follows the well's bias and temperature and
carries the model's fixed corner term once per well.
"""

from __future__ import annotations

import hashlib
import math
from dataclasses import dataclass
from pathlib import Path

from obelta.extracted import NetlistError, cell_lines, net_of, numbered_lines, positional
from obelta.tomlfile import read_toml

MODEL = "ddnwpsub"
# the diodes of ddnwpsub that carry its capacitance; the others model only its leakage
CAPACITORS = ("doutcaparea", "doutcapcorner")
PREFIX = "XWELL_"
SUBSTRATE = "VSS"
SUFFIX = ".wells.toml"
KEYS = {"cell", "gds", "gds_sha256", "well"}
WELL_KEYS = {"net", "area_um2", "perimeter_um"}
# ddnwpsub takes a rectangle's w and l; a perimeter this close under a square's still counts as one
SQUARE_TOLERANCE = 1e-9


class WellError(ValueError):
    pass


@dataclass(frozen=True)
class Well:
    net: str
    area_um2: float
    perimeter_um: float

    def sides(self) -> tuple[float, float]:
        """w and l in um of the rectangle with this area and perimeter."""
        half = self.perimeter_um / 2
        discriminant = half * half - 4 * self.area_um2
        if discriminant < -SQUARE_TOLERANCE * half * half:
            raise WellError(f"well at {self.net}: a perimeter of {self.perimeter_um:g} um is less than a square's"
                            f" around {self.area_um2:g} um2, so no rectangle has both")
        root = math.sqrt(max(discriminant, 0.0))
        return (half - root) / 2, (half + root) / 2


@dataclass(frozen=True)
class WellFile:
    path: Path
    cell: str
    gds: Path
    gds_sha256: str
    wells: tuple[Well, ...]


def well_path(gds: Path | str) -> Path:
    """The well file beside a GDS: build/gds/gmcore.gds has build/gds/gmcore.wells.toml."""
    gds = Path(gds)
    return gds.with_name(gds.stem + SUFFIX)


def sha256(path: Path) -> str:
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def write(cell: str, gds: Path | str, wells: list[Well]) -> Path:
    """Write the well file beside gds, after the GDS itself."""
    gds = Path(gds)
    path = well_path(gds)
    lines = [f"# written by obelta layout: the n-wells of {cell} not at VDD, for the junctions that benches add",
             f'cell = "{cell}"', f'gds = "{gds.name}"', f'gds_sha256 = "{sha256(gds)}"']
    for well in wells:
        lines += ["", "[[well]]", f'net = "{well.net}"', f"area_um2 = {well.area_um2!r}",
                  f"perimeter_um = {well.perimeter_um!r}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def _positive(entry: dict, key: str, where: str) -> float:
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
        raise WellError(f"{where}: {key} must be a positive number, not {value!r}")
    return float(value)


def read(path: Path | str) -> WellFile:
    """The well file at path; a missing or garbled file, or a well that no rectangle fits, fails."""
    path = Path(path)
    document = read_toml(path, f"well file {path}", WellError)
    unknown, missing = set(document) - KEYS, KEYS - set(document)
    if unknown or missing:
        raise WellError(f"well file {path}: unknown keys {sorted(unknown)}, missing keys {sorted(missing)}")
    for key in ("cell", "gds", "gds_sha256"):
        if not isinstance(document[key], str) or not document[key]:
            raise WellError(f"well file {path}: {key} must be a non-empty string, not {document[key]!r}")
    digest = document["gds_sha256"]
    if len(digest) != 64 or any(character not in "0123456789abcdef" for character in digest):
        raise WellError(f"well file {path}: gds_sha256 is not a SHA-256 in hex: {digest!r}")
    entries = document["well"]
    if not isinstance(entries, list) or not entries:
        raise WellError(f"well file {path}: no [[well]] entries")

    wells = []
    for index, entry in enumerate(entries):
        where = f"well file {path}, well {index}"
        if not isinstance(entry, dict) or set(entry) != WELL_KEYS:
            keys = sorted(entry) if isinstance(entry, dict) else entry
            raise WellError(f"{where}: keys {keys}, expected {sorted(WELL_KEYS)}")
        net = entry["net"]
        if not isinstance(net, str) or not net or net != net_of(net):
            raise WellError(f"{where}: net must be a net's name in capitals, not {net!r}")
        well = Well(net, _positive(entry, "area_um2", where), _positive(entry, "perimeter_um", where))
        try:
            well.sides()
        except WellError as error:
            raise WellError(f"{where}: {error}") from error
        wells.append(well)
    return WellFile(path, document["cell"], path.parent / document["gds"], digest, tuple(wells))


def check_gds(wells: WellFile) -> None:
    """The GDS beside the well file must be the one the file was written from."""
    try:
        found = sha256(wells.gds)
    except OSError as error:
        raise WellError(f"well file {wells.path}: GDS {wells.gds}: {error.strerror}") from error
    if found != wells.gds_sha256:
        raise WellError(f"well file {wells.path} was written from another build: {wells.gds} has SHA-256"
                        f" {found[:12]}..., the file records {wells.gds_sha256[:12]}...")


def _nodes(tokens: list[str], keyword: str) -> list[str]:
    """An instance's nets, or the first two nodes of any other element (a behavioural source's
    expression has spaces)."""
    if keyword.startswith("x"):
        return positional(tokens)[:-1]
    return tokens[1:3]


def junctions(text: str, cell: str) -> list[str]:
    """The names of the well junctions in the cell's subcircuit."""
    found = []
    for _, tokens, part in cell_lines(numbered_lines(text), cell):
        if part == "body" and tokens[0].upper().startswith(PREFIX):
            nodes = positional(tokens)
            if nodes and nodes[-1].lower() == MODEL:
                found.append(tokens[0])
    return found


def by_net(names: list[str]) -> dict[str, list[str]]:
    """Junction names grouped by the net of their well, XWELL_SP_0 under SP."""
    grouped: dict[str, list[str]] = {}
    for name in names:
        grouped.setdefault(name[len(PREFIX):].rsplit("_", 1)[0].upper(), []).append(name)
    return grouped


def add_junctions(text: str, where: Path | str, wells: WellFile) -> str:
    """The netlist text with one ddnwpsub per well inside the well file's cell, from a piece of
    the well's net (the one named as the net where there is one) to the substrate, VSS.

    Fails on a well file for another cell, a net that the cell doesn't hold, and a count of
    junctions in the result that differs from the file's, such as a netlist that has them already."""
    cell = wells.cell
    try:
        walked = list(cell_lines(numbered_lines(text), cell))
    except (NetlistError, ValueError) as error:
        raise WellError(f"netlist {where}: {error}") from error
    pieces: dict[str, list[str]] = {}
    end = None
    for number, tokens, part in walked:
        keyword = tokens[0].lower()
        if part == "header":
            nodes = [token for token in tokens[2:] if "=" not in token]
        elif part == "body" and not keyword.startswith("."):
            try:
                nodes = _nodes(tokens, keyword)
            except ValueError as error:
                raise WellError(f"netlist {where}, line {number}: {error}") from error
        else:
            if part == "ends":
                end = number
            continue
        for node in nodes:
            found = pieces.setdefault(net_of(node), [])
            if node not in found:
                found.append(node)

    def piece(net: str) -> str:
        if net not in pieces:
            raise WellError(f"netlist {where}: no net {net} in {cell} for the well junction")
        named = [node for node in pieces[net] if node.upper() == net]
        return (named or pieces[net])[0]

    ground = piece(SUBSTRATE)
    added = ["* n-well junctions of the layout, added by obelta from " + wells.path.name]
    counts: dict[str, int] = {}
    for well in wells.wells:
        index = counts.get(well.net, 0)
        counts[well.net] = index + 1
        w, l = well.sides()
        added.append(f"{PREFIX}{well.net}_{index} {piece(well.net)} {ground} {MODEL} w={w:.6g}u l={l:.6g}u")

    lines = text.splitlines()
    result = "\n".join(lines[:end - 1] + added + lines[end - 1:]) + "\n"
    count = len(junctions(result, cell))
    if count != len(wells.wells):
        raise WellError(f"netlist {where}: {cell} holds {count} well junctions after adding, the well file"
                        f" {wells.path} lists {len(wells.wells)}")
    return result


def apply(text: str, where: Path | str, path: Path | str) -> str:
    """Read the well file at path, check it against its GDS and add its junctions to the text."""
    wells = read(path)
    check_gds(wells)
    return add_junctions(text, where, wells)
