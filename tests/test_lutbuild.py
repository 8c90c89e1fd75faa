import fcntl
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from riosize import cli, corners, design, lutbuild, runfolder
from riosize.lut import load as read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lut"
KITDIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / corners.LIBDIR
KITFILES = ("parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
            "models_global.spice", "models_fet.spice")


def lut(capsys, *args):
    code = cli.main(["lut", *args])
    out = capsys.readouterr()
    return code, out.out, out.err


def header(path):
    with np.load(path, allow_pickle=False) as z:
        return json.loads(str(z["header"][()]))


# BAD INPUT

def test_wrong_device_name_exits_2(capsys, tmp_path):
    code, _, err = lut(capsys, "--devices", "nfet_01v9", "--out", str(tmp_path))
    assert code == 2
    assert err.strip().splitlines() == [err.strip()]
    assert "--devices: unknown device 'nfet_01v9'" in err
    assert not list(tmp_path.iterdir())


def test_wrong_kit_device_exits_2(capsys, tmp_path):
    code, _, err = lut(capsys, "--devices", "nfet_01v8,nokit_nfet", "--out", str(tmp_path))
    assert code == 2
    assert "unknown device 'nokit_nfet'" in err and "of kit sky130" in err
    assert not list(tmp_path.iterdir())


def test_wrong_kit_in_limits_exits_2(capsys, tmp_path):
    limits = tmp_path / "nokit.limits.toml"
    text = (ROOT / "signoff" / "buffer_2stage.limits.toml").read_text()
    limits.write_text(text.replace('kit = "sky130"', 'kit = "nokit"'))
    code, _, err = lut(capsys, "--devices", "nfet_01v8", "--limits", str(limits),
                       "--out", str(tmp_path / "lut"))
    assert code == 2
    assert f"{limits}: key kit: 'nokit'" in err


def test_unknown_corner_exits_2(capsys, tmp_path):
    code, _, err = lut(capsys, "--devices", "nfet_01v8", "--corners", "tt,xx",
                       "--out", str(tmp_path))
    assert code == 2
    assert "key corner.name: no corner named 'xx'" in err


def test_garbled_limits_exits_2(capsys, tmp_path):
    limits = tmp_path / "garbled.limits.toml"
    limits.write_text('kit = "sky130"\n[[corner]\nname = "tt"\n')
    code, _, err = lut(capsys, "--devices", "nfet_01v8", "--limits", str(limits),
                       "--out", str(tmp_path / "lut"))
    assert code == 2
    assert f"{limits}: garbled TOML" in err


@pytest.mark.parametrize("args, key", [
    (("--temps", "27,x"), "--temps"), (("--temps", "200"), "--temps"), (("--jobs", "0"), "--jobs"),
    (("--widths", "4.0,5.0"), "--widths"), (("--corners", "tt,,ss"), "--corners"),
    (("--corners", "tt,ss,tt"), "--corners"), (("--temps", "27,-40,27"), "--temps")])
def test_bad_options_exit_2(capsys, tmp_path, args, key):
    code, _, err = lut(capsys, "--devices", "nfet_01v8", *args, "--out", str(tmp_path))
    assert code == 2
    assert f"error: {key}" in err


