import concurrent.futures
import difflib
import json
import importlib.util
import re
import shutil
import tomllib
from pathlib import Path

import pytest
from freshsize import fresh_size

from riosize import design, size

ROOT = Path(__file__).resolve().parents[1]
GRID = sorted(p.stem for p in (ROOT / "spec" / "grid").glob("*.toml"))
LOCK = ROOT / "signoff" / "buffer_2stage.limits.toml"
MISMATCH_ROWS = ("offset_sigma", "offset_3sigma", "mc_yield")


def script(name: str):
    """signoff/grid/NAME.py as a module."""
    spec = importlib.util.spec_from_file_location(f"grid_{name}", ROOT / "signoff" / "grid" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def generator():
    return script("generate")


def load(path: Path) -> dict:
    return tomllib.loads(path.read_text())


# THE SIX SPECS
def test_the_grid_holds_the_six_specs():
    want = {(1e-12, 40e6), (2e-12, 30e6), (5e-12, 10e6), (10e-12, 13e6), (25e-12, 8e6), (5e-12, 40e6)}
    got = {(load(ROOT / "spec" / "grid" / f"{n}.toml")["cload_f"], load(ROOT / "spec" / "grid" / f"{n}.toml")["gbw_hz"])
           for n in GRID}
    assert got == want


def test_makefile_names_every_grid_spec():
    text = (ROOT / "Makefile").read_text()
    listed = re.search(r"^GRID +:= (.*)$", text, re.M).group(1).split()
    assert sorted(listed) == GRID


# THE CONFIGURATIONS
@pytest.mark.parametrize("name", GRID)
def test_committed_configurations_equal_a_fresh_run(name, tmp_path):
    root = tmp_path / "root"
    for rel in ("signoff/buffer_2stage.limits.toml", f"spec/grid/{name}.toml", f"design/grid/{name}.sized.toml"):
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / rel, root / rel)
    (root / "signoff" / "grid").mkdir()
    assert generator().main(root) == 0
    for suffix in ("limits.toml", "toml"):
        fresh = (root / "signoff" / "grid" / f"{name}.{suffix}").read_text()
        committed = (ROOT / "signoff" / "grid" / f"{name}.{suffix}").read_text()
        assert fresh == committed, f"signoff/grid/{name}.{suffix} is stale: rerun make grid-configs"


@pytest.mark.parametrize("name", GRID)
def test_limits_follow_the_lock_with_the_grid_load_and_gbw(name):
    lock, grid = load(LOCK), load(ROOT / "signoff" / "grid" / f"{name}.limits.toml")
    spec = load(ROOT / "spec" / "grid" / f"{name}.toml")
    gbw_min = spec["gbw_hz"] / 1.3
    assert [c["name"] for c in grid["corner"]] == [c["name"] for c in lock["corner"]]
    for c in grid["corner"]:
        assert c["params"]["cload"] == spec["cload_f"]
        assert c["params"]["yield_gbw_min_hz"] == pytest.approx(gbw_min)
    rows = {r["name"]: r for r in grid["spec"]}
    for row in lock["spec"]:
        if row["name"].endswith("_crossings") and row.get("samples"):
            assert row["name"] not in rows
            continue
        got = rows[row["name"]]
        if row["figure"] == "loop.gbw_hz":
            assert got["min"] == pytest.approx(gbw_min)
        elif row.get("samples"):
            assert (got["samples"], got["corners"]) == (10, ["tt"])
        else:
            assert got == row
    assert grid["kind"] == lock["kind"] and grid["kit"] == lock["kit"]


def test_a_spec_named_apart_from_its_file_is_refused(tmp_path):
    root = tmp_path / "root"
    (root / "spec" / "grid").mkdir(parents=True)
    (root / "signoff" / "grid").mkdir(parents=True)
    shutil.copy(LOCK, root / "signoff" / "buffer_2stage.limits.toml")
    text = (ROOT / "spec" / "grid" / f"{GRID[0]}.toml").read_text()
    (root / "spec" / "grid" / "other.toml").write_text(text)
    with pytest.raises(SystemExit, match=f"spec/grid/other.toml: key name: '{GRID[0]}' differs"):
        generator().main(root)
    assert list((root / "signoff" / "grid").iterdir()) == []


