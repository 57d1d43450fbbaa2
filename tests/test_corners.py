import os
import re
from pathlib import Path

import pytest

from obelta.corners import Corner, corner, library_lines, load_corners

CASES = Path(__file__).parent / "cases"
EXPECTED = {
    "tt_lo": ("mos_tt", "res_typ", "cap_typ", 2.97),
    "tt_hi": ("mos_tt", "res_typ", "cap_typ", 3.63),
    "ss_lo": ("mos_ss", "res_wcs", "cap_wcs", 2.97),
    "ss_hi": ("mos_ss", "res_wcs", "cap_wcs", 3.63),
    "ff_lo": ("mos_ff", "res_bcs", "cap_bcs", 2.97),
    "ff_hi": ("mos_ff", "res_bcs", "cap_bcs", 3.63),
    "sf_lo": ("mos_sf", "res_typ", "cap_typ", 2.97),
    "sf_hi": ("mos_sf", "res_typ", "cap_typ", 3.63),
    "fs_lo": ("mos_fs", "res_typ", "cap_typ", 2.97),
    "fs_hi": ("mos_fs", "res_typ", "cap_typ", 3.63),
}


def kit_sections(library: str) -> set[str]:
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models" / library
    return {name.lower() for name in re.findall(r"^\.LIB\s+(\S+)", path.read_text(), re.MULTILINE | re.IGNORECASE)}


def test_locked_corners():
    corners = load_corners()
    assert [item.name for item in corners] == list(EXPECTED)
    for item in corners:
        mos, res, cap, vdd = EXPECTED[item.name]
        assert (item.mos_section, item.res_section, item.cap_section, item.vdd) == (mos, res, cap, vdd)
        assert item.temp == 27


def test_sections_exist_in_kit():
    sections = {library: kit_sections(library) for library in ("cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib")}
    lines = [line for item in load_corners() for line in library_lines(item)]
    lines += library_lines(corner("tt_lo"), mismatch=True)
    for line in lines:
        keyword, library, section = line.split()
        assert keyword == ".lib"
        assert section in sections[library], line


def test_library_lines():
    assert library_lines(corner("ss_lo")) == [
        ".lib cornerMOShv.lib mos_ss",
        ".lib cornerRES.lib res_wcs",
        ".lib cornerCAP.lib cap_wcs",
    ]
    assert library_lines(corner("tt_hi"), mismatch=True) == [
        ".lib cornerMOShv.lib mos_tt_mismatch",
        ".lib cornerRES.lib res_typ_mismatch",
        ".lib cornerCAP.lib cap_typ_mismatch",
    ]


@pytest.mark.parametrize("name", ["ss_lo", "ff_hi", "sf_lo", "fs_hi"])
def test_mismatch_needs_typical(name):
    with pytest.raises(ValueError, match=name):
        library_lines(corner(name), mismatch=True)


@pytest.mark.parametrize(
    "case, message",
    [
        ("corners_garbled.toml", "not valid TOML"),
        ("corners_none.toml", "no \\[\\[corner\\]\\]"),
        ("corners_unknown_process.toml", "unknown process 'xx'"),
        ("corners_unknown_res.toml", "unknown res value 'worst'"),
    ],
)
def test_bad_tables_fail(case, message):
    with pytest.raises(ValueError, match=message) as raised:
        load_corners(CASES / case)
    assert case in str(raised.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match=r"absent\.toml: No such file"):
        load_corners(tmp_path / "absent.toml")


def test_non_utf8_file_fails(tmp_path):
    path = tmp_path / "latin1.toml"
    path.write_bytes(b'[[corner]]\nname = "t\xe9"\n')
    with pytest.raises(ValueError, match=r"latin1\.toml: not UTF-8 text"):
        load_corners(path)


def test_unknown_corner_name():
    with pytest.raises(ValueError, match="nokit"):
        corner("nokit")


def test_corner_checks_its_fields():
    with pytest.raises(ValueError):
        Corner("tt_lo", "tt", 2.97, 27, cap="worst")
    with pytest.raises(ValueError):
        Corner("tt_lo", "tt", "2.97", 27)