def test_missing_kit_file_exits_2(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nopdk"))
    code, _, err = lut(capsys, "--devices", "nfet_01v8", "--corners", "tt", "--temps", "27",
                       "--out", str(tmp_path / "lut"))
    assert code == 2
    assert "parameters_fet_tt.spice: model file missing" in err


def test_pdk_root_unset_exits_2(capsys, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, _, err = lut(capsys, "--devices", "nfet_01v8", "--corners", "tt", "--temps", "27",
                       "--out", str(tmp_path / "lut"))
    assert code == 2
    assert "PDK_ROOT is not set" in err


# CORNER HEADER

def test_corner_header_follows_the_locked_table():
    # res and cap high at ss, low at ff, nominal at tt, sf and fs (signoff/buffer_2stage.limits.toml)
    for name, res, cap in (("ss", "high", "high"), ("ff", "low", "low"), ("tt", "nom", "nom"),
                           ("sf", "nom", "nom"), ("fs", "nom", "nom")):
        text, files = corners.header(name)
        assert [f.name for f in files] == [f"parameters_fet_{name}.spice",
                                           f"parameters_res_{res}.spice",
                                           f"parameters_cap_{cap}.spice",
                                           "models_global.spice", "models_fet.spice"]
        assert text.splitlines()[1] == corners.SWITCHES
        assert ".lib" not in text


def test_finger_widths_are_the_layouts():
    d = design.load(ROOT / "design" / "buffer_2stage.sized.toml")
    for m, kind in design.MOS.items():
        assert d[m]["w"] == lutbuild.DEVICES[f"{kind}_01v8"][1], m


# MODEL HASH

def test_model_hash_follows_the_bytes(tmp_path):
    files = []
    for name in KITFILES[:4]:
        shutil.copy(KITDIR / name, tmp_path / name)
        files.append(tmp_path / name)
    h0 = lutbuild.model_hash(files)
    assert lutbuild.model_hash(files) == h0                       # same bytes, same hash
    assert lutbuild.model_hash(files[::-1]) != h0                 # order counts
    data = bytearray(files[1].read_bytes())
    data[len(data) // 2] ^= 0x01                                  # one bit of one file
    files[1].write_bytes(bytes(data))
    h1 = lutbuild.model_hash(files)
    assert h1 != h0
    data[len(data) // 2] ^= 0x01
    files[1].write_bytes(bytes(data))
    assert lutbuild.model_hash(files) == h0


# CACHE AND FAILURES

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """nfet_01v8 at tt, 27 C, built once for the cache tests."""
    out = tmp_path_factory.mktemp("lut")
    assert cli.main(["lut", "--devices", "nfet_01v8", "--corners", "tt", "--temps", "27",
                     "--jobs", "1", "--out", str(out)]) == 0
    return out, out / "nfet_01v8" / "tt_27.npz"


def test_built_table_has_the_format(built):
    _, path = built
    h = header(path)
    assert h["device"] == "nfet_01v8" and h["corner"] == "tt" and h["temp_c"] == 27
    assert (h["process"], h["res"], h["cap"]) == ("tt", "nom", "nom")
    assert h["finger_w_um"] == {f"{l:g}": 4.0 for l in lutbuild.L_UM} and h["refused"] == []
    assert h["model_hash"] == lutbuild.model_hash([KITDIR / n for n in KITFILES])
    with np.load(path) as z:
        assert z["id_w"].shape == (10, 4, 79, 79) and z["id_w"].dtype == np.float32
        assert z["noise_th_w"].shape == (10, 79) and z["noise_fl_w"].shape == (10, 79)
        assert not np.isnan(z["id_w"]).any() and not np.isnan(z["noise_fl_w"]).any()


def test_matching_table_is_not_rebuilt(built, capsys):
    out, path = built
    before = (path.stat().st_mtime_ns, path.read_bytes())
    code, said, _ = lut(capsys, "--devices", "nfet_01v8", "--corners", "tt", "--temps", "27",
                        "--out", str(out))
    assert code == 0
    assert "nfet_01v8_tt_27: header matches, not rebuilt" in said
    assert (path.stat().st_mtime_ns, path.read_bytes()) == before


def copy_of(built, tmp_path):
    out = tmp_path / "lut"
    shutil.copytree(built[0] / "nfet_01v8", out / "nfet_01v8")
    return out, out / "nfet_01v8" / "tt_27.npz"


def rewrite_header(path, **change):
    with np.load(path, allow_pickle=False) as z:
        arrays = {k: z[k] for k in z.files}
    h = json.loads(str(arrays["header"][()]))
    h.update(change)
    arrays["header"] = np.array(json.dumps(h))
    with open(path, "wb") as f:
        np.savez(f, **arrays)


@pytest.mark.parametrize("change", [{"model_hash": "0" * 64}, {"ngspice_version": "ngspice-44"},
                                    {"finger_w_asked": [5.0, 4.0, 3.0, 2.0, 1.0]},
                                    {"quantities": {"id_w": "A/um"}}])
def test_table_whose_header_differs_is_rebuilt(built, tmp_path, capsys, change):
    out, path = copy_of(built, tmp_path)
    rewrite_header(path, **change)
    code, said, _ = lut(capsys, "--devices", "nfet_01v8", "--corners", "tt", "--temps", "27",
                        "--out", str(out))
    assert code == 0
    assert f"header key {next(iter(change))} differs, rebuilt" in said
    assert header(path) == header(built[1])


def test_garbled_table_is_rebuilt(built, tmp_path, capsys):
    out, path = copy_of(built, tmp_path)
    path.write_bytes(path.read_bytes()[:1000])
    code, said, _ = lut(capsys, "--devices", "nfet_01v8", "--corners", "tt", "--temps", "27",
                        "--out", str(out))
    assert code == 0 and "unreadable" in said and "rebuilt" in said
    assert header(path) == header(built[1])


def test_failed_run_names_its_folder_and_keeps_the_good_table(built, tmp_path, capsys,
                                                              monkeypatch):
    out, path = copy_of(built, tmp_path)
    good = path.read_bytes()
    kit = tmp_path / "pdk" / corners.LIBDIR
    kit.mkdir(parents=True)
    for name in KITFILES:
        shutil.copy(KITDIR / name, kit / name)
    (kit / "parameters_fet_tt.spice").write_text("* garbled: not the kit's parameters\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    code, _, err = lut(capsys, "--devices", "nfet_01v8", "--corners", "tt", "--temps", "27",
                       "--out", str(out))
    assert code == 1
    assert err.count("\n") == 1 and f"ngspice run in {out / 'run' / 'nfet_01v8_tt_27'}" in err
    assert path.read_bytes() == good


def test_refused_width_is_recorded(tmp_path, capsys):
    # W = 0.36 um is below every bin of nfet_01v8 (wmin 0.42 um), so ngspice says "could not find
    # a valid modelname" at each L and the builder takes the next width of its list, 5.0 um.
    code, said, err = lut(capsys, "--devices", "nfet_01v8", "--widths", "0.36", "--corners", "tt",
                          "--temps", "27", "--out", str(tmp_path))
    assert code == 0, err
    h = header(tmp_path / "nfet_01v8" / "tt_27.npz")
    assert h["finger_w_asked"][:2] == [0.36, 5.0]
    assert h["finger_w_um"] == {f"{l:g}": 5.0 for l in lutbuild.L_UM}
    assert [(r["l_um"], r["w_um"]) for r in h["refused"]] == [(l, 0.36) for l in lutbuild.L_UM]
    assert all("could not find a valid modelname" in r["reason"] for r in h["refused"])


# OUTPUT FOLDER

def unwritable_folder(tmp_path):
    # chmod does not stop root, so as root the test falls back on /sys, where sysfs refuses to
    # create files for every user
    locked = tmp_path / "locked"
    locked.mkdir()
    locked.chmod(0o555)
    for folder in (locked, Path("/sys")):
        probe = folder / "riosize-probe"
        try:
            probe.touch()
        except OSError:
            return folder
        probe.unlink()
    pytest.fail("no folder here refuses writes, so the unwritable --out case cannot run")


BAD_OUT = {"file": lambda tmp_path: CASES / "not_a_folder",
           "parent_file": lambda tmp_path: CASES / "not_a_folder" / "lut",
           "unwritable": unwritable_folder,
           "under_unwritable": lambda tmp_path: unwritable_folder(tmp_path) / "lut"}


@pytest.mark.parametrize("case", list(BAD_OUT))
def test_bad_out_path_exits_2(capsys, tmp_path, case):
    regular = CASES / "not_a_folder"
    before = regular.read_bytes()
    out = BAD_OUT[case](tmp_path)
    watched = out if out.is_dir() else out.parent
    listing = sorted(watched.iterdir()) if watched.is_dir() else None
    code, said, err = lut(capsys, "--devices", "nfet_01v8", "--corners", "tt", "--temps", "27",
                          "--out", str(out))
    assert code == 2, err
    assert err.count("\n") == 1 and "Traceback" not in err
    assert f"riosize lut: error: --out {out}: " in err
    assert "building" not in said
    assert regular.read_bytes() == before
    if listing is not None:
        assert sorted(watched.iterdir()) == listing


def test_blocked_device_folder_exits_2(capsys, tmp_path):
    out = tmp_path / "lut"
    out.mkdir()
    (out / "nfet_01v8").write_text("a file where the device folder goes\n")
    code, _, err = lut(capsys, "--devices", "nfet_01v8", "--corners", "tt", "--temps", "27",
                       "--jobs", "1", "--out", str(out))
    assert code == 2, err
    assert err.count("\n") == 1 and f"error: {out / 'nfet_01v8'}: " in err
    assert not list(out.rglob("*.tmp")) and not list(out.rglob("*.npz"))


# LOCK
# The lock is taken on OUT/.lock with flock, so a second run into the folder is refused while the
# first lives, and the kernel releases it however the first ends.

HOLD = ("import sys; from pathlib import Path; from riosize import runfolder; "
        "runfolder.lock_folder(Path(sys.argv[1]), 'lut'); print('locked', flush=True); sys.stdin.read()")


def python(*args, **kw):
    env = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT / "src"),
                                                                   os.environ.get("PYTHONPATH")])))
    return subprocess.Popen([sys.executable, *args], cwd=ROOT, env=env, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, **kw)


