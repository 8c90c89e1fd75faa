"""The sizer's predictions against a second simulation (issue 5, item 5), on the committed design.

The committed design file's cell netlist (riosize.render.render_cell) in two ngspice decks at tt,
27 C, VDD 1.5 V, with the corner header of the locked table (fet, resistors, capacitors) and the
res_high_po_0p35 model file that the sizer's R(L) run includes:
- op: the unity-gain buffer of templates/benches/dc.sp.j2 (IREF 10 uA from VDD, INP at VDD/2,
  OUT on INN, CL 5 pF); gm of M2 and M6 and the currents of M1, M5 (the tail) and M6 (I6), each
  within 5% of size.size(...)'s op["tt"]: gm1_s, gm6_s, id1_a, i5_a, i6_a. With m = fingers
  ngspice reports the whole device.
- loop: templates/benches/loop.sp.j2 with the cell, wrapped as signoff would (.param vdd cload
  yield_*); its gbw_hz and pm_deg within 10% of the sizer's loop figures. The bench's gbw_hz is
  where |T| crosses 0 dB, so it is held to the sizer's crossing with p2, the zero and p3,
  loop["ugf_p3_hz"], not to gm1/(2 pi Cc) (loop["gbw_hz"], the integrator's asymptote); the PM is
  held to loop["pm_mirror_deg"], taken at that same crossing with the mirror's doublet.
The sizer's figures come from a fresh size.size(...) of the committed spec and hand flow; its
devices are first held equal to the committed design's, so both describe the simulated netlist.
"""
import json
import math
from pathlib import Path

import pytest
from relbound import misses, off

from riosize import corners, design, hand, ngspice, size
from riosize import spec as spec_mod
from riosize.render import render_bench, render_cell

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "buffer_2stage.toml"
DESIGN = ROOT / "design" / "buffer_2stage.sized.toml"
VDD = 1.5
N, P = "msky130_fd_pr__nfet_01v8", "msky130_fd_pr__pfet_01v8"
# figure: (the op deck's let expression, the sizer's name in op["tt"])
OP = {"gm2_s": (f"@m.xdut.xm2.{N}[gm]", "gm1_s"),
      "gm6_s": (f"@m.xdut.xm6.{P}[gm]", "gm6_s"),
      "id1_a": (f"abs(@m.xdut.xm1.{N}[id])", "id1_a"),
      "i5_a": (f"abs(@m.xdut.xm5.{N}[id])", "i5_a"),
      "i6_a": (f"abs(@m.xdut.xm6.{P}[id])", "i6_a")}
LOOP = {"gbw_hz": "ugf_p3_hz", "pm_deg": "pm_mirror_deg"}
BOUND = dict({k: 0.05 for k in OP}, **{k: 0.10 for k in LOOP})


@pytest.fixture(scope="module")
def predicted(tmp_path_factory):
    s = spec_mod.load(SPEC)
    h = json.loads(hand.to_json(hand.flow(s)))
    rc = size.measure_rc(tmp_path_factory.mktemp("rc"))
    return size.size(s, h, size._tables(ROOT), VDD, rc)


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    return render_cell(DESIGN, tmp_path_factory.mktemp("cell") / "opamp_2stage.spice")


def head() -> str:
    text, _ = corners.header("tt", models=("fet", "resistors", "capacitors"))
    res = corners.pdk_root() / "sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice"
    assert res.is_file(), res
    return f"{text}.include {res}\n.temp 27\n"


def op_deck(folder: Path, cell: Path, figures=OP) -> dict:
    """The op point of the unity-gain buffer at tt; prints each figure of FIGURES (all of OP
    are asked for, so a figure left out of the deck fails the run)."""
    lets = "\n".join(f"let {k} = {expr}\nprint {k}" for k, (expr, _) in figures.items())
    deck = folder / "op.sp"
    deck.write_text(f"""* op: op point of the unity-gain buffer opamp_2stage at tt, 27 C, VDD 1.5 V, VCM 0.75 V
* What it measures: gm of M2 and M6 (S), the currents of M1, M5 and M6 (A), whole devices (m = fingers).
{head()}.include {cell}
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


def loop_deck(folder: Path, cell: Path) -> dict:
    body = render_bench("loop", folder / "loop.body.sp", cell="opamp_2stage").read_text()
    title, rest = body.split("\n", 1)
    deck = folder / "loop.sp"
    deck.write_text(f"{title}\n.param vdd=1.5 cload=5e-12 yield_gain_min_db=60 yield_gbw_min_hz=20e6 "
                    f"yield_pm_min_deg=55\n{head()}.include {cell}\n{rest}")
    return ngspice.run(deck, ("dc_gain_db", "gbw_hz", "pm_deg", "pass"), folder=folder)




def table(sim, pred, errors) -> str:
    return "; ".join(f"{k}: predicted {pred[k]:.5g}, simulated {sim[k]:.5g}, {100 * errors[k]:+.2f}%"
                     for k in errors)


def test_predictions_are_of_the_committed_design(predicted):
    d = design.load(DESIGN)
    for name, (w, l, f) in predicted["devices"].items():
        assert (d[name]["w"], d[name]["l"], d[name]["fingers"]) == (w, l, f), name
    assert (d["RZ"]["l"], d["RZ"]["segments"]) == predicted["RZ"]
    assert (d["CC"]["w"], d["CC"]["l"], d["CC"]["units"]) == predicted["CC"]


def test_op_point_agrees_with_ngspice(predicted, cell, tmp_path):
    sim = op_deck(tmp_path, cell)
    pred = {k: predicted["op"]["tt"][name] for k, (_, name) in OP.items()}
    errors = {k: off(pred[k], sim[k]) for k in OP}
    assert not misses(errors, BOUND), table(sim, pred, errors)


def test_loop_agrees_with_the_loop_bench(predicted, cell, tmp_path):
    sim = loop_deck(tmp_path, cell)
    pred = {k: predicted["loop"][name] for k, name in LOOP.items()}
    errors = {k: off(pred[k], sim[k]) for k in LOOP}
    assert not misses(errors, BOUND), table(sim, pred, errors)


def test_each_figure_its_own_bound_both_orders():
    assert misses({"gm2_s": 0.0, "pm_deg": -0.101}, BOUND) == ["pm_deg"]
    assert misses({"gm2_s": 0.051, "pm_deg": 0.0}, BOUND) == ["gm2_s"]
    assert misses({"gbw_hz": 0.06, "i6_a": 0.06}, BOUND) == ["i6_a"]      # each figure its own bound
    assert misses({"i5_a": math.nan}, BOUND) == ["i5_a"]                   # a NaN never passes


def test_op_deck_without_a_figure_fails(cell, tmp_path):
    left_out = {k: v for k, v in OP.items() if k != "i5_a"}
    with pytest.raises(RuntimeError, match="i5_a missing from the output"):
        op_deck(tmp_path, cell, figures=left_out)
