import os
from pathlib import Path

import pytest

from riosize import design, ngspice

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
CONT = PDK / "libs.tech/combined/continuous"
RES_MODELS = PDK / "libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice"


# Rz is drawn as one res_high_po_0p35 of body length L. The design file quotes its R(L) at the
# nominal corner as the two heads (0.963 kOhm) plus 0.995 kOhm/um of body. A sizing from the sheet
# resistance alone (319.8 Ohm/sq over 0.35 um, 0.91 kOhm/um, no heads) is 2.6 x off at short L,
# and the 3% bound below catches that and a factor of 2.
def hand_r(l_um: float) -> float:
    return 963.0 + 995.0 * l_um


def models(res: str) -> str:
    return f""".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {CONT}/parameters_fet_tt.spice
.include {CONT}/parameters_res_{res}.spice
.include {CONT}/parameters_cap_nom.spice
.include {CONT}/models_global.spice
.include {CONT}/models_resistors.spice
.include {CONT}/models_capacitors.spice
.include {RES_MODELS}
"""


def rz_run(deck: Path, title: str, res: str, bodies: str) -> float:
    """R between node a, held at 0.1 V, and ground, of the resistor lines BODIES."""
    deck.write_text(f"""* rz: {title}
{models(res)}{bodies}
VA a 0 0.1
.control
op
let rz_ohm = 0.1 / -i(va)
print rz_ohm
.endc
.end
""")
    return ngspice.run(deck, want=["rz_ohm"], folder=deck.with_suffix(""))["rz_ohm"]


def sim_r(tmp_path: Path, l_um: float, res: str) -> float:
    return rz_run(tmp_path / f"rz_{res}.sp", f"one res_high_po_0p35 of body length {l_um} um, res corner {res}",
                  res, f"XRZ a 0 0 sky130_fd_pr__res_high_po_0p35 L={l_um} mult=1")


# The res corners take the kit's parameter files, as signoff builds its corners.
def test_sized_rz_matches_op_point_and_res_corners_bracket_it(tmp_path):
    d = design.load(Path(__file__).resolve().parents[1] / "design/buffer_2stage.sized.toml")
    l_um = d["RZ"]["l"]
    r_nom = sim_r(tmp_path, l_um, "nom")
    assert r_nom == pytest.approx(hand_r(l_um), rel=0.03)
    r_high, r_low = sim_r(tmp_path, l_um, "high"), sim_r(tmp_path, l_um, "low")
    assert r_low < r_nom < r_high


@pytest.mark.parametrize("l_um", [0.5, 4.0])
def test_r_of_l_holds_at_minimum_length_and_past_the_drawn_one(tmp_path, l_um):
    assert sim_r(tmp_path, l_um, "nom") == pytest.approx(hand_r(l_um), rel=0.03)


def test_sheet_resistance_alone_is_off_by_more_than_the_bound(tmp_path):
    # body only, no heads
    body_only = 319.8 / 0.35 * 0.5
    assert abs(sim_r(tmp_path, 0.5, "nom") / body_only - 1) > 0.03


# RZ AS THE CELL NETLIST DRAWS IT
# ngspice drops m on the kit's resistor subcircuit, so a netlist that wrote parallel bodies as
# one instance with m=2 simulated twice the resistance the layout draws. Rz is read here from the
# cell netlist itself: X1 held at 0.1 V, NZ at ground, every other port at ground.
def cell_rz(tmp_path: Path, l_um: float, segments: int, connect: str) -> float:
    from riosize.render import render_cell
    text = (Path(__file__).resolve().parents[1] / "design/buffer_2stage.sized.toml").read_text()
    rz = text[text.index("[RZ]"):text.index("[CC]")]
    text = text.replace(rz, rz.split("l =")[0] + f"l = {l_um}\nsegments = {segments}\nconnect = \"{connect}\"\n\n")
    path = tmp_path / f"rz_{segments}_{connect}.toml"
    path.write_text(text)
    cell = render_cell(path, tmp_path / f"cell_{segments}_{connect}.spice").read_text()
    lines = [ln for ln in cell.splitlines() if ln.startswith("XRZ")]
    assert len(lines) == segments, lines
    body = "\n".join(ln.replace(" X1 ", " a ", 1).replace(" NZ ", " 0 ", 1).replace(" VSS ", " 0 ", 1) for ln in lines)
    return rz_run(tmp_path / f"cellrz_{segments}_{connect}.sp",
                  f"the cell netlist's Rz, {segments} bodies of L = {l_um} um in {connect}", "nom", body)


@pytest.mark.parametrize("segments,connect,share", [(1, "parallel", 1.0), (2, "parallel", 0.5),
                                                    (3, "parallel", 1 / 3), (3, "series", 3.0)])
def test_cell_netlist_draws_rz_as_the_design_file_gives_it(tmp_path, segments, connect, share):
    one = sim_r(tmp_path, 1.5, "nom")
    assert cell_rz(tmp_path, 1.5, segments, connect) == pytest.approx(share * one, rel=1e-3)
