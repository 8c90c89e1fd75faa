import json
import re

import numpy as np
import pytest

from riosize import lut
from riosize.errors import InputError

L = [0.15, 0.5, 1.0, 4.0]
VSB = [0.0, 0.2, 0.4, 0.6]
VGS = [round(0.025 * i, 3) for i in range(79)]  # 0 .. 1.95
VDS = [0.0, 0.5, 1.0, 1.95]
GRID = {"l_um": L, "vsb": VSB, "vgs": VGS, "vds": VDS}


# CLOSED FORMS
# Each positive quantity is A L^p exp(a vsb + b vgs + c vds), and vth is linear in vsb, vgs, vds
# and ln L, so the reader's interpolation gives each exactly, up to the float32 rounding of the
# stored arrays. Each axis has both signs of slope. With VGS id_w rises and gm_id falls, with VDS
# id_w rises and cgd_w falls, with VSB vth rises and gm_id falls, and with L cgg_w rises and
# id_w falls.
def id_w(l, vsb, vgs, vds):
    return 1e-6 / l * np.exp(1.5 * vgs + 0.2 * vds - 0.5 * vsb)


def gm_id(l, vsb, vgs, vds):
    return 30 * l ** 0.1 * np.exp(-0.6 * vgs + 0.05 * vds - 0.2 * vsb)


FUNCS = {
    "id_w": id_w,
    "gm_id": gm_id,
    "gm_gds": lambda l, vsb, vgs, vds: 50 * l ** 0.5 * np.exp(0.2 * vds - 0.05 * vgs),
    "ft_hz": lambda l, vsb, vgs, vds: 1e9 / l ** 2 * np.exp(0.8 * vgs),
    "vdsat": lambda l, vsb, vgs, vds: 0.05 * np.exp(1.5 * vgs) + 0 * l,
    "vth": lambda l, vsb, vgs, vds: 0.4 + 0.1 * vsb - 0.02 * vds + 0.01 * np.log(l),
    "cgg_w": lambda l, vsb, vgs, vds: 1e-15 * l * np.exp(0.1 * vgs),
    "cgd_w": lambda l, vsb, vgs, vds: 1e-16 * np.exp(-0.3 * vds) + 0 * l,
    "cdg_w": lambda l, vsb, vgs, vds: -3e-16 * l * np.exp(0.2 * vgs),
    "gmb_gm": lambda l, vsb, vgs, vds: 0.2 * np.exp(-0.4 * vsb) + 0 * l,
    "cgs_w": lambda l, vsb, vgs, vds: 7e-16 * l * np.exp(0.1 * vgs),
    "cdd_w": lambda l, vsb, vgs, vds: 2e-16 * np.exp(-0.2 * vds) + 0 * l,
    "cds_w": lambda l, vsb, vgs, vds: 4e-16 * l * np.exp(0.1 * vgs),
    "csg_w": lambda l, vsb, vgs, vds: -5e-16 * l * np.exp(0.1 * vgs),
    "csd_w": lambda l, vsb, vgs, vds: 1e-18 * np.exp(0.1 * vds) + 0 * l,
    "css_w": lambda l, vsb, vgs, vds: 6e-16 * l * np.exp(0.1 * vgs),
}
NOISE_FUNCS = {
    "noise_th_w": lambda l, vgs: 1e-24 * np.exp(vgs) / l,
    "noise_fl_w": lambda l, vgs: 1e-20 * np.exp(-0.5 * vgs) / l,
}


