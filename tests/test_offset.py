import concurrent.futures
import math
import re
import statistics
import subprocess

import pytest

from riosize import corners, size

SEEDS = 20


def delta_v(kind: str, w: float, l: float, fingers: int, current: float, seed: int) -> float:
    """v(a) - v(b) of two equal diodes at equal current, with the kit's mismatch on."""
    head, _ = corners.header_for("tt")
    head = head.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
    dev = f"sky130_fd_pr__{kind}_01v8 W={w} L={l} nf=1 mult={fingers} m={fingers}"
    if kind == "nfet":
        body = f"XA a a 0 0 {dev}\nXB b b 0 0 {dev}\nIA 0 a {current}\nIB 0 b {current}\n"
    else:
        body = f"VDD vdd 0 1.5\nXA a a vdd vdd {dev}\nXB b b vdd vdd {dev}\nIA a 0 {current}\nIB b 0 {current}\n"
    deck = f"* two diodes under mismatch, seed {seed}\n{head}.option seed={seed}\n{body}" \
           ".control\nop\nlet d = v(a) - v(b)\nprint d\n.endc\n.end\n"
    p = subprocess.run(["ngspice", "-b", "/dev/stdin"], input=deck, capture_output=True, text=True, timeout=120)
    m = re.search(r"^d = (\S+)", p.stdout, re.M)
    assert p.returncode == 0 and m, p.stdout[-2000:] + p.stderr[-2000:]
    return float(m.group(1))


# The sizer's Pelgrom coefficients against a fresh run of the kit's mismatch, at the pair and mirror
# sizes of the small grid designs. Twenty seeds read a sigma within about 16 %, so a bound of 35 %
# still catches a coefficient off by a factor of 2.
@pytest.mark.parametrize("kind,device,w,l,fingers,current", [
    ("nfet", size.NFET, 4, 1, 20, 8e-6), ("pfet", size.PFET, 5, 0.5, 4, 8e-6)])
def test_pelgrom_coefficient_against_the_kit(kind, device, w, l, fingers, current):
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        d = list(pool.map(lambda s: delta_v(kind, w, l, fingers, current, s), range(1, SEEDS + 1)))
    measured = 1e3 * statistics.stdev(d) * math.sqrt(w * l * fingers)
    assert measured == pytest.approx(size.AVT_MV_UM[device], rel=0.35)


def test_offset_prediction_by_hand():
    # pair 4 x 2 um x 32: 5 / sqrt(256) = 0.3125 mV; mirror 5 x 0.75 um x 8: 8.1 / sqrt(30) x 0.5
    devices = {"M1": (4, 2, 32), "M3": (5, 0.75, 8)}
    want = math.hypot(5.0 / 16, 8.1 / math.sqrt(30) * 0.5)
    assert size.offset_sigma_mv(devices, 2e-4, 1e-4) == pytest.approx(want, rel=1e-12)
    # the mirror counts through gm3 / gm1, never its inverse
    assert size.offset_sigma_mv(devices, 1e-4, 2e-4) > size.offset_sigma_mv(devices, 2e-4, 1e-4)
