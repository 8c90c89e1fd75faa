from __future__ import annotations

import math
from collections.abc import Mapping
from numbers import Real

import numpy as np

PARAMS = ("gm1", "gds1", "gm2", "gds2", "gm3", "gds3", "gm4", "gds4", "gm6", "gds6", "gds5",
          "gds7", "cgs1", "cgd1", "cgs2", "cgd2", "cgs3", "cgs4", "cgd4", "cgs6", "cgd6",
          "c_tail", "cc", "rz", "cl")
OPTIONAL = ("c_n1", "c_x1", "c_out", "cm1", "cm2", "cm3", "cm4", "cm6")  # 0 when absent
# cmN is the drain transcapacitance of MN beyond its Cgd (dQd/dVg + Cgd, negative), so that
# i_d gains jw cm v_gs
SIGNED = ("cm1", "cm2", "cm3", "cm4", "cm6")
GM_KEYS = ("gm1", "gm2", "gm3", "gm4", "gm6")
BISECTIONS = 48  # halvings of one grid step in log f


def _checked(p) -> dict[str, float]:
    if not isinstance(p, Mapping):
        raise ValueError(f"small-signal parameters: expected a mapping, got {type(p).__name__}")
    values = {}
    for key in PARAMS + OPTIONAL:
        if key not in p:
            if key in OPTIONAL:
                values[key] = 0.0
                continue
            raise ValueError(f"{key}: missing from the small-signal parameters")
        value = p[key]
        if isinstance(value, bool) or not isinstance(value, Real):
            raise ValueError(f"{key}: {value!r} is not a number")
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"{key}: {value} is not a finite number")
        if key in GM_KEYS and value <= 0:
            raise ValueError(f"{key}: must be above 0, got {value:g}")
        if value < 0 and key not in SIGNED:
            raise ValueError(f"{key}: must not be negative, got {value:g}")
        values[key] = value
    return values


def _stamps(v: dict[str, float]) -> tuple[np.ndarray, np.ndarray, dict]:
    """Conductance and capacitance matrices over the nodes, INN and the branch current of the
    injection source VT (INN minus OUT), the last row and column."""
    node = {"tail": 0, "n1": 1, "x1": 2, "nz": 3, "out": 4, "inn": 5, "0": None}

    # A shorted Rz has no admittance to stamp, so NZ is folded into X1 instead.
    if v["rz"] == 0:
        node = {"tail": 0, "n1": 1, "x1": 2, "nz": 2, "out": 3, "inn": 4, "0": None}
    size = node["inn"] + 2
    g = np.zeros((size, size))
    c = np.zeros_like(g)

    def vccs(m, drain, source, plus, minus, value):
        for row, sign in ((node[drain], 1.0), (node[source], -1.0)):
            for col, side in ((node[plus], 1.0), (node[minus], -1.0)):
                if row is not None and col is not None:
                    m[row, col] += sign * side * value

    def branch(m, a, b, value):
        vccs(m, a, b, a, b, value)

    def mos(gate, drain, source, gm, gds):
        vccs(g, drain, source, gate, source, gm)
        branch(g, drain, source, gds)

    # DEVICES
    mos("inn", "n1", "tail", v["gm1"], v["gds1"])
    mos("0", "x1", "tail", v["gm2"], v["gds2"])
    mos("n1", "n1", "0", v["gm3"], v["gds3"])
    mos("n1", "x1", "0", v["gm4"], v["gds4"])
    mos("x1", "out", "0", v["gm6"], v["gds6"])
    branch(g, "tail", "0", v["gds5"])
    branch(g, "out", "0", v["gds7"])
    if v["rz"] > 0:
        branch(g, "x1", "nz", 1.0 / v["rz"])

    # CAPACITANCES
    for a, b, key in (("inn", "tail", "cgs1"), ("inn", "n1", "cgd1"),
                      ("tail", "0", "cgs2"), ("x1", "0", "cgd2"),
                      ("n1", "0", "cgs3"), ("n1", "0", "cgs4"), ("n1", "x1", "cgd4"),
                      ("x1", "0", "cgs6"), ("x1", "out", "cgd6"),
                      ("tail", "0", "c_tail"), ("nz", "out", "cc"), ("out", "0", "cl"),
                      ("n1", "0", "c_n1"), ("x1", "0", "c_x1"), ("out", "0", "c_out")):
        branch(c, a, b, v[key])

    # DRAIN TRANSCAPACITANCES
    vccs(c, "n1", "tail", "inn", "tail", v["cm1"])
    vccs(c, "x1", "tail", "0", "tail", v["cm2"])
    vccs(c, "n1", "0", "n1", "0", v["cm3"])
    vccs(c, "x1", "0", "n1", "0", v["cm4"])
    vccs(c, "out", "0", "x1", "0", v["cm6"])

    # VT between INN (+) and OUT (-), as the loop bench places it
    j = size - 1
    g[node["inn"], j] += 1.0
    g[node["out"], j] -= 1.0
    g[j, node["inn"]] += 1.0
    g[j, node["out"]] -= 1.0
    return g, c, node


