from __future__ import annotations

import contextlib
import functools
import hashlib
import json
import math
import os
import tempfile
from pathlib import Path

from . import corners as corners_mod
from . import design as design_mod
from . import hand as hand_mod
from . import confirm as confirm_mod
from . import estimate, lut, ngspice, smallsignal, tomlfile
from .layout import plan as layout_plan
from . import spec as spec_mod
from .errors import InputError, NeedError
from .render import render_cell, write_atomic

# SIZING RULES
# Every need is held at every corner of the locked [[corner]] table (process, temperature, res
# and cap) at the supply given. Each role takes the first L in its list that meets its need.
#
#   role            devices    gm/ID   L (um)          need
#   bias            M8 M5 M7   18      1.0             one L so that the mirrors copy
#   input pair      M1 M2      20..24  2.0 4.0         tail headroom VCM - VGS1 - VDSsat5
#   second stage    M6         12.5    0.5 0.35        gate within C1, the pair saturated
#   sink            M7         (bias)  1.0             I6 from the gm2 need
#   mirror load     M3 M4      (VSG6)  1.0 0.75 0.5 0.35  its pole above the crossing
#
# The pair sits in weak inversion for the least VGS at 1.5 V and the least current for its gm.
# M6 is kept as short as its gate capacitance needs, because X1 = VDD - VSG6 decides whether M2
# stays in saturation when the pfet threshold is high (sf at -40 C). The mirror copies VSG6 at tt
# so that the first stage is balanced, and it is as long as its pole allows, for matching.

NOMINAL = "tt"
NFET, PFET = "nfet_01v8", "pfet_01v8"
GM_ID = {"bias": 18.0, "m6": 12.5}
PAIR_CHOICES = [(l, g) for l in (2.0, 4.0) for g in (20.0, 21.0, 22.0, 23.0, 24.0)]
L_CHOICES = {"bias": [1.0], "m6": [0.5, 0.35], "mirror": [1.0, 0.75, 0.5, 0.35]}
PAIR_VDS_GUESS_V = 0.25   # VDS1 before X1 is known
TAIL_GUESS_V = 0.13       # VTAIL before the pair's VGS is known
TAIL_MARGIN_V = 0.030     # M5's VDS over its VDSsat, V
PAIR_MARGIN_V = 0.030     # M2's VDS over its VDSsat, V
MIRROR_OVER_GBW = 3.0     # mirror pole gm3 / C_N1 over gm1 / Cc, every corner
K_SIGMA = 2.7             # mismatch sigmas between the nominal gain or PM and its limit
# The extraction's cost beyond X1's wiring, which the model holds: on c396d57's layout the
# extracted loop read up to 1.7 deg and 12.1 % below the model at the eleven corners, most of it
# the wiring on OUT and the MIM's fringe beside Cc.
PM_ALLOW_DEG = 2.0
GAIN_ALLOW_DB = 1.0       # the tables' gain against the simulated one
GBW_ALLOW = 0.15
# The nodal model against the schematic's loop bench: beyond these the simulated figure decides
MODEL_BOUND = {"gain_db": 1.0, "ugf_hz": 0.10, "pm_deg": 3.0}   # dB, share, deg
# The drawing's and the design file's own bounds, taken from them
RZ_MIN_L = layout_plan.RZ_MIN_L / 1000          # shortest Rz body the layout draws, um
RZ_MAX_SEGMENTS = design_mod.LIMITS["RZ.segments"][1]
CC_MIN_SIDE, CC_MAX_SIDE = design_mod.LIMITS["CC.w"]    # cap_mim_m3_2's sides, um
CC_MAX_UNITS = design_mod.LIMITS["CC.units"][1]
FINGERS_MAX = design_mod.LIMITS["mos.fingers"][1]
RZ_MAX_L = 25.0           # longest Rz body; a longer Rz is split into series bodies
# X1's metal in the layout, 98.6 fF in the extraction of c396d57, counted in C1 and in the loop model
C1_WIRE_F = 100e-15
C1_PASSES = 30            # passes of the counted C1, and its tolerance
C1_TOL_F = 0.1e-15
C1_OVER_CC_MAX = 0.5      # a counted C1 above this share of Cc takes the next, shorter M6
ITER = 8                  # fixed-point passes for the op point's node voltages
GRID = 0.01               # the layout's MOS grid, um
MAX_EXTRA = 200           # steps of the least-finger searches of the tail and M7
# Pelgrom coefficients of the difference between two equal diodes at equal current under the
# kit's mismatch at tt, mV um, from 60 seeds each at L 0.5 to 2 um (the performance notes, part 15)
AVT_MV_UM = {NFET: 5.0, PFET: 8.1}
OFFSET_MARGIN = 1.25      # the predicted offset sigma times this must stay under the limit
OFFSET_SYS_MARGIN = 1.4   # and the systematic offset times this, as its prediction is held within 40 %
FAULTS = ("cc_halved", "m7_third", "rz_short")
BASE_CORNERS = ("tt", "ss", "ff", "sf", "fs")


