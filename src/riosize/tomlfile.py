from __future__ import annotations

import re
import tomllib
from pathlib import Path

from .errors import InputError

DUPLICATE = re.compile(r"^(Cannot overwrite a value|Cannot declare .* twice|"
                       r"Cannot redefine namespace .*|"
                       r"Duplicate inline table key '(?P<inner>[^']*)') \(at line (?P<line>\d+),")


def read(path: Path, what: str) -> dict:
    """The parsed TOML of PATH; WHAT names the kind of file in an error ('the spec file')."""
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as e:
        raise InputError(f"{path}: cannot read {what} ({e.strerror})") from None
    except UnicodeDecodeError as e:
        raise InputError(f"{path}: garbled TOML (not UTF-8: byte {e.start})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        key = _duplicate_key(text, str(e))
        if key:
            raise InputError(f"{path}: key {key}: given twice (garbled TOML: {e})") from None
        raise InputError(f"{path}: garbled TOML ({e})") from None


# DUPLICATE KEYS
def _parses(lines: list[str]) -> bool:
    try:
        tomllib.loads("\n".join(lines))
    except tomllib.TOMLDecodeError:
        return False
    return True


def _split_key(text: str) -> list[str]:
    parts, part, quote = [], "", None
    for ch in text:
        if quote:
            if ch == quote:
                quote = None
            else:
                part += ch
        elif ch in "\"'":
            quote = ch
        elif ch == ".":
            parts.append(part.strip())
            part = ""
        elif not ch.isspace():
            part += ch
    return parts + [part.strip()]


def _key_text(statement: str) -> tuple[str, str] | None:
    """('table', name) for a header, ('key', name) for a key/value line."""
    quote = None
    for i, ch in enumerate(statement):
        if quote:
            quote = None if ch == quote else quote
        elif ch in "\"'":
            quote = ch
        elif ch == "#":
            break
        elif ch == "=":
            return "key", statement[:i]
    header = re.match(r"\s*\[\[?(.*?)\]\]?\s*(#.*)?$", statement)
    return ("table", header.group(1)) if header else None


def _duplicate_key(text: str, message: str) -> str | None:
    """The dotted name of the key that tomllib refused as given twice, None if not found."""
    found = DUPLICATE.match(message)
    if not found:
        return None
    lines = text.splitlines()
    end = int(found["line"])

    # tomllib reports the end of the statement, which is the end of a multi-line value. The
    # statement starts at the last line before which the file still parses.
    start = next((s for s in range(end, 0, -1)
                  if lines[s - 1].strip() and not lines[s - 1].lstrip().startswith("#")
                  and _parses(lines[:s - 1])), None)
    if start is None:
        return None
    statement = _key_text(lines[start - 1])
    if statement is None:
        return None
    kind, name = statement
    parts = _split_key(name)

    # a key/value line belongs to the last table header above it
    if kind == "key":
        for s in range(start - 1, 0, -1):
            header = _key_text(lines[s - 1])
            if header and header[0] == "table" and lines[s - 1].lstrip().startswith("[") \
                    and _parses(lines[:s - 1]):
                parts = _split_key(header[1]) + parts
                break
    if found["inner"]:
        parts.append(found["inner"])
    return ".".join(parts) if all(parts) else None
