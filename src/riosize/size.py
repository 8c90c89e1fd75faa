"""Automatic sizing, `riosize size SPEC --vdd V` (architecture, section 5; issue 5).

From hand.json (the hand flow's needs) and our own tables (build/lut, riosize.lut), it picks
gm/ID and L per role, turns them into finger counts at the finger width each table used, and
checks every need at its worst corner, at the supply given (the sagging 1.5 V):

  role            devices    gm/ID   L (um), first that meets the role's need
  bias            M8 M5 M7   18      1.0          (one L, so the mirrors copy)
  input pair      M1 M2      20..24  2.0 4.0      tail headroom: VCM - VGS1 - VDSsat5 >= 30 mV
  mirror load     M3 M4      11      1.5 1.0 2.0  M2 saturated: X1 - VTAIL - VDSsat2 >= 30 mV
  second stage    M6         (VSG4)  0.5          VSG6 = VSG4, the balanced mirror
  sink            M7         (bias)  1.0          its current I6 from the gm2 need

Why these (the hand-worked first sizing had the arithmetic): the pair sits in weak inversion,
gm/ID from 20 up, for the least VGS at 1.5 V and the least current for its gm (the first value,
shortest L first, that leaves the tail its headroom at the worst corner), long for a low VTH and
its matching; the mirror at gm/ID = 11 keeps gm3/gm1 and so its share of
the offset small; M6 is short for a small first-stage output node C1; the bias devices at
gm/ID = 18 keep VDSsat near 80 mV for the tail.

Currents follow the needs at every corner at fixed geometry: the pair's current density is the
one gm/ID = 20 gives at tt, and ID1 = max over corners of gm1_need(c) / (gm/ID)(c) at that
density ("gm at the slowest"); likewise I6 from gm2_need(c) with M6 at VSG4 of each corner. The
headroom needs are taken at the given supply (the lowest), the gain need at the corner with the
least gain. A need not met stops with NeedError naming it and its figures; nothing is written.

Rz follows hand.json's rule with the sized gm6 at tt (zero on p2, or zero_over_p2 below it),
drawn as res_high_po_0p35 of body length L from R(L) = R0 + R1 L, the model's heads plus body
read from two ngspice op points at the nominal res corner (DR-6), with parallel segments when one
segment would be shorter than the layout draws. Cc is one cap_mim_m3_2 square of side s with
C = ca (s + dw)^2, ca and dw from two ngspice AC runs at the nominal cap corner.
"""
from __future__ import annotations

import json
import math
import os
import tempfile
from pathlib import Path

from . import corners as corners_mod
from . import hand as hand_mod
from . import lut, ngspice
from . import spec as spec_mod
from .errors import InputError, NeedError
from .render import write_atomic

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMP_C = 27
GM_ID = {"bias": 18.0, "mirror": 11.0}
# the pair's (L, gm/ID) in the order tried: the least current density that buys the headroom
PAIR_CHOICES = [(l, g) for l in (2.0, 4.0) for g in (20.0, 21.0, 22.0, 23.0, 24.0)]
L_CHOICES = {"bias": [1.0], "mirror": [1.5, 1.0, 2.0], "m6": [0.5]}
MARGIN_V = 0.030          # headroom margin of the two saturation needs, V
GAIN_NEED_DB = 66.0       # the locked row asks 60 dB; 6 dB for mismatch and extraction
RZ_MIN_L = 0.55           # the layout's shortest Rz body (src/riosize/layout/generate.py)
ITER = 8                  # fixed-point passes for the op point's node voltages (a count, not a time)
GRID = 0.01               # lengths and widths drawn on 10 nm (the layout's MOS grid)
MAX_EXTRA = 200           # steps of the least-finger searches of the tail and M7 (a count, not a time)


def _tables(lut_root: Path) -> dict:
    """{(device, corner): Table} at 27 C; a missing or stale table is an InputError."""
    out = {}
    for dev in ("nfet_01v8", "pfet_01v8"):
        for c in CORNERS:
            path = lut.path_for(lut_root, dev, c, TEMP_C)
            out[dev, c] = lut.load(path, expect={"device": dev, "corner": c, "temp_c": TEMP_C})
    return out