# INPUTS
def locked(path: Path = corners_mod.LIMITS, gbw_min_hz: float | None = None) -> dict:
    """The corners and the limits the sizer holds, from the locked limits file. GBW_MIN_HZ, when
    given, takes the place of the file's gbw rows (a spec that has no limits file of its own)."""
    rows = corners_mod.table(path)
    out = {}
    for name in rows:
        c = corners_mod.corner(name, path)
        temp = c.get("temp")
        if isinstance(temp, bool) or not isinstance(temp, (int, float)):
            raise InputError(f"{path}: key corner.{name}.temp: expected a number, got {temp!r}")
        out[name] = {"process": c["process"], "temp_c": temp, "res": c["res"], "cap": c["cap"]}
    if NOMINAL not in out:
        raise InputError(f"{path}: key corner: no corner named {NOMINAL!r}")

    doc = tomlfile.read(Path(path), "the locked limits file")
    spec_list = doc.get("spec", [])
    if not isinstance(spec_list, list):
        raise InputError(f"{path}: key spec: expected a list of [[spec]] rows")
    spec_rows = {r.get("name"): r for r in spec_list if isinstance(r, dict)}

    def number(row, *keys):
        value = spec_rows.get(row, {})
        for key in keys:
            value = value.get(key) if isinstance(value, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(f"{path}: key spec.{row}.{'.'.join(keys)}: missing or not a number")
        return float(value)

    limits = {"gain_db": number("dc_gain", "min"), "gbw_hz": number("gbw", "min"),
              "pm_deg": number("phase_margin", "min"), "idd_a": 1e-6 * number("idd", "max"),
              "offset_sigma_mv": number("offset_sigma", "max"),
              "offset_sys_mv": number("offset_systematic", "max"), "idd_vdd": number("idd", "at", "vdd")}
    if gbw_min_hz is not None:
        limits["gbw_hz"] = float(gbw_min_hz)

    # The stretch row idd_bias steps the bias reference about the corners' own iref, which the
    # benches feed into IBIAS. A file without the row leaves the preference out.
    if "idd_bias" in spec_rows:
        iref = spec_rows["idd_bias"].get("at", {}).get("iref") if isinstance(spec_rows["idd_bias"].get("at"), dict) else None
        if not isinstance(iref, list) or not iref or not all(
                isinstance(x, (int, float)) and not isinstance(x, bool) and x > 0 for x in iref):
            raise InputError(f"{path}: key spec.idd_bias.at.iref: expected a list of currents")
        nominal = corners_mod.corner(NOMINAL, path).get("params", {}).get("iref")
        if isinstance(nominal, bool) or not isinstance(nominal, (int, float)) or nominal <= 0:
            raise InputError(f"{path}: key corner.{NOMINAL}.params.iref: missing or not a current")
        limits.update(idd_bias_a=1e-6 * number("idd_bias", "max"), idd_bias_vdd=number("idd_bias", "at", "vdd"),
                      idd_bias_ratios=sorted(x / nominal for x in iref))
    return {"corners": out, "limits": limits, "path": str(path)}


def _tables(lut_root: Path, corners: dict) -> dict:
    """{(device, corner): Table}. A missing or stale table is an InputError."""
    out, cache = {}, {}
    for dev in (NFET, PFET):
        for name, c in corners.items():
            key = (dev, c["process"], c["temp_c"])
            if key not in cache:
                path = lut.path_for(lut_root, dev, c["process"], c["temp_c"])
                cache[key] = lut.load(path, expect={"device": dev, "corner": c["process"],
                                                    "temp_c": c["temp_c"]})
            out[dev, name] = cache[key]
    return out


def _hand(path: Path, spec: dict) -> dict:
    rerun = f"rerun `riosize hand {spec['path']}`"
    try:
        h = json.loads(path.read_text(encoding="utf-8"))
    except OSError as e:
        raise InputError(f"{path}: cannot read hand.json ({e.strerror}); run `riosize hand {spec['path']}` "
                         "first") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as e:
        raise InputError(f"{path}: garbled hand.json ({e})") from None
    if not isinstance(h, dict):
        raise InputError(f"{path}: garbled hand.json (expected a table of figures)")

    # stale hand.json
    if "spec_sha256" not in h:
        raise InputError(f"{path}: key spec_sha256: missing, so the spec it was made from is "
                         f"unknown; {rerun}")
    if h["spec_sha256"] != spec["sha256"]:
        raise InputError(f"{path}: key spec_sha256: made from another spec than {spec['path']} "
                         f"or from an older version of it; {rerun}")

    for key in ("gbw_hz", "p2_over_gbw", "gm2_s", "cc_f", "cload_f", "c1_f", "rz_rule", "zero_over_p2",
                "rz_lhp_ohm"):
        if key not in h:
            raise InputError(f"{path}: key {key}: missing; {rerun}")
    for key in ("gbw_hz", "p2_over_gbw", "gm2_s", "cc_f", "cload_f", "zero_over_p2"):
        _positive(path, key, h[key])
    _positive(path, "c1_f", h["c1_f"], zero_ok=True)
    if h["rz_rule"] not in ("infinite", "lhp", "on_p2"):
        raise InputError(f"{path}: key rz_rule: {h['rz_rule']!r} is no rule of the hand flow")
    if h["rz_rule"] == "lhp":
        _positive(path, "rz_lhp_ohm", h["rz_lhp_ohm"])
    return h


def sigma(path: Path, corners) -> dict:
    """{"gain_db": {corner: sigma}, "gbw_hz": {...}, "pm_deg": {...}} from a mismatch file."""
    doc = tomlfile.read(Path(path), "the mismatch file")
    out = {}
    for key in ("gain_db", "gbw_hz", "pm_deg"):
        table = doc.get(key)
        if not isinstance(table, dict):
            raise InputError(f"{path}: key {key}: missing table of sigmas by corner")
        for c in corners:
            _positive(path, f"{key}.{c}", table.get(c), zero_ok=True)
        out[key] = {c: float(table[c]) for c in corners}
    samples = doc.get("samples")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise InputError(f"{path}: key samples: expected a whole number of mismatch samples above 1, got {samples!r}")
    out["samples"] = samples
    out["devices_sha256"] = doc.get("devices_sha256")
    out["path"] = str(path)
    return out


def _positive(path, key, value, zero_ok=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value < 0 or (value == 0 and not zero_ok):
        raise InputError(f"{path}: key {key}: expected a positive number, got {value!r}")


def _grid(x: float) -> float:
    return round(round(x / GRID) * GRID, 6)


def need_from_sigma(limit: float, sigma_value: float, sense: str = "min") -> float:
    """The nominal figure that leaves K_SIGMA mismatch sigmas to the limit."""
    return limit + K_SIGMA * sigma_value if sense == "min" else limit - K_SIGMA * sigma_value


# DEVICE FIGURES FROM THE TABLES
class Dev:
    """One device kind's tables at every corner, at one L."""

    def __init__(self, tables, dev, l_um, corners):
        self.t = {c: tables[dev, c] for c in corners}
        self.l = l_um
        fw = self.t[NOMINAL].header["finger_w_um"]
        key = f"{l_um:g}"
        if key not in fw:
            raise InputError(f"{self.t[NOMINAL].path}: key finger_w_um.{key}: no finger width at L = {key} um")
        self.w = float(fw[key])      # finger width of the tables and the layout

    def q(self, c, name, vgs, vds, vsb=0.0):
        return self.t[c].lookup(name, self.l, vgs, vds, vsb)

    def vgs_at_density(self, c, id_w, vds, vsb=0.0):
        return self.t[c].vgs_for_id_w(id_w, self.l, vds, vsb)

    def reach(self, c, vds, vsb=0.0) -> tuple:
        """ID/W at the lowest and the highest VGS of the tables."""
        vgs = self.t[c].grid["vgs"]
        return self.q(c, "id_w", vgs[0], vds, vsb), self.q(c, "id_w", vgs[-1], vds, vsb)

    def diode_vgs(self, c, id_w, vsb=0.0):
        """VGS of a diode (VDS = VGS) carrying ID/W."""
        v = 0.6
        for _ in range(ITER):
            v = self.vgs_at_density(c, id_w, v, vsb)
        return v

    def diode_vgs_at_gm_id(self, c, gm_id):
        v = 0.6
        for _ in range(ITER):
            v = self.t[c].vgs_for_gm_id(gm_id, self.l, v, 0.0)
        return v

    def small_signal(self, c, w, i_d, vgs, vds, vsb=0.0) -> dict:
        """gm, gds and gmb of W um carrying I_D, and its charge derivatives cXY = dQx/dVy over
        the gate, drain and source (riosize.smallsignal)."""
        gm = i_d * self.q(c, "gm_id", vgs, vds, vsb)
        out = {"gm": gm, "gds": gm / self.q(c, "gm_gds", vgs, vds, vsb),
               "gmb": gm * self.q(c, "gmb_gm", vgs, vds, vsb)}
        for key, name, sign in (("cgg", "cgg_w", 1), ("cgd", "cgd_w", -1), ("cgs", "cgs_w", -1),
                                ("cdg", "cdg_w", 1), ("cdd", "cdd_w", 1), ("cds", "cds_w", 1),
                                ("csg", "csg_w", 1), ("csd", "csd_w", 1), ("css", "css_w", 1)):
            out[key] = sign * w * self.q(c, name, vgs, vds, vsb)
        return out


def _least(start: int, met) -> int:
    """The least finger count k >= 1 with met(k), searched from START. Past MAX_EXTRA steps the
    count reached is returned, and the need it serves is checked again afterwards."""
    k = max(1, start)
    if met(k):
        for _ in range(MAX_EXTRA):
            if k == 1 or not met(k - 1):
                break
            k -= 1
        return k
    for _ in range(MAX_EXTRA):
        k += 1
        if met(k):
            break
    return k


def _fingers(width_um: float, finger_w: float, multiple: int = 1) -> int:
    n = max(multiple, math.ceil(width_um / finger_w - 1e-9))
    return int(math.ceil(n / multiple) * multiple)


def worst(values: dict, sense: str = "min"):
    """(corner, value) of the least value, or of the greatest with sense 'max'. The first
    corner in the dict's order wins a tie."""
    c = (min if sense == "min" else max)(values, key=values.get)
    return c, values[c]


# R(L) AND C(S) FROM NGSPICE
def measure_rc(folder: Path, corners: dict) -> dict:
    """R(L) = r0 + r1 L of res_high_po_0p35 and C(s) = ca (s + dw)^2 of cap_mim_m3_2, from two op
    points and two AC runs: "nom" at tt, res and cap nom and 27 C, the drawing's values, and one
    entry for each corner of CORNERS (locked() form) at its process, res, cap and temperature."""
    res_models = corners_mod.pdk_root() / "sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice"
    if not res_models.is_file():
        raise InputError(f"{res_models}: model file missing")
    # The poly body's width takes the process's poly CD from the fet parameter file, and its sheet
    # resistance a temperature coefficient, so Rz is measured at each corner's own process and
    # temperature (at -40 C on ss, 5 % below the tt value at 27 C).
    wanted = {"nom": {"process": "tt", "res": "nom", "cap": "nom", "temp_c": 27}}
    wanted.update(corners)
    out = {}
    folder.mkdir(parents=True, exist_ok=True)
    for name, c in wanted.items():
        head, _ = corners_mod.header_for(c["process"], c["res"], c["cap"],
                                         models=("fet", "resistors", "capacitors"))
        deck = folder / f"rc_{name}.sp"
        deck.write_text(f"""* rc: res_high_po_0p35 at L = 1 and 4 um, cap_mim_m3_2 at 20 and 30 um squares, {name}
{head}.include {res_models}
.temp {c["temp_c"]}
XR1 a 0 0 sky130_fd_pr__res_high_po_0p35 L=1 mult=1
XR4 b 0 0 sky130_fd_pr__res_high_po_0p35 L=4 mult=1
XC20 c 0 sky130_fd_pr__cap_mim_m3_2 W=20 L=20 mult=1
XC30 d 0 sky130_fd_pr__cap_mim_m3_2 W=30 L=30 mult=1
VA a 0 dc 0.1
VB b 0 dc 0.1
VC c 0 dc 0 ac 1
VD d 0 dc 0 ac 1
.control
op
let r1l_ohm = 0.1 / -i(va)
let r4l_ohm = 0.1 / -i(vb)
print r1l_ohm
print r4l_ohm
ac lin 1 1e6 1e6
let c20_f = abs(i(vc)) / (2 * pi * 1e6)
let c30_f = abs(i(vd)) / (2 * pi * 1e6)
print c20_f
print c30_f
.endc
.end
""")
        f = ngspice.run(deck, want=["r1l_ohm", "r4l_ohm", "c20_f", "c30_f"], folder=folder / name)
        r1 = (f["r4l_ohm"] - f["r1l_ohm"]) / 3.0
        a = (math.sqrt(f["c30_f"]) - math.sqrt(f["c20_f"])) / 10.0       # sqrt(ca), per um
        out[name] = {"r0_ohm": f["r1l_ohm"] - r1, "r1_ohm_um": r1, "ca_f_um2": a * a,
                     "dw_um": math.sqrt(f["c20_f"]) / a - 20.0}
    return out


def rz_of(rc: dict, where: str, l_um: float, segments: int, connect: str = "parallel") -> float:
    """Rz as drawn at WHERE, a corner of measure_rc or "nom"."""
    body = rc[where]["r0_ohm"] + rc[where]["r1_ohm_um"] * l_um
    return body * segments if connect == "series" else body / segments


def cc_of(rc: dict, where: str, side_um: float, units: int = 1) -> float:
    return units * rc[where]["ca_f_um2"] * (side_um + rc[where]["dw_um"]) ** 2


# OP POINT BY STAGE
def _first_stage(pair, tail, f5, w1, vgb, vds1, vsb1, vcm, corners) -> dict:
    """The first stage with F5 tail fingers at each corner. VTAIL = VCM - VGS1 is held at 0 or
    above for the tables, and below 0 the headroom need shows the starved pair."""
    op = {}
    for c in corners:
        vtail = vsb1
        v1c = vcm
        for _ in range(ITER):
            i5 = f5 * tail.w * tail.q(c, "id_w", vgb[c], vtail)
            if i5 <= 0:        # starved pair
                break
            try:
                v1c = pair.vgs_at_density(c, i5 / 2 / w1, vds1, vtail)
            except InputError:
                # A tail current beyond the pair's reach in the tables stops the iteration, and
                # the headroom need then fails on the op point reached so far.
                low, high = pair.reach(c, vds1, vtail)
                if low <= i5 / 2 / w1 <= high:
                    raise
                break
            vtail = max(vcm - v1c, 0.0)
        op[c] = {"i5_a": i5, "id1_a": i5 / 2, "vgs1_v": v1c, "vtail_v": vtail,
                 "vcm_less_vgs1_v": vcm - v1c,
                 "vdsat5_v": tail.q(c, "vdsat", vgb[c], vtail),
                 "gm1_s": i5 / 2 * pair.q(c, "gm_id", v1c, vds1, vtail)}
    return op


def _second_stage(m6, bias, f6, f7, vgb, vdd, vout, corners) -> dict:
    """M6 and M7 at each corner, with I6 set by the sink and X1 = VDD - VSG6."""
    op = {}
    for c in corners:
        i6 = f7 * bias.w * bias.q(c, "id_w", vgb[c], vout)
        w6 = f6 * m6.w
        vsg6 = m6.vgs_at_density(c, i6 / w6, vdd - vout)
        gm6 = i6 * m6.q(c, "gm_id", vsg6, vdd - vout)
        gm7 = i6 * bias.q(c, "gm_id", vgb[c], vout)
        op[c] = {"i6_a": i6, "vsg6_v": vsg6, "x1_v": vdd - vsg6, "gm6_s": gm6,
                 "gds6_s": gm6 / m6.q(c, "gm_gds", vsg6, vdd - vout),
                 "gds7_s": gm7 / bias.q(c, "gm_gds", vgb[c], vout),
                 "vdsat7_v": bias.q(c, "vdsat", vgb[c], vout)}
    return op


def _mirror_op(m3, w3, st1, corners) -> dict:
    op = {}
    for c in corners:
        vsg3 = m3.diode_vgs(c, st1[c]["id1_a"] / w3)
        c_n1 = 2 * w3 * m3.q(c, "cgg_w", vsg3, vsg3)      # gates of M3 and M4
        gm3 = st1[c]["id1_a"] * m3.q(c, "gm_id", vsg3, vsg3)
        op[c] = {"vsg3_v": vsg3, "gm3_s": gm3, "c_n1_f": c_n1, "mirror_pole_hz": gm3 / (2 * math.pi * c_n1)}
    return op


def _small_signal(c, d, st1, st2, mir, cc, rz, c1, cl) -> dict:
    """The nodal model's parameters (riosize.smallsignal) at corner c: every device at its own
    op point, and the bias line IBIAS as a node of its own, since the diode M8 holds the gates of
    M5 and M7 only through 1/gm8 (about 5 kOhm, with a pole near 10 MHz)."""
    pair, tail, m6, m3 = d["pair"], d["tail"], d["m6"], d["mirror"]
    w1, w3, w5, w6, w7, w8 = d["w1"], d["w3"], d["w5"], d["w6"], d["w7"], d["w8"]
    vdd, vout, vgb = d["vdd"], d["vout"], d["vgb"][c]
    vt, v1, id1 = st1["vtail_v"], st1["vgs1_v"], st1["id1_a"]
    vsg3, vsg6 = mir["vsg3_v"], st2["vsg6_v"]
    devices = {
        "M1": pair.small_signal(c, w1, id1, v1, max(mir["n1_v"] - vt, 0.0), vt),
        "M2": pair.small_signal(c, w1, id1, v1, max(st2["x1_v"] - vt, 0.0), vt),
        "M3": m3.small_signal(c, w3, id1, vsg3, vsg3),
        "M4": m3.small_signal(c, w3, id1, vsg3, vsg6),
        "M5": tail.small_signal(c, w5, st1["i5_a"], vgb, vt),
        "M6": m6.small_signal(c, w6, st2["i6_a"], vsg6, vdd - vout),
        "M7": tail.small_signal(c, w7, st2["i6_a"], vgb, vout),
        "M8": tail.small_signal(c, w8, d["ibias"], vgb, vgb),
    }

    # X1's own capacitance is the diagonal entry of its node, and the spec's C1 beyond it is wiring
    c_x1_devices = devices["M2"]["cdd"] + devices["M4"]["cdd"] + devices["M6"]["cgg"]
    return {"devices": devices, "cc": cc, "rz": rz, "cl": cl,
            "c_x1": max(c1 - c_x1_devices, d["x1_wire_f"]), "c_x1_devices": c_x1_devices}


def model_misses(model: dict, simulated: dict) -> list[str]:
    """The figures of MODEL_BOUND on which the model's loop and a simulated one part by more than
    the bound: gain and PM by their difference, the crossing by its share of the simulated one. A
    figure missing, not a finite number or not positive where a share is taken misses too."""
    out = []
    for key, bound in MODEL_BOUND.items():
        a, b = model.get(key), simulated.get(key)
        numbers = all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)
                      for x in (a, b))
        if not numbers or (key == "ugf_hz" and (a <= 0 or b <= 0)):
            out.append(key)
        elif abs(a / b - 1 if key == "ugf_hz" else a - b) > bound:
            out.append(key)
    return out


