import json
import math
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

from riosize import hand, spec
from riosize.errors import NeedError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "hand"      # the committed spec, one change each (line 1)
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


# FORMATTING
@pytest.mark.parametrize("x,unit,text", [(1.2566e-3, "S", "1.257 mS"), (1.5e-15, "F", "1.500 fF"),
                                         (1e-24, "F", "1.000e-24 F"), (0.0, "F", "0 F"),
                                         (math.inf, "Hz", "infinity")])
def test_eng_prints_prefix_or_exponent(x, unit, text):
    assert hand.eng(x, unit) == text


# THE REFERENCE'S WORKED CASE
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


def test_help_lists_doc_example():
    p = riosize_hand("--help")
    assert p.returncode == 0 and "--doc-example" in p.stdout


# STEP 4, CC >= 0.3 CL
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


# STEP 2, P2 >= 2.5 GBW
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


# WORST CORNERS IN BOTH ORDERS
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


# STEP 3, THE SENSE OF RZ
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


def test_lhp_rule_sets_rz_from_rz_gm2():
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


# STEP 5, PREDICTED PM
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


def test_each_fault_moves_its_figure_and_costs_pm():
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


# OVERSHOOT BESIDE THE RULE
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


def test_overshoot_is_zero_within_rounding_of_90_on_the_cli(tmp_path):
    # the zero lands on p2 and the two-pole PM reads 89.99999999999999 deg
    out = tmp_path / "hand.json"
    p = riosize_hand(CASES / "pm_at_90.toml", "--out", out)
    assert p.returncode == 0, p.stderr
    d = json.loads(out.read_text())["design_point"]
    assert d["pm_deg"] == pytest.approx(90.0, abs=1e-9)
    assert d["overshoot_pct"] == 0.0


@pytest.mark.parametrize("pm", [76.5, 89.9, 90 - 1e-9, 89.99999999999999, 90.0, 120.0])
def test_overshoot_is_zero_for_overdamped_loops(pm):
    assert hand.zeta_of_pm(pm) > 1
    assert hand.overshoot_pct(pm) == 0.0


def test_damping_grows_toward_90():
    zetas = [hand.zeta_of_pm(90 - d) for d in (1.0, 1e-3, 1e-6, 1e-9, 1e-12)]
    assert all(a < b for a, b in zip(zetas, zetas[1:])), zetas


def test_overshoot_rule_compared_never_gated(tmp_path):
    p = riosize_hand(COMMITTED, "--out", tmp_path / "hand.json")
    assert p.returncode == 0, p.stderr
    assert "60 deg gives about 10% overshoot; the second-order relation gives 8.77%" in p.stdout
    rule = json.loads((tmp_path / "hand.json").read_text())["overshoot_rule"]
    assert rule["gated"] is False


# HAND.JSON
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
    assert f"{tmp_path / 'hand.json'}: cannot write" in p.stderr
    assert len(p.stderr.strip().splitlines()) == 1
    assert sorted(x.name for x in tmp_path.iterdir()) == ["hand.json"]


def test_hand_json_carries_the_spec_hash(tmp_path):
    out = tmp_path / "hand.json"
    assert riosize_hand(COMMITTED, "--out", out).returncode == 0
    digest = json.loads(out.read_text())["spec_sha256"]
    assert re.fullmatch("[0-9a-f]{64}", digest)
    assert digest == spec.load(COMMITTED)["sha256"]


@pytest.mark.parametrize("old,new", [
    ("# IDENTITY\n", "# IDENTITY\n# a comment line more\n"),
    ("# LOOP TARGETS", "# TARGETS"),
    ("gbw_hz = 22e6\n", "gbw_hz   =   22.0e6   # an end-of-line comment\n"),
    ("gbw_hz = 22e6\n", "gbw_hz = 22000000\n"),
])
def test_spec_hash_ignores_comments_and_layout(tmp_path, old, new):
    text = COMMITTED.read_text()
    assert old in text
    path = tmp_path / "same.toml"
    path.write_text(text.replace(old, new, 1))
    assert spec.load(path)["sha256"] == spec.load(COMMITTED)["sha256"]


