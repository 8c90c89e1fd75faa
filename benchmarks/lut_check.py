"""The tables against a second simulation, every case printed: doc/performance.md, part 6.

Runs the comparison of tests/test_lut_sim.py (its points, its direct ngspice run) on tables that
it builds into a temporary folder, and prints one Markdown row per point and corner: the
reader's ID, gm, gds and fT against the direct run, in percent. The test holds the bounds; this
prints the figures, the misses included. Run from the project root: python3 benchmarks/lut_check.py
"""
import importlib.util, math, sys, tempfile
from pathlib import Path
sys.path.insert(0, "src")
sys.path.insert(0, "tests")   # the test module imports tests/relbound.py
spec = importlib.util.spec_from_file_location("tls", "tests/test_lut_sim.py"); m = importlib.util.module_from_spec(spec); spec.loader.exec_module(m)
from riosize import lut, lutbuild, corners
out = Path(tempfile.mkdtemp())
lutbuild.build_all(lutbuild.requests(m.DEVICE_LIST, ["tt", "ss"], [27], None, corners.LIMITS), out, jobs=4, say=lambda s: None)
for (dev, pt), p in m.POINTS.items():
    for c in ("tt", "ss"):
        l, vgs, vds, vsb = p; w = lutbuild.DEVICES[dev][1]
        t = lut.load(out / dev / f"{c}_27.npz")
        look = {q: t.lookup(q, l, vgs, vds, vsb) for q in ("id_w", "gm_id", "gm_gds", "ft_hz")}
        idd = look["id_w"] * w; gm = look["gm_id"] * idd; gds = gm / look["gm_gds"]
        d = Path(tempfile.mkdtemp()); f = m.direct(dev, c, p, d)
        ft = f["gm_s"] / (2 * math.pi * f["cgg_ac_f"])
        print(f"| {dev[:4]} {pt} {l}, {vgs}, {vds}, {vsb} | {c} | {100*m.off(idd,f['id_a']):+.2f}% | {100*m.off(gm,f['gm_s']):+.2f}% | {100*m.off(gds,f['gds_s']):+.2f}% | {100*m.off(look['ft_hz'],ft):+.2f}% |")
