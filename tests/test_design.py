import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from riosize import design
from riosize.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "design"    # a committed design, one change each (line 1)
COMMITTED = ROOT / "design" / "buffer_2stage.sized.toml"
SPEC = ROOT / "spec" / "buffer_2stage.toml"


@pytest.mark.parametrize("case,key", [
    ("missing_table", "CC"),
    ("missing_key", "M3.l"),
    ("unknown_key", "M5.wdth"),
    ("unknown_table", "M9"),
    ("w_below", "M6.w"),
    ("l_below", "M6.l"),
    ("units_above", "CC.units"),
    ("off_grid", "M4.w"),
    ("wrong_type", "M7.fingers"),
    ("fractional_fingers", "M8.fingers"),
    ("pair_unequal", "M2"),
    ("pair_fingers", "M1.fingers"),
    ("duplicate_key", "M4.w"),
    ("duplicate_table", "M3"),
    ("connect_missing", "RZ.connect"),
    ("connect_garbled", "RZ.connect"),
    ("connect_wrong_type", "RZ.connect"),
    ("series_even", "RZ.segments"),
    ("series_past_limit", "RZ.segments"),
])
def test_bad_key_names_file_and_key(case, key):
    path = CASES / f"{case}.toml"
    with pytest.raises(InputError, match=re.escape(f"{path}: key {key}:")):
        design.load(path)


@pytest.mark.parametrize("case,line", [("duplicate_key", 25), ("duplicate_table", 64)])
def test_duplicate_key_names_key_and_line(case, line):
    path = CASES / f"{case}.toml"
    with pytest.raises(InputError, match=r": given twice \(garbled TOML: .*at line %d," % line):
        design.load(path)


def test_missing_file_names_file():
    path = CASES / "nothere.toml"
    with pytest.raises(InputError, match=re.escape(f"{path}: cannot read")):
        design.load(path)


def test_garbled_toml_names_file_and_line():
    # the unclosed header [M3 is on line 16 of garbled.toml
    path = CASES / "garbled.toml"
    with pytest.raises(InputError, match=re.escape(f"{path}: garbled TOML") + ".*line 16"):
        design.load(path)


def test_non_utf8_file_names_file(tmp_path):
    bad = tmp_path / "latin1.sized.toml"
    bad.write_bytes(b'cell = "opamp_2stage"\n# \xe9\n')
    with pytest.raises(InputError, match=re.escape(f"{bad}: garbled TOML (not UTF-8")):
        design.load(bad)


def test_design_at_the_kit_limits_loads():
    d = design.load(CASES / "at_limits.toml")
    assert (d["M6"]["w"], d["M6"]["l"], d["CC"]["units"]) == (0.42, 0.15, 40)


def test_committed_design_loads():
    assert design.load(COMMITTED)["cell"] == "opamp_2stage"


@pytest.mark.parametrize("case,segments,connect", [("series_at_limit", 19, "series"),
                                                   ("parallel_at_limit", 20, "parallel")])
def test_rz_at_the_segment_limit_loads(case, segments, connect):
    rz = design.load(CASES / f"{case}.toml")["RZ"]
    assert (rz["segments"], rz["connect"]) == (segments, connect)


def test_connect_errors_say_what_is_allowed():
    path = CASES / "connect_garbled.toml"
    with pytest.raises(InputError, match=re.escape(
            f"{path}: key RZ.connect: expected \"parallel\" or \"series\", got 'serial'")):
        design.load(path)
    path = CASES / "series_even.toml"
    with pytest.raises(InputError, match=re.escape(
            f"{path}: key RZ.segments: a series Rz needs an odd count") + ".*got 20$"):
        design.load(path)


def riosize_cells(design_path, out):
    return subprocess.run([sys.executable, "-m", "riosize.cli", "cells", str(design_path),
                           "--out", str(out)], capture_output=True, text=True)


def test_cells_keeps_good_output_on_bad_design(tmp_path):
    out = tmp_path / "opamp_2stage.spice"
    assert riosize_cells(COMMITTED, out).returncode == 0
    good = out.read_bytes()
    assert b".subckt opamp_2stage" in good
    bad = CASES / "off_grid.toml"
    p = riosize_cells(bad, out)
    assert p.returncode == 2, p.stderr
    assert f"{bad}: key M4.w" in p.stderr
    assert out.read_bytes() == good
    assert sorted(x.name for x in tmp_path.iterdir()) == [out.name]


# RZ IN THE NETLIST
def rz_lines(netlist: Path) -> list[str]:
    return [ln for ln in netlist.read_text().splitlines() if ln.startswith("XRZ")]


def test_series_rz_is_one_instance_a_segment_from_x1_to_nz(tmp_path):
    out = tmp_path / "opamp_2stage.spice"
    p = riosize_cells(CASES / "series_at_limit.toml", out)
    assert p.returncode == 0, p.stderr
    lines = rz_lines(out)
    assert len(lines) == 19
    assert lines[0] == "XRZ1 X1 RZ1 VSS sky130_fd_pr__res_high_po_0p35 L=1.55 mult=1 m=1"
    assert lines[1] == "XRZ2 RZ1 RZ2 VSS sky130_fd_pr__res_high_po_0p35 L=1.55 mult=1 m=1"
    assert lines[-1] == "XRZ19 RZ18 NZ VSS sky130_fd_pr__res_high_po_0p35 L=1.55 mult=1 m=1"


def test_parallel_rz_is_an_instance_a_body(tmp_path):
    # ngspice drops m on the kit's resistor subcircuit, so m=20 would draw one body
    out = tmp_path / "opamp_2stage.spice"
    p = riosize_cells(CASES / "parallel_at_limit.toml", out)
    assert p.returncode == 0, p.stderr
    assert rz_lines(out) == [f"XRZ{i} X1 NZ VSS sky130_fd_pr__res_high_po_0p35 L=1.55 mult=1 m=1" for i in range(1, 21)]


def test_one_segment_in_series_writes_the_parallel_netlist(tmp_path):
    # same file name in two folders, since the first line names the design file
    text = COMMITTED.read_text()
    assert 'connect = "parallel"' in text
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    nets = []
    for connect in ("parallel", "series"):
        folder = tmp_path / connect
        folder.mkdir()
        (folder / "one.sized.toml").write_text(text.replace('connect = "parallel"',
                                                            f'connect = "{connect}"'))
        p = subprocess.run([sys.executable, "-m", "riosize.cli", "cells", "one.sized.toml",
                            "--out", "opamp_2stage.spice"], cwd=folder, env=env,
                           capture_output=True, text=True)
        assert p.returncode == 0, p.stderr
        nets.append((folder / "opamp_2stage.spice").read_bytes())
    assert nets[0] == nets[1]


def test_spec_file_given_as_design_says_which_file_is_expected(tmp_path):
    with pytest.raises(InputError, match=re.escape(f"{SPEC}: this is a spec file (it has the keys "
                                                   "topology, gbw_hz), where a sized design file")):
        design.load(SPEC)
    out = tmp_path / "opamp_2stage.spice"
    p = riosize_cells(SPEC, out)
    assert p.returncode == 2, p.stderr
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"riosize cells: error: {SPEC}: this is a spec file")
    assert lines[0].endswith("where a sized design file (design/NAME.sized.toml) is expected")
    assert list(tmp_path.iterdir()) == []