def test_second_run_into_a_locked_folder_is_refused(capsys, tmp_path):
    out = tmp_path / "lut"
    holder = python("-c", HOLD, str(out), stdin=subprocess.PIPE)
    try:
        assert holder.stdout.readline() == "locked\n", holder.stderr.read()
        code, said, err = lut(capsys, "--devices", "nfet_01v8", "--corners", "tt", "--temps", "27",
                              "--out", str(out))
        assert code == 2
        assert err == (f"riosize lut: error: --out {out}: folder in use by another riosize lut run "
                       f"(its lock is {out / '.lock'})\n")
        assert said == "" and sorted(p.name for p in out.iterdir()) == [".lock"]
    finally:
        holder.kill()
        holder.wait()
    fd = runfolder.lock_folder(out, "lut")           # free again once the holder is killed
    os.close(fd)


def test_lock_is_exclusive_within_one_process(tmp_path):
    fd = runfolder.lock_folder(tmp_path, "lut")
    try:
        other = os.open(tmp_path / ".lock", os.O_RDWR)
        with pytest.raises(BlockingIOError):
            fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)
        os.close(other)
    finally:
        os.close(fd)


# INTERRUPTION

def children(pid):
    """{pid: command} of the running child processes of PID."""
    found = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
            command = (entry / "cmdline").read_bytes().replace(b"\0", b" ").decode()
        except OSError:
            continue
        fields = stat[stat.rindex(")") + 2:].split()
        if int(fields[1]) == pid and fields[0] != "Z":
            found[int(entry.name)] = command
    return found


