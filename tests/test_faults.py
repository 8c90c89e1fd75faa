import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from riosize import design
from riosize.layout.draw import um
from riosize.layout.plan import plan

ROOT = Path(__file__).resolve().parents[1]
FAULTS = Path(__file__).parent / "faults"
DESIGN = ROOT / "design" / "buffer_2stage.sized.toml"
DESIGN_FAULTS = ("cc_halved", "m7_third")
ALL_FAULTS = DESIGN_FAULTS + ("rz_short", "finger_removed")


def generator():
    spec = importlib.util.spec_from_file_location("make_design_faults",
                                                  FAULTS / "make_design_faults.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def copy_project(dest: Path) -> Path:
    shutil.copytree(ROOT, dest, ignore=shutil.ignore_patterns(".git", "build", "__pycache__",
                                                              ".pytest_cache", "*.egg-info"))
    return dest


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    return copy_project(tmp_path_factory.mktemp("project") / "main")


# DESIGN-FILE FAULTS
def test_generator_writes_both_design_faults():
    assert sorted(generator().patches(DESIGN.read_text())) == sorted(DESIGN_FAULTS)


@pytest.mark.parametrize("name", DESIGN_FAULTS)
def test_committed_patch_equals_a_fresh_run(name):
    fresh = generator().patches(DESIGN.read_text())[name]
    committed = (FAULTS / f"{name}.patch").read_text()
    assert committed == fresh, (f"tests/faults/{name}.patch is stale against the committed design "
                                "file: rerun python3 tests/faults/make_design_faults.py")


def test_a_stale_patch_is_caught():
    # another M7 count gives another m7_third patch
    text = DESIGN.read_text()
    m7 = re.search(r"^\[M7\]\n(?:(?!\[).*\n)*?fingers = (\d+)$", text, flags=re.M)
    other = text[:m7.start(1)] + str(int(m7.group(1)) + 1) + text[m7.end(1):]
    assert other != text
    assert generator().patches(other)["m7_third"] != (FAULTS / "m7_third.patch").read_text()


# EVERY PATCH
def dry_run(project: Path, patch: Path) -> subprocess.CompletedProcess:
    return subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=project,
                          capture_output=True, text=True)


def applies(p: subprocess.CompletedProcess) -> bool:
    # An offset only means that lines above the hunk moved, and signoff applies such a patch
    # just the same. Fuzz means that context lines no longer match.
    return p.returncode == 0 and "FAILED" not in p.stdout and "fuzz" not in p.stdout


@pytest.mark.parametrize("name", ALL_FAULTS)
def test_patch_applies_to_a_copy(project, name):
    p = dry_run(project, FAULTS / f"{name}.patch")
    assert applies(p), p.stdout + p.stderr


@pytest.mark.parametrize("name", ALL_FAULTS)
def test_patch_starts_with_deliberate_test_bug(name):
    assert (FAULTS / f"{name}.patch").read_text().startswith("Deliberate test bug")


def test_patch_with_offset_applies_and_with_fuzz_or_conflict_does_not(project, tmp_path):
    patch = (FAULTS / "rz_short.patch").read_text()
    start = int(re.search(r"^@@ -(\d+),", patch, flags=re.M).group(1))
    cases = {
        "moved": patch.replace(f"@@ -{start},", f"@@ -{start + 7},"),
        "fuzzed": patch.replace("\n         for x in xs:\n", "\n         for x in other:\n"),
        "conflict": patch.replace("\n \n", "\n no such line\n"),
    }
    for name, text in cases.items():
        assert text != patch, name
        (tmp_path / f"{name}.patch").write_text(text)
    p = dry_run(project, tmp_path / "moved.patch")
    assert "offset" in p.stdout and applies(p), p.stdout
    p = dry_run(project, tmp_path / "fuzzed.patch")
    assert "fuzz" in p.stdout and not applies(p), p.stdout
    p = dry_run(project, tmp_path / "conflict.patch")
    assert "FAILED" in p.stdout and not applies(p), p.stdout


def test_garbled_patch_does_not_apply(project, tmp_path):
    garbled = tmp_path / "garbled.patch"
    garbled.write_text((FAULTS / "rz_short.patch").read_text().replace("@@ -", "@@ x", 1))
    assert not applies(dry_run(project, garbled))
    assert not applies(dry_run(project, tmp_path / "missing.patch"))


# RZ SHORT
def test_rz_short_adds_one_met1_strap_from_x1_end_to_nz_end(tmp_path):
    copy = copy_project(tmp_path / "main")
    p = subprocess.run(["patch", "-p1", "-i", str(FAULTS / "rz_short.patch")], cwd=copy,
                       capture_output=True, text=True)
    assert applies(p), p.stdout + p.stderr
    scripts = []
    for root in (ROOT, copy):
        out = tmp_path / f"script_{len(scripts)}"
        p = subprocess.run([sys.executable, "-m", "riosize.cli", "layout",
                            "design/buffer_2stage.sized.toml", "--out", str(out), "--script-only"],
                           cwd=root, env={**os.environ, "PYTHONPATH": str(root / "src")},
                           capture_output=True, text=True)
        assert p.returncode == 0, p.stderr
        scripts.append((out / "opamp_2stage.tcl").read_text().splitlines())
    product, faulty = scripts
    added = list(faulty)
    for line in product:
        added.remove(line)
    rz = plan(design.load(DESIGN)).rz
    assert added == [f"    rect m1 {um(rz.x - 200)} {um(rz.y_nz)} {um(rz.x + 200)} {um(rz.y_x1)}"]