def _loop(p: dict, where: str) -> dict:
    # The model refuses a loop without a crossing (ValueError), which only a design far from
    # its needs gives, so that is a need not met rather than bad input.
    try:
        f = smallsignal.figures(p)
    except ValueError as e:
        raise NeedError(f"loop {where}: no phase margin to predict ({e})") from None
    return {"gain_db": f["dc_gain_db"], "ugf_hz": f["ugf_hz"], "pm_deg": f["pm_deg"]}


# A DRAWN DESIGN AT EVERY CORNER
def analyse(devices: dict, rz_drawn: tuple, cc_drawn: tuple, ctx: dict) -> dict:
    """The op point, the nodal model's parameters and the loop figures of DEVICES ({name: (w, l,
    fingers)}), Rz (l, segments, connect) and Cc (side, units) at every corner of ctx["corners"]."""
    tables, vdd = ctx["tables"], ctx["vdd"]
    names = list(ctx["corners"])
    vcm = vout = vdd / 2
    pair = Dev(tables, NFET, devices["M1"][1], names)
    bias = Dev(tables, NFET, devices["M8"][1], names)
    m3 = Dev(tables, PFET, devices["M3"][1], names)
    m6 = Dev(tables, PFET, devices["M6"][1], names)
    f1, f3, f5, f6, f7, f8 = (devices[k][2] for k in ("M1", "M3", "M5", "M6", "M7", "M8"))
    w1, w3 = f1 * pair.w, f3 * m3.w
    rho8 = ctx["ibias"] / (f8 * bias.w)
    vgb = {c: bias.diode_vgs(c, rho8) for c in names}

    op1 = _first_stage(pair, bias, f5, w1, vgb, PAIR_VDS_GUESS_V, TAIL_GUESS_V, vcm, names)
    op2 = _second_stage(m6, bias, f6, f7, vgb, vdd, vout, names)
    opm = _mirror_op(m3, w3, op1, names)
    d = {"pair": pair, "tail": bias, "m6": m6, "mirror": m3, "w1": w1, "w3": w3, "w5": f5 * bias.w,
         "w6": f6 * m6.w, "w7": f7 * bias.w, "w8": f8 * bias.w, "vdd": vdd, "vout": vout, "vgb": vgb,
         "f5": f5, "f7": f7, "f8": f8, "ibias": ctx["ibias"], "x1_wire_f": ctx.get("x1_wire_f", C1_WIRE_F)}
    op, ss = {}, {}
    for c in names:
        op[c], ss[c] = _corner(c, d, op1[c], op2[c], opm[c], rz_drawn, cc_drawn, ctx)
    return {"op": op, "small_signal": ss}


def _corner(c, d, st1, st2, mir, rz_drawn, cc_drawn, ctx) -> tuple[dict, dict]:
    """One corner's op point and loop figures, and its nodal model's parameters."""
    rc = ctx["rc"]
    pair, bias, vdd, vgb = d["pair"], d["tail"], d["vdd"], d["vgb"][c]
    cc = cc_of(rc, c, *cc_drawn)
    rz = rz_of(rc, c, *rz_drawn)
    mir["n1_v"] = vdd - mir["vsg3_v"]
    vds2 = st2["x1_v"] - st1["vtail_v"]
    st2.update(vds2_v=vds2, vdsat2_v=pair.q(c, "vdsat", st1["vgs1_v"], max(vds2, 0.0), st1["vtail_v"]))
    op = dict(st1, **st2, **mir)
    ss = _small_signal(c, d, st1, st2, mir, cc, rz, ctx["c1"], ctx["cl"])

    dev = ss["devices"]
    a1 = dev["M2"]["gm"] / (dev["M2"]["gds"] + dev["M4"]["gds"])
    a2 = dev["M6"]["gm"] / (dev["M6"]["gds"] + dev["M7"]["gds"])
    v2 = ctx["idd_vdd"]
    vtail2 = max(v2 / 2 - op["vgs1_v"], 0.0)
    op.update(_loop(ss, f"at {c}"), a1=a1, a2=a2, gds2_s=dev["M2"]["gds"], gds4_s=dev["M4"]["gds"], rz_ohm=rz,
              cc_f=cc, c_x1_devices_f=ss["c_x1_devices"],
              tail_headroom_v=st1["vcm_less_vgs1_v"] - st1["vdsat5_v"],
              pair_saturation_v=vds2 - st2["vdsat2_v"],
              # v(out) - v(inp), because M4 sees VSD = VSG6 where M3 sees VSG3
              offset_sys_mv=1e3 * (mir["vsg3_v"] - st2["vsg6_v"]) / a1,
              idd_a=_idd(c, d, ctx["ibias"], vgb, v2, op["vgs1_v"]))
    if ctx.get("idd_bias"):
        ratios, v3 = ctx["idd_bias"]
        rho8 = ctx["ibias"] / (d["f8"] * bias.w)
        op["idd_bias_a"] = max(_idd(c, d, k * ctx["ibias"], bias.diode_vgs(c, k * rho8), v3, op["vgs1_v"])
                               for k in ratios)
    return op, ss


def _idd(c, d, ibias, vgb, vdd, vgs1) -> float:
    """IDD at VDD: the reference, the tail and the sink, with the bias line at VGB."""
    bias = d["tail"]
    vtail = max(vdd / 2 - vgs1, 0.0)
    return ibias + d["f5"] * bias.w * bias.q(c, "id_w", vgb, vtail) + d["f7"] * bias.w * bias.q(c, "id_w", vgb, vdd / 2)


def drawn_of(design: dict) -> tuple:
    """(devices, Rz, Cc) of a loaded design file, in the form analyse() takes."""
    devices = {k: (design[k]["w"], design[k]["l"], design[k]["fingers"]) for k in ROLES}
    rz = (design["RZ"]["l"], design["RZ"]["segments"], design["RZ"]["connect"])
    return devices, rz, (design["CC"]["w"], design["CC"]["units"])


# SIZING STEPS
def _cc_drawn(cc_nom: float, rc: dict) -> tuple:
    """(side, units): the fewest square MIM units of at most CC_MAX_SIDE that make Cc."""
    for units in range(1, CC_MAX_UNITS + 1):
        side = _grid(math.sqrt(cc_nom / units / rc["nom"]["ca_f_um2"]) - rc["nom"]["dw_um"] + GRID / 2)
        if side <= CC_MAX_SIDE:
            break
    else:
        raise NeedError(f"Cc = {cc_nom:.3g} F needs more than {CC_MAX_UNITS} MIM units of "
                        f"{CC_MAX_SIDE:g} um, the design file's limit")
    if side < CC_MIN_SIDE:
        raise NeedError(f"Cc = {cc_nom:.3g} F needs a MIM side of {side:g} um, below the "
                        f"{CC_MIN_SIDE:g} um of one unit")
    return side, units


def _bias(tables, ibias: float, names, l_um: float | None = None) -> tuple:
    """M8 as a diode at gm/ID 18 at tt, and the bias line it gives at each corner."""
    bias = Dev(tables, NFET, L_CHOICES["bias"][0] if l_um is None else l_um, names)
    vg_tt = bias.diode_vgs_at_gm_id(NOMINAL, GM_ID["bias"])
    rho_b = bias.q(NOMINAL, "id_w", vg_tt, vg_tt)
    f8 = _fingers(ibias / rho_b, bias.w)
    rho8 = ibias / (f8 * bias.w)                        # A/um as drawn
    vgb = {c: bias.diode_vgs(c, rho8) for c in names}
    return bias, f8, vgb


def _pair_density(pair, gm_id: float, vcm: float, names) -> tuple:
    """ID/W that gives GM_ID at tt, with VSB = VTAIL, and the gm/ID it gives at each corner."""
    vds1, vsb1 = PAIR_VDS_GUESS_V, TAIL_GUESS_V
    for _ in range(ITER):
        v1 = pair.t[NOMINAL].vgs_for_gm_id(gm_id, pair.l, vds1, vsb1)
        vsb1 = max(vcm - v1, 0.0)
    rho1 = pair.q(NOMINAL, "id_w", v1, vds1, vsb1)
    gmid1 = {}
    for c in names:
        vsb = vsb1
        for _ in range(ITER):
            v = pair.vgs_at_density(c, rho1, vds1, vsb)
            vsb = max(vcm - v, 0.0)
        gmid1[c] = pair.q(c, "gm_id", v, vds1, vsb)
    return v1, vsb1, rho1, gmid1


def _first_stage_trial(tables, bias, vgb, gm1_need, l1, g1, vcm, names) -> dict:
    """The pair at (L1, G1) and the least tail that meets gm1 at every corner."""
    pair = Dev(tables, NFET, l1, names)
    v1, vsb1, rho1, gmid1 = _pair_density(pair, g1, vcm, names)
    id1 = max(gm1_need[c] / gmid1[c] for c in names)
    f1 = _fingers(id1 / rho1, pair.w, multiple=4)
    w1 = f1 * pair.w
    trial = {"l1": l1, "gm_id": g1, "pair": pair, "f1": f1, "f5": None}
    if vcm - v1 <= 0:
        # the pair's VGS alone takes all of VCM, so the tail has no voltage
        trial["op"] = {c: {"vcm_less_vgs1_v": vcm - v1, "vdsat5_v": 0.0} for c in names}
        trial["head"] = {c: vcm - v1 for c in names}
        return trial

    @functools.cache
    def stage(k):
        return _first_stage(pair, bias, k, w1, vgb, PAIR_VDS_GUESS_V, vsb1, vcm, names)

    def gm1_met(k):
        o = stage(k)
        return all(o[c]["i5_a"] > 0 and o[c]["gm1_s"] >= gm1_need[c] for c in names)

    # from the estimate at each corner, down while the needs hold, up until they do
    f5 = max(_fingers(2 * gm1_need[c] / gmid1[c] / bias.q(c, "id_w", vgb[c], vsb1), bias.w) for c in names)
    f5 = _least(f5, gm1_met)
    op = stage(f5)
    trial.update(f5=f5, op=op, head={c: op[c]["vcm_less_vgs1_v"] - op[c]["vdsat5_v"] for c in names})
    return trial


