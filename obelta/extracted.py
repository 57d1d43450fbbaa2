"""Capacitance per net in an extracted netlist.

Magic splits a net into pieces: NET itself and NET__<suffix> (a label's or a node's piece), in
either case. The capacitance on a net is the sum over every capacitor element (C...) with a
terminal on one of its pieces: a coupling capacitor between two nets counts on both, a
capacitor to ground counts on its net, and one with both ends on the net counts once. Device
instances (X... cap_cmim) are not wiring and are not counted.

    python3 -m obelta.extracted build/extracted/gmcore.spice SP SN XP XN
"""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?:(meg|[tgkmunpfa])(f?))?", re.IGNORECASE)


def value(text: str) -> float:
    """A SPICE number: 8.57e-16, 1.5f, 2.2pF (a scale, then at most an F)."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    number, scale, _ = match.groups()
    return float(number) * (SCALES[scale.lower()] if scale else 1.0)


def numbered_lines(text: str) -> list[tuple[int, str]]:
    """The netlist's logical lines with their first line numbers, continuations joined and
    comments dropped; a continuation with nothing before it fails."""
    joined: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"line {number}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {line[1:].strip()}")
        else:
            joined.append((number, line))
    return joined


def positional(tokens: list[str]) -> list[str]:
    """The words of an element line before its first name=value, less the element's name: its
    nodes and, for a subcircuit instance, the subcircuit last. A bare word after a parameter
    fails."""
    found = []
    for index, token in enumerate(tokens[1:], start=1):
        if "=" in token:
            if any("=" not in rest for rest in tokens[index:]):
                raise ValueError(f"garbled parameters: {' '.join(tokens)!r}")
            break
        found.append(token)
    return found


class NetlistError(ValueError):
    pass


def cell_lines(numbered: list[tuple[int, str]], cell: str):
    """Each logical line as (number, words, part): part is "header" for the .subckt line of
    cell, "body" inside it, "ends" for its .ends and "outside" elsewhere. A subcircuit inside
    cell, cell given twice, no cell or no .ends raises NetlistError once the lines are read."""
    inside = found = False
    for number, line in numbered:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if inside:
                raise NetlistError(f"line {number}: subcircuit inside {cell}, only one level is read")
            if len(tokens) > 1 and tokens[1].lower() == cell.lower():
                if found:
                    raise NetlistError(f"line {number}: subcircuit {cell} given twice")
                inside = found = True
                yield number, tokens, "header"
                continue
        elif keyword == ".ends" and inside:
            inside = False
            yield number, tokens, "ends"
            continue
        yield number, tokens, "body" if inside else "outside"
    if not found:
        raise NetlistError(f"no subcircuit {cell}")
    if inside:
        raise NetlistError(f"subcircuit {cell} has no .ends")


@dataclass(frozen=True)
class Instance:
    """A subcircuit instance of a cell's body: its line, name (lower case), subcircuit (lower
    case), nets (the net of each node) and parameters."""
    number: int
    line: str
    name: str
    model: str
    nets: tuple[str, ...]
    params: dict[str, str]


def instances(text: str, cell: str) -> list[Instance]:
    """Every subcircuit instance (X...) of cell's body. A bare MOS element, a garbled parameter
    list, an instance without nets or subcircuit, and the failures of cell_lines raise
    NetlistError, the line's failures as "line N: ..."."""
    try:
        numbered = numbered_lines(text)
    except ValueError as error:
        raise NetlistError(str(error)) from error
    found = []
    for number, tokens, part in cell_lines(numbered, cell):
        if part != "body":
            continue
        line = " ".join(tokens)
        keyword = tokens[0].lower()
        if keyword.startswith("m"):
            raise NetlistError(f"line {number}: bare MOS {tokens[0]}, expected the kit's subcircuits: {line!r}")
        if not keyword.startswith("x"):
            continue
        try:
            nodes = positional(tokens)
        except ValueError as error:
            raise NetlistError(f"line {number}: {error}") from error
        if len(nodes) < 2:
            raise NetlistError(f"line {number}: instance without nets or model: {line!r}")
        params = dict(token.split("=", 1) for token in tokens[len(nodes) + 1:])
        found.append(Instance(number, line, keyword, nodes[-1].lower(), tuple(net_of(n) for n in nodes[:-1]), params))
    return found


def lines(text: str) -> list[str]:
    return [line for _, line in numbered_lines(text)]


def net_of(node: str) -> str:
    """The net that a node is a piece of, in capitals."""
    return node.split("__", 1)[0].upper()


def capacitors(text: str) -> list[tuple[str, str, str, float]]:
    """Every capacitor element as (name, node, node, farads); an unreadable one fails."""
    found = []
    for line in lines(text):
        if line[0] not in "cC":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError(f"capacitor line not understood: {line!r}")
        try:
            farads = value(fields[3])
        except ValueError as error:
            raise ValueError(f"capacitor line not understood: {line!r}") from error
        found.append((fields[0], fields[1], fields[2], farads))
    return found


def nodes(text: str) -> set[str]:
    """Every node named on an element or a subcircuit line (a crude but sufficient reading)."""
    seen: set[str] = set()
    for line in lines(text):
        fields = line.split()
        head = fields[0].lower()
        if head.startswith("."):
            if head == ".subckt":
                seen.update(fields[2:])
            continue
        for word in fields[1:]:
            if "=" in word:
                break
            seen.add(word)
    return seen


def piece_of(node: str, net: str) -> bool:
    return net_of(node) == net.upper()


def net_capacitance(netlist: Path | str, net: str) -> float:
    """The capacitance in farads on net (all its pieces) in the extracted netlist at path netlist
    (or in the text itself, given a string with newlines). A net with no piece fails."""
    text = netlist if isinstance(netlist, str) and "\n" in netlist else Path(netlist).read_text()
    if not any(piece_of(node, net) for node in nodes(text)):
        raise KeyError(f"no net {net} in the extracted netlist")
    return sum(farads for _, a, b, farads in capacitors(text) if piece_of(a, net) or piece_of(b, net))


def main(argv: list[str]) -> int:
    if len(argv) < 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    path, nets = argv[0], argv[1:]
    for net in nets:
        print(f"{net}\t{net_capacitance(path, net) * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
