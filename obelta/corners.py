"""Process, supply and temperature corners from a signoff limits file.

Each corner maps onto sections of the kit's corner libraries (cornerMOShv.lib, cornerRES.lib,
cornerCAP.lib); library_lines() gives the .lib lines a deck needs for it.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from obelta.tomlfile import read_toml

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "wcs", "bcs")
CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap"}
DEFAULT_LIMITS = "signoff/gmcell.limits.toml"


def project_root() -> Path:
    root = Path(__file__).resolve().parent.parent
    if not (root / "signoff").is_dir():
        raise FileNotFoundError(f"no signoff/ folder in {root}, the folder above obelta/")
    return root


def resolve(path: str | Path) -> Path:
    path = Path(path)
    return path if path.is_absolute() else project_root() / path


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def __post_init__(self) -> None:
        if not isinstance(self.name, str) or not self.name:
            raise ValueError(f"corner name must be a non-empty string, not {self.name!r}")
        if self.process not in PROCESSES:
            raise ValueError(f"corner {self.name}: unknown process {self.process!r}, expected one of {PROCESSES}")
        for key in ("vdd", "temp"):
            value = getattr(self, key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"corner {self.name}: {key} must be a number, not {value!r}")
        if self.vdd <= 0:
            raise ValueError(f"corner {self.name}: vdd must be positive, not {self.vdd}")
        for key in ("res", "cap"):
            if getattr(self, key) not in PASSIVE_CORNERS:
                raise ValueError(f"corner {self.name}: unknown {key} corner {getattr(self, key)!r}")

    @property
    def typical(self) -> bool:
        return self.process == "tt" and self.res == "typ" and self.cap == "typ"

    @property
    def mos_section(self) -> str:
        return f"mos_{self.process}"

    @property
    def res_section(self) -> str:
        return f"res_{self.res}"

    @property
    def cap_section(self) -> str:
        return f"cap_{self.cap}"


def load_corners(path: str | Path = DEFAULT_LIMITS) -> list[Corner]:
    path = resolve(path)
    document = read_toml(path, str(path))

    entries = document.get("corner")
    if not isinstance(entries, list) or not entries:
        raise ValueError(f"{path}: no [[corner]] entries")

    corners = []
    for index, entry in enumerate(entries):
        if not isinstance(entry, dict):
            raise ValueError(f"{path}: corner {index} is not a table")
        unknown = set(entry) - CORNER_KEYS
        missing = {"name", "process", "vdd", "temp"} - set(entry)
        if unknown or missing:
            raise ValueError(f"{path}: corner {index}: unknown keys {sorted(unknown)}, missing keys {sorted(missing)}")
        # an absent res or cap means typical, and the format has no explicit "typ"
        for key in ("res", "cap"):
            if key in entry and entry[key] not in ("wcs", "bcs"):
                raise ValueError(f"{path}: corner {entry['name']!r}: unknown {key} value {entry[key]!r}, expected wcs or bcs")
        try:
            corners.append(Corner(**entry))
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from error

    names = [item.name for item in corners]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"{path}: corner names given twice: {repeated}")
    return corners


def corner(name: str, path: str | Path = DEFAULT_LIMITS) -> Corner:
    corners = load_corners(path)
    for item in corners:
        if item.name == name:
            return item
    raise ValueError(f"{resolve(path)}: no corner {name!r}, known corners {[item.name for item in corners]}")


def library_lines(corner: Corner, mismatch: bool = False) -> list[str]:
    suffix = ""
    if mismatch:
        if not corner.typical:
            raise ValueError(f"corner {corner.name}: mismatch is simulated around the typical corner only")
        suffix = "_mismatch"
    return [
        f".lib cornerMOShv.lib {corner.mos_section}{suffix}",
        f".lib cornerRES.lib {corner.res_section}{suffix}",
        f".lib cornerCAP.lib {corner.cap_section}{suffix}",
    ]


def diode_line(corner: Corner) -> str:
    """The kit's diode library at the corner's MOS process. cornerDIO.lib has no section for sf
    and fs, which take the typical one, as signoff's header does."""
    section = corner.process if corner.process in ("ss", "ff") else "tt"
    return f".lib cornerDIO.lib dio_{section}"
