import math
from pathlib import Path

import pytest
from simdeck import bench

from riosize import design, size
from riosize import spec as spec_mod
from riosize.render import render_cell

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.5
# The default design and the grid's smallest and largest loads, at the corners where the first
# model read the loop worst (cold, and the passives against the transistors)
DESIGNS = {"buffer_2stage": ("spec/buffer_2stage.toml", "design/buffer_2stage.sized.toml"),
           "cl1p_40mhz": ("spec/grid/cl1p_40mhz.toml", "design/grid/cl1p_40mhz.sized.toml"),
           "cl25p_8mhz": ("spec/grid/cl25p_8mhz.toml", "design/grid/cl25p_8mhz.sized.toml")}
CORNERS = ("tt", "ss_cold", "sf_cold", "ss_rclow", "fs_hot")


@pytest.fixture(scope="module")
def lock():
    return size.locked()


@pytest.fixture(scope="module")
def ctx(lock, tmp_path_factory):
    # The schematic has no wiring, so the model is taken without X1's wiring allowance.
    return {"tables": size._tables(ROOT, lock["corners"]), "vdd": VDD, "corners": lock["corners"],
            "rc": size.measure_rc(tmp_path_factory.mktemp("rc"), lock["corners"]), "c1": 0.0,
            "x1_wire_f": 0.0, "idd_vdd": lock["limits"]["idd_vdd"]}


@pytest.fixture(scope="module")
def predicted(ctx):
    out = {}
    for name, (spec_path, design_path) in DESIGNS.items():
        s = spec_mod.load(ROOT / spec_path)
        a = size.analyse(*size.drawn_of(design.load(ROOT / design_path)),
                         dict(ctx, cl=s["cload_f"], ibias=s["ibias_a"]))
        out[name] = {"op": a["op"], "cload_f": s["cload_f"], "ibias_a": s["ibias_a"]}
    return out


# THE MODEL AGAINST THE SCHEMATIC'S LOOP BENCH
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", list(DESIGNS))
def test_model_holds_to_the_loop_bench(predicted, tmp_path, name, corner):
    p = predicted[name]
    cell = render_cell(ROOT / DESIGNS[name][1], tmp_path / "opamp_2stage.spice")
    sim = bench(tmp_path / "loop", cell, "loop", corner, VDD, ("dc_gain_db", "gbw_hz", "pm_deg", "pass"),
                iref=p["ibias_a"], cload=p["cload_f"])
    model = {k: p["op"][corner][k] for k in size.MODEL_BOUND}
    simulated = {"gain_db": sim["dc_gain_db"], "ugf_hz": sim["gbw_hz"], "pm_deg": sim["pm_deg"]}
    assert size.model_misses(model, simulated) == [], (name, corner, model, simulated)


# THE BOUND CHECK
SIM = {"gain_db": 70.0, "ugf_hz": 30e6, "pm_deg": 60.0}


@pytest.mark.parametrize("model, missed", [
    ({"gain_db": 70.99, "ugf_hz": 32.99e6, "pm_deg": 62.99}, []),            # just inside each bound
    ({"gain_db": 69.01, "ugf_hz": 27.01e6, "pm_deg": 57.01}, []),            # the other sense
    ({"gain_db": 71.01, "ugf_hz": 30e6, "pm_deg": 60.0}, ["gain_db"]),
    ({"gain_db": 68.99, "ugf_hz": 30e6, "pm_deg": 60.0}, ["gain_db"]),
    ({"gain_db": 70.0, "ugf_hz": 33.01e6, "pm_deg": 60.0}, ["ugf_hz"]),
    ({"gain_db": 70.0, "ugf_hz": 26.99e6, "pm_deg": 60.0}, ["ugf_hz"]),
    ({"gain_db": 70.0, "ugf_hz": 30e6, "pm_deg": 63.01}, ["pm_deg"]),
    ({"gain_db": 70.0, "ugf_hz": 30e6, "pm_deg": 56.99}, ["pm_deg"]),
    ({"gain_db": 70.0, "ugf_hz": 60e6, "pm_deg": 50.0}, ["ugf_hz", "pm_deg"]),
], ids=["inside", "inside_below", "gain_high", "gain_low", "gbw_high", "gbw_low", "pm_high",
        "pm_low", "two"])
def test_bound_just_past_each_edge(model, missed):
    assert size.model_misses(model, SIM) == missed


def test_bound_is_the_same_in_both_orders_for_differences():
    # gain and PM part by their difference, so swapping model and simulation gives the same verdict
    a, b = {"gain_db": 70.0, "ugf_hz": 30e6, "pm_deg": 63.01}, SIM
    assert size.model_misses(a, b) == size.model_misses(b, a) == ["pm_deg"]


@pytest.mark.parametrize("model", [
    {"ugf_hz": 30e6, "pm_deg": 60.0},
    {"gain_db": math.nan, "ugf_hz": 30e6, "pm_deg": 60.0},
    {"gain_db": 70.0, "ugf_hz": "30e6", "pm_deg": 60.0},
    {"gain_db": 70.0, "ugf_hz": 0.0, "pm_deg": 60.0},
    {"gain_db": 70.0, "ugf_hz": 30e6, "pm_deg": math.inf},
    {"gain_db": 70.0, "ugf_hz": 30e6, "pm_deg": True},
], ids=["missing", "nan", "string", "zero_crossing", "infinite", "bool"])
def test_missing_or_garbled_figure_misses(model):
    assert size.model_misses(model, SIM) != []
    assert size.model_misses(SIM, model) != []


# THE CANDIDATE'S CELL
def test_candidate_cell_is_the_design_files_cell_with_the_wiring_allowance(tmp_path):
    from riosize import confirm
    path = ROOT / DESIGNS["buffer_2stage"][1]
    devices, rz, cc = size.drawn_of(design.load(path))
    text = confirm.cell_text(devices, rz, (cc[0], cc[0], cc[1]), 100e-15)
    drawn = render_cell(path, tmp_path / "opamp_2stage.spice").read_text()
    body = [ln for ln in text.splitlines()[1:] if not ln.startswith(("CX1WIRE", "* X1's wiring"))]
    assert body == drawn.splitlines()[1:]
    assert "CX1WIRE X1 VSS 1e-13" in text
