import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build/buffer_2stage/cells/opamp_2stage.spice"
EXTRACTED = ROOT / "build/extracted/opamp_2stage.spice"


def device_lines(text: str, model_part: str) -> list[list[str]]:
    """The words of every X line, continuations joined, with a model name holding model_part."""
    joined = re.sub(r"\n\+", " ", text)
    return [ln.split() for ln in joined.splitlines()
            if ln[:1] in "Xx" and any(model_part in w for w in ln.split())]


def model_of(words: list[str], model_part: str) -> str:
    return next(w for w in words if model_part in w)


def test_extracted_mim_and_rz_are_the_schematics_devices_on_its_nets():
    # Needs `make cells layout` first, and fails without them. A MIM drawn on met3 and met4
    # would extract as cap_mim_m3_1, and swapped plates would put OUT first.
    assert SCHEMATIC.is_file(), f"{SCHEMATIC}: build it first (make cells)"
    p = subprocess.run(["signoff", "extract", "signoff/buffer_2stage.toml"], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    ext = EXTRACTED.read_text()
    sch = SCHEMATIC.read_text()

    (cc_sch,) = device_lines(sch, "cap_mim")
    caps = device_lines(ext, "cap_mim")
    assert len(caps) == 1, f"expected one MIM in {EXTRACTED}, found {len(caps)}"
    assert model_of(caps[0], "cap_mim") == model_of(cc_sch, "cap_mim") == "sky130_fd_pr__cap_mim_m3_2"
    assert caps[0][1].upper() == cc_sch[1].upper() == "NZ", "top plate first, on NZ"
    assert caps[0][2].upper() == cc_sch[2].upper() == "OUT", "bottom plate on OUT"

    (rz_sch,) = device_lines(sch, "res_high_po")
    (rz_ext,) = device_lines(ext, "res_high_po")
    assert model_of(rz_ext, "res_high_po") == model_of(rz_sch, "res_high_po")
    assert {rz_ext[1].upper(), rz_ext[2].upper()} == {"X1", "NZ"}


def test_device_lines_reads_continuations_and_ignores_others():
    text = "* c\nX1 a b\n+ sky130_fd_pr__cap_mim_m3_2 w=2 l=2\nX2 c d sky130_fd_pr__nfet_01v8 w=1\nC1 a 0 1f\n"
    (words,) = device_lines(text, "cap_mim")
    assert words[1:3] == ["a", "b"]
    assert device_lines(text, "res_high_po") == []
