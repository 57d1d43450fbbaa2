"""The local-loop bench of gmcore: the loops of the supertransistor halves broken at the gates
of MA1 and MA1P and measured by Tian's double injection.

signoff runs it as a command bench, `python3 -m obelta.loop` (`--cell gmcell` on the whole
cell, whose core instance then calls the probed core), once per corner: it reads the
cell netlist at $SIGNOFF_NETLIST (schematic or extracted), adds the junctions of the layout's
n-wells where it is given a well file, writes a copy in which every MOS gate on a piece of YP or
YN moves onto a net of its own brought out as a port (probe), runs
benches/gmcell/loop.sp.j2 with $SIGNOFF_HEADER in $SIGNOFF_DIR, and prints for the differential
(dm) and common-mode (cm) loop the unity-gain frequency, the phase margin and, where the phase
reaches -180 degrees in the sweep, the gain margin. `obelta bench gmcore loop` runs the same
code with a header of its own.

The loop gain follows from two runs per mode (Tian et al., "Striving for small-signal
stability", IEEE Circuits and Devices Magazine, 2001; Middlebrook's general form). At a break
from the driving side B to the gates A, a voltage source in series gives Tv = -vb/va, and a
current injected into B, of which ia flows on into A, gives Ti = (1 - ia)/ia; the loop gain is
T = (Tv Ti - 1)/(Tv + Ti + 2), written below without a division by ia. T is positive at low
frequency for negative feedback, and the phase margin is 180 degrees plus its phase where |T|
crosses 1.
"""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from obelta import ngspice, wells
from obelta.benchbase import MOS_MODELS, bias_context, command
from obelta.corners import project_root
from obelta.extracted import NetlistError, cell_lines, net_of, numbered_lines, positional

CELL = "gmcore"
NETS = ("YP", "YN")
GATE_SUFFIX = "_LOOP_GATE"
TEMPLATE = "benches/gmcell/loop.sp.j2"
MODES = ("dm", "cm")
RECORD = "{mode}_record.txt"
PROBED_COPY = "cell_loop.spice"
F_START, F_STOP, POINTS_PER_DECADE = 1e3, 10e9, 40
TUNE_FIGURES = ["tune_clamped", "vtune_v", "gm_tuned_us"]
# Past 90 degrees at the lowest frequency the loop is not one of negative feedback there, and a
# phase margin read from it would mean nothing.
START_PHASE_LIMIT_DEG = 90.0


class LoopError(ValueError):
    pass


def figure_names() -> list[str]:
    names = list(TUNE_FIGURES)
    for mode in MODES:
        names += [f"loop_{mode}_fu_mhz", f"loop_{mode}_pm_deg", f"loop_{mode}_gm_db", f"loop_{mode}_f180_mhz"]
    return names


# ---------------------------------------------------------------- the probed copy

@dataclass(frozen=True)
class Probe:
    text: str
    subckt: str
    drive: dict[str, str]     # net -> the piece of the net that drives the break
    gate: dict[str, str]      # net -> the new gate net
    moved: dict[str, list[str]]  # net -> instances whose gate moved


def probe(text: str, cell: str = CELL, nets: tuple[str, ...] = NETS) -> Probe:
    """A copy of the netlist in which the subcircuit cell becomes cell_loop, every MOS gate on a
    piece of a net in nets moves onto NET_LOOP_GATE, and the subcircuit gains the ports
    DRIVE GATE for each net in turn: DRIVE is the piece the first moved gate sat on.

    Fails on a missing cell, a net with no piece in it, a net that reaches no gate, or a line
    it cannot read."""
    try:
        lines = numbered_lines(text)
    except ValueError as error:
        raise LoopError(f"netlist: {error}") from error

    wanted = [net.upper() for net in nets]
    subckt = f"{cell}_loop"
    try:
        walked = list(cell_lines(lines, cell))
    except NetlistError as error:
        raise LoopError(f"netlist: {error}") from error
    out: list[str] = []
    header_index = 0
    seen: set[str] = set()
    drive: dict[str, str] = {}
    moved: dict[str, list[str]] = {net: [] for net in wanted}
    gate = {net: f"{net}{GATE_SUFFIX}" for net in wanted}

    for number, tokens, part in walked:
        keyword = tokens[0].lower()
        where = f"netlist line {number}"
        if part == "header":
            header_index = len(out)
            seen.update(net_of(token) for token in tokens[2:] if "=" not in token)
            tokens[1] = subckt
        elif part == "body" and not keyword.startswith("."):
            if keyword.startswith("m"):
                raise LoopError(f"{where}: bare MOS {tokens[0]}, expected the kit's subcircuits: {' '.join(tokens)!r}")
            try:
                nodes = positional(tokens)
            except ValueError as error:
                raise LoopError(f"{where}: {error}") from error
            seen.update(net_of(token) for token in (nodes[:-1] if keyword.startswith("x") else nodes))
            if keyword.startswith("x"):
                if len(nodes) < 2:
                    raise LoopError(f"{where}: instance without nets or model: {' '.join(tokens)!r}")
                model = nodes[-1].lower()
                if model in MOS_MODELS:
                    if len(nodes) != 5:
                        raise LoopError(f"{where}: {model} needs four nets, not {len(nodes) - 1}: {' '.join(tokens)!r}")
                    net = net_of(nodes[1])
                    if net in wanted:
                        drive.setdefault(net, nodes[1])
                        moved[net].append(tokens[0])
                        tokens[2] = gate[net]
        out.append(" ".join(tokens))

    for net in wanted:
        if net not in seen:
            raise LoopError(f"netlist: no net {net} in {cell}")
        if not moved[net]:
            raise LoopError(f"netlist: net {net} of {cell} reaches no MOS gate")
        if gate[net] in seen:
            raise LoopError(f"netlist: {cell} already has a net {gate[net]}")
    ports = [token for net in wanted for token in (drive[net], gate[net])]
    out[header_index] = f"{out[header_index]} {' '.join(ports)}"
    return Probe("\n".join(out) + "\n", subckt, drive, gate, moved)


