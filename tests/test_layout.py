"""`riosize layout`: the GDS that Magic writes from the design file (architecture, section 7).

Each build runs Magic in batch on the committed design or a patched copy (a few seconds each).
- every cell of the GDS holds shapes: a generated device written before it was drawn comes out
  empty, and an empty device cell would still give a GDS;
- no generated file names the clone's own folder;
- a missing key or a garbled design file stops the step with an error that names the key;
- DR-11: a patched CC.w and M7.fingers reach both the cell netlist and the GDS (capm2 area,
  the gate width under M7's gates).
"""
import re
import shutil
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from riosize import cli
from riosize.errors import InputError
from riosize.layout import generate
from riosize.render import render_cell

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "buffer_2stage.sized.toml"
CASES = Path(__file__).parent / "cases" / "design"
CELL = "opamp_2stage"
DIFF, POLY, CAPM2 = (65, 20), (66, 20), (97, 44)


def read_gds(path: Path) -> kdb.Layout:
    ly = kdb.Layout()
    ly.read(str(path))
    return ly


def region(ly, cell, layer) -> kdb.Region:
    li = ly.find_layer(*layer)
    if li is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(li))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout")
    paths = generate.build(DESIGN, out)
    return out, paths


def test_every_cell_of_the_gds_has_shapes(built):
    out, paths = built
    assert [p.name for p in paths] == [f"{CELL}.tcl", f"{CELL}.mag", f"{CELL}.gds"]
    ly = read_gds(out / f"{CELL}.gds")
    names = {c.name for c in ly.each_cell()}
    # the devices: M1..M8 in rows, Rz and Cc
    assert {f"{CELL}_RZ", f"{CELL}_CC", f"{CELL}_mirror_0", f"{CELL}_pair0_0",
            f"{CELL}_pair1_0"} <= names
    counts = {c.name: sum(c.shapes(li).size() for li in ly.layer_indexes())
              for c in ly.each_cell()}
    assert all(counts.values()), f"cells without a shape: {[n for n, k in counts.items() if not k]}"
    top = ly.top_cells()
    assert [c.name for c in top] == [CELL]
    assert len(list(top[0].each_inst())) == len(names) - 1


def test_no_generated_file_names_the_clone(built):
    out, _ = built
    for f in out.iterdir():
        if f.is_file():
            assert str(ROOT).encode() not in f.read_bytes(), f.name


@pytest.mark.parametrize("case,key", [("missing_key", "M3.l"), ("garbled", None)])
def test_bad_design_stops_the_layout(tmp_path, capsys, case, key):
    path = CASES / f"{case}.toml"
    with pytest.raises(InputError, match=re.escape(str(path)) + (f": key {re.escape(key)}:" if key
                                                                   else ": garbled TOML")):
        generate.build(path, tmp_path / "out")
    assert cli.main(["layout", str(path), "--out", str(tmp_path / "cli")]) == 2
    assert "riosize layout: error:" in capsys.readouterr().err
    assert not (tmp_path / "cli" / f"{CELL}.gds").exists()


def patch_design(src: Path, dst: Path, changes: dict) -> None:
    """Copies the design file, setting KEY = value in the named tables."""
    table, lines = None, []
    for ln in src.read_text().splitlines():
        m = re.match(r"\[(\w+)\]", ln)
        if m:
            table = m.group(1)
        m = re.match(r"(\w+)\s*=", ln)
        if m and (table, m.group(1)) in changes:
            ln = f"{m.group(1)} = {changes[(table, m.group(1))]}"
        lines.append(ln)
    dst.write_text("\n".join(lines) + "\n")


def test_dr11_patched_values_reach_netlist_and_gds(tmp_path):
    d = tomllib.loads(DESIGN.read_text())
    cc_w = round(d["CC"]["w"] / 2 / 0.01) * 0.01           # half the area, on the grid
    m7 = max(1, d["M7"]["fingers"] // 3)
    assert m7 != d["M7"]["fingers"]
    patched = tmp_path / "patched.sized.toml"
    patch_design(DESIGN, patched, {("CC", "w"): f"{cc_w:.2f}", ("M7", "fingers"): m7})

    net = render_cell(patched, tmp_path / f"{CELL}.spice").read_text()
    xcc = next(ln for ln in net.splitlines() if ln.startswith("XCC "))
    xm7 = next(ln for ln in net.splitlines() if ln.startswith("XM7 "))
    assert f"W={cc_w:.4g} " in xcc
    assert f" mult={m7} m={m7}" in xm7

    generate.build(patched, tmp_path / "layout")
    ly = read_gds(tmp_path / "layout" / f"{CELL}.gds")
    top = ly.cell(CELL)
    mim = region(ly, top, CAPM2).area() * ly.dbu ** 2
    want = cc_w * d["CC"]["l"] * d["CC"]["units"]
    assert mim == pytest.approx(want, rel=0.005)
    # M7's rows are the cells opamp_2stage_M7_r*: gate = poly over diffusion, width = area / l
    gate = 0.0
    for c in ly.each_cell():
        if c.name.startswith(f"{CELL}_M7_"):
            gate += (region(ly, c, DIFF) & region(ly, c, POLY)).area() * ly.dbu ** 2
    assert gate / d["M7"]["l"] == pytest.approx(m7 * d["M7"]["w"], rel=0.005)
