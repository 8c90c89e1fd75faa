import math
from pathlib import Path

import pytest
from relbound import misses, off

from riosize import corners, lut, lutbuild, ngspice

# POINTS
# The tables of both devices at tt and ss, 27 C, are built here into a temporary folder, and the
# reader's lookups are held to a direct ngspice run of one finger of the layout's width on the
# same corner header. Each point is off the grid on every axis it can be, half a step (12.5 mV)
# off in VGS and VDS, with VSB = 0.1 V (half the 0.2 V step) and L between grid lengths. Values
# are (L um, VGS, VDS, VSB), magnitudes for the pfet.
#
# The threshold points at L = 0.6 um are the example point near threshold. The reader's first
# interpolation (linear in each axis and in 1/L) read ID there 13.7% (nfet) and 24.6% (pfet)
# high, and the pfet's gds 2.6 to 4.5% off at L between 1 and 1.5 um (builder's runs of
# 2026-12-25). The reader now interpolates positive quantities in the log domain and in log L.
POINTS = {("nfet_01v8", "strong"): (1.2, 1.0125, 0.6125, 0.1),
          ("pfet_01v8", "strong"): (1.2, 1.3625, 0.8125, 0.1),
          ("nfet_01v8", "threshold"): (0.6, 0.6125, 0.4125, 0.1),
          ("pfet_01v8", "threshold"): (0.6, 0.8625, 0.4125, 0.1)}
DEVICE_LIST = sorted({d for d, _ in POINTS})
# Near threshold the tables at 25 mV and 0.2 V of VSB miss the 2% bound even in the log domain
# (gds 6 to 10% off, the pfet's ID and gm about 5%). This is the listed miss riosize:lut-threshold
# of signoff/pending. The cases stay as written, marked strict, so the day they pass shows.
THRESHOLD_MISS = pytest.mark.xfail(strict=True, reason="listed miss riosize:lut-threshold: "
                                   "interpolation near threshold misses 2% (gds)")
CASES = [pytest.param(d, p, c, id=f"{d}-{p}-{c}",
                      marks=THRESHOLD_MISS if p == "threshold" else ())
         for d, p in POINTS for c in ("tt", "ss")]
# ID, gm and gds are held to the op point (from id_w, gm_id and gm_gds times the width), and fT to
# gm / (2 pi Cgg) with gm from the op point and Cgg from the AC gate current at 100 kHz (drain,
# source and body at AC ground). The direct run also gives the frequency where the current gain
# |i(VD)/i(VG)| falls to 1, which a miss's message reports but no bound holds. It sits 4 to 6%
# above gm / (2 pi Cgg) on the grid itself, since the drain takes the transcapacitance Cdg's
# current besides gm vgs.
BOUND = {"id": 0.02, "gm": 0.02, "gds": 0.02, "ft": 0.05}


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    out = tmp_path_factory.mktemp("lut")
    reqs = lutbuild.requests(DEVICE_LIST, ["tt", "ss"], [27], None, corners.LIMITS)
    lutbuild.build_all(reqs, out, jobs=2, say=lambda s: None)
    return out


def direct(device, corner, point, folder: Path, fstop=1e12) -> dict:
    """Op point and AC run of one finger at POINT, giving id_a, gm_s, gds_s, cgg_ac_f and
    ft_h21_hz."""
    pol, w = lutbuild.DEVICES[device]
    l_um, vgs, vds, vsb = point
    head, _ = corners.header(corner)
    n = pol == "n"
    m = f"@m.xm1.msky130_fd_pr__{device}"
    deck = folder / f"direct_{device}_{corner}.sp"
    deck.write_text(f"""* direct op and AC run of {device} at {corner}, 27 C: the second simulation of the LUT check
{head}.temp 27
VG {'g 0' if n else '0 g'} dc {vgs} ac 1
VD {'d 0' if n else '0 d'} dc {vds}
VB {'b 0' if n else '0 b'} dc {-vsb}
XM1 d g 0 b sky130_fd_pr__{device} W={w:g} L={l_um:g} nf=1
.control
op
let id_a = abs({m}[id])
let gm_s = {m}[gm]
let gds_s = {m}[gds]
print id_a
print gm_s
print gds_s
ac dec 50 1e5 {fstop:g}
let h21 = abs(i(vd)) / abs(i(vg))
meas ac ft_h21_hz when h21=1
let cgg_ac_f = real(abs(imag(i(vg)))[0]) / (2 * pi * real(frequency[0]))
print cgg_ac_f
.endc
.end
""")
    return ngspice.run(deck, ("id_a", "gm_s", "gds_s", "cgg_ac_f", "ft_h21_hz"), folder=folder)