def _first_stage_choice(tables, bias, vgb, gm1_need, vdd, names, choices=None) -> dict:
    """The first (L, gm/ID) of CHOICES (PAIR_CHOICES) whose tail keeps its headroom."""
    vcm = vdd / 2
    for l1, g1 in choices or PAIR_CHOICES:
        trial = _first_stage_trial(tables, bias, vgb, gm1_need, l1, g1, vcm, names)
        if trial["f5"] is not None and min(trial["head"].values()) >= TAIL_MARGIN_V:
            return trial
    head, op = trial["head"], trial["op"]
    c, _ = worst(head)
    raise NeedError(f"tail headroom at {vdd:g} V: VCM - VGS1 - VDSsat5 = {1e3 * head[c]:.1f} mV at "
                    f"{c} with the pair at L = {l1:g} um and gm/ID = {g1:g}, below the {1e3 * TAIL_MARGIN_V:.0f} mV "
                    f"margin (VCM - VGS1 {op[c]['vcm_less_vgs1_v']:.3f} V, VDSsat5 {op[c]['vdsat5_v']:.3f} V)")


def _gm2_need(hand, op1, ccs, c1, names) -> dict:
    # p2 goes at p2_over_gbw times each corner's own GBW, gm1 / (2 pi Cc), because a pair in
    # weak inversion has half as much gm again at -40 C as at 125 C
    return {c: hand_mod.gm2_for_p2(hand["p2_over_gbw"] * op1[c]["gm1_s"] / (2 * math.pi * ccs[c]),
                                   ccs[c], c1, hand["cload_f"]) for c in names}


def _second_stage_trial(tables, bias, vgb, first, gm2_need, l6, vdd, names, m6_gm_id=GM_ID["m6"]) -> dict:
    """M6 at L6 and M6_GM_ID at tt, and the least sink whose gm6 meets gm2 at every corner."""
    vout = vdd / 2
    pair, op1 = first["pair"], first["op"]
    m6 = Dev(tables, PFET, l6, names)
    vsg6_tt = m6.t[NOMINAL].vgs_for_gm_id(m6_gm_id, l6, vdd - vout, 0.0)
    rho6 = m6.q(NOMINAL, "id_w", vsg6_tt, vdd - vout)

    @functools.cache
    def second(k):
        i6_tt = k * bias.w * bias.q(NOMINAL, "id_w", vgb[NOMINAL], vout)
        return _second_stage(m6, bias, _fingers(i6_tt / rho6, m6.w), k, vgb, vdd, vout, names)

    gmid6 = {c: m6.q(c, "gm_id", m6.vgs_at_density(c, rho6, vdd - vout), vdd - vout) for c in names}
    f7 = max(_fingers(gm2_need[c] / gmid6[c] / bias.q(c, "id_w", vgb[c], vout), bias.w) for c in names)
    f7 = _least(f7, lambda k: all(second(k)[c]["gm6_s"] >= gm2_need[c] for c in names))
    op2 = second(f7)
    f6 = _fingers(op2[NOMINAL]["i6_a"] / rho6, m6.w)
    gate = f6 * m6.w * m6.q(NOMINAL, "cgg_w", op2[NOMINAL]["vsg6_v"], vdd - vout)

    sat = {}
    for c in names:
        vds2 = op2[c]["x1_v"] - op1[c]["vtail_v"]
        vdsat2 = pair.q(c, "vdsat", op1[c]["vgs1_v"], max(vds2, 0.0), op1[c]["vtail_v"])
        op2[c].update(vds2_v=vds2, vdsat2_v=vdsat2)
        sat[c] = vds2 - vdsat2
    return {"l6": l6, "m6": m6, "f6": f6, "f7": f7, "op": op2, "sat": sat, "gate": gate}


def _second_stage_choice(tables, bias, vgb, first, hand, ccs, counted, vdd, names, m6_gm_id) -> dict:
    """The first L of M6 whose gate fits in C1 and whose VSG leaves the pair saturated. A spec
    without c1_f has C1 counted from the devices (_counted_c1), and the gate must then leave C1
    within C1_OVER_CC_MAX of Cc."""
    c1 = hand["c1_f"]
    for l6 in L_CHOICES["m6"]:
        if counted:
            trial = _counted_c1(tables, bias, vgb, first, hand, ccs, l6, vdd, names, m6_gm_id)
            fits = trial["c1"] <= C1_OVER_CC_MAX * ccs[NOMINAL]
        else:
            need = _gm2_need(hand, first["op"], ccs, c1, names)
            trial = _second_stage_trial(tables, bias, vgb, first, need, l6, vdd, names, m6_gm_id)
            trial.update(c1=c1, gm2_need=need)
            fits = trial["gate"] <= c1
        if fits and min(trial["sat"].values()) >= PAIR_MARGIN_V:
            return trial
    sat, gate, op2 = trial["sat"], trial["gate"], trial["op"]
    c, _ = worst(sat)
    if counted and not fits:
        error = NeedError(f"second stage: C1 counted from M6's gate at L = {l6:g} um is {1e15 * trial['c1']:.0f} fF, "
                          f"above {C1_OVER_CC_MAX:g} Cc = {1e15 * C1_OVER_CC_MAX * ccs[NOMINAL]:.0f} fF, at every L tried")
        error.kinds = ["c1"]
        raise error
    if not counted and gate > c1:
        raise NeedError(f"second stage: M6's gate at L = {l6:g} um is {1e15 * gate:.0f} fF, above the "
                        f"spec's C1 of {1e15 * c1:.0f} fF, at every L tried")
    raise NeedError(f"input pair saturation at {vdd:g} V: X1 - VTAIL - VDSsat2 = {1e3 * sat[c]:.1f} mV "
                    f"at {c}, below the {1e3 * PAIR_MARGIN_V:.0f} mV margin (X1 {op2[c]['x1_v']:.3f} V, "
                    f"VTAIL {first['op'][c]['vtail_v']:.3f} V)")


def _counted_c1(tables, bias, vgb, first, hand, ccs, l6, vdd, names, m6_gm_id) -> dict:
    """The second stage at L6 with C1 = M6's gate + Cgd2 + C1_WIRE_F at tt, passed until C1 holds
    still. A C1 that grows past C1_OVER_CC_MAX of Cc ends the passes."""
    pair, op1 = first["pair"], first["op"][NOMINAL]
    w1 = first["f1"] * pair.w
    cgd2 = w1 * pair.q(NOMINAL, "cgd_w", op1["vgs1_v"], PAIR_VDS_GUESS_V, op1["vtail_v"])
    c1 = hand["c1_f"]
    for _ in range(C1_PASSES):
        need = _gm2_need(hand, first["op"], ccs, c1, names)
        trial = _second_stage_trial(tables, bias, vgb, first, need, l6, vdd, names, m6_gm_id)
        counted = trial["gate"] + cgd2 + C1_WIRE_F
        settled = abs(counted - c1) < C1_TOL_F
        c1 = counted
        if settled or counted > C1_OVER_CC_MAX * ccs[NOMINAL]:
            break
    trial.update(c1=c1, gm2_need=_gm2_need(hand, first["op"], ccs, c1, names), c1_cgd2_f=cgd2)
    return trial


def _mirror(tables, vsg6_tt, op1, ccs, names, scale: float = 1.0, longest: float | None = None) -> dict:
    """The longest mirror whose pole clears MIRROR_OVER_GBW, with VSG3 = VSG6 at tt, from LONGEST
    down where given. SCALE widens it for its offset, at the cost of a lower VSG3 and so a
    systematic offset, which is a need of its own."""
    for l3 in ([longest] if longest else []) + L_CHOICES["mirror"]:
        m3 = Dev(tables, PFET, l3, names)
        rho3 = m3.q(NOMINAL, "id_w", vsg6_tt, vsg6_tt)
        f3 = _fingers(scale * op1[NOMINAL]["id1_a"] / rho3, m3.w, multiple=2)
        opm = _mirror_op(m3, f3 * m3.w, op1, names)
        ratio = {c: opm[c]["mirror_pole_hz"] / (op1[c]["gm1_s"] / (2 * math.pi * ccs[c])) for c in names}
        if min(ratio.values()) >= MIRROR_OVER_GBW:
            return {"l3": l3, "m3": m3, "f3": f3, "ratio": ratio}
    c, v = worst(ratio)
    raise NeedError(f"mirror pole: {v:.2f} times gm1/(2 pi Cc) at {c} with the mirror at L = {l3:g} um, "
                    f"below {MIRROR_OVER_GBW:g}")


def _rz(hand, gm2: float, rc: dict, c1: float) -> tuple:
    """Rz by hand.json's rule at the sized gm2, and its drawing (l, segments, connect) at nominal
    res. Bodies shorter than RZ_MIN_L go in parallel and longer than RZ_MAX_L in series, an odd
    count so that the NZ end stays at the bottom beside Cc."""
    rule = hand["rz_rule"]
    if rule == "on_p2":
        rz = hand_mod.rz_below_p2(gm2, hand["cc_f"], c1, hand["cload_f"], hand["zero_over_p2"])
    elif rule == "lhp":
        rz = hand["rz_lhp_ohm"] * hand["gm2_s"] / gm2      # the spec's rz_gm2 at the sized gm2
    else:
        rz = 1.0 / gm2
    r0, r1 = rc["nom"]["r0_ohm"], rc["nom"]["r1_ohm_um"]
    if (rz - r0) / r1 > RZ_MAX_L:
        for segments in range(3, RZ_MAX_SEGMENTS + 1, 2):
            if (rz / segments - r0) / r1 <= RZ_MAX_L:
                return rz, (_grid((rz / segments - r0) / r1), segments, "series")
        raise NeedError(f"Rz = {rz:.0f} Ohm needs more than {segments} series res_high_po_0p35 bodies "
                        f"of {RZ_MAX_L:g} um")
    segments = 1
    while (segments * rz - r0) / r1 < RZ_MIN_L:
        segments += 1
        if segments > RZ_MAX_SEGMENTS:
            raise NeedError(f"Rz = {rz:.0f} Ohm needs more than {RZ_MAX_SEGMENTS} parallel "
                            "res_high_po_0p35 segments")
    return rz, (_grid((segments * rz - r0) / r1), segments, "parallel")


def _needs(mismatch, limits, names) -> dict:
    """Gain, PM and GBW at each corner: K_SIGMA mismatch sigmas and the model's allowance over
    the limits."""
    return {"gain_need_db": {c: need_from_sigma(limits["gain_db"], mismatch["gain_db"][c]) + GAIN_ALLOW_DB
                             for c in names},
            "pm_need_deg": {c: need_from_sigma(limits["pm_deg"], mismatch["pm_deg"][c]) + PM_ALLOW_DEG
                            for c in names},
            "gbw_need_hz": {c: need_from_sigma(limits["gbw_hz"], mismatch["gbw_hz"][c]) * (1 + GBW_ALLOW)
                            for c in names}}


def offset_sigma_mv(devices: dict, gm1: float, gm3: float) -> float:
    """The input-referred offset sigma of the buffer by Pelgrom's rule: the pair's VGS difference
    and the mirror's VSG difference times gm3 / gm1."""
    def delta(name, dev):
        w, l, fingers = devices[name]
        return AVT_MV_UM[dev] / math.sqrt(w * l * fingers)
    return math.hypot(delta("M1", NFET), gm3 / gm1 * delta("M3", PFET))


