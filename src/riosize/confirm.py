from __future__ import annotations

from pathlib import Path

from . import corners as corners_mod
from . import ngspice, render

RES_MODEL = "sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice"
FIGURES = {"gain_db": "dc_gain_db", "ugf_hz": "gbw_hz", "pm_deg": "pm_deg"}   # the model's name: the bench's


def cell_text(devices: dict, rz: tuple, cc: tuple, x1_wire_f: float) -> str:
    """The cell netlist of a candidate, as `riosize cells` renders a design file, with X1's
    wiring allowance as a capacitor to VSS."""
    d = {"cell": "opamp_2stage",
         "RZ": {"l": rz[0], "segments": rz[1], "connect": rz[2]},
         "CC": {"w": cc[0], "l": cc[1], "units": cc[2]}}
    d.update({name: {"w": w, "l": l, "fingers": f} for name, (w, l, f) in devices.items()})
    text = render.cell_text(d, "a candidate of riosize size")
    wire = f"* X1's wiring allowance of the sizer's loop model\nCX1WIRE X1 VSS {x1_wire_f:.6g}\n"
    return text.replace(".ends opamp_2stage", wire + ".ends opamp_2stage")


def loop(folder: Path, cell: str, corner: str, limits: Path, vdd: float, cload: float, iref: float) -> dict:
    """The schematic's loop bench at CORNER on the cell text CELL, in FOLDER: the gain, crossing
    and phase margin under the model's names."""
    folder.mkdir(parents=True, exist_ok=True)
    cell_path = folder / "opamp_2stage.spice"
    cell_path.write_text(cell)
    head, _ = corners_mod.header(corner, limits, models=("fet", "resistors", "capacitors"))
    c = corners_mod.corner(corner, limits)
    body = render.env().get_template("benches/loop.sp.j2").render(cell="opamp_2stage")
    title, rest = body.split("\n", 1)
    # The yield bounds only set the bench's pass figure, which the sizer does not read.
    deck = folder / "loop.sp"
    deck.write_text(f"{title}\n.param vdd={vdd:g} cload={cload:g} iref={iref:g} yield_gain_min_db=0 "
                    f"yield_gbw_min_hz=1 yield_pm_min_deg=0\n{head}.include {corners_mod.pdk_root() / RES_MODEL}\n"
                    f".temp {c['temp']:g}\n.include {cell_path}\n{rest}")
    f = ngspice.run(deck, tuple(FIGURES.values()), folder=folder)
    return {ours: f[theirs] for ours, theirs in FIGURES.items()}
