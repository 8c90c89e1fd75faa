import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def fresh_size(work: Path, spec: str, extra: list[str]) -> tuple[str, int, str]:
    """`riosize size` of SPEC (a path under the project) run in WORK as `make size` runs it, with
    spec/, design/, signoff/ and build/lut linked to the project's, so that the paths the design
    file records are the project's own. Returns the text of WORK/sized.toml ("" when none), the
    exit code and stderr."""
    work.mkdir(parents=True, exist_ok=True)
    (work / "build").mkdir()
    (work / "build" / "lut").symlink_to(ROOT / "build" / "lut")
    for name in ("spec", "design", "signoff"):
        (work / name).symlink_to(ROOT / name)
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    p = subprocess.run([sys.executable, "-m", "riosize.cli", "size", spec, "--vdd", "1.5", "--out",
                        str(work / "sized.toml"), "--no-cells", *extra], cwd=work, env=env,
                       capture_output=True, text=True)
    out = work / "sized.toml"
    return (out.read_text() if out.exists() else ""), p.returncode, p.stderr