def _check(op, r, limits, names) -> None:
    """Every need at every corner. One NeedError names each that fails, and its kinds attribute
    holds their kinds (gm1, gm2, gain, gbw, pm, idd, offset, offset_sys, fingers)."""
    failed, kinds = [], []
    for c in names:
        o = op[c]
        if o["gm1_s"] < r["gm1_need_s"][c] * (1 - 1e-9):
            failed.append(f"gm1 at {c}: {1e6 * o['gm1_s']:.1f} uS below the need {1e6 * r['gm1_need_s'][c]:.1f} uS")
            kinds.append("gm1")
        if o["gm6_s"] < r["gm2_need_s"][c] * (1 - 1e-9):
            failed.append(f"gm2 at {c}: {1e3 * o['gm6_s']:.3f} mS below the need {1e3 * r['gm2_need_s'][c]:.3f} mS")
            kinds.append("gm2")
    gain_need, pm_need, gbw_need = r["gain_need_db"], r["pm_need_deg"], r["gbw_need_hz"]
    cg, s = worst({c: op[c]["gain_db"] - gain_need[c] for c in names})
    if s < 0:
        failed.append(f"gain at {cg}: {op[cg]['gain_db']:.1f} dB below the {gain_need[cg]:.2f} dB need "
                      f"(A1 {op[cg]['a1']:.1f}, A2 {op[cg]['a2']:.1f})")
        kinds.append("gain")
    cb, s = worst({c: op[c]["ugf_hz"] / gbw_need[c] - 1 for c in names})
    if s < 0:
        failed.append(f"GBW at {cb}: {op[cb]['ugf_hz'] / 1e6:.2f} MHz below the {gbw_need[cb] / 1e6:.2f} MHz need")
        kinds.append("gbw")
    cp, s = worst({c: op[c]["pm_deg"] - pm_need[c] for c in names})
    if s < 0:
        failed.append(f"phase margin at {cp}: {op[cp]['pm_deg']:.1f} deg below the {pm_need[cp]:.2f} deg need")
        kinds.append("pm")
    ci, i_max = worst({c: op[c]["idd_a"] for c in names}, "max")
    if i_max > limits["idd_a"]:
        failed.append(f"IDD at {ci}, {limits['idd_vdd']:g} V: {1e6 * i_max:.1f} uA above the "
                      f"{1e6 * limits['idd_a']:.0f} uA limit")
        kinds.append("idd")
    if "offset_sigma_mv" in limits and r["offset_sigma_mv"] * OFFSET_MARGIN > limits["offset_sigma_mv"]:
        failed.append(f"offset sigma at tt: {r['offset_sigma_mv']:.2f} mV predicted, above the "
                      f"{limits['offset_sigma_mv'] / OFFSET_MARGIN:.2f} mV need (the {limits['offset_sigma_mv']:g} mV "
                      f"limit over {OFFSET_MARGIN:g})")
        kinds.append("offset")
    if "offset_sys_mv" in limits:
        cs, sys_max = worst({c: abs(op[c]["offset_sys_mv"]) for c in names}, "max")
        if sys_max * OFFSET_SYS_MARGIN > limits["offset_sys_mv"]:
            failed.append(f"systematic offset at {cs}: {op[cs]['offset_sys_mv']:+.2f} mV predicted, beyond the "
                          f"{limits['offset_sys_mv'] / OFFSET_SYS_MARGIN:.2f} mV need (the {limits['offset_sys_mv']:g} mV "
                          f"limit over {OFFSET_SYS_MARGIN:g})")
            kinds.append("offset_sys")
    for name, (_, _, fingers) in r.get("devices", {}).items():
        if fingers > FINGERS_MAX:
            failed.append(f"{name}: {fingers} fingers, above the design file's {FINGERS_MAX}")
            kinds.append("fingers")
    if failed:
        error = NeedError("; ".join(failed))
        error.kinds = kinds
        # how far each kind falls short, in its own unit, for ranking the misses of one kind
        error.shortfall = {"gain": gain_need[cg] - op[cg]["gain_db"], "pm": pm_need[cp] - op[cp]["pm_deg"],
                           "gbw": 1 - op[cb]["ugf_hz"] / gbw_need[cb], "idd": 1e6 * (i_max - limits["idd_a"])}
        raise error


def _faults(devices, rz_drawn, cc_drawn, ctx, ss) -> dict:
    """Each fault's PM at the five process corners by the same model."""
    base = [x for x in BASE_CORNERS if x in ctx["corners"]]
    faults = {}
    for name in FAULTS:
        if name == "m7_third":
            # same rounding of a third as the fault's patch (tests/faults/make_design_faults.py)
            w7, l7, f7 = devices["M7"]
            changed = dict(devices, M7=(w7, l7, max(1, round(f7 / 3))))
            fa = analyse(changed, rz_drawn, cc_drawn, dict(ctx, corners={x: ctx["corners"][x] for x in base}))
            pm = {x: fa["op"][x]["pm_deg"] for x in base}
        else:
            key, scale = ("cc", 0.5) if name == "cc_halved" else ("rz", 0.0)
            pm = {x: _loop(dict(ss[x], **{key: ss[x][key] * scale}), f"with {name} at {x}")["pm_deg"]
                  for x in base}
        faults[name] = {"pm_by_corner_deg": pm, "pm_worst": worst(pm)}
    return faults


def _drawn(bias, f8, first, second, mirror) -> dict:
    """{name: (finger width, L, fingers)} of every device."""
    pair, m3, m6 = first["pair"], mirror["m3"], second["m6"]
    l1, f1 = first["l1"], first["f1"]
    return {"M1": (pair.w, l1, f1), "M2": (pair.w, l1, f1),
            "M3": (m3.w, mirror["l3"], mirror["f3"]), "M4": (m3.w, mirror["l3"], mirror["f3"]),
            "M5": (bias.w, bias.l, first["f5"]), "M6": (m6.w, m6.l, second["f6"]),
            "M7": (bias.w, bias.l, second["f7"]), "M8": (bias.w, bias.l, f8)}


# THE SIZING
def size(spec: dict, hand: dict, tables: dict, vdd: float, rc: dict, mismatch: dict, limits: dict,
         corners: dict, write_unmet: bool = False, sim_folder: Path | None = None,
         limits_path: Path = corners_mod.LIMITS) -> dict:
    """The sizing at the first choices and at each move of _moves: those of the first choices'
    shortfall, then those of an IDD shortfall. Of the sizings that meet every need, the one that
    draws the least IDD is taken, one that meets the stretch row idd_bias before one that does
    not, and the design the mismatch file was measured on before any other. With SIM_FOLDER that
    one is also run on the schematic's loop bench at its least-PM and least-GBW corners; where the
    two part by more than MODEL_BOUND the simulated figure decides, and a sizing that then misses
    a need gives way to the next. When none meets every need the
    spec is refused with the first sizing's needs and the nearest miss, or with WRITE_UNMET the
    nearest miss is returned, its "refusal" key set."""
    firsts: dict = {}
    zeros = _zero_steps(hand)

    def attempt(choices, first_choices=False):
        """A sizing, or None where a need stops it. A counted C1 too large for Cc also stops the
        sizing early, and a lower p2 can still mend it, so that stop is kept as a miss."""
        try:
            return _size_step(spec, _moved(hand, choices), tables, vdd, rc, mismatch, limits, corners,
                              choices.get("pairs", PAIR_CHOICES), choices.get("bias_l", L_CHOICES["bias"][0]),
                              choices.get("m6_gm_id", GM_ID["m6"]), firsts, choices.get("mirror_scale", 1.0),
                              choices.get("mirror_l"))
        except NeedError as e:
            if getattr(e, "kinds", None) == ["c1"]:
                return {"unmet": str(e), "unmet_kinds": e.kinds, "stopped": True}
            if first_choices:
                raise
            return None

    # MOVES
    first = attempt({}, first_choices=True)
    moves = _moves(set(first["unmet_kinds"]), zeros) if first.get("unmet") else []
    searched = moves + [m for m in _moves({"idd"}, zeros) if m[0] not in dict(moves)]
    met = [] if first.get("unmet") else [(None, first)]
    nearest = ("the first choices", first)
    for words, choices in searched:
        r = attempt(choices)
        if r is None:
            continue
        if not r.get("unmet"):
            met.append((words, r))
        elif not met and _rank(r) < _rank(nearest[1]):
            nearest = (words, r)

    # THE LEAST IDD, CONFIRMED
    # The design that the mismatch file was measured on is kept while it meets every need, so
    # that the sigma and size cycle settles rather than swapping between two designs whose
    # sigmas each favour the other. sorted() keeps the search's order among equal currents.
    missed = first.get("unmet")
    measured = mismatch.get("devices_sha256")

    def order(m):
        r = m[1]
        return (not _prefers(r, limits), devices_sha256(r["devices"], r["RZ"], r["CC"]) != measured, _idd_max(r))
    for n, (words, r) in enumerate(sorted(met, key=order)):
        if sim_folder is not None:
            _confirm(r, sim_folder / f"run{n + 1}", spec, limits, limits_path)
            if r.get("unmet"):
                missed = missed or r["unmet"]
                continue
        if words is not None:
            r["move"] = (missed, words)
        return _finish(r)

    note = f"; no move met every need ({len(moves)} tried: {_tried(moves)})" if moves else ""
    words, r = nearest
    message = f"{missed}{note}"
    if moves:
        message += f", and the nearest ({words}) missed: {r['unmet']}"
    if write_unmet and "fingers" not in r.get("unmet_kinds", []) and not r.get("stopped"):
        r["move"] = (first.get("unmet") or missed, words) if r is not first else None
        r["refusal"] = message
        return _finish(r)
    raise NeedError(message)


def _idd_max(r: dict) -> float:
    return max(o["idd_a"] for o in r["op"].values())


def _moved(hand: dict, choices: dict) -> dict:
    moved = dict(hand, p2_over_gbw=hand["p2_over_gbw"] * choices.get("p2_scale", 1.0),
                 gbw_hz=hand["gbw_hz"] * choices.get("gbw_scale", 1.0))
    if "zero" in choices:
        moved["zero_over_p2"] = choices["zero"]
    if "rz_scale" in choices:
        moved["rz_lhp_ohm"] = hand["rz_lhp_ohm"] * choices["rz_scale"]
    if "cc_scale" in choices:
        moved["cc_f"] = hand["cc_f"] * choices["cc_scale"]
    return moved


def _zero_steps(hand: dict) -> tuple:
    """The moves of the zero's place as (words, choices), nearest the spec's first: the zero at
    another share of p2 where the rule places it on p2, Rz at a multiple of the spec's where the
    rule is lhp, and none where the zero is at infinity."""
    if hand["rz_rule"] == "on_p2":
        own = hand["zero_over_p2"]
        places = sorted((z for z in ZERO_STEPS if abs(z - own) > 1e-9), key=lambda z: (abs(z - own), z))
        return tuple((f"the zero at {z:g} of p2", {"zero": z}) for z in places)
    if hand["rz_rule"] == "lhp":
        return tuple((f"Rz at {k:g} times the spec's rz_gm2", {"rz_scale": k}) for k in RZ_SCALE_STEPS)
    return ()


def _prefers(r: dict, limits: dict) -> bool:
    """Whether R meets the stretch row idd_bias, or the limits hold no such row."""
    return "idd_bias_a" not in limits or max(o["idd_bias_a"] for o in r["op"].values()) <= limits["idd_bias_a"]


def _idd_bias_text(r: dict, limits: dict) -> str:
    c, i_max = worst({c: o["idd_bias_a"] for c, o in r["op"].items()}, "max")
    return (f"idd_bias at {c}, {limits['idd_bias_vdd']:g} V: {1e6 * i_max:.1f} uA above the "
            f"{1e6 * limits['idd_bias_a']:.0f} uA of the stretch row")