@pytest.mark.parametrize("device, point, corner", CASES)
def test_lookup_agrees_with_a_direct_run(tables, tmp_path, device, point, corner):
    l_um, vgs, vds, vsb = POINTS[device, point]
    w = lutbuild.DEVICES[device][1]
    t = lut.load(tables / device / f"{corner}_27.npz",
                 expect={"device": device, "corner": corner, "temp_c": 27})
    assert set(t.header["finger_w_um"].values()) == {w}
    look = {q: t.lookup(q, l_um, vgs, vds, vsb) for q in ("id_w", "gm_id", "gm_gds", "ft_hz")}
    idd = look["id_w"] * w
    gm = look["gm_id"] * idd
    gds = gm / look["gm_gds"]
    f = direct(device, corner, POINTS[device, point], tmp_path)
    ft_ref = f["gm_s"] / (2 * math.pi * f["cgg_ac_f"])
    errors = {"id": off(idd, f["id_a"]), "gm": off(gm, f["gm_s"]), "gds": off(gds, f["gds_s"]),
              "ft": off(look["ft_hz"], ft_ref)}
    figures = (f"{device} {corner} at L={l_um} VGS={vgs} VDS={vds} VSB={vsb}: "
               + ", ".join(f"{k} {100 * e:+.2f}%" for k, e in errors.items())
               + f"; fT from the current gain {f['ft_h21_hz']:.4g} Hz, table {look['ft_hz']:.4g} Hz")
    assert not misses(errors, BOUND), figures


def test_each_figure_its_own_bound_both_orders():
    assert misses({"id": 0.0, "gds": -0.021}, BOUND) == ["gds"] and misses({"id": 0.021, "gds": 0.0}, BOUND) == ["id"]
    assert misses({"gm": math.nan}, BOUND) == ["gm"]


def test_direct_run_without_its_figure_fails(tmp_path):
    # the AC sweep stops at 1 kHz, far below fT, so the crossing's meas fails
    with pytest.raises(RuntimeError, match="ngspice run in"):
        direct("nfet_01v8", "tt", POINTS["nfet_01v8", "strong"], tmp_path, fstop=1e3)


# BODY AND CHARGE ENTRIES
# The entries the nodal model takes beyond Cgg, Cgd and Cdg, held at the strong point at tt to a
# direct AC run of one finger: an AC volt on the gate, the drain, the source and then the body, in
# turn, with the others held. The current into terminal x per volt on y gives dQx/dVy from its
# imaginary part at 100 kHz, and the body's volt gives gmbs from the drain's real part. Both
# devices are driven with signed sources here, so every entry has the sign of the node voltages.
CHARGE_BOUND = {"gmb": 0.02, "cgs": 0.05, "cdd": 0.05, "cds": 0.05, "csg": 0.05, "csd": 0.05,
                "css": 0.05}
ENTRIES = {"cgs": ("cgs_w", -1, "g", "s"), "cdd": ("cdd_w", 1, "d", "d"), "cds": ("cds_w", 1, "d", "s"),
           "csg": ("csg_w", 1, "s", "g"), "css": ("css_w", 1, "s", "s")}


def direct_ac(device, point, folder: Path) -> dict:
    pol, w = lutbuild.DEVICES[device]
    l_um, vgs, vds, vsb = point
    sign = 1 if pol == "n" else -1
    head, _ = corners.header("tt")
    runs = []
    for y in "gdsb":
        runs += [f"alter @v{t}[acmag]={1 if t == y else 0}" for t in "gdsb"]
        runs += ["ac lin 1 1e5 1e5"]
        if y == "b":
            runs += ["let gmb_s = real(-i(vd))", "print gmb_s"]
        else:
            runs += [f"let c{x}{y} = imag(-i(v{x})) / (2 * pi * 1e5)\nprint c{x}{y}" for x in "gds"]
    deck = folder / f"direct_ac_{device}.sp"
    deck.write_text(f"""* direct AC runs of {device} at tt, 27 C: the second simulation of the body and charge entries
{head}.temp 27
VG g 0 dc {sign * vgs} ac 0
VD d 0 dc {sign * vds} ac 0
VS s 0 dc 0 ac 0
VB b 0 dc {-sign * vsb} ac 0
XM1 d g s b sky130_fd_pr__{device} W={w:g} L={l_um:g} nf=1
.control
op
let gm_s = @m.xm1.msky130_fd_pr__{device}[gm]
print gm_s
{chr(10).join(runs)}
.endc
.end
""")
    want = ["gm_s", "gmb_s"] + [f"c{x}{y}" for x in "gds" for y in "gds"]
    return ngspice.run(deck, want, folder=folder)


@pytest.mark.parametrize("device", DEVICE_LIST)
def test_body_and_charge_entries_agree_with_a_direct_run(tables, tmp_path, device):
    l_um, vgs, vds, vsb = POINTS[device, "strong"]
    w = lutbuild.DEVICES[device][1]
    t = lut.load(tables / device / "tt_27.npz", expect={"device": device, "corner": "tt", "temp_c": 27})
    f = direct_ac(device, POINTS[device, "strong"], tmp_path)
    errors = {"gmb": off(f["gm_s"] * t.lookup("gmb_gm", l_um, vgs, vds, vsb), f["gmb_s"])}
    for key, (name, sign, x, y) in ENTRIES.items():
        errors[key] = off(sign * w * t.lookup(name, l_um, vgs, vds, vsb), f[f"c{x}{y}"])
    # dQs/dVd is a few aF against hundreds in the row, so it is held to the row's scale instead
    errors["csd"] = (w * t.lookup("csd_w", l_um, vgs, vds, vsb) - f["csd"]) / f["css"]
    assert not misses(errors, CHARGE_BOUND), (device, errors)


def test_charge_bounds_each_its_own_both_orders():
    assert misses({"gmb": 0.021, "cgs": 0.0}, CHARGE_BOUND) == ["gmb"]
    assert misses({"gmb": 0.0, "cgs": -0.051}, CHARGE_BOUND) == ["cgs"]
    assert misses({"css": math.nan}, CHARGE_BOUND) == ["css"]
