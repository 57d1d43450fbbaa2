"""The bench bias of gmcore: IB1 and IB2 follow T, IB3 and the output sinks do not."""

from pathlib import Path

import pytest

from obelta import ngspice
from obelta.benchbase import bias_context, load_sizing, write_header
from obelta.corners import Corner, project_root

CASES = Path(__file__).parent / "cases" / "bench"
REPLICAS = {"xbp": "M5", "xbn": "M7", "xbc": "M6", "xbl": "M8", "xblc": "M9", "xcm": "M1"}


def replica_currents(folder: Path, temp: float) -> tuple[dict, dict[str, float]]:
    sizing = load_sizing(CASES / "sizing.toml")
    write_header(folder / "header.spice", Corner(f"tt_{temp:g}", "tt", 3.3, temp))
    bias = ngspice.render_text(project_root() / "benches/gmcell/bias.inc.j2", {**bias_context(sizing), "tune_low": 0.8})
    replicas = [(name, sizing["mos"][group]["model"]) for name, group in REPLICAS.items()]
    deck = ngspice.render(CASES / "bias_law.sp.j2", {"header": "header.spice", "bias": bias, "replicas": replicas}, folder)
    names = ["reference_ua", "ptat_ua"] + [f"{name}_ua" for name in REPLICAS]
    return sizing, ngspice.run(deck, names)


def share(sizing: dict, current: str, group: str) -> float:
    """The replica's current per µA of the reference it copies."""
    return sizing["core"][current] / sizing["mos"][group]["fingers"] / sizing["core"]["reference_ua"]


@pytest.mark.parametrize("temp", [-40, 125])
def test_loop_branches_follow_t_and_ib3_does_not(temp, tmp_path):
    sizing, figures = replica_currents(tmp_path, temp)
    reference, ptat = figures["reference_ua"], figures["ptat_ua"]
    assert ptat == pytest.approx(reference * (temp + 273.15) / 300.15, rel=1e-6)
    for name, group, current in (("xbn", "M7", "ib1_ua"), ("xbc", "M6", "ib1_ua"), ("xbl", "M8", "ib2_ua"),
                                 ("xblc", "M9", "ib2_ua")):
        assert figures[f"{name}_ua"] == pytest.approx(ptat * share(sizing, current, group), rel=1e-4), name
    assert figures["xcm_ua"] == pytest.approx(reference * share(sizing, "ib3_ua", "M1"), rel=1e-4)
    ib1, ib3 = ptat * share(sizing, "ib1_ua", "M5"), reference * share(sizing, "ib3_ua", "M5")
    assert figures["xbp_ua"] == pytest.approx(ib1 + ib3, rel=1e-4)


def test_at_27_c_the_copy_is_the_reference(tmp_path):
    sizing, figures = replica_currents(tmp_path, 27)
    reference = figures["reference_ua"]
    assert reference == pytest.approx(sizing["core"]["reference_ua"], rel=1e-3)
    assert figures["ptat_ua"] == pytest.approx(reference, rel=1e-9)
    assert figures["xbp_ua"] == pytest.approx(reference * (share(sizing, "ib1_ua", "M5") + share(sizing, "ib3_ua", "M5")),
                                              rel=1e-4)
