from __future__ import annotations

import os
import re
import shutil
import tempfile
from pathlib import Path

from ..errors import InputError


def check_folder(out_dir: Path, design_path: Path) -> None:
    if out_dir.resolve() == design_path.resolve():
        raise InputError(f"--out {out_dir}: is the design file")
    if out_dir.exists() and not out_dir.is_dir():
        raise InputError(f"--out {out_dir}: is a file, not a folder")
    for parent in out_dir.parents:
        if parent.exists() and not parent.is_dir():
            raise InputError(f"--out {out_dir}: {parent} is a file, not a folder")
    if out_dir.is_dir() and not os.access(out_dir, os.W_OK | os.X_OK, effective_ids=True):
        raise InputError(f"--out {out_dir}: the folder is not writable")


def _uses(top_mag: Path) -> set[str]:
    """The subcells that a .mag file places."""
    if not top_mag.is_file():
        return set()
    text = top_mag.read_text(errors="replace")
    return set(re.findall(r"^use (\S+)", text, flags=re.M))


class Stage:
    """A fresh folder beside the output folder, on the same file system, where a run writes
    everything. Its results replace their namesakes in the output folder only through
    publish(); on any failure the stage, and every folder made for it, is removed."""

    def __init__(self, out_dir: Path):
        self.out_dir = out_dir
        self.path: Path | None = None
        self.made: Path | None = None      # the highest folder made for the stage

    def __enter__(self) -> Stage:
        where = self.out_dir.resolve()
        missing = [p for p in where.parents if not p.exists()]
        self.made = missing[-1] if missing else None
        try:
            where.parent.mkdir(parents=True, exist_ok=True)
            self.path = Path(tempfile.mkdtemp(prefix=f".{where.name}.", dir=where.parent))
        except OSError as e:
            self._remove()
            raise InputError(f"--out {self.out_dir}: cannot write there "
                             f"({e.strerror or e})") from None
        return self

    def __exit__(self, kind, value, trace):
        self._remove()
        if kind is not None and self.made is not None:
            shutil.rmtree(self.made, ignore_errors=True)
        return False

    def _remove(self):
        if self.path is not None and self.path.exists():
            shutil.rmtree(self.path, ignore_errors=True)

    def publish(self, top: str) -> None:
        """Moves every file of the stage into the output folder: the device cells first and
        the top cell's .mag, GDS and script after them. Device cells that the previous top
        cell placed and the new one does not are removed."""
        try:
            self._publish(top)
        except OSError as e:
            raise InputError(f"--out {self.out_dir}: cannot write there "
                             f"({e.strerror or e})") from None

    def _publish(self, top):
        stage, out_dir = self.path, self.out_dir
        files = sorted(p.relative_to(stage) for p in stage.rglob("*") if p.is_file())
        if not out_dir.exists():
            os.chmod(stage, 0o777 & ~_umask())
            os.rename(stage, out_dir)
            return
        for name in files:
            target = out_dir / name
            if target.is_dir() or (target.parent.exists() and not target.parent.is_dir()):
                raise InputError(f"--out {out_dir}: {target} is in the way (a folder or "
                                 f"under a file)")

        old = _uses(out_dir / f"{top}.mag")
        new = {p.stem for p in files if p.suffix == ".mag"}
        tops = {f"{top}.mag", f"{top}.gds", f"{top}.tcl"}
        order = ([p for p in files if str(p) not in tops]
                 + [Path(n) for n in sorted(tops) if (stage / n).is_file()])
        for name in order:
            (out_dir / name).parent.mkdir(exist_ok=True)
            os.replace(stage / name, out_dir / name)
        for name in sorted(old - new):
            stale = out_dir / f"{name}.mag"
            if "/" not in name and stale.is_file():
                stale.unlink()


def _umask() -> int:
    mask = os.umask(0)
    os.umask(mask)
    return mask