def _confirm(r: dict, folder: Path, spec: dict, limits: dict, limits_path: Path) -> None:
    """The schematic's loop bench at R's least-PM and least-GBW corners, with X1's wiring
    allowance on the cell. A figure that parts from the model's by more than MODEL_BOUND is
    judged on the simulation, and R's needs are checked again."""
    op, names = r["op"], r["corners"]
    cp, _ = worst({c: op[c]["pm_deg"] - r["pm_need_deg"][c] for c in names})
    cb, _ = worst({c: op[c]["ugf_hz"] / r["gbw_need_hz"][c] - 1 for c in names})
    judged = {c: dict(o) for c, o in op.items()}
    out = {}
    for c in dict.fromkeys((cp, cb)):
        cell = confirm_mod.cell_text(r["devices"], r["RZ"], r["CC"], r["small_signal"][c]["c_x1"])
        sim = confirm_mod.loop(folder / c, cell, c, limits_path, r["vdd_v"], spec["cload_f"], spec["ibias_a"])
        model = {k: op[c][k] for k in MODEL_BOUND}
        decided = model_misses(model, sim)
        judged[c].update({k: sim[k] for k in decided})
        out[c] = {"model": model, "sim": sim, "decided": decided}
    r["confirmed"] = out
    try:
        _check(judged, r, limits, names)
    except NeedError as e:
        if not getattr(e, "kinds", None):
            raise
        r.update(unmet=f"{e} (by the schematic's loop bench)", unmet_kinds=e.kinds,
                 unmet_short=getattr(e, "shortfall", {}))


def _finish(r: dict) -> dict:
    """The fault predictions, made for the sizing that is kept only."""
    r["faults"] = _faults(*r.pop("fault_args"))
    return r


# The nearest miss fails the mildest kinds of need, and the fewest of them: IDD before gain, GBW
# and phase margin, so that a design written with --write-unmet is stable before it is frugal.
SEVERITY = {"idd": 1, "gain": 2, "offset": 2.5, "gbw": 3, "pm": 4, "fingers": 5}


def _rank(r: dict) -> tuple:
    """Severity of the worst kind missed, then how far that kind falls short, then the count."""
    kinds = set(r["unmet_kinds"])
    if r.get("stopped"):
        return (9, 0.0, len(kinds))
    severity, kind = max((SEVERITY.get(k, 9), k) for k in kinds)
    return (severity, r.get("unmet_short", {}).get(kind, 0.0), len(kinds))


def _moves(kinds: set, zeros: tuple = ()) -> list:
    """The moves that a shortfall of KINDS takes, in order, as (words, choices of a sizing):
    first those that turn one choice, then those that turn two. ZEROS are the moves of the zero's
    place (_zero_steps)."""
    if not kinds <= KINDS:
        return []
    idd = bool(kinds & {"idd", "fingers", "c1"})
    one, two = [], []
    if "gbw" in kinds:
        one += [(f"gm1 for {g:g} times the GBW target", {"gbw_scale": g}) for g in GBW_STEPS]
    if kinds & {"gbw", "pm"}:
        one += list(zeros)
    if "pm" in kinds:
        one += [(f"p2 at {k:g} times", {"p2_scale": k}) for k in P2_STEPS]
    if idd:
        one += [(f"p2 at {k:g} times", {"p2_scale": k}) for k in P2_DOWN]
        two += [(f"the pair at L 1 or 0.5, p2 at {k:g} times", {"pairs": SHORT_PAIR, "p2_scale": k})
                for k in P2_DOWN]
        two += [(f"p2 at {k:g} times, {words}", dict(choices, p2_scale=k))
                for k in P2_DOWN[:3] for words, choices in zeros]
        two += [(f"the pair at L 1 or 0.5, p2 at {k:g} times, {words}", dict(choices, pairs=SHORT_PAIR, p2_scale=k))
                for k in P2_DOWN[:3] for words, choices in zeros]
    if kinds == {"gain"}:
        one += [(words, {"pairs": pairs, "bias_l": bias_l}) for pairs, bias_l, words in GAIN_STEPS]
    if "offset" in kinds:
        one += [(words, choices) for words, choices in OFFSET_STEPS]
        one += [(f"Cc at {k:g} times the spec's", {"cc_scale": k}) for k in OFFSET_CC_STEPS]
    if "offset_sys" in kinds:
        one += [(words, choices) for words, choices in OFFSET_SYS_STEPS if (words, choices) not in one]
    if kinds & {"pm", "gbw"}:
        two += [(f"the pair at L 1 or 0.5, p2 at {k:g} times, gm1 for {g:g} times the GBW target",
                 {"pairs": SHORT_PAIR, "p2_scale": k, "gbw_scale": g})
                for k in (1.0, 1.2, 1.4) for g in (1.0,) + GBW_STEPS[:2]]
        two += [(f"gm1 for {g:g} times the GBW target, {words}", dict(choices, gbw_scale=g))
                for g in GBW_STEPS[:2] for words, choices in zeros]
        two += [(f"the pair at L 1 or 0.5, {words}", dict(choices, pairs=SHORT_PAIR)) for words, choices in zeros]
    if "gbw" in kinds:
        ks = (P2_DOWN if idd else ()) + (P2_STEPS if "pm" in kinds else ())
        two += [(f"gm1 for {g:g} times the GBW target, p2 at {k:g} times", {"gbw_scale": g, "p2_scale": k})
                for g in GBW_STEPS[:2] for k in ks]
    if idd:
        two += [(f"M6 at gm/ID {g:g} with p2 at {k:g} times", {"m6_gm_id": g, "p2_scale": k})
                for g in M6_GM_ID_STEPS for k in P2_DOWN[::-1] + (1.0,) + P2_STEPS]
    return one + two


def _tried(moves: list) -> str:
    words = [w for w, _ in moves]
    return "; ".join(words) if len(words) <= 8 else "; ".join(words[:3]) + f"; ... {words[-1]}"


# A shortfall in phase margin alone raises p2 over each corner's GBW by these factors, at the
# cost of I6. One in IDD or M7's fingers first lowers p2 while the phase margin holds, and then
# takes M6 to a higher gm/ID, which cuts I6 for the same gm6 and adds gate to C1, at p2 from
# the lowest factor up. The zero's place (zero_over_p2, on p2 at 1, or the lhp rule's Rz) moves
# for a shortfall in phase margin or GBW, and with p2 lowered for one in IDD: a lower zero leads
# the phase earlier and lifts the crossing.
KINDS = {"gain", "gbw", "pm", "idd", "fingers", "c1", "offset", "offset_sys"}     # needs that a move can turn
P2_STEPS = (1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.8, 2.0)
P2_DOWN = (0.9, 0.8, 0.7, 0.6, 0.5)
GBW_STEPS = (1.05, 1.1, 1.2, 1.3)
ZERO_STEPS = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0)
RZ_SCALE_STEPS = (1.25, 1.5, 2.0, 3.0, 0.8)    # the lhp rule's Rz gm2 times these

# A shorter pair has less gate on OUT, which the unity-gain buffer's INN puts in parallel with CL,
# and less Cgd2 in C1. It is tried where the phase margin or GBW falls short, at some cost in
# offset and gain.
SHORT_PAIR = [(l, g) for l in (1.0, 0.5) for g in (20.0, 21.0, 22.0, 23.0, 24.0)]
M6_GM_ID_STEPS = (14.0, 16.0, 18.0, 20.0)

# A shortfall in gain alone takes these in turn: a longer pair, a longer second-stage mirror
# (M7 with M5 and M8) and a lower pair gm/ID, which gives M2 more VDS when X1 is low (sf).
LONG_PAIR = [(4.0, g) for g in (20.0, 21.0, 22.0, 23.0, 24.0)]
LOW_GM_ID = [(l, g) for l in (2.0, 4.0) for g in (18.0, 16.0)]
GAIN_STEPS = [
    (LONG_PAIR, 1.0, "the pair at L 4"),
    (PAIR_CHOICES, 2.0, "M7 at L 2"),
    (LONG_PAIR, 2.0, "the pair at L 4 with M7 at L 2"),
    (LOW_GM_ID, 1.0, "the pair at gm/ID 18 and 16"),
    (LOW_GM_ID, 2.0, "the pair at gm/ID 18 and 16 with M7 at L 2"),
]

# A shortfall in offset sigma takes more area: the pair at L 4 (four times the gate area at the
# same gm/ID), the mirror at L 2 where its pole allows (four times the area at the same VSG3,
# since a small first-stage current leaves the mirror's term the larger), and the mirror wider,
# whose lower VSG3 the systematic offset need then bounds.
OFFSET_STEPS = [
    ("the pair at L 4", {"pairs": LONG_PAIR}),
    ("the mirror at L 2", {"mirror_l": 2.0}),
    ("the pair at L 4 with the mirror at L 2", {"pairs": LONG_PAIR, "mirror_l": 2.0}),
    ("the mirror 1.5 times as wide", {"mirror_scale": 1.5}),
    ("the mirror twice as wide", {"mirror_scale": 2.0}),
    ("the pair at L 4 with the mirror 1.5 times as wide", {"pairs": LONG_PAIR, "mirror_scale": 1.5}),
    ("the pair at L 4 with the mirror twice as wide", {"pairs": LONG_PAIR, "mirror_scale": 2.0}),
]

# A larger Cc takes more first-stage current for the same GBW, so the pair and the mirror are drawn
# larger at the same densities while the mirror's pole need stays where it was, and the offset
# sigma falls as one over the root of the current. More gm1 alone raises the GBW and shortens the
# mirror, which raised the offset of a 2 pF, 8 MHz spec.
OFFSET_CC_STEPS = (1.5, 2.0, 3.0)

# A systematic offset, (VSG3 - VSG6) / A1, shrinks with A1: the pair at L 4, or at a lower gm/ID
# where M2 has more VDS when X1 is low.
OFFSET_SYS_STEPS = [
    ("the pair at L 4", {"pairs": LONG_PAIR}),
    ("the pair at gm/ID 18 and 16", {"pairs": LOW_GM_ID}),
]


