import math
import re
from pathlib import Path

import pytest
from relbound import off
from simdeck import bench, head

from riosize import ngspice
from riosize.render import render_cell

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "buffer_2stage.sized.toml"
VDD = 1.5
K_BOLTZMANN = 1.380649e-23
WHITE_HZ = 5e6      # flicker under a tenth of the white part, the crossing over 30 MHz at tt


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    return render_cell(DESIGN, tmp_path_factory.mktemp("cell") / "opamp_2stage.spice")


@pytest.fixture(scope="module")
def expected():
    # the sizer's table at tt in the design file (a test holds the file to a fresh sizing)
    text = DESIGN.read_text()
    header = re.search(r"^#\s+corner\s+(.*)$", text, flags=re.M).group(1).split("  ")
    names = [h.strip() for h in header if h.strip()]
    row = re.search(r"^#\s+tt\s+(.*)$", text, flags=re.M).group(1).split()
    assert len(row) == len(names), (names, row)
    return dict(zip(names, map(float, row)))


# TWO READINGS OF THE LOOP
def test_openloop_agrees_with_the_loop_bench(cell, tmp_path):
    loop = bench(tmp_path / "loop", cell, "loop", "tt", VDD, ("dc_gain_db", "gbw_hz"))
    opened = bench(tmp_path / "ol", cell, "openloop", "tt", VDD, ("a0_db", "ugf_hz"))
    assert abs(opened["a0_db"] - loop["dc_gain_db"]) <= 1.0, (opened, loop)
    assert abs(off(opened["ugf_hz"], loop["gbw_hz"])) <= 0.10, (opened, loop)


def test_swing_deck_reads_the_open_loop_as_the_openloop_deck(cell, tmp_path):
    # The swing deck prints the open-loop figures beside its own, from the same template part.
    figures = ("a0_db", "f3db_hz", "ugf_hz", "pm_ol_deg")
    opened = bench(tmp_path / "ol", cell, "openloop", "tt", VDD, figures)
    swing = bench(tmp_path / "sw", cell, "swing", "tt", VDD, figures)
    assert abs(swing["a0_db"] - opened["a0_db"]) <= 0.05, (swing, opened)
    for name in ("f3db_hz", "ugf_hz", "pm_ol_deg"):
        assert abs(off(swing[name], opened[name])) <= 0.01, (name, swing, opened)


# SLEW BY HAND
def test_slew_agrees_with_the_tail_current_over_cc(cell, tmp_path, expected):
    # The first stage slews Cc with the tail current I5 = 2 ID1. The output stage's own limit,
    # I6 / CL for a rising and I7 / CL for a falling output, is about 65 V/us and does not bind.
    i5 = 2e-6 * expected["ID1 uA"]
    hand = min(i5 / (1e-12 * expected["Cc pF"]), 1e-6 * expected["I6 uA"] / 5e-12) * 1e-6
    sim = bench(tmp_path, cell, "step", "tt", VDD, ("slew_vus",))
    assert abs(off(sim["slew_vus"], hand)) <= 0.30, (sim, hand)


# NOISE BY HAND
def noise_at(folder: Path, cell: Path, freq: float) -> dict:
    # every device's share of the output noise at one frequency, with the input-referred total
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "noise_parts.sp"
    deck.write_text(f"""* noise_parts: noise of the unity-gain buffer opamp_2stage at tt, {freq:g} Hz, by device
{head('tt')}.include {cell}
VDD vdd 0 {VDD}
VSS vss 0 0
IREF vdd ibias 10u
VIN inp 0 dc {VDD / 2} ac 1
XDUT vdd vss inp out out ibias opamp_2stage
CL out 0 5p
.control
set noaskquit
noise v(out) vin lin 1 {freq:g} {freq:g} 1
setplot noise1
print all
.endc
.end
""")
    ngspice.run(deck, (), folder=folder)
    text = (folder / "noise_parts.log").read_text()
    parts = dict(re.findall(r"^(\S+)\s*=\s*(\S+)$", text, flags=re.M))
    assert "inoise_spectrum" in parts and "onoise_spectrum" in parts, text[-2000:]
    figures = {k: float(v) for k, v in parts.items()}
    for device in ("xm1", "xm2", "xm3", "xm4"):
        for part in ("id", "1overf"):
            assert any(re.search(rf"\.{device}\.\S+\.{part}$", k) for k in figures), (device, part)
    return figures


def white_by_hand(expected, temp_k=300.15) -> float:
    gm1, gm3 = 1e-6 * expected["gm1 uS"], 1e-6 * expected["gm3 uS"]
    return math.sqrt(16 * K_BOLTZMANN * temp_k / (3 * gm1) * (1 + gm3 / gm1))


@pytest.fixture(scope="module")
def white(cell, tmp_path_factory):
    parts = noise_at(tmp_path_factory.mktemp("noise"), cell, WHITE_HZ)
    flicker = sum(v * v for k, v in parts.items() if k.endswith(".1overf"))
    total = parts["onoise_spectrum"] ** 2
    gain = parts["onoise_spectrum"] / parts["inoise_spectrum"]
    return {"flicker_share": flicker / total,
            "white_in": math.sqrt(total - flicker) / gain,
            "pair_in": math.sqrt(sum(v * v for k, v in parts.items()
                                     if re.search(r"\.xm[12]\.\S+\.id$", k))) / gain}


def test_noise_is_read_where_flicker_is_under_a_tenth(white):
    assert white["flicker_share"] < 0.1, white


# The kit's channel noise of the pair at gm/ID 22 and L 1 um reads 12.8 nV/sqrt(Hz) for both
# devices at 5 MHz, where 16kT/(3 gm1) gives 8.6. The input-referred white noise is then 39 %
# above the hand formula (15.5 against 11.2 nV/sqrt(Hz), flicker taken out, ngspice at tt on the
# schematic). This is the listed miss riosize:noise-hand.
@pytest.mark.xfail(strict=True, reason="listed miss riosize:noise-hand: the kit's channel noise "
                   "of the pair is about 1.5 times the 2/3 factor of the hand formula")
def test_white_noise_agrees_with_the_hand_formula(white, expected):
    hand = white_by_hand(expected)
    assert abs(off(white["white_in"], hand)) <= 0.30, (white, hand)


def test_white_noise_by_hand_in_both_orders():
    # the formula's own check: more gm1 gives less noise, more gm3 more
    low = white_by_hand({"gm1 uS": 400.0, "gm3 uS": 200.0})
    high = white_by_hand({"gm1 uS": 200.0, "gm3 uS": 200.0})
    assert low < high
    assert white_by_hand({"gm1 uS": 300.0, "gm3 uS": 100.0}) < white_by_hand({"gm1 uS": 300.0,
                                                                            "gm3 uS": 300.0})
    # 4 x 1.380649e-23 x 300.15 x 4 / 3 / 300 uS = 7.37e-17 V^2/Hz, 8.58 nV/sqrt(Hz) with gm3 = 0
    assert white_by_hand({"gm1 uS": 300.0, "gm3 uS": 0.0}) == pytest.approx(8.585e-9, rel=1e-3)
