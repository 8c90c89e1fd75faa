import math
import shutil
from pathlib import Path

import pytest

from riosize import estimate, size
from riosize.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold")


def sigmas(gain, gbw, pm):
    return {"gain_db": dict(zip(CORNERS, gain)), "gbw_hz": dict(zip(CORNERS, gbw)),
            "pm_deg": dict(zip(CORNERS, pm))}


# RATIOS: THE GREATEST OVER THE REFERENCES, IN BOTH ORDERS
@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_ratio_is_the_greatest_of_the_references(order):
    # a: offset 1 mV, target 10 MHz; b: offset 2 mV, target 20 MHz
    refs = {"a": {"name": "a", "spec": {"gbw_hz": 10e6}}, "b": {"name": "b", "spec": {"gbw_hz": 20e6}}}
    table = {"a": sigmas((0.1, 0.3), (1e6, 3e6), (1.0, 4.0)), "b": sigmas((0.4, 0.2), (1e6, 8e6), (1.0, 2.0))}
    offsets = {"a": 1.0, "b": 2.0}
    r = estimate.ratios([refs[n] for n in order], table, offsets, CORNERS)
    assert r["gain_db"] == {"tt": pytest.approx(0.2), "ss_cold": pytest.approx(0.3)}
    assert r["gbw_hz"] == {"tt": pytest.approx(0.1), "ss_cold": pytest.approx(0.3)}
    assert r["pm_deg"] == {"tt": pytest.approx(1.0), "ss_cold": pytest.approx(4.0)}


def test_sigmas_scale_with_the_offset_and_the_target():
    # by hand: 0.3 dB/mV x 1.5 mV = 0.45 dB, 0.3 /mV x 1.5 mV x 25 MHz = 11.25 MHz
    ratio = {"gain_db": {"tt": 0.3}, "gbw_hz": {"tt": 0.3}, "pm_deg": {"tt": 4.0}}
    s = estimate.sigmas(ratio, 1.5, 25e6)
    assert s["gain_db"]["tt"] == pytest.approx(0.45)
    assert s["gbw_hz"]["tt"] == pytest.approx(11.25e6)
    assert s["pm_deg"]["tt"] == pytest.approx(6.0)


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
def test_the_estimate_covers_the_measured_sigmas_of_its_own_references():
    # Each reference's own estimate is at least its measured sigma, since the greatest ratio is
    # taken, and equals it for the reference that sets the ratio.
    lock = size.locked()
    tables = size._tables(ROOT, lock["corners"])
    est = size._estimated(ROOT, tables, lock)
    for ref in est["refs"]:
        measured = size.sigma(ref["mismatch_path"], lock["corners"])
        s = ref["spec"]
        ctx = {"tables": tables, "vdd": s["vdd_v"][0], "corners": {"tt": lock["corners"]["tt"]},
               "ibias": s["ibias_a"]}
        op = size._op_only(ref["devices"], ctx)
        own = estimate.sigmas(est["ratios"], size.offset_sigma_mv(ref["devices"], op["gm1_s"], op["gm3_s"]),
                              s["gbw_hz"])
        for key in estimate.FIGURES:
            for c in lock["corners"]:
                assert own[key][c] >= measured[key][c] * (1 - 1e-9), (ref["name"], key, c)
    assert math.isfinite(est["ratios"]["pm_deg"]["tt"])