def header(**over):
    h = {
        "generated_by": "riosize lut", "device": "nfet_01v8", "model": "sky130_fd_pr__nfet_01v8",
        "corner": "tt", "process": "tt", "res": "typical", "cap": "typical", "temp_c": 27,
        "grid": GRID, "finger_w_um": {str(l): 1.0 for l in L}, "refused": [],
        "model_hash": "a" * 64, "model_files": ["synthetic/model.spice"],
        "ngspice_version": "synthetic ngspice line",
        "quantities": {"id_w": "A/um", "gm_id": "1/V", "gm_gds": "1", "gmb_gm": "1", "ft_hz": "Hz",
                       "vdsat": "V", "vth": "V", "cgg_w": "F/um", "cgd_w": "F/um", "cgs_w": "F/um",
                       "cdg_w": "F/um", "cdd_w": "F/um", "cds_w": "F/um", "csg_w": "F/um",
                       "csd_w": "F/um", "css_w": "F/um", "noise_th_w": "A^2/Hz/um",
                       "noise_fl_w": "A^2/Hz/um"},
        "noise": {"vds": 0.75, "vsb": 0, "thermal_hz": 1e8, "flicker_hz": 1e3},
    }
    h.update(over)
    return h


def arrays(funcs=None, grid=None):
    funcs = {**FUNCS, **(funcs or {})}
    g = {k: np.array(v, dtype=np.float64) for k, v in (grid or GRID).items()}
    mesh = np.meshgrid(g["l_um"], g["vsb"], g["vgs"], g["vds"], indexing="ij")
    out = {k: np.asarray(v, dtype=np.float32) for k, v in g.items()}
    for name, f in funcs.items():
        out[name] = np.broadcast_to(f(*mesh), mesh[0].shape).astype(np.float32)
    lm, vm = np.meshgrid(g["l_um"], g["vgs"], indexing="ij")
    for name, f in NOISE_FUNCS.items():
        out[name] = f(lm, vm).astype(np.float32)
    return out


def write(path, funcs=None, hdr=None, drop=(), change=None):
    a = arrays(funcs)
    a["header"] = np.array(json.dumps(hdr if hdr is not None else header()))
    if change:
        change(a)
    for k in drop:
        del a[k]
    np.savez(path, **a)
    return path


@pytest.fixture
def table(tmp_path):
    return lut.load(write(tmp_path / "tt_27.npz"))


def fails(path, *words, **kw):
    with pytest.raises(InputError) as e:
        lut.load(path, **kw)
    msg = str(e.value)
    assert str(path) in msg and "\n" not in msg, msg
    for w in words:
        assert w in msg, msg
    return msg


# LOOKUPS

@pytest.mark.parametrize("name", list(FUNCS))
def test_grid_point_returns_stored_value(table, name):
    p = (L[1], VSB[2], VGS[37], VDS[1])
    want = float(np.float32(FUNCS[name](*p)))
    assert table.lookup(name, p[0], p[2], p[3], p[1]) == pytest.approx(want, rel=1e-6, abs=0)


@pytest.mark.parametrize("name", list(FUNCS))
@pytest.mark.parametrize("l_um", [0.3, 0.77, 2.5])
def test_off_grid_point_is_exact(table, name, l_um):
    vsb, vgs, vds = 0.31, 0.6137, 1.234
    want = FUNCS[name](l_um, vsb, vgs, vds)
    assert table.lookup(name, l_um, vgs, vds, vsb) == pytest.approx(want, rel=1e-5)


def test_l_between_grid_lengths_is_linear_in_log_l(table):
    # id_w falls as 1/L and cgg_w rises as L, so unequal neighbours in L come in both orders
    for l_um in (0.2, 0.75, 3.0):
        assert table.lookup("id_w", l_um, 0.5, 1.0, 0.0) == pytest.approx(id_w(l_um, 0, 0.5, 1.0), rel=1e-5)
        assert table.lookup("cgg_w", l_um, 0.5, 1.0, 0.0) == pytest.approx(
            FUNCS["cgg_w"](l_um, 0, 0.5, 1.0), rel=1e-5)
        assert table.lookup("vth", l_um, 0.5, 1.0, 0.0) == pytest.approx(
            FUNCS["vth"](l_um, 0, 0.5, 1.0), rel=1e-6)
    # halfway in L is not halfway in value
    mid = table.lookup("id_w", 2.5, 0.5, 1.0, 0.0)
    assert mid != pytest.approx((id_w(1.0, 0, 0.5, 1.0) + id_w(4.0, 0, 0.5, 1.0)) / 2, rel=1e-3)


