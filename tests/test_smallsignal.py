import copy
import math

import pytest

from riosize import ngspice
from riosize.render import render_bench
from riosize.smallsignal import CHARGES, DEVICES, figures, loop_gain

# The default design at tt from an ngspice op point (gm, gds, gmbs and BSIM4's charge
# derivatives with overlaps and junctions added), rounded to three digits
DEVICE_VALUES = {
    "M1": dict(gm=306e-6, gds=2.39e-6, gmb=68.9e-6, cgg=1.27e-12, cgd=-40e-15, cgs=-1.04e-12,
               cdg=-424e-15, cdd=63.6e-15, cds=481e-15, csg=-608e-15, csd=2.84e-15, css=778e-15),
    "M2": dict(gm=306e-6, gds=2.41e-6, gmb=68.9e-6, cgg=1.27e-12, cgd=-40.4e-15, cgs=-1.04e-12,
               cdg=-424e-15, cdd=64.2e-15, cds=481e-15, csg=-608e-15, csd=2.99e-15, css=778e-15),
    "M3": dict(gm=207e-6, gds=0.569e-6, gmb=56.2e-6, cgg=140e-15, cgd=-2.87e-15, cgs=-117e-15,
               cdg=-44.7e-15, cdd=8.69e-15, cds=53.6e-15, csg=-65.5e-15, csd=-0.0352e-15, css=92.8e-15),
    "M4": dict(gm=207e-6, gds=0.567e-6, gmb=56.2e-6, cgg=140e-15, cgd=-2.87e-15, cgs=-117e-15,
               cdg=-44.7e-15, cdd=8.68e-15, cds=53.6e-15, csg=-65.5e-15, csd=-0.0353e-15, css=92.8e-15),
    "M5": dict(gm=509e-6, gds=15e-6, gmb=119e-6, cgg=271e-15, cgd=-32.5e-15, cgs=-208e-15,
               cdg=-102e-15, cdd=46.2e-15, cds=89.6e-15, csg=-129e-15, csd=8.31e-15, css=163e-15),
    "M6": dict(gm=4.09e-3, gds=68.5e-6, gmb=1.09e-3, cgg=407e-15, cgd=-13.8e-15, cgs=-333e-15,
               cdg=-132e-15, cdd=48.9e-15, cds=150e-15, csg=-190e-15, csd=-1.24e-15, css=291e-15),
    "M7": dict(gm=6.06e-3, gds=37.8e-6, gmb=1.42e-3, cgg=2.78e-12, cgd=-128e-15, cgs=-2.28e-12,
               cdg=-931e-15, cdd=205e-15, cds=1.02e-12, csg=-1.33e-12, csd=0.271e-15, css=1.78e-12),
    "M8": dict(gm=186e-6, gds=1.24e-6, gmb=43.5e-6, cgg=86.1e-15, cgd=-3.99e-15, cgs=-70.8e-15,
               cdg=-28.9e-15, cdd=6.54e-15, cds=31.6e-15, csg=-41.3e-15, csd=0.0153e-15, css=55e-15),
}
DESIGN = {"devices": DEVICE_VALUES, "cc": 1.5e-12, "rz": 2.5e3, "cl": 5e-12, "c_x1": 100e-15}
LOOSE = dict(yield_gain_min_db=0, yield_gbw_min_hz=1, yield_pm_min_deg=0)
NODES = {"tail": "tail", "n1": "n1", "x1": "x1", "nz": "nz", "out": "OUT", "inn": "INN",
         "ibias": "IBIAS", "0": "VSS"}


def changed(p=DESIGN, **over):
    """A deep copy of P with OVER set, "M6.gm" naming a device's key."""
    q = copy.deepcopy(p)
    for key, value in over.items():
        if "." in key:
            name, sub = key.split(".")
            q["devices"][name][sub] = value
        else:
            q[key] = value
    return q


# NGSPICE STAND-IN
def charge(name, key, row, col, value):
    # jw cXY v(col) leaves node ROW: E copies v(col), the capacitor's current jw|c| v(col)
    # passes the sense source, and F draws sign(c) times it out of ROW
    tag = f"{name}{key}"
    return (f"E{tag} e{tag} VSS {col} VSS 1\n"
            f"C{tag} e{tag} s{tag} {abs(value)}\n"
            f"V{tag} s{tag} VSS 0\n"
            f"F{tag} {row} VSS V{tag} {math.copysign(1.0, value)}\n")


