import json
import math
import re
from pathlib import Path

import pytest
from relbound import misses, off
from simdeck import bench, head

from riosize import design, hand, ngspice, size
from riosize import spec as spec_mod
from riosize.render import render_cell

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "buffer_2stage.toml"
DESIGN = ROOT / "design" / "buffer_2stage.sized.toml"
VDD = 1.5
N, P = "msky130_fd_pr__nfet_01v8", "msky130_fd_pr__pfet_01v8"
# figure: (the op deck's let expression, the sizer's name in op[corner]). With m = fingers,
# ngspice reports the whole device.
OP = {"gm2_s": (f"@m.xdut.xm2.{N}[gm]", "gm1_s"),
      "gm6_s": (f"@m.xdut.xm6.{P}[gm]", "gm6_s"),
      "id1_a": (f"abs(@m.xdut.xm1.{N}[id])", "id1_a"),
      "i5_a": (f"abs(@m.xdut.xm5.{N}[id])", "i5_a"),
      "i6_a": (f"abs(@m.xdut.xm6.{P}[id])", "i6_a")}
LOOP = {"gbw_hz": "ugf_hz", "pm_deg": "pm_deg"}
# The crossing is held to the sizer's own GBW_ALLOW, because the prediction carries X1's wiring
# allowance, which the bench's schematic lacks.
BOUND = dict({k: 0.05 for k in OP}, gbw_hz=size.GBW_ALLOW, pm_deg=0.10, idd_ua=0.03)


# SIZER AND CELL
@pytest.fixture(scope="module")
def predicted(tmp_path_factory):
    s = spec_mod.load(SPEC)
    h = json.loads(hand.to_json(hand.flow(s)))
    lock = size.locked()
    rc = size.measure_rc(tmp_path_factory.mktemp("rc"), lock["corners"])
    mismatch = size.sigma(ROOT / "design" / "buffer_2stage.mismatch.toml", lock["corners"])
    return size.size(s, h, size._tables(ROOT, lock["corners"]), VDD, rc, mismatch, lock["limits"],
                     lock["corners"])


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    return render_cell(DESIGN, tmp_path_factory.mktemp("cell") / "opamp_2stage.spice")


def where(predicted, which):
    """tt, or the corner of the least predicted PM (gain) or GBW."""
    if which == "least_pm":
        return predicted["pm_worst_corner"]
    if which == "least_gbw":
        return size.worst({c: o["ugf_hz"] for c, o in predicted["op"].items()})[0]
    return which


# DECKS
def op_deck(folder: Path, cell: Path, corner: str, figures=OP) -> dict:
    lets = "\n".join(f"let {k} = {expr}\nprint {k}" for k, (expr, _) in figures.items())
    deck = folder / "op.sp"
    deck.write_text(f"""* op: op point of the unity-gain buffer opamp_2stage at {corner}, VDD 1.5 V, VCM 0.75 V
* What it measures: gm of M2 and M6 (S), the currents of M1, M5 and M6 (A), whole devices (m = fingers).
{head(corner)}.include {cell}
VDD vdd 0 1.5
VSS vss 0 0
IREF vdd ibias 10u
VCM inp 0 0.75
XDUT vdd vss inp out out ibias opamp_2stage
CL out 0 5p
.control
set noaskquit
op
{lets}
.endc
.end
""")
    return ngspice.run(deck, tuple(OP), folder=folder)


def table(sim, pred, errors) -> str:
    return "; ".join(f"{k}: predicted {pred[k]:.5g}, simulated {sim[k]:.5g}, {100 * errors[k]:+.2f}%"
                     for k in errors)


# PREDICTIONS AGAINST NGSPICE
def test_predictions_are_of_the_committed_design(predicted):
    d = design.load(DESIGN)
    for name, (w, l, f) in predicted["devices"].items():
        assert (d[name]["w"], d[name]["l"], d[name]["fingers"]) == (w, l, f), name
    assert (d["RZ"]["l"], d["RZ"]["segments"], d["RZ"]["connect"]) == predicted["RZ"]
    assert (d["CC"]["w"], d["CC"]["l"], d["CC"]["units"]) == predicted["CC"]