def test_exponential_between_vgs_points_is_exact(table):
    # plain linear interpolation would read ID's exponential rise high between grid points
    vgs = 0.0125  # halfway between 0 and 0.025
    got = table.lookup("id_w", 1.0, vgs, 0.5, 0.0)
    assert got == pytest.approx(id_w(1.0, 0, vgs, 0.5), rel=1e-6)
    linear = (id_w(1.0, 0, 0.0, 0.5) + id_w(1.0, 0, 0.025, 0.5)) / 2
    assert abs(linear / got - 1) > 1e-6


def test_non_positive_stencil_is_linear(tmp_path):
    # a quantity that reaches zero (id_w in the VDS = 0 column) is interpolated plainly there
    t = _line_table(tmp_path, "id_w", lambda v: 1e-6 * v)
    assert t.lookup("id_w", 1.0, 0.0125, 0.5, 0.0) == pytest.approx(0.0125e-6, rel=1e-5)


def test_noise_line(table):
    assert table.noise("noise_th_w", 0.7, 0.4125) == pytest.approx(1e-24 * np.exp(0.4125) / 0.7, rel=1e-5)
    assert table.noise("noise_fl_w", 2.0, 1.0) == pytest.approx(1e-20 * np.exp(-0.5) / 2.0, rel=1e-5)
    with pytest.raises(InputError, match="not a noise line"):
        table.noise("id_w", 1.0, 0.5)


def test_unknown_quantity(table):
    with pytest.raises(InputError, match="no quantity 'gm'"):
        table.lookup("gm", 1.0, 0.5, 0.5, 0.0)


EDGES = [(axis, lo, hi) for axis, (lo, hi) in
         {"l_um": (0.15, 4.0), "vsb": (0.0, 0.6), "vgs": (0.0, 1.95), "vds": (0.0, 1.95)}.items()]


def _at(table, axis, x):
    p = {"l_um": 1.0, "vgs": 0.5, "vds": 0.5, "vsb": 0.2, axis: x}
    return table.lookup("id_w", p["l_um"], p["vgs"], p["vds"], p["vsb"])


@pytest.mark.parametrize("axis,lo,hi", EDGES)
def test_just_inside_the_grid(table, axis, lo, hi):
    for x in (lo, hi, lo + 1e-7, hi - 1e-7, lo - 5e-10, hi + 5e-10):
        assert np.isfinite(_at(table, axis, x))


@pytest.mark.parametrize("axis,lo,hi", EDGES)
@pytest.mark.parametrize("side", ["below", "above"])
def test_just_outside_the_grid(table, axis, lo, hi, side):
    x = lo - 1e-8 if side == "below" else hi + 1e-8
    with pytest.raises(InputError) as e:
        _at(table, axis, x)
    msg = str(e.value)
    assert f"{axis} = {x:g} is outside the grid {lo:g}..{hi:g}" in msg and str(table.path) in msg


def test_nan_point_is_outside(table):
    with pytest.raises(InputError, match="vgs = nan is outside"):
        table.lookup("id_w", 1.0, float("nan"), 0.5, 0.0)


# NAN IN THE STENCIL

def _with_nan(tmp_path, index, value=np.nan):
    def change(a):
        for name in FUNCS:
            a[name][index] = value
    return lut.load(write(tmp_path / "nan.npz", change=change))


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_nan_in_stencil_fails_naming_the_point(tmp_path, value):
    t = _with_nan(tmp_path, (1, 1, 10, 2), value)  # l 0.5, vsb 0.2, vgs 0.25, vds 1.0
    with pytest.raises(InputError) as e:
        t.lookup("gm_id", 0.7, 0.24, 0.8, 0.1)
    msg = str(e.value)
    assert "gm_id at l_um=0.7 vgs=0.24 vds=0.8 vsb=0.1" in msg
    assert "l_um=0.5 vsb=0.2 vgs=0.25 vds=1" in msg
    # points whose stencil leaves it out pass
    assert t.lookup("gm_id", 0.5, 0.275, 1.0, 0.2) == pytest.approx(gm_id(0.5, 0.2, 0.275, 1.0), rel=1e-5)
    for vgs in (0.22, 0.28):  # the next interval below and above
        assert t.lookup("gm_id", 0.7, vgs, 0.8, 0.1) == pytest.approx(gm_id(0.7, 0.1, vgs, 0.8), rel=1e-5)
    with pytest.raises(InputError, match="vgs=0.25 vds=1"):  # from above it as well as from below
        t.lookup("gm_id", 0.7, 0.26, 0.8, 0.1)
    # the inverse lookups read the whole VGS line, so NaN there fails
    with pytest.raises(InputError, match="no value"):
        t.vgs_for_gm_id(20, 0.5, 1.0, 0.2)


