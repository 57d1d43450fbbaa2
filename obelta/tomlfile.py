"""Reading a TOML file of ours, with one line naming the file when it can't be read."""

from __future__ import annotations

import tomllib
from pathlib import Path


def read_toml(path: Path | str, what: str, error: type[Exception] = ValueError) -> dict:
    """The document at path; a missing, unreadable, non-UTF-8 or garbled file raises error("WHAT: ...")."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as failure:
        raise error(f"{what}: {failure.strerror or failure}") from failure
    except UnicodeDecodeError as failure:
        raise error(f"{what}: not UTF-8 text ({failure.reason} at byte {failure.start})") from failure
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{what}: not valid TOML: {failure}") from failure