@pytest.mark.parametrize("old,new", [
    ("gbw_hz = 22e6\n", "gbw_hz = 23e6\n"),
    ("ss = 1.123\n", "ss = 1.124\n"),
    ("vdd_v = [1.5, 1.8, 1.95]", "vdd_v = [1.8, 1.5, 1.95]"),
    ('name = "buffer_2stage"', 'name = "buffer_2stage_b"'),
])
def test_spec_hash_follows_every_value(tmp_path, old, new):
    text = COMMITTED.read_text()
    assert old in text
    path = tmp_path / "changed.toml"
    path.write_text(text.replace(old, new, 1))
    assert spec.load(path)["sha256"] != spec.load(COMMITTED)["sha256"]


# RANDOM DRAW OF VALID SPECS
def pick(rng, low, high, log=True):
    u = rng.random()
    if u < 0.05:
        return low
    if u < 0.1:
        return high
    if log:
        return math.exp(rng.uniform(math.log(low), math.log(high)))
    return rng.uniform(low, high)


def draw_spec(rng) -> str:
    cload = pick(rng, 1e-15, 1e-9)
    lines = ['name = "draw"', 'topology = "two_stage_miller"', 'cell = "opamp_2stage"',
             f"gbw_hz = {pick(rng, 1e3, 1e9)!r}", f"cload_f = {cload!r}",
             f"cc_f = {pick(rng, 1e-15, 1e-9)!r}" if rng.random() < 0.5
             else f"cc_over_cl = {pick(rng, 0.01, 10.0)!r}",
             f"p2_over_gbw = {pick(rng, 0.5, 20.0, log=False)!r}"]

    # c1 from 0 up to just below the load
    u = rng.random()
    if u < 0.1:
        c1 = 0.0
    elif u < 0.15:
        c1 = cload * (1 - 1e-9)
    else:
        c1 = cload * (1 - 1e-9) * math.exp(rng.uniform(math.log(1e-9), 0.0))
    lines.append(f"c1_f = {c1!r}")

    rule = rng.choice(["infinite", "lhp", "on_p2"])
    lines.append(f'rz_rule = "{rule}"')
    if rule == "lhp":
        lines.append(f"rz_gm2 = {max(pick(rng, 1.0, 100.0), 1.000001)!r}")
    if rule == "on_p2" and rng.random() < 0.5:
        lines.append(f"zero_over_p2 = {pick(rng, 0.3, 1.0, log=False)!r}")

    supplies = [pick(rng, 1.0, 1.95, log=False) for _ in range(rng.randint(1, 3))]
    lines += [f"vdd_v = [{', '.join(repr(v) for v in supplies)}]",
              f"ibias_a = {pick(rng, 1e-7, 1e-3)!r}", "[cap_scale]"]
    lines += [f"{c} = {pick(rng, 0.5, 2.0)!r}" for c in spec.CORNERS]
    return "\n".join(lines) + "\n"


def test_random_valid_specs_run_the_flow_without_a_crash(tmp_path):
    rng = random.Random(7)
    path = tmp_path / "draw.toml"
    crashes = []
    for i in range(500):
        text = draw_spec(rng)
        path.write_text(text)
        try:
            s = spec.load(path)
            r = hand.flow(s)
            hand.report(r, s)
            json.loads(hand.to_json(r))
            try:
                hand.check(r)
            except NeedError:
                pass
        except Exception as e:
            crashes.append(f"draw {i}: {e!r}\n{text}")
    assert crashes == [], f"{len(crashes)} of 500 crashed; the first:\n{crashes[0]}"


# C1 LEFT TO THE SIZER
def test_hand_takes_c1_as_a_share_of_cc_when_the_spec_gives_none():
    s = spec.load(ROOT / "spec" / "grid" / "cl25p_8mhz.toml")
    assert s["c1_f"] is None
    r = hand.flow(s)
    assert r["c1_counted"] and r["c1_f"] == pytest.approx(hand.C1_GUESS_OVER_CC * r["cc_f"])
    assert "the sizer counts it from M6" in hand.report(r, s)
    given = hand.flow(spec.load(ROOT / "spec" / "buffer_2stage.toml"))
    assert not given["c1_counted"] and given["c1_f"] == 0.45e-12
