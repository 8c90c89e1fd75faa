from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from . import design as design_mod
from . import smallsignal
from . import spec as spec_mod
from . import tomlfile
from .errors import InputError

FIGURES = ("gain_db", "gbw_hz", "pm_deg")
STEP = 1.02          # the crossing's neighbours on each side, for the slopes
FLATTEST = 1.0       # dB a decade


# THE LOOP'S SENSITIVITY
# Mismatch moves the loop gain near its crossing by some share, and the crossing moves by that
# share times 20 over the slope of |T| in dB a decade: a loop that falls slowly through 0 dB
# spreads its crossing widely. The phase margin then moves with the phase's slope.
def sensitivity(p: dict, ugf_hz: float) -> dict:
    """The slope of |T| at the crossing in dB a decade and of its phase in deg per neper, of the
    nodal model's parameters P."""
    f = np.array([ugf_hz / STEP, ugf_hz * STEP])
    t = smallsignal.loop_gain(p, f)
    span = 2 * math.log(STEP)
    db = 20 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    # A loop flatter than FLATTEST at its crossing is taken at FLATTEST, so that its spread is
    # large but finite.
    slope = min(float((db[1] - db[0]) / (span / math.log(10))), -FLATTEST)
    return {"ugf_hz": ugf_hz, "slope_db_dec": slope, "phase_deg_np": float((phase[1] - phase[0]) / span)}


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


def ratios(refs: list[dict], sigmas: dict, loops: dict, corners) -> dict:
    """At each corner, the greatest over REFS of: the gain's sigma; the spread of the loop gain at
    the crossing, the crossing's sigma as a share of the crossing times the slope over 20; and
    the phase margin's sigma beyond what that spread gives through the phase's slope. SIGMAS
    holds each reference's sigma tables and LOOPS its sensitivity() at each corner, by name."""
    if not refs:
        raise InputError("design/: no committed design has a mismatch file measured on it as it "
                         "stands, so no sigma can be estimated; give --mismatch")
    out = {"gain_db": {}, "spread": {}, "pm_floor_deg": {}}
    for c in corners:
        gain, spread, floor = [], [], []
        for ref in refs:
            s, loop = sigmas[ref["name"]], loops[ref["name"]][c]
            share = s["gbw_hz"][c] / loop["ugf_hz"]
            gain.append(s["gain_db"][c])
            spread.append(share * abs(loop["slope_db_dec"]) / 20)
            floor.append(max(s["pm_deg"][c] - abs(loop["phase_deg_np"]) * share, 0.0))
        out["gain_db"][c], out["spread"][c], out["pm_floor_deg"][c] = max(gain), max(spread), max(floor)
    return out


def sigmas(ratio: dict, loops: dict) -> dict:
    """The estimated sigma tables of a design whose sensitivity() at each corner is LOOPS."""
    out = {key: {} for key in FIGURES}
    for c, loop in loops.items():
        share = ratio["spread"][c] * 20 / abs(loop["slope_db_dec"])
        out["gain_db"][c] = ratio["gain_db"][c]
        out["gbw_hz"][c] = share * loop["ugf_hz"]
        out["pm_deg"][c] = abs(loop["phase_deg_np"]) * share + ratio["pm_floor_deg"][c]
    return out