# FINGER REMOVED
PLANNED_ROWS = """
import json, sys
from riosize import design
from riosize.layout.plan import plan
floorplan = plan(design.load(sys.argv[1]))
print(json.dumps([[dict(name=s.name, devs=s.devs, gates=s.gates, regions=s.regions, tie=s.tie,
                        fingers=[s.finger_x(k) for k in range(s.nf)],
                        region_xs=[s.region_x(j) for j in range(s.nf + 1)],
                        diffusion_top=s.ydb + s.w, gate_y=s.gate_y)
                   for s in row.segs]
                  for column in floorplan.columns for block in column.blocks
                  for row in block.rows]))
"""


def patched_copy(tmp_path: Path, name: str) -> Path:
    copy = copy_project(tmp_path / "main")
    p = subprocess.run(["patch", "-p1", "-i", str(FAULTS / f"{name}.patch")], cwd=copy,
                       capture_output=True, text=True)
    assert applies(p), p.stdout + p.stderr
    return copy


def planned_rows(root: Path) -> list:
    p = subprocess.run([sys.executable, "-c", PLANNED_ROWS, "design/buffer_2stage.sized.toml"],
                       cwd=root, env={**os.environ, "PYTHONPATH": str(root / "src")},
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return json.loads(p.stdout)


def layout_script(root: Path, out: Path) -> list[str]:
    p = subprocess.run([sys.executable, "-m", "riosize.cli", "layout",
                        "design/buffer_2stage.sized.toml", "--out", str(out), "--script-only"],
                       cwd=root, env={**os.environ, "PYTHONPATH": str(root / "src")},
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return (out / "opamp_2stage.tcl").read_text().splitlines()


def count(rows: list, dev: str) -> int:
    return sum(s["devs"].count(dev) for row in rows for s in row)


def test_finger_removed_moves_one_m2_finger_into_its_rows_right_dummy(tmp_path):
    product = planned_rows(ROOT)
    faulty = planned_rows(patched_copy(tmp_path, "finger_removed"))
    assert [len(row) for row in faulty] == [len(row) for row in product]
    assert count(faulty, "M2") == count(product, "M2") - 1
    assert count(faulty, "M1") == count(product, "M1")
    assert count(faulty, "dummy") == count(product, "dummy") + 1

    changed = [(a, b) for ra, rb in zip(product, faulty) for a, b in zip(ra, rb) if a != b]
    assert len(changed) == 2, changed
    (pair, pair_faulty), (dummy, dummy_faulty) = changed

    # last finger off the pair, every other finger in place
    assert pair["devs"][-1] == "M2"
    assert pair_faulty["devs"] == pair["devs"][:-1]
    assert pair_faulty["gates"] == pair["gates"][:-1]
    assert pair_faulty["regions"] == pair["regions"][:-1]
    assert pair_faulty["fingers"] == pair["fingers"][:-1]

    # a second dummy finger on VSS, beside the old one, which stays in place
    assert dummy["tie"] == dummy_faulty["tie"] == "right"
    assert dummy_faulty["devs"] == ["dummy"] * 2
    assert dummy_faulty["gates"] == ["VSS"] * 2
    assert dummy_faulty["regions"] == ["VSS"] * 3
    assert dummy_faulty["fingers"][1:] == dummy["fingers"]
    assert pair["fingers"][-1] < dummy_faulty["fingers"][0] < dummy["fingers"][0]


def test_finger_removed_changes_only_its_rows_devices_and_first_metal(tmp_path):
    copy = patched_copy(tmp_path, "finger_removed")
    product = layout_script(ROOT, tmp_path / "product")
    faulty = layout_script(copy, tmp_path / "faulty")
    removed, added = list(product), list(faulty)
    for line in product:
        if line in added:
            added.remove(line)
            removed.remove(line)

    devices = [ln.split() for ln in removed + added if ln.lstrip().startswith("device ")]
    nf = {(words[1], words[words.index("nf") + 1]) for words in devices}
    pair, dummy = sorted({name for name, _ in nf})
    assert dummy.endswith("_dummyR")
    f1 = design.load(ROOT / "design" / "buffer_2stage.sized.toml")["M1"]["fingers"]
    assert nf == {(pair, str(f1)), (pair, str(f1 - 1)), (dummy, "1"), (dummy, "2")}

    # the device comments list the runs and change with them
    shapes = [ln.split()[1] for ln in removed + added
              if not ln.lstrip().startswith(("device ", "# "))]
    assert set(shapes) <= {"m1", "via1"}, shapes

    # a met1 stripe from each of the dummy's three regions up to its gate bar
    (segment,) = [s for row in planned_rows(copy) for s in row if s["name"] == dummy]
    y0, y1 = um(segment["diffusion_top"] - 100), um(segment["gate_y"])
    for x in segment["region_xs"]:
        assert f"    rect m1 {um(x - 115)} {y0} {um(x + 115)} {y1}" in faulty, x
