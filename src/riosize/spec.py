from __future__ import annotations

import hashlib
import json
import math
import re
from pathlib import Path

from . import tomlfile
from .errors import InputError

CORNERS = ("tt", "ss", "ff", "sf", "fs")
RZ_RULES = ("infinite", "lhp", "on_p2")

# KEYS
# (low, high, unit) of each number. The ranges are what a two-stage buffer on the 1.8 V devices
# of sky130 can be asked, with vdd up to the devices' 1.95 V.
NUMBERS = {
    "gbw_hz": (1e3, 1e9, "Hz"),
    "cload_f": (1e-15, 1e-9, "F"),
    "cc_f": (1e-15, 1e-9, "F"),
    "cc_over_cl": (0.01, 10.0, "(a ratio)"),
    "p2_over_gbw": (0.5, 20.0, "(a ratio)"),
    "c1_f": (0.0, 1e-9, "F"),
    "rz_gm2": (1.0, 100.0, "(Rz times gm2)"),
    "zero_over_p2": (0.3, 1.0, "(a ratio)"),
    "ibias_a": (1e-7, 1e-3, "A"),
}
VDD = (1.0, 1.95)
CAP_SCALE = (0.5, 2.0)
REQUIRED = ("name", "topology", "cell", "gbw_hz", "cload_f", "p2_over_gbw", "vdd_v",
            "ibias_a", "cap_scale")
OPTIONAL = ("cc_f", "cc_over_cl", "c1_f", "rz_rule", "rz_gm2", "zero_over_p2")
DESIGN_KEYS = ("M1", "RZ", "CC")      # tables of a sized design file


def _number(path, key, value, low, high, unit):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise InputError(f"{path}: key {key}: expected a number in {unit}, got {value!r}")
    if not math.isfinite(value) or not low <= value <= high:
        raise InputError(f"{path}: key {key}: {value} {unit} is outside {low:g}..{high:g}")
    return float(value)


def _as_float(value):
    if isinstance(value, dict):
        return {k: _as_float(v) for k, v in value.items()}
    if isinstance(value, list):
        return [_as_float(v) for v in value]
    if isinstance(value, int) and not isinstance(value, bool):
        return float(value)
    return value


def identity(raw: dict) -> str:
    """sha256 of a spec's keys and values, blind to comments and layout."""
    # 22e6 and 22000000 load as the same number, so whole numbers are hashed as floats
    text = json.dumps(_as_float(raw), sort_keys=True, separators=(",", ":"), default=str)
    return hashlib.sha256(text.encode()).hexdigest()


# LOAD
def load(path: str | Path) -> dict:
    """The checked spec with spec["cc_f"] always set, from cc_f or cc_over_cl x cload_f."""
    path = Path(path)
    raw = tomlfile.read(path, "the spec file")

    # a sized design file given by mistake
    found = [k for k in DESIGN_KEYS if k in raw]
    if found and "topology" not in raw:
        raise InputError(f"{path}: this is a sized design file (it has the keys {', '.join(found)}), "
                         "where a spec file (spec/NAME.toml) is expected")

    # keys present
    for key in raw:
        if key not in REQUIRED and key not in OPTIONAL:
            raise InputError(f"{path}: key {key}: unknown key")
    for key in REQUIRED:
        if key not in raw:
            raise InputError(f"{path}: key {key}: missing")
    spec = {"path": str(path), "sha256": identity(raw)}

    # names
    for key in ("name", "topology", "cell"):
        if not isinstance(raw[key], str) or not raw[key]:
            raise InputError(f"{path}: key {key}: expected a name, got {raw[key]!r}")
        spec[key] = raw[key]
    if not re.fullmatch(r"[A-Za-z0-9][A-Za-z0-9_.-]*", spec["name"]):
        raise InputError(f"{path}: key name: {spec['name']!r} is not a plain name "
                         "(letters, digits, _ . -; it names the folder build/NAME)")
    if spec["topology"] != "two_stage_miller":
        raise InputError(f"{path}: key topology: only two_stage_miller is built, got {spec['topology']!r}")

    # numbers
    for key, (low, high, unit) in NUMBERS.items():
        if key in raw:
            spec[key] = _number(path, key, raw[key], low, high, unit)
    if ("cc_f" in raw) == ("cc_over_cl" in raw):
        raise InputError(f"{path}: key cc_f: give the Miller capacitor as cc_f or as cc_over_cl, one of the two")
    if "cc_over_cl" in spec:
        spec["cc_f"] = spec["cc_over_cl"] * spec["cload_f"]
    # Without c1_f the sizer counts C1 from M6's gate
    spec.setdefault("c1_f", None)
    if spec["c1_f"] is not None and spec["c1_f"] >= spec["cload_f"]:
        raise InputError(f"{path}: key c1_f: {spec['c1_f']:g} F is not below cload_f")

    # Rz rule
    rule = raw.get("rz_rule", "on_p2")
    if rule not in RZ_RULES:
        raise InputError(f"{path}: key rz_rule: {rule!r} is none of {', '.join(RZ_RULES)}")
    spec["rz_rule"] = rule
    if "zero_over_p2" in raw and rule != "on_p2":
        raise InputError(f"{path}: key zero_over_p2: goes with rz_rule = \"on_p2\" only")
    spec["zero_over_p2"] = spec.get("zero_over_p2", 1.0)
    if (rule == "lhp") != ("rz_gm2" in raw):
        raise InputError(f"{path}: key rz_gm2: needed with rz_rule = \"lhp\" and only then")
    if rule == "lhp" and spec["rz_gm2"] <= 1.0:
        raise InputError(f"{path}: key rz_gm2: {spec['rz_gm2']:g} must be above 1 for a "
                         "left-half-plane zero (1 puts it at infinity)")

    # supplies
    vdd = raw["vdd_v"]
    if not isinstance(vdd, list) or not vdd:
        raise InputError(f"{path}: key vdd_v: expected a list of supplies in V, the sizing supply first")
    spec["vdd_v"] = [_number(path, f"vdd_v[{i}]", v, *VDD, "V") for i, v in enumerate(vdd)]

    # Cc by corner
    scale = raw["cap_scale"]
    if not isinstance(scale, dict) or not scale:
        raise InputError(f"{path}: key cap_scale: expected a table of corner = scale")
    for corner in scale:
        if corner not in CORNERS:
            raise InputError(f"{path}: key cap_scale.{corner}: unknown corner (one of {', '.join(CORNERS)})")
    for corner in CORNERS:
        if corner not in scale:
            raise InputError(f"{path}: key cap_scale.{corner}: missing")
    spec["cap_scale"] = {c: _number(path, f"cap_scale.{c}", scale[c], *CAP_SCALE, "(a ratio)")
                         for c in CORNERS}
    return spec
