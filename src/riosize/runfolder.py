from __future__ import annotations

import fcntl
import os
import signal
import sys
import threading
from pathlib import Path

from . import ngspice
from .errors import InputError


def lock_folder(out: Path, command: str) -> int:
    """Create OUT if needed and hold an exclusive flock on OUT/.lock. The kernel drops it when the
    process ends, however it ends."""
    # The lock file is left in place, because removing it would let two runs lock two files.
    try:
        nearest = next(p for p in (out, *out.parents) if p.exists() or p == p.parent)
        if not nearest.is_dir():
            what = "a file" if nearest == out else f"its parent {nearest} is a file"
            raise InputError(f"--out {out}: {what}, not a folder")
        out.mkdir(parents=True, exist_ok=True)
        fd = os.open(out / ".lock", os.O_RDWR | os.O_CREAT, 0o644)
    except OSError as e:
        raise InputError(f"--out {out}: cannot write there ({e.strerror or e})") from None
    try:
        fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except OSError:
        os.close(fd)
        raise InputError(f"--out {out}: folder in use by another riosize {command} run "
                         f"(its lock is {out / '.lock'})") from None
    return fd


def default_jobs() -> int:
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1




def interruptible(command: str, body, args) -> int:
    """BODY(ARGS), with Ctrl-C and SIGTERM killing every ngspice run it started. A stopped command
    prints one line and exits 128 plus the signal's number."""
    caught: list[int] = []

    def on_signal(signum, frame):
        caught.append(signum)
        ngspice.stop()

    previous = {}
    if threading.current_thread() is threading.main_thread():
        for s in (signal.SIGINT, signal.SIGTERM):
            previous[s] = signal.getsignal(s)
            signal.signal(s, on_signal)
    try:
        return body(args)
    except (ngspice.Interrupted, KeyboardInterrupt) as e:
        ngspice.stop()
        print(f"riosize {command}: interrupted; {str(e) or 'no table written'}", file=sys.stderr,
              flush=True)
        return 128 + (caught[0] if caught else signal.SIGINT)
    finally:
        ngspice.reset()
        for s, handler in previous.items():
            signal.signal(s, handler if handler is not None else signal.SIG_DFL)