def _size_step(spec, hand, tables, vdd, rc, mismatch, limits, corners, pairs, bias_l, m6_gm_id,
               firsts: dict | None = None, mirror_scale: float = 1.0, mirror_l: float | None = None) -> dict:
    names = list(corners)
    vcm = vdd / 2
    counted = spec.get("c1_f") is None
    r: dict = {"vdd_v": vdd, "vcm_v": vcm, "corners": names, "c1_counted": counted,
               "p2_over_gbw": hand["p2_over_gbw"], "m6_gm_id": m6_gm_id, "zero_over_p2": hand["zero_over_p2"],
               "rz_rule": hand["rz_rule"], "mirror_scale": mirror_scale,
               "rz_gm2": hand["rz_lhp_ohm"] * hand["gm2_s"] if hand["rz_rule"] == "lhp" else None}

    # Cc and gm1
    cc_drawn = _cc_drawn(hand["cc_f"], rc)
    ccs = {c: cc_of(rc, c, *cc_drawn) for c in names}
    gm1_need = {c: 2 * math.pi * hand["gbw_hz"] * ccs[c] for c in names}

    # bias, first stage, second stage, mirror; the moves that keep the first stage share it
    key = (tuple(pairs), bias_l, hand["gbw_hz"], hand["cc_f"])
    if firsts is None or key not in firsts:
        bias, f8, vgb = _bias(tables, spec["ibias_a"], names, bias_l)
        found = (bias, f8, vgb, _first_stage_choice(tables, bias, vgb, gm1_need, vdd, names, pairs))
        if firsts is not None:
            firsts[key] = found
    bias, f8, vgb, first = found if firsts is None else firsts[key]
    r.update(pair_gm_id=first["gm_id"], tail_headroom_v=first["head"])
    second = _second_stage_choice(tables, bias, vgb, first, hand, ccs, counted, vdd, names, m6_gm_id)
    c1 = second["c1"]
    r.update(gm1_need_s=gm1_need, gm2_need_s=second["gm2_need"], cc_by_corner_f=ccs, c1_f=c1)
    r.update(pair_saturation_v=second["sat"], m6_gate_f=second["gate"])
    mirror = _mirror(tables, second["op"][NOMINAL]["vsg6_v"], first["op"], ccs, names, mirror_scale, mirror_l)
    r["mirror_pole_over_gbw"] = mirror["ratio"]

    # Rz at the sized gm6 at tt
    rz, rz_drawn = _rz(hand, second["op"][NOMINAL]["gm6_s"], rc, c1)

    # the drawn design at every corner
    devices = _drawn(bias, f8, first, second, mirror)
    ctx = {"tables": tables, "rc": rc, "vdd": vdd, "corners": corners, "c1": c1,
           "cl": hand["cload_f"], "ibias": spec["ibias_a"], "idd_vdd": limits["idd_vdd"]}
    if "idd_bias_a" in limits:
        ctx["idd_bias"] = (limits["idd_bias_ratios"], limits["idd_bias_vdd"])
    a = analyse(devices, rz_drawn, cc_drawn, ctx)
    op, ss = a["op"], a["small_signal"]
    r["devices"] = devices
    r["offset_sigma_mv"] = offset_sigma_mv(devices, op[NOMINAL]["gm1_s"], op[NOMINAL]["gm3_s"])
    if mismatch.get("ratios"):
        loops = {c: estimate.sensitivity(ss[c], op[c]["ugf_hz"]) for c in names}
        mismatch = dict(mismatch, **estimate.sigmas(mismatch["ratios"], loops))
    r.update(_needs(mismatch, limits, names))
    try:
        _check(op, r, limits, names)
    except NeedError as e:
        if not getattr(e, "kinds", None):
            raise
        r.update(unmet=str(e), unmet_kinds=e.kinds, unmet_short=getattr(e, "shortfall", {}))

    # predictions
    r.update(op=op, cc_f=cc_of(rc, "nom", *cc_drawn), rz_ohm=rz_of(rc, "nom", *rz_drawn), rz_target_ohm=rz,
             rc=rc, mismatch=mismatch, limits=limits, small_signal=ss)
    r["gain_worst_corner"], r["gain_worst_db"] = worst({c: op[c]["gain_db"] for c in names})
    r["pm_worst_corner"], r["pm_worst_deg"] = worst({c: op[c]["pm_deg"] for c in names})
    r["RZ"] = rz_drawn
    r["CC"] = (cc_drawn[0], cc_drawn[0], cc_drawn[1])
    r["fault_args"] = (devices, rz_drawn, cc_drawn, ctx, ss)
    # one input-pair finger of f1 removed, so W2 falls by 1/f1 at the same current
    r["offset_finger_fault_mv"] = 1e3 * (1.0 / first["f1"]) / (op[NOMINAL]["gm1_s"] / op[NOMINAL]["id1_a"])
    return r


ROLES = {"M1": "NMOS input pair, gate INN, diode side of the mirror",
         "M2": "NMOS input pair, gate INP, drives the first-stage output X1",
         "M3": "PMOS mirror load, diode", "M4": "PMOS mirror load, output side",
         "M5": "NMOS tail", "M6": "PMOS common-source second stage",
         "M7": "NMOS sink of the second stage (the second-stage mirror)",
         "M8": "NMOS bias diode, takes IBIAS"}


