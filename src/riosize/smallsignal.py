from __future__ import annotations

import math
from collections.abc import Mapping
from numbers import Real

import numpy as np

# Each device as (drain, gate, source) of the two-stage cell. Every body sits on a supply, an AC
# ground, so the body's own row and column drop out of the matrices.
DEVICES = {"M1": ("n1", "inn", "tail"), "M2": ("x1", "0", "tail"),
           "M3": ("n1", "n1", "0"), "M4": ("x1", "n1", "0"),
           "M5": ("tail", "ibias", "0"), "M6": ("out", "x1", "0"),
           "M7": ("out", "ibias", "0"), "M8": ("ibias", "ibias", "0")}
# gm, gds and gmb (S), with the drain current gm vgs + gds vds + gmb vbs, and the charge
# derivatives cXY = dQx/dVy (F) over the gate, drain and source, overlaps and junctions included
CHARGES = ("cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css")
DEVICE_KEYS = ("gm", "gds", "gmb") + CHARGES
DIAGONAL = ("cgg", "cdd", "css")
PASSIVES = ("cc", "rz", "cl")     # rz = 0 is a shorted Rz
WIRING = ("c_n1", "c_x1", "c_out")  # to ground beyond the devices, 0 when absent
NODES = ("tail", "n1", "x1", "nz", "out", "inn", "ibias")
BISECTIONS = 48  # halvings of one grid step in log f


def _number(key, value) -> float:
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{key}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{key}: {value} is not a finite number")
    return value


def _checked(p) -> dict:
    if not isinstance(p, Mapping):
        raise ValueError(f"small-signal parameters: expected a mapping, got {type(p).__name__}")
    devices = p.get("devices")
    if not isinstance(devices, Mapping):
        raise ValueError("devices: missing from the small-signal parameters")
    out = {"devices": {}}
    for name in DEVICES:
        d = devices.get(name)
        if not isinstance(d, Mapping):
            raise ValueError(f"devices.{name}: missing from the small-signal parameters")
        values = {}
        for key in DEVICE_KEYS:
            if key not in d:
                raise ValueError(f"devices.{name}.{key}: missing from the small-signal parameters")
            values[key] = _number(f"devices.{name}.{key}", d[key])
        if values["gm"] <= 0:
            raise ValueError(f"devices.{name}.gm: must be above 0, got {values['gm']:g}")
        for key in ("gds", "gmb") + DIAGONAL:
            if values[key] < 0:
                raise ValueError(f"devices.{name}.{key}: must not be negative, got {values[key]:g}")
        out["devices"][name] = values
    for key in PASSIVES + WIRING:
        if key not in p:
            if key in WIRING:
                out[key] = 0.0
                continue
            raise ValueError(f"{key}: missing from the small-signal parameters")
        out[key] = _number(key, p[key])
        if out[key] < 0:
            raise ValueError(f"{key}: must not be negative, got {out[key]:g}")
    return out


def _stamps(v: dict) -> tuple[np.ndarray, np.ndarray, dict]:
    """Conductance and capacitance matrices over the nodes, and the branch current of the
    injection source VT (INN minus OUT), the last row and column."""
    names = list(NODES)

    # A shorted Rz has no admittance to stamp, so NZ is folded into X1 instead.
    if v["rz"] == 0:
        names.remove("nz")
    node = {n: i for i, n in enumerate(names)}
    node["0"] = None
    if v["rz"] == 0:
        node["nz"] = node["x1"]
    size = len(names) + 1
    g = np.zeros((size, size))
    c = np.zeros_like(g)

    def put(m, row, col, value):
        if node[row] is not None and node[col] is not None:
            m[node[row], node[col]] += value

    def branch(m, a, b, value):
        put(m, a, a, value)
        put(m, b, b, value)
        put(m, a, b, -value)
        put(m, b, a, -value)

    # DEVICES
    for name, (drain, gate, source) in DEVICES.items():
        d = v["devices"][name]
        for col, value in ((gate, d["gm"]), (drain, d["gds"]), (source, -(d["gm"] + d["gds"] + d["gmb"]))):
            put(g, drain, col, value)
            put(g, source, col, -value)
        terminals = {"g": gate, "d": drain, "s": source}
        for key in CHARGES:
            put(c, terminals[key[1]], terminals[key[2]], d[key])

    # PASSIVES AND WIRING
    if v["rz"] > 0:
        branch(g, "x1", "nz", 1.0 / v["rz"])
    branch(c, "nz", "out", v["cc"])
    branch(c, "out", "0", v["cl"])
    for key in WIRING:
        branch(c, key[2:], "0", v[key])

    # VT between INN (+) and OUT (-), as the loop bench places it
    j = size - 1
    g[node["inn"], j] += 1.0
    g[node["out"], j] -= 1.0
    g[j, node["inn"]] += 1.0
    g[j, node["out"]] -= 1.0
    return g, c, node


def _solve(v: dict, freqs: np.ndarray, stamps=None) -> np.ndarray:
    """The return ratio at the OUT to INN wire by two injections, as the loop bench forms it:
    VT alone gives Tv = -v(OUT)/v(INN), IT into INN alone gives iL = -i(VT), and
    T = -(Tv iL + iL + 1) / (Tv (iL + 1) + iL + 2). STAMPS are _stamps(v), where already made."""
    g, c, node = stamps or _stamps(v)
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
    stamps = _stamps(v)
    t = _solve(v, f, stamps)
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
        if abs(_solve(v, np.array([10.0 ** mid]), stamps)[0]) >= 1:
            a = mid
        else:
            b = mid
    fc = 10.0 ** (0.5 * (a + b))
    tc = _solve(v, np.array([fc]), stamps)[0]

    # The step from the last grid point is far below half a turn, so its wrapped angle
    # extends the unwrapped phase without a jump.
    phase = np.unwrap(np.angle(t))
    phase_c = phase[k - 1] + np.angle(tc / t[k - 1])
    return {"dc_gain_db": 20.0 * math.log10(mag[0]),
            "ugf_hz": fc,
            "pm_deg": 180.0 + math.degrees(phase_c)}
