"""Tests of the table builder, `riosize lut` (src/riosize/lutbuild.py, src/riosize/corners.py).

Bad input (a wrong device, the made-up kit nokit, an unknown corner, a missing or garbled kit
file) exits 2, or 1 for a failed ngspice run, with one line naming the file, key or run folder,
and leaves a good table in place. The model hash follows the bytes of the model files. A table
whose header matches is not rebuilt; one whose header differs, or that is garbled, is. Refused
finger widths are recorded. gm/ID is non-increasing in VGS on every table of build/lut (the 30
that `make lut` builds before the tests) at VDS = 0.75 V, VSB = 0, for each L.
"""
import json
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from riosize import cli, corners, design, lutbuild

ROOT = Path(__file__).resolve().parents[1]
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


# ---------------------------------------------------------------------------- bad input

def test_wrong_device_name_exits_2(capsys, tmp_path):
    code, _, err = lut(capsys, "--devices", "nfet_01v9", "--out", str(tmp_path))
    assert code == 2
    assert err.strip().splitlines() == [err.strip()]          # one line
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


# ---------------------------------------------------------------------------- corner header

def test_corner_header_follows_the_locked_table():
    # ss: res and cap high; ff: low; tt, sf, fs: nominal (signoff/buffer_2stage.limits.toml).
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


# ---------------------------------------------------------------------------- model hash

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


# ---------------------------------------------------------------------------- cache, failures

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """One small table, nfet_01v8 at tt, 27 C, built once for the cache tests."""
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
    # W = 0.36 um is below every bin of nfet_01v8 (wmin 0.42 um): ngspice says "could not find a
    # valid modelname" at each L, and the builder takes the next width of its list, 5.0 um.
    code, said, err = lut(capsys, "--devices", "nfet_01v8", "--widths", "0.36", "--corners", "tt",
                          "--temps", "27", "--out", str(tmp_path))
    assert code == 0, err
    h = header(tmp_path / "nfet_01v8" / "tt_27.npz")
    assert h["finger_w_asked"][:2] == [0.36, 5.0]
    assert h["finger_w_um"] == {f"{l:g}": 5.0 for l in lutbuild.L_UM}
    assert [(r["l_um"], r["w_um"]) for r in h["refused"]] == [(l, 0.36) for l in lutbuild.L_UM]
    assert all("could not find a valid modelname" in r["reason"] for r in h["refused"])


# ---------------------------------------------------------------------------- gm/ID

# A listed miss (signoff/pending, riosize:lut-pfet-gm-id): on every pfet_01v8 table the kit's
# continuous models give gm/ID a small rise with VSG just below threshold (builder's runs of
# 2026-12-25: at -40 C at every L, by 0.5 to 2.1 /V; at 27 C at L = 0.15 and 0.18 um, 1.16 and
# 0.64 /V at tt). The test stays as written and is marked strict, so the day it passes shows.
PFET_MISS = pytest.mark.xfail(strict=True, reason="listed miss riosize:lut-pfet-gm-id: the kit's "
                              "pfet_01v8 gm/ID rises with VSG just below threshold")
TABLES = [pytest.param(d, c, t, id=f"{d}-{c}-{lutbuild.temp_tag(t)}",
                       marks=PFET_MISS if d == "pfet_01v8" else ())
          for d in lutbuild.DEVICES for c in lutbuild.CORNERS for t in lutbuild.TEMPS]


@pytest.mark.parametrize("device, corner, temp", TABLES)
def test_gm_id_falls_with_vgs(device, corner, temp):
    """gm/ID non-increasing in VGS (float32 rounding allowed: 1e-5 relative) at VDS = 0.75 V,
    VSB = 0, over the whole VGS grid, for each L, on the table `make lut` built."""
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
