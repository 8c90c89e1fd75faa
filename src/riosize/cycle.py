from __future__ import annotations

import argparse
import shutil
import subprocess
from pathlib import Path

from . import corners as corners_mod
from . import design as design_mod
from . import sigma as sigma_mod
from . import size as size_mod
from . import spec as spec_mod
from . import tomlfile
from .errors import InputError, NeedError
from .render import render_bench, render_cell

SAMPLES = 30       # the lock's mc_yield samples, the sigma's sample count


def _hash(design_path: Path) -> str:
    devices, rz, cc = size_mod.drawn_of(design_mod.load(design_path))
    return size_mod.devices_sha256(devices, rz, (cc[0], cc[0], cc[1]))


def _measured_on(mismatch: Path) -> str | None:
    return tomlfile.read(mismatch, "the mismatch file").get("devices_sha256") if mismatch.is_file() else None


def _read_by(config: Path) -> tuple[Path, Path]:
    """The schematic and the loop deck that the sign-off configuration names."""
    doc = tomlfile.read(config, "the sign-off configuration")
    schematic = doc.get("library", {}).get("schematic") if isinstance(doc.get("library"), dict) else None
    loop = [b.get("deck") for b in doc.get("bench", []) if isinstance(b, dict) and b.get("name") == "loop"]
    if not isinstance(schematic, str):
        raise InputError(f"{config}: key library.schematic: missing or not a path")
    if len(loop) != 1 or not isinstance(loop[0], str):
        raise InputError(f"{config}: key bench: expected one [[bench]] named loop with its deck")
    return Path(schematic.replace("{cell}", "opamp_2stage")), Path(loop[0])


def measure_sigma(config: Path, design: Path, mismatch: Path, limits: Path, build: Path) -> None:
    """30 mismatch samples of the loop bench on the schematic at every corner of LIMITS, by
    `signoff sim`, written to MISMATCH by `riosize sigma`. The cell and the loop deck are
    rendered where CONFIG reads them."""
    if shutil.which("signoff") is None:
        raise InputError("signoff: not found on PATH (the mismatch sigmas are measured by `signoff sim`)")
    schematic, deck = _read_by(config)
    render_cell(design, schematic)
    render_bench("loop", deck, cell="opamp_2stage")
    log = build / "sigma" / "loop.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    out = []
    for corner in corners_mod.table(limits):
        # signoff sim exits 1 where a row is missed, which a sigma may still use; riosize sigma
        # refuses a printout that lacks a corner's mismatch line.
        p = subprocess.run(["signoff", "sim", str(config), "loop", "--schematic", "--corner", corner,
                            "--samples", str(SAMPLES)], capture_output=True, text=True)
        out.append(p.stdout)
        if p.returncode not in (0, 1):
            log.write_text("".join(out) + p.stderr)
            raise RuntimeError(f"signoff sim {config} loop --corner {corner}: exit {p.returncode}; printout in {log}")
    log.write_text("".join(out))
    sigma_mod.main(argparse.Namespace(log=str(log), design=str(design), out=str(mismatch), limits=str(limits),
                                      samples=SAMPLES))


def main(args) -> int:
    spec_path = Path(args.spec)
    spec = spec_mod.load(spec_path)
    root, rel = size_mod.relative_name(spec_path)
    design = root / "design" / f"{rel}.sized.toml"
    mismatch = root / "design" / f"{rel}.mismatch.toml"
    limits = root / "signoff" / f"{rel}.limits.toml"
    config = root / "signoff" / f"{rel}.toml"
    for path, what in ((limits, "limits file"), (config, "sign-off configuration")):
        if not path.is_file():
            raise InputError(f"{path}: no {what}, which the sigmas are measured through; "
                             f"`riosize size {spec_path}` alone sizes the spec on estimated sigmas")
    if not 1 <= args.rounds <= 10:
        raise InputError(f"--rounds {args.rounds}: expected 1 to 10")
    build = Path("build") / rel
    keep = build / "cycle"
    seen: dict[str, int] = {}
    kept = None

    for round_ in range(1, args.rounds + 1):
        print(f"cycle: round {round_}, riosize size {spec_path}")
        try:
            size_mod.main(argparse.Namespace(spec=str(spec_path), vdd=args.vdd, hand=None, lut_root=".",
                                             out=None, no_cells=True, write_unmet=False, mismatch=None,
                                             limits=None))
        except NeedError as e:
            if kept is None:
                raise
            # A refusal never ends the cycle once a design met every need: that design and the
            # sigmas measured on it go back.
            shutil.copyfile(keep / "design.toml", design)
            shutil.copyfile(keep / "mismatch.toml", mismatch)
            print(f"cycle: round {round_} refused ({e}); round {kept}'s design, which met every need, is kept")
            break
        digest = _hash(design)
        if digest in seen:
            print(f"cycle: round {round_} repeats round {seen[digest]}'s design, so the cycle stops")
            if _measured_on(mismatch) != digest:
                measure_sigma(config, design, mismatch, limits, build)
            break
        seen[digest] = round_
        measure_sigma(config, design, mismatch, limits, build)
        keep.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(design, keep / "design.toml")
        shutil.copyfile(mismatch, keep / "mismatch.toml")
        kept = round_
    else:
        print(f"cycle: {args.rounds} rounds without a repeat; round {kept}'s design and its sigmas are kept")
    print(f"cycle: wrote {design} and {mismatch}")
    return 0
