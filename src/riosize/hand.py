from __future__ import annotations

import json
import math
from pathlib import Path

from .errors import InputError, NeedError
from .spec import CORNERS

# SI units throughout (S, F, Hz, Ohm)
TWO_PI = 2.0 * math.pi
NOMINAL = "tt"          # the design point's corner
P2_RULE = 2.5           # the reference's step 2, p2 >= 2.5 GBW
CC_FLOOR = 0.3          # the reference's step 4, Cc of about 0.3 CL
C1_GUESS_OVER_CC = 0.3  # C1 where the spec leaves it to the sizer to count
REL = 1e-9              # tolerance at the two limits and at Rz = 1/gm2 (decimal inputs)
OS_RULE_PM_DEG = 60.0   # the reference's step 5, "60 degrees gives about 10% overshoot"
OS_RULE_PCT = 10.0
LIMIT = 200             # count limit of every doubling and bisection below

REF_STEP3 = ('"Rz slightly less than 1/gm2 pushes the zero to the left half plane" '
             '(the reference, step 3)')
SENSE = ("the zero lies at s = 1 / (Cc (1/gm2 - Rz)): right half plane for Rz < 1/gm2, "
         "at infinity at Rz = 1/gm2, left half plane for Rz > 1/gm2")


# FORMATTING
_PREFIX = [(1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"),
           (1e-9, "n"), (1e-12, "p"), (1e-15, "f")]


def eng(x: float | None, unit: str, sig: int = 4) -> str:
    """eng(1.2566e-3, 'S') = '1.257 mS'."""
    if x is None or math.isinf(x):
        return "infinity"
    if x == 0:
        return f"0 {unit}"
    for scale, p in _PREFIX:
        if abs(x) >= scale * (1 - 0.5 * 10 ** (1 - sig)):
            break
    else:
        return f"{x:.{sig - 1}e} {unit}"
    v = x / scale
    digits = max(sig - 1 - int(math.floor(math.log10(max(abs(v), 1.0)))), 0)
    return f"{v:.{digits}f} {p}{unit}"


def deg(x: float | None) -> str:
    return "n/a" if x is None else f"{x:.1f} deg"


def pct(x: float | None) -> str:
    return "n/a (PM <= 0: unstable in this model)" if x is None else f"{x:.1f}%"


# FORMULAS
def p2_of(gm2: float, cc: float, c1: float, cl: float) -> float:
    """p2 = gm2 Cc / (2 pi (C1 Cc + C1 CL + Cc CL)), Hz."""
    return gm2 * cc / (TWO_PI * (c1 * cc + c1 * cl + cc * cl))


def gm2_for_p2(p2_hz: float, cc: float, c1: float, cl: float) -> float:
    """gm2 = 2 pi p2 (C1 Cc + C1 CL + Cc CL) / Cc."""
    return TWO_PI * p2_hz * (c1 * cc + c1 * cl + cc * cl) / cc


def rz_on_p2(gm2: float, cc: float, c1: float, cl: float) -> float:
    """Rz = (1 + CL/Cc + C1/Cc + C1 CL / Cc^2) / gm2 puts the zero 1/(Cc (Rz - 1/gm2)) on p2."""
    return (1 + cl / cc + c1 / cc + c1 * cl / cc ** 2) / gm2


def rz_below_p2(gm2: float, cc: float, c1: float, cl: float, zero_over_p2: float) -> float:
    """Rz = 1/gm2 + (Rz on p2 - 1/gm2) / zero_over_p2 puts the left zero at zero_over_p2 x p2."""
    return 1.0 / gm2 + (rz_on_p2(gm2, cc, c1, cl) - 1.0 / gm2) / zero_over_p2


def zero_side(rz: float, gm2: float, cc: float) -> tuple[str, float]:
    """('right', f), ('infinity', inf) or ('left', f) for the zero at s = 1 / (Cc (1/gm2 - Rz)),
    f = |s| / (2 pi)."""
    # Rz within REL of 1/gm2 counts as 1/gm2
    d = 1.0 / gm2 - rz
    if abs(d) <= REL / gm2:
        return "infinity", math.inf
    return ("right" if d > 0 else "left"), 1.0 / (TWO_PI * cc * abs(d))


def loop_mag(f: float, gbw: float, p2: float, side: str, fz: float, p3: float = math.inf) -> float:
    """|T(j 2 pi f)| with T(s) = (2 pi GBW / s) (1 -+ s/wz) / ((1 + s/wp2)(1 + s/wp3))."""
    m = gbw / f / math.hypot(1.0, f / p2)
    if side != "infinity":
        m *= math.hypot(1.0, f / fz)
    if not math.isinf(p3):
        m /= math.hypot(1.0, f / p3)
    return m


def crossing(gbw: float, p2: float, side: str, fz: float, p3: float = math.inf) -> float:
    """fc where |T| = 1, bracketed by doubling and then bisected in log f."""
    # |T| falls with f because the zero adds less than the integrator's 20 dB/decade takes
    lo = hi = gbw
    for _ in range(LIMIT):
        if loop_mag(lo, gbw, p2, side, fz, p3) > 1.0:
            break
        lo /= 2
    else:
        raise NeedError(f"step 5: no unity-gain crossing below {eng(lo, 'Hz')}")
    for _ in range(LIMIT):
        if loop_mag(hi, gbw, p2, side, fz, p3) < 1.0:
            break
        hi *= 2
    else:
        raise NeedError(f"step 5: no unity-gain crossing above {eng(hi, 'Hz')}")
    for _ in range(LIMIT):
        mid = math.sqrt(lo * hi)
        if loop_mag(mid, gbw, p2, side, fz, p3) > 1.0:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def phase_margin(fc: float, p2: float, side: str, fz: float, p3: float = math.inf) -> float:
    """PM = 90 - atan(wc/wp2) -+ atan(wc/|wz|) - atan(wc/wp3) in degrees, the zero's term
    negative on the right, positive on the left and absent at infinity."""
    pm = 90.0 - math.degrees(math.atan(fc / p2))
    if side == "right":
        pm -= math.degrees(math.atan(fc / fz))
    elif side == "left":
        pm += math.degrees(math.atan(fc / fz))
    if not math.isinf(p3):
        pm -= math.degrees(math.atan(fc / p3))
    return pm


# SECOND-ORDER LOOP
def _pm_of_zeta(z: float) -> float:
    # The textbook PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)) is taken with the
    # root of the sum instead. The difference cancels to zero above a zeta of about 6e3 and then
    # divides by zero for any PM within rounding of 90 deg.
    return math.degrees(math.atan(2 * z * math.sqrt(math.sqrt(1 + 4 * z ** 4) + 2 * z ** 2)))


def zeta_of_pm(pm_deg: float) -> float | None:
    """The damping of the second-order loop with this PM, None for PM <= 0 (unstable) and
    inf for PM >= 90."""
    if pm_deg <= 0:
        return None
    if pm_deg >= 90:
        return math.inf
    lo, hi = 0.0, 1.0
    for _ in range(LIMIT):
        if _pm_of_zeta(hi) >= pm_deg:
            break
        hi *= 2
    for _ in range(LIMIT):
        mid = (lo + hi) / 2
        if _pm_of_zeta(mid) < pm_deg:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def overshoot_pct(pm_deg: float) -> float | None:
    """exp(-pi zeta / sqrt(1 - zeta^2)) in percent, 0 for an overdamped loop, None for PM <= 0."""
    z = zeta_of_pm(pm_deg)
    if z is None:
        return None
    if z >= 1:
        return 0.0
    return 100.0 * math.exp(-math.pi * z / math.sqrt(1 - z * z))


# STEP 5 MODEL
def loop(gm1: float, gm2: float, cc: float, rz: float, c1: float, cl: float) -> dict:
    """GBW, p2, the zero, p3 = 1/(2 pi Rz C1), and the crossing, PM and overshoot without and
    with p3."""
    gbw = gm1 / (TWO_PI * cc)
    p2 = p2_of(gm2, cc, c1, cl)
    side, fz = zero_side(rz, gm2, cc)
    p3 = math.inf if rz <= 0 or c1 <= 0 else 1.0 / (TWO_PI * rz * c1)
    fc = crossing(gbw, p2, side, fz)
    pm = phase_margin(fc, p2, side, fz)
    fc3 = crossing(gbw, p2, side, fz, p3)
    pm3 = phase_margin(fc3, p2, side, fz, p3)
    return {"gm1_s": gm1, "gm2_s": gm2, "cc_f": cc, "rz_ohm": rz, "gbw_hz": gbw, "p2_hz": p2,
            "zero_side": side, "zero_hz": fz, "p3_hz": p3, "ugf_hz": fc, "pm_deg": pm,
            "overshoot_pct": overshoot_pct(pm), "ugf_p3_hz": fc3, "pm_p3_deg": pm3,
            "overshoot_p3_pct": overshoot_pct(pm3)}


def worst(by_corner: dict, key: str) -> tuple[str, float]:
    """The corner of the least KEY, the first in CORNERS on a tie."""
    c = min(CORNERS, key=lambda k: (by_corner[k][key], CORNERS.index(k)))
    return c, by_corner[c][key]


# FAULTS
FAULTS = {
    "cc_halved": "Cc halved (Cc/2; gm1, gm2, Rz unchanged; GBW doubles)",
    "m7_third": "M7 cut to a third (I6/3: gm2/sqrt(3) by the square law, M6's W/L unchanged; "
                "p2 and the zero recomputed)",
    "rz_short": "Rz shorted (Rz = 0: the zero back at +gm2/(2 pi Cc))",
}


def _fault_point(name: str, gm1: float, gm2: float, cc: float, rz: float) -> tuple:
    if name == "cc_halved":
        return gm1, gm2, cc / 2, rz
    if name == "m7_third":
        return gm1, gm2 / math.sqrt(3.0), cc, rz
    return gm1, gm2, cc, 0.0


def _with_corners(point: dict, gm1, gm2, rz, ccs, c1, cl, fault=None) -> dict:
    by = {}
    for c in CORNERS:
        g1, g2, cc, r = (gm1, gm2, ccs[c], rz) if fault is None else \
            _fault_point(fault, gm1, gm2, ccs[c], rz)
        by[c] = loop(g1, g2, cc, r, c1, cl)
    point = dict(point)
    point["pm_by_corner_deg"] = {c: by[c]["pm_deg"] for c in CORNERS}
    point["pm_p3_by_corner_deg"] = {c: by[c]["pm_p3_deg"] for c in CORNERS}
    point["pm_worst_corner"], point["pm_worst_deg"] = worst(by, "pm_deg")
    point["pm_p3_worst_corner"], point["pm_p3_worst_deg"] = worst(by, "pm_p3_deg")
    return point


# FLOW
def flow(spec: dict) -> dict:
    """Every figure of the five steps; failed needs go to result['needs_failed'] for check()."""
    gbw, cl, c1, rule = spec["gbw_hz"], spec["cload_f"], spec["c1_f"], spec["rz_rule"]

    # Cc scales by corner, CL and C1 are held
    ccs = {c: spec["cc_f"] * spec["cap_scale"][c] for c in CORNERS}
    cc = ccs[NOMINAL]
    if c1 is None:
        c1 = C1_GUESS_OVER_CC * cc
    r: dict = {"generated_by": f"riosize hand from {spec['path']} (do not edit; rerun the command)",
               "spec": spec["path"], "spec_sha256": spec["sha256"], "name": spec["name"],
               "gbw_hz": gbw, "cload_f": cl, "c1_f": c1, "c1_counted": spec["c1_f"] is None,
               "cc_f": cc, "cc_by_corner_f": ccs,
               "nominal_corner": NOMINAL}

    # step 1, gm1 at the largest Cc
    gm1_by = {c: TWO_PI * gbw * ccs[c] for c in CORNERS}
    c_gm1 = max(CORNERS, key=lambda k: (gm1_by[k], -CORNERS.index(k)))
    r.update(gm1_s=gm1_by[c_gm1], gm1_corner=c_gm1, gm1_nominal_s=gm1_by[NOMINAL],
             gm1_by_corner_s=gm1_by)
    gm1 = gm1_by[c_gm1]

    # step 2, gm2 at the smallest Cc
    r["gm2_ref_s"] = TWO_PI * cl * P2_RULE * gbw
    p2 = spec["p2_over_gbw"] * gbw
    gm2_by = {c: gm2_for_p2(p2, ccs[c], c1, cl) for c in CORNERS}
    c_gm2 = max(CORNERS, key=lambda k: (gm2_by[k], -CORNERS.index(k)))
    gm2 = gm2_by[c_gm2]
    r.update(p2_over_gbw=spec["p2_over_gbw"], p2_hz=p2, p2_rule_hz=P2_RULE * gbw,
             gm2_s=gm2, gm2_corner=c_gm2, gm2_by_corner_s=gm2_by)
    r["p2_rule_met"] = p2 >= P2_RULE * gbw * (1 - REL)

    # step 3, at the nominal Cc with the gm2 need
    r["zero_rhp_hz"] = gm2 / (TWO_PI * cc)
    r["rz_inf_ohm"] = 1.0 / gm2
    r["rz_lhp_ohm"] = spec["rz_gm2"] / gm2 if rule == "lhp" else None
    r["rz_on_p2_ohm"] = rz_on_p2(gm2, cc, c1, cl)
    r["rz_rule"] = rule
    # zero_over_p2 below 1 puts the zero that far below p2, and Rz - 1/gm2 grows by its inverse
    r["zero_over_p2"] = spec["zero_over_p2"]
    r["rz_on_p2_chosen_ohm"] = rz_below_p2(gm2, cc, c1, cl, spec["zero_over_p2"])
    rz = {"infinite": r["rz_inf_ohm"], "lhp": r["rz_lhp_ohm"],
          "on_p2": r["rz_on_p2_chosen_ohm"]}[rule]
    r["rz_ohm"] = rz
    r["zero_side"], r["zero_hz"] = zero_side(rz, gm2, cc)
    r["sense_by_rz_gm2"] = {k: dict(zip(("side", "zero_hz"), zero_side(k / gm2, gm2, cc)))
                           for k in (0.9, 1.0, 1.1)}

    # step 4
    r["cc_floor_f"] = CC_FLOOR * cl
    r["cc_floor_met"] = cc >= CC_FLOOR * cl * (1 - REL)

    # step 5, the design point at tt with the needs' gm1 and gm2, then the faults
    point = loop(gm1, gm2, cc, rz, c1, cl)
    r["design_point"] = _with_corners(point, gm1, gm2, rz, ccs, c1, cl)
    r["pm_deg"], r["pm_p3_deg"] = point["pm_deg"], point["pm_p3_deg"]
    r["overshoot_pct"], r["overshoot_p3_pct"] = point["overshoot_pct"], point["overshoot_p3_pct"]
    r["overshoot_rule"] = {"pm_deg": OS_RULE_PM_DEG, "reference_pct": OS_RULE_PCT,
                           "second_order_pct": overshoot_pct(OS_RULE_PM_DEG),
                           "gated": False}
    r["faults"] = {}
    for name, what in FAULTS.items():
        f = loop(*_fault_point(name, gm1, gm2, cc, rz), c1, cl)
        f = _with_corners(f, gm1, gm2, rz, ccs, c1, cl, fault=name)
        f["what"] = what
        r["faults"][name] = f

    # needs
    failed = []
    if not r["p2_rule_met"] and rule != "on_p2":
        failed.append(f"step 2: p2 = {eng(p2, 'Hz')} (p2_over_gbw {spec['p2_over_gbw']:g}) is "
                      f"below 2.5 GBW = {eng(P2_RULE * gbw, 'Hz')}, the reference's rule, and "
                      f"rz_rule {rule} does not cancel p2 (only on_p2 does)")
    if not r["cc_floor_met"]:
        failed.append(f"step 4: Cc = {eng(cc, 'F')} is below 0.3 CL = {eng(CC_FLOOR * cl, 'F')}, "
                      "the reference's floor")
    r["needs_failed"] = failed
    return r


def check(result: dict) -> None:
    """NeedError naming every failed need (exit 1)."""
    if result["needs_failed"]:
        raise NeedError(f"{result['spec']}: " + "; ".join(result["needs_failed"]))


# HAND.JSON
def _json_ready(x):
    if isinstance(x, float) and not math.isfinite(x):
        return None   # a zero or pole at infinity
    if isinstance(x, dict):
        return {k: _json_ready(v) for k, v in x.items()}
    if isinstance(x, list):
        return [_json_ready(v) for v in x]
    return x


def to_json(result: dict) -> str:
    """Every figure, its unit in its key, null for infinity or not used."""
    return json.dumps(_json_ready(result), indent=2, allow_nan=False) + "\n"


def write(result: dict, out: Path) -> None:
    from .render import write_atomic
    write_atomic(out, to_json(result))


# PRINTOUT
def _zero_text(side: str, fz: float) -> str:
    if side == "infinity":
        return "at infinity"
    return f"{side} half plane at {'+' if side == 'right' else '-'}{eng(fz, 'Hz')}"


def report(r: dict, spec: dict) -> str:
    g, cl, c1, cc = r["gbw_hz"], r["cload_f"], r["c1_f"], r["cc_f"]
    ccs = r["cc_by_corner_f"]
    ccgiven = (f"cc_over_cl = {spec['cc_over_cl']:g}" if "cc_over_cl" in spec
               else f"cc_f = {eng(spec['cc_f'], 'F')}")
    L = [f"riosize hand: {r['spec']} ({r['name']}, {spec['topology']})",
         'The five steps of "Two-stage op-amp and folded cascode: pole positions before and after',
         'compensation", section 4.2, part 2.',
         f"  GBW = {eng(g, 'Hz')}, CL = {eng(cl, 'F')}, C1 = {eng(c1, 'F')}"
         f"{f' ({C1_GUESS_OVER_CC:g} Cc; the sizer counts it from M6)' if r.get('c1_counted') else ''}, "
         f"Cc = {eng(cc, 'F')} "
         f"({ccgiven}), p2_over_gbw = {r['p2_over_gbw']:g}, rz_rule = {r['rz_rule']}",
         "  Cc by corner (cc_f x cap_scale): "
         + ", ".join(f"{c} {eng(ccs[c], 'F')}" for c in CORNERS),
         ""]

    # step 1
    c1n = r["gm1_corner"]
    L += ["Step 1. gm1 = 2 pi GBW Cc, needed at every corner: the need is at the largest Cc.",
          f"  nominal ({NOMINAL}): gm1 = 2 pi x {eng(g, 'Hz')} x {eng(ccs[NOMINAL], 'F')} "
          f"= {eng(r['gm1_nominal_s'], 'S')}",
          f"  need ({c1n}, the largest Cc): gm1 = 2 pi x {eng(g, 'Hz')} x {eng(ccs[c1n], 'F')} "
          f"= {eng(r['gm1_s'], 'S')}",
          "  by corner: " + ", ".join(f"{c} {eng(r['gm1_by_corner_s'][c], 'S')}" for c in CORNERS),
          ""]

    # step 2
    c2n = r["gm2_corner"]
    L += ["Step 2. The second pole.",
          f"  the reference's form: gm2 >= 2 pi CL (2.5 GBW) = 2 pi x {eng(cl, 'F')} x "
          f"{eng(P2_RULE * g, 'Hz')} = {eng(r['gm2_ref_s'], 'S')} (p2 = gm2 / (2 pi CL), C1 left out)",
          f"  the design form: p2 = p2_over_gbw GBW = {r['p2_over_gbw']:g} x {eng(g, 'Hz')} "
          f"= {eng(r['p2_hz'], 'Hz')}, p2 = gm2 Cc / (2 pi (C1 Cc + C1 CL + Cc CL))",
          f"  need ({c2n}, the smallest Cc): gm2 = 2 pi p2 (C1 Cc + C1 CL + Cc CL) / Cc = 2 pi x "
          f"{eng(r['p2_hz'], 'Hz')} x {(c1 * ccs[c2n] + c1 * cl + ccs[c2n] * cl) / 1e-24:.4g} pF^2 / "
          f"{eng(ccs[c2n], 'F')} = {eng(r['gm2_s'], 'S')}",
          "  by corner: " + ", ".join(f"{c} {eng(r['gm2_by_corner_s'][c], 'S')}" for c in CORNERS)]
    rule_txt = f"p2 = {eng(r['p2_hz'], 'Hz')} against 2.5 GBW = {eng(r['p2_rule_hz'], 'Hz')}"
    if r["p2_rule_met"]:
        L.append(f"  check p2 >= 2.5 GBW (the reference's rule): {rule_txt}: met")
    elif r["rz_rule"] == "on_p2":
        L.append(f"  check p2 >= 2.5 GBW (the reference's rule): {rule_txt}: below the reference's "
                 "rule, allowed by the rule on_p2 (the zero cancels p2)")
    else:
        L.append(f"  check p2 >= 2.5 GBW (the reference's rule): {rule_txt}: NOT MET "
                 f"(rz_rule {r['rz_rule']} does not cancel p2)")
    L.append("")

    # step 3
    gm2 = r["gm2_s"]
    mark = {k: ("   <- chosen (rz_rule = %s)" % r["rz_rule"] if r["rz_rule"] == k else "")
            for k in ("infinite", "lhp", "on_p2")}
    n_on = r["rz_on_p2_ohm"] * gm2
    L += [f"Step 3. The zero and Rz (at the nominal Cc = {eng(cc, 'F')}, gm2 = {eng(gm2, 'S')}).",
          f"  no Rz: right-half-plane zero at gm2 / (2 pi Cc) = {eng(r['zero_rhp_hz'], 'Hz')}",
          f"  Rz = 1/gm2 = {eng(r['rz_inf_ohm'], 'Ohm')} (the reference's value: zero at infinity)"
          + mark["infinite"]]
    if r["rz_lhp_ohm"] is None:
        L.append("  Rz = rz_gm2 / gm2 (the left-half-plane value): not used (rz_rule lhp only)")
    else:
        L.append(f"  Rz = rz_gm2 / gm2 = {spec['rz_gm2']:g} / gm2 = {eng(r['rz_lhp_ohm'], 'Ohm')} "
                 "(the left-half-plane value)" + mark["lhp"])
    L += [f"  Rz = (1 + CL/Cc + C1/Cc + C1 CL / Cc^2) / gm2 = {n_on:.4g} / gm2 = "
          f"{eng(r['rz_on_p2_ohm'], 'Ohm')} (the value on p2: the zero 1/(Cc (Rz - 1/gm2)) on p2)"
          + ("" if r["zero_over_p2"] != 1.0 else mark["on_p2"]),
          *([f"  Rz = 1/gm2 + (Rz on p2 - 1/gm2) / zero_over_p2 = {eng(r['rz_on_p2_chosen_ohm'], 'Ohm')}"
             f" (the zero at {r['zero_over_p2']:g} x p2, below it)" + mark["on_p2"]]
            if r["zero_over_p2"] != 1.0 else []),
          f"  the zero with the chosen Rz = {eng(r['rz_ohm'], 'Ohm')}: "
          + _zero_text(r["zero_side"], r["zero_hz"])
          + f" (p2 at {NOMINAL}: {eng(r['design_point']['p2_hz'], 'Hz')})",
          f"  The sense of Rz: {SENSE}.",
          "    " + "; ".join(f"Rz = {k}/gm2: " + _zero_text(v["side"], v["zero_hz"])
                             for k, v in r["sense_by_rz_gm2"].items()),
          f"  The reference's wording: {REF_STEP3}.",
          "    That is the reference's error: Rz below 1/gm2 leaves the zero in the right half plane;",
          "    it goes to the left half plane only for Rz above 1/gm2 (see \"The side of the "
          "compensation zero\").",
          ""]

    # step 4
    L += ["Step 4. Cc >= 0.3 CL (the reference's floor), at the nominal Cc.",
          f"  Cc = {eng(cc, 'F')} against 0.3 x {eng(cl, 'F')} = {eng(r['cc_floor_f'], 'F')}: "
          + ("met" if r["cc_floor_met"] else "NOT MET"),
          ""]

    # step 5
    d = r["design_point"]
    L += ["Step 5. Predicted phase margin (a model; the simulation of the sim step judges).",
          "  T(s) = (2 pi GBW / s) (1 - s/wz) / (1 + s/wp2), GBW = gm1 / (2 pi Cc), wz signed "
          "(a left zero gives 1 + s/|wz|);",
          "  |T(j wc)| = 1 solved for wc; PM = 90 - atan(wc/wp2) - atan(wc/wz) (right zero), "
          "+ atan(wc/|wz|) (left zero).",
          "  The model leaves out the third pole 1/(Rz C1) and the mirror pole; 'with p3' adds "
          "p3 = 1/(2 pi Rz C1) (crossing solved again)."]
    if d["zero_side"] == "left" and abs(d["zero_hz"] / d["p2_hz"] - 1) <= 1e-6:
        L.append("  At the design point the zero sits exactly on p2, so the two-pole model gives "
                 "90 deg; the figure with p3 is the one to read.")
    L.append(f"  design point: {NOMINAL}, gm1 = {eng(d['gm1_s'], 'S')}, gm2 = {eng(d['gm2_s'], 'S')}, "
             f"Rz = {eng(d['rz_ohm'], 'Ohm')}; M7 cut to a third: gm2 / sqrt(3) by the square law")
    rows = [("design", d)] + [(FAULTS[k], r["faults"][k]) for k in FAULTS]
    for label, p in rows:
        L += [f"  {label}:",
              f"    Cc {eng(p['cc_f'], 'F')}, gm2 {eng(p['gm2_s'], 'S')}, Rz {eng(p['rz_ohm'], 'Ohm')}: "
              f"GBW {eng(p['gbw_hz'], 'Hz')}, p2 {eng(p['p2_hz'], 'Hz')}, zero "
              f"{_zero_text(p['zero_side'], p['zero_hz'])}, p3 {eng(p['p3_hz'], 'Hz')}",
              f"    two poles and the zero: fc {eng(p['ugf_hz'], 'Hz')}, PM {deg(p['pm_deg'])}, "
              f"overshoot {pct(p['overshoot_pct'])}",
              f"    with p3 = 1/(2 pi Rz C1):  fc {eng(p['ugf_p3_hz'], 'Hz')}, PM {deg(p['pm_p3_deg'])}, "
              f"overshoot {pct(p['overshoot_p3_pct'])}",
              "    by corner (Cc scaled; gm1, gm2, Rz held), PM / PM with p3: "
              + ", ".join(f"{c} {p['pm_by_corner_deg'][c]:.1f}/{p['pm_p3_by_corner_deg'][c]:.1f}"
                          for c in CORNERS)
              + f"; worst {p['pm_worst_corner']} {deg(p['pm_worst_deg'])}, with p3 "
                f"{p['pm_p3_worst_corner']} {deg(p['pm_p3_worst_deg'])}"]
    o = r["overshoot_rule"]
    L += [f"  The reference's rule: {o['pm_deg']:.0f} deg gives about {o['reference_pct']:.0f}% "
          f"overshoot; the second-order relation gives {o['second_order_pct']:.2f}% at "
          f"{o['pm_deg']:.0f} deg (compared, never gated).",
          "  Second-order relation: PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)), "
          "overshoot = exp(-pi zeta / sqrt(1 - zeta^2)) for zeta < 1, 0 above."]
    if r["needs_failed"]:
        L += ["", "Needs not met: " + "; ".join(r["needs_failed"])]
    return "\n".join(L)


# REFERENCE'S WORKED CASE
DOC = {"gbw_hz": 100e6, "cc_f": 2e-12, "cload_f": 5e-12}


def doc_example() -> tuple[dict, str]:
    """Steps 1 and 2 of the reference's worked case (GBW 100 MHz, Cc 2 pF, CL 5 pF)."""
    g, cc, cl = DOC["gbw_hz"], DOC["cc_f"], DOC["cload_f"]
    gm1 = TWO_PI * g * cc
    gm2 = TWO_PI * cl * P2_RULE * g
    fig = {"gm1_s": gm1, "gm2_ref_s": gm2, "zero_rhp_hz": gm2 / (TWO_PI * cc),
           "rz_inf_ohm": 1 / gm2, "cc_floor_met": cc >= CC_FLOOR * cl}
    text = "\n".join([
        'riosize hand --doc-example: the worked case of "Two-stage op-amp and folded cascode: pole',
        'positions before and after compensation", section 4.2, part 2 (GBW 100 MHz, Cc 2 pF, CL 5 pF).',
        f"Step 1. gm1 = 2 pi GBW Cc = 2 pi x 100 MHz x 2 pF = {eng(gm1, 'S')}"
        "   (the reference: 1.26 mS)",
        f"Step 2. gm2 >= 2 pi CL (2.5 GBW) = 2 pi x 5 pF x 250 MHz = {eng(gm2, 'S')}"
        "   (the reference: about 7.9 mS)",
        "Not worked in the reference, from the same figures:",
        f"Step 3. no Rz: right-half-plane zero at gm2 / (2 pi Cc) = {eng(fig['zero_rhp_hz'], 'Hz')}; "
        f"Rz = 1/gm2 = {eng(fig['rz_inf_ohm'], 'Ohm')} sends it to infinity",
        f"Step 4. Cc = 2 pF against 0.3 CL = {eng(CC_FLOOR * cl, 'F')}: "
        + ("met" if fig["cc_floor_met"] else "NOT MET"),
        "Nothing written."])
    return fig, text
