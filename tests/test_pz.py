import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from riosize import cli, design, pz
from riosize.errors import NeedError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "pz"
REVIEW = Path(__file__).parent / "cases" / "review" / "zero_side_case1.sp"
SPEC = "spec/buffer_2stage.toml"

# tt from the committed design, as the op run of `riosize pz` reads them
GM2_TT, CC_TT = 4.072352e-3, 1.500424e-12


def run(capsys, monkeypatch, *argv):
    monkeypatch.chdir(ROOT)
    code = cli.main(["pz", *argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# .PZ OUTPUT
def test_good_output_parses():
    blocks = pz.read_output(CASES / "good.out")
    assert list(blocks) == ["0.9"]
    zeros = blocks["0.9"]
    assert len(zeros) == 12
    assert zeros[10] == 0
    assert zeros[11] == complex(6.940606e9, 0)
    assert zeros[9] == complex(-1.33418e10, 0)


@pytest.mark.parametrize("case,place", [
    ("garbled", r"line 30: zero\(10\) is not a number"),
    ("no_imaginary", r"line 32: not a \.pz zero: 'zero\(12\) = 6\.940606e\+09'"),
    ("out_of_order", r"line 31: zero\(12\) out of order at rz_gm2 = 0\.9"),
    ("twice", r"line 33: rz_gm2 = 0\.9 printed twice"),
    ("truncated", r"rz_gm2 = 0\.9: \.pz printed no zeros"),
    ("no_label", r"line 20: a zero before any rz_gm2 line"),
    ("gave_up", r"line 37: \.pz did not converge: Warning: Pole-zero iteration limit reached"),
    ("gave_up_empty", r"line 23: \.pz did not converge"),
])
def test_bad_output_fails(case, place):
    path = CASES / f"{case}.out"
    with pytest.raises(RuntimeError) as caught:
        pz.read_output(path)
    message = str(caught.value)
    assert "\n" not in message
    assert re.match(re.escape(f"{path}: ") + place, message), message


def test_missing_output_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no .pz output .the file is missing."):
        pz.read_output(tmp_path / "zeros.log")


# CLASSIFIER
@pytest.mark.parametrize("pair,compensation", [
    ([4e9, -9e9], 4e9), ([-9e9, 4e9], 4e9),
    ([-4e9, 9e9], -4e9), ([9e9, -4e9], -4e9),
])
def test_least_magnitude_in_both_orders(pair, compensation):
    chosen, other = pz.least([complex(z) for z in pair])
    assert chosen == compensation
    assert other == next(z for z in pair if z != compensation)


@pytest.mark.parametrize("pair", [[5e9, -5e9], [-5e9, 5e9]])
def test_exact_tie_goes_to_the_right_root(pair):
    assert pz.least([complex(z) for z in pair])[0] == 5e9


def test_side_of_a_root_on_the_axis():
    # a real part of exactly 0 is in neither half plane
    assert pz.side(complex(1e-300, 0)) == "right"
    assert pz.side(complex(-1e-300, 0)) == "left"
    for z in (0j, complex(-0.0, 0), complex(0, 3e9), complex(0, -3e9)):
        assert pz.side(z) == "axis"


def test_root_on_the_axis_fails_the_study():
    scale = GM2_TT / CC_TT
    # a conjugate pair on the axis does not straddle it
    with pytest.raises(NeedError, match="do not straddle the axis"):
        pz.classify([complex(0, 2 * scale), complex(0, -2 * scale)], GM2_TT, CC_TT, 200.0, "here")

    # the single root at Rz = 0 on the axis, where the right half plane is held
    result = pz.classify([complex(0, 0.9 * scale)], GM2_TT, CC_TT, 0.0, "here")
    assert result["side"] == "axis"
    row = dict(result, step="0", label="0", rz_gm2=0.0, rz_ohm=0.0, expect="right", ratios={})
    with pytest.raises(NeedError, match=r"corner tt, Rz = 0/gm2 .* lies on the imaginary axis, "
                                        "where the right half plane is expected"):
        pz.check({"corner": "tt", "rows": [row]})


def test_classify_drops_the_origin_and_the_fets_own_zeros():
    zeros = pz.read_output(CASES / "good.out")["0.9"]
    result = pz.classify(zeros, GM2_TT, CC_TT, 0.9 / GM2_TT, "good.out")
    assert (result["dropped_origin"], result["dropped_device"]) == (1, 9)
    assert result["compensation"] == complex(6.940606e9)
    assert result["other"] == complex(-1.33418e10)
    assert result["side"] == "right"


@pytest.mark.parametrize("factor,kept", [
    (pz.NEGLIGIBLE * (1 - 1e-9), False), (pz.NEGLIGIBLE, True),
    (pz.DEVICE, True), (pz.DEVICE * (1 + 1e-9), False),
])
def test_window_just_past_each_bound(factor, kept):
    scale = GM2_TT / CC_TT
    pair = [complex(2 * scale), complex(-3 * scale)]
    extra = complex(-factor * scale)
    if kept:
        with pytest.raises(RuntimeError, match="3 zeros between"):
            pz.classify(pair + [extra], GM2_TT, CC_TT, 300.0, "here")
    else:
        result = pz.classify(pair + [extra], GM2_TT, CC_TT, 300.0, "here")
        assert sorted(result["pair"], key=abs) == pair


def test_count_other_than_the_quadratics_fails():
    scale = GM2_TT / CC_TT
    with pytest.raises(RuntimeError, match="2 zeros between .* where the quadratic has 1 zero "):
        pz.classify([complex(scale), complex(-20 * scale)], GM2_TT, CC_TT, 0.0, "here")
    with pytest.raises(RuntimeError, match="1 zero between .* where the quadratic has 2 zeros "):
        pz.classify([complex(scale), 0j], GM2_TT, CC_TT, 100.0, "here")


@pytest.mark.parametrize("rz_gm2,side", [
    (0.0, "right"), (0.9, "right"), (0.9 * (1 + 1e-9), None),
    (1.1 * 1.05 * (1 - 1e-9), None), (1.1 * 1.05, "left"), (10.0, "left"),
])
def test_held_side_just_past_each_limit(rz_gm2, side):
    assert pz.expected_side(rz_gm2, 0.05) == side


def _row(step, ratios, expect="left", side="left"):
    return {"step": step, "label": "2", "rz_gm2": 2.0, "rz_ohm": 491.1, "expect": expect,
            "side": side, "compensation": complex(-2.5e9), "ratios": ratios}


@pytest.mark.parametrize("ratio,passes", [(0.81, True), (0.79, False), (1.19, True), (1.21, False)])
@pytest.mark.parametrize("key", ["compensation", "other"])
def test_quadratic_tolerance_just_past_each_limit(key, ratio, passes):
    study = {"corner": "ss", "rows": [_row("2", {"compensation": 1.0, "other": 1.0} | {key: ratio})]}
    if passes:
        pz.check(study)
    else:
        with pytest.raises(NeedError, match=rf"corner ss, Rz = 2/gm2 .*: the {key} zero of .pz is "
                                            f"{ratio:.3f} times the quadratic's, outside 20%"):
            pz.check(study)


def test_only_the_listed_steps_are_held_to_the_quadratic():
    pz.check({"corner": "tt", "rows": [_row("0.9", {"compensation": 1.5}, expect="right", side="right")]})


def test_wrong_side_names_corner_and_rz():
    with pytest.raises(NeedError, match=r"^corner ff, Rz = 2/gm2 \(491.1 Ohm\): the compensation zero "
                                        r"\(-2.5000e\+09 rad/s\) lies in the left half plane, where "
                                        "the right half plane is expected$"):
        pz.check({"corner": "ff", "rows": [_row("2", {}, expect="right")]})


# QUADRATIC
def test_quadratic_of_review_case_1():
    # the table of part 2 of the note on the side of the compensation zero
    gm2, cc, cgd = 1e-3, 1.5e-12, 0.03e-12
    for k, roots in ((0.5, (1.238e9, -3.590e10)), (0.9, (3.221e9, -7.666e9)),
                     (1.1, (-3.443e9, 5.867e9)), (2.0, (-6.541e8, 1.699e10))):
        got = pz.quadratic(gm2, cc, cgd, k / gm2)
        assert got == pytest.approx(roots, rel=1e-3)
        assert got[0] * got[1] == pytest.approx(-gm2 / (cgd * cc * k / gm2))
    assert pz.quadratic(gm2, cc, cgd, 0.0) == [pytest.approx(gm2 / (cc + cgd))]

    # equal magnitudes at the exchange
    a, b = pz.quadratic(gm2, cc, cgd, (1 + cgd / cc) / gm2)
    assert abs(a) == pytest.approx(abs(b)) and a * b < 0


# REVIEW CASE 1
def test_review_case_1_through_the_classifier(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", str(REVIEW)], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stderr
    blocks = pz.read_zeros(done.stdout + done.stderr, str(REVIEW))
    assert list(blocks) == ["0.5", "0.9", "1.1", "2"]

    gm2, cc, cgd = 1e-3, 1.5e-12, 0.03e-12
    found = {}
    for label, zeros in blocks.items():
        rz = float(label) / gm2
        result = pz.classify(zeros, gm2, cc, rz, label)
        assert (result["dropped_origin"], result["dropped_device"]) == (0, 0)
        ratios = pz.against_quadratic(result, pz.quadratic(gm2, cc, cgd, rz))
        assert all(abs(x - 1) < 1e-3 for x in ratios.values()), ratios
        found[label] = (result["side"], result["compensation"].real)
    assert found["0.9"][0] == "right" and found["0.9"][1] == pytest.approx(3.22e9, rel=2e-3)
    assert found["1.1"][0] == "left" and found["1.1"][1] == pytest.approx(-3.44e9, rel=2e-3)
    assert found["0.5"][0] == "right" and found["2"][0] == "left"


# RZ OF THE OP DECK
def test_series_rz_is_chained_in_the_op_deck(tmp_path):
    d = design.load(Path(__file__).parent / "cases" / "design" / "series_at_limit.toml")
    deck = pz._render("op.sp.j2", tmp_path / "op.sp", freq=pz.MEASURE_HZ, name="series",
                      corner="tt", head="", d=d, vdd=1.5, vout=0.75, iref=10e-6).read_text()
    rz = [ln.split()[:4] for ln in deck.splitlines() if ln.startswith("XRZ")]
    assert len(rz) == 19
    assert rz[0] == ["XRZ1", "r", "rz1", "0"] and rz[-1] == ["XRZ19", "rz18", "0", "0"]
    assert all(" mult=1 m=1" in ln for ln in deck.splitlines() if ln.startswith("XRZ"))


# COMMAND
@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    out = tmp_path_factory.mktemp("pz")
    done = subprocess.run([sys.executable, "-m", "riosize.cli", "pz", SPEC, "--corners", "tt",
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))
    return done, out


def test_committed_design_at_tt(tt):
    done, out = tt
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0].startswith("pz: tt: gm2 ") and "design Rz " in lines[0]
    assert lines[1:] == [f"pz: wrote {out / 'table.csv'}", f"pz: wrote {out / 'table.md'}"]
    assert (out / "table.md").read_text().startswith(
        f"Generated by `riosize pz {SPEC} --corners tt`; do not edit.")

    rows = list(csv.DictReader((out / "table.csv").open()))
    by_step = {r["step"]: r for r in rows}
    assert len(by_step) == len(rows) == 9
    assert [by_step[s]["side"] for s in ("0", "0.5", "0.9")] == ["right"] * 3
    for step in ("1.1 (1 + Cff/Cc)", "2", "1 + CL/Cc", "design"):
        assert by_step[step]["side"] == by_step[step]["held_side"] == "left"
    for step in ("1 + Cff/Cc", "1.1"):
        assert by_step[step]["held_side"] == ""

    # the quadratic within 20%, and Cff read from the AC current, far above @m[cgd]
    for step in pz.COMPARED:
        for key in ("pz_over_quadratic_compensation", "pz_over_quadratic_other"):
            if by_step[step][key]:
                assert abs(float(by_step[step][key]) - 1) <= pz.TOLERANCE
    assert by_step["0"]["pz_over_quadratic_other"] == ""
    # Cff from the AC current against M6's drain transcapacitance in the tables (-dQd/dVg), where
    # @m[cgd] reads about 1 fF
    cff = float(rows[0]["cff_f"])
    assert abs(cff / tables_cff() - 1) <= 0.2, (cff, tables_cff())
    assert float(by_step["design"]["rz_gm2"]) > 1.1 * (1 + cff / float(rows[0]["cc_f"]))


def tables_cff() -> float:
    """-dQd/dVg of the committed design's M6 at tt, from the tables."""
    import tempfile
    from riosize import size
    lock = size.locked()
    corners = {"tt": lock["corners"]["tt"]}
    with tempfile.TemporaryDirectory() as tmp:
        ctx = {"tables": size._tables(ROOT, corners), "rc": size.measure_rc(Path(tmp), corners), "vdd": 1.5,
               "corners": corners, "c1": 0.0, "cl": 5e-12, "ibias": 10e-6, "idd_vdd": 1.95}
    a = size.analyse(*size.drawn_of(design.load(ROOT / "design" / "buffer_2stage.sized.toml")), ctx)
    return -a["small_signal"]["tt"]["devices"]["M6"]["cdg"]


@pytest.mark.parametrize("argv,message", [
    (["--corners", "tt,nn"], r"^riosize pz: error: .*buffer_2stage.limits.toml: key corner.name: no corner named 'nn'"),
    (["--corners", "tt,tt"], r"^riosize pz: error: --corners 'tt,tt': tt given twice$"),
    (["--design", "tests/cases/design/garbled.toml"], r"^riosize pz: error: tests/cases/design/garbled.toml: "),
    (["--design", "tests/cases/pz/none.toml"], r"^riosize pz: error: tests/cases/pz/none.toml"),
    (["--out", "tests/cases/pz/good.out"], r"^riosize pz: error: tests/cases/pz/good.out: --out is a file"),
])
def test_bad_input_exits_2(capsys, monkeypatch, argv, message):
    code, out, err = run(capsys, monkeypatch, SPEC, *argv)
    assert code == 2
    assert out == ""
    assert len(err.splitlines()) == 1 and re.match(message, err), err


def test_failed_run_keeps_the_earlier_tables(capsys, monkeypatch, tmp_path, tt):
    done, good = tt
    assert done.returncode == 0, done.stderr
    out = tmp_path / "pz"
    shutil.copytree(good, out)
    before = {p.name: p.read_bytes() for p in out.glob("table.*")}
    code, _, err = run(capsys, monkeypatch, SPEC, "--design", "tests/cases/pz/m6_starved.toml",
                       "--corners", "tt", "--out", str(out))
    assert code == 1
    assert re.match(rf"^riosize pz: failed: ngspice run in {re.escape(str(out))}/runs/tt/op \(op.sp; "
                    r"output in op.log\): exit 0: meas dc vg_v .* failed", err), err
    assert {p.name: p.read_bytes() for p in out.glob("table.*")} == before


def test_planted_greatest_pick_fails_at_tt(tmp_path):
    # the bug is patched into a copy of the tree, never into the product
    copy = tmp_path / "main"
    for folder in ("src", "templates", "spec", "design", "signoff"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patch = CASES / "greatest_magnitude.patch"
    applied = subprocess.run(["patch", "-p1", "--forward", "--quiet", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    done = subprocess.run([sys.executable, "-m", "riosize.cli", "pz", SPEC, "--corners", "tt",
                           "--out", str(tmp_path / "out")], cwd=copy, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(copy / "src")))
    assert done.returncode == 1, done.stdout + done.stderr
    assert re.match(r"^riosize pz: need not met: corner tt, Rz = 0.5/gm2 \([\d.]+ Ohm\): the compensation "
                    r"zero \(-[\d.]+e\+\d+ rad/s\) lies in the left half plane, where the right half "
                    r"plane is expected$", done.stderr), done.stderr
    assert not (tmp_path / "out" / "table.md").exists()
