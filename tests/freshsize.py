import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def fresh_size(work: Path, spec: str, hand_json: str, extra: list[str]) -> tuple[str, list[int], str]:
    """`riosize hand` and `riosize size` of SPEC (a path under the project) run in WORK, with spec/,
    design/, signoff/ and build/lut linked to the project's, so that the paths the design file
    records are the project's own. Returns the text of WORK/sized.toml ("" when none), the two
    exit codes and the last stderr."""
    work.mkdir(parents=True, exist_ok=True)
    (work / "build").mkdir()
    (work / "build" / "lut").symlink_to(ROOT / "build" / "lut")
    for name in ("spec", "design", "signoff"):
        (work / name).symlink_to(ROOT / name)
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    codes, err = [], ""
    for args in (["hand", spec, "--out", hand_json],
                 ["size", spec, "--vdd", "1.5", "--hand", hand_json, "--out", str(work / "sized.toml"),
                  "--no-cells", *extra]):
        p = subprocess.run([sys.executable, "-m", "riosize.cli", *args], cwd=work, env=env,
                           capture_output=True, text=True)
        codes.append(p.returncode)
        err = p.stderr
    out = work / "sized.toml"
    return (out.read_text() if out.exists() else ""), codes, err
