"""Reads a TOML input file; any problem is one InputError line that names the file."""
from __future__ import annotations

import tomllib
from pathlib import Path

from .errors import InputError


def read(path: Path, what: str) -> dict:
    """The parsed TOML of PATH; WHAT names the kind of file in the error ('the spec file')."""
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as e:
        raise InputError(f"{path}: cannot read {what} ({e.strerror})") from None
    except UnicodeDecodeError as e:
        raise InputError(f"{path}: garbled TOML (not UTF-8: byte {e.start})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise InputError(f"{path}: garbled TOML ({e})") from None
