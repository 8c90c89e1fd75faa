from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

from .errors import InputError

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")  # a meas result or a scalar print
FAULT = re.compile(r"^\s*(error|fatal)\b|^\s*meas\b.*\bfailed|simulation interrupted|aborted"
                   r"|no simulations run", re.I)
# signoff's start-up lines for sky130, which sim and mc use so that both simulate alike
SIGNOFF_SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                     "set ngbehavior=hsa")

# RUNNING PROCESSES
# stop() may be called from a signal handler on the thread that is starting a run, so the lock
# must be re-entrant, and a run checks the flag again once its process is registered.
_LOCK = threading.RLock()
_STOPPED = threading.Event()
_RUNNING: set[subprocess.Popen] = set()


class Interrupted(Exception):
    """A run stopped by stop(), kept apart from RuntimeError (a failed run)."""


def stop() -> None:
    """Kill every ngspice process that run() started and refuse new ones."""
    _STOPPED.set()
    with _LOCK:
        for process in list(_RUNNING):
            process.kill()


def stopped() -> bool:
    return _STOPPED.is_set()


def reset() -> None:
    """Allow runs again once a command has ended its stopped runs."""
    _STOPPED.clear()


def spawn(command: list[str], folder: Path, env: dict, merge: bool = False) -> tuple[int, str, str]:
    """Run COMMAND in FOLDER in a session of its own, registered so that stop() kills it, and
    return its exit code, stdout and stderr (stderr in stdout with MERGE)."""
    with _LOCK:
        if _STOPPED.is_set():
            raise Interrupted(f"{folder}: not started")
        process = subprocess.Popen(command, cwd=folder, env=env, text=True, errors="replace",
                                   stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT if merge else subprocess.PIPE,
                                   start_new_session=True)
        _RUNNING.add(process)
    try:
        if _STOPPED.is_set():
            process.kill()
        stdout, stderr = process.communicate()
    except BaseException:
        process.kill()
        process.wait()
        raise
    finally:
        with _LOCK:
            _RUNNING.discard(process)
    if _STOPPED.is_set():
        raise Interrupted(f"{folder}: killed")
    return process.returncode, stdout, stderr or ""


def run(deck: str | Path, want=(), folder: str | Path | None = None) -> dict[str, float]:
    """Run DECK in batch with one thread, in FOLDER (default: the deck's folder), and return every
    figure it printed. Raises unless each name in WANT is among them."""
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

    # ngspice gets its own session, so a Ctrl-C at the terminal reaches only riosize, which then
    # kills the runs it started. There is no wall-clock limit: a run is bounded by the deck's own
    # iteration and point limits.
    try:
        returncode, stdout, stderr = spawn([exe, "-b", str(deck)], folder, env)
    except Interrupted as e:
        raise Interrupted(f"ngspice run in {e}, interrupted") from None

    # FAULTS
    log = folder / f"{deck.stem}.log"
    log.write_text(stdout + "\n--- stderr ---\n" + stderr)
    where = f"ngspice run in {folder} ({deck.name}; output in {log.name})"
    faults = [line.strip() for line in (stdout + "\n" + stderr).splitlines() if FAULT.search(line)]
    if returncode != 0 or faults:
        first = faults[0] if faults else "no error line"
        raise RuntimeError(f"{where}: exit {returncode}: {first}")

    # FIGURES
    # A figure that is missing, printed twice with two values, or not a finite number is an
    # error naming the run folder, never a zero or a default.
    figures: dict[str, float] = {}
    bad: dict[str, str] = {}
    for line in stdout.splitlines():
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