def naming(text):
    """Pids of the live processes whose command line holds TEXT."""
    found = []
    for entry in Path("/proc").iterdir():
        try:
            if entry.name.isdigit() and text in (entry / "cmdline").read_bytes().decode():
                if (entry / "stat").read_text().split(") ")[-1][0] != "Z":
                    found.append(int(entry.name))
        except OSError:
            continue
    return found


def wait_until(condition, what, seconds=60):
    end = time.monotonic() + seconds
    while not condition():
        assert time.monotonic() < end, f"gave up after {seconds} s waiting for {what}"
        time.sleep(0.05)


@pytest.mark.parametrize("signum, after_first, code", [(signal.SIGINT, False, 130),
                                                       (signal.SIGTERM, True, 143)])
def test_signal_stops_the_build(capsys, tmp_path, signum, after_first, code):
    out = tmp_path / "lut"
    jobs = "1" if after_first else "2"
    run = python("-m", "riosize.cli", "lut", "--devices", "nfet_01v8", "--corners", "tt,ss,ff",
                 "--temps", "27", "--jobs", jobs, "--out", str(out))
    seen = {}

    def ngspice_running():
        seen.update({pid: c for pid, c in children(run.pid).items() if "ngspice" in c})
        return run.poll() is not None or any(str(out) in c for c in seen.values())

    try:
        wait_until(ngspice_running, "the first ngspice run")
        if after_first:
            first = out / "nfet_01v8" / "tt_27.npz"
            wait_until(lambda: first.exists() or run.poll() is not None, "the first table")
            seen.clear()
            wait_until(ngspice_running, "the second ngspice run")
        assert run.poll() is None, run.communicate()
        assert all(str(out) in c for c in seen.values()), seen

        # a second run while the first builds
        second, _, err = lut(capsys, "--devices", "nfet_01v8", "--corners", "tt", "--temps", "27",
                             "--out", str(out))
        assert second == 2 and "folder in use by another riosize lut run" in err

        # A run left to end would keep its table, so the count of kept tables below shows
        # that the runs were killed.
        run.send_signal(signum)
        wait_until(lambda: not [pid for pid in seen if pid in naming(str(out))],
                   "the ngspice runs to be killed")
        _, err = run.communicate(timeout=60)
    finally:
        if run.poll() is None:
            run.send_signal(signal.SIGINT)
            try:
                run.wait(timeout=10)
            except subprocess.TimeoutExpired:
                run.kill()
                run.wait()

    assert run.returncode == code, err
    assert "Traceback" not in err and err.count("\n") == 1, err
    m = re.fullmatch(r"riosize lut: interrupted; (\d+) tables? kept, (\d+) not built\n", err)
    assert m, err
    kept, missing = int(m[1]), int(m[2])
    assert kept + missing == 3 and kept == (1 if after_first else 0), err

    assert naming(str(out)) == []
    assert not list(out.rglob("*.tmp"))
    tables = sorted(out.glob("*/*.npz"))
    assert len(tables) == kept
    for path in tables:
        read_table(path, expect={"device": "nfet_01v8", "temp_c": 27})
    assert sorted(p.name for p in (out / "run").iterdir()) == [f"nfet_01v8_{p.stem}" for p in tables]


