import math

import pytest

from riosize import ngspice
from riosize.render import render_bench
from riosize.smallsignal import PARAMS, figures

DESIGN = dict(gm1=290e-6, gds1=2.2e-6, gm2=290e-6, gds2=2.2e-6, gm3=200e-6, gds3=0.55e-6,
              gm4=200e-6, gds4=0.55e-6, gm6=2.9e-3, gds6=50e-6, gds5=1e-6, gds7=25e-6,
              cgs1=1.0e-12, cgd1=10e-15, cgs2=1.0e-12, cgd2=10e-15, cgs3=120e-15,
              cgs4=120e-15, cgd4=5e-15, cgs6=300e-15, cgd6=15e-15, c_tail=50e-15,
              cc=1.5e-12, rz=2.9e3, cl=5e-12,
              cm1=-430e-15, cm2=-430e-15, cm3=-20e-15, cm4=-20e-15, cm6=-80e-15)
NO_CM = dict(DESIGN, cm1=0.0, cm2=0.0, cm3=0.0, cm4=0.0, cm6=0.0)
LOOSE = dict(yield_gain_min_db=0, yield_gbw_min_hz=1, yield_pm_min_deg=0)
DEVICES = {1: ("INN", "n1", "tail"),  # gate, drain, source
           2: ("VSS", "x1", "tail"),
           3: ("n1", "n1", "VSS"),
           4: ("n1", "x1", "VSS"),
           6: ("x1", "OUT", "VSS")}


# NGSPICE MODEL
def transcapacitance(n, cm):
    # The capacitor's current jw|cm| v_gs enters V{n}m at its + node, and F{n}m draws sign(cm)
    # times it out of the drain, which is i_d += jw cm v_gs.
    gate, drain, source = DEVICES[n]
    return (f"E{n}m vgs{n} VSS {gate} {source} 1\n"
            f"C{n}m vgs{n} sense{n} {abs(cm)}\n"
            f"V{n}m sense{n} VSS 0\n"
            f"F{n}m {drain} {source} V{n}m {math.copysign(1.0, cm)}\n")


def subcircuit(p):
    devices = "".join(f"G{n}m {drain} {source} {gate} {source} {p[f'gm{n}']}\n"
                      f"G{n}o {drain} {source} {drain} {source} {p[f'gds{n}']}\n"
                      for n, (gate, drain, source) in DEVICES.items())
    transcapacitances = "".join(transcapacitance(n, p[f"cm{n}"])
                                for n in DEVICES if p.get(f"cm{n}", 0.0) != 0)
    # A 0 V source stands in for Rz = 0, because ngspice rejects a zero resistor.
    rz = f"Rz x1 nz {p['rz']}" if p["rz"] > 0 else "Vz x1 nz 0"
    return f""".subckt ssdut VDD VSS INP INN OUT IBIAS
{devices}G5o tail VSS tail VSS {p['gds5']}
G7o OUT VSS OUT VSS {p['gds7']}
C1gs INN tail {p['cgs1']}
C1gd INN n1 {p['cgd1']}
C2gs tail VSS {p['cgs2']}
C2gd x1 VSS {p['cgd2']}
C3gs n1 VSS {p['cgs3']}
C4gs n1 VSS {p['cgs4']}
C4gd n1 x1 {p['cgd4']}
C6gs x1 VSS {p['cgs6']}
C6gd x1 OUT {p['cgd6']}
Ctail tail VSS {p['c_tail']}
{rz}
Cc nz OUT {p['cc']}
{transcapacitances}RB IBIAS VSS 10k
.ends ssdut
"""


def bench_figures(tmp_path, p):
    dut = tmp_path / "ssdut.sp"
    dut.write_text(subcircuit(p))
    body = render_bench("loop", tmp_path / "loop.body.sp", cell="ssdut").read_text()
    title, rest = body.split("\n", 1)
    params = " ".join(f"{k}={v}" for k, v in
                      dict(vdd=1.5, cload=p["cl"], iref="10u", **LOOSE).items())
    deck = tmp_path / "loop.sp"
    deck.write_text(f"{title}\n.param {params}\n.include {dut}\n{rest}")
    return ngspice.run(deck, ("dc_gain_db", "gbw_hz", "pm_deg", "pass"), folder=tmp_path)


