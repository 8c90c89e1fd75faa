import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from riosize import spec
from riosize.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "spec"      # the committed spec, one change each (line 1)
COMMITTED = ROOT / "spec" / "buffer_2stage.toml"
DESIGN = ROOT / "design" / "buffer_2stage.sized.toml"

BAD_KEY = [
    ("missing_key", "cload_f"),
    ("unknown_key", "vcm_v"),
    ("out_of_range", "gbw_hz"),
    ("wrong_unit", "gbw_hz"),
    ("wrong_type", "vdd_v"),
    ("bool_number", "p2_over_gbw"),
    ("cc_both", "cc_f"),
    ("cc_neither", "cc_f"),
    ("rz_gm2_without_lhp", "rz_gm2"),
    ("lhp_without_rz_gm2", "rz_gm2"),
    ("lhp_rz_gm2_one", "rz_gm2"),
    ("rz_rule_unknown", "rz_rule"),
    ("corner_missing", "cap_scale.fs"),
    ("corner_unknown", "cap_scale.tf"),
    ("scale_out_of_range", "cap_scale.ss"),
    ("c1_not_below", "c1_f"),
    ("name_path", "name"),
    ("topology_unknown", "topology"),
    ("duplicate_key", "gbw_hz"),
    ("duplicate_scale", "cap_scale.ss"),
    ("duplicate_table", "cap_scale"),
    ("duplicate_multiline", "vdd_v"),
    ("duplicate_inline", "cap_scale.ss"),
    ("duplicate_after_string", "gbw_hz"),
    ("duplicate_header_comment", "cap_scale.tt"),
]


def riosize_hand(spec_path, out):
    return subprocess.run([sys.executable, "-m", "riosize.cli", "hand", str(spec_path),
                           "--out", str(out)], capture_output=True, text=True)


def one_line(stderr):
    lines = stderr.strip().splitlines()
    assert len(lines) == 1, stderr
    return lines[0]


@pytest.mark.parametrize("case,key", BAD_KEY)
def test_bad_key_names_file_and_key(case, key):
    path = CASES / f"{case}.toml"
    with pytest.raises(InputError, match=re.escape(f"{path}: key {key}:")):
        spec.load(path)


@pytest.mark.parametrize("case,key", BAD_KEY)
def test_cli_bad_key_exit_2_one_line_nothing_written(tmp_path, case, key):
    path = CASES / f"{case}.toml"
    p = riosize_hand(path, tmp_path / "hand.json")
    assert p.returncode == 2, p.stdout + p.stderr
    assert one_line(p.stderr).startswith(f"riosize hand: error: {path}: key {key}:")
    assert p.stdout == ""
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("case,line", [("duplicate_key", 16), ("duplicate_scale", 43),
                                       ("duplicate_table", 46), ("duplicate_multiline", 36),
                                       ("duplicate_inline", 39), ("duplicate_after_string", 38),
                                       ("duplicate_header_comment", 41)])
def test_duplicate_key_names_key_and_line(case, line):
    path = CASES / f"{case}.toml"
    with pytest.raises(InputError, match=r": given twice \(garbled TOML: .*at line %d," % line):
        spec.load(path)


def test_design_file_given_as_spec_says_which_file_is_expected(tmp_path):
    with pytest.raises(InputError, match=re.escape(f"{DESIGN}: this is a sized design file (it has "
                                                   "the keys M1, RZ, CC), where a spec file")):
        spec.load(DESIGN)
    p = riosize_hand(DESIGN, tmp_path / "hand.json")
    assert p.returncode == 2
    assert one_line(p.stderr).endswith("where a spec file (spec/NAME.toml) is expected")
    assert list(tmp_path.iterdir()) == []


def test_missing_file_names_file(tmp_path):
    path = CASES / "nothere.toml"
    with pytest.raises(InputError, match=re.escape(f"{path}: cannot read the spec file")):
        spec.load(path)
    p = riosize_hand(path, tmp_path / "hand.json")
    assert p.returncode == 2
    assert f"{path}: cannot read the spec file" in one_line(p.stderr)
    assert list(tmp_path.iterdir()) == []


def test_garbled_toml_names_file_and_line(tmp_path):
    # the unclosed header [cap_scale is on line 31 of garbled.toml
    path = CASES / "garbled.toml"
    with pytest.raises(InputError, match=re.escape(f"{path}: garbled TOML") + ".*line 31"):
        spec.load(path)
    p = riosize_hand(path, tmp_path / "hand.json")
    assert p.returncode == 2
    assert re.search(re.escape(f"{path}: garbled TOML") + ".*line 31", one_line(p.stderr))
    assert list(tmp_path.iterdir()) == []


def test_not_utf8_is_garbled(tmp_path):
    path = CASES / "not_utf8.toml"
    with pytest.raises(InputError, match=re.escape(f"{path}: garbled TOML (not UTF-8")):
        spec.load(path)
    p = riosize_hand(path, tmp_path / "hand.json")
    assert p.returncode == 2
    assert f"{path}: garbled TOML (not UTF-8" in one_line(p.stderr)


def test_committed_spec_loads_with_cc_from_its_ratio():
    s = spec.load(COMMITTED)
    assert (s["name"], s["topology"], s["cell"], s["rz_rule"]) == \
        ("buffer_2stage", "two_stage_miller", "opamp_2stage", "on_p2")
    assert s["cc_f"] == pytest.approx(0.3 * 5e-12, rel=1e-12)
    assert s["cap_scale"] == {"tt": 1.0, "ss": 1.123, "ff": 0.884, "sf": 1.0, "fs": 1.0}


def test_every_case_differs_from_the_committed_spec_and_names_its_change():
    committed = COMMITTED.read_bytes().splitlines()[1:]
    for path in sorted(CASES.glob("*.toml")):
        lines = path.read_bytes().splitlines()
        assert lines[0].startswith(f"# test case {path.name}: ".encode()), path
        assert lines[1:] != committed, path


# C1 LEFT TO THE SIZER
def test_spec_without_c1_loads_with_c1_counted(tmp_path):
    text = (ROOT / "spec" / "buffer_2stage.toml").read_text()
    path = tmp_path / "no_c1.toml"
    path.write_text(re.sub(r"^c1_f = .*\n", "", text, flags=re.M))
    s = spec.load(path)
    assert s["c1_f"] is None
    assert spec.identity(tomllib.loads(path.read_text())) == s["sha256"]