def nest(probed: Probe, outer: str, inner: str = CELL) -> Probe:
    """The probed core inside the whole cell: outer becomes outer_loop, its one instance of inner
    calls the probed subcircuit, and the probe's ports come out through outer's ports in the
    same order. Fails where outer is missing or holds no instance of inner or more than one."""
    try:
        walked = list(cell_lines(numbered_lines(probed.text), outer))
    except (ValueError, NetlistError) as error:
        raise LoopError(f"netlist: {error}") from error
    ports = [token for net in probed.drive for token in (probed.drive[net], probed.gate[net])]
    subckt = f"{outer}_loop"
    out: list[str] = []
    found = []
    for number, tokens, part in walked:
        if part == "header":
            tokens[1] = subckt
            tokens += ports
        elif part == "body" and tokens[0].lower().startswith("x"):
            try:
                nodes = positional(tokens)
            except ValueError as error:
                raise LoopError(f"netlist line {number}: {error}") from error
            if nodes and nodes[-1].lower() == inner.lower():
                found.append(tokens[0])
                at = len(nodes)
                tokens[at:at + 1] = [*ports, probed.subckt]
        out.append(" ".join(tokens))
    if len(found) != 1:
        raise LoopError(f"netlist: {outer} holds {len(found)} instances of {inner}, not one")
    return Probe("\n".join(out) + "\n", subckt, probed.drive, probed.gate, probed.moved)


# ---------------------------------------------------------------- loop gain and margins

def loop_gain(va: np.ndarray, vb: np.ndarray, ia: np.ndarray) -> np.ndarray:
    """Tian's T from the voltage run (va, vb) and the current run (ia, per unit injected)."""
    va, vb, ia = (np.asarray(x, dtype=complex) for x in (va, vb, ia))
    denominator = va * (1 + ia) - vb * ia
    if np.any(denominator == 0):
        raise LoopError("the loop gain is undefined where va (1 + ia) = vb ia")
    return (-vb * (1 - ia) - ia * va) / denominator


@dataclass(frozen=True)
class Margins:
    fu_hz: float
    pm_deg: float
    f180_hz: float | None
    gm_db: float | None


def _crossing(x0: float, x1: float, level: float) -> float:
    return (x0 - level) / (x0 - x1)


