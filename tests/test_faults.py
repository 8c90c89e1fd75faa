"""The committed fault patches of signoff/buffer_2stage.toml: the two design-file faults equal a
fresh run of tests/faults/make_design_faults.py on the committed design file, and every patch
applies to a copy of the project with `patch -p1 --dry-run` and says first that it is a
deliberate test bug.
"""
import re
import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = Path(__file__).parent / "faults"
DESIGN = ROOT / "design" / "buffer_2stage.sized.toml"
DESIGN_FAULTS = ("cc_halved", "m7_third")
ALL_FAULTS = DESIGN_FAULTS + ("rz_short",)


def generator():
    spec = importlib.util.spec_from_file_location("make_design_faults", FAULTS / "make_design_faults.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    """A copy of the project's tracked tree (no build/, no .git)."""
    dest = tmp_path_factory.mktemp("project") / "main"
    shutil.copytree(ROOT, dest, ignore=shutil.ignore_patterns(".git", "build", "__pycache__",
                                                              ".pytest_cache", "*.egg-info"))
    return dest


def test_generator_writes_both_design_faults():
    assert sorted(generator().patches(DESIGN.read_text())) == sorted(DESIGN_FAULTS)


@pytest.mark.parametrize("name", DESIGN_FAULTS)
def test_committed_patch_equals_a_fresh_run(name):
    fresh = generator().patches(DESIGN.read_text())[name]
    committed = (FAULTS / f"{name}.patch").read_text()
    assert committed == fresh, (f"tests/faults/{name}.patch is stale against the committed design "
                                "file: rerun python3 tests/faults/make_design_faults.py")


@pytest.mark.parametrize("name", ALL_FAULTS)
def test_patch_applies_to_a_copy(project, name):
    p = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(FAULTS / f"{name}.patch")],
                       cwd=project, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "FAILED" not in p.stdout and "offset" not in p.stdout and "fuzz" not in p.stdout, p.stdout


@pytest.mark.parametrize("name", ALL_FAULTS)
def test_patch_starts_with_deliberate_test_bug(name):
    assert (FAULTS / f"{name}.patch").read_text().startswith("Deliberate test bug")


def test_a_stale_patch_is_caught():
    # the generator run on a design with another M7 count gives another m7_third patch
    text = DESIGN.read_text()
    m7 = re.search(r"^\[M7\]\n(?:(?!\[).*\n)*?fingers = (\d+)$", text, flags=re.M)
    other = text[:m7.start(1)] + str(int(m7.group(1)) + 1) + text[m7.end(1):]
    assert other != text
    assert generator().patches(other)["m7_third"] != (FAULTS / "m7_third.patch").read_text()
