"""`riosize hand`: the five steps of "Two-stage op-amp and folded cascode: pole positions before
and after compensation", section 4.2, part 2, held against the reference's worked case, hand
calculations, and a case just past each limit.

The case files in tests/cases/hand/ are spec/buffer_2stage.toml of this step with the change
named in each file's first line.
"""
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from riosize import hand, spec

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "hand"
SPEC_CASES = Path(__file__).parent / "cases" / "spec"
COMMITTED = ROOT / "spec" / "buffer_2stage.toml"


def riosize_hand(*args, cwd=None):
    return subprocess.run([sys.executable, "-m", "riosize.cli", "hand", *map(str, args)],
                          capture_output=True, text=True, cwd=cwd)


def flow(name):
    path = COMMITTED if name == "committed" else CASES / f"{name}.toml"
    return hand.flow(spec.load(path))


def sig4(x):
    return float(f"{x:.4g}")


# ---------------------------------------------------------------- the reference's worked case
def test_doc_example_to_four_figures():
    # GBW 100 MHz, Cc 2 pF, CL 5 pF: gm1 = 2 pi 100e6 2e-12 = 1.2566e-3 S;
    # gm2 = 2 pi 5e-12 (2.5 x 100e6) = 7.8540e-3 S
    fig, _ = hand.doc_example()
    assert sig4(fig["gm1_s"]) == 1.257e-3
    assert sig4(fig["gm2_ref_s"]) == 7.854e-3


def test_doc_example_cli_prints_both_and_writes_nothing(tmp_path):
    p = riosize_hand("--doc-example", cwd=tmp_path)
    assert p.returncode == 0, p.stderr
    assert "1.257 mS" in p.stdout and "(the reference: 1.26 mS)" in p.stdout
    assert "7.854 mS" in p.stdout and "(the reference: about 7.9 mS)" in p.stdout
    assert list(tmp_path.iterdir()) == []


def test_doc_example_takes_no_spec(tmp_path):
    p = riosize_hand(COMMITTED, "--doc-example", cwd=tmp_path)
    assert p.returncode == 2
    assert list(tmp_path.iterdir()) == []


def test_no_spec_is_bad_input():
    p = riosize_hand()
    assert p.returncode == 2 and "give a spec file" in p.stderr


def test_help():
    p = riosize_hand("--help")
    assert p.returncode == 0 and "--doc-example" in p.stdout


# ---------------------------------------------------------------- step 4: Cc >= 0.3 CL
def test_cc_just_under_floor_fails_and_writes_nothing(tmp_path):
    out = tmp_path / "hand.json"
    p = riosize_hand(CASES / "cc_under_floor.toml", "--out", out)
    assert p.returncode == 1, p.stderr
    assert "step 4: Cc = 1.495 pF is below 0.3 CL = 1.500 pF" in p.stderr
    assert len(p.stderr.strip().splitlines()) == 1
    assert list(tmp_path.iterdir()) == []


def test_cc_just_over_floor_passes(tmp_path):
    out = tmp_path / "hand.json"
    p = riosize_hand(CASES / "cc_over_floor.toml", "--out", out)
    assert p.returncode == 0, p.stderr
    assert json.loads(out.read_text())["cc_floor_met"] is True


def test_cc_at_floor_by_ratio_passes():
    # the committed spec: cc_over_cl = 0.3 exactly (0.3 x 5e-12 rounds to 1.4999999999999999e-12)
    assert flow("committed")["cc_floor_met"] is True


# ---------------------------------------------------------------- step 2: p2 >= 2.5 GBW
@pytest.mark.parametrize("case", ["p2_under_infinite", "p2_under_lhp"])
def test_p2_just_under_rule_fails_without_on_p2(tmp_path, case):
    out = tmp_path / "hand.json"
    p = riosize_hand(CASES / f"{case}.toml", "--out", out)
    assert p.returncode == 1, p.stderr
    assert "step 2: p2 = 64.74 MHz (p2_over_gbw 2.49) is below 2.5 GBW = 65.00 MHz" in p.stderr
    assert list(tmp_path.iterdir()) == []


def test_p2_just_over_rule_passes(tmp_path):
    out = tmp_path / "hand.json"
    p = riosize_hand(CASES / "p2_over_infinite.toml", "--out", out)
    assert p.returncode == 0, p.stderr
    r = json.loads(out.read_text())
    assert r["p2_rule_met"] is True and r["rz_rule"] == "infinite"
    assert r["p2_hz"] == pytest.approx(2.51 * 26e6, rel=1e-12)


def test_p2_under_rule_allowed_with_on_p2(tmp_path):
    out = tmp_path / "hand.json"
    p = riosize_hand(CASES / "p2_under_on_p2.toml", "--out", out)
    assert p.returncode == 0, p.stderr
    assert "below the reference's rule, allowed by the rule on_p2" in p.stdout
    assert json.loads(out.read_text())["p2_rule_met"] is False