# AGAINST THE LOOP BENCH
@pytest.mark.parametrize("p", [DESIGN, dict(DESIGN, rz=0.0, cc=0.75e-12), NO_CM],
                         ids=["design", "rhp_zero", "no_cm"])
def test_matches_loop_bench(tmp_path, p):
    ours, bench = figures(p), bench_figures(tmp_path, p)
    assert ours["dc_gain_db"] == pytest.approx(bench["dc_gain_db"], rel=0.005)
    assert ours["ugf_hz"] == pytest.approx(bench["gbw_hz"], rel=0.005)
    assert ours["pm_deg"] == pytest.approx(bench["pm_deg"], abs=0.3)


# TRANSCAPACITANCE
def test_transcapacitance_moves_pm():
    # 70.68 deg with the design's cm values against 91.71 deg without them.
    assert abs(figures(DESIGN)["pm_deg"] - figures(NO_CM)["pm_deg"]) > 2


# HAND CALCULATIONS
def test_two_pole_hand_figures():
    # Only Cc and CL are kept and Rz = 1/gm6 puts the zero at infinity, so two poles remain.
    # A0 = gm1/(gds2+gds4) x gm6/(gds6+gds7) = 100u/1u x 3m/15u = 100 x 200 = 20000 (86.02 dB).
    # GBW = gm1/(2 pi Cc) = 100u/(2 pi 2p) = 7.96 MHz, p2 = gm6/(2 pi CL) = 95.5 MHz (12 x GBW).
    # The leftovers are of order gds/gm3 at DC and gds7/gm6 plus (GBW/p2)^2/2 at the crossing,
    # so gm3 is raised to 400 uS to keep the first below 0.1%.
    p = {k: 0.0 for k in PARAMS}
    p.update(gm1=100e-6, gm2=100e-6, gds1=0.5e-6, gds2=0.5e-6, gm3=400e-6, gm4=400e-6,
             gds3=0.5e-6, gds4=0.5e-6, gds5=0.2e-6, gm6=3e-3, gds6=10e-6, gds7=5e-6,
             cc=2e-12, cl=5e-12, rz=1 / 3e-3)
    fig = figures(p)
    assert 10 ** (fig["dc_gain_db"] / 20) == pytest.approx(20000, rel=0.001)
    assert fig["ugf_hz"] == pytest.approx(100e-6 / (2 * math.pi * 2e-12), rel=0.02)


# SENSE CHECKS
def test_smaller_cc_lowers_pm():
    assert figures(dict(DESIGN, cc=0.75e-12))["pm_deg"] < figures(DESIGN)["pm_deg"]


def test_right_zero_worse_than_left():
    left = figures(dict(DESIGN, rz=3 / DESIGN["gm6"]))["pm_deg"]
    assert figures(dict(DESIGN, rz=0.0))["pm_deg"] < left


def test_output_conductances_in_either_order():
    gain = figures(dict(DESIGN, gds6=50e-6, gds7=25e-6))["dc_gain_db"]
    assert figures(dict(DESIGN, gds6=25e-6, gds7=50e-6))["dc_gain_db"] == pytest.approx(gain)


# BAD INPUT
def without(key):
    return {k: v for k, v in DESIGN.items() if k != key}


@pytest.mark.parametrize("p, key", [
    (without("cgd4"), "cgd4"),
    (dict(DESIGN, gds5=math.nan), "gds5"),
    (dict(DESIGN, cm1=math.nan), "cm1"),
    (dict(DESIGN, cl="5p"), "cl"),
    (dict(DESIGN, cgs6=-1e-15), "cgs6"),
    (dict(DESIGN, cgs1=-1e-15), "cgs1"),
    (dict(DESIGN, gm6=0.0), "gm6"),
    (dict(DESIGN, gm1=1e-12, gm2=1e-12), "f_lo"),
], ids=["missing", "nan", "nan_cm", "string", "negative", "negative_cgs1", "zero_gm",
        "no_crossing"])
def test_bad_input_names_the_key(p, key):
    with pytest.raises(ValueError, match=f"^{key}"):
        figures(p)


def test_negative_transcapacitance_accepted():
    assert math.isfinite(figures(dict(NO_CM, cm1=-430e-15))["pm_deg"])