def margins(freq, gain) -> Margins:
    """Unity-gain frequency, phase margin and gain margin of the loop gain over freq.

    Every crossing of |T| = 1 is found by interpolation in log f; the phase margin is the least
    over them, and fu is that crossing's frequency. The gain margin is -|T| in dB at the first
    crossing of -180 degrees by the unwrapped phase, or None if the phase stays above it.
    A loop that never crosses unity, or stays above it to the last point, fails, as does one
    whose phase at the first point is beyond 90 degrees or above 0 degrees at a unity crossing,
    and any unreadable input."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape:
        raise LoopError("frequency and loop gain differ in shape")
    if len(freq) < 2:
        raise LoopError(f"the loop gain has {len(freq)} points, at least 2 are needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise LoopError("the loop gain holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise LoopError("the frequencies are not positive and rising")
    if np.any(gain == 0):
        raise LoopError("the loop gain is zero at a point")

    log_f = np.log10(freq)
    db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > START_PHASE_LIMIT_DEG:
        raise LoopError(f"the loop gain's phase at {freq[0]:.4g} Hz is {phase[0]:.1f} deg, not a negative-feedback loop there")

    crossings = []
    for index in range(len(freq) - 1):
        if (db[index] >= 0) != (db[index + 1] >= 0):
            t = _crossing(db[index], db[index + 1], 0.0)
            f = 10 ** (log_f[index] + t * (log_f[index + 1] - log_f[index]))
            crossings.append((180.0 + phase[index] + t * (phase[index + 1] - phase[index]), f))
    if not crossings:
        if db.max() < 0:
            raise LoopError(f"the loop gain never reaches unity, at most {db.max():.2f} dB")
        raise LoopError(f"the loop gain stays above unity up to {freq[-1]:.4g} Hz, at least {db.min():.2f} dB")
    pm, fu = min(crossings)
    # A phase above 0 deg where |T| has fallen to unity has risen past a right-half-plane pole,
    # as a positive loop left closed behind the break puts there, and 180 deg plus it is no margin.
    if pm > 180:
        raise LoopError(f"the loop gain's phase at its unity crossing is {pm - 180:.1f} deg, above 0 deg:"
                        " it rose with frequency, as past a right-half-plane pole, and gives no margin")

    f180 = gm = None
    for index in range(len(freq) - 1):
        if (phase[index] > -180) != (phase[index + 1] > -180):
            t = _crossing(phase[index], phase[index + 1], -180.0)
            f180 = 10 ** (log_f[index] + t * (log_f[index + 1] - log_f[index]))
            gm = -(db[index] + t * (db[index + 1] - db[index]))
            break
    return Margins(fu, pm, f180, gm)


def read_record(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
    """freq, va, vb, ia from the wrdata record of one mode: nine columns, frequency, real and
    imaginary part for each of va, vb and ia."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LoopError(f"record {path}: {error.strerror}") from error
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    data = ngspice.record_rows(path, lines, 9, LoopError)
    for (number, _), row in zip(lines, data):
        if not row[0] == row[3] == row[6]:
            raise LoopError(f"record {path}, line {number}: the three frequency columns differ")
    freq = data[:, 0]
    return freq, data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5], data[:, 7] + 1j * data[:, 8]


def mode_figures(mode: str, found: Margins) -> dict[str, float]:
    figures = {f"loop_{mode}_fu_mhz": found.fu_hz / 1e6, f"loop_{mode}_pm_deg": found.pm_deg}
    if found.gm_db is not None:
        figures[f"loop_{mode}_gm_db"] = found.gm_db
        figures[f"loop_{mode}_f180_mhz"] = found.f180_hz / 1e6
    return figures


# ---------------------------------------------------------------- one run

def read_cell(netlist: Path, header: Path) -> str:
    """The netlist's text, where both the netlist and the header are there to be read."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise LoopError(f"netlist {netlist}: {error.strerror}") from error
    if not Path(header).is_file():
        raise LoopError(f"no header {header}")
    return text


def run(netlist: Path, header: Path, run_dir: Path, sizing: dict, well_file: Path | None = None,
        cell: str = CELL) -> dict[str, float]:
    """Probe the netlist, with the well junctions where a well file is given, run the loop deck
    in run_dir and return its figures."""
    netlist, header, run_dir = Path(netlist), Path(header).resolve(), Path(run_dir)
    text = read_cell(netlist, header)
    if well_file is not None:
        text = wells.apply(text, netlist, well_file)
    probed = probe(text, CELL)
    if cell != CELL:
        probed = nest(probed, cell)

    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / PROBED_COPY).write_text(probed.text)
    for mode in MODES:
        (run_dir / RECORD.format(mode=mode)).unlink(missing_ok=True)
    deck = ngspice.render(project_root() / TEMPLATE, {
        "cell": cell, "header": str(header), "netlist": PROBED_COPY, "probed": probed.subckt,
        "f_start": f"{F_START:g}", "f_stop": f"{F_STOP:g}", "points_per_decade": POINTS_PER_DECADE,
        **bias_context(sizing),
    }, run_dir)
    figures = ngspice.run(deck, TUNE_FIGURES)
    for mode in MODES:
        freq, va, vb, ia = read_record(run_dir / RECORD.format(mode=mode))
        try:
            found = margins(freq, loop_gain(va, vb, ia))
        except LoopError as error:
            raise LoopError(f"{mode} loop: {error}") from error
        figures.update(mode_figures(mode, found))
    return figures


def print_figures(figures: dict[str, float], stream=sys.stdout) -> None:
    for name in figure_names():
        if name in figures:
            print(f"{name} = {figures[name]:.6g}", file=stream)
    for mode in MODES:
        if f"loop_{mode}_gm_db" not in figures:
            print(f"note: the {mode} loop's phase stays above -180 deg up to {F_STOP:g} Hz, so it has no gain margin in the sweep",
                  file=stream)


def main(argv: list[str] | None = None) -> int:
    return command(run, print_figures, (LoopError, ngspice.NgspiceError, wells.WellError), argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