def subcircuit(p):
    lines = []
    for name, terminals in DEVICES.items():
        d, g, s = (NODES[t] for t in terminals)
        v = p["devices"][name]
        lines += [f"G{name}m {d} {s} {g} {s} {v['gm']}", f"G{name}o {d} {s} {d} {s} {v['gds']}",
                  f"G{name}b {d} {s} VSS {s} {v['gmb']}"]
        nodes = {"g": g, "d": d, "s": s}
        lines += [charge(name, key, nodes[key[1]], nodes[key[2]], v[key]).rstrip("\n")
                  for key in CHARGES if v[key] != 0 and nodes[key[1]] != "VSS"]
    # A 0 V source stands in for Rz = 0, because ngspice rejects a zero resistor.
    rz = f"Rz x1 nz {p['rz']}" if p["rz"] > 0 else "Vz x1 nz 0"
    body = "\n".join(lines)
    return f""".subckt ssdut VDD VSS INP INN OUT IBIAS
{body}
{rz}
Cc nz OUT {p['cc']}
Cx1 x1 VSS {p.get('c_x1', 0.0)}
.ends ssdut
"""


def bench_figures(tmp_path, p):
    dut = tmp_path / "ssdut.sp"
    dut.write_text(subcircuit(p))
    body = render_bench("loop", tmp_path / "loop.body.sp", cell="ssdut").read_text()
    title, rest = body.split("\n", 1)
    # The bench's reference current source is open at AC, as in the cell.
    params = " ".join(f"{k}={v}" for k, v in dict(vdd=1.5, cload=p["cl"], iref=0, **LOOSE).items())
    deck = tmp_path / "loop.sp"
    deck.write_text(f"{title}\n.param {params}\n.include {dut}\n{rest}")
    return ngspice.run(deck, ("dc_gain_db", "gbw_hz", "pm_deg", "pass"), folder=tmp_path)


# AGAINST THE LOOP BENCH
@pytest.mark.parametrize("p", [DESIGN, changed(rz=0.0, cc=0.75e-12), changed(c_x1=0.0)],
                         ids=["design", "rhp_zero", "no_wiring"])
def test_matches_loop_bench(tmp_path, p):
    ours, bench = figures(p), bench_figures(tmp_path, p)
    assert ours["dc_gain_db"] == pytest.approx(bench["dc_gain_db"], rel=0.005)
    assert ours["ugf_hz"] == pytest.approx(bench["gbw_hz"], rel=0.005)
    assert ours["pm_deg"] == pytest.approx(bench["pm_deg"], abs=0.3)


# THE BIAS NODE AND THE BODY
def test_bias_node_lowers_the_crossing():
    # A bias line held at AC ground (gm8 a thousand times larger) reads the crossing higher,
    # because M7's gate then no longer follows OUT through its Cgd above 1/gm8's pole.
    held = figures(changed(**{"M8.gm": 0.186}))["ugf_hz"]
    assert held > 1.05 * figures(DESIGN)["ugf_hz"]


def test_pair_body_effect_moves_the_loop():
    free = figures(DESIGN)
    no_body = figures(changed(**{"M1.gmb": 0.0, "M2.gmb": 0.0}))
    assert abs(no_body["ugf_hz"] / free["ugf_hz"] - 1) > 0.01
    assert no_body["dc_gain_db"] == pytest.approx(free["dc_gain_db"], abs=0.1)


# HAND CALCULATIONS
def two_poles() -> dict:
    """Only Cc and CL, and Rz = 1/gm6 putting the zero at infinity, so two poles remain. M8's
    diode holds the bias line, and gm3 is raised to 400 uS to keep the mirror's share of the DC
    gain below 0.1%."""
    zero = {k: 0.0 for k in CHARGES}
    devices = {name: dict(zero, gm=1e-3, gds=0.0, gmb=0.0) for name in DEVICES}
    devices["M1"].update(gm=100e-6, gds=0.5e-6)
    devices["M2"].update(gm=100e-6, gds=0.5e-6)
    devices["M3"].update(gm=400e-6, gds=0.5e-6)
    devices["M4"].update(gm=400e-6, gds=0.5e-6)
    devices["M5"].update(gm=1e-12, gds=0.2e-6)
    devices["M6"].update(gm=3e-3, gds=10e-6)
    devices["M7"].update(gm=1e-12, gds=5e-6)
    return {"devices": devices, "cc": 2e-12, "cl": 5e-12, "rz": 1 / 3e-3}