# GM/ID

# These run on the 30 tables that `make lut` builds into build/lut before the tests.
#
# On every pfet_01v8 table the kit's continuous models give gm/ID a small rise with VSG just
# below threshold (builder's runs of 2026-12-25, at -40 C at every L by 0.5 to 2.1 /V, at 27 C
# at L = 0.15 and 0.18 um by 1.16 and 0.64 /V at tt). This is the listed miss
# riosize:lut-pfet-gm-id of signoff/pending. The test stays as written and is marked strict, so
# the day it passes shows.
PFET_MISS = pytest.mark.xfail(strict=True, reason="listed miss riosize:lut-pfet-gm-id: the kit's "
                              "pfet_01v8 gm/ID rises with VSG just below threshold")
TABLES = [pytest.param(d, c, t, id=f"{d}-{c}-{lutbuild.temp_tag(t)}",
                       marks=PFET_MISS if d == "pfet_01v8" else ())
          for d in lutbuild.DEVICES for c in lutbuild.CORNERS for t in lutbuild.TEMPS]


@pytest.mark.parametrize("device, corner, temp", TABLES)
def test_gm_id_falls_with_vgs(device, corner, temp):
    """gm/ID non-increasing in VGS within 1e-5 relative (float32 rounding) at VDS = 0.75 V,
    VSB = 0, over the whole VGS grid, for each L."""
    path = ROOT / "build" / "lut" / device / f"{corner}_{lutbuild.temp_tag(temp)}.npz"
    assert path.is_file(), f"{path}: no table (run `make lut` first)"
    with np.load(path) as z:
        iv = int(np.flatnonzero(np.isclose(z["vds"], 0.75))[0])
        assert z["vsb"][0] == 0
        vgs, l_um, g = z["vgs"], z["l_um"], z["gm_id"][:, 0, :, iv].astype(np.float64)
    rises = []
    for i, l in enumerate(l_um):
        assert np.isfinite(g[i]).all(), f"{path}: gm/ID not finite at L = {l:g}"
        for k in np.flatnonzero(g[i, 1:] > g[i, :-1] * (1 + 1e-5)):
            rises.append(f"L={l:g}: {g[i, k]:.3f} at VGS={vgs[k]:.3f} -> {g[i, k + 1]:.3f} "
                         f"at {vgs[k + 1]:.3f}")
    assert not rises, f"{path}: gm/ID rises with VGS ({len(rises)}): " + "; ".join(rises[:6])