# ---------------------------------------------------------------- worst corners, both orders
def test_needs_follow_cc_ss_larger_than_ff():
    r = flow("scale_ss_large")          # ss 1.2, ff 0.9, the rest 1.0
    cc = 1.5e-12
    assert (r["gm1_corner"], r["gm2_corner"]) == ("ss", "ff")
    assert r["gm1_s"] == pytest.approx(2 * math.pi * 26e6 * cc * 1.2, rel=1e-12)
    assert r["gm2_s"] == pytest.approx(hand.gm2_for_p2(52e6, cc * 0.9, 0.45e-12, 5e-12), rel=1e-12)
    assert r["gm2_s"] > max(r["gm2_by_corner_s"][c] for c in ("tt", "ss", "sf", "fs"))
    # the smallest Cc also gives the least PM (GBW up, p2 down, the left zero higher)
    assert r["design_point"]["pm_p3_worst_corner"] == "ff"
    assert r["faults"]["rz_short"]["pm_worst_corner"] == "ff"


def test_needs_follow_cc_ff_larger_than_ss():
    r = flow("scale_ff_large")          # ss 0.9, ff 1.2: the named corners swap
    cc = 1.5e-12
    assert (r["gm1_corner"], r["gm2_corner"]) == ("ff", "ss")
    assert r["gm1_s"] == pytest.approx(2 * math.pi * 26e6 * cc * 1.2, rel=1e-12)
    assert r["gm2_s"] == pytest.approx(hand.gm2_for_p2(52e6, cc * 0.9, 0.45e-12, 5e-12), rel=1e-12)
    assert r["design_point"]["pm_p3_worst_corner"] == "ss"
    assert r["faults"]["rz_short"]["pm_worst_corner"] == "ss"


def test_nominal_gm1_is_printed_beside_the_need():
    r = flow("committed")
    assert r["gm1_nominal_s"] == pytest.approx(2 * math.pi * 22e6 * 1.5e-12, rel=1e-12)
    assert r["gm1_s"] == pytest.approx(r["gm1_nominal_s"] * 1.123, rel=1e-12)


# ---------------------------------------------------------------- step 3: the sense of Rz
GM2, CC = 1e-3, 1.5e-12


def test_zero_right_below_one_over_gm2():
    # s = 1 / (Cc (1/gm2 - Rz)) = 1 / (1.5e-12 x 100) = +6.667e9 rad/s = 1.061 GHz
    side, f = hand.zero_side(0.9 / GM2, GM2, CC)
    assert side == "right"
    assert f == pytest.approx(1 / (2 * math.pi * 1.5e-12 * 100), rel=1e-9)


def test_zero_left_above_one_over_gm2():
    side, f = hand.zero_side(1.1 / GM2, GM2, CC)
    assert side == "left"
    assert f == pytest.approx(1 / (2 * math.pi * 1.5e-12 * 100), rel=1e-9)


def test_zero_at_infinity_at_one_over_gm2():
    assert hand.zero_side(1 / GM2, GM2, CC) == ("infinity", math.inf)
    g = 2.335053419629364e-3          # a gm2 whose inverse is not exact in binary
    assert hand.zero_side(1 / g, g, CC)[0] == "infinity"


def test_rz_values_of_step_3():
    r = flow("committed")
    g, cc, c1, cl = r["gm2_s"], 1.5e-12, 0.45e-12, 5e-12
    assert r["rz_inf_ohm"] == pytest.approx(1 / g, rel=1e-12)
    assert r["rz_lhp_ohm"] is None
    assert r["rz_on_p2_ohm"] == pytest.approx((1 + cl / cc + c1 / cc + c1 * cl / cc ** 2) / g,
                                              rel=1e-12)
    assert r["zero_rhp_hz"] == pytest.approx(g / (2 * math.pi * cc), rel=1e-12)
    # the committed spec puts the zero at zero_over_p2 = 0.5 of p2: Rz - 1/gm2 doubles
    assert r["zero_over_p2"] == 0.5
    assert r["rz_ohm"] == pytest.approx(1 / g + (r["rz_on_p2_ohm"] - 1 / g) / 0.5, rel=1e-12)
    d = r["design_point"]
    assert d["zero_side"] == "left"
    assert d["zero_hz"] == pytest.approx(0.5 * d["p2_hz"], rel=1e-9)
    assert d["pm_deg"] > 90.0          # a zero below p2 leads more than p2 lags, in this model


