from __future__ import annotations

from pathlib import Path

from . import design as design_mod
from . import spec as spec_mod
from . import tomlfile
from .errors import InputError

FIGURES = ("gain_db", "gbw_hz", "pm_deg")


def references(root: Path) -> list[dict]:
    """The committed designs whose mismatch file was measured on them as they stand: spec/R.toml,
    design/R.sized.toml and design/R.mismatch.toml for each R, with the mismatch file's
    devices_sha256 equal to the design's."""
    from .size import devices_sha256, drawn_of

    out = []
    for mismatch in sorted((root / "design").rglob("*.mismatch.toml")):
        rel = mismatch.relative_to(root / "design").as_posix().removesuffix(".mismatch.toml")
        design_path, spec_path = root / "design" / f"{rel}.sized.toml", root / "spec" / f"{rel}.toml"
        if not design_path.is_file() or not spec_path.is_file():
            continue
        d = design_mod.load(design_path)
        devices, rz, cc = drawn_of(d)
        doc = tomlfile.read(mismatch, "the mismatch file")
        if doc.get("devices_sha256") != devices_sha256(devices, rz, (cc[0], cc[0], cc[1])):
            continue
        out.append({"name": rel, "spec": spec_mod.load(spec_path), "devices": devices, "rz": rz, "cc": cc,
                    "mismatch_path": mismatch, "design_path": design_path, "spec_path": spec_path})
    return out


def ratios(refs: list[dict], sigmas: dict, offsets: dict, corners) -> dict:
    """The greatest ratio over REFS, at each corner, of each figure's mismatch sigma to the
    design's offset sigma by Pelgrom's rule (OFFSETS, mV by name), the crossing's sigma taken as
    a share of the spec's GBW target. SIGMAS holds each reference's sigma tables by name."""
    if not refs:
        raise InputError("design/: no committed design has a mismatch file measured on it as it "
                         "stands, so no sigma can be estimated; give --mismatch")
    out = {key: {} for key in FIGURES}
    for c in corners:
        for key in FIGURES:
            values = []
            for ref in refs:
                scale = ref["spec"]["gbw_hz"] if key == "gbw_hz" else 1.0
                values.append(sigmas[ref["name"]][key][c] / scale / offsets[ref["name"]])
            out[key][c] = max(values)
    return out


def sigmas(ratio: dict, offset_mv: float, gbw_target_hz: float) -> dict:
    """The estimated sigma tables of a design whose offset sigma is OFFSET_MV by Pelgrom's rule."""
    return {key: {c: r * offset_mv * (gbw_target_hz if key == "gbw_hz" else 1.0) for c, r in table.items()}
            for key, table in ratio.items()}
