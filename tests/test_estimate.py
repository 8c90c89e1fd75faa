import math
import shutil
from pathlib import Path

import pytest
from test_smallsignal import two_poles

from riosize import estimate, size
from riosize.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold")


def sigmas(gain, gbw, pm):
    return {"gain_db": dict(zip(CORNERS, gain)), "gbw_hz": dict(zip(CORNERS, gbw)),
            "pm_deg": dict(zip(CORNERS, pm))}


# RATIOS: THE GREATEST OVER THE REFERENCES, IN BOTH ORDERS
def loop(ugf, slope, phase):
    return {"ugf_hz": ugf, "slope_db_dec": slope, "phase_deg_np": phase}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_ratio_is_the_greatest_of_the_references(order):
    # a: crossing 40 MHz at -20 dB a decade; b: 50 MHz at -10 dB a decade
    refs = {"a": {"name": "a"}, "b": {"name": "b"}}
    table = {"a": sigmas((0.1, 0.3), (2e6, 4e6), (1.0, 4.0)), "b": sigmas((0.4, 0.2), (2.5e6, 1e6), (1.0, 2.0))}
    loops = {"a": dict(zip(CORNERS, (loop(40e6, -20.0, -30.0), loop(40e6, -20.0, -60.0)))),
             "b": dict(zip(CORNERS, (loop(50e6, -10.0, -10.0), loop(50e6, -10.0, -10.0))))}
    r = estimate.ratios([refs[n] for n in order], table, loops, CORNERS)
    # spread: a 0.05 x 20/20 = 0.05 and 0.1; b 0.05 x 10/20 = 0.025 and 0.01
    assert r["gain_db"] == {"tt": pytest.approx(0.4), "ss_cold": pytest.approx(0.3)}
    assert r["spread"] == {"tt": pytest.approx(0.05), "ss_cold": pytest.approx(0.1)}
    # floors: a 1 - 30 x 0.05 < 0 and 4 - 60 x 0.1 < 0; b 1 - 10 x 0.05 = 0.5 and 2 - 10 x 0.02 = 1.8
    assert r["pm_floor_deg"] == {"tt": pytest.approx(0.5), "ss_cold": pytest.approx(1.8)}


def test_sigmas_follow_the_slope_by_hand():
    # spread 0.05 at -10 dB a decade: the crossing moves 0.05 x 20 / 10 = 10 %, 3 MHz of 30 MHz,
    # and the phase by 40 deg a neper x 0.1 = 4 deg, plus the floor of 0.5 deg
    ratio = {"gain_db": {"tt": 0.03}, "spread": {"tt": 0.05}, "pm_floor_deg": {"tt": 0.5}}
    s = estimate.sigmas(ratio, {"tt": loop(30e6, -10.0, -40.0)})
    assert s["gain_db"]["tt"] == pytest.approx(0.03)
    assert s["gbw_hz"]["tt"] == pytest.approx(3e6)
    assert s["pm_deg"]["tt"] == pytest.approx(4.5)
    # twice the slope halves the crossing's spread
    assert estimate.sigmas(ratio, {"tt": loop(30e6, -20.0, -40.0)})["gbw_hz"]["tt"] == pytest.approx(1.5e6)


def test_sensitivity_of_two_poles_by_hand():
    # at f = 7.96 MHz below p2 = 95.5 MHz: |T| falls 20 dB a decade and 20 (f/p2)^2/(1 + (f/p2)^2)
    # more, 20.14 in all, and the phase -(f/p2)/(1 + (f/p2)^2) rad a neper, -4.76 deg
    p = two_poles()
    s = estimate.sensitivity(p, 7.96e6)
    assert s["slope_db_dec"] == pytest.approx(-20.14, abs=0.05)
    assert s["phase_deg_np"] == pytest.approx(-4.76, abs=0.1)


def test_a_flat_loop_is_taken_at_the_flattest_slope():
    # at 1 Hz the loop gain is flat, so the slope is taken at -1 dB a decade
    assert estimate.sensitivity(two_poles(), 1.0)["slope_db_dec"] == -estimate.FLATTEST


def test_no_reference_is_refused():
    with pytest.raises(InputError, match="no committed design has a mismatch file measured on it"):
        estimate.ratios([], {}, {}, CORNERS)


# THE REFERENCES
def copy_project(root: Path, names) -> None:
    for rel in names:
        for suffix in (".sized.toml", ".mismatch.toml"):
            (root / "design" / f"{rel}{suffix}").parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / "design" / f"{rel}{suffix}", root / "design" / f"{rel}{suffix}")
        (root / "spec" / f"{rel}.toml").parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / "spec" / f"{rel}.toml", root / "spec" / f"{rel}.toml")


def test_references_are_the_designs_their_sigmas_were_measured_on(tmp_path):
    copy_project(tmp_path, ["buffer_2stage", "grid/cl5p_10mhz"])
    assert [r["name"] for r in estimate.references(tmp_path)] == ["buffer_2stage", "grid/cl5p_10mhz"]
    # a design changed after its sigmas were measured is left out
    path = tmp_path / "design" / "grid" / "cl5p_10mhz.sized.toml"
    path.write_text(path.read_text().replace("[M8]\n", "[M8]\n", 1).replace("fingers = 4\n", "fingers = 5\n", 1))
    assert [r["name"] for r in estimate.references(tmp_path)] == ["buffer_2stage"]


def test_a_mismatch_file_without_its_design_or_spec_is_left_out(tmp_path):
    copy_project(tmp_path, ["buffer_2stage", "grid/cl5p_10mhz"])
    (tmp_path / "spec" / "grid" / "cl5p_10mhz.toml").unlink()
    (tmp_path / "design" / "buffer_2stage.sized.toml").unlink()
    assert estimate.references(tmp_path) == []


def test_a_garbled_reference_mismatch_file_fails(tmp_path):
    copy_project(tmp_path, ["buffer_2stage"])
    (tmp_path / "design" / "buffer_2stage.mismatch.toml").write_text("[gain_db\n")
    with pytest.raises(InputError, match="buffer_2stage.mismatch.toml"):
        estimate.references(tmp_path)


# AGAINST A MEASURED SIGMA
def test_the_estimate_covers_the_measured_sigmas_of_its_own_references(tmp_path):
    # Each reference's own estimate is at least its measured sigma, since the greatest ratio is
    # taken, and equals it for the reference that sets the ratio.
    lock = size.locked()
    tables = size._tables(ROOT, lock["corners"])
    rc = size.measure_rc(tmp_path, lock["corners"])
    est = size._estimated(ROOT, tables, lock, rc)
    assert est["references"]
    for ref in est["refs"]:
        measured = size.sigma(ref["mismatch_path"], lock["corners"])
        s = ref["spec"]
        ctx = {"tables": tables, "rc": rc, "vdd": s["vdd_v"][0], "corners": lock["corners"], "c1": 0.0,
               "x1_wire_f": 0.0, "cl": s["cload_f"], "ibias": s["ibias_a"], "idd_vdd": 1.95}
        a = size.analyse(ref["devices"], ref["rz"], ref["cc"], ctx)
        loops = {c: estimate.sensitivity(a["small_signal"][c], a["op"][c]["ugf_hz"]) for c in lock["corners"]}
        own = estimate.sigmas(est["ratios"], loops)
        for key in estimate.FIGURES:
            for c in lock["corners"]:
                assert own[key][c] >= measured[key][c] * (1 - 1e-9), (ref["name"], key, c)
    assert math.isfinite(est["ratios"]["pm_floor_deg"]["tt"])