def _hand(path: Path) -> dict:
    try:
        h = json.loads(path.read_text(encoding="utf-8"))
    except OSError as e:
        raise InputError(f"{path}: cannot read hand.json ({e.strerror}); run `riosize hand` first") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as e:
        raise InputError(f"{path}: garbled hand.json ({e})") from None
    need = ("gm1_by_corner_s", "gm2_by_corner_s", "gm2_s", "cc_f", "cload_f", "c1_f", "rz_rule",
            "zero_over_p2", "rz_lhp_ohm")
    if not isinstance(h, dict):
        raise InputError(f"{path}: garbled hand.json (expected a table of figures)")
    for key in need:
        if key not in h:
            raise InputError(f"{path}: key {key}: missing (rerun `riosize hand`)")
    for key in ("gm1_by_corner_s", "gm2_by_corner_s"):
        if not isinstance(h[key], dict) or set(h[key]) != set(CORNERS):
            raise InputError(f"{path}: key {key}: expected a value at each of {', '.join(CORNERS)}")
        for c in CORNERS:
            _positive(path, f"{key}.{c}", h[key][c])
    for key in ("gm2_s", "cc_f", "cload_f", "zero_over_p2"):
        _positive(path, key, h[key])
    _positive(path, "c1_f", h["c1_f"], zero_ok=True)
    if h["rz_rule"] not in ("infinite", "lhp", "on_p2"):
        raise InputError(f"{path}: key rz_rule: {h['rz_rule']!r} is no rule of the hand flow")
    if h["rz_rule"] == "lhp":
        _positive(path, "rz_lhp_ohm", h["rz_lhp_ohm"])
    return h


