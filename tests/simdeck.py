from pathlib import Path

from riosize import corners, ngspice
from riosize.render import render_bench


# Every deck has the locked table's corner header (fet, resistors, capacitors), the
# res_high_po_0p35 model file and the corner's temperature.
def head(corner) -> str:
    text, _ = corners.header(corner, models=("fet", "resistors", "capacitors"))
    res = corners.pdk_root() / "sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice"
    assert res.is_file(), res
    return f"{text}.include {res}\n.temp {corners.corner(corner)['temp']}\n"


def bench(folder: Path, cell: Path, name: str, corner: str, vdd: float, want, iref=10e-6, cload=5e-12) -> dict:
    # wrapped as signoff wraps it, with .param vdd, cload, iref and the yield limits
    folder.mkdir(parents=True, exist_ok=True)
    body = render_bench(name, folder / f"{name}.body.sp", cell="opamp_2stage").read_text()
    title, rest = body.split("\n", 1)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.param vdd={vdd} cload={cload} iref={iref} yield_gain_min_db=60 "
                    f"yield_gbw_min_hz=20e6 yield_pm_min_deg=55\n{head(corner)}.include {cell}\n{rest}")
    return ngspice.run(deck, want, folder=folder)