def test_zero_on_p2_by_default(tmp_path):
    # the committed spec without zero_over_p2: the zero 1/(Cc (Rz - 1/gm2)) on p2, left of the axis
    text = COMMITTED.read_text()
    path = tmp_path / "on_p2.toml"
    path.write_text("\n".join(ln for ln in text.splitlines() if not ln.startswith("zero_over_p2")) + "\n")
    r = hand.flow(spec.load(path))
    assert r["zero_over_p2"] == 1.0 and r["rz_ohm"] == pytest.approx(r["rz_on_p2_ohm"], rel=1e-12)
    d = r["design_point"]
    assert d["zero_side"] == "left"
    assert d["zero_hz"] == pytest.approx(d["p2_hz"], rel=1e-9)
    assert d["pm_deg"] == pytest.approx(90.0, abs=1e-6)
    assert d["pm_p3_deg"] < 90.0


def test_lhp_rule_rz():
    r = flow("lhp")                     # rz_gm2 = 4
    assert r["rz_ohm"] == r["rz_lhp_ohm"] == pytest.approx(4 / r["gm2_s"], rel=1e-12)
    assert r["zero_side"] == "left"
    assert r["zero_hz"] == pytest.approx(r["gm2_s"] / (2 * math.pi * 1.5e-12 * 3), rel=1e-9)


def test_reference_wording_printed_beside_correct_sense(tmp_path):
    p = riosize_hand(COMMITTED, "--out", tmp_path / "hand.json")
    assert p.returncode == 0, p.stderr
    assert "slightly less than 1/gm2" in p.stdout
    assert "the reference's error" in p.stdout
    assert "left half plane for Rz > 1/gm2" in p.stdout


# ---------------------------------------------------------------- step 5: predicted PM
def test_pm_against_hand_calculation():
    # tests/cases/hand/pm_case.toml: GBW 10 MHz, Cc 2 pF, CL 5 pF, C1 0, p2 = 2.5 GBW, all
    # cap_scale 1. gm1 = 2 pi 10e6 2e-12 = 125.66 uS, so GBW = gm1/(2 pi Cc) = 10 MHz;
    # gm2 = 2 pi 25e6 5e-12 = 785.4 uS, p2 = gm2/(2 pi CL) = 25 MHz (C1 = 0).
    # With x = fc / GBW, p2 = 2.5 GBW.
    #
    # Rz shorted: the zero at +gm2/(2 pi Cc) = 785.4e-6 / (2 pi 2e-12) = 62.5 MHz = 6.25 GBW.
    # |T|^2 = (1/x^2) (1 + x^2/6.25^2) / (1 + x^2/2.5^2) = 1; with X = x^2:
    #   X^2/6.25 + X (1 - 1/39.0625) - 1 = 0, i.e. 0.16 X^2 + 0.9744 X - 1 = 0
    #   X = (-0.9744 + sqrt(0.94946 + 0.64)) / 0.32 = (-0.9744 + 1.26074) / 0.32 = 0.89480
    #   x = 0.94594
    # PM = 90 - atan(0.94594/2.5) - atan(0.94594/6.25) = 90 - 20.725 - 8.606 = 60.67 deg.
    # (The same model run with p2 doubled gives 69.7 deg, p2 halved 48.5, the zero doubled
    # 65.1, halved 51.3, its sign swapped 77.9: each further off than the 0.5 deg allowed.)
    #
    # The design point, rz_rule "infinite" (Rz = 1/gm2, the zero at infinity):
    #   X^2/6.25 + X - 1 = 0: X = (-1 + sqrt(1.64)) / 0.32 = 0.87695, x = 0.93646
    #   PM = 90 - atan(0.93646/2.5) = 90 - 20.535 = 69.46 deg.
    r = flow("pm_case")
    assert r["gm1_s"] == pytest.approx(125.66e-6, rel=1e-4)
    assert r["gm2_s"] == pytest.approx(785.40e-6, rel=1e-4)
    f = r["faults"]["rz_short"]
    assert (f["zero_side"], f["zero_hz"]) == ("right", pytest.approx(62.5e6, rel=1e-9))
    assert f["ugf_hz"] == pytest.approx(9.4594e6, rel=1e-4)
    assert f["pm_deg"] == pytest.approx(60.67, abs=0.5)
    d = r["design_point"]
    assert d["zero_side"] == "infinity"
    assert d["pm_deg"] == pytest.approx(69.46, abs=0.5)
    assert r["pm_deg"] == d["pm_deg"]


def test_pm_left_zero_adds_phase():
    # the same poles with the zero mirrored to the left: 90 - 20.73 + 8.61 at the same fc
    fc = hand.crossing(10e6, 25e6, "left", 62.5e6)
    assert fc == pytest.approx(9.4594e6, rel=1e-4)
    assert hand.phase_margin(fc, 25e6, "left", 62.5e6) == pytest.approx(77.88, abs=0.05)