@pytest.mark.parametrize("nan_l,good_l", [(2, 1), (1, 2)])  # the refused L above, then below
def test_refused_length_both_sides(tmp_path, nan_l, good_l):
    t = _with_nan(tmp_path, (nan_l,))
    lg, ln = L[good_l], L[nan_l]
    for x in (lg, lg + 5e-10, lg - 5e-10):  # on the good grid length within 1e-9
        assert t.lookup("id_w", x, 0.5, 0.5, 0.0) == pytest.approx(id_w(lg, 0, 0.5, 0.5), rel=1e-5)
    step = 1e-6 if ln > lg else -1e-6  # towards the refused length, now in the stencil
    with pytest.raises(InputError, match=f"l_um={ln:g} vsb=0 vgs=0.5 vds=0.5"):
        t.lookup("id_w", lg + step, 0.5, 0.5, 0.0)
    with pytest.raises(InputError, match="not simulated or not defined"):
        t.lookup("id_w", ln, 0.5, 0.5, 0.0)


# INVERSE LOOKUPS

def _vgs_of_gm_id(target, l_um, vds, vsb):
    return (np.log(30 * l_um ** 0.1) + 0.05 * vds - 0.2 * vsb - np.log(target)) / 0.6


def test_vgs_for_gm_id(table):
    l_um, vds, vsb = 0.7, 0.8, 0.3
    for target in (14.0, 20.0, 27.5):
        want = _vgs_of_gm_id(target, l_um, vds, vsb)
        assert table.vgs_for_gm_id(target, l_um, vds, vsb) == pytest.approx(want, abs=1e-5)


@pytest.mark.parametrize("target", [50.0, 5.0])
def test_unreachable_gm_id(table, target):
    with pytest.raises(InputError) as e:
        table.vgs_for_gm_id(target, 0.7, 0.8, 0.3)
    msg = str(e.value)
    assert f"gm_id = {target:g} is out of reach" in msg and str(table.path) in msg
    lo, hi = re.search(r"the table gives (\S+)\.\.(\S+) ", msg).groups()  # names the range
    assert float(lo) == pytest.approx(gm_id(0.7, 0.3, 1.95, 0.8), rel=1e-4)
    assert float(hi) == pytest.approx(gm_id(0.7, 0.3, 0.0, 0.8), rel=1e-4)


def test_vgs_for_id_w(table):
    l_um, vds, vsb = 0.7, 0.8, 0.3
    for vgs in (0.05, 0.61, 1.9):
        assert table.vgs_for_id_w(id_w(l_um, vsb, vgs, vds), l_um, vds, vsb) == pytest.approx(vgs, abs=1e-5)
    with pytest.raises(InputError, match="id_w = 1 is out of reach"):
        table.vgs_for_id_w(1.0, l_um, vds, vsb)


