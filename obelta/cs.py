"""The common-mode capacitance at S of gmcore (C_S), part by part, as the plan budgets it.

cm_gain is about C_S over 100 fF, because MA1 draws from the output the current that charges
the common-mode capacitance at S (the plan, Topology). In common mode SP, SN, SC, R's inner
nodes, the inputs, Y and MT's gate move with S, so a capacitance between two of them carries no
common-mode current. Every other net is taken as still. Per side (SP or SN, with R's inner
nodes between it and SC, and half of what sits on SC) the parts are:

- wiring_s: every capacitor element of the netlist between S itself and a still net;
- wiring_chain: the same for R's inner nodes on the side, and half of it for SC;
- r_body: the fixed capacitance to the substrate of R's segments on the side, by the kit's rppd
  model (ca a + cp p at each end, less the part that an extraction holds where postsim is set);
- drains_in_well and drains_outside: at the operating point, the junctions (PSP's cjd, cjs)
  and gate overlaps (cgdol, cgsol) of the MOS devices between the side and a still net, for the
  devices whose bulk is the side (MA and MA1 in the S wells) and for the others (M5);
- well and mt_share: the S wells' junctions and half of MT's well at SC, which the ac bench reads
  from the junctions that it adds.

Device capacitors (cap_cmim: CP, Csx, Cz) and the devices' intrinsic capacitances are not parts.
"""

from __future__ import annotations

from dataclasses import dataclass

from obelta.benchbase import MOS_MODELS, PASSIVE_MODELS
from obelta.extracted import Instance, capacitors, instances, net_of, value

SIDES = ("SP", "SN")
MIDPOINT = "SC"
# nets that move with S in common mode, besides R's inner nodes
MOVING = frozenset({"SP", "SN", "SC", "INP", "INN", "YP", "YN", "VTG"})
# the couplings of a MOS device that the drains part takes: (terminal, terminal, PSP's variable)
COUPLINGS = (("d", "b", "cjd"), ("s", "b", "cjs"), ("g", "d", "cgdol"), ("g", "s", "cgsol"))
TERMINALS = "dgsb"

# the kit's rppd subcircuit (resistors_mod.lib): head length, fixed capacitance per area and per
# perimeter, and with postsim set, the area and perimeter that an extraction is taken to hold
RPPD_LHEAD_UM = 0.86
RPPD_CA_F_PER_UM2 = 90e-18
RPPD_CP_F_PER_UM = 25e-18
RPPD_KAPPA = 1.85
RPPD_INSTANCE_WIDTH_GAIN_UM = 0.006   # the subcircuit passes w + 6 nm to the model
RPPD_PS_UM = 0.18
RPPD_AX_F = 175e-18
RPPD_PX_F = 115e-18

PARTS = ("wiring_s", "wiring_chain", "r_body", "drains_in_well", "drains_outside", "well", "mt_share", "total")
# the parts that the operating point gives
DRAINS = ("drains_in_well", "drains_outside")


class BudgetError(ValueError):
    pass


def figure(side: str, part: str) -> str:
    return f"cs_{side.lower()}_{part}_ff"


def figure_names() -> list[str]:
    return [figure(side, part) for side in SIDES for part in PARTS]


def inner_nodes(resistors: list[Instance], side: str) -> set[str]:
    """The nets of R's chain strictly between side and SC, walked through rppd segments. The
    walk must reach SC without meeting the other side, and each inner net must join exactly two
    segments, as in a chain."""
    seen, edge, reached_midpoint = set(), {side}, False
    while edge:
        reached = set()
        for item in resistors:
            first, second = item.nets[:2]
            for here, there in ((first, second), (second, first)):
                if here in edge:
                    reached_midpoint |= there == MIDPOINT
                    if there not in seen and there not in (side, MIDPOINT):
                        reached.add(there)
        if reached & set(SIDES):
            raise BudgetError(f"R's chain from {side} reaches {sorted(reached & set(SIDES))} without passing {MIDPOINT}")
        seen |= reached
        edge = reached
    if not reached_midpoint:
        raise BudgetError(f"R's chain from {side} does not reach {MIDPOINT}")
    for net in sorted(seen):
        ends = sum(item.nets[:2].count(net) for item in resistors)
        if ends != 2:
            raise BudgetError(f"R's chain from {side} passes {net}, which joins {ends} rppd ends, not two")
    return seen


def chain_segments(resistors: list[Instance], side: str, inner: set[str]) -> list[Instance]:
    """R's segments with both ends on the side's chain, SC included."""
    ends = inner | {side, MIDPOINT}
    found = [item for item in resistors if set(item.nets[:2]) <= ends and len(set(item.nets[:2])) == 2]
    if not found:
        raise BudgetError(f"no rppd segment of R between {side} and {MIDPOINT}")
    return found