def _positive(path, key, value, zero_ok=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value < 0 or (value == 0 and not zero_ok):
        raise InputError(f"{path}: key {key}: expected a positive number, got {value!r}")


def _grid(x: float) -> float:
    return round(round(x / GRID) * GRID, 6)


# ------------------------------------------------------------------ device figures from the tables
class Dev:
    """One device kind's tables at the five corners, at one L."""

    def __init__(self, tables, dev, l_um):
        self.t = {c: tables[dev, c] for c in CORNERS}
        self.l = l_um
        fw = self.t["tt"].header["finger_w_um"]
        key = f"{l_um:g}"
        if key not in fw:
            raise InputError(f"{self.t['tt'].path}: key finger_w_um.{key}: no finger width at L = {key} um")
        self.w = float(fw[key])      # the finger width the tables (and so the layout) use

    def q(self, c, name, vgs, vds, vsb=0.0):
        return self.t[c].lookup(name, self.l, vgs, vds, vsb)

    def vgs_at_density(self, c, id_w, vds, vsb=0.0):
        return self.t[c].vgs_for_id_w(id_w, self.l, vds, vsb)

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


def _first_stage(pair, tail, f5, w1, vgb, vds1, vsb1, vcm) -> dict:
    """The first stage's op point at each corner with F5 tail fingers: the tail current from the
    bias line, the pair's VGS at half of it, VTAIL = VCM - VGS1 (held at 0 or above for the
    table: below 0 the pair cannot carry the current, which the headroom need then shows)."""
    op = {}
    for c in CORNERS:
        vtail = vsb1
        v1c = vcm
        for _ in range(ITER):
            i5 = f5 * tail.w * tail.q(c, "id_w", vgb[c], vtail)
            if i5 <= 0:        # no tail voltage, no tail current: the pair is starved
                break
            v1c = pair.vgs_at_density(c, i5 / 2 / w1, vds1, vtail)
            vtail = max(vcm - v1c, 0.0)
        op[c] = {"i5_a": i5, "id1_a": i5 / 2, "vgs1_v": v1c, "vtail_v": vtail,
                 "vcm_less_vgs1_v": vcm - v1c,
                 "vdsat5_v": tail.q(c, "vdsat", vgb[c], vtail),
                 "gm1_s": i5 / 2 * pair.q(c, "gm_id", v1c, vds1, vtail)}
    return op


def _least(start: int, met) -> int:
    """The least finger count k >= 1 with met(k), searched from START: down while met(k - 1),
    else up until met(k). At most MAX_EXTRA steps; past them the count reached is returned and
    the need it serves is checked again (and named) afterwards."""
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


# ------------------------------------------------------------------ R(L) and C(s) from ngspice
def measure_rc(folder: Path) -> dict:
    """R(L) = r0 + r1 L of res_high_po_0p35 and C(s) = ca (s + dw)^2 of cap_mim_m3_2, at the
    nominal res and cap corner, from two op points and two AC runs (one ngspice deck)."""
    head, _ = corners_mod.header("tt", models=("fet", "resistors", "capacitors"))
    res_models = corners_mod.pdk_root() / "sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice"
    if not res_models.is_file():
        raise InputError(f"{res_models}: model file missing")
    deck = folder / "rc.sp"
    deck.write_text(f"""* rc: res_high_po_0p35 at L = 1 and 4 um, cap_mim_m3_2 at 20 and 30 um squares, nominal corner
{head}.include {res_models}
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
    f = ngspice.run(deck, want=["r1l_ohm", "r4l_ohm", "c20_f", "c30_f"], folder=folder)
    r1 = (f["r4l_ohm"] - f["r1l_ohm"]) / 3.0
    a = (math.sqrt(f["c30_f"]) - math.sqrt(f["c20_f"])) / 10.0       # sqrt(ca), per um
    return {"r0_ohm": f["r1l_ohm"] - r1, "r1_ohm_um": r1, "ca_f_um2": a * a,
            "dw_um": math.sqrt(f["c20_f"]) / a - 20.0}


# ------------------------------------------------------------------ the sizing
def size(spec: dict, hand: dict, tables: dict, vdd: float, rc: dict) -> dict:
    vcm = vout = vdd / 2
    ibias = spec["ibias_a"]
    n, p = "nfet_01v8", "pfet_01v8"
    r: dict = {"vdd_v": vdd, "vcm_v": vcm}

    # bias: M8 diode at gm/ID = 18 at tt; M5 and M7 copy its VGS
    bias = Dev(tables, n, L_CHOICES["bias"][0])
    vg_tt = bias.diode_vgs_at_gm_id("tt", GM_ID["bias"])
    rho_b = bias.q("tt", "id_w", vg_tt, vg_tt)
    f8 = _fingers(ibias / rho_b, bias.w)
    rho8 = ibias / (f8 * bias.w)                          # A/um as drawn
    vgb = {c: bias.diode_vgs(c, rho8) for c in CORNERS}  # the bias line at each corner

    needs_failed = []
    # the input pair: its (L, gm/ID) choices in order, the first whose tail keeps its headroom
    chosen = None
    for l1, g1 in PAIR_CHOICES:
        pair = Dev(tables, n, l1)
        # the density that gives gm/ID = g1 at tt, at VDS1 = 0.25 V (a first guess: the mirror
        # sets X1 and so the real VDS1, which the saturation need below checks) and VSB = VTAIL
        vds1, vsb1 = 0.25, 0.13
        for _ in range(ITER):
            v1 = pair.t["tt"].vgs_for_gm_id(g1, l1, vds1, vsb1)
            vsb1 = max(vcm - v1, 0.0)
        rho1 = pair.q("tt", "id_w", v1, vds1, vsb1)
        gmid1 = {}
        for c in CORNERS:
            vsb = vsb1
            for _ in range(ITER):
                v = pair.vgs_at_density(c, rho1, vds1, vsb)
                vsb = max(vcm - v, 0.0)
            gmid1[c] = pair.q(c, "gm_id", v, vds1, vsb)
        id1 = max(hand["gm1_by_corner_s"][c] / gmid1[c] for c in CORNERS)
        f1 = _fingers(id1 / rho1, pair.w, multiple=4)
        w1 = f1 * pair.w
        # the tail: M5 at the bias line, VDS = VTAIL
        tail = bias
        if vcm - v1 <= 0:   # the pair's VGS alone takes all of VCM: the tail has no voltage
            op = {c: {"vcm_less_vgs1_v": vcm - v1, "vdsat5_v": 0.0} for c in CORNERS}
            head = {c: vcm - v1 for c in CORNERS}
            continue
        # the least tail that meets every corner: from the per-corner estimate (each corner's
        # need over its own current per finger), down while the needs still hold, up until they do
        f5 = max(_fingers(2 * hand["gm1_by_corner_s"][c] / gmid1[c]
                          / tail.q(c, "id_w", vgb[c], vsb1), tail.w) for c in CORNERS)
        # the op point of the first stage at each corner, at the tail current the bias gives
        def stage(k):
            return _first_stage(pair, tail, k, w1, vgb, vds1, vsb1, vcm)

        def gm1_met(o):
            return all(o[c]["i5_a"] > 0 and o[c]["gm1_s"] >= hand["gm1_by_corner_s"][c] for c in CORNERS)
        f5 = _least(f5, lambda k: gm1_met(stage(k)))
        op = stage(f5)
        head = {c: op[c]["vcm_less_vgs1_v"] - op[c]["vdsat5_v"] for c in CORNERS}
        if min(head.values()) >= MARGIN_V:
            chosen = (l1, g1, pair, f1, f5, op, head)
            break
    if chosen is None:
        c = min(head, key=head.get)
        raise NeedError(f"tail headroom at {vdd:g} V: VCM - VGS1 - VDSsat5 = {1e3 * head[c]:.1f} mV at "
                        f"{c} with the pair at L = {l1:g} um and gm/ID = {g1:g}, below the {1e3 * MARGIN_V:.0f} mV "
                        f"margin (VCM - VGS1 {op[c]['vcm_less_vgs1_v']:.3f} V, VDSsat5 {op[c]['vdsat5_v']:.3f} V)")
    l1, g1, pair, f1, f5, op, head = chosen
    r["pair_gm_id"] = g1
    w1 = f1 * pair.w
    r["tail_headroom_v"] = {c: head[c] for c in CORNERS}

    chosen = None
    for l3 in L_CHOICES["mirror"]:
        mir = Dev(tables, p, l3)
        vsg_tt = mir.diode_vgs_at_gm_id("tt", GM_ID["mirror"])
        rho3 = mir.q("tt", "id_w", vsg_tt, vsg_tt)
        f3 = _fingers(op["tt"]["id1_a"] / rho3, mir.w, multiple=2)
        w3 = f3 * mir.w
        sat = {}
        for c in CORNERS:
            vsg3 = mir.diode_vgs(c, op[c]["id1_a"] / w3)
            x1 = vdd - vsg3
            vds1 = x1 - op[c]["vtail_v"]
            vdsat1 = pair.q(c, "vdsat", op[c]["vgs1_v"], max(vds1, 0.0), op[c]["vtail_v"])
            op[c].update(vsg3_v=vsg3, x1_v=x1, vds1_v=vds1, vdsat1_v=vdsat1,
                         gm3_s=op[c]["id1_a"] * mir.q(c, "gm_id", vsg3, vsg3))
            sat[c] = vds1 - vdsat1
        if min(sat.values()) >= MARGIN_V:
            chosen = (l3, mir, f3, sat)
            break
    if chosen is None:
        c = min(sat, key=sat.get)
        raise NeedError(f"input pair saturation at {vdd:g} V: X1 - VTAIL - VDSsat1 = {1e3 * sat[c]:.1f} mV "
                        f"at {c}, below the {1e3 * MARGIN_V:.0f} mV margin (X1 {op[c]['x1_v']:.3f} V, "
                        f"VTAIL {op[c]['vtail_v']:.3f} V)")
    l3, mir, f3, sat = chosen
    w3 = f3 * mir.w
    r["pair_saturation_v"] = sat

    # second stage: M6 at VSG4 = VSG3 (balanced), I6 from the gm2 need at every corner
    m6 = Dev(tables, p, L_CHOICES["m6"][0])
    rho6 = {c: m6.q(c, "id_w", op[c]["vsg3_v"], vdd - vout) for c in CORNERS}
    gmid6 = {c: m6.q(c, "gm_id", op[c]["vsg3_v"], vdd - vout) for c in CORNERS}
    # the least sink (M6 with it, at tt's density) whose gm6 meets the need at every corner:
    # from the per-corner estimate, down while the needs still hold, up until they do
    def second(k):
        i6c = {c: k * bias.w * bias.q(c, "id_w", vgb[c], vout) for c in CORNERS}
        f6 = _fingers(i6c["tt"] / rho6["tt"], m6.w)
        w6 = f6 * m6.w
        gm6c = {c: i6c[c] * m6.q(c, "gm_id", m6.vgs_at_density(c, i6c[c] / w6, vdd - vout),
                                 vdd - vout) for c in CORNERS}
        return i6c, f6, w6, gm6c
    f7 = max(_fingers(hand["gm2_by_corner_s"][c] / gmid6[c] / bias.q(c, "id_w", vgb[c], vout),
                      bias.w) for c in CORNERS)
    f7 = _least(f7, lambda k: all(v >= hand["gm2_by_corner_s"][c] for c, v in second(k)[3].items()))
    i6c, f6, w6, gm6c = second(f7)
    for c in CORNERS:
        op[c]["i6_a"] = i6c[c]
        vsg6 = m6.vgs_at_density(c, op[c]["i6_a"] / w6, vdd - vout)
        gm6 = gm6c[c]
        op[c].update(vsg6_v=vsg6, gm6_s=gm6, gds6_s=gm6 / m6.q(c, "gm_gds", vsg6, vdd - vout),
                     vdsat7_v=bias.q(c, "vdsat", vgb[c], vout))
        gm7 = op[c]["i6_a"] * bias.q(c, "gm_id", vgb[c], vout)
        op[c]["gds7_s"] = gm7 / bias.q(c, "gm_gds", vgb[c], vout)
        gm1 = op[c]["gm1_s"]
        gds1 = gm1 / pair.q(c, "gm_gds", op[c]["vgs1_v"], op[c]["vds1_v"], op[c]["vtail_v"])
        gm4 = op[c]["gm3_s"]
        gds4 = gm4 / mir.q(c, "gm_gds", op[c]["vsg3_v"], op[c]["vsg3_v"])
        a1, a2 = gm1 / (gds1 + gds4), gm6 / (op[c]["gds6_s"] + op[c]["gds7_s"])
        op[c].update(gds1_s=gds1, gds4_s=gds4, a1=a1, a2=a2, gain_db=20 * math.log10(a1 * a2),
                     # systematic offset: the VSG that M6 needs for I6 against VSG4, over A1
                     offset_sys_mv=1e3 * (vsg6 - op[c]["vsg3_v"]) / a1)
        if gm1 < hand["gm1_by_corner_s"][c] * (1 - 1e-9):
            needs_failed.append(f"gm1 at {c}: {1e6 * gm1:.1f} uS below the need "
                                f"{1e6 * hand['gm1_by_corner_s'][c]:.1f} uS")
        if gm6 < hand["gm2_by_corner_s"][c] * (1 - 1e-9):
            needs_failed.append(f"gm2 at {c}: {1e3 * gm6:.3f} mS below the need "
                                f"{1e3 * hand['gm2_by_corner_s'][c]:.3f} mS")
    cg = min(CORNERS, key=lambda c: op[c]["gain_db"])
    if op[cg]["gain_db"] < GAIN_NEED_DB:
        needs_failed.append(f"gain at {cg}: {op[cg]['gain_db']:.1f} dB below the {GAIN_NEED_DB:g} dB need "
                            f"(A1 {op[cg]['a1']:.1f}, A2 {op[cg]['a2']:.1f})")
    if needs_failed:
        raise NeedError("; ".join(needs_failed))

    # compensation at tt with the sized gm6: Cc as the spec gives it, Rz by hand.json's rule
    cc, cl, c1 = hand["cc_f"], hand["cload_f"], hand["c1_f"]
    gm2 = op["tt"]["gm6_s"]
    rule = hand["rz_rule"]
    if rule == "on_p2":
        rz = hand_mod.rz_below_p2(gm2, cc, c1, cl, hand["zero_over_p2"])
    elif rule == "lhp":
        rz = hand["rz_lhp_ohm"] * hand["gm2_s"] / gm2      # the spec's rz_gm2, at the sized gm2
    else:
        rz = 1.0 / gm2
    segments = 1
    while (segments * rz - rc["r0_ohm"]) / rc["r1_ohm_um"] < RZ_MIN_L:
        segments += 1
        if segments > 20:
            raise NeedError(f"Rz = {rz:.0f} Ohm needs more than 20 parallel res_high_po_0p35 segments")
    rz_l = _grid((segments * rz - rc["r0_ohm"]) / rc["r1_ohm_um"])
    side = _grid(math.sqrt(cc / rc["ca_f_um2"]) - rc["dw_um"] + GRID / 2)
    if not 2.0 <= side <= 30.0:
        raise NeedError(f"Cc = {cc:.3g} F needs a MIM side of {side:g} um, outside the 2..30 um of one unit")

    r.update(op=op, cc_f=rc["ca_f_um2"] * (side + rc["dw_um"]) ** 2,
             rz_ohm=(rc["r0_ohm"] + rc["r1_ohm_um"] * rz_l) / segments, rz_target_ohm=rz,
             rc=rc, gain_worst_db=op[cg]["gain_db"], gain_worst_corner=cg)
    r["devices"] = {
        "M1": (pair.w, l1, f1), "M2": (pair.w, l1, f1), "M3": (mir.w, l3, f3), "M4": (mir.w, l3, f3),
        "M5": (bias.w, bias.l, f5), "M6": (m6.w, m6.l, f6), "M7": (bias.w, bias.l, f7),
        "M8": (bias.w, bias.l, f8)}
    r["RZ"] = (rz_l, segments)
    r["CC"] = (side, side, 1)
    # the loop figures and the faults at tt, by the hand flow's model (two poles, the zero, p3),
    # and then less the mirror's pole-zero doublet: the pole gm3 / (2 pi C_N1) with C_N1 the gates
    # of M3 and M4 (the tables' Cgg), its zero at twice that (the mirror's second path)
    tt = op["tt"]
    c_n1 = 2 * w3 * mir.q("tt", "cgg_w", tt["vsg3_v"], tt["vsg3_v"])
    f_m = tt["gm3_s"] / (2 * math.pi * c_n1)
    r.update(mirror_pole_hz=f_m, c_n1_f=c_n1)

    def with_mirror(point):
        fc = point["ugf_p3_hz"]
        point["pm_mirror_deg"] = point["pm_p3_deg"] - math.degrees(
            math.atan(fc / f_m) - math.atan(fc / (2 * f_m)))
        return point
    r["loop"] = with_mirror(hand_mod.loop(tt["gm1_s"], gm2, r["cc_f"], r["rz_ohm"], c1, cl))
    r["faults"] = {name: with_mirror(hand_mod.loop(*hand_mod._fault_point(
        name, tt["gm1_s"], gm2, r["cc_f"], r["rz_ohm"]), c1, cl)) for name in hand_mod.FAULTS}
    # DR-2: one input-pair finger of f1 removed: W2 falls by 1/f1 at the same current
    r["offset_finger_fault_mv"] = 1e3 * (1.0 / f1) / (op["tt"]["gm1_s"] / op["tt"]["id1_a"])
    return r


ROLES = {"M1": "NMOS input pair, gate INN, diode side of the mirror",
         "M2": "NMOS input pair, gate INP, drives the first-stage output X1",
         "M3": "PMOS mirror load, diode", "M4": "PMOS mirror load, output side",
         "M5": "NMOS tail", "M6": "PMOS common-source second stage",
         "M7": "NMOS sink of the second stage (the second-stage mirror)",
         "M8": "NMOS bias diode, takes IBIAS"}


def render(r: dict, cmd: str, spec_path: str, hand_path: str) -> str:
    """The design file's text: first line says its generator; every figure it expects follows."""
    op = r["op"]
    tt = op["tt"]
    L = [f"# generated by `{cmd}`; do not edit: `make size` rewrites it.",
         f"# Read: {spec_path}, {hand_path} and the tables in {r['lut_dir']} (27 C). Every later step",
         "# (cells, layout, faults) starts from this committed file and never re-sizes (DR-11).",
         "#",
         "# Rules (src/riosize/size.py): bias M8 M5 M7 at gm/ID 18, L 1; pair at gm/ID 20 to 24, L 2",
         f"# or 4 (tail headroom): here gm/ID {r['pair_gm_id']:g}; mirror at gm/ID 11, L from 1.5, 1, 2 (pair saturated); M6 at",
         "# L 0.5 and VSG4 (balanced); currents from the gm needs of hand.json at every corner.",
         "#",
         f"# Expected at {r['vdd_v']:g} V, 27 C (tables; op point of the unity-gain buffer at VCM = "
         f"{r['vcm_v']:g} V):",
         "#   corner  ID1 uA  gm1 uS  I6 uA  gm6 mS  VTAIL-VDSsat5 mV  X1-VTAIL-VDSsat1 mV  gain dB  offset_sys mV"]
    for c in CORNERS:
        o = op[c]
        L.append(f"#   {c:6s}  {1e6 * o['id1_a']:6.2f}  {1e6 * o['gm1_s']:6.1f}  {1e6 * o['i6_a']:5.1f}  "
                 f"{1e3 * o['gm6_s']:6.3f}  {1e3 * r['tail_headroom_v'][c]:16.1f}  "
                 f"{1e3 * r['pair_saturation_v'][c]:19.1f}  {o['gain_db']:7.1f}  {o['offset_sys_mv']:+13.3f}")
    lp = r["loop"]
    L += [f"#   gain at its worst corner ({r['gain_worst_corner']}): {r['gain_worst_db']:.1f} dB; "
          f"gds1 {1e6 * tt['gds1_s']:.3f} uS, gds4 {1e6 * tt['gds4_s']:.3f} uS, "
          f"gds6 {1e6 * tt['gds6_s']:.2f} uS, gds7 {1e6 * tt['gds7_s']:.2f} uS at tt",
          f"#   at tt: GBW {lp['gbw_hz'] / 1e6:.2f} MHz, p2 {lp['p2_hz'] / 1e6:.2f} MHz, zero "
          f"{lp['zero_side']} at {lp['zero_hz'] / 1e6:.2f} MHz, p3 {lp['p3_hz'] / 1e6:.1f} MHz; "
          f"predicted PM {lp['pm_deg']:.1f} deg (with p3: {lp['pm_p3_deg']:.1f}; with p3 and the mirror",
          f"#   doublet at {r['mirror_pole_hz'] / 1e6:.1f} and {2 * r['mirror_pole_hz'] / 1e6:.1f} MHz, C_N1 "
          f"{1e15 * r['c_n1_f']:.0f} fF: {lp['pm_mirror_deg']:.1f})",
          "#   faults, predicted PM with p3 and the mirror doublet at tt: "
          + ", ".join(f"{k} {v['pm_mirror_deg']:.1f} deg" for k, v in r["faults"].items()),
          f"#   finger fault (one pair finger removed, DR-2): systematic offset about "
          f"{r['offset_finger_fault_mv']:.2f} mV",
          f"#   Rz {r['rz_ohm']:.0f} Ohm at nominal res (target {r['rz_target_ohm']:.0f}; R(L) = "
          f"{r['rc']['r0_ohm']:.0f} + {r['rc']['r1_ohm_um']:.1f} L Ohm); Cc {1e12 * r['cc_f']:.4f} pF "
          f"(C = {1e15 * r['rc']['ca_f_um2']:.4f} fF/um2 (s + {r['rc']['dw_um']:.4f})^2)",
          'cell = "opamp_2stage"', ""]
    for name, (w, l, f) in r["devices"].items():
        L += [f"[{name}]", f'role = "{ROLES[name]}"', f"w = {w:g}", f"l = {l:g}", f"fingers = {f}", ""]
    L += ["[RZ]", 'role = "nulling resistor, res_high_po_0p35, X1 to NZ"', f"l = {r['RZ'][0]:g}",
          f"segments = {r['RZ'][1]}", "",
          "[CC]", 'role = "Miller capacitor, cap_mim_m3_2, top plate on NZ, bottom on OUT"',
          f"w = {r['CC'][0]:g}", f"l = {r['CC'][1]:g}", f"units = {r['CC'][2]}"]
    return "\n".join(L) + "\n"


def main(args) -> int:
    from . import design as design_mod
    from .render import render_cell
    spec_path = Path(args.spec)
    spec = spec_mod.load(spec_path)
    vdd = args.vdd if args.vdd is not None else spec["vdd_v"][0]
    if not 1.0 <= vdd <= 1.95:
        raise InputError(f"--vdd {vdd:g}: outside 1.0..1.95 V")
    hand_path = Path(args.hand) if args.hand else Path("build") / spec["name"] / "hand.json"
    hand = _hand(hand_path)
    lut_root = Path(args.lut_root)
    tables = _tables(lut_root)
    with tempfile.TemporaryDirectory(prefix="riosize-size-") as run:   # R(L), C(s): leaves nothing
        rc = measure_rc(Path(run))
    r = size(spec, hand, tables, vdd, rc)
    cmd = f"riosize size {args.spec} --vdd {vdd:g}"
    r["lut_dir"] = os.path.normpath(lut_root / "build" / "lut")
    text = render(r, cmd, str(args.spec), str(hand_path))
    out = Path(args.out) if args.out else Path("design") / f"{spec['name']}.sized.toml"
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".check")
    tmp.write_text(text)
    try:
        design_mod.load(tmp)          # what we write must read back
    finally:
        tmp.unlink()
    write_atomic(out, text)
    print(f"size: wrote {out}")
    if not args.no_cells:
        cell = Path("build") / spec["name"] / "cells" / "opamp_2stage.spice"
        render_cell(out, cell)
        print(f"size: wrote {cell}")
    return 0
