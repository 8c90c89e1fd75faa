"""The sizer against a second simulation, every figure printed: docs/performance.md, part 8.

Runs the comparison of tests/test_size_sim.py (its op-point deck and its loop-bench deck on the
committed design at tt, 1.5 V, 27 C) and prints one Markdown row per figure: the sizer's
prediction, ngspice's figure and the error. The test holds the bounds (5% for the op point, 10%
for GBW and PM); this prints the figures. Run from the project root after `make lut`:
python3 benchmarks/size_check.py
"""
import importlib.util
import json
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "tests"))   # the test module imports tests/relbound.py
spec = importlib.util.spec_from_file_location("tss", ROOT / "tests" / "test_size_sim.py")
m = importlib.util.module_from_spec(spec)
spec.loader.exec_module(m)
from riosize import hand, size, spec as spec_mod  # noqa: E402
from riosize.render import render_cell  # noqa: E402

with tempfile.TemporaryDirectory() as tmp:
    tmp = Path(tmp)
    s = spec_mod.load(m.SPEC)
    h = json.loads(hand.to_json(hand.flow(s)))
    pred = size.size(s, h, size._tables(ROOT), m.VDD, size.measure_rc(tmp))
    cell = render_cell(m.DESIGN, tmp / "opamp_2stage.spice")
    sim = m.op_deck(tmp, cell)
    sim.update(m.loop_deck(tmp, cell))
    rows = [(k, pred["op"]["tt"][name]) for k, (_, name) in m.OP.items()]
    rows += [(k, pred["loop"][name]) for k, name in m.LOOP.items()]
    print("| figure | predicted | ngspice | error | bound |")
    print("|---|---|---|---|---|")
    for k, p in rows:
        print(f"| {k} | {p:.5g} | {sim[k]:.5g} | {100 * m.off(p, sim[k]):+.2f}% | {100 * m.BOUND[k]:.0f}% |")
