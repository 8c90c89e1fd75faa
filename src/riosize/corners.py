from __future__ import annotations

import os
from pathlib import Path

from . import tomlfile
from .errors import InputError

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "buffer_2stage.limits.toml"
KIT = "sky130"
LIBDIR = Path("sky130A/libs.tech/combined/continuous")  # relative to $PDK_ROOT
SWITCHES = ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEVELS = {"nom", "high", "low"}


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set: the corner header needs the sky130A kit")
    return Path(root)


def table(limits: str | Path = LIMITS) -> dict[str, dict]:
    """The checked [[corner]] entries of the locked limits file, by name."""
    path = Path(limits)
    doc = tomlfile.read(path, "the locked limits file")
    kit = doc.get("kit")
    if kit != KIT:
        raise InputError(f"{path}: key kit: {kit!r} is not a kit riosize characterises ({KIT!r})")
    rows = doc.get("corner")
    if not isinstance(rows, list) or not rows:
        raise InputError(f"{path}: key corner: no [[corner]] table")
    out: dict[str, dict] = {}
    for i, row in enumerate(rows):
        where = f"{path}: key corner[{i}]"
        if not isinstance(row, dict) or not isinstance(row.get("name"), str):
            raise InputError(f"{where}.name: missing or not a string")
        if row.get("process") not in PROCESSES:
            raise InputError(f"{where}.process: {row.get('process')!r} is not one of {', '.join(PROCESSES)}")
        for key in ("res", "cap"):
            if row.get(key, "nom") not in LEVELS:
                raise InputError(f"{where}.{key}: {row.get(key)!r} is not one of nom, high, low")
        out[row["name"]] = row
    return out


def corner(name: str, limits: str | Path = LIMITS) -> dict:
    """The [[corner]] entry NAME, its res and cap 'nom' where it names none."""
    rows = table(limits)
    if name not in rows:
        raise InputError(f"{Path(limits)}: key corner.name: no corner named {name!r} "
                         f"(the table has {', '.join(rows)})")
    row = rows[name]
    return dict(row, res=row.get("res", "nom"), cap=row.get("cap", "nom"))


def header(name: str, limits: str | Path = LIMITS, models=("fet",)) -> tuple[str, list[Path]]:
    """The deck lines of corner NAME, without .temp, and the model files they include, in order
    (the model hash is taken over them). MODELS names the continuous model files: "fet" for a
    lookup-table deck, with "resistors" or "capacitors" added for decks that hold those."""
    c = corner(name, limits)
    return header_for(c["process"], c["res"], c["cap"], models,
                      title=f"corner {name}: process {c['process']}, res {c['res']}, cap {c['cap']} "
                            f"(locked [[corner]] table, {Path(limits).name})")


def header_for(process: str, res: str = "nom", cap: str = "nom", models=("fet",),
               title: str | None = None) -> tuple[str, list[Path]]:
    """The header for a process and res and cap levels given directly."""
    # The corner is built as signoff builds it: the switches of the kit's combined library, the
    # fet parameter file of the process, the res and cap parameter files of the levels (R(L) and
    # C(s) at each level), the global models and the continuous models. The plain `.lib ss`
    # section of sky130.lib.spice is not used, because its resistors and capacitors stay nominal.
    if process not in PROCESSES or res not in LEVELS or cap not in LEVELS:
        raise InputError(f"corner header: process {process!r}, res {res!r}, cap {cap!r}: not a sky130 corner")
    lib = pdk_root() / LIBDIR
    names = [f"parameters_fet_{process}.spice", f"parameters_res_{res}.spice",
             f"parameters_cap_{cap}.spice", "models_global.spice"]
    names += [f"models_{m}.spice" for m in models]
    files = [lib / n for n in names]
    for f in files:
        if not f.is_file():
            raise InputError(f"{f}: model file missing (PDK_ROOT={pdk_root()}, process {process})")
    lines = [f"* {title or f'process {process}, res {res}, cap {cap}'}", SWITCHES]
    lines += [f".include {f}" for f in files]
    return "\n".join(lines) + "\n", files
