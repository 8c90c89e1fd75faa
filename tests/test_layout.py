import hashlib
import os
import re
import shutil
import tempfile
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from riosize import cli, design
from riosize.errors import InputError
from riosize.layout import generate
from riosize.layout.draw import draw
from riosize.layout.plan import TRUNK_HW, plan
from riosize.render import render_cell

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "buffer_2stage.sized.toml"
DESIGN_CASES = Path(__file__).parent / "cases" / "design"
LAYOUT_CASES = Path(__file__).parent / "cases" / "layout"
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


def digests(folder: Path) -> dict[str, str]:
    return {str(p.relative_to(folder)): hashlib.sha256(p.read_bytes()).hexdigest()
            for p in sorted(folder.rglob("*")) if p.is_file()}


def patch_design(src: Path, dst: Path, changes: dict) -> None:
    """Copies the design file with KEY = value set in the named tables."""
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


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout")
    paths = generate.build(DESIGN, out)
    return out, paths


@pytest.fixture
def failing_magic(tmp_path, monkeypatch):
    """A magic first on PATH that writes a partial top cell and GDS, then exits 1."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "magic"
    fake.write_text("#!/bin/sh\necho partial > ../opamp_2stage.mag\n"
                    "echo partial > ../opamp_2stage.gds\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    logs = tmp_path / "logs"
    logs.mkdir()
    monkeypatch.setattr(tempfile, "tempdir", str(logs))
    return fake


# GDS CONTENTS
def test_every_cell_of_the_gds_has_shapes(built):
    # A generated device written before it was drawn comes out empty, and an empty device cell
    # still gives a GDS.
    out, paths = built
    assert [p.name for p in paths] == [f"{CELL}.tcl", f"{CELL}.mag", f"{CELL}.gds"]
    ly = read_gds(out / f"{CELL}.gds")
    names = {c.name for c in ly.each_cell()}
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
    for f in out.rglob("*"):
        if f.is_file():
            assert str(ROOT).encode() not in f.read_bytes(), f.name


def test_patched_cc_and_m7_reach_netlist_and_gds(tmp_path):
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

    # gate width of M7's rows: poly over diffusion, area over l
    gate = 0.0
    for c in ly.each_cell():
        if c.name.startswith(f"{CELL}_M7_"):
            gate += (region(ly, c, DIFF) & region(ly, c, POLY)).area() * ly.dbu ** 2
    assert gate / d["M7"]["l"] == pytest.approx(m7 * d["M7"]["w"], rel=0.005)


# BAD DESIGNS AND LIMITS OF THE DRAWING
@pytest.mark.parametrize("case,what", [("missing_key", "key M3.l:"), ("garbled", "garbled TOML"),
                                       ("no_such_file", "cannot read the design file")])
def test_bad_design_stops_the_layout_and_leaves_no_folder(tmp_path, capsys, case, what):
    path = DESIGN_CASES / f"{case}.toml"
    with pytest.raises(InputError, match=re.escape(f"{path}: {what}")):
        generate.build(path, tmp_path / "out")
    assert cli.main(["layout", str(path), "--out", str(tmp_path / "cli")]) == 2
    assert "riosize layout: error:" in capsys.readouterr().err
    assert sorted(p.name for p in tmp_path.iterdir()) == []


@pytest.mark.parametrize("case,key", [("mos_l_below", "M6.l"), ("mos_off_grid", "M5.w"),
                                      ("rz_l_below", "RZ.l")])
def test_design_past_a_drawing_limit_is_refused(tmp_path, case, key):
    path = LAYOUT_CASES / f"{case}.toml"
    with pytest.raises(InputError, match=re.escape(f"{path}: key {key}:")):
        generate.build(path, tmp_path / "out", run_magic=False)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("case", ["mos_l_least", "rz_l_least"])
def test_design_at_a_drawing_limit_is_drawn(tmp_path, case):
    paths = generate.build(LAYOUT_CASES / f"{case}.toml", tmp_path / "out")
    assert all(p.stat().st_size for p in paths)


# RZ IN SERIES AND IN PARALLEL
def rz_design(tmp_path: Path, segments: int, connect: str) -> Path:
    path = tmp_path / f"rz_{connect}_{segments}.sized.toml"
    patch_design(DESIGN, path, {("RZ", "l"): 12, ("RZ", "segments"): segments,
                                ("RZ", "connect"): f'"{connect}"'})
    return path


def shapes(cv, layer):
    return [r[1:] for r in cv.rects if r[0] == layer]


def centred(rects, x, y):
    return [r for r in rects if (r[0] + r[2]) // 2 == x and (r[1] + r[3]) // 2 == y]


@pytest.mark.parametrize("segments", [3, 5, 19])
def test_series_ends_are_joined_in_turn_from_x1_to_nz(tmp_path, segments):
    rz = plan(design.load(rz_design(tmp_path, segments, "series"))).rz
    top, bottom = rz.y_x1, rz.y_nz
    assert rz.series and len(rz.segments_x) == segments
    if segments == 5:
        assert rz.jumpers == [(0, 1, bottom), (1, 2, top), (2, 3, bottom), (3, 4, top)]

    # every end is used once: X1 on the first top, NZ on the last bottom, the rest by jumpers
    ends = [(0, top), (segments - 1, bottom)]
    for first, second, y in rz.jumpers:
        assert second == first + 1
        ends += [(first, y), (second, y)]
    assert sorted(ends) == sorted((i, y) for i in range(segments) for y in (top, bottom))


@pytest.mark.parametrize("segments", [3, 19])
def test_series_drawing_takes_x1_at_the_first_top_and_nz_at_the_last_bottom(tmp_path, segments):
    fp = plan(design.load(rz_design(tmp_path, segments, "series")))
    rz, cv = fp.rz, draw(fp)
    xs = rz.segments_x
    assert rz.x_nz == xs[-1] != rz.x

    # met1 jumpers over each joined pair of ends
    m1 = shapes(cv, "m1")
    for first, second, y in rz.jumpers:
        assert (xs[first] - 125, y - 600, xs[second] + 125, y + 600) in m1

    # via1 only at the two outer ends; the NZ stack and its met5 at the last segment
    rz_via1 = [r for r in shapes(cv, "via1") if xs[0] - 500 <= r[0] <= xs[-1] + 500
               and r[1] <= rz.y_x1 + 500 and r[3] >= rz.y_nz - 500]
    assert sorted(rz_via1) == sorted(centred(rz_via1, xs[0], rz.y_x1)
                                     + centred(rz_via1, xs[-1], rz.y_nz))
    assert len(rz_via1) == 2
    via4 = shapes(cv, "via4")
    assert len(via4) == 1 and centred(via4, xs[-1], rz.y_nz) == via4
    assert any(r[0] == xs[-1] - 800 and r[2] == fp.cc.centre for r in shapes(cv, "m5"))

    # the X1 met2 from the trunk reaches the first segment only
    x1 = [r for r in shapes(cv, "m2") if r[0] == rz.trunk_x - TRUNK_HW and r[1] < rz.y_x1 < r[3]]
    assert max(r[2] for r in x1) == xs[0] + 160


def test_parallel_drawing_joins_every_segment_at_both_ends(tmp_path):
    fp = plan(design.load(rz_design(tmp_path, 4, "parallel")))
    rz, cv = fp.rz, draw(fp)
    xs = rz.segments_x
    assert not rz.series and rz.jumpers == [] and rz.x_nz == rz.x
    m1 = shapes(cv, "m1")
    via1 = shapes(cv, "via1")
    for y in (rz.y_x1, rz.y_nz):
        assert (xs[0] - 125, y - 600, xs[-1] + 125, y + 600) in m1
        assert all(len(centred(via1, x, y)) == 1 for x in xs)
    assert centred(shapes(cv, "via4"), rz.x, rz.y_nz)


def test_one_segment_in_series_draws_the_parallel_layout(tmp_path):
    scripts = []
    for connect in ("parallel", "series"):
        text = generate.script(rz_design(tmp_path, 1, connect))
        scripts.append(text.split("\n", 1)[1])
    assert scripts[0] == scripts[1]


def test_series_rz_at_the_segment_limit_is_drawn(tmp_path):
    paths = generate.build(DESIGN_CASES / "series_at_limit.toml", tmp_path / "out")
    assert all(p.stat().st_size for p in paths)
    ly = read_gds(tmp_path / "out" / f"{CELL}.gds")
    assert ly.cell(f"{CELL}_RZ") is not None


# OUTPUT FOLDER
def test_good_run_keeps_other_files_and_drops_stale_device_cells(built, tmp_path):
    out = tmp_path / "out"
    shutil.copytree(built[0], out)
    (out / "notes.txt").write_text("kept\n")
    m7 = max(1, tomllib.loads(DESIGN.read_text())["M7"]["fingers"] // 3)
    patched = tmp_path / "patched.sized.toml"
    patch_design(DESIGN, patched, {("M7", "fingers"): m7})
    before = {p.name for p in out.glob(f"{CELL}_M7_*.mag")}

    generate.build(patched, out)
    assert (out / "notes.txt").read_text() == "kept\n"
    after = {p.name for p in out.glob(f"{CELL}_M7_*.mag")}
    assert after < before
    uses = set(re.findall(r"^use (\S+)", (out / f"{CELL}.mag").read_text(), flags=re.M))
    assert {p.stem for p in out.glob(f"{CELL}_*.mag")} == uses
    assert sorted(p.name for p in tmp_path.iterdir()) == ["out", "patched.sized.toml"]


def test_failed_magic_run_keeps_the_previous_layout(built, tmp_path, failing_magic, capsys):
    out = tmp_path / "out"
    shutil.copytree(built[0], out)
    (out / "notes.txt").write_text("kept\n")
    before = digests(out)
    assert cli.main(["layout", str(DESIGN), "--out", str(out)]) == 1
    err = capsys.readouterr().err
    assert "magic failed (exit status 1)" in err
    assert digests(out) == before
    assert sorted(p.name for p in tmp_path.iterdir()) == ["bin", "logs", "out"]
    kept = list((tmp_path / "logs").glob("riosize-layout-*.log"))
    assert len(kept) == 1 and f"log in {kept[0]}" in err


@pytest.mark.parametrize("out", ["new", "new/deeper/out"])
def test_failed_magic_run_into_a_new_folder_leaves_nothing(tmp_path, failing_magic, out):
    with pytest.raises(RuntimeError, match="magic failed"):
        generate.build(DESIGN, tmp_path / out)
    assert sorted(p.name for p in tmp_path.iterdir()) == ["bin", "logs"]


def _unwritable(tmp_path: Path) -> Path:
    """A folder this process cannot write in: chmod stops a user but not root, so root gets a
    folder in sysfs, which refuses new entries to everyone."""
    folder = tmp_path / "locked"
    folder.mkdir()
    folder.chmod(0o555)
    try:
        (folder / "probe").mkdir()
    except PermissionError:
        return folder / "out"
    (folder / "probe").rmdir()
    folder = Path("/sys")
    with pytest.raises(OSError):
        (folder / "riosize_probe").mkdir()
    return folder / "riosize_layout_out"


@pytest.mark.parametrize("kind", ["file", "under_file", "unwritable", "design", "script_file"])
def test_bad_out_path_is_one_line_and_exit_2(tmp_path, capsys, kind):
    (tmp_path / "notes.txt").write_text("kept\n")
    design = tmp_path / "design.sized.toml"
    shutil.copy(DESIGN, design)
    out = {"file": tmp_path / "notes.txt",
           "under_file": tmp_path / "notes.txt" / "out",
           "unwritable": _unwritable(tmp_path) if kind == "unwritable" else None,
           "design": design,
           "script_file": tmp_path / "notes.txt"}[kind]
    args = ["layout", str(design), "--out", str(out)] + (["--script-only"]
                                                         if kind == "script_file" else [])
    before = digests(tmp_path)
    assert cli.main(args) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "Traceback" not in err, err
    assert err.startswith(f"riosize layout: error: --out {out}: "), err
    assert digests(tmp_path) == before
    assert not list(tmp_path.rglob("*.tmp")) and not list(tmp_path.rglob(".*"))
