import argparse
import importlib.util
import json
import sys
import tempfile
from pathlib import Path

argparse.ArgumentParser(description="Prints the sizer's predictions against a second simulation, "
                        "one Markdown row per figure, on the committed design at tt and at the "
                        "corners the prediction names as the worst. It runs the decks of "
                        "tests/test_size_sim.py, which holds the bounds. Run it from the project "
                        "root after `make lut`.").parse_args()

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
    lock = size.locked()
    mismatch = size.sigma(ROOT / "design" / "buffer_2stage.mismatch.toml", lock["corners"])
    pred = size.size(s, h, size._tables(ROOT, lock["corners"]), m.VDD, size.measure_rc(tmp / "rc", lock["corners"]),
                     mismatch, lock["limits"], lock["corners"])
    cell = render_cell(m.DESIGN, tmp / "opamp_2stage.spice")
    print("| corner | figure | predicted | ngspice | error | bound |")
    print("|---|---|---|---|---|---|")
    for which in ("tt", "least_pm", "least_gbw"):
        c = m.where(pred, which)
        folder = tmp / c
        folder.mkdir(exist_ok=True)
        sim = m.op_deck(folder, cell, c)
        sim.update(m.bench(folder / "loop", cell, "loop", c, m.VDD, ("dc_gain_db", "gbw_hz", "pm_deg", "pass")))
        sim["offset_mv"] = m.bench(folder / "dc", cell, "dc", c, m.VDD, ("idd_ua", "offset_mv"))["offset_mv"]
        sim["idd_ua"] = m.bench(folder / "dc195", cell, "dc", c, 1.95, ("idd_ua", "offset_mv"))["idd_ua"]
        o = pred["op"][c]
        rows = [(k, o[name], m.BOUND[k]) for k, (_, name) in m.OP.items()]
        rows += [(k, o[name], m.BOUND[k]) for k, name in m.LOOP.items()]
        rows += [("dc_gain_db", o["gain_db"], None), ("offset_mv", o["offset_sys_mv"], None),
                 ("idd_ua", 1e6 * o["idd_a"], m.BOUND["idd_ua"])]
        for k, p, bound in rows:
            b = f"{100 * bound:.0f}%" if bound is not None else ("1 dB" if k == "dc_gain_db" else "40%, same sign")
            err = f"{p - sim[k]:+.2f} dB" if k == "dc_gain_db" else f"{100 * m.off(p, sim[k]):+.2f}%"
            print(f"| {c} | {k} | {p:.5g} | {sim[k]:.5g} | {err} | {b} |")