@pytest.mark.parametrize("name,f,falling", [
    ("gm_id", lambda v: 30 - 10 * v, True),
    ("id_w", lambda v: 1e-12 * (1 + v), False),  # subthreshold-small, so a relative limit
])
def test_inverse_just_inside_and_just_past_each_end(tmp_path, name, f, falling):
    t = _line_table(tmp_path, name, f)
    inv = t.vgs_for_gm_id if falling else t.vgs_for_id_w
    lo, hi = float(np.float32(f(1.95 if falling else 0.0))), float(np.float32(f(0.0 if falling else 1.95)))
    assert inv(lo, 1.0, 0.5, 0.0) == pytest.approx(1.95 if falling else 0.0, abs=1e-6)
    assert inv(hi, 1.0, 0.5, 0.0) == pytest.approx(0.0 if falling else 1.95, abs=1e-6)
    for x in (lo * (1 - 1e-5), hi * (1 + 1e-5)):  # the reader takes 1e-6 relative (float32 values)
        with pytest.raises(InputError, match=f"{name} = {x:g} is out of reach"):
            inv(x, 1.0, 0.5, 0.0)


def test_at_gm_id(table):
    l_um, vds, vsb = 0.7, 0.8, 0.3
    got = table.at_gm_id(20.0, l_um, vds, vsb)
    vgs = _vgs_of_gm_id(20.0, l_um, vds, vsb)
    assert set(got) == {"vgs"} | set(FUNCS)
    assert got["vgs"] == pytest.approx(vgs, abs=1e-5)
    assert got["gm_id"] == pytest.approx(20.0, rel=1e-5)
    for name, f in FUNCS.items():
        assert got[name] == pytest.approx(f(l_um, vsb, vgs, vds), rel=1e-4), name


# The inverse takes gm/ID at its crossing of highest VGS and ID/W at its crossing of lowest VGS.
# The lines below have peaks at the start, in the middle and at the end, plateaus, and turns (the
# kit's pfet gm/ID rises a little just below threshold).
def _line_table(tmp_path, name, f):
    return lut.load(write(tmp_path / f"{name}.npz", funcs={name: lambda l, vsb, vgs, vds: f(vgs) + 0 * l}))


def test_gm_id_peak_in_the_middle_uses_the_falling_side(tmp_path):
    t = _line_table(tmp_path, "gm_id", lambda v: np.where(v <= 0.5, 20 + 10 * v, 25 - 10 * (v - 0.5)))
    assert t.vgs_for_gm_id(22.0, 1.0, 0.5, 0.0) == pytest.approx(0.8, abs=1e-5)  # not 0.2
    assert t.vgs_for_gm_id(25.0, 1.0, 0.5, 0.0) == pytest.approx(0.5, abs=1e-6)
    with pytest.raises(InputError, match="the table gives 10.5..25"):
        t.vgs_for_gm_id(26.0, 1.0, 0.5, 0.0)


def test_gm_id_rising_everywhere_has_one_crossing(tmp_path):
    t = _line_table(tmp_path, "gm_id", lambda v: 10 + 10 * v)
    assert t.vgs_for_gm_id(29.5, 1.0, 0.5, 0.0) == pytest.approx(1.95, abs=1e-6)
    assert t.vgs_for_gm_id(20.0, 1.0, 0.5, 0.0) == pytest.approx(1.0, abs=1e-4)
    with pytest.raises(InputError, match="out of reach"):
        t.vgs_for_gm_id(9.0, 1.0, 0.5, 0.0)


def test_gm_id_plateau_then_falling(tmp_path):
    t = _line_table(tmp_path, "gm_id", lambda v: np.where(v <= 0.3, 28.0, 28 - 10 * (v - 0.3)))
    assert t.vgs_for_gm_id(28.0, 1.0, 0.5, 0.0) == pytest.approx(0.3, abs=1e-6)
    assert t.vgs_for_gm_id(27.0, 1.0, 0.5, 0.0) == pytest.approx(0.4, abs=1e-5)


def test_gm_id_falling_then_rising_takes_the_highest_crossing(tmp_path):
    t = _line_table(tmp_path, "gm_id", lambda v: np.where(v <= 1.0, 25 - 15 * v, 10 + 5 * (v - 1.0)))
    assert t.vgs_for_gm_id(12.0, 1.0, 0.5, 0.0) == pytest.approx(1.4, abs=1e-3)  # not 13/15
    assert t.vgs_for_gm_id(20.0, 1.0, 0.5, 0.0) == pytest.approx(1 / 3, abs=1e-3)  # the one crossing
    with pytest.raises(InputError, match=r"gives 10\.\.25 over vgs 0\.\.1\.95"):
        t.vgs_for_gm_id(9.0, 1.0, 0.5, 0.0)


