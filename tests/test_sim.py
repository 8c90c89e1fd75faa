import csv
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from riosize import cli, sim
from riosize.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "sim"
SPEC = ROOT / "spec" / "buffer_2stage.toml"
LIMITS = ROOT / "signoff" / "buffer_2stage.limits.toml"
VDDS = (1.5, 1.8, 1.95)


def run(capsys, *argv):
    code = cli.main([str(a) for a in argv])
    out, err = capsys.readouterr()
    return code, out, err


def one_line(err: str) -> str:
    lines = err.strip().splitlines()
    assert len(lines) == 1, err
    return lines[0]


def read_csv(path: Path) -> list[dict]:
    with open(path, newline="") as f:
        return list(csv.DictReader(f))


@pytest.fixture(scope="module")
def built():
    # Rendered afresh, since signoff reads the decks under build/ and a bench template may have
    # changed since they were last rendered
    subprocess.run(["make", "cells", "benches"], cwd=ROOT, check=True, capture_output=True)


# THE FIFTEEN CONDITIONS
@pytest.fixture(scope="module")
def fifteen(tmp_path_factory, built):
    out = tmp_path_factory.mktemp("sim")
    here = os.getcwd()
    os.chdir(ROOT)
    try:
        code = cli.main(["sim", str(SPEC), "--jobs", "2", "--out", str(out)])
    finally:
        os.chdir(here)
    assert code == 0
    return out


def test_table_holds_every_figure_at_fifteen_conditions(fifteen):
    rows = read_csv(fifteen / "table.csv")
    assert [(r["corner"], float(r["vdd_v"])) for r in rows] == \
        [(c, v) for c in ("tt", "ss", "ff", "sf", "fs") for v in VDDS]
    for r in rows:
        for column in sim.COLUMNS:
            assert math.isfinite(float(r[column])), (r["corner"], r["vdd_v"], column)


def test_table_md_marks_the_rows_and_names_the_plots(fifteen):
    text = (fifteen / "table.md").read_text()
    assert re.search(r"^\| dc_gain \| loop\.dc_gain_db \| >= 60 dB \| 5 \| .* \| met \|$", text, re.M)
    assert re.search(r"^\| idd \| dc\.idd_ua \| <= 400 uA \| 5 \| .* \| \w+, 1\.95 V \| met \|$", text, re.M)
    assert re.search(r"^\| swing \| .* \| met \(stretch\) \|$", text, re.M)
    assert re.search(r"^\| mc_yield \| loop\.pass \| 30 mismatch samples", text, re.M)
    plots = re.findall(r"\| (bode_\S+\.png) \| (step_\S+\.png) \|", text)
    assert ("bode_tt_1.5V.png", "step_tt_1.5V.png") in plots
    for bode, step in plots:
        assert (fifteen / "plots" / bode).stat().st_size > 1000
        assert (fifteen / "plots" / step).stat().st_size > 1000


# SUPPLY STEP
def test_every_supply_reaches_vdd_and_the_input_source(fifteen):
    # An alter of the VDD source alone would leave VCM at 0.75 V at 1.8 and 1.95 V.
    for r in read_csv(fifteen / "table.csv"):
        vdd = float(r["vdd_v"])
        assert float(r["dc.supply_v"]) == pytest.approx(vdd, abs=1e-9)
        assert float(r["dc.input_v"]) == pytest.approx(vdd / 2, abs=1e-9)
        step = sim.read_trace(fifteen / r["corner"] / f"step_{vdd:g}V", sim.TRACES["step"])
        assert step["v(inp)"][0] == pytest.approx(vdd / 2, abs=1e-9)