def test_two_pole_hand_figures():
    # A0 = gm1/(gds2+gds4) x gm6/(gds6+gds7) = 100u/1u x 3m/15u = 100 x 200 = 20000 (86.02 dB).
    # GBW = gm1/(2 pi Cc) = 100u/(2 pi 2p) = 7.96 MHz, p2 = gm6/(2 pi CL) = 95.5 MHz (12 x GBW).
    fig = figures(two_poles())
    assert 10 ** (fig["dc_gain_db"] / 20) == pytest.approx(20000, rel=0.001)
    assert fig["ugf_hz"] == pytest.approx(100e-6 / (2 * math.pi * 2e-12), rel=0.02)


# SENSE CHECKS
def test_smaller_cc_lowers_pm():
    assert figures(changed(cc=0.75e-12))["pm_deg"] < figures(DESIGN)["pm_deg"]


def test_right_zero_worse_than_left():
    assert figures(changed(rz=0.0))["pm_deg"] < figures(DESIGN)["pm_deg"]


def test_wiring_on_x1_lowers_pm():
    assert figures(changed(c_x1=300e-15))["pm_deg"] < figures(changed(c_x1=0.0))["pm_deg"]


def test_output_conductances_in_either_order():
    gain = figures(changed(**{"M6.gds": 50e-6, "M7.gds": 25e-6}))["dc_gain_db"]
    assert figures(changed(**{"M6.gds": 25e-6, "M7.gds": 50e-6}))["dc_gain_db"] == pytest.approx(gain)


def test_loop_gain_at_one_hertz_is_the_dc_gain():
    t = loop_gain(DESIGN, [1.0])[0]
    assert 20 * math.log10(abs(t)) == pytest.approx(figures(DESIGN)["dc_gain_db"], abs=1e-6)


# BAD INPUT
def without(name, key):
    q = copy.deepcopy(DESIGN)
    del q["devices"][name][key]
    return q


def without_device(name):
    q = copy.deepcopy(DESIGN)
    del q["devices"][name]
    return q


@pytest.mark.parametrize("p, key", [
    (without("M4", "cgd"), "devices.M4.cgd"),
    (without_device("M8"), "devices.M8"),
    ({k: v for k, v in DESIGN.items() if k != "devices"}, "devices"),
    (changed(**{"M5.gds": math.nan}), "devices.M5.gds"),
    (changed(**{"M1.cdg": math.nan}), "devices.M1.cdg"),
    (changed(cl="5p"), "cl"),
    (changed(**{"M6.cgg": -1e-15}), "devices.M6.cgg"),
    (changed(**{"M1.css": -1e-15}), "devices.M1.css"),
    (changed(**{"M2.gmb": -1e-6}), "devices.M2.gmb"),
    (changed(**{"M6.gm": 0.0}), "devices.M6.gm"),
    (changed(c_x1=-1e-15), "c_x1"),
    ({k: v for k, v in DESIGN.items() if k != "rz"}, "rz"),
    (changed(**{"M1.gm": 1e-12, "M2.gm": 1e-12}), "f_lo"),
    ("not a mapping", "small-signal parameters"),
], ids=["missing", "missing_device", "no_devices", "nan", "nan_charge", "string", "negative_cgg",
        "negative_css", "negative_gmb", "zero_gm", "negative_wiring", "missing_rz", "no_crossing",
        "not_a_mapping"])
def test_bad_input_names_the_key(p, key):
    with pytest.raises(ValueError, match=f"^{key}"):
        figures(p)


def test_negative_off_diagonal_charges_accepted():
    assert math.isfinite(figures(changed(**{"M1.cgs": -2e-12}))["pm_deg"])
