from __future__ import annotations

import contextlib
import os
import re
from pathlib import Path

import jinja2

from . import design as design_mod
from .errors import InputError

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = ROOT / "templates"
SPICE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def fmt(x) -> str:
    """A length in um or a plain number, without float noise."""
    return f"{x:.4g}" if isinstance(x, float) else str(x)


def mos(device: dict) -> str:
    n = device["fingers"]
    return f"W={fmt(float(device['w']))} L={fmt(float(device['l']))} nf=1 mult={n} m={n}"


def env() -> jinja2.Environment:
    e = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                           undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                           trim_blocks=True, lstrip_blocks=True)
    e.globals.update(fmt=fmt, mos=mos)
    return e


class _Obj(dict):
    """Lets a template write d.M1.w for d['M1']['w']."""
    def __getattr__(self, k):
        try:
            v = self[k]
        except KeyError:
            raise AttributeError(k) from None
        return _Obj(v) if isinstance(v, dict) else v


# OUTPUT FILES
def _file_in_the_way(path: Path) -> Path | None:
    for parent in path.parents:
        if parent.exists():
            return None if parent.is_dir() else parent
    return None


def write_atomic(path: Path, text: str) -> None:
    """Writes beside the target under NAME.tmp, then renames it into place."""
    blocker = _file_in_the_way(path)
    if blocker is not None:
        raise InputError(f"{path}: cannot write ({blocker} is a file, not a folder)")
    if path.is_dir():
        raise InputError(f"{path}: cannot write (it is a folder)")
    tmp = path.with_name(path.name + ".tmp")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp.write_text(text, encoding="utf-8")
        os.replace(tmp, path)
    except OSError as e:
        # A failed write or rename can leave the temporary behind. A folder of that name is not
        # ours, and unlink leaves it.
        with contextlib.suppress(OSError):
            tmp.unlink()
        raise InputError(f"{path}: cannot write ({e.strerror or e})") from None


# TEMPLATES
def benches() -> list[str]:
    return sorted(p.name.removesuffix(".sp.j2") for p in (TEMPLATES / "benches").glob("*.sp.j2"))


def check_cell_name(cell: str) -> None:
    if not SPICE_NAME.fullmatch(cell):
        raise InputError(f"--cell {cell!r}: not a SPICE name (letters, digits and _, "
                         "not starting with a digit)")


def check_bench(bench: str) -> None:
    known = benches()
    if bench not in known:
        raise InputError(f"bench {bench!r}: no such bench (there are {', '.join(known)})")


def cell_text(d: dict, source: str) -> str:
    """The cell netlist of a design as design.load gives it, its first line naming SOURCE."""
    return env().get_template(f"cells/{d['cell']}.spice.j2").render(
        d=_Obj(d), design_path=" ".join(source.splitlines()))


def render_cell(design_path: Path, out: Path) -> Path:
    write_atomic(out, cell_text(design_mod.load(design_path), str(design_path)))
    return out


def render_bench(bench: str, out: Path, **params) -> Path:
    check_bench(bench)
    if "cell" in params:
        check_cell_name(params["cell"])
    text = env().get_template(f"benches/{bench}.sp.j2").render(**params)
    write_atomic(out, text)
    return out
