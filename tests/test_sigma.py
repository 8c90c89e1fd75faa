import random
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from riosize import cli, corners, design, sigma, size
from riosize.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "sigma"
GOOD = CASES / "good.out"
DESIGN = CASES / "design.toml"
LOCKED = list(corners.table(cli.LIMITS))
EARLIER = b"# earlier good output: must survive a failed run byte for byte\n"


def drawn_hash(path: Path) -> str:
    d = design.load(path)
    devices = {k: (d[k]["w"], d[k]["l"], d[k]["fingers"]) for k in design.MOS}
    return size.devices_sha256(devices, (d["RZ"]["l"], d["RZ"]["segments"]),
                               (d["CC"]["w"], d["CC"]["l"], d["CC"]["units"]))


def run(capsys, log, design_path, out):
    code = cli.main(["sigma", str(log), "--design", str(design_path), "--out", str(out)])
    return code, capsys.readouterr().err


# PARSER
def test_good_printout_parses():
    assert GOOD.read_text().startswith("* test case good.out:")
    sigmas = sigma.parse(GOOD.read_text(), str(GOOD), LOCKED)
    assert len(LOCKED) == 11
    for key in ("gain_db", "gbw_hz", "pm_deg"):
        assert list(sigmas[key]) == LOCKED
    assert {k: sigmas[k]["tt"] for k in sigmas} == {"gain_db": 0.0248, "gbw_hz": 1.38e6, "pm_deg": 0.723}
    assert {k: sigmas[k]["sf_cold"] for k in sigmas} == {"gain_db": 0.133, "gbw_hz": 1.65e6, "pm_deg": 0.781}


@pytest.mark.parametrize("case,place", [
    ("missing_corner", "corner sf_cold"),
    ("twice", "line 27: .*corner ss_cold"),
    ("not_number", "line 11: corner fs: sigma of pm_deg is not a number: 'x1'"),
    ("no_sigma", "line 19: corner ff_hot: no sigma of dc_gain_db"),
    ("empty", "corner tt"),
])
def test_bad_printout_names_file_and_place(tmp_path, case, place):
    path = CASES / f"{case}.out"
    if case == "empty":
        path = tmp_path / "empty.out"
        path.write_text("")
    with pytest.raises(InputError) as caught:
        sigma.parse(path.read_text(), str(path), LOCKED)
    message = str(caught.value)
    assert "\n" not in message
    assert re.match(re.escape(f"{path}: ") + place, message), message


# COMMAND
def test_command_writes_mismatch_file(tmp_path, capsys):
    out = tmp_path / "buffer_2stage.mismatch.toml"
    code, err = run(capsys, GOOD, DESIGN, out)
    assert code == 0, err

    doc = tomllib.loads(out.read_text())
    assert doc["samples"] == 30
    assert doc["devices_sha256"] == drawn_hash(DESIGN)
    sigmas = sigma.parse(GOOD.read_text(), str(GOOD), LOCKED)
    for key in ("gain_db", "gbw_hz", "pm_deg"):
        assert doc[key] == sigmas[key]


@pytest.mark.parametrize("case", ["missing_log", "garbled_log", "not_utf8", "missing_design"])
def test_command_refuses_bad_input(tmp_path, capsys, case):
    log, design_path = GOOD, DESIGN
    if case == "missing_log":
        log = tmp_path / "nothere.out"
    elif case == "garbled_log":
        log = CASES / "no_sigma.out"
    elif case == "not_utf8":
        log = tmp_path / "noise.out"
        log.write_bytes(b"\xff" + random.Random(7).randbytes(4096))
    else:
        design_path = tmp_path / "nothere.sized.toml"
    named = design_path if case == "missing_design" else log
    out = tmp_path / "out.mismatch.toml"
    out.write_bytes(EARLIER)

    code, err = run(capsys, log, design_path, out)
    assert code == 2
    assert len(err.splitlines()) == 1 and err.startswith("riosize sigma: error: "), err
    assert str(named) in err
    assert out.read_bytes() == EARLIER


@pytest.mark.parametrize("target", ["log", "design"])
def test_out_must_not_overwrite_an_input(tmp_path, capsys, target):
    log = tmp_path / "loop.out"
    design_path = tmp_path / "design.toml"
    shutil.copyfile(GOOD, log)
    shutil.copyfile(DESIGN, design_path)
    out = log if target == "log" else design_path

    code, err = run(capsys, log, design_path, out)
    assert code == 2
    assert len(err.splitlines()) == 1 and str(out) in err, err
    assert log.read_bytes() == GOOD.read_bytes()
    assert design_path.read_bytes() == DESIGN.read_bytes()
    assert sorted(p.name for p in tmp_path.iterdir()) == ["design.toml", "loop.out"]


@pytest.mark.parametrize("edit", [
    lambda t: t.replace('name = "mc_yield"\n', 'name = "mc_yield_old"\n'),
    lambda t: re.sub(r"(name = \"mc_yield\"\n(?:.*\n)*?samples = )30", r"\g<1>1", t, count=1),
    lambda t: re.sub(r"^\[\[spec\]\]$", "[[spec_old]]", re.sub(r"^kit = .*$", '\\g<0>\nspec = "none"', t,
                                                                   count=1, flags=re.M), flags=re.M)],
    ids=["no_row", "one_sample", "spec_not_a_list"])
def test_limits_without_a_sample_count_refused(tmp_path, capsys, edit):
    limits = tmp_path / "limits.toml"
    text = edit(cli.LIMITS.read_text())
    assert text != cli.LIMITS.read_text()
    limits.write_text(text)
    out = tmp_path / "out.mismatch.toml"
    code = cli.main(["sigma", str(GOOD), "--design", str(DESIGN), "--out", str(out), "--limits", str(limits)])
    err = capsys.readouterr().err
    assert code == 2 and len(err.splitlines()) == 1, err
    assert f"{limits}: key spec.mc_yield.samples" in err, err
    assert not out.exists()


# COMMITTED FILES
def test_committed_mismatch_file_was_measured_on_committed_design():
    doc = tomllib.loads((ROOT / "design" / "buffer_2stage.mismatch.toml").read_text())
    assert doc["devices_sha256"] == drawn_hash(ROOT / "design" / "buffer_2stage.sized.toml")


# THE SAMPLE COUNT GIVEN ON THE COMMAND LINE
@pytest.mark.parametrize("samples,code", [(2, 0), (1, 2), (0, 2)])
def test_samples_just_past_the_least(tmp_path, capsys, samples, code):
    out = tmp_path / "out.mismatch.toml"
    out.write_bytes(EARLIER)
    rc = cli.main(["sigma", str(GOOD), "--design", str(DESIGN), "--out", str(out), "--samples", str(samples)])
    err = capsys.readouterr().err
    assert rc == code, err
    if code:
        assert len(err.splitlines()) == 1 and f"--samples {samples}: expected a whole number above 1" in err
        assert out.read_bytes() == EARLIER
    else:
        doc = tomllib.loads(out.read_text())
        assert doc["samples"] == 2
        assert out.read_text().startswith("# generated by `riosize sigma ") and "--samples 2`" in out.read_text()


def test_samples_garbled_is_refused(tmp_path, capsys):
    out = tmp_path / "out.mismatch.toml"
    with pytest.raises(SystemExit) as e:
        cli.main(["sigma", str(GOOD), "--design", str(DESIGN), "--out", str(out), "--samples", "thirty"])
    assert e.value.code == 2
    assert not out.exists()
