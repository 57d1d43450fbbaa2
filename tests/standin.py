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


GMCELL_DEFAULTS = {
    "gm_low_us": 20.0, "gm_high_us": 80.0, "bow": 0.0, "vlin_v": 1.0, "offset_mv": 0.0,
    "servo_us": 100.0, "imbalance_ua": 0.0, "sense": 0.0,
    "idd_low_ua": 40.0, "idd_high_ua": 45.0,
    "delay_us": 1.0, "threshold_v": 2.96, "ramp_kick": False,
}


def gmcell_stand_in(folder: Path, name="gmcell_stand_in.spice", **values) -> Path:
    """The gm cell's stand-in; delay_us None leaves out the start-up element's delay path."""
    unknown = set(values) - set(GMCELL_DEFAULTS)
    if unknown:
        raise TypeError(f"unknown stand-in values {sorted(unknown)}")
    template = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    text = template.from_string((CASES / "gmcell_stand_in.spice.j2").read_text()).render(**{**GMCELL_DEFAULTS, **values})
    path = Path(folder) / name
    path.write_text(text)
    return path
