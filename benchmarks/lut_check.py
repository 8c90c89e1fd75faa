import importlib.util
import math
import sys
import tempfile
from pathlib import Path

# run from the project root, the test module imports tests/relbound.py
sys.path.insert(0, "src")
sys.path.insert(0, "tests")
spec = importlib.util.spec_from_file_location("tls", "tests/test_lut_sim.py")
m = importlib.util.module_from_spec(spec)
spec.loader.exec_module(m)

from riosize import corners, lut, lutbuild  # noqa: E402

# TABLES
out = Path(tempfile.mkdtemp())
lutbuild.build_all(lutbuild.requests(m.DEVICE_LIST, ["tt", "ss"], [27], None, corners.LIMITS),
                   out, jobs=4, say=lambda s: None)

# ONE ROW A POINT AND CORNER
# The rows are the table of "Performance and sign-off figures of riosize", section 6. They give
# every case in percent against the direct run, the misses included, and the test holds the bounds.
for (dev, pt), p in m.POINTS.items():
    for c in ("tt", "ss"):
        l, vgs, vds, vsb = p
        w = lutbuild.DEVICES[dev][1]
        t = lut.load(out / dev / f"{c}_27.npz")
        look = {q: t.lookup(q, l, vgs, vds, vsb) for q in ("id_w", "gm_id", "gm_gds", "ft_hz")}
        idd = look["id_w"] * w
        gm = look["gm_id"] * idd
        gds = gm / look["gm_gds"]
        d = Path(tempfile.mkdtemp())
        f = m.direct(dev, c, p, d)
        ft = f["gm_s"] / (2 * math.pi * f["cgg_ac_f"])
        print(f"| {dev[:4]} {pt} {l}, {vgs}, {vds}, {vsb} | {c} | {100*m.off(idd,f['id_a']):+.2f}% "
              f"| {100*m.off(gm,f['gm_s']):+.2f}% | {100*m.off(gds,f['gds_s']):+.2f}% "
              f"| {100*m.off(look['ft_hz'],ft):+.2f}% |")
