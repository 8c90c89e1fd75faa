from __future__ import annotations

from pathlib import Path

from . import tomlfile
from .errors import InputError

# KEYS
# Each device has a finger width w (um), length l (um) and finger count. Rz is one or more
# res_high_po_0p35 segments of body length l, joined in parallel or in series (connect), and Cc is
# a count of MIM units of w x l.
MOS = {"M1": "nfet", "M2": "nfet", "M3": "pfet", "M4": "pfet", "M5": "nfet",
       "M6": "pfet", "M7": "nfet", "M8": "nfet"}
MOS_KEYS = {"role", "w", "l", "fingers"}
TOP_KEYS = {"cell", "ports", "ibias_ua", "cload_pf", "expected"} | set(MOS) | {"RZ", "CC"}
SPEC_KEYS = ("topology", "gbw_hz")      # keys of a spec file
# Kit limits of nfet/pfet_01v8 (L >= 0.15 um, W >= 0.42 um), res_high_po_0p35 (L >= 0.5 um) and
# cap_mim_m3_2 (2 to 30 um on a side, the device generator's wmin and wmax)
LIMITS = {
    "mos.w": (0.42, 100.0), "mos.l": (0.15, 20.0), "mos.fingers": (1, 200),
    "RZ.l": (0.5, 50.0), "RZ.segments": (1, 20),
    "CC.w": (2.0, 30.0), "CC.l": (2.0, 30.0), "CC.units": (1, 40),
}
GRID = 0.005  # the kit's manufacturing grid, um
RZ_CONNECT = ("parallel", "series")


def _num(path: Path, key: str, value, lo, hi, integer=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise InputError(f"{path}: key {key}: expected a number, got {value!r}")
    if integer and not isinstance(value, int):
        raise InputError(f"{path}: key {key}: expected a whole number, got {value!r}")
    if not lo <= value <= hi:
        raise InputError(f"{path}: key {key}: {value} is outside {lo}..{hi}")
    if not integer:
        steps = round(value / GRID)
        if abs(steps * GRID - value) > 1e-9:
            raise InputError(f"{path}: key {key}: {value} is off the kit's {GRID} um grid")
    return value


# LOAD
def load(path: str | Path) -> dict:
    path = Path(path)
    data = tomlfile.read(path, "the design file")

    # a spec file given by mistake
    found = [k for k in SPEC_KEYS if k in data]
    if found and "M1" not in data:
        raise InputError(f"{path}: this is a spec file (it has the keys {', '.join(found)}), "
                         "where a sized design file (design/NAME.sized.toml) is expected")

    # keys present
    unknown = set(data) - TOP_KEYS
    if unknown:
        raise InputError(f"{path}: key {sorted(unknown)[0]}: unknown key")
    for key in ["cell", *MOS, "RZ", "CC"]:
        if key not in data:
            raise InputError(f"{path}: key {key}: missing")
    if data["cell"] != "opamp_2stage":
        raise InputError(f"{path}: key cell: only opamp_2stage is built, got {data['cell']!r}")

    # transistors
    for name in MOS:
        dev = data[name]
        if not isinstance(dev, dict):
            raise InputError(f"{path}: key {name}: expected a table")
        for k in sorted(set(dev) - MOS_KEYS):
            raise InputError(f"{path}: key {name}.{k}: unknown key")
        for k in ("w", "l", "fingers"):
            if k not in dev:
                raise InputError(f"{path}: key {name}.{k}: missing")
        _num(path, f"{name}.w", dev["w"], *LIMITS["mos.w"])
        _num(path, f"{name}.l", dev["l"], *LIMITS["mos.l"])
        _num(path, f"{name}.fingers", dev["fingers"], *LIMITS["mos.fingers"], integer=True)

    # Rz and Cc
    for name, keys in (("RZ", {"l": False, "segments": True}),
                       ("CC", {"w": False, "l": False, "units": True})):
        dev = data[name]
        if not isinstance(dev, dict):
            raise InputError(f"{path}: key {name}: expected a table")
        extra = {"role", "connect"} if name == "RZ" else {"role"}
        for k in sorted(set(dev) - set(keys) - extra):
            raise InputError(f"{path}: key {name}.{k}: unknown key")
        for k, integer in keys.items():
            if k not in dev:
                raise InputError(f"{path}: key {name}.{k}: missing")
            _num(path, f"{name}.{k}", dev[k], *LIMITS[f"{name}.{k}"], integer=integer)

    # Rz segments in parallel or in series
    rz = data["RZ"]
    if "connect" not in rz:
        raise InputError(f"{path}: key RZ.connect: missing")
    if rz["connect"] not in RZ_CONNECT:
        raise InputError(f"{path}: key RZ.connect: expected \"parallel\" or \"series\", "
                         f"got {rz['connect']!r}")
    if rz["connect"] == "series" and rz["segments"] % 2 == 0:
        raise InputError(f"{path}: key RZ.segments: a series Rz needs an odd count, so that its NZ "
                         f"end lies at the bottom beside Cc, got {rz['segments']}")

    # input pair
    if data["M1"]["fingers"] != data["M2"]["fingers"] or data["M1"]["w"] != data["M2"]["w"] \
            or data["M1"]["l"] != data["M2"]["l"]:
        raise InputError(f"{path}: key M2: the input pair must equal M1")
    if data["M1"]["fingers"] % 4:
        raise InputError(f"{path}: key M1.fingers: the common-centroid pattern needs a multiple of 4")
    return data
