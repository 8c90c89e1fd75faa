"""Runs one ngspice deck in batch, one thread, in its own run folder; reads its figures.

A figure is a whole output line 'name = number' (a `meas` result or a `print` of a scalar).
No wall-clock limit: a run is bounded by ngspice's own counts (the deck's iteration and point
limits). Anything that goes wrong stops with an error naming the run folder (architecture,
section 11): a non-zero exit, an ngspice error line, a failed measure, or a figure the caller
asked for that is missing or not a finite number. Never a zero or a default.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .errors import InputError

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
FAULT = re.compile(r"^\s*(error|fatal)\b|^\s*meas\b.*\bfailed|simulation interrupted|aborted"
                   r"|no simulations run", re.I)


def run(deck: str | Path, want=(), folder: str | Path | None = None) -> dict[str, float]:
    """Runs DECK with FOLDER (default: the deck's folder) as the working folder; returns every
    figure printed, and raises unless each name in WANT is among them."""
    deck = Path(deck).resolve()
    if not deck.is_file():
        raise InputError(f"{deck}: no such deck")
    exe = shutil.which("ngspice")
    if exe is None:
        raise InputError("ngspice: not found on PATH")
    folder = Path(folder).resolve() if folder else deck.parent
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    p = subprocess.run([exe, "-b", str(deck)], cwd=folder, env=env, capture_output=True, text=True)
    log = folder / f"{deck.stem}.log"
    log.write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    where = f"ngspice run in {folder} ({deck.name}; output in {log.name})"
    faults = [ln.strip() for ln in (p.stdout + "\n" + p.stderr).splitlines() if FAULT.search(ln)]
    if p.returncode != 0 or faults:
        first = faults[0] if faults else "no error line"
        raise RuntimeError(f"{where}: exit {p.returncode}: {first}")
    figures: dict[str, float] = {}
    bad: dict[str, str] = {}
    for line in p.stdout.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        name, text = m.groups()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            bad[name] = text
        elif figures.setdefault(name, value) != value:
            raise RuntimeError(f"{where}: {name} printed twice, {figures[name]} and {value}")
    for name in want:
        if name in bad:
            raise RuntimeError(f"{where}: {name} is not a number: {bad[name]!r}")
        if name not in figures:
            raise RuntimeError(f"{where}: {name} missing from the output")
    return figures
