import csv
import re
import shutil
import statistics
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from riosize import cli, mc

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "mc"
SPEC = ROOT / "spec" / "buffer_2stage.toml"
CELL = ROOT / "build" / "buffer_2stage" / "cells" / "opamp_2stage.spice"
SEED = 1


def run(capsys, monkeypatch, folder, *argv):
    monkeypatch.chdir(folder)
    code = cli.main(["mc", *argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def tt(vdd=1.5):
    return mc.conditions(mc.pick_corners("tt", mc.LIMITS), [vdd])[0]


def chunk(fixture, copies, seed_value, condition=None):
    return mc.Chunk(condition or tt(), fixture, 0, 1, copies, seed_value)


# CLOPPER-PEARSON
@pytest.mark.parametrize("samples,percent", [(500, 99.40), (598, 99.50), (30, 90.5)])
def test_yield_bound_with_no_failures(samples, percent):
    digits = 1 if samples == 30 else 2
    assert round(100 * mc.yield_lower_bound(samples, samples), digits) == percent


def test_yield_bound_just_past_598():
    assert mc.yield_lower_bound(598, 598) >= 0.995
    assert mc.yield_lower_bound(597, 597) < 0.995


def test_yield_bound_with_one_failure_meets_the_two_term_sum():
    p = mc.yield_lower_bound(29, 30)
    assert 30 * p**29 * (1 - p) + p**30 == pytest.approx(0.05, rel=1e-9)
    assert p == pytest.approx(0.8514, abs=1e-4)


def test_yield_bound_edges():
    assert mc.yield_lower_bound(0, 30) == 0.0
    assert mc.yield_lower_bound(28, 30) < mc.yield_lower_bound(29, 30) < mc.yield_lower_bound(30, 30)
    for passed, samples in ((31, 30), (-1, 30), (0, 0)):
        with pytest.raises(ValueError):
            mc.yield_lower_bound(passed, samples)


# CHI-SQUARE AND F
def test_chi_square_quantiles_meet_the_table():
    assert mc.chi2_quantile(0.975, 29) == pytest.approx(45.722, abs=1e-3)
    assert mc.chi2_quantile(0.025, 29) == pytest.approx(16.047, abs=1e-3)
    assert mc.chi2_quantile(0.95, 10) == pytest.approx(18.307, abs=1e-3)


def test_chi_square_just_past():
    assert mc.chi2_cdf(45.72, 29) < 0.975 < mc.chi2_cdf(45.73, 29)
    assert mc.chi2_cdf(16.04, 29) < 0.025 < mc.chi2_cdf(16.05, 29)


def test_sigma_interval_of_30_samples():
    low, high = mc.sigma_interval(1.0, 30)
    assert low == pytest.approx(0.7964, abs=1e-4)
    assert high == pytest.approx(1.3443, abs=1e-4)
    with pytest.raises(ValueError):
        mc.sigma_interval(1.0, 1)


def test_f_quantiles_meet_the_table():
    assert mc.f_quantile(0.975, 40, 30) == pytest.approx(2.01, abs=0.005)
    assert mc.f_quantile(0.95, 10, 10) == pytest.approx(2.98, abs=0.005)
    assert mc.f_quantile(0.975, 30, 40) == pytest.approx(1.94, abs=0.005)


# WORST CONDITION
def summary(yield_, margin):
    return {"yield": yield_, "margin_mean": margin}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_is_the_least_yield_in_both_orders(order):
    values = {"a": summary(0.9, 0.5), "b": summary(1.0, 0.1)}
    assert mc.worst({k: values[k] for k in order}) == "a"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_among_equal_yields_is_the_least_margin_in_both_orders(order):
    values = {"a": summary(1.0, 0.21), "b": summary(1.0, 0.2)}
    assert mc.worst({k: values[k] for k in order}) == "b"


def test_margin_is_the_least_over_the_bounds():
    params = tt().params
    sample = {"dc_gain_db": 66.0, "gbw_hz": 21e6, "pm_deg": 60.5}
    assert mc.margin(sample, params) == pytest.approx(0.05)


# CHUNK OUTPUT
def test_good_output_reads():
    copies = mc.read_output((CASES / "good_loop.out").read_text(), "loop", 3, "here")
    assert [c["pass"] for c in copies] == [1.0, 1.0, 1.0]
    assert copies[1]["pm_deg"] == 72.2478
    assert copies[2]["gbw_hz"] == 3.614667e7
    dc = mc.read_output((CASES / "good_dc.out").read_text(), "dc", 3, "here")
    assert dc[1]["offset_mv"] == -1.08202169


@pytest.mark.parametrize("case,fixture,message", [
    ("garbled", "loop", r"line \d+: pm_deg_1 is not a number: '7.22478OOOOOe\+01'"),
    ("missing", "loop", r"pass_2 missing from the output"),
    ("truncated", "loop", r"dc_gain_db_2 missing from the output"),
    ("twice", "loop", r"line \d+: gbw_hz_1 printed twice"),
    ("past", "loop", r"line \d+: pass_3 is past the 3 copies"),
    ("pass_half", "loop", r"pass_0 is 0.5, not 0 or 1"),
    ("meas_failed", "loop", r"meas ac gbw_hz_1 when tdb=0 fall=1 failed!"),
    ("aborted", "loop", r"Error: Transient op failed, timestep too small"),
    ("dc_nan", "dc", r"line \d+: offset_mv_1 is not a number: 'nan'"),
])
def test_bad_output_fails(case, fixture, message):
    with pytest.raises(RuntimeError) as caught:
        mc.read_output((CASES / f"{case}.out").read_text(), fixture, 3, "chunk x")
    assert "\n" not in str(caught.value)
    assert re.match(r"chunk x: " + message, str(caught.value)), str(caught.value)


def test_empty_output_fails():
    with pytest.raises(RuntimeError, match="idd_ua_0 missing from the output"):
        mc.read_output("", "dc", 3, "chunk x")


def test_missing_chunk_fails_the_tables():
    chunks = mc.plan([tt()], 3, SEED, 50)
    results = {(tt().tag, "loop", 0): mc.read_output((CASES / "good_loop.out").read_text(), "loop", 3, "x")}
    with pytest.raises(KeyError):
        mc.samples_of(results, chunks, [tt()])


# SEEDS AND PLAN
def test_seeds_are_fixed_distinct_and_in_range():
    seeds = [mc.seed(base, k) for base in range(20) for k in range(20)]
    assert len(set(seeds)) == len(seeds)
    assert all(1 <= s <= 2**31 - 1 for s in seeds)
    assert mc.seed(7, 3) == mc.seed(7, 3)


def test_plan_shares_seeds_between_fixtures_and_conditions():
    conds = mc.conditions(mc.pick_corners("tt,sf_cold", mc.LIMITS), [1.5, 1.8])
    chunks = mc.plan(conds, 120, SEED, 50)
    assert len(chunks) == 2 * 4 * 3
    for c in chunks:
        assert c.seed == mc.seed(SEED, c.index)
    assert [(c.first, c.copies) for c in chunks[:3]] == [(1, 50), (51, 50), (101, 20)]


# RUNS
@pytest.fixture(scope="module")
def first_chunks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mc")
    seed_value = mc.seed(SEED, 0)
    runs = {fixture: mc.run_chunk(chunk(fixture, 3, seed_value), folder / "first", CELL, "opamp_2stage")
            for fixture in mc.FIXTURES}
    return folder, seed_value, runs


def test_same_seed_gives_the_same_numbers(first_chunks):
    folder, seed_value, runs = first_chunks
    for fixture in mc.FIXTURES:
        again = mc.run_chunk(chunk(fixture, 3, seed_value), folder / "again", CELL, "opamp_2stage")
        assert again == runs[fixture]
    other = mc.run_chunk(chunk("dc", 3, mc.seed(SEED + 1, 0)), folder / "other", CELL, "opamp_2stage")
    assert [c["offset_mv"] for c in other] != [c["offset_mv"] for c in runs["dc"]]


def test_first_sample_by_the_bench_alone(first_chunks):
    # The loop and dc benches of `riosize benches`, each with its one DUT and the chunk's seed,
    # draw what copy 0 of the chunk drew.
    folder, seed_value, runs = first_chunks
    for fixture in mc.FIXTURES:
        text = mc.run_deck(folder / f"bench_{fixture}", mc.bench_deck(fixture, tt(), seed_value, CELL, "opamp_2stage"))
        printed = dict(re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", text, flags=re.M))
        for name in mc.FIGURES[fixture]:
            assert float(printed[name]) == pytest.approx(runs[fixture][0][name], rel=1e-7, abs=1e-7), name
    assert runs["dc"][0]["offset_mv"] != runs["dc"][1]["offset_mv"]


def test_copies_draw_as_single_decks_do(tmp_path):
    # 100 offsets from two chunks of 50 against 100 from single-DUT decks of seeds 1 to 100, as
    # signoff draws them. The ratio of the sigmas falls within the 95 % range of sqrt(F(99, 99)).
    chunked = []
    for k in range(2):
        chunked += [c["offset_mv"] for c in mc.run_chunk(
            mc.Chunk(tt(), "dc", k, 1 + 50 * k, 50, mc.seed(SEED, k)), tmp_path / "chunks", CELL, "opamp_2stage")]

    def single(seed_value):
        text = mc.run_deck(tmp_path / f"single_{seed_value}", mc.bench_deck("dc", tt(), seed_value, CELL, "opamp_2stage"))
        return float(re.search(r"^offset_mv = (\S+)", text, re.M)[1])

    with ThreadPoolExecutor(2) as pool:
        singles = list(pool.map(single, range(1, 101)))
    low, high = mc.sigma_ratio_bounds(100, 100)
    assert low <= statistics.stdev(chunked) / statistics.stdev(singles) <= high


def test_offset_sigma_against_signoff(tmp_path):
    # Both sigmas are estimates of one sigma, from 40 and 30 samples. Their ratio falls between
    # the 2.5 % and 97.5 % points of sqrt(F(39, 29)), 0.714 and 1.426, 19 times in 20.
    ours = mc.run_chunk(chunk("dc", 40, mc.seed(SEED, 0)), tmp_path / "ours", CELL, "opamp_2stage")
    sigma = statistics.stdev(c["offset_mv"] for c in ours)
    done = subprocess.run(["signoff", "sim", "signoff/buffer_2stage.toml", "dc", "--corner", "tt",
                           "--schematic", "--samples", "30", "-j", "2", "--out", str(tmp_path / "signoff")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = re.search(r"^row offset_sigma, [^:]*: ([-+\d.eE]+) mV .*sigma of 30 samples", done.stdout, re.M)
    assert found, done.stdout[-2000:]
    low, high = mc.sigma_ratio_bounds(40, 30)
    assert (round(low, 3), round(high, 3)) == (0.714, 1.426)
    assert low <= sigma / float(found[1]) <= high, (sigma, found[1])


# COMMAND
def test_command_writes_the_tables(capsys, monkeypatch, tmp_path):
    code, out, err = run(capsys, monkeypatch, ROOT, str(SPEC), "--runs", "2", "--seed", "3",
                         "--corners", "tt", "--vdd", "1.5", "--jobs", "2", "--out", str(tmp_path))
    assert code == 0, err
    assert out.count("mc: [") == 2
    with open(tmp_path / "table.csv") as f:
        rows = list(csv.DictReader(f))
    assert [(r["corner"], r["vdd_v"], r["samples"]) for r in rows] == [("tt", "1.5", "2")]
    assert float(rows[0]["yield"]) == int(rows[0]["passed"]) / 2
    assert len((tmp_path / "samples.csv").read_text().splitlines()) == 3
    assert (tmp_path / "histograms.png").read_bytes()[:4] == b"\x89PNG"
    assert "| tt | 1.5 | 27 | 2 |" in (tmp_path / "table.md").read_text()
    assert sorted(p.name for p in (tmp_path / "runs" / "tt_1.5V").iterdir()) == ["dc_1", "loop_1"]


def project(tmp_path, cell=None):
    """A project root with the spec and, if given, CELL as its cell netlist."""
    (tmp_path / "spec").mkdir()
    shutil.copy(SPEC, tmp_path / "spec")
    if cell:
        place = tmp_path / "build" / "buffer_2stage" / "cells"
        place.mkdir(parents=True)
        shutil.copy(cell, place / "opamp_2stage.spice")
    return tmp_path


def test_failed_chunk_names_its_seed_and_folder_and_keeps_the_tables(capsys, monkeypatch, tmp_path):
    root = project(tmp_path, CASES / "no_op_cell.spice")
    out = root / "build" / "buffer_2stage" / "mc"
    out.mkdir()
    (out / "table.md").write_text("earlier table\n")
    code, _, err = run(capsys, monkeypatch, root, "spec/buffer_2stage.toml", "--runs", "2",
                       "--seed", "5", "--corners", "tt", "--vdd", "1.5", "--jobs", "1")
    assert code == 1
    assert len(err.strip().splitlines()) == 1
    assert f"seed {mc.seed(5, 0)}" in err
    assert re.search(r"in \S+/runs\.new/tt_1\.5V/(loop|dc)_1: ngspice exit 1: Error", err), err
    assert (out / "table.md").read_text() == "earlier table\n"


@pytest.mark.parametrize("argv,message", [
    (["spec/none.toml", "--runs", "2", "--seed", "1"], r"spec/none.toml: cannot read the spec file"),
    (["spec/buffer_2stage.toml", "--runs", "1", "--seed", "1"], r"--runs: 1 is outside 2\.\.100000"),
    (["spec/buffer_2stage.toml", "--runs", "100001", "--seed", "1"], r"--runs: 100001 is outside"),
    (["spec/buffer_2stage.toml", "--runs", "2", "--seed", "-1"], r"--seed: -1 is outside"),
    (["spec/buffer_2stage.toml", "--runs", "2", "--seed", "1", "--chunk", "51"], r"--chunk: 51 is outside 1\.\.50"),
    (["spec/buffer_2stage.toml", "--runs", "2", "--seed", "1", "--chunk", "0"], r"--chunk: 0 is outside"),
    (["spec/buffer_2stage.toml", "--runs", "2", "--seed", "1", "--jobs", "0"], r"--jobs: 0 is outside"),
    (["spec/buffer_2stage.toml", "--runs", "2", "--seed", "1", "--corners", "tt,xx"],
     r"\S+limits.toml: key corner.name: no corner named 'xx'"),
    (["spec/buffer_2stage.toml", "--runs", "2", "--seed", "1", "--corners", "tt,tt"], r"--corners: tt given twice"),
    (["spec/buffer_2stage.toml", "--runs", "2", "--seed", "1", "--vdd", "1.7"],
     r"--vdd: 1.7 V is not one of the supplies of spec/buffer_2stage.toml \(key vdd_v"),
    (["spec/buffer_2stage.toml", "--runs", "2", "--seed", "1", "--vdd", "one"], r"--vdd: 'one' is not a number"),
    (["spec/buffer_2stage.toml", "--runs", "2", "--seed", "1", "--extracted"],
     r"build/signoff/buffer_2stage/netlists/opamp_2stage.spice: no extracted netlist"),
    (["spec/buffer_2stage.toml", "--runs", "2", "--seed", "1", "--limits", str(CASES / "garbled.limits.toml")],
     r"\S+garbled.limits.toml: garbled TOML"),
    (["spec/buffer_2stage.toml", "--runs", "2", "--seed", "1", "--corners", "tt",
      "--limits", str(CASES / "no_pm_bound.limits.toml")],
     r"\S+no_pm_bound.limits.toml: key corner.tt.params.yield_pm_min_deg: expected a number, got None"),
])
def test_bad_input_is_one_line_and_keeps_the_tables(capsys, monkeypatch, tmp_path, argv, message):
    root = project(tmp_path, CELL)
    out = root / "build" / "buffer_2stage" / "mc"
    out.mkdir(parents=True)
    (out / "table.md").write_text("earlier table\n")
    code, _, err = run(capsys, monkeypatch, root, *argv)
    assert code == 2
    assert len(err.strip().splitlines()) == 1
    assert re.match(r"riosize mc: error: " + message, err), err
    assert (out / "table.md").read_text() == "earlier table\n"
    assert not (out / "runs.new").exists()


def test_no_cell_netlist_is_bad_input(capsys, monkeypatch, tmp_path):
    root = project(tmp_path)
    code, _, err = run(capsys, monkeypatch, root, "spec/buffer_2stage.toml", "--runs", "2", "--seed", "1")
    assert code == 2
    assert "build/buffer_2stage/cells/opamp_2stage.spice: no cell netlist (run `make cells`)" in err