@pytest.mark.parametrize("which", ["tt", "least_pm", "least_gbw"])
def test_op_point_agrees_with_ngspice(predicted, cell, tmp_path, which):
    c = where(predicted, which)
    sim = op_deck(tmp_path, cell, c)
    pred = {k: predicted["op"][c][name] for k, (_, name) in OP.items()}
    errors = {k: off(pred[k], sim[k]) for k in OP}
    assert not misses(errors, BOUND), f"{c}: " + table(sim, pred, errors)


@pytest.mark.parametrize("which", ["tt", "least_pm", "least_gbw"])
def test_loop_agrees_with_the_loop_bench(predicted, cell, tmp_path, which):
    c = where(predicted, which)
    sim = bench(tmp_path, cell, "loop", c, VDD, ("dc_gain_db", "gbw_hz", "pm_deg", "pass"))
    pred = {k: predicted["op"][c][name] for k, name in LOOP.items()}
    errors = {k: off(pred[k], sim[k]) for k in LOOP}
    assert not misses(errors, BOUND), f"{c}: " + table(sim, pred, errors)
    assert abs(predicted["op"][c]["gain_db"] - sim["dc_gain_db"]) <= 1.0, (c, predicted["op"][c]["gain_db"], sim)


def test_idd_agrees_with_the_dc_bench(predicted, cell, tmp_path):
    c, i_max = size.worst({x: o["idd_a"] for x, o in predicted["op"].items()}, "max")
    sim = bench(tmp_path, cell, "dc", c, 1.95, ("idd_ua", "offset_mv"))
    assert not misses({"idd_ua": off(1e6 * i_max, sim["idd_ua"])}, BOUND), (c, 1e6 * i_max, sim)


def test_systematic_offset_agrees_with_the_dc_bench(predicted, cell, tmp_path):
    # where the offset is largest, same sign and within 40%, so a factor of 2 or a swapped sense fails
    c, _ = size.worst({x: abs(o["offset_sys_mv"]) for x, o in predicted["op"].items()}, "max")
    pred = predicted["op"][c]["offset_sys_mv"]
    sim = bench(tmp_path, cell, "dc", c, VDD, ("idd_ua", "offset_mv"))["offset_mv"]
    assert pred * sim > 0 and abs(off(pred, sim)) <= 0.4, (c, pred, sim)


def test_rz_gm6_against_the_rule(predicted, cell, tmp_path):
    # The rule: Rz = 1/gm2 + (Rz on p2 - 1/gm2) / zero_over_p2, Rz on p2 = (1 + CL/Cc + C1/Cc +
    # C1 CL/Cc^2)/gm2, so Rz gm2 = 1 + (1 + CL/Cc + C1/Cc + C1 CL/Cc^2 - 1) / zero_over_p2.
    s = spec_mod.load(SPEC)
    h = hand.flow(s)
    cc, cl, c1, z = h["cc_f"], h["cload_f"], h["c1_f"], h["zero_over_p2"]
    want = 1 + (cl / cc + c1 / cc + c1 * cl / cc ** 2) / z
    (tmp_path / "op").mkdir()
    gm6 = op_deck(tmp_path / "op", cell, "tt")["gm6_s"]
    d = design.load(DESIGN)
    # ngspice drops m on the kit's resistor subcircuit, so each parallel body is its own instance
    bodies = "\n".join(f"XRZ{i} a 0 0 sky130_fd_pr__res_high_po_0p35 L={d['RZ']['l']} mult=1 m=1"
                        for i in range(d["RZ"]["segments"]))
    deck = tmp_path / "rz.sp"
    deck.write_text(f"""* rz: the drawn Rz alone at tt, {d['RZ']['segments']} segment(s) of L = {d['RZ']['l']} um
{head('tt')}{bodies}
VA a 0 0.1
.control
op
let rz_ohm = 0.1 / -i(va)
print rz_ohm
.endc
.end
""")
    rz = ngspice.run(deck, ("rz_ohm",), folder=tmp_path / "rz")["rz_ohm"]
    assert abs(off(rz * gm6, want)) <= 0.10, (rz, gm6, rz * gm6, want)


