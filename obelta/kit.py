"""The IHP SG13G2 kit under $PDK_ROOT: where it lies and a digest of its simulation models."""

from __future__ import annotations

import hashlib
import os
from pathlib import Path

NAME = "ihp-sg13g2"
NGSPICE = "libs.tech/ngspice"
# what ngspice reads of the kit: the model libraries, the OSDI device models and the .spiceinit
MODEL_FOLDERS = ("models", "osdi")


class KitError(RuntimeError):
    pass


def root() -> Path:
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    path = Path(value) / NAME
    if not path.is_dir():
        raise KitError(f"no {NAME} kit under PDK_ROOT={value}")
    return path


def spiceinit() -> Path:
    path = root() / NGSPICE / ".spiceinit"
    if not path.is_file():
        raise KitError(f"no .spiceinit at {path}")
    return path


def model_files() -> list[Path]:
    ngspice = root() / NGSPICE
    files = [spiceinit()]
    for name in MODEL_FOLDERS:
        folder = ngspice / name
        if not folder.is_dir():
            raise KitError(f"no folder {folder}")
        files += sorted(path for path in folder.rglob("*") if path.is_file())
    return files


def model_digest() -> str:
    """SHA-256 over the names and contents of every model file, read afresh at each call."""
    base = root() / NGSPICE
    digest = hashlib.sha256()
    for path in model_files():
        content = path.read_bytes()
        digest.update(f"{path.relative_to(base)}\0{len(content)}\0".encode())
        digest.update(content)
    return digest.hexdigest()