@pytest.mark.parametrize("edit,key", [(lambda t: re.sub(r"^cload_f = .*\n", "", t, flags=re.M), "cload_f"),
                                      (lambda t: re.sub(r"^gbw_hz = .*$", 'gbw_hz = "fast"', t, flags=re.M),
                                       "gbw_hz")])
def test_a_spec_without_its_numbers_is_refused(tmp_path, edit, key):
    root = tmp_path / "root"
    (root / "spec" / "grid").mkdir(parents=True)
    (root / "signoff" / "grid").mkdir(parents=True)
    shutil.copy(LOCK, root / "signoff" / "buffer_2stage.limits.toml")
    text = (ROOT / "spec" / "grid" / f"{GRID[0]}.toml").read_text()
    (root / "spec" / "grid" / f"{GRID[0]}.toml").write_text(edit(text))
    with pytest.raises(SystemExit, match=f"key {key}: missing or not a number"):
        generator().main(root)


# THE DESIGNS
def size_fresh(name: str, work: Path) -> tuple:
    """A fresh size of spec/grid/NAME.toml, as `make size NAME=grid/NAME` runs it."""
    unmet = f"grid/{name}" in re.search(r"^UNMET +:= (.*)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()
    text, code, err = fresh_size(work, f"spec/grid/{name}.toml", ["--write-unmet"] if unmet else [])
    return text, code, err, unmet


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    # Two at a time, as CI has two cores
    base = tmp_path_factory.mktemp("grid")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        jobs = {n: pool.submit(size_fresh, n, base / n) for n in GRID}
        return {n: job.result() for n, job in jobs.items()}


@pytest.mark.parametrize("name", GRID)
def test_fresh_size_equals_the_committed_grid_design(fresh, name):
    text, code, err, unmet = fresh[name]
    assert code == (1 if unmet else 0), err
    committed = (ROOT / "design" / "grid" / f"{name}.sized.toml").read_text()
    if text != committed:
        diff = difflib.unified_diff(committed.splitlines(), text.splitlines(), f"design/grid/{name}.sized.toml",
                                    "a fresh riosize size", n=0, lineterm="")
        pytest.fail("a fresh run differs from the committed design file:\n" + "\n".join(list(diff)[:12]))


@pytest.mark.parametrize("name", GRID)
def test_committed_mismatch_file_was_measured_on_the_committed_design(name):
    d = design.load(ROOT / "design" / "grid" / f"{name}.sized.toml")
    devices = {k: (d[k]["w"], d[k]["l"], d[k]["fingers"]) for k in design.MOS}
    digest = size.devices_sha256(devices, (d["RZ"]["l"], d["RZ"]["segments"], d["RZ"]["connect"]),
                                 (d["CC"]["w"], d["CC"]["l"], d["CC"]["units"]))
    assert load(ROOT / "design" / "grid" / f"{name}.mismatch.toml")["devices_sha256"] == digest


def test_only_the_listed_unmet_design_holds_unmet_needs():
    unmet = re.search(r"^UNMET +:= (.*)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()
    for name in GRID:
        text = (ROOT / "design" / "grid" / f"{name}.sized.toml").read_text()
        assert ("# UNMET NEEDS" in text) == (f"grid/{name}" in unmet), name


# THE GRID TABLE
def table():
    return script("table")


@pytest.mark.parametrize("figures,keys,pick,want", [
    ({"a": 1.0, "b": 2.0}, ("a", "b"), min, 1.0), ({"a": 2.0, "b": 1.0}, ("a", "b"), min, 1.0),
    ({"a": 1.0, "b": 2.0}, ("a", "b"), max, 2.0), ({"a": 2.0, "b": 1.0}, ("a", "b"), max, 2.0),
    ({"a": 3.0, "b": None}, ("a", "b"), min, 3.0)])
def test_table_worst_in_both_orders(figures, keys, pick, want):
    assert table().worst(figures, keys, pick) == want


def test_table_worst_of_no_figure_fails():
    with pytest.raises(SystemExit, match="no figure of spec.gbw"):
        table().worst({"spec.idd": 1.0}, ("spec.gbw",), min)


@pytest.mark.parametrize("body", [None, "{not json", '{"verdict": "PASS"}',
                                  '{"verdict": "PASS", "figures": {"spec.gbw": "fast"}, "checks": {}}'])
def test_table_refuses_a_missing_or_garbled_report(tmp_path, body):
    report = tmp_path / "report.json"
    if body is not None:
        report.write_text(body)
    with pytest.raises(SystemExit, match=f"{report}: cannot read the sign-off report"):
        table().read(report)


def test_table_figure_of_merit_by_hand(tmp_path, monkeypatch):
    # 10 MHz x 5 pF / 0.2 mA = 250 MHz pF / mA, from the least GBW and the greatest IDD
    mod = table()
    root = tmp_path / "root"
    (root / "spec" / "grid").mkdir(parents=True)
    (root / "doc").mkdir()
    (root / "spec" / "buffer_2stage.toml").write_text('cload_f = 5e-12\ngbw_hz = 22e6\n')
    (root / "signoff").mkdir()
    (root / "signoff" / "buffer_2stage.limits.toml").write_text(
        '[[spec]]\nname = "gbw"\nmin = 11e6\n\n[[spec]]\nname = "idd"\nmax = 400\n\n'
        '[[spec]]\nname = "gbw_crossings"\nmin = 11e6\nstretch = true\n')
    report = {"verdict": "PASS", "checks": {"spec": {"items": [{"name": "gbw", "status": "pass"}]}},
              "figures": {"opamp_2stage.area_um2": 1000.0, "spec.gbw": 12e6, "spec.gbw_crossings": 10e6,
                          "spec.idd": 150.0, "spec.idd_crossings": 200.0}}
    (root / "build" / "signoff" / "buffer_2stage").mkdir(parents=True)
    (root / "build" / "signoff" / "buffer_2stage" / "report.json").write_text(json.dumps(report))
    monkeypatch.setattr(mod, "ROOT", root)
    assert mod.main("run T") == 0
    text = (root / "doc" / "grid-table.md").read_text()
    assert "| buffer_2stage | 5 | 22 | PASS | 1000 | 200.0 | 10.00 | 250 |" in text
    assert text.startswith("<!-- generated by `python3 signoff/grid/table.py run T`")
    # 12 MHz meets 11 MHz, 10 MHz misses it on a stretch row, and 150 uA meets 400 uA
    assert "| gbw | 12.00M |" in text and "| gbw_crossings | 10.00M (missed, stretch) |" in text
    assert "| idd | 150 |" in text


@pytest.mark.parametrize("value,bound,want", [(1.0, (2.0, None, False), True), (2.0, (2.0, None, False), False),
                                              (5.0, (None, 4.0, True), True), (4.0, (None, 4.0, True), False),
                                              (None, (2.0, None, False), False)])
def test_table_missed_just_past_each_bound(value, bound, want):
    assert table().missed(value, bound) is want


# A GRID DESIGN HELD TO ITS LISTED MISSES
def expect():
    return script("expect")


def report(tmp_path, monkeypatch, failed=("idd", "idd_crossings"), not_run=(), lock="pass", body=None):
    mod = expect()
    folder = tmp_path / "build" / "signoff" / "x"
    folder.mkdir(parents=True)
    items = [{"name": n, "status": "fail" if n in failed else "pass"} for n in ("dc_gain", "idd", "idd_crossings")]
    doc = {"verdict": "FAIL", "not_run": list(not_run),
           "checks": {"lock": {"status": lock, "items": []}, "lef": {"status": "n/a", "items": []},
                      "spec": {"status": "fail" if failed else "pass", "items": items}}}
    (folder / "report.json").write_text(json.dumps(doc) if body is None else body)
    monkeypatch.setattr(mod, "ROOT", tmp_path)
    return mod


def test_expect_passes_exactly_the_listed_misses(tmp_path, monkeypatch, capsys):
    mod = report(tmp_path, monkeypatch)
    assert mod.main(["x", "spec:idd_crossings", "spec:idd"]) == 0
    assert "it is not signed off" in capsys.readouterr().out


@pytest.mark.parametrize("failed,listed,word", [
    (("idd", "idd_crossings", "dc_gain"), ["spec:idd", "spec:idd_crossings"], "failed beyond its listed misses: spec:dc_gain"),
    (("idd",), ["spec:idd", "spec:idd_crossings"], "met listed misses, so remove them from the list: spec:idd_crossings"),
    ((), ["spec:idd"], "met listed misses")])
def test_expect_fails_another_set(tmp_path, monkeypatch, capsys, failed, listed, word):
    mod = report(tmp_path, monkeypatch, failed=failed)
    assert mod.main(["x", *listed]) == 1
    assert word in capsys.readouterr().err


def test_expect_counts_a_failed_check_without_items(tmp_path, monkeypatch, capsys):
    mod = report(tmp_path, monkeypatch, lock="fail")
    assert mod.main(["x", "spec:idd", "spec:idd_crossings"]) == 1
    assert "failed beyond its listed misses: lock" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["partial", "garbled", "missing"])
def test_expect_refuses_a_partial_missing_or_garbled_report(tmp_path, monkeypatch, case):
    if case == "missing":
        mod = expect()
        monkeypatch.setattr(mod, "ROOT", tmp_path)
        match = "cannot read the sign-off report"
    elif case == "garbled":
        mod = report(tmp_path, monkeypatch, body='{"verdict": "FAIL", "checks": [')
        match = "cannot read the sign-off report"
    else:
        mod = report(tmp_path, monkeypatch, not_run=("drc",))
        match = "a partial run, which left out drc"
    with pytest.raises(SystemExit, match=match):
        mod.main(["x", "spec:idd"])


def test_makefile_lists_the_misses_of_a_pending_row():
    misses = re.search(r"^GRID_MISSES := (.*)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()
    pending = (ROOT / "signoff" / "pending").read_text()
    for miss in misses:
        name, item = miss.split(":", 1)
        row = re.search(rf"^riosize:grid-{name}-\S+ .*$", pending, re.M)
        assert row and item in row.group(0), miss


# RZ SHORTED, PLANTED BY THE DESIGN'S OWN PREDICTION
LINE = "# Least predicted PM of each fault over the five process corners: cc_halved 44.2 deg at ff, " \
       "m7_third 53.2 deg at ff, rz_short {pm} deg at ff.\n"


@pytest.mark.parametrize("pm,planted", [(51.99, True), (52.0, False), (52.01, False), (20.0, True)])
def test_rz_short_planted_only_below_the_limit_by_the_margin(pm, planted):
    g = generator()
    faults = g.fault_pm(LINE.format(pm=pm), "design/grid/x.sized.toml")
    assert faults["rz_short"] == (pm, "ff") and faults["cc_halved"] == (44.2, "ff")
    text = g.config("x", faults, 55.0)
    assert ('name = "rz_short_pm"' in text) == planted
    assert ("# rz_short_pm is not planted" in text) == (not planted)
    assert 'name = "rz_short_lvs"' in text and 'name = "finger_removed_lvs"' in text


@pytest.mark.parametrize("text", ["# no predictions here\n", LINE.replace("rz_short", "rz_open").format(pm=40),
                                  LINE.format(pm="forty")], ids=["no_line", "no_rz_short", "garbled"])
def test_a_design_without_the_fault_prediction_is_refused(text):
    with pytest.raises(SystemExit, match="design/grid/x.sized.toml: "):
        generator().fault_pm(text, "design/grid/x.sized.toml")


def test_a_missing_design_is_refused(tmp_path):
    root = tmp_path / "root"
    for rel in ("signoff/buffer_2stage.limits.toml", f"spec/grid/{GRID[0]}.toml"):
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / rel, root / rel)
    (root / "signoff" / "grid").mkdir()
    with pytest.raises(SystemExit, match=f"design/grid/{GRID[0]}.sized.toml: missing"):
        generator().main(root)
