from __future__ import annotations

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from .. import design as design_mod
from ..errors import InputError
from ..render import env
from .draw import draw, um
from .output import Stage, check_folder
from .plan import CELL, plan

MAGIC_TIMEOUT = 900       # seconds


def _shown(path: Path) -> str:
    """The design's path as the script names it: relative to the working folder when it lies
    under it, else its file name, so no absolute path into a clone gets into the script."""
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return path.name


def script(design_path: Path) -> str:
    d = design_mod.load(design_path)
    try:
        cv = draw(plan(d))
    except InputError as e:
        raise InputError(f"{design_path}: {e}") from None
    x0, y0, x1, y1 = cv.bbox()
    return env().get_template(f"layout/{CELL}.tcl.j2").render(
        cell=CELL, design=_shown(design_path), insts=cv.insts,
        rects=[r if r[0] == "#" else (r[0], um(r[1]), um(r[2]), um(r[3]), um(r[4]))
               for r in cv.rects],
        labels=[(text, layer, um(a), um(b), um(c), um(e), i)
                for (text, layer, a, b, c, e, i) in cv.labels],
        size=f"{um(x1 - x0)} x {um(y1 - y0)} um")


def _magic():
    magic = shutil.which("magic")
    if magic is None:
        raise InputError("magic is not on PATH: the layout step needs Magic")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set: the layout step needs the sky130A kit")
    rc = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise InputError(f"{rc}: no such file: the layout step needs the sky130A kit's magicrc")
    return magic, rc


def _run_magic(magic, rc, stage: Path) -> None:
    run = stage / "run"
    run.mkdir()
    log = run / "magic.log"
    cmd = [magic, "-dnull", "-noconsole", "-rcfile", str(rc), f"../{CELL}.tcl"]
    with open(log, "w") as fh:
        try:
            p = subprocess.run(cmd, cwd=run, stdout=fh, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL, timeout=MAGIC_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"magic timed out after {MAGIC_TIMEOUT} s") from None

    # The stage goes with a failed run, so the log is copied to the system's temporary folder.
    text = log.read_text(errors="replace")
    bad = [ln for ln in text.splitlines()
           if ln.startswith("RIOSIZE-ERROR") or "couldn't be read" in ln
           or ln.startswith("Error") or "I/O error" in ln]
    if p.returncode != 0 or bad or "RIOSIZE-DONE" not in text:
        why = bad[0] if bad else f"exit status {p.returncode}"
        handle, kept = tempfile.mkstemp(prefix="riosize-layout-", suffix=".log")
        with os.fdopen(handle, "w") as fh:
            fh.write(text)
        raise RuntimeError(f"magic failed ({why}); log in {kept}")
    for name in (f"{CELL}.mag", f"{CELL}.gds"):
        f = stage / name
        if not f.is_file() or f.stat().st_size == 0:
            raise RuntimeError(f"magic wrote no {name}")


def build(design_path: Path, out_dir: Path, run_magic: bool = True) -> list[Path]:
    design_path, out_dir = Path(design_path), Path(out_dir)
    check_folder(out_dir, design_path)
    if run_magic:
        magic, rc = _magic()
    text = script(design_path)

    # Magic loads a .mag it finds before drawing a cell of that name, so it runs in a fresh
    # folder, and the old layout stays in place until the new one is complete.
    with Stage(out_dir) as stage:
        (stage.path / f"{CELL}.tcl").write_text(text)
        if run_magic:
            _run_magic(magic, rc, stage.path)
        stage.publish(CELL)
    if not run_magic:
        return [out_dir / f"{CELL}.tcl"]
    return [out_dir / f"{CELL}.tcl", out_dir / f"{CELL}.mag", out_dir / f"{CELL}.gds"]