def test_faults_of_the_request():
    r = flow("committed")
    d, fl = r["design_point"], r["faults"]
    assert fl["cc_halved"]["cc_f"] == pytest.approx(d["cc_f"] / 2, rel=1e-12)
    assert fl["cc_halved"]["gbw_hz"] == pytest.approx(2 * d["gbw_hz"], rel=1e-12)
    assert fl["m7_third"]["gm2_s"] == pytest.approx(d["gm2_s"] / math.sqrt(3), rel=1e-12)
    assert fl["rz_short"]["rz_ohm"] == 0.0
    assert fl["rz_short"]["zero_side"] == "right"
    for name in ("cc_halved", "m7_third", "rz_short"):
        assert fl[name]["pm_p3_deg"] < d["pm_p3_deg"], name


def test_crossing_is_unity_gain():
    fc = hand.crossing(29.2e6, 53.5e6, "left", 107e6, 146e6)
    assert hand.loop_mag(fc, 29.2e6, 53.5e6, "left", 107e6, 146e6) == pytest.approx(1, rel=1e-9)


# ---------------------------------------------------------------- overshoot beside the rule
def test_overshoot_at_60_deg():
    # zeta = sqrt(3/8) = 0.61237 gives 60 deg; exp(-pi 0.61237 / sqrt(0.625)) = 8.77%
    assert hand.zeta_of_pm(60.0) == pytest.approx(math.sqrt(3 / 8), rel=1e-9)
    assert hand.overshoot_pct(60.0) == pytest.approx(8.77, abs=0.01)


def test_overshoot_either_side_of_zeta_one():
    # zeta = 1 gives PM = atan(2 / sqrt(sqrt(5) - 2)) = 76.35 deg
    assert hand.overshoot_pct(76.2) > 0
    assert hand.overshoot_pct(76.5) == 0.0
    assert hand.overshoot_pct(90.0) == 0.0
    assert hand.overshoot_pct(0.0) is None and hand.overshoot_pct(-5.0) is None


def test_overshoot_rule_compared_never_gated(tmp_path):
    p = riosize_hand(COMMITTED, "--out", tmp_path / "hand.json")
    assert p.returncode == 0, p.stderr
    assert "60 deg gives about 10% overshoot; the second-order relation gives 8.77%" in p.stdout
    rule = json.loads((tmp_path / "hand.json").read_text())["overshoot_rule"]
    assert rule["gated"] is False


# ---------------------------------------------------------------- hand.json
KEYS = ["gm1_s", "gm1_corner", "gm2_ref_s", "gm2_s", "gm2_corner", "p2_hz", "zero_rhp_hz",
        "rz_inf_ohm", "rz_lhp_ohm", "rz_on_p2_ohm", "rz_ohm", "rz_rule", "cc_f", "cc_floor_met",
        "p2_rule_met", "pm_deg", "pm_p3_deg", "overshoot_pct", "faults"]


def test_hand_json_default_path_and_keys(tmp_path):
    p = riosize_hand(COMMITTED, cwd=tmp_path)
    assert p.returncode == 0, p.stderr
    out = tmp_path / "build" / "buffer_2stage" / "hand.json"
    r = json.loads(out.read_text())
    first = next(iter(r))
    assert first == "generated_by" and r[first].startswith(f"riosize hand from {COMMITTED}")
    for k in KEYS:
        assert k in r, k
    assert set(r["faults"]) == {"cc_halved", "m7_third", "rz_short"}
    for f in r["faults"].values():
        assert {"pm_deg", "pm_p3_deg", "overshoot_pct", "p2_hz", "zero_hz"} <= set(f)


def test_hand_json_is_atomic(tmp_path):
    out = tmp_path / "hand.json"
    assert riosize_hand(COMMITTED, "--out", out).returncode == 0
    good = out.read_bytes()
    bad = SPEC_CASES / "wrong_unit.toml"
    p = riosize_hand(bad, "--out", out)
    assert p.returncode == 2 and f"{bad}: key gbw_hz:" in p.stderr
    assert out.read_bytes() == good
    p = riosize_hand(CASES / "cc_under_floor.toml", "--out", out)
    assert p.returncode == 1
    assert out.read_bytes() == good
    p = riosize_hand(CASES / "p2_under_infinite.toml", "--out", out)
    assert p.returncode == 1
    assert out.read_bytes() == good
    assert sorted(x.name for x in tmp_path.iterdir()) == [out.name]


def test_unwritable_out_is_one_error_line(tmp_path):
    (tmp_path / "hand.json").mkdir()    # a folder where the file should go
    p = riosize_hand(COMMITTED, "--out", tmp_path / "hand.json")
    assert p.returncode == 2
    assert "cannot write hand.json" in p.stderr and len(p.stderr.strip().splitlines()) == 1
    assert sorted(x.name for x in tmp_path.iterdir()) == ["hand.json"]
