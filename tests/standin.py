"""The stand-in cell of the bench tests and a well file for it."""

from pathlib import Path

import jinja2

from obelta import wells

CASES = Path(__file__).parent / "cases" / "bench"


def stand_in(folder: Path, network="pole", common_mode="none", scale=1.0, triode=False, held=(), law="linear",
             leak=False, name="stand_in.spice") -> Path:
    """The stand-in cell; held lists the drain voltages of devices at a gate drive of 1 V."""
    template = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    text = template.from_string((CASES / "stand_in.spice.j2").read_text()).render(
        network=network, common_mode=common_mode, scale=scale, triode=triode, held=held, law=law, leak=leak)
    path = Path(folder) / name
    path.write_text(text)
    return path


def stand_in_wells(folder: Path, nets=("SP",)) -> Path:
    """A well file of one S-sized well at each net, written from a stand-in GDS."""
    gds = Path(folder) / "stand_in.gds"
    gds.write_bytes(b"stand-in")
    return wells.write("gmcore", gds, [wells.Well(net, 108.6572, 42.66) for net in nets])
