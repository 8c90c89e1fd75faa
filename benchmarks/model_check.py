import argparse
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "tests"))
from simdeck import bench  # noqa: E402

from riosize import design, size  # noqa: E402
from riosize import spec as spec_mod  # noqa: E402
from riosize.render import render_cell  # noqa: E402

parser = argparse.ArgumentParser(description="Prints the sizer's loop model against the schematic's loop "
                                 "bench, one Markdown row per design and corner, for the committed designs "
                                 "named (default: the default design and every grid design) at the locked "
                                 "corners named. The model is taken without X1's wiring allowance, as the "
                                 "schematic has none. tests/test_model_sim.py holds the bounds. Run it from "
                                 "the project root after `make lut`.")
parser.add_argument("names", nargs="*", help="REL of spec/REL.toml (default buffer_2stage and grid/*)")
parser.add_argument("--corners", default="tt,ss_cold,sf_cold,ss_rclow,fs_hot")
args = parser.parse_args()
names = args.names or ["buffer_2stage"] + [f"grid/{p.stem}" for p in sorted((ROOT / "spec" / "grid").glob("*.toml"))]
corners = args.corners.split(",")

lock = size.locked()
with tempfile.TemporaryDirectory() as tmp:
    tmp = Path(tmp)
    ctx = {"tables": size._tables(ROOT, lock["corners"]), "vdd": 1.5, "corners": lock["corners"],
           "rc": size.measure_rc(tmp / "rc", lock["corners"]), "c1": 0.0, "x1_wire_f": 0.0,
           "idd_vdd": lock["limits"]["idd_vdd"]}
    print("| design | corner | model MHz | bench MHz | error | model deg | bench deg | error |")
    print("|---|---|---|---|---|---|---|---|")
    for name in names:
        s = spec_mod.load(ROOT / "spec" / f"{name}.toml")
        path = ROOT / "design" / f"{name}.sized.toml"
        op = size.analyse(*size.drawn_of(design.load(path)), dict(ctx, cl=s["cload_f"], ibias=s["ibias_a"]))["op"]
        cell = render_cell(path, tmp / name / "opamp_2stage.spice")

        def run(c, name=name, cell=cell, s=s):
            return bench(tmp / name / c, cell, "loop", c, 1.5, ("gbw_hz", "pm_deg"), iref=s["ibias_a"],
                         cload=s["cload_f"])
        with ThreadPoolExecutor(4) as pool:
            sims = dict(zip(corners, pool.map(run, corners)))
        for c in corners:
            o, b = op[c], sims[c]
            print(f"| {Path(name).name} | {c} | {o['ugf_hz'] / 1e6:.2f} | {b['gbw_hz'] / 1e6:.2f} | "
                  f"{100 * (o['ugf_hz'] / b['gbw_hz'] - 1):+.1f} % | {o['pm_deg']:.2f} | {b['pm_deg']:.2f} | "
                  f"{o['pm_deg'] - b['pm_deg']:+.2f} |")