def test_benches_take_the_bias_from_iref(cell, tmp_path):
    # The bench feeds IBIAS from the corner's iref: at 9 uA the tail and the sink carry 10% less,
    # so gm1, and with it the crossing, falls by several percent (a fixed 10 uA source would
    # give the same crossing twice). IDD falls by about 10% too.
    want = ("dc_gain_db", "gbw_hz", "pm_deg", "pass")
    f10 = bench(tmp_path / "10", cell, "loop", "fs_hot", VDD, want, iref=10e-6)
    f9 = bench(tmp_path / "9", cell, "loop", "fs_hot", VDD, want, iref=9e-6)
    assert f9["gbw_hz"] < 0.97 * f10["gbw_hz"], (f9, f10)
    i10 = bench(tmp_path / "d10", cell, "dc", "tt", VDD, ("idd_ua",), iref=10e-6)["idd_ua"]
    i9 = bench(tmp_path / "d9", cell, "dc", "tt", VDD, ("idd_ua",), iref=9e-6)["idd_ua"]
    assert i9 == pytest.approx(0.9 * i10, rel=0.03), (i9, i10)


def test_each_figure_its_own_bound_both_orders():
    assert misses({"gm2_s": 0.0, "pm_deg": -0.101}, BOUND) == ["pm_deg"]
    assert misses({"gm2_s": 0.051, "pm_deg": 0.0}, BOUND) == ["gm2_s"]
    assert misses({"gbw_hz": 0.06, "i6_a": 0.06}, BOUND) == ["i6_a"]      # each figure its own bound
    assert misses({"i5_a": math.nan}, BOUND) == ["i5_a"]                   # a NaN never passes


def test_op_deck_without_a_figure_fails(cell, tmp_path):
    left_out = {k: v for k, v in OP.items() if k != "i5_a"}
    with pytest.raises(RuntimeError, match="i5_a missing from the output"):
        op_deck(tmp_path, cell, "tt", figures=left_out)


def fault_cell(folder: Path, cell: Path, name: str) -> Path:
    """The committed cell with one fault of signoff/buffer_2stage.toml planted in its netlist."""
    text = cell.read_text()
    d = design.load(DESIGN)
    if name == "cc_halved":
        text = re.sub(r"(XCC .* L=)(\S+)", lambda m: f"{m.group(1)}{d['CC']['l'] / 2:g}", text)
    elif name == "m7_third":
        third = round(d["M7"]["fingers"] / 3)
        text = re.sub(r"(XM7 .* )mult=\d+ m=\d+", lambda m: f"{m.group(1)}mult={third} m={third}", text)
    else:
        text = re.sub(r"^XRZ X1 NZ .*$", "VRZ X1 NZ 0", text, flags=re.M)
    assert text != cell.read_text(), name
    out = folder / f"{name}.spice"
    out.write_text(text)
    return out


@pytest.mark.parametrize("name", size.FAULTS)
def test_fault_pm_agrees_with_the_loop_bench(predicted, cell, tmp_path, name):
    # Each fault's least predicted PM over the five process corners, against the loop bench on the
    # schematic with the same fault, at that corner: within 15% (a fault is caught by its margin
    # below 55 deg, so a factor of 2 or a missed fault fails here).
    c, pm = predicted["faults"][name]["pm_worst"]
    sim = bench(tmp_path, fault_cell(tmp_path, cell, name), "loop", c, VDD, ("dc_gain_db", "gbw_hz", "pm_deg", "pass"))
    assert abs(off(pm, sim["pm_deg"])) <= 0.15, (name, c, pm, sim["pm_deg"])