def test_gm_id_hump_below_threshold_takes_the_strong_inversion_side(tmp_path):
    # falls 30 -> 20 to vgs 0.9, rises to 21 at 1.0 (the pfet's hump), then falls to 11.25
    f = lambda v: np.where(v <= 0.9, 30 - 10 / 0.9 * v, np.where(v <= 1.0, 20 + 10 * (v - 0.9), 21 - 10 * (v - 1.0)))
    t = _line_table(tmp_path, "gm_id", f)
    assert t.vgs_for_gm_id(20.5, 1.0, 0.5, 0.0) == pytest.approx(1.05, abs=1e-3)  # not 0.855 or 0.95
    assert t.vgs_for_gm_id(25.0, 1.0, 0.5, 0.0) == pytest.approx(0.45, abs=1e-3)


def test_id_w_dip_then_rising_takes_the_lowest_crossing(tmp_path):
    t = _line_table(tmp_path, "id_w", lambda v: 1e-6 * np.where(v <= 0.4, 0.5 - v, 0.1 + (v - 0.4)))
    assert t.vgs_for_id_w(0.3e-6, 1.0, 0.5, 0.0) == pytest.approx(0.2, abs=1e-3)  # not 0.6
    with pytest.raises(InputError, match=r"gives 1e-07\.\.1\.65e-06 over vgs"):
        t.vgs_for_id_w(0.05e-6, 1.0, 0.5, 0.0)


def test_id_w_peak_in_the_middle_uses_the_rising_side(tmp_path):
    t = _line_table(tmp_path, "id_w", lambda v: 1e-6 * np.where(v <= 1.0, v, 1.0 - 0.5 * (v - 1.0)))
    assert t.vgs_for_id_w(0.9e-6, 1.0, 0.5, 0.0) == pytest.approx(0.9, abs=1e-5)  # not 1.2
    assert t.vgs_for_id_w(1e-6, 1.0, 0.5, 0.0) == pytest.approx(1.0, abs=1e-6)


def test_id_w_plateau_at_the_top(tmp_path):
    t = _line_table(tmp_path, "id_w", lambda v: 1e-6 * np.minimum(v, 1.0))
    assert t.vgs_for_id_w(1e-6, 1.0, 0.5, 0.0) == pytest.approx(1.0, abs=1e-6)
    assert t.vgs_for_id_w(0.25e-6, 1.0, 0.5, 0.0) == pytest.approx(0.25, abs=1e-5)


# BAD FILES
# Every bad table must fail with one InputError line that names the file.

def test_missing_file(tmp_path):
    fails(tmp_path / "nope.npz", "no such table")