def devices_sha256(devices: dict, rz: tuple, cc: tuple) -> str:
    """The hash of what is drawn (w, l and fingers of every device, Rz and Cc), not of the notes.
    Lengths hash as floats and counts as whole numbers, so 4 and 4.0 hash alike. A series Rz adds
    its connection, so a parallel one hashes as before the key existed."""
    rz_key = [float(rz[0]), int(rz[1])] + (["series"] if len(rz) > 2 and rz[2] == "series" else [])
    text = json.dumps({"devices": {k: [float(w), float(l), int(f)] for k, (w, l, f) in devices.items()},
                       "RZ": rz_key, "CC": [float(cc[0]), float(cc[1]), int(cc[2])]},
                      sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


# DESIGN FILE
def render(r: dict, cmd: str, read: list[str]) -> str:
    """The design file's text. Its first line names the command that generated it, and the next
    the files it read."""
    dev = r["devices"]
    mirror = "" if r["mirror_scale"] == 1 else f", {r['mirror_scale']:g} times as wide as that copy needs"
    lines = [f"# generated by `{cmd}` and rewritten by `make size`, do not edit.",
             *_wrapped(f"Read from {', '.join(read)} and the tables in {r['lut_dir']}."),
             "# The cells, layout and faults start from this committed file and never re-size it.",
             "#",
             f"# The pair is at gm/ID {r['pair_gm_id']:g} (tt) and L {dev['M1'][1]:g}. M6 is at gm/ID "
             f"{r['m6_gm_id']:g} (tt) and L {dev['M6'][1]:g} with a {1e15 * r['m6_gate_f']:.0f} fF gate.",
             f"# The mirror copies VSG6 at L {dev['M3'][1]:g}{mirror}, and the bias is at gm/ID {GM_ID['bias']:g} "
             f"and L {dev['M8'][1]:g}.",
             "#"]
    if r.get("refusal"):
        lines += ["# UNMET NEEDS",
                  "# No sizing met every need, and `riosize size --write-unmet` wrote the nearest miss:",
                  *_wrapped(r["refusal"] + "."), "#"]
    elif r.get("move"):
        missed, words = r["move"]
        first = (f"The first choices missed: {missed}." if missed else
                 "The first choices met every need, and the move draws less current.")
        lines += _wrapped(first) + [f"# The move taken: {words}.", "#"]
    lines += _expected(r) + ["#"] + _confirmed_text(r) + _needs_text(r) + ["#"] + _predictions(r)
    lines += ['cell = "opamp_2stage"', ""]
    for name, (w, l, f) in dev.items():
        lines += [f"[{name}]", f'role = "{ROLES[name]}"', f"w = {w:g}", f"l = {l:g}", f"fingers = {f}", ""]
    lines += ["[RZ]", 'role = "nulling resistor, res_high_po_0p35, X1 to NZ"', f"l = {r['RZ'][0]:g}",
              f"segments = {r['RZ'][1]}", f'connect = "{r["RZ"][2]}"', "",
              "[CC]", 'role = "Miller capacitor, cap_mim_m3_2, top plate on NZ, bottom on OUT"',
              f"w = {r['CC'][0]:g}", f"l = {r['CC'][1]:g}", f"units = {r['CC'][2]}"]
    return "\n".join(lines) + "\n"


def _wrapped(text: str, width: int = 98) -> list[str]:
    lines, line = [], "#"
    for word in text.split():
        if len(line) + 1 + len(word) > width and line != "#":
            lines.append(line)
            line = "#"
        line += " " + word
    return lines + [line]


def _expected(r: dict) -> list[str]:
    lines = [f"# EXPECTED AT {r['vdd_v']:g} V",
             f"# The op point is that of the unity-gain buffer at VCM = {r['vcm_v']:g} V, from the tables.",
             f"# The loop is from the nodal model, and IDD is taken at {r['limits']['idd_vdd']:g} V.",
             "#   corner     ID1 uA  gm1 uS  gm3 uS  I6 uA  gm6 mS  tail mV  pair mV  gain dB  GBW MHz  "
             "PM deg  IDD uA  offset mV  Rz Ohm  Cc pF"]
    for c in r["corners"]:
        o = r["op"][c]
        lines.append(f"#   {c:9s}  {1e6 * o['id1_a']:6.2f}  {1e6 * o['gm1_s']:6.1f}  {1e6 * o['gm3_s']:6.1f}  "
                     f"{1e6 * o['i6_a']:5.1f}  "
                     f"{1e3 * o['gm6_s']:6.3f}  {1e3 * r['tail_headroom_v'][c]:7.1f}  "
                     f"{1e3 * r['pair_saturation_v'][c]:7.1f}  {o['gain_db']:7.1f}  {o['ugf_hz'] / 1e6:7.2f}  "
                     f"{o['pm_deg']:6.1f}  {1e6 * o['idd_a']:6.1f}  {o['offset_sys_mv']:+9.3f}  "
                     f"{o['rz_ohm']:6.0f}  {1e12 * o['cc_f']:5.3f}")
    return lines


def _confirmed_text(r: dict) -> list[str]:
    if not r.get("confirmed"):
        return []
    lines = ["# CONFIRMED BY SIMULATION",
             "# The schematic's loop bench with X1's wiring allowance, at the corners of least PM and",
             f"# GBW margin. Where it parts from the model by more than {MODEL_BOUND['gain_db']:g} dB, "
             f"{100 * MODEL_BOUND['ugf_hz']:g}% or {MODEL_BOUND['pm_deg']:g} deg, the",
             "# simulated figure decides.",
             "#   corner     model dB  bench dB  model MHz  bench MHz  model deg  bench deg  decided on"]
    for c, v in r["confirmed"].items():
        m, b = v["model"], v["sim"]
        lines.append(f"#   {c:9s}  {m['gain_db']:8.1f}  {b['gain_db']:8.1f}  {m['ugf_hz'] / 1e6:9.2f}  "
                     f"{b['ugf_hz'] / 1e6:9.2f}  {m['pm_deg']:9.1f}  {b['pm_deg']:9.1f}  "
                     f"{', '.join(v['decided']) + ' by the bench' if v['decided'] else 'the model'}")
    return lines + ["#"]


def _needs_text(r: dict) -> list[str]:
    mm, limits = r["mismatch"], r["limits"]
    if mm.get("ratios"):
        source = (f"estimated from the committed designs {', '.join(mm['references'])} by the spread of "
                  "their loop gain at its crossing, an estimate, not measured")
    else:
        source = f"{mm['samples']} samples, {mm['path']}"
    if r["rz_rule"] == "on_p2":
        zero = f"the zero at {r['zero_over_p2']:g} of p2"
    elif r["rz_rule"] == "lhp":
        zero = f"Rz at {r['rz_gm2']:.4g}/gm2"
    else:
        zero = "the zero at infinity"
    lines = ["# NEEDS AT EACH CORNER",
             f"# The tail and pair margins are {1e3 * TAIL_MARGIN_V:.0f} and {1e3 * PAIR_MARGIN_V:.0f} mV. "
             f"Gain, GBW and PM must clear their limits",
             f"# ({limits['gain_db']:g} dB, {limits['gbw_hz'] / 1e6:g} MHz, {limits['pm_deg']:g} deg) by "
             f"{K_SIGMA:g} mismatch sigmas",
             *_wrapped(f"({source}) and then by {GAIN_ALLOW_DB:g} dB, {100 * GBW_ALLOW:g}% and {PM_ALLOW_DEG:g} deg "
                       f"more for the model and extraction. IDD must stay under {1e6 * limits['idd_a']:.0f} uA."),
             f"# The offset sigma predicted at tt must stay under {limits['offset_sigma_mv'] / OFFSET_MARGIN:.2g} mV, "
             f"the {limits['offset_sigma_mv']:g} mV limit over {OFFSET_MARGIN:g},",
             f"# and the systematic offset within {limits['offset_sys_mv'] / OFFSET_SYS_MARGIN:.2g} mV, the "
             f"{limits['offset_sys_mv']:g} mV limit over {OFFSET_SYS_MARGIN:g}.",
             f"# The mirror's pole must be over {MIRROR_OVER_GBW:g} GBW, p2 is placed at "
             f"{r['p2_over_gbw']:.4g} times each corner's GBW, with {zero}.",
             *_idd_bias_lines(r),
             "#   corner     sigma gain dB  need dB  sigma GBW MHz  need MHz  sigma PM deg  need deg"]
    for c in r["corners"]:
        lines.append(f"#   {c:9s}  {mm['gain_db'][c]:13.3f}  {r['gain_need_db'][c]:7.2f}  "
                     f"{mm['gbw_hz'][c] / 1e6:13.3f}  {r['gbw_need_hz'][c] / 1e6:8.2f}  "
                     f"{mm['pm_deg'][c]:12.3f}  {r['pm_need_deg'][c]:8.2f}")
    return lines


def _idd_bias_lines(r: dict) -> list[str]:
    limits = r["limits"]
    if "idd_bias_a" not in limits:
        return []
    c, i_max = worst({c: o["idd_bias_a"] for c, o in r["op"].items()}, "max")
    if i_max <= limits["idd_bias_a"]:
        state = "met"
    else:
        state = "not met" if r.get("refusal") else "not met by any design that meets every need"
    return _wrapped(f"The stretch row idd_bias, at most {1e6 * limits['idd_bias_a']:.0f} uA at "
                    f"{limits['idd_bias_vdd']:g} V with the reference {', '.join(f'{k:g}' for k in limits['idd_bias_ratios'])} "
                    f"times its own, is preferred and never refused on: {1e6 * i_max:.1f} uA at {c}, {state}.")


def _predictions(r: dict) -> list[str]:
    rc = r["rc"]["nom"]
    faults = ", ".join(f"{k} {v['pm_worst'][1]:.1f} deg at {v['pm_worst'][0]}" for k, v in r["faults"].items())
    return ["# PREDICTIONS",
            f"# The least gain is {r['gain_worst_db']:.1f} dB at {r['gain_worst_corner']}, and the least PM "
            f"is {r['pm_worst_deg']:.1f} deg at {r['pm_worst_corner']}.",
            f"# Least predicted PM of each fault over the five process corners: {faults}.",
            f"# The offset sigma at tt is {r['offset_sigma_mv']:.2f} mV by Pelgrom's rule (pair "
            f"{AVT_MV_UM[NFET]:g}, mirror {AVT_MV_UM[PFET]:g} mV um).",
            "# With one pair finger removed (the finger fault), the systematic offset is about "
            f"{r['offset_finger_fault_mv']:.2f} mV.",
            f"# Rz is {r['rz_ohm']:.0f} Ohm at nominal res (target {r['rz_target_ohm']:.0f}) from R(L) = "
            f"{rc['r0_ohm']:.0f} + {rc['r1_ohm_um']:.1f} L Ohm{_bodies(r)}.",
            f"# Cc is {1e12 * r['cc_f']:.4f} pF from C = {1e15 * rc['ca_f_um2']:.4f} fF/um2 "
            f"(s + {rc['dw_um']:.4f})^2{_units(r)}."] + _c1_text(r)


def _bodies(r: dict) -> str:
    l, segments, connect = r["RZ"]
    return "" if segments == 1 else f" a body, {segments} bodies of L = {l:g} um in {connect}"


def _units(r: dict) -> str:
    side, _, units = r["CC"]
    return "" if units == 1 else f" a unit, {units} units of {side:g} um"


def _c1_text(r: dict) -> list[str]:
    if not r.get("c1_counted"):
        return []
    return [f"# C1 is {1e15 * r['c1_f']:.0f} fF, counted from M6's gate, Cgd2 and {1e15 * C1_WIRE_F:.0f} fF "
            "of wiring (the spec gives no c1_f)."]


# COMMAND
GBW_MARGIN = 1.3          # a spec without limits of its own has its gbw rows at its target over this


def relative_name(spec_path: Path) -> tuple[Path, str]:
    """The project folder of ROOT/spec/REL.toml and REL, the name that ROOT/design/ and
    ROOT/signoff/ give the spec's files. A spec outside a spec/ folder takes the current folder
    and its file's stem."""
    parts = Path(os.path.normpath(spec_path)).with_suffix("").parts
    if "spec" in parts[:-1]:
        k = len(parts) - 1 - parts[::-1].index("spec")
        return Path(*parts[:k]) if k else Path("."), "/".join(parts[k + 1:])
    return Path("."), Path(spec_path).stem


def main(args) -> int:
    spec_path = Path(args.spec)
    spec = spec_mod.load(spec_path)
    vdd = args.vdd if args.vdd is not None else spec["vdd_v"][0]
    if not 1.0 <= vdd <= 1.95:
        raise InputError(f"--vdd {vdd:g}: outside 1.0..1.95 V")
    root, rel = relative_name(spec_path)
    out = Path(args.out) if args.out else root / "design" / f"{rel}.sized.toml"
    cell = None if args.no_cells else Path("build") / rel / "cells" / "opamp_2stage.spice"

    # LIMITS, MISMATCH AND HAND FLOW
    own_limits = root / "signoff" / f"{rel}.limits.toml"
    if args.limits:
        limits_path, gbw_min = Path(args.limits), None
    elif own_limits.is_file():
        limits_path, gbw_min = own_limits, None
    else:
        limits_path, gbw_min = corners_mod.LIMITS, spec["gbw_hz"] / GBW_MARGIN
    own_mismatch = root / "design" / f"{rel}.mismatch.toml"
    mismatch_path = Path(args.mismatch) if args.mismatch else (own_mismatch if own_mismatch.is_file() else None)
    hand_path = Path(args.hand) if args.hand else None

    # outputs checked before any work
    inputs = [("the spec file", spec_path), ("the limits file", limits_path)]
    inputs += [("hand.json", hand_path)] if hand_path else []
    inputs += [("the mismatch file", mismatch_path)] if mismatch_path else []
    _refuse_overwrite(out, "--out", inputs)
    _writable(out, "the design file (--out)")
    if cell is not None:
        _refuse_overwrite(cell, "the cell netlist", inputs + [("the design file (--out)", out)])
        _writable(cell, "the cell netlist")

    lock = locked(limits_path, gbw_min)
    read = [str(spec_path)]
    if hand_path:
        hand = _hand(hand_path, spec)
        read.append(str(hand_path))
    else:
        result = hand_mod.flow(spec)
        hand_mod.check(result)
        hand = json.loads(hand_mod.to_json(result))
    shown = os.path.relpath(limits_path) if limits_path.is_absolute() else str(limits_path)
    read.append(shown if gbw_min is None else
                f"{shown} (its gbw rows taken at {gbw_min / 1e6:.4g} MHz, the spec's target over {GBW_MARGIN:g})")
    lut_root = Path(args.lut_root)
    tables = _tables(lut_root, lock["corners"])
    with tempfile.TemporaryDirectory(prefix="riosize-size-") as run:
        rc = measure_rc(Path(run) / "rc", lock["corners"])
        if mismatch_path:
            mismatch = sigma(mismatch_path, lock["corners"])
            read.append(str(mismatch_path))
        else:
            mismatch = _estimated(root, tables, lock, rc)
            read += [str(x) for ref in mismatch["refs"]
                     for x in (ref["spec_path"], ref["design_path"], ref["mismatch_path"])]
        for path in read:
            print(f"size: read {path}")
        r = size(spec, hand, tables, vdd, rc, mismatch, lock["limits"], lock["corners"],
                 write_unmet=getattr(args, "write_unmet", False), sim_folder=Path(run) / "confirm",
                 limits_path=limits_path)
    r["lut_dir"] = os.path.normpath(lut_root / "build" / "lut")
    flags = " --write-unmet" if getattr(args, "write_unmet", False) else ""
    text = render(r, f"riosize size {args.spec} --vdd {vdd:g}{flags}", read)
    _publish(out, text, cell)
    print(f"size: wrote {out}")
    if cell is not None:
        print(f"size: wrote {cell}")
    if "idd_bias_a" in lock["limits"] and not _prefers(r, lock["limits"]):
        print(f"size: stretch row not met: {_idd_bias_text(r, lock['limits'])}")
    if r.get("refusal"):
        raise NeedError(f"{r['refusal']} (the nearest miss written to {out} by --write-unmet)")
    return 0


def _estimated(root: Path, tables: dict, lock: dict, rc: dict) -> dict:
    """The sigma ratios of the committed designs under ROOT, for a spec with no mismatch file
    yet. Each reference's loop is taken as its sigmas were measured, on the schematic without
    X1's wiring allowance."""
    refs = estimate.references(root)
    loops, sigmas = {}, {}
    for ref in refs:
        s = ref["spec"]
        ctx = {"tables": tables, "rc": rc, "vdd": s["vdd_v"][0], "corners": lock["corners"], "c1": 0.0,
               "x1_wire_f": 0.0, "cl": s["cload_f"], "ibias": s["ibias_a"], "idd_vdd": lock["limits"]["idd_vdd"]}
        a = analyse(ref["devices"], ref["rz"], ref["cc"], ctx)
        loops[ref["name"]] = {c: estimate.sensitivity(a["small_signal"][c], a["op"][c]["ugf_hz"])
                              for c in lock["corners"]}
        sigmas[ref["name"]] = sigma(ref["mismatch_path"], lock["corners"])
    return {"ratios": estimate.ratios(refs, sigmas, loops, lock["corners"]), "refs": refs,
            "references": [ref["name"] for ref in refs], "samples": None,
            "path": "an estimate from the committed designs"}


def _refuse_overwrite(path: Path, what: str, inputs) -> None:
    for name, source in inputs:
        if _same_file(path, source):
            raise InputError(f"{path}: {what} would overwrite {name}")


def _same_file(a: Path, b: Path) -> bool:
    if os.path.realpath(a) == os.path.realpath(b):
        return True
    try:
        return os.path.samefile(a, b)
    except OSError:
        return False


def _writable(path: Path, what: str) -> None:
    """Refuses a path that cannot take WHAT. The nearest existing folder is probed with a
    nameless temporary file, because root passes os.access on a read-only folder."""
    if path.is_dir():
        raise InputError(f"{path}: cannot write {what} there, it is a folder")
    folder = path.parent
    while not os.path.lexists(folder):
        folder = folder.parent
    if not folder.is_dir():
        raise InputError(f"{path}: cannot write {what}, {folder} is not a folder")
    try:
        tempfile.TemporaryFile(dir=folder).close()
    except OSError as e:
        raise InputError(f"{path}: cannot write {what} in {folder} ({e.strerror})") from None


def _publish(out: Path, text: str, cell: Path | None) -> None:
    """Writes the design file and then the cell netlist. A failed netlist puts the earlier
    design file back, so the two never disagree."""
    check = out.with_name(out.name + ".check")
    try:
        earlier = out.read_bytes() if out.is_file() else None
        out.parent.mkdir(parents=True, exist_ok=True)
        check.write_text(text)
        design_mod.load(check)          # what we write must read back
        write_atomic(out, text)
    except OSError as e:
        raise InputError(f"{out}: cannot write the design file ({e.strerror})") from None
    finally:
        _remove(check, out.with_name(out.name + ".tmp"))
    if cell is None:
        return

    try:
        render_cell(out, cell)
    except (OSError, InputError) as e:
        _remove(cell.with_name(cell.name + ".tmp"))
        _put_back(out, earlier)
        if isinstance(e, InputError):
            raise
        raise InputError(f"{cell}: cannot write the cell netlist ({e.strerror})") from None


def _put_back(path: Path, earlier: bytes | None) -> None:
    tmp = path.with_name(path.name + ".tmp")
    try:
        if earlier is None:
            path.unlink()
        else:
            tmp.write_bytes(earlier)
            os.replace(tmp, path)
    except OSError:
        _remove(tmp)


def _remove(*paths: Path) -> None:
    for path in paths:
        with contextlib.suppress(OSError):
            path.unlink(missing_ok=True)
