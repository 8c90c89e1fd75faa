import importlib.util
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
ALL_FAULTS = DESIGN_FAULTS + ("rz_short",)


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