def rppd_end_ff(width_um: float, length_um: float, bends: float = 0.0, postsim: bool = False) -> float:
    """The fixed capacitance to the substrate of one end of an rppd segment, as the kit's model
    computes it: ca a + cp p with a = (leff + lhead) w / 2 and p = leff + lhead + w, less the
    extraction's share where postsim is set."""
    weff = width_um + RPPD_INSTANCE_WIDTH_GAIN_UM
    leff = (bends + 1) * length_um + (2 / RPPD_KAPPA * weff + RPPD_PS_UM) * bends
    area = 0.5 * (leff + RPPD_LHEAD_UM) * width_um
    perimeter = leff + RPPD_LHEAD_UM + width_um
    if postsim:
        area -= width_um * RPPD_AX_F * (1 - 1 / (1.5 * leff + 1)) / RPPD_CA_F_PER_UM2
        perimeter -= RPPD_PX_F / RPPD_CP_F_PER_UM
    return (RPPD_CA_F_PER_UM2 * max(area, 0.0) + RPPD_CP_F_PER_UM * max(perimeter, 0.0)) * 1e15


def _length_um(item: Instance, key: str) -> float:
    if key not in item.params:
        raise BudgetError(f"rppd {item.name} has no {key}")
    try:
        return value(item.params[key]) * 1e6
    except ValueError as error:
        raise BudgetError(f"rppd {item.name}: {key}={item.params[key]!r} is not a number") from error


def segment_ff(item: Instance) -> float:
    """Both ends of one segment."""
    bends = float(item.params.get("b", "0"))
    postsim = float(item.params.get("postsim", "0")) > 0
    return 2 * rppd_end_ff(_length_um(item, "w"), _length_um(item, "l"), bends, postsim)


@dataclass
class Plan:
    """What the netlist alone gives per side, and the operating-point terms that the bench reads."""
    static: dict[str, dict[str, float]]                      # side: {"wiring_s": fF, ...}
    drains: dict[tuple[str, str], list[tuple[str, float]]]   # (side, part): [(PSP variable path, weight)]


def plan(text: str, cell: str) -> Plan:
    try:
        found = instances(text, cell)
        elements = capacitors(text)
    except ValueError as error:
        raise BudgetError(str(error)) from error
    for item in found:
        if item.model not in MOS_MODELS + PASSIVE_MODELS:
            raise BudgetError(f"line {item.number}: unknown subcircuit {item.model}, its capacitance cannot be told")
        if item.model in MOS_MODELS and len(item.nets) != 4:
            raise BudgetError(f"{item.model} {item.name} needs four nets, not {len(item.nets)}")
    resistors = [item for item in found if item.model == "rppd"]
    for item in resistors:
        if len(item.nets) != 3:
            raise BudgetError(f"rppd {item.name} needs three nets, not {len(item.nets)}")
    inner = {side: inner_nodes(resistors, side) for side in SIDES}
    moving = MOVING | inner["SP"] | inner["SN"]

    def weight(first: str, second: str, on: set[str], midpoint: float) -> float:
        """The share of a coupling between two nets that loads the nets in on, SC counting for
        midpoint of it."""
        for here, there in ((first, second), (second, first)):
            if there not in moving:
                if here in on:
                    return 1.0
                if here == MIDPOINT:
                    return midpoint
        return 0.0

    static, drains = {}, {}
    for side in SIDES:
        own = {side} | inner[side]
        wiring = sum(farads * weight(net_of(a), net_of(b), own, 0.5) for _, a, b, farads in elements) * 1e15
        on_s = sum(farads * weight(net_of(a), net_of(b), {side}, 0.0) for _, a, b, farads in elements) * 1e15
        segments = chain_segments(resistors, side, inner[side])
        static[side] = {"wiring_s": on_s, "wiring_chain": wiring - on_s,
                        "r_body": sum(segment_ff(item) for item in segments)}
        terms = {part: [] for part in DRAINS}
        for item in found:
            if item.model not in MOS_MODELS:
                continue
            nets = dict(zip(TERMINALS, item.nets))
            part = "drains_in_well" if nets["b"] == side else "drains_outside"
            for first, second, variable in COUPLINGS:
                share = weight(nets[first], nets[second], own, 0.5)
                if share:
                    terms[part].append((f"@n.xdut.{item.name}.n{item.model}[{variable}]", share))
        drains.update({(side, part): found_terms for part, found_terms in terms.items()})
    return Plan(static, drains)


def drains_expression(terms: list[tuple[str, float]]) -> str:
    """The drains part in fF at the operating point, for the deck."""
    if not terms:
        return "0"
    return "(" + " + ".join(path if share == 1 else f"{share:g} * {path}" for path, share in terms) + ") * 1e15"


def deck_lines(plan: Plan, well_figures: dict[str, str]) -> list[tuple[str, str]]:
    """Every part of both sides as (figure, expression in fF) for the deck, in the order of
    figure_names: the static parts as numbers, the drains as the operating point's variables,
    the wells as the bench's junction figures (well_figures: net to figure name), zero where
    there are none, and the total as their sum."""
    lines = []
    for side in SIDES:
        parts = {part: repr(float(plan.static[side][part])) for part in ("wiring_s", "wiring_chain", "r_body")}
        for part in DRAINS:
            if (side, part) not in plan.drains:
                raise BudgetError(f"no {part} of {side} in the plan")
            parts[part] = drains_expression(plan.drains[(side, part)])
        parts["well"] = well_figures.get(side, "0")
        parts["mt_share"] = f"0.5 * {well_figures[MIDPOINT]}" if MIDPOINT in well_figures else "0"
        for part in PARTS[:-1]:
            lines.append((figure(side, part), parts[part]))
        lines.append((figure(side, "total"), " + ".join(figure(side, part) for part in PARTS[:-1])))
    return lines
