import concurrent.futures
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest
from freshsize import fresh_size

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "size"
SWEEP = sorted(p.stem.removeprefix("sweep_") for p in CASES.glob("sweep_*.toml"))
DEFAULT = ROOT / "spec" / "buffer_2stage.toml"
OWN_KEYS = {"name", "gbw_hz", "cload_f", "cc_f", "cc_over_cl", "rz_rule", "zero_over_p2", "rz_gm2"}
REFUSAL = "riosize size: need not met: "
SCRIPT = ROOT / "benchmarks" / "sweep_signoff.sh"
SIZED = "sized"

# EXPECTED OUTCOMES
# Sized, or refused on the need that the refusal must name. A refusal is expected where the
# nearest miss (--write-unmet) failed its sign-off in the copy (runs W1 to W3, doc/study/sweep.md).
EXPECTED = {
    "cl2p_8mhz": SIZED,
    "cl2p_20mhz": SIZED,
    "cl3p_30mhz": SIZED,
    "cl4p_12mhz": SIZED,
    "cl5p_20mhz": SIZED,
    "cl6p_25mhz": SIZED,
    "cl8p_10mhz": SIZED,
    "cl10p_8mhz": SIZED,
    "cl12p_16mhz": "IDD at",
    "cl15p_10mhz": SIZED,
    "cl20p_8mhz": SIZED,
    "cl20p_12mhz": "IDD at",
}

# LISTED MISSES
# Rows riosize:sweep-NAME of signoff/pending with their figures, kept as strict expected
# failures. Runs W1 to W3 left none.
MISSES = {}


def case(name: str) -> Path:
    return CASES / f"sweep_{name}.toml"


def outcome(name: str):
    marks = [pytest.mark.xfail(strict=True, reason=f"listed miss riosize:sweep-{name}: {MISSES[name]}")] \
        if name in MISSES else []
    return pytest.param(name, marks=marks, id=name)


# THE SPECS
def test_every_spec_has_an_expected_outcome():
    assert sorted(EXPECTED) == SWEEP
    assert set(MISSES) <= set(EXPECTED)
    assert len(SWEEP) >= 10


@pytest.mark.parametrize("name", SWEEP)
def test_spec_differs_from_the_default_only_in_its_own_keys(name):
    doc = tomllib.loads(case(name).read_text())
    default = tomllib.loads(DEFAULT.read_text())
    assert doc["name"] == name
    assert "c1_f" not in doc
    for key in set(doc) | set(default):
        if key not in OWN_KEYS and key != "c1_f":
            assert doc.get(key) == default.get(key), key


def test_the_sweep_holds_both_cc_rules_and_both_zero_rules():
    docs = [tomllib.loads(case(name).read_text()) for name in SWEEP]
    assert any("cc_f" in d for d in docs) and any(d.get("cc_over_cl") == 0.3 for d in docs)
    assert any(d["rz_rule"] == "on_p2" and "zero_over_p2" in d for d in docs)
    assert any(d["rz_rule"] == "lhp" and "rz_gm2" in d for d in docs)


# SIZING, AS A USER RUNS IT
def size_in(work: Path, source: Path | None, text: str | None = None) -> tuple:
    """`riosize size` of a spec placed at WORK/spec.toml (a copy of SOURCE, or TEXT), in a folder
    laid out as tests/freshsize.py lays it out. No file means no spec at all."""
    work.mkdir(parents=True)
    if source is not None:
        shutil.copy(source, work / "spec.toml")
    elif text is not None:
        (work / "spec.toml").write_text(text)
    return fresh_size(work, "spec.toml", [])


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    # Two at a time, as CI has two cores. One thread a run for the tables and ngspice.
    base = tmp_path_factory.mktemp("sweep")
    with pytest.MonkeyPatch.context() as env:
        env.setenv("OMP_NUM_THREADS", "1")
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            jobs = {n: pool.submit(size_in, base / n, case(n)) for n in SWEEP}
            return {n: job.result() for n, job in jobs.items()}


def header(text: str) -> str:
    lines = text.splitlines()
    end = next((i for i, line in enumerate(lines) if not line.startswith("#")), len(lines))
    return "\n".join(lines[:end])


@pytest.mark.parametrize("name", [outcome(n) for n in SWEEP])
def test_sweep_outcome(sized, name):
    text, code, err = sized[name]
    want = EXPECTED[name]
    if want == SIZED:
        assert code == 0, err
        head = header(text)
        assert "# UNMET NEEDS" not in head
        block = head[head.index("# CONFIRMED BY SIMULATION"):]
        assert re.search(r"^#   \w+ +\d", block, re.M), block
    else:
        assert code == 1, err
        assert text == ""
        lines = err.splitlines()
        assert len(lines) == 1 and lines[0].startswith(REFUSAL), err
        assert want in lines[0], lines[0]


# BAD INPUT
def test_a_missing_spec_exits_2_naming_it(tmp_path):
    text, code, err = size_in(tmp_path / "work", None)
    assert (code, text) == (2, "")
    lines = err.splitlines()
    assert len(lines) == 1 and "spec.toml" in lines[0] and lines[0].startswith("riosize size: error: "), err


def test_a_garbled_spec_exits_2_naming_it(tmp_path):
    good = case(SWEEP[0]).read_text()
    garbled = good.replace("cload_f = ", "cload_f == ", 1)
    assert garbled != good
    text, code, err = size_in(tmp_path / "work", None, garbled)
    assert (code, text) == (2, "")
    lines = err.splitlines()
    assert len(lines) == 1 and "spec.toml" in lines[0] and lines[0].startswith("riosize size: error: "), err


# THE SIGN-OFF SCRIPT
def script(*args) -> subprocess.CompletedProcess:
    return subprocess.run(["bash", str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_script_refuses_a_wrong_call():
    p = script(ROOT)
    assert p.returncode == 2 and p.stderr.startswith("usage: benchmarks/sweep_signoff.sh")


def test_script_refuses_a_missing_project(tmp_path):
    p = script(tmp_path / "none", tmp_path / "scratch")
    assert p.returncode == 2 and "is not a project clone" in p.stderr
    assert not (tmp_path / "scratch").exists()


def test_script_refuses_a_scratch_in_use(tmp_path):
    (tmp_path / "scratch" / "main").mkdir(parents=True)
    p = script(ROOT, tmp_path / "scratch")
    assert p.returncode == 2 and "already holds main or shared" in p.stderr
    assert list((tmp_path / "scratch").iterdir()) == [tmp_path / "scratch" / "main"]


def test_script_refuses_a_project_without_tables(tmp_path):
    (tmp_path / "project" / ".git").mkdir(parents=True)
    p = script(tmp_path / "project", tmp_path / "scratch")
    assert p.returncode == 2 and "build/lut missing" in p.stderr