def _solve(v: dict[str, float], freqs: np.ndarray) -> np.ndarray:
    """The return ratio at the OUT to INN wire by two injections, as the loop bench forms it:
    VT alone gives Tv = -v(OUT)/v(INN), IT into INN alone gives iL = -i(VT), and
    T = -(Tv iL + iL + 1) / (Tv (iL + 1) + iL + 2)."""
    g, c, node = _stamps(v)
    size = g.shape[0]
    y = g[None, :, :] + 2j * np.pi * freqs[:, None, None] * c[None, :, :]
    rhs = np.zeros((size, 2))
    rhs[size - 1, 0] = 1.0            # VT = 1
    rhs[node["inn"], 1] = 1.0         # IT = 1 into INN
    try:
        x = np.linalg.solve(y, np.broadcast_to(rhs, (len(freqs), size, 2)))
    except np.linalg.LinAlgError:
        raise ValueError("node matrix is singular: a node has no conductance to ground "
                         "(check the gds values)") from None
    tv = -x[:, node["out"], 0] / x[:, node["inn"], 0]
    il = -x[:, size - 1, 1]
    return -(tv * il + il + 1) / (tv * (il + 1) + il + 2)


def loop_gain(p: dict, freqs) -> np.ndarray:
    v = _checked(p)
    f = np.asarray(freqs, dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f < 0):
        raise ValueError("freqs: every frequency must be a finite number of at least 0 Hz")
    return _solve(v, f.reshape(-1)).reshape(f.shape)


def figures(p: dict, f_lo: float = 1.0, f_hi: float = 10e9,
            points_per_decade: int = 200) -> dict:
    v = _checked(p)
    if not (0 < f_lo < f_hi < math.inf):
        raise ValueError(f"f_lo, f_hi: need 0 < f_lo < f_hi, got {f_lo:g} and {f_hi:g}")
    if points_per_decade < 1:
        raise ValueError(f"points_per_decade: must be at least 1, got {points_per_decade}")

    # GRID
    lo, hi = math.log10(f_lo), math.log10(f_hi)
    points = math.ceil((hi - lo) * points_per_decade) + 1
    f = np.logspace(lo, hi, points)
    t = _solve(v, f)
    mag = np.abs(t)
    if not mag[0] > 1:
        raise ValueError(f"f_lo: |T| at {f_lo:g} Hz is {mag[0]:.4g}, not above 1, "
                         "so the loop has no crossing")
    below = np.flatnonzero(mag < 1)
    if below.size == 0:
        raise ValueError(f"f_hi: |T| is still above 1 at {f_hi:g} Hz, "
                         "so the loop has no crossing below it")
    k = int(below[0])

    # CROSSING
    a, b = math.log10(f[k - 1]), math.log10(f[k])
    for _ in range(BISECTIONS):
        mid = 0.5 * (a + b)
        if abs(_solve(v, np.array([10.0 ** mid]))[0]) >= 1:
            a = mid
        else:
            b = mid
    fc = 10.0 ** (0.5 * (a + b))
    tc = _solve(v, np.array([fc]))[0]

    # The step from the last grid point is far below half a turn, so its wrapped angle
    # extends the unwrapped phase without a jump.
    phase = np.unwrap(np.angle(t))
    phase_c = phase[k - 1] + np.angle(tc / t[k - 1])
    return {"dc_gain_db": 20.0 * math.log10(mag[0]),
            "ugf_hz": fc,
            "pm_deg": 180.0 + math.degrees(phase_c)}