def test_supply_steps_by_alterparam_and_reset_in_one_process(fifteen):
    deck = (fifteen / "ss" / "sim.sp").read_text()
    for bench in sim.BENCHES:
        assert deck.count(f"source {bench}.cir") == 1
    assert deck.count("alterparam vdd=1.8\nreset") == len(sim.BENCHES)
    assert deck.count("alterparam vdd=1.95\nreset") == len(sim.BENCHES)
    init = (fifteen / "ss" / ".spiceinit").read_text().splitlines()
    assert init == ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                    "set ngbehavior=hsa"]
    # the gain follows the supply, so each step was simulated afresh
    gains = [float(r["loop.dc_gain_db"]) for r in read_csv(fifteen / "table.csv") if r["corner"] == "ss"]
    assert gains[0] < gains[1] < gains[2]


# AGAINST SIGNOFF SIM
@pytest.fixture(scope="module")
def signoff_ss(tmp_path_factory, built):
    out = tmp_path_factory.mktemp("signoff") / "run"
    done = subprocess.run(["signoff", "sim", "signoff/buffer_2stage.toml", "loop", "dc", "step", "psrr",
                           "swing", "--corner", "ss", "--schematic", "--samples", "0", "-j", "2",
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for bench, text in re.findall(r"^(\w+) ss: (.*)$", done.stdout, flags=re.M):
        figures[bench] = {k: float(v) for k, v in re.findall(r"(\w+)=([-+.\deE]+)", text)}
    assert set(figures) == {"loop", "dc", "step", "psrr", "swing"}, done.stdout[-2000:] + done.stderr
    return figures


# (riosize figure, signoff bench, signoff figure): psrr prints the noise figures and swing the
# open-loop ones
SAME = [("loop.dc_gain_db", "loop", "dc_gain_db"), ("loop.pm_deg", "loop", "pm_deg"),
        ("dc.idd_ua", "dc", "idd_ua"), ("step.slew_vus", "step", "slew_vus"),
        ("psrr.psrr_1k_db", "psrr", "psrr_1k_db"), ("noise.vn_1k_nv", "psrr", "vn_1k_nv"),
        ("swing.swing_vpp", "swing", "swing_vpp"), ("openloop.a0_db", "swing", "a0_db"),
        ("openloop.ugf_hz", "swing", "ugf_hz")]


@pytest.mark.parametrize("ours,bench,theirs", SAME)
def test_ss_at_1v5_agrees_with_signoff_sim(fifteen, signoff_ss, ours, bench, theirs):
    row = next(r for r in read_csv(fifteen / "table.csv") if r["corner"] == "ss" and r["vdd_v"] == "1.5")
    mine, other = float(row[ours]), signoff_ss[bench][theirs]
    assert abs(mine / other - 1) <= 0.01, (ours, mine, other)


# WORST CONDITION
@pytest.mark.parametrize("low,high,values,worst", [
    (60, None, [("a", 61.0), ("b", 70.0)], "a"),
    (60, None, [("b", 70.0), ("a", 61.0)], "a"),
    (None, 400, [("a", 390.0), ("b", 300.0)], "a"),
    (None, 400, [("b", 300.0), ("a", 390.0)], "a"),
    (-1, 1, [("a", -0.9), ("b", 0.5)], "a"),
    (-1, 1, [("b", 0.5), ("a", -0.9)], "a"),
    (-1, 1, [("a", 0.9), ("b", -0.5)], "a"),
    (-1, 1, [("b", -0.5), ("a", 0.9)], "a"),
])
def test_worst_is_the_least_margin_in_either_order(low, high, values, worst):
    assert sim.worst(values, low, high)[0] == worst


def test_plots_go_to_each_figures_worst_in_either_order():
    rows = [{"row": {"name": "g", "figure": "loop.dc_gain_db", "min": 60}, "conditions": []}]
    for order in ((("ss", 1.5), ("ff", 1.8)), (("ff", 1.8), ("ss", 1.5))):
        table = {("ss", 1.5): {"loop.dc_gain_db": 65.0}, ("ff", 1.8): {"loop.dc_gain_db": 70.0}}
        rows[0]["conditions"] = list(order)
        chosen = sim.plot_conditions(rows, table, ("tt", 1.5))
        assert chosen == [(("tt", 1.5), []), (("ss", 1.5), ["loop.dc_gain_db"])]


@pytest.mark.parametrize("row,value,met", [
    ({"min": 60}, 60.0, True), ({"min": 60}, 59.999, False),
    ({"max": 400}, 400.0, True), ({"max": 400}, 400.001, False),
    ({"min": -1, "max": 1}, -1.001, False), ({"min": -1, "max": 1}, 1.001, False),
    ({"min": -1, "max": 1}, 0.999, True),
])
def test_row_just_past_its_limit(row, value, met):
    row = dict(row, name="r", figure="loop.dc_gain_db")
    picked = [{"name": "tt", "vdd": 1.5}]
    verdict = sim.judge([row], {("tt", 1.5): {"loop.dc_gain_db": value}}, picked, [1.5])[0]
    assert verdict["met"] is met


def test_rows_cover_only_the_conditions_they_name():
    picked = [{"name": n, "vdd": 1.5} for n in ("tt", "ss")]
    rows = {r["name"]: r for r in sim.spec_rows(LIMITS)}
    assert sim.coverage(rows["idd"], picked, list(VDDS))[0] == [("tt", 1.95), ("ss", 1.95)]
    assert sim.coverage(rows["dc_gain"], picked, list(VDDS))[0] == [("tt", 1.5), ("ss", 1.5)]
    assert len(sim.coverage(rows["gbw_supply"], picked, list(VDDS))[0]) == 4
    for name in ("offset_sigma", "gbw_temp", "gbw_bias", "gbw_crossings"):
        conditions, why = sim.coverage(rows[name], picked, list(VDDS))
        assert conditions == [] and why, name


# OUTPUT OF A RUN
def printout(vdds=(1.5, 1.8), skip=(), **changes) -> str:
    lines = ["Note: Compatibility modes selected: hs a"]
    for bench in sim.BENCHES:
        for vdd in vdds:
            lines.append(f"riosize-sim begin {bench} {vdd:g}")
            for name in sim.FIGURES[bench]:
                value = {"supply_v": vdd, "input_v": vdd / 2}.get(name, 1.25)
                if (bench, vdd, name) not in skip:
                    lines.append(f"{name} = {changes.get(f'{bench}.{name}.{vdd:g}', value)}")
            lines.append(f"riosize-sim end {bench} {vdd:g}")
    return "\n".join(lines) + "\n"


def test_printout_is_read_by_section(tmp_path):
    figures = sim.read_log(printout(), "ss", [1.5, 1.8], tmp_path)
    assert figures[1.8, "dc"]["input_v"] == 0.9
    assert figures[1.5, "loop"]["gbw_hz"] == 1.25


@pytest.mark.parametrize("text,match", [
    ("", r"corner ss at 1\.5 V \(loop\): no output from ngspice"),
    (printout(skip=[("step", 1.8, "settle_ns")]), r"corner ss at 1\.8 V \(step\): settle_ns missing"),
    (printout(**{"loop.gbw_hz.1.5": "3.4e+07x"}), r"at 1\.5 V \(loop\): gbw_hz is not a number: '3\.4e\+07x'"),
    (printout(**{"noise.vn_1k_nv.1.8": "nan"}), r"at 1\.8 V \(noise\): vn_1k_nv is not a number"),
    (printout().replace("riosize-sim end swing 1.8\n", ""), r"at 1\.8 V \(swing\): ngspice stopped inside"),
    (printout().replace("riosize-sim end psrr 1.5", "Error: no convergence in op\nriosize-sim end psrr 1.5"),
     r"at 1\.5 V \(psrr\): Error: no convergence"),
    (printout().replace("slew_vus = 1.25\nriosize-sim end step 1.5", "slew_vus = 1.25\nslew_vus = 2\n"
                        "riosize-sim end step 1.5"), r"slew_vus printed twice"),
    (printout(**{"dc.input_v.1.8": 0.75}), r"at 1\.8 V \(dc\): the supply did not step"),
    ("Error: unknown subckt: xdut\n" + printout(), r"corner ss at 1\.5 V \(deck\): Error: unknown subckt"),
])
def test_garbled_or_missing_printout_fails(tmp_path, text, match):
    with pytest.raises(RuntimeError, match=match + ".*" + re.escape(str(tmp_path / "sim.log"))):
        sim.read_log(text, "ss", [1.5, 1.8], tmp_path)


@pytest.mark.parametrize("text,match", [
    ("", "empty trace"),
    ("time v(out) v(inp)\n0 0.75 0.75\n", "fewer than two points"),
    ("time v(out)\n0 0.75\n1 0.75\n", "expected the columns"),
    ("time v(out) v(inp)\n0 0.75 0.75\n1 0.75 x\n", "line 3 is not three numbers"),
])
def test_garbled_trace_fails(tmp_path, text, match):
    path = tmp_path / "step_1.5V"
    path.write_text(text)
    with pytest.raises(RuntimeError, match=match):
        sim.read_trace(path, sim.TRACES["step"])


def test_missing_trace_fails(tmp_path):
    with pytest.raises(RuntimeError, match="cannot read the trace"):
        sim.read_trace(tmp_path / "bode_1.5V", sim.TRACES["bode"])


# FAILED RUNS
def fake_ngspice(tmp_path, monkeypatch, name):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / name, folder / "ngspice")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("REAL_NGSPICE", shutil.which("ngspice"))
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def earlier_table(out: Path) -> dict:
    out.mkdir()
    before = {name: f"earlier {name}\n" for name in ("table.csv", "table.md")}
    for name, text in before.items():
        (out / name).write_text(text)
    return before


@pytest.mark.parametrize("fake,match", [
    ("ngspice_silent", r"corner ss at 1\.5 V \(loop\): no output from ngspice; see "),
    ("ngspice_garbled", r"corner ss at 1\.5 V \(loop\): gbw_hz is not a number: '[\d.e+-]+x'; see "),
])
def test_failed_run_names_corner_supply_and_folder_and_keeps_the_table(
        tmp_path, monkeypatch, capsys, built, fake, match):
    fake_ngspice(tmp_path, monkeypatch, fake)
    monkeypatch.chdir(ROOT)
    out = tmp_path / "out"
    before = earlier_table(out)
    code, _, err = run(capsys, "sim", SPEC, "--corners", "ss", "--out", out)
    assert code == 1
    line = one_line(err)
    assert re.search(match + re.escape(str(out / "ss" / "sim.log")), line), line
    for name, text in before.items():
        assert (out / name).read_text() == text


def test_missed_binding_row_exits_1_after_writing_the_table(tmp_path, monkeypatch, capsys, built):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "out"
    code, stdout, err = run(capsys, "sim", SPEC, "--corners", "tt", "--limits", CASES / "limits_need.toml",
                            "--out", out)
    assert code == 1
    assert re.fullmatch(r"riosize sim: need not met: row dc_gain_high: missed, [\d.]+ at tt, "
                        r"1\.5 V \(>= 100 dB\)", one_line(err))
    assert "row slew_high: missed (stretch)" in stdout
    assert len(read_csv(out / "table.csv")) == 3
    assert "| dc_gain_high | loop.dc_gain_db | >= 100 dB | 1 |" in (out / "table.md").read_text()


# BAD INPUT
def test_unknown_corner_is_one_line(tmp_path, capsys):
    code, _, err = run(capsys, "sim", SPEC, "--corners", "tt,xx", "--out", tmp_path)
    assert code == 2
    assert re.search(r"key corner\.name: no corner named 'xx'", one_line(err))


def test_corner_given_twice_is_one_line(tmp_path, capsys):
    code, _, err = run(capsys, "sim", SPEC, "--corners", "tt,ss,tt", "--out", tmp_path)
    assert code == 2
    assert "--corners: tt given twice" in one_line(err)


def test_all_corners_are_the_locks_eleven():
    names = [c["name"] for c in sim.pick_corners("all", LIMITS)]
    assert names[:5] == ["tt", "ss", "ff", "sf", "fs"] and len(names) == 11
    assert sim.default_corners(LIMITS) == "tt,ss,ff,sf,fs"


def test_missing_cell_netlist_is_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    code, _, err = run(capsys, "sim", SPEC)
    assert code == 2
    assert re.search(r"build/buffer_2stage/cells/opamp_2stage\.spice: no cell netlist", one_line(err))
    assert not (tmp_path / "build" / "buffer_2stage" / "sim").exists()


def test_missing_extracted_netlist_is_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    code, _, err = run(capsys, "sim", SPEC, "--extracted")
    assert code == 2
    assert re.search(r"build/signoff/buffer_2stage/netlists/opamp_2stage\.spice: no extracted netlist.*"
                     r"nor build/extracted/opamp_2stage\.spice", one_line(err))


def test_extracted_netlist_is_the_newer_of_the_two(tmp_path):
    spec = {"name": "buffer_2stage", "cell": "opamp_2stage", "path": "s.toml"}
    places = [tmp_path / "build" / "signoff" / "buffer_2stage" / "netlists" / "opamp_2stage.spice",
              tmp_path / "build" / "extracted" / "opamp_2stage.spice"]
    for k, path in enumerate(places):
        path.parent.mkdir(parents=True)
        path.write_text(".subckt opamp_2stage VDD VSS INP INN OUT IBIAS\n.ends\n")
        os.utime(path, (1000 + k, 1000 + k))
    assert sim.netlist(spec, True, tmp_path) == places[1]
    os.utime(places[0], (2000, 2000))
    assert sim.netlist(spec, True, tmp_path) == places[0]


def test_netlist_without_the_cell_is_refused(tmp_path):
    spec = {"name": "buffer_2stage", "cell": "opamp_2stage", "path": "s.toml"}
    path = tmp_path / "build" / "buffer_2stage" / "cells" / "opamp_2stage.spice"
    path.parent.mkdir(parents=True)
    path.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(InputError, match="no .subckt opamp_2stage"):
        sim.netlist(spec, False, tmp_path)


def test_garbled_spec_is_one_line(tmp_path, capsys):
    code, _, err = run(capsys, "sim", CASES / "garbled_spec.toml", "--out", tmp_path)
    assert code == 2
    assert re.search(r"garbled_spec\.toml: garbled TOML", one_line(err))


def test_jobs_below_one_is_one_line(tmp_path, capsys):
    code, _, err = run(capsys, "sim", SPEC, "--jobs", "0", "--out", tmp_path)
    assert code == 2
    assert "--jobs: 0 is less than 1" in one_line(err)


def test_corner_without_its_parameters_is_refused(tmp_path):
    text = (CASES / "limits_need.toml").read_text().replace("cload = 5e-12, ", "")
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(InputError, match=r"key corner\.tt\.params\.cload: expected a number"):
        sim.pick_corners("tt", tmp_path / "limits.toml")


@pytest.mark.parametrize("old,new,match", [
    ('figure = "step.slew_vus"', "", r"key spec\[1\]: a row needs a name and a figure"),
    ("min = 1000", "", r"key spec\[1\]: row slew_high has neither min nor max"),
    ("min = 1000", 'min = 1000\nat = "1.95"', r"key spec\[1\]\.at: expected a table"),
    ("min = 1000", 'min = 1000\nat = {vdd = ["high"]}', r"key spec\[1\]\.at\.vdd: expected supplies"),
    ("min = 1000", 'min = 1000\ncorners = "tt"', r"key spec\[1\]\.corners: expected a list"),
])
def test_garbled_spec_row_is_refused(tmp_path, old, new, match):
    text = (CASES / "limits_need.toml").read_text()
    (tmp_path / "limits.toml").write_text(text.replace(old, new))
    with pytest.raises(InputError, match=match):
        sim.spec_rows(tmp_path / "limits.toml")
