from __future__ import annotations

import fcntl
import os
from pathlib import Path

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