def test_truncated(tmp_path):
    p = write(tmp_path / "t.npz")
    data = p.read_bytes()
    p.write_bytes(data[: len(data) // 2])
    fails(p, "not a readable .npz")


def test_garbled_random_bytes(tmp_path):
    p = tmp_path / "t.npz"
    p.write_bytes(np.random.default_rng(4).bytes(4096))
    fails(p, "not a readable .npz")


def test_garbled_inside_an_array(tmp_path):
    p = write(tmp_path / "t.npz")
    data = bytearray(p.read_bytes())
    mid = len(data) // 2
    data[mid:mid + 64] = bytes(64)  # zeros over array bytes break the zip CRC
    p.write_bytes(bytes(data))
    fails(p, "not a readable .npz")


def test_a_single_npy_file(tmp_path):
    p = tmp_path / "t.npz"
    with open(p, "wb") as f:
        np.save(f, np.zeros(3))
    fails(p, "not an .npz archive")


@pytest.mark.parametrize("key", ["header", *lut.AXES, *lut.QUANTITIES, *lut.NOISE])
def test_missing_array(tmp_path, key):
    fails(write(tmp_path / "t.npz", drop=[key]), f"key {key}: missing array")


@pytest.mark.parametrize("key", lut.HEADER_KEYS)
def test_missing_header_key(tmp_path, key):
    h = header()
    del h[key]
    fails(write(tmp_path / "t.npz", hdr=h), f"key header.{key}: missing")


def test_header_not_json(tmp_path):
    def change(a):
        a["header"] = np.array("{device: nfet_01v8")
    fails(write(tmp_path / "t.npz", change=change), "key header: not JSON")


def test_header_not_an_object(tmp_path):
    fails(write(tmp_path / "t.npz", hdr=[1, 2]), "key header: expected a JSON object")


def test_header_not_a_string(tmp_path):
    def change(a):
        a["header"] = np.array(3.0)
    fails(write(tmp_path / "t.npz", change=change), "key header: expected a 0-d string array")


@pytest.mark.parametrize("key", ["id_w", "cgd_w", "noise_fl_w"])
def test_shape_not_the_grid(tmp_path, key):
    def change(a):
        a[key] = a[key][..., :-1]
    fails(write(tmp_path / "t.npz", change=change), f"key {key}: shape")


def test_grid_not_increasing(tmp_path):
    def change(a):
        a["vsb"] = a["vsb"][::-1].copy()
    fails(write(tmp_path / "t.npz", change=change), "key vsb: grid is not strictly increasing")


def test_header_grid_differs_from_arrays(tmp_path):
    g = {**GRID, "vds": [0.0, 0.5, 1.0, 1.8]}
    fails(write(tmp_path / "t.npz", hdr=header(grid=g)), "key header.grid.vds")


# HEADER AGAINST THE REQUEST

MISMATCH = [("device", "pfet_01v8"), ("corner", "ss"), ("temp_c", -40), ("model_hash", "b" * 64),
            ("process", "ff"), ("res", "high"), ("cap", "low"), ("ngspice_version", "another"),
            ("grid", {**GRID, "l_um": L[:-1]}), ("finger_w_um", {str(l): 2.0 for l in L}),
            ("model_files", ["nokit/model.spice"])]


@pytest.mark.parametrize("key,want", MISMATCH)
def test_header_mismatch(tmp_path, key, want):
    p = write(tmp_path / "t.npz")
    have = header()[key]
    msg = fails(p, f"key header.{key}", "stale table", expect={key: want})
    assert f"the table has {have!r}" in msg and f"the request {want!r}" in msg


def test_header_match_passes(tmp_path):
    p = write(tmp_path / "t.npz", hdr=header(temp_c=27.0))
    want = {k: header()[k] for k in ("device", "corner", "process", "res", "cap", "model_hash",
                                     "ngspice_version", "finger_w_um")}
    # temp_c 27 equals 27.0, the decimal grid the float32 one, and arrays are taken as lists
    want.update(temp_c=27, grid={k: np.array(v) for k, v in GRID.items()})
    t = lut.load(p, expect=want)
    assert t.header["device"] == "nfet_01v8"


def test_expect_key_not_in_header(tmp_path):
    fails(write(tmp_path / "t.npz"), "key header.vdd: missing", expect={"vdd": 1.5})


# PATHS

@pytest.mark.parametrize("temp,name", [(-40, "tt_m40.npz"), (27, "tt_27.npz"), (125, "tt_125.npz"),
                                       (27.0, "tt_27.npz")])
def test_path_for(tmp_path, temp, name):
    assert lut.path_for(tmp_path, "nfet_01v8", "tt", temp) == tmp_path / "build/lut/nfet_01v8" / name


@pytest.mark.parametrize("args,key", [(("nfet_bad", "tt", 27), "device 'nfet_bad'"),
                                      (("pfet_01v8", "tf", 27), "corner 'tf'"),
                                      (("pfet_01v8", "ss", 27.5), "temp_c 27.5")])
def test_path_for_bad(tmp_path, args, key):
    with pytest.raises(InputError, match=key):
        lut.path_for(tmp_path, *args)


def test_path_for_then_missing_table(tmp_path):
    fails(lut.path_for(tmp_path, "pfet_01v8", "ff", -40), "no such table")
