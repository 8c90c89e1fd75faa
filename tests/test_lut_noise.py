import math
from pathlib import Path

import pytest

from riosize import corners, lut, lutbuild, ngspice

ROOT = Path(__file__).resolve().parents[1]
# The builder reads each device's own drain-noise contributions ('id' for the channel's thermal
# part and '1overf' for its flicker part) out of one .noise of 40 devices on shared sources,
# squares them and divides by the width. Here one finger alone, on the same corner header and at
# a grid point of the noise line (L = 1 um, VGS 0.8 V, VDS 0.75 V, VSB 0), has its drain current
# turned into a voltage (1 V/A). Its total output noise is read at 1 GHz, where the thermal part
# rules, and at 1 Hz, where the flicker part does, so thermal = S(1 GHz) and flicker(1 Hz) =
# S(1 Hz) - thermal.
#
# The thermal part is read at 1 GHz because the kit's flicker noise falls more slowly than 1/f
# (ngspice's per-device contributions of the same finger, 2026-12-25). The nfet's was 6.6e-25
# A^2/Hz at 100 MHz against 3.5e-18 at 1 Hz, about f^-0.84, so at 100 MHz it is still 9% of the
# thermal part and at 1 GHz about 1%. The resistances of source, drain and body add under 0.1%
# there. At 100 GHz the body network's noise, coupled through the junctions, outgrows the
# channel's (the pfet read 12 times its thermal part).
#
# Both parts must meet the table within 5%, because a lost width, a square or a swapped part is a
# factor of 4 or more.
POINT = {"nfet_01v8": (1.0, 0.8), "pfet_01v8": (1.0, 1.2)}   # L um, VGS (VSG) on the grid
BOUND = 0.05


def direct(device: str, l_um: float, vgs: float, folder: Path) -> dict:
    pol, w = lutbuild.DEVICES[device]
    head, _ = corners.header("tt")
    n = pol == "n"
    deck = folder / f"noise_{device}.sp"
    deck.write_text(f"""* drain current noise of one {device} finger at tt, 27 C: the second simulation of the LUT's noise line
{head}.temp 27
VG {'g 0' if n else '0 g'} dc {vgs} ac 1
VD {'d 0' if n else '0 d'} dc {lutbuild.NOISE_VDS}
XM1 d g 0 0 sky130_fd_pr__{device} W={w:g} L={l_um:g} nf=1
* the drain current of VD as a voltage, 1 V/A
HN nz 0 VD 1
.control
noise v(nz) VG dec 1 1 10 1
setplot noise1
let s_1hz = onoise_spectrum[0]^2
print s_1hz
destroy all
noise v(nz) VG dec 1 1e9 1e10 1
setplot noise1
let s_1ghz = onoise_spectrum[0]^2
print s_1ghz
.endc
.end
""")
    f = ngspice.run(deck, want=["s_1hz", "s_1ghz"], folder=folder)
    return {"w": w, **f}


@pytest.mark.parametrize("device", list(POINT))
def test_noise_line_agrees_with_a_direct_noise_run(device, tmp_path):
    l_um, vgs = POINT[device]
    path = lut.path_for(ROOT, device, "tt", 27)
    assert path.is_file(), f"{path}: no table (run `make lut` first)"
    t = lut.load(path, expect={"device": device, "corner": "tt", "temp_c": 27})
    assert t.header["noise"]["vds"] == lutbuild.NOISE_VDS and t.header["noise"]["flicker_hz"] == 1
    d = direct(device, l_um, vgs, tmp_path)
    th_table = t.noise("noise_th_w", l_um, vgs) * d["w"]
    fl_table = t.noise("noise_fl_w", l_um, vgs) * d["w"]
    th_direct = d["s_1ghz"]
    fl_direct = d["s_1hz"] - th_direct
    errors = {"thermal": th_table / th_direct - 1, "flicker": fl_table / fl_direct - 1}
    assert all(abs(e) <= BOUND for e in errors.values()), (
        f"{device} L={l_um} VGS={vgs}: thermal table {th_table:.4g} direct {th_direct:.4g}, "
        f"flicker(1 Hz) table {fl_table:.4g} direct {fl_direct:.4g} A^2/Hz; "
        + ", ".join(f"{k} {100 * e:+.2f}%" for k, e in errors.items()))


def test_direct_run_without_its_figure_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* no noise figure printed\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(RuntimeError, match="s_1hz"):
        ngspice.run(deck, want=["s_1hz"], folder=tmp_path)
